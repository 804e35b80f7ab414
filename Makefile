SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
BUILD := build
STAGE := tools/stage
SIGNOFF := signoff run signoff/wirecode.toml

.PHONY: all test venv views lib block signoff update clean

all: venv
	$(STAGE) views $(MAKE) --no-print-directory views
	$(STAGE) char $(MAKE) --no-print-directory lib
	$(STAGE) block $(MAKE) --no-print-directory block
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

test: venv
	$(STAGE) pytest $(BIN)/pytest -q
	$(STAGE) views $(MAKE) --no-print-directory views
	$(STAGE) char $(MAKE) --no-print-directory lib
	$(STAGE) block $(MAKE) --no-print-directory block
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

views: venv
	$(BIN)/wirecode --build $(BUILD) views
	$(BIN)/wirecode --build $(BUILD) kit-rows $(BUILD)/kit/kit.toml

# the characteriser reads the very netlists that signoff simulates, and the kit bench reads the
# kit's counterparts extracted by the same command
lib: venv
	signoff extract signoff/wirecode.toml
	signoff extract signoff/wirecode.toml $$($(BIN)/wirecode kit-cells) --to $(BUILD)/kit
	$(BIN)/wirecode --build $(BUILD) char

# doc/kit.csv feeds the datasheets before signoff runs, so it is compared with the fresh kit bench
# afterwards; wc_pre_1's delay tables are compared with decks of our own, since signoff's runs stop
# on its pin GE (signoff/pending); signoff's verdict is printed again as the last line
signoff:
	$(SIGNOFF) 2>&1 | tee $(BUILD)/signoff.txt; status=$${PIPESTATUS[0]}; \
	$(BIN)/wirecode --build $(BUILD) kit-check || status=1; \
	$(BIN)/wirecode --build $(BUILD) second wc_pre_1 || status=1; \
	tail -n 1 $(BUILD)/signoff.txt; exit $$status

# signoff extract reads the committed layouts, and the datasheets read the kit table, so the layouts
# go in first and the kit table comes from a fresh kit bench before the datasheets are written
update: venv
	$(BIN)/wirecode --build $(BUILD) views --layout
	$(BIN)/wirecode --build $(BUILD) update --layout
	$(MAKE) --no-print-directory lib
	$(BIN)/wirecode kit-rows signoff/kit.toml
	$(SIGNOFF) --only spec
	$(BIN)/wirecode --build $(BUILD) update

clean:
	rm -rf $(BUILD)

include block/block.mk
