Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. Figures are from the schematic with wire loads unless an
entry says otherwise.

Oscillator
----------

Current-starved first cut
   With the tail current well above the diode-load current, the delay cell ran
   as a starved latch. The outputs swung almost rail to rail, the tail sat in
   triode, and ss and ff differed by 1.9 to 1 at the same bias. The tail and the
   diode feed are now fixed ratios (6 and 4) of one reference, which brought the
   spread to about 1.4 at a fixed temperature.

Single-finger mirror
   A 32 µm PMOS mirror drawn as one finger carried almost none of its expected
   current in the kit model, and the ring barely oscillated. Every wide device in
   the oscillator is now split into fingers of 10 µm or less.

Control transistor in triode
   With a 16 µm PMOS diode on the control current, PBIAS sat near 0.45 V at ss
   and 125 °C, the control transistor went into triode above mid window and the
   tuning curve flattened. A 32 µm by 0.26 µm diode keeps PBIAS near 0.6 V.

Temperature drift of the control current
   The control transistor's V_GS falls by about 0.15 V from -40 to 125 °C, which
   made the ring 15 % faster when hot and put the slowest band at ff and 125 °C
   above the 720 MHz cover limit. A threshold replica adds V_GS/R of a copy of
   the control transistor to the reference and cancels the drift to about 3 %.

Band steps not binary
   The 3 to 4 and 7 to 8 steps reached 2.6 % while the 0 to 1 step was 1.9 %.
   The LSB switch had one finger with an unshared drain, and every switch node
   carried the same wire estimate, so the small bits saw more off-capacitance in
   series and lost weight. Even finger counts and wire estimates that scale with
   the bit restore the binary ratio.

MIM corner against MOS corner
   The MIM capacitance is 10 % lower at bcs, so the bank ratio falls from about
   2.5 at ss to 2.25 at ff, while ss sees the largest code-0 step. A 1.6 µm unit
   put the slowest band at ff above 720 MHz. The 1.7 µm unit gives 2.37 % steps
   at ss and 696 MHz at ff, both inside with little margin.

Oscillator start from the operating point
   From its operating point the ring sat at its balanced state for about 35 ns
   before it oscillated, which cost a third of every short preset run in the loop
   bench. The benches now hold the stage-1 outputs apart in the operating point
   (``.ic``), so the ring starts at once.

Ring current from the bias block
   Fed by the bias block in place of ideal 50 and 100 µA, the ring whose
   control current was cancelled in temperature by a threshold replica ran its
   slowest band at VLO at 780 MHz at ff, 125 °C and 1.26 V, past the 720 MHz
   cover limit, because IB_VCO rises from 39 to 73 µA from -40 to 125 °C at tt
   and reaches 88 µA at ff and 125 °C. The ring's current is now the vgs of a
   wide nmos in weak inversion over about 1.7 kΩ of rppd, so a slow corner,
   which raises the threshold, also raises the current, and the tails (PTAIL)
   and the diode feeds (PBIAS) have control paths of their own, since the tail
   current tunes the ring most at ss and the feed current most at ff.

Ring flat in temperature
   With the replica fed from the whole of IB_VCO the ring moved by only 2.6 %
   from -40 to 125 °C at band 32, because IB's rise lifted the replica's vgs as
   its threshold fell, and the model's temperature ramp took no band step. Fed
   a quarter of IB, the replica sits deeper in weak inversion, its vgs falls
   from 0.257 to 0.144 V over the range at tt, and the ring slows by 8 to 12 %
   at ss, 13 to 19 % at tt and about a third at ff, so the ramp steps bands at
   every corner. The resistor sits between the slowest band at ff and -40 °C
   and the fastest band at VHI at ss and 125 °C. The drift is uneven over
   corners, and K_VCO reaches about 416 MHz/V at ff and 125 °C where 800 MHz
   lies above VMID (see the open items).

Off switch drains of the bank
   A switch that is off left its drain with no DC path but the off nmos. The
   ring's swing, coupled through the bank capacitor, pulled the drain below
   ground, its junction rectified the swing, and the drain crept up for about a
   microsecond after power-up and after every band change, so the junction
   capacitance fell and the ring sped up at a fixed control voltage (1.47 MHz
   over 1.5 µs at ss, 125 °C, band 12, ``benches/tb_vco_drift.sp``). In the
   transistor loop at ss the phase error then decayed only with that drift and
   the run ended with a mean of 153 ps. A long pmos pull-up gated by the bit
   loaded the node with its gate capacitance in triode (band 0 at VHI fell from
   1110 to 966 MHz at ss and 125 °C with a 2 µm device). A gated pmos with a
   current limiter from PTAIL held the drain near VDD and removed the drift, but
   it took 40 ns to settle after a band change, and the reverse bias on the
   junction sped up the fast bands until the first step was 2.37 % settled and
   read 2.70 % in the vco bench. The drain is now clamped by a gated nmos
   follower whose gate is the ring's input diode. It conducts only at the bottom
   of the drain's swing, so the drain's lowest point sits a threshold below the
   diode's gate. At ss and 125 °C the drain swings from 0.33 to 0.89 V, where
   the floating drains swung from -0.16 to 0.40 V, and band 12 runs 0.2 % faster
   than with floating drains. After a band step from 12 to 11 the ring is within
   0.1 % in about 5 ns at ss and 125 °C and 10 ns at ff and 125 °C, and the vco
   bench now settles 8 ns after any bit turns off. A first clamp with a 0.5 µm
   follower settled more slowly at ff and 125 °C (0.26 % off 5 ns after the
   step), and the vco bench, which then read a level 2.5 ns after bit 0 turned
   off, gave a 2.671 % step there. The follower is now 0.13 µm long. The clamps
   add 48 devices on the ring's nodes, and with the longer settling a vco point
   takes about twice as long as before.

Bands that slowed as the control rose at ff and 125 °C
   Sized four times, with the feed resistor 1.4 times a scaled copy and the
   tail's at 20 µm, the drawn ring's bands at ff and 125 °C slowed as VC rose
   through the middle of the window: band 32 read 658, 649 and 638 MHz at 0.42,
   0.53 and 0.63 V, band 63 465 to 444 MHz (model bench's characterisation,
   extracted ring). The model's lowest loop bandwidth fell to 0.37 MHz with a
   phase margin of 40°, and the vco bench at ff and 125 °C stopped where band 30
   at VMID ran slower than its plan (its levels lasted 1.03 times the cycles
   that the line between the extreme bands gave, and now last 1.15 times). The
   bare schematic did the same, with and without the bank's clamps, so it is
   the ring's bias and not the drawing: at
   ff and hot, more tail current against a fixed feed slows the cell, and the
   tail's gain from VC was five times the feed's. The feed resistor is now 70 µm
   and the tail's 24 µm: band 32 at ff and 125 °C rises about 250 MHz/V there,
   K at tt and 125 °C is about 370 MHz/V and at ss and 125 °C about 210 MHz/V
   (bare schematic, band 32, staircase decks of one run each), and the slowest
   band at VLO at ff and -40 °C moves from 711.24 to 713.54 MHz (ring bench,
   extracted).

Microsecond creep of the clamped bank drains
   The vco bench of design review X5, run on the drawn VCO at ss and 125 °C
   (before the feed and tail resistors changed), read every row in 2126 s, but
   its 80 ns probe segments hid a drift that lasts microseconds. In a 1.5 µs run
   of band 0 at VHI the ring peaked at 1038.42 MHz at 300 ns and fell to
   1037.22 MHz at 1400 ns, still falling about 0.013 % per 100 ns, while the low
   point of the clamped drain SW5P1 rose from 0.362 to 0.424 V and the bias
   nodes held within about 0.6 mV. The follower clamps only the bottom of the
   drain's swing, so the drain's level is restored by a current that fades as
   it nears its level. Each probe settle, taken against its segment's end, grew
   with the segment (44 to 120 ns when the segments were doubled), each band's
   reading depended on its history by up to 0.42 %, and the smallest band step
   read 0.126 % against 0.384 % from the two-transient bench at the same point.
   At ff and 125 °C the probe needed 160 ns segments and settles of up to
   190 ns, about two hours a point. That bench now refuses a settle in the
   second half of its segment and stops at its probe, and it is not in the
   run. The fix belongs in the ring: an off branch's drain held at a defined
   level with a time constant of nanoseconds.

Buffer
------

Complementary receiver out of headroom
   A self-biased complementary receiver stopped toggling at a 1.0 V input common
   mode, because the stacked pairs leave no headroom at 1.2 V. The buffer now
   uses an NMOS pair with diode-connected PMOS loads.

Duty at low common mode
   With the gain stages sunk by a fixed mirror of IB, the duty fell to 45.6 % at
   ss with a 0.6 V common mode, because the input pair starved its tail and the
   gain stage tripped away from the crossing. The sinks now mirror a replica of
   the two load currents, and the duty stays within 49.4 to 50.2 % at every
   corner and temperature.

Averaging inverters holding the chain
   The cross-coupled inverter pairs that average the two complementary paths held
   the chain in one state at 2.2 GHz. The first pair is now minimum width and the
   later pairs about a quarter of their drivers.

Input pair in triode
   At ss and -40 °C with a 1.0 V common mode the 1 µm diode loads pulled the
   pair's drains to 0.2 to 0.4 V. The loads, their replicas and the gain-stage
   PMOS were widened by two, which lifts the drains by about 0.1 V.

Divider
-------

Operating point of the divider
   The divider's operating point converges only through source stepping, and
   with a buffer driving its clock the stepping failed at ss and at -40 °C. The
   buffer bench ramps the divider's supply over 1 ns. The loop benches hold the
   oscillator outputs apart in the operating point, which lets the divider
   converge.

Merged NAND and the quarter-rate clock
   With flip-flops that all invert, no ring of two or three ratioed flip-flops,
   with or without a merged NAND, divides by 4 and starts by itself. Two logic
   flip-flops with the NAND merged into the clocked pseudo-NMOS stage and one
   non-inverting flip-flop give one such ring up to naming: toggle =
   nand(toggle, early), early = nand(toggle, late), late = early. Every state
   reaches the cycle within two clocks, and tb_div16 starts the divider in all
   eight states. No flip-flop of that ring runs at f/4 with 50 % duty, so the
   quarter-rate clock is the AND of early and late. Early rises as late falls,
   so it is a NOR of early's complement, one inverter late, and late's
   complement straight from its flip-flop core, which keeps both inputs from
   being low together.

Divider state at the start of the closed loop
   The merged-NAND divider's operating point left FB high at t = 0, and the
   closed loop at tt lost VC to the held DN output before the first reference
   edge. Clearing the Johnson pair made FB start low, but its first edge then
   came at 1.6 ns. The loop bench also starts the synchronous divider in state
   011, where the quarter-rate clock is already high, which puts the first FB
   edge near 4 ns.

Leakage at low frequency in simulation
   A sweep down to 1 MHz showed miscounts at ss and time-step failures. The
   transient's maximum step had defaulted to 20 ns, too coarse for the floating
   TSPC nodes. With the step held to 0.5 ns the divider counts right at 1 MHz at
   every corner.

Divider outputs are not one bit at a time
   Q4 changes in every 2.5 ns bin, so FB, FBQ and Q4 can't form a code that
   changes one bit at a time. FB or FBQ follows each rising Q4 edge by 135 to
   193 ps at tt (98 to 275 ps over corners), and in that window the outputs read
   the code of two bins back. The logic must retime the divider state before it
   decodes it (design review C3).

Phase detector and pump
-----------------------

