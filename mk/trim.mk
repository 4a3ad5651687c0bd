# Bias trim: one dac5 current DAC per stage into each rival's IREF pins, trim register
# (Verilog, d_cosim), calibration over the corners, mismatch MC, planted MSB fault, the
# register against the c-10 case table alone and in the co-simulation with a planted
# stage-swap fault, dac5 layout DRC/LVS and a planted antenna fault. Configs:
# benches/trim/<rival>.toml (the rival's netlist comes from ovflow/rivals/netlist.py). Output:
# build/<rival>/trim/, build/<rival>/figures/trim_*.json, build/dac5/.
#   make trim         long (MAIN_TARGETS): 45 model sets per rival (3 x 3 temperatures x 5 MOS), 30-run MC, fault on every
#                     rival, co-simulation and its swap fault on every rival, the register
#                     check, layout at every master length used, the planted antenna fault
#   make trim-short   short (TEST_TARGETS): typ/slow/fast per rival, 10-run MC, fault on
#                     every rival, co-simulation and its swap fault on TRIM_COSIM_RIVAL, the
#                     register check, layout at every master length used (TRIM_RLS_SHORT), the
#                     planted antenna fault
TRIM_RIVALS       := ce2 cascode2 diff
TRIM_FAULT_RIVAL  := ce2
TRIM_COSIM_RIVAL  := ce2
TRIM_CFG_OF        = benches/trim/$(1).toml
TRIM_SO           := $(BUILD)/dac5/trim_reg/trim_reg.so
# The case table the register is held to (codes, serial words, expected q per stage): loaded
# in the co-simulation after the calibrated codes, and run through the register alone.
TRIM_CASE         := tests/fixtures/cases/c-10/rows.toml
# Planted fault: a copy of the register that loads the two stages' fields exchanged, and its
# Verilator model
TRIM_SWAP_V       := $(BUILD)/dac5/plant_swap/trim_reg.v
TRIM_SO_SWAP      := $(BUILD)/dac5/trim_reg_swap/trim_reg.so
TRIM_SWAP_WHAT    := the register loads the two stages' fields of q exchanged
# the calibration combination each form's co-simulation runs at (models and codes)
TRIM_COSIM_COMBO_short := typ
TRIM_COSIM_COMBO_long  := hbt_typ-mos_tt-T27
TRIM_JOBS         := 2
TRIM_ENV          := OMP_NUM_THREADS=1
# every DAC master length (um) the configs use, numerically sorted
TRIM_RLS          := $(shell sed -n 's/^dac_rl_um *= *//p' $(foreach r,$(TRIM_RIVALS),$(call TRIM_CFG_OF,$(r))) | sort -gu)
# short form: every length too (each is a dac5 the rivals use: a block to be signed off)
TRIM_RLS_SHORT    := $(TRIM_RLS)

.PHONY: trim trim-short trim-so trim-layout trim-layout-short trim-fault-antenna trim-rtl-check \
        trim-rtl-fault-swap trim-fault-swap

MAIN_TARGETS += trim
TEST_TARGETS += trim-short

TRIM_LONG_STEPS  := $(foreach r,$(TRIM_RIVALS),trim-cal-long@$(r) trim-mc30@$(r) trim-fault@$(r) \
                      trim-cosim-long@$(r) trim-fault-swap-long@$(r)) trim-rtl-check trim-rtl-fault-swap trim-layout trim-fault-antenna
TRIM_SHORT_STEPS := $(foreach r,$(TRIM_RIVALS),trim-cal-short@$(r) trim-mc10@$(r)) \
                    $(foreach r,$(TRIM_RIVALS),trim-fault@$(r)) trim-cosim-short@$(TRIM_COSIM_RIVAL) \
                    trim-fault-swap-short@$(TRIM_COSIM_RIVAL) trim-rtl-check trim-rtl-fault-swap \
                    trim-layout-short trim-fault-antenna

trim: $(TRIM_LONG_STEPS) ## trim bench, long: 45 model sets + 30-run MC per rival, faults, co-sim, layouts
trim-short: $(TRIM_SHORT_STEPS) ## trim bench, short: typ/slow/fast, 10-run MC, fault, co-sim, DRC/LVS

# Old trim figures go first, so the table only shows what this run measured.
trim-cal-long@%: venv rust
	rm -f $(BUILD)/$*/figures/trim_*.json
	$(TRIM_ENV) $(PY) -m ovflow.trim.cal --config $(call TRIM_CFG_OF,$*) --form long --jobs $(TRIM_JOBS)

