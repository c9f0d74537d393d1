# Wurtrim: benches, tables, trim and sign-off
PYTHON ?= python3
CONFIG := signoff/wurtrim.toml
NETLIST ?= netlist/wurtrim.spice
CORNER ?= tt
# every Magic run reads the kit's set-up, so it refuses to start without PDK_ROOT
need-kit = @test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.DELETE_ON_ERROR:
.PHONY: all settling gmid size trim trim-samples crossings layout lef layout-png model model-cards model-example model-records plots test signoff pending clean

all: settling

settling: layout
	signoff sim $(CONFIG) settling --corner $(CORNER)

gmid:
	$(PYTHON) gmid/sweep.py --out build/gmid

size: gmid
	$(PYTHON) gmid/size.py --tables build/gmid

# NETLIST must define wurtrim_bias, wurtrim_core and wurtrim_divider, as netlist/wurtrim.spice does through its includes
trim:
	$(PYTHON) -m wurtrim.trim --netlist $(NETLIST) --corner $(CORNER) --out build/trim

# 300 mismatch samples of the tester procedure at tt, outside CI; each sample's result is kept in build/trim_samples
trim-samples: layout
	mkdir -p build
	signoff sim $(CONFIG) trim --corner tt --samples 300 > build/trim_samples.txt; status=$$?; cat build/trim_samples.txt; \
	rm -rf build/trim_samples; cp -r build/signoff/wurtrim.sim.trim/spec/trim build/trim_samples; exit $$status

# each block's shortest benches at the crossings of process, supply, temperature and passives, outside CI
crossings: layout
	$(PYTHON) -m wurtrim.crossings --out build/crossings

# the drawn blocks, each redrawn only when its script changes, so that targets run side by side share
# one GDS; Magic exits 0 even when a script fails, so each GDS is checked afterwards
BLOCKS := wurtrim_bias wurtrim_core wurtrim_divider
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/wurtrim.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	$(need-kit)
	rm -f $@
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null
	test -s $@

# the whole IP, placed from the blocks' own scripts, with its LEF abstract written in the same run
build/layout/wurtrim.gds build/layout/wurtrim.lef &: layout/wurtrim.tcl layout/draw.tcl $(BLOCKS:%=layout/%.tcl)
	$(need-kit)
	rm -f build/layout/wurtrim.gds build/layout/wurtrim.lef
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/wurtrim.tcl < /dev/null
	test -s build/layout/wurtrim.gds
	test -s build/layout/wurtrim.lef

lef: build/layout/wurtrim.lef

# the Verilog-A model of the core, compiled for ngspice
model: build/model/wurtrim_core.osdi

build/model/wurtrim_core.osdi: model/wurtrim_core.va
	mkdir -p build/model
	openvaf $< -o $@

# the model's card at every corner, fitted on the extracted core, written into model/wurtrim_core_cards.lib
model-cards: layout model
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	$(PYTHON) -m wurtrim.cards

# the instantiation example of the model cards, at tt
model-example: model
	$(PYTHON) -m wurtrim.cards --example

# records too long for CI, on the model fitted at tt: the offset over all 64 codes and a long step train
model-records: layout model
	signoff sim $(CONFIG) model --corner tt
	rm -rf build/model/fit_tt
	cp -r build/signoff/wurtrim.sim.model/spec/model/tt build/model/fit_tt
	$(PYTHON) -m wurtrim.records --run build/model/fit_tt --out build/model/records

# the datasheet's curves in doc/, after make trim-samples and make model-records
plots: layout model
	$(PYTHON) -m wurtrim.plots --out doc --work build/plots

# the layout pictures in doc/, generated from the GDS
layout-png: layout
	$(PYTHON) layout/render.py --gds build/layout/wurtrim_core.gds --out doc/wurtrim_core_layout.png
	$(PYTHON) layout/render.py --gds build/layout/wurtrim.gds --out doc/wurtrim_layout.png

# the model's example runs on the compiled model and a test reads the LEF, so the tests build both first
test: model lef
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn blocks' own first; CI runs this target. A configuration
# missing from the list would go unrun, so the list is checked against the folder. Each run must end
# in SIGNOFF PASS or OPEN (OPEN: everything that failed is on the pending list).
CONFIGS := wurtrim_core wurtrim_bias wurtrim_divider wurtrim_top wurtrim
UNLISTED := $(filter-out $(CONFIGS:%=signoff/%.toml) $(wildcard signoff/*.limits.toml),$(wildcard signoff/*.toml))
signoff: layout model
	@test -z "$(UNLISTED)" || { echo "signoff: $(UNLISTED) not in CONFIGS" >&2; exit 1; }
	mkdir -p build
	for name in $(CONFIGS); do \
	    signoff run signoff/$$name.toml | tee build/signoff_$$name.log; \
	    tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