Mirror turn-on at 1.2 V
   The first pump switched the gates of its output mirrors and took 1 to 1.5 ns
   to turn them on against a PFD overlap of about 0.6 ns, so an interim pump
   steered its current at the drains of always-on sources. The pump now
   switches its mirrors as the thesis pump does: the 50 µA is steered into each
   mirror's diode, and a diode-connected weak pull-up lifts the gate between
   pulses. With short mirrors (8/0.35 µm PMOS, 8/0.5 µm NMOS) the PMOS mirror
   reaches 98 % of its current 1.3 ns after UP rises at tt (time constant
   150 ps). The PFD's overlap covers four time constants of the slower mirror
   at every corner, 1.2 ns at tt, so the PMOS mirror's 98 % point comes after
   the overlap at tt and ff.

PFD gain from a slow reset stack
   Stretching the overlap with 2.5 µm reset stacks made the charge per cycle
   rise 1.7 times as fast as the pump current near zero phase, because the
   trailing side's stack had its lower node already discharged and reset about
   70 ps early. The stacks stay at 0.6 µm and a long weak pull-up (0.3/1.5 µm,
   now 0.3/1 µm) ends the pulse instead, which gives 1.07 times.

Weak pull-up balance
   With equal weak pull-ups the UP side delivered about 3 fC more per pulse at
   zero phase than the DN side. A 2/0.3 µm PMOS diode pull-up against a
   0.3/1 µm NMOS pull-down centred the nominal offset at tt. Both are now the
   size of their mirror's diode behind a small switch (see the third attempt
   on the static phase error below).

Mismatch across the window
   With single long devices the UP and DN currents drifted apart by 14 % across
   the window, and with low-voltage cascodes the main devices sat in triode.
   Wide main devices in moderate inversion, wider cascodes and a replica-stack
   cascode bias brought the worst mismatch to 2.7 % (ss, VHI).

Time step of the charge integral
   With the default reltol and a 100 ps step limit the charge per cycle
   scattered by about 2 fC, 40 ps of phase. The pump decks use reltol 1e-5,
   which matches a 20 ps step within 0.1 fC and runs faster.

Band code changed inside a transient
   After a band change inside one transient the ring took about 4 ns to settle,
   and one sample read band 32 at 930 MHz instead of 800 MHz. The pfdcp bench
   runs one transient a code.

Operating point of the ring deck at ff
   With the 1 TΩ shunts one ff mismatch sample found no operating point for the
   pfdcp bench's ring deck, and it converged without them. In the first whole
   sign-off run with the bench, tt sample 8 found none either way (the bias
   block's enable node would not settle), and ff samples 6 and 7 stalled in the
   transient operating point until the run's time limit. With 1 GΩ shunts,
   which take about 1 nA a node, all three converge in seconds. The ring decks
   now start with 1 GΩ shunts and fall back to none, then to 1 TΩ.

Pump reference mirror length
   With 4 µm pump reference mirrors the ss loop point stopped because the first
   FB edge came at 1.85 ns, too early for REF to lead it. The divider's state
   at the operating point moves with small changes anywhere in the loop. The
   mirrors went back to 2 µm, which costs some tail matching, and the loop bench
   now sets the divider's start state.

Pump fault caught by the bench's own guard
   The planted pump fault first drew the DN output mirror at twice its diode's
   width. At one ff sample the charge slope at VMID then read 103 µA, and the
   pfdcp bench's guard, which refuses a slope outside 20 to 100 µA, stopped that
   run, so the row had no figure there instead of a miss. The fault now draws
   the mirror 14 µm wide where its diode is 8 µm. Every sample then gives a
   figure, and the spur misses -32 dBc at 19 of 36 samples (worst -29.9 dBc).

Static phase error with mismatch
   The static phase error is the overlap times the UP to DN charge mismatch,
   and most of the mismatch is the random ratio of each output mirror to its
   diode while both are at full current. Four attempts did not close the
   row at ss, and the fifth did.

   The first fed 2:1 mirrors with 100 µA. The PMOS mirror turned on in
   1.12 ns, but the nominal offset sat at -148 to -41 ps over the window. The
   second delayed the PFD's clocked node with an rppd and cap_cmim, which gave
   overlaps of 1.49 ns at tt and 1.07 ns at ff, but no narrower spread than the
   MOS pull-up and a reset asymmetry until the evaluation devices were widened
   to 2 µm. The third is the entry on the up pulse width below, and left
   192.73 ps at ss sample 9 (3 of 12 samples over 150 ps) with a 1.81 ns
   overlap, because the mirrors reached 98 % of their current only 1.71 to
   1.77 ns after the PFD's edge.

   The fourth shortened the turn-on (the next entry). The slower mirror now
   reaches 98 % 1.28 to 1.33 ns after the edge at ss and 0.82 to 0.85 ns at
   tt. The overlap stayed at the fixed chain's 1.80 ns at ss, so the mirrors
   now spend longer at full current inside it, and the spread at VMID did not
   narrow (sd 72 ps over the 12 ss samples, 75 ps before). XMN52 was made
   7.4 % narrower than XMN51 to centre the ss window at zero phase. The pfdcp bench at ss
   then gave 199.11 ps at sample 2 (3 of 12 samples over 150 ps, VLO -183.8,
   VMID -142.2 and VHI -86.3 ps), at tt 137.56 ps and at ff 126.69 ps, against
   130.69 and 88.96 ps with the third attempt (pfdcp bench at each corner).

   Two further parts of the fourth attempt were tried in design decks and not
   taken. A PFD reset from a half-size replica of the up mirror, fed from IB
   and read by a current comparator at 0.3 of its current, left 0.24 to
   0.29 ns of margin over the pump's 98 % point at ss, ff and ss at -40 °C,
   but ended 0.08 ns before it with fast transistors at 1.14 V and 125 °C,
   where the output cascode's switching and its source node slow the real
   mirror and the replica has neither. At half its current the replica's
   margins spread from 0.19 to 0.62 ns over those corners and tt, no narrower
   than the fixed chain's 0.14 to 0.53 ns, so the fixed chain stays. A shorter fixed chain (0.85 µm
   pull-ups, 1.61 ns at ss) left 16 ps of margin at ss and -40 °C without
   mismatch. The offset's slope over the window stays at about +95 ps at ss,
   because with both outputs on the dn current rises 2.6 % and the up current
   falls 2.4 % from VLO to VHI. The output cascode moves its source by 36 mV
   over the window (a gain of about 13), and cascodes of 0.5 µm changed that
   by a tenth.

   The fifth attempt flattened the offset over the window and held the
   output's source nodes (the next two entries). Without the charge that a
   floating XU or XD gave each edge, the corners' centres moved apart: with
   XMN52 5 % narrower, which centred ss without mismatch, the pfdcp bench gave
   186.04 ps at ss, 182.25 ps at tt and 164.07 ps at ff, with the samples'
   mean offset at VMID 30, 64 and 75 ps positive. A 1.25 % narrower XMN52 moved
   the ss samples about 70 ps the wrong way (272.34 ps). XMN52 is now 8.75 %
   narrower, which centres the three corners' samples together, and the pfdcp
   bench gave 132.76 ps at ss sample 2, 124.79 ps at tt sample 9 and 122.33 ps
   at ff sample 9. The spread at VMID did not narrow (sd about 73 ps at ss),
   since the pulse ends and the mirrors' random ratio remain. With this trim the up and
   dn currents differ by 8.2 to 9.2 % in the ss table without mismatch, and by
   -1.5 to -2.9 % with XMN52 as wide as XMN51 (design deck).

