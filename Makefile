# ==============================================================================
# Makefile   Build, test and sign-off targets for Foslar
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/foslar.toml
CORNER  ?= typ

RTL     := rtl/trim_ctrl.sv
COSIM   := build/rtl/trim_ctrl_cosim.vvp
LOGICTB := build/tb/trim_ctrl_tb.vvp

.PHONY: all rtl logic logic-figures unit test signoff typical sim clean

all: rtl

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

# Figures for the sign-off bench; a bench that does not finish prints none
logic-figures: $(LOGICTB)
	@vvp -n $(LOGICTB) > build/tb/figures.log
	@sed -n 's/^failures = /controller_failures = /p; s/^unknown_outputs = /unknown_outputs = /p' build/tb/figures.log
	@grep -q '^unknown_outputs = ' build/tb/figures.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: rtl logic
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

typical: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner typ
	$(SIGNOFF) sim $(CONFIG) tran --corner typ
	$(SIGNOFF) sim $(CONFIG) power --corner typ

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
