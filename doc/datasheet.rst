karst-tick datasheet
====================

karst-tick is an integer-N charge-pump PLL for the SG13G2 1.2 V CMOS process,
built from sg13_lv devices. It multiplies a 50 MHz reference by 16 and delivers
the 800 MHz bit clock of an 8-bit 100 MS/s SAR converter, whose clock input is
100 fF. It works from -40 to 125 °C at 1.2 V ±5 %.

The oscillator is a two-stage differential ring. A 6-bit capacitor bank sets its
band and the control voltage tunes within the band. At power-up the logic picks
the band by a binary search that counts divided cycles against the reference. In
operation a window comparator watches the loop filter, and the logic steps the
band by one whenever the control voltage leaves its window, so lock holds while
the die drifts in temperature.

The analog blocks are hand-written ngspice subcircuits in ``circuits/``. The
logic is the SystemVerilog module ``pll_ctrl`` in ``rtl/``. The VCO is drawn in
KLayout from the kit's parametric cells and every other block is simulated from
its schematic with estimated wire loads.

Block diagram
-------------

::

               +-----+  UP  +----+  VC   +-----------------+ P2,N2 +-----+ CK800
    REF ------>| pfd |----->| cp |--+--->| vco             |------>| buf |------> converter (100 fF)
    FB  ------>|     |----->|    |  |    | two stages      | P1,N1 +-----+
               +-----+  DN  +----+  |    | band bank B5..B0|------>| buf |--> div16 --> FB, FBQ, Q4
                                    |    +-----------------+       +-----+
                                 +--+--+  VINT  +-------+  WLO, WHI
                                 | lf  |------->| wcomp |----------> pll_ctrl
                                 +-----+        +-------+
    bias: IB_CP, IB_VCO, IB_BUF, IB_CMP, VLO, VMID, VHI
    pll_ctrl (clocked by REF, search counter and watchdog by FB): B5..B0, HOLD, CP_EN, BIAS_EN, LOCK

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Block
     - Design
   * - pfd
     - Precharged dead-zone-free phase-frequency detector of 16 transistors.
       Its two reset stacks take RU and RD from the pump, so both pulses end
       together once the slower pump mirror has reached its full current.
   * - cp
     - Current-steering charge pump of 50 µA. A pair steers the reference
       current into the diode of each output mirror or away from it, and a
       diode-connected weak pull-up turns the mirror off as a pulse ends. A
       half-size replica of each side's switching path drives RU or RD. A
       slow loop on each side sets the diode's cascode so that the output
       copies the diode at every VC, and the outputs' source nodes are held
       at their on level between pulses, which keeps the off cascodes from
       leaking into VC.
   * - lf
     - Second-order filter from rppd and cap_cmim with γ = 6. R is in series
       with C_S, and C_P is in parallel with both. Switches preset VC and VINT
       to VMID while HOLD is high.
   * - vco
     - Two-stage ring with an NMOS input pair, a cross-coupled PMOS negative
       conductance and a diode PMOS load tuned by its bias current. A binary
       6-bit switched cap_cmim bank loads all four outputs.
   * - buf
     - CML-to-CMOS converter, two instances. One drives CK800 into the
       converter and one drives the divider, so both ring stages carry the
       same load.
   * - div16
     - Synchronous divide-by-4 of ratioed TSPC flip-flops with the NAND merged
       into a logic flip-flop, then an asynchronous divide-by-4 made as a
       two-flop Johnson counter. FB and FBQ are a quarter period apart.
   * - bias
     - Beta multiplier with start-up for the ring and buffers, a quarter of VDD
       across an rppd of the filter resistor's width for the pump, and a
       20-unit rppd ladder for VLO, VMID and VHI that also presets the filter.
   * - wcomp
     - Two continuous-time comparators with hysteresis on VINT against VLO and
       VHI.

