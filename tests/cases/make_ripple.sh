#!/bin/bash
# writes ripple_50mhz.txt: v(vc) carries 2 mV at 50 MHz, 1 mV at 100 MHz and 5 mV at 800 MHz on
# 0.6 V, v(wide) carries 4 mV at 50 MHz with a phase of 1 rad, v(flat) is 0.6 V alone
cd "$(dirname "$0")"
awk 'BEGIN {
    pi = 3.14159265358979323846
    printf " time            v(vc)           v(wide)         v(flat)\n"
    for (k = 0; k <= 650; k++) {
        t = k * 200e-12
        vc = 0.6 + 2e-3 * sin(2 * pi * 50e6 * t) + 1e-3 * sin(2 * pi * 100e6 * t) + 5e-3 * cos(2 * pi * 800e6 * t)
        wide = 0.6 + 4e-3 * sin(2 * pi * 50e6 * t + 1)
        printf " %.8e  %.10e  %.10e  %.10e\n", t, vc, wide, 0.6
    }
}' > ripple_50mhz.txt
