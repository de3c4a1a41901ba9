kind = "analog"
kit = "ihp-sg13g2"
name = "vco"

[[cell]]
name = "vco"
layout = "build/layout/vco.gds"

[[bench]]
name = "ring"
cell = "vco"
command = "benches/ring_bench.sh"

[[spec]]
name = "drawn_vco_reach"
figure = "ring.reach_margin_mhz"
min = 0
unit = "MHz"
