# rovstep build and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bit_2db bit_1db bit_0p5db bit_4db driver_slice
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCH    ?= sparams
CORNER   ?= tt
# the five locked corners, and the crossings of transistors against passives that they leave out
CORNERS   := tt,ss_hot,ff_cold,ss_cold,ss_bcs_cold
CROSSINGS := ff_lowv_hot_bcs,ff_lowv_hot_wcs,ff_wcs_hot,ff_wcs_cold,ss_bcs_hot

.PHONY: all setup netlists layout extracted test check sim bits clean

all: netlists layout extracted

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem, so make one first.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The layout script reads every device size from the leaf netlists.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/rovstep_core.gds

build/gds/rovstep_core.gds: $(wildcard layout/*.py) $(NETLISTS)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/rovstep_core.py

# Magic's extraction, matched to the schematic by signoff, then its single-finger
# transistors merged back into the kit's multi-finger devices (python/rovstep/fingers.py).
extracted: build/extracted/rovstep_core_merged.spice

build/extracted/rovstep_core_merged.spice: build/gds/rovstep_core.gds python/rovstep/fingers.py | setup
	signoff extract signoff/rovstep_core.toml rovstep_core
	python3 -m rovstep.fingers build/extracted/rovstep_core.spice $@

# sparams at the five corners on the merged and on Magic's single-finger netlist, kept under runs/.
.PHONY: fingers
FINGERS_MERGED := signoff sim signoff/rovstep.toml sparams --corner $(CORNERS) -j 8 --out build/fingers/merged
FINGERS_SPLIT := signoff sim signoff/rovstep.toml sparams --corner $(CORNERS) -j 8 -D core_netlist=rovstep_core.spice --out build/fingers/split
fingers: setup netlists extracted
	@mkdir -p runs/extracted
	rm -rf build/fingers
	{ echo "$$ $(FINGERS_MERGED)"; $(FINGERS_MERGED); echo "$$ $(FINGERS_SPLIT)"; $(FINGERS_SPLIT); } > runs/extracted/fingers.txt

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	@touch $@

test: setup
	python3 -m pytest tests -q

check: netlists layout extracted test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

sim: setup netlists extracted
	signoff sim signoff/rovstep.toml $(BENCH) --corner $(CORNER)

# Each bit alone at the five corners, kept under runs/ with its command.
BITS_COMMAND := signoff sim signoff/rovstep.toml bits --corner ff_cold,tt,ss_hot,ss_cold,ss_bcs_cold --out build/bits
bits: netlists
	@mkdir -p runs/bits
	rm -rf build/bits
	{ echo "$$ $(BITS_COMMAND)"; $(BITS_COMMAND); } > runs/bits/bits.txt

# Bits, driver slice and sparams at the crossings of transistors against
# passives and at the five corners beside them, kept under runs/ with their
# commands. Not run in CI. The bits and driver_slice decks hold schematic
# leaves; sparams runs once on the schematic and once on the extracted core.
.PHONY: crossings
POINTS := $(CORNERS),$(CROSSINGS)
CROSSINGS_SCHEMATIC := signoff sim signoff/crossings/crossings.toml bits driver_slice sparams --corner $(POINTS) --schematic -j 8 --out build/crossings/schematic
CROSSINGS_EXTRACTED := signoff sim signoff/crossings/crossings.toml sparams --corner $(POINTS) -j 8 --out build/crossings/extracted
crossings: setup netlists extracted
	@mkdir -p runs/crossings
	rm -rf build/crossings
	{ echo "$$ $(CROSSINGS_SCHEMATIC)"; $(CROSSINGS_SCHEMATIC); } > runs/crossings/schematic.txt
	{ echo "$$ $(CROSSINGS_EXTRACTED)"; $(CROSSINGS_EXTRACTED); } > runs/crossings/extracted.txt

clean:
	rm -rf build
