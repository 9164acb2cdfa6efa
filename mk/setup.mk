# set-up that every target needs: the tools on PATH and a virtual environment with the project's packages

VENV = build/venv
VENV_DONE = $(VENV)/.installed
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

TOOLS = ngspice iverilog vvp verilator signoff klayout magic netgen

.PHONY: tools venv
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool on PATH: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: set PDK_ROOT to a folder that holds sky130A" >&2; exit 1; }
	@python3 -c 'import sys, venv; sys.exit(sys.version_info < (3, 10))' 2>/dev/null \
	  || { echo "missing tool: python3 (3.10 or newer) with its venv module" >&2; exit 1; }

venv: $(VENV_DONE)

$(VENV_DONE): pyproject.toml | tools
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test,plot]'
	touch $@
