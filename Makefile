CELLS := ota_core bias clkgen tgate_in tgate_fb sw_vcm strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/ota_core.tcl layout/lib.tcl layout/trim.tcl layout/sig.tcl layout/cm.tcl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout layout-png flow-png datasheet test signoff check stage seeds-startup-loop seeds-trim seeds-rows seeds-openloop seeds-settling seeds-noise seeds-function crossings clean

all: netlists rtl layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# LAYOUT
# Magic waits on its console after a script error, so it reads from /dev/null.
layout: build/layout/ota_core.gds build/layout/ota_core_pex.spice build/layout/bias.gds build/layout/tgate_fb.gds

build/layout/ota_core.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^ota_core box' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s $@

build/layout/bias.gds build/layout/tgate_fb.gds: build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^$* box' build/layout/$*.log || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@

build/layout/ota_core_pex.spice: build/layout/ota_core.gds layout/extract.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@grep -q '^extracted ota_core_flat' build/layout/extract.log || { tail -n 20 build/layout/extract.log; exit 1; }
	@test -s $@

# The layout picture needs the klayout module, which $(PYTHON_EXE) has.
layout-png: build/layout/ota_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota_core.gds doc/ota_core_layout.png --width 900

# FLOW
# Outside `all`, because its bench runs the flow again from an empty folder.
FLOW_GDS := build/flow/results/sky130hd/sg_cal/base/6_final.gds

$(FLOW_GDS): rtl/sg_cal.sv flow/config.mk flow/constraint.sdc flow/slack.tcl flow/run.sh
	flow/run.sh

# The picture needs the klayout module, which $(PYTHON_EXE) has.
flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(FLOW_GDS) doc/sg_cal_routed.png --width 900

# DATASHEET
# Reads the last whole run of both configurations in build/signoff.
VENV := build/venv

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib

datasheet: $(VENV)/bin/python
	$(VENV)/bin/python scripts/datasheet.py --run build/signoff/sample_gain --core build/signoff/ota_core

# LOGIC
rtl: build/sg_cal.vvp

build/sg_cal.vvp: rtl/sg_cal.sv rtl/sg_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sg_cal_cosim -o $@ rtl/sg_cal.sv rtl/sg_cal_cosim.sv

# TESTS
test: all
	scripts/run_tests.sh < tests/list

# SIGN-OFF
# Both configurations run at once, each log printed when both are done.
signoff: all
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

check: test signoff

stage: all
	signoff sim signoff/sample_gain.toml function --corner tt

# MISMATCH SPREAD
# Long runs, outside CI. SEED_CORNERS and SEED_SAMPLES narrow a trial run, SEED_OUT moves the
# file of the startup-loop and trim spreads, and SEED_JOBS sets how many simulations each spread
# runs at once.
SEED_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
SEED_SAMPLES ?= 10
SEED_JOBS ?= 2
SPREAD = python3 benches/seed_spread.py --corners $(SEED_CORNERS) --samples $(SEED_SAMPLES) --jobs $(SEED_JOBS)

seeds-startup-loop: all
	$(SPREAD) --out $(or $(SEED_OUT),doc/seeds/startup_loop.md) \
		startup:vocm_error_mv,settle_us,x1cm_error_mv,x1cm_settle_us loop:pm_deg,cm_pm_deg,cm_out_pm_deg,cm_first_pm_deg

seeds-trim: all
	$(SPREAD) --out $(or $(SEED_OUT),doc/seeds/trim.md) trim:step_max_mv,span_mv

# One spread a bench, so that make -j runs them side by side.
seeds-rows: seeds-openloop seeds-settling seeds-noise seeds-function

seeds-openloop: all
	$(SPREAD) --out doc/seeds/openloop.md openloop:gain_db

seeds-settling: all
	$(SPREAD) --out doc/seeds/settling.md settling:error_pct

seeds-noise: all
	$(SPREAD) --out doc/seeds/noise.md noise:total_uvrms

seeds-function: all
	$(SPREAD) --out doc/seeds/function.md function:error_pct_fs,power_mw

# CROSSINGS
# Outside CI, like the spreads above. CROSSINGS_RUNS moves signoff's run folders.
crossings: all
	python3 runs/crossings.py --out doc/crossings.md --runs $(or $(CROSSINGS_RUNS),build/crossings)

clean:
	rm -rf build
