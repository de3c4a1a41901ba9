.. written by doc/results_table.py --limits-only; run it again rather than edit

No sign-off run has been read into this table yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - What it is
   * - vco
     - no run yet
     - bounding box of the drawn VCO (vco.area_um2 in the vco sign-off)
   * - pll_ctrl
     - no run yet
     - the flow bench prints the logic's area
