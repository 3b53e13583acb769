# Tupra build

PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHON

CELLS = $(basename $(notdir $(wildcard cells/*.tcl)))
PACKAGE = $(wildcard tupra/*.tcl)
GDS = $(CELLS:%=build/gds/%.gds)
VIEWS = $(foreach cell,$(CELLS),$(addprefix build/views/$(cell),.spice .sym .sch))
RINGED = $(basename $(notdir $(shell grep -l '^ring {' cells/*.tcl)))
BLOCKS = $(notdir $(wildcard blocks/*))
BLOCK_GDS = $(BLOCKS:%=build/gds/%.gds)
BLOCK_NETLISTS = $(BLOCKS:%=build/blocks/%.spice)
BENCHES = $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))
NETLIST = $(PYTHON) scripts/xschem_netlist.py
MERGED_CELLS = uwb_timing uwb_gate
MERGED = $(MERGED_CELLS:%=build/merged/%.spice)

.PHONY: all layout views-built views block block-netlist benches merged instances test check-pending check-rings check-footprint check-one-cell clean

all: layout views-built block block-netlist benches merged instances

layout: $(GDS)

views-built: $(VIEWS)

# Magic writes rppd without EXTBlock, so add it to the GDS
build/gds/%.gds: cells/%.tcl $(PACKAGE) scripts/magic_build.tcl scripts/extblock.py
	@mkdir -p build/log
	TUPRA_CELL=$< $(MAGIC) scripts/magic_build.tcl < /dev/null > build/log/$*.magic.log 2>&1 \
		|| { grep -h '^tupra' build/log/$*.magic.log; exit 1; }
	@grep -h '^tupra' build/log/$*.magic.log
	$(PYTHON) scripts/extblock.py $@ || { rm -f $@; exit 1; }

block: $(BLOCK_GDS)

# The block places the gate-drive cell
build/gds/uwb_timing.gds: build/gds/uwb_gate.gds
build/blocks/uwb_timing.spice: blocks/uwb_gate/uwb_gate.sym

# Blocks read the built cells from build/mag, relative to the project's root
$(BLOCK_GDS): build/gds/%.gds: blocks/%/floorplan.tcl $(GDS) $(PACKAGE) scripts/magic_block.tcl scripts/extblock.py
	@mkdir -p build/log
	TUPRA_BLOCK=$< $(MAGIC) scripts/magic_block.tcl < /dev/null > build/log/$*.magic.log 2>&1 \
		|| { grep -h '^tupra' build/log/$*.magic.log; exit 1; }
	@grep -h '^tupra' build/log/$*.magic.log
	$(PYTHON) scripts/extblock.py $@ || { rm -f $@; exit 1; }

build/views/%.spice build/views/%.sym build/views/%.sch: cells/%.tcl $(PACKAGE) scripts/views.tcl
	tclsh scripts/views.tcl build/views $<

# Netlist the block's own level from its schematic
.SECONDEXPANSION:
# The cells' subcircuits stay out, so sign-off and LVS take them from the cells' own netlists.
block-netlist: $(BLOCK_NETLISTS)

build/blocks/%.spice: blocks/$$*/$$*.sch $(wildcard views/*.sym) xschemrc scripts/xschem_netlist.py
	$(NETLIST) --subckt $< $@

# Netlist the testbenches into plain ngspice decks
benches: $(BENCHES)

build/benches/%.spice: benches/%.sch blocks/uwb_timing/uwb_timing.sym xschemrc scripts/xschem_netlist.py
	$(NETLIST) $< $@

# Merge the parallel fingers of signoff's own extraction, which the benches simulate
# The -D options clear the configuration's merged netlists, so that signoff
# extract writes Magic's extraction rather than handing those back.
merged: $(MERGED)

$(MERGED) &: $(BLOCK_GDS) $(GDS) $(BLOCK_NETLISTS) $(VIEWS) signoff/uwb_timing.toml scripts/merge_fingers.py
	signoff extract signoff/uwb_timing.toml -D timing_merged= -D gate_merged= $(MERGED_CELLS)
	for cell in $(MERGED_CELLS); do \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# Count the device instances of every cell and block beside its area
instances: $(MERGED) $(GDS)
	signoff extract signoff/uwb_timing.toml -D timing_merged= -D gate_merged= $(CELLS)
	$(PYTHON) scripts/instances.py --out build/instances.txt --footprint build/footprint --extracted build/extracted \
		$(MERGED:%=--merged %) $(CELLS) $(MERGED_CELLS)

# Copy the built views for committing
views: views-built
	@mkdir -p views
	cp $(VIEWS) views/

test: all
	tests/run
	$(MAKE) --no-print-directory check-pending check-rings check-footprint check-one-cell
	signoff run signoff/uwb_timing.toml

check-pending: block
	$(PYTHON) scripts/check_pending.py

check-rings: layout block
	$(PYTHON) rules/guard_ring.py $(RINGED:%=build/gds/%.gds) $(BLOCK_GDS)

check-footprint: layout block
	$(PYTHON) scripts/footprint.py $(CELLS:%=build/footprint/%.tcl) $(BLOCKS:%=build/footprint/%.tcl)

check-one-cell: all
	$(PYTHON) scripts/one_cell.py views build/mag

clean:
	rm -rf build
