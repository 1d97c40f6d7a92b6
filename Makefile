SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
TYPICAL := --corner tt --at temp=27
export PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: tt test signoff pending lock gds layout png crossings input-range isolation-floor iip2 p1db-sweep plots model

# The chain at the typical corner, every bench, figures printed
tt: layout
	$(SIGNOFF) sim $(CONFIG) conversion s11 power startup loop if_path isolation $(TYPICAL) --at vdd=3.3
	$(SIGNOFF) sim $(CONFIG) vce $(TYPICAL) --at vdd=3.6

test:
	tclsh tests/run.tcl

signoff: layout model
	$(SIGNOFF) run signoff/mixer_core.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

lock:
	$(SIGNOFF) lock

# LAYOUT
# Every drawn block's GDS, in build/ only; each script prints its matched devices' centroids in its log
DRAWN := mixer_core lo_buffer rail if_amp bias
gds:
	mkdir -p build/gds
	for block in $(DRAWN); do \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$block.tcl < /dev/null > build/gds/$$block.log 2>&1 && \
		test -s build/gds/$$block.gds || { echo "layout of $$block failed (build/gds/$$block.log)"; exit 1; }; \
	done

# The netlists that the sign-off simulates: Magic's extraction with each MOS's fingers joined. The
# core, which holds the RF input, the LO at the quad and the path between them, keeps every coupling;
# the other blocks move couplings under 0.3 fF to ground.
COUPLED := mixer_core
layout: gds
	rm -rf build/joined && mkdir -p build/joined
	$(SIGNOFF) extract signoff/mixer_core.toml -D extraction= > build/gds/extract.log 2>&1 || \
		{ echo "extraction failed (build/gds/extract.log)"; exit 1; }
	for block in $(DRAWN); do \
		threshold=$$(echo " $(COUPLED) " | grep -q " $$block " || echo 0.3e-15); \
		tclsh layout/fingers.tcl build/extracted/$$block.spice build/joined/$$block.spice $$threshold || exit 1; \
	done

# The committed pictures of the layouts, one a drawn block
png: gds
	command -v xvfb-run > /dev/null && command -v pnmtopng > /dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq xvfb netpbm; }
	for block in $(DRAWN); do \
		BLOCK=$$block xvfb-run -a magic -d XR -noconsole -rcfile $(MAGIC_RC) layout/plot.tcl < /dev/null > build/gds/plot_$$block.log 2>&1 && \
		pnmscale -xysize 1200 1200 build/gds/$$block.pnm | pnmquant 16 | pnmtopng -compression 9 > doc/$${block}_layout.png || exit 1; \
	done

# MODEL
# The Verilog-A model, compiled for ngspice, in build/ only
model:
	mkdir -p build/model
	openvaf model/comet_mixer.va -o build/model/comet_mixer.osdi

# CROSSINGS
# Outside CI; every point runs even after a miss.
crossings: BENCHES := s11 vce conversion startup loop if_path
crossings: layout
	status=0; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner fast_hot_low --at vdd=3.0 --at temp=125 --out build/crossings/fast_hot_low -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner slow_cold_high --at vdd=3.6 --at temp=-40 --out build/crossings/slow_cold_high -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner ss_bcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ss_bcs -j 2 || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml $(BENCHES) --corner ff_wcs --at vdd=3.0,3.6 --at temp=-40,125 --out build/crossings/ff_wcs -j 2 || status=1; \
	exit $$status

# INPUT RANGE
# Outside the sign-off: the IF amplifier's input common-mode range at every corner, supply and
# temperature, from which the if_input_cm row takes its limits
input-range: layout
	$(SIGNOFF) sim $(CONFIG) input_range --corner tt,slow_cold,fast_hot --at vdd=3.0,3.3,3.6 --at temp=-40,27,125 --out build/input-range -j 2

# ISOLATION FLOOR
# Outside the sign-off: the nominal chain at tight tolerances
isolation-floor: layout
	$(SIGNOFF) sim $(CONFIG) isolation_floor $(TYPICAL) --at vdd=3.3 --out build/isolation-floor -j 2

# LINEARITY
# Outside the sign-off: the IIP2 of two -20 dBm tones over mismatch, and the transistor P1dB at
# each corner's own supply and temperature
iip2: layout
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt --samples 10 --out build/iip2 -j 2
	tclsh benches/iip2_spread.tcl build/iip2

p1db-sweep: layout
	$(SIGNOFF) sim $(CONFIG) level_sweep --corner tt,slow_cold,fast_hot --out build/p1db-sweep -j 2
	@grep -H p1db_transistor_dbm build/p1db-sweep/spec/level_sweep/*/post.log

# PLOTS
# The datasheet's PNGs from one finished sign-off run; PLOTS picks some of them.
PLOT_RUN ?= build/signoff/mixer
PLOTS ?= gain s11 compression
plots:
	command -v gnuplot > /dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh doc/plots.tcl $(PLOT_RUN) $(PLOTS)
