# gribuf build: netlists from the xschem leaf cells, the logic for d_cosim, and the hand-run block decks

KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := ota bias tgate dac6 strongarm lsup lsdn
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNER   ?= tt
IVERILOG ?= iverilog
VVP      ?= vvp
BLOCKS   := benches/blocks.toml

# the corner crossings, each bench once at each corner
CROSSING_CORNERS ?= slow_hot_low fast_hot_low fast_cold_high ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES ?= pm_reset pm_integrate settle local_loops tgate_charge dac6_linearity dac6_startup comparator lsup_delay lsdn_delay

.PHONY: all kit netlists rtl probe-core check-rtl block crossings mismatch test plots clean model-defaults

all: netlists rtl probe-core

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -d "$(KIT)/libs.tech/ngspice/osdi" || { echo "error: the kit has no compiled ngspice models"; exit 1; }

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and several at once need the undo buffer in memory
$(BUILD)/xschem/%.spice: xschem/%.sch | kit
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }
	@if [ -f spice/loads/$*.spice ]; then \
	    awk -v loads=spice/loads/$*.spice '/^\.ends/ { while ((getline line < loads) > 0) print line; found = 1 } { print } \
	        END { exit !found }' $@ > $@.loaded && mv $@.loaded $@ || { echo "error: no .ends in $@"; rm -f $@ $@.loaded; exit 1; }; \
	fi

# Cells not yet drawn carry estimated internal wire loads, which go inside the subcircuit. A drawn
# cell loses its file here, since its extraction has the real ones.
LOADED := $(basename $(notdir $(wildcard spice/loads/*.spice)))
$(LOADED:%=$(BUILD)/xschem/%.spice): $(BUILD)/xschem/%.spice: spice/loads/%.spice

# gribuf_core with its main loop broken at the OTA's inverting input, for the loop and noise decks
probe-core: $(BUILD)/spice/gribuf_core_probe.spice

$(BUILD)/spice/gribuf_core_probe.spice: spice/gribuf_core.spice benches/local_loops.py
	@mkdir -p $(@D)
	python3 benches/local_loops.py core $< > $@.tmp
	mv $@.tmp $@

rtl: $(BUILD)/rtl/gribuf_ctrl.vvp

$(BUILD)/rtl/gribuf_ctrl.vvp: rtl/gribuf_ctrl.sv
	@command -v $(IVERILOG) >/dev/null || { echo "error: Icarus Verilog ($(IVERILOG)) is not installed"; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# the logic bench around the model and the reset test, as the logic bench of sign-off runs them
check-rtl:
	@mkdir -p $(BUILD)/rtl/check
	SIGNOFF_DIR=$(abspath $(BUILD)/rtl/check) bash benches/logic.sh tb/gribuf_tb.sv tb/gribuf_reset_tb.sv \
	    $(IVERILOG) $(VVP) 120 | tee $(BUILD)/rtl/check/figures.txt
	@grep -qx 'failures = 0' $(BUILD)/rtl/check/figures.txt
	@grep -qx 'unknown_outputs = 0' $(BUILD)/rtl/check/figures.txt

# one block deck at one corner, by hand: make block DECK=benches/blocks/tgate_ron.sp CORNER=slow
block: netlists rtl
	@test -n "$(DECK)" || { echo "error: give the deck, as in DECK=benches/blocks/tgate_ron.sp"; exit 1; }
	@test -f "$(DECK)" || { echo "error: no deck $(DECK)"; exit 1; }
	signoff sim $(BLOCKS) $(basename $(notdir $(DECK))) --corner $(CORNER)

# Each run gets an output folder of its own, because signoff sim empties its folder first. The
# runs go in parallel, one thread each, in both views: every block as its schematic, and the OTA
# drawn and extracted. A failed run does not stop the others, and the target fails once all have run.
CROSSING_VIEWS ?= schematic extracted
CROSSING_RUNS := $(foreach view,$(CROSSING_VIEWS),$(foreach bench,$(CROSSING_BENCHES),\
    $(foreach corner,$(CROSSING_CORNERS),$(BUILD)/crossings/$(view)/$(bench).$(corner).log)))

crossings: netlists rtl layout
	@rm -rf $(BUILD)/crossings
	@$(MAKE) --no-print-directory -k -j $$(nproc) $(CROSSING_RUNS) || \
	    { echo "error: these runs failed, see $(BUILD)/crossings:"; ls $(BUILD)/crossings/*/*.failed; exit 1; }
	python3 doc/tables/crossings.py $(BUILD)/crossings > $(BUILD)/crossings/table.rst
	@echo "the corners record's table is in $(BUILD)/crossings/table.rst"

$(BUILD)/crossings/%.log:
	@mkdir -p $(@D)
	@view=$(*D); run=$(*F); bench=$${run%.*}; corner=$${run##*.}; \
	case $$view in schematic) config=$(BLOCKS) ;; extracted) config=benches/blocks_drawn.toml ;; \
	    *) echo "error: no view $$view"; exit 1 ;; esac; \
	echo "signoff sim $$config $$bench --corner $$corner"; \
	if signoff sim $$config $$bench --corner $$corner -j 1 --out $(BUILD)/crossings/$$view/$$run \
	    > $@.part 2>&1; then mv $@.part $@; else mv $@.part $(BUILD)/crossings/$*.failed; exit 1; fi

