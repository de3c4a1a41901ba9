# ngspice's notes go to the second log, so that they never split the lines that decks echo
simulate() {
    local deck=$1 log=${1%.sp}.log notes=${1%.sp}.notes
    if ! ngspice -b "$deck" > "$log" 2> "$notes" \
        || grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|non-existent|no such vector|doAnalyses' "$log" "$notes"; then
        echo "jitter: ngspice failed on $deck" >&2
        grep -hE 'rror|aborted|too small|non-existent|no such' "$log" "$notes" | awk 'NR <= 5' >&2
        exit 1
    fi
}

band_sources() {
    local bit
    for bit in 5 4 3 2 1 0; do
        if (( (band >> bit) & 1 )); then echo "vb$bit b$bit 0 {vdd}"; else echo "vb$bit b$bit 0 0"; fi
    done
}

# deck head at the operating point, and the output settings of its control block
operating_point() {
    cat <<EOF
$models
.include $netlist

vdd vdd 0 {vdd}
$(band_sources)
vvc vcs 0 $vc
EOF
}

output_settings() {
    printf 'set wr_singlescale\nset wr_vecnames\nset numdgt=12\n'
}

# ring fed by its own bias block, VC held through about 2 kohm, loaded by both buffers,
# the divider and the converter's 100 fF
ring() {
    local s=$1
    cat <<EOF
xbias_$s vdd ib_cp_$s ib_vco_$s ib_buf_$s ib_cmp_$s vlo_$s vmid_$s vhi_$s vdd 0 bias
xrvc_$s vcs vc_$s 0 rppd w=1u l=7.7u b=0
xvco_$s vc_$s b5 b4 b3 b2 b1 b0 ib_vco_$s p1_$s n1_$s p2_$s n2_$s vdd 0 vco
xbufout_$s p2_$s n2_$s ck800_$s ib_buf_$s vdd 0 buf
xbufdiv_$s p1_$s n1_$s ckdiv_$s ib_buf_$s vdd 0 buf
xdiv_$s ckdiv_$s fb_$s fbq_$s q4_$s vdd 0 div16
cconverter_$s ck800_$s 0 100f
cfb_$s fb_$s 0 10f
cfbq_$s fbq_$s 0 5f
cq4_$s q4_$s 0 5f
cib_cp_$s ib_cp_$s 0 10f
cib_cmp_$s ib_cmp_$s 0 10f
EOF
}

# devices and nets of one instance of a block by ngspice's flattened names, with its
# ports on the nets given: "device NAME DRAIN SOURCE" and "net NAME" lines
flatten() {
    awk -v cell="$1" -v instance="$2" -v ports="$3" '
        tolower($1) == ".subckt" {
            current = tolower($2); port_count[current] = 0
            for (i = 3; i <= NF && $i !~ /=/; i++) port[current, ++port_count[current]] = tolower($i)
            next
        }
        tolower($1) == ".ends" { current = ""; next }
        current != "" && $1 !~ /^\*/ && NF > 0 { body[current, ++lines[current]] = $0 }
        function net(name, path, map) {
            if (name in map) return map[name]
            return name == "0" ? "0" : path name
        }
        function expand(c, path, map,    k, line, word, count, last, inner, f, submap, d, s) {
            for (k = 1; k <= lines[c]; k++) {
                line = body[c, k]; sub(/[;$].*/, "", line)
                count = split(tolower(line), word, /[ \t]+/)
                if (word[1] ~ /^x/) {
                    for (last = count; last > 1 && word[last] ~ /=/; last--);
                    inner = word[last]
                    if (inner in port_count) {
                        delete submap
                        for (f = 2; f < last; f++) submap[port[inner, f - 1]] = net(word[f], path, map)
                        expand(inner, path word[1] ".", submap)
                    } else if (inner ~ /^sg13_lv_[np]mos$/) {
                        d = net(word[2], path, map); s = net(word[4], path, map)
                        print "device", path word[1] ".n" inner, d, s
                        seen[d]; seen[s]; seen[net(word[3], path, map)]
                    }
                } else if (word[1] ~ /^c/) {
                    seen[net(word[2], path, map)]; seen[net(word[3], path, map)]
                }
            }
        }
        END {
            if (!(cell in port_count)) { print "jitter: no subcircuit " cell > "/dev/stderr"; exit 1 }
            count = split(ports, given, " ")
            if (count != port_count[cell]) { print "jitter: " cell " has " port_count[cell] " ports, given " count > "/dev/stderr"; exit 1 }
            for (i = 1; i <= count; i++) top[port[cell, i]] = given[i]
            expand(cell, instance ".", top)
            for (name in seen) if (name != "0" && name != "vdd") print "net", name
        }' "$netlist"
}

# time the ring takes from its unbalanced start to its steady cycle
settle=10e-9
