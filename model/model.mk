# The model: hatch_ctrl Verilated into build/vobj, libhatch (build/libhatch.a, header
# model/include/hatch/pll.hpp) and the driver build/hatch_model. g++ -std=c++17 -O2, no -march.
#   make model        build
#   make bench        the long run in lock: prints rate = REF cycles/s on one core
#   make bench-noise  the same with every noise source on
#   make model-test   the model's C++ tests, the comparison's, the noise measurements' and the cold
#                     start's Python tests

MODEL_CXX      := g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VROOT          := $(shell verilator -V 2>/dev/null | grep -a -m1 'VERILATOR_ROOT' | sed 's/.*= *//;s/ *$$//')
RTL_SV         := rtl/tdc_map_pkg.sv $(filter-out rtl/tdc_map_pkg.sv,$(wildcard rtl/*.sv))
VOBJ           := build/vobj
VLIBS          := $(VOBJ)/libVhatch_model_top.a $(VOBJ)/libverilated.a
MODEL_INC      := -Imodel/include -isystem $(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
MODEL_OBJ      := build/model/fit.o build/model/pll.o

.PHONY: model bench bench-noise model-test

model: build/hatch_model build/libhatch.a

$(VOBJ)/Vhatch_model_top.h: $(RTL_SV) model/hatch_model_top.sv
	@test -n "$(VROOT)" || { echo "verilator not found (VERILATOR_ROOT unknown)"; exit 1; }
	rm -rf $(VOBJ) && mkdir -p $(VOBJ)
	verilator --cc -O3 --x-assign fast --x-initial fast -Wno-fatal --top-module hatch_model_top --Mdir $(VOBJ) $(RTL_SV) model/hatch_model_top.sv

# both archives from one sub-make (a stamp, so that make -j runs it once)
$(VLIBS): $(VOBJ)/libs.stamp
$(VOBJ)/libs.stamp: $(VOBJ)/Vhatch_model_top.h
	$(MAKE) -C $(VOBJ) -f Vhatch_model_top.mk CXX=$(MODEL_CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
	  CFG_CXXFLAGS_STD=-std=c++17 libVhatch_model_top.a libverilated.a
	touch $@

build/model/%.o: model/src/%.cpp model/include/hatch/pll.hpp $(VOBJ)/Vhatch_model_top.h
	@mkdir -p build/model
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) -c $< -o $@

# libhatch: the model and the Verilated logic in one archive
build/libhatch.a: $(MODEL_OBJ) $(VLIBS)
	rm -f $@ && rm -rf build/model/ar && mkdir -p build/model/ar
	cd build/model/ar && ar x ../../vobj/libVhatch_model_top.a && ar x ../../vobj/libverilated.a
	ar rcs $@ $(MODEL_OBJ) build/model/ar/*.o

build/hatch_model: build/model/main.o build/libhatch.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^ -pthread

build/model_tests: build/model/test_model.o build/libhatch.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^ -pthread

build/model/test_model.o: model/test/test_model.cpp model/include/hatch/pll.hpp
	@mkdir -p build/model
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) -c $< -o $@

bench: build/hatch_model
	build/hatch_model tests/cases/fit_nominal.fit --cycles 3000000 --quiet --rate

bench-noise: build/hatch_model
	build/hatch_model tests/cases/fit_nominal_noise.fit --cycles 3000000 --quiet --rate

model-test: build/hatch_model build/model_tests
	build/model_tests
	python3 -m unittest discover -s tests -p 'test_model_*.py'
	python3 -m unittest discover -s tests -p 'test_compare.py'
	python3 -m unittest discover -s tests -p 'test_noise.py'
	python3 -m unittest discover -s tests -p 'test_modes.py'
	python3 -m unittest discover -s tests -p 'test_cold.py'