clean:
	rm -rf $(BUILD)

test: all
	tests/run

# The logic on the kit's standard cells for the power deck, converted from the final netlist of
# one run of the stock flow, the same script that the flow bench runs, stopped before the DRC and
# timing that only the flow bench reads
STDCELL      := $(KIT)/libs.ref/sg13g2_stdcell
LOGIC        := $(BUILD)/logic
FLOW_NETLIST := $(LOGIC)/work/results/ihp-sg13g2/gribuf_ctrl/base/6_final.v

.PHONY: logic
all: logic
logic: $(LOGIC)/gribuf_ctrl.spice

$(FLOW_NETLIST): rtl/gribuf_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) | kit
	@mkdir -p $(LOGIC)
	SIGNOFF_DIR=$(abspath $(LOGIC)) flow/run.sh size > $(LOGIC)/figures.txt || { rm -f $@; exit 1; }
	@test -s $@ || { echo "error: the flow wrote no $@"; exit 1; }

$(LOGIC)/gribuf_ctrl.spice: $(FLOW_NETLIST) flow/netlist_spice.py rtl/gribuf_ctrl.sv
	python3 flow/netlist_spice.py $< --rtl rtl/gribuf_ctrl.sv --cells $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --models $(STDCELL)/verilog/sg13g2_stdcell.v -o $@ || { rm -f $@; exit 1; }

# Datasheet plots, each from a simulation at tt, the INL curve from make linearity's tables, and
# the schematics, which xschem draws as SVG without a display. The PNGs under doc/plots are
# committed.
PLOTS := $(BUILD)/plots
plots: netlists rtl layout
	@test -f $(LINEARITY)/tt.txt || { echo "error: run make linearity first"; exit 1; }
	signoff sim $(BLOCKS) readout_wave --corner tt --out $(PLOTS)/readout_wave
	for bench in settle pm_reset pm_integrate noise; do \
	    signoff sim signoff/gribuf.toml $$bench --corner tt --out $(PLOTS)/$$bench || exit 1; \
	done
	python3 doc/plots/plot_readout.py $(PLOTS)/readout_wave/spec/readout_wave/tt/readout_wave.txt doc/plots/readout.png
	python3 doc/plots/plot_curves.py \
	    --settle $(PLOTS)/settle/spec/settle/tt/settle_error.txt doc/plots/settling.png \
	    --loop "reset, refresh on=$(PLOTS)/pm_reset/spec/pm_reset/tt/loop_reset_rfsh_on.txt" \
	           "reset, refresh off=$(PLOTS)/pm_reset/spec/pm_reset/tt/loop_reset_rfsh_off.txt" \
	           "integrating=$(PLOTS)/pm_integrate/spec/pm_integrate/tt/loop_integrate.txt" \
	    --loop-png doc/plots/loop_gain.png \
	    --noise $(PLOTS)/noise/spec/noise/tt_temp_85/noise_density.txt doc/plots/noise.png \
	    --inl $(foreach corner,$(LINEARITY_CORNERS),"$(corner)=$(LINEARITY)/$(corner).txt") \
	    --inl-png doc/plots/inl.png
	$(PYTHON_EXE) doc/plots/plot_layout.py $(BUILD)/layout/ota.gds doc/plots/ota_layout.png
	@mkdir -p $(BUILD)/home/.xschem
	for cell in ota strongarm; do \
	    HOME=$(abspath $(BUILD)/home) xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	        --command "xschem print svg $(PLOTS)/$$cell.svg $$(test $$cell = ota && echo 3400 1560 || echo 2600 1300)" \
	        xschem/$$cell.sch && \
	    python3 doc/plots/flatten_svg.py $(PLOTS)/$$cell.svg $(PLOTS)/$$cell.flat.svg && \
	    magick $(PLOTS)/$$cell.flat.svg -background white -flatten -trim +repage -bordercolor white \
	        -border 20 -dither None -colors 64 PNG8:doc/plots/$${cell}_schematic.png || exit 1; \
	done

