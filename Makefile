export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS = tdc_stage tdc_latch
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all cells netlist layout size size-check signoff test unit-tests pending env-check clean hand-step latch-hold trim-plot

SPEC = spec/tdc16.spec

all: cells size


cells: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

env-check:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no $(PDK) under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# xschem quits silently without a ~/.xschem and HOME can be empty in CI, so it
# gets a home of its own. top_is_subckt writes the cell as a .subckt in the pin
# order of its symbol, and sed swaps the absolute sch_path for a generator line.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc sizing/tdc16.tcl | env-check
	@mkdir -p build/netlist build/xschem/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@sed -i '1s|^\*\* sch_path: .*|** netlisted by xschem from $<|' $@

build/gds/%.gds: layout/%.tcl layout/lib.tcl sizing/tdc16.tcl | env-check
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@# magic exits 0 after an error in its script, so read the log as well
	@! grep -B2 -A2 "^Error parsing" build/gds/$*.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.magic.log; echo "magic wrote no GDS for $*"; exit 1; }

# stage characterisation at every corner and sample of the spec, into build/size
size: netlist
	tclsh cusvern/cusvern.tcl size $(SPEC)

size-check:
	tclsh cusvern/cusvern.tcl size $(SPEC) --check

signoff: cells
	signoff run signoff/tdc16.toml

# slope and threshold for the hand check of the unit step, on the extracted stage
hand-step: cells
	signoff extract signoff/tdc16.toml tdc_stage
	@mkdir -p build/hand_step
	cp build/extracted/tdc_stage.spice build/netlist/tdc_latch.spice build/hand_step/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/hand_step/
	cd build/hand_step && ngspice -b ../../benches/hand_step.sp > hand_step.log 2>&1
	@! grep -i "error" build/hand_step/hand_step.log
	@grep -E "^(slope_ps_per_ff|unit_vth_v)" build/hand_step/hand_step.log

# Q of the latch alone after its clock falls and after a narrow data pulse
latch-hold: build/netlist/tdc_latch.spice
	@mkdir -p build/latch_hold
	cp build/netlist/tdc_latch.spice benches/latch_hold.sp build/latch_hold/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/latch_hold/
	echo "set num_threads=1" >> build/latch_hold/.spiceinit
	cd build/latch_hold && ngspice -b latch_hold.sp > latch_hold.log 2>&1 || { tail -5 latch_hold.log; exit 1; }
	@! grep -i "error" build/latch_hold/latch_hold.log
	@grep -E "^q_[ab]_" build/latch_hold/latch_hold.log

# stage skew against code at every corner, from the last signoff run
TRIM_RUNS = build/signoff/tdc16/spec/trim
CORNERS = tt slow fast fast_hot sf fs
trim-plot:
	@mkdir -p build/plots
	tclsh benches/trim_plot.tcl build/plots/trim_skew.svg 10 $(foreach corner,$(CORNERS),$(corner)=$(TRIM_RUNS)/$(corner)/trim_steps.csv)
	@echo "wrote build/plots/trim_skew.svg"

pending:
	@echo "signoff/pending:"; cat signoff/pending

unit-tests: netlist
	tclsh tests/run.tcl

test: unit-tests cells
	signoff run signoff/tdc16.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
