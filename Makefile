# ovarray: the map of every view. All output lands under build/<design>/; the pages of docs/
# that a run remakes land under build/docs/ (DOCS_OUT), and `make docs-update` takes them into
# docs/. Of the tracked files, `make` rewrites only the sizing table from its own device sweep
# (mk/sizing.mk, TRACKED_WRITES); `make test` none (ovflow/tracked.py checks both at their end).
#   make        set up (venv, Rust build) and run the main job (long benches, all views)
#   make test   short form of every bench, cargo test, planted faults, spec check
SHELL := /bin/bash
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
# The kit's .spiceinit resolves models through $PDK; the user's shell may say sky130A.
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export PYTHON_EXE ?= /opt/eda/bin/python3
export CARGO_TARGET_DIR := $(CURDIR)/build/cargo
# rustup finds its toolchains through RUSTUP_HOME (else $HOME/.rustup, empty in CI); cargo's own
# home (registry cache) stays under build/ unless the caller has one.
export RUSTUP_HOME ?= /root/.rustup
export CARGO_HOME ?= $(CURDIR)/build/cargo-home

BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(CURDIR)/$(VENV)/bin/python
OVARRAY := $(CARGO_TARGET_DIR)/release/ovarray
TECH    := tech/sg13g2.toml
SPEC    := spec/spec.toml
# The pages (and their images, img/) the doc targets remake from a run: never docs/ itself.
DOCS_OUT := $(BUILD)/docs
# What this run found tracked (ovflow/tracked.py): checked unchanged at the end of all and test.
TRACKED := $(BUILD)/.tracked-start
# Bench length: long for `make`, short for `make test` (CI, 2 cores, < 60 min).
FORM    ?= long
# (nproc honours OMP_NUM_THREADS, which this Makefile sets to 1 for the jobs: ask without it)
JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)
export PYTHONPATH := $(CURDIR)
export OV_TECH := $(CURDIR)/$(TECH)
# One thread per job: make -j runs the jobs side by side. numpy/scipy's BLAS would otherwise
# start a thread per core in every job (the extraction's sparse solve of one array took 232
# CPU-s on 8 threads against 53 on one, for the same 60 s of wall time).
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

.PHONY: all main setup kit venv rust test cargo-test check check-report clean help docs-refresh \
	docs-update
# Independent benches, corners, MC chunks and sign-offs are separate targets: -j runs them side by
# side (one ngspice thread each). No --output-sync: it holds a command's output until the
# command ends, which would hide the long benches' progress lines (each is printed whole and
# flushed, so lines of parallel jobs interleave but do not mix). The producers of the sizing
# table (FIRST) run before everything that reads it.
PAR   := -j$(JOBS)
all: ## set up, then the main job (long form)
	$(MAKE) setup
	$(PY) -m ovflow.tracked snapshot $(TRACKED)
	rm -rf $(BUILD)/faults $(OPEN_LIST)
	@date +%s > $(BUILD)/.main-start
	$(MAKE) $(PAR) $(FIRST_TARGETS)
	$(MAKE) $(PAR) main
	$(PY) -m ovflow.tracked unchanged $(TRACKED) $(TRACKED_WRITES:%=--allow '%')
	@echo "make: the pages this run remade are under $(DOCS_OUT)/ (make docs-update takes them in)"
	@echo "make: $$(( $$(date +%s) - $$(cat $(BUILD)/.main-start) )) s wall on $(JOBS) job slots"

help: ## this list: every target with a description (continued prerequisite lines joined)
	@awk '/\\$$/ { sub(/\\$$/, ""); printf "%s", $$0; next } { print }' $(MAKEFILE_LIST) \
	  | grep -hE '^[a-zA-Z0-9_.-]+:.*## ' | sed 's/:.*## /\t/' | sort

setup: kit venv rust ## venv with numpy/scikit-rf/matplotlib, cargo fetch + release build

kit:
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/ngspice" || { echo "error: kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

venv: $(VENV)/.ok
$(VENV)/.ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rust: $(OVARRAY)
$(OVARRAY): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo fetch --locked
	cargo build --release --locked
	@touch $@

cargo-test: ## Rust unit and golden-view tests, debug (overflow checks on) and release
	cargo test --locked
	cargo test --release --locked

