# ----------------------------------------------------------------------------
# Makefile    Build and test targets of the uwb_lna macro
# ----------------------------------------------------------------------------

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD    := $(ROOT)/build
CONFIG   := signoff/uwb_lna.toml

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff

CORNERS  := tt ss_cold ss_hot ff_cold

.PHONY: all rtl test unit signoff sim review plots clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -q $(ROOT)/tests

signoff: rtl
	cd $(ROOT) && $(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Main job and design-review runs
# ----------------------------------------------------------------------------

sim: rtl
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) system --corner tt

review: rtl
	cd $(ROOT) && for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) replica_ratio --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) twin_check --corner $$corner --schematic | head -1; \
	    $(SIGNOFF) sim $(CONFIG) sparam --corner $$corner | head -1; \
	    $(SIGNOFF) sim $(CONFIG) system --corner $$corner | head -1; \
	done
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) trim_step --corner tt | head -1

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

plots:
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) sparam --corner tt > /dev/null
	cd $(ROOT) && $(SIGNOFF) sim $(CONFIG) noise --corner tt > /dev/null
	cd $(ROOT) && $(PYTHON) tools/plot_datasheet.py

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
