# ==============================================================================
# Makefile    sahbal builds, benches and tests
# ==============================================================================

CONFIG   := signoff/sahbal.toml
CROSSING := benches/crossings/sahbal.toml
POWERUP  := benches/powerup/sahbal.toml
JOBS     ?= 6
CORNER   ?= tt
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout

comma     := ,
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_hot
corner_fs := fs_cold
LOCKED    := $(or $(corner_$(CORNER)),$(CORNER))

include rtl/cosim.mk
include tests/logic/logic.mk

.PHONY: all typ cal blocks layout pex plot plots crossings mismatch drift-transient model model-cases model-records flow flow_figures flow-record powerup unit test clean

all: cosim

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

typ: cosim pex
	signoff sim $(CONFIG) typ --corner tt --samples 0

# TONE=-35 runs the calibration at another tone level (dBm)
cal: cosim pex
	SAHBAL_TONE_DBM=$(TONE) signoff sim $(CONFIG) cal --corner $(LOCKED) --samples 0 --out build/signoff/cal_$(LOCKED)$(TONE)

blocks: pex
	signoff sim $(CONFIG) trim detector comparator bias ota --corner $(LOCKED) --samples 0 -j 2

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
# The model bench at the five corners, each with its 500 draws. model-cases
# keeps each corner's parameters for the controller bench, which runs the
# model on them.

CORNERS        := tt ss_cold ff_hot sf_hot fs_cold
MODEL_FIGURES  := --figure model=yield_pct,gain_error_db,balance_error_db,nf_error_db,model_gain_db,transistor_gain_db,code,pass1_code,pass2_code,worst_imbalance_db,clipped_pct,law_g0_codes,detector_slope_mv_per_db,offset_sigma_mv,balance_gm1_r1,balance_gm2_r2,cancel_r1_over_rs

model: cosim pex
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 -j $(JOBS) --out build/model; \
	$(PYTHON) tools/sweep_table.py build/model $(MODEL_FIGURES) > build/model/table.md

model-cases:
	for corner in $(CORNERS); do \
	  cp build/model/spec/model/$$corner/parameters.json tests/cases/model_parameters_$$corner.json || exit 1; \
	done

# ------------------------------------------------------------------------------
# Recorded sweeps, outside CI
# ------------------------------------------------------------------------------
# Each run that fails is kept in the table as failed, so the sweep goes on.

CROSSING_FIGURES := --figure typ=gain_min_db,nf_max_db,s11_max_db,ac_imbalance_db,op_vddl_ma \
                    --figure loop=phase_margin_deg --figure startup=settle_us

crossings: cosim pex
	for corner in ss_cold ff_hot ss_bcs ff_wcs; do \
	  signoff sim $(CROSSING) typ loop startup --corner $$corner --samples 0 -j $(JOBS) \
	    --at temp=0,85 --at vdd=0.72,0.88 --at vdda=1.08,1.32 --out build/crossings/$$corner; \
	done; \
	$(PYTHON) tools/sweep_table.py build/crossings/* $(CROSSING_FIGURES) > build/crossings/table.md

MISMATCH_FIGURES := --figure cal=imbalance_db,tone_imbalance_db,ac_imbalance_db,untrimmed_db,code,pass1_code,pass2_code

mismatch: cosim pex
	signoff sim $(CONFIG) cal --corner tt,ss_cold,sf_hot --samples 5 -j $(JOBS) --out build/mismatch; \
	$(PYTHON) tools/sweep_table.py build/mismatch $(MISMATCH_FIGURES) > build/mismatch/table.md

# Bench cal gives each corner's settled code, against which the table judges
# the code reached after each of the four ramps.
POWERUP_BENCHES := cal powerup_1us_vddl_first powerup_1us_vdda_first powerup_100us_vddl_first \
                   powerup_100us_vdda_first

powerup: cosim pex
	signoff sim $(POWERUP) $(POWERUP_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/powerup; \
	$(PYTHON) tools/powerup_table.py build/powerup > build/powerup/table.md

# ------------------------------------------------------------------------------
# Controller flow
# ------------------------------------------------------------------------------

# Under sign-off the bench runs the flow in its own run folder.
FLOW_WORK := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,build/flow)

flow:
	flow/run.sh $(FLOW_WORK)

flow_figures: flow
	$(PYTHON) flow/figures.py $(FLOW_WORK)

# The routed controller's power after done, which bench cal adds to its power
# figure, recorded in flow/power_after_done.txt.
flow-record: flow
	$(PYTHON) flow/figures.py $(FLOW_WORK) --record flow/power_after_done.txt

# Bench drift with each end's code from the calibration transient of bench
# cal in place of the static search, about half an hour of one core a corner.
DRIFT         := benches/drift/sahbal.toml
DRIFT_CORNERS := ss_cold,ff_hot,sf_hot,fs_cold
DRIFT_OUT     ?= build/drift
DRIFT_FIGURES := --figure drift_transient=imbalance_db,cold_to_hot_db,hot_to_cold_db,residual_cold_db,residual_hot_db,code_cold,code_hot,static_code_cold,static_code_hot,tone_residual_cold_db,tone_residual_hot_db,cpu_s

drift-transient: cosim pex
	signoff sim $(DRIFT) drift_transient --corner $(DRIFT_CORNERS) --samples 0 -j $(JOBS) --out $(DRIFT_OUT); \
	$(PYTHON) tools/sweep_table.py $(DRIFT_OUT) $(DRIFT_FIGURES) > $(DRIFT_OUT)/table.md

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------
# Single-tone level records at the six-bit codes that calibration reached in
# the fresh-clone CI run of d9f98d4; override them with CODE_<corner>=N.
CODE_tt      ?= 24
CODE_ss_cold ?= 27
CODE_ff_hot  ?= 24

model-records: pex
	SAHBAL_CODE_tt=$(CODE_tt) SAHBAL_CODE_ss_cold=$(CODE_ss_cold) SAHBAL_CODE_ff_hot=$(CODE_ff_hot) \
	  signoff sim $(CONFIG) records --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/records

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------
# SPEC_RUN is a signoff run folder with cal/<corner>, DRAWS_RUN a model run
# folder with <corner>/draws.csv. Either or both are given; SPEC_LABEL and
# DRAWS_LABEL name the runs in the captions.

plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py $(if $(SPEC_RUN),--spec $(SPEC_RUN)) $(if $(DRAWS_RUN),--draws $(DRAWS_RUN)) \
	  $(if $(SPEC_LABEL),--spec-label "$(SPEC_LABEL)") $(if $(DRAWS_LABEL),--draws-label "$(DRAWS_LABEL)")

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The kit's PCells load only in KLayout's own interpreter, with KLAYOUT_PATH set.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

# Magic's netlists, with parallel fingers merged, are what the benches simulate.
DRAWN := decap trim_array lna_core

pex: layout
	mkdir -p build/reduced
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) tools/reduce_pex.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: cosim pex unit
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