Offset slope over the window
   The offset rose about 95 ps from VLO to VHI at ss because the switched
   output's cascode has a gain of only about 13 and sits near triode at the
   window's ends at 1.14 V (0.10 V across the up cascode at VHI), so XU and XD
   moved about 36 mV while the diodes' drains stayed put. The diode-side
   cascodes (XMP61, XMN71) now take their gates, FLATUP and FLATDN, from a slow
   loop on each side instead of from VCP and VCN. A quarter-size replica of the
   diode and of the output runs always on at the pulse's density, with its
   output cascode on VCP or VCN and its drain on REPLICAVC, a copy of VC. A
   symmetric OTA sets the gate so that the replica diode's drain matches the
   replica output's source, and the main diode follows it because its cascode
   has the replica's density. An NMOS and a PMOS follower drive REPLICAVC
   together, because neither pair alone covers 0.3 to 0.7 of the supply at
   1.14 V, and VC sees only their gates.

   Without mismatch at ss and 1.14 V the up current at VHI now loses
   0.52 % of its VMID value and the dn current at VLO 0.39 %,
   against 2.10 and 1.68 % before (DC sweep with each output held, design
   deck). The nominal offset at ss moves 4.4 ps from VLO to VHI (-75.9, -67.5
   and -71.5 ps), against 94.2 ps before, and each of the 12 ss samples moves
   -12.3 to 12.7 ps (pfdcp bench). The loops cross over at 0.88 to 1.1 MHz at ss, 1.9 to 2.0 MHz at tt
   and 3.4 to 3.6 MHz at ff with 91 to 100° of phase margin (AC with the loop
   opened at the replica cascode's gate, at VLO and VHI, design deck). A step
   of VC across the whole window settles within 1 mV in 0.41 to 0.43 µs at ss
   and 0.17 to 0.18 µs at ff. Their DC gain is only 18 to 34, which leaves 1 to
   7 mV between the replica's two nodes. With an output held on at tt and
   0.6 V, the pump's current noise rose by 2.2 % (up) and 5.2 % (dn) at 1 MHz
   and by 1.7 and 4.2 % at 10 kHz (.noise design deck). The pump now takes
   0.310 mW at tt with both outputs off, against 0.207 mW before (operating
   point, design deck), and 2,312 µm² of device area against 282 µm², most of
   it the three cap_cmim.

   Three things went wrong on the way. A capacitor from FLATUP to the supply
   held the diode's cascode still while the output's cascode took the 17 mV
   kick that VCP gets as CGU switches, and the pulse current fell by 7 %, so
   the 1 pF capacitors now tie FLATUP to VCP and FLATDN to VCN. Input gates of
   8/1 and 16/1 µm on VC took about 3.4 µA of the pulse current as VC ramped,
   and are now 2/0.5 and 4/0.5 µm. With the hold branches' drains on
   REPLICAVC, the main outputs' rest current flowed through the copy and
   pulled it 41 mV low at VHI, where the up cascode is near triode, and the up
   current at VHI lost 1.01 %. Those drains are now on the opposite rail.

Cascode leak and the held source nodes
   With XD near ground between pulses the off lv NMOS cascode leaked up to
   281 nA into VC hot with fast NMOS. A small switch now ties each output's
   source node to a hold level between pulses (XMN78 to HOLDDN with DNA,
   XMP68 to HOLDUP with UPA), from a third copy of the output whose cascode
   runs at higher density. At ss without mismatch XD rests at 0.153 V, 59 mV
   below its on level, and XU at 1.005 V, 142 mV above it, so each off cascode's
   gate sits 0.135 to 0.153 V beyond its source. The idle current into VC
   is now 0.88 to 1.11 nA at ss over the 12 samples (24 to 29 nA before) and,
   without mismatch, 4.32 nA at ff-hot-low and 3.16 nA at fs-hot-low (280.86
   and 177.08 nA before, pfdcp bench at each crossing).

   Held exactly at its on level, a source node no longer gave the output the
   charge that a floating XU or XD had given it at the edge. The cascode drew
   XU 0.17 V below its on level before the mirror's current arrived, and the
   98 % points came 50 to 90 ps later at ss. The hold levels are now a little
   beyond the on level, and the rest diodes carry an eighth of their tails
   instead of a sixteenth, which the hold keeps out of VC. At ss the 98 %
   points are 1.15 to 1.19 ns (up) and 1.26 to 1.34 ns (dn) over the 12
   samples, against 1.20 to 1.23 and 1.28 to 1.33 ns before, and the time
   constants 111 to 118 ps and 131 to 153 ps, against 135 to 143 and 149 to
   162 ps (pfdcp bench). Without mismatch the dn mirror reaches 98 % 8 ps
   later than before (1.30 against 1.29 ns). Hot with fast NMOS the dn
   mirror is slower than before: 1.30 ns against 1.21 ns at ff-hot-low and
   1.39 against 1.35 ns at fs-hot-low (pfdcp bench without mismatch), which
   leaves 61 ps of overlap margin at ff-hot-low (185 ps before). A rest diode
   at a quarter of the dn tail brought ff-hot-low to 1.22 ns with XMN52 5 %
   narrower, but moved the offset there by 47 ps, and was not taken.

Mirror source degeneration
   An rppd of about 1.25 kΩ (50 mV at the pulse current) under each NMOS
   mirror device fits the headroom at 1.14 V and VLO, where the dn current
   then loses 0.43 % instead of 0.36 %. It divides the mirror's
   transconductance by about 1.5, so the dn time constant rose from 136 to
   204 ps and its 98 % point from 1.26 to 1.60 ns at ss without mismatch
   (design decks). Holding 0.15 ns would take a smaller gate, which gives back
   the matching the resistor bought, so no mirror is degenerated. The PMOS
   mirror has less room still, 0.24 V at VHI.

Reset from the pump's replicas (fifth attempt)
   The PFD's two reset stacks now take RU and RD from the pump in place of UP
   and DN, in the same order in both stacks, and the pull-ups are 2/0.13 µm,
   so both pulses end on the later replica. Each pump side has a quarter-size
   replica of its switching path with the enable tied on: the drive, the
   steering pair, the tail, the mirror diode with its cascode on the main
   diode cascode's gate, the rest diode and its switch, the output, and the
   output cascode with its gate switched like CGU or CGD. The replica's output
   charges a node against a small sink (up side) or source (dn side) from IB or
   PB, and an inverter turns that into RU or RD. The pulse ends now differ by a
   standard deviation of 4.2 to 4.8 ps at tt, 5.5 to 6.8 ps at ss and 3.1 to
   3.6 ps at ff over the 12 samples and the three levels, from 34, 51 and
   23 ps with the weak pull-ups (design review S1), in the pfdcp bench
   (signoff sim at each corner, schematic, f829ea8).

   The overlap does not yet follow the slower mirror. Overlap less the later
   98 % point reads 447 to 666 ps at ss, 465 to 687 ps at tt and 372 to 589 ps
   at ff over the samples and levels, against 150 to 350 ps, and without
   mismatch 186.5 ps at ff, 1.14 V and 125 °C, 373.0 ps at sf-hot-low,
   480.7 ps at sf-cold-high, 304.4 ps at fs-hot-low and 496.8 ps at
   fs-cold-high (benches/crossings.sh pfdcp at each, f829ea8). The replica
   crosses its small share of the current early in the turn-on, so its timing
   follows the turn-on's start and the node's charging, while the pump's 98 %
   point lies 7 to 10 time constants after the edge and stretches at hot,
   low-supply corners. The gates from the later replica output to the pulse
   end add 0.12 to 0.23 ns that follow gate speed (design decks at tt, ss, ff
   and ff, 1.14 V and 125 °C, without mismatch). With the longer overlap
   the static phase error reads 187.78 ps at ss (sample 10, 2 of 12 over
   150 ps), 162.02 ps at tt (sample 10) and 155.38 ps at ff (sample 10),
   against 199.11, 137.56 and 126.69 ps with the fixed chain, and at the
   crossings 256.83, 180.24, 95.79, 159.81 and 53.60 ps in the order above.
   The offset's spread with mismatch is the pump's own, sd 57 to 60 ps at tt
   and ss, since the ends now agree.

   The sink and source first had 2 µm gates on IB and PB. As the replica's
   node swung from rail to rail they passed between triode and saturation,
   PB moved by 4.7 mV during the dn turn-on, and the dn mirror's 98 % point
   at tt moved from 0.80 ns before the replicas to 1.39 ns (pfdcp bench
   through benches/crossings.sh at tt, without mismatch). They now have
   gates of 0.2/0.5 µm and 0.5/0.5 µm, which carry about a tenth and a
   quarter of the replica's tail at tt (operating point, schematic).

   A replica whose node rests between pulses at the level of a self-biased
   inverter just past the detector's threshold, with the sink or source
   switched on with the pulse, was tried and dropped. The node then dips by
   the charge that the turn-on lags and comes back through its rest level
   within 80 ps of the pump's 98 % point at tt and ff, but 0.10 to 0.28 ns
   before it at ss and at ff, 1.14 V and 125 °C, and the detector's gates
   after the crossing took 0.26 to 0.52 ns. The margin read 508, 566, 389
   and 290 ps at tt, ss, ff and ff, 1.14 V and 125 °C without mismatch, and
   489 to 739 ps at ss with the 12 samples, where the static phase error was
   194.35 ps (design decks, and signoff sim at ss on that netlist). A first
   version, whose rest inverter differed from the detector by three minimum
   devices against two, drew 30 µA more from the supply at tt and held RU
   high at rest in 2 of the 12 ss samples, which cut the dn pulses short
   there.

   The replicas are now half size and the up node has a second, minimum-length
   sink (2.2/0.13 µm on IB). The quarter replica detected its share of the
   current early in the turn-on and then took C·V/I to charge its node, which
   follows neither the mirror's time constant nor the hot corners, where the
   pump's current climbs from 10 % to 98 % in 0.75 ns against 0.31 ns at tt
   (design decks at ff, 1.14 V and 125 °C and at tt, without mismatch). The
   half replica charges its node twice as fast. The minimum-length sink
   carries about 3 % of the replica's tail at tt, 6 % at ss, 2 % at ff and
   20 % with fast transistors at 1.14 V and 125 °C (operating point of a
   design deck with IB at 50 µA, schematic), so it holds the reset back mostly
   where the mirrors turn on slowest. The reset stacks in the PFD are now
   2/0.13 µm and the output pull-downs 1.5/0.13 µm, which took about 15 ps off
   the pulse end and the end difference at tt from 6.9 to 4.7 ps. The pump
   with its replicas draws 225.3 µA at rest at tt, against 197.7 µA with the
   quarter replicas (operating point, schematic).

   The variants below were read by the pump part of the pfdcp bench in design
   decks on the circuits of d3a543a, without mismatch (schematic). Each figure
   is the smallest overlap less the later 98 % point over the three levels.

   ============================================  =====  =====  =====  ===========
   variant                                       tt     ss     ff     ff, 1.14 V,
                                                                      125 °C
   ============================================  =====  =====  =====  ===========
   half replica                                  332.1  276.4  252.3  18.1
   full replica                                  906.3                419.6
   half, sink and source doubled                 486.9  501.2         209.3
   half, minimum-length sink 1.5 µm              361.1  306.0  279.3  51.3
   half, minimum-length sink 3 µm                420.1                287.7
   half, sink 2.2 µm, faster PFD reset (taken)   370.7  323.0  282.3  115.2
   half, sink 3 µm, faster PFD reset             402.0                271.0
   ============================================  =====  =====  =====  ===========

   The full replica kept the quarter's drive gates, which turned its larger
   pair on slowly, and RD rose 1.67 ns after DN at tt. With the sink and
   source four times the half's, the replica current never passed them and
   the pulses ran to 1.6 to 2.8 ns past the 98 % point. A minimum-length
   source on the dn node as well (1.5/0.13 µm on PB) held RQD high at tt,
   so RD never rose and both outputs stayed high. Doubling the sink and source
   added 155 ps at tt and 225 ps at ss against 191 ps with fast transistors
   at 1.14 V and 125 °C, so it widened the spread and was dropped.

   With the 12 samples, overlap less the later 98 % point reads 294.9 to
   399.3 ps at ss, 335.3 to 437.6 ps at tt and 256.6 to 340.2 ps at ff, and the overlap 1626.7
   to 1720.2 ps at ss, 1206.9 to 1292.0 ps at tt and 935.0 to 1006.2 ps at ff. The end difference
   has a standard deviation of 4.23 ps at ss, 3.21 ps at tt and 2.2 ps at ff. The
   static phase error reads 187.82 ps at ss (sample 10, 1 of 12 over 150 ps),
   162.26 ps at tt (sample 10, 1 of 12 over 150 ps) and 149.88 ps at ff
   (signoff sim at each corner, schematic). At ff sample 7 failed because
   its idle.log read "dle_vmid" in place of "idle_vmid", so the ff figures
   are over the other 11. The margin at tt and ss still exceeds 350 ps in
   part of the samples, and the static phase error at ss and tt is unchanged
   because its spread is the pump's own charge mismatch.

The fifth attempt's parts together
   The flat output, the held source nodes and the reset from the replicas were
   designed apart and then joined: the replicas' diode cascodes take FLATUP
   and FLATDN, their rest diodes carry an eighth of their tail, and their
   source nodes are held like XU and XD by switches of half the main ones'
   width. XMN52 keeps the width of the flat output's trim (8.75 % narrower
   than XMN51), which was set from the 12 samples' mean offsets of that pump
   alone; without mismatch the joined pump's offsets read 10.9 to 29.3 ps at
   tt, -30.3 to -22.0 ps at ss and 29.5 to 49.7 ps at ff over the three
   levels, so the trim was not moved. The pfdcp bench (signoff sim at each
   corner, schematic, a747e97) then gave a static phase error of at most
   83.53 ps at ss (sample 2), 113.97 ps at tt (sample 9) and 116.15 ps at ff
   (sample 9) over 12 samples, a pulse-end difference of 1.2 to 12.9 ps at ss
   (sd 3.85), 0.5 to 9.6 ps at tt and 0.5 to 7.4 ps at ff, an overlap less the
   later 98 % point of 319 to 418 ps at ss, 346.8 to 425.1 ps at tt and 245.5
   to 312.7 ps at ff, and an idle current into VC of 0.80 to 1.07 nA at ss.
   The reference spur reads -57.1 dBc at ss, -56.2 dBc at tt and -51.3 dBc at
   ff at worst. Without mismatch (``benches/crossings.sh pfdcp``, a747e97)
   the static phase error reads 65.26 ps with fast transistors at 1.14 V and
   125 °C, 14.29 ps at fs, 1.14 V, 125 °C and 61.47 ps at sf, 1.14 V, 125 °C,
   with idle currents of 5.82, 4.18 and 1.19 nA and margins of 71.8, 145.8
   and 222.4 ps. The margin misses the plan's 0.15 to 0.35 ns at tt and ss
   with mismatch and at the two hot low-supply crossings with fast NMOS, and
   stands in ``signoff/pending`` as ``pfd-overlap-window``. Its window needs
   a detection that follows the mirrors' slow tail, which the half replica
   follows only in part.

   Without mismatch at ss and 1.14 V the joined pump's DC currents with each
   output held lie within 0.52 % of their VMID values at VLO and VHI, and the
   up and dn currents differ by 8.2 to 9.2 %, which the trim sets against the
   charge that each side's switching adds to its pulse (design deck of the
   pump table).

