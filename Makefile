CELLS := ota_core bias clkgen tgate_in tgate_fb sw_vcm strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl test signoff check stage seeds-startup-loop seeds-trim crossings clean

all: netlists rtl

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# LOGIC
rtl: build/sg_cal.vvp

build/sg_cal.vvp: rtl/sg_cal.sv rtl/sg_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sg_cal_cosim -o $@ rtl/sg_cal.sv rtl/sg_cal_cosim.sv

# TESTS
test: all
	scripts/run_tests.sh < tests/list

# SIGN-OFF
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

stage: all
	signoff sim signoff/sample_gain.toml function --corner tt

# MISMATCH SPREAD
# Long runs, outside CI. SEED_CORNERS, SEED_SAMPLES and SEED_OUT narrow a trial run.
SEED_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
SEED_SAMPLES ?= 10
SPREAD = python3 benches/seed_spread.py --corners $(SEED_CORNERS) --samples $(SEED_SAMPLES)

seeds-startup-loop: all
	$(SPREAD) --out $(or $(SEED_OUT),doc/seeds/startup_loop.md) \
		startup:vocm_error_mv,settle_us,x1cm_error_mv,x1cm_settle_us loop:cm_pm_deg,cm_out_pm_deg,cm_first_pm_deg

seeds-trim: all
	$(SPREAD) --out $(or $(SEED_OUT),doc/seeds/trim.md) trim:step_max_mv,span_mv

# CROSSINGS
# Outside CI, like the spreads above. CROSSINGS_RUNS moves signoff's run folders.
crossings: all
	python3 runs/crossings.py --out doc/crossings.md --runs $(or $(CROSSINGS_RUNS),build/crossings)

clean:
	rm -rf build
