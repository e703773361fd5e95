# Woolatch: 6.4 GHz integer-N LC PLL on IHP SG13G2.
#   make loop [CORNER=tt|ss|ff]   the whole loop at one corner through the sign-off tool's loop bench
#   make model [CORNER=tt|ss|ff]  the phase-domain model fitted to that corner's blocks, after trim
#   make test                     pytest, then `signoff run` on signoff/woolatch.toml and signoff/pfd_cp_vcdl.toml side by
#                                 side (only SIGNOFF FAIL or ERROR fails it)
#   make layout                   the drawn block pfd_cp_vcdl (KLayout script layout/pfd_cp_vcdl.py) -> build/layout/
#   make lvs-netlist              its LVS netlist (the leaves without wire-load estimates) -> build/netlist/lvs/
#   make loop-check               the loop bench's hand-over, count and sign checks alone at tt (the wrong hand-over's test)
#   make loop-sign                its count and sign checks alone at tt, no fit (the swapped pump's test)
#   make netlist                  xschem leaves in cells/ -> build/netlist/*.spice
#   make va                       the Verilog-A oscillator -> build/va/vco_fb.osdi (OpenVAF)
#   make venv                     Python virtual environment in build/venv
#   make logic                    the controller's logic bench (Verilator, rtl/ around the plant): failures = N
#   make logic-build              a clean Verilator build of that bench (the planted logic fault's build)
#   make logic-syn                quick synthesis and timing of pll_ctrl and pll_code at 100 MHz (syn/) -> build/syn/
#   make crossings                the osc, pump and vcdl benches once at each crossing (outside CI) -> build/crossings/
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
MODELRUN := build/signoff/woolatch.sim.model/spec/model/$(CORNER)

# the drawn block pfd_cp_vcdl: its LVS netlist (xschem with lvs_ignore: no wire-load estimates) and its layout
LVS_CELLS := pfd cp vcdl
LVS_NETLISTS := $(patsubst %,build/netlist/lvs/%.spice,$(LVS_CELLS))

.PHONY: lvs-netlist layout layout-png all netlist va venv loop loop-check loop-sign model test pytest signoff check-env check-corner logic logic-build logic-syn crossings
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

# The LVS netlists: the same leaves without their wire-load estimates (capacitors with lvs_ignore=open), and the
# drawn block's level above them (spice/pfd_cp_vcdl.spice) with those leaves, in one file for netgen.
lvs-netlist: check-env build/netlist/lvs/pfd_cp_vcdl.spice

build/netlist/lvs/%.spice: cells/%.sch
	@mkdir -p build/netlist/lvs "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' \
	  -o build/netlist/lvs -N $*.spice $< >build/netlist/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subckt $* (see build/netlist/lvs/$*.log)" >&2; rm -f $@; exit 1; }
	@! grep -q '^C' $@ || { echo "error: $@ keeps a wire-load capacitor" >&2; rm -f $@; exit 1; }

build/netlist/lvs/pfd_cp_vcdl.spice: spice/pfd_cp_vcdl.spice $(LVS_NETLISTS)
	cat $(LVS_NETLISTS) spice/pfd_cp_vcdl.spice >$@

# The drawn block's layout: one KLayout script (layout/pfd_cp_vcdl.py) placing its three parts' scripts (detector,
# pump, line), with the kit's technology and PCells; the GDS stays in build/. `make layout-png` draws the PNG that
# doc/ keeps (generated: its generator is layout/png.py).
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout
layout: check-env build/layout/pfd_cp_vcdl.gds

build/layout/pfd_cp_vcdl.gds: $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(KLAYOUT_ENV) klayout -zz -r layout/pfd_cp_vcdl.py -rd out=$@ >build/layout/pfd_cp_vcdl.log 2>&1 || \
	  { cat build/layout/pfd_cp_vcdl.log >&2; rm -f $@; exit 1; }
	@[ -s $@ ] || { echo "error: the layout script wrote no GDS (see build/layout/pfd_cp_vcdl.log)" >&2; exit 1; }

layout-png: build/layout/pfd_cp_vcdl.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/png.py -rd gds=$< -rd out=doc/pfd_cp_vcdl_layout.png

