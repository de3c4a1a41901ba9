include = "signoff/pll.limits.toml"
name = "pll"

[[cell]]
name = "vco"
layout = "build/layout/vco.gds"

[[bench]]
name = "loop"
cell = ["cp", "vco"]
command = "benches/loop_bench.sh"

[[bench]]
name = "pfdcp"
cell = ["pfd", "cp"]
command = "benches/pfdcp_bench.sh"

[[bench]]
name = "startup"
cell = ["bias", "lf"]
command = "benches/startup_bench.sh"

[[spec]]
name = "preset_settling"
figure = "startup.settle_us"
max = 1
unit = "us"
at = {temp = [-40, 27, 125]}
