# Bias trim: dac5 current DAC, trim register (Verilog, d_cosim), corner calibration, MC,
# planted MSB fault, dac5 layout DRC/LVS. Stages come from TRIM_CFG (stand-in until the
# rivals expose IREF1/IREF2; then point TRIM_CFG at a rival's config).
TRIM_CFG    ?= benches/trim/standin.toml
TRIM_DESIGN := $(shell sed -n 's/^design *= *"\(.*\)"/\1/p' $(TRIM_CFG))
TRIM_RL     := $(shell sed -n 's/^dac_rl_um *= *//p' $(TRIM_CFG) | head -1)
TRIM_OUT    := $(BUILD)/$(TRIM_DESIGN)/trim
TRIM_FIGS   := $(BUILD)/$(TRIM_DESIGN)/figures
TRIM_SO     := $(BUILD)/dac5/trim_reg/trim_reg.so
TRIM_JOBS   := 2
TRIM_ENV    := OMP_NUM_THREADS=1

.PHONY: trim trim-short trim-cal-long trim-cal-short trim-mc30 trim-mc10 trim-fault trim-cosim-long trim-cosim-short trim-layout trim-so

MAIN_TARGETS += trim
TEST_TARGETS += trim-short

trim: trim-cal-long trim-mc30 trim-fault trim-cosim-long trim-layout ## trim bench, long: 15 model sets x 3 temps, 30-run MC
trim-short: trim-cal-short trim-mc10 trim-fault trim-cosim-short trim-layout ## trim bench, short: typ/slow/fast, 10-run MC, fault, DRC/LVS

# Old trim figures go first, so the table only shows what this run measured.
trim-cal-long: venv
	rm -f $(TRIM_FIGS)/trim_*.json
	$(TRIM_ENV) $(PY) scripts/trim_cal.py --config $(TRIM_CFG) --form long --jobs $(TRIM_JOBS)

trim-cal-short: venv
	rm -f $(TRIM_FIGS)/trim_*.json
	$(TRIM_ENV) $(PY) scripts/trim_cal.py --config $(TRIM_CFG) --form short --jobs $(TRIM_JOBS)

trim-mc30: venv trim-cal-long
	$(TRIM_ENV) $(PY) scripts/trim_cal.py --config $(TRIM_CFG) --mc 30 --jobs $(TRIM_JOBS)

trim-mc10: venv trim-cal-short
	$(TRIM_ENV) $(PY) scripts/trim_cal.py --config $(TRIM_CFG) --mc 10 --jobs $(TRIM_JOBS)

# Planted fault: every DAC's MSB tied low; the post-trim error row must fail somewhere.
# Its figures stay out of build/**/figures so `make check` does not see them.
trim-fault: venv
	rm -rf $(TRIM_OUT)/fault_figures
	$(TRIM_ENV) $(PY) scripts/trim_cal.py --config $(TRIM_CFG) --form short --fault msb-low \
	  --figures $(TRIM_OUT)/fault_figures --jobs $(TRIM_JOBS)
	$(PY) scripts/check_spec.py --spec $(SPEC) --figures $(TRIM_OUT)/fault_figures/*.json --expect-fail trim

# Verilator model of the register for d_cosim; built under build/, never committed.
trim-so: $(TRIM_SO)
$(TRIM_SO): rtl/trim_reg.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b /usr/local/share/ngspice/scripts/vlnggen $(CURDIR)/rtl/trim_reg.v > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log >&2; exit 1; }
	test -f $@ || { echo "error: vlnggen did not produce $@ (see $(@D)/vlnggen.log)" >&2; exit 1; }

# Loads the typical-corner codes the calibration chose and checks reset / shift / load.
trim-cosim-long: venv $(TRIM_SO) trim-cal-long
	$(TRIM_ENV) $(PY) scripts/trim_cosim.py --config $(TRIM_CFG) --so $(TRIM_SO) \
	  --codes $(TRIM_OUT)/codes_long.json --combo hbt_typ-mos_tt-T27

trim-cosim-short: venv $(TRIM_SO) trim-cal-short
	$(TRIM_ENV) $(PY) scripts/trim_cosim.py --config $(TRIM_CFG) --so $(TRIM_SO) \
	  --codes $(TRIM_OUT)/codes_short.json --combo typ

trim-layout: venv
	$(PY) scripts/trim_layout.py --rl-um $(TRIM_RL) --out $(BUILD)/dac5 --jobs $(TRIM_JOBS)