The design values of the loop follow from the netlists and the kit's nominal
sheet values (rppd 260 Ω per square, cap_cmim 1.5 fF/µm²).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Division ratio N
     - 16
   * - Pump current I_cp
     - 50 µA, set by 0.25·VDD across an rppd of the filter resistor's width
   * - Filter resistor R
     - 16.6 kΩ (rppd, 2 µm by 127.4 µm)
   * - Series capacitor C_S
     - 28.9 pF (cap_cmim, four plates of 69.35 µm square)
   * - Pole capacitor C_P
     - 0.83 pF (cap_cmim, one plate of 23.47 µm square)
   * - Control window
     - VLO = 0.30·VDD, VMID = 0.50·VDD, VHI = 0.70·VDD
   * - Band code
     - 0 is the fastest band and 63 the slowest

Because the pump current is a fixed share of VDD across an rppd resistor of the
same width as R, the product I_cp·R does not follow temperature or the resistor
corner.

Pins
----

The IP is the analog top ``pll`` (``circuits/pll.sp``) and the logic
``pll_ctrl``. All logic levels are CMOS between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Description
   * - REF
     - in
     - 50 MHz reference. It feeds the PFD and clocks the logic.
   * - CK800
     - out
     - 800 MHz bit clock into the converter's 100 fF clock input
   * - rst_n
     - in
     - Reset, active low
   * - addr[3:0], wdata[15:0], we, re
     - in
     - Register bus. A write takes effect on the rising edge of REF while we
       is high.
   * - rdata[15:0]
     - out
     - Read data of the register at addr while re is high, zero otherwise
   * - warm
     - in
     - Warm start, sampled at reset release
   * - band_init[5:0]
     - in
     - Band taken at a warm start
   * - lock
     - out
     - LOCK, the same bit as in STATUS
   * - VDD_VCO, VDD_BUF, VDD_DIV16, VDD_BIAS, VDD_CP, VDD_PFD, VDD_WCOMP
     - supply
     - 1.2 V supply of each analog block, brought out apart so that each
       block's current can be measured and the ring can be given a quiet
       supply. All are tied to one 1.2 V supply in sign-off. The filter has
       no supply pin.
   * - VSS
     - supply
     - Ground of every block

The nets between the analog top and the logic are internal to the IP.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Net
     - From, to
     - Description
   * - B5..B0
     - pll_ctrl to vco
     - Band code, a high bit switches its capacitors in
   * - HOLD
     - pll_ctrl to lf
     - Presets VC and VINT to VMID while high
   * - CP_EN
     - pll_ctrl to cp
     - Pump enable
   * - BIAS_EN
     - pll_ctrl to bias
     - Bias enable
   * - FB, FBQ, Q4
     - div16 to pll_ctrl
     - Divided clock, its quarter-period copy and the divide-by-4 clock that
       retimes them for the lock detector. FB also feeds the PFD.
   * - WLO, WHI
     - wcomp to pll_ctrl
     - VINT below VLO and above VHI

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Temperature ramp held in lock
     -
     -
     - 165
     - °C/ms
   * - Reference frequency
     - 47.5
     - 50
     - 52.5
     - MHz
   * - Output frequency
     -
     - 800
     -
     - MHz
   * - Load on CK800
     -
     - 100
     -
     - fF

Sign-off runs three corners. The vco, ring and start-up benches run each corner
at -40, 27 and 125 °C, and the PFD and pump bench runs 12 mismatch samples at
each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - rppd, cap_cmim
   * - tt
     - typical
     - 1.2 V
     - 27 °C
     - typical
   * - ss
     - slow
     - 1.14 V
     - 125 °C
     - wcs
   * - ff
     - fast
     - 1.26 V
     - -40 °C
     - bcs

Operation
---------

Start-up
~~~~~~~~

HOLD is asserted from reset. EN resets high, so the sequencer starts by itself
at reset release. It first enables the bias and waits while VC and VINT settle
at VMID. It then runs the band search with the pump off and HOLD high. Each of the six steps sets one bit
of the band, waits 8 cycles, counts FB over NREF reference cycles, and waits 8
more cycles before it reads the count. A count above NREF keeps the bit, which
adds capacitance and slows the ring. The sequencer then releases HOLD and
enables the pump, and the loop acquires lock in the band found.

The times below are in REF cycles of 20 ns at 50 MHz, with NREF at its reset
value of 64.

