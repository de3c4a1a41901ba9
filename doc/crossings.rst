Crossings
=========

The corners of the sign-off pair slow transistors with the low supply and the hot
end, and fast transistors with the high supply and the cold end. The
specification's ranges also allow the crossings below. Each block's shortest
bench is run once at each crossing, outside CI, with plain ngspice and a header
made like signoff's (the kit's corner sections for MOS, resistor, capacitor and
HBT models). Figures are from the schematic with wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - slow and cold
     - ss, 1.14 V, -40 °C, wcs
   * - fast and hot at low supply
     - ff, 1.14 V, 125 °C, bcs
   * - slow transistors, fast passives
     - ss, 1.14 V, 125 °C, bcs
   * - fast transistors, slow passives
     - ff, 1.26 V, -40 °C, wcs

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
     - 125.0 ps from the pump decks (26.4, 69.4, 121.6 ps)
     - none, ring deck stopped
     - 1.56 ns
     - 152 / 193 ps
     - 1.22 / 1.34 ns
     - 215 ps
     - none
   * - fs, 1.26 V, 125 °C, wcs
     - 131.8 ps from the pump decks (48.9, 86.2, 128.4 ps)
     - none, ring deck stopped
     - 1.35 ns
     - 142 / 182 ps
     - 1.14 / 1.23 ns
     - 119 ps
     - none

The overlap covers the slower mirror's 98 % point by 119 to 616 ps at every
crossing. With fast transistors at 1.14 V and 125 °C the pump misses the static
phase error without any mismatch, and the reference spur meets -32 dBc but not
the -38 dBc stretch. There the lv NMOS output cascode leaks with its gate at
ground, and the idle current into VC is -186 to -281 nA over the window against
the 20 nA the plan allows, so the up side must make up about 5 fC a cycle. The
fs crossings at 125 °C leak -119 to -189 nA for the same reason, and every other
crossing stays within -46 nA. At fs and 125 °C the bench's ring deck stopped,
because band 63 ran near 300 MHz and its 7 ns run held one rising edge after
the first 1.5 ns, so those rows give the pump's figures only. The crossing of
fast transistors at 1.14 V and 125 °C is kept as a listed miss.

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

``benches/tb_vco.sp`` runs one band with IB_VCO and IB_BUF from the bias block,
both buffers as its load and the control stepped from 0.3 to 0.7 of VDD through
about 2 kΩ. It ran in band 0 and band 63, the ends of the covered range, on the
ring fed by the bias block with its bank drains clamped.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band 63 at VLO
     - Band 63 at VHI
     - Band 0 at VLO
     - Band 0 at VHI
     - VCO power
   * - slow and cold
     - 444.6 MHz
     - 509.1 MHz
     - 1062.5 MHz
     - 1200.8 MHz
     - 1.91 mW
   * - fast and hot at low supply
     - 485.4 MHz
     - 625.0 MHz
     - 1144.6 MHz
     - 1465.7 MHz
     - 1.90 mW
   * - slow transistors, fast passives
     - 513.2 MHz
     - 585.0 MHz
     - 1119.6 MHz
     - 1247.8 MHz
     - 1.84 mW
   * - fast transistors, slow passives
     - 491.1 MHz
     - 586.5 MHz
     - 1348.5 MHz
     - 1637.7 MHz
     - 2.65 mW

The ring oscillates at every crossing, the slowest band at VLO stays below
720 MHz and the fastest band at VHI above 880 MHz. The whole vco bench, which
gives the band steps and overlaps, has not been run at the crossings on this
ring. On the earlier ring with a replica fed from the whole of IB it read a
largest step of 2.839 % with fast transistors and slow passives.
