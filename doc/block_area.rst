.. written by doc/block_area.py from circuits/*.sp; run it again rather than edit

================  =========  ==============  ===============  ====================  ==================  ===================
Block             Instances  MOS gate (µm²)  rppd body (µm²)  cap_cmim plate (µm²)  One instance (µm²)  All instances (µm²)
================  =========  ==============  ===============  ====================  ==================  ===================
pfd               1          2.9             0.0              0.0                   2.9                 2.9
cp                1          712.5           0.0              1,676.0               2,388.5             2,388.5
lf                1          3.4             254.8            19,788.5              20,046.7            20,046.7
vco               1          2,153.8         619.2            5,664.8               8,437.8             8,437.8
buf               3          19.3            0.0              21.8                  41.1                123.2
buf_load          1          7.7             0.0              21.8                  29.5                29.5
div16             1          6.6             0.0              0.0                   6.6                 6.6
bias              1          705.3           380.4            0.0                   1,085.7             1,085.7
wcomp             1          115.5           340.0            0.0                   455.5               455.5
pll, every block             3,765.5         1,594.4          27,216.4                                  32,576.3
================  =========  ==============  ===============  ====================  ==================  ===================
