SHELL := /bin/bash
.DEFAULT_GOAL := sim

CELLS := mocf mocf_inner daca cmfb bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
PYTHON ?= python3

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
CODE ?= 0
SEEDS ?= $(shell seq 1 30)
PROCESSES := tt ss ff sf fs
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all setup deps netlist rtl reset-test ctrl-tran sim mc test unit signoff layout drc lvs pex model datasheet clean check-corner

all: netlist rtl layout

# system packages, then the python packages that the project imports
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch findutils coreutils
	$(MAKE) deps

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

# xschem needs a writable ~/.xschem, and runs started together need the undo buffer in memory
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# code register, gate netlist for the analog benches
rtl: $(BUILD)/rtl/denbi_ctrl.spice

$(BUILD)/rtl/denbi_ctrl.json: rtl/denbi_ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c scripts/synth.tcl

$(BUILD)/rtl/denbi_ctrl.spice: $(BUILD)/rtl/denbi_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< $(STDCELL_SPICE) $@ --top denbi_ctrl \
	  --pins clk rst_n load code0 code1 code2 b0 b1 b2

reset-test:
	sh tests/rtl/reset.sh

ctrl-tran: $(BUILD)/rtl/denbi_ctrl.spice
	CELLS=" " RUN_MINUTES=5 scripts/run tests/rtl/ctrl_tran.sp $(BUILD)/rtl/ctrl_tran tt 1.2 27
	@grep '^ctrl_bit_errors = 0$$' $(BUILD)/rtl/ctrl_tran/run.log

check-corner:
	@case " $(PROCESSES) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER): ihp-sg13g2 has the process corners $(PROCESSES)" >&2; exit 2 ;; esac
	@case "$(CODE)" in [0-7]) ;; *) echo "CODE=$(CODE): the code is 0 to 7" >&2; exit 2 ;; esac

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

datasheet:
	@echo "make $@: this part of DENBI is not built yet (listed in signoff/pending)" >&2; exit 1

unit: ctrl-tran reset-test
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: all
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)
