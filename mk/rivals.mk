# The three two-stage 30 GHz driver rivals at schematic level (issues 4 and 6):
# S-parameters, DC, drive sweep with junction stress, mismatch Monte Carlo, planted faults and
# the comparison report. Every bench reruns on each call (phony): its figures are what ngspice
# measured in this run, and the form (short/long) is not part of the file names.
#   make rivals          long form (MAIN_TARGETS), regenerates docs/rivals.md
#   make rivals-short    short form (TEST_TARGETS): sp+dc at 3 corners, ls at typ, MC x5, faults
RIVALS        := ce2 cascode2 diff
RIVAL_CORNERS := typ slow fast
RIVAL_PY      := $(PY) -u

# Planted faults (scripts/rival_fault.py: caught = the nominal passes the row and the fault
# fails it; a fault that is not caught fails the test; a row the nominal already misses is
# reported as inconclusive). All at typ; figures under build/<rival>/faults/, not figures/.
# - basecap (the brief's fault): a stage's base RF short cut to a tenth. With the sizing's RC
#   ballast the base-side stubs go straight to ground and B carries no DC, so the remaining
#   base-side RF shorts are the output stage's BB bias decoupling (ce2, diff: cbb2) and the
#   cascode's common-base base short (ccb2). Neither trips the K row (nor any row): the series
#   stabilising resistor sets the stability. Run and reported, not asserted (docs/rivals.md).
# - stab: the output stage's series stabilising rppd shorted (1.2 ohm left, the smallest rppd
#   drawable): the K row must fail.
# - drop: the output array one cell short (the compiler's drop_unit fault, which LVS catches in
#   mk/array.mk): the output-power bench must see Psat fall (scripts/rival_fault.py --drop-unit).
# - vcc: VCC raised from 1.5 V to 2.5 V: the stress row must fail. Asserted where the nominal
#   passes the row: cascode2 at slow (its common-base devices have a stiff base); the CE rivals
#   miss the row already at 1.5 V (their ballasted bases), so there it runs at typ and is
#   reported as inconclusive.
FAULT_BASECAP_ce2      := --scale cap.cbb2=0.1
FAULT_BASECAP_diff     := --scale cap.cbb2=0.1
FAULT_BASECAP_cascode2 := --scale cap.ccb2=0.1
FAULT_STAB_ARG_ce2      := --row kmin
FAULT_STAB_ARG_diff     := --row kmin
FAULT_STAB_ARG_cascode2 := --row kmin
FAULT_VCC := 2.5
FAULT_VCC_CORNER_ce2      := typ
FAULT_VCC_CORNER_diff     := typ
FAULT_VCC_CORNER_cascode2 := slow
FAULT_VCC_ARG_ce2         := --allow-inconclusive
FAULT_VCC_ARG_diff        := --allow-inconclusive

.PHONY: rivals rivals-only rivals-short rivals-clean-figures rivals-rows rivals-report rivals-report-short \
	rivals-faults rivals-check

rv-sp-%:
	$(RIVAL_PY) scripts/rival_sp.py $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*))
rv-dc-%:
	$(RIVAL_PY) scripts/rival_dc.py $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*))
rv-ls-%:
	$(RIVAL_PY) scripts/rival_ls.py $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --form $(FORM)
# the sizing table as is (no resize.toml), for the report's comparison
rv-base-%:
	OV_RIVAL_BASELINE=1 $(RIVAL_PY) scripts/rival_sp.py $(word 1,$(subst @, ,$*)) \
	  --corner $(word 2,$(subst @, ,$*)) --tag baseline \
	  --figures $(BUILD)/$(word 1,$(subst @, ,$*))/baseline/sp_$(word 2,$(subst @, ,$*)).json
rv-mc-%:
	$(RIVAL_PY) scripts/rival_mc.py $* --form $(FORM)
rv-fault-basecap-%: rv-sp-%@typ
	$(RIVAL_PY) scripts/rival_fault.py $* --bench sp --tag basecap $(FAULT_BASECAP_$*) \
	  --what "output-stage base-side RF short cut to 1/10" --report-only
rv-fault-stab-%: rv-sp-%@typ
	$(RIVAL_PY) scripts/rival_fault.py $* --bench sp --tag stab --set res.stab_output=1.2 \
	  --what "output-stage series stabilising rppd shorted" $(FAULT_STAB_ARG_$*)
