PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: install run test pytest build mapping signoff bench cells clean

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

install: $(STAMP)

run: install
	$(BIN)/onloaddelay run

test: install
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; echo "step pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory build; status=$$?; echo "step characterise: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory mapping; status=$$?; echo "step mapping: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; echo "step signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: install
	$(BIN)/python -m pytest -q -m "not built"

mapping: install
	$(BIN)/python -m pytest -q -m built

build: install
	$(BIN)/onloaddelay build --cells sample --corners all
	$(BIN)/onloaddelay nets

signoff:
	signoff run signoff/onloaddelay.toml

bench: install
	$(BIN)/python -m onloaddelay.bench

cells: install
	$(BIN)/python -m onloaddelay.cells

clean:
	rm -rf build
