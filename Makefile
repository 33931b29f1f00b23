# strand-cross echo-timing comparator

CELLS := ec_bias ec_input ec_trim ec_limamp_first ec_limamp_early ec_limamp ec_icomp ec_outbuf ec_tloop
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := ec_limamp_first ec_limamp_early ec_limamp ec_icomp
LVS_NETLISTS := $(DRAWN:%=build/lvs/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/echo_comp.toml
COSIM := build/cosim/ec_seq_cosim.so build/cosim/ec_seq_cal_cosim.so
SCHEMATIC_TOP := build/spice/echo_comp_schematic.spice

.PHONY: all netlists lvs-netlists layout layout-plot sim unit test plots clean

all: netlists

# The func and cal benches load the sequencer wrappers through d_cosim, so they are built with
# the netlists.
netlists: $(NETLISTS) $(COSIM) $(SCHEMATIC_TOP)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and when many start
# in one second, so the cells are netlisted one after another.
.NOTPARALLEL:
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# vlnggen names its library after a .v source only, so it writes a bare .so for these
# files, and it exits 0 when Verilator fails: the library is checked and renamed here. Each
# wrapper builds in a folder of its own, so that one never takes the other's bare .so.
build/cosim/%.so: rtl/%.sv rtl/ec_seq.sv
	rm -rf build/cosim/$* $@ && mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice -- vlnggen --top-module $* ../../../rtl/$*.sv ../../../rtl/ec_seq.sv \
		< /dev/null > vlnggen.log 2>&1
	@test -s build/cosim/$*/.so || { tail -20 build/cosim/$*/vlnggen.log; echo "vlnggen built no library (see build/cosim/$*/vlnggen.log)"; exit 1; }
	mv build/cosim/$*/.so $@

# The offset and noise rows are held on the schematic while the configuration keys the drawn
# core, so those benches take a copy of the top level whose chain and comparator carry other
# names, which the extracted views do not replace.
$(SCHEMATIC_TOP): spice/echo_comp.spice spice/ec_chain.spice build/xschem/ec_icomp.spice
	@mkdir -p build/spice
	{ echo "* echo_comp_schematic: written by make from spice/echo_comp.spice, spice/ec_chain.spice and ec_icomp's netlist"; \
	  sed -e 's/^\.subckt ec_chain /.subckt ec_chain_stages /' -e 's/^\.ends ec_chain$$/.ends ec_chain_stages/' spice/ec_chain.spice; \
	  sed -e '/^\*\*/d' -e 's/^\.subckt ec_icomp /.subckt ec_icomp_schematic /' build/xschem/ec_icomp.spice; \
	  sed -e '/^\.include/d' -e 's/ ec_chain$$/ ec_chain_stages/' -e 's/ ec_icomp$$/ ec_icomp_schematic/' \
	      -e 's/^\.subckt echo_comp /.subckt echo_comp_schematic /' -e 's/^\.ends echo_comp$$/.ends echo_comp_schematic/' spice/echo_comp.spice; \
	} > $@
	@test $$(grep -c '^\.subckt' $@) -eq 3 -a $$(grep -c '_stages$$\|_schematic$$' $@) -ge 4 || { echo "$@: renaming failed"; exit 1; }

# The drawn cells' schematics for LVS, without the wire loads that stand in for their layout
# (instances marked lvs_ignore).
lvs-netlists: $(LVS_NETLISTS)

build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
		-o $(CURDIR)/build/lvs -N $*.spice $< > build/lvs/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/lvs/$*.log)"; exit 1; }

# The core's layout, drawn from the sizes in the netlisted schematics.
layout: netlists lvs-netlists
	@mkdir -p build/layout
	rm -f build/layout/ec_chain.gds build/layout/ec_icomp.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ec_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/ec_chain.gds -a -s build/layout/ec_icomp.gds || { echo "no GDS written (see build/layout/magic.log)"; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/ec_chain.gds ec_chain doc/ec_chain_layout.png 1600
	$(PYTHON_EXE) tools/plot_layout.py build/layout/ec_icomp.gds ec_icomp doc/ec_icomp_layout.png 1000

sim: netlists
	signoff sim $(CONFIG) func --corner tt

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The verdicts decide; the bench times and the pending list are printed after them either way.
# Every configuration in signoff/ runs, the drawn core's first, since they are short.
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
test: netlists unit layout
	@verdict=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || verdict=1; \
	done; \
	echo "ngspice analysis time of each bench:"; \
	python3 tools/bench_times.py build/signoff/echo_comp/spec || verdict=1; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$verdict

# Needs matplotlib and the tables of a finished sign-off run.
plots:
	python3 tools/plot_delay.py build/signoff/echo_comp/spec/dly doc/delay_vs_overdrive.png "extracted core"
	python3 tools/plot_datasheet.py reference build/signoff/echo_comp/spec/dly doc/delay_vs_reference.png "extracted core"
	python3 tools/plot_datasheet.py offset build/signoff/echo_comp/spec doc/offset_histogram.png
	python3 tools/plot_datasheet.py noise build/signoff/echo_comp/spec doc/noise_density.png
	python3 tools/plot_datasheet.py model build/signoff/echo_comp/spec doc/model_against_transistors.png
	python3 tools/plot_datasheet.py rest build/signoff/echo_comp/spec doc/delay_vs_rest.png

clean:
	rm -rf build

# SEQUENCER FLOW
# The sequencer through the stock OpenROAD flow in $(FLOW_HOME), then its slack and violations.
FLOW_WORK ?= build/flow
FLOW_RESULTS := ihp-sg13g2/ec_seq/base

.PHONY: flow
flow:
	flow/run.sh $(FLOW_WORK)
	python3 flow/figures.py $(FLOW_WORK)/reports/$(FLOW_RESULTS) $(FLOW_WORK)/logs/$(FLOW_RESULTS)

# REAL-NUMBER MODEL
# The model's own tests run with the unit tests. The echo and sine records take their parameters
# from a finished model bench run at tt, by default the one of the last sign-off run. The echo
# record needs matplotlib.
ECHO_PARAMS ?= build/signoff/echo_comp/spec/model/tt/ec_model.params

.PHONY: echo-record sine-record
echo-record:
	python3 model/echo_record.py $(ECHO_PARAMS) 12 doc/echo_record.png

# The two sines of the sine bench and a grid of sine records, into a table in doc/.
sine-record:
	python3 model/sine_record.py $(ECHO_PARAMS) doc/sine_record.rst
