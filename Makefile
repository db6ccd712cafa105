CORNER ?= tt
N ?= 16
DROOP_MV ?= -15 -25

# SEED=name on any target runs its decks with that mismatch seed (scripts/mismatch.tcl)
export SEED

.PHONY: loop lock_n droop bands kappa presc selcnt trim drift model monitor reset logic check test review inject powerup skew lf pump enable mirrors_mm start

build/.setup: scripts/setup.sh
	bash scripts/setup.sh

# Whole transistor loop from a preset band and a quarter-period start error
loop: build/.setup
	CORNER=$(CORNER) N=$(N) tclsh scripts/loop.tcl

# Lock at N in the logic's own start order: the ring free at vpreset in the searched band, injection,
# then preset released with the pump, at trim 0
start: build/.setup
	CORNER=$(CORNER) N=$(N) tclsh scripts/start.tcl

# Lock at one N (14 or 18): the model fitted at CORNER settling from a quarter period either way, and
# ten reference cycles of the whole transistor core started near lock
lock_n: build/.setup
	CORNER=$(CORNER) N=$(N) tclsh scripts/lock_n.tcl

# Whole transistor loop near lock, then a supply step of DROOP_MV (one run for each) and its recovery
droop: build/.setup
	status=0; for step in $(DROOP_MV); do CORNER=$(CORNER) N=$(N) DROOP_MV=$$step tclsh scripts/droop.tcl || status=1; done; exit $$status

# Every band at both ends of the fine range
bands: build/.setup
	CORNER=$(CORNER) tclsh scripts/bands.tcl

# Tuning gain over the fine range at the bands the search keeps for N = 14 to 18
kappa: build/.setup
	CORNER=$(CORNER) tclsh scripts/kappa.tcl

# Dividers up to the fastest frequency that the band search or injection reaches
presc: build/.setup
	CORNER=$(CORNER) tclsh scripts/presc.tcl
selcnt: build/.setup
	CORNER=$(CORNER) tclsh scripts/selcnt.tcl

# Whole loop over several trim codes: output error, PFD error and the arbiter's decision
trim: build/.setup
	CORNER=$(CORNER) tclsh scripts/trim.tcl

# Drift gains of the ring at the kept band, per mV of supply and per degree
drift: build/.setup
	CORNER=$(CORNER) tclsh scripts/drift.tcl

# Behavioural model fitted to the blocks at CORNER: bandwidth, peaking and cold start
model: build/.setup
	CORNER=$(CORNER) tclsh scripts/model.tcl

# Logic benches: monitor in Icarus (all N unless N is given), reset in Icarus, and the loops in ngspice
monitor: build/.setup
	$(if $(filter command line,$(origin N)),MONITOR_N=$(N)) tclsh scripts/monitor.tcl
reset: build/.setup
	tclsh scripts/reset.tcl
logic: build/.setup
	tclsh scripts/logic.tcl

# Handover of a late ring's edge to ref at N = 14 and 18 (or at N when given), and the early ring's figures
inject: build/.setup
	CORNER=$(CORNER) $(if $(filter command line,$(origin N)),INJECT_N=$(N)) tclsh scripts/inject.tcl

# Runs for the design review findings, each at CORNER
powerup: build/.setup
	CORNER=$(CORNER) tclsh scripts/powerup.tcl
skew: build/.setup
	CORNER=$(CORNER) tclsh scripts/skew.tcl
lf: build/.setup
	CORNER=$(CORNER) tclsh scripts/lf.tcl
pump: build/.setup
	CORNER=$(CORNER) tclsh scripts/pump.tcl
enable: build/.setup
	CORNER=$(CORNER) N=$(N) tclsh scripts/enable.tcl

# The bias's copies, the pump's units and the trim's scale at tt on every mismatch seed
mirrors_mm: build/.setup
	CORNER=tt tclsh scripts/mirrors_mm.tcl
review:
	for corner in tt ss ff; do for run in inject powerup skew lf pump; do $(MAKE) --no-print-directory $$run CORNER=$$corner || exit 1; done; done

# Unit tests of the measurement code and the circuit rules, and a synthesis check of the logic
check: build/.setup
	tclsh tests/run.tcl
	tclsh scripts/synth.tcl

# What CI runs: the unit tests, then the whole sign-off
test: check
	cat signoff/pending
	signoff run signoff/mdll.toml