Operating point of the pump at the cold crossings (open)
   With the flat loops, the held source nodes and the replicas, ngspice finds
   no operating point for the pfdcp bench's pump deck by gmin or source
   stepping at ss, 1.14 V, -40 °C and sf, 1.14 V, -40 °C. At ss its transient
   operating point then starts VC at 4 mV, not at the 0.342 V of the deck's
   .ic, so the dn output has no headroom: its current reaches 12 to 24 µA
   against 39 µA in a DC sweep at that crossing, FLATDN sits at 0.50 V against
   0.65 V, and the run stops without a dn pulse at the offset of zero charge.
   At sf the transient operating point fails as well, and at fs, 1.14 V,
   -40 °C the idle deck reads 222.81 nA at VHI from such an operating point
   (``benches/crossings.sh pfdcp`` at 9cc2945). Two hundred gmin and source
   steps, or nodesets on REPLICAVC, FLATUP and FLATDN, did not help (design
   decks at ss, 1.14 V, -40 °C). The PFD copies of the jitter estimate had
   the same trouble at tt until their precharged nodes were started high.
   The sign-off corners converge. The bench now reads VC 1 ns into each pump
   deck and stops a run where it is more than 20 mV from its level, so such a
   start fails at once; at tt the figures did not move.

   Started from a supply ramp instead of an operating point, the pump at ss,
   1.14 V, -40 °C settles to the bias levels of the operating point that
   ngspice finds with VC low, and there its static phase error exceeds 150 ps
   at VHI with mismatch. The offset without mismatch also grows while the flat
   loops settle, over tens of reference cycles, so a reading within three
   cycles of the start, as the pfdcp bench takes it, comes out low there. That
   run was made outside the project's benches. No fix is found yet
   (``crossing-pump-cold-op``).

Notes that split a printed line
   One ff sample of the pfdcp bench stopped because its idle log read
   "dle_vmid" where "idle_vmid" had been printed. ngspice's notes went to the
   same file through stderr while the printed lines waited in stdout's
   buffer, and a note landed inside a line at the buffer's boundary. The
   bench now writes the notes to a file of their own, as the jitter decks do.

Mirror gate rest level and idle current
   The weak diode pull-ups lifted each mirror gate after a pulse along a 1/t
   tail, so 17 ns after a pulse the up output still carried 0.18 µA at ss and
   0.26 µA with fast transistors at 1.14 V and 125 °C, where the dn output
   carried 0.42 µA. The next pulse started from a gate about 0.4 V from its on
   level, and the mirrors conducted about 0.8 ns after the PFD's edge. Each
   pull-up diode now carries a sixteenth of its tail, so the gate rests about
   0.3 V from its on level, and each output cascode's gate is switched to its
   rail between pulses, which cuts the output off. Two 1.3 pF MOS capacitors
   hold VCP and VCN as the cascode gates switch. The 98 % points at ss moved
   from 1.73 and 1.76 ns to 1.22 and 1.27 ns, and with fast transistors at
   1.14 V and 125 °C from 1.79 and 1.67 ns to 1.20 and 1.18 ns (design decks
   without mismatch). With both outputs off the idle current into VC is 15 to
   29 nA at ss (pfdcp bench). The lv NMOS cascode still leaks about 280 nA with
   its gate at ground with fast transistors at 125 °C. An hv cascode cut that
   to 10 to 32 nA but turned the dn mirror on 0.9 ns later at ss.

Up pulse width and gate leakage in the pump
   The up steering switch turned on two gates after UP rose and off four gates
   after it fell, while the dn switch does both three gates after DN, so the up
   pulse was about two gate delays wider. The weak pull-ups left the mirror
   gates near threshold, and the steering switches' leakage reached the outputs
   through the mirrors, about 2 fC a cycle more on the dn side at ss. The two
   errors cancelled only at some corners, and the offset spread with mismatch
   over a 2.45 ns overlap at ss (318.1 ps worst, 7 of 12 samples over 150 ps).
   UPB's gate now takes UP itself, the pull-ups are the size of the mirror
   diodes, and the PFD's weak reset pull-ups are 1 µm long, which gives an
   overlap of 1.81 ns at ss, 1.21 ns at tt and 0.84 ns at ff. The worst samples
   became 193.5 ps at ss, 130.2 ps at tt and 84.4 ps at ff (from 318.1, 189.3
   and 134.3 ps) in the pfdcp bench at each corner, and 192.8, 130.6 and
   88.9 ps in the sign-off run, after the up switch also took the enable. Larger mirrors (dn 10/0.6 µm, tails doubled) did not narrow
   the spread, because at a fixed overdrive the offset grows as the square root
   of the gate area, and cascode sizes and bias moved the slope of 2.5 % to
   -2.7 % across the window by a fifth at most.

Pump enable lost on the up side
   With UPB's gate moved from the inverted, enable-gated UPX to UP itself, a
   low enable no longer reached the up switch's cross-coupled pair. With UP
   high the pair holds whichever state it was left in, and in the loop bench's
   band search at ff, where the PFD starts with UP high and no reference edge
   resets it, the operating point left the up switch on. The pump then pushed
   its current against the preset, and band 32 ran at 1.265 GHz instead of
   1.077 GHz, so the search ended in band 63. UPB now takes the enable as a
   third input, which holds the up switch off while the enable is low and
   leaves its timing with the enable high as it was.

PFD and pump at the fast and hot crossing
   With fast transistors at 125 °C and 1.14 V the PMOS mirror reached 98 %
   1.78 ns after UP rose, past the 1.39 ns overlap, and the static phase error
   was 207.4 ps without mismatch. With the rest diodes and switched cascodes it
   reaches 98 % at 1.20 ns, 185 ps inside the overlap, but the lv NMOS output
   cascode leaks 186 to 281 nA with its gate at ground, and the static phase
   error is 219.8 ps (pfdcp bench at that crossing). With the held source
   nodes the leak is 4.32 nA and the static phase error 36.74 ps there, but the
   dn mirror reaches 98 % only 61 ps inside the overlap (pfdcp bench at that
   crossing). With the reset from the replicas as well, the leak is 5.82 nA,
   the static phase error 65.26 ps, the reference spur -43.3 dBc and the
   margin 71.8 ps there (``benches/crossings.sh pfdcp ff-hot-low`` at a747e97).

Pump fault after the third attempt
   The planted fault draws the dn output mirror 14 µm wide where its diode is
   8 µm. It made the reference spur miss through a sawtooth between pulses: the
   weak pull-ups left the mirror gates near threshold, and the wider output
   copied 1.75 times the steering switches' leakage through the whole cycle.
   With pull-ups the size of the mirror diodes that current is gone, and the
   spur with the fault stays at -41 to -43 dBc, while the static phase error
   rises to 312 to 876 ps at every sample run. The fault is now judged on the
   static phase error, which the clean design still misses at ss, so the fault
   run can't be judged until that row is met.

Mismatch samples redrawn by reset
   The first mismatch runs of the pump changed the phase with alterparam and
   reset, and every reset drew new mismatch values. The phase is now changed by
   altering the feedback source without a reset, so each sample keeps its values.

DC sweep at ff
   At ff the DC sweep with the sink half held on found no operating point,
   because the idle source current has nowhere to go. The block bench sets
   rshunt to 1 TΩ.

Bias, filter and window comparator
----------------------------------

Pump reference oscillating
   The pump reference loop oscillated at about 300 kHz, with IB_CP swinging
   between 25 and 120 µA. The compensation capacitor had its drain and gate
   swapped, so the node carried only junction capacitance. With the pins in order
   the loop crosses at 1.7 to 3.2 MHz with about 83° of phase margin.

Comparator hysteresis off by DIBL
   The first window comparator showed 38 mV of hysteresis where 30 mV was
   designed. Its bias mirrors were short and in weak inversion, and drain-induced
   barrier lowering raised the follower current by 20 %. Mirrors of 2 µm length
   in strong inversion gave 30.0 mV.

Body effect in the high-side followers
   The high-side comparator showed 12 % more hysteresis than its tap difference,
   because its NMOS level-shift followers have a gain of about 0.88. The tap
   resistors were shortened from 22.5 to 20 µm.

Comparator current from the beta multiplier
   Hysteresis set by a beta-multiplier current through an rppd follows
   1/(mobility·R), which doubles from -40 to 125 °C and leaves the 20 to 40 mV
   window. IB_CMP is mirrored from the VDD-referred pump reference instead, so
   the hysteresis follows VDD and a resistor ratio.

Preset settling through the ladder
   VINT could not settle within 10 mV of VMID in 1 µs through the 15 kΩ that the
   59 kΩ window ladder presented at VMID (1.9 µs at tt to 10 mV, 5.8 µs to
   1 mV). The ladder is now twenty rppd units of about 650 Ω, 3.2 kΩ at VMID,
   for about 0.11 mW. At ss and -40 °C the 8 µm preset switch had only about
   0.57 V of gate drive with body effect and the last 30 mV took 0.4 µs, so it
   is now 24 µm. A buffered VMID was not taken, because the bias block has no
   HOLD input to turn it off and an amplifier driving 29.7 pF would need about
   60 µA to slew in time.

Operating point of the vco bench at ss
   In the first whole sign-off run the vco bench found no operating point at ss
   at -40 and 27 °C (gmin and source stepping both failed, and the transient
   fallback stopped at IB_VCO), so those two points gave no figures. It had been
   run at ss only at 125 °C. The divider's floating TSPC nodes defeat the
   stepping there. A 1 TΩ shunt on every node (``rshunt``) lets it converge and
   moves no current measurably.

Closed loop
-----------

PFD state before the first reference edge
   The behavioural loop first pumped VC down by 0.6 V before the reference
   started, because an early FB edge had left the PFD's DN output set. On
   transistors the precharged PFD has no defined operating point (its clocked
   nodes settled near 0.6 V), and it resets only while the input that came first
   is still high. An early REF pulse then left UP set for 18 ns, which kicked VC
   by 0.36 V as the pump was enabled. The loop bench now starts the PFD's
   precharged and clocked nodes at VDD, with both outputs low, runs the pump from
   the start, and lets the first REF edge lead the first FB edge by the phase
   error.

Slow tail from the preset frequency
   The first transistor loop started 1 % off frequency, because the preset
   control voltage came from one secant step with a gain that had changed since.
   The phase error swung to 7 ns and decayed with the zero's time constant of
   about 0.5 µs, so it was still 0.3 ns after 1.5 µs. The bench now takes a
   second secant step before the pre-run.

