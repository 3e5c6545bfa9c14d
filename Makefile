export PDK := ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# Relative paths are taken from the top of the repository, where make -C puts
# every recipe, so a caller in another folder can pass either kind.
SIZING ?= sizing/tdc16.tcl
NETLIST_DIR ?= build/netlist
netlist_dir := $(patsubst %/,%,$(NETLIST_DIR))
sizing_path := $(abspath $(SIZING))

CELLS = tdc_stage tdc_latch
NETLISTS = $(CELLS:%=$(netlist_dir)/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
DECKS = build/benches/trim.sp

.PHONY: all cells netlist layout decks size size-check search recovery-pause prove prove-short signoff test unit-tests pending env-check clean hand-step latch-hold widen-check latch-bench latch-extracted latch-resolution trim-plot FORCE

SPEC = spec/tdc16.spec

all: cells size


cells: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

decks: $(DECKS)

env-check:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no $(PDK) under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# Every output folder keeps a copy of the sizing that it was built from, and
# the copy is rewritten only when the text differs. Outputs depend on the copy,
# so that switching SIZING to a file with an older date still rebuilds them.
%/sizing.used: FORCE
	@test -f "$(sizing_path)" || { echo "no sizing file at $(SIZING)"; exit 1; }
	@mkdir -p $(@D)
	@cmp -s "$(sizing_path)" $@ || cp "$(sizing_path)" $@

FORCE:

# xschem quits silently without a ~/.xschem and HOME can be empty in CI, so it
# gets a home of its own. top_is_subckt writes the cell as a .subckt in the pin
# order of its symbol, and sed swaps the absolute sch_path for a generator line.
XSCHEM = CUSVERN_SIZING="$(sizing_path)" HOME=$(abspath $(netlist_dir))/xschem \
  xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(netlist_dir)

# xschem cannot size a bus from trim_n, so the stage is netlisted from a copy
# with its banks retyped and its skew units added
$(netlist_dir)/tdc_stage.spice: xschem/tdc_stage.sch xschem/tdc_stage.sym xschem/stage_banks.tcl cusvern/sizing.tcl \
  xschem/xschemrc $(netlist_dir)/sizing.used | env-check
	@mkdir -p $(netlist_dir)/xschem/.xschem
	@rm -f $@
	tclsh xschem/stage_banks.tcl $(SIZING) $(netlist_dir)/xschem
	$(XSCHEM) -N tdc_stage.spice $(netlist_dir)/xschem/tdc_stage.sch
	@test -s $@ || { echo "xschem wrote no netlist for tdc_stage"; exit 1; }
	@sed -i '1s|^\*\* sch_path: .*|** netlisted by xschem from xschem/tdc_stage.sch through xschem/stage_banks.tcl, sizing $(SIZING)|' $@

$(netlist_dir)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(netlist_dir)/sizing.used | env-check
	@mkdir -p $(netlist_dir)/xschem/.xschem
	@rm -f $@
	$(XSCHEM) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@sed -i '1s|^\*\* sch_path: .*|** netlisted by xschem from $<, sizing $(SIZING)|' $@

build/gds/%.gds: layout/%.tcl layout/lib.tcl build/gds/sizing.used | env-check
	@mkdir -p build/gds
	@rm -f $@
	CUSVERN_SIZING="$(sizing_path)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.magic.log 2>&1 || { tail -20 build/gds/$*.magic.log; exit 1; }
	@# magic exits 0 after an error in its script, so read the log as well
	@! grep -B2 -A2 "^Error parsing" build/gds/$*.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.magic.log; echo "magic wrote no GDS for $*"; exit 1; }

# the trim bench, one enable source for every unit of the sizing
build/benches/trim.sp: benches/trim_deck.tcl build/benches/sizing.used
	@rm -f $@
	tclsh benches/trim_deck.tcl $(SIZING) > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# The sizing of the spec: characterisation, selection and direct runs in
# build/size, and the sizing file sizing/NAME.tcl with its coverage table.
# It builds its own netlists.
size: env-check
	tclsh cusvern/cusvern.tcl size $(SPEC)

size-check:
	tclsh cusvern/cusvern.tcl size $(SPEC) --check

# the conversion after a 1 us pause against the line deck's from the
# operating point, every stage at +N at ss_cold, for runs/search.md
recovery-pause: env-check
	tclsh benches/recovery_pause.tcl tests/cases/search/search.spec $(SIZING) ss_cold build/recovery_pause

# the element search on the short search spec, outside CI (runs/search.md)
search: env-check
	tclsh cusvern/cusvern.tcl size tests/cases/search/search.spec --out build/search/search --sizing build/search/search.tcl

# the two proving runs of sizing/NAME.tcl, into build/prove
prove: env-check
	tclsh cusvern/cusvern.tcl prove $(SPEC)

# CI's short form of both proving runs, on the small spec and its sizing
SMALL = tests/cases/size/small
prove-short: env-check
	tclsh cusvern/cusvern.tcl prove $(SMALL).spec --sizing $(SMALL).tcl --out build/prove/small

# The post scripts start in the project's root, and under a fault in the root
# of a patched copy, so the sizing goes to them as given.
signoff: cells decks
	CUSVERN_SIZING="$(SIZING)" signoff run signoff/tdc16.toml

