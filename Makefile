# rovstep and rovphase build and checks

export PDK := ihp-sg13g2
# The package of this tree, whichever copy pip last installed. The planted
# faults build in copies of the project, so no build step reinstalls it.
export PYTHONPATH := $(CURDIR)/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bit_2db bit_1db bit_0p5db bit_4db driver_slice \
            bit_22p5deg bit_180deg bit_11p25deg bit_90deg bit_45deg
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCH    ?= sparams
CORNER   ?= tt
# the five locked corners, and the crossings of transistors against passives that they leave out
CORNERS   := tt,ss_hot,ff_cold,ss_cold,ss_bcs_cold
comma := ,
CROSSINGS := ff_lowv_hot_bcs,ff_lowv_hot_wcs,ff_wcs_hot,ff_wcs_cold,ss_bcs_hot

.PHONY: all setup netlists layout extracted test check sim bits clean

all: netlists ctrl layout extracted

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem, so make one first.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlists $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The serial interface mapped by Yosys on the kit's typical Liberty, then written
# as a subcircuit of the kit's cells for the benches (python/rovstep/gates.py).
STDCELL       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_TYP   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
.PHONY: ctrl
ctrl: build/ctrl/rovstep_ctrl.spice

YOSYS_CTRL := read_slang rtl/rovstep_ctrl.sv; synth -top rovstep_ctrl -flatten; \
    dfflibmap -liberty $(STDCELL_TYP); abc -liberty $(STDCELL_TYP); opt_clean; \
    stat -liberty $(STDCELL_TYP); write_verilog -noattr build/ctrl/rovstep_ctrl.v
build/ctrl/rovstep_ctrl.json: rtl/rovstep_ctrl.sv
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -p '$(YOSYS_CTRL); write_json $@'

build/ctrl/rovstep_ctrl.spice: build/ctrl/rovstep_ctrl.json python/rovstep/gates.py
	python3 -m rovstep.gates $< $(STDCELL_SPICE) $@ --top rovstep_ctrl

# The interface's Icarus bench and its run through the stock OpenROAD flow,
# each in its own folder under build/, their figures kept under runs/.
.PHONY: tb flow
tb:
	@mkdir -p runs/ctrl
	{ echo "$$ python3 tools/ctrl_tb.py --out build/tb"; python3 tools/ctrl_tb.py --out build/tb; } > runs/ctrl/tb.txt

flow:
	@mkdir -p runs/ctrl
	rm -rf build/flow
	{ echo "$$ python3 tools/ctrl_flow.py --out build/flow"; python3 tools/ctrl_flow.py --out build/flow; } > runs/ctrl/flow.txt

# The layout script reads every device size from the leaf netlists. The kit's PCell
# library writes and deletes one fixed file in Python's temporary folder as it loads,
# so every KLayout run gets a folder of its own under build/: builds of several
# copies at once (the faults check) would otherwise race on that file.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_TMP  := $(CURDIR)/build/tmp/klayout
KLAYOUT      := TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout
CORES := rovstep_core rovphase_core
layout: $(CORES:%=build/gds/%.gds)

build/gds/rovstep_core.gds: layout/rovstep_core.py layout/drawing.py layout/driver_slice.py layout/netlist.py \
    cells/rovstep_core.spice $(NETLISTS)
build/gds/rovphase_core.gds: layout/rovphase_core.py layout/drawing.py layout/driver_slice.py layout/netlist.py \
    cells/rovphase_core.spice $(NETLISTS)
build/gds/%.gds:
	@mkdir -p build/gds $(KLAYOUT_TMP)
	$(KLAYOUT) -zz -r layout/$*.py

# Magic's extraction, matched to the schematic by signoff, then its single-finger
# transistors merged back into the kit's multi-finger devices (python/rovstep/fingers.py).
extracted: $(CORES:%=build/extracted/%_merged.spice)

# rovphase_core's configuration signs off on the merged netlist, so its extraction
# is asked for Magic's own.
EXTRACT_VARS_rovphase_core := -D core_extracted=
build/extracted/%_merged.spice: build/gds/%.gds python/rovstep/fingers.py
	signoff extract signoff/$*.toml $(EXTRACT_VARS_$*) $*
	python3 -m rovstep.fingers build/extracted/$*.spice $@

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

test: setup layout
	python3 -m pytest tests -q

check: netlists ctrl layout extracted test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

