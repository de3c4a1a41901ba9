.. written by doc/results_table.py from build/signoff at b8c804b; run it again rather than edit

Figures from the whole sign-off run at b8c804b on 2026-12-23 (signoff 1.6c; verdicts vco PASS, pll OPEN).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Status
     - Source
     - Run
   * - drawn_vco_reach
     - at least 0 MHz
     - 6.455 MHz
     - ff, -40 °C
     - met
     - extracted layout of vco
     - ring bench, vco sign-off
   * - power
     - at most 14 mW
     - 10.871 mW
     - tt
     - met
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - transistor_lock_typical
     - at least 1
     - 1
     - tt
     - met
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - transistor_lock
     - at least 1
     - 1
     - tt
     - met
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - model_agreement
     - at most 20 %
     - 12.569 %
     - tt
     - met
     - model against the transistor loop
     - loop bench, pll sign-off
   * - vco_cover_low
     - at most 720 MHz
     - 713.54 MHz
     - ff, -40 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_cover_high
     - at least 880 MHz
     - 1027.6 MHz
     - ss, 125 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_overlap
     - at least 30 MHz
     - 52.1 MHz
     - ss, -40 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_step
     - at most 2.5 %
     - 2.361 %
     - ss, 125 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_monotonic
     - at least 0.1 %
     - 0.127 %
     - tt, 125 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - divider_counts
     - 0
     - 0
     - tt, -40 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - clock_duty
     - 40 to 60 %
     - 49.8 %
     - ff, -40 °C
     - met
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - loop_bandwidth_low
     - at least 1 MHz
     - 1.1334 MHz
     - ss
     - met
     - model
     - model bench, pll sign-off
   * - loop_bandwidth_high
     - at most 4 MHz
     - 3.3828 MHz
     - ff
     - met
     - model
     - model bench, pll sign-off
   * - phase_margin
     - at least 50 °
     - 69.595 °
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - jitter
     - at most 12 ps
     - 6.6162 ps
     - tt
     - met
     - model, estimate from the VCO's ISF and .noise of VCO and pump
     - model bench, pll sign-off
   * - jitter_stretch
     - at most 9 ps
     - 6.6162 ps
     - tt
     - met (stretch row, gates nothing)
     - model, estimate from the VCO's ISF and .noise of VCO and pump
     - model bench, pll sign-off
   * - lock_time
     - at most 20 µs
     - 11.725 µs
     - ss
     - met
     - model
     - model bench, pll sign-off
   * - ramp_no_loss
     - 0
     - 0
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - ramp_phase_error
     - at most 5 ns
     - 1.4716 ns
     - ss
     - met
     - model
     - model bench, pll sign-off
   * - ramp_band_steps
     - at least 2
     - 2
     - ss
     - met
     - model
     - model bench, pll sign-off
   * - bringup
     - 0
     - 0
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - bringup_error_path
     - 1
     - 1
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - reference_spur
     - at most -32 dBc
     - -50.43 dBc
     - ff, sample 8
     - met
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - reference_spur_stretch
     - at most -38 dBc
     - -50.43 dBc
     - ff, sample 8
     - met (stretch row, gates nothing)
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - static_phase_error
     - at most 150 ps
     - 199.11 ps
     - ss, sample 2
     - unmet, listed in signoff/pending
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - logic_bench
     - 0
     - 0
     - tt
     - met
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - logic_cases
     - at least 6
     - 36
     - tt
     - met
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - logic_reset
     - 0
     - 0
     - tt
     - met
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - flow_routing
     - 0
     - 0
     - tt
     - met
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_setup_slow
     - at least 0 ns
     - 1.0106 ns
     - tt
     - met
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_hold_slow
     - at least 0 ns
     - 0.2319 ns
     - tt
     - met
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_setup_fast
     - at least 0 ns
     - 1.3001 ns
     - tt
     - met
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_hold_fast
     - at least 0 ns
     - 0.1028 ns
     - tt
     - met
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - preset_settling (own row)
     - at most 1 µs
     - 0.52057 µs
     - ss, -40 °C
     - met
     - schematic of bias, lf, cp, wcomp
     - startup bench, pll sign-off
   * - model_kvco (own row)
     - at most 3 %
     - 2.284 %
     - ss
     - met
     - model against the transistor VCO
     - loop bench, pll sign-off
   * - converged_step (own row)
     - at least 1
     - 1
     - tt
     - met
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - ref_gap_vc_low (own row)
     - at least 0 V
     - 0.0045561 V
     - ff
     - met
     - model
     - model bench, pll sign-off
   * - ref_gap_vc_high (own row)
     - at most 100 %
     - 73.613 %
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - ref_gap_lol (own row)
     - 1
     - 1
     - tt
     - met
     - model
     - model bench, pll sign-off
   * - ref_gap_relock (own row)
     - at most 20 µs
     - 1.4 µs
     - tt
     - met
     - model
     - model bench, pll sign-off
