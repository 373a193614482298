ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PYTHON ?= python3
# python with the packages of .deps
RUN_PYTHON = PYTHONPATH=$(CURDIR)/src:$(CURDIR)/.deps $(PYTHON)
KLAYOUT ?= klayout
# xschem needs a HOME with a .xschem folder, and memory undo when many netlists start together
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM_RUN := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc
# a cell netlists as a subcircuit; a bench as a top-level deck
XSCHEM := $(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set undo_type memory'
XSCHEM_BENCH := $(XSCHEM_RUN) --tcl 'set undo_type memory'

TABLE := layout/primitives.toml
CELLS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(TABLE))
BENCHES := tb_switch tb_pair tb_mirror tb_resistor tb_capacitor tb_th_loop tb_th_offset tb_th_clock tb_th_sfdr tb_th_sfdr_balanced tb_th_wake tb_th_startup tb_th_cmloop tb_th_noise tb_th_prediction
BLOCK_VIEWS := $(wildcard xschem/track_hold/*.sch xschem/track_hold/*.sym)
CONFIGS := primitives track_hold autozero_comparator
LIBRARY := $(wildcard src/ortho_track/*.py src/ortho_track/*/*.py)

# the cells of the track-and-hold, each laid out by its script in layout/track_hold from the primitives of its table
BLOCK_CELLS := th_stage1 th_outunit th_cmfb_main th_cmfb_aux th_bias th_clock th_inv1 th_inv2 th_inv4 th_inv_delay th_nand2
BLOCK_TABLES := $(wildcard layout/track_hold/*.toml)
BLOCK_GDS := $(BLOCK_CELLS:%=build/gds/%.gds) build/gds/track_hold.gds

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCKS := build/xschem/track_hold.spice
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)

.PHONY: all layouts netlists benches signoff kit-lvs geometry-check rules test unit pending clean

all: signoff kit-lvs geometry-check rules

layouts: $(GDS) $(BLOCK_GDS)
netlists: $(NETLISTS) $(BLOCKS) $(BLOCK_CELLS:%=build/xschem/%.spice)
benches: $(DECKS) build/benches/.spiceinit

$(GDS) &: layout/primitives.py $(TABLE) $(LIBRARY)
	$(KLAYOUT) -zz -r layout/primitives.py

build/gds/th_%.gds: layout/track_hold/th_%.py $(BLOCK_TABLES) $(LIBRARY)
	$(KLAYOUT) -zz -r $<

# one script draws the five gates, which the clock generator places
GATE_GDS := $(patsubst %,build/gds/%.gds,th_inv1 th_inv2 th_inv4 th_inv_delay th_nand2)
$(GATE_GDS) &: layout/track_hold/th_gates.py $(BLOCK_TABLES) $(LIBRARY)
	$(KLAYOUT) -zz -r layout/track_hold/th_gates.py

build/gds/th_clock.gds: layout/track_hold/th_gates.py

# the whole block draws its cells again from their scripts
build/gds/track_hold.gds: layout/track_hold/track_hold.py $(wildcard layout/track_hold/th_*.py) $(BLOCK_TABLES) \
  $(TABLE) $(LIBRARY)
	$(KLAYOUT) -zz -r $<

xschem/primitives/%.sch xschem/primitives/%.sym: $(TABLE) xschem/make_schematics.py $(LIBRARY)
	$(PYTHON) xschem/make_schematics.py $(TABLE) xschem/primitives

build/xschem/%.spice: xschem/primitives/%.sch xschem/primitives/%.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

build/xschem/track_hold.spice: $(BLOCK_VIEWS) $(NETLISTS) | $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N track_hold.spice xschem/track_hold/track_hold.sch > /dev/null
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a track_hold instance"; rm -f $@; exit 1; }
	@grep -q '^\.subckt track_hold ' $@ || { echo "xschem wrote no subcircuit for track_hold"; rm -f $@; exit 1; }

build/xschem/th_%.spice: xschem/track_hold/th_%.sch $(BLOCK_VIEWS) $(NETLISTS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem -N th_$*.spice $< > /dev/null
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for an instance of th_$*"; rm -f $@; exit 1; }
	@grep -q '^\.subckt th_$* ' $@ || { echo "xschem wrote no subcircuit for th_$*"; rm -f $@; exit 1; }

build/lvs/track_hold.spice: $(BLOCK_VIEWS) $(NETLISTS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/lvs
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/lvs -N track_hold.spice \
	  xschem/track_hold/track_hold.sch > /dev/null
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a track_hold instance"; rm -f $@; exit 1; }
	@grep -q '^\.subckt track_hold ' $@ || { echo "xschem wrote no subcircuit for track_hold"; rm -f $@; exit 1; }

build/lvs/th_%.spice: xschem/track_hold/th_%.sch $(BLOCK_VIEWS) $(NETLISTS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/lvs
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/lvs -N th_$*.spice $< > /dev/null
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for an instance of th_$*"; rm -f $@; exit 1; }
	@grep -q '^\.subckt th_$* ' $@ || { echo "xschem wrote no subcircuit for th_$*"; rm -f $@; exit 1; }

# the kit's KLayout LVS reads devices as M, R and C lines, which xschem writes only for LVS
build/lvs/%.spice: xschem/primitives/%.sch xschem/primitives/%.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/lvs
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/lvs -N $*.spice $< > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

build/benches/%.spice: xschem/%.sch $(NETLISTS) $(BLOCKS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/benches
	$(XSCHEM_BENCH) -o build/benches -N $*.spice $< > /dev/null
	@grep -q '^\.control' $@ || { echo "xschem wrote no control block for $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for an instance of $*"; rm -f $@; exit 1; }

# plain ngspice runs of the decks read the kit's models through this file
build/benches/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	@mkdir -p build/benches
	cp $< $@

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# Magic's RC netlist of the whole block, and the same with the pieces of its supplies joined, which signoff
# simulates (extracted in signoff/track_hold.toml); signoff extract refuses a configuration whose extracted
# netlist is missing, so it runs without it
JOINED := build/extracted/track_hold_joined.spice
build/extracted/track_hold.spice: build/gds/track_hold.gds build/xschem/track_hold.spice signoff/track_hold.toml
	signoff extract signoff/track_hold.toml track_hold -j 8 -D extracted= --out build/signoff-extract \
	  --to build/extracted
$(JOINED): build/extracted/track_hold.spice $(LIBRARY) .deps/.installed
	$(RUN_PYTHON) -m ortho_track.supplies $< $@ --cell track_hold

# the post scripts import numpy from .deps
signoff: layouts netlists benches $(JOINED) .deps/.installed
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; code=$$?; \
	  cat build/signoff-$$config.txt; \
	  last=$$(tail -n 1 build/signoff-$$config.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	signoff lock || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# python packages go into the clone, not into the machine
.deps/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --upgrade --target .deps pytest "klayout>=0.30" numpy pyyaml cace==2.13.0
	touch $@

unit: .deps/.installed
	$(RUN_PYTHON) -m pytest -q tests

# a second view of every listed cell; a mismatch, a missing file or a crash fails
# the whole block gets back its cells' own labels, without which the deck's comparer swaps symmetric pins
kit-lvs: layouts $(LVS_NETLISTS) $(BLOCK_CELLS:%=build/lvs/%.spice) build/lvs/track_hold.spice .deps/.installed
	$(RUN_PYTHON) -m ortho_track.kitlvs --jobs 2 $(CELLS) $(BLOCK_CELLS)
	$(RUN_PYTHON) -m ortho_track.kitlvs --labels-from build/gds --out build/kit-lvs-block track_hold

# a fault's build damages a GDS, so its command runs these with -o layouts, which keeps the damaged copy
geometry-check: layouts .deps/.installed
	@$(RUN_PYTHON) -m ortho_track.geometry_check --table $(TABLE) $(BLOCK_TABLES:%=--table %) $(GDS) $(BLOCK_GDS) \
	  > build/geometry-check.txt; status=$$?; cat build/geometry-check.txt; exit $$status

rules: layouts .deps/.installed
	@$(RUN_PYTHON) -m ortho_track.rules $(GDS) $(BLOCK_GDS) > build/rules.txt; \
	  status=$$?; cat build/rules.txt; exit $$status

test: unit kit-lvs geometry-check rules signoff datasheet-loop

pending:
	@cat signoff/pending

# transconductor study of the track-and-hold input stages, three ngspice runs at a time
.PHONY: study
study: .deps/.installed
	$(RUN_PYTHON) sizing/transconductor.py --out build/study --jobs 3 --rst build/study/transconductor.rst

# sizing targets of the track-and-hold from hold-state operating points and the loop bench, three ngspice runs at a time
.PHONY: sizing
sizing: build/xschem/track_hold.spice build/benches/tb_th_loop.spice build/benches/.spiceinit .deps/.installed
	@mkdir -p build/sizing
	$(RUN_PYTHON) sizing/track_hold.py --out build/sizing --jobs 3 --rst build/sizing/track_hold.rst

clean:
	rm -rf build

# second simulation of the loop bench, kept out of signoff
.PHONY: loopcheck
build/benches/tb_th_openloop.spice: xschem/tb_th_openloop.sch $(NETLISTS) $(BLOCKS) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/benches
	$(XSCHEM_BENCH) -o build/benches -N tb_th_openloop.spice $< > /dev/null
	@grep -q '^\.control' $@ || { echo "xschem wrote no control block for tb_th_openloop"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for an instance of tb_th_openloop"; rm -f $@; exit 1; }

loopcheck: build/benches/tb_th_loop.spice build/benches/tb_th_openloop.spice .deps/.installed
	$(RUN_PYTHON) benches/loopcheck.py --probe build/benches/tb_th_loop.spice \
	  --openloop build/benches/tb_th_openloop.spice --out build/loopcheck

# the loop and cmloop benches on Magic's whole RC netlist, supplies included, at every corner: the rows that the
# supplies' resistance moved most (unity gain by 3 to 5 %), judged as on the joined netlist that signoff signs off
.PHONY: full-rc
full-rc: layouts netlists benches build/extracted/track_hold.spice .deps/.installed
	signoff sim signoff/track_hold.toml loop cmloop --corner tt,slow,fast -j 6 --out build/full-rc \
	  -D extracted=build/extracted/track_hold.spice

# the sfdr run with the M2 battery reversed, which no row judges, on the joined netlist at every corner
SFDR_BALANCED := build/sfdr-balanced/track_hold_balanced.toml
.PHONY: sfdr-balanced
sfdr-balanced: layouts netlists benches $(JOINED) .deps/.installed
	@mkdir -p build/sfdr-balanced
	printf 'include = "signoff/track_hold.toml"\nname = "track_hold-balanced"\n\n[[bench]]\nname = "sfdr_balanced"\ndeck = "build/benches/tb_th_sfdr_balanced.spice"\npost = "python3 benches/sfdr.py sfdr_balanced"\nminutes = 90\n' \
	  > $(SFDR_BALANCED)
	signoff sim $(SFDR_BALANCED) sfdr_balanced --corner tt,slow,fast -j 3 --out build/sfdr-balanced/run

# loop and cmloop benches with the block's cells and primitive cells extracted, kept out of make test
# signoff sim exits 1 on a missed row, so the comparison, which needs every figure, gives the verdict
CELLS_OUT := build/extracted-cells
SIM_NOTE := echo "signoff sim reported a missed row or a failed run"
# top-level wiring not drawn yet: about 300 um of 0.3 um Metal3 on each output and 150 um on each output-stage
# gate, at 0.066 fF/um to the substrate by the kit's Magic rules, doubled for crossings and neighbours
WIRING := outp=40e-15 outn=40e-15 g6p=20e-15 g6n=20e-15
# signoff/track_hold.toml sets klu, with which the extracted netlists reach their operating points an order of
# magnitude sooner, so both columns use it
CELLS_KLU := signoff/track_hold.toml
.PHONY: extracted-cells
extracted-cells: layouts netlists benches .deps/.installed
	@rm -rf $(CELLS_OUT); mkdir -p $(CELLS_OUT)
	cells=$$($(RUN_PYTHON) -m ortho_track.substitute cells build/xschem/track_hold.spice) && \
	  signoff extract signoff/primitives.toml -j 8 --out $(CELLS_OUT)/extract --to $(CELLS_OUT)/cells $$cells
	signoff extract signoff/track_hold.toml -j 8 -D extracted= --out $(CELLS_OUT)/extract-block \
	  --to $(CELLS_OUT)/cells $(BLOCK_CELLS)
	$(RUN_PYTHON) -m ortho_track.substitute build build/xschem/track_hold.spice --extracted $(CELLS_OUT)/cells \
	  --also $(BLOCK_CELLS) $(WIRING:%=--wiring %) \
	  --out $(CELLS_OUT)/track_hold.spice --halved $(CELLS_OUT)/track_hold_halved.spice
	signoff sim $(CELLS_KLU) loop cmloop --corner tt,slow,fast --schematic -j 8 \
	  --out $(CELLS_OUT)/schematic || $(SIM_NOTE)
	signoff sim $(CELLS_KLU) loop cmloop --corner tt,slow,fast --schematic -j 8 \
	  --out $(CELLS_OUT)/cells-sim -D netlist=$(CELLS_OUT)/track_hold.spice || $(SIM_NOTE)
	signoff sim $(CELLS_KLU) loop --corner slow --schematic --out $(CELLS_OUT)/halved \
	  -D netlist=$(CELLS_OUT)/track_hold_halved.spice || $(SIM_NOTE)
	@$(RUN_PYTHON) -m ortho_track.substitute compare $(CELLS_OUT)/schematic/spec/values.csv \
	  $(CELLS_OUT)/cells-sim/spec/values.csv $(CELLS_OUT)/halved/spec/values.csv

# CACE templates and corner files, generated from the testbenches and the locked table
.PHONY: templates datasheet datasheet-loop
CACE := HOME=$(XSCHEM_HOME) $(RUN_PYTHON) -m cace
templates: .deps/.installed
	$(RUN_PYTHON) cace/make_templates.py

# the whole datasheet on the schematic, outside make test; the area waits for the layout
datasheet: .deps/.installed | $(XSCHEM_HOME)/.xschem
	$(RUN_PYTHON) cace/make_templates.py --check
	@rm -rf build/cace doc/datasheet
	$(CACE) cace/track_hold.yaml --source schematic --skip-parameter area -j 8 --no-progress-bar \
	  > build/datasheet.txt 2>&1; status=$$?; sed -n '/CACE Summary/,$$p' build/datasheet.txt; exit $$status
	@for file in doc/datasheet/track_hold.md doc/datasheet/track_hold_schematic.md; do \
	  sed -i '1i <!-- written by make datasheet (CACE 2.13.0) from cace/track_hold.yaml -->' $$file; done

# one short CACE run in CI: the loop bench at tt, whose three rows must be met
LOOP_RESULTS := unity_gain phase_margin dc_gain
datasheet-loop: .deps/.installed | $(XSCHEM_HOME)/.xschem
	@rm -rf build/cace-loop
	$(RUN_PYTHON) cace/make_templates.py --check
	$(RUN_PYTHON) cace/narrow.py cace/track_hold.yaml --parameters $(LOOP_RESULTS) --corners tt --out build/cace-loop
	@$(CACE) build/cace-loop/track_hold.yaml --source schematic -j 3 --no-progress-bar > build/cace-loop.txt 2>&1; \
	  status=$$?; sed -n '/CACE Summary/,$$p' build/cace-loop.txt; \
	  [ $$status -eq 0 ] || { echo "CACE ended with $$status, see build/cace-loop.txt"; exit 1; }
	$(RUN_PYTHON) cace/check_summary.py $$(ls build/cace-loop/runs/*/summary.md) $(LOOP_RESULTS)

# pictures of the track-and-hold's cells for the design document, rendered from the built GDS
PICTURED := th_stage1 th_outunit th_cmfb_main th_cmfb_aux th_bias th_clock track_hold
.PHONY: pictures
pictures: $(PICTURED:%=build/gds/%.gds) .deps/.installed
	ORTHO_CELLS="$(PICTURED)" $(RUN_PYTHON) layout/pictures.py
