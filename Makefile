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

# Crossings outside CI, every point run even after a miss
.PHONY: crossings
crossings: BENCHES := s11 vce conversion startup loop if_path
crossings:
	status=0; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner fast_hot_low --at vdd=3.0 --at temp=125 --out build/crossings/fast_hot_low -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner slow_cold_high --at vdd=3.6 --at temp=-40 --out build/crossings/slow_cold_high -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner ss_bcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ss_bcs -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner ff_wcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ff_wcs -j 2 || status=1; \
	exit $$status
