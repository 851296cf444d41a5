# ----------------------------------------------------------------------------
# Makefile    Build and test targets of the uwb_lna macro
# ----------------------------------------------------------------------------

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD    := $(ROOT)/build
CONFIG   := signoff/uwb_lna.toml

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3

CORNERS  := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all rtl layout test unit signoff sim review review-rc rf-routes rf-sensitivity leads pad coil-dc code-tie trim-100 crossings iip3-sweep plots clean

all: rtl

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

RTL_SOURCES := $(sort $(wildcard $(ROOT)/rtl/*.sv))
RTL_TOP     := trim_sar_cosim

rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

FLOW_NETLIST := $(BUILD)/flow/trim_sar_final.v
FLOW_SOURCES := $(ROOT)/rtl/trim_sar.sv $(wildcard $(ROOT)/flow/*)
CELL_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: flow gate-level

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	bash $(ROOT)/flow/run.sh

# Icarus reports each ifnone path of the kit's cell models as unsupported and
# skips it. Every path there has zero delay, so the logic is unchanged.
gate-level: $(BUILD)/rtl/trim_sar_gl.vvp

$(BUILD)/rtl/trim_sar_gl.vvp: $(FLOW_NETLIST) $(ROOT)/rtl/trim_sar_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s $(RTL_TOP) -o $@ $(FLOW_NETLIST) $(CELL_MODELS)/sg13g2_stdcell.v \
	    $(CELL_MODELS)/sg13g2_udp.v $(ROOT)/rtl/trim_sar_cosim.sv

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout:
	mkdir -p $(BUILD)/gds $(BUILD)/pycache
	cd $(ROOT) && PYTHONPYCACHEPREFIX=$(BUILD)/pycache $(PYTHON_EXE) layout/lna_core.py build/gds/lna_core.gds

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit: rtl gate-level
	$(PYTHON) -m pytest -q $(ROOT)/tests

# The two sign-offs share nothing but the drawn GDS, so the drawn core's runs
# beside the whole one; its log follows, and either failing fails the target.
signoff: rtl layout flow gate-level
	mkdir -p $(BUILD) && rm -f $(BUILD)/signoff_lna_core.status
	cd $(ROOT) && { $(SIGNOFF) run signoff/lna_core.toml > $(BUILD)/signoff_lna_core.log 2>&1; \
	    echo $$? > $(BUILD)/signoff_lna_core.status; } & \
	cd $(ROOT) && $(SIGNOFF) run $(CONFIG); status=$$?; wait; \
	cat $(BUILD)/signoff_lna_core.log; \
	test -s $(BUILD)/signoff_lna_core.status && test $$(cat $(BUILD)/signoff_lna_core.status) -eq 0 && test $$status -eq 0

# ----------------------------------------------------------------------------
# Main job and design-review runs
# ----------------------------------------------------------------------------

sim: rtl gate-level layout
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) system --corner tt

review: rtl gate-level layout
	cd $(ROOT) && for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) replica_ratio --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) twin_check --corner $$corner --schematic | head -1; \
	    $(SIGNOFF) sim $(CONFIG) sparam --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) system --corner $$corner | head -1; \
	done
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim_step --corner tt | head -1

# Runs of the design review, each into its own folder under build/review
REVIEW   := signoff/review.toml
CROSSING := ss_cold_high,ff_hot_low,ss_fast_passives_hot,ss_fast_passives_cold,ff_slow_passives_cold,ff_slow_passives_hot
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# The same benches with the routes' resistance: a copy of the configuration
# with parasitics = "rc" on lna_core, since the sign-off extracts capacitance
# only. The RF benches and the replica ratio run on a copy of that netlist
# with rfmode=1 set on every finger of M1, M2, M4 and M5, so the review does
# not rest on the extraction carrying it, and a second copy of the
# configuration names that copy in place of the layout. A missed
# row here is a finding to record, so each run goes on after one.
# A copy of the configuration with lna_core taken from netlist $(1), written
# to $(2); the grep fails the target when the layout line was not replaced.
netlist_config = sed 's|^layout    = "build/gds/lna_core.gds"|netlist   = "$(1)"|' $(ROOT)/$(CONFIG) > $(2) \
	&& grep -q '^netlist   = "$(1)"' $(2)

RC_CONFIG       := $(BUILD)/review/uwb_lna_rc.toml
RF_CONFIG       := $(BUILD)/review/uwb_lna_rf.toml
RC_NETLIST      := build/review/lna_core_rc.spice
RF_NETLIST      := build/review/lna_core_rf.spice
RC_CORNERS      ?= $(ALL_CORNERS)
RC_TRIM_CORNERS ?= tt,ss_cold,ff_cold
SIM_JOBS        ?= 2

rf-routes: rtl gate-level layout
	mkdir -p $(BUILD)/review
	sed 's|^layout    = "build/gds/lna_core.gds"|&\nparasitics = "rc"|' $(ROOT)/$(CONFIG) > $(RC_CONFIG)
	grep -q '^parasitics = "rc"' $(RC_CONFIG)
	cd $(ROOT) && $(SIGNOFF) extract $(RC_CONFIG) lna_core
	cp $(BUILD)/extracted/lna_core.spice $(ROOT)/$(RC_NETLIST)
	cd $(ROOT) && $(PYTHON) tools/rf_netlist.py $(RC_NETLIST) --rfmode $(RF_NETLIST) --report \
	    > $(BUILD)/review/rf_routes.txt
	cat $(BUILD)/review/rf_routes.txt
	$(call netlist_config,$(RF_NETLIST),$(RF_CONFIG))

review-rc: rf-routes
	-cd $(ROOT) && $(SIGNOFF) sim $(RF_CONFIG) sparam --corner $(RC_CORNERS) -j $(SIM_JOBS) \
	    --out $(BUILD)/review/rc_sparam
	-cd $(ROOT) && $(SIGNOFF) sim $(RF_CONFIG) noise --corner $(RC_CORNERS) -j $(SIM_JOBS) \
	    --out $(BUILD)/review/rc_noise
	-cd $(ROOT) && $(SIGNOFF) sim $(RF_CONFIG) replica_ratio --corner $(RC_CORNERS) -j $(SIM_JOBS) \
	    --out $(BUILD)/review/rc_ratio
	-cd $(ROOT) && $(SIGNOFF) sim $(RC_CONFIG) trim --samples 0 --corner $(RC_TRIM_CORNERS) --at temp=27 \
	    --at vdd=1.08,1.32 -j $(SIM_JOBS) --out $(BUILD)/review/rc_trim

# S-parameters and noise at tt on the rfmode copy with the route resistance
# of all of lna_core, then of each RF route's net alone, cut to 1%. The
# first case keeps every resistor as extracted.
SENSITIVITY := build/review/rf_sensitivity
RF_ROUTES   := g1 g2 g4 d1 x rf_in s4 d2

rf-sensitivity: rf-routes
	mkdir -p $(ROOT)/$(SENSITIVITY)
	cd $(ROOT) && printf '%-10s %10s %11s\n' case nf_max_db s21_min_db > $(SENSITIVITY)/summary.txt
	cd $(ROOT) && for case in none all $(RF_ROUTES); do \
	    netlist=$(SENSITIVITY)/lna_core_$$case.spice; \
	    if [ $$case = none ]; then cp $(RF_NETLIST) $$netlist; \
	    else $(PYTHON) tools/rf_netlist.py $(RC_NETLIST) --rfmode $$netlist --scale $$case=0.01 || exit 1; fi; \
	    $(call netlist_config,'"$$netlist"',$(SENSITIVITY)/uwb_lna_$$case.toml) || exit 1; \
	    $(SIGNOFF) sim $(SENSITIVITY)/uwb_lna_$$case.toml sparam noise --corner tt -j $(SIM_JOBS) \
	        --out $(SENSITIVITY)/$$case > $(SENSITIVITY)/$$case.log 2>&1; \
	    awk -F, -v name=$$case '$$1 == "nf_max" { nf = $$3 } $$1 == "s21_min" { s21 = $$3 } \
	        END { if (nf == "" || s21 == "") exit 1; printf "%-10s %10s %11s\n", name, nf, s21 }' \
	        $(SENSITIVITY)/$$case/spec/values.csv >> $(SENSITIVITY)/summary.txt \
	        || { echo "rf-sensitivity: no figures for $$case, see $(SENSITIVITY)/$$case.log"; exit 1; }; \
	done
	cat $(ROOT)/$(SENSITIVITY)/summary.txt

# K, mu and S11 at every corner with other package leads: each ground at
# 0.1 nH, one ground at 0.1 nH and the other two at 0.4 nH in turn, the
# three grounds joined on one 0.2 nH lead, and the long set of the rows
# k_min_long_leads and mu_min_long_leads. Each case says whether K and mu
# stay above 1 at every corner.
LEADS      := build/review/leads
LONG_LEADS := --at l_vss=0.4n --at l_vss_in=0.4n --at l_vss_out=0.4n --at r_vss=0.2 --at r_vss_in=0.2 \
              --at r_vss_out=0.2 --at l_vdd=2n --at r_vdd=0.5
LEAD_CASES := short mixed_vss mixed_vss_in mixed_vss_out joined long
leads_short         := --at l_vss=0.1n --at l_vss_in=0.1n --at l_vss_out=0.1n
leads_mixed_vss     := --at l_vss=0.1n --at l_vss_in=0.4n --at l_vss_out=0.4n
leads_mixed_vss_in  := --at l_vss=0.4n --at l_vss_in=0.1n --at l_vss_out=0.4n
leads_mixed_vss_out := --at l_vss=0.4n --at l_vss_in=0.4n --at l_vss_out=0.1n
leads_joined        := --at r_join=1m --at r_vss_in=1e9 --at r_vss_out=1e9
leads_long          := $(LONG_LEADS)

# One case of the leads target; a missed row is a finding, so only missing
# figures stop the target.
define lead_case
cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) sparam --corner $(ALL_CORNERS) -j $(SIM_JOBS) $(leads_$(1)) \
	    --out $(LEADS)/$(1) > $(LEADS)/$(1).log 2>&1; \
	awk -F, -v name=$(1) '$$1 == "k_min" { k = (nk++ == 0 || $$3 < k) ? $$3 : k } \
	    $$1 == "mu_min" { mu = (nm++ == 0 || $$3 < mu) ? $$3 : mu } \
	    $$1 == "s11_max" { s11 = (ns++ == 0 || $$3 > s11) ? $$3 : s11 } \
	    END { if (nk != 5 || nm != 5 || ns != 5) exit 1; \
	          printf "%-14s %7.3f %7.3f %9.2f  %s\n", name, k, mu, s11, (k > 1 && mu > 1) ? "yes" : "no" }' \
	    $(ROOT)/$(LEADS)/$(1)/spec/values.csv >> $(ROOT)/$(LEADS)/summary.txt \
	    || { echo "leads: no figures at five corners for $(1), see $(LEADS)/$(1).log"; exit 1; }

endef

leads: rtl layout
	rm -rf $(ROOT)/$(LEADS) && mkdir -p $(ROOT)/$(LEADS)
	printf '%-14s %7s %7s %9s  %s\n' case k_min mu_min s11_max holds > $(ROOT)/$(LEADS)/summary.txt
	$(foreach case,$(LEAD_CASES),$(call lead_case,$(case)))
	cat $(ROOT)/$(LEADS)/summary.txt

# Pad and route beyond the core at rf_in, 100 fF and up
pad: rtl layout
	-cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) sparam --corner $(ALL_CORNERS) --at c_pad=50f,100f,150f,200f \
	    --out $(BUILD)/review/pad

# Coil DC resistance at 0.5, 0.7 and 1.0 of its 4 GHz loss, trimmed at 27 C
coil-dc: rtl layout
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim --samples 0 --corner tt,ss_cold,ff_cold --at temp=27 \
	    --at coil_dc_ratio=0.5,0.7,1 --out $(BUILD)/review/coil_dc

# Sense difference and trim error at every code, at 27 C and 1.2 V
code-tie: rtl layout
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) code_tie --corner tt,ss_cold,ff_cold --at temp=27 --at vdd=1.2 \
	    --out $(BUILD)/review/code_tie

# Trim error over 100 samples, every process at 27 C and three supplies
trim-100: rtl layout
	cd $(ROOT) && $(SIGNOFF) sim $(REVIEW) trim_op --corner tt,ss_cold,ff_cold --samples 100 \
	    --out $(BUILD)/review/trim_100

# Each block's shortest bench at the crossings of the ranges. The code is
# found and judged at 27 C, so the trim run keeps each crossing's process,
# passives and supply at that temperature. A missed row there is a finding
# to record, so the second run goes on after one.
crossings: rtl layout
	-cd $(ROOT) && $(SIGNOFF) sim $(REVIEW) sparam headroom noise startup --samples 0 \
	    --corner $(CROSSING) --out $(BUILD)/review/crossings
	cd $(ROOT) && $(SIGNOFF) sim $(REVIEW) trim_op --samples 0 --corner $(CROSSING) --at temp=27 \
	    --out $(BUILD)/review/crossings_trim

# Single 4 GHz tone from -45 to -15 dBm at ss_cold and ss_hot, with the least
# VDS - VDSAT of M1 and of the follower's sink M5
iip3-sweep: layout
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) iip3_sweep --corner ss_cold,ss_hot -j 2 \
	    --out $(BUILD)/review/iip3_sweep

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The tone sweep takes about 20 CPU minutes, so a recorded make iip3-sweep
# is reused.
SWEEP_LOG := $(BUILD)/review/iip3_sweep/spec/iip3_sweep/ss_cold/command.log

plots: rtl layout
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) sparam --corner tt > /dev/null
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) noise --corner tt > /dev/null
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim_step --corner tt > /dev/null
	test -f $(SWEEP_LOG) || $(MAKE) iip3-sweep
	cd $(ROOT) && $(PYTHON) tools/plot_datasheet.py
	cd $(ROOT) && $(PYTHON) tools/plot_layout.py

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
