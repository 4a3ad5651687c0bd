# Block layout: ce2 laid out whole from its netlist (ovflow/layout/block.py driving
# klayout/block_layout.py): the stage arrays, every line of the own line model at the model's
# length (riser + drawn line + tail), the match and bypass MIMs, the stabilising rppd, both bias
# references, both dac5 cells, the ground, VCC and the pins; its LVS netlist from the rendered
# netlist; the kit's DRC (every deck but density, antenna rules included) and LVS (deep) through
# the project's driver. The LVS netlist is then compared, device by device, with the netlist the
# S-parameter bench simulates, rendered afresh (ovflow/signoff/netcmp.py): a difference makes the
# block's LVS figure a mismatch, named in its miss line. Figures: drc and lvs of block ce2 at
# "layout", its area row from the layout's bounding box (build/ce2/layout/figures/).
# The page docs/layout.md is generated from the run (layout-doc) into build/docs/; `make
# docs-update` takes it into docs/.
# Planted faults, each must be caught (build/faults/ce2-layout_<kind>-<check>.json), and
# each counts only against the unfaulted layout's clean DRC and matching LVS of this run:
#   stub_open     out_shunt_b's grounded end left open            (LVS)
#   mim_missing   the interstage match MIM not placed             (LVS)
#   small_output  the output array swapped for the driver's one   (LVS)
#   line_short    a line shorted to its ground plane              (LVS)
#   spacing       TopMetal2 1 um beside a line (TM2.b)            (DRC)
# and, after the block's own sign-off (layout-<rival>), on copies of its LVS netlist with the
# GDS as built (ovflow/signoff/plant_cdl.py; the record names the edit made):
#   cdl_rppd_l    the top cell's first rppd one grid step longer  (LVS)
#   cdl_cmim_w    the top cell's first cap_cmim one grid step wider (LVS)
#   cdl_swap_cb   ports C and B swapped in the .SUBCKT line of the largest array the top
#                 cell calls by position                          (LVS)
#   cdl_swap_dac  ports b0 and b4 swapped in the .SUBCKT line of the trim DAC (LVS)
# One grid step (tech grid_nm) is just past the LVS's size tolerance: the kit's deck gives one
# only to inductors and diodes. A swap in the top cell's own line would be no fault: the kit
# matches top-level pins by name. On ce2 as built today the plants are the LVS-damage case
# c-2's edits: RRs1 l 0.625e-6 -> 0.630e-6, CCin w 10.040e-6 -> 10.045e-6, and C and B of
# .SUBCKT npa_1x8_nx4_rc_re_es (the output array); the element is found by its kind, so a
# block built otherwise gets the same kinds of damage.
# layout-lines: every line of a rival drawn alone in one cell and signed off (a tool target).
LAYOUT_RIVALS := ce2
LAYOUT_FAULTS := stub_open mim_missing small_output line_short spacing
LAYOUT_FAULT_LINE := in_shunt_b
LAYOUT_CDL_FAULTS := cdl_rppd_l cdl_cmim_w cdl_swap_cb cdl_swap_dac

# (the pattern targets are not .PHONY: make skips pattern rules for phony targets)
.PHONY: layout layout-doc layout-lines
layout: $(foreach r,$(LAYOUT_RIVALS),layout-$(r) $(foreach f,$(LAYOUT_FAULTS) $(LAYOUT_CDL_FAULTS),layout-fault-$(f)-$(r))) ## block layouts, DRC + LVS, planted layout and LVS-netlist faults
MAIN_TARGETS += layout layout-doc
TEST_TARGETS += layout

# the dac5 cell the block places (the trim bench's master length) comes from mk/trim.mk
layout_rl = $(shell sed -n 's/^dac_rl_um *= *//p' benches/trim/$(1).toml | sort -u | head -1)
.SECONDEXPANSION:
layout-%: $$(addprefix trim-layout@,$$(call layout_rl,$$*)) | venv rust kit
	$(PY) -m ovflow.layout.block $*
# one pattern rule per fault (several pattern targets in one rule would be one recipe run)
# Static pattern rules: as a plain pattern rule, a fault target named alone (make
# layout-fault-stub_open-ce2) fell to layout-% with the stem fault-stub_open-ce2.
define LAYOUT_FAULT
.PHONY: $(LAYOUT_RIVALS:%=layout-fault-$(1)-%)
$(LAYOUT_RIVALS:%=layout-fault-$(1)-%): layout-fault-$(1)-%: layout-%
	$$(PY) -m ovflow.layout.block $$* --fault $(1)
endef
$(foreach f,$(LAYOUT_FAULTS),$(eval $(call LAYOUT_FAULT,$(f))))
# $(1) kind, $(2) the plant's arguments. Static pattern rules: a target named alone (make
# layout-fault-cdl_rppd_l-ce2) cannot fall to layout-% with the stem fault-...-ce2.
define LAYOUT_CDL_FAULT
.PHONY: $(LAYOUT_RIVALS:%=layout-fault-$(1)-%)
$(LAYOUT_RIVALS:%=layout-fault-$(1)-%): layout-fault-$(1)-%: layout-% ovflow/signoff/plant_cdl.py | venv
	what="$$$$($$(PLANT_CDL) $(2) --cdl $$(BUILD)/$$*/layout/$$*.cdl --out $$(BUILD)/$$*/layout/$$*_fault_$(1).cdl)" \
	  && echo "planted: $$$$what" && \
	$$(SIGNOFF) lvs --expect-fail --gds $$(BUILD)/$$*/layout/$$*.gds --cdl $$(BUILD)/$$*/layout/$$*_fault_$(1).cdl \
	  --top $$* --run-dir $$(BUILD)/$$*/layout/fault_$(1) --nominal $$(BUILD)/$$*/layout/drc $$(BUILD)/$$*/layout/lvs \
	  --record $$(BUILD) --block $$* --tag layout_$(1) \
	  --what "$$$$what (copy of the LVS netlist)"
endef
$(eval $(call LAYOUT_CDL_FAULT,cdl_rppd_l,size --kind rppd --param l --steps 1))
$(eval $(call LAYOUT_CDL_FAULT,cdl_cmim_w,size --kind cap_cmim --param w --steps 1))
$(eval $(call LAYOUT_CDL_FAULT,cdl_swap_cb,swap --ports C B))
$(eval $(call LAYOUT_CDL_FAULT,cdl_swap_dac,swap --ports b0 b4 --subckt dac5))
layout-doc: layout ## the page docs/layout.md from this run (picture, counts, lines, area, times), into build/docs/
	$(PY) -m ovflow.report.layout --rival ce2 --out $(DOCS_OUT)/layout.md --img $(DOCS_OUT)/img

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
	  --run-dir $(BUILD)/$$*/layout/lines/fault_$(1) --nominal $(BUILD)/$$*/layout/lines/drc $(BUILD)/$$*/layout/lines/lvs \
	  --record $(BUILD) --block $$*_lines --tag line_$(1) --what "$(3)"
endef
$(eval $(call LINE_FAULT,short_gnd,lvs,a line shorted to its ground plane))
$(eval $(call LINE_FAULT,open,lvs,a line cut open past end A))
$(eval $(call LINE_FAULT,spacing,drc,TopMetal2 1 um beside a line (TM2.b)))
layout-line-faults-%: layout-line-fault-short_gnd-% layout-line-fault-open-% layout-line-fault-spacing-%
	@echo "layout-line-faults-$*: three planted faults judged (verdicts in the report's fault section)"
