# gaintk

# run the package from this tree: signoff plants faults in a copy of the project
export PYTHONPATH := $(CURDIR)
PYTHON ?= $(shell if [ -x .venv/bin/python ]; then echo .venv/bin/python; else echo python3; fi)
GAINTK = $(PYTHON) -m gaintk
PRIMS = build/prims

# the commit that the report is built from, marked when the sources hold changes
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- gaintk designs signoff Makefile || echo -dirty)

.PHONY: venv prims integ1 integ1-extracted check-prims check-integ1 check-couplings wake-release wake-restart layout-picture test bench bench-draw bench-sim sim-short signoff caps-report luts clean

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'

prims:
	$(GAINTK) prim pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 -o $(PRIMS)
	$(GAINTK) prim pair --dev pfet_01v8 --w 2 --l 1 --fingers 4 --pattern ABAB --dummies 1 --name pair_pfet -o $(PRIMS)
	$(GAINTK) prim guardring --guard psub --width 10 --height 6 -o $(PRIMS)
	$(GAINTK) prim mirror --dev pfet_01v8 --ratio 1:4 --guard nwell -o $(PRIMS)
	$(GAINTK) prim switch --kind tgate --ndev nfet_01v8_lvt --wn 2.5 --ln 0.15 --pdev pfet_01v8_lvt --wp 5 --lp 0.35 --fingers 4 --dummies 1 -o $(PRIMS)
	$(GAINTK) prim caparray --dev cap_mim_m3_1 --unit-pf 0.5 --groups 1,4 --centroid -o $(PRIMS)
	$(GAINTK) prim caparray --dev cap_mim_m3_1 --unit-pf 0.5 --groups 1,4,1,4 --centroid --name caparray_diff -o $(PRIMS)

# the integrator's schematic and layout from its committed design point
integ1:
	$(GAINTK) block integ1 --fs 20e6 -o build/integ1

# the declarations here are the example calls', not what the generator wrote beside its cells;
# every cell is checked even when an earlier one fails, so that a fault shows in each of them
check-prims:
	failed=0; \
	$(GAINTK) check layout --guard psub --dummies 2 $(PRIMS)/pair.gds || failed=1; \
	$(GAINTK) check layout --guard nwell --dummies 1 $(PRIMS)/pair_pfet.gds || failed=1; \
	$(GAINTK) check layout --guard psub --dummies 0 $(PRIMS)/guardring.gds || failed=1; \
	$(GAINTK) check layout --guard nwell --dummies 1 $(PRIMS)/mirror.gds || failed=1; \
	$(GAINTK) check layout --guard psub,nwell --dummies 1 $(PRIMS)/switch.gds || failed=1; \
	$(GAINTK) check layout --guard none --dummies 1 $(PRIMS)/caparray.gds || failed=1; \
	$(GAINTK) check layout --guard none --dummies 1 $(PRIMS)/caparray_diff.gds || failed=1; \
	exit $$failed

# the netlist that signoff's benches run on: Magic's extraction through signoff, with the parallel
# fingers of each device folded into one instance
integ1-extracted: integ1
	signoff extract -D folded= signoff/integ1.toml integ1
	$(PYTHON) -m gaintk.sim.fold build/extracted/integ1.spice build/integ1/integ1_folded.spice

# the extracted integrator's couplings that carry a clock or the signal, against their limits
check-couplings:
	$(GAINTK) report couplings build/integ1/integ1_folded.spice

# the extracted integrator's wake-up with PRE released earliest, latest and at the wake bench's
# place, at ss and at two crossings (signoff/integ1_wake.toml); a missed row fails
wake-release:
	signoff sim signoff/integ1_wake.toml wake --corner ss,ss_cold,ff_hot --samples 0 --out build/signoff/integ1_wake

# the extracted integrator's wake-up after a short power-down of the running block, with a 0.4 V
# differential input and PRE released 196.0 and 209.7 ns after the second request, at ss devices
# with 1.71 V and -40 C (signoff/integ1_wake.toml); a missed row fails
wake-restart:
	signoff sim signoff/integ1_wake.toml wake_restart --samples 0 --out build/signoff/integ1_wake_restart

# the picture of the integrator's layout in doc/, through KLayout's LayoutView
layout-picture: integ1
	$(PYTHON) -m gaintk.layout.picture build/integ1/integ1.gds doc/integ1_layout.png 900

# every primitive placed in the integrator, against the declarations written beside its layout
check-integ1:
	$(GAINTK) check layout build/integ1/integ1.gds

test:
	$(PYTHON) -m pytest -q

# the runner's short form, as CI runs it
sim-short:
	$(GAINTK) sim integ1 --corners tt,ss --mc 4 --benches pd,weight --datasheet build/integ1/datasheet_short.md

bench: bench-draw bench-sim

bench-draw:
	$(PYTHON) tests/bench_draw.py

# one bench at tt over 40 samples, by the runner and with one ngspice process per sample
bench-sim:
	$(PYTHON) tests/bench_runner.py

signoff:
	signoff run signoff/prims.toml

caps-report: prims
	signoff extract signoff/prims.toml caparray_diff
	$(GAINTK) report caps build/extracted/caparray_diff.spice --declared $(PRIMS)/caparray_diff.toml \
		--update doc/caparray_caps.md --commit $(COMMIT)

luts:
	$(PYTHON) -m gaintk.sizing.sweep -o build/luts

clean:
	rm -rf build
