# ==============================================================================
# Makefile          Rusquad layouts, sign-off and tests
# ==============================================================================

PDK_ROOT     ?= /opt/pdk
KIT          := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_PATH := $(KIT)/libs.tech/klayout
MAGICRC      := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

BUILD        := build
GDS          := $(BUILD)/gds

CELLS        := npn_device guard_ring npn_quad quad
DEVICES      := 1 2 4

export KLAYOUT_PATH

.PHONY: all layout signoff test clean
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
all: signoff

signoff: layout
	signoff run signoff/mixer.toml

layout: $(CELLS:%=$(GDS)/%.gds)

# ------------------------------------------------------------------------------
# npn13G2 bodies from the SG13_dev PCell
# ------------------------------------------------------------------------------
$(GDS)/npn13g2_nx%.gds: scripts/npn_device.py | $(GDS)
	klayout -zz -r scripts/npn_device.py -rd nx=$* -rd out=$@

# ------------------------------------------------------------------------------
# Magic layouts
# ------------------------------------------------------------------------------
LIBRARY := $(wildcard rusquad/*.tcl) scripts/magic_batch.tcl
BODIES  := $(DEVICES:%=$(GDS)/npn13g2_nx%.gds)

$(GDS)/%.gds: layout/%.tcl $(LIBRARY) $(BODIES) | $(GDS)
	rm -f $@
	RUSQUAD_SCRIPT=$< magic -dnull -noconsole -rcfile $(MAGICRC) \
	    scripts/magic_batch.tcl < /dev/null > $(BUILD)/$*.magic.log 2>&1 \
	    || { tail -20 $(BUILD)/$*.magic.log; exit 1; }
	test -s $@

$(GDS):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: $(BODIES)
	bash tests/run.sh

clean:
	rm -rf $(BUILD)
