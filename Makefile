CXX ?= g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra

meas_headers = meas/waveform.h meas/measure.h meas/spectrum.h
meas_objects = build/obj/waveform.o build/obj/measure.o build/obj/spectrum.o

.PHONY: loop check meas model logic-tb unit signoff layout joined crossings flow plots phase-noise-plot layout-plot block-area datasheet-tables clean

loop: meas model
	signoff sim signoff/pll.toml loop --corner tt

check: unit signoff

# Both configurations run whole and side by side, since the drawn VCO's sign-off
# leaves most cores idle once its first ring points end. pll's output is printed as
# it runs and the VCO's after it; either failing fails the target.
signoff: meas model logic-tb layout joined
	rm -f build/signoff_vco.log; \
	signoff run signoff/vco.toml > build/signoff_vco.log 2>&1 & vco=$$!; \
	status=0; \
	signoff run signoff/pll.toml || status=1; \
	wait $$vco || status=1; \
	echo "signoff run signoff/vco.toml:"; \
	cat build/signoff_vco.log || status=1; \
	exit $$status

meas: build/bin/meas

# pll_ctrl as a C++ library
verilator_root := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
verilated = build/verilated
verilated_libraries = $(verilated)/libVpll_ctrl.a $(verilated)/libverilated.a
verilated_includes = -I$(verilated) -isystem $(verilator_root)/include -isystem $(verilator_root)/include/vltstd

$(verilated_libraries) &: $(wildcard rtl/*.sv)
	rm -rf $(verilated)
	mkdir -p $(verilated)
	verilator --cc --build -j 1 -Wno-fatal --top-module pll_ctrl -Mdir $(verilated) $(wildcard rtl/*.sv) > /dev/null

model_headers = $(wildcard model/*.h) $(wildcard fw/*.h) $(meas_headers)
model_objects = $(patsubst model/%.cpp,build/obj/model/%.o,$(filter-out model/main.cpp,$(wildcard model/*.cpp))) \
	build/obj/fw/bringup.o
model_includes = -Imeas -Imodel -Ifw $(verilated_includes)
model_link = $(model_objects) $(meas_objects) $(verilated_libraries) -pthread

model: build/bin/pll_model

build/bin/pll_model: build/obj/model/main.o $(model_objects) $(meas_objects) $(verilated_libraries) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ build/obj/model/main.o $(model_link)

build/obj/model/%.o: model/%.cpp $(model_headers) $(verilated_libraries) | build/obj/model
	$(CXX) $(CXXFLAGS) $(model_includes) -c -o $@ $<

# the model's HAL ends a bring-up that waits past its deadline by a C++ exception,
# which must unwind through the C code
build/obj/fw/%.o: fw/%.c $(wildcard fw/*.h) | build/obj/fw
	$(CC) -O2 -std=c99 -Wall -Wextra -fexceptions -c -o $@ $<

logic-tb: build/bin/logic_bench

build/bin/logic_bench: build/obj/logic_bench.o $(model_objects) $(meas_objects) $(verilated_libraries) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ build/obj/logic_bench.o $(model_link)

build/obj/logic_bench.o: tb/logic_bench.cpp $(model_headers) $(verilated_libraries) | build/obj
	$(CXX) $(CXXFLAGS) $(model_includes) -c -o $@ $<

unit: build/bin/test_meas build/bin/meas build/bin/test_model build/bin/pll_model
	build/bin/test_meas
	bash tests/unit/test_cli.sh build/bin/meas
	build/bin/test_model tests/cases/design_tt.txt tests/cases/design_ss.txt tests/cases/design_ff.txt
	bash tests/unit/test_model_cli.sh build/bin/pll_model
	bash tests/unit/test_merge_fingers.sh
	bash tests/unit/test_block_area.sh
	bash tests/unit/test_results_table.sh
	bash tests/unit/test_bench_pipes.sh

build/bin/meas: build/obj/main.o $(meas_objects) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $^

build/bin/test_meas: build/obj/test_meas.o $(meas_objects) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $^

build/obj/%.o: meas/%.cpp $(meas_headers) | build/obj
	$(CXX) $(CXXFLAGS) -c -o $@ $<

build/bin/test_model: build/obj/test_model.o $(model_objects) $(meas_objects) $(verilated_libraries) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ build/obj/test_model.o $(model_link)

build/obj/test_model.o: tests/unit/test_model.cpp tests/unit/checks.h $(model_headers) $(verilated_libraries) | build/obj
	$(CXX) $(CXXFLAGS) $(model_includes) -c -o $@ $<

build/obj/test_meas.o: tests/unit/test_meas.cpp tests/unit/checks.h $(meas_headers) | build/obj
	$(CXX) $(CXXFLAGS) -Imeas -c -o $@ $<

build/bin build/obj build/obj/model build/obj/fw:
	mkdir -p $@

# the drawn vco, from the KLayout script
PYTHON_EXE ?= python3

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py
	$(PYTHON_EXE) layout/vco.py

# Magic's extraction of the drawn vco with each transistor's fingers written once, which
# pll's benches simulate (signoff/pll.toml); signoff/vco.toml signs off Magic's own
joined: build/layout/vco_joined.spice

build/layout/vco_joined.spice: build/layout/vco.gds circuits/vco.sp layout/merge_fingers.py
	signoff extract signoff/vco.toml vco
	python3 layout/merge_fingers.py build/extracted/vco.spice $@

# one command bench at one crossing outside CI, as bench=vco crossing=ss-cold, seed=N for a mismatch sample
crossings: meas joined
	benches/crossings.sh $(bench) $(crossing) $(seed)

# pll_ctrl through the stock OpenROAD flow, afresh each time
flow:
	rm -rf build/flow
	flow/run.sh build/flow

plots:
	gnuplot $(if $(run),-e "run='$(run)'") doc/plots.gp

# the jitter bench's table from the model bench at tt, or from the folder given as folder=
phase-noise-plot:
	gnuplot $(if $(folder),-e "folder='$(folder)'") $(if $(run),-e "run='$(run)'") doc/phase_noise.gp

# the drawn vco as a picture, from build/layout/vco.gds
layout-plot: build/layout/vco.gds
	$(PYTHON_EXE) doc/layout_plot.py

# the datasheet's device areas, from circuits/*.sp
block-area:
	python3 doc/block_area.py --out doc/block_area.rst

# the datasheet's results, power and area tables from the last whole sign-off run,
# named by commit= and date=
datasheet-tables:
	python3 doc/results_table.py --commit "$(commit)" --date "$(date)"

clean:
	rm -rf build
