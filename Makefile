# despike-lna build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bias lna_det lna_cmp lna_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout picture rtl synth logic venv test signoff check selftest clean strike-compare step-study crossings swing-sweep
all: netlists rtl synth layout

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

# drawn blocks: Magic writes the GDS, then the resistor implant layers it omits are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lna_bias lna_core
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/$*_raw.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl $*_raw.gds > $*.log 2>&1 < /dev/null
	@test -s build/layout/$*_raw.gds || { tail -5 build/layout/$*.log; exit 1; }
	klayout -b -r layout/resistor_layers.py -rd source=build/layout/$*_raw.gds -rd target=$@

# the core's Nx 10 npn13G2 comes from the kit's KLayout PCell
build/layout/lna_core.gds: build/layout/npn13G2_nx10.gds
build/layout/npn13G2_nx10.gds: layout/npn_cell.py
	@mkdir -p build/layout
	klayout -b -r layout/npn_cell.py -rd pdk=$(PDK_ROOT)/ihp-sg13g2 -rd target=$@

picture: doc/lna_bias_layout.png doc/lna_core_layout.png
doc/lna_bias_layout.png: build/layout/lna_bias.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd target=$@ -rd width=700 -rd height=1200
doc/lna_core_layout.png: build/layout/lna_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd target=$@ -rd width=1200 -rd height=650

clean:
	rm -rf build

# Python tools in a venv of the project's own
VENV := build/venv
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration in signoff/, whole; a failure in one still lets the others run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all test logic signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# logic
RTL := rtl/selftest_seq.sv
rtl: build/rtl/selftest_cosim.vvp
build/rtl/selftest_cosim.vvp: $(RTL) rtl/selftest_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s selftest_cosim rtl/selftest_cosim.sv $(RTL)

synth: build/synth/selftest_seq_gates.spice
build/synth/selftest_seq_gates.spice: $(RTL) tools/synth.tcl tools/netlist_spice.py
	@mkdir -p build/synth
	yosys -q -c tools/synth.tcl > build/synth/yosys.log
	@test -s $@

logic: rtl
	sh tests/logic/run.sh

# the self-test at typical alone, while working
selftest: all venv
	signoff sim signoff/despike_lna.toml selftest --corner tt --samples 0

# the inverse-mode strike against a forward-mode copy of the core, outside CI
strike-compare: all venv
	sh tools/strike_compare.sh

# one npn13G2 at the cascode's operating point, AC against transient steps, outside CI
step-study: venv
	@mkdir -p build/study/step
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/step/
	cd build/study/step && ngspice -b ../../../benches/study/step_convergence.sp > run.log 2>&1
	PYTHONPATH=tools $(VENV)/bin/python tools/step_study.py build/study/step build/study/step/run.log

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
crossings: all venv
	@for bench in sp startup biasloop atest selftest; do for corner in $(CROSSINGS); do \
	  signoff sim study/crossings.toml $$bench --corner $$corner --samples 0 | grep "^$$bench " || exit 1; \
	done; done

# output swing against input drive at tt, ff_cold and ss_cold, outside CI; writes build/swing/swing_sweep.md
swing-sweep: netlists venv
	$(VENV)/bin/python tools/swing_sweep.py --corners tt,ff_cold,ss_cold