.. list-table::
   :header-rows: 1

   * - Phase
     - STATE
     - REF cycles
     - Time
     - Outputs
   * - Bias and preset
     - BIAS (1)
     - 64
     - 1.28 µs
     - BIAS_EN high, HOLD high
   * - Band search, six steps of 8 + NREF + 8
     - SEARCH (2)
     - 480
     - 9.6 µs
     - BIAS_EN high, HOLD high, pump off
   * - Acquisition and lock count
     - RUN (3)
     - 32 at least
     - 0.64 µs at least
     - HOLD low, CP_EN high
   * - Locked
     - LOCKED (4)
     -
     -
     - LOCK high

The specification allows 20 µs from reset release to LOCK at every corner. The
model's figure at each corner is the lock_time row of the results. The logic
bench closes the logic's loops around the model with the stored parameters of
tt, ss and ff in ``tests/cases``. In the whole sign-off run at b8c804b on
2026-12-23 LOCK rose 11.605 to 11.725 µs after reset release in its lock
cases.

A count that ends more than 3 away from NREF in the last step sets CAL_FAIL.
The count resolves 1.6 % at NREF = 64. A reference far outside the bands, such
as 20 MHz, ends the search in CAL_FAIL.

Lock detection
~~~~~~~~~~~~~~

On each REF edge the logic samples FB, FBQ and their copies retimed on the
falling edge of Q4. The four bits form a Johnson code that places the reference
edge in one of eight 2.5 ns positions of the feedback period. LOCK rises after
32 consecutive cycles within ±5 ns, and only when FB has also counted 32 ±1 over
the same cycles, which refuses a loop locked at a harmonic.

Loss of lock is any of these events, and each sets the sticky LOL bit:

- 4 consecutive cycles beyond ±7.5 ns
- any 4 of the last 32 cycles beyond ±7.5 ns (a steady slip puts about 8 there)
- a jump of more than two positions between cycles
- a lost reference (REF_LOST)

Drift tracking
~~~~~~~~~~~~~~

While LOCK is high and TRACK_EN is set, the logic steps the band to follow
temperature. When WHI has held for 16 cycles the band steps one code faster,
and when WLO has held for 16 cycles one code slower. The tracker then waits 128
cycles before it can step again. A step asked beyond code 0 or 63 sets the
sticky DRIFT_LIMIT bit and the band stays. STEPS counts the steps since LOCK
last rose.

Reference watchdog
~~~~~~~~~~~~~~~~~~

A stopped REF stops every flip-flop that REF clocks, so the watchdog runs on FB.
A REF toggle flip-flop is brought into the FB domain through two flip-flops.
When it has not changed for 4 FB periods (80 ns in lock), REF_LOST is set, LOCK
drops at once and LOL is set. The watchdog is armed only in RUN and only after
its first observed toggle, because during the search FB runs from about 25 to
120 MHz and a REF period of three FB periods or more would read as a lost
reference. REF_LOST clears once REF has toggled for 32 cycles, and the
sequencer then waits for lock again with the tracker idle until LOCK.

Warm start and manual band
~~~~~~~~~~~~~~~~~~~~~~~~~~

With warm high at reset release, the sequencer takes band_init, keeps the bias
and the pump on with HOLD low, and arms the lock detector at once. It serves a
restart with a band stored from an earlier calibration. In the logic bench run
named above, a warm start locked 0.705 µs after reset release.

With MANUAL set, the sequencer skips the search and runs at the manual band
written to BAND, and the tracker is idle.

Registers
---------

