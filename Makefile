IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

CAL_RTL := rtl/cal.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim caps layout extracted couplings rails rules logic reset test check tone crossings review flow

all: cosim caps layout extracted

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

# magic's extraction, then the netlist that the benches simulate: fingers merged with each net's junctions kept,
# dummies dropped, and sub-0.5 fF wiring dropped unless it couples a clock or logic net into a sensitive one.
# ota2's pair keeps its schematic path, so that the trim benches plant their offset on it by delvto
extracted: build/extracted/integ2_sim.spice

build/extracted/integ2_sim.spice: build/gds/integ2.gds scripts/simnetlist.py
	$(SIGNOFF) extract benches/extract.toml integ2
	$(PYTHON) scripts/simnetlist.py build/extracted/integ2.spice $@ \
	  --name xota.xpairp=o1p,wgp --name xota.xpairn=o1n,wgn

# clock, logic and c2 bottom-plate couplings into integ2's sensitive nets, p side against n side
# fails while any pair differs by more than 0.05 fF
couplings: extracted
	$(PYTHON) scripts/couplings.py build/extracted/integ2.spice

# resistance of avdd and vss from the pin to each supply track's far end, and the drop if the block's whole
# current flowed there (INTEG2_UA from integ2_offset at ff_hot)
INTEG2_UA ?= 155
rails: layout
	$(PYTHON) scripts/rails.py build/gds/integ2.gds --current-ua $(INTEG2_UA)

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

# rtl/cal.sv through the kit's stock OpenROAD flow into build/flow, on 2 cores
flow:
	scripts/flow.sh

# block benches at the crossing corners, run once outside CI; results.md is written before a stop or a miss fails the target
crossings:
	$(PYTHON) scripts/crossings.py benches/crossings.toml --out build/crossings --signoff $(SIGNOFF)

# design-review runs outside CI, on the schematic because dr8_tail probes device currents inside integ2
review:
	$(SIGNOFF) sim benches/review.toml integ1_step --corner ss_cold --out build/review/integ1_step
	$(SIGNOFF) sim benches/review.toml dr8_tail --corner ss_cold --schematic --out build/review/dr8_tail

# the filter's main bench at the typical corner
tone: all
	$(SIGNOFF) sim signoff/pritone.toml tone --corner tt

# both configurations run side by side; each log is printed whole once both have ended.
# signoff shares its cores evenly between a configuration's faults, so the cores are rounded up to a
# multiple of their count: pritone's load-length fault then reruns the model at its three corners at once
CORES ?= $(shell nproc)
check: all test rules couplings rails
	@mkdir -p build/check; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  faults=$$(grep -c '^\[\[fault\]\]' $$config); faults=$$((faults > 0 ? faults : 1)); \
	  cores=$$(( ($(CORES) + faults - 1) / faults * faults )); \
	  ( $(SIGNOFF) run $$config -j $$cores > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "ngspice cost of the runs:"; $(PYTHON) scripts/runcost.py $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	exit $$status
