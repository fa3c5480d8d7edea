# Current conveyor build

CELLS := bias ota follower standing_source mirror_n mirror_p swap_driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := mirror_n mirror_p swap_driver
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GAIN_RUNS := build/signoff/conveyor.sim.gain/spec/gain

.PHONY: all netlists layouts pictures test pytest signoff gain clean

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(GDS)

# Netlist one leaf cell
# xschem needs $HOME/.xschem, and runs started together need the in-memory undo store.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Draw one cell
# Each script places the kit's device generators, paints its wires and writes CELL.gds in
# the folder that Magic runs in.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "Magic wrote no GDS for $<"; exit 1; }

# Pictures of the drawn cells for the documents
pictures: layouts
	@for cell in $(LAYOUTS); do \
	  LAYOUT_GDS=build/layout/$$cell.gds LAYOUT_PNG=doc/$$cell.png klayout -zz -r scripts/layout_png.py || exit 1; \
	done

test: pytest signoff

pytest: netlists
	python3 -m pytest -q tests

signoff: netlists layouts
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Main job: gain error at +-100 nA, typical corner, and a plot of one run
gain: netlists
	signoff sim signoff/conveyor.toml gain --corner tt --samples 0 --at vout=0.8
	python3 scripts/plot_gain.py --dir $(GAIN_RUNS)/tt_iin_1e-07_vout_0.8 --output $(CURDIR)/doc/gain_tt.png

clean:
	rm -rf build spec