# (the nominal drive sweep at the fault's corner runs first: a prerequisite line per rival)
$(foreach r,$(RIVALS),$(eval rv-fault-vcc-$(r): rv-ls-$(r)@$(FAULT_VCC_CORNER_$(r))))
rv-fault-drop-%: rv-ls-%@typ
	$(RIVAL_PY) scripts/rival_fault.py $* --bench ls --tag drop --drop-unit output --row psat \
	  --what "output array one cell short (the compiler's dropped-unit fault)"
rv-fault-vcc-%:
	$(RIVAL_PY) scripts/rival_fault.py $* --bench ls --tag vcc --vcc $(FAULT_VCC) \
	  --corner $(FAULT_VCC_CORNER_$*) --what "VCC 1.5 V -> $(FAULT_VCC) V" --row stress \
	  $(FAULT_VCC_ARG_$*)

RV_SP  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-sp-$(r)@$(c)))
RV_DC  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-dc-$(r)@$(c)))
RV_LS_LONG  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-ls-$(r)@$(c)))
RV_LS_SHORT := $(foreach r,$(RIVALS),rv-ls-$(r)@typ) rv-ls-cascode2@slow
RV_MC  := $(foreach r,$(RIVALS),rv-mc-$(r))
RV_BASE := $(foreach r,$(RIVALS),$(if $(wildcard designs/$(r)/resize.toml),rv-base-$(r)@typ rv-base-$(r)@fast))
RV_FAULTS := $(foreach r,$(RIVALS),rv-fault-basecap-$(r) rv-fault-stab-$(r) rv-fault-vcc-$(r))
# dropped unit: the cascode's 20-cell output would leave 19, which no rows x cols tiles
RV_FAULTS_LONG  := $(RV_FAULTS) rv-fault-drop-ce2 rv-fault-drop-diff
RV_FAULTS_SHORT := $(RV_FAULTS) rv-fault-drop-ce2
# (not .PHONY: make skips pattern rules for phony targets; no such files exist, so they
# always run)

# Only the figures these benches write: build/<rival>/figures also holds the trim bench's.
rivals-clean-figures:
	rm -rf $(foreach r,$(RIVALS),$(BUILD)/$(r)/faults $(BUILD)/$(r)/baseline \
	  $(foreach k,sp dc ls mc spread area,$(BUILD)/$(r)/figures/$(k)_*.json))

rivals-faults: $(RV_FAULTS_LONG)

# The lines come from the release binary; in the main job the sizing table is regenerated
# first (its target exists when mk/sizing.mk is present; second expansion sees all fragments).
.SECONDEXPANSION:
# The spread row of each rival comes from its stage arrays' spread bench (mk/thermal.mk), the
# post-trim row from the trim bench (mk/trim.mk): both run before the report.
rivals: venv rust $$(filter sizing spread trim,$$(MAIN_TARGETS))
rivals-short: venv rust $$(filter spread trim-short,$$(TEST_TARGETS))
rivals: ## long form: every rival x corner, sp/dc/ls(+stress)/MC x30, faults, docs/rivals.md
	$(MAKE) rivals-only

rivals-only: venv rust ## the long form without regenerating the sizing table first
	$(MAKE) rivals-clean-figures
	$(MAKE) FORM=long $(RV_SP) $(RV_DC) $(RV_LS_LONG) $(RV_MC) $(RV_BASE) $(RV_FAULTS_LONG)
	$(MAKE) FORM=long rivals-report

rivals-short: ## short form: sp+dc x 3 corners, ls at typ, MC x5, planted faults, short report
	$(MAKE) rivals-clean-figures
	$(MAKE) FORM=short $(RV_SP) $(RV_DC) $(RV_LS_SHORT) $(RV_MC) $(RV_BASE) $(RV_FAULTS_SHORT)
	$(MAKE) FORM=short rivals-report-short

rivals-rows:
	$(PY) scripts/rival_rows.py

rivals-report: rivals-rows
	$(PY) scripts/rival_report.py --form long --out docs/rivals.md --img docs/img

rivals-report-short: rivals-rows
	$(PY) scripts/rival_report.py --form short --out $(BUILD)/rivals/rivals-short.md

rivals-check: ## spec table of the three rivals from this run's figures
	$(PY) scripts/check_spec.py --spec $(SPEC) $(foreach r,$(RIVALS),--design $(r)) --figures $(BUILD)

MAIN_TARGETS += rivals
TEST_TARGETS += rivals-short