Step without an undershoot at fs, 1.14 V and 125 °C (open)
   With fast nmos, slow pmos, 1.14 V, 125 °C and wcs passives the transistor
   loop locked in band 6 (K_VCO 414.9 MHz/V, crossover 3.19 MHz), but its 1 ns
   step read -33.3 ps at 121 ns, -94.3 ps at 241 ns and -48.1 ps at 1161 ns.
   Against its fitted final value of -38.5 ps it crossed at 97.7 ns and
   undershot by 6.6 ps, where the model crossed at 76.4 ns and undershot its
   own final value of +85.4 ps by 150.4 ps, so agree_pct read 2172 %
   (``benches/crossings.sh loop fs-hot-low`` at 5b82d6d, extracted VCO, the
   other blocks from the schematic). The shape comes from the ring, and the
   final value from the pump.

   The ring slows by about 0.35 % in its first 200 ns. The preset reads it 10
   to 24 ns after its operating point, at 800.81 MHz at 0.5529 V. In the loop
   run it ran 2.42 MHz slower than that preset, at its gain, at the same mean
   VC at 111 ns and 2.82 to 2.86 MHz slower from 191 ns to the end, so VC
   locked 5.0 mV above the preset, where the model, started at 800.81 MHz,
   needs 1.95 mV below it. A design deck of the ring alone in band 6, fed by
   its bias block with VC held at 0.5529 V, read 802.55 MHz from 5 to 25 ns
   and 799.39 MHz from 25 to 45 ns, settled at 797.76 MHz by 250 ns and held
   within 0.01 MHz of it up to 1.46 µs, while IB_VCO, the replica feed, PBIAS
   and PTAIL stayed within 0.6 mV and the clamped drain SW5P1 rose from 0.509
   to 0.563 V. In the loop run the four bit-5 drains fell from 0.597 to
   0.564 V, so their mean level alone does not set the frequency. The same
   deck in band 63, where no switch is off, held 358.562 MHz within 0.001 MHz
   from 25 to 265 ns, so the slowing comes from the 57 of the bank's 63 units
   that are off in band 6, the creep of the clamped bank drains (see Creep of
   the clamped bank drains). Since it ends by 200 ns, it acts as a step in
   frequency, not a ramp (after 250 ns the rate is below 0.01 MHz/µs, which
   would cost well under 1 ps). The loop has to add about 220 fC (6.9 mV) to
   C_S for the 2.84 MHz, and it does so through its slow pole, with a phase
   error of about -150 ps at 240 ns that is still about -27 ps at the end of
   the run (the model with and without that drift). The loop bench gives the
   model no drift here, because its run with the drains started at 0.15 V came
   back at 0.517 V, below the preset's 0.586 V, and the bench then takes the
   bank as held. Given the loop run's own slowing a reference cycle at a time
   as its drift table, the model crossed its final value at 96.4 ns against
   the transistors' 97.7 ns and undershot by 18.7 ps against 6.6 ps (agree_pct
   183 %, ``pll_model agree`` on the same characterisation). Given the ring
   alone's slowing from its first 20 ns window (4.79 MHz), the model did not
   cross its final value at all.

   The final value is set by the pump's idle current. With both outputs off
   the pump sinks 150 nA from VC at VMID (119 nA at VLO, 177 nA at VHI),
   3.0 fC a reference period, which its gain of 47.9 µA near zero phase
   cancels at 62.6 ps; the pulses add 6.8 ps, for a balance with REF 69.4 ps
   ahead (``benches/crossings.sh pfdcp fs-hot-low`` at 5b82d6d). A constant
   leak moves the final value but hardly the shape: in a linear model of this
   loop a leak of that size stays within 6 ps of its final value from 100 ns
   on. The loop run's charge per cycle, taken from VC and from VINT as VC
   filtered by R·C_S, fell from 2.67 fC at -94.3 ps to 0.52 fC at -49.2 ps
   with a slope of 47.7 µA and reaches zero at -38.3 ps, where the fit put the
   final value. The phase meter reads 24 ps of that difference, because the
   divider's FB edge reaches the PFD later after its VMID crossing than the
   pfdcp deck's source does: in the loop DN rises 178 ps after FB and UP
   160 ps after REF, in the pfdcp deck 138 and 144 ps. About 7 ps were not
   traced.

   The model has no idle current. Its pump acts only while UP or DN is high,
   and with its charges from DC currents times on-times (design review Z3) it
   gains 4.4 fC a cycle at zero phase, where the transistors lose 3.2 to
   3.3 fC. The characterisation's pump deck could add a third DC sweep with UP
   and DN both low, whose current over VC would become a column of the pump
   rows that the model adds into VC between pulses. That would bring its final
   value toward the transistors' but not the shape, which needs the ring's
   slowing after the preset, either in the loop bench's drift table or,
   better, gone from the ring when the VCO is drawn again.

Logic and model
---------------

Asynchronous reset in the Verilated logic
   The first warm-start step in the model left pll_ctrl off with the band at 0
   one cycle after the warm strap had driven it. The logic's flip-flops reset on
   the falling edge of rst_n, and a Verilated model whose rst_n starts at 0
   never sees that edge, so its registers kept their zero initial values. The
   model now raises and lowers rst_n once when it builds the logic, as the chip
   sees it at power-up, and the Icarus reset test asserts reset by an edge too.

Start frequency of the phase step
   On the plan's design values at tt a 1 ns step from 803 MHz undershoots by
   334 ps and crosses zero at 90 ns, against 117 ps and 150 ns from 800 MHz,
   because the frequency error adds a ramp to the step. A fitted curve 0.4 %
   off the transistor ring at the preset would therefore disagree with the
   transistor run by a factor of three with identical loop dynamics. The model's
   step starts from the transistor run's own preset frequency.

Time of the characterisation
   The model bench's oscillator tuning took 538 to 559 s a corner in the first
   sign-off run with the model, nine tenths of the block characterisation, and
   the loop bench made the same characterisation again beside its closed loop.
   One tuning deck spent 14.4 of its 15.7 s loading the matrix and 0.2 s
   solving it, so a different solver or a looser tolerance gains little and the
   time follows the number of time points. The ring follows a step of VC to
   within 0.1 % in one cycle. Each level now settles for two cycles and is read
   over the next two, the first level two cycles longer because the frequency
   drifts by about 0.3 % over the first 10 ns after the operating point, and the
   time step is a fortieth of the fastest period. At tt the 24 transients take
   39,440 time points instead of 75,120, and all 168 readings agree within
   0.10 % with seven-cycle levels at fifty steps a cycle. The model and loop
   benches at one corner then shared one characterisation, kept under
   ``build/`` and keyed by the content of its inputs, which is a cache and let
   the loop's agree_pct come from the model bench's run. Each bench now
   characterises in its own run folder, in sequence inside its own point. The
   loop bench characterises only the preset band and its two neighbours at the
   corner's temperature, with the pump, PFD, filter, divider delays, window
   comparator and start-up (the model will not load without the last two,
   which take about 10 s), in 242 to 589 s before its closed loop.

Staircases of a chain one after another
   In the whole run of ``.ci/run`` at 4dd23c8 the faults section took 1065 s,
   since signoff runs the filter fault's three model points two at a time and
   each point is mostly its characterisation (461 to 550 s), whose chains ran
   their probe, eight staircases and the divider run one after another while
   two of the eight cores stood idle; the model point at ff, the last of the
   spec checks, ended 150 s after the others. A chain of four codes or more now
   runs as two streams: the lowest and the highest code first, each from a
   probe of its own (the highest at 0.25 GHz, since it runs about 2.4 times
   slower), then codes 1, 2 and 4 upwards as before and 32, 16 and 8
   downwards, each guessed between code 0 and the code run before it, both
   starting with the longest waits of the first step. With ``signoff sim`` of
   the model bench at a3723a2 and this change, ff and ss side by side, the
   chains took 259 to 323 s at ff and 231 to 276 s at ss, the points 371 and
   324 s, and tt 575 s with the jitter estimate (280 s), beside a
   characterisation of three codes as the loop bench makes it (209 s); every figure
   moved by at most 0.25 % (bw_max_mhz 3.383 against 3.376 MHz at ff,
   pm_min_deg 69.86 against 69.87°, jitter_ps 6.616 against 6.616 ps at tt),
   and ramp_band_steps stayed at 2 at ss and 40 at ff. The loop bench's three
   codes keep one stream, and the loop bench now characterises them beside its
   preset and closed loop rather than before them, since only the comparison
   after the closed loop reads them; its point at tt took 1087 s through
   ``signoff sim`` with every printed figure as before. In the whole run of
   ``.ci/run`` at b8c804b the faults section took 650 s, the spec checks
   2441 s and the run 52.4 minutes.

Oscillator levels after a VC step
   Stepped from 0 V to VDD in twelve steps, the ring's period closes about half
   of its remaining error each cycle after a 0.1 V step of VC. A level read
   after two cycles had its first and last cycle 0.15 to 0.5 % apart at tt and
   27 °C, and hot levels still missed 0.05 % after five. Each level now waits
   six cycles and is refused unless its first and last read cycles agree
   within 0.05 %, and a refused transient runs again with its own readings and
   twice the wait. The oscillator part of the model bench's characterisation
   took 1882 s at tt and 2185 s at ss (``signoff sim`` runs on the schematic,
   machine load 4 to 5), against 659 s for the seven levels of two cycles
   before, so a model point takes 37 to 45 minutes.

Characterisation retry lost its guesses
   A ring level that gave no reading was meant to run again at half its guess.
   awk read the unbracketed comparison inside the printf as an output
   redirection, so the guesses went to files named after them and the next
   deck's staircase got infinite times. The retry is first needed once a ring
   runs more than about 12 % slower than its guess from the neighbouring
   temperature, which a trial ring with a designed drift did at ff from 27 to
   125 °C. The comparison is now in brackets.

Placing REF against a shifted reference in the logic bench
   The first version of the case that samples REF at every divider edge shifted
   every other REF edge by +40 ps instead of ±20 ps, because FB was placed
   against the first REF edge after its own shift. One position then sat
   exactly on the FBQ edge and locked against the expectation. FB is now placed
   against the unshifted edge.

Start-up run with a running ring
   The characterisation's start-up run first loaded VC with the oscillator
   itself, its bias input grounded. The control transistor feeds the ring's
   mirrors without the bias input, so the ring started once VC rose and the run
   took 106 s at ss instead of 2. VC is now loaded by the ring's control input
   capacitance (56 to 57 fF), measured by an AC run of the oscillator at VMID.

Filter fit with a small C_S
   The filter fit first took R as the real part of 1/(Y - jωC_P) at 100 MHz,
   which depends on the running estimate of C_P. With C_S at a quarter of its
   size it settled at R = 2.95 kΩ. R now comes from the real part of the
   admittance at 30 MHz, which belongs to the series branch alone, and C_P from
   the imaginary part.

Held PFD outputs
   The precharged PFD resets only while the leading input is still high, and
   the reset takes the overlap time. A lagging edge later than about half a
   period less that time leaves the leading output high for the rest of the
   period: at tt an offset of 9.25 ns still resets and 9.5 ns holds, at ss
   9.25 ns already holds. The model takes the whole measured transfer.

Reference watchdog decided on the rising FB edge
   The first watchdog took its decision on the rising FB edge, one edge after
   the synchronised REF toggle had last moved, and set REF_LOST after three
   more edges without a change. With REF stopped the PFD holds DN on from the
   first FB edge without a REF edge, so the ring slows within the gap, and LOCK
   fell 100.64 ns after the last REF edge (110.64 ns after the last rising
   edge) in the logic bench's REF gap cases on the model at tt, against
   100 ns. The decision flops now take the falling FB edge, half a period after
   the rising edge has shown whether the toggle moved, which keeps the limit of
   four FB periods and drops LOCK 89.23 ns after the last REF edge (logic
   bench, commit 18077ec).

FB as a clock and as data in the flow
   The first run of the stock flow ended clock tree synthesis with -0.105 ns of
   setup slack at the slow corner on the retiming flop of FB. The fb port is the
   clock of the search counter and also the data of the flops that Q4's falling
   edge retimes, so the timer launched that data from FB's own clock edge and
   captured it on Q4, two clocks with no common period. The real path starts a
   clock-to-output after Q4 rises and is timed from the port's input delay on Q4.
   The constraints now declare no path from the FB clock to the Q4 domain, since
   no FB-clocked flop feeds it.

Warm strap into the watchdog's synchroniser
   With the reference watchdog in, the flow missed setup by 4.10 ns at the slow
   corner on the path from the warm port to the first stage of the watchdog's
   run synchroniser, through CP_EN, which the warm strap forces high until the
   sequencer's flops follow. The 2.5 ns bound on synchroniser inputs counted the
   strap's 6 ns input delay. The strap is held from before reset release, so
   that one path is now declared quasi-static and the bound stays on every
   other synchroniser input.

First STEPS reading of a relock
   The bring-up code first read STEPS as soon as it saw LOCK high again after a
   loss. STEPS clears on the REF edge after LOCK rises, so that reading could
   still hold the lost lock's count, and the next poll found the register lower
   and reported a clear it had not seen. The 1 µs REF gap in the temperature
   ramp did so once on the ss design values (``pll_model design_ss.txt
   bringup``, one unseen clear). The first reading of a new lock is now left to
   the next poll, 400 ns later, and the code's step count matches the band
   steps of the gap's ramp on all three design files.

