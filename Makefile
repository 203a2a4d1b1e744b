# Honwick: primitives and blocks for IHP SG13G2, drawn by Magic and signed off by signoff.

PDK = ihp-sg13g2
export PDK
export OMP_NUM_THREADS = 1

BUILD ?= build
HONWICK_SIZES ?=
export HONWICK_SIZES

MAGIC_RUN = lib/run_magic
LIBRARY = $(wildcard lib/*.tcl)
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

# Cell names come from the size table
SIZES = $(if $(HONWICK_SIZES),$(HONWICK_SIZES),lib/sizes.tcl)
cell_names = $(shell tclsh lib/cell_names.tcl $(SIZES) $(1))
CELLS := $(call cell_names)
PAIRS := $(call cell_names,pair)
RINGS := $(call cell_names,ring_psub ring_nwell)
ifeq ($(strip $(CELLS)),)
$(error no cell names could be read from $(SIZES))
endif

LAYOUTS = $(CELLS:%=$(BUILD)/mag/%.mag)
NETLISTS = $(CELLS:%=$(BUILD)/spice/%.spice)

.PHONY: all cells opamp dac comp spiceinit signoff test check-rings check-structure check-rules rules-cells \
        check-lists pair-caps opamp-caps gds opamp-gds dac-gds comp-gds edges tables sizing crossings span datasheet sweep mc200 lef views check-model tables-check clean

all: cells opamp dac comp lef spiceinit

cells: $(LAYOUTS) $(NETLISTS)

# The op-amp's layout and netlist, from its primitives as
# blocks/miller_opamp/sizes.tcl sets them; layout.tcl runs netlist.tcl first
OPAMP = $(BUILD)/spice/miller_opamp.spice $(BUILD)/mag/miller_opamp.mag
OPAMP_SOURCES = $(wildcard blocks/miller_opamp/*.tcl)

opamp: $(OPAMP)

# The SAR ADC's DAC, from blocks/sar8/dac_sizes.tcl; dac_layout.tcl runs
# dac_netlist.tcl first
DAC = $(BUILD)/spice/sar8_dac.spice $(BUILD)/mag/sar8_dac.mag
DAC_SOURCES = $(wildcard blocks/sar8/dac_*.tcl)

dac: $(DAC)

$(BUILD)/spice/sar8_dac.spice $(BUILD)/mag/sar8_dac.mag &: $(DAC_SOURCES) $(LIBRARY) | $(BUILD)
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) blocks/sar8/dac_layout.tcl > $(BUILD)/sar8_dac.log 2>&1 \
		|| { cat $(BUILD)/sar8_dac.log; exit 1; }

# The SAR ADC's comparator, from blocks/sar8/comp_sizes.tcl; comp_layout.tcl
# runs comp_netlist.tcl first
COMP = $(BUILD)/spice/sar8_comp.spice $(BUILD)/mag/sar8_comp.mag
COMP_SOURCES = $(wildcard blocks/sar8/comp_*.tcl)

comp: $(COMP)

$(BUILD)/spice/sar8_comp.spice $(BUILD)/mag/sar8_comp.mag &: $(COMP_SOURCES) $(LIBRARY) | $(BUILD)
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) blocks/sar8/comp_layout.tcl > $(BUILD)/sar8_comp.log 2>&1 \
		|| { cat $(BUILD)/sar8_comp.log; exit 1; }

$(BUILD)/spice/miller_opamp.spice $(BUILD)/mag/miller_opamp.mag &: $(OPAMP_SOURCES) $(LIBRARY) | $(BUILD)
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) blocks/miller_opamp/layout.tcl > $(BUILD)/miller_opamp.log 2>&1 \
		|| { cat $(BUILD)/miller_opamp.log; exit 1; }

# The op-amp's LEF abstract; views/lef/miller_opamp.lef is the committed copy,
# which signoff's rebuilt check holds equal to this one
lef: $(BUILD)/lef/miller_opamp.lef

$(BUILD)/lef/miller_opamp.lef: $(BUILD)/mag/miller_opamp.mag views/lef.tcl $(LIBRARY)
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) views/lef.tcl > $(BUILD)/lef.log 2>&1 \
		|| { cat $(BUILD)/lef.log; exit 1; }

# The op-amp's Verilog-A model, compiled for ngspice's osdi command;
# views/fit_model.tcl writes its parameters at each corner
OPENVAF ?= openvaf
OSDI = $(BUILD)/views/miller_opamp.osdi

views: $(OSDI)

$(OSDI): views/veriloga/miller_opamp.va
	@command -v $(OPENVAF) > /dev/null \
		|| { echo "openvaf is not installed, so $@ can't be compiled" >&2; exit 1; }
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# The model against the extracted netlist that the last signoff run judged,
# at tt and at the corners of its least gain and least phase margin, with
# mismatch sample 16, whose offset at tt is 1.33 mV there
# (views/check_model.tcl)
CHECK_MODEL_SAMPLE ?= 16
OPAMP_SIGNOFF = build/signoff/miller_opamp
OPAMP_NETLIST = $(OPAMP_SIGNOFF)/netlists/miller_opamp.spice

check-model: $(OSDI) $(OPAMP_SIGNOFF)/report.json
	PYTHON_EXE=$(PYTHON) tclsh views/check_model.tcl check -sample $(CHECK_MODEL_SAMPLE) \
		-signoff $(OPAMP_SIGNOFF) -extracted $(OPAMP_NETLIST) \
		-osdi $(OSDI) -out build/check_model

# One Magic run draws a cell's layout and its netlist together
$(BUILD)/mag/%.mag $(BUILD)/spice/%.spice: $(LIBRARY) $(HONWICK_SIZES)
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) lib/build_cell.tcl $* > $(BUILD)/$*.log 2>&1 \
		|| { cat $(BUILD)/$*.log; exit 1; }

$(LAYOUTS) $(NETLISTS): | $(BUILD)

$(BUILD):
	mkdir -p $(BUILD)/mag $(BUILD)/spice

# ngspice looks for the kit's OSDI models through the .spiceinit beside a deck
spiceinit: benches/.spiceinit

benches/.spiceinit: $(SPICEINIT)
	cp $< $@

check-rings: cells
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) rules/ring_lvs.tcl $(RINGS)

signoff: all check-rings check-structure check-rules
	signoff run signoff/primitives.toml
	signoff run signoff/miller_opamp.toml
	signoff run signoff/sar8.toml

# The shortest benches at the corner crossings, outside CI (doc/crossings.rst).
# Each configuration keeps its included one's name, so its reports go elsewhere.
# Both run before a miss fails the target, so that every figure is printed.
crossings: all
	status=0; \
	signoff sim signoff/crossings_opamp.toml ac loop range -j 3 \
		--out build/signoff/crossings_opamp || status=1; \
	signoff sim signoff/crossings_primitives.toml pair mirror caparray -j 3 --samples 0 \
		--out build/signoff/crossings_primitives || status=1; \
	exit $$status

# The span that the buffer allows the SAR ADC, outside CI (doc/recentre.rst):
# the ac bench at input common modes from 0.20 to 0.57 V and the range bench,
# both after extraction at every corner of the crossings' configuration, and
# characterise/span.py on their values. signoff sim exits 1 when a row misses
# at some input, which the grid expects, and 2 when it can't run.
SPAN = build/signoff/span
SPAN_VCM = $(shell seq -s, -f %.2f 0.20 0.01 0.57)
SPAN_JOBS ?= 4

span: all
	mkdir -p $(SPAN)
	signoff sim signoff/crossings_opamp.toml ac --at vcm=$(SPAN_VCM) -j $(SPAN_JOBS) \
		--out $(SPAN)/ac > $(SPAN)_ac.log 2>&1 || [ $$? -eq 1 ] || { cat $(SPAN)_ac.log; exit 1; }
	signoff sim signoff/crossings_opamp.toml range -j $(SPAN_JOBS) \
		--out $(SPAN)/range > $(SPAN)_range.log 2>&1 || [ $$? -eq 1 ] || { cat $(SPAN)_range.log; exit 1; }
	$(PYTHON) characterise/span.py $(SPAN)/ac/spec/values.csv $(SPAN)/range/spec/values.csv

# The op-amp's datasheet and its plots, from the report, values and bench data
# of the last `signoff run signoff/miller_opamp.toml` (views/datasheet.tcl),
# then compared with the committed doc/datasheet.rst to the last digit that
# it prints. The first line names the commit, with -dirty for a changed tree.
DATASHEET = build/datasheet
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no),-dirty)

datasheet: $(OPAMP_SIGNOFF)/report.json
	mkdir -p $(DATASHEET)
	PYTHON_EXE=$(PYTHON) tclsh views/datasheet.tcl -commit $(DATASHEET_COMMIT) \
		-report $(OPAMP_SIGNOFF)/report.json -values $(OPAMP_SIGNOFF)/spec/values.csv \
		$(DATASHEET)/datasheet.rst
	tclsh views/check_datasheet.tcl doc/datasheet.rst $(DATASHEET)/datasheet.rst

$(OPAMP_SIGNOFF)/report.json:
	@echo "there is no $@: run signoff run signoff/miller_opamp.toml first" >&2; exit 1

# The op-amp's ac, loop, op and range benches over a grid of its sizes at
# every corner of the crossings' configuration, outside CI (doc/recentre.rst).
# SWEEP_EXTRACTED=1 draws each point's layout and judges its extracted netlist.
GRID ?= characterise/grids/recentre.tcl
SWEEP_JOBS ?= 2

sweep: spiceinit
	tclsh characterise/sweep.tcl $(if $(SWEEP_EXTRACTED),-extracted) -j $(SWEEP_JOBS) \
		-benches "ac loop op range" -out build/sweep/$(basename $(notdir $(GRID)))$(if $(SWEEP_EXTRACTED),_extracted) $(GRID)

# Each cell's GDS, as Magic writes it, for the checks of our own
PYTHON = $(if $(PYTHON_EXE),$(PYTHON_EXE),$(error PYTHON_EXE is not set))
GDS_CELLS = $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(cell))

gds: cells
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) lib/write_gds.tcl $(CELLS) > $(BUILD)/write_gds.log 2>&1 \
		|| { cat $(BUILD)/write_gds.log; exit 1; }

# Guard rings, end dummies and dummy potentials, read from each cell's GDS
check-structure: gds
	$(PYTHON) rules/structure.py $(GDS_CELLS)

# Rule LU.b and the wide-metal spacing rules, measured by our own scripts,
# on the library's cells, the edge cells and the blocks
check-rules: rules-cells opamp-gds dac-gds comp-gds
	$(MAKE) BUILD=build/edges HONWICK_SIZES=lib/edge_sizes.tcl rules-cells
	$(call rule_checks,$(BUILD)/gds/miller_opamp.gds miller_opamp)
	$(call rule_checks,$(BUILD)/gds/sar8_dac.gds sar8_dac)
	$(call rule_checks,$(BUILD)/gds/sar8_comp.gds sar8_comp)

opamp-gds: opamp
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) lib/write_gds.tcl miller_opamp > $(BUILD)/write_gds_opamp.log 2>&1 \
		|| { cat $(BUILD)/write_gds_opamp.log; exit 1; }

dac-gds: dac
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) lib/write_gds.tcl sar8_dac > $(BUILD)/write_gds_dac.log 2>&1 \
		|| { cat $(BUILD)/write_gds_dac.log; exit 1; }

comp-gds: comp
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) lib/write_gds.tcl sar8_comp > $(BUILD)/write_gds_comp.log 2>&1 \
		|| { cat $(BUILD)/write_gds_comp.log; exit 1; }

# Both scripts on pairs of GDS file and cell
rule_checks = $(PYTHON) rules/lu_b.py $(1) && $(PYTHON) rules/wide_metal.py $(1)

rules-cells: gds
	$(call rule_checks,$(GDS_CELLS))

# Each signoff configuration lists the cells of its size table
check-lists:
	tclsh rules/cell_lists.tcl lib/sizes.tcl signoff/primitives.toml signoff/pending
	tclsh rules/cell_lists.tcl lib/edge_sizes.tcl signoff/edges.toml signoff/pending

# The primitives at the edges of their parameter ranges, for drc and lvs
edges:
	$(MAKE) BUILD=build/edges HONWICK_SIZES=lib/edge_sizes.tcl check-rings check-structure
	signoff run signoff/edges.toml --only drc,lvs

# Gate and drain wiring capacitance of the pairs, for doc/primitives.rst
pair-caps: cells
	$(MAKE) BUILD=build/edges HONWICK_SIZES=lib/edge_sizes.tcl cells
	HONWICK_BUILD=$(BUILD) $(MAGIC_RUN) characterise/pair_caps.tcl $(PAIRS)
	HONWICK_BUILD=build/edges $(MAGIC_RUN) characterise/pair_caps.tcl \
		$(shell tclsh lib/cell_names.tcl lib/edge_sizes.tcl pair)

# The op-amp's netlist as signoff extracts it, which the benches simulate.
# signoff's configuration reads the layout from build/ whatever BUILD is.
EXTRACTED = build/extracted/miller_opamp.spice

$(EXTRACTED): build/spice/miller_opamp.spice build/mag/miller_opamp.mag signoff/miller_opamp.toml
	signoff extract signoff/miller_opamp.toml miller_opamp

# Wiring capacitance of the op-amp's signal nets, for doc/opamp_wiring.rst
opamp-caps: $(EXTRACTED)
	HONWICK_BUILD=build $(MAGIC_RUN) characterise/opamp_caps.tcl $(EXTRACTED)

# Device tables at every MOS corner and temperature, one ngspice run each,
# committed in sizing/tables. The kit is no prerequisite that make can see,
# so make tables always runs all nine.
SIZING_RUNS := $(foreach corner,tt ss ff,$(foreach temp,m40 27 125,$(corner)_$(temp)))
SIZING_TABLES := $(SIZING_RUNS:%=sizing/tables/nmos_%.tbl.gz)

sizing/tables/nmos_%.tbl.gz sizing/tables/pmos_%.tbl.gz: FORCE
	tclsh sizing/tables.tcl $(subst _, ,$*)

FORCE:

tables: $(SIZING_TABLES)

# The tt, 27 C tables made afresh in build/sizing against the committed ones
tables-check:
	tclsh sizing/tables.tcl tt 27 build/sizing
	tclsh sizing/compare_tables.tcl sizing/tables/nmos_tt_27.tbl.gz build/sizing/nmos_tt_27.tbl.gz \
		sizing/tables/pmos_tt_27.tbl.gz build/sizing/pmos_tt_27.tbl.gz

# The hand design with its budgets, and the gain study, from the committed tables
sizing:
	mkdir -p build/sizing
	tclsh sizing/opamp.tcl > build/sizing/report.txt
	tclsh sizing/opamp.tcl study > build/sizing/study.txt
	cat build/sizing/report.txt

# 200 fixed-seed mismatch samples of the extracted op-amp, not run by CI: the
# yield bench at both slow 1.08 V corners, counted by sizing/yield.tcl, and the
# offset at tt. signoff sim extracts the layout itself.
MC200 = build/mc200
MC200_JOBS ?= 3

mc200: opamp
	signoff sim signoff/miller_opamp.toml yield --corner ss_1v08_cold,ss_1v08_hot \
		--samples 200 -j $(MC200_JOBS) --out $(MC200)/yield
	signoff sim signoff/miller_opamp.toml offset --corner tt --samples 200 -j $(MC200_JOBS) \
		--out $(MC200)/offset
	PYTHON_EXE=$(PYTHON) tclsh sizing/yield.tcl runs $(MC200)/yield
	tclsh sizing/offset.tcl $(MC200)/offset tt

test: all $(EXTRACTED)
	$(MAGIC_RUN) tests/run.tcl

clean:
	rm -rf $(BUILD) benches/.spiceinit
