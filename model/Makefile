# make -C model: the Verilated logic, the loop model and its tests, all in build/model.
ROOT      := ..
BUILD     := $(ROOT)/build/model
VERILATOR ?= verilator
CXX       ?= g++
CXXFLAGS  := -std=c++17 -O2 -Wall
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VOBJ      := $(BUILD)/vobj
RTL       := $(wildcard $(ROOT)/rtl/*.sv)

MODEL_SRC := main.cpp params.cpp loop.cpp linear.cpp measure.cpp logic_ctrl.cpp
CORE_SRC  := params.cpp loop.cpp linear.cpp measure.cpp
HEADERS   := $(wildcard *.hpp)

.PHONY: all test clean

all: $(BUILD)/urbel_model $(BUILD)/test_model

# verilator's own make step compiles the logic at -O2 as well; the signals are public so
# that the model can read the modulator's word for its dither-off run
$(VOBJ)/libVurbel_ctrl.a: $(RTL) Makefile
	@mkdir -p $(VOBJ)
	$(VERILATOR) --cc --build -O2 -Wno-fatal --public-flat-rw -CFLAGS "-std=c++17 -O2" \
	  --top-module urbel_ctrl -Mdir $(VOBJ) $(RTL)

$(BUILD)/urbel_model: $(MODEL_SRC) $(HEADERS) $(VOBJ)/libVurbel_ctrl.a
	$(CXX) $(CXXFLAGS) -I. -I$(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
	  $(MODEL_SRC) $(VOBJ)/libVurbel_ctrl.a $(VOBJ)/libverilated.a -pthread -o $@

$(BUILD)/test_model: tests/test_model.cpp $(CORE_SRC) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -I. tests/test_model.cpp $(CORE_SRC) -o $@

test: $(BUILD)/test_model
	$(BUILD)/test_model $(ROOT)/tests/cases

clean:
	rm -rf $(BUILD)
