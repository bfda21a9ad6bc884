SIGNOFF ?= signoff
CONFIG := signoff/lisdra.toml

.PHONY: all test unit signoff convert lock clean crossings

all: test

# the copied limits must equal the locked ones
lock:
	$(SIGNOFF) lock

unit:
	tclsh tests/all.tcl

signoff:
	cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# the whole modulator converting at typical, with its figures
convert:
	$(SIGNOFF) sim $(CONFIG) dc --corner typical

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# benches run in parallel under make -j, the corners of one bench one after another
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_vddh_high ff_hot_low_vddh_low ff_hot_low_vddh_high ss_mos_bcs_passives ff_mos_wcs_passives
CROSSING_BENCHES := comparator_block level_shifter_block dac_block clock_gen_block booster_block header_block trim stability int1 wakeup

crossings: $(addprefix build/crossings/,$(addsuffix .done,$(CROSSING_BENCHES)))

build/crossings/%.done:
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1 \
	        || echo "$* $$corner: exit $$?" >> build/crossings/failures.txt; \
	done
	touch $@

clean:
	rm -rf build