Closed loop with the logic
--------------------------

Co-simulated outputs start at zero
   d_cosim holds each output at zero until the first event from the Verilog
   side, so the closed loop's operating point saw BIAS_EN and CP_EN low and band
   0 whatever the logic drove. The glue module sends each output as its
   difference from the warm-start value, and the deck inverts back exactly the
   bits whose warm value is one, so at time zero the blocks see the warm-start
   values that the logic itself drives through reset.

Comparator bridge with two thresholds
   With the adc_bridge thresholds at 0.3 and 0.9 V every REF edge passed through
   the unknown state, which Verilog takes as two rising edges, and LOCK rose
   after 15 reference cycles instead of 32. Both thresholds are now VDD/2.

Co-simulation stalled
   A first small deck that ran an operating point before the transient, with
   ngspice's standard input left open, sat at no CPU for ten minutes. Without
   the separate operating point and with standard input from /dev/null it ran
   in seconds. Which of the two caused the stall was not isolated, so the loop
   bench does both.

Warm start through reset
   A restart with warm high must not disturb a running loop, and the transistor
   loop starts with reset asserted. The warm strap therefore drives the outputs
   (band_init, HOLD low, CP_EN and BIAS_EN high) until one cycle after the
   sequencer's flip-flops have taken the same values.

Lock count from before arming
   After a warm start the divider synchronisers still held their reset value
   0000 for two cycles, which decodes as a position inside the lock window, so
   LOCK could rise after 30 measured samples. The lock detector counts only
   samples taken two cycles or more after arming.

Search counter drain
   The search counter is clocked by FB and its gate passes two FB flip-flops,
   so it can count for two FB periods after the window closes. Each search step
   waits 8 reference cycles before it reads the count, which covers FB down to
   0.3 times REF, so a step takes 80 cycles instead of 72 and the pump is
   enabled 10.88 µs after reset release at NREF = 64.

Run length of the transistor loop
   The loop bench sets its length from the crossover it measures at the preset
   (pump current, R of the filter instance and K_VCO from the secant), three
   slow time constants, instead of 1.2 µs at every corner.

Drift of the ring at a fixed control voltage
   The transistor loop undershot the 1 ns step by 127 to 369 ps, against 100 to
   113 ps in the model (32.4 % at tt, 69.3 % at ss and 21.6 % at ff in the first
   sign-off run with the logic). Every transistor run ended locked with VC below
   the preset that gave 800 MHz, by 4.1 mV at tt, 17 mV at ss and 1.9 mV at ff,
   so the ring at a fixed VC ran 1.1, 3.1 and 0.7 MHz faster at the end of the
   run than in the 24 ns preset run from which the model takes its start
   frequency. The model's loop dynamics are not at fault: a model started
   0.6 MHz higher matches the tt run to 1.3 %. One cause was found. The drains
   of the bank's off switches float, the ring's swing pulls them below ground
   through the bank capacitors, and their junctions rectify it, so they charge
   up for microseconds and the shrinking junction capacitance raises the
   frequency. In a 300 ns run of the open ring at tt (band 36, pump off) they
   rose from 0 to 80 mV and the frequency by 0.34 MHz. The loop bench now saves
   those drains in the closed loop, takes the sensitivity from a preset run with
   the drains started 0.15 V higher, and gives the model the resulting drift a
   reference cycle at a time. This is the third attempt on the row. On a ring
   with a threshold reference at ss, whose two largest bits are off, it took the
   figure from 66.5 to 12.6 %, and at ff, where the bank drains move the
   frequency by only 0.4 MHz/V, from 22.2 to 22.0 %. On the present ring, with the pump of the third attempt on the static phase error, the loop bench then read 12.0 % at tt, 11.3 % at ss and 25.2 % at ff (signoff sim of the loop bench at each corner). A further 0.5 to
   0.75 MHz of drift at tt and ff is not explained by the bank and its cause has
   not been found. The bank's off drains are now clamped (see Off switch drains
   of the bank), the ring no longer drifts at a fixed control voltage, and the
   loop bench gives the model no bank drift.

Gain of a band between simulated codes and the ring's time step
   With the bank's off drains held, the model crossed zero 16 to 27 % later
   than the transistor loop and undershot 10 to 26 % less (25.8 % at tt,
   25.9 % at ss and 26.7 % at ff). Compared a reference cycle at a time at tt,
   the pump's charge and VC agreed (579.8 against 579.7 mV at the second REF
   edge) but the frequency did not. The oscillator fit took one VC shape for
   every code and gave 243 MHz/V at band 36 where the transistor secant gave
   277.8 MHz/V. The simulated rows show the relative gain rising from about
   0.285/V at code 0 to 0.374/V at code 63, because the bank's share of the
   period tunes more steeply than the rest. An oscillator that keeps each
   simulated code's own period curve over VC and takes the period of any other
   code linearly in code between its two simulated neighbours was written and
   tried. At the loop bench's presets its secant is within 1.4 % of the
   transistor secant at every corner, and each inner simulated code follows
   from its neighbours within 0.24 to 0.62 % rms. Offline from the same records
   agree_pct then read 19.1 % at tt, 27.0 % at ss and 21.9 % at ff.

   That oscillator is now the model's, on the staircase characterisation from
   0 V to VDD. An inner code follows from its neighbours within 0.073 % rms at
   tt and 0.057 % at ss, and at tt the model reads 284.79 MHz/V at band 35
   against the transistors' secant of 280.20 MHz/V (1.64 %, the project's row
   model_kvco). agree_pct at tt moved from 20.0 to 23.68 % (``signoff sim`` at
   tt), now decided by the undershoot (113 against 148 ps). With each band's
   own gain a band at ss spans about 118 MHz inside the window, more than the
   ring drifts from -40 to 125 °C, so the model's ramp at ss takes no band step
   and ramp_band_steps is missed there. The earlier fit's two steps came from
   its too-low gain. The ring's drift at ss has to grow, and the model stays as
   it is. In the sign-off run the model with each band's own gain put the
   highest loop bandwidth at ff at 4.217 MHz, past its 4 MHz, where the fit had
   read 3.401 MHz, because K_VCO at the bands that hold 800 MHz reaches
   415.9 MHz/V at ff and 125 °C. The filter or the ring's gain when hot has to
   be set again. agree_pct read 23.68 % at tt, 50.61 % at ss and 18.10 % at ff
   with the model's K_VCO at the preset within 1.2 to 2.2 % of the transistors',
   so the gain no longer explains the gap at ss.

   The transistor ring in the closed loop still ran 0.43 MHz at tt, 0.65 MHz
   at ss and 0.6 MHz at ff faster than the preset run at the same mean VC.
   This is the simulator, not the circuit. Trapezoidal integration at the
   25 ps maximum step reads the ring about 0.13 % slow. At a fixed VC at tt the
   ring ran at 799.48 MHz with a 25 ps step, 800.37 MHz with 10 ps and
   800.50 MHz with 5 ps. The preset run has no events and takes the whole
   step, while the closed loop's edges and pump pulses shorten its steps to
   13 ps on average. Enabling the pump, or driving it with aligned pulses, left
   the ring within 0.02 MHz of the preset curve. Started from the closed loop's
   own frequency, the model read 2.0, 6.1 and 4.7 %. This is the fourth
   attempt on the row. The loop bench's preset and closed loop have to run at
   a step where the ring converges before the row can be met, which at 5 ps
   would take an estimated 2.5 to 3 times the present loop point.

Ring frequency at the loop bench's step
   Trapezoidal integration reads a ring's frequency slow by about
   (2πfh)²/12 at a step h, so at 800 MHz the preset read again at half the
   step agrees within 0.02 % only below about 11 ps. The ss preset deck of the
   last sign-off run, run alone at four steps, read 800.025 MHz at 25 ps,
   800.781 MHz at 12 ps, 800.856 MHz at 10 ps and 800.978 MHz at 5 ps. The
   loop bench now runs the preset, the bank run, the pre-run and the closed
   loop at 10 ps, reads the preset again at 5 ps in the same point, and prints
   both readings and their difference (0.0153 % at tt, 0.0151 % at ss and
   0.0171 % at ff). By the square law the check would miss at 12 ps at ss
   and at 11 ps at ff (neither check was run). The band search and the
   secant only place the preset and stay at 25 ps, as do the
   characterisation's staircases, which give the slope near it.

   The closed loop at 10 ps moved the transistor record as well as the
   model's start. At ss the transistors' undershoot grew from 170.2 to
   199.6 ps and their first zero crossing moved from 143.3 to 134.2 ns,
   while the model, started at 800.856 MHz,
   read 190.6 ps and 132.9 ns. agree_pct fell from 14.11 to 3.97 % at tt,
   from 27.87 to 4.50 % at ss and from 27.80 to 6.37 % at ff (``signoff sim``
   of the loop bench at each corner at 50a3f4e, drawn VCO). The fitted final
   values still differ by the model's pump charge of design review Z3 (57.6
   against 41.3 ps at tt, 81.0 against 23.2 ps at ss, 40.4 against 12.7 ps at
   ff), which agree_pct does not see.

   The 10 ps step costs time in the closed loop. The tt point's closed loop
   took 908 s, and the same deck at 25 ps, run beside it on the same
   machine, took 642 s. The points took 1251 s at tt, 1323 s at ss and
   1462 s at ff with one or two other simulations on the machine, against
   1405, 1244 and 1557 s in the last sign-off run on eight busy cores, so the
   two sets are not comparable and the sign-off's time has to be measured
   again.

Creep of the clamped bank drains (open)
   A vco bench that takes its settles from its own probe, to 0.01 %, found
   that the ring creeps long after the 5 to 10 ns in which it comes within
   0.1 %. At ss and 125 °C in band 0, where all 24 bank drains are clamped, the
   ring came within 0.01 % of its final value 61 to 62 ns after a control step
   and was still rising by 0.0056 % in the last 10 ns. In a 170 ns run of band 0
   after a step from VMID to VHI the lowest point of a clamped drain rose by
   about 40 mV over 90 ns (SW5P1 from 0.325 to 0.365 V) and the ring by 0.08 %
   with it, while IB_VCO, the replica feed, PTAIL, PBIAS and NBIAS stayed within
   20 µV. In band 63, where every switch is on, the same step settled in
   10.7 ns. The follower clamps only the bottom of the drain's swing, so after
   the swing changes the drain's level is restored by a current that fades as
   the drain nears it. At ff and 125 °C the creep is larger and that bench stops
   at its probe. With settles of 78 ns after a control rise and 52 ns after a
   bit turns on, a vco point took about an hour at ss and 125 °C, so the sign-off
   keeps the two-transient bench until the clamp settles faster.