Every register is 16 bits wide, and bits not listed read as zero.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 70

   * - Address
     - Register
     - Access
     - Fields
   * - 0
     - CTRL
     - read, write
     - EN (bit 0, reset 1), START (bit 1, write 1 to restart, reads 0),
       TRACK_EN (bit 2, reset 1), MANUAL (bit 3, reset 0)
   * - 1
     - STATUS
     - read, write 1 to clear
     - STATE[2:0] (bits 2:0), LOCK (bit 3), LOL (bit 4, sticky, write 1 to
       clear), CAL_FAIL (bit 5), DRIFT_LIMIT (bit 6, sticky, write 1 to clear),
       REF_LOST (bit 7)
   * - 2
     - BAND
     - read, write
     - Band in use on read, manual band on write (bits 5:0, reset 32)
   * - 3
     - COUNT
     - read
     - FB count of the last search step (bits 7:0)
   * - 4
     - NREF
     - read, write
     - Search window in reference cycles (bits 7:0, reset 64)
   * - 5
     - STEPS
     - read
     - Drift steps since lock (bits 7:0, holds at 255)
   * - 6
     - REFCNT
     - read
     - Free-running count of reference cycles (bits 15:0)

STATE reads 0 for OFF, 1 for BIAS, 2 for SEARCH, 3 for RUN before lock and 4
for RUN with LOCK high. Clearing EN returns the sequencer to OFF with the bias
and the pump off and HOLD high. Writing START while EN is set runs the whole
sequence again from BIAS.

NREF takes only values from 8 to 127, because the FB counter saturates at 255,
and a write outside that range is refused. The sequencer latches NREF when a
start is taken, so a write during a search acts from the next start.

An event wins over a clear written in the same cycle, so a LOL or DRIFT_LIMIT
that occurs as it is cleared stays set.

Bring-up procedure
------------------

Nothing on the chip knows absolute time, and every reference from about 30 to
65 MHz falls inside some band. The C bring-up code in ``fw/`` therefore checks
REF against the processor's own timer before it calibrates. It reaches the
registers through a small HAL (reg_read, reg_write, wait_cycles, wait_us). A
register access is taken on a REF edge, so with REF absent it never completes.
The HAL's bus gives up after its own time-out and returns HAL_TIMEOUT, and every
loop of the code that waits on the hardware has a fixed number of polls, so a
missing reference ends in an error status instead of a hang.

#. Write CTRL to 0. The sequencer starts by itself out of reset, so it is held
   off until REF is known.
#. Read REFCNT, wait 100 µs of the processor's timer and read it again. The
   window accepts only counts that put REF within 50 MHz ±5 % whatever the
   timer's own error (100 ppm, a crystal) and the window's phase (one count),
   which is 4752 to 5248 counts. Outside it the procedure ends in
   REF_OUT_OF_RANGE, so a reference of exactly 47.5 or 52.5 MHz is refused.
#. Write CTRL with EN and TRACK_EN. Poll STATUS every 1 µs, at most 200 times,
   until LOCK is high or the sequencer has reached RUN with CAL_FAIL set.
#. Read BAND and COUNT for the record. CAL_FAIL ends the procedure in CAL_FAIL,
   and no LOCK by the last poll ends it in NO_LOCK.
#. Clear LOL and DRIFT_LIMIT by writing 1 to their bits, and report LOCKED.

While the loop runs, the code polls STEPS and STATUS every 400 ns. That is
faster than the quickest relock (32 REF cycles), so STEPS is read before a
relock clears it, and the code keeps a total of the band steps over every lock.
It flags a STEPS register that saturated at 255 or cleared unseen. DRIFT_LIMIT
is counted and cleared. LOL, LOCK low or REF_LOST starts a relock: the code
waits up to 200 µs for REF_LOST to clear, clears LOL, and waits up to 50 µs for
the loop's own relock. If that does not come it runs the start-up and search
again with START.

.. list-table::
   :header-rows: 1
   :widths: 25 8 67

   * - Status
     - Value
     - Meaning
   * - LOCKED
     - 0
     - The loop locked, and held or regained lock
   * - REF_OUT_OF_RANGE
     - 1
     - REF is outside 50 MHz ±5 %, less the timer's own tolerance
   * - CAL_FAIL
     - 2
     - The band search ended more than 3 counts from NREF
   * - NO_LOCK
     - 3
     - LOCK did not rise within the polling limit
   * - LOST_LOCK
     - 4
     - Lock was lost and neither the loop's own relock nor a new search
       regained it
   * - NO_REF
     - 5
     - A register access timed out, or REF_LOST stayed set for 200 µs, so REF
       is absent