sim: setup netlists ctrl extracted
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
	@# A row missed on the schematic (the bits are sized on the extraction) is recorded
	@# with its exit status, and the extracted run still follows.
	-{ echo "$$ $(CROSSINGS_SCHEMATIC)"; $(CROSSINGS_SCHEMATIC); echo "exit status $$?"; } > runs/crossings/schematic.txt
	{ echo "$$ $(CROSSINGS_EXTRACTED)"; $(CROSSINGS_EXTRACTED); } > runs/crossings/extracted.txt

# The model's Monte Carlo yield at the five corners: sections at nominal and with
# 30 fixed-seed mismatch samples, 10,000 model samples each, beside the whole
# macro's 30 samples at ss_cold. Kept under runs/yield with the commands.
.PHONY: yield
YIELD_NOMINAL := signoff sim signoff/rovstep.toml sections --corner $(CORNERS) -j 5 --out build/yield/nominal
YIELD_MISMATCH := signoff sim signoff/rovstep.toml sections --corner $(CORNERS) --samples 30 -j 8 --out build/yield/mismatch
YIELD_WHOLE := signoff sim signoff/rovstep.toml sparams --corner ss_cold --samples 30 -j 8 --out build/yield/whole
YIELD_MODEL := python3 -m rovstep yield --nominal build/yield/nominal/spec/sections \
    --mismatch build/yield/mismatch/spec/sections --draws 10000 --seed 1
yield: setup netlists extracted
	@mkdir -p runs/yield
	rm -rf build/yield
	{ for command in "$(YIELD_NOMINAL)" "$(YIELD_MISMATCH)" "$(YIELD_WHOLE)"; do \
	    echo "$$ $$command"; $$command || exit 1; done; } > runs/yield/runs.txt
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	    command="$(YIELD_MODEL) --corner $$corner"; \
	    [ $$corner = ss_cold ] && command="$$command --whole build/yield/whole/spec/sparams"; \
	    echo "$$command > runs/yield/$$corner.txt"; \
	    { echo "$$ $$command"; $$command; } > runs/yield/$$corner.txt || exit 1; \
	done

# The whole macro driven through the serial interface at the five corners, kept
# under runs/ with the command. CI runs it at one corner only, because each run
# takes a quarter of an hour.
.PHONY: serial
SERIAL_COMMAND := signoff sim signoff/rovstep.toml serial --corner $(CORNERS) -j 5 --out build/serial
serial: setup netlists ctrl extracted
	@mkdir -p runs/serial
	rm -rf build/serial
	{ echo "$$ $(SERIAL_COMMAND)"; $(SERIAL_COMMAND); } > runs/serial/serial.txt
	cp build/serial/spec/table.md build/serial/spec/values.csv runs/serial/

# Datasheet plots from a sign-off run folder and the yield records, and sparams
# on the extracted core without its phase-correction branches. The second runs
# ngspice on the sign-off run's own sparams decks, because signoff sim refuses
# a core that no longer matches its schematic.
.PHONY: datasheet uncorrected
SIGNOFF_RUN ?= build/signoff/rovstep/spec
UNCORRECTED_COMMAND := python3 tools/uncorrected.py --run $(SIGNOFF_RUN) --out build/datasheet/uncorrected
uncorrected: setup extracted
	@mkdir -p runs/uncorrected
	{ echo "$$ $(UNCORRECTED_COMMAND)"; $(UNCORRECTED_COMMAND); } > runs/uncorrected/sparams.txt

# sparams on the extracted core with each bit's RF ground estimate at 0, 0.5, 1 and 2 times
# its value (the sparams deck's ground parameter), kept under runs/ with the command.
.PHONY: ground
GROUND_COMMAND := signoff sim signoff/rovstep.toml sparams --corner $(CORNERS) --at ground=0,0.5,1,2 --samples 0 -j 8 --out build/ground
ground: setup netlists extracted
	@mkdir -p runs/ground
	rm -rf build/ground
	{ echo "$$ $(GROUND_COMMAND)"; $(GROUND_COMMAND); } > runs/ground/sweep.txt

