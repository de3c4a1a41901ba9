.. written by doc/results_table.py from build/signoff at b8c804b; run it again rather than edit

Drawn and placed areas from the whole sign-off run at b8c804b on 2026-12-23 (signoff 1.6c; verdicts vco PASS, pll OPEN).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - What it is
   * - vco
     - 348,215
     - bounding box of the drawn VCO (vco.area_um2 in the vco sign-off)
   * - pll_ctrl
     - 59,106
     - core_area_um2 from the OpenROAD flow (flow bench)
   * - pll_ctrl
     - 78,212
     - die_area_um2 from the OpenROAD flow (flow bench)
   * - pll_ctrl
     - 26,670
     - stdcell_area_um2 from the OpenROAD flow (flow bench)
