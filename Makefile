# Woolatch: 6.4 GHz integer-N LC PLL on IHP SG13G2.
#   make loop [CORNER=tt|ss|ff]   the whole loop at one corner through the sign-off tool's loop bench
#   make test                     pytest, then `signoff run signoff/woolatch.toml` (only SIGNOFF FAIL fails it)
#   make loop-check               the loop bench's count and sign checks alone at tt (the swapped-pump fault's test)
#   make netlist                  xschem leaves in cells/ -> build/netlist/*.spice
#   make va                       the Verilog-A oscillator -> build/va/vco_fb.osdi (OpenVAF)
#   make venv                     Python virtual environment in build/venv
SHELL := /bin/bash
CORNER ?= tt
KIT ?= ihp-sg13g2
CORNERS := tt ss ff
VENV := build/venv
PY := $(VENV)/bin/python
PIP_PACKAGES := numpy scipy control matplotlib pytest
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
LOOPRUN := build/signoff/woolatch.sim.loop/spec/loop/$(CORNER)

.PHONY: all netlist va venv loop loop-check test pytest signoff check-env check-corner
all: netlist va

check-env:
	@[ "$(KIT)" = "ihp-sg13g2" ] || { echo "error: kit '$(KIT)' is not Woolatch's: it is built on ihp-sg13g2 only" >&2; exit 2; }
	@[ -n "$(PDK_ROOT)" ] || { echo "error: PDK_ROOT is not set: point it at the folder holding ihp-sg13g2" >&2; exit 2; }
	@[ -d "$(PDK_ROOT)/$(KIT)/libs.tech" ] || { echo "error: PDK_ROOT=$(PDK_ROOT) holds no $(KIT) kit" >&2; exit 2; }

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

netlist: check-env $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subckt $* (see build/netlist/$*.log)" >&2; rm -f $@; exit 1; }

va: build/va/vco_fb.osdi
build/va/%.osdi: va/%.va
	@mkdir -p build/va
	openvaf $< -o $@ >build/va/$*.log 2>&1 || { cat build/va/$*.log >&2; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q $(PIP_PACKAGES)
	touch $@

# signoff's own verdict on the bench is not this target's: it also judges rows the loop alone can't meet yet (the
# model's step comparison). The target fails when the bench failed (a simulation, or a hand-over miss over 5 ps).
loop: check-corner check-env netlist va venv
	@rm -rf $(LOOPRUN)
	-signoff sim signoff/woolatch.toml loop --corner $(CORNER)
	@echo "---- the loop bench's own lines ($(LOOPRUN)/command.log):"
	@grep -E '^(# cycle|[a-z_0-9]+ = )' $(LOOPRUN)/command.log
	@! grep -q '^bench error' $(LOOPRUN)/command.log || { grep '^bench error' $(LOOPRUN)/command.log >&2; exit 1; }
	@grep -q '^settled_error_ps = ' $(LOOPRUN)/command.log || { echo "error: the loop bench printed no settled error" >&2; exit 1; }

# The loop bench's count and sign checks alone, at tt: fit, settling run, the ten transistor cycles (bench loop_check,
# read by no row). It fails when the bench failed: a wrong count or sign, a hand-over miss, a simulation.
CHECKRUN := build/signoff/woolatch.sim.loop_check/spec/loop_check/tt
loop-check: check-env netlist va venv
	@rm -rf build/signoff/woolatch.sim.loop_check
	-signoff sim signoff/woolatch.toml loop_check --corner tt --samples 0 --out build/signoff/woolatch.sim.loop_check
	@echo "---- the loop bench's own lines ($(CHECKRUN)/command.log):"
	@grep -E '^(# cycle|[a-z_0-9]+ = )' $(CHECKRUN)/command.log
	@! grep -q '^bench error' $(CHECKRUN)/command.log || { grep '^bench error' $(CHECKRUN)/command.log; exit 1; }
	@grep -q '^sign_ok = 1' $(CHECKRUN)/command.log || { echo "error: the loop bench printed no sign_ok = 1" >&2; exit 1; }

pytest: check-env netlist va venv
	$(PY) -m pytest -q tests

signoff: check-env netlist va venv
	signoff run signoff/woolatch.toml

test: pytest signoff
