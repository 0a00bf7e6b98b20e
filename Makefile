# ---------------------------------------------------------------------------
# Makefile    Hoyvec build, simulation and sign-off
# ---------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SLOT_NS := 14

SETTLING_SLOT_NS := 40
SETTLING_ORDER   := 0 9 1 10 2 11 3 12 4 13 5 14 6 15 7 8 0

.PHONY: all pins model layout extract plots sim test test-measure signoff crossings record sweep band

all: pins model

# ---------------------------------------------------------------------------
# Generated bench parts
# ---------------------------------------------------------------------------

pins: benches/chain_pins.inc benches/compression_pins.inc benches/settling_pins.inc

benches/chain_pins.inc: benches/pins.tcl
	tclsh benches/pins.tcl $(SLOT_NS) 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 > $@

benches/compression_pins.inc: benches/pins.tcl
	tclsh benches/pins.tcl $(SLOT_NS) 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 > $@

# every step changes the conducting current by 11 to 19 units
benches/settling_pins.inc: benches/pins.tcl
	tclsh benches/pins.tcl $(SETTLING_SLOT_NS) $(SETTLING_ORDER) > $@

# ---------------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------------

OSDI := build/model/hoyvec.osdi

model: $(OSDI)

$(OSDI): model/hoyvec.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# every drawn block has its own script layout/NAME.tcl
BLOCKS  := $(patsubst layout/%.tcl,%,$(wildcard layout/hoyvec_*.tcl))
LAYOUT  := $(BLOCKS:%=build/layout/%.gds)
MACRO   := build/layout/hoyvec.gds

layout: $(LAYOUT) $(MACRO)

build/layout/%.gds: layout/%.tcl layout/draw.tcl circuits/%.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl
	test -s $@

build/layout/hoyvec_vm.gds: circuits/hoyvec_slice.spice

# the macro places the drawn blocks and writes its LEF beside its GDS
$(MACRO): layout/hoyvec.tcl layout/draw.tcl circuits/hoyvec.spice $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hoyvec.tcl
	test -s $@
	test -s build/layout/hoyvec.lef

# ---------------------------------------------------------------------------
# Extraction with merged fingers
# ---------------------------------------------------------------------------

EXTRACTED := $(BLOCKS:%=build/extracted_merged/%.spice) build/extracted_merged/hoyvec.spice
TOP       := build/top/hoyvec.spice

extract: $(EXTRACTED) $(TOP)

build/extracted_merged/%.spice: layout/extract.tcl build/layout/%.gds circuits/%.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl
	test -s $@

# top level of the benches, with the top-level wiring from the macro's
# extraction
$(TOP): benches/top.tcl circuits/hoyvec.spice $(EXTRACTED)
	tclsh benches/top.tcl circuits/hoyvec.spice build/extracted_merged $@

# datasheet plots from the recorded runs and the drawn core, not run in CI
plots: layout
	tclsh doc/plots.tcl

# ---------------------------------------------------------------------------
# Whole chain at typical
# ---------------------------------------------------------------------------

AC_LOG    := build/signoff/hoyvec.sim.ac/spec/ac/tt/post.log
CHAIN_LOG := build/signoff/hoyvec.sim.chain/spec/chain/tt/post.log

# gain (dB) and phase (deg) of each state at 2.44 GHz, small-signal and in the transient
sim: pins model layout extract
	signoff sim signoff/hoyvec.toml ac --corner tt --samples 0
	signoff sim signoff/hoyvec.toml chain --corner tt --samples 0
	@awk -F' = ' ' \
	    FILENAME ~ /ac/    { ac[$$1] = $$2 } \
	    FILENAME ~ /chain/ { chain[$$1] = $$2 } \
	    END { \
	        printf "%-6s %-4s %10s %10s %10s %10s\n", "state", "gain", "ac dB", "ac deg", "tran dB", "tran deg"; \
	        for (s = 0; s < 8; s++) for (g = 0; g < 2; g++) { \
	            level = g ? "min" : "max"; \
	            printf "%-6d %-4s %10.2f %10.1f %10.2f %10.1f\n", s, level, \
	                ac["gain_s" s "_" level "_db"], ac["phase_s" s "_" level "_deg"], \
	                chain["chain_s" s "_" level "_gain_db"], chain["chain_s" s "_" level "_phase_deg"] } }' \
	    $(AC_LOG) $(CHAIN_LOG)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test-measure: model
	tclsh tests/all.tcl

# signoff exits 0 on PASS and OPEN, 1 on FAIL, 2 on ERROR
signoff: pins model layout extract
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: test-measure signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Crossed corners, run by hand and recorded in runs/crossings.md
# ---------------------------------------------------------------------------

crossings: pins
	tclsh benches/crossings.tcl

# ---------------------------------------------------------------------------
# Sign-off results, run by hand and recorded in runs/signoff.md
# ---------------------------------------------------------------------------

record:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff || exit 1; \
	tclsh benches/record.tcl runs/signoff.md $$(( $$(date +%s) - start ))

# ---------------------------------------------------------------------------
# Model sweep and band curves, run by hand and recorded in runs/
# ---------------------------------------------------------------------------

SWEEP_OUT := build/sweep
BAND_OUT  := build/band

# every signed weight pair on the model, fitted at tt
sweep: pins model layout extract
	rm -rf $(SWEEP_OUT)
	signoff sim signoff/hoyvec.toml model --corner tt --out $(SWEEP_OUT)/fit
	tclsh benches/sweep.tcl $(SWEEP_OUT)/fit/spec/model/tt $(SWEEP_OUT)/run runs/sweep.csv runs/sweep.md

# gain and phase of the 16 settings across the band at tt, ss and ff
band: pins model layout extract
	rm -rf $(BAND_OUT)
	signoff sim signoff/hoyvec.toml ac --corner tt,ss,ff -j 3 --samples 0 --out $(BAND_OUT)
	tclsh benches/band.tcl $(BAND_OUT)/spec/ac runs/band.csv
