IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

CAL_RTL := rtl/cal.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim caps layout rules logic reset test check tone crossings

all: cosim caps layout

cosim: build/cal.vvp

build/cal.vvp: rtl/cal_cosim.sv $(CAL_RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -s cal_cosim -o $@ $^

# the committed arrays must equal these
caps:
	mkdir -p build/cells
	$(PYTHON) scripts/capunits.py build/cells

# integ2 drawn from the cell netlists; the png is committed, the gds is not
layout: build/gds/integ2.gds

build/gds/integ2.gds doc/integ2_layout.png &: scripts/layout_integ2.py cells/integ2.spice cells/ota.spice cells/trimdac.spice cells/strongarm.spice cells/tgate.spice cells/capa2.spice
	$(PYTHON) scripts/layout_integ2.py build/gds/integ2.gds doc/integ2_layout.png

# latch-up tie distance and wide-line spacing, measured apart from the kit's deck
rules: layout
	$(PYTHON) scripts/rules.py build/gds/integ2.gds

build/logic/%.vvp: tests/logic/%.sv $(CAL_RTL)
	mkdir -p build/logic
	$(IVERILOG) -g2012 -s $* -o $@ $^

# a bench that stops early or prints no summary fails the target
logic: build/logic/tb_cal.vvp
	$(VVP) -n $< > build/logic/tb_cal.log
	cat build/logic/tb_cal.log
	grep -q '^failures = [0-9]*$$' build/logic/tb_cal.log

reset: build/logic/tb_reset.vvp
	$(VVP) -n $< > build/logic/tb_reset.log
	cat build/logic/tb_reset.log
	grep -q '^reset_unknowns = [0-9]*$$' build/logic/tb_reset.log

test:
	$(PYTHON) -m pytest -q tests

# the filter's main bench at the typical corner
tone: all
	$(SIGNOFF) sim signoff/pritone.toml tone --corner tt

check: all test rules
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
