# despike-lna build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bias lna_det lna_cmp lna_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout_core picture rtl synth logic venv test signoff check selftest clean
all: netlists rtl synth layout

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

# drawn blocks: Magic writes the GDS, then the resistor implant layers it omits are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := lna_bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/$*_raw.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl $*_raw.gds > $*.log 2>&1 < /dev/null
	@test -s build/layout/$*_raw.gds || { tail -5 build/layout/$*.log; exit 1; }
	klayout -b -r layout/resistor_layers.py -rd source=build/layout/$*_raw.gds -rd target=$@

# lna_core is drawn in part and is in no configuration yet
layout_core: build/layout/lna_core.gds
build/layout/lna_core.gds: build/layout/npn13G2_nx10.gds
build/layout/npn13G2_nx10.gds: layout/npn_pcell.py
	@mkdir -p build/layout
	klayout -b -r layout/npn_pcell.py -rd nx=10 -rd name=npn13G2_nx10 -rd target=$@

picture: doc/lna_bias_layout.png
doc/lna_bias_layout.png: build/layout/lna_bias.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd target=$@ -rd width=700 -rd height=1200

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
