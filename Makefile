SHELL   := /bin/bash
CONFIG  := signoff/skytileclock.toml
CORNER  ?= tt_27C_1v80
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all setup rtl pytest test signoff osc buffer loop logic plots clean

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

# PLOTS
plots:
	$(PYTHON) doc/plots.py --osc build/signoff/skytileclock/spec/osc/* --loop build/signoff/skytileclock/spec/loop/tt_27C_1v80/command.log

clean:
	rm -rf build
	$(MAKE) -C tests/rtl clean
