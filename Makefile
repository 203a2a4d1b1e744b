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

PAIRS = pair_n_small pair_n_medium pair_n_large pair_p_small pair_p_medium pair_p_large
RINGS = ring_psub_small ring_psub_medium ring_psub_large \
        ring_nwell_small ring_nwell_medium ring_nwell_large
CELLS = $(PAIRS) $(RINGS)

EDGE_PAIRS = edge_pair_n_min edge_pair_p_min edge_pair_n_max edge_pair_p_rows \
             edge_pair_n_grid edge_pair_p_grid edge_pair_n_wide
EDGE_RINGS = edge_ring_psub_min edge_ring_psub_max edge_ring_nwell_min edge_ring_nwell_grid

LAYOUTS = $(CELLS:%=$(BUILD)/mag/%.mag)
NETLISTS = $(CELLS:%=$(BUILD)/spice/%.spice)

.PHONY: all cells spiceinit signoff test check-rings edges clean

all: cells spiceinit

cells: $(LAYOUTS) $(NETLISTS)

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

signoff: all check-rings
	signoff run signoff/primitives.toml

# The primitives at the edges of their parameter ranges, for drc and lvs
edges:
	$(MAKE) BUILD=build/edges HONWICK_SIZES=lib/edge_sizes.tcl \
		PAIRS="$(EDGE_PAIRS)" RINGS="$(EDGE_RINGS)" check-rings
	signoff run signoff/edges.toml --only drc,lvs

test: all
	$(MAGIC_RUN) tests/run.tcl

clean:
	rm -rf $(BUILD) benches/.spiceinit
