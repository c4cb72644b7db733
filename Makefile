CELLS := ota_core bias clkgen tgate_in tgate_fb sw_vcm strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl test signoff check stage clean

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

clean:
	rm -rf build
