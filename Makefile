# ==============================================================================
# Makefile          Rusquad layouts, sign-off and tests
# ==============================================================================

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
KIT          := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_PATH := $(KIT)/libs.tech/klayout
MAGICRC      := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

BUILD        := build
GDS          := $(BUILD)/gds

CELLS        := npn_device guard_ring npn_quad quad mirror_nmos pair_pmos array_nmos npn_pair \
                rppd_pair rppd_series rhigh_filter rsil_tap cap_pair n2_array p3_array n1_array \
                p1_array aux_array shift_array rf_pair rls_pair cls_pair
DEVICES      := 2 3 4

# Cells that signoff takes on their reduced netlists
ARRAYS       := n2_array p3_array n1_array p1_array aux_array shift_array

export KLAYOUT_PATH

.PHONY: all layout signoff test clean studies study-quad-leak study-quad-routes gm-cell mixer \
        mixer-twotone study-feedthrough study-quad-mismatch study-corners balance passives study-reduction
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
all: signoff

signoff: layout
	signoff run signoff/mixer.toml

layout: $(CELLS:%=$(GDS)/%.gds) $(ARRAYS:%=$(BUILD)/reduced/%.spice)

# ------------------------------------------------------------------------------
# Extracted balance of the primitives and the arrays
# ------------------------------------------------------------------------------
# Reads the netlists of the last signoff run. The npn_pair holds its nets
# within 2 %, the other cells are printed only.
NETLISTS := $(BUILD)/signoff/mixer/netlists
BALANCE  := python3 studies/balance.py

balance:
	$(BALANCE) $(NETLISTS)/npn_pair.spice   CA/CB BA/BB --limit 2
	$(BALANCE) $(NETLISTS)/pair_pmos.spice  DA/DB GA/GB
	$(BALANCE) $(NETLISTS)/array_nmos.spice EP/EN XP/XN SP/SN
	$(BALANCE) $(NETLISTS)/rppd_pair.spice  SP/SN
	$(BALANCE) $(NETLISTS)/cap_pair.spice   LOP/LON BP/BN
	$(BALANCE) $(NETLISTS)/n2_array.spice   EP/EN XP/XN sp/sn
	$(BALANCE) $(NETLISTS)/p3_array.spice   EP/EN LSN/LSP sp/sn
	$(BALANCE) $(NETLISTS)/n1_array.spice   XP/XN YP/YN n1dp/n1dn
	$(BALANCE) $(NETLISTS)/p1_array.spice   YP/YN
	$(BALANCE) $(NETLISTS)/aux_array.spice  XP/XN XPF/XNF
	$(BALANCE) $(NETLISTS)/shift_array.spice LSP/LSN LSPF/LSNF
	$(BALANCE) $(NETLISTS)/rf_pair.spice    XP/XN YP/YN
	$(BALANCE) $(NETLISTS)/rls_pair.spice   LSP/LSN YP/YN
	$(BALANCE) $(NETLISTS)/cls_pair.spice   LSP/LSN YP/YN

# ------------------------------------------------------------------------------
# Values of the resistor and capacitor test cells
# ------------------------------------------------------------------------------
# Extracted netlists first, then the schematics, at tt.
passives: layout
	signoff sim signoff/mixer.toml passives --corner tt
	signoff sim signoff/mixer.toml passives --corner tt --schematic

# ------------------------------------------------------------------------------
# Reduced netlists
# ------------------------------------------------------------------------------
# Magic's netlist of a cell, as signoff extracts it, with its MOS fingers
# put back into the schematic's instances. signoff extract refuses a cell
# whose reduced netlist is named but not yet built, so Magic's netlist is
# extracted under a copy of the configuration without those names.
EXTRACTED      := $(BUILD)/extracted
REDUCED        := $(BUILD)/reduced
EXTRACT_CONFIG := $(BUILD)/extract.toml

$(EXTRACT_CONFIG): signoff/mixer.toml signoff/mixer.limits.toml
	mkdir -p $(BUILD)
	sed '/^extracted *=/d' signoff/mixer.toml > $@

$(EXTRACTED)/%.spice: $(GDS)/%.gds cells/%.spice $(EXTRACT_CONFIG)
	signoff extract $(EXTRACT_CONFIG) $*

$(REDUCED)/%.spice: $(EXTRACTED)/%.spice cells/%.spice scripts/reduce_netlist.py | $(REDUCED)
	python3 scripts/reduce_netlist.py $< cells/$*.spice $@

.PRECIOUS: $(EXTRACTED)/%.spice