# slope and threshold for the hand check of the unit step, on the extracted stage
hand-step: cells
	signoff extract signoff/tdc16.toml tdc_stage
	@mkdir -p build/hand_step
	cp build/extracted/tdc_stage.spice build/netlist/tdc_latch.spice build/hand_step/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/hand_step/
	cd build/hand_step && ngspice -b ../../benches/hand_step.sp > hand_step.log 2>&1
	@! grep -i "error" build/hand_step/hand_step.log
	@grep -E "^(slope_ps_per_ff|unit_vth_v)" build/hand_step/hand_step.log

# Q of the latch alone at tt after its clocks fall with D high, and after
# data pulses that end after and before its capture edge
latch-hold: $(netlist_dir)/tdc_latch.spice
	@mkdir -p build/latch_hold
	cp $(netlist_dir)/tdc_latch.spice benches/latch_hold.sp build/latch_hold/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/latch_hold/
	echo "set num_threads=1" >> build/latch_hold/.spiceinit
	cd build/latch_hold && ngspice -b latch_hold.sp > latch_hold.log 2>&1 || { tail -5 latch_hold.log; exit 1; }
	@! grep -i "error" build/latch_hold/latch_hold.log
	@grep -E "^q_[abc]_" build/latch_hold/latch_hold.log

# Every case of the latch bench at every corner of the limits file, one run
# folder a corner, then the memory and energy searches, one run folder a
# search. signoff runs no bench that no spec row names, so the bench runs
# here and its own checks fail the target. Both parts run before it fails.
LATCH_NETLIST ?= $(netlist_dir)/tdc_latch.spice
LATCH_RUNS ?= build/latch_bench
latch-bench: $(netlist_dir)/tdc_stage.spice $(LATCH_NETLIST) | env-check
	status=0; \
	tclsh benches/latch_bench.tcl $(LIMITS) $(netlist_dir)/tdc_stage.spice $(LATCH_NETLIST) $(LATCH_RUNS) || status=1; \
	tclsh benches/latch_memory.tcl $(SPEC) $(LIMITS) $(netlist_dir)/tdc_stage.spice $(LATCH_NETLIST) $(LATCH_RUNS)/memory || status=1; \
	exit $$status

# The memory searches at tt on the extracted latch, beside the schematic
# stage, for the threshold against the schematic's
latch-extracted: cells
	@mkdir -p build/latch_extracted
	signoff extract signoff/tdc16.toml tdc_latch --out build/latch_extracted/signoff --to build/latch_extracted
	tclsh benches/latch_memory.tcl $(SPEC) $(LIMITS) $(netlist_dir)/tdc_stage.spice build/latch_extracted/tdc_latch.spice build/latch_extracted/memory tt

# Grants of the latch in the stage bench at ss_cold, tt and ff_hot, with and
# without its capture edge, and the threshold shift of a longer data-side
# input nmos at tt, for runs/latch-resolution.md
latch-resolution: $(netlist_dir)/tdc_stage.spice $(netlist_dir)/tdc_latch.spice | env-check
	status=0; \
	tclsh benches/latch_resolution.tcl resolve $(SPEC) $(netlist_dir)/tdc_stage.spice $(netlist_dir)/tdc_latch.spice build/latch_resolution/resolve || status=1; \
	tclsh benches/latch_resolution.tcl missized $(SPEC) $(netlist_dir)/tdc_stage.spice $(netlist_dir)/tdc_latch.spice build/latch_resolution/missized 0.3 0.5 0.7 0.715 0.725 1.0 || status=1; \
	exit $$status

# Stage skew against code at every corner of the locked limits, from the trim
# tables of the last signoff run, with the LSB of the spec
TRIM_RUNS = build/signoff/tdc16/spec/trim
LIMITS = signoff/tdc16.limits.toml
trim-plot: env-check
	@mkdir -p build/plots
	tclsh benches/trim_plot.tcl build/plots/trim_skew $(SPEC) $(LIMITS) $(TRIM_RUNS)

# The widening of one stage at tt from a hand-written deck, against
# widen_min_ps of the last signoff run. The extraction gets its own --out,
# because signoff empties the folder that it writes and the default is the
# sign-off run's own.
widen-check: cells
	@test -f $(TRIM_RUNS)/tt/post.log || { echo "no trim bench run at tt in $(TRIM_RUNS), run make signoff first"; exit 1; }
	@mkdir -p build/widen_check
	signoff extract signoff/tdc16.toml tdc_stage tdc_latch --out build/widen_check/signoff --to build/widen_check
	cp benches/widen_check.sp build/widen_check/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/widen_check/
	echo "set num_threads=1" >> build/widen_check/.spiceinit
	cd build/widen_check && ngspice -b widen_check.sp > widen_check.log 2>&1 || { tail -5 widen_check.log; exit 1; }
	@! grep -i "error" build/widen_check/widen_check.log
	tclsh benches/widen_check.tcl build/widen_check/widen_check.log $(TRIM_RUNS)/tt/post.log

pending:
	@echo "signoff/pending:"; cat signoff/pending

unit-tests: netlist
	tclsh tests/run.tcl

test: unit-tests prove-short latch-bench cells decks
	CUSVERN_SIZING="$(SIZING)" signoff run signoff/tdc16.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