A sink on each off drain (tried, taken out)
   The creep above comes from a clamp with no path back down: the follower
   lifts an off drain at the bottom of its swing and only leakage lowers it
   (bare schematic, band 0 at VHI at ss and 125 °C: the drain's low point
   0.30 V at 50 ns and 0.41 V at 550 ns, the ring peaking at 300 ns and then
   falling about 0.01 % every 50 ns). A small sink on each drain, mirrored
   from the input diode and binary with the bit (0.15 to 4.8 µm wide, 10 µm
   long, about 11 µA at bit 5 at tt and 27 °C), gave the follower a standing
   current. On the bare schematic the low point then held at 0.234 V from
   70 ns on, and after a control step from 0.5 to 0.84 V in band 0 at ss and
   125 °C, or from 0.63 to 0.84 V in band 16 at ff and 125 °C, the ring held
   within 0.01 % from about 20 ns after the step, where it moved by 0.1 % (ss)
   and 0.05 % (ff) over 150 ns without the sinks. It was drawn (drc and lvs
   passed) and the two-transient vco bench met every row at 125 °C at tt, ss
   and ff on the extraction, with the smallest step 0.342 to 0.421 % where it
   read 0.127 % at tt before. It was taken out for three reasons:

   - The sink's current loads the ring. Band 16 at ff and 125 °C at VMID ran
     at 1107.9 MHz without sinks and at 1115.5, 1118.8, 1095.9 and 980.1 MHz
     with 0.5, 1, 2 and 4 times a 4.8 by 8 µm sink at bit 5, and band 0 at
     ff and -40 °C at VC = 0 fell from 2024.5 to 1825.1 MHz (the sizes above),
     1710.1 (1.6 times) and 1396.3 MHz (3.2 times). On the drawn VCO the
     fastest band at VHI at ss and 125 °C fell from 1031.98 to 959.77 MHz.
   - Every start and every large step now slews the drains down through the
     sink, about 20 to 30 ns on the bare schematic. The model's staircase runs
     on the drawn VCO needed 24 cycles to settle instead of 6 at ff and -40 °C
     and were run a third time with 48 at ss and 125 °C; at ff the model point
     took 5 to 6 minutes a code at -40 °C, against the plan's 15 minutes for
     the whole point.
   - The vco bench of design review X5 still refused its probe on the drawn
     VCO with sinks at ss and 125 °C: band 63, where no drain is off, settled
     in 64.6 ns at its probe's first level, in the second half of its segment
     (a control step in band 63 settled in 10.7 ns without sinks). The sinks'
     gates add 378 µm² of gate area to the input diode's node, which feeds the
     followers and the replica. Two further decks at ss and 125 °C on the
     drawn VCO with sinks showed why: when bits turn on, their drains fall by
     about 0.43 V, the sinks leave saturation and draw charge through their
     gates from IB, which dipped from 0.657 to 0.614 V for about 40 ns after a
     change from band 8 to 63. IB also drives the replica's feed, so the
     filtered feed line rose 6.5 mV and returned with a time constant of about
     190 ns, and the ring ran 0.5 % slow after the change and still 0.037 %
     slow 510 ns later. With the followers' and sinks' gates on a separate copy
     of IB (an ideal source through 10 kohm, a diagnostic and not a design) the
     line moved 0.11 mV, the ring came within 0.01 % about 100 ns after the
     change, and the X5 bench read every row at that point with no level read
     twice, in 2207 s. The followers' gates share IB in the design without
     sinks too; they need a diode or mirror leg of their own, so that no bank
     switch reaches the node that feeds the replica.

   An off drain needs a level of its own that does not depend on the swing
   and a restoring path that does not load the ring, for example a resistor
   to a reference near the present level, switched off with the bit. A
   resistor of 1.2 kohm at bit 5 (binary above it) to an ideal source of 0.3
   to 1.0 V ran band 0 at ff and -40 °C at 2669 to 2906 MHz with the drain's
   swing cut to 0.32 V, so the bank's contrast would have to be set again.

Repeated time rows in the characterisation's staircases
   The staircase of VC ended on a corner written to five digits in
   nanoseconds, up to a picosecond before the stop written to six. ngspice
   crowded its last time points closer than the ten digits it writes, so the
   file held repeated time rows; meas refused it, and the script, which threw
   away meas's error, read every level as holding no cycle. Such a run was
   made again from halved guesses, and at ss and 125 °C (code 2, drawn VCO
   with the sinks of "A sink on each off drain") the second run stepped at 25
   points a cycle and read 0.14 to 0.32 % slow. The staircase now ends on its
   stop, and a file that meas can't read fails the run.

A learned wait for the whole staircase
   Letting a code start with the wait that the code before it needed, for
   every level of its staircase, cost more than it saved: the level at 0 V
   needs 12 to 24 cycles where the others settle in 6, and doubling all
   thirteen levels made each run about 1.7 times longer (ss, 125 °C). Each
   level now keeps its own wait, doubled only where it has not settled, and
   each level of the later codes at that temperature starts with the longest
   wait it took before.

Waits learned from refused staircases
   Every level started with six cycles and doubled its wait only where it had
   not settled. At ff and 125 °C the bank's off drains creep after each step of
   VC (``vco-creep`` in the open items), and a level near VMID needs about
   twelve cycles there. Code 0's staircase ran twice, code 2's three times and
   code 16's twice, because each later code refused a level next to those that
   had learned the longer wait, and the chain at 125 °C ran 13 staircases in
   817 s against 397 and 464 s for the chains at 27 and -40 °C (model bench
   alone at ff on the drawn VCO, at 9fbd244). The waits now come from the
   chain's probe. Its middle level, which VC reaches in one step of six
   staircase steps, settles from cycle 4 to 6 at every corner and temperature
   but ff and 125 °C, where it settles from cycle 11 (the probes of the whole
   run of ``.ci/run`` at ffcc135). There every level after the first waits 12
   cycles, and each staircase ran once at 0367c38: 9 runs with the probe in 699
   s and 114,952 time points, where the 8 staircases that stood before took
   103,515 without the 5 refused ones. The machine was busier in that run, and
   the other two chains took 498 and 574 s for the same runs as before. The
   levels that now wait longer read up to 0.23 % slower (code 0 at 0.21 V), and
   bw_min_mhz at ff went from 2.443 to 2.452 MHz. A first rule that added the
   cycle of margin at every temperature set seven cycles in four other chains
   and cost there about what it saved at 125 °C. At ss and tt the probes set
   six cycles, and those points printed the same figures as before.

K_VCO of the model at the loop's preset not printed
   The first sign-off with each band's own gain printed no model_kvco figure
   at any corner. The model's kvco command loaded its table with the check of
   the whole loop, which asks for codes 0 and 63 at -40 and 125 °C, while the
   loop bench characterises only its preset band and the two beside it at the
   corner's temperature. The kvco command now loads the table as step and
   agree do, and a unit test runs it on two codes at one temperature. On that
   run's own loop parameters it gives 1.64, 2.19 and 1.22 % at tt, ss and ff.

Divider start with a fast ring
   With a faster ring at ff the cleared divider gives its first FB edge about
   1.5 ns after the start, so REF can't lead it by 1 ns and still come after
   the reset release. Where that happens the Johnson pair now starts with FBQ
   high. FB stays low, and its first rising edge comes two quarter-rate edges
   later (6.51 ns at ff).

Phase noise
-----------

Bias noise sets the ring's phase noise (open)
   The estimate at tt gave -84 dBc/Hz at 1 MHz against -94 planned, although
   the ring's own devices alone come to about -94.6. About half of the noise
   came from the bias block's 5 µA beta multiplier (xmb4 30.5 %, xmb3 9.4 %,
   its resistor 5.9 %, xmb1 4.1 % at 1 MHz), mirrored ten times into IB_VCO,
   and most of the rest from the ring's 0.26 µm PMOS mirrors at PBIAS (17.2 %)
   and NBIAS (8.4 %). A ring whose current is the vgs of a weak-inversion
   replica over a resistor passes only a fraction of IB's noise, and with its
   tail reference pair 1.04 µm long it gave 12.92 ps (ring 12.29 ps,
   -87.2 dBc/Hz) with the replica fed a quarter of IB. The beta multiplier
   then gave about a third of the ring's noise, the tail mirror diode 16.6 %
   and the tail reference pair 15.5 %. An RC on the replica feed's pmos gate
   line filters IB and the feed diode without moving a band, because the line
   carries no current. One section of 25 kΩ and 4 pF gave 12.17 ps. Two
   sections of 25 kΩ and 2 pF on the same area put the dominant pole near
   130 ns with a second near 20 ns, and with a replica feed pair twice as long
   they gave 11.72 ps at the same point. The ring settles to 0.003 % at tt and
   0.025 % at ss 1.44 µs after the bias enable, when the band count opens.
   The model's lowest-bandwidth point moves with the ring, and the tail mirror
   diode (18.5 %) and the beta multiplier below the filter's corner now lead.

Longer tail mirror
   Making XMnbias and the tails twice as long at the same ratio raised the ring
   at a fixed VC by 16.5 %. The 0.5 µm tails run with little drain voltage, and
   their current follows the tail node. With XMnbias widened to restore the
   frequency at the jitter point, the bands at tt moved by +8.8 to -4.9 % and
   the estimate rose to 19.7 ps, led by the cross-coupled pairs and the diode
   loads, so the tails stay at 0.5 µm.

Slow tail reference
   A tail reference pair twice as long (256/2.08 µm) cut the estimate by
   0.15 ps, but it put 8 pF on PTAIL, which with the pair's 1.9 mS makes a pole
   near 37 MHz. After a VC step the ring then read about 1 % low for the first
   10 ns, where the characterisation and the vco bench expect it to settle
   within a cycle or 8 ns. The pair stays at 1.04 µm. Its share fell only from
   9 to 7.6 % with four times the area, so at 1 MHz its noise is mostly thermal.

Jitter estimate at the wrong operating point
   The model bench handed the jitter script the band, VC, gain and pump current
   of the lowest-bandwidth point but not its temperature, so the ring's noise
   was simulated at 27 °C with the VC found for 115 °C, off the carrier. The
   script's charge kicks are spaced for 800 MHz, so on a ring far from it they
   fall on a narrow part of the cycle and the rest of the ISF is interpolated.
   The script now takes the temperature, trims VC until the ring is within
   0.25 % of 800 MHz, spaces the kicks by the ring's own period and fails when
   any part of the cycle larger than 2/24 has no kick. At the model's point
   (band 44, 115 °C, 166 MHz/V) the estimate is 19.23 ps where the old script
   read 15.16 ps.

Ring sized for the extracted loads (open)
   The ring gives most of the jitter, so its current, devices and bank were
   scaled with the beta multiplier's current five times higher. At 1.5 times
   the estimate at tt read 10.01 ps (ring 9.19 ps, L(1 MHz) -90.3 dBc/Hz) with
   20 fF of estimated wiring a node, and the fastest band at VHI at ss and
   125 °C reached 1198 MHz. With each node's wiring from the first extraction
   (63 to 86 fF on the ring nodes, 5.5 to 33 fF on the switch drains) it fell
   to 844 MHz. Three, 3.5 and 4 times the ring gave 1060, 1103 and 1134 MHz
   there, with the slowest band at VLO at ff and -40 °C at 701 to 715 MHz. A
   stronger tail path flattened the lower half of the window at ff and 125 °C
   and raised the gain in the upper half to 600 to 870 MHz/V, and a shorter
   replica resistor put the slowest band at ff and -40 °C at 728 MHz, so both
   were dropped. At four times, the fixed switch-drain wiring made bit 5 weigh
   37.9 LSB and the largest step 3.0 %, and bits 0 to 4 made 13, 9, 5, 2.4 and
   1.4 % larger brought it to 2.421 %. The feed resistor went to 4 µm by
   100 µm, about 1.4 times a scaled copy, which held K_VCO at tt and 125 °C at
   375 MHz/V, and the beta multiplier to five times its width with a fifth of
   its resistor, so IB_VCO, IB_BUF and the pump and comparator currents stayed
   as they were. On the schematic with the first
   extraction's wiring the four-times ring reads a 7.17 ps estimate at tt and
   meets every vco row at ss and 125 °C, at about 7.9 mW for the ring in a
   block deck against 2.0 mW. Drawn at four times, its ring nodes carry 92 to
   98 fF (one part for each node device took off 12 fF), and on that extraction
   the slowest band at VLO at ff and -40 °C reads 720.46 MHz against 720 MHz,
   while the fastest at ss and 125 °C keeps 165 MHz of margin. The bank and the
   feed have to be set again from that extraction before the ring goes in.

