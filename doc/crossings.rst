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
     - not run

No block stopped working and no row was missed in these runs. The bias power
exceeds its 0.5 mW budget at the hot crossings, where the beta multiplier's
current is highest.

Not run yet
-----------

The pump and PFD, the filter, the oscillator with its buffers and the window
comparator have not been run at the crossings, nor has the divider with fast
transistors and slow passives. They stand in ``signoff/pending``.
