# scrpwl: netlists, benches and sign-off.
#   make sim      the whole circuit at typical (chip bench), printing its results
#   make test     CI: the tests, the core's sign-off, the whole circuit's without its spec rows and
#                 faults, and make sim's bench
#   make signoff  the full sign-off (105 min on 8 cores), recorded in signoff/results/
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := bias rect trimdac bpcell summer calsteer   # the leaf cells (xschem/CELL.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice) $(LEAVES:%=build/xschem/lvs/%.spice)
CONFIG   := signoff/scrpwl.toml
CORE     := signoff/scrpwl_core.toml
# the bench post scripts and the model run on the project's own Python, build/venv (numpy from PyPI);
# signoff/scrpwl.toml names its interpreter
VENV     := $(CURDIR)/build/venv

.PHONY: setup netlist sim test signoff unit crossings layout layout-png logic flow clean

# Set-up on a fresh machine: Debian's venv module and patch (the fault check applies a patch), and a
# virtual environment with numpy. The EDA tools (signoff, ngspice, xschem, Icarus, OpenROAD) and the
# sky130A kit are the machine's; a missing one fails where it is first used.
setup: $(VENV)/.ready
$(VENV)/.ready:
	@if ! /usr/bin/python3 -c 'import ensurepip' 2>/dev/null || ! command -v patch >/dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv patch >/dev/null; fi
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy
	@touch $@

netlist: $(NETLISTS)

# xschem writes each leaf as a .subckt; a run that leaves no .subckt fails here. The lvs/ netlists
# leave out the estimated wiring and wells (instances with lvs_ignore=open; doc/design.md).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; cat build/xschem/$*.log; exit 1; }

build/xschem/lvs/%.spice: xschem/%.sch
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(CURDIR)/build/xschem/lvs -N $*.spice $< >build/xschem/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "lvs netlist of $* has no .subckt"; cat build/xschem/lvs/$*.log; exit 1; }

sim: setup netlist layout build/cal_ctrl
	signoff sim $(CONFIG) chip --corner tt --samples 0 --out build/sim

# the measurement code's own tests (tests/cases); a case listed in tests/misses may fail
unit: setup
	$(VENV)/bin/python3 tests/run.py

# CI's run: the drawn core's whole sign-off (scrpwl_core), the whole circuit's without its spec rows and
# faults (signoff runs a fault's clean rows as the whole spec: 96 min on 8 cores), and make sim's bench
# beside them (signoff sim: figures and rows at tt printed, not a sign-off); fails if any of the three
# fails. Every row and fault of both is make signoff's.
NOSPEC := lock,models,rebuilt,goals
test: setup netlist layout build/cal_ctrl unit
	@echo "== pending (signoff/pending) =="; cat signoff/pending; echo
	@rc=0; $(MAKE) -s sim >build/sim.log 2>&1 & sim=$$!; signoff run $(CORE) >build/core.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG) --only $(NOSPEC) || rc=1; wait $$core || rc=1; wait $$sim || rc=1; \
	  echo; cat build/core.log; echo; echo "== make sim: the chip bench at tt (signoff sim, not a sign-off) =="; cat build/sim.log; \
	  exit $$rc

# the full sign-off, both configurations to their verdicts (outside CI): each run's record goes to
# signoff/results/NAME.md (benches/results.py)
RUN ?= commit $(shell git describe --always --dirty), $(shell date -u +%F)
signoff: setup netlist layout build/cal_ctrl
	@echo "== pending (signoff/pending) =="; cat signoff/pending; echo
	@mkdir -p signoff/results; rc=0; signoff run $(CORE) -j 2 >build/core.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG) || rc=1; wait $$core || rc=1; echo; cat build/core.log; \
	  for n in scrpwl scrpwl_core; do $(VENV)/bin/python3 benches/results.py build/signoff $$n "$(RUN)" \
	    >build/$$n.md && mv build/$$n.md signoff/results/$$n.md || rc=1; done; exit $$rc

# the short benches at sf 1.98 V and fs 1.62 V (outside CI): writes doc/crossings.md
crossings: setup netlist layout build/cal_ctrl
	$(VENV)/bin/python3 benches/crossings.py

# ---- Layout of the core (bpcell, trimdac) ----
# Each cell is drawn by its own Magic Tcl script (layout/CELL.tcl), run in batch with the kit's magicrc
# from build/layout, which writes CELL.mag and CELL.gds there; a script that stops early leaves no GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := bpcell trimdac

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# the pictures in doc/ (KLayout in batch, the kit's layer colours)
layout-png: layout
	for c in $(DRAWN); do klayout -b -r layout/png.py -rd gds=build/layout/$$c.gds -rd png=doc/layout_$$c.png || exit 1; done

# ---- Calibration logic (cal_ctrl) ----
CAL_RTL := rtl/cal_ctrl.sv

# The d_cosim image of cal_ctrl for ngspice (simulation="ivlng"): no extension on the output.
build/cal_ctrl: rtl/cal_ctrl_top.sv $(CAL_RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/cal_ctrl_top.sv $(CAL_RTL)

# Self-checking Icarus bench (rtl/tb_cal_ctrl.sv) in build/logic: prints its summary line, the first
# failure messages if any, and the figures "failures = N" and "reset_x = N". Fails (exit 1) when the
# bench or the d_cosim image does not compile, or the run prints no figures.
logic: build/cal_ctrl
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/tb_cal_ctrl rtl/tb_cal_ctrl.sv $(CAL_RTL) >build/logic/compile.log 2>&1 \
	  || { cat build/logic/compile.log; exit 1; }
	@vvp -n build/logic/tb_cal_ctrl >build/logic/tb.log 2>&1 || { tail -20 build/logic/tb.log; exit 1; }
	@grep -q '^failures = [0-9][0-9]*$$' build/logic/tb.log && grep -q '^reset_x = [0-9][0-9]*$$' build/logic/tb.log \
	  || { echo "logic: no figures in build/logic/tb.log"; tail -20 build/logic/tb.log; exit 1; }
	@grep '^logic: ' build/logic/tb.log; grep '^FAIL' build/logic/tb.log | head -3; \
	  grep -E '^(failures|reset_x) = ' build/logic/tb.log

# OpenROAD flow (ORFS in $(FLOW_HOME), sky130hd) of cal_ctrl, from scratch into build/flow; its log is
# build/flow/flow.log. benches/flow_post.py prints violations, setup_slack_ns and hold_slack_ns from
# the flow's reports and fails on a missing report.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow

flow:
	@rm -rf $(FLOW_WORK); mkdir -p $(FLOW_WORK)
	@$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/layout/cal_ctrl/config.mk \
	  WORK_HOME=$(FLOW_WORK) SCRPWL_ROOT=$(CURDIR) NUM_CORES=$(shell nproc) >$(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -30 $(FLOW_WORK)/flow.log; echo "flow: ORFS failed, see build/flow/flow.log"; exit 1; }
	@python3 benches/flow_post.py $(FLOW_WORK)

clean:
	rm -rf build
