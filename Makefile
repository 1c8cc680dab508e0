PYTHON ?= python3
TIMED = scripts/timed
GROUPS = pair_n pair_p tail switch_mirror sum_top sum_bottom class_ab output bias decap miller r1
# The layout check reads transistors only, so it leaves out the passives
CHECKED = $(filter-out miller r1,$(GROUPS))
PROCESSES = tt ss ff sf fs
TABLES = $(PROCESSES:%=build/tables/%.parquet)
WIDTH_TABLES = $(PROCESSES:%=build/tables/width/%.parquet)
SPEC = specs/r2r_opamp.toml
SIZER = $(PYTHON) -m jurna.sizer --spec $(SPEC) --limits signoff/r2r_opamp.limits.toml --tables build/tables
CHARACTERISE = jurna/kit.py $(addprefix jurna/characterise/,grid.py deck.py run.py raw.py tables.py passives.py)

# The five corner runs are single-threaded ngspice processes, and all five
# share the cores at once
TABLE_JOBS ?= 5

# pytest runs one worker a core. Every ngspice run of a test keeps one thread
# and a folder of its own.
TEST_JOBS ?= $(shell nproc)

.PHONY: all tables tables-corners widthcheck lengthcheck netlist sizer bench-tables crosscheck layout groups block extraction \
	floorplan layout-check signoff \
	noise-shares check-prediction check-prediction-tt step currents margins report magic-compare crossings junction-study mc test \
	clean

all: tables widthcheck lengthcheck netlist layout floorplan

tables:
	$(MAKE) -j$(TABLE_JOBS) tables-corners
	$(MAKE) build/tables/passives.parquet build/reports/characterisation.md
	du -h $(TABLES) $(WIDTH_TABLES) build/tables/passives.parquet && du -sh build/tables

tables-corners: $(TABLES)

# One run of a corner writes its table and the wide devices of the width check
build/tables/%.parquet build/tables/width/%.parquet: $(CHARACTERISE) $(SPEC)
	$(PYTHON) -m jurna.characterise --spec $(SPEC) corner $*

build/tables/passives.parquet: $(TABLES) jurna/characterise/passives.py
	$(PYTHON) -m jurna.characterise --spec $(SPEC) passives

build/reports/characterisation.md: $(TABLES) build/tables/passives.parquet jurna/characterise/report.py jurna/characterise/lookup.py
	$(PYTHON) -m jurna.characterise --spec $(SPEC) report --out $@

# Fails when a device and variant misses and is not a listed study row of signoff/pending
widthcheck: $(TABLES) $(WIDTH_TABLES)
	$(PYTHON) -m jurna.characterise.widthcheck --spec $(SPEC) --tables build/tables \
		--pending signoff/pending --out build/reports/width_check.md

# Fails when a device misses between tabled lengths and is not a listed study row of signoff/pending
lengthcheck: build/tables/tt.parquet
	$(PYTHON) -m jurna.characterise.lengthcheck --spec $(SPEC) --tables build/tables \
		--pending signoff/pending --out build/reports/length_check.md

# The sizer writes build/netlist/r2r_opamp.spice and build/sizing.json only when
# it predicts every row met, and stops otherwise. It then simulates cmsweep on
# the schematic at ff_hot and ff_cold and adds Miller cells until the simulated
# phase margin holds 60 deg, or stops and removes both.
netlist: build/sizing.json

