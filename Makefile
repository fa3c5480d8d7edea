# Current conveyor build

CELLS := bias ota follower standing_source mirror_n mirror_p swap_driver enable_delay
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := mirror_n mirror_p swap_driver
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GAIN_RUNS := build/signoff/conveyor.sim.gain/spec/gain

.PHONY: all netlists layouts pictures test pytest signoff gain curves electrode-range clean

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

# Sequencer flow
# Any change to its inputs reruns the flow from synthesis, because the stock flow tracks
# neither its configuration nor its hooks. The tools run inside build/flow, so that files they
# leave in their working folder stay out of the source tree.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sequencer/base
FLOW_INPUTS := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc $(wildcard flow/*.tcl)

.PHONY: flow

flow: $(FLOW_WORK)/sequencer.spice

$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) finish
	@test -s $@ || { echo "the flow wrote no routed netlist"; exit 1; }

# Write the routed sequencer as kit cells
$(FLOW_WORK)/sequencer.spice: $(FLOW_RESULTS)/6_final.v scripts/routed_spice.py
	python3 scripts/routed_spice.py --verilog $< --def $(FLOW_RESULTS)/6_final.def \
	  --ports "pd swap_clk connect swap" --output $@

test: pytest signoff

pytest: netlists flow
	python3 -m pytest -q tests

signoff: netlists layouts flow
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Main job: gain error at +-100 nA, typical corner, and a plot of one run
gain: netlists layouts flow
	signoff sim signoff/conveyor.toml gain --corner tt --samples 0 --at vout=0.8
	python3 scripts/plot_gain.py --dir $(GAIN_RUNS)/tt_iin_1e-07_vout_0.8 --output $(CURDIR)/doc/gain_tt.png

# Datasheet curves at the typical corner, nominal devices
PSRR_RUNS := build/signoff/conveyor.sim.psrr/spec/psrr
NOISE_RUNS := build/signoff/conveyor.sim.noise/spec/noise
WAKEUP_RUNS := build/signoff/conveyor.sim.wakeup/spec/wakeup

curves: netlists layouts flow
	signoff sim signoff/conveyor.toml psrr --corner tt --samples 0 -j 2
	signoff sim signoff/conveyor.toml noise --corner tt --samples 0 -j 2
	signoff sim signoff/conveyor.toml wakeup --corner tt --samples 0 -j 2
	python3 scripts/plot_curves.py psrr --output doc/psrr_tt.png \
	  $(PSRR_RUNS)/tt_iin_1e-07 $(PSRR_RUNS)/tt_iin_-1e-07 $(PSRR_RUNS)/tt_iin_1e-08
	python3 scripts/plot_curves.py noise --output doc/noise_tt.png $(NOISE_RUNS)/tt_iin_1e-08
	python3 scripts/plot_curves.py wakeup --output doc/wakeup_tt.png \
	  $(WAKEUP_RUNS)/tt_iin_1e-07 $(WAKEUP_RUNS)/tt_iin_-1e-07

# Long records of the model at the typical corner
# Each target takes the model's parameters from its own model bench run and keeps its transistor
# runs in build/records, away from the run that make gain plots. The gain bench exits 1 because
# its 1 nA points miss the +-100 nA rows, so that exit is let through, and the script fails on
# any current that the values table lacks.
RECORDS := build/records
SWEEP_CURRENTS := 1e-9,-1e-9,1e-8,-1e-8,1e-7,-1e-7,3.5e-7,-3.5e-7

.PHONY: sweep cv

sweep: netlists layouts flow
	rm -rf $(RECORDS)/sweep
	signoff sim signoff/conveyor.toml model --corner tt --samples 0 --out $(RECORDS)/sweep/model
	signoff sim signoff/conveyor.toml gain --corner tt --samples 0 -j 2 --at iin=$(SWEEP_CURRENTS) \
	  --at vout=0.8 --out $(RECORDS)/sweep/gain || test $$? -eq 1
	python3 scripts/model_records.py sweep --run "make sweep" --jobs 2 \
	  --parameters $(RECORDS)/sweep/model/spec/model/tt/model_parameters.txt \
	  --transistors $(RECORDS)/sweep/gain/spec/values.csv --out $(RECORDS)/sweep/runs \
	  --csv doc/gain_sweep.csv --plot doc/gain_sweep.png

cv: netlists layouts flow
	rm -rf $(RECORDS)/cv
	signoff sim signoff/conveyor.toml model --corner tt --samples 0 --out $(RECORDS)/cv/model
	signoff sim signoff/conveyor.toml crossing --corner tt --samples 0 --out $(RECORDS)/cv/crossing
	python3 scripts/model_records.py cv --run "make cv" --jobs 2 \
	  --parameters $(RECORDS)/cv/model/spec/model/tt/model_parameters.txt \
	  --transistors $(RECORDS)/cv/crossing/spec/values.csv --out $(RECORDS)/cv/runs \
	  --csv doc/cv_crossing.csv --plot doc/cv.png

# Electrode range of the wake-up and loop rows, nominal devices
# One signoff sim runs at a time on two cores, and the whole grid takes over an hour.
electrode-range: netlists layouts flow
	python3 scripts/electrode_range.py --jobs 2 --out build/electrode_range --table doc/electrode_range.csv

clean:
	rm -rf build spec
