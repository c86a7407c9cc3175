CELLS := bias_core mirror_n mirror_p decap_n decap_p test_mux sense_res comparator_p comparator_n
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim main test unit signoff clean
all: netlists cosim

netlists: $(NETLISTS)

# xschem exits without a netlist when its user folder is missing
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@

cosim: build/cosim/megmira_seq.vvp

build/cosim/megmira_seq.vvp: rtl/megmira_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s megmira_seq_cosim -o $@ $<

main: all
	signoff sim signoff/megmira.toml main --corner tt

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
