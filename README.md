# karst-tick

karst-tick is an integer-N charge-pump PLL for the SG13G2 1.2 V CMOS process (sg13_lv devices). It multiplies a 50 MHz reference by 16 and gives the 800 MHz bit clock of an 8-bit 100 MS/s SAR converter, whose clock input is 100 fF, from -40 to 125 °C and at 1.2 V ±5 %. The oscillator is a two-stage differential ring with a 6-bit capacitor bank. The bank sets the band, and the control voltage tunes within it. Logic picks the band at power-up and steps it when a window comparator sees the control voltage leave its window, so the clock holds while the die drifts in temperature.

```
            +-----+  UP  +----+  VC   +-----------------+ P2,N2 +-----+ CK800
 REF ------>| pfd |----->| cp |--+--->| vco             |------>| buf |------> converter (100 fF)
 FB  ------>|     |----->|    |  |    | two stages      | P1,N1 +-----+
            +-----+  DN  +----+  |    | band bank B5..B0|------>| buf |--> div16 --> FB, FBQ, Q4
                                 |    +-----------------+       +-----+
                              +--+--+  VINT  +-------+  WLO, WHI
                              | lf  |------->| wcomp |----------> logic
                              +-----+        +-------+
 bias: IB_CP, IB_VCO, IB_BUF, IB_CMP, VLO, VMID, VHI
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, registers, operation, bring-up, power and area, with every row of the sign-off in a table that `doc/results_table.py` writes from a whole run.

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-23 at b8c804b (`signoff run signoff/vco.toml` and `signoff run signoff/pll.toml` side by side, kit ihp-sg13g2, ngspice 45), unless a row names another run. The VCO is drawn (`layout/vco.py`) and every bench simulates its extracted layout, capacitance only: `signoff/vco.toml` signs off Magic's own extraction, and pll's benches simulate the same extraction with each transistor's fingers written once under the kit's multiplier (`make joined`, `layout/merge_fingers.py`). The other blocks are simulated from their schematics with estimated wire loads; signoff's report calls those rows "on the schematic" because the rest of the loop is. Model figures come from the event-driven loop model fitted in the same bench point to block simulations at that corner, the drawn VCO included. Jitter is an estimate from the ring's impulse sensitivity function and the devices' `.noise`, not from a noisy simulation. Corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs). The vco, ring and start-up benches run each corner at -40, 27 and 125 °C, and the pfdcp bench runs 12 mismatch samples at each corner.

| Row of the specification | Limit | Worst figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Both ends of the range on the drawn VCO, the smaller margin | at least 0 MHz | 6.455 MHz (slowest band at VLO 713.54 MHz; 151.98 MHz at ss and 125 °C, where the fastest band at VHI reads 1031.98 MHz) | ff, -40 °C | ring | extracted layout (Magic's) |
| Lowest frequency of the covered range | at most 720 MHz | 713.54 MHz | ff, -40 °C | vco | extracted VCO |
| Highest frequency of the covered range | at least 880 MHz | 1027.60 MHz | ss, 125 °C | vco | extracted VCO |
| Smallest overlap of adjacent bands | at least 30 MHz | 52.10 MHz | ss, -40 °C | vco | extracted VCO |
| Largest band step at VMID | at most 2.5 % | 2.361 % | ss, 125 °C | vco | extracted VCO |
| Smallest band step at VMID | at least 0.1 % | 0.127 % | tt, 125 °C | vco | extracted VCO |
| Bands where the divider miscounts | 0 | 0 | every point | vco | extracted VCO |
| Duty of CK800 into 100 fF | 40 to 60 % | 49.80 to 49.98 % | ff, -40 °C and ff, 125 °C | vco | extracted VCO |
| Lowest loop bandwidth | at least 1 MHz | 1.133 MHz | ss | model | model of the extracted VCO |
| Highest loop bandwidth | at most 4 MHz | 3.383 MHz (2.849 MHz at tt, 1.777 MHz at ss) | ff | model | model of the extracted VCO |
| Phase margin | at least 50° | 69.60° | tt | model | model of the extracted VCO |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps | 6.61 ps (ring devices 4.64, pump 4.14, bias block 2.02, PFD 0.73, filter resistor 0.59, divider 0.21, CK800 buffer 0.13; L(1 MHz) -94.1 dBc/Hz; run at dab6531) | tt (band 33, -40 °C) | model | model of the extracted VCO |
| Lock time from reset release | at most 20 µs | 11.725 µs | ss | model | model of the extracted VCO |
| Loss-of-lock flags in the temperature ramp | 0 | 0 | every corner | model | model of the extracted VCO |
| Peak phase error in the ramp | at most 5 ns | 1.472 ns | ss | model | model of the extracted VCO |
| Band steps in the ramp | at least 2 | 2 (9 at tt, 40 at ff) | ss | model | model of the extracted VCO |
| Bring-up errors | 0 | 0 (REF at 20 to 60 MHz, REF absent, a 1 µs REF gap in the ramp) | every corner | model | model of the extracted VCO |
| Error status with a 60 MHz reference | 1 | 1 | every corner | model | model of the extracted VCO |
| Lowest VC or VINT with REF stopped for 1 µs in lock (the project's own row) | at least 0 V | 4.6 mV | ff | model | model of the extracted VCO |
| Highest VC or VINT in the same run, share of VDD (the project's own row) | at most 100 % | 73.6 % (0.883 V) | tt | model | model of the extracted VCO |
| LOL set by the 1 µs stop of REF (the project's own row) | 1 | 1 (LOCK low 91.7 to 94.3 ns into the gap) | every corner | model | model of the extracted VCO |
| REF's return to LOCK high again (the project's own row) | at most 20 µs | 1.40 µs | tt and ff | model | model of the extracted VCO |
| Reference spur, 12 samples | at most -32 dBc | -51.31 dBc (run at dab6531) | ff, sample 2 | pfdcp | schematic of the pump, extracted VCO as its load |
| Static phase error, 12 samples | at most 150 ps | 116.15 ps (83.53 ps at ss, 113.97 ps at tt; run at dab6531), read within three reference cycles of the pump bench's operating point, before the pump's flat loops settle | ff, sample 9 | pfdcp | schematic of the pump |
| Model's K_VCO at the preset band against the transistors' secant (the project's own row) | at most 3 % | 2.284 % | ss | loop | model and extracted VCO |
| Supply power of the locked loop | at most 14 mW | 11.04 mW (7.93 mW at ss; 14.90 mW at ff, where the specification does not judge it; run at dab6531) | tt | loop | extracted VCO and schematics |
| Closed loop on transistors locks | 1 | 1 (LOCK high over the last 20 cycles, the first cycle at -0.995 ns) | tt, ss and ff | loop | extracted VCO and schematics |
| Model against transistors after a 1 ns step | at most 20 % | 9.97 % (8.52 % at tt, 4.90 % at ff; run at dab6531) | ss | loop | model and extracted VCO |
| Logic bench failures | 0 | 0 of 36 cases | | logic | Verilator |
| Logic bench cases | at least 6 | 36 | | logic | Verilator |
| Outputs unknown after reset | 0 | 0 (cold and warm start) | | logic | Icarus |
| VC and VINT within 10 mV of VMID after the bias enable (the project's own row) | at most 1 µs | 0.521 µs | ss, -40 °C | startup | schematic |
| Violations after detailed routing of pll_ctrl | 0 | 0 | | flow | routed logic |
| Worst setup slack of the logic | at least 0 ns | 1.011 ns (1.300 ns at the fast corner) | slow Liberty corner | flow | routed logic, OpenRCX |
| Worst hold slack of the logic | at least 0 ns | 0.103 ns (0.232 ns at the slow corner) | fast Liberty corner | flow | routed logic, OpenRCX |

Both stretch rows are met: the reference spur at -38 dBc and the jitter at 9 ps. Every row that is not met stands in `signoff/pending` with its best figure and reason. The faults are the logic's (`search_keeps_slow_bit`), the window ladder's on the preset settling (`ladder_units_long`), the drawn VCO's (`ring_inputs_straight`, the second delay cell's inputs straight instead of crossed, which lvs catches) and the filter's on the phase margin (`filter_cs_quarter`, the series capacitor at a quarter). All four are caught in this run; with the filter fault the model bench prints a phase margin of 46.84° at tt, 43.57° at ss and 48.35° at ff, against 69.52°, 69.83° and 69.80° clean.

The stock OpenROAD flow took pll_ctrl from its SystemVerilog to a routed layout on sg13g2_stdcell in 198 s on two cores in this run. It repairs and times the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together with a 5 % derate, early and late, and the slacks are read on the flow's own extraction of the routed layout. The logic takes 1,595 standard cells with 247 flip-flops, 26,670 µm² of cells in a core of 59,106 µm² (die 78,212 µm²). Its constraints (`flow/pll_ctrl.sdc`) set REF at 50 MHz, Q4 at 200 MHz and FB at 120 MHz, the fastest FB of the search, and bound every synchroniser input to 2.5 ns but the warm strap, which is held from before reset release.

The logic watches the reference from the FB domain. REF_LOST (STATUS bit 7) is set when a REF toggle, brought through two flip-flops on FB, has not moved for 4 FB periods in RUN, and LOCK drops at once with LOL set. It clears after 32 REF cycles. LOCK also needs FB to count 32 ±1 over the 32 cycles of its phase test, so a loop at twice REF never locks, NREF is latched at START and refused outside 8 to 127, and the reset is released through two flip-flops on REF. The logic bench covers each of these (REF stopped for 200 ns and 1 µs while locked, FB at twice REF, NREF written in the search and NREF of 0 and 255, the reset released on each side of a REF edge, the 20 MHz reference with the watchdog in, and warm starts without a false REF_LOST), and the model stops REF for 1 µs at every corner: VC stays within the rails because the pump, characterised from 0 V to VDD, runs out of current at each rail.

The drawn VCO is 817.3 × 426.1 µm in its bounding box (`vco.area_um2` = 348,215 µm² in the sign-off); its width comes from the 512 µm PMOS devices of the references and the feeds, each drawn in a single row, and most of the box is empty. It passes DRC with no error and LVS against `circuits/vco.sp`, which lost its estimated wire loads once the drawing replaced them. The two delay cells are mirrored about the trunks, each ring node runs on TopMetal1 over its bank row, and the bias, replica and filter sit below, apart from the ring. The ring was first drawn at its old size, extracted, and then sized four times (ring, references and bank, with a 25 µA beta multiplier) on that extraction's loads, which took the jitter estimate from 10.21 to 6.48 ps and the loop's power at tt from 4.41 to 10.91 mW. On the drawn four-times ring two further changes were needed: the whole bank 1.5 % larger, because the slowest band at ff and -40 °C ran at 720.46 MHz, and the feed and tail resistors of the control path at 70 and 24 µm, because at 100 and 20 µm the bands at ff and 125 °C slowed as VC rose through the middle of the window (design notes). K_VCO at the bands that hold 800 MHz spans 189.7 to 371.0 MHz/V over the nine vco points (run at d934259, on the same circuits), inside the plan's 170 to 380 MHz/V. The slowest band at VLO at ss and 125 °C runs at 379.14 MHz, below the planned 400 MHz (`slowest-band-400`).

Magic writes each finger as a device of its own (1,450 fingers for the schematic's 101 transistors), and a 15 ns start of the ring at tt and 27 °C from that netlist took 31.9 s against 4.6 s with the fingers of each transistor written once under the kit's multiplier, which gives the same current and gate charge (`tests/unit/test_merge_fingers.sh`); the two crossed zero within 1 ps, their last periods within 0.02 % (one deck of each, run by hand on the ring before its control resistors changed). Writing them as one device with ng fingers instead would not do: the kit's model gives one device with ng fingers about a third less gate charge than the same fingers drawn apart with `pre_layout=0` (design notes). The ring bench on Magic's netlist and the vco bench on the joined one read the fastest band at VHI at ss and 125 °C at 1031.98 and 1027.60 MHz, with the buffers' and the divider's loads that the vco bench adds.

The vco bench feeds the ring and both buffers from the bias block, as the loop does, and reads every band at VLO, VMID and VHI from ring crossings in two sweep transients, each level after an 8 ns settle. The bank's off switch drains are clamped only at the bottom of their swing, so the ring comes within 0.1 % of its frequency within about 10 ns of a step but drifts for microseconds after it (about 0.013 % per 100 ns 1.4 µs after a start at ss and 125 °C), and a band's reading depends on what ran before it by up to 0.42 %. The bench of design review X5, with settles from its own probe and a 0.01 % settled check, therefore takes 35 minutes to two hours a point and stops at its probe once the probe refuses a settle in the second half of its segment; the two-transient bench stands (`vco-creep`, `vco-reading-history` and `vco-bench-time` in `signoff/pending`). A sink on each off drain ended the drains' creep on the schematic but loaded the ring (the fastest band at VHI at ss and 125 °C 959.77 against 1031.98 MHz on the drawn VCO), slowed every settle of the characterisation, and left the X5 bench stopping at its probe, because the bank's gates share the input diode with the replica's feed; it was taken out (design notes, "A sink on each off drain").

The model takes each band's own tuning and gain: eight band codes at -40, 27 and 125 °C, each a staircase of VC from 0 V to VDD in one transient, with each level read over two cycles after a wait that the chain's probe sets (six cycles, and twelve at ff and 125 °C, where the bank's off drains creep) and refused unless its first and last cycle agree within 0.05 %. A refused transient runs again from its own readings with twice the wait at each level that had not settled, and each level of the later codes at that temperature starts with the longest wait it took (28 staircase runs at tt, 27 at ss and 31 at ff in this run, each temperature's probe among them). Each temperature is a chain of its own, and the three chains run side by side, one ngspice process each in a folder of its own. A chain takes its first guesses and waits from its own probe of the first code, and a later code's waits from its earlier codes, the chain at the corner's temperature ends with the divider run, and a chain that fails stops the others and fails the bench. The staircases drive a copy of the divider's first stage (`benches/div16_first_stage.sp`) instead of the whole divider, which runs a staircase in about 0.8 of the time (41.6 against 51.2 s for code 16 at ss and 27 °C, the two decks run side by side by hand); one more staircase with the whole divider, at the code nearest 800 MHz at the corner's temperature, gives the divider delays and has to read every level within 0.05 % of the stand-in's: 0.0010, 0.00024 and 0.0030 % apart at tt, ss and ff. Between characterised codes the period is linear in code. It also takes the pump currents over VC, the PFD's transfer over the whole reference period, the divider delays, the comparator thresholds, the filter from its AC impedance, and the start-up curve. Each model and loop point characterises in its own run folder. The bring-up code accepts a reference only where its count over 100 µs of the processor's timer puts it inside 50 MHz ±5 % whatever the timer's 100 ppm and the window's phase, so at every corner it locks at 47.6, 50 and 52.4 MHz and ends in its error status at 20, 47.5, 52.5, 56 and 60 MHz. With REF absent every register access times out and the code ends in its no-reference status, and a 1 µs REF gap in the temperature ramp is counted as one loss with REF_LOST seen and one relock, at every corner. The filter is as before: with the drawn ring's measured gain every bandwidth and phase-margin row holds at every corner. The jitter estimate is taken after the chains, at the model's lowest-bandwidth point at tt with the ring trimmed to 800 MHz there, and its ring noise at 24 points of the cycle runs in three decks side by side with the pump's; the ring's largest noise shares at 1 MHz are an input transistor (16.5 %) and the bias block's PMOS mirror (10.7 %).

The closed loop runs pll_ctrl beside the transistors (Icarus through d_cosim), starts warm at the preset band and control voltage with FB low and REF 1 ns ahead of the first FB edge, and lasts the longer of three slow time constants (3 × 0.763/f_c) at the crossover it measures and 58 reference cycles, which is LOCK's rise about 36 cycles after the warm start, two cycles of margin and the 20 cycles of the lock window. LOCK rose at cycle 36 at every corner in this run. The preset run, the bank run, the pre-run and the closed loop step trap at 10 ps, where the ring's frequency has converged: in every loop point the preset level is read again at 5 ps and must agree within 0.02 %, and the bench prints both readings. Fifty steps a cycle read the ring about 0.13 % slow, which decided the model's agreement before (design review Z1); the band search, the secant and the staircases keep fifty steps a cycle, since they only place the preset and give the slope near it. Before the closed loop the bench characterises, in sequence, the preset band and its two neighbours at the corner's temperature (187 to 233 s), each staircase with the whole divider, with the pump, PFD, filter and divider delays, for the model that it compares. Locked means that over the last 20 reference cycles the phase error stays within 0.5 ns, its mean within 150 ps and its drift under 5 ps a cycle, CK800 is within 0.1 % of 800 MHz, and the logic holds LOCK high over the whole window with LOL clear over the whole run. The run's own first reference cycle must also read within 0.1 ns of the set 1 ns, and no PFD output may still be high late in that cycle. The bench prints the first cycle's phase error, the cycle at which LOCK rose and the run length. Each block of the loop top (`circuits/pll.sp`) has its own supply pin, fed by its own source at the corner's VDD, so the bench prints the power of each block over the lock window beside their total.

| Corner | Band | K_VCO at the preset (MHz/V) | f_c (MHz) | Run (µs) | CK800 over the last 20 cycles (MHz) | Largest / mean phase error there (ps) | Drift (ps a cycle) | LOCK / LOL | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 33 | 254.4 | 2.03 | 1.17 | 799.931 | 62 / 44 | -1.7 | high / clear | 10.87 |
| ss | 9 | 234.3 | 1.74 | 1.33 | 799.922 | 107 / 86 | -1.9 | high / clear | 7.79 |
| ff | 60 | 285.2 | 2.47 | 1.17 | 799.958 | 23 / 15 | -1.0 | high / clear | 14.68 |

The model against the transistors after the 1 ns step, each run's final value and slow time constant fitted over its tail, and the preset read at the loop's 10 ps step and again at 5 ps:

| Corner | Preset at 10 / 5 ps (MHz) | Apart (%) | First zero crossing, model / transistors (ns) | Undershoot, model / transistors (ps) | Final value, model / transistors (ps) | Tail time constant, model / transistors (ns) | agree_pct |
|---|---|---|---|---|---|---|---|
| tt | 800.900 / 801.023 | 0.0154 | 117.1 / 116.2 | 193 / 172 | 82.0 / 9.9 | 392 / 386 | 12.57 |
| ss | 800.858 / 800.979 | 0.0151 | 135.1 / 129.4 | 198 / 203 | 121.7 / 34.2 | 476 / 526 | 4.45 |
| ff | 800.507 / 800.642 | 0.0169 | 102.2 / 99.2 | 153 / 155 | 53.4 / -32.2 | 293 / 313 | 2.96 |

The model starts from the preset run's frequency at 10 ps. Its final value, the static phase error, stands 72 to 88 ps above the transistors' at every corner (82.0 against 9.9 ps at tt), because the model builds the pump's charge from DC currents times the PFD's on-times (design review Z3); agree_pct takes each run against its own final value. With the pump's output cascodes switched off between pulses, agree_pct at tt rose from 3.97 to 12.57 %, from the undershoot (193 against 172 ps), and it stays under the 20 % of the row.

The power of each block over the lock window, with each block fed from its own supply pin:

| Block | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| vco | 8.740 | 5.953 | 12.145 |
| buf, both | 1.246 | 1.055 | 1.469 |
| bias | 0.475 | 0.463 | 0.524 |
| cp | 0.216 | 0.172 | 0.273 |
| div16 | 0.147 | 0.107 | 0.214 |
| wcomp | 0.042 | 0.033 | 0.053 |
| pfd | 0.006 | 0.005 | 0.007 |
| Total (`power_mw`) | 10.871 | 7.788 | 14.685 |

The filter has no supply pin and draws only the pump's current. The ring takes 8.74 mW against the 5 mW of the plan's budget, because it was sized four times for jitter (X11). The logic is simulated in Icarus and is not in these figures.

The whole run of `.ci/run` at dab6531, with the fifth attempt's pump, took 73.1 minutes on a clean clone and ended with SIGNOFF PASS for both configurations; its loop points took 2493 s at ss, 2696 s at tt and 3083 s at ff, past the plan's 60 minutes for the run (`signoff-time` in `signoff/pending`). The paragraph below is the run at b8c804b.

Wall time of each bench point, from the last line of its log in the same run, with the points running side by side on 8 cores and the two sign-offs side by side: loop 1549 to 1991 s (closed loop at 10 ps 1106 to 1503 s, with the model's characterisation of three bands, 180 to 215 s, beside the preset and the closed loop), vco 983 to 1162 s, model 516 s at ss, 773 s at tt with the jitter estimate (389 s) and 584 s at ff, whose chain at 125 °C took 502 s, pfdcp 40 to 105 s a sample, startup 13 to 14 s, ring 245 to 694 s, flow 154 s on two cores, logic under a minute. pll's spec checks took 2441 s and its faults 650 s; signoff gives each of the three faults two of the eight cores, so the filter fault's three model points run two at a time (tt 580 s and ss 326 s, then ff 319 s). The whole run of `.ci/run` took 52.4 minutes, within the plan's 60. In the run before, at 4dd23c8 (67.4 minutes), the spec checks took 2904 s and the faults 1065 s: each chain of the characterisation then ran its staircases one after another, and the loop bench characterised before its preset; both now run side by side (design notes, "Staircases of a chain one after another").

The drawn VCO's run ended SIGNOFF PASS. The pll run ended SIGNOFF OPEN: every row that failed stands in `signoff/pending`.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![The drawn VCO](doc/layout_vco.png)

## Use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds the measurement tool and the model and runs the main job, the closed loop on transistors at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make check` | builds everything, draws the VCO, runs the unit tests and then the whole sign-off over every corner, `signoff run signoff/vco.toml` and `signoff run signoff/pll.toml` side by side, pll's output as it runs and the VCO's after it |

