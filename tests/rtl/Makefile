ROOT  := $(abspath ../..)
BUILD := $(ROOT)/build/rtl
RTL   := $(addprefix $(ROOT)/rtl/,tdc_decode.sv loop_filter.sv sigma_delta.sv lock_detect.sv pll_logic.sv)

.PHONY: all bench reset lint synth clean

all: bench reset

# VERILATOR LOOP BENCH
$(BUILD)/loop/Vpll_logic: $(RTL) loop_bench.cpp
	@mkdir -p $(BUILD)/loop
	verilator --cc --exe --build -j 1 -Wall --top-module pll_logic \
	  --Mdir $(BUILD)/loop -o Vpll_logic $(RTL) loop_bench.cpp

bench: $(BUILD)/loop/Vpll_logic
	$(BUILD)/loop/Vpll_logic

# ICARUS RESET TEST
$(BUILD)/reset_tb.vvp: $(RTL) reset_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL) reset_tb.sv

reset: $(BUILD)/reset_tb.vvp
	vvp -N $(BUILD)/reset_tb.vvp

lint:
	verilator --lint-only -Wall --top-module pll_logic $(RTL)

synth:
	@mkdir -p $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(RTL); synth -top pll_logic; stat"

clean:
	rm -rf $(BUILD)