# The model's defaults are its fit at tt, and model/gribuf_model_defaults.svh is generated here and
# committed.
model-defaults: netlists rtl layout
	signoff sim signoff/gribuf.toml model --corner tt --out $(BUILD)/model-defaults
	python3 benches/model.py defaults $(BUILD)/model-defaults/spec/model/tt/gribuf_model.params \
	    model/gribuf_model_defaults.svh --corner tt

# Linearity from the model over 201 levels at each corner, each fitted by one run of the model
# bench. doc/linearity.rst is generated here and committed.
LINEARITY := $(BUILD)/linearity
LINEARITY_CORNERS ?= tt slow fast
.PHONY: linearity
linearity: netlists rtl layout
	@mkdir -p $(LINEARITY)
	signoff sim signoff/gribuf.toml model -j 3 --out $(LINEARITY)/fit
	for corner in $(LINEARITY_CORNERS); do \
	    python3 benches/model.py linearity $(LINEARITY)/fit/spec/model/$$corner/gribuf_model.params \
	        $(LINEARITY)/$$corner.txt --levels 201 --dir $(LINEARITY)/$$corner || exit 1; \
	done
	python3 benches/model.py report $(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(LINEARITY)/$(corner).txt) \
	    > $(LINEARITY)/linearity.rst
	cp $(LINEARITY)/linearity.rst doc/linearity.rst

# OTA layout, drawn by layout/ota.tcl from the kit's device generators. Magic leaves EXTBlock and
# nSD out of its rhigh resistors, so rhigh_marks.py adds them to the GDS. A script error leaves
# no GDS behind, which fails the target.
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
all: layout
layout: $(BUILD)/layout/ota.gds

$(BUILD)/layout/ota.gds: layout/ota.tcl layout/rhigh_marks.py | kit
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > $(BUILD)/layout/ota.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/ota.log; echo "error: layout/ota.tcl wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py $@

# class AB stage over mismatch, outside CI: settle and power at 30 seeds at tt and slow
mismatch: netlists rtl layout
	signoff sim benches/mismatch.toml settle power --samples 30 -j $$(nproc) --out $(BUILD)/mismatch

# Trimmed offset over temperature, outside CI: the power-up trim at 27 C, then the offset at the
# code found at 0 and 85 C, over 30 seeds at tt with the drawn OTA, and each seed's drift
DRIFT         := $(BUILD)/drift
DRIFT_SAMPLES := 30
DRIFT_JOBS    ?= $(shell nproc)
.PHONY: trim-drift
trim-drift: netlists rtl layout held-logic
	signoff sim benches/drift.toml trim_drift --corner tt --samples $(DRIFT_SAMPLES) -j $(DRIFT_JOBS) --out $(DRIFT)
	python3 benches/drift_table.py $(DRIFT) --samples $(DRIFT_SAMPLES)

# The drift deck's runs after its search hold the logic at the code found, through one model for
# each code, which this writes.
HELD_LOGIC := $(BUILD)/benches/held_logic.inc
.PHONY: held-logic
all: held-logic
held-logic: $(HELD_LOGIC)

$(HELD_LOGIC): benches/held_logic.py
	@mkdir -p $(@D)
	python3 benches/held_logic.py > $@.tmp
	mv $@.tmp $@
