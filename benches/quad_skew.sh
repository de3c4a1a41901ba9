# quadrature timing from rising-crossing lists in ns, sourced by the quad and vco benches

# Prints the window's mean ring period, then each CK800Q edge's skew in ps against the
# CK800 edge a quarter period before it ("rise" and "fall" lines), then CK800Q's duty
# cycle by cycle. Arguments: window start and end, then the crossings of the ring,
# CK800 rising, CK800 falling, CK800Q rising and CK800Q falling.
quad_timing() {
    awk -v t0="$1" -v t1="$2" '
        FNR == 1 { file++ }
        file == 1 { if ($1 >= t0 && $1 <= t1) ring[++r] = $1; next }
        file == 2 { rise[++a] = $1; next }
        file == 3 { fall[++b] = $1; next }
        file == 4 { qrise[++c] = $1; next }
        file == 5 { qfall[++d] = $1; next }
        function skew(edge, n, list, count, label,   i, j) {
            for (i = 1; i <= n; i++) {
                if (edge[i] < t0 || edge[i] > t1 - 0.75 * period) continue
                for (j = 1; j <= count && list[j] < edge[i] - period / 4; j++);
                if (j > count) continue
                printf "%s %.6f %.4f\n", label, edge[i], 1e3 * (list[j] - edge[i] - period / 4)
            }
        }
        END {
            if (r < 4) { printf "fewer than three ring cycles between %s and %s ns\n", t0, t1 > "/dev/stderr"; exit 1 }
            period = (ring[r] - ring[1]) / (r - 1)
            printf "period %.6f\n", period
            skew(rise, a, qrise, c, "rise")
            skew(fall, b, qfall, d, "fall")
            for (i = 1; i < c; i++) {
                if (qrise[i] < t0 || qrise[i + 1] > t1) continue
                for (j = 1; j <= d && qfall[j] <= qrise[i]; j++);
                if (j <= d && qfall[j] < qrise[i + 1]) printf "duty %.6f %.4f\n", qrise[i], 100 * (qfall[j] - qrise[i]) / (qrise[i + 1] - qrise[i])
            }
        }' "${@:3}"
}

# 1 when quad_timing's output has three edges of each kind whose first and last skew agree
# within 0.5 ps (a twentieth of the specification's limit, taken modulo the period) and,
# with duty lines, three cycles whose first and last duty agree within 0.25 points
quad_settled() {
    awk -v need_duty="$2" '
        $1 == "period" { period = 1e3 * $2; next }
        { n[$1]++; if (n[$1] == 1) first[$1] = $3; last[$1] = $3 }
        function apart(d) { d -= period * int(d / period + (d < 0 ? -0.5 : 0.5)); return d < 0 ? -d : d }
        END {
            ok = (n["rise"] >= 3 && n["fall"] >= 3)
            if (ok && apart(first["rise"] - last["rise"]) > 0.5) ok = 0
            if (ok && apart(first["fall"] - last["fall"]) > 0.5) ok = 0
            if (need_duty && (n["duty"] < 3 || first["duty"] - last["duty"] > 0.25 || last["duty"] - first["duty"] > 0.25)) ok = 0
            print ok
        }' "$1"
}

# largest skew magnitude in a quad_timing output, and the signed largest of each edge
quad_worst() {
    awk '$1 == "rise" || $1 == "fall" {
            m = ($3 < 0 ? -$3 : $3)
            if (m > worst) worst = m
            if (m >= side[$1]) { side[$1] = m; signed[$1] = $3 }
        }
        END { printf "%.3f %.3f %.3f\n", worst, signed["rise"], signed["fall"] }' "$1"
}
