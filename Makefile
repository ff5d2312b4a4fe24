# rovstep build and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bit_2db bit_1db bit_0p5db bit_4db driver_slice
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCH    ?= sparams
CORNER   ?= tt

.PHONY: all netlists test check sim clean

all: netlists

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem, so make one first.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	python3 -m pytest tests -q

check: netlists test
	@for config in signoff/rovstep.toml; do signoff run $$config || exit 1; done

sim: netlists
	signoff sim signoff/rovstep.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
