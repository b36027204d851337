PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/Makefile.inc

.PHONY: all setup rtl test signoff loop blocks logic settle clean

all: setup rtl

# tools and packages, once a machine
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@command -v ngspice >/dev/null && command -v iverilog >/dev/null || { apt-get update && apt-get install -y ngspice iverilog; }
	@command -v signoff >/dev/null || { echo "signoff is not installed on this machine"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

rtl: rtl-cosim

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test
	$(MAKE) --no-print-directory rtl-reset-test

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# single corners while designing, CORNER=tt|ss_hot|ff_cold
CORNER ?= tt
blocks: all
	signoff sim signoff/lynlock.toml blocks --corner $(CORNER)

loop: all
	signoff sim signoff/lynlock.toml loop --corner $(CORNER)

logic: all
	signoff sim signoff/lynlock.toml logic

# settling runs in ngspice with the behavioural ring and divider, on a corner file's parameters; about
# 140k Newton iterations a run, so the loop bench makes them at tt alone
TRIM ?= 7
settle: all
	$(PYTHON) benches/loop_settle.py --corner $(CORNER) --params tests/cases/corners/$(CORNER).json --trim $(TRIM) \
		--dir build/settle/$(CORNER) --jobs 4

clean:
	rm -rf build spec
