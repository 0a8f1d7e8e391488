CONFIG  := signoff/skytileclock.toml
CORNER  ?= tt_27C_1v80
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: all setup rtl pytest test signoff osc buffer loop loop-behavioural lock plots clean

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
	@echo "Pending list:"; cat signoff/pending
	signoff run $(CONFIG)

# BENCHES AT ONE CORNER
osc buffer loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop-behavioural: rtl
	$(PYTHON) benches/loop_behavioural.py

# PLOTS
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
	$(MAKE) -C tests/rtl clean
