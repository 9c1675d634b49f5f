# gribuf build: netlists from the xschem leaf cells, the logic for d_cosim, and the hand-run block decks

KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := ota bias tgate dac6 strongarm lsup lsdn
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORNER   ?= tt
IVERILOG ?= iverilog
BLOCKS   := benches/blocks.toml

# the corner crossings, each bench once at each corner
CROSSING_CORNERS ?= slow_hot_low fast_hot_low fast_cold_high ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES ?= pm_reset pm_integrate settle local_loops tgate_charge dac6_linearity dac6_startup comparator lsup_delay lsdn_delay

.PHONY: all kit netlists rtl check-rtl block crossings mismatch test plots clean

all: netlists rtl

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

rtl: $(BUILD)/rtl/gribuf_ctrl.vvp

$(BUILD)/rtl/gribuf_ctrl.vvp: rtl/gribuf_ctrl.sv
	@command -v $(IVERILOG) >/dev/null || { echo "error: Icarus Verilog ($(IVERILOG)) is not installed"; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

check-rtl: $(BUILD)/rtl/gribuf_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/gribuf_ctrl_tb.log
	@grep -q '^logic bench: 0 failed' $(BUILD)/rtl/gribuf_ctrl_tb.log

$(BUILD)/rtl/gribuf_ctrl_tb.vvp: rtl/gribuf_ctrl.sv tb/gribuf_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# one block deck at one corner, by hand: make block DECK=benches/blocks/tgate_ron.sp CORNER=slow
block: netlists rtl
	@test -n "$(DECK)" || { echo "error: give the deck, as in DECK=benches/blocks/tgate_ron.sp"; exit 1; }
	@test -f "$(DECK)" || { echo "error: no deck $(DECK)"; exit 1; }
	signoff sim $(BLOCKS) $(basename $(notdir $(DECK))) --corner $(CORNER)

# Each run gets an output folder of its own, because signoff sim empties its folder first. A failed
# run does not stop the others, and the target fails once all have run.
crossings: netlists rtl
	@mkdir -p $(BUILD)/crossings
	@missed=; \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "signoff sim $(BLOCKS) $$bench --corner $$corner"; \
	        rm -rf $(BUILD)/crossings/$$bench.$$corner; \
	        signoff sim $(BLOCKS) $$bench --corner $$corner -j 1 --out $(BUILD)/crossings/$$bench.$$corner \
	            > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || missed="$$missed $$bench.$$corner"; \
	        cat $(BUILD)/crossings/$$bench.$$corner.log; \
	    done; \
	done; \
	test -z "$$missed" || { echo "error: these runs failed, see $(BUILD)/crossings:$$missed"; exit 1; }

clean:
	rm -rf $(BUILD)

test: all
	tests/run

# datasheet plot from the readout waveforms at tt; doc/plots/readout.png is committed
plots: netlists rtl layout
	signoff sim $(BLOCKS) readout_wave --corner tt
	python3 doc/plots/plot_readout.py $(BUILD)/signoff/blocks.sim.readout_wave/spec/readout_wave/tt/readout_wave.txt doc/plots/readout.png
	$(PYTHON_EXE) doc/plots/plot_layout.py $(BUILD)/layout/ota.gds doc/plots/ota_layout.png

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
