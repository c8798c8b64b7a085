# gaintk

# run the package from this tree: signoff plants faults in a copy of the project
export PYTHONPATH := $(CURDIR)
PYTHON ?= $(shell if [ -x .venv/bin/python ]; then echo .venv/bin/python; else echo python3; fi)
GAINTK = $(PYTHON) -m gaintk
PRIMS = build/prims

.PHONY: venv prims check-prims test bench signoff clean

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

# the declarations here are the example calls', not what the generator wrote beside its cells
check-prims:
	$(GAINTK) check layout --guard psub --dummies 2 $(PRIMS)/pair.gds
	$(GAINTK) check layout --guard nwell --dummies 1 $(PRIMS)/pair_pfet.gds
	$(GAINTK) check layout --guard psub --dummies 0 $(PRIMS)/guardring.gds
	$(GAINTK) check layout --guard nwell --dummies 1 $(PRIMS)/mirror.gds
	$(GAINTK) check layout --guard psub,nwell --dummies 1 $(PRIMS)/switch.gds

test:
	$(PYTHON) -m pytest -q

bench:
	$(PYTHON) tests/bench_draw.py

signoff:
	signoff run signoff/prims.toml

clean:
	rm -rf build
