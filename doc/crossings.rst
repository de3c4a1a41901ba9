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

The pfdcp bench (``benches/pfdcp_bench.sh``) runs once at each crossing with
the crossing's header and no mismatch, through ``benches/crossings.sh`` at
f8a4aad. It gives the static phase error as the largest offset over VLO, VMID
and VHI, and the reference spur from the ripple and the largest oscillator gain
in the band that holds 800 MHz at VMID. The 98 % times run from the PFD output's
edge to 98 % of the mirror's full current, and the bench stops a run where the
overlap ends before the slower mirror's 98 % point. The skewed corners sf and
fs take bcs passives at -40 °C and wcs passives at 125 °C.
The ring in these runs, which sets K_VCO and the spur, is the variant with
fixed plates described under Oscillator, so those two columns do not hold for
the VCO as drawn. The pump's own figures do not depend on it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase error (VLO, VMID, VHI)
     - Reference spur
     - Overlap
     - Time constant, up / dn
     - 98 % on, up / dn
     - Overlap − max(on)
     - K_VCO
   * - slow and cold (ss, 1.14 V, -40 °C, wcs)
     - 84.7 ps (-13.8, 39.1, 93.7 ps)
     - -63.7 dBc
     - 1.29 ns
     - 106 / 95 ps
     - 1.15 / 1.12 ns
     - 142 ps
     - 235.3 MHz/V
   * - fast and hot at low supply (ff, 1.14 V, 125 °C, bcs)
     - **219.8 ps, misses 150 ps** (108.7, 151.7, 203.3 ps)
     - -36.4 dBc
     - 1.39 ns
     - 150 / 186 ps
     - 1.20 / 1.21 ns
     - 185 ps
     - 803.8 MHz/V
   * - slow transistors, fast passives (ss, 1.14 V, 125 °C, bcs)
     - 58.3 ps (-59.6, -16.4, 44.6 ps)
     - -55.4 dBc
     - 1.80 ns
     - 131 / 131 ps
     - 1.15 / 1.19 ns
     - 616 ps
     - 207.5 MHz/V
   * - fast transistors, slow passives (ff, 1.26 V, -40 °C, wcs)
     - 69.2 ps (30.7, 50.0, 71.2 ps)
     - -56.4 dBc
     - 0.84 ns
     - 71 / 63 ps
     - 0.71 / 0.63 ns
     - 131 ps
     - 493.7 MHz/V
   * - sf, 1.14 V, -40 °C, bcs
     - 109.3 ps (44.3, 76.1, 113.9 ps)
     - -65.3 dBc
     - 1.12 ns
     - 105 / 41 ps
     - 0.95 / 0.72 ns
     - 172 ps
     - 214.8 MHz/V
   * - sf, 1.26 V, -40 °C, bcs
     - 78.6 ps (32.0, 54.3, 80.8 ps)
     - -64.4 dBc
     - 0.94 ns
     - 72 / 34 ps
     - 0.74 / 0.58 ns
     - 206 ps
     - 218.6 MHz/V
   * - sf, 1.14 V, 125 °C, wcs
     - 144.2 ps (60.0, 96.4, 138.6 ps)
     - -55.3 dBc
     - 1.56 ns
     - 158 / 179 ps
     - 1.28 / 1.28 ns
     - 283 ps
     - 300.1 MHz/V
   * - sf, 1.26 V, 125 °C, wcs
     - 145.4 ps (76.2, 106.6, 140.0 ps)
     - -50.8 dBc
     - 1.37 ns
     - 145 / 163 ps
     - 1.20 / 1.18 ns
     - 170 ps
     - 515.6 MHz/V
   * - fs, 1.14 V, -40 °C, bcs
     - 35.0 ps (-23.1, 2.7, 34.0 ps)
     - -58.5 dBc
     - 1.12 ns
     - 52 / 37 ps
     - 0.78 / 0.68 ns
     - 342 ps
     - 264.2 MHz/V
   * - fs, 1.26 V, -40 °C, bcs
     - 39.6 ps (-5.1, 15.3, 39.3 ps)
     - -58.9 dBc
     - 0.94 ns
     - 51 / 37 ps
     - 0.67 / 0.57 ns
     - 267 ps
     - 268.4 MHz/V
   * - fs, 1.14 V, 125 °C, wcs
     - 125.0 ps (26.4, 69.4, 121.6 ps)
     - -45.0 dBc
     - 1.56 ns
     - 152 / 193 ps
     - 1.22 / 1.34 ns
     - 215 ps
     - 450.1 MHz/V
   * - fs, 1.26 V, 125 °C, wcs
     - 131.8 ps (48.9, 86.2, 128.4 ps)
     - -44.3 dBc
     - 1.35 ns
     - 142 / 182 ps
     - 1.14 / 1.23 ns
     - 119 ps
     - 476.4 MHz/V

