SIGNOFF ?= signoff
CONFIG := signoff/lisdra.toml

.PHONY: all test unit signoff convert lock clean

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

clean:
	rm -rf build
