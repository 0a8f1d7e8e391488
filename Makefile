SHELL   := /bin/bash
CONFIG  := signoff/skytileclock.toml
RING_CONFIG := signoff/ring_cells.toml
CORNER  ?= tt_27C_1v80
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all setup rtl pytest test signoff osc buffer ring loop loop-n8 logic divider tdc control replica_loop noise-tables crossings plots layout clean

all: rtl

# SETUP
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LOGIC
rtl:
	$(MAKE) -C tests/rtl build lint

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: rtl layout pytest signoff

# Both configurations run whatever the other gives, and either one's failure
# fails the target. The ring core's short run goes beside the long one, and its
# output is printed after it. The long run's check lines, its failed and
# unmeasured items and its verdict are printed again at the end, so that the
# tail of the output shows them and the last line is still a verdict.
CHECK_LINES = '^[A-Z]+ +[a-z_]+ |^ +(fail|error) |^SIGNOFF '

signoff:
	@echo "Pending list (signoff/pending):"; cat signoff/pending
	@mkdir -p build; rm -f build/ring_cells.out build/ring_cells.status build/main.out; status=0; \
	echo "signoff run $(RING_CONFIG), beside the next run, its output after it"; \
	( signoff run $(RING_CONFIG) > build/ring_cells.out 2>&1; echo $$? > build/ring_cells.status ) & \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG) 2>&1 | tee build/main.out; \
	main=$${PIPESTATUS[0]}; [ "$$main" = 0 ] || status=$$main; \
	wait; echo "signoff run $(RING_CONFIG)"; cat build/ring_cells.out; \
	ring=$$(cat build/ring_cells.status 2>/dev/null || echo missing); \
	[ "$$ring" = 0 ] || { echo "signoff run $(RING_CONFIG) ended with status $$ring"; status=1; }; \
	echo "signoff run $(CONFIG), its checks again:"; grep -E $(CHECK_LINES) build/main.out; \
	exit $$status

# SIGNED-OFF BENCHES AT ONE CORNER
osc buffer logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

ring:
	signoff sim $(RING_CONFIG) ring --corner $(CORNER)

# LOOP AT ONE CORNER, WITH ITS LOCK TRANSIENT
# The bench's log is followed while it runs, so each step shows as it ends.
# The plot is drawn whatever the rows say, and the target still fails after
# it when signoff sim does, naming the rows that missed.
LOOP_OUT = build/loop/$(CORNER)
LOOP_LOG = $(LOOP_OUT)/spec/loop/$(CORNER)/command.log

loop:
	@set -u; rm -rf $(LOOP_OUT); mkdir -p $(LOOP_OUT); summary=$(LOOP_OUT).summary; \
	PYTHONUNBUFFERED=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) > $$summary 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_LOG) 2> /dev/null; \
	wait $$sim; status=$$?; \
	cat $$summary; \
	if [ -s $(LOOP_LOG) ]; then $(PYTHON) doc/plots.py --loop $(LOOP_LOG) --kind 'extracted ring core' || status=1; \
	else echo "no loop log at $(LOOP_LOG), so no lock transient"; status=1; fi; \
	if [ $$status -ne 0 ]; then echo "make loop failed (status $$status); rows not met:"; \
	  grep '^row ' $$summary | grep -v ', met:' || echo "  none printed, see $$summary"; fi; \
	exit $$status

# LOOP AT N = 8 AND TT, OUTSIDE CI
# signoff sim writes where the N = 16 run does, so the log is copied aside.
LOOP_N8 := build/loop_n8
loop-n8:
	LOOP_N=8 signoff sim $(CONFIG) loop --corner tt_27C_1v80
	mkdir -p $(LOOP_N8)
	cp build/signoff/skytileclock.sim.loop/spec/loop/tt_27C_1v80/command.log $(LOOP_N8)/command.log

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

