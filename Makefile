PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
KERNEL := onloaddelay/_kernel.so

.PHONY: install run test pytest build mapping signoff bench cells clean

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Build the kernels for the baseline x86-64 target: no -march=native, which gcc 12 miscompiles on some hosts.
$(KERNEL): onloaddelay/kernel.c
	$(CC) -O2 -std=c99 -Wall -Wextra -fPIC -shared -o $@ $< -lm

# Compile the bytecode once, so that a shell with PYTHONDONTWRITEBYTECODE set does not compile it at every start.
install: $(STAMP) $(KERNEL)
	$(BIN)/python -m compileall -q onloaddelay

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
