# Array compiler: `ovarray array` views of each array size, DRC/LVS sign-off and
# the planted faults. Output: build/arrays/<cell>/{<cell>.gds,.lef,.sp,.cdl,.place.csv},
# sign-off verdicts and times in build/arrays/<cell>/signoff.txt.
#   arrays        long form: the short set, 16x16 and the stage arrays of the sizing table
#                 (ovflow/array/sizing.py -> build/arrays/sizing_signoff.txt) (MAIN_TARGETS)
#   arrays-short  1x1 1x8 2x4 4x4: compile, DRC clean, LVS match             (TEST_TARGETS)
#                 and the same four sizes with RC ballast (--rf-cap-ff): 1x2 1x8 2x4 4x4
#                 and two degenerated arrays (--emitter-ohm, --emitter-cap-ff): the RC
#                 1x8 Nx=4 npa_1x8_nx4_rc_degen and the plain 1x8 Nx=1 npa_1x8_nx1_degen
#   array-faults  on copies of the 1x8 GDS: a dropped unit and a shorted ballast (LVS must
#                 fail), emitter-bus spacing below TM1.b (DRC must fail); on the RC 1x8:
#                 a shorted RF cap and a shorted ballast segment (LVS must fail), and a CDL
#                 with 1 um of length moved between two ballast segments (LVS, which keeps
#                 series resistors apart, must fail); on the degenerated RC 1x8: a unit's
#                 emitter rppd shorted by Metal1 (LVS must fail); on the RC 1x8, after its
#                 own sign-off matched, copies of its CDL with the first rppd's l or the
#                 first cap_cmim's w one manufacturing-grid step longer (just past the LVS's
#                 size tolerance: the kit's deck gives one only to inductors and diodes), or
#                 the first HBT one finger more (Nx) (LVS must fail each) (TEST_TARGETS)
#                 No port swap here: the array is the top cell, whose pins the kit's LVS
#                 matches by name; the swap is planted where the block calls an array by
#                 position (mk/layout.mk).
# Unit cell and ballast: Nx=1 and 10 kohm per unit (rppd w 1 um, l 38 um), the values the
# thermal/spread benches use; override with ARRAY_NX= ARRAY_RB=.
# RC arrays (cell npa_<R>x<C>_nx<N>_rc): DC ballast ARRAY_RC_RB from pin BB, RF cap
# ARRAY_RC_CF from pin B per unit. 40 kohm / 80 fF are compiler test values (3 folded
# segments, one MIM per Nx=1 unit), not a design point: the sizing table's own per-stage
# values (Nx=4, 89-165 kohm, 145-178 fF) are built and signed off by arrays-sizing.
ARRAY_NX       ?= 1
ARRAY_RB       ?= 10000
ARRAY_OUT      := $(BUILD)/arrays
ARRAYS_short   := 1x1 1x8 2x4 4x4
ARRAYS_long    := $(ARRAYS_short) 16x16
ARRAY_RC_RB    ?= 40000
ARRAY_RC_CF    ?= 80
ARRAYS_RC      := 1x2 1x8 2x4 4x4
ARRAY_FAULT_OF ?= 1x8
# Emitter degeneration (--emitter-ohm/--emitter-cap-ff, per unit Re and Ce from e<i> to E):
# an RC 1x8 Nx=4 with the PA's ballast/cap order of magnitude and a 2 pF bypass, and a
# plain 1x8 Nx=1 (10 kohm ballast, Re only).
ARRAY_DG_NX    ?= 4
ARRAY_DG_RB    ?= 300
ARRAY_DG_CF    ?= 140
ARRAY_DG_RE    ?= 50
ARRAY_DG_CE    ?= 2000
ARRAY_DG_SIZE  ?= 1x8
SIGNOFF        := $(PY) -m ovflow.signoff.drclvs
PLANT_CDL      := $(PY) -m ovflow.signoff.plant_cdl
export OV_PCELL_CACHE := $(CURDIR)/$(BUILD)/pcells

