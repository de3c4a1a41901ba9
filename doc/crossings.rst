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
mismatch, through ``benches/crossings.sh`` at 36e9e76, with the VCO as drawn.
It gives the static phase error as the largest offset over VLO, VMID and VHI,
and the reference spur from the ripple and the largest gain between
neighbouring levels of the window in the band that holds 800 MHz at VMID. The
98 % times run from the PFD output's edge to 98 % of the mirror's full
current, and the bench stops a run where the overlap ends before the slower
mirror's 98 % point. The idle current is the largest current into VC over the
window with both outputs off. The skewed corners sf and fs take bcs passives
at -40 °C and wcs passives at 125 °C. Each run took 64 to 82 s.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase error (VLO, VMID, VHI)
     - Reference spur
     - Overlap
     - Time constant, up / dn
     - 98 % on, up / dn
     - Overlap − max(on)
     - Idle current
     - Largest gain in the band
   * - ss, 1.14 V, -40 °C, wcs (``ss-cold``)
     - 84.7 ps (-13.8, 39.1, 93.7 ps)
     - -63.6 dBc
     - 1.29 ns
     - 106 / 95 ps
     - 1.15 / 1.12 ns
     - 142 ps
     - 0.0 nA
     - 235.8 MHz/V
   * - ff, 1.14 V, 125 °C, bcs (``ff-hot-low``)
     - **219.8 ps, misses 150 ps** (108.7, 151.7, 203.3 ps)
     - -35.0 dBc
     - 1.39 ns
     - 150 / 186 ps
     - 1.20 / 1.21 ns
     - 185 ps
     - 280.9 nA
     - 940.8 MHz/V
   * - ss, 1.14 V, 125 °C, bcs (``ss-bcs``)
     - 58.3 ps (-59.6, -16.4, 44.6 ps)
     - -55.2 dBc
     - 1.80 ns
     - 131 / 131 ps
     - 1.15 / 1.19 ns
     - 616 ps
     - 26.0 nA
     - 210.6 MHz/V
   * - ff, 1.26 V, -40 °C, wcs (``ff-wcs``)
     - 69.2 ps (30.7, 50.0, 71.2 ps)
     - -54.8 dBc
     - 0.84 ns
     - 71 / 63 ps
     - 0.71 / 0.63 ns
     - 131 ps
     - 0.3 nA
     - 593.9 MHz/V
   * - sf, 1.14 V, -40 °C, bcs (``sf-cold-low``)
     - 109.3 ps (44.3, 76.1, 113.9 ps)
     - -65.3 dBc
     - 1.12 ns
     - 105 / 41 ps
     - 0.95 / 0.72 ns
     - 172 ps
     - 0.0 nA
     - 215.2 MHz/V
   * - sf, 1.26 V, -40 °C, bcs (``sf-cold-high``)
     - 78.6 ps (32.0, 54.3, 80.8 ps)
     - -63.3 dBc
     - 0.94 ns
     - 72 / 34 ps
     - 0.74 / 0.58 ns
     - 206 ps
     - 0.0 nA
     - 246.9 MHz/V
   * - sf, 1.14 V, 125 °C, wcs (``sf-hot-low``)
     - 144.2 ps (60.0, 96.4, 138.6 ps)
     - -53.3 dBc
     - 1.56 ns
     - 158 / 179 ps
     - 1.28 / 1.28 ns
     - 283 ps
     - 42.3 nA
     - 380.5 MHz/V
   * - sf, 1.26 V, 125 °C, wcs (``sf-hot-high``)
     - 145.4 ps (76.2, 106.6, 140.0 ps)
     - -49.2 dBc
     - 1.37 ns
     - 145 / 163 ps
     - 1.20 / 1.18 ns
     - 170 ps
     - 45.6 nA
     - 618.0 MHz/V
   * - fs, 1.14 V, -40 °C, bcs (``fs-cold-low``)
     - 35.0 ps (-23.1, 2.7, 34.0 ps)
     - -58.2 dBc
     - 1.12 ns
     - 52 / 37 ps
     - 0.78 / 0.68 ns
     - 342 ps
     - 0.1 nA
     - 272.4 MHz/V
   * - fs, 1.26 V, -40 °C, bcs (``fs-cold-high``)
     - 39.6 ps (-5.1, 15.3, 39.3 ps)
     - -58.6 dBc
     - 0.94 ns
     - 51 / 37 ps
     - 0.67 / 0.57 ns
     - 267 ps
     - 0.1 nA
     - 276.4 MHz/V
   * - fs, 1.14 V, 125 °C, wcs (``fs-hot-low``)
     - 125.0 ps (26.4, 69.4, 121.6 ps)
     - -44.9 dBc
     - 1.56 ns
     - 152 / 193 ps
     - 1.22 / 1.34 ns
     - 215 ps
     - 177.1 nA
     - 458.8 MHz/V
   * - fs, 1.26 V, 125 °C, wcs (``fs-hot-high``)
     - 131.8 ps (48.9, 86.2, 128.4 ps)
     - -41.7 dBc
     - 1.35 ns
     - 142 / 182 ps
     - 1.14 / 1.23 ns
     - 119 ps
     - 188.6 nA
     - 641.9 MHz/V

The overlap covers the slower mirror's 98 % point by 119 to 616 ps at every
crossing. With fast transistors at 1.14 V and 125 °C the pump misses the static
phase error without any mismatch, and the reference spur meets -32 dBc but not
the -38 dBc stretch. There the lv NMOS output cascode leaks with its gate at
ground, and the idle current into VC is 186 to 281 nA over the window against
the 20 nA the plan allows, so the up side must make up about 5 fC a cycle. The
fs crossings at 125 °C leak 119 to 189 nA for the same reason, sf at 125 °C
up to 46 nA and ss with bcs passives up to 26 nA, and every other crossing
stays within 0.3 nA. The pump's own figures equal those of the earlier runs
at f8a4aad, whose ring was a variant with fixed plates (see Oscillator); the
spur and the gain now come from the VCO as drawn. The largest gain in the band is the steepest
of the four slopes between the window's five levels, which at the hot crossings
with fast nmos lies at the bottom of the window (940.8 MHz/V between 655.2 and
762.4 MHz at ff-hot-low), and is larger than the gain at 800 MHz that the vco
bench gives. The reference spur misses the -38 dBc stretch at ff-hot-low
(-35.0 dBc) and stays under -32 dBc at every crossing. The crossing of fast
transistors at 1.14 V and 125 °C is kept as a listed miss (``pump-leakage``
and ``crossing-pump-ff-hot-low`` in ``signoff/pending``).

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
