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

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-21 (`signoff run signoff/vco.toml`, then `signoff run signoff/pll.toml`, kit ihp-sg13g2, ngspice 45), unless a row names another run. The drawn VCO's row comes from its extracted layout, capacitance only, and every other circuit figure from the schematic with estimated wire loads, since the loop does not simulate the extracted VCO yet. Model figures come from the event-driven loop model fitted in the same bench point to block simulations of the schematic at that corner. Jitter is an estimate from the ring's impulse sensitivity function and the devices' `.noise`, not from a noisy simulation. Corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs). The vco, ring and start-up benches run each corner at -40, 27 and 125 °C, and the pfdcp bench runs 12 mismatch samples at each corner.

| Row of the specification | Limit | Worst figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Both ends of the range on the drawn VCO, the smaller margin | at least 0 MHz | **-79.31 MHz, not met** (fastest band at VHI 800.69 MHz; -35.53 MHz at ss and 27 °C, -0.09 MHz at ss and -40 °C; 55.64 MHz at worst at tt and ff) | ss, 125 °C | ring | extracted layout |
| Lowest frequency of the covered range | at most 720 MHz | 706.90 MHz | ff, -40 °C | vco | schematic |
| Highest frequency of the covered range | at least 880 MHz | 1105.82 MHz | ss, 125 °C | vco | schematic |
| Smallest overlap of adjacent bands | at least 30 MHz | 60.16 MHz | ss, -40 °C | vco | schematic |
| Largest band step at VMID | at most 2.5 % | 2.358 % | ss, 125 °C | vco | schematic |
| Smallest band step at VMID | at least 0.1 % | 0.578 % | ff, 125 °C | vco | schematic |
| Bands where the divider miscounts | 0 | 0 | every point | vco | schematic |
| Duty of CK800 into 100 fF | 40 to 60 % | 49.85 to 50.10 % | tt, -40 °C and ff, 125 °C | vco | schematic |
| Lowest loop bandwidth | at least 1 MHz | 1.181 MHz | ss (band 15, -40 °C) | model | model |
| Highest loop bandwidth | at most 4 MHz | **4.217 MHz, not met** (3.098 MHz at tt, 1.985 MHz at ss) | ff | model | model |
| Phase margin | at least 50° | 68.14° | ff | model | model |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps | 10.21 ps | tt (band 34, -35 °C) | model | estimate |
| Lock time from reset release | at most 20 µs | 11.645 µs | tt | model | model |
| Loss-of-lock flags in the temperature ramp | 0 | 0 | every corner | model | model |
| Peak phase error in the ramp | at most 5 ns | 0.772 ns | tt | model | model |
| Band steps in the ramp | at least 2 | **0, not met** (8 at tt, 44 at ff) | ss | model | model |
| Bring-up errors | 0 | 0 | every corner | model | model |
| Error status with a 60 MHz reference | 1 | 1 | every corner | model | model |
| Reference spur, 12 samples | at most -32 dBc | -41.03 dBc | ff, sample 5 | pfdcp | schematic |
| Static phase error, 12 samples | at most 150 ps | **192.76 ps, not met** (3 of 12 samples at ss over 150 ps; 130.57 ps at tt, 88.92 ps at ff) | ss, sample 9 | pfdcp | schematic |
| Model's K_VCO at the preset band against the transistors' secant (the project's own row) | at most 3 % | 2.19 % (1.64 % at tt, 1.22 % at ff) | ss | the model's kvco command on this run's loop parameters, after the run | model and schematic |
| Supply power of the locked loop | at most 14 mW | 4.41 mW | tt | loop | schematic |
| Closed loop on transistors locks | 1 | 1 | tt, ss and ff | loop | schematic |
| Model against transistors after a 1 ns step | at most 20 % | **50.61 %, not met** (23.68 % at tt, 18.10 % at ff) | ss | loop | model and schematic |
| Logic bench failures | 0 | 0 of 26 cases | | logic | Verilator |
| Logic bench cases | at least 6 | 26 | | logic | Verilator |
| Outputs unknown after reset | 0 | 0 (cold and warm start) | | logic | Icarus |
| VC and VINT within 10 mV of VMID after the bias enable (the project's own row) | at most 1 µs | 0.521 µs | ss, -40 °C | startup | schematic |

Of the stretch rows, the reference spur meets -38 dBc and the jitter misses 9 ps. The rows of the logic's OpenROAD flow are not built yet. Every row that is not met stands in `signoff/pending` with its best figure and reason. The pump fault that was aimed at the static phase error is replaced by a fault in the window ladder (`tests/faults/ladder_units_long.patch`), which takes the preset settling to 2.95 to 4.38 µs at every point in about 20 s a point. The filter fault that moves the phase margin is out of the run while a model point takes about 40 minutes (`fault-model-row` in `signoff/pending`).

The vco bench feeds the ring and both buffers from the bias block, as the loop does, and reads every band at VLO, VMID and VHI from ring crossings in two sweep transients. The ring's current is the vgs of a weak-inversion replica over rppd, so the ring slows by 8 to 12 % at ss, 13 to 19 % at tt and about a third at ff from -40 to 125 °C. K_VCO at the bands that hold 800 MHz reaches 415.9 MHz/V at ff and 125 °C, above the 380 MHz/V of the plan, and the slowest band at VLO runs at 382.85 MHz at ss and 125 °C, below the planned 400 MHz (both in `signoff/pending`). The bank's off switch drains are clamped, so the ring comes within 0.1 % of its frequency within about 10 ns of a band change, but within 0.01 % only after about 60 ns in band 0 (design notes, "Creep of the clamped bank drains"). A bench that takes its settles from its own probe at that accuracy read every vco row at ss and 125 °C but took about an hour a point there, so the two-transient bench stands.

The VCO is drawn by `layout/vco.py`, a KLayout script that places the kit's PCells and wires them by hand (285.8 × 256.6 µm, 73,339 µm²). The two delay cells are mirrored about the trunks, each ring node runs on TopMetal1 over its bank row, and the bias, replica and filter sit below, apart from the ring. It passes DRC with no error, and the extraction carries 51 to 54 fF of wiring on each ring node against the schematic's estimate of 20 fF. Its LVS matches the schematic (147 devices, 77 nets) once the schematic's estimated wire loads are left out, which signoff refuses as ideal elements, so `vco:lvs` stands open until the loop simulates the extracted VCO. The `ring` bench runs the extracted VCO alone with the bias block and both buffers with their loads. The fastest band at VHI at ss reaches 879.9, 844.5 and 800.7 MHz at -40, 27 and 125 °C, below 880 MHz, as the review expected of an extraction at about 0.7 of the bare ring. The ring has not been sized on the extracted loads yet (`ring-sizing` in `signoff/pending`, and the design notes).

The model takes each band's own tuning and gain: eight band codes at -40, 27 and 125 °C, each a staircase of VC from 0 V to VDD in one transient, with each level read over two cycles after six and refused unless its first and last cycle agree within 0.05 %. Between characterised codes the period is linear in code (an inner code follows from its neighbours within 0.057 to 0.069 % rms). It also takes the pump currents over VC, the PFD's transfer over the whole reference period, the divider delays, the comparator thresholds, the filter from its AC impedance, and the start-up curve. Each model and loop point characterises in its own run folder. The bring-up code locks at 47.5, 50 and 52.5 MHz and ends in its error status at 20, 56 and 60 MHz at every corner. With each band's own gain a band at ss spans more than the ring drifts from -40 to 125 °C, so the model's ramp at ss takes no band step. The jitter estimate is taken at the model's lowest-bandwidth point with the ring trimmed to 800 MHz there. It breaks down into 9.26 ps from the ring, 4.25 ps from the pump and 0.62 ps from the filter resistor, and the ring's L(1 MHz) is -88.0 dBc/Hz. The earlier estimate of 12.36 ps came from a lowest-bandwidth point that the old oscillator fit put at too low a gain.

The closed loop runs pll_ctrl beside the transistors (Icarus through d_cosim), starts warm at the preset band and control voltage with FB low and REF 1 ns ahead of the first FB edge, and lasts three slow time constants (3 × 0.763/f_c) at the crossover it measures. Before the closed loop the bench characterises, in sequence, the preset band and its two neighbours at the corner's temperature with the pump, PFD, filter and divider delays, for the model that it compares. Locked means that over the last 20 reference cycles the phase error stays within 0.5 ns, its mean within 150 ps and its drift under 5 ps a cycle, CK800 is within 0.1 % of 800 MHz, and the logic shows LOCK high and LOL clear. The bank's off switch drains are clamped, so the bench measures no bank drift and the model takes none.

| Corner | Band | K_VCO at the preset (MHz/V) | f_c (MHz) | Run (µs) | CK800 over the last 20 cycles (MHz) | Largest / mean phase error there (ps) | Drift (ps a cycle) | LOCK / LOL | Power (mW) | First zero crossing, model / transistors (ns) | Undershoot, model / transistors (ps) | agree_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 35 | 280.2 | 2.26 | 1.03 | 799.919 | 105 / 83 | -2.1 | high / clear | 4.41 | 126.4 / 114.3 | 113 / 148 | 23.7 |
| ss | 12 | 260.2 | 1.96 | 1.19 | 799.895 | 128 / 100 | -2.6 | high / clear | 3.36 | 143.9 / 118.6 | 112 / 226 | 50.6 |
| ff | 60 | 305.5 | 2.68 | 0.88 | 799.904 | 78 / 49 | -2.4 | high / clear | 5.69 | 102.3 / 90.9 | 116 / 142 | 18.1 |

The model crosses zero later than the transistors at every corner and undershoots less, although its K_VCO at the preset band is now within 1.2 to 2.2 % of the transistors' secant. In this run the loop bench printed no K_VCO error, because the model's kvco command refused the loop's table of three codes at one temperature. That was mended after the run, and the model_kvco figures above come from the same command run on this run's loop parameter files. The other cause found earlier stands (design notes, "Gain of a band between simulated codes and the ring's time step"): trapezoidal integration at the loop bench's 25 ps step reads the ring slower in the event-free preset run than in the closed loop.

Wall time of each bench point, from the last line of its log in the same run, with the points running side by side on 8 cores: loop 2146 to 2390 s (its own characterisation 472 to 529 s), vco 1116 to 1556 s, model 2032 s at ss, 2734 s at tt with the jitter estimate (677 s) and 3080 s at ff, where every code at 125 °C was characterised again with twice the wait, pfdcp 57 to 80 s a sample, startup 21 to 27 s, ring 177 to 312 s, logic under a minute. The drawn VCO's sign-off took about 8 minutes, pll's spec checks 5421 s and its two faults 72 s, so the whole run of `.ci/run` took 100 minutes, past the 45 minutes of spec checks that the plan budgets. The model points start only after the loop and vco points, and the oscillator's staircase, with six cycles of settling a level, makes a model point about three times as long as before.

The drawn VCO's run ended SIGNOFF OPEN. The pll run ended SIGNOFF FAIL, on two rows that were not in `signoff/pending` then: loop_bandwidth_high, which the model with each band's own gain misses at ff and which now stands in `signoff/pending`, and model_kvco, which had no figure until the kvco command was mended. Every other row and fault that failed stands in `signoff/pending`.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![The drawn VCO](doc/layout_vco.png)

## Use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds the measurement tool and the model and runs the main job, the closed loop on transistors at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make check` | builds everything, draws the VCO, runs the unit tests and then the whole sign-off over every corner, `signoff run signoff/vco.toml` and `signoff run signoff/pll.toml` |

`make layout` draws the VCO into `build/layout/vco.gds`. `make plots` redraws the tuning and lock plots in `doc/` from the last sign-off run, `make phase-noise-plot` the phase-noise plot from the model bench's tt run, and `make layout-plot` the picture of the drawn VCO. `benches/loop_behavioural.sh [tt|ss|ff] [block ...]` ran the loop bench on behavioural blocks, with the named blocks as transistors, for development. It has not been run since the loop bench took the logic and the divider's start state.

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
| gnuplot (Debian's gnuplot-nox) | the plots in `doc/` |

`.ci/run` installs what is missing from Debian's packages and the `klayout` module from PyPI, then runs `make check` and prints the open items.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the loop top `pll.sp` |
| `benches/` | signoff command benches, block testbenches, behavioural blocks |
| `rtl/` | the logic, pll_ctrl, one module a file |
| `tb/` | the logic bench around the model and the Icarus reset test |
| `model/` | the event-driven loop model around the Verilated logic, and the bring-up code's model HAL |
| `fw/` | the C bring-up code and its HAL |
| `meas/` | waveform measurements (frequency, duty, edges, phase error, spur, integrated jitter) and the `meas` tool |
| `layout/` | the KLayout script that draws the VCO |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, their cases, and the planted faults |
| `doc/` | design review, design notes, crossings, plots and their scripts |
