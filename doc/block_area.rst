.. written by doc/block_area.py from circuits/*.sp; run it again rather than edit

================  =========  ==============  ===============  ====================  ==================  ===================
Block             Instances  MOS gate (µm²)  rppd body (µm²)  cap_cmim plate (µm²)  One instance (µm²)  All instances (µm²)
================  =========  ==============  ===============  ====================  ==================  ===================
pfd               1          2.2             0.0              0.0                   2.2                 2.2
cp                1          635.5           0.0              1,676.0               2,311.5             2,311.5
lf                1          3.4             254.8            19,788.5              20,046.7            20,046.7
vco               1          2,153.8         619.2            5,664.8               8,437.8             8,437.8
buf               2          16.5            0.0              0.0                   16.5                32.9
div16             1          6.6             0.0              0.0                   6.6                 6.6
bias              1          783.3           380.4            0.0                   1,163.7             1,163.7
wcomp             1          115.5           340.0            0.0                   455.5               455.5
pll, every block             3,733.1         1,594.4          27,129.3                                  32,456.9
================  =========  ==============  ===============  ====================  ==================  ===================
