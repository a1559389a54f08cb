IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sweep unit test clean

all: rtl

rtl: build/rtl/ll_ctrl.vvp

build/rtl/ll_ctrl.vvp: rtl/ll_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ll_ctrl -o $@ $<

# reading table at the typical corner, from the transistor sweep
sweep: rtl
	signoff sim signoff/lumen_leak.toml sweep --corner tt --samples 0
	@cat build/signoff/lumen_leak.sim.sweep/spec/sweep/tt/reading.txt

unit:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration, then the list of what is still open
test: rtl unit
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
