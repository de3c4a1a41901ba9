.. written by doc/results_table.py --limits-only; run it again rather than edit

No sign-off run has been read into this table yet.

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
     - none
     - none
     - no run yet
     - extracted layout of vco
     - ring bench, vco sign-off
   * - power
     - at most 14 mW
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - transistor_lock_typical
     - at least 1
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - transistor_lock
     - at least 1
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of pfd, cp, lf, buf, div16, bias, wcomp
     - loop bench, pll sign-off
   * - model_agreement
     - at most 20 %
     - none
     - none
     - no run yet
     - model against the transistor loop
     - loop bench, pll sign-off
   * - vco_cover_low
     - at most 720 MHz
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_cover_high
     - at least 880 MHz
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_overlap
     - at least 30 MHz
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_step
     - at most 2.5 %
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - vco_band_monotonic
     - at least 0.1 %
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - divider_counts
     - 0
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - clock_duty
     - 40 to 60 %
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of buf, div16, bias
     - vco bench, pll sign-off
   * - loop_bandwidth_low
     - at least 1 MHz
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - loop_bandwidth_high
     - at most 4 MHz
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - phase_margin
     - at least 50 °
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - jitter
     - at most 12 ps
     - none
     - none
     - no run yet
     - model, estimate from the VCO's ISF and .noise of VCO and pump
     - model bench, pll sign-off
   * - jitter_stretch
     - at most 9 ps
     - none
     - none
     - no run yet (stretch row, gates nothing)
     - model, estimate from the VCO's ISF and .noise of VCO and pump
     - model bench, pll sign-off
   * - lock_time
     - at most 20 µs
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - ramp_no_loss
     - 0
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - ramp_phase_error
     - at most 5 ns
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - ramp_band_steps
     - at least 2
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - bringup
     - 0
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - bringup_error_path
     - 1
     - none
     - none
     - no run yet
     - model
     - model bench, pll sign-off
   * - reference_spur
     - at most -32 dBc
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - reference_spur_stretch
     - at most -38 dBc
     - none
     - none
     - no run yet (stretch row, gates nothing)
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - static_phase_error
     - at most 150 ps
     - none
     - none
     - no run yet
     - extracted layout of vco; schematic of pfd, cp, lf, bias, wcomp, buf, div16
     - pfdcp bench, pll sign-off
   * - logic_bench
     - 0
     - none
     - none
     - no run yet
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - logic_cases
     - at least 6
     - none
     - none
     - no run yet
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - logic_reset
     - 0
     - none
     - none
     - no run yet
     - RTL in Verilator and Icarus
     - logic bench, pll sign-off
   * - flow_routing
     - 0
     - none
     - none
     - no run yet
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_setup_slow
     - at least 0 ns
     - none
     - none
     - no run yet
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_hold_slow
     - at least 0 ns
     - none
     - none
     - no run yet
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_setup_fast
     - at least 0 ns
     - none
     - none
     - no run yet
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - flow_hold_fast
     - at least 0 ns
     - none
     - none
     - no run yet
     - OpenROAD flow of the logic
     - flow bench, pll sign-off
   * - preset_settling (own row)
     - at most 1 µs
     - none
     - none
     - no run yet
     - schematic of bias, lf, cp, wcomp
     - startup bench, pll sign-off
   * - model_kvco (own row)
     - at most 3 %
     - none
     - none
     - no run yet
     - model against the transistor VCO
     - loop bench, pll sign-off