`make flow` runs the stock OpenROAD flow on pll_ctrl into `build/flow`, afresh each time. `make layout` draws the VCO into `build/layout/vco.gds`, and `make joined` extracts it (`signoff extract`) and writes the netlist that pll's benches simulate, `build/layout/vco_joined.spice`. `make plots` redraws the tuning and lock plots in `doc/` from the last sign-off run, `make phase-noise-plot` the phase-noise plot from the model bench's tt run, and `make layout-plot` the picture of the drawn VCO. `benches/loop_behavioural.sh [tt|ss|ff] [block ...]` ran the loop bench on behavioural blocks, with the named blocks as transistors, for development. It has not been run since the loop bench took the logic and the divider's start state.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| ihp-sg13g2 kit under `$PDK_ROOT` | device models |
| signoff | the project's sign-off (`signoff help`) |
| g++ (C++17) and GNU make | the measurements, the model, the bring-up code and their tests |
| Verilator 5 | the logic inside the model and the logic bench |
| Icarus Verilog 13 | the reset test and the logic beside the transistors (d_cosim) |
| KLayout 0.30 and its Python module `klayout` | the layout script and the layout picture |
| Magic and Netgen | signoff's extraction and LVS of the drawn VCO |
| OpenROAD 26Q2 and OpenROAD-flow-scripts in `$FLOW_HOME` (platform ihp-sg13g2) | the logic from synthesis to a routed layout (`make flow`) |
| Yosys 0.69 with its built-in `read_slang` | synthesis in the flow |
| gnuplot (Debian's gnuplot-nox) | the plots in `doc/` |

`.ci/run` installs what is missing from Debian's packages and the `klayout` module from PyPI, stops when OpenROAD, Yosys with `read_slang` or the flow's ihp-sg13g2 platform is missing, then runs `make check` and prints the open items.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the loop top `pll.sp` |
| `benches/` | signoff command benches, block testbenches, behavioural blocks |
| `rtl/` | the logic, pll_ctrl, one module a file |
| `flow/` | the flow script, configuration and constraints of pll_ctrl for the stock OpenROAD flow |
| `tb/` | the logic bench around the model and the Icarus reset test |
| `model/` | the event-driven loop model around the Verilated logic, and the bring-up code's model HAL |
| `fw/` | the C bring-up code and its HAL |
| `meas/` | waveform measurements (frequency, duty, edges, phase error, spur, integrated jitter) and the `meas` tool |
| `layout/` | the KLayout script that draws the VCO, and the script that joins the extracted fingers |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, their cases, and the planted faults |
| `doc/` | datasheet and the scripts that write its tables, design review, design notes, crossings, plots and their scripts |
