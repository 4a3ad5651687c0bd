# Thermal view, extraction and unit-cell current spread of the tiled arrays (issue 3).
#   thermal-views     <cell>_th.sp (coupled) of every array
#   spread            per-unit DC bench + fixed-seed MC spread, pre (and post) extraction,
#                     with and without thermal coupling -> build/<cell>/figures/spread_mc.json
#   spread-fault      planted ballast short: the spread row must fail (check_spec --expect-fail)
# Short form: runs_short MC runs, one array; long form: runs_long runs, every array.

# Arrays: hand-written stand-ins in tests/cases/thermal until `ovarray array` lands on main.
THERMAL_SRC      ?= tests/cases/thermal
THERMAL_ARRAYS_long  ?= arr1x8 arr2x4 arr4x4
THERMAL_ARRAYS_short ?= arr1x8
THERMAL_ARRAYS   = $(THERMAL_ARRAYS_$(FORM))
THERMAL_FAULT_OF ?= arr1x8

.PHONY: thermal-views spread spread-fault $(addprefix spread-,$(THERMAL_ARRAYS_long))
MAIN_TARGETS += thermal-views spread
TEST_TARGETS += thermal-views spread spread-fault

thermal-views: rust
	@for c in $(THERMAL_ARRAYS); do mkdir -p $(BUILD)/$$c && \
	  $(OVARRAY) thermal --cell $$c --sp $(THERMAL_SRC)/$$c.sp --place $(THERMAL_SRC)/$$c.place.csv \
	    --out $(BUILD)/$$c/$${c}_th.sp || exit 1; done

spread: $(addprefix spread-,$(THERMAL_ARRAYS))

spread-%: rust venv
	$(PY) scripts/array_spread.py --form $(FORM) --cell $* --ovarray $(OVARRAY) \
	  --sp $(THERMAL_SRC)/$*.sp --place $(THERMAL_SRC)/$*.place.csv \
	  --out $(BUILD)/$*/array --figures $(BUILD)/$*/figures/spread_mc.json

# The fault's figures live outside any figures/ folder so `make check` does not count them.
FAULT_CELL := $(THERMAL_FAULT_OF)_fault_short_ballast
spread-fault: spread-$(THERMAL_FAULT_OF)
	$(PY) scripts/array_fault.py --sp $(THERMAL_SRC)/$(THERMAL_FAULT_OF).sp \
	  --out $(BUILD)/$(FAULT_CELL)/$(FAULT_CELL).sp
	$(PY) scripts/array_spread.py --form $(FORM) --cell $(THERMAL_FAULT_OF) --design $(FAULT_CELL) \
	  --ovarray $(OVARRAY) --sp $(BUILD)/$(FAULT_CELL)/$(FAULT_CELL).sp \
	  --place $(THERMAL_SRC)/$(THERMAL_FAULT_OF).place.csv --out $(BUILD)/$(FAULT_CELL)/array \
	  --figures $(BUILD)/$(FAULT_CELL)/fault/spread_mc.json \
	  --must-exceed $(BUILD)/$(THERMAL_FAULT_OF)/figures/spread_mc.json
	$(PY) scripts/check_spec.py --spec $(SPEC) --figures $(BUILD)/$(FAULT_CELL)/fault/spread_mc.json \
	  --expect-fail spread
