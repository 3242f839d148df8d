# ----------------------------------------------------------------------------
# Makefile    Netlists, logic build, tests and sign-off of copquad
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# The Debian packages serve /usr/bin/python3, not the python3 first on PATH
PYTHON   ?= /usr/bin/python3
export PYTHON
LEAVES   := bias_gen follower_trim level_shifter mode_gates trim_array vddl_detector wake_switch
NETLISTS := build/spice/cfoa.spice $(LEAVES:%=build/spice/%.spice)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists plots rtl layout rules isonmos main test unit signoff crossings offset_budget \
        trim_sweep records datasheet_plots datasheet_table clean

all: netlists rtl

# Debian packages, installed only where missing
setup:
	@sh scripts/setup.sh

# ============================================================================
# Netlists
# ============================================================================
netlists: $(NETLISTS)

build/xschem/cfoa.spice: xschem/cfoa.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

build/spice/cfoa.spice: build/xschem/cfoa.spice spice/wireloads.txt scripts/wireload.py
	@mkdir -p build/spice
	$(PYTHON) scripts/wireload.py cfoa $< spice/wireloads.txt > $@

build/spice/%.spice: spice/%.spice spice/wireloads.txt scripts/wireload.py
	@mkdir -p build/spice
	$(PYTHON) scripts/wireload.py $* $< spice/wireloads.txt > $@

# schematic and layout plots for the docs, committed
plots: doc/plots/cfoa_schematic.png doc/plots/cfoa_layout.png

doc/plots/cfoa_schematic.png: xschem/cfoa.sch xschem/cfoa.sym scripts/schematic_png.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) scripts/schematic_png.py $< $@

doc/plots/cfoa_layout.png: build/gds/cfoa.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@ --cell cfoa

# ============================================================================
# Layout
# ============================================================================
layout: build/gds/cfoa.gds build/spice/cfoa_extracted.spice

# Magic goes on after a Tcl error, so the driver prints it with a prefix.
# signoff extract gives Magic's netlist. fingers.py merges its parallel
# fingers, which ngspice needs for the biquad's operating point at ss and
# -40 C, and isolwells.py adds the junctions of the isolated p-wells and the
# follower n-wells, which Magic leaves out, on nets that the schematic must
# have. The result is the CFOA's simulated view.
build/gds/cfoa.gds: layout/cfoa/cfoa.tcl layout/cfoa/write.tcl
	@mkdir -p build/gds/cfoa
	rm -f $@ build/gds/cfoa_wells.txt build/gds/cfoa_nwells.txt
	cd build/gds/cfoa && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/cfoa/write.tcl > magic.log 2>&1
	@if grep '^cfoa.tcl:' build/gds/cfoa/magic.log; then exit 1; fi
	@test -s $@ && test -s build/gds/cfoa_wells.txt && test -s build/gds/cfoa_nwells.txt

build/extracted/cfoa.spice: build/gds/cfoa.gds build/xschem/cfoa.spice layout/cfoa/extract.toml
	signoff extract layout/cfoa/extract.toml cfoa
	@test -s $@

build/spice/cfoa_fingers.spice: build/extracted/cfoa.spice scripts/fingers.py
	@mkdir -p build/spice
	$(PYTHON) scripts/fingers.py $< $@

build/spice/cfoa_extracted.spice: build/spice/cfoa_fingers.spice build/xschem/cfoa.spice scripts/isolwells.py
	$(PYTHON) scripts/isolwells.py build/gds/cfoa_wells.txt $< $@ build/spice/cfoa_wells.spice \
	    --nwells build/gds/cfoa_nwells.txt --schematic build/xschem/cfoa.spice

# LU.b tap distance, wide-metal spacing and the NBulay ties to VDD, which
# the kit's deck leaves out
rules: build/gds/cfoa.gds
	$(PYTHON) scripts/layout_rules.py $< --cell cfoa

