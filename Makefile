PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl layout layout-png unit test signoff mismatch clean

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
