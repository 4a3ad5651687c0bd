# The three two-stage 30 GHz driver rivals at schematic level:
# S-parameters, DC, drive sweep with junction stress, mismatch Monte Carlo, planted faults and
# the comparison report. Every bench reruns on each call (phony): its figures are what ngspice
# measured in this run, and the form (short/long) is not part of the file names.
#   make rivals          long form (MAIN_TARGETS), regenerates the page docs/rivals.md into
#                        build/docs/ (`make docs-update` takes it into docs/)
#   make rivals-short    short form (TEST_TARGETS): sp+dc+settled ls (fewer drive levels, the
#                        time-step check in every sweep) at 3 corners, MC x5, faults
RIVALS        := ce2 cascode2 diff
RIVAL_CORNERS := typ slow fast
RIVAL_PY      := $(PY) -u

# Planted faults (ovflow/rivals/fault.py: caught = the nominal passes the row and the fault
# fails it; a fault that is not caught fails the test; a row the nominal already misses is
# reported as inconclusive). All at typ; figures under build/<rival>/faults/, not figures/.
# - basecap (the specification's fault): a stage's base RF short cut to a tenth: the output stage's
#   bias-node decoupling (cbb2: the end of the base-side stub, which carries the bias) and, for
#   the cascode, its common-base base short (ccb2). The series stabilising resistor sets the
#   stability, so no row trips: run and reported, not asserted (docs/rivals.md).
# - stab: the output stage's series stabilising rppd shorted (1.2 ohm left, the smallest rppd
#   drawable): the K row must fail.
# - drop: the output array one cell short (the compiler's drop_unit fault, which LVS catches in
#   mk/array.mk): the output-power bench must see Psat fall (ovflow/rivals/fault.py --drop-unit).
# - refopen ("the bias source open"): the output stage's reference device cut off (its
#   emitter rppd made 1e6 times larger and its emitter cut from the sense bus): the trim DAC's
#   current then drives the stage's bases alone, the bias node rises to the DAC's compliance
#   and the Iq row must fail.
# - adapt ("the adaptive path open"): both stages' emitter sense buses cut from their
#   references (par.sense_tie<k> = 0): the bias no longer follows the emitter drop under
#   drive and the OP1dB row must fail (ce2; diff's run is reported).
# - aval (stress item 1): the output stage's base feed 30x larger. The rivals as sized
#   hold item 1 far inside its limit under any single fault of the bias network (the stiff feed
#   and the emitter degeneration both hold the current), so the CE rivals' fault runs on a test
#   vehicle: every CE stage's DC feed at 1 kohm per unit and no emitter degeneration, where item
#   1 passes near its limit; the fault makes the output feed 30 kohm. At fast (hbt_bcs, -40 C,
#   the corner whose base current reverses first). cascode2: the common-base array's ballast
#   and feed rppd x 10; the lower device sets the current and the avalanche loop has no gain:
#   report only.
# (the basecap scales were never defined before: the fault ran the nominal netlist)
FAULT_BASECAP_ce2      := --scale cap.cbb2=0.1
FAULT_BASECAP_diff     := --scale cap.cbb2=0.1
FAULT_BASECAP_cascode2 := --scale cap.ccb2=0.1
FAULT_STAB_ARG_ce2      := --row kmin
FAULT_STAB_ARG_diff     := --row kmin
FAULT_STAB_ARG_cascode2 := --row kmin
FAULT_AVAL_ce2      := --vehicle-feed-ohm 1000 --scale ballast.output=30
FAULT_AVAL_diff     := --vehicle-feed-ohm 1000 --scale ballast.output=30
FAULT_AVAL_cascode2 := --scale ballast.output_cb=10 --scale res.rt2=10
FAULT_AVAL_CORNER   := fast
FAULT_AVAL_ARG_cascode2 := --report-only
# diff with its output reference cut: the DAC current drives the units' bases alone and the
# operating point ngspice finds is not physical (VCC sinks amperes; the units' self-heating runs
# away), so the Iq row cannot judge it: reported, the other two rivals asserted.
FAULT_REFOPEN_ARG_diff := --report-only
FAULT_ADAPT_ARG_ce2  := --row op1db
FAULT_ADAPT_ARG_diff := --report-only


