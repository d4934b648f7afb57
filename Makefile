PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl unit test signoff mismatch clean

setup:
	tools/setup.sh

rtl: $(BUILD)/rtl/trim_ctrl.vvp

$(BUILD)/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

unit:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole; the limits files are included by them and are not run alone.
signoff: setup rtl
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config; \
	  cat $(BUILD)/signoff/$$(basename $$config .toml)/spec/table.md; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

test: setup unit signoff

mismatch: rtl
	signoff sim signoff/rowmend.toml mismatch --corner tt --samples 0 --out $(BUILD)/mismatch/nominal -j 1
	signoff sim signoff/rowmend.toml mismatch --corner tt --samples 30 --out $(BUILD)/mismatch/dies -j 4
	$(PYTHON) -m rowmend.mismatch --runs $(BUILD)/mismatch --doc doc

clean:
	rm -rf $(BUILD)
