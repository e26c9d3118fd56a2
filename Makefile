# despike-lna build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bias lna_det lna_cmp lna_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout picture schematic-pictures rtl synth logic flow venv test signoff check selftest clean rc-study strike-compare step-study crossings swing-sweep settle detlaw sigmas curves touchstone datasheet-plots model-records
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
build/layout/lna_core.gds: build/layout/npn13G2_nx10.gds layout/rf.tcl
build/layout/npn13G2_nx10.gds: layout/npn_cell.py
	@mkdir -p build/layout
	klayout -b -r layout/npn_cell.py -rd pdk=$(PDK_ROOT)/ihp-sg13g2 -rd target=$@

picture: doc/lna_bias_layout.png doc/lna_core_layout.png
doc/lna_bias_layout.png: build/layout/lna_bias.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd marks=build/layout/lna_bias.log -rd target=$@ -rd width=1000 -rd height=750
doc/lna_core_layout.png: build/layout/lna_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd source=$< -rd marks=build/layout/lna_core.log -rd target=$@ -rd width=1400 -rd height=820

clean:
	rm -rf build

# Python tools in a venv of the project's own
VENV := build/venv
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# schematic pictures for the documents: xschem prints an SVG, tools/schematic_png.py makes a small PNG
SCHEMATIC_PICTURES := $(CELLS:%=doc/%_schematic.png)
schematic-pictures: $(SCHEMATIC_PICTURES)
doc/%_schematic.png: xschem/%.sch tools/schematic_png.py | $(VENV)/.installed
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' --svg --plotfile build/schematic/$*.svg $<
	@test -s build/schematic/$*.svg
	$(VENV)/bin/python tools/schematic_png.py build/schematic/$*.svg $@ --source $<

test: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration in signoff/, whole; a failure in one still lets the others run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all test signoff
	@status=0; $(MAKE) rc-study CORNER=tt || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# The drawn blocks extracted with wire resistance against sign-off's capacitance only:
# sp, startup, power and atest at one corner, and each net's series resistance.
# CI runs it at tt, other corners run outside CI.
CORNER ?= tt
RC_JOBS ?= 4
rc-study: all venv
	$(VENV)/bin/python tools/rc_study.py --corner $(CORNER) --jobs $(RC_JOBS)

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

# the sequencer through OpenROAD into build/flow; FLOW_CORES caps its cores
flow:
	sh flow/run.sh

# the self-test at typical alone, while working
selftest: all venv
	signoff sim signoff/despike_lna.toml selftest --corner tt --samples 0

# the inverse-mode strike against a forward-mode copy of the core, outside CI;
# CORNER= on the command line runs one corner alone
STRIKE_CORNERS := $(if $(filter command line,$(origin CORNER)),$(CORNER),tt ss_hot)
strike-compare: all venv
	sh tools/strike_compare.sh $(STRIKE_CORNERS)

# Curves of the extracted RF path for the datasheet, outside CI. Each run is
# bench:corner; its wrdata output is kept as build/datasheet/BENCH.CORNER.txt.
CURVE_RUNS := sp_curves:tt sp_curves:ss_hot noise_curves:tt noise_curves:ss_hot \
	startup_curves:tt startup_curves:ss_cold
# $(call curve_run,bench,corner)
define curve_run
	rm -f build/datasheet/$(1).$(2).txt; \
	signoff sim study/datasheet.toml $(1) --corner $(2) --samples 0 > build/datasheet/$(1).$(2).log 2>&1 || \
	  { tail -5 build/datasheet/$(1).$(2).log; exit 1; }; \
	cp build/signoff/datasheet.sim.$(1)/spec/$(1)/$(2)/$(1).txt build/datasheet/$(1).$(2).txt || exit 1;
