SIGNOFF ?= signoff
CONFIG := signoff/lisdra.toml

.PHONY: all test unit signoff convert lock clean crossings layout layout-png int1-slope offsets plots

all: test

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# the drawn INT1, read by both configurations; lisdra.toml simulates its merged extraction
layout: build/layout/int1.gds build/layout/int1.spice

build/layout/int1.gds: layout/int1.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout.log 2>&1 </dev/null
	@test -s build/layout/int1.gds || { tail -20 build/layout.log; echo "layout/int1.tcl wrote no GDS" >&2; exit 1; }

build/layout/int1.spice: build/layout/int1.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/extract.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/extract.log; echo "layout/extract.tcl wrote no netlist" >&2; exit 1; }

# the picture in doc/
layout-png: build/layout/int1.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png 1200

# the model's spectrum and the weighted-mean error in doc/, from a finished sign-off run
RUN ?= build/signoff/lisdra
plots:
	tclsh scripts/plots.tcl $(RUN) "$(RUN_LABEL)"

# the copied limits must equal the locked ones
lock:
	$(SIGNOFF) lock

unit:
	tclsh tests/all.tcl

# every configuration in signoff/, run side by side; each log is printed whole once all end
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	cat signoff/pending
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

test: unit signoff

# the whole modulator converting at typical, with its figures
convert: layout
	$(SIGNOFF) sim $(CONFIG) dc --corner typical

# A_eff at a second trim code, for its slope against the amplifier gain (typical, schematic)
int1-slope:
	$(SIGNOFF) sim $(CONFIG) int1 --corner typical --samples 0 --at slope=1

# comparator offset over 10 fixed-seed mismatch samples, and INT2's loaded gain, at each corner
offsets:
	for corner in typical slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) comparator_offset_block --corner $$corner --samples 10; \
	    $(SIGNOFF) sim $(CONFIG) int2_gain --corner $$corner --samples 0; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# benches run in parallel under make -j, the corners of one bench one after another
CROSSINGS := crossings/sweep.toml
CROSSING_CORNERS := ss_cold_vddh_high ff_hot_low_vddh_low ff_hot_low_vddh_high ss_mos_bcs_passives ff_mos_wcs_passives
CROSSING_BENCHES := comparator_block level_shifter_block dac_block clock_gen_block booster_block header_block trim stability int1 wakeup

crossings: $(addprefix build/crossings/,$(addsuffix .done,$(CROSSING_BENCHES)))

build/crossings/%.done:
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner --samples 0 $(if $(filter trim,$*),--at vdd=0.5 --at temp=27) \
	        > build/crossings/$*.$$corner.log 2>&1 || echo "$* $$corner: exit $$?" >> build/crossings/failures.txt; \
	    rm -rf build/crossings/$*.$$corner.runs; cp -r build/signoff/sweep.sim.$*/spec build/crossings/$*.$$corner.runs; \
	done
	touch $@

clean:
	rm -rf build
