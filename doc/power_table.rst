.. written by doc/results_table.py from build/signoff at b8c804b; run it again rather than edit

Loop bench at tt, from the whole sign-off run at b8c804b on 2026-12-23 (signoff 1.6c; verdicts vco PASS, pll OPEN).

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Budget (mW)
   * - vco
     - 8.74
     - 5
   * - buf
     - 1.25
     - 2.4
   * - div16
     - 0.147
     - 1.5
   * - bias
     - 0.475
     - 0.5
   * - cp
     - 0.216
     - 0.3
   * - pfd
     - 0.00573
     - 0.2
   * - wcomp
     - 0.0417
     - 0.2
   * - logic
     - not printed
     - 0.5
   * - locked loop, analog blocks
     - 10.87
     - 10.1
