CORNER ?= tt
N ?= 16

.PHONY: loop bands selcnt check test review inject powerup skew lf pump

build/.setup: scripts/setup.sh
	bash scripts/setup.sh

# Whole transistor loop from a preset band and a quarter-period start error
loop: build/.setup
	CORNER=$(CORNER) N=$(N) tclsh scripts/loop.tcl

# Every band at both ends of the fine range
bands: build/.setup
	CORNER=$(CORNER) tclsh scripts/bands.tcl

# Select counter swept in frequency at N = 14 to 18 (too long for sign-off in CI)
selcnt: build/.setup
	CORNER=$(CORNER) tclsh scripts/selcnt.tcl

# Runs for the design review findings, each at CORNER
inject: build/.setup
	CORNER=$(CORNER) tclsh scripts/inject.tcl
powerup: build/.setup
	CORNER=$(CORNER) tclsh scripts/powerup.tcl
skew: build/.setup
	CORNER=$(CORNER) tclsh scripts/skew.tcl
lf: build/.setup
	CORNER=$(CORNER) tclsh scripts/lf.tcl
pump: build/.setup
	CORNER=$(CORNER) tclsh scripts/pump.tcl
review:
	for corner in tt ss ff; do for run in inject powerup skew lf pump; do $(MAKE) --no-print-directory $$run CORNER=$$corner || exit 1; done; done

# Unit tests of the measurement code and the circuit rules
check: build/.setup
	tclsh tests/run.tcl

# What CI runs: the unit tests, then the whole sign-off
test: check
	cat signoff/pending
	signoff run signoff/mdll.toml
