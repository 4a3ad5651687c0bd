# Thermal view, extraction and unit-cell current spread of the compiler's arrays.
#   thermal-views  <cell>_th.sp (coupled) of every benched array     build/spread/<cell>/<cell>_th.sp
#   pex            klayout-pex CC extraction + wire R of C/E/B/BB (own rasterised solve on
#                  kpex's net shapes) -> bench netlist               build/spread/<cell>/pex/<cell>_pex.sp
#   spread         per-unit DC bench + fixed-seed MC spread, pre and post extraction, with and
#                  without thermal coupling, at the sizing table's quiescent density
#                  (figure)                                          build/spread/<cell>/figures/spread_mc.json
#                  and at THERMAL_COMPARE_DENSITY (reported only)    build/spread/<cell>/array/spread.json
#   spread-fault   the compiler's ballast-shorted GDS, extracted: the spread row must fail
#   stage-signoff  DRC + LVS of every stage array (both forms), as sign-off figures of the
#                  block pa_<rival>_<stage> (spec/blocks.toml)      build/spread/<cell>/figures/{drc,lvs}_layout.json
# Short form: tech [mc] runs_short MC runs, every stage array of the sizing table + 1x8 (each a
# block to be signed off: none may be left unmeasured); long form: runs_long, the same + 2x4, 4x4.
#
# Arrays: npa_* are the compiler's own (mk/array.mk: build/arrays/<cell>/, Nx=1, 10 kohm);
# pa_<rival>_<stage> are compiled here from sizing/sizing.toml (as ovflow/array/sizing.py
# does: per-unit ballast = r_base_stab_ohm x cells, or the table's ballast_ohm/rf_cap_ff when
# it gives them) into build/spread/<cell>/, without the DRC/LVS that `make arrays` runs.
SPREAD_OUT    := $(BUILD)/spread
SIZING_TOML   := sizing/sizing.toml
# cell:nx:rows:cols:ballast_ohm:rf_cap_ff:density per stage (system python, stdlib only).
SPREAD_STAGES := $(shell python3 -m ovflow.array.common stages $(SIZING_TOML))
spread_stage_cells := $(foreach s,$(SPREAD_STAGES),$(word 1,$(subst :, ,$(s))))

THERMAL_ARRAYS_short ?= $(spread_stage_cells) npa_1x8_nx1
THERMAL_ARRAYS_long  ?= $(spread_stage_cells) npa_1x8_nx1 npa_2x4_nx1 npa_4x4_nx1
THERMAL_ARRAYS        = $(THERMAL_ARRAYS_$(FORM))
# Bias: a stage array at its own quiescent jq; the compiler's test arrays at the ce2 output's.
THERMAL_STAGE_DEFAULT ?= ce2.output
THERMAL_COMPARE_DENSITY ?= 0.8
# The spread row's planted fault sits on the ce2 output stage array: its lever is the
# per-unit emitter degeneration, so the fault shorts one unit's Re.
THERMAL_FAULT_OF     ?= pa_ce2_output
FAULT_CELL           := $(THERMAL_FAULT_OF)_fault_short_re

VENV_PEX := $(BUILD)/venv-pex
PY_PEX   := $(CURDIR)/$(VENV_PEX)/bin/python
KPEX_VERSION := 0.6.12
PY312    ?= /root/.pyenv/versions/3.12.1/bin/python

.PHONY: venv-pex thermal-views pex spread spread-fault stage-signoff thermal-doc thermal-doc-short
MAIN_TARGETS += thermal-views spread stage-signoff thermal-doc
TEST_TARGETS += thermal-views spread spread-fault stage-signoff thermal-doc-short
setup: venv-pex

# klayout-pex needs Python >= 3.12 (the project venv may be older).
# The stamp names the versions, so editing this file does not reinstall them. scipy: the
# sparse solve of the wire-resistance extraction (ovflow/array/pex.py).
PEX_STAMP := $(VENV_PEX)/.ok-kpex$(KPEX_VERSION)-scipy
venv-pex: $(PEX_STAMP)
$(PEX_STAMP):
	@test -x $(PY312) || { echo "error: Python 3.12 for klayout-pex not found at $(PY312) (set PY312=)" >&2; exit 1; }
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install -q --upgrade pip
	$(VENV_PEX)/bin/pip install -q klayout-pex==$(KPEX_VERSION) scipy
	touch $@

