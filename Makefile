# rovstep build and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bit_2db bit_1db bit_0p5db bit_4db driver_slice
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCH    ?= sparams
CORNER   ?= tt

.PHONY: all setup netlists test check sim bits clean

all: netlists

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem, so make one first.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	@touch $@

test: setup
	python3 -m pytest tests -q

check: netlists test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

sim: setup netlists
	signoff sim signoff/rovstep.toml $(BENCH) --corner $(CORNER)

# Each bit alone at the four corners, kept under runs/ with its command.
BITS_COMMAND := signoff sim signoff/rovstep.toml bits --corner ff_cold,tt,ss_hot,ss_cold --out build/bits
bits: netlists
	@mkdir -p runs/bits
	rm -rf build/bits
	{ echo "$$ $(BITS_COMMAND)"; $(BITS_COMMAND); } > runs/bits/bits.txt

clean:
	rm -rf build
