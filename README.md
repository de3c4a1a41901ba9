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

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-21 (`signoff run signoff/pll.toml`, kit ihp-sg13g2, ngspice 45). Circuit figures are from the schematic with estimated wire loads. Model figures come from the event-driven loop model fitted in the same run to block simulations of the schematic at that corner. Jitter is an estimate from the ring's impulse sensitivity function and the devices' `.noise`, not from a noisy simulation. Corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs). The vco and start-up benches run each corner at -40, 27 and 125 °C, and the pfdcp bench runs 12 mismatch samples at each corner. No figure comes from an extracted layout yet.

| Row of the specification | Limit | Worst figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Lowest frequency of the covered range | at most 720 MHz | 706.90 MHz | ff, -40 °C | vco | schematic |
| Highest frequency of the covered range | at least 880 MHz | 1105.82 MHz | ss, 125 °C | vco | schematic |
| Smallest overlap of adjacent bands | at least 30 MHz | 60.16 MHz | ss, -40 °C | vco | schematic |
| Largest band step at VMID | at most 2.5 % | 2.358 % | ss, 125 °C | vco | schematic |
| Smallest band step at VMID | at least 0.1 % | 0.578 % | ff, 125 °C | vco | schematic |
| Bands where the divider miscounts | 0 | 0 | every point | vco | schematic |
| Duty of CK800 into 100 fF | 40 to 60 % | 49.85 to 50.10 % | tt, -40 °C and ff, 125 °C | vco | schematic |
| Lowest loop bandwidth | at least 1 MHz | 1.039 MHz | ss (band 14, -20 °C) | model | model |
| Highest loop bandwidth | at most 4 MHz | 3.401 MHz | ff | model | model |
| Phase margin | at least 50° | 69.12° | tt | model | model |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps | **12.36 ps, not met** | tt (band 33, -30 °C) | model | estimate |
| Lock time from reset release | at most 20 µs | 11.625 µs | tt | model | model |
| Loss-of-lock flags in the temperature ramp | 0 | 0 | every corner | model | model |
| Peak phase error in the ramp | at most 5 ns | 1.427 ns | ss | model | model |
| Band steps in the ramp | at least 2 | 2 | ss (8 at tt, 40 at ff) | model | model |
| Bring-up errors | 0 | 0 | every corner | model | model |
| Error status with a 60 MHz reference | 1 | 1 | every corner | model | model |
| Reference spur, 12 samples | at most -32 dBc | -41.03 dBc | ff, sample 5 | pfdcp | schematic |
| Static phase error, 12 samples | at most 150 ps | **192.76 ps, not met** (3 of 12 samples at ss over 150 ps; 130.57 ps at tt, 88.92 ps at ff) | ss, sample 9 | pfdcp | schematic |
| Supply power of the locked loop | at most 14 mW | 4.41 mW | tt | loop | schematic |
| Closed loop on transistors locks | 1 | 1 | tt, ss and ff | loop | schematic |
| Model against transistors after a 1 ns step | at most 20 % | **50.6 %, not met** (20.0 % at tt, 18.7 % at ff) | ss | loop | model and schematic |
| Logic bench failures | 0 | 0 of 26 cases | | logic | Verilator |
| Logic bench cases | at least 6 | 26 | | logic | Verilator |
| Outputs unknown after reset | 0 | 0 (cold and warm start) | | logic | Icarus |
| VC and VINT within 10 mV of VMID after the bias enable (the project's own row) | at most 1 µs | 0.521 µs | ss, -40 °C | startup | schematic |

Of the stretch rows, the reference spur meets -38 dBc and the jitter misses 9 ps. The rows of the logic's OpenROAD flow are not built yet. Every row that is not met stands in `signoff/pending` with its best figure and reason, and so does the pump fault, which moves the static phase error far past its limit but can't be judged while the clean design misses that row at ss.

The vco bench feeds the ring and both buffers from the bias block, as the loop does, and reads every band at VLO, VMID and VHI from ring crossings in two sweep transients. The ring's current is the vgs of a weak-inversion replica over rppd, so the ring slows by 8 to 12 % at ss, 13 to 19 % at tt and about a third at ff from -40 to 125 °C, and the drift tracker steps bands in the model's ramp at every corner, only twice at ss. K_VCO at the bands that hold 800 MHz reaches 415.9 MHz/V at ff and 125 °C, above the 380 MHz/V of the plan, and the slowest band at VLO runs at 382.85 MHz at ss and 125 °C, below the planned 400 MHz (both in `signoff/pending`). The bank's off switch drains are clamped, so the ring holds its frequency at a fixed control voltage and settles within about 10 ns of a band change.

The model bench fits the oscillator to eight band codes at -40, 27 and 125 °C (rms error 0.43 to 0.77 %) and takes the pump currents over VC, the PFD's transfer over the whole reference period, the divider delays, the comparator thresholds, the filter from its AC impedance, and the start-up curve. The model and loop benches at one corner share one characterisation. The bring-up code locks at 47.5, 50 and 52.5 MHz and ends in its error status at 20, 56 and 60 MHz at every corner. The jitter estimate is taken at the model's lowest-bandwidth point with the ring trimmed to 800 MHz there. It breaks down into 11.69 ps from the ring, 3.98 ps from the pump and 0.55 ps from the filter resistor, and the ring's L(1 MHz) is -87.7 dBc/Hz. The ring's reference path low-passes the bias block's noise with a two-section RC on the replica feed's gate line, and the tail mirror diode and the beta multiplier below that filter's corner now lead the ring's noise (see the design notes).

The closed loop runs pll_ctrl beside the transistors (Icarus through d_cosim), starts warm at the preset band and control voltage with FB low and REF 1 ns ahead of the first FB edge, and lasts three slow time constants (3 × 0.763/f_c) at the crossover it measures. Locked means that over the last 20 reference cycles the phase error stays within 0.5 ns, its mean within 150 ps and its drift under 5 ps a cycle, CK800 is within 0.1 % of 800 MHz, and the logic shows LOCK high and LOL clear. The bank's off switch drains are clamped, so the bench measures no bank drift and the model takes none.

| Corner | Band | K_VCO at the preset (MHz/V) | f_c (MHz) | Run (µs) | CK800 over the last 20 cycles (MHz) | Largest / mean phase error there (ps) | Drift (ps a cycle) | LOCK / LOL | Power (mW) | First zero crossing, model / transistors (ns) | Undershoot, model / transistors (ps) | agree_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 35 | 280.2 | 2.26 | 1.03 | 799.919 | 105 / 83 | -2.1 | high / clear | 4.41 | 137.1 / 114.3 | 121 / 148 | 20.0 |
| ss | 12 | 260.2 | 1.96 | 1.19 | 799.895 | 128 / 100 | -2.6 | high / clear | 3.36 | 143.2 / 118.6 | 112 / 226 | 50.6 |
| ff | 60 | 305.5 | 2.68 | 0.88 | 799.904 | 78 / 49 | -2.4 | high / clear | 5.69 | 107.8 / 90.9 | 120 / 142 | 18.7 |

The model crosses zero later than the transistors at every corner and undershoots less. Two causes were found (design notes, "Gain of a band between simulated codes and the ring's time step"): the model's oscillator fit gives a band too little gain, and trapezoidal integration at the loop bench's 25 ps step reads the ring slower in the event-free preset run than in the closed loop. An oscillator that follows each band's own gain was tried and is not in the model yet, because on this ring it takes the ss ramp to one band step. At ss the transistor loop undershoots by 226 ps, against 157 ps in a loop bench run with the current limiter that was tried on the bank first, and the cause of that difference has not been found.

Wall time of each bench point, from the last line of its log in the same run, with the points running side by side on 8 cores: vco 1397 to 1728 s, loop 1369 to 1481 s, model 514 to 1215 s (1215 s at tt with the jitter estimate; each model point shares its characterisation with the loop point of its corner), pfdcp 59 to 90 s a sample, startup 26 to 33 s, logic under a minute. The spec checks took 3687 s and the three planted faults 1123 s, so the whole run took about 80 minutes, past the 45 minutes on 8 cores that the plan budgets. A vco point now takes about three times the planned 8 minutes: the clamped bank adds 48 devices on the ring's nodes, and each level after a bit turns off settles 8 ns.

The run ended SIGNOFF OPEN: every row and fault that failed stands in `signoff/pending`.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

## Use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds the measurement tool and the model and runs the main job, the closed loop on transistors at the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) |
| `make check` | builds everything, runs the unit tests and then `signoff run signoff/pll.toml`, the whole sign-off over every corner |

`make plots` redraws the tuning and lock plots in `doc/` from the last sign-off run, and `make phase-noise-plot` the phase-noise plot from the model bench's tt run. `benches/loop_behavioural.sh [tt|ss|ff] [block ...]` ran the loop bench on behavioural blocks, with the named blocks as transistors, for development. It has not been run since the loop bench took the logic and the divider's start state.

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
| gnuplot (Debian's gnuplot-nox) | the plots in `doc/` |

`.ci/run` installs what is missing from Debian's packages, then runs `make check` and prints the open items.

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
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, their cases, and the planted faults |
| `doc/` | design review, design notes, crossings and plots |
