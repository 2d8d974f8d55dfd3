# Lasmira build, simulation and sign-off

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := band cg iip3 s11 power startup loopgain headroom gmdc noise

.PHONY: all sim check signoff records clean

# Nothing is built from source yet: the model and the drawn cells come later
all:
	@true

include tests/tests.mk

# Typical benches, one after another, then their rows
sim:
	@mkdir -p build
	@set -e; for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/lasmira.toml $$bench --corner tt > build/sim.$$bench.log 2>&1 \
	    || { cat build/sim.$$bench.log; exit 1; }; \
	  grep '^row ' build/sim.$$bench.log || true; \
	done

signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

check: test signoff

clean:
	rm -rf build

# One-off runs that the plan review asks for, written to doc/records/
records:
	tclsh tools/records.tcl
