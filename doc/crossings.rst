Crossings
=========

The corners of the sign-off pair slow transistors with the low supply and the hot
end, and fast transistors with the high supply and the cold end. The
specification's ranges also allow the crossings below. Each block's shortest
bench is run once at each crossing, outside CI, with plain ngspice and a header
made like signoff's (the kit's corner sections for MOS, resistor, capacitor and
HBT models). The start-up, divider, filter and comparator figures are from the
schematic with wire loads.

The oscillator's benches run through ``benches/crossings.sh`` (``make crossings
bench=vco crossing=ss-cold``). It writes the header as signoff does, with the
kit's corner sections for MOS lv and hv, resistor, capacitor, HBT and diode
models, the bondpad include, ``.temp``, ``.param vdd`` and seed 1, gives the
bench the cells that signoff gives it (the drawn VCO's extracted netlist with
its fingers joined, and the other blocks' schematics), and runs the bench in
``build/crossings/BENCH/CROSSING``. A seed as third argument loads the
mismatch sections. It fails when the bench fails.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Name in ``benches/crossings.sh``
     - Process, supply, temperature, passives
   * - slow and cold
     - ss-cold
     - ss, 1.14 V, -40 °C, wcs
   * - fast and hot at low supply
     - ff-hot-low
     - ff, 1.14 V, 125 °C, bcs
   * - slow transistors, fast passives
     - ss-bcs
     - ss, 1.14 V, 125 °C, bcs
   * - fast transistors, slow passives
     - ff-wcs
     - ff, 1.26 V, -40 °C, wcs
   * - slow nmos, fast pmos
     - sf-cold-low, sf-cold-high, sf-hot-low, sf-hot-high
     - sf, 1.14 and 1.26 V, -40 °C with bcs and 125 °C with wcs
   * - fast nmos, slow pmos
     - fs-cold-low, fs-cold-high, fs-hot-low, fs-hot-high
     - fs, 1.14 and 1.26 V, -40 °C with bcs and 125 °C with wcs

The skewed crossings take bcs passives at the cold end and wcs at the hot end,
which bound the oscillator's range there: fast passives raise the ring's
current and lower the bank's capacitance, so the cold end runs fastest with
bcs, and the hot end slowest with wcs.

Start-up bench and divider
--------------------------

The start-up bench (``benches/startup_bench.sh``) gives the time from the bias
enable until VC and VINT stay within 10 mV of VMID, from 0 V after a 10 µs
supply ramp. ``benches/tb_div16.sp`` sweeps the divider behind the real buffer
from 0.4 to 3.2 GHz and starts it from all eight states of the synchronous
divide-by-4.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Preset settling
     - VMID error
     - Bias power
     - Divider
   * - slow and cold
     - 0.521 µs
     - -1.24 mV
     - 0.311 mW
     - counts right to 2.0 GHz, where the buffer stops toggling at 2.4 GHz;
       every start state right
   * - fast and hot at low supply
     - 0.323 µs
     - -1.17 mV
     - 0.539 mW
     - counts right to 3.2 GHz, the top of the sweep; every start state right;
       Q4 to FB 152.6 ps, Q4 duty 51.3 %, 0.150 mW
   * - slow transistors, fast passives
     - 0.336 µs
     - -1.73 mV
     - 0.525 mW
     - counts right to 2.4 GHz
   * - fast transistors, slow passives
     - 0.474 µs
     - -0.84 mV
     - 0.385 mW
     - counts right to 3.2 GHz, the top of the sweep; every start state right;
       Q4 to FB 123.9 ps, Q4 duty 51.0 %, 0.212 mW

The start-up bench and the divider stopped at no crossing and missed no row.
The bias power exceeds its 0.5 mW budget at the hot crossings, where the beta multiplier's
current is highest.

Pump and phase detector
-----------------------

The pfdcp bench (``benches/pfdcp_bench.sh``, ``make crossings bench=pfdcp
crossing=NAME``) ran once at each crossing with the crossing's header and no
mismatch, through ``benches/crossings.sh`` at 9cc2945 (the pump with its flat
output, held source nodes and reset replicas), with the VCO as drawn. It gives
the static phase error as the largest offset over VLO, VMID and VHI, read
within three reference cycles of the bench's operating point, before the pump's
flat loops settle, and the reference spur from the ripple and the largest gain
between neighbouring levels of the window in the band that holds 800 MHz at
VMID. The overlap is the shortest over the three levels. The time constants and
the 98 % times, from the PFD output's edge to 98 % of the mirror's full
current, are those at VMID, and overlap − max(on) is the smallest over the
levels; the bench stops a run where the overlap ends before the slower mirror's
98 % point. The end difference is the largest difference of the UP and DN pulse
ends at the offset of zero charge. The idle current is the largest current into
VC over the window with both outputs off. The skewed corners sf and fs take bcs
passives at -40 °C and wcs passives at 125 °C. Each run that finished took 82
to 207 s, three at a time beside other simulations.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase error (VLO, VMID, VHI)
     - Reference spur
     - Overlap
     - Time constant, up / dn
     - 98 % on, up / dn
     - Overlap − max(on)
     - End difference
     - Idle current
     - Largest gain in the band
   * - ss, 1.14 V, -40 °C, wcs (``ss-cold``)
     - fails: over 150 ps at VHI with mismatch once settled from a supply
       ramp; the bench finds no operating point
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - ff, 1.14 V, 125 °C, bcs (``ff-hot-low``)
     - 65.3 ps (55.8, 65.2, 50.8 ps)
     - -43.3 dBc
     - 1.39 ns
     - 162 / 202 ps
     - 1.21 / 1.32 ns
     - 72 ps
     - 4.8 ps
     - 5.8 nA
     - 940.8 MHz/V
   * - ff, 1.26 V, -40 °C, wcs (``ff-wcs``)
     - 63.1 ps (37.4, 49.2, 63.1 ps)
     - -54.3 dBc
     - 1.08 ns
     - 78 / 63 ps
     - 0.75 / 0.69 ns
     - 325 ps
     - 3.6 ps
     - 0.0 nA
     - 593.9 MHz/V
   * - ss, 1.14 V, 125 °C, bcs (``ss-bcs``)
     - 46.1 ps (-35.1, -27.9, -46.1 ps)
     - -58.7 dBc
     - 1.55 ns
     - 112 / 121 ps
     - 1.13 / 1.21 ns
     - 346 ps
     - 6.6 ps
     - 1.0 nA
     - 210.6 MHz/V
   * - sf, 1.14 V, -40 °C, bcs (``sf-cold-low``)
     - bench stops: no operating point, VC starts at 4 mV
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - sf, 1.26 V, -40 °C, bcs (``sf-cold-high``)
     - 74.2 ps (43.2, 57.2, 74.2 ps)
     - -63.6 dBc
     - 1.12 ns
     - 88 / 33 ps
     - 0.82 / 0.60 ns
     - 317 ps
     - 4.5 ps
     - 0.0 nA
     - 246.9 MHz/V
   * - sf, 1.14 V, 125 °C, wcs (``sf-hot-low``)
     - 61.5 ps (53.9, 61.5, 52.5 ps)
     - -56.6 dBc
     - 1.56 ns
     - 161 / 184 ps
     - 1.27 / 1.34 ns
     - 222 ps
     - 6.1 ps
     - 1.2 nA
     - 380.5 MHz/V
   * - sf, 1.26 V, 125 °C, wcs (``sf-hot-high``)
     - 69.9 ps (63.5, 69.9, 63.4 ps)
     - -51.8 dBc
     - 1.43 ns
     - 154 / 176 ps
     - 1.18 / 1.25 ns
     - 182 ps
     - 5.3 ps
     - 1.4 nA
     - 618.0 MHz/V
   * - fs, 1.14 V, -40 °C, bcs (``fs-cold-low``)
     - 12.5 ps (-12.5, 2.1, 6.0 ps)
     - -54.8 dBc
     - 1.26 ns
     - 63 / 37 ps
     - 0.85 / 0.71 ns
     - 416 ps
     - 4.7 ps
     - 222.8 nA
     - 272.4 MHz/V
   * - fs, 1.26 V, -40 °C, bcs (``fs-cold-high``)
     - 41.3 ps (16.9, 28.5, 41.3 ps)
     - -58.6 dBc
     - 1.08 ns
     - 61 / 37 ps
     - 0.73 / 0.59 ns
     - 354 ps
     - 3.9 ps
     - 0.0 nA
     - 276.4 MHz/V
   * - fs, 1.14 V, 125 °C, wcs (``fs-hot-low``)
     - 14.3 ps (-14.3, -5.0, -11.0 ps)
     - -51.1 dBc
     - 1.54 ns
     - 151 / 207 ps
     - 1.22 / 1.40 ns
     - 146 ps
     - 5.3 ps
     - 4.2 nA
     - 458.8 MHz/V
   * - fs, 1.26 V, 125 °C, wcs (``fs-hot-high``)
     - 9.3 ps (1.1, 9.3, 4.9 ps)
     - -48.3 dBc
     - 1.42 ns
     - 146 / 196 ps
     - 1.14 / 1.30 ns
     - 117 ps
     - 4.7 ps
     - 3.3 nA
     - 641.9 MHz/V

Every crossing that ran meets the static phase error and the reference spur
without mismatch. The idle current is at most 5.8 nA at every crossing but
fs, 1.14 V, -40 °C (the old lv cascode leaked up to 281 nA with fast nmos at
125 °C). There it reads 10.36 nA at VMID and 222.81 nA at VHI, where ngspice
found the idle deck's operating point only by its transient operating point
after gmin and source stepping failed, as in the stopped runs below. The pulse
ends agree within 7 ps. The overlap covers the slower mirror's 98 % point at
every crossing that ran, by 72 ps with fast transistors at 1.14 V and 125 °C
up to 416 ps, which is wider than the plan's 0.15 to 0.35 ns at most of them
and narrower at the hot crossings with fast nmos (``pfd-overlap-window`` in
``signoff/pending``).

At ss, 1.14 V, -40 °C the static phase error fails. Once the pump has settled
from a supply ramp, it exceeds the specification's 150 ps at VHI with mismatch.
No bench of the project starts the pump from a supply ramp, so that run's
figures are not given here. The pfdcp bench gives no figure there, because
ngspice finds no operating point for the pump deck by gmin or source stepping.
Its transient operating point then starts VC at 4 mV instead of 0.342 V, the dn
output has no headroom, its current reaches only 12 to 24 µA against 39 µA in a
DC sweep at the same crossing, and the run stops without a dn pulse at the
offset of zero charge. At sf, 1.14 V, -40 °C the bench stops as well, because
there the transient operating point fails. More gmin and source steps, or
nodesets on the flat loops' nodes, did not help (design decks). Both stand in
``signoff/pending`` as ``crossing-pump-cold-op``.

Closed loop at fs, 1.14 V, 125 °C
----------------------------------

``benches/crossings.sh loop fs-hot-low`` at 5b82d6d, with the pump of the
fourth attempt, locked in band 6 with a crossover of 3.19 MHz, but its 1 ns
step read -33.3 ps at 121 ns, -94.3 ps at 241 ns and -48.1 ps at 1161 ns, and
agree_pct read 2172 % (design notes, "Step without an undershoot at fs, 1.14 V
and 125 °C"). The ring slows by about 2.8 MHz in its first 200 ns from the
bank's off drains, and the pump's idle current of 150 nA set the final value.
Run again at 9cc2945 with the present pump, the loop locks (locked 1, 7.87 mW,
crossover 3.10 MHz, preset 800.81 MHz in band 6), and the step reads 5.7 ps at
121 ns, -48.6 ps at 241 ns, 1.0 ps at 741 ns and 19.0 ps at 1161 ns. The
model's comparison stops, because its phase error never crosses its fitted
final value, so agree_pct is not measured there. The dip at 241 ns is the
ring's slowing, which is left for the VCO's new drawing
(``crossing-loop-fs-hot-low`` in ``signoff/pending``).

Filter
------

``benches/tb_lf.sp`` presets VC and VINT from 0 V through the bias block, then
releases HOLD at 10 µs, and reads the filter's elements from its impedance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Preset settling
     - VINT error at hold
     - VC step at release, peak / settled
     - R
     - C_S
     - C_P
   * - slow and cold
     - 0.518 µs
     - -1.24 mV
     - -1.40 / -0.40 mV
     - 17.97 kΩ
     - 31.82 pF
     - 0.934 pF
   * - fast and hot at low supply
     - 0.320 µs
     - -1.17 mV
     - -1.97 / -0.63 mV
     - 15.15 kΩ
     - 26.06 pF
     - 0.769 pF
   * - slow transistors, fast passives
     - 0.333 µs
     - -1.73 mV
     - -1.71 / -0.52 mV
     - 15.15 kΩ
     - 26.06 pF
     - 0.769 pF
   * - fast transistors, slow passives
     - 0.470 µs
     - -0.84 mV
     - -1.77 / -0.55 mV
     - 17.97 kΩ
     - 31.82 pF
     - 0.934 pF

Window comparator
-----------------

``benches/tb_wcomp.sp`` sweeps VINT as a 2 mV/µs triangle across both
thresholds, with the window and the comparator current from the bias block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VLO / VHI
     - Hysteresis, low / high
     - Threshold error, low / high
     - Power
   * - slow and cold
     - 0.341 / 0.796 V
     - 30.3 / 27.7 mV
     - 1.26 / -0.01 mV
     - 0.032 mW
   * - fast and hot at low supply
     - 0.341 / 0.796 V
     - 29.9 / 30.0 mV
     - -0.49 / 0.02 mV
     - 0.042 mW
   * - slow transistors, fast passives
     - 0.341 / 0.796 V
     - 28.8 / 29.0 mV
     - 0.22 / 0.25 mV
     - 0.038 mW
   * - fast transistors, slow passives
     - 0.377 / 0.881 V
     - 34.2 / 32.4 mV
     - -0.02 / -0.15 mV
     - 0.044 mW

The filter and the comparator work at every crossing, and their rows hold.

Oscillator
----------

The vco bench (``benches/vco_bench.sh``, ``make crossings bench=vco
crossing=NAME``) runs every band at VLO, VMID and VHI in two transients and
counts the divider in the fastest and the slowest band. These runs are of the
VCO as drawn (its extracted netlist with the fingers joined, capacitance only),
with the schematics of the buffers, the divider and the bias block, through
``benches/crossings.sh`` at 36e9e76. The twelve crossings ran side by side on
eight cores, and the wall time is the bench's own. The cover is the slowest
band at VLO and the fastest band at VHI, which must reach 720 and 880 MHz; the
band step must stay under 2.5 % and the smallest step above 0.1 %. At sf and
-40 °C each deck found no operating point with 1 TΩ shunts and ran again with
1 GΩ ones (design notes, "Operating point of the ring decks at sf and
-40 °C").

.. list-table::
   :header-rows: 1

   * - Point
     - Process, supply, temperature, passives
     - Cover, low / high
     - Smallest overlap
     - Step, largest / smallest
     - Divider errors
     - Duty
     - K_VCO at 800 MHz
     - Wall time
   * - slow and cold (``ss-cold``)
     - ss, 1.14 V, -40 °C, wcs
     - 440.98 / 1114.66 MHz
     - 52.10 MHz
     - 2.211 / 0.435 %
     - 0
     - 49.88 %
     - 189.7 to 207.2 MHz/V
     - 1101 s
   * - fast and hot at low supply (``ff-hot-low``)
     - ff, 1.14 V, 125 °C, bcs
     - 490.80 / 1403.53 MHz
     - 126.93 MHz
     - 2.151 / 0.219 %
     - 0
     - 50.03 %
     - 398.1 to 448.4 MHz/V
     - 1158 s
   * - slow transistors, fast passives (``ss-bcs``)
     - ss, 1.14 V, 125 °C, bcs
     - 510.62 / 1170.10 MHz
     - 60.60 MHz
     - 1.850 / 0.266 %
     - 0
     - 49.80 %
     - 184.1 to 204.2 MHz/V
     - 1016 s
   * - fast transistors, slow passives (``ff-wcs``)
     - ff, 1.26 V, -40 °C, wcs
     - 494.12 / 1550.83 MHz
     - 86.17 MHz
     - **2.798** / 0.428 %
     - 0
     - 49.84 %
     - 268.7 to 292.2 MHz/V
     - 1248 s
   * - sf, cold, low supply (``sf-cold-low``)
     - sf, 1.14 V, -40 °C, bcs
     - 680.53 / 1520.60 MHz
     - 73.09 MHz
     - 1.799 / 0.356 %
     - 0
     - 50.06 %
     - 184.7 to 196.4 MHz/V
     - 1140 s
   * - sf, cold, high supply (``sf-cold-high``)
     - sf, 1.26 V, -40 °C, bcs
     - **770.12** / 1803.07 MHz
     - 97.35 MHz
     - 1.901 / 0.373 %
     - 0
     - 49.99 %
     - 202.4 to 208.3 MHz/V
     - 1191 s
   * - sf, hot, low supply (``sf-hot-low``)
     - sf, 1.14 V, 125 °C, wcs
     - 429.62 / 1240.70 MHz
     - 79.28 MHz
     - 2.472 / 0.326 %
     - 0
     - 50.19 %
     - 269.2 to 312.0 MHz/V
     - 1125 s
   * - sf, hot, high supply (``sf-hot-high``)
     - sf, 1.26 V, 125 °C, wcs
     - 436.76 / 1351.46 MHz
     - 88.66 MHz
     - **2.631** / 0.255 %
     - 0
     - 50.17 %
     - 293.7 to 330.2 MHz/V
     - 1150 s
   * - fs, cold, low supply (``fs-cold-low``)
     - fs, 1.14 V, -40 °C, bcs
     - 595.83 / 1390.53 MHz
     - 88.54 MHz
     - 1.834 / 0.318 %
     - 0
     - 49.67 %
     - 240.1 to 256.2 MHz/V
     - 1123 s
   * - fs, cold, high supply (``fs-cold-high``)
     - fs, 1.26 V, -40 °C, bcs
     - 661.87 / 1628.34 MHz
     - 110.28 MHz
     - 1.959 / 0.389 %
     - 0
     - 49.67 %
     - 243.0 to 265.8 MHz/V
     - 1181 s
   * - fs, hot, low supply (``fs-hot-low``)
     - fs, 1.14 V, 125 °C, wcs
     - 318.34 / 1028.61 MHz
     - 88.01 MHz
     - **2.660** / 0.255 %
     - 0
     - 49.67 %
     - 378.1 to 455.0 MHz/V
     - 1144 s
   * - fs, hot, high supply (``fs-hot-high``)
     - fs, 1.26 V, 125 °C, wcs
     - 315.37 / 1074.82 MHz
     - 77.31 MHz
     - **2.876** / 0.617 %
     - 0
     - 49.64 %
     - 360.1 to 419.3 MHz/V
     - 1178 s

The ss-cold crossing is the ss corner at -40 °C, and its figures are those of
the vco bench's point at ss and -40 °C in the whole run of ``.ci/run`` at
b8c804b, the same VCO, in every printed figure. The sign-off points are in the
README's table, from the whole run.

Every crossing but one covers 720 to 880 MHz without a break; the smallest
overlap is 52.10 MHz (ss-cold), every step goes the same way (the smallest is
0.219 % at ff-hot-low), the divider counts right in the fastest and the slowest
band, and the duty stays within 49.64 and 50.19 %.

Slow nmos with fast pmos at -40 °C and 1.26 V with bcs passives puts the
slowest band at VLO at 770.12 MHz, 50 MHz above the 720 MHz that the range
must reach, and at 1.14 V there it reads 680.53 MHz. At ff and -40 °C, the
sign-off corner that bounds the low end, it reads 713.54 MHz. A variant with a
fixed 50 fF plate on each ring node and the bank 11 % larger brought the sf
crossing to 680.35 MHz, but the model's temperature ramp at ss then took one
band step against the two it must, so it was taken out again (design notes,
"Range at the skewed corners"). The miss stands in ``signoff/pending`` as
``crossing-range-sf``.

The largest step misses 2.5 % at four of the crossings with wcs passives:
2.798 % at ff-wcs, 2.631 % at sf-hot-high, and 2.660 and 2.876 % at
fs-hot-low and fs-hot-high, while sf-hot-low reads 2.472 % and ss-cold
2.211 %. Each time the step from band 0 to band 1 is the largest. The LSB
is a MIM plate, while much of a ring node's capacitance at code 0 is the
transistors' own, so wcs passives with faster transistors than ss make the
LSB a larger share of the node. A larger share of MIM in the node's fixed
capacitance would make the LSB's share follow the passives' corner less, and
has not been tried. K_VCO at 800 MHz reaches 448.4 MHz/V at ff-hot-low and
455.0 and 419.3 MHz/V at fs-hot-low and fs-hot-high, above the plan's
380 MHz/V. Both stand in ``signoff/pending`` as ``crossing-band-step`` and
``crossing-kvco``.
