CXX ?= g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra

meas_headers = meas/waveform.h meas/measure.h meas/spectrum.h
meas_objects = build/obj/waveform.o build/obj/measure.o build/obj/spectrum.o

.PHONY: loop check meas unit signoff plots phase-noise-plot clean

loop: meas
	signoff sim signoff/pll.toml loop --corner tt

check: unit signoff

signoff: meas
	signoff run signoff/pll.toml

meas: build/bin/meas

unit: build/bin/test_meas build/bin/meas
	build/bin/test_meas
	bash tests/unit/test_cli.sh build/bin/meas

build/bin/meas: build/obj/main.o $(meas_objects) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $^

build/bin/test_meas: build/obj/test_meas.o $(meas_objects) | build/bin
	$(CXX) $(CXXFLAGS) -o $@ $^

build/obj/%.o: meas/%.cpp $(meas_headers) | build/obj
	$(CXX) $(CXXFLAGS) -c -o $@ $<

build/obj/test_meas.o: tests/unit/test_meas.cpp $(meas_headers) | build/obj
	$(CXX) $(CXXFLAGS) -Imeas -c -o $@ $<

build/bin build/obj:
	mkdir -p $@

plots:
	gnuplot doc/plots.gp

# the jitter bench's table from the model bench at tt, or from the folder given as folder=
phase-noise-plot:
	gnuplot $(if $(folder),-e "folder='$(folder)'") $(if $(run),-e "run='$(run)'") doc/phase_noise.gp

clean:
	rm -rf build
