SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
TYPICAL := --corner tt --at temp=27

.PHONY: tt test signoff pending lock

# The chain at the typical corner, every bench, figures printed
tt:
	$(SIGNOFF) sim $(CONFIG) conversion s11 power startup loop if_path isolation $(TYPICAL) --at vdd=3.3
	$(SIGNOFF) sim $(CONFIG) vce $(TYPICAL) --at vdd=3.6

test:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

lock:
	$(SIGNOFF) lock

# The isolation bench's numerical floor, outside the sign-off
.PHONY: isolation-floor
isolation-floor:
	$(SIGNOFF) sim $(CONFIG) isolation_floor $(TYPICAL) --at vdd=3.3 --out build/isolation-floor -j 2
