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

# the characteriser reads the very netlists that signoff simulates
lib: venv
	signoff extract signoff/wirecode.toml
	$(BIN)/wirecode --build $(BUILD) char

signoff:
	$(SIGNOFF) 2>&1 | tee $(BUILD)/signoff.txt; exit $${PIPESTATUS[0]}

update: views lib
	$(BIN)/wirecode --build $(BUILD) update

clean:
	rm -rf $(BUILD)

include block/block.mk