Beside the status, the report counts each LOL, REF_LOST and DRIFT_LIMIT event,
each relock and each new search while lock was held. The bring-up rows of the
results run this code against the model at every corner, with REF at 20, 47.5,
47.6, 50, 52.4, 52.5, 56 and 60 MHz, with REF absent, and with a 1 µs REF gap in
the temperature ramp, and a 60 MHz reference must end in an error status.

Results
-------

The table below holds every row of the locked limits of both configurations
(``signoff/vco.toml`` and ``signoff/pll.toml``) and the project's own rows,
written by ``doc/results_table.py`` from the reports of one whole sign-off run
(``make datasheet-tables commit=... date=...``). A row is met or unmet as the
run's report judges it, and a row with no figure in the report is printed as
not measured. Every unmet row stands in ``signoff/pending`` with its best figure
and reason. Stretch rows are printed and gate nothing.

The source column says what was simulated. A model figure comes from the
event-driven loop model fitted in the same bench point to block simulations at
that corner, the drawn VCO included. Jitter is an estimate from the ring's
impulse sensitivity function and the devices' ``.noise``, not from a noisy
simulation. An extracted layout is the drawn VCO extracted for capacitance
only. Every other block is its schematic with estimated wire loads.

The static phase error is read within three reference cycles of the pump
bench's operating point, before the pump's flat loops settle.

.. include:: results_table.rst

Power
-----

The loop bench prints the supply power of each block in the locked transistor
loop at tt. The budget column is the plan's split of the power at tt, with both
buffers in one row. Each block is fed from its own supply pin. The filter has
no supply pin and draws only the pump's current. The logic runs beside the
transistors in digital simulation, so the loop bench gives it no power. At ss
the loop draws 7.78 mW and at ff 14.68 mW (vco 12.15 mW), where the
specification does not judge the power.

.. include:: power_table.rst

Area
----

The drawn VCO's area is the bounding box of its layout, from the drawn VCO's
sign-off. The logic's area comes from the OpenROAD flow of ``pll_ctrl`` on the
kit's standard cells.

.. include:: area_table.rst

The blocks that are not drawn have only their device areas, summed from
``circuits/*.sp`` by ``doc/block_area.py`` (``make block-area``), which wrote
the table below. A MOS transistor counts its gate area w·l·m, where the kit's w
is the total width of all ng fingers. An rppd resistor counts its body w·l
without its contact heads, and a cap_cmim capacitor its plate w·l. Each
instance of a subcircuit counts, and the two buffers count twice in the loop.
The estimated wire loads are not devices and are left out. Diffusion, contacts,
wells, wiring and spacing are not counted either, so a drawn block is larger
than its sum. The VCO's row is given for comparison with its drawn area.

.. include:: block_area.rst

The filter's row follows from its netlist: the two preset switches have
3.12 µm² and 0.26 µm² of gate, the resistor 2 µm by 127.4 µm is 254.8 µm², and
the capacitors are four plates of 69.35 µm square and one of 23.47 µm square,
19,788.5 µm² in all.

Plots
-----

.. figure:: tuning_tt.png

   Band tuning curves at tt and 27 °C, every band at VLO, VMID and VHI. vco
   bench on the extracted VCO, whole sign-off run at b8c804b.

.. figure:: lock_tt.png

   Phase error and control voltage after a 1 ns reference phase step at tt.
   Closed loop on transistors with the extracted VCO and the logic beside it,
   loop bench, whole sign-off run at b8c804b.

.. figure:: phase_noise_tt.png

   Phase noise of CK800 by source at tt, at the operating point with the lowest
   loop bandwidth. Model estimate from the ring's impulse sensitivity function
   and the ``.noise`` of the extracted VCO, its bias block, the pump, the
   divider, the PFD and the CK800 buffer, model bench, whole sign-off run at
   b8c804b.

.. figure:: layout_vco.png

   The drawn VCO, as ``layout/vco.py`` draws it at e1b3e66
   (``make layout-plot``). The ring's two delay cells are mirrored about the
   trunks, each ring node runs on TopMetal1 over its bank row, and the bias,
   replica and filter sit below.