.PHONY: rivals rivals-short rivals-clean-figures rivals-rows rivals-report rivals-report-short \
	rivals-faults rivals-check

rv-sp-%:
	$(RIVAL_PY) -m ovflow.rivals.sp $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*))
rv-dc-%:
	$(RIVAL_PY) -m ovflow.rivals.dc $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*))
rv-ls-%:
	$(RIVAL_PY) -m ovflow.rivals.ls $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --form $(FORM)
# the sizing table as is (no resize.toml), for the report's comparison
rv-base-%:
	OV_RIVAL_BASELINE=1 $(RIVAL_PY) -m ovflow.rivals.sp $(word 1,$(subst @, ,$*)) \
	  --corner $(word 2,$(subst @, ,$*)) --tag baseline \
	  --figures $(BUILD)/$(word 1,$(subst @, ,$*))/baseline/sp_$(word 2,$(subst @, ,$*)).json
rv-mc-%:
	$(RIVAL_PY) -m ovflow.rivals.mc $* --form $(FORM)
# Which capacitor sets K: each cap_cmim of the netlist at a tenth in turn (long form; the
# basecap fault row in spec/blocks.toml cites it).
rv-ksens-%:
	$(RIVAL_PY) -m ovflow.rivals.ksens $* --jobs 1
rv-fault-basecap-%: rv-sp-%@typ
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench sp --tag basecap $(FAULT_BASECAP_$*) \
	  --what "output-stage base-side RF short cut to 1/10" --report-only
rv-fault-stab-%: rv-sp-%@typ
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench sp --tag stab --set res.stab_output=1.2 \
	  --what "output-stage series stabilising rppd shorted" $(FAULT_STAB_ARG_$*)
rv-fault-drop-%: rv-ls-%@typ
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench ls --tag drop --drop-unit output --row psat \
	  --what "output array one cell short (the compiler's dropped-unit fault)"
rv-fault-refopen-%: rv-dc-%@typ
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench dc --tag refopen --scale res.reref_output=1e6 \
	  --set par.sense_tie2=0 $(or $(FAULT_REFOPEN_ARG_$*),--row iq) \
	  --what "output-stage bias reference cut off (its emitter rppd x 1e6, cut from the sense bus)"
rv-fault-adapt-%: rv-ls-%@typ
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench ls --tag adapt --set par.sense_tie1=0 \
	  --set par.sense_tie2=0 $(FAULT_ADAPT_ARG_$*) \
	  --what "adaptive bias path open: both emitter sense buses cut from their references"
rv-fault-aval-%:
	$(RIVAL_PY) -m ovflow.rivals.fault $* --bench aval --tag aval $(FAULT_AVAL_$*) \
	  --corner $(FAULT_AVAL_CORNER) --what "output-stage base feed larger ($(FAULT_AVAL_$*))" \
	  $(if $(filter --report-only,$(FAULT_AVAL_ARG_$*)),,--row stress) $(FAULT_AVAL_ARG_$*)

RV_SP  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-sp-$(r)@$(c)))
RV_DC  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-dc-$(r)@$(c)))
RV_LS  := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-ls-$(r)@$(c)))
# the settled large-signal Monte Carlo (a drive sweep per draw): every rival in the long form;
# the short form runs its one draw on ce2 alone (the bench's code path is the same per rival)
MCLS_RIVALS_long  := $(RIVALS)
MCLS_RIVALS_short := ce2
RV_MC  := $(foreach r,$(RIVALS),rv-mc-$(r)) $(foreach r,$(MCLS_RIVALS_$(FORM)),rv-mclsmerge-$(r))
RV_BASE := $(foreach r,$(RIVALS),$(if $(wildcard designs/$(r)/resize.toml),rv-base-$(r)@typ rv-base-$(r)@fast))
RV_FAULTS := $(foreach r,$(RIVALS),rv-fault-basecap-$(r) rv-fault-stab-$(r) rv-fault-aval-$(r) \
               rv-fault-refopen-$(r)) rv-fault-adapt-ce2