trim-cal-short@%: venv rust
	rm -f $(BUILD)/$*/figures/trim_*.json
	$(TRIM_ENV) $(PY) -m ovflow.trim.cal --config $(call TRIM_CFG_OF,$*) --form short --jobs $(TRIM_JOBS)

trim-mc30@%: venv rust trim-cal-long@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cal --config $(call TRIM_CFG_OF,$*) --mc 30 --jobs $(TRIM_JOBS)

trim-mc10@%: venv rust trim-cal-short@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cal --config $(call TRIM_CFG_OF,$*) --mc 10 --jobs $(TRIM_JOBS)

# Planted fault: every DAC's MSB stuck low in the register's output, the codes calibrated on
# the sound circuit; the post-trim error row must fail at every corner whose calibrated code
# needs the MSB (ovflow/trim/cal.py names them in needs_msb_short_fault_msb-low.txt; none
# named = the fault cannot show = not caught), and only where the sound circuit at the same
# codes (simulated in the same run) passes the row there. Its figures stay out of build/**/figures so
# `make check` does not see them.
trim-fault@%: venv rust
	rm -rf $(BUILD)/$*/trim/fault_figures $(BUILD)/$*/trim/needs_msb_short_fault_msb-low.txt
	$(TRIM_ENV) $(PY) -m ovflow.trim.cal --config $(call TRIM_CFG_OF,$*) --form short --fault msb-low \
	  --figures $(BUILD)/$*/trim/fault_figures --jobs $(TRIM_JOBS)
	$(PY) -m ovflow.report.spec --spec $(SPEC) --figures $(BUILD)/$*/trim/fault_figures/*.json --expect-fail trim \
	  --expect-fail-at "$$(cat $(BUILD)/$*/trim/needs_msb_short_fault_msb-low.txt)" \
	  --nominal $(BUILD)/$*/trim/fault_figures/nominal/trim_*.json \
	  --record $(BUILD) --block $* --tag msb_low --what "every DAC's MSB tied low"

# Verilator model of a register source for d_cosim ($(1)), in the target's folder; built under
# build/, never committed.
define TRIM_VLNGGEN
rm -rf $(@D) && mkdir -p $(@D)
cd $(@D) && ngspice -b /usr/local/share/ngspice/scripts/vlnggen $(abspath $(1)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log >&2; exit 1; }
test -f $@ || { echo "error: vlnggen did not produce $@ (see $(@D)/vlnggen.log)" >&2; exit 1; }
endef
trim-so: $(TRIM_SO)
$(TRIM_SO): rtl/trim_reg.v
	$(call TRIM_VLNGGEN,rtl/trim_reg.v)

# The planted copy: q loads the staging register with stage 0's and stage 1's fields exchanged
# (NSTAGE = 2); a source whose load line is not there is refused, not copied unfaulted.
$(TRIM_SWAP_V): rtl/trim_reg.v
	mkdir -p $(@D)
	sed 's/q <= stage_sr;/q <= {stage_sr[NBITS-1:0], stage_sr[W-1:NBITS]};/' $< > $@.tmp
	! cmp -s $< $@.tmp || { rm -f $@.tmp; echo "error: no 'q <= stage_sr;' in $< to plant the swap on" >&2; exit 1; }
	mv $@.tmp $@
$(TRIM_SO_SWAP): $(TRIM_SWAP_V)
	$(call TRIM_VLNGGEN,$(TRIM_SWAP_V))

# Co-simulation: reset, the calibrated codes at the form's typical combination, the case
# table's rows and every other calibrated code set with unequal stage codes, each loaded in
# turn; each stage's code read back at its DAC and its current against the DC operating point.
trim-cosim-long@%: venv rust $(TRIM_SO) trim-cal-long@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cosim --config $(call TRIM_CFG_OF,$*) --so $(TRIM_SO) \
	  --codes $(BUILD)/$*/trim/codes_long.json --combo $(TRIM_COSIM_COMBO_long) --case $(TRIM_CASE)

trim-cosim-short@%: venv rust $(TRIM_SO) trim-cal-short@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cosim --config $(call TRIM_CFG_OF,$*) --so $(TRIM_SO) \
	  --codes $(BUILD)/$*/trim/codes_short.json --combo $(TRIM_COSIM_COMBO_short) --case $(TRIM_CASE)

