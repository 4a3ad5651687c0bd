# Thermal view, extraction and unit-cell current spread of the tiled arrays (issue 3).
#   thermal-views  <cell>_th.sp (coupled) of every array            build/<cell>/<cell>_th.sp
#   pex            klayout-pex CC extraction -> bench netlist        build/<cell>/pex/<cell>_pex.sp
#   spread         per-unit DC bench + fixed-seed MC spread, pre and post extraction, with and
#                  without thermal coupling                          build/<cell>/figures/spread_mc.json
#   spread-fault   ballast-shorted array, extracted from its GDS: the spread row must fail
# Short form: runs_short MC runs, one array; long form: runs_long runs, every array.

# Arrays: hand-written stand-ins (tests/cases/thermal: netlist + placement; GDS drawn by
# scripts/pex_standin_gds.py) until `ovarray array` lands on main. To switch over, point
# THERMAL_SRC/THERMAL_GDS at the compiler's out dir (see docs/thermal.md).
THERMAL_SRC          ?= tests/cases/thermal
THERMAL_GDS          ?= $(BUILD)/standin
THERMAL_ARRAYS_long  ?= arr1x8 arr2x4 arr4x4
THERMAL_ARRAYS_short ?= arr1x8
THERMAL_ARRAYS        = $(THERMAL_ARRAYS_$(FORM))
THERMAL_FAULT_OF     ?= arr1x8
FAULT_CELL           := $(THERMAL_FAULT_OF)_fault_short_ballast
# Bias as a fraction of Icmax/emitter (3 mA): the brief's 0.8 until the sizing sets its density
# (docs/device.md recommends 1.5-2.0 mA/emitter, i.e. 0.5-0.67).
THERMAL_DENSITY      ?= 0.8

VENV_PEX := $(BUILD)/venv-pex
PY_PEX   := $(CURDIR)/$(VENV_PEX)/bin/python
KPEX_VERSION := 0.6.12
PY312    ?= /root/.pyenv/versions/3.12.1/bin/python

.PHONY: venv-pex thermal-views pex spread spread-fault
MAIN_TARGETS += thermal-views spread
TEST_TARGETS += thermal-views spread spread-fault
setup: venv-pex

# klayout-pex needs Python >= 3.12 (the project venv may be older).
venv-pex: $(VENV_PEX)/.ok
$(VENV_PEX)/.ok: mk/thermal.mk
	@test -x $(PY312) || { echo "error: Python 3.12 for klayout-pex not found at $(PY312) (set PY312=)" >&2; exit 1; }
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install -q --upgrade pip
	$(VENV_PEX)/bin/pip install -q klayout-pex==$(KPEX_VERSION)
	touch $@

thermal-views: rust
	@for c in $(THERMAL_ARRAYS); do mkdir -p $(BUILD)/$$c && \
	  $(OVARRAY) thermal --cell $$c --sp $(THERMAL_SRC)/$$c.sp --place $(THERMAL_SRC)/$$c.place.csv \
	    --out $(BUILD)/$$c/$${c}_th.sp || exit 1; done

# Stand-in layouts: arr<rows>x<cols>; the fault copy shorts the middle unit's ballast.
standin_rc = -rd rows=$(word 1,$(subst x, ,$(patsubst arr%,%,$(1)))) -rd cols=$(word 2,$(subst x, ,$(patsubst arr%,%,$(1))))
$(BUILD)/standin/%.gds: scripts/pex_standin_gds.py $(TECH)
	@mkdir -p $(@D)
	klayout -zz -rd cell=$* $(call standin_rc,$*) -rd tech=$(TECH) -rd out=$@.tmp.gds -r $< && mv $@.tmp.gds $@
$(BUILD)/standin/%_fault_short_ballast.gds: scripts/pex_standin_gds.py $(TECH)
	@mkdir -p $(@D)
	klayout -zz -rd cell=$* $(call standin_rc,$*) -rd short=$$(( $$(sed 1d $(THERMAL_SRC)/$*.place.csv | wc -l) / 2 )) \
	  -rd tech=$(TECH) -rd out=$@.tmp.gds -r $< && mv $@.tmp.gds $@

pex: $(foreach c,$(THERMAL_ARRAYS),$(BUILD)/$(c)/pex/$(c)_pex.sp)
spread: $(addprefix spread-,$(THERMAL_ARRAYS))

# One rule pair per array (a pattern rule can name its stem only once per prerequisite).
define ARRAY_RULES
.PHONY: spread-$(1)
$(BUILD)/$(1)/pex/$(1)_pex.sp: $(THERMAL_GDS)/$(1).gds $(THERMAL_SRC)/$(1).place.csv scripts/pex_array.py | venv-pex
	@mkdir -p $$(@D)
	$(PY_PEX) scripts/pex_array.py --gds $$< --cell $(1) --place $(THERMAL_SRC)/$(1).place.csv --out $$@
spread-$(1): $(BUILD)/$(1)/pex/$(1)_pex.sp rust venv
	$(PY) scripts/array_spread.py --form $(FORM) --density $(THERMAL_DENSITY) --cell $(1) --ovarray $(OVARRAY) \
	  --sp $(THERMAL_SRC)/$(1).sp --pex-sp $$< --place $(THERMAL_SRC)/$(1).place.csv \
	  --out $(BUILD)/$(1)/array --figures $(BUILD)/$(1)/figures/spread_mc.json
endef
$(foreach c,$(sort $(THERMAL_ARRAYS_long) $(THERMAL_ARRAYS_short)),$(eval $(call ARRAY_RULES,$(c))))

# The fault's figures live outside any figures/ folder so `make check` does not count them.
$(BUILD)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp: $(THERMAL_GDS)/$(FAULT_CELL).gds scripts/pex_array.py | venv-pex
	@mkdir -p $(@D)
	$(PY_PEX) scripts/pex_array.py --gds $< --cell $(THERMAL_FAULT_OF) \
	  --place $(THERMAL_SRC)/$(THERMAL_FAULT_OF).place.csv --out $@
spread-fault: spread-$(THERMAL_FAULT_OF) $(BUILD)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp
	$(PY) scripts/array_spread.py --form $(FORM) --density $(THERMAL_DENSITY) --cell $(THERMAL_FAULT_OF) --design $(FAULT_CELL) \
	  --ovarray $(OVARRAY) --pex-sp $(BUILD)/$(FAULT_CELL)/pex/$(FAULT_CELL)_pex.sp \
	  --place $(THERMAL_SRC)/$(THERMAL_FAULT_OF).place.csv --out $(BUILD)/$(FAULT_CELL)/array \
	  --figures $(BUILD)/$(FAULT_CELL)/fault/spread_mc.json \
	  --must-exceed $(BUILD)/$(THERMAL_FAULT_OF)/figures/spread_mc.json
	$(PY) scripts/check_spec.py --spec $(SPEC) --figures $(BUILD)/$(FAULT_CELL)/fault/spread_mc.json \
	  --expect-fail spread