va: build/va/vco_fb.osdi
build/va/%.osdi: va/%.va
	@mkdir -p build/va
	openvaf $< -o $@ >build/va/$*.log 2>&1 || { cat build/va/$*.log >&2; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q $(PIP_PACKAGES)
	touch $@

# `signoff sim` prints a bench's lines when it ends; meanwhile the bench's own log shows each step as it starts and
# ends (its CPU time too). sim_steps BENCH,RUN-FOLDER,SIGNOFF-SIM-ARGUMENTS,FOLDER-TO-CLEAR runs the bench and follows
# those lines.
# signoff's verdict is not the target's (see each target); its exit status is ignored here.
define sim_steps
	@rm -rf $(4); mkdir -p build
	@signoff sim signoff/woolatch.toml $(1) $(3) >build/sim_$(1).log 2>&1 & sim=$$!; \
	  while kill -0 $$sim 2>/dev/null && [ ! -f $(2)/command.log ]; do sleep 1; done; \
	  if [ -f $(2)/command.log ]; then tail --pid=$$sim -n +1 -f $(2)/command.log | grep --line-buffered '^# step'; fi; \
	  wait $$sim || true; cat build/sim_$(1).log
endef

# signoff's own verdict on the bench is not this target's: it also judges rows the loop alone can't meet yet. The
# target fails when the bench failed (a simulation, a hand-over miss over 5 ps, a wrong count or sign).
loop: check-corner check-env netlist va venv lvs-netlist layout
	$(call sim_steps,loop,$(LOOPRUN),--corner $(CORNER),$(LOOPRUN))
	@echo "---- the loop bench's own lines ($(LOOPRUN)/command.log):"
	@grep -E '^(# cycle|# model|[a-z_0-9]+ = )' $(LOOPRUN)/command.log
	@! grep -q '^bench error' $(LOOPRUN)/command.log || { grep '^bench error' $(LOOPRUN)/command.log >&2; exit 1; }
	@grep -q '^settled_error_ps = ' $(LOOPRUN)/command.log || { echo "error: the loop bench printed no settled error" >&2; exit 1; }

# The bench prints a line per case and `failures = N`; it exits non-zero only when it cannot run.
logic: venv
	$(PY) benches/logic.py

logic-build: venv
	rm -rf build/logic/obj
	$(PY) benches/logic.py --build-only

# Quick synthesis check (design review K10): syn/synth.tcl maps each top onto the kit's slow library, syn/sta.tcl
# times it at 10 ns with the slow and the typical library (no placement, no wires). Prints each top's cell area and
# worst slack; fails on a negative slack. tests/test_syn_timing.py runs the same on pll_ctrl in CI.
logic-syn:
	@set -e; for top in pll_code pll_ctrl; do \
	  TOP=$$top OUT=build/syn yosys -q -c syn/synth.tcl >build/syn_$$top.log 2>&1 || { cat build/syn_$$top.log; exit 1; }; \
	  grep "Chip area" build/syn/$${top}_stat.txt | tail -1; \
	  for c in slow typ; do \
	    w=$$(TOP=$$top OUT=build/syn CORNER=$$c sta -no_init -exit syn/sta.tcl | sed -n 's/^worst slack max //p'); \
	    [ -n "$$w" ] || { echo "error: no worst slack for $$top at $$c" >&2; exit 1; }; \
	    echo "$$top worst slack at $$c: $$w ns (build/syn/$${top}_$${c}_sta.txt)"; \
	    awk -v w="$$w" 'BEGIN { exit !(w < 0) }' && { echo "error: $$top misses 10 ns at $$c" >&2; exit 1; } || true; \
	  done; \
	done

# Like loop: signoff's verdict is not the target's (the stretch rows). The target fails when the bench
# failed (a simulation, a missing rule, an unstable loop) or printed none of its rows' figures.
model: check-corner check-env netlist va venv lvs-netlist layout
	$(call sim_steps,model,$(MODELRUN),--corner $(CORNER),$(MODELRUN))
	@echo "---- the model bench's own lines ($(MODELRUN)/command.log):"
	@grep -E '^(# |[a-z_0-9]+ = )' $(MODELRUN)/command.log
	@! grep -q '^bench error' $(MODELRUN)/command.log || { grep '^bench error' $(MODELRUN)/command.log >&2; exit 1; }
	@for k in bw_mhz pm_deg peaking_db lock_us jitter_ps; do grep -q "^$$k = " $(MODELRUN)/command.log || \
	  { echo "error: the model bench printed no $$k" >&2; exit 1; }; done

# The loop bench's checks alone, at tt, at the known band, code and preset of tests/cases/loop_check.toml (benches
# read by no row, each a planted fault's own test). check_steps BENCH,OUT-FOLDER runs one and fails when the bench
# failed: a hand-over miss, a wrong count or sign, a simulation.
define check_steps
	$(call sim_steps,$(1),$(2)/spec/$(1)/tt,--corner tt --samples 0 --out $(2),$(2))
	@echo "---- the loop bench's own lines ($(2)/spec/$(1)/tt/command.log):"
	@grep -E '^(# cycle|[a-z_0-9]+ = )' $(2)/spec/$(1)/tt/command.log
	@! grep -q '^bench error' $(2)/spec/$(1)/tt/command.log || { grep '^bench error' $(2)/spec/$(1)/tt/command.log; exit 1; }
	@grep -q '^sign_ok = 1' $(2)/spec/$(1)/tt/command.log || { echo "error: the loop bench printed no sign_ok = 1" >&2; exit 1; }
endef

# loop-check: the band's fit at the preset and the ten transistor cycles, with the hand-over, count and sign checks;
# no measurement, settling run or model (bench loop_check; the wrong hand-over's own test).
loop-check: check-env netlist va venv lvs-netlist layout
	$(call check_steps,loop_check,build/signoff/woolatch.sim.loop_check)

# loop-sign: the count and sign checks alone, with no fit: the reference at 200 MHz from the preset (bench loop_sign;
# the swapped pump's own test).
loop-sign: check-env netlist va venv lvs-netlist layout
	$(call check_steps,loop_sign,build/signoff/woolatch.sim.loop_sign)

pytest: check-env netlist va venv
	$(PY) -m pytest -q tests

# every bench, and every copy signoff plants a fault in, simulates each deck it reads (no cache: design review D8).
# The two configurations run side by side: the loop's (signoff/woolatch.toml) and the drawn block's
# (signoff/pfd_cp_vcdl.toml: DRC, LVS, the C-only extraction and the pump bench on it). Each prints its report when
# both have ended; the target fails when either says SIGNOFF FAIL or SIGNOFF ERROR (or prints no verdict).
# The drawn block's runs go one at a time (-j 1): the loop's spec stage takes every core, its faults stage (each fault
# on one core) few, and the drawn block's three corners (about 7 CPU-minutes each, bench runs of issue 22) end well
# inside the loop's run.
SIGNOFF_CONFIGS := woolatch pfd_cp_vcdl
signoff: check-env netlist va venv lvs-netlist layout
	@mkdir -p build
	@for c in $(SIGNOFF_CONFIGS); do case $$c in pfd_cp_vcdl) j="-j 1";; *) j="";; esac; \
	  signoff run $$j signoff/$$c.toml >build/signoff_$$c.log 2>&1 & done; wait
	@status=0; for c in $(SIGNOFF_CONFIGS); do echo "==== signoff run signoff/$$c.toml"; cat build/signoff_$$c.log; \
	  last=$$(tail -n 1 build/signoff_$$c.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; done; exit $$status

test: pytest signoff

# Crossings (Woolatch architecture, Benches and views; design review P1), outside CI: each block's shortest bench
# once at slow-cold, fast-hot at both supply ends, and tt transistors against passives at wcs and at bcs. signoff's
# --at sets vdd, temperature and parameters only, so the passives go as the parameter `passives` (1: res and cap
# at wcs, -1: at bcs), which benches/spicerun.py turns into the header's res and cap sections.
CROSSINGS := slowcold:ss:temp=-40,vdd=1.14 fasthot_lo:ff:temp=125,vdd=1.14 fasthot_hi:ff:temp=125,vdd=1.26 \
             passives_wcs:tt:passives=1 passives_bcs:tt:passives=-1
CROSSING_BENCHES ?= osc pump vcdl
crossings: check-env netlist va venv lvs-netlist layout
	@mkdir -p build/crossings; rm -f build/crossings/figures.txt
	@failed=0; for x in $(CROSSINGS); do name=$${x%%:*}; rest=$${x#*:}; corner=$${rest%%:*}; ats=$${rest#*:}; \
	  for b in $(CROSSING_BENCHES); do \
	    args=$$(echo $$ats | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	    echo "== $$name $$b: --corner $$corner $$args"; \
	    rm -rf build/crossings/$$name-$$b; \
	    signoff sim signoff/woolatch.toml $$b --corner $$corner $$args --samples 0 --out build/crossings/$$name-$$b \
	      >build/crossings/$$name-$$b.log 2>&1 || { failed=1; echo "   signoff sim exited non-zero: see build/crossings/$$name-$$b.log"; }; \
	    grep -hE '^[a-z_0-9]+ = ' build/crossings/$$name-$$b/spec/*/*/command.log 2>/dev/null \
	      | sed "s/^/$$name $$b /" | tee -a build/crossings/figures.txt \
	      || { failed=1; echo "$$name $$b: no figures (see build/crossings/$$name-$$b.log)" | tee -a build/crossings/figures.txt; }; \
	  done; done; \
	  [ $$failed = 0 ] || { echo "error: a crossing run failed (see build/crossings/)" >&2; exit 1; }
