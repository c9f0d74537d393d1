# Wurtrim: benches, tables, trim and sign-off
PYTHON ?= python3
CONFIG := signoff/wurtrim.toml
NETLIST ?= netlist/wurtrim_blocks.spice
CORNER ?= tt

.PHONY: all settling gmid size trim trim-samples crossings test signoff pending clean

all: settling

settling:
	signoff sim $(CONFIG) settling --corner $(CORNER)

gmid:
	$(PYTHON) gmid/sweep.py --out build/gmid

size: gmid
	$(PYTHON) gmid/size.py --tables build/gmid

trim:
	$(PYTHON) -m wurtrim.trim --netlist $(NETLIST) --corner $(CORNER) --out build/trim

# 300 mismatch samples of the tester procedure at tt, outside CI
trim-samples:
	mkdir -p build
	signoff sim $(CONFIG) trim --corner tt --samples 300 > build/trim_samples.txt; status=$$?; cat build/trim_samples.txt; exit $$status

# each block's shortest benches at the crossings of process, supply, temperature and passives, outside CI
crossings:
	$(PYTHON) -m wurtrim.crossings --out build/crossings

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
