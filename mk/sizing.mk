# Sizing of the three rivals (ovarray size) and the own lossy line model (ovarray tline).
#   make sizing        long: snapshot the device bench's typ sweep into sizing/inputs/typ
#                      (when it exists), regenerate the committed sizing/sizing.{toml,md},
#                      the area estimate figure, and check the line model's SPICE view
#   make sizing-check  short (CI): regenerate from the committed snapshot into build/ and
#                      diff against the committed table; bad-input errors; line SPICE check
#   make sizing-ballast long: Monte Carlo unit-current spread of the sizing table's stage
#                      arrays (thermal view) against the table's prediction (the checker
#                      still drives the former RC-ballast topology: B grounded, BB biased)
#                      (ovflow/sizing/ballast.py -> build/sizing/ballast/)
SIZING_IN   := sizing/inputs
SIZING_OUT  := $(BUILD)/sizing
DEVICE_TYP  := $(BUILD)/device/typ
SIZE_FIG    := $(SIZING_OUT)/figures/area_typ.json
# The lines whose SPICE ladders ngspice checks against the closed form (tests/cases/tline).
TLINE_CASES := 12:500 4:150 20:1400

.PHONY: sizing sizing-check tline-check sizing-bad-input sizing-ballast
MAIN_TARGETS += sizing sizing-ballast
FIRST_TARGETS += sizing
TEST_TARGETS += sizing-check
# The main job re-sizes from its own device sweep, and the rest of the run uses that table:
# these tracked files are the one output of `make` outside build/ (make test writes none).
TRACKED_WRITES += sizing/sizing.toml sizing/sizing.md sizing/inputs/typ/*

# In the long form the device bench runs first when its fragment is present.
ifneq ($(filter device,$(MAIN_TARGETS)),)
sizing: device
endif

# Unit cell pinned at Nx=4: the compiler draws the per-unit emitter degeneration only up to
# Nx=4 (its Re is sized for Nx x 3 mA at the rppd jmax, 2.5 um per emitter, and at Nx=5 that
# width no longer fits the unit pitch); the near-best-fMAX rule ties Nx=4 and Nx=8.
# Load line for the adaptive bias: with the emitter sense tap (--sense-ratio, default
# 3) the stages keep their class-AB current rise under drive, so the Psat margin at the device
# drops from the tool's 2.5 dB to 1.0 dB: the output load line rises from 16 to 24 ohm at the
# same quiescent budget (8 output units at the peak-fT density instead of 12), which the
# settled drive sweep at slow measured as OP1dB 9.1 dBm against 8.0 (Psat 12.7 against 13.6,
# neither converged with the step at 6 dB compression): docs/bias.md.
SIZE_OPTS := --unit-nx 4 --margin-db 1.0

sizing: rust venv ## sizing table from the device sweep (long form), committed under sizing/
	@if [ -f $(DEVICE_TYP)/sweep_ce.csv ] && [ -f $(DEVICE_TYP)/sweep_cascode.csv ] && [ -f $(DEVICE_TYP)/summary.toml ]; then \
	  mkdir -p $(SIZING_IN)/typ && cp $(DEVICE_TYP)/sweep_ce.csv $(DEVICE_TYP)/sweep_cascode.csv $(DEVICE_TYP)/summary.toml $(SIZING_IN)/typ/ && \
	  echo "sizing: inputs refreshed from $(DEVICE_TYP)"; \
	else echo "sizing: NOTE no device sweep in $(DEVICE_TYP); using the committed snapshot $(SIZING_IN)/typ"; fi
	$(OVARRAY) size --device $(SIZING_IN) --corner typ $(SIZE_OPTS) --out sizing --figures $(SIZE_FIG)
	$(MAKE) --no-print-directory tline-check

sizing-check: rust venv sizing-bad-input tline-check ## short: committed table reproduced (diff), bad input, line SPICE check
	@mkdir -p $(SIZING_OUT)
	$(OVARRAY) size --device $(SIZING_IN) --corner typ $(SIZE_OPTS) --out $(SIZING_OUT)/check --figures $(SIZE_FIG) > $(SIZING_OUT)/size.log
	diff -u sizing/sizing.toml $(SIZING_OUT)/check/sizing.toml
	diff -u sizing/sizing.md $(SIZING_OUT)/check/sizing.md
	@echo "sizing-check: committed sizing table reproduced"

# Bad input: exit code 2, one line on stderr, no output left behind.
sizing-bad-input: rust
	@set -e; d=$(SIZING_OUT)/bad; rm -rf $$d; mkdir -p $$d; \
	sed 's/^grid_nm = .*/grid_nm = 0/' $(TECH) > $(SIZING_OUT)/bad-tech-grid0.toml; \
	for c in "size --device tests/cases/sizing/bad/bad_header --out $$d/o1" \
	         "size --device tests/cases/sizing/device --corner nonesuch --out $$d/o2" \
	         "size --device $$d/missing --out $$d/o3" \
	         "size --device tests/cases/sizing/device --rb-over-xc 0 --out $$d/o6" \
	         "tline --width 1 --spice $$d/o4.sp" \
	         "tline --ground TopMetal2 --metal Metal1 --spice $$d/o5.sp" \
	         "tline --spice $$d/o7.sp --name a.b" \
	         "tline --length 100 --gds $$d/o9.gds --max-run 5" \
	         "array --nx 1 --rows 1 --cols 2 --ballast-ohm 1000 --out $$d/err" \
	         "size --device tests/cases/sizing/device --out $$d/o8 --figures $$d/err/f.json" \
	         "tline --tech $(SIZING_OUT)/bad-tech-grid0.toml --spice $$d/o10.sp"; do \
	  if $(OVARRAY) $$c > /dev/null 2> $$d/err; then echo "FAIL: ovarray $$c accepted bad input" >&2; exit 1; fi; \
	  test "$$(wc -l < $$d/err)" -eq 1 || { echo "FAIL: ovarray $$c: error is not one line" >&2; cat $$d/err >&2; exit 1; }; \
	done; \
	test -z "$$(ls $$d | grep -v '^err$$')" || { echo "FAIL: bad input left output: $$(ls $$d)" >&2; exit 1; }; \
	echo "sizing-bad-input: 11 bad inputs refused with one-line errors, nothing written"

tline-check: rust venv ## ngspice runs the line model's SPICE ladders against the closed form
	@set -e; mkdir -p $(SIZING_OUT)/tline; for c in $(TLINE_CASES); do \
	  w=$${c%%:*}; l=$${c##*:}; base=$(SIZING_OUT)/tline/w$${w}_l$${l}; \
	  $(OVARRAY) tline --width $$w --length $$l --spice $$base.sp --touchstone $$base.s2p > $$base.txt; \
	  $(PY) -m ovflow.sizing.tline $$base.sp $$base.s2p $$base.run; \
	done

sizing-ballast: arrays-sizing ## MC spread of the stage arrays vs the RC-ballast prediction (long)
	$(PY) -m ovflow.sizing.ballast --sizing sizing/sizing.toml --arrays $(ARRAY_OUT) --out $(SIZING_OUT)/ballast
