ROOT  := $(abspath ../..)
BUILD := $(ROOT)/build/rtl
LOOP  := $(addprefix $(ROOT)/rtl/,tdc_decode.sv loop_filter.sv sigma_delta.sv lock_detect.sv)
RTL   := $(LOOP) $(ROOT)/rtl/pll_logic.sv
TOP   := $(LOOP) $(addprefix $(ROOT)/rtl/,freq_counter.sv watchdog.sv norm_divide.sv tdc_norm.sv \
           dco_norm.sv band_search.sv hop_sequencer.sv regs.sv sequencer.sv skytileclock_logic.sv)
PYTHON ?= python3

.PHONY: all build bench reset cocotb replay lint synth clean

all: bench reset

# The suites report their own failed cases, listed misses among them, so the
# build of the project stops only on a compile or lint error.
build: $(BUILD)/loop/Vpll_logic $(BUILD)/reset_tb.vvp

# VERILATOR LOOP BENCH
$(BUILD)/loop/Vpll_logic: $(RTL) loop_bench.cpp
	@mkdir -p $(BUILD)/loop
	verilator --cc --exe --build -j 1 -Wall --top-module pll_logic \
	  --Mdir $(BUILD)/loop -o Vpll_logic $(RTL) loop_bench.cpp

bench: $(BUILD)/loop/Vpll_logic
	$(BUILD)/loop/Vpll_logic

# ICARUS RESET TEST
$(BUILD)/reset_tb.vvp: $(RTL) $(TOP) reset_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(sort $(RTL) $(TOP)) reset_tb.sv

reset: $(BUILD)/reset_tb.vvp
	vvp -N $(BUILD)/reset_tb.vvp

# COCOTB BENCH OF THE CALIBRATING TOP, PLANT FROM model/plant.py
cocotb:
	LOGIC_BUILD=$(BUILD)/cocotb $(PYTHON) run_logic_cocotb.py

# MODEL VECTORS REPLAYED INTO THE LOOP RTL
replay:
	LOGIC_BUILD=$(BUILD)/replay $(PYTHON) replay.py

lint:
	verilator --lint-only -Wall --top-module pll_logic $(RTL)
	verilator --lint-only -Wall --top-module skytileclock_logic $(TOP)

synth:
	@mkdir -p $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(RTL); synth -top pll_logic; stat"
	cd $(BUILD) && TMPDIR=/tmp yosys -q -l synth_top.log -p "read_slang $(TOP); synth -top skytileclock_logic; stat"

clean:
	rm -rf $(BUILD)