# ============================================================================
# Sequencer for d_cosim
# ============================================================================
rtl: build/rtl/copquad_seq.vvp

build/rtl/copquad_seq.vvp: rtl/copquad_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ============================================================================
# Sequencer wake bench and reset test
# ============================================================================
# MODEL names the model source that the wake bench compiles.
MODEL ?= model/copquad_model.sv

.PHONY: logic
logic:
	$(PYTHON) scripts/logic.py --model $(MODEL) --out build/logic

# ============================================================================
# Main job: typical-corner filter response and its plot
# ============================================================================
main: setup
	$(MAKE) netlists rtl layout
	signoff sim signoff/copquad.toml biquad_ac --corner tt
	$(PYTHON) scripts/plot_ac.py build/signoff/copquad.sim.biquad_ac/spec/biquad_ac/tt/ac.dat build/plots/biquad_ac_tt.png

# ============================================================================
# Tests and sign-off
# ============================================================================
test: setup
	$(MAKE) unit isonmos rules signoff

unit: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl layout
	signoff run signoff/cfoa.toml
	signoff run signoff/copquad.toml

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: setup
	$(MAKE) netlists rtl layout
	$(PYTHON) scripts/crossings.py --jobs 2

# LP fo at all 32 trim codes at tt and the passive extremes, outside CI
# (about 3 minutes on 8 cores). Writes doc/trim_sweep.rst and its plot,
# failures included.
trim_sweep: setup
	$(MAKE) netlists rtl layout
	$(PYTHON) scripts/trim_sweep.py

# LP offset sigma by device, outside CI (about 10 minutes)
offset_budget: setup
	$(MAKE) netlists
	$(PYTHON) scripts/offset_budget.py --top 30

# ============================================================================
# Datasheet
# ============================================================================
# Plots and table from a finished sign-off run, outside CI. A run without
# psrr folders gets them from signoff sim at every corner, into build/.
DATASHEET_RUN   ?= build/signoff/copquad/spec
DATASHEET_LABEL ?= sign-off run in $(DATASHEET_RUN)
PSRR_CORNERS    := tt ss_cold ff_hot ss_bcs ff_wcs
PSRR_OWN        := $(wildcard $(DATASHEET_RUN)/psrr)
PSRR_LABEL      := PSRR from signoff sim at commit $(shell git describe --always --dirty 2>/dev/null)

datasheet_plots: datasheet_psrr
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) --run-label "$(DATASHEET_LABEL)" \
	    $(if $(PSRR_OWN),,--psrr build/datasheet --psrr-label "$(PSRR_LABEL)")

datasheet_table: datasheet_psrr
	$(PYTHON) scripts/datasheet_table.py $(DATASHEET_RUN)/values.csv \
	    $(if $(PSRR_OWN),,$(PSRR_CORNERS:%=build/datasheet/psrr_%/spec/values.csv)) \
	    --run "$(DATASHEET_LABEL)$(if $(PSRR_OWN),,, with $(PSRR_LABEL))"

.PHONY: datasheet_psrr
datasheet_psrr:
ifeq ($(PSRR_OWN),)
	$(MAKE) netlists rtl layout
	@for corner in $(PSRR_CORNERS); do \
	    signoff sim signoff/copquad.toml psrr --corner $$corner --samples 0 \
	        --out build/datasheet/psrr_$$corner || exit 1; \
	done
endif

# ============================================================================
# Model records, outside CI
# ============================================================================
# LP response, spectrum and wake-up over hold counts of the real-number model
# in Verilator, with parameters from the model bench at each corner. Writes
# doc/records.rst and its plots, failures included (about 5 minutes).
records: setup
	$(MAKE) netlists rtl layout
	$(PYTHON) scripts/model_records.py --jobs 3

# isolated-well NMOS, drawn, extracted and matched ahead of the CFOA layout
isonmos:
	sh layout/isonmos/match.sh build/isonmos

clean:
	rm -rf build