# dropped unit: the cascode's 20-cell output would leave 19, which no rows x cols tiles. A
# settled drive sweep costs ~10 CPU minutes a rival, so the short form leaves the dropped unit
# to the array's LVS (mk/array.mk), which catches it there.
# diff's adaptive-path fault is report-only (asserts nothing): long form only
RV_FAULTS_LONG  := $(RV_FAULTS) rv-fault-drop-ce2 rv-fault-drop-diff rv-fault-adapt-diff
RV_FAULTS_SHORT := $(RV_FAULTS)
# (not .PHONY: make skips pattern rules for phony targets; no such files exist, so they
# always run)

# Only the figures these benches write: build/<rival>/figures also holds the trim bench's.
rivals-clean-figures:
	rm -rf $(foreach r,$(RIVALS),$(BUILD)/$(r)/faults $(BUILD)/$(r)/baseline \
	  $(foreach k,sp dc ls mc mcls spread area,$(BUILD)/$(r)/figures/$(k)_*.json))

rivals-faults: $(RV_FAULTS_LONG)

RV_SHORT := $(RV_SP) $(RV_DC) $(RV_LS) $(RV_MC) $(RV_BASE) $(RV_FAULTS_SHORT)
RV_LONG  := $(RV_SP) $(RV_DC) $(RV_LS) $(RV_MC) $(RV_BASE) $(RV_FAULTS_LONG) $(foreach r,$(RIVALS),rv-ksens-$(r))

# Every bench runs after the old figures are gone; the lines come from the release binary.
$(sort $(RV_SHORT) $(RV_LONG)): | venv rust rivals-clean-figures

# The report waits for the benches and for the rows other benches measure: the spread row of
# each rival comes from its stage arrays' spread bench (mk/thermal.mk), the post-trim row from
# the trim bench (mk/trim.mk). The benches themselves start at once (make -j runs them beside
# those): one ngspice thread each.
.SECONDEXPANSION:
# Monte Carlo of the settled large-signal figures (ovflow/rivals/mcls.py): chunks of draws A_B,
# one target each (make -j runs them side by side), after the nominal typ sweep; then a merge.
MCLS_CHUNKS_long  := 0_5 5_10 10_15 15_20 20_25 25_30
MCLS_CHUNKS_short := 0_1
rv-mcls-%: rv-ls-$$(word 1,$$(subst @, ,$$*))@typ
	$(RIVAL_PY) -m ovflow.rivals.mcls $(word 1,$(subst @, ,$*)) --draws $(subst _,:,$(word 2,$(subst @, ,$*)))
rv-mclsmerge-%: $$(foreach c,$$(MCLS_CHUNKS_$$(FORM)),rv-mcls-$$*@$$(c))
	$(RIVAL_PY) -m ovflow.rivals.mcls $* --merge --form $(FORM)
# One graph, no recursive make: under `make -j` the benches share the job slots with the rest.
rivals: rivals-report ## long form: every rival x corner, sp/dc/ls(+stress)/MC x30, faults, the page docs/rivals.md into build/docs/
rivals-short: rivals-report-short ## short form: sp/dc/ls(+stress) x 3 corners, MC x5, planted faults, short report

rivals-rows: $$(if $$(filter long,$$(FORM)),$$(filter spread,$$(MAIN_TARGETS)),$$(filter spread,$$(TEST_TARGETS))) \
	$(foreach r,$(RIVALS),rv-mc-$(r)) | rivals-clean-figures
	$(PY) -m ovflow.rivals.rows

rivals-report: $(RV_LONG) rivals-rows twins $$(filter trim,$$(MAIN_TARGETS)) ## long: every rival's benches, then the page docs/rivals.md into build/docs/
	$(PY) -m ovflow.report.rivals --form long --out $(DOCS_OUT)/rivals.md --img $(DOCS_OUT)/img

rivals-report-short: $(RV_SHORT) rivals-rows twins $$(filter trim-short,$$(TEST_TARGETS)) ## short: every rival's benches, then build/rivals/rivals-short.md
	$(PY) -m ovflow.report.rivals --form short --out $(BUILD)/rivals/rivals-short.md