.PHONY: arrays arrays-short array-faults arrays-sizing arrays-doc arrays-doc-short
MAIN_TARGETS += arrays arrays-doc
TEST_TARGETS += arrays-short array-faults arrays-doc-short

array_cell = npa_$(1)_nx$(ARRAY_NX)
array_dir  = $(ARRAY_OUT)/$(call array_cell,$(1))
array_rc   = --rows $(word 1,$(subst x, ,$(1))) --cols $(word 2,$(subst x, ,$(1)))

# One rule pair per size: compile (all views), then sign-off (DRC + LVS) into signoff.txt.
define ARRAY_SIZE
$(call array_dir,$(1))/$(call array_cell,$(1)).gds: $(OVARRAY) $(TECH) | kit
	@mkdir -p $(ARRAY_OUT)
	$(OVARRAY) array --nx $(ARRAY_NX) $(call array_rc,$(1)) --ballast-ohm $(ARRAY_RB) \
	  --out $(call array_dir,$(1)) > $(ARRAY_OUT)/$(call array_cell,$(1)).compile.txt
	@cat $(ARRAY_OUT)/$(call array_cell,$(1)).compile.txt
$(call array_dir,$(1))/signoff.txt: $(call array_dir,$(1))/$(call array_cell,$(1)).gds ovflow/signoff/drclvs.py | venv
	@rm -f $$@
	$(SIGNOFF) drc --gds $$< --top $(call array_cell,$(1)) > $$@.tmp || { cat $$@.tmp; exit 1; }
	$(SIGNOFF) lvs --gds $$< --cdl $$(<:.gds=.cdl) --top $(call array_cell,$(1)) >> $$@.tmp || { cat $$@.tmp; exit 1; }
	grep '^compile time' $(ARRAY_OUT)/$(call array_cell,$(1)).compile.txt >> $$@.tmp
	@mv $$@.tmp $$@ && cat $$@
endef
$(foreach s,$(sort $(ARRAYS_long)),$(eval $(call ARRAY_SIZE,$(s))))

# RC variants: the same rule pair with --rf-cap-ff (pins C B E SUB BB).
array_rcell = npa_$(1)_nx$(ARRAY_NX)_rc
array_rdir  = $(ARRAY_OUT)/$(call array_rcell,$(1))
define ARRAY_RC_SIZE
$(call array_rdir,$(1))/$(call array_rcell,$(1)).gds: $(OVARRAY) $(TECH) | kit
	@mkdir -p $(ARRAY_OUT)
	$(OVARRAY) array --nx $(ARRAY_NX) $(call array_rc,$(1)) --ballast-ohm $(ARRAY_RC_RB) --rf-cap-ff $(ARRAY_RC_CF) \
	  --name $(call array_rcell,$(1)) --out $(call array_rdir,$(1)) > $(ARRAY_OUT)/$(call array_rcell,$(1)).compile.txt
	@cat $(ARRAY_OUT)/$(call array_rcell,$(1)).compile.txt
$(call array_rdir,$(1))/signoff.txt: $(call array_rdir,$(1))/$(call array_rcell,$(1)).gds ovflow/signoff/drclvs.py | venv
	@rm -f $$@
	$(SIGNOFF) drc --gds $$< --top $(call array_rcell,$(1)) > $$@.tmp || { cat $$@.tmp; exit 1; }
	$(SIGNOFF) lvs --gds $$< --cdl $$(<:.gds=.cdl) --top $(call array_rcell,$(1)) >> $$@.tmp || { cat $$@.tmp; exit 1; }
	grep '^compile time' $(ARRAY_OUT)/$(call array_rcell,$(1)).compile.txt >> $$@.tmp
	@mv $$@.tmp $$@ && cat $$@
endef
$(foreach s,$(ARRAYS_RC),$(eval $(call ARRAY_RC_SIZE,$(s))))

