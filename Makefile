# ==============================================================================
# Makefile   Build, test and sign-off targets for Foslar
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG  := signoff/foslar.toml
CORNER  ?= typ
RUN     ?= build/signoff/foslar

RTL     := rtl/trim_ctrl.sv
MODEL   := model/foslar_model.sv
TYPARGS := tests/cases/model_typ.args
COSIM   := build/rtl/trim_ctrl_cosim.vvp
LOGICTB := build/tb/trim_ctrl_tb.vvp
MODELTB := build/tb/trim_model_tb.vvp

.PHONY: all packages rtl layout plots datasheet-plots logic logic-figures flow-figures unit test signoff typical sim crossings coil-tolerance lg-window model-tight clean

LAYOUTS := lna_core cap_bank bias_mirror
GDS     := $(LAYOUTS:%=build/gds/%.gds)

all: rtl layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

# Benches, scripts and tests import these; CI installs from the same list
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDS)

plots: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# Datasheet plots from a finished sign-off run; nothing is simulated
datasheet-plots: $(PACKAGES)
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc

# The kit's PCells load from KLAYOUT_PATH; no GDS is kept in git
build/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) $< $@

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL) tb/trim_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(LOGICTB): $(RTL) tb/trim_ctrl_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic: $(LOGICTB)
	vvp -n $(LOGICTB) | tee build/tb/trim_ctrl_tb.log
	@grep -q '^failures = 0$$' build/tb/trim_ctrl_tb.log
	@grep -q '^unknown_outputs = 0$$' build/tb/trim_ctrl_tb.log

$(MODELTB): $(RTL) $(MODEL) tb/trim_model_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Figures for the sign-off bench; a bench that does not finish prints none.
# The typical set leaves out the model's noise seed, so it is given here.
logic-figures: $(MODELTB) $(LOGICTB)
	@vvp -n $(MODELTB) $$(grep -v '^#' $(TYPARGS)) +seed=1 > build/tb/trim_model_tb.log 2>&1 || true
	@vvp -n $(LOGICTB) > build/tb/figures.log 2>&1 || true
	@if grep -q '^unknown_outputs = ' build/tb/trim_model_tb.log; then grep -E '^(failures|unknown_outputs) = ' build/tb/trim_model_tb.log; fi
	@if grep -q '^unknown_outputs = ' build/tb/figures.log; then sed -n 's/^failures = /controller_failures = /p' build/tb/figures.log; fi
	@grep -q '^unknown_outputs = ' build/tb/trim_model_tb.log
	@grep -q '^unknown_outputs = ' build/tb/figures.log

# Stock OpenROAD flow on the controller from an empty build/flow, about five
# minutes; prints setup_slack_ns, hold_slack_ns and violations
flow-figures:
	@bash flow/run_flow.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: rtl logic $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, the macro last, and any FAIL fails make
CONFIGS := $(LAYOUTS:%=signoff/%.toml) $(CONFIG)

signoff: rtl layout $(PACKAGES)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: unit signoff

TYPICAL := build/signoff/foslar.sim

typical: rtl layout $(PACKAGES)
	$(SIGNOFF) sim $(CONFIG) trim --corner typ
	$(SIGNOFF) sim $(CONFIG) tran --corner typ
	$(SIGNOFF) sim $(CONFIG) power --corner typ
	@echo "Headline results at typ"
	@grep -hE '^(best_code|kept_code|done|wide|empty|code_error|kept_gain_db) = ' $(TYPICAL).trim/spec/trim/typ/command.log
	@grep -hE '^gain_db = ' $(TYPICAL).tran/spec/tran/typ/run.log
	@grep -hE '^supply_mw = ' $(TYPICAL).power/spec/power/typ/run.log

sim: rtl layout $(PACKAGES)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Crossings of the specification's ranges, outside CI. Each bench runs its
# corners one after another, and the benches run side by side.
CROSS_BENCHES := sparam noise bias bias_loop detector comparator pd
CROSS_CORNERS := ss_cold_bcs ss_hot_bcs ff_hot_low_bcs ff_hot_low_wcs ff_hot_high_bcs ff_cold_wcs tt_wcs tt_bcs

crossings: rtl layout $(PACKAGES)
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	    ( for corner in $(CROSS_CORNERS); do \
	        $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner; \
	      done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	@grep -h '^[a-z_]* [a-z_]*: ' build/crossings/*.log

# The model's trim with the coils at their 5 % tolerance, outside CI. Each
# corner runs its four cases one after another, and the corners side by side.
COIL_CASES   := 0.95:0.95 1.05:1.05 0.95:1.05 1.05:0.95
COIL_CORNERS := typ slow_hot slow_cold fast_cold

coil-tolerance: rtl layout $(PACKAGES)
	@mkdir -p build/coil
	@for corner in $(COIL_CORNERS); do \
	    ( for case in $(COIL_CASES); do \
	        lg=$${case%:*}; ls=$${case#*:}; name=lg$${lg}_ls$${ls}_$$corner; \
	        MODEL_LG_SCALE=$$lg MODEL_LS_SCALE=$$ls $(SIGNOFF) sim $(CONFIG) model --corner $$corner \
	            --out build/coil/$$name > build/coil/$$name.log 2>&1; \
	      done ) & \
	done; wait
	@for log in build/coil/*/spec/model/*/command.log; do \
	    echo "$$log: $$(grep -hE '^(best_code|code_error|within_one_pct) = ' $$log | tr '\n' ' ')"; \
	done

# The gate-coil window that the trim absorbs, on the model at the nominal Q,
# outside CI; the corners run side by side
LG_FACTORS := 0.97,0.98,0.99,0.995,1.0,1.005,1.01,1.02,1.03

lg-window: rtl layout $(PACKAGES)
	@mkdir -p build/lg_window
	@for corner in $(COIL_CORNERS); do \
	    MODEL_LG_FACTORS=$(LG_FACTORS) $(SIGNOFF) sim $(CONFIG) model_coils --corner $$corner \
	        --out build/lg_window/$$corner > build/lg_window/$$corner.log 2>&1 & \
	done; wait
	@for log in build/lg_window/*/spec/model_coils/*/command.log; do \
	    echo "$$log:"; grep -hE '^lg[0-9]+_q[0-9]+_(best_code|code_error) = ' $$log | tr '\n' ' '; echo; \
	done

# The model benches at typ with a tenth of the tolerance and a quarter of the step.
# A missed row does not stop the target, which prints the codes it compares.
model-tight: rtl layout $(PACKAGES)
	-MODEL_TIGHT=1 $(SIGNOFF) sim $(CONFIG) model model_coils --corner typ --out build/signoff/model_tight
	@grep -hE '^(best_code|model_best_code|code_error|within_one_pct|s21_error_db|coils_code_error|coils_s11_kept_db) = ' \
	    build/signoff/model_tight/spec/model/typ/command.log build/signoff/model_tight/spec/model_coils/typ/command.log

clean:
	rm -rf build