rivals-check: ## spec table of the three rivals from this run's figures
	$(PY) -m ovflow.report.spec --spec $(SPEC) $(foreach r,$(RIVALS),--design $(r)) --figures $(BUILD)

MAIN_TARGETS += rivals twins
TEST_TARGETS += rivals-short twins dacfold

# The short form's nominal drive sweeps simulate each trim DAC folded at its code
# (designs/dac5/dac5_fold.spice): both views side by side at every corner and code must agree,
# and a fold at the wrong count must be caught (ovflow/rivals/dacfold.py).
.PHONY: dacfold
dacfold: | venv ## the folded trim DAC of the short-form sweeps against dac5 (every corner and code)
	$(RIVAL_PY) -m ovflow.rivals.dacfold

# Independent twins of the reported figures (ovflow/rivals/twins.py): gain, S11, min K and the
# 3-dB band from an AC deck with explicit terminations, Iq from a transient without drive,
# OP1dB, Psat and PAE from batch transients that start from the quiescent point at the sweep's
# two check levels (with the stress row's junction peaks by meas, and its avalanche item from a
# DC sweep of VCC), the post-trim error from the rival's DC bench at the calibration's codes,
# each row's worst corner checked as the smallest margin; at typ and each row's worst corner,
# after this run's sp, dc and drive-sweep benches at every corner and the trim calibration.
# Fails on a pair beyond its tolerance.
.PHONY: twins
twins: $(foreach r,$(RIVALS),twins-$(r)) ## independent twins of the reported figures (fails on a difference)
twins-%: $$(foreach c,$$(RIVAL_CORNERS),rv-sp-$$*@$$(c) rv-dc-$$*@$$(c) rv-ls-$$*@$$(c)) trim-cal-$$(FORM)@$$*
	$(RIVAL_PY) -m ovflow.rivals.twins $* --selftest
	$(RIVAL_PY) -m ovflow.rivals.twins $* --form $(FORM)

# Bias trade-off (the page docs/bias.md, written into build/docs/): the per-unit emitter
# degeneration Re and the adaptation (the emitter sense tap Rs; x 0: the sense bus cut) swept
# around the sizing's point on the block (ovflow/rivals/tradeoff.py: trim with the DAC, settled
# drive sweep with its time-step checks, the in-situ unit-spread MC); one target per rival and
# corner. Long: Re x (0.75, 1.25) at Rs x 1, Rs x (0, 0.5, 2) at Re x 1, and the sizing's
# point, typ and slow; short: ce2 at typ, the sizing's point and the bus cut.
RV_TRADE_long  := $(foreach r,$(RIVALS),$(foreach c,typ slow,rv-trade-$(r)@$(c)))
RV_TRADE_short := rv-trade-ce2@typ
rv-trade-%: | venv rust
	$(RIVAL_PY) -m ovflow.rivals.tradeoff $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --form $(FORM)
# The sense loop's return ratio per stage (ovflow/rivals/loop.py, Middlebrook injection at the
# sense tie, ac 1 kHz - 100 GHz): fails unless |G| < 1 at every frequency. Both forms.
RV_LOOP := $(foreach r,$(RIVALS),$(foreach c,$(RIVAL_CORNERS),rv-loop-$(r)@$(c)))
rv-loop-%: | venv rust
	$(RIVAL_PY) -m ovflow.rivals.loop $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*))

.PHONY: bias-report bias-report-short
bias-report: $(RV_TRADE_long) $(RV_LOOP) ## long: the bias trade-off of every rival, the page docs/bias.md into build/docs/
	$(PY) -m ovflow.report.bias --form long --out $(DOCS_OUT)/bias.md --img $(DOCS_OUT)/img
bias-report-short: $(RV_TRADE_short) $(RV_LOOP) ## short: ce2 at typ, two points, build/bias/bias-short.md
	$(PY) -m ovflow.report.bias --form short --out $(BUILD)/bias/bias-short.md

MAIN_TARGETS += bias-report
TEST_TARGETS += bias-report-short
