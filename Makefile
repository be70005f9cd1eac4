# ----------------------------------------------------------------------------
# Makefile   Build, tests and sign-off of the up-converter
# ----------------------------------------------------------------------------
PYTHON  ?= python3
RUN     ?= .
LAYOUTS := $(sort $(basename $(notdir $(filter-out layout/drawing.py,$(wildcard layout/*.py)))))
CONFIGS := $(filter-out signoff/upconverter.toml %.limits.toml,$(wildcard signoff/*.toml)) signoff/upconverter.toml
CORNERS := tt ss ff
BLOCKS  := bias_gm lo_balun gilbert_core offset_dac output_stage

.PHONY: all headers model gds extract sizing sizing-check unit signoff test blocks record-dac-axis record-core-caps record-quad-headroom crossings area floorplan datasheet plots clean

all: headers sizing-check model gds extract

# ----------------------------------------------------------------------------
# Verilog-A model, compiled for ngspice
# ----------------------------------------------------------------------------
model: build/model/upconverter.osdi

build/model/upconverter.osdi: model/upconverter.va
	mkdir -p $(@D) && openvaf $< -o $@

# ----------------------------------------------------------------------------
# Model headers for block testbenches
# ----------------------------------------------------------------------------
headers: $(CORNERS:%=build/headers/%.spice)

build/headers/tt.spice: uplink/header.py
	mkdir -p $(@D) && $(PYTHON) -m uplink.header --process tt --vdd 1.8 --temp 27 $@
build/headers/ss.spice: uplink/header.py
	mkdir -p $(@D) && $(PYTHON) -m uplink.header --process ss --vdd 1.7 --temp 0 --res high --cap high $@
build/headers/ff.spice: uplink/header.py
	mkdir -p $(@D) && $(PYTHON) -m uplink.header --process ff --vdd 1.9 --temp 70 --res low --cap low $@

# ----------------------------------------------------------------------------
# Layout of the drawn blocks, one script each in layout/
# ----------------------------------------------------------------------------
gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py layout/devices.tcl
	$(PYTHON) layout/$*.py

# Magic's extraction with each device's parallel fingers merged, for the macro's benches
extract: $(LAYOUTS:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/gds/%.gds circuits/*.spice uplink/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m uplink.merge_fingers build/extracted/$*.spice $@ $$(test -f build/gds/$*_wells.txt && echo --wells build/gds/$*_wells.txt)

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) -m uplink.gmid sizing

# the committed tables must be what the generator gives on this kit
sizing-check:
	rm -rf build/sizing && $(PYTHON) -m uplink.gmid build/sizing >/dev/null
	diff -r sizing build/sizing

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Run time of each bench (single-thread runs, summed):"; $(PYTHON) -m uplink.cputime build/signoff/upconverter/spec || status=1; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: all unit signoff

# estimate of the whole macro's area, from the drawn core's packing
area: gds
	$(PYTHON) -m uplink.area build/gds/gilbert_core.gds

# floorplan of the drawn blocks, and the top level's wires between them from it
floorplan: gds
	$(PYTHON) -m uplink.floorplan --write circuits/upconverter.spice

# datasheet tables from the result folders of a finished run (not part of the test)
datasheet:
	$(PYTHON) -m uplink.datasheet $(RUN) doc/datasheet.rst

# datasheet plots from the result folders of a finished run (not part of the test)
plots:
	$(PYTHON) -m uplink.plots $(RUN) doc/plots

# ----------------------------------------------------------------------------
# Block testbenches, tt only (recorded runs, not part of the test)
# ----------------------------------------------------------------------------
blocks: headers
	mkdir -p build/blocks
	for block in $(BLOCKS); do ngspice -b benches/blocks/$${block}_tb.sp > build/blocks/$$block.log 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$block.log; done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossings of the operating ranges (recorded runs, not part of the test)
# ----------------------------------------------------------------------------
CROSSINGS        := ss_1v70_70C ff_1v70_70C ff_1v90_0C_rc_high ss_1v70_0C_rc_low
CROSSING_BENCHES := startup loop cmloop offset match

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml gain --corner $$corner --at f_rf=836e6 \
	    --samples 0 --out build/crossings/$$corner/gain -j 2 > build/crossings/$$corner.gain.log 2>&1; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --samples 0 --out build/crossings/$$corner/blocks -j 2 > build/crossings/$$corner.blocks.log 2>&1; \
	  grep -hv '^row ' build/crossings/$$corner.gain.log build/crossings/$$corner.blocks.log; \
	done
	$(PYTHON) -m uplink.crossings build/crossings

# leakage phasor at codes -32, 0, +31 at tt without mismatch (recorded run)
record-dac-axis:
	$(PYTHON) -m uplink.dac_axis build/dac_axis

# each coupling of dacp, dacn, lop and lon against its mirror, extracted (recorded run)
record-core-caps: gds
	signoff extract signoff/gilbert_core.toml gilbert_core
	$(PYTHON) -m uplink.core_caps build/extracted/gilbert_core.spice

# IF pair headroom at the LO crossing, 20 mismatch samples at ss and ff (recorded run)
record-quad-headroom:
	for corner in ss_1v70_0C ff_1v90_70C; do \
	  signoff sim records/records.toml quad_headroom --corner $$corner --samples 20 --out build/rec_quad_$$corner -j 2 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Records of the Verilog-A model from a run's cards (recorded runs, not part of the test)
# ----------------------------------------------------------------------------
SPEC ?= build/signoff/upconverter/spec

.PHONY: record-model-band record-model-trim

# gain, compression and output tones over the band at each corner
record-model-band: model
	$(PYTHON) -m uplink.modelrecords band $(SPEC) build/records/model_band

# tester trim of 200 dies at tt, the held code at each corner
record-model-trim: model
	$(PYTHON) -m uplink.modelrecords trim $(SPEC) build/records/model_trim