build/sizing.json: $(TABLES) build/tables/passives.parquet $(wildcard jurna/sizer/*.py) $(wildcard jurna/layout/*.py) \
		signoff/r2r_opamp.limits.toml signoff/r2r_opamp.toml benches/cmsweep.sp
	$(SIZER)

# The sizer again from the built tables, without their prerequisites. A
# planted fault's copy runs this after its patch to the sizer.
sizer:
	$(SIZER)

bench-tables:
	$(PYTHON) -m jurna.characterise.bench --spec $(SPEC)

crosscheck:
	$(PYTHON) -m jurna.characterise.crosscheck --tables build/tables --process tt --out build/reports/crosscheck.md

# The pair cells take the sizer's sizes. A copy that already holds
# build/sizing.json (a planted fault's) draws from it without re-running the
# sizer or the tables behind it.
#
# The routed block and its merged extraction are products of this target too,
# so a planted fault's copy routes and extracts its own block. signoff
# extract writes Magic's RC netlist of the block, from which the merge keeps
# one instance a device.
layout: groups block extraction

groups:
	test -f build/sizing.json || $(MAKE) netlist
	$(PYTHON) -m jurna.layout --pairs build/sizing.json --groups build/sizing.json --capacitors build/sizing.json \
		--gds build/gds --netlist build/netlist --matches build/gds/matches.json

block:
	rm -f build/gds/r2r_opamp.gds
	$(TIMED) routing $(PYTHON) -m jurna.layout.block --sizing build/sizing.json --gds build/gds --netlist build/netlist \
		--out build/gds/r2r_opamp.gds --report build/reports/routing.md

extraction:
	rm -f build/extracted/r2r_opamp.spice build/extracted/r2r_opamp.merged.spice
	$(TIMED) extraction signoff extract signoff/r2r_opamp.extract.toml r2r_opamp
	$(TIMED) merge $(PYTHON) -m jurna.layout.merge --extracted build/extracted/r2r_opamp.spice \
		--schematic build/netlist/r2r_opamp.spice --netlists build/netlist --sizing build/sizing.json \
		--out build/extracted/r2r_opamp.merged.spice
	$(PYTHON) -m jurna.layout.block --extracted build/extracted/r2r_opamp.spice --report build/reports/routing.md

# The groups' placement and the sizer's wiring estimate, and a picture of
# the routed block
floorplan:
	$(PYTHON) -m jurna.layout.floorplan --sizing build/sizing.json --gds build/gds --report build/reports/placement.md
	$(PYTHON) scripts/render_gds.py build/gds/r2r_opamp.gds build/reports/r2r_opamp.png --width 1200

layout-check:
	$(PYTHON) -m jurna.layout.check $(CHECKED:%=build/gds/%.gds) build/gds/r2r_opamp.gds --matches build/gds/matches.json --report build/reports/layout_check.txt

signoff:
	signoff run signoff/r2r_opamp.toml

# PREDICTION CHECK AND REPORT
# The check predicts the design of sizing.json again from the tables. The
# full check reads the figures of the last signoff run. The tt form
# simulates the merged extraction first, for a planted fault's copy, which has no
# signoff run of its own. Both compare each device's share of the input
# noise with the noise_shares bench at tt on the schematic.
SIM = signoff sim signoff/r2r_opamp.toml
SIM_DIR = build/signoff/r2r_opamp.sim
SHARES = $(SIM_DIR).noise_shares/spec/noise_shares/tt
PREDICTION = $(PYTHON) -m jurna.check --sizing build/sizing.json --tables build/tables \
	--limits signoff/r2r_opamp.limits.toml --shares $(SHARES) --pending signoff/pending
STEP_CORNERS = tt ss_hot ff_cold ff_hot

noise-shares:
	mkdir -p build/reports
	$(SIM) noise_shares --corner tt --schematic > build/reports/sim_noise_shares_tt.txt

check-prediction: noise-shares
	$(PREDICTION) --report build/signoff/r2r_opamp/report.json --out build/reports/prediction_check.md

check-prediction-tt: noise-shares
	$(SIM) cmsweep --corner tt > build/reports/sim_cmsweep_tt.txt
	$(SIM) noise --corner tt > build/reports/sim_noise_tt.txt
	$(PREDICTION) --values $(SIM_DIR).cmsweep/spec/values.csv $(SIM_DIR).noise/spec/values.csv --corners tt

# The step bench runs on the merged extraction of the routed block, and no
# peak current may overload the narrowest routed wire of its net
step:
	mkdir -p build/reports
	for corner in $(STEP_CORNERS); do \
		$(SIM) step --corner $$corner > build/reports/sim_step_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m jurna.check.step $(STEP_CORNERS:%=build/reports/sim_step_%.txt) --out build/reports/step.md \
		--netlist "the merged extraction of the routed block" --routing build/reports/routing.json

# CURRENTS, OUTSIDE CI
# The step bench's peak currents on the merged extraction of the routed
# block, which the router sizes the wires of OUT and the supplies from. Run
# again when the sizes or the layout change.
currents: step
	$(PYTHON) -m jurna.check.step $(STEP_CORNERS:%=build/reports/sim_step_%.txt) --out build/reports/step.md \
		--netlist "the merged extraction of the routed block" --write-currents specs/r2r_opamp.currents.toml

# signoff sim shows only the first figures of a run, so each corner's run log
# takes the ngspice log of the run after the output of signoff sim
MARGIN_CORNERS = tt ss_hot ss_cold ff_hot ff_cold sf_hot sf_cold fs_hot fs_cold
MARGIN_RUNS = $(SIM_DIR).margins/spec/margins

margins:
	mkdir -p build/reports
	for corner in $(MARGIN_CORNERS); do \
		$(SIM) margins --corner $$corner --schematic > build/reports/sim_margins_$$corner.txt || exit 1; \
		cat $(MARGIN_RUNS)/$$corner/run.log >> build/reports/sim_margins_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m jurna.check.margins $(MARGIN_CORNERS:%=build/reports/sim_margins_%.txt) \
		--limits signoff/r2r_opamp.limits.toml --pending signoff/pending --out build/reports/margins.md

report: check-prediction step margins

# MERGED AGAINST MAGIC'S OWN EXTRACTION, OUTSIDE CI
# cmsweep at tt on the merged extraction and on Magic's RC netlist of the
# same block, the common mode in 0.75 V steps, about five minutes on one core
magic-compare:
	mkdir -p build/reports
	$(SIM) cmsweep --corner tt --out build/signoff/compare.merged > build/reports/compare_merged_tt.txt
	$(PYTHON) -m jurna.check.compare --run build/signoff/compare.merged/spec/cmsweep/tt \
		--magic build/extracted/r2r_opamp.spice --out build/reports/compare

# JUNCTION AREAS, OUTSIDE CI
# cmsweep at every corner on the netlist with and without its AD, AS, PD
# and PS, into build/reports/junction_study.md
junction-study:
	$(PYTHON) scripts/junction_study.py

# CORNER CROSSINGS, OUTSIDE CI
# signoff/crossings.toml adds corners with the passives against the
# transistors. Every bench that a binding row uses runs at each of them.
CROSSINGS = ss_cold_low_rc ss_hot_low_rc ff_hot_high_rc ff_cold_high_rc
CROSSING_BENCHES = supply swing startup cmsweep noise

crossings:
	mkdir -p build/reports/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings.toml $$bench --corner $$corner --schematic \
			> build/reports/crossings/$${bench}_$$corner.txt || exit 1; \
	done; done

# LONGER RUNS, OUTSIDE CI
MC_SAMPLES = 300
MC_CORNERS = tt ss_hot ss_cold ff_hot ff_cold sf_hot sf_cold fs_hot fs_cold

mc:
	mkdir -p build/reports/mc
	$(SIM) offset --corner tt --schematic --samples $(MC_SAMPLES) > build/reports/mc/offset_tt.txt
	for corner in $(MC_CORNERS); do \
		$(SIM) cmsweep --corner $$corner --schematic --at cm_step=0.005 > build/reports/mc/cmsweep_$$corner.txt || exit 1; \
	done

test:
	$(TIMED) tables $(MAKE) tables
	$(TIMED) widthcheck $(MAKE) widthcheck
	$(TIMED) lengthcheck $(MAKE) lengthcheck
	$(TIMED) netlist $(MAKE) netlist
	$(TIMED) layout $(MAKE) layout
	$(TIMED) floorplan $(MAKE) floorplan
	$(TIMED) pytest $(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadgroup --durations=15 tests
	$(TIMED) layout-check $(MAKE) layout-check
	$(TIMED) signoff $(MAKE) signoff
	$(TIMED) report $(MAKE) report
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