$(REDUCED):
	mkdir -p $@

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
# Studies outside CI
# ------------------------------------------------------------------------------
# Each corner is given as HBT library, temperature and supply, after the
# locked corners of signoff/mixer.limits.toml.
CORNERS          := tt slow_hot fast_cold
corner_tt        := hbt_typ 27 3.3
corner_slow_hot  := hbt_wcs 85 3.135
corner_fast_cold := hbt_bcs 0  3.465
STUDIES          := $(BUILD)/studies

studies: study-quad-leak study-quad-routes study-quad-mismatch study-feedthrough study-corners

study-quad-leak: layout
	signoff run signoff/mixer.toml --only pex
	@for corner in $(CORNERS); do \
	    for netlist in pex schematic; do \
	        flag=$$([ $$netlist = schematic ] && echo --schematic); \
	        line=$$(signoff sim signoff/mixer.toml quad_leak --corner $$corner $$flag | grep "^quad_leak") \
	            || exit 1; \
	        echo "$$netlist $$line"; \
	    done; \
	done

# The N2-like test array and the N2 array on signoff's netlist of one
# device per finger, on the reduced netlist and on the schematic, each
# timed, and then over 30 and 300 mismatch samples on each
REDUCTION_CONFIG := $(STUDIES)/reduction.toml
REDUCTION_CASES  := array_nmos:array_currents n2_array:n2_currents

study-reduction: $(REDUCED)/array_nmos.spice $(REDUCED)/n2_array.spice $(EXTRACT_CONFIG) | $(STUDIES)
	{ cat signoff/mixer.toml; printf '\n[[cell]]\nname      = "array_nmos"\nextracted = "%s"\n' $<; } \
	    > $(REDUCTION_CONFIG)
	@for study in $(REDUCTION_CASES); do \
	    cell=$${study%%:*}; \
	    bench=$${study#*:}; \
	    for form in unreduced reduced schematic; do \
	        case $$form in \
	            unreduced) command="signoff sim $(EXTRACT_CONFIG) $$bench --corner tt" ;; \
	            reduced)   command="signoff sim $(REDUCTION_CONFIG) $$bench --corner tt" ;; \
	            schematic) command="signoff sim signoff/mixer.toml $$bench --corner tt --schematic" ;; \
	        esac; \
	        started=$$(date +%s%N); \
	        line=$$($$command | grep "^$$bench") || exit 1; \
	        echo "$$cell $$form $$line, $$(( ($$(date +%s%N) - started) / 1000000 )) ms"; \
	        for samples in 30 300; do \
	            started=$$(date +%s%N); \
	            line=$$($$command --samples $$samples | grep "^$$bench") || exit 1; \
	            echo "$$cell $$form $$samples samples $$line, $$(( ($$(date +%s%N) - started) / 1000000 )) ms"; \
	        done; \
	    done; \
	done

# The corner space: op, match, twotone and the feedthrough bench without
# mismatch at all 80 ends of the specification's ranges, the swing short
# form over the LO range at the 40 with passives bcs, and start-up and
# twotone at the ends of the op bench's extremes. The swing long form runs at the worst
# swing end and, beside the short form, at tt over the LO range. Each run
# has a folder of its own through run_cases, so the workers share one
# configuration. Rows that miss at an end are what the study shows, so
# signoff's status is not taken, and the table fails on any run that gives
# no figures.
CORNER_STUDY := $(STUDIES)/corners
CORNER_SPACE := python3 studies/corner_space.py
CORNER_CASES  = CONFIG=$(CORNER_STUDY)/ends.toml JOBS=$(JOBS) bash scripts/run_cases.sh
SWING_CASES   = $(LO_RANGE:%=swing:lo_dbm=%)

# corner_cases runs the cases $(3) at the corners $(2) into the group $(1)
define corner_cases
	-CORNERS="$(2)" $(CORNER_CASES) $(CORNER_STUDY)/$(1) '[a-z][a-z0-9_]* += +[-0-9.]' '' $(3) \
	    > $(CORNER_STUDY)/$(1).txt
endef

