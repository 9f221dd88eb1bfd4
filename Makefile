SHELL := /bin/bash
.DEFAULT_GOAL := sim

CELLS := mocf mocf_inner daca cmfb bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

# the project's python packages live in a virtual environment under build, so that a system python that
# refuses pip installs still serves; its bin goes first on PATH for the recipes and for signoff's post steps
VENV := $(abspath $(BUILD))/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
# iverilog and other tools read TEMP from the environment as their folder for temporary files, so the
# temperature that users give as TEMP is kept from the recipes
unexport TEMP
CODE ?= 0
SEEDS ?= $(shell seq 1 30)
PROCESSES := tt ss ff sf fs
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all setup deps netlist rtl rtl-test ctrl-tran flow sim mc grid guesses test unit signoff layout drc lvs pex model datasheet clean check-corner

all: netlist rtl layout

# system packages, then the python packages that the project imports
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch findutils coreutils python3 python3-venv
	$(MAKE) deps

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

# xschem needs a writable ~/.xschem, and runs started together need the undo buffer in memory.
# xschem/ goes on the library path because batch xschem does not look beside the schematic for the daca subcell symbols
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

$(BUILD)/netlist/daca.spice: xschem/daca_unit.sch xschem/daca_unit.sym xschem/daca_steer.sch xschem/daca_steer.sym

# code register, gate netlist for the analog benches
rtl: $(BUILD)/rtl/denbi_ctrl.spice

$(BUILD)/rtl/denbi_ctrl.json: rtl/denbi_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c scripts/synth.tcl

$(BUILD)/rtl/denbi_ctrl.spice: $(BUILD)/rtl/denbi_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< $(STDCELL_SPICE) $@ --top denbi_ctrl \
	  --pins clk rst_n load code0 code1 code2 b0 b1 b2

# reset test and logic bench; their script exits 0 whatever the figures, so the target reads them
rtl-test:
	@mkdir -p $(BUILD)/rtl
	set -o pipefail; sh tests/rtl/rtl.sh | tee $(BUILD)/rtl/rtl_figures.txt
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/rtl/rtl_figures.txt
	@grep -q '^failures = 0$$' $(BUILD)/rtl/rtl_figures.txt

# denbi_ctrl through the stock flow, timed at the slow and fast corners
flow:
	@mkdir -p $(BUILD)/flow
	set -o pipefail; sh scripts/flow.sh | tee $(BUILD)/flow/figures.txt
	@grep -q '^violations = 0$$' $(BUILD)/flow/figures.txt
	@grep -Eq '^worst_slack_ns = [0-9]' $(BUILD)/flow/figures.txt

ctrl-tran: $(BUILD)/rtl/denbi_ctrl.spice
	CELLS=" " RUN_MINUTES=5 scripts/run tests/rtl/ctrl_tran.sp $(BUILD)/rtl/ctrl_tran tt 1.2 27
	@grep '^ctrl_bit_errors = 0$$' $(BUILD)/rtl/ctrl_tran/run.log

check-corner:
	@case " $(PROCESSES) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER): ihp-sg13g2 has the process corners $(PROCESSES)" >&2; exit 2 ;; esac
	@case "$(CODE)" in [0-7]) ;; *) echo "CODE=$(CODE): the code is 0 to 7" >&2; exit 2 ;; esac
	@echo "$(TEMP)" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?' || { echo "TEMP=$(TEMP): the temperature in C, a number" >&2; exit 2; }
	@echo "$(VDD)" | grep -Eqx -- '[0-9]+(\.[0-9]+)?' || { echo "VDD=$(VDD): the supply in V, a number" >&2; exit 2; }

# sim and mc simulate the drawn daca extracted, as signoff does, so that the starting guesses fit it
$(BUILD)/extracted/daca.spice: $(BUILD)/layout/daca.gds
	signoff extract signoff/denbi.toml daca

sim: check-corner netlist $(BUILD)/extracted/daca.spice
	EXTRACTED=daca scripts/run benches/ac.sp $(BUILD)/sim/$(CORNER)_$(VDD)_$(TEMP) $(CORNER) $(VDD) $(TEMP)
	PYTHONPATH=. $(PYTHON) scripts/sim_report.py $(BUILD)/sim/$(CORNER)_$(VDD)_$(TEMP) $(CODE) $(BUILD)/sim/response_$(CORNER)_$(VDD)_$(TEMP)_code$(CODE).png

mc: check-corner netlist $(BUILD)/extracted/daca.spice
	@mkdir -p $(BUILD)/mc
	printf '%s\n' $(SEEDS) | xargs -P $${JOBS:-4} -I{} sh -c \
	  'EXTRACTED=daca scripts/run benches/ac.sp $(BUILD)/mc/$(CORNER)_$(VDD)_$(TEMP)/seed{} $(CORNER) $(VDD) $(TEMP) {}' || true
	PYTHONPATH=. $(PYTHON) scripts/mc_report.py $(BUILD)/mc/$(CORNER)_$(VDD)_$(TEMP) $(SEEDS)

# the ac bench at codes 0 and 7 over every process corner, supply and temperature of the ranges;
# writes build/grid/table.md and fails when a combination is missed
grid: netlist $(BUILD)/extracted/daca.spice
	PYTHONPATH=. $(PYTHON) scripts/grid.py --jobs $${JOBS:-2}

# the benches' starting guesses, rewritten after a change to a cell or to the core
guesses: netlist $(BUILD)/extracted/daca.spice
	PYTHONPATH=. $(PYTHON) scripts/guesses.py --jobs $${JOBS:-2}

# the drawn daca; magic reads no terminal, so a script error ends the run with no gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/daca.gds

$(BUILD)/layout/daca.gds: layout/daca.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/daca.tcl </dev/null >$(@D)/daca.log 2>&1 || true
	@if grep -qiE '^(error|invalid|can.t|wrong)' $(@D)/daca.log || [ ! -s $@ ]; then cat $(@D)/daca.log >&2; rm -f $@; exit 1; fi
	@grep '^daca:' $(@D)/daca.log

drc lvs pex: layout netlist
	signoff run signoff/daca.toml --only $@

# the behavioural model: its known answer, the block benches and the model at the corner, the long records
model: check-corner netlist $(BUILD)/extracted/daca.spice
	PYTHONPATH=. $(PYTHON) -m model.records $(CORNER) $(VDD) $(TEMP) $(BUILD)/model

# the datasheet reads the last signoff run and the model's records, and makes either if missing
$(BUILD)/signoff/denbi/report.json:
	$(MAKE) signoff

$(BUILD)/model/tt_1.2_27/records.json:
	$(MAKE) model CORNER=tt VDD=1.2 TEMP=27

datasheet: $(BUILD)/signoff/denbi/report.json $(BUILD)/model/tt_1.2_27/records.json
	PYTHONPATH=. $(PYTHON) scripts/datasheet.py $(BUILD) doc

unit: ctrl-tran rtl-test
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: all
	@mkdir -p $(BUILD)/signoff
	@if git rev-parse --short HEAD > $(BUILD)/signoff/commit.txt 2>/dev/null; then \
	  git diff --quiet HEAD || sed -i 's/$$/ with uncommitted changes/' $(BUILD)/signoff/commit.txt; \
	else echo "outside git" > $(BUILD)/signoff/commit.txt; fi
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# make model is run with the corner given as users give it, TEMP included
test: unit signoff
	$(MAKE) model CORNER=tt VDD=1.2 TEMP=27
	$(MAKE) datasheet

clean:
	rm -rf $(BUILD)
