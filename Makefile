# Thin driver over CMake and CTest. Every output goes under build/.
SHELL := /bin/bash
BUILD ?= build
JOBS  ?= $(shell nproc)
export DRC_THREADS ?= 1
# Bench points already simulated by the labs table, make corners or make sweep, shared by all three.
export WCL_BENCH_POINTS ?= $(abspath $(BUILD))/bench_points

.PHONY: all deps configure bin cells signoff test pictures drc-magic drc-klayout lvs kit-xor damage grade grade-references labs-table views block capstone release mag clean corners sweep liberty

# Main job: build every cell and view, run every sign-off check, print the table, grade the
# lab references (lab 7, the multiplier, through make capstone), place and route the block.
all: signoff pictures views grade-references labs-table block capstone

deps:
	@bash tools/deps.sh

configure: deps
	@mkdir -p $(BUILD) && cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake.log 2>&1 \
	  || { cat $(BUILD)/cmake.log; exit 1; }

bin: configure
	@cmake --build $(BUILD) -j $(JOBS) -- --no-print-directory | grep -v '^\[' ; exit $${PIPESTATUS[0]}

cells: bin
	@$(BUILD)/bin/gen_cells $(BUILD)/cells

signoff: bin
	@set -o pipefail; cd $(BUILD) && ctest -j $(JOBS) -L signoff --output-on-failure | tail -n 4
	@bash checks/signoff_table.sh $(BUILD)

drc-magic drc-klayout lvs kit-xor: bin
	@set -o pipefail; cd $(BUILD) && ctest -j $(JOBS) -R "generate_cells|^$(subst -,_,$@)" --output-on-failure | tail -n 3

# One run: its verdict lines, then CTest's summary and exit status.
damage: bin
	@cd $(BUILD) && ctest -j $(JOBS) -L damage -V > damage.log 2>&1; rc=$$?; \
	  grep -E "^[0-9]+: (CAUGHT|PASS|MISSED|WRONG|damage:)" damage.log; grep -E "tests passed|tests failed out of" damage.log; \
	  exit $$rc

# Liberty of every cell and corner, and the datasheets, regenerated under build/views/
# (the committed Liberty files beside each cell must equal these: make test checks it).
views: cells
	@set -o pipefail; for c in tt ss ff; do $(BUILD)/bin/characterize --cells $(BUILD)/cells --work $(BUILD)/views/run_$$c --corner $$c \
	  --out $(BUILD)/views/lib --cell-dirs --merged $(BUILD)/views/wcl_$$c.lib | tail -n 1 || exit 1; done
	@set -o pipefail; $(BUILD)/bin/datasheet --cells $(BUILD)/cells --work $(BUILD)/views/datasheet_run --out $(BUILD)/views/datasheets | tail -n 14

# The committed Liberty beside each cell (cells/<cell>/<cell>__{tt,ss,ff}.lib), regenerated from
# this checkout's layouts: run after a layout change and commit the result (make test compares).
liberty: cells
	@set -o pipefail; $(BUILD)/bin/characterize --cells $(BUILD)/cells --work $(BUILD)/liberty_run --corner tt --corner ss --corner ff \
	  --out cells --cell-dirs | tail -n 1

# make grade LAB=1 grades the lab's reference; make grade LAB=1 CANDIDATE=path grades a candidate.
LAB ?= 1
GATE ?=
CANDIDATE ?= reference
grade: bin
	@if ls tests/cases/lab$(LAB)_*/lab.txt > /dev/null 2>&1; then \
	  bash tools/grade_netlist.sh --lab $(LAB) --candidate $(CANDIDATE) --build $(BUILD); \
	else $(BUILD)/bin/grade --lab $(LAB) $(if $(GATE),--gate $(GATE)) --candidate $(CANDIDATE); fi

# Every spec in tests/cases/lab<N>_<gate>/ graded on its reference cell.
grade-references: bin
	@set -o pipefail; for d in tests/cases/lab[0-9]*_*/; do [ -f $$d/spec.txt ] || continue; s=$$(basename $$d); lab=$${s%%_*}; lab=$${lab#lab}; gate=$${s#*_}; \
	  echo "== lab $$lab, $$gate =="; \
	  $(BUILD)/bin/grade --lab $$lab --gate $$gate --candidate reference | tail -n 3 || exit 1; done

# build/labs.md: every lab reference at 1, 10 and 100 MHz, tt and ss, beside the paper's Table I.
labs-table: cells
	@set -o pipefail; $(BUILD)/bin/labs_table --cells $(BUILD)/cells --work $(BUILD)/labs_table --out $(BUILD)/labs.md | tail -n 3

# build/corners/: every lab reference at the five corners of the WCS-QuAL paper's Table III, 10 MHz.
corners: cells
	@$(BUILD)/bin/corners --cells $(BUILD)/cells --work $(BUILD)/corners/run --out $(BUILD)/corners --jobs $(JOBS)

# build/sweep/: every lab reference from 1.8 V down to 0.5 V at 10 and 1 MHz; lowest working supply, plot.
sweep: cells
	@$(BUILD)/bin/sweep --cells $(BUILD)/cells --work $(BUILD)/sweep/run --out $(BUILD)/sweep --jobs $(JOBS)

pictures: cells
	@bash checks/pictures.sh $(BUILD)

# Tests: unit tests, every sign-off check, read-back and damage tests; ends with CTest's summary.
test: bin
	@cd $(BUILD) && ctest -j $(JOBS) --output-on-failure > ctest.log 2>&1; rc=$$?; \
	  grep -E "tests passed|tests failed out of|\*\*\*Failed|Failed  |Not Run|Timeout" ctest.log | grep -v "^ *[0-9]*/[0-9]* Test.*Passed" ; \
	  exit $$rc

# The routed block: OpenROAD-flow-scripts places and routes every cell (flow/), then Magic and
# KLayout DRC, netgen LVS and OpenSTA on the merged 6_final.gds. Writes under $(BUILD)/flow.
block: bin
	@bash flow/run_block.sh $(BUILD)

# The capstone (lab 7's reference): the GF(2^4) multiplier generated, checked, placed and routed,
# signed off (DRC both decks, LVS) and simulated after extraction. Writes under $(BUILD)/capstone.
capstone: bin
	@bash flow/run_capstone.sh $(BUILD)

# Every lab reference's .mag in build/mag/, to start a candidate from (edited copies are kept).
mag: cells
	@bash tools/export_mag.sh . $(BUILD)/cells $(BUILD)/mag

# make release VERSION=x.y.z: folder and archive under build/release/ from the last test run
# (bash .ci/run); refused while a test failed or a figure of FIGURES.tsv is not met.
release: cells
	@bash tools/release.sh $(VERSION)

clean:
	rm -rf $(BUILD)