# View fragments: each owns its targets and appends to MAIN_TARGETS / TEST_TARGETS, and names
# in TRACKED_WRITES a tracked file its main-job targets rewrite (none may in make test).
MAIN_TARGETS :=
TEST_TARGETS :=
FIRST_TARGETS :=
TRACKED_WRITES :=
include $(sort $(wildcard mk/*.mk))

main: $(filter-out $(FIRST_TARGETS),$(MAIN_TARGETS)) ## the main job: every bench in long form, then the open list
	$(MAKE) check-report

OPEN_LIST := $(BUILD)/open-figures.txt
# make test (CI): the rows once met in make test (spec/met.toml) and every block's DRC and LVS
# fail the run when missed, failed as a bench or not measured, and so does a row this run meets
# that the record does not hold yet, so that the record keeps up and a later miss of it fails.
# The record is of the short form: the long form (make) judges some rows over other corners
# and drive levels, and its misses stay on the open list. make test fails, too, on an asserted
# planted fault not shown caught (--asserted-faults); in make both stand on the open list.
MET       := spec/met.toml
MET_FLAGS ?=
CHECK_SPEC = $(PY) -m ovflow.report.spec --spec $(SPEC) --blocks spec/blocks.toml \
	  --sizing sizing/sizing.toml --form $(FORM) --figures $(BUILD) --open-list $(OPEN_LIST) $(MET_FLAGS)

check: ## strict: fails while the open list (build/open-figures.txt) holds a row
	$(CHECK_SPEC)

check-report: ## blocks, test vehicles, planted faults, the ONE open list; in make test, fails on a row once met (spec/met.toml) or a block's DRC/LVS missed, or an asserted fault not caught
	$(CHECK_SPEC) --report

# cargo test first: it rebuilds the release binary that the benches run.
test: ## short benches, cargo test, planted faults, spec check (what CI runs)
	@mkdir -p $(BUILD) && date +%s > $(BUILD)/.test-start
	$(MAKE) setup
	$(PY) -m ovflow.tracked snapshot $(TRACKED)
	rm -rf $(BUILD)/faults $(OPEN_LIST)
	$(MAKE) $(PAR) FORM=short cargo-test $(TEST_TARGETS) test-checker
	$(MAKE) FORM=short MET_FLAGS="--met $(MET) --met-complete --asserted-faults" check-report
	$(PY) -m ovflow.tracked unchanged $(TRACKED)
	@echo "make test: $$(( $$(date +%s) - $$(cat $(BUILD)/.test-start) )) s wall on $(JOBS) job slots"

test-checker: venv ## the checker's gates bite, the specification is pinned, the planted figure cases get their verdicts, every worst/least/greatest is taken the right way round, sign-off verdicts need complete runs, LVS-netlist plants change exactly what they say, a block's LVS netlist is compared with the netlist its benches simulate (case c-9, planted differences), docs state no figure no run remakes, bad paths and --help harm nothing
	$(PY) -m ovflow.test_docs
	$(PY) -m ovflow.report.test_spec
	$(PY) -m ovflow.report.test_gates > $(BUILD)/test-checker-gates.txt || { cat $(BUILD)/test-checker-gates.txt; exit 1; }
	@tail -n 1 $(BUILD)/test-checker-gates.txt
	$(PY) -m ovflow.report.test_pin
	$(PY) -m ovflow.report.test_cases
	$(PY) -m ovflow.signoff.test_drclvs
	$(PY) -m ovflow.test_extremes
	$(PY) -m ovflow.signoff.test_plant_cdl
	$(PY) -m ovflow.signoff.test_netcmp > $(BUILD)/test-checker-netcmp.txt || { cat $(BUILD)/test-checker-netcmp.txt; exit 1; }
	@tail -n 1 $(BUILD)/test-checker-netcmp.txt
	$(PY) -m ovflow.test_paths
	$(PY) -m ovflow.test_help
	$(PY) -m ovflow.test_outputs
	@# the run's own check reads every build/**/figures/*.json: a test's planted figures there
	@# would stand in for the benches' (they go to temporary folders)
	@planted=$$(find $(BUILD) -path '$(BUILD)/test-*' -path '*/figures/*.json' | head -n 3); \
	  [ -z "$$planted" ] || { echo "error: test figure files under $(BUILD)/, read as the run's: $$planted" >&2; exit 1; }

# The two steps that write into docs/, each named by hand and a prerequisite of nothing (make
# and make test write only under build/: ovflow/test_outputs.py holds them to it).
# The docs' regions made from committed inputs alone (ovflow/report/docs.py).
docs-refresh: venv ## writes docs/: re-render the docs' regions made from committed inputs (sizing, trim configs)
	$(PY) -m ovflow.report.docs refresh
# The regions made from a run (rivals, bias-report, layout-doc, thermal-doc, arrays-doc,
# device-doc: pages under build/docs/) into the docs of the same name; images into docs/img/.
docs-update: venv ## writes docs/: take the pages the doc targets remade (build/docs/) into docs/
	$(PY) -m ovflow.report.docs update --from $(DOCS_OUT) --to docs

clean: ## remove build/ (every output of the flow)
	rm -rf $(BUILD)