endef
curves: all venv
	@mkdir -p build/datasheet
	@for run in $(CURVE_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; \
	  $(call curve_run,$$bench,$$corner) \
	  grep "^$$bench $$corner:" build/datasheet/$$bench.$$corner.log; \
	done

# the last commit that changed a circuit, named in every plot
CIRCUITS := $(shell git log -1 --format=%h -- xschem spice layout 2>/dev/null)

# plots of the datasheet from the curves and the strike comparison at tt
DATASHEET_PLOTS := doc/datasheet_sparameters.png doc/datasheet_noise.png doc/datasheet_strike.png \
	doc/datasheet_startup.png
datasheet-plots: curves
	$(MAKE) strike-compare CORNER=tt
	$(VENV)/bin/python tools/datasheet_plots.py --curves build/datasheet --strike build/compare \
	  --circuits $(CIRCUITS) --doc doc

# Touchstone files of the extracted RF path at tt and at the worst corner for
# gain (ss_hot), under build/touchstone
TOUCHSTONE_CORNERS := tt ss_hot
touchstone: all venv
	@mkdir -p build/datasheet build/touchstone
	@for corner in $(TOUCHSTONE_CORNERS); do \
	  $(call curve_run,sp_curves,$$corner) \
	  $(VENV)/bin/python tools/touchstone.py build/datasheet/sp_curves.$$corner.txt build/touchstone/lna_rf_$$corner.s2p \
	    --comment "despike-lna RF path, rf_in to rf_out, 50 ohm ports" \
	    --comment "lna_core and lna_bias extracted (capacitance only), corner $$corner, circuits of $(CIRCUITS)" \
	    --comment "sp_curves bench through signoff sim study/datasheet.toml" || exit 1; \
	done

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

# Short benches outside CI. Each corner is name:process:passives:vdd:vdd_lv:temp.
CORNERS := tt:tt:typ:1.8:1.2:27 ss_cold:ss:wcs:1.71:1.14:-40 ss_hot:ss:wcs:1.71:1.14:85 \
	ff_cold:ff:bcs:1.89:1.26:-40 ff_hot:ff:bcs:1.89:1.26:85
SETTLE_CORNERS := $(filter tt:% ss_cold:% ff_hot:%,$(CORNERS))
# $(call corner_run,deck,folder,extra sed): the deck at the corner held in $$1 to $$6
define corner_run
	mkdir -p $(2); cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(2)/; \
	sed -e "s/mos_tt/mos_$$2/; s/_typ/_$$3/; s/^.param vdd=1.8 vdd_lv=1.2/.param vdd=$$4 vdd_lv=$$5/" \
	    -e "s#^.include \.\./#.include $(CURDIR)/#; s/^.option method=gear/.temp $$6\n.option method=gear/" $(3) \
	    benches/$(1).sp > $(2)/deck.sp; \
	(cd $(2) && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1) || exit 1;
endef

# comparator input settling: both channels at tt, ss_cold and ff_hot
settle: netlists
	@for corner in $(SETTLE_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  for channel in 1 2; do \
	    $(call corner_run,cmp_settle,build/settle/$$1_$$channel,-e "s/^.param channel=2/.param channel=$$channel/") \
	    echo "$$1 channel $$channel: $$(grep -E '^(ref_lo_mv|ref_hi_mv|kick_[a-z]*_mv|worst_[a-z]*_mv) = [-0-9.e+]*$$' build/settle/$$1_$$channel/run.log | tr -s ' ' | tr '\n' ' ')"; \
	  done; \
	done

# detector levels against tone power, and their settling, at every corner
detlaw: netlists
	@for corner in $(CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  $(call corner_run,det_law,build/detlaw/$$1) \
	  grep -E '^level' build/detlaw/$$1/run.log | sed "s/^/$$1 /"; \
	done

# window sigmas from fixed mismatch seeds, outside CI
SIGMA_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
CMP_SEEDS := 1 2 3 4 5 6 7 8 9 10
SIGMA_TEMPS := -40 27 85
define sample
	mkdir -p build/sigma/$(1)_$${$(2)}_$${$(3)}; cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sigma/$(1)_$${$(2)}_$${$(3)}/; \
	sed -e "s/^.option seed=1/.option seed=$${$(3)}/; s/^.temp 27/.temp $${$(2)}/; s#^.include \.\./#.include $(CURDIR)/#" \
	    benches/$(1).sp > build/sigma/$(1)_$${$(2)}_$${$(3)}/deck.sp; \
	(cd build/sigma/$(1)_$${$(2)}_$${$(3)} && PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1) || exit 1;
endef
sigmas: netlists
	@for temp in $(SIGMA_TEMPS); do \
	  for seed in $(SIGMA_SEEDS); do $(call sample,sigma_det,temp,seed) done; \
	  for figure in pair_mv quiet_mv det_hi_mv; do \
	    cat build/sigma/sigma_det_$${temp}_*/run.log | awk -v f=$$figure -v t=$$temp \
	      '$$1 == f { n++; s += $$3; q += $$3*$$3 } END { if (n != $(words $(SIGMA_SEEDS))) exit 1; m = s/n; printf "%s C %s: mean %.3f sigma %.3f (%d seeds)\n", t, f, m, sqrt((q - n*m*m)/(n-1)), n }' || exit 1; \
	  done; \
	done
	@for temp in -40 85; do \
	  for seed in $(CMP_SEEDS); do $(call sample,cmp_offset,temp,seed) done; \
	  cat build/sigma/cmp_offset_$${temp}_*/run.log | awk -v t=$$temp \
	    '$$1 == "offset_mv" { n++; s += $$3; q += $$3*$$3 } END { if (n != $(words $(CMP_SEEDS))) exit 1; m = s/n; printf "%s C offset_mv: mean %.3f sigma %.3f (%d seeds)\n", t, m, sqrt((q - n*m*m)/(n-1)), n }' || exit 1; \
	done

# S21 and NF from the model against core current and temperature, outside CI
model-records: all venv
	signoff sim signoff/despike_lna.toml model --corner tt --samples 0
	$(VENV)/bin/python -m model.records