# Where a cell's views are: the compiler's test arrays under build/arrays, stage arrays here.
spread_src   = $(if $(filter npa_%,$(1)),$(BUILD)/arrays/$(1),$(SPREAD_OUT)/$(1))
spread_stage = $(or $(patsubst pa_%,%,$(subst _driver,.driver,$(subst _output,.output,$(filter pa_%,$(1))))),$(THERMAL_STAGE_DEFAULT))

# Stage arrays of the sizing table: $(1) cell, $(2) the compiler's arguments
# (ovflow/array/common.py compile_args, as ovflow/array/sizing.py compiles them).
define STAGE_ARRAY
$(SPREAD_OUT)/$(1)/$(1).gds: $(OVARRAY) $(TECH) $(SIZING_TOML) | kit
	@mkdir -p $(SPREAD_OUT)
	$(OVARRAY) array $(2) --name $(1) --out $(SPREAD_OUT)/$(1) \
	  > $(SPREAD_OUT)/$(1).compile.txt || { cat $(SPREAD_OUT)/$(1).compile.txt; exit 1; }
	@grep -E '^(array|ballast|emitter|compile)' $(SPREAD_OUT)/$(1).compile.txt
endef
spread_f = $(word $(2),$(subst :, ,$(1)))
spread_args = $(wordlist 3,99,$(subst :, ,$(1)))
$(foreach s,$(SPREAD_STAGES),$(eval $(call STAGE_ARRAY,$(call spread_f,$(s),1),$(call spread_args,$(s)))))

thermal-views: $(foreach c,$(THERMAL_ARRAYS),$(SPREAD_OUT)/$(c)/$(c)_th.sp) ## thermal netlist (coupled) of every benched array
stage-signoff: $(foreach c,$(spread_stage_cells),signoff-drc-$(c) signoff-lvs-$(c)) ## DRC + LVS of every stage array

# Sign-off of a stage array as a block: its verdicts as figures (drc_violations, lvs_mismatch).
define STAGE_SIGNOFF
.PHONY: signoff-drc-$(1) signoff-lvs-$(1)
signoff-drc-$(1): $(SPREAD_OUT)/$(1)/$(1).gds | venv
	$(PY) -m ovflow.signoff.drclvs drc --gds $$< --top $(1) --run-dir $(SPREAD_OUT)/$(1)/drc \
	  --figures $(SPREAD_OUT)/$(1)/figures/drc_layout.json --design $(1)
signoff-lvs-$(1): $(SPREAD_OUT)/$(1)/$(1).gds | venv
	$(PY) -m ovflow.signoff.drclvs lvs --gds $$< --cdl $(SPREAD_OUT)/$(1)/$(1).cdl --top $(1) \
	  --run-dir $(SPREAD_OUT)/$(1)/lvs --figures $(SPREAD_OUT)/$(1)/figures/lvs_layout.json --design $(1)
endef
$(foreach c,$(spread_stage_cells),$(eval $(call STAGE_SIGNOFF,$(c))))
pex: $(foreach c,$(THERMAL_ARRAYS),$(SPREAD_OUT)/$(c)/pex/$(c)_pex.sp) ## klayout-pex extraction (+ wire R) of every benched array
spread: $(addprefix spread-,$(THERMAL_ARRAYS)) ## unit-cell current spread MC, pre and post extraction

# One rule set per array (a pattern rule can name its stem only once per prerequisite).
# pex: kpex's KLayout gets a private TMPDIR (ovflow/array/pex.py), so two may run side by side.
define ARRAY_RULES
.PHONY: spread-$(1)
$(SPREAD_OUT)/$(1)/$(1)_th.sp: $(call spread_src,$(1))/$(1).gds $(OVARRAY)
	@mkdir -p $$(@D)
	$(OVARRAY) thermal --cell $(1) --dir $(call spread_src,$(1)) --out $$@
