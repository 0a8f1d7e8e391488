SHELL   := /bin/bash
CONFIG  := signoff/skytileclock.toml
CORNER  ?= tt_27C_1v80
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all setup rtl pytest test signoff osc buffer loop logic loop-behavioural loop-single \
        plots clean

all: rtl

# SETUP
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LOGIC
rtl:
	$(MAKE) -C tests/rtl

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: rtl pytest signoff

signoff:
	@echo "Pending list (signoff/pending):"; cat signoff/pending
	signoff run $(CONFIG)

# SIGNED-OFF BENCHES AT ONE CORNER
osc buffer logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The loop bench is not in the configuration yet, so it runs here on the
# typical-corner header that it builds from the PDK, with the TDC stand-in in
# the settling run because the transistor TDC makes that run take hours.
LEAVES := $(shell echo analog/{bias_ref,band_dac,fine_dac,vtoi,delay_cell,replica_cell,replica_amp,out_buffer,divider,tdc,clock_switch}.sp | tr ' ' ',')

loop:
	@mkdir -p build
	$(PYTHON) benches/loop.py --dir build/loop --netlist $(LEAVES) --tdc-standin 2> >(tee build/loop.log >&2)
	$(PYTHON) doc/plots.py --loop build/loop.log

# DEVELOPMENT RUNS, NEVER SIGNED OFF
loop-behavioural: rtl
	$(PYTHON) benches/loop_behavioural.py

loop-single:
	$(PYTHON) benches/loop.py --single --dir build/loop_single --netlist $(LEAVES)

# PLOTS
plots:
	$(PYTHON) doc/plots.py --osc build/signoff/skytileclock/spec/osc/* --loop build/loop.log

clean:
	rm -rf build
	$(MAKE) -C tests/rtl clean