# Degenerated arrays: $(1) cell, $(2) compile options (the same rule pair as above).
define ARRAY_DG
$(ARRAY_OUT)/$(1)/$(1).gds: $(OVARRAY) $(TECH) | kit
	@mkdir -p $(ARRAY_OUT)
	$(OVARRAY) array $(2) --name $(1) --out $(ARRAY_OUT)/$(1) > $(ARRAY_OUT)/$(1).compile.txt
	@cat $(ARRAY_OUT)/$(1).compile.txt
$(ARRAY_OUT)/$(1)/signoff.txt: $(ARRAY_OUT)/$(1)/$(1).gds ovflow/signoff/drclvs.py | venv
	@rm -f $$@
	$(SIGNOFF) drc --gds $$< --top $(1) > $$@.tmp || { cat $$@.tmp; exit 1; }
	$(SIGNOFF) lvs --gds $$< --cdl $$(<:.gds=.cdl) --top $(1) >> $$@.tmp || { cat $$@.tmp; exit 1; }
	grep '^compile time' $(ARRAY_OUT)/$(1).compile.txt >> $$@.tmp
	@mv $$@.tmp $$@ && cat $$@
endef
ARRAY_DGCELL := npa_$(ARRAY_DG_SIZE)_nx$(ARRAY_DG_NX)_rc_degen
ARRAY_DGPCELL := npa_1x8_nx1_degen
$(eval $(call ARRAY_DG,$(ARRAY_DGCELL),--nx $(ARRAY_DG_NX) $(call array_rc,$(ARRAY_DG_SIZE)) --ballast-ohm $(ARRAY_DG_RB) \
  --rf-cap-ff $(ARRAY_DG_CF) --emitter-ohm $(ARRAY_DG_RE) --emitter-cap-ff $(ARRAY_DG_CE)))
$(eval $(call ARRAY_DG,$(ARRAY_DGPCELL),--nx 1 --units 8 --ballast-ohm $(ARRAY_RB) --emitter-ohm $(ARRAY_DG_RE)))
ARRAYS_DG_SIGNOFF := $(ARRAY_OUT)/$(ARRAY_DGCELL)/signoff.txt $(ARRAY_OUT)/$(ARRAY_DGPCELL)/signoff.txt
.PHONY: arrays-degen
arrays-degen: $(ARRAYS_DG_SIGNOFF) ## degenerated arrays (Re, Ce per unit), DRC + LVS

arrays: $(foreach s,$(ARRAYS_long),$(call array_dir,$(s))/signoff.txt) \
        $(foreach s,$(ARRAYS_RC),$(call array_rdir,$(s))/signoff.txt) $(ARRAYS_DG_SIGNOFF) arrays-sizing ## array views, DRC + LVS (long)
arrays-sizing: $(OVARRAY) | venv kit ## the sizing table's stage arrays, DRC + LVS
	$(PY) -m ovflow.array.sizing --sizing sizing/sizing.toml --ovarray $(OVARRAY) --out $(ARRAY_OUT)
arrays-short: $(foreach s,$(ARRAYS_short),$(call array_dir,$(s))/signoff.txt) \
              $(foreach s,$(ARRAYS_RC),$(call array_rdir,$(s))/signoff.txt) \
              $(ARRAYS_DG_SIGNOFF) ## 1x1 1x8 2x4 4x4 (+ RC 1x2 1x8 2x4 4x4, + degenerated RC/plain 1x8) views, DRC + LVS

# docs/compiler.md's measured section from this run (ovflow/report/arrays.py): the doc is read
# and the page written into build/docs/ (`make docs-update` takes it into docs/); the short
# form renders the same region into build/arrays/ so that make test runs the generator.
arrays-doc: arrays | venv ## docs/compiler.md's measured array table from this run, into build/docs/
	$(PY) -m ovflow.report.arrays --doc docs/compiler.md --out $(DOCS_OUT)/compiler.md
