# Block layout (issue 21), its first views: every line of a rival's own line model drawn by
# `ovarray tline --gds` (meander of the model's centreline length over a slotted ground, the
# resistor-marked piece at end B so LVS sees each line between its nodes), all in one cell
# <rival>_lines, DRC (kit deck, --no_density) and LVS (deep) through the project's driver,
# drawn vs modelled lengths printed (ovflow/layout/lines.py -> build/<rival>/layout/lines/).
# Planted faults on it (klayout/plant_line_fault.py), each must be caught:
#   short_gnd  a line shorted to its ground plane (LVS)
#   open       a line cut open past end A (LVS)
#   spacing    TopMetal2 1 um beside a line (DRC, TM2.b)
# The rest of the block (arrays, MIMs, bias, DACs, straps, pads) is on the open list.
LAYOUT_RIVALS := ce2
LAYOUT_FAULT_LINE := in_shunt_b

# (the pattern targets are not .PHONY: make skips pattern rules for phony targets)
.PHONY: layout-lines
layout-lines: $(foreach r,$(LAYOUT_RIVALS),layout-lines-$(r) layout-line-faults-$(r)) ## lines of the rivals drawn, DRC + LVS, planted faults
MAIN_TARGETS += layout-lines
TEST_TARGETS += layout-lines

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