The overlap covers the slower mirror's 98 % point by 119 to 616 ps at every
crossing. With fast transistors at 1.14 V and 125 °C the pump misses the static
phase error without any mismatch, and the reference spur meets -32 dBc but not
the -38 dBc stretch. There the lv NMOS output cascode leaks with its gate at
ground, and the idle current into VC is -186 to -281 nA over the window against
the 20 nA the plan allows, so the up side must make up about 5 fC a cycle. The
fs crossings at 125 °C leak -119 to -189 nA for the same reason, and every other
crossing stays within -46 nA. At fs and 125 °C the bench's ring deck first
stopped, because band 63 ran near 300 MHz and its 7 ns run held one rising edge
after the first 1.5 ns. The deck now times each band over 10 ns, and the two fs
rows at 125 °C come from that bench at 24d9fae, with the same pump figures as
before. The crossing of fast transistors at 1.14 V and 125 °C is kept as a
listed miss.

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

These figures are from a variant of the drawn VCO (its extracted netlist with
the fingers joined, capacitance only) with the schematics of the buffers, the
divider and the bias block, at ecb28bb, where each ring node carried a fixed
50 fF plate and the bank was 11 % larger. That variant was taken out again,
because the model's temperature ramp at ss then took one band step against
the two it must (design notes, "Range at the skewed corners"). The VCO as
drawn has not run the whole vco bench at the crossings. On it the ring bench
reads the slowest band at VLO at 770.28 MHz at sf, -40 °C and 1.26 V with bcs
passives, past the 720 MHz that the range must reach, and that skewed corner
stands in ``signoff/pending`` under ``crossings``. The earlier figures of the
block testbench on the old ring no longer apply.

The ring bench (``benches/ring_bench.sh``, ``make crossings bench=ring
crossing=NAME``) gives the two ends of the range: the slowest band at VLO
against 720 MHz and the fastest band at VHI against 880 MHz.

.. list-table::
   :header-rows: 1

   * - Point
     - Band 63 at VLO
     - Band 0 at VHI
   * - ss-cold
     - 390.42 MHz
     - 1006.70 MHz
   * - ff-hot-low
     - 430.98 MHz
     - 1251.17 MHz
   * - ss-bcs
     - 452.21 MHz
     - 1061.76 MHz
   * - ff-wcs
     - 432.10 MHz
     - 1364.47 MHz
   * - sf-cold-low
     - 603.85 MHz
     - 1384.23 MHz
   * - sf-cold-high
     - 680.35 MHz
     - 1631.45 MHz
   * - sf-hot-low
     - 377.24 MHz
     - 1108.32 MHz
   * - sf-hot-high
     - 382.81 MHz
     - 1197.85 MHz
   * - fs-cold-low
     - 528.29 MHz
     - 1263.06 MHz
   * - fs-cold-high
     - 583.82 MHz
     - 1469.94 MHz
   * - fs-hot-low
     - 279.08 MHz, read by hand
     - 911.55 MHz, read by hand
   * - fs-hot-high
     - 275.93 MHz, read by hand
     - 940.37 MHz, read by hand
   * - sign-off ff, -40 °C
     - 626.36 MHz
     - 1684.39 MHz
   * - sign-off ss, 125 °C
     - 333.97 MHz
     - 921.63 MHz