$(SPREAD_OUT)/$(1)/pex/$(1)_pex.sp: $(call spread_src,$(1))/$(1).gds ovflow/array/pex.py | venv-pex
	@mkdir -p $$(@D)
	$(PY_PEX) -m ovflow.array.pex --gds $$< --cell $(1) --place $(call spread_src,$(1))/$(1).place.csv --out $$@
spread-$(1): $(SPREAD_OUT)/$(1)/pex/$(1)_pex.sp $(OVARRAY) | venv
	$(PY) -m ovflow.array.spread --form $(FORM) --sizing $(SIZING_TOML) --stage $(call spread_stage,$(1)) \
	  --compare-density $(THERMAL_COMPARE_DENSITY) --cell $(1) --ovarray $(OVARRAY) \
	  --sp $(call spread_src,$(1))/$(1).sp --pex-sp $$< --place $(call spread_src,$(1))/$(1).place.csv \
	  --out $(SPREAD_OUT)/$(1)/array --figures $(SPREAD_OUT)/$(1)/figures/spread_mc.json
	$(PY) -m ovflow.array.spread_twin --selftest
	$(PY) -m ovflow.array.spread_twin --cell $(1) --out $(SPREAD_OUT)/$(1)/array --sizing $(SIZING_TOML) \
	  --stage $(call spread_stage,$(1))
endef
$(foreach c,$(sort $(THERMAL_ARRAYS_long) $(THERMAL_ARRAYS_short)),$(eval $(call ARRAY_RULES,$(c))))

# Planted fault: a copy of the array's GDS with Metal1 across the middle unit's emitter
# degeneration Re, the spread row's lever (klayout/plant_fault.py short_re), planted here on
# the stage array. The fault's figures live outside any figures/ folder so `make check`
# does not count them. The healthy array should pass the row for the fault to mean much: when
# it does not, the paired comparison (--must-exceed, same MC draws) still has to see the fault.
ifeq ($(filter npa_%,$(THERMAL_FAULT_OF)),)
$(SPREAD_OUT)/$(THERMAL_FAULT_OF)/$(FAULT_CELL).gds: $(SPREAD_OUT)/$(THERMAL_FAULT_OF)/$(THERMAL_FAULT_OF).gds klayout/plant_fault.py
	d=$$(mktemp -d) && TMPDIR=$$d klayout -zz -rd gds=$< -rd out=$@.tmp.gds -rd cell=$(THERMAL_FAULT_OF) -rd kind=short_re \
	  -rd place=$(<:.gds=.place.csv) -r klayout/plant_fault.py; rc=$$?; rm -rf $$d; [ $$rc = 0 ] && mv $@.tmp.gds $@
endif
# The specification's planted faults on every rival's output stage array, caught by LVS
# against the array's own CDL (records pa_<rival>_output-<tag>-lvs, read by the open list's
# fault rows in spec/blocks.toml): one unit dropped, one unit's base ballast Rb shorted
# (klayout/plant_fault.py short_ballast: the rppd straight under the unit's HBT).
STAGE_FAULT_CELLS := $(filter %_output,$(spread_stage_cells))
define STAGE_FAULT
$(SPREAD_OUT)/$(1)/$(1)_fault_$(2).gds: $(SPREAD_OUT)/$(1)/$(1).gds klayout/plant_fault.py
	d=$$$$(mktemp -d) && TMPDIR=$$$$d klayout -zz -rd gds=$$< -rd out=$$@.tmp.gds -rd cell=$(1) -rd kind=$(2) \
	  -rd place=$$(<:.gds=.place.csv) -r klayout/plant_fault.py; rc=$$$$?; rm -rf $$$$d; [ $$$$rc = 0 ] && mv $$@.tmp.gds $$@