arrays-doc-short: arrays-short | venv ## the same table from the short run, into build/arrays/
	$(PY) -m ovflow.report.arrays --out $(ARRAY_OUT)/arrays-short.md

# Planted faults: copies named <cell>_fault_<kind>.gds beside the good views.
ARRAY_FCELL := $(call array_cell,$(ARRAY_FAULT_OF))
ARRAY_FDIR  := $(call array_dir,$(ARRAY_FAULT_OF))
$(ARRAY_FDIR)/$(ARRAY_FCELL)_fault_%.gds: $(ARRAY_FDIR)/$(ARRAY_FCELL).gds klayout/plant_fault.py
	klayout -zz -rd gds=$< -rd out=$@.tmp.gds -rd cell=$(ARRAY_FCELL) -rd kind=$* \
	  -rd place=$(ARRAY_FDIR)/$(ARRAY_FCELL).place.csv -r klayout/plant_fault.py && mv $@.tmp.gds $@
ARRAY_RFCELL := $(call array_rcell,$(ARRAY_FAULT_OF))
ARRAY_RFDIR  := $(call array_rdir,$(ARRAY_FAULT_OF))
$(ARRAY_RFDIR)/$(ARRAY_RFCELL)_fault_%.gds: $(ARRAY_RFDIR)/$(ARRAY_RFCELL).gds klayout/plant_fault.py
	klayout -zz -rd gds=$< -rd out=$@.tmp.gds -rd cell=$(ARRAY_RFCELL) -rd kind=$* \
	  -rd place=$(ARRAY_RFDIR)/$(ARRAY_RFCELL).place.csv -r klayout/plant_fault.py && mv $@.tmp.gds $@
ARRAY_DGDIR := $(ARRAY_OUT)/$(ARRAY_DGCELL)
$(ARRAY_DGDIR)/$(ARRAY_DGCELL)_fault_%.gds: $(ARRAY_DGDIR)/$(ARRAY_DGCELL).gds klayout/plant_fault.py
	klayout -zz -rd gds=$< -rd out=$@.tmp.gds -rd cell=$(ARRAY_DGCELL) -rd kind=$* \
	  -rd place=$(ARRAY_DGDIR)/$(ARRAY_DGCELL).place.csv -r klayout/plant_fault.py && mv $@.tmp.gds $@
$(ARRAY_RFDIR)/$(ARRAY_RFCELL)_fault_moved_length.cdl: $(ARRAY_RFDIR)/$(ARRAY_RFCELL).gds ovflow/signoff/drclvs.py | venv
	$(SIGNOFF) cdl-fault --cdl $(ARRAY_RFDIR)/$(ARRAY_RFCELL).cdl --out $@
# One target per planted fault (they run side by side): $(1) name, $(2) drc or lvs, $(3) the
# layout, $(4) the netlist (lvs), $(5) the top cell, $(6) what was planted. Each runs after the
# unfaulted cell's sign-off and counts only when that was clean and matched.
define ARRAY_FAULT
.PHONY: array-fault-$(1)
array-fault-$(1): $(3) $(if $(findstring _fault_,$(4)),$(4)) $(ARRAY_OUT)/$(5)/signoff.txt | venv
	$(SIGNOFF) $(2) --expect-fail --gds $(3) $(if $(4),--cdl $(4)) --top $(5) \
	  --run-dir $(dir $(3))fault_$(1) \
	  --nominal $(BUILD)/signoff/drc_$(5) $(BUILD)/signoff/lvs_$(5) \
	  --record $(BUILD) --block $(5) --tag $(1) --what "$(6)"
