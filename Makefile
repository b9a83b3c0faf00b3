# ==============================================================================
# Makefile    sahbal builds, benches and tests
# ==============================================================================

CONFIG   := signoff/sahbal.toml
CORNER   ?= tt
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_hot
corner_fs := fs_cold
LOCKED    := $(or $(corner_$(CORNER)),$(CORNER))

include rtl/cosim.mk
include tests/logic/logic.mk

.PHONY: all typ cal blocks layout pex plot unit test clean

all: cosim

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

typ: cosim layout
	signoff sim $(CONFIG) typ --corner tt --samples 0

cal: cosim layout
	signoff sim $(CONFIG) cal --corner $(LOCKED) --samples 0

blocks: layout
	signoff sim $(CONFIG) trim detector comparator bias ota --corner $(LOCKED) --samples 0 -j 2

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The kit's PCells load only in KLayout's own interpreter, with KLAYOUT_PATH set.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

pex: layout
	signoff extract signoff/decap.toml decap
	signoff extract signoff/trim_array.toml trim_array

plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: cosim layout unit
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