.PHONY: stage-fault-$(3)-$(1)
stage-fault-$(3)-$(1): $(SPREAD_OUT)/$(1)/$(1)_fault_$(2).gds signoff-drc-$(1) signoff-lvs-$(1) | venv kit
	$(SIGNOFF) lvs --expect-fail --gds $$< --cdl $(SPREAD_OUT)/$(1)/$(1).cdl --top $(1) \
	  --run-dir $(SPREAD_OUT)/$(1)/fault_$(3) --nominal $(SPREAD_OUT)/$(1)/drc $(SPREAD_OUT)/$(1)/lvs \
	  --record $(BUILD) --block $(1) --tag $(3) --what "$(4)"
endef
$(foreach c,$(STAGE_FAULT_CELLS),$(eval $(call STAGE_FAULT,$(c),drop_unit,drop_unit,one unit dropped))\
  $(eval $(call STAGE_FAULT,$(c),short_ballast,short_rb,one unit's base ballast Rb shorted by Metal1)))
.PHONY: stage-faults
stage-faults: $(foreach c,$(STAGE_FAULT_CELLS),stage-fault-drop_unit-$(c) stage-fault-short_rb-$(c)) ## rivals' output arrays: dropped unit, shorted base ballast (LVS must fail)
MAIN_TARGETS += stage-faults
TEST_TARGETS += stage-faults

# docs/thermal.md's measured section from this run (ovflow/report/thermal.py): the doc is read
# and the page written into build/docs/ (`make docs-update` takes it into docs/); the short
# form renders the same region into build/spread/ so that make test runs the generator.
thermal-doc: spread | venv ## docs/thermal.md's measured spread table from this run, into build/docs/
	$(PY) -m ovflow.report.thermal --doc docs/thermal.md --out $(DOCS_OUT)/thermal.md
thermal-doc-short: spread spread-fault | venv ## the same table from the short run, into build/spread/
	$(PY) -m ovflow.report.thermal --out $(SPREAD_OUT)/spread-short.md

FAULT_SRC := $(call spread_src,$(THERMAL_FAULT_OF))
$(SPREAD_OUT)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp: $(FAULT_SRC)/$(FAULT_CELL).gds ovflow/array/pex.py | venv-pex
	@mkdir -p $(@D)
	$(PY_PEX) -m ovflow.array.pex --gds $< --cell $(THERMAL_FAULT_OF) \
	  --place $(FAULT_SRC)/$(THERMAL_FAULT_OF).place.csv --out $@
spread-fault: spread-$(THERMAL_FAULT_OF) $(SPREAD_OUT)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp ## planted fault: one unit's Re shorted, extracted; the spread row must fail
	$(PY) -m ovflow.array.spread --form $(FORM) --sizing $(SIZING_TOML) --stage $(call spread_stage,$(THERMAL_FAULT_OF)) \
	  --cell $(THERMAL_FAULT_OF) --design $(FAULT_CELL) \
	  --ovarray $(OVARRAY) --pex-sp $(SPREAD_OUT)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp \
	  --place $(FAULT_SRC)/$(THERMAL_FAULT_OF).place.csv --out $(SPREAD_OUT)/$(FAULT_CELL)/array \
	  --figures $(SPREAD_OUT)/$(FAULT_CELL)/fault/spread_mc.json \
	  --must-exceed $(SPREAD_OUT)/$(THERMAL_FAULT_OF)/figures/spread_mc.json
	$(PY) -m ovflow.report.spec --spec $(SPEC) --figures $(SPREAD_OUT)/$(FAULT_CELL)/fault/spread_mc.json \
	  --expect-fail spread --nominal $(SPREAD_OUT)/$(THERMAL_FAULT_OF)/figures/spread_mc.json \
	  --record $(BUILD) --block $(THERMAL_FAULT_OF) --tag short_re_spread \
	  --what "a unit's emitter degeneration shorted (Metal1 across its Re), extracted"
	@$(PY) -m ovflow.report.spec --spec $(SPEC) --figures $(SPREAD_OUT)/$(THERMAL_FAULT_OF)/figures/spread_mc.json \
	  > /dev/null 2>&1 || echo "note: the healthy $(THERMAL_FAULT_OF) misses the spread row too; the fault is shown by the paired comparison above"
