PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl clean

all: netlists rtl layout extracted

rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and a memory undo buffer when runs overlap
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# DRAWN LEAVES
# One Magic script a drawn leaf under layout/; each writes build/gds/CELL.gds.
.PHONY: layout pictures
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/gds/%.gds)

pictures: $(DRAWN:%=doc/layout_%.png)

build/gds/dac_array.gds: tools/gen_dac_array.py

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/gds/$*.log 2>&1 </dev/null
	@grep -q 'Generating output for cell $*$$' build/gds/$*.log || { echo "magic wrote no $*, see build/gds/$*.log"; exit 1; }

# Magic's extraction for the converter's benches, with the array's shorted dummies taken out
# (tools/active_array.py says why); signoff matches it against the schematic again.
.PHONY: extracted
extracted: build/extracted/dac_array_active.spice build/extracted/vi_stage_fingers.spice

build/extracted/dac_array_active.spice: build/gds/dac_array.gds build/netlist/dac_array.spice tools/active_array.py
	signoff extract layout/extract.toml dac_array >build/gds/extract.log 2>&1 || { cat build/gds/extract.log; exit 1; }
	python3 tools/active_array.py build/extracted/dac_array.spice $@

# vi_stage's own extraction (its layout script writes it, for the isolbox) with each finger named
# after its schematic device, for the converter's benches (tools/merge_fingers.py says why)
build/extracted/vi_stage_fingers.spice: build/gds/vi_stage.gds build/netlist/vi_stage.spice tools/merge_fingers.py
	@mkdir -p build/extracted
	python3 tools/merge_fingers.py build/gds/vi_stage_extracted.spice build/netlist/vi_stage.spice $@

# committed pictures of the drawn leaves, remade by hand after a layout change
doc/layout_%.png: build/gds/%.gds doc/layout_picture.py
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	  -rd png=$@ -r doc/layout_picture.py

clean:
	rm -rf build

.PHONY: test typical

# the project's own tests: measurement code, the controller bench and the committed views
test: rtl
	python3 -m pytest -q tests

# the whole converter at typical, printing its codes
typical: all
	signoff sim signoff/pegsar.toml convert --corner tt

# RECORDED RUNS OUTSIDE CI
.PHONY: offset200 transitions converter85us crossings gain_sweep flow plots dnl200 matching200 th_sources

CROSSINGS := ss_hot ff_hot_low ff_cold_low ss_cold_high ss_cold_low_r ff_hot_high_r
BLOCK_BENCHES := startup th vi_sweep loop cmp_resolve cmp_trip shifter dnl steer

OFFSET_JOBS ?= 4
offset200: all
	signoff sim signoff/pegsar.toml offset --corner tt --samples 200 -j $(OFFSET_JOBS) --out build/offset200
	python3 tools/offset_parts.py build/offset200

# the converter's transitions at 11 codes, in 1/16 and 1/8 LSB steps, four decks side by side
transitions: all
	signoff sim signoff/pegsar.toml transitions --corner tt --out build/transitions

# the drawn array's DNL over 200 seeds at every corner, with its wiring resistance
DNL_JOBS ?= 4
dnl200: all
	signoff sim signoff/dac_array.toml dnl --samples 200 -j $(DNL_JOBS) --out build/dnl200
	python3 tools/spread.py build/dnl200/spec/values.csv dnl

# each drawn leaf's matching row over 200 seeds at every corner, beside CI's 20 (the array's is dnl200)
MATCH_JOBS ?= 4
matching200: all
	signoff sim signoff/vi_resistors.toml vi_ratio --samples 200 -j $(MATCH_JOBS) --out build/matching200/vi_resistors
	signoff sim signoff/sum_load.toml divider --samples 200 -j $(MATCH_JOBS) --out build/matching200/sum_load
	signoff sim signoff/vi_opamp.toml opamp_offset --samples 200 -j $(MATCH_JOBS) --out build/matching200/vi_opamp
	signoff sim signoff/vi_stage.toml mirror_intercept --samples 200 -j $(MATCH_JOBS) --out build/matching200/vi_stage
	signoff sim signoff/comparator.toml cmp_offset_leaf --samples 200 -j $(MATCH_JOBS) --out build/matching200/comparator
	python3 tools/matching_spread.py build/matching200 vi_resistors sum_load vi_opamp vi_stage comparator

# the drawn T/H's pedestal from 20, 50 and 100 kOhm sources, beside its rows' 1 and 10 kOhm
th_sources: all
	signoff sim signoff/track_hold.toml th --at rbig=20k,50k,100k -j 3 --out build/th_sources

converter85us: all
	signoff sim signoff/pegsar.toml levels16 --corner tt

# the sine on the model with the V-to-I slope moved from -2 to +2 % (design review DR1)
gain_sweep: all
	signoff sim signoff/pegsar.toml gain_sweep --corner tt

# the datasheet's curves from a finished sign-off run, remade by hand and committed
RUN ?= build/signoff
TRANSITIONS ?= build/transitions
DNL200 ?= build/dnl200
plots:
	python3 doc/datasheet_plots.py $(RUN) $(TRANSITIONS) $(DNL200)

# sar_ctrl through the kit's stock OpenROAD flow, from scratch, into build/flow
flow:
	python3 tools/flow.py

# every crossing runs even when one fails, and the make fails at the end; dnl runs without mismatch
crossings: all
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner || status=1; \
	done; times; exit $$status