study-corners: | $(STUDIES)
	$(CORNER_SPACE) configuration $(CORNER_STUDY)/ends.toml
	$(call corner_cases,op_match,$$($(CORNER_SPACE) ends),op: match:)
	$(call corner_cases,twotone,$$($(CORNER_SPACE) ends),twotone:)
	$(call corner_cases,feedthrough,$$($(CORNER_SPACE) ends),feedthrough:)
	$(call corner_cases,swing,$$($(CORNER_SPACE) ends --passives bcs),$(SWING_CASES))
	$(call corner_cases,forms_tt,tt,$(SWING_CASES) $(SWING_CASES:%=%+long_form=1))
	$(CORNER_SPACE) extremes $(CORNER_STUDY) > $(CORNER_STUDY)/extreme_ends.txt
	$(call corner_cases,extremes,$$(cat $(CORNER_STUDY)/extreme_ends.txt),startup: twotone:)
	$(CORNER_SPACE) swing $(CORNER_STUDY) > $(CORNER_STUDY)/swing_end.txt
	$(call corner_cases,forms_worst,$$(cut -d' ' -f1 $(CORNER_STUDY)/swing_end.txt),\
	    swing:lo_dbm=$$(cut -d' ' -f2 $(CORNER_STUDY)/swing_end.txt)+long_form=1)
	$(CORNER_SPACE) table $(CORNER_STUDY) --out doc/corner_space.txt

# The route resistances are the hand estimates of doc/primitives.rst, at the
# kit's typical sheet and via values and, at slow_hot, at its high ones.
ROUTE_RUNS := tt:typical:2.24:0.95 slow_hot:typical:2.24:0.95 fast_cold:typical:2.24:0.95 \
              slow_hot:high:3.29:1.79

