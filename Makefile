# zalabs: `make` sets up, builds every reference cell and its views, signs them off and
# grades each with its lab's checker; `make test` runs the tests.
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
SHARED  ?= ../shared
BUILD   := build
STAMP   := $(BIN)/.installed
ZA      := $(BIN)/zalabs

.PHONY: all setup references cells signoff grade reports test clean

all: setup references cells signoff grade reports

$(STAMP): pyproject.toml requirements.txt
	@$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "zalabs needs Python >= 3.11"'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -r requirements.txt
	$(BIN)/pip install -q --no-deps -e .
	@touch $@

setup: $(STAMP)
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT must point at the folder holding ihp-sg13g2"; exit 2; }
	@for t in magic klayout ngspice iverilog; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 2; }; done

# The lecture, copied unchanged from shared/ (never retyped).
references:
	@if [ -d $(SHARED)/references ]; then mkdir -p docs/references && cp $(SHARED)/references/* docs/references/ && echo "[zalabs] copied $(SHARED)/references into docs/references"; \
	else echo "[zalabs] $(SHARED)/references not found: docs/references left as committed"; fi

cells: setup
	$(ZA) build --out $(BUILD)

signoff: cells
	$(ZA) signoff --out $(BUILD)

grade: cells
	$(ZA) grade-references --out $(BUILD)

reports: cells
	$(ZA) report --out $(BUILD) --docs docs/reports

test: setup
	$(BIN)/python -m pytest -q

clean:
	rm -rf $(BUILD)