# The replica loop runs at the three CI corners on its own headers, so it needs
# no signoff header. It fails on a phase margin under 60 degrees or a pgate that
# cannot reach 0.2 V, and rewrites the noise table in the notes.
replica_loop:
	$(PYTHON) benches/replica_loop.py --work $(DEV)/replica_loop --noise-note doc/notes/swing-loop-noise-table.md

# NOISE TABLES AT TT, OUTSIDE THE SIGN-OFF
# Per-device noise of the control path and the ring's split by device group at
# the 800 MHz code. The code and the loop for the jitter figures come from a
# model bench run at tt, so run `signoff sim $(CONFIG) model --corner tt_27C_1v80` first.
NOISE_PARAMS ?= build/signoff/skytileclock.sim.model/spec/model/tt_27C_1v80/model_params.json

noise-tables: $(DEV_HEADER)
	cat $(OSC_CELLS:%=analog/%.sp) > $(DEV)/noise_leaves.sp
	$(PYTHON) benches/noise_tables.py --header $(abspath $(DEV_HEADER)) --netlist $(abspath $(DEV)/noise_leaves.sp) \
	  --work $(DEV)/noise --params $(NOISE_PARAMS) > $(DEV)/noise_tables.md
	@echo "tables in $(DEV)/noise_tables.md"

# CROSSINGS, OUTSIDE THE SIGN-OFF
# Each block's shortest bench at the four crossings, one ngspice run at a time.
# The first two cases run on a CI corner's process and passives through signoff
# sim with --at. The crossed passives have no CI corner, so their header comes
# from benches/crossing_header.py. Every bench's figures and failure go to the
# summary, and the target fails at the end if any bench failed.
CROSS_DIR ?= build/crossings
CROSS_AT := ss_n40C_1v71:ss_125C_1v71:-40:1.71 ff_125C_1v71:ff_n40C_1v89:125:1.71
CROSS_CASES := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
OSC_CELLS := bias_ref band_dac band_cell fine_dac vtoi tail_unit delay_cell replica_cell replica_amp out_buffer
BUFFER_CELLS := $(OSC_CELLS) clock_switch

crossings:
	@set -u; mkdir -p $(CROSS_DIR); summary=$(abspath $(CROSS_DIR))/summary.txt; : > $$summary; failed=0; \
	record() { echo "$$1 $$2: $$3" | tee -a $$summary; }; \
	for entry in $(CROSS_AT); do \
	  IFS=: read case corner temp vdd <<< "$$entry"; \
	  for bench in osc buffer; do \
	    out=$(abspath $(CROSS_DIR))/$$case/$$bench; mkdir -p $$out; \
	    if signoff sim $(CONFIG) $$bench -j 1 --samples 0 --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	         --out $$out > $$out.log 2>&1; \
	    then record $$case $$bench "$$(head -1 $$out.log)"; \
	    else failed=1; record $$case $$bench "failed, see $$out.log"; fi; \
	  done; \
	done; \
	for case in $(CROSS_CASES); do \
	  folder=$(abspath $(CROSS_DIR))/$$case; mkdir -p $$folder; header=$$folder/header.spice; \
	  vdd=$$($(PYTHON) benches/crossing_header.py $$case $$header) || { failed=1; record $$case header failed; continue; }; \
	  case $$case in \
	  *_rc*) \
	    record $$case "divider and tdc" "not run, they hold no kit resistor or capacitor, so this case is their CI corner"; \
	    cat $(OSC_CELLS:%=analog/%.sp) > $$folder/osc_cells.spice; \
	    cat $(BUFFER_CELLS:%=analog/%.sp) > $$folder/buffer_cells.spice; \
	    for bench in osc buffer; do \
	      if SIGNOFF_HEADER=$$header SIGNOFF_NETLIST=$$folder/$${bench}_cells.spice SIGNOFF_DIR=$$folder/$$bench \
	           SIGNOFF_VDD=$$vdd $(PYTHON) benches/$$bench.py > $$folder/$$bench.txt 2> $$folder/$$bench.err; \
	      then record $$case $$bench "$$(tr '\n' ' ' < $$folder/$$bench.txt)"; \
	      else failed=1; record $$case $$bench "failed, see $$folder/$$bench.err"; fi; \
	    done;; \
	  *) \
	    if SIGNOFF_HEADER=$$header SIGNOFF_NETLIST=$(abspath analog/tspc_flop.sp) SIGNOFF_VDD=$$vdd \
	         $(PYTHON) benches/divider.py --workdir $$folder/divider --runs sweep > $$folder/divider.txt 2> $$folder/divider.err; \
	    then record $$case divider "$$(tr '\n' ' ' < $$folder/divider.txt)"; \
	    else failed=1; record $$case divider "failed, see $$folder/divider.err"; fi; \
	    if $(PYTHON) benches/tdc.py --header $$header --dir $$folder/tdc --coarse 25 --passes 0 --skip-duty \
	         > $$folder/tdc.txt 2> $$folder/tdc.err; \
	    then record $$case tdc "$$(tr '\n' ' ' < $$folder/tdc.txt)"; \
	    else failed=1; record $$case tdc "failed, see $$folder/tdc.err"; fi;; \
	  esac; \
	  if $(PYTHON) benches/control_dc.py --header $$header --work $$folder/control --skip-noise \
	       > $$folder/control.txt 2> $$folder/control.err; \
	  then record $$case control "$$(tr '\n' ' ' < $$folder/control.txt)"; \
	  else failed=1; record $$case control "failed, see $$folder/control.err"; fi; \
	done; \
	exit $$failed