endef
ARRAY_RFBASE := $(ARRAY_RFDIR)/$(ARRAY_RFCELL)
ARRAY_FBASE  := $(ARRAY_FDIR)/$(ARRAY_FCELL)
$(eval $(call ARRAY_FAULT,moved_length,lvs,$(ARRAY_RFBASE).gds,$(ARRAY_RFBASE)_fault_moved_length.cdl,$(ARRAY_RFCELL),1 um of rppd length moved between two ballast segments (CDL)))
$(eval $(call ARRAY_FAULT,short_cap,lvs,$(ARRAY_RFBASE)_fault_short_cap.gds,$(ARRAY_RFBASE).cdl,$(ARRAY_RFCELL),a unit's RF cap shorted))
$(eval $(call ARRAY_FAULT,rc_short_ballast,lvs,$(ARRAY_RFBASE)_fault_short_ballast.gds,$(ARRAY_RFBASE).cdl,$(ARRAY_RFCELL),a ballast segment shorted))
$(eval $(call ARRAY_FAULT,drop_unit,lvs,$(ARRAY_FBASE)_fault_drop_unit.gds,$(ARRAY_FBASE).cdl,$(ARRAY_FCELL),one unit dropped))
$(eval $(call ARRAY_FAULT,short_ballast,lvs,$(ARRAY_FBASE)_fault_short_ballast.gds,$(ARRAY_FBASE).cdl,$(ARRAY_FCELL),a unit's ballast shorted))
$(eval $(call ARRAY_FAULT,degen_short_re,lvs,$(ARRAY_DGDIR)/$(ARRAY_DGCELL)_fault_short_re.gds,$(ARRAY_DGDIR)/$(ARRAY_DGCELL).cdl,$(ARRAY_DGCELL),a unit's emitter degeneration rppd shorted by Metal1))
$(eval $(call ARRAY_FAULT,bus_spacing,drc,$(ARRAY_FBASE)_fault_bus_spacing.gds,,$(ARRAY_FCELL),emitter-bus spacing below TM1.b))
# Damaged copies of a signed-off array's CDL (ovflow/signoff/plant_cdl.py), the GDS as built:
# $(1) name, $(2) the views' path without suffix, $(3) the top cell, $(4) the plant's arguments.
# After the array's own sign-off (signoff.txt exists only when its LVS matched), so each
# mismatch is the plant's. The record says the edit the plant printed.
define ARRAY_CDL_FAULT
.PHONY: array-fault-$(1)
array-fault-$(1): $(dir $(2))signoff.txt ovflow/signoff/plant_cdl.py | venv
	what="$$$$($(PLANT_CDL) $(4) --cdl $(2).cdl --out $(2)_fault_$(1).cdl)" && echo "planted: $$$$what" && \
	$(SIGNOFF) lvs --expect-fail --gds $(2).gds --cdl $(2)_fault_$(1).cdl --top $(3) \
	  --run-dir $(dir $(2))fault_$(1) --nominal $(BUILD)/signoff/drc_$(3) $(BUILD)/signoff/lvs_$(3) \
	  --record $(BUILD) --block $(3) --tag $(1) --what "$$$$what (CDL copy)"
endef
ARRAY_CDL_FAULTS := cdl_rppd_l cdl_cmim_w cdl_nx
# (TEST_TARGETS through array-faults; the main job runs these too: they need only the RC
# 1x8 that `arrays` signs off, about 7 CPU-s each)
MAIN_TARGETS += $(ARRAY_CDL_FAULTS:%=array-fault-%)
$(eval $(call ARRAY_CDL_FAULT,cdl_rppd_l,$(ARRAY_RFBASE),$(ARRAY_RFCELL),size --kind rppd --param l --steps 1))
$(eval $(call ARRAY_CDL_FAULT,cdl_cmim_w,$(ARRAY_RFBASE),$(ARRAY_RFCELL),size --kind cap_cmim --param w --steps 1))
$(eval $(call ARRAY_CDL_FAULT,cdl_nx,$(ARRAY_RFBASE),$(ARRAY_RFCELL),size --kind npn13G2 --param Nx --steps 1))
array-faults: $(foreach f,moved_length short_cap rc_short_ballast drop_unit short_ballast bus_spacing degen_short_re $(ARRAY_CDL_FAULTS),array-fault-$(f)) ## planted faults must be caught
