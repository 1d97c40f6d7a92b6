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

# LAYOUT
export PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout png

# The drawn core's GDS, in build/ only
layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/mixer_core.tcl < /dev/null > build/gds/mixer_core.log 2>&1
	test -s build/gds/mixer_core.gds

# The committed picture of the layout
png: layout
	command -v xvfb-run > /dev/null && command -v pnmtopng > /dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq xvfb netpbm; }
	xvfb-run -a magic -d XR -noconsole -rcfile $(MAGIC_RC) layout/plot.tcl < /dev/null > build/gds/plot.log 2>&1
	pnmtopng build/gds/mixer_core.pnm > doc/mixer_core_layout.png
