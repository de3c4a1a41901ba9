.. written by doc/results_table.py from build/signoff at 8c405ea; run it again rather than edit

Loop bench at tt, from the whole sign-off run at 8c405ea on 2026-12-22 (signoff 1.6c; verdicts vco PASS, pll OPEN).

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Budget (mW)
   * - vco
     - 8.78
     - 5
   * - buf
     - 1.25
     - 2.4
   * - div16
     - 0.149
     - 1.5
   * - bias
     - 0.475
     - 0.5
   * - cp
     - 0.211
     - 0.3
   * - pfd
     - 0.00566
     - 0.2
   * - wcomp
     - 0.0417
     - 0.2
   * - logic
     - not printed
     - 0.5
   * - lf
     - 0
     - none
   * - locked loop, analog blocks
     - 10.9
     - 10.1
