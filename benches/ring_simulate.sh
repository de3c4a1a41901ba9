# ngspice runs of the ring benches, sourced with $bench set to the bench's name

ran() {
    ngspice -b "$1" > "${1%.sp}.log" 2>&1 \
        && ! grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|doAnalyses' "${1%.sp}.log"
}

# The divider's floating nodes can defeat the 1 Tohm shunts (sf at -40 C), so a deck
# with no operating point runs again with 1 Gohm ones, about 1 nA a node.
simulate() {
    local deck=$1 log=${1%.sp}.log retry=${1%.sp}_gigaohm.sp
    ran "$deck" && return 0
    if grep -q 'operating point could not be simulated' "$log"; then
        echo "$deck: no operating point with 1 Tohm shunts, run again with 1 Gohm ones" >&2
        sed 's/^\.option method=trap rshunt=1e12 klu$/.option method=trap rshunt=1e9 klu/' "$deck" > "$retry"
        ran "$retry" && return 0
        log=${retry%.sp}.log
    fi
    echo "$bench: ngspice failed on $deck" >&2
    grep -E 'rror|aborted|too small' "$log" | awk 'NR <= 5' >&2
    exit 1
}
