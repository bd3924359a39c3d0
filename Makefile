# Gotlume

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/gotlume.sim.burst/spec/burst/tt

.PHONY: sim test pytest signoff nodes layout crossings layout-plots model records datasheet curves

# Run the burst at the typical corner
# A missed row makes signoff sim exit 1 and the plot still shows it; a failed run leaves no waveform to plot.
sim:
	-signoff sim signoff/gotlume.toml burst --corner tt --samples 0
	$(PYTHON) -m gotlume.plot $(SIM)/burst.txt doc/burst_tt.png

# Draw every block that has a Magic script, finish its GDS, and merge the fingers of its extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout:
	@mkdir -p build/layout build/gds
	@for block in $(BLOCKS); do \
	  echo "drawing $$block"; \
	  (cd build/layout && $(MAGIC) ../../layout/$$block.tcl > $$block.log 2>&1) || { cat build/layout/$$block.log; exit 1; }; \
	  test -s build/layout/$$block.gds || { echo "no GDS for $$block"; exit 1; }; \
	  $(PYTHON) layout/finish_gds.py build/layout/$$block.gds build/gds/$$block.gds || exit 1; \
	  signoff extract layout/extract.toml $$block || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

# Plot each drawn block for the documents
layout-plots:
	@for block in $(BLOCKS); do \
	  $(PYTHON) layout/plot_layout.py build/gds/$$block.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout_$$block.png || exit 1; \
	 done

# Compile the Verilog-A model
model:
	@mkdir -p build
	openvaf model/gotlume.va -o build/gotlume.osdi

# Run the measurement tests and every sign-off configuration
test: layout model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Write the node, tail current and device voltage tables
nodes:
	signoff sim signoff/gotlume.toml nodes --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic
	$(PYTHON) -m gotlume.nodes doc/nodes.rst

# Run each block's shortest bench once at the four crossings, outside CI (doc/crossings.md)
# Each configuration adds the crossing corners to the block's own; the drawn blocks run extracted.
CROSSINGS := ff_3v0:ff:3.0:85:bcs ss_3v6:ss:3.6:-40:wcs ss_bcs:ss:3.0:-40:bcs ff_wcs:ff:3.6:-40:wcs
CROSSING_NAMES := ff_3v0,ss_3v6,ss_bcs,ff_wcs

build/crossings/%.toml: signoff/%.toml
	@mkdir -p build/crossings
	@printf 'include = "signoff/$*.toml"\nname = "$*"\n' > $@
	@for c in $(CROSSINGS); do \
	  IFS=: read name process vdd temp passives <<< "$$c"; \
	  printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\nhbt = "%s"\n' \
	    $$name $$process $$vdd $$temp $$passives $$passives $$passives >> $@; \
	 done

crossings: $(foreach b,predriver output_stage modulation_source gotlume,build/crossings/$(b).toml)
	-signoff sim build/crossings/predriver.toml predriver --corner $(CROSSING_NAMES) --out build/crossings/predriver
	-signoff sim build/crossings/output_stage.toml output_stage --corner $(CROSSING_NAMES) --out build/crossings/output_stage
	-signoff sim build/crossings/modulation_source.toml mirror --corner $(CROSSING_NAMES) --samples 10 --out build/crossings/modulation_source
	-signoff sim build/crossings/gotlume.toml burst burst_settings fullscale --corner $(CROSSING_NAMES) --samples 0 --out build/crossings/gotlume

# Run the model bench at the four corners, then 1000-pulse model records from each fit, outside CI (doc/records.md)
# A missed row still leaves its fit; a corner without one is written into the records as failed.
records: model
	-signoff sim signoff/gotlume.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/records/fit
	$(PYTHON) -m gotlume.records build/records/fit doc/records.md

# Write doc/datasheet.md from its template and the sign-off runs of the driver and the drawn blocks
datasheet:
	$(PYTHON) -m gotlume.datasheet

# Run the benches behind the datasheet's curves and plot them, outside CI
# The burst misses the hand-over row, so signoff sim exits 1 there. Its status is ignored, and the plot refuses a cut or missing waveform.
CURVES := build/datasheet
CURVE_BURST := signoff sim signoff/gotlume.toml burst --samples 0 -j 2 --out $(CURVES)/burst
CURVE_FULLSCALE := signoff sim signoff/gotlume.toml fullscale --corner tt --samples 0 --at ref_mod=25u,50u,75u,100u -j 2 --out $(CURVES)/fullscale
CURVE_WAKEUP := signoff sim signoff/gotlume.toml wakeup --samples 0 -j 2 --out $(CURVES)/wakeup

curves:
	@mkdir -p $(CURVES)
	-$(CURVE_BURST)
	$(PYTHON) -m gotlume.curves burst doc/curve_burst.png $(CURVES)/burst --run "$(CURVE_BURST)"
	$(PYTHON) -m gotlume.curves corners doc/curve_corners.png
	set -o pipefail; $(CURVE_FULLSCALE) | tee $(CURVES)/fullscale.log
	$(PYTHON) -m gotlume.curves fullscale doc/curve_fullscale.png $(CURVES)/fullscale.log --run "$(CURVE_FULLSCALE)"
	$(CURVE_WAKEUP)
	$(PYTHON) -m gotlume.curves wakeup doc/curve_wakeup.png $(CURVES)/wakeup --run "$(CURVE_WAKEUP)"