# Planted fault: the same co-simulation on the swapped register must fail, counted only against
# the sound register passing it in this run (the co-simulation target before it writes its
# result, and removes the old one first).
trim-fault-swap-long@%: venv rust $(TRIM_SO_SWAP) trim-cosim-long@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cosim --config $(call TRIM_CFG_OF,$*) --so $(TRIM_SO_SWAP) \
	  --codes $(BUILD)/$*/trim/codes_long.json --combo $(TRIM_COSIM_COMBO_long) --case $(TRIM_CASE) \
	  --tag reg_swap --expect-fail --nominal $(BUILD)/$*/trim/cosim_$(TRIM_COSIM_COMBO_long).json \
	  --block $* --what "$(TRIM_SWAP_WHAT)"

trim-fault-swap-short@%: venv rust $(TRIM_SO_SWAP) trim-cosim-short@%
	$(TRIM_ENV) $(PY) -m ovflow.trim.cosim --config $(call TRIM_CFG_OF,$*) --so $(TRIM_SO_SWAP) \
	  --codes $(BUILD)/$*/trim/codes_short.json --combo $(TRIM_COSIM_COMBO_short) --case $(TRIM_CASE) \
	  --tag reg_swap --expect-fail --nominal $(BUILD)/$*/trim/cosim_$(TRIM_COSIM_COMBO_short).json \
	  --block $* --what "$(TRIM_SWAP_WHAT)"

trim-fault-swap: trim-fault-swap-short@$(TRIM_COSIM_RIVAL) ## planted stage-swap fault: the co-simulation must fail on a register that exchanges the stages' codes

# The register alone in Icarus Verilog against the case table (whatever its source says: the
# plant below is not needed for it); the swapped copy must disagree, judged in one run with the
# sound register.
trim-rtl-check: | venv ## the trim register alone against the c-10 case table (Icarus Verilog)
	$(PY) -m ovflow.trim.rtlcheck --rtl rtl/trim_reg.v --case $(TRIM_CASE)
trim-rtl-fault-swap: $(TRIM_SWAP_V) trim-rtl-check | venv ## planted stage-swap fault: the register-alone check must fail on the swapped copy
	$(PY) -m ovflow.trim.rtlcheck --rtl rtl/trim_reg.v --case $(TRIM_CASE) --fault-rtl $(TRIM_SWAP_V) \
	  --tag reg_swap --what "$(TRIM_SWAP_WHAT)"

# The cell differs between stages only in the master rppd length.
trim-layout: $(foreach l,$(TRIM_RLS),trim-layout@$(l))
trim-layout-short: $(foreach l,$(TRIM_RLS_SHORT),trim-layout@$(l))
trim-layout@%: venv
	$(PY) -m ovflow.trim.layout --rl-um $* --out $(BUILD)/dac5/rl$*

# Planted antenna fault, on a copy of the dac5 layout (the longest master): a 90 um Metal4 line
# on bit 0's input, whose net reaches only the inverter's gates (no diffusion, so no diode). The
# DRC must fail on an antenna rule (Ant.*), which it checks only with the runner's --antenna.
TRIM_ANT_DIR := $(BUILD)/dac5/rl$(lastword $(TRIM_RLS))
trim-fault-antenna: trim-layout@$(lastword $(TRIM_RLS)) | venv ## planted antenna fault on a dac5 copy: DRC must fail on Ant.*
	klayout -zz -rd gds=$(TRIM_ANT_DIR)/dac5.gds -rd out=$(TRIM_ANT_DIR)/dac5_fault_antenna.tmp.gds \
	  -rd cell=dac5 -rd key=b0 -r klayout/plant_antenna_fault.py
	mv $(TRIM_ANT_DIR)/dac5_fault_antenna.tmp.gds $(TRIM_ANT_DIR)/dac5_fault_antenna.gds
	$(PY) -m ovflow.signoff.drclvs drc --expect-fail --expect-rule Ant. --gds $(TRIM_ANT_DIR)/dac5_fault_antenna.gds \
	  --top dac5 --run-dir $(TRIM_ANT_DIR)/fault_antenna --nominal $(TRIM_ANT_DIR)/drc $(TRIM_ANT_DIR)/lvs \
	  --record $(BUILD) --block dac5 --tag antenna \
	  --what "a 90 um Metal4 line on bit 0's input (inverter gates only, no diode): Ant.*"
