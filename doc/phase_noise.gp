# phase noise by source at tt, from the table that benches/jitter.sh writes;
# make phase-noise-plot passes the jitter folder of a run as folder
if (!exists("folder")) folder = "build/signoff/pll/spec/model/tt/jitter"
if (!exists("run")) run = "jitter bench"
table = folder . "/phase_noise.txt"

set terminal pngcairo size 720,480 font ",10"
set output "doc/phase_noise_tt.png"
set title "Phase noise of CK800 by source, tt 1.2 V at the lowest-bandwidth point, extracted VCO\nestimate from the ISF and .noise (" . run . ")"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%T}"
set xrange [1e3:1e8]
set yrange [-180:-60]
set grid
set key bottom left
set arrow from 10e3, graph 0 to 10e3, graph 1 nohead dt 3 lc rgb "#808080"
set arrow from 25e6, graph 0 to 25e6, graph 1 nohead dt 3 lc rgb "#808080"
plot table using 1:2 with lines dt 2 lw 1.5 lc rgb "#808080" title "ring, free-running", \
     table using 1:3 with lines lw 1.5 lc rgb "#1f4e79" title "ring devices, in the loop", \
     table using 1:4 with lines lw 1.5 lc rgb "#c55a11" title "pump", \
     table using 1:5 with lines lw 1.5 lc rgb "#548235" title "filter", \
     table using 1:10 with lines lw 1.5 lc rgb "#7030a0" title "bias block", \
     table using 1:7 with lines lw 1.5 lc rgb "#bf9000" title "divider", \
     table using 1:8 with lines lw 1.5 lc rgb "#00a0a0" title "PFD", \
     table using 1:9 with lines lw 1.5 lc rgb "#404040" title "CK800 buffer", \
     table using 1:6 with lines lw 2.5 lc rgb "#c00000" title "total"
