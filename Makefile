PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl layout layout-png unit test signoff mismatch model-records docs clean

setup:
	tools/setup.sh

rtl: $(BUILD)/rtl/trim_ctrl.vvp

$(BUILD)/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# LAYOUT
layout:
	$(PYTHON) layout/core.py $(BUILD)/gds/core.gds

layout-png: layout
	$(PYTHON) tools/layout_png.py $(BUILD)/gds/core.gds doc/layout.png

unit:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole; the limits files are included by them and are not run alone.
signoff: setup rtl layout
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config; \
	  cat $(BUILD)/signoff/$$(basename $$config .toml)/spec/table.md; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

test: setup unit signoff

mismatch: rtl
	signoff sim signoff/rowmend.toml mismatch --corner tt --samples 0 --out $(BUILD)/mismatch/nominal -j 1
	signoff sim signoff/rowmend.toml mismatch --corner tt --samples 30 --out $(BUILD)/mismatch/dies -j 2
	$(PYTHON) -m rowmend.mismatch --runs $(BUILD)/mismatch --doc doc

# DOCUMENTS
# The results tables of README.md and doc/datasheet.md and the datasheet's plots, from one sign-off run.
DOCS_RUNS ?= $(BUILD)/signoff
docs:
	$(PYTHON) tools/results.py --runs $(DOCS_RUNS) $(if $(RUN_NAME),--run-name "$(RUN_NAME)")
	$(PYTHON) tools/plots.py --runs $(DOCS_RUNS)/rowmend $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

# MODEL RECORDS
# The block runs at every corner, then the records over 10,000 dies a corner (doc/model.md). Never in CI.
MODEL_RUNS ?= $(BUILD)/model
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-records: rtl
	@mkdir -p $(MODEL_RUNS)
	@set -e; for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/rowmend.toml model_parameters --corner $$corner --samples 0 --out $(MODEL_RUNS)/$$corner -j 1 \
	    > $(MODEL_RUNS)/$$corner.log 2>&1 || { tail -5 $(MODEL_RUNS)/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m rowmend.model records --runs $(MODEL_RUNS) --doc doc

# RESIDUAL DRIFT
# The die without mismatch's trimmed dark level split by its sources at tt (doc/residual-drift.md). Never in CI.
.PHONY: drift
drift: rtl layout
	signoff sim signoff/rowmend.toml drift --corner tt --samples 0 --out $(BUILD)/drift -j 1
	$(PYTHON) -m rowmend.drift table --run $(BUILD)/drift/spec/drift/tt/drift.json

# CORNERS
# Once before the corners count as closed, never in CI. corners-doc reads both run folders.
CORNERS_RUNS ?= $(BUILD)/corners
RESIDUAL_CORNERS := tt ss_hot ff_hot

.PHONY: crossings residual-corners corners-doc

crossings: rtl
	$(PYTHON) tools/crossings.py --out $(CORNERS_RUNS)/crossings -j 2

residual-corners: rtl
	@mkdir -p $(CORNERS_RUNS)/residual
	@set -e; for corner in $(RESIDUAL_CORNERS); do \
	  command="signoff sim signoff/rowmend.toml residual --corner $$corner --samples 30 --out $(CORNERS_RUNS)/residual/$$corner -j 2"; \
	  echo "$$command" | tee $(CORNERS_RUNS)/residual/$$corner.log; \
	  $$command >> $(CORNERS_RUNS)/residual/$$corner.log 2>&1 || { tail -5 $(CORNERS_RUNS)/residual/$$corner.log; exit 1; }; \
	done

corners-doc:
	$(PYTHON) tools/corners_doc.py --runs $(CORNERS_RUNS) --doc doc/corners.md

clean:
	rm -rf $(BUILD)
