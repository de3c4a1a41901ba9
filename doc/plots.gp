# plots for doc/, from a sign-off run; make plots passes the run folder as run
if (!exists("run")) run = "build/signoff/pll/spec"
vco = run . "/vco/tt_temp_27/bands.txt"
loop = run . "/loop/tt"

set terminal pngcairo size 720,480 font ",10"
set grid

# tuning curves, one line a band, at VLO, VMID and VHI
set output "doc/tuning_tt.png"
set title "Band tuning curves, tt 1.2 V 27 °C, extracted VCO (vco bench)"
set xlabel "VC (V)"
set ylabel "frequency (MHz)"
set xrange [0.3:0.9]
set key off
plot "< awk '{ print 0.36, $2; print 0.60, $3; print 0.84, $4; print \"\" }' " . vco \
         with linespoints pt 7 ps 0.3 lc rgb "#1f4e79", \
     800 with lines lc rgb "#c00000" dt 2
unset xrange

# lock transient, phase error at each reference edge and the control voltage
set output "doc/lock_tt.png"
set title "Closed loop on transistors with the logic, 1 ns phase step, tt 1.2 V 27 °C, extracted VCO (loop bench)"
set xlabel "time (ns)"
set ylabel "phase error t(REF) - t(FB) (ns)"
set y2label "VC (V)"
set ytics nomirror
set y2tics
set key top right
plot loop . "/phase_error.txt" using 2:3 with linespoints pt 7 ps 0.5 lc rgb "#1f4e79" title "phase error", \
     loop . "/loop.txt" every 50 using ($1*1e9):5 axes x1y2 with lines lc rgb "#808080" title "VC"
