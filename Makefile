SHELL   := /bin/bash
CONFIG  := signoff/skytileclock.toml
CORNER  ?= tt_27C_1v80
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all setup rtl pytest test signoff osc buffer loop logic divider tdc control plots clean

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

# LOOP AT ONE CORNER, WITH ITS LOCK TRANSIENT
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots.py --loop build/signoff/skytileclock/spec/loop/$(CORNER)/command.log

# DEVELOPMENT BENCHES AT TT, OUTSIDE THE SIGN-OFF
# No signed-off row reads these. They run on a typical-corner header built
# from the kit (benches/loop.py default_header) and on the leaves they need.
DEV := build/dev
DEV_HEADER := $(DEV)/header_tt.spice

$(DEV_HEADER):
	mkdir -p $(DEV)
	$(PYTHON) -c "import sys, pathlib; sys.path.insert(0, 'benches'); import loop; loop.default_header(pathlib.Path('$(DEV)'))"

$(DEV)/divider_leaves.sp: analog/tspc_flop.sp
	mkdir -p $(DEV)
	cat $^ > $@

divider: $(DEV_HEADER) $(DEV)/divider_leaves.sp
	SIGNOFF_HEADER=$(abspath $(DEV_HEADER)) SIGNOFF_NETLIST=$(abspath $(DEV)/divider_leaves.sp) \
	  $(PYTHON) benches/divider.py --workdir $(DEV)/divider --runs function,power,sweep,window

tdc: $(DEV_HEADER)
	$(PYTHON) benches/tdc.py --header $(DEV_HEADER) --dir $(DEV)/tdc

control: $(DEV_HEADER)
	$(PYTHON) benches/control_dc.py --header $(abspath $(DEV_HEADER)) --work $(DEV)/control

# PLOTS
plots:
	$(PYTHON) doc/plots.py --osc build/signoff/skytileclock/spec/osc/* --loop build/signoff/skytileclock/spec/loop/tt_27C_1v80/command.log

clean:
	rm -rf build
	$(MAKE) -C tests/rtl clean
