# twinwell-dactrim: self-calibrating 8-bit current-steering DAC on SKY130 (body-trimmed cells)
# `make` lists the targets. Tools come from PATH, the kit from $PDK_ROOT; Python deps from a venv.

SHELL  := /bin/bash
PY3    ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
OUT    ?= build/signoff
JOBS   ?= $(shell n=$$(nproc 2>/dev/null || echo 2); [ $$n -gt 4 ] && n=4; echo $$n)
# nothing writes into HOME: caches and tool state live under build/
export PIP_CACHE_DIR := $(CURDIR)/build/.pip-cache
# pip asks `rustc --version` for its user agent; a rustup proxy would write ~/.rustup
export RUSTUP_HOME := $(CURDIR)/build/.rustup
export PYTHONDONTWRITEBYTECODE := 1
export KLAYOUT_HOME := $(CURDIR)/build/.klayout
export XDG_STATE_HOME := $(CURDIR)/build/.xdg/state
export XDG_CACHE_HOME := $(CURDIR)/build/.xdg/cache
export TMPDIR := /tmp

.PHONY: help venv signoff readme model char test unmet unmet-write netlist layout clean
.DEFAULT_GOAL := help

help:            ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-9s %s\n", $$1, $$2}'

$(VENV)/.stamp: requirements.txt
	$(PY3) -m venv $(VENV)
	$(PY) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/.stamp  ## create the Python venv (pinned requirements.txt)

signoff: venv    ## main job: every block of spec signoff.blocks -> build/signoff/report.md, datasheet.md
	$(PY) -m signoff --out $(OUT) --jobs $(JOBS)

readme: venv     ## rewrite the READMEs' measured sections from build/signoff/results.json (after signoff)
	$(PY) -m signoff.readme --results $(OUT)/results.json

char: venv       ## re-run the unit-size characterisation -> blocks/unary_cell/char/*.csv
	$(PY) -m blocks.unary_cell.charac --out build/char --jobs $(JOBS)

model: venv     ## M1 error budget, least-area sizing, area verdict (numpy), the untrimmed slice drawn -> build/model/report.md
	$(PY) -m dacmodel.budget --out build/model --jobs $(JOBS)
	$(PY) -m blocks.untrimmed_slice --out build/model/untrimmed_slice

test: venv       ## the test suite (a missing kit or tool fails with 'nokit'; nothing is skipped)
	$(PY) -m pytest -p no:cacheprovider -v -rs tests

unmet: venv      ## print the unmet list (spec/unmet.yaml), grouped by kind with counts
	@$(PY) -m flow.unmet

unmet-write: venv  ## derive spec/unmet.yaml from spec/inventory.yaml and build/signoff/results.json (after signoff)
	$(PY) -m flow.inventory --write --results $(OUT)/results.json

netlist: venv    ## render the LVS reference netlists (row tile, bias, matrix) to build/netlist/
	$(PY) -c "from flow import spec, netlist; print(netlist.write_row(spec.load(), 'build/netlist/dactrim_unary_row.spice'))"
	$(PY) -c "from flow import spec; from blocks.refbias import netlist as n; print(n.write(spec.load(), 'build/netlist/dactrim_refbias.spice'))"
	$(PY) -c "from flow import spec; from blocks.matrix import netlist as n; print(n.write(spec.load(), 'build/netlist/dactrim_matrix.spice'))"

layout: venv     ## generate the row tile layout (Magic) and GDS into build/layout/
	$(PY) -c "from flow import spec; from blocks.unary_cell import layout; print(layout.build(spec.load(), 'build/layout/row'))"

clean:           ## remove build/ (GDS, waveforms, extraction, logs)
	rm -rf build
