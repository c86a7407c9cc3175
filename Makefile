CELLS := bias_core mirror_n mirror_p decap_n decap_p test_mux sense_res comparator_p comparator_n ref_check control_filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
REFERENCES := build/xschem/decap_n_reference.spice build/xschem/decap_p_reference.spice build/xschem/sense_res_reference.spice build/xschem/control_filter_reference.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl layout/%_parts.tcl,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists cosim layout main crossings test unit signoff clean
all: netlists cosim layout

netlists: $(NETLISTS) $(REFERENCES)

# xschem exits without a netlist when its user folder is missing
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@

# a drawn block's own schematic under another name, for benches that compare its extraction with it
build/xschem/%_reference.spice: build/xschem/%.spice
	sed -e 's/^\*\*\.subckt $* /.subckt $*_reference /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< >$@

# each script runs in its own folder, so kit cells of two scripts never race
layout: $(LAYOUTS)

build/layout/comparator_n.gds build/layout/comparator_p.gds: layout/comparator_parts.tcl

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

# configurations side by side: the whole macro, whose benches and faults take longest, on
# every core, and beside it one run at a time of the open reference and then the manual walk
# at the same priority. signoff stops an ngspice run after 30 minutes by the clock, and the
# macro can fill every core for most of that, so a run of minutes at the lowest priority
# would not finish. ref_check with its mismatch samples and the other drawn blocks, whose
# runs are short, go at a priority 10 below, a tenth of a busy core each. the results
# tables of the documents must equal this run
BESIDE := $(filter $(CONFIGS),signoff/ref_ok_open.toml signoff/walk.toml)
LOWER := $(filter $(CONFIGS),signoff/ref_check.toml)
LEAVES := $(filter-out signoff/megmira.toml $(BESIDE) $(LOWER),$(CONFIGS))

signoff: all
	@mkdir -p build/logs; \
	run() { start=$$(date +%s); signoff run $$1 -j $$2 > build/logs/$$(basename $$1 .toml).log 2>&1; \
	  status=$$?; echo "$$(basename $$1 .toml): $$(( $$(date +%s) - start )) s, exit $$status" \
	    >> build/logs/$$(basename $$1 .toml).log; return $$status; }; \
	lower() { renice -n $$1 -p $$(sh -c 'echo $$PPID') >/dev/null; }; \
	pids=""; \
	( run signoff/megmira.toml $$(nproc) ) & pids="$$pids $$!"; \
	( status=0; for config in $(BESIDE); do run $$config 1 || status=1; done; exit $$status ) & pids="$$pids $$!"; \
	for config in $(LOWER); do ( lower 10; run $$config 3 ) & pids="$$pids $$!"; done; \
	( lower 10; status=0; for config in $(LEAVES); do run $$config 1 || status=1; done; exit $$status ) & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== results tables"; python3 doc/tables.py check || status=1; \
	exit $$status

test: all unit signoff

clean:
	rm -rf build
