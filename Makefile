# zalabs: `make` sets up, builds every reference cell and its views, signs them off and
# grades each with its lab's checker; `make test` runs the tests.
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
SHARED  ?= ../shared
BUILD   := build
STAMP   := $(BIN)/.installed
ZA      := $(BIN)/zalabs
# The kit's files name themselves through $PDK (its ngspice .spiceinit loads its OSDI models from
# $PDK_ROOT/$PDK): every tool started from here gets the kit's name, whatever the machine's default.
export PDK := ihp-sg13g2

.PHONY: all setup references cells check refs signoff views views-full views-check views-check-full views-hdl grade reports reports-check block block-compare test not-met release clean

# The kit, checked when the Makefile is read, before anything runs: one line, exit 2.
ifneq ($(filter-out clean references not-met release,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit (no $(PDK_ROOT)/ihp-sg13g2/libs.tech))
endif
endif

all: setup references cells refs views-check reports

$(STAMP): pyproject.toml requirements.txt
	@$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "zalabs needs Python >= 3.11"'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -r requirements.txt
	$(BIN)/pip install -q --no-deps --no-build-isolation -e .
	@touch $@

# The tools that come with the machine image are checked, never installed (.ci/run installs the
# Debian packages): one line for each that is missing.
TOOLS := magic netgen klayout ngspice iverilog vvp yosys openroad sta git
setup: $(STAMP)
	@rc=0; for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t (on PATH from the machine image)"; rc=2; }; done; \
	test -f "$$FLOW_HOME/Makefile" || { echo "FLOW_HOME=$$FLOW_HOME holds no OpenROAD-flow-scripts flow/Makefile"; rc=2; }; \
	{ test -n "$$PYTHON_EXE" && "$$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; } || { echo "PYTHON_EXE=$$PYTHON_EXE is not a Python with the klayout module (it runs the kit's run_drc.py and run_lvs.py)"; rc=2; }; \
	exit $$rc

# The lecture, copied unchanged from shared/ (never retyped); docs/references holds that copy alone.
references:
	@if [ -d $(SHARED)/references ]; then mkdir -p docs/references && rm -f docs/references/* && cp $(SHARED)/references/* docs/references/ && chmod u+w docs/references/* && echo "[zalabs] copied $(SHARED)/references into docs/references"; \
	else echo "[zalabs] $(SHARED)/references not found: docs/references left as committed"; fi

cells: setup
	$(ZA) build --out $(BUILD)

signoff: cells
	$(ZA) signoff --out $(BUILD)

# Regenerate the committed LEF and Liberty (lef/zalabs.lef, lib/*.lib), then the library Verilog
# and CDL (lib/zalabs.v timed by the typical Liberty, lib/zalabs.cdl).
views: cells
	$(ZA) views --out $(BUILD)

# Every cell characterised again, whatever its stamp (the committed files must not move).
views-full: cells
	$(ZA) views --full --out $(BUILD)

# Committed views equal regenerated ones; LEF vs GDS; one arc per cell re-simulated; OpenSTA.
views-check: cells
	$(ZA) views --check --out $(BUILD)

views-check-full: cells
	$(ZA) views --check --full --out $(BUILD)

# Only lib/zalabs.v and lib/zalabs.cdl, from cells/ and the committed typical Liberty (seconds).
views-hdl: setup
	$(ZA) views --hdl --out $(BUILD)

grade: cells
	$(ZA) grade-references --out $(BUILD)

# Sign-off and the labs' reference grades in one batch (one kit DRC run, one kit LVS run).
refs: cells
	$(ZA) check --no-cases --out $(BUILD)

# Our cells in real blocks (za_block: every cell; ORFS's gcd on our cells only): ORFS place
# and route, kit DRC and deep LVS, STA with SPEF.
block: cells
	$(ZA) block --out $(BUILD)

# ORFS's gcd on our cells and on the kit's cells in one run: docs/reports/block.md.
block-compare: cells
	$(ZA) block --out $(BUILD) --design gcd --compare --docs docs/reports

reports: cells
	$(ZA) report --out $(BUILD) --docs docs/reports

# The reports regenerated under build/ and compared with the committed ones (what `make test` does).
reports-check: cells
	$(ZA) report --check --out $(BUILD) --docs docs/reports --shared $(SHARED)

# The whole check (what .ci/run runs): rebuild; one batch of sign-off, reference grades and
# every test case; views; pytest reading their reports; a summary, then the not-met list.
test: setup
	@$(ZA) ci --out $(BUILD) --shared $(SHARED); rc=$$?; echo; $(ZA) not-met --repo $(CURDIR) || cat docs/NOT_MET.md; exit $$rc

# One batch: sign-off, reference grades and every test case (one kit DRC run, one kit LVS run).
check: cells
	$(ZA) check --out $(BUILD)

# The list of figures not yet met; a release is refused while it holds a row.
not-met: setup
	@$(ZA) not-met --repo $(CURDIR)

release: setup
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=MAJOR.MINOR.PATCH"; exit 2; }
	$(ZA) release --repo $(CURDIR) $(VERSION)

clean:
	rm -rf $(BUILD)
