#!/usr/bin/env bash
# writes design_tt.txt, design_ss.txt and design_ff.txt from the loop's design values
set -euo pipefail
cd "$(dirname "$0")"

write() {
    local corner=$1 vdd=$2 temp=$3 speed=$4 passive=$5 delay=$6
    awk -v corner="$corner" -v vdd="$vdd" -v temp="$temp" -v speed="$speed" -v passive="$passive" -v delay="$delay" '
    function ramp(x) { return x < 0 ? 0 : (x > 1 ? 1 : x) }
    BEGIN {
        print "# design values, not a simulation (written by tests/cases/design_params.sh)"
        vlo = 0.3 * vdd; vmid = 0.5 * vdd; vhi = 0.7 * vdd
        r = 16500 * passive
        icp = 50e-6 * (vdd / 1.2) / passive
        printf "corner %s\nvdd %g\ntemp %g\nref_hz 50e6\ndivide 16\n", corner, vdd, temp
        printf "filter_r %g\nfilter_cs %g\nfilter_cp %g\n", r, 28.9e-12 * passive, 0.83e-12 * passive
        printf "vlo %g\nvmid %g\nvhi %g\n", vlo, vmid, vhi
        printf "wlo_set %g\nwlo_clear %g\nwhi_set %g\nwhi_clear %g\n", vlo - 0.005, vlo + 0.025, vhi + 0.005, vhi - 0.025
        printf "div_delay fb %g\ndiv_delay fbq %g\ndiv_delay q4 %g\n", 135e-12 * delay, 140e-12 * delay, 60e-12 * delay

        # each output device leaves saturation within 0.2 V of its rail, no current at the rail
        for (i = 0; i <= 12; i++) {
            vc = vdd * i / 12
            printf "pump %g %g %g\n", vc, icp * ramp((vdd - vc) / 0.2), icp * ramp(vc / 0.2)
        }

        # ideal precharged PFD with a 150 ps reset; beyond half a period the leading output is held
        period = 20e-9; reset = 150e-12
        for (i = -40; i <= 40; i++) {
            offset = period * i / 40
            lead = offset < 0 ? -offset : offset
            if (lead <= period / 2) { on_lead = lead + reset; on_lag = reset }
            else { on_lead = period; on_lag = period - lead + reset }
            if (offset >= 0) printf "pfd %g %g %g\n", offset, on_lead, on_lag
            else printf "pfd %g %g %g\n", offset, on_lag, on_lead
        }

        # g(VC, T) / (1 + 0.022 code), 250 MHz/V at band 30, VMID, tt and 27 C
        split("0 1 2 4 8 16 32 63", codes, " ")
        split("-40 27 125", temps, " ")
        for (t = 1; t <= 3; t++) {
            for (c = 1; c <= 8; c++) {
                for (i = 0; i <= 12; i++) {
                    vc = vdd * i / 12
                    d = vc - vmid
                    g = 1333.3e6 * speed * (1 - 0.0015 * (temps[t] - 27)) * (1 + 0.3125 * d - 0.15 * d * d)
                    printf "vco %g %d %.6g %.6g\n", temps[t], codes[c], vc, g / (1 + 0.022 * codes[c])
                }
            }
        }

        # preset into the filter from 0 V with HOLD high
        for (i = 0; i <= 30; i++) {
            t = 3e-6 * i / 30
            printf "startup %g %.6g %.6g\n", t, vmid * (1 - exp(-t / 0.2e-6)), vmid * (1 - exp(-t / 0.22e-6))
        }
    }' > "design_$corner.txt"
}

write tt 1.2 27 1.00 1.0 1.0
write ss 1.14 125 0.85 1.1 1.3
write ff 1.26 -40 1.15 0.9 0.8