# LAYOUT
# Draws the ring row, the replica cell, the replica amplifier and the core
# that joins them in build/layout, then checks each in Magic's full rules,
# extracts it twice (for LVS, and with every capacitance for simulation) and
# writes its GDS. This runs in a second Magic that reads the saved cells,
# because in the session that drew them extraction leaves out the generated
# resistors and the GDS of the core loses its resistor implant (86/20). The
# GDS is written last, since extraction after it loses the resistors too.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

layout:
	rm -rf $(LAYOUT); mkdir -p $(LAYOUT)
	cd $(LAYOUT) && printf '%s\n' 'source $(abspath layout/ring_core.tcl)' 'quit -noprompt' \
	  | $(MAGIC) > draw.log 2>&1
	@for cell in ring_row replica_cell replica_amp ring_core; do \
	  cd $(abspath $(LAYOUT)) && printf '%s\n' "load $$cell" \
	    'drc style drc(full)' 'drc check' 'drc catchup' 'drc count total' \
	    'extract all' \
	    'ext2spice lvs' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' "ext2spice -o $${cell}_lvs.spice" \
	    'ext2spice cthresh 0' 'ext2spice extresist off' "ext2spice -o $${cell}_pex.spice" \
	    "gds write $$cell.gds" 'quit -noprompt' | $(MAGIC) > $$cell.log 2>&1 || exit 1; \
	  grep -E 'Total DRC errors found|No errors found' $$cell.log; \
	  ls $$cell.gds $${cell}_lvs.spice $${cell}_pex.spice || exit 1; \
	done

# PLOTS
# The layout plot needs KLayout's Python module, which the EDA Python holds
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

plots:
	$(PYTHON) doc/plots.py --osc build/signoff/skytileclock/spec/osc/* --loop build/signoff/skytileclock/spec/loop/tt_27C_1v80/command.log --kind 'extracted ring core'
	$(PYTHON) model/plot_noise.py build/signoff/skytileclock/spec/model/tt_27C_1v80/model_params.json
	$(LAYOUT_PYTHON) layout/plot_layout.py $(LAYOUT)/ring_core.gds doc/img/ring_core.png --cell ring_core

clean:
	rm -rf build
	$(MAKE) -C tests/rtl clean
