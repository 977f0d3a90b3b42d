# Trapeza: `make` builds the library (and, later, the macro) into build/; `make test` checks it.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= 2
SRC     := $(shell find src -name '*.py') $(wildcard sizing/*.toml benches/*)

.PHONY: all cells macro macro-layout block views test shortfalls release help clean
.DEFAULT_GOAL := all

all: cells macro ## cells with their views (DRC/LVS checked) and the default macro (n=16, 0x1021, 0x6363)

$(BIN)/trapeza: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

build/trapeza_pfal/report.md: $(BIN)/trapeza $(SRC)
	$(BIN)/trapeza cells --out build -j $(JOBS)

cells: build/trapeza_pfal/report.md ## cells: .mag, GDS, LEF, CDL, LVS and R+C netlists, report

macro: build/trapeza_pfal/report.md ## default CRC macro (n=16, 0x1021, 0x6363): plan, Verilog, LVS schematic, tiles, routed layout with DRC/LVS, LEF, flat C and R+C netlists (layout/flat), Liberty (tt, ~15 min), report.md (build/macro/)
	$(BIN)/trapeza macro --out build --width 16 --poly 0x1021 --init 0x6363 --layout --rc --liberty

macro-layout: build/trapeza_pfal/report.md ## routed 8-slice macro (0x07): layout, Magic/KLayout DRC, LVS (build/macro/trapeza_crc8_07_00/layout)
	$(BIN)/trapeza macro --out build --width 8 --poly 0x07 --init 0x00 --layout

block: build/trapeza_pfal/report.md ## OpenROAD block using every row cell: route, GDS merged by Magic and as ORFS does (KLayout), DRC and LVS of each (build/block/)
	$(BIN)/trapeza block --build build --out build/block

views: $(BIN)/trapeza ## characterize every logic cell (ngspice, tt/ss/sf/fs/ff): views/trapeza_pfal/ + build/trapeza_pfal/datasheets/
	$(BIN)/trapeza views --out build -j $(JOBS)

# worksteal: an idle worker takes queued tests from a busy one; with the default `load`
# the two longest macro proofs once queued behind each other on one worker (CI 2,549 s)
test: $(BIN)/trapeza ## all tests, slow tool checks included, in parallel
	$(BIN)/pytest -n $(JOBS) --dist worksteal -q

shortfalls: $(BIN)/trapeza ## print the figures not met yet (docs/shortfalls.toml), each measured again now
	$(BIN)/trapeza shortfalls

release: $(BIN)/trapeza ## bump the version and tag it; refused while docs/shortfalls.toml holds a row
	$(BIN)/trapeza release

clean: ## remove build/
	rm -rf build

help: ## list targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | column -t -s $$'\t'