study-quad-routes:
	@for item in $(ROUTE_RUNS); do \
	    IFS=: read corner values route_ep route_en <<< "$$item"; \
	    set -- $$(case $$corner in tt) echo $(corner_tt);; slow_hot) echo $(corner_slow_hot);; \
	                               fast_cold) echo $(corner_fast_cold);; esac); \
	    run=$(STUDIES)/quad_routes/$$corner-$$values; mkdir -p $$run; \
	    cp $(KIT)/libs.tech/ngspice/.spiceinit $$run/; \
	    printf '* quad_routes at %s\n.lib cornerHBT.lib %s\n.temp %s\n.param vdd = %s\n.include %s\n' \
	        $$corner $$1 $$2 $$3 $(CURDIR)/studies/quad_routes.sp > $$run/run.sp; \
	    printf '.param route_ep = %s\n.param route_en = %s\n.end\n' $$route_ep $$route_en >> $$run/run.sp; \
	    (cd $$run && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || exit 1; \
	    grep -q "^quad_leak_dbc = -*[0-9]" $$run/run.log || { tail -5 $$run/run.log; exit 1; }; \
	    echo "quad_routes $$corner $$values ($$route_ep, $$route_en ohm): $$(grep '^quad_' $$run/run.log | tr '\n' ' ')"; \
	done

# The landed quad alone, on ideal and equal 5 mA tails with the 2.7 mA peak
# signal of the -14 dBm tone, over the seeds of the feedthrough row. The
# seeds draw the quad's own devices here, not the samples of the mixer.
QUAD_SEEDS := $(shell seq 1 30)

study-quad-mismatch: | $(STUDIES)
	@for seed in $(QUAD_SEEDS); do \
	    run=$(STUDIES)/quad_mismatch/seed_$$seed; mkdir -p $$run; \
	    cp $(KIT)/libs.tech/ngspice/.spiceinit $$run/; \
	    printf '* quad_mismatch seed %s\n.lib cornerHBT.lib hbt_typ_mismatch\n.option seed=%s\n.temp 27\n.param vdd = 3.3\n.include %s\n.include %s\n.end\n' \
	        $$seed $$seed $(CURDIR)/cells/quad.spice $(CURDIR)/benches/quad_leak.sp > $$run/run.sp; \
	    (cd $$run && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || exit 1; \
	    line=$$(grep "^quad_leak_dbc = -*[0-9]" $$run/run.log) || { tail -5 $$run/run.log; exit 1; }; \
	    echo "quad_mismatch seed $$seed: $$line"; \
	done | tee $(STUDIES)/quad_mismatch.txt
	@test $$(grep -c '^quad_mismatch seed' $(STUDIES)/quad_mismatch.txt) -eq 30
	@sort -t= -k2 -g $(STUDIES)/quad_mismatch.txt | tail -n 1 | sed 's/^/worst: /'

# The feedthrough row over 300 seeds. Samples past the row's limit are what
# the study counts, so signoff's status is not taken, and every sample must
# give its figures to the spread script instead. Its table of samples is a
# committed report.
study-feedthrough: | $(STUDIES)
	-signoff sim signoff/mixer.toml feedthrough --schematic --samples 300 \
	    --out $(STUDIES)/feedthrough_300 > $(STUDIES)/feedthrough_300.txt
	python3 studies/feedthrough_spread.py $(STUDIES)/feedthrough_300/spec/feedthrough \
	    --table doc/feedthrough_samples.txt

# ------------------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------------------
# run_cases runs each case of $(1), a bench and an optional --at setting
# written as bench:setting, at every corner without mismatch samples, as
# many at once as there are cores. It prints the figures whose lines match
# $(2) in a fixed order, and the bench named in $(3) must also print
# $(3)_ok = 1. The runs are kept in $(CASES)/$(4).
JOBS  := $(shell nproc)
CASES := $(BUILD)/cases

define run_cases
	@CORNERS="$(CORNERS)" JOBS=$(JOBS) bash scripts/run_cases.sh $(CASES)/$(4) '$(2)' '$(3)' $(1)
endef

# The transconductor's match, two-tone and operating-point benches also run
# with the port's centre tied at both ends of the stated baseband
# common-mode range.
GM_BENCHES := gm_match gm_op gm_noise gm_twotone
GM_ENDS    := gm_match gm_twotone gm_op
GM_RANGE   := 0.92 1.00
GM_CASES   := $(GM_BENCHES:%=%:) $(foreach level,$(GM_RANGE),$(GM_ENDS:%=%:port_cm=$(level)))

gm-cell:
	$(call run_cases,$(GM_CASES),gm_[a-z0-9_]+ +=,,gm_cell)

# The mixer's match bench runs in signoff with the port floating, and here
# also with its centre tied at both ends of the baseband common-mode range.
# The LO drive bench runs at both ends of the stated LO range and at its
# middle. signoff runs the feedthrough row's mismatch samples at tt, and
# here the bench runs without mismatch at every corner. Each corner's
# start-up run must leave the reference within its limit.
LO_RANGE    := -6 -3 0
MIXER_CASES := op: startup: $(GM_RANGE:%=match:port_cm=%) $(LO_RANGE:%=lo_drive:lo_dbm=%) \
               feedthrough:

mixer:
	$(call run_cases,$(MIXER_CASES),[a-z][a-z0-9_]* += +[-0-9.],startup,mixer)

# ------------------------------------------------------------------------------
# Two-tone forms outside CI
# ------------------------------------------------------------------------------
# The long form runs at every corner, the kept ends of the corner space
# among them, the short form at both ends of the LO range at every corner,
# at both ends of the baseband common-mode range at tt and slow_hot, and
# over a level sweep at slow_hot, where the swing
# bench's long form runs beside it for node Y and the tails. The swing
# bench's long form also runs at both ends of the baseband common-mode
# range at tt and slow_hot. The swing runs name the LO level, because the
# veb_max row would otherwise run each of them over the whole LO range.
# Rows that miss away from the benches' own conditions are part of what
# these runs show, so signoff's status is not taken, and each run must
# print its figures instead.
TWOTONE       := signoff sim signoff/mixer.toml --schematic
TWOTONE_LONG  := twotone --at f2=105meg --at window=200n
TWOTONE_LO    := twotone --at lo_dbm=-6,0
TWOTONE_ENDS  := twotone --corner tt,slow_hot --at port_cm=0.92,1.00
SWEEP         := --corner slow_hot --at level=-40,-35,-30,-25,-20,-15,-10 --at lo_dbm=-3
TWOTONE_SWEEP := twotone $(SWEEP)
SWING_SWEEP   := swing $(SWEEP) --at long_form=1
SWING_ENDS    := swing --corner tt,slow_hot --at port_cm=0.92,1.00 --at lo_dbm=-3 --at long_form=1

# twotone_study runs the benches and options $(3) as the study named $(1),
# which must give $(2) runs with figures.
define twotone_study
	-$(TWOTONE) $(3) --out $(STUDIES)/twotone_$(1) > $(STUDIES)/twotone_$(1).txt
	cat $(STUDIES)/twotone_$(1).txt
	test $$(grep -cE '^(twotone|swing) .*: [a-z_]+=' $(STUDIES)/twotone_$(1).txt) -eq $(2)
endef

mixer-twotone: | $(STUDIES)
	$(call twotone_study,long,5,$(TWOTONE_LONG))
	$(call twotone_study,lo,10,$(TWOTONE_LO))
	$(call twotone_study,ends,4,$(TWOTONE_ENDS))
	$(call twotone_study,sweep,7,$(TWOTONE_SWEEP))
	$(call twotone_study,swing_sweep,7,$(SWING_SWEEP))
	$(call twotone_study,swing_ends,4,$(SWING_ENDS))

$(STUDIES):
	mkdir -p $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: $(BODIES)
	bash tests/run.sh

clean:
	rm -rf $(BUILD)
