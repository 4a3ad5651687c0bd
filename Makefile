# ovarray: the map of every view. All output lands under build/<design>/.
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

BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(CURDIR)/$(VENV)/bin/python
OVARRAY := $(CARGO_TARGET_DIR)/release/ovarray
TECH    := tech/sg13g2.toml
SPEC    := spec/spec.toml
# Bench length: long for `make`, short for `make test` (CI, 2 cores, < 60 min).
FORM    ?= long
JOBS    ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/scripts
export OV_TECH := $(CURDIR)/$(TECH)

.PHONY: all setup kit venv rust test cargo-test check check-report clean help
all: setup main

help:
	@grep -hE '^[a-zA-Z0-9_.-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | sort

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

# View fragments: each owns its targets and appends to MAIN_TARGETS / TEST_TARGETS.
MAIN_TARGETS :=
TEST_TARGETS :=
include $(sort $(wildcard mk/*.mk))

main: $(MAIN_TARGETS) ## the main job: every bench in long form, then the spec table
	$(MAKE) check-report

check: ## strict spec check: fails when any measured figure misses its limit
	$(PY) scripts/check_spec.py --spec $(SPEC) --figures $(BUILD)

check-report: ## the spec table from the figures ngspice measured in this run (misses marked FAIL)
	$(PY) scripts/check_spec.py --spec $(SPEC) --figures $(BUILD) --report

test: ## short benches, cargo test, planted faults, spec check (what CI runs)
	$(MAKE) setup
	$(MAKE) cargo-test
	$(MAKE) FORM=short $(TEST_TARGETS) test-checker
	$(MAKE) FORM=short check-report

test-checker: venv ## the checker must fail on an out-of-range figure
	$(PY) scripts/test_check_spec.py

clean:
	rm -rf $(BUILD)