The sign-off rows come from ``signoff run signoff/vco.toml`` at ecb28bb
(Magic's netlist, SIGNOFF PASS with drc, lvs, pex and drawn_vco_reach). At
fs and 125 °C the ring bench stopped, since its 30 ns run of band 63 gave only
7 rising crossings. Both levels there were read from the bench's own
waveforms with its frequency formula, and each had settled within 0.01 %.
The slowest band at VLO reaches 720 MHz with 39.6 MHz to spare at sf,
-40 °C and 1.26 V, and with 93.6 MHz at ff and -40 °C. The fastest band at
VHI clears 880 MHz by 31.6 MHz at fs, 125 °C and 1.14 V, and by 41.6 MHz at
ss and 125 °C.

The vco bench (``benches/vco_bench.sh``, ``make crossings bench=vco
crossing=NAME``) runs every band at VLO, VMID and VHI in two transients and
counts the divider in the fastest and the slowest band. Each crossing ran once
on one core, and the wall time is the bench's own.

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
     - 390.06 / 1002.56 MHz
     - 46.49 MHz
     - 2.271 / 0.454 %
     - 0
     - 49.84 %
     - 192.3 to 209.8 MHz/V
     - 771 s
   * - fast and hot at low supply (``ff-hot-low``)
     - ff, 1.14 V, 125 °C, bcs
     - 430.83 / 1247.59 MHz
     - 110.76 MHz
     - 2.214 / 0.275 %
     - 0
     - 50.01 %
     - 395.2 to 446.1 MHz/V
     - 784 s
   * - slow transistors, fast passives (``ss-bcs``)
     - ss, 1.14 V, 125 °C, bcs
     - 451.96 / 1057.82 MHz
     - 54.72 MHz
     - 1.918 / 0.313 %
     - 0
     - 49.80 %
     - 185.3 to 204.2 MHz/V
     - 683 s
   * - fast transistors, slow passives (``ff-wcs``)
     - ff, 1.26 V, -40 °C, wcs
     - 431.69 / 1357.92 MHz
     - 74.51 MHz
     - 2.805 / 0.395 %
     - 0
     - 49.86 %
     - 266.9 to 290.3 MHz/V
     - 877 s
   * - sf, cold, low supply (``sf-cold-low``)
     - sf, 1.14 V, -40 °C, bcs
     - 603.46 / 1377.92 MHz
     - 65.87 MHz
     - 1.867 / 0.369 %
     - 0
     - 50.08 %
     - 184.8 to 194.9 MHz/V
     - 735 s
   * - sf, cold, high supply (``sf-cold-high``)
     - sf, 1.26 V, -40 °C, bcs
     - 680.14 / 1626.62 MHz
     - 87.64 MHz
     - 1.958 / 0.455 %
     - 0
     - 50.03 %
     - 197.4 to 208.4 MHz/V
     - 842 s
   * - sf, hot, low supply (``sf-hot-low``)
     - sf, 1.14 V, 125 °C, wcs
     - 377.07 / 1100.89 MHz
     - 70.39 MHz
     - 2.510 / 0.319 %
     - 0
     - 50.17 %
     - 269.2 to 312.7 MHz/V
     - 745 s
   * - sf, hot, high supply (``sf-hot-high``)
     - sf, 1.26 V, 125 °C, wcs
     - 382.58 / 1189.02 MHz
     - 76.92 MHz
     - 2.658 / 0.292 %
     - 0
     - 50.20 %
     - 295.6 to 336.1 MHz/V
     - 813 s
   * - fs, cold, low supply (``fs-cold-low``)
     - fs, 1.14 V, -40 °C, bcs
     - 528.03 / 1259.14 MHz
     - 79.56 MHz
     - 1.894 / 0.367 %
     - 0
     - 49.75 %
     - 239.8 to 259.5 MHz/V
     - 718 s
   * - fs, cold, high supply (``fs-cold-high``)
     - fs, 1.26 V, -40 °C, bcs
     - 583.74 / 1465.09 MHz
     - 99.30 MHz
     - 2.022 / 0.424 %
     - 0
     - 49.71 %
     - 242.5 to 266.2 MHz/V
     - 794 s
   * - fs, hot, low supply (``fs-hot-low``)
     - fs, 1.14 V, 125 °C, wcs
     - 278.94 / 906.62 MHz
     - 77.73 MHz
     - 2.675 / 0.322 %
     - 0
     - 49.60 %
     - 376.3 to 413.8 MHz/V
     - 782 s
   * - fs, hot, high supply (``fs-hot-high``)
     - fs, 1.26 V, 125 °C, wcs
     - 275.78 / 934.06 MHz
     - 67.87 MHz
     - 2.881 / 0.572 %
     - 0
     - 49.70 %
     - 352.6 to 409.7 MHz/V
     - 805 s

The vco bench also ran at the sign-off points that bound the bank, ff through
``signoff sim signoff/pll.toml vco --corner ff`` at each temperature and ss at
-40 and 27 °C through ``signoff sim signoff/pll.toml vco --corner ss``, both
with ``--at temp=T``. The ss point at 125 °C ran through ``benches/crossings.sh
vco ss``, whose header differs from signoff's only in its comment line and
whose cells hold the same device lines. The ss-cold crossing is the ss corner
at -40 °C, and its run through ``benches/crossings.sh`` and the one through
``signoff sim`` agree in every printed figure. The power is not printed by
this bench.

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
   * - sign-off ff, -40 °C
     - ff, 1.26 V, -40 °C, bcs
     - 626.27 / 1677.62 MHz
     - 117.92 MHz
     - 2.165 / 0.438 %
     - 0
     - 49.81 %
     - 268.5 to 302.5 MHz/V
     - 1001 s
   * - sign-off ff, 27 °C
     - ff, 1.26 V, 27 °C, bcs
     - 550.19 / 1549.23 MHz
     - 115.83 MHz
     - 2.257 / 0.245 %
     - 0
     - 49.89 %
     - 305.7 to 335.7 MHz/V
     - 958 s
   * - sign-off ff, 125 °C
     - ff, 1.26 V, 125 °C, bcs
     - 431.14 / 1256.03 MHz
     - 76.26 MHz
     - 2.353 / 0.514 %
     - 0
     - 50.02 %
     - 274.9 to 371.8 MHz/V
     - 1064 s
   * - sign-off ss, -40 °C
     - ss, 1.14 V, -40 °C, wcs
     - 390.06 / 1002.56 MHz
     - 46.49 MHz
     - 2.271 / 0.454 %
     - 0
     - 49.84 %
     - 192.3 to 209.8 MHz/V
     - 990 s
   * - sign-off ss, 27 °C
     - ss, 1.14 V, 27 °C, wcs
     - 367.80 / 964.14 MHz
     - 47.48 MHz
     - 2.316 / 0.476 %
     - 0
     - 49.84 %
     - 204.5 to 211.2 MHz/V
     - 962 s
   * - sign-off ss, 125 °C (``ss``)
     - ss, 1.14 V, 125 °C, wcs
     - 333.82 / 917.81 MHz
     - 52.25 MHz
     - 2.414 / 0.421 %
     - 0
     - 49.82 %
     - 221.1 to 239.5 MHz/V
     - 928 s

Every crossing covers 720 to 880 MHz without a break. The smallest overlap is
46.49 MHz (ss-cold), every step goes the same way (the smallest is 0.275 % at
ff-hot-low), the divider counts right in the fastest and the slowest band, and
the duty stays within 49.60 and 50.20 %. The sign-off points meet every vco
row.

The largest step misses 2.5 % at the five crossings that pair wcs passives
with transistors other than ss: 2.805 % at ff-wcs, 2.510 and 2.658 % at
sf-hot-low and sf-hot-high, and 2.675 and 2.881 % at fs-hot-low and
fs-hot-high. Each time the step from band 0 to band 1 is the largest, with
the steps from 2 to 3 and from 4 to 5 next. The LSB is a MIM plate, while
much of a ring node's capacitance at code 0 is the transistors' own, so wcs
passives with faster transistors than ss make the LSB a larger share of the
node. An earlier ring, with its replica fed from the whole of IB, read
2.839 % at ff-wcs in this bench, and by their sizes the fixed plates and the
larger bank raise the LSB's share by about 2 %. The present bank was not run
at these crossings without the plates. A larger share of MIM in the node's
fixed capacitance would make the LSB's share follow the passives' corner
less, and has not been tried. K_VCO at 800 MHz reaches 446.1 MHz/V at
ff-hot-low and 413.8 and 409.7 MHz/V at fs-hot-low and fs-hot-high, above
the plan's 380 MHz/V. Both misses stand under ``crossings`` in
``signoff/pending``.
