CELLS := bias_core mirror_n mirror_p decap_n decap_p test_mux sense_res comparator_p comparator_n
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists cosim layout main crossings test unit signoff clean
all: netlists cosim layout

netlists: $(NETLISTS)

# xschem exits without a netlist when its user folder is missing
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@

# each script runs in its own folder, so kit cells of two scripts never race
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >../$*.log 2>&1 || { tail -20 ../$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

cosim: build/cosim/megmira_seq.vvp

build/cosim/megmira_seq.vvp: rtl/megmira_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s megmira_seq_cosim -o $@ $<

main: all
	signoff sim signoff/megmira.toml main --corner tt

crossings: all
	bash benches/crossings.sh

# datasheet plots, outside ci; they need python3 -m pip install matplotlib
.PHONY: plots
plots: all
	python3 doc/plots/plots.py run
	python3 doc/plots/plots.py draw

unit: all
	bash tests/run

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: all unit signoff

clean:
	rm -rf build