Phase noise of a ring from ngspice
   The ISF comes from charge kicks on one copy of the ring beside an unkicked
   copy in the same transient, so both share every time step. The noise comes
   from .noise at operating points along the cycle with the ring nodes held,
   and per-device spectra need a pts_per_summary argument. Noise near the
   carrier adds coherently per device with the sign from tf, which a transient
   check of the IB_VCO sensitivity confirmed to 6 %.

Timing noise of the divider, the PFD and the CK800 buffer
   Each edge that the loop or the converter uses is taken as the ring's cycle
   is, from charge kicks and .noise at points along the edge. The unkicked
   ring of the ISF transient also records every net of its divider and CK800
   buffer. For each net that switches between the clock edge that starts FB
   and FB, or within 0.4 of a ring period before CK800, one copy of the block
   takes a 0.05 fC kick on that net beside an unkicked copy in the same
   transient, so both share every time step. The copies start from the
   recorded levels and are driven by the recorded clock or ring waveforms,
   because copies on the ring itself would load it. The PFD copies each drive
   a pump at the operating VC, with FB as the divider gave it and REF through
   200 Ω with 100 ps edges, and are kicked in the second reference period,
   after the first has settled the precharged nodes. The PFD's figure is the
   up pulse's width less the down pulse's, which sets the pump's net charge.
   A net's sensitivity is its kick's shift per charge from the start of its
   transition to its crossing, falling to zero at 95 %. Each block then runs
   .noise with every net held at its level at 5, 50 and 95 % of each
   transition and between them, and with the currents into the nets weighted
   by their sensitivities. Each device's slow noise counts as one source along
   the edge (its signed root summed over the points, squared), and its white
   noise adds each edge's variance, folded below half the edge rate. The
   divider's and the PFD's timing is an input phase, N times larger at the
   output in the band and low-passed by the loop. The divider's buffer counts
   with the divider, with the CK800 buffer's edge noise taken on its 100 fF
   load. The CK800 buffer's noise reaches the output unshaped. In the model
   bench at tt at e97c404 (band 33 at -40 °C, extracted VCO, the other blocks
   on the schematic) the estimate reads 6.59 ps: ring devices 4.57, pump 4.11,
   bias block 1.97, PFD 1.18, filter resistor 0.58, divider 0.22 and CK800
   buffer 0.13 ps. The edges' decks took 105 s beside the ring's noise decks
   (70 s), and the whole estimate 255 s.

What each jitter source holds
   The ring's decks hold the bias block with the ring, so the bias block's
   devices are printed apart from the ring's share (jitter_bias_ps against
   jitter_vco_ps), high-passed by the loop as the ring's noise is. The bias
   figure also holds IB_BUF's noise as delay of the CK800 buffer, from a buffer
   copy with its bias line 1 mV higher and .noise of the line with both
   buffers on it. It is counted unshaped, although the divider's buffer on the
   same line moves FB the same way and the loop takes part of it out in the
   band. The pump's figure holds the bias block's pump reference, since its
   deck draws IB_CP from the bias block. The supply is ideal in every deck,
   because the specification gives no supply noise.

PFD kicks against the periods either side
   The first PFD kicks went into one PFD in every other reference period, each
   read against the periods either side, with the widths paired from lists of
   rising and falling crossings. Two runs at 20 and 100 ps steps gave
   sensitivities of opposite sign for the same nets. The lists had paired the
   fall of the first period, which starts with UP high, with the next rise.
   The copies now share one transient, and each pulse runs from its rise near
   the reference edge to the next fall.

PFD levels from a coarse record
   With the PFD's decks at 100, 50 and 20 ps steps its white timing noise
   read 2.17, 2.66 and 2.88 ps an edge, while every kick's shift read the
   same within 4 %. The noise is taken with the nets held at the record's
   levels, and along the slow reset a coarse record put them off. The record
   now runs at 5 ps (2.90 ps an edge) and the kicked copies at 100 ps.

Kept plots slow the edge noise decks
   ngspice keeps every analysis's plots, and a deck of 81 noise points at
   51 frequencies took 91 s, each point slower than the one before. Each point
   now ends with destroy all, and the same deck takes 7 s.

Operating point of the ring decks at sf and -40 °C
   With slow nmos and fast pmos at -40 °C and 1.26 V, the ring bench's decks
   found no operating point with 1 TΩ shunts. Every node went to NaN, and the
   same deck without the divider converged, so the divider's floating TSPC
   nodes defeat the shunts there. The ring and vco benches now run such a deck
   again with 1 GΩ shunts, about 1 nA a node. At ff and -40 °C the slowest band
   at VLO read 713.63 MHz with 1 GΩ shunts against 713.54 MHz with 1 TΩ ones
   (ring bench, extracted).

Jitter script ended by a closed pipe
   The project's CI at 479b0e8 ended with the model bench at tt failing, so
   every model row at tt, phase margin among them, had no figure, and the
   filter fault could catch nothing. The same commit had passed in a whole run
   here. The jitter script ran under pipefail and listed the ring's largest
   noise shares through sort and head -8. sort wrote its 6.7 kB in two writes,
   and where head had read its eight lines and left before the second, sort
   died of SIGPIPE and took the script with it: 8 of 200 runs of that pipe
   failed on an idle machine, and every run under strace. The script now ends
   the pipe with an awk that reads to the end, and the loop bench's first-FB
   read takes the first edge without leaving early.

Layout
------

Buried layer under the well ties
   The kit's DRC deck derives a buried layer from every NWell wider than 3 µm
   and merges it with the one that ntap1 draws. Where a PMOS well ended at its
   tap this left slivers under 1 µm, and NBL.a failed at 62 places. Each PMOS
   well now reaches 1 µm past its tap.

Top plate of the smallest capacitors
   The cmim PCell draws 1.26 µm of TopMetal1 on a 1.7 µm capacitor, and once a
   TopMetal1 wire joins it TM1.a (1.64 µm minimum) fails. Each plate's
   TopMetal1 is drawn at least 1.64 µm each way.

Ring node wiring
   The first drawing put 57 to 74 fF of wiring on each ring node: a 200 µm
   Metal3 lane with a via stack to every plate, and the second cell's lanes
   crossing the first. Each node now runs over its bank row on TopMetal1
   through the plates, the first cell is mirrored left of the trunks, and the
   node devices sit next to the trunks. That gives 51 to 54 fF (``signoff
   extract``, capacitance only), within 4 % between the two cells, and the
   fastest band at VHI at ss and 125 °C went from 758.2 to 800.7 MHz on the
   extracted ring. A wider trunk pitch gave 54 to 56 fF and was not kept. The
   schematic's estimate of 20 fF a node was about a third of what was drawn,
   and the bank's switch drains carry 4.8 fF (bit 0) to 32.4 fF (bit 5)
   against 0.25 to 8 fF estimated, which changes each bit's off-state share.

Lanes of the four-times ring
   Drawn at four times the ring, the delay cell's node devices in several parts
   each made the ring node lanes long. Each node device is now one part, which
   shortens the lanes (ring nodes 92 to 98 fF in ``signoff extract``).

TopMetal1 strip of a longer plate
   At the bank's new capacitor lengths the cmim PCell's own TopMetal1 reached
   past the strip that joins the plates to the ring node. Each plate's strip
   now takes in the PCell's TopMetal1.

Slowest band of the drawn ring at ff and -40 °C
   The drawn four-times ring ran its slowest band at VLO at 720.46 MHz at ff
   and -40 °C (ring bench, extracted), just above the 720 MHz that it has to
   reach. The whole bank is 1.5 % larger, which gives 711.24 MHz there, while
   the fastest band at VHI at ss and 125 °C reads 1037.96 MHz (ring bench,
   extracted, one point each, before the feed and tail resistors changed).

Range at the skewed corners
   With slow nmos and fast pmos the replica's higher threshold raises the
   ring's current while the loads stay fast, so the slowest band at VLO ran at
   770.28 MHz at sf, -40 °C and 1.26 V with bcs passives, past the 720 MHz that
   the range must reach, and at 713.54 MHz at ff and -40 °C. The fastest band
   at VHI read 1031.98 MHz at ss and 125 °C and 1034.27 MHz at fs, 125 °C and
   1.14 V with wcs passives (ring bench, extracted, 1 GΩ shunts at the skewed
   corners). The whole range had room to move down, but a fixed load alone
   slows the fastest band about 2.5 times as much as the slowest, and a larger
   bank alone makes the first step too large. Each ring node was given a
   fixed 50 fF plate and the bank made 11 % larger, which kept the bank's LSB
   near the same share of the node at code 0. On the drawn VCO the slowest band
   at VLO reads 626.36 MHz at ff and -40 °C and the fastest band at VHI
   921.63 MHz at ss and 125 °C (``signoff run signoff/vco.toml`` at ecb28bb),
   and the vco bench at ss and 125 °C reads a largest step of 2.414 % against
   2.361 % in the whole run of ``.ci/run`` at ffcc135. The slowest band at VLO at ss and 125 °C falls from 379.14
   to 333.82 MHz. The drawn box grows from 817 × 426 to 817 × 450 µm, since the
   bank's longer plates set the height of its rows.

   The change was taken out again. In the whole run of ``.ci/run`` at
   33e6d57 the model's temperature ramp at ss took one band step, against the
   two that ramp_band_steps needs (eight at tt, 38 at ff). At ss and 125 °C
   the loop then ran in band 3 or 4 (loop and pfdcp benches of that run), near
   the top of the lowered range, where a band step is about 2.4 %, so a ramp
   whose drift the window nearly holds steps once. The ramp's own record was
   not read further. The VCO is drawn again without the plates and with the earlier
   bank, so the skewed corner's slowest band stays at 770.12 MHz in the vco
   bench (``benches/crossings.sh`` at 36e9e76) and stands in pending as
   ``crossing-range-sf``. Moving the range down for the skewed corners needs
   the drift tracking's step count checked at ss with it.

Band timing of the pfdcp bench at fs and 125 °C
   The pfdcp bench times bands 0, 32 and 63 at VMID over a short transient to
   pick the band that holds 800 MHz. At fs, 125 °C and 1.14 V with wcs
   passives band 63 runs near 300 MHz, and the 7 ns run held one rising edge
   after its 1.5 ns settle, so the bench stopped there. The runs now last
   10 ns, which holds two cycles down to about 240 MHz. At fs and 125 °C the
   bench then read band 2 with the same pump figures as before (24d9fae), and
   at ss with seed 2 it read 199.11 ps as in the sample runs.

Fingers of the extracted ring
   Magic writes each finger of a transistor as a device of its own, 1,450
   devices for the 101 of the schematic, and a transient of the drawn ring ran
   about seven times slower than one of the same netlist with its fingers
   joined. Joined as one device with ng fingers it ran 19 % fast, because the
   kit's model of one device with ng fingers has about a third less gate charge
   with pre_layout=0 (40.8 against 58.8 fF at 0.6 V for 16 fingers of 3 µm)
   than the same fingers apart. layout/merge_fingers.py therefore writes each
   set of equal fingers once under the kit's multiplier m, which gives the same
   current and charge as the fingers apart (tests/unit/test_merge_fingers.sh),
   and a 15 ns start of the drawn ring at tt and 27 °C crossed zero within 1 ps
   of Magic's netlist, its last periods within 0.02 %. pll's
   benches simulate that netlist; the drawn VCO's own sign-off keeps Magic's.