# rovphase's bits alone at the capacitor corners (typical transistors, cap_cmim at
# 0.9 and 1.1 of typical) and at the five corners, and sparams with every coil
# at 0.95 and 1.05 of its value, kept under runs/phase with their commands.
# PHASE_JOBS caps the runs at once on a shared machine.
.PHONY: phase-bits phase-coils
PHASE_JOBS ?= 8
PHASE_BITS_COMMAND := signoff sim signoff/crossings/phase_caps.toml bits --corner $(CORNERS),tt_cap_bcs,tt_cap_wcs --samples 0 -j $(PHASE_JOBS) --out build/phase/bits
phase-bits: setup netlists
	@mkdir -p runs/phase
	rm -rf build/phase/bits
	{ echo "$$ $(PHASE_BITS_COMMAND)"; $(PHASE_BITS_COMMAND); } > runs/phase/bits.txt
	@# the summary line above is cut short, so every figure follows, corner by corner
	for corner in $(subst $(comma), ,$(CORNERS)) tt_cap_bcs tt_cap_wcs; do \
	    echo "== $$corner"; grep -E '^[a-z0-9_]+ = ' build/phase/bits/spec/bits/$$corner/run.log; \
	done >> runs/phase/bits.txt

PHASE_COILS_COMMAND := signoff sim signoff/rovphase.toml sparams --corner tt,ss_bcs_cold --at coils=0.95,1,1.05 --samples 0 -j $(PHASE_JOBS) --out build/phase/coils
phase-coils: setup netlists
	@mkdir -p runs/phase
	rm -rf build/phase/coils
	{ echo "$$ $(PHASE_COILS_COMMAND)"; $(PHASE_COILS_COMMAND); } > runs/phase/coils.txt

# rovphase's shortest benches (sparams, pd) at the five corners and at the
# crossings that they leave out, on the schematic and on the extracted core,
# kept under runs/phase with their commands. Not run in CI. A missed row is
# recorded with its exit status.
.PHONY: phase-crossings
PHASE_CROSSINGS := ss_bcs_hot,ff_bcs_hot,ff_wcs_cold,ff_wcs_hot,ff_lowv_hot_bcs,ff_lowv_hot_wcs,sf_bcs_cold,sf_wcs_hot,fs_bcs_cold,fs_wcs_hot
PHASE_CROSSINGS_SCHEMATIC := signoff sim signoff/crossings/phase_crossings.toml sparams pd --corner $(CORNERS),$(PHASE_CROSSINGS) --schematic --samples 0 -j $(PHASE_JOBS) --out build/phase/crossings/schematic
PHASE_CROSSINGS_EXTRACTED := signoff sim signoff/crossings/phase_crossings.toml sparams pd --corner $(CORNERS),$(PHASE_CROSSINGS) --samples 0 -j $(PHASE_JOBS) --out build/phase/crossings/extracted
phase-crossings: setup netlists extracted
	@mkdir -p runs/phase
	rm -rf build/phase/crossings
	-{ echo "$$ $(PHASE_CROSSINGS_SCHEMATIC)"; $(PHASE_CROSSINGS_SCHEMATIC); echo "exit status $$?"; } > runs/phase/crossings_schematic.txt
	-{ echo "$$ $(PHASE_CROSSINGS_EXTRACTED)"; $(PHASE_CROSSINGS_EXTRACTED); echo "exit status $$?"; } > runs/phase/crossings_extracted.txt

# Every transient bench of both macros at tt, at the sign-off reltol of 1e-3
# and again at 1e-4, kept under runs/convergence with the commands. The idle,
# p1db and serial decks set 1e-4 themselves and are left out.
.PHONY: convergence
STEP_TRANSIENTS := states wakeup wakeup_ac carry_major
PHASE_TRANSIENTS := states pd wakeup
convergence: setup netlists ctrl extracted
	@mkdir -p runs/convergence
	rm -rf build/convergence
	{ for reltol in 1e-3 1e-4; do \
	    command="signoff sim signoff/rovstep.toml $(STEP_TRANSIENTS) --corner tt -D reltol=$$reltol -j 8 --out build/convergence/rovstep_$$reltol"; \
	    echo "$$ $$command"; $$command || exit 1; \
	    command="signoff sim signoff/rovphase.toml $(PHASE_TRANSIENTS) --corner tt -D reltol=$$reltol -j 8 --out build/convergence/rovphase_$$reltol"; \
	    echo "$$ $$command"; $$command || exit 1; \
	done; } > runs/convergence/tt.txt

datasheet: setup
	python3 tools/datasheet.py --run $(SIGNOFF_RUN) --uncorrected build/datasheet/uncorrected \
	    --yield-records runs/yield --out doc/img

clean:
	rm -rf build
