# Block layout: ce2 laid out whole from its netlist (ovflow/layout/block.py driving
# klayout/block_layout.py): the stage arrays, every line of the own line model at the model's
# length (riser + drawn line + tail), the match and bypass MIMs, the stabilising rppd, both bias
# references, both dac5 cells, the ground, VCC and the pins; its LVS netlist from the rendered
# netlist; the kit's DRC (every deck but density, antenna rules included) and LVS (deep) through
# the project's driver. Figures: drc and lvs of block ce2 at "layout", its area row from the
# layout's bounding box (build/ce2/layout/figures/). docs/layout.md is generated from the run
# (layout-doc).
# Planted faults, each must be caught (build/faults/ce2-layout_<kind>-<check>.json):
#   stub_open     out_shunt_b's grounded end left open            (LVS)
#   mim_missing   the interstage match MIM not placed             (LVS)
#   small_output  the output array swapped for the driver's one   (LVS)
#   line_short    a line shorted to its ground plane              (LVS)
#   spacing       TopMetal2 1 um beside a line (TM2.b)            (DRC)
# layout-lines: every line of a rival drawn alone in one cell and signed off (a tool target).
LAYOUT_RIVALS := ce2
LAYOUT_FAULTS := stub_open mim_missing small_output line_short spacing
LAYOUT_FAULT_LINE := in_shunt_b

# (the pattern targets are not .PHONY: make skips pattern rules for phony targets)
.PHONY: layout layout-doc layout-lines
layout: $(foreach r,$(LAYOUT_RIVALS),layout-$(r) $(foreach f,$(LAYOUT_FAULTS),layout-fault-$(f)-$(r))) ## block layouts, DRC + LVS, planted layout faults
MAIN_TARGETS += layout layout-doc
TEST_TARGETS += layout

# the dac5 cell the block places (the trim bench's master length) comes from mk/trim.mk
layout_rl = $(shell sed -n 's/^dac_rl_um *= *//p' benches/trim/$(1).toml | sort -u | head -1)
.SECONDEXPANSION:
layout-%: $$(addprefix trim-layout@,$$(call layout_rl,$$*)) | venv rust kit
	$(PY) -m ovflow.layout.block $*
# one pattern rule per fault (several pattern targets in one rule would be one recipe run)
define LAYOUT_FAULT
layout-fault-$(1)-%: layout-%
	$$(PY) -m ovflow.layout.block $$* --fault $(1)
endef
$(foreach f,$(LAYOUT_FAULTS),$(eval $(call LAYOUT_FAULT,$(f))))
layout-doc: layout ## docs/layout.md from this run (picture, counts, lines, area, times)
	$(PY) -m ovflow.report.layout --rival ce2 --out docs/layout.md --img docs/img

layout-lines: $(foreach r,$(LAYOUT_RIVALS),layout-lines-$(r) layout-line-faults-$(r)) ## lines of the rivals drawn alone, DRC + LVS, planted faults
layout-lines-%: | venv rust kit
	$(PY) -m ovflow.layout.lines $*
# $(1) kind, $(2) drc or lvs, $(3) what
define LINE_FAULT
layout-line-fault-$(1)-%: layout-lines-%
	klayout -zz -rd gds=$(BUILD)/$$*/layout/lines/$$*_lines.gds -rd out=$(BUILD)/$$*/layout/lines/$$*_lines_fault_$(1).gds \
	  -rd cell=$$*_lines -rd key=$(LAYOUT_FAULT_LINE) -rd kind=$(1) -r klayout/plant_line_fault.py
	$(SIGNOFF) $(2) --expect-fail --gds $(BUILD)/$$*/layout/lines/$$*_lines_fault_$(1).gds \
	  $(if $(filter lvs,$(2)),--cdl $(BUILD)/$$*/layout/lines/$$*_lines.cdl) --top $$*_lines \
	  --run-dir $(BUILD)/$$*/layout/lines/fault_$(1) --record $(BUILD) --block $$*_lines --tag line_$(1) --what "$(3)"
endef
$(eval $(call LINE_FAULT,short_gnd,lvs,a line shorted to its ground plane))
$(eval $(call LINE_FAULT,open,lvs,a line cut open past end A))
$(eval $(call LINE_FAULT,spacing,drc,TopMetal2 1 um beside a line (TM2.b)))
layout-line-faults-%: layout-line-fault-short_gnd-% layout-line-fault-open-% layout-line-fault-spacing-%
	@echo "layout-line-faults-$*: three planted faults caught"
