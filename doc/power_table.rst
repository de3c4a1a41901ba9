.. written by doc/results_table.py --limits-only; run it again rather than edit

No sign-off run has been read into this table yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Budget (mW)
   * - vco
     - no run yet
     - 5
   * - buf
     - no run yet
     - 2.4
   * - div16
     - no run yet
     - 1.5
   * - bias
     - no run yet
     - 0.5
   * - cp
     - no run yet
     - 0.3
   * - pfd
     - no run yet
     - 0.2
   * - wcomp
     - no run yet
     - 0.2
   * - logic
     - no run yet
     - 0.5
   * - locked loop, analog blocks
     - no run yet
     - 10.1
