# wisp: build, tests and sign-off. Run from the project's root.
#   make            build everything from source: the control logic (Yosys onto
#                   sky130_fd_sc_hd, then SPICE) and the generated netlists and stimuli
#   make test       the project's own tests: measurements and the core's capacitance reader
#                   (unittest, tests/test_*.py), the control logic's and the trim search's
#                   benches in Icarus (rtl/rules.mk), the
#                   SPICE converter (tests/rtl), and generated files up to date
#   make signoff    signoff run on every configuration in signoff/ (an hour or more; -j as
#                   many runs as cores and memory allow)
#   make check      all of the above, then the open items (signoff/pending): what CI runs
#   make pattern    the main job: the pattern write/read at typical, with the write-energy
#                   ratio (two benches at tt, through signoff sim)
#   make droop-rate outside CI: how fast parked bit lines move (one array quarter), at every
#                   corner; figures in build/droop-rate/CORNER.log (recorded in doc/)
#   make age        outside CI: the age timer wisp_age alone, at every corner
#   make mismatch-corners  outside CI: rw_mismatch, 20 samples, at ss and fs (doc/mismatch.md)
#   make crossings  outside CI: each block's shortest bench at the crossings (doc/crossings.md)
#   make preset-ends  outside CI: the preset bench with tt, ss and ff devices at every end of
#                   VDD, VDDA and temperature (24 runs; doc/preset-ends.md)
#   make options-table  outside CI: CPU time and figures of the whole-macro benches under
#                   candidate ngspice option sets, against the decks as committed; runs in
#                   build/options/, table in doc/options.md (hours: two runs at a time)
#   make setup-hold outside CI: setup and hold times of the input pins (wisp_ctrl behind the
#                   macro's clock buffer, transistors) at ss and ff, both temperature ends;
#                   figures in build/setup-hold/*.out (recorded in doc/datasheet.md)
#   make leakage-codes  outside CI: standby's hold at every trim code at ff (datasheet)
#   make flow       the logic (wisp_ctrl and wisp_trim) through the kit's stock OpenROAD flow
#                   to a routed block, slow and fast corners, 5 % derate (flow/run.sh; runs in
#                   build/flow/, about 2.5 CPU-minutes; doc/flow.md). signoff's bench flow
#                   runs the same script
#   make layout     the drawn core: build/gds/wisp_crgroup.gds from layout/wisp_crgroup.py
#   make core-caps  extract the drawn core and print its line capacitance, the pairs'
#                   mismatch (limit 1 %) and the wire of every net
#   make layout-png doc/wisp_crgroup_layout.png, the datasheet's picture of the layout
.DEFAULT_GOAL := all
PYTHON ?= python3
# signoff's parallel runs: one a core, but no more than memory holds. A whole-macro deck
# takes 3.4 GB in ngspice (about 0.73 MB a kit transistor, 4 700 of them: design notes),
# so each run is given 3.8 GB of what the machine has free.
CORES    := $(shell nproc)
MEM_JOBS := $(shell awk '/^MemAvailable:/ {n = int($$2 / 3800000); print (n < 1 ? 1 : n)}' /proc/meminfo)
JOBS     ?= $(shell echo $$(( $(CORES) < $(MEM_JOBS) ? $(CORES) : $(MEM_JOBS) )))

include rtl/rules.mk

# the layout generator needs Python with the klayout module (and Magic on the PATH)
LAYOUT_PY ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)

.PHONY: flow all netlists stimuli test regen-check signoff check pattern droop-rate age options-table mismatch-corners crossings preset-ends clean layout core-caps layout-png setup-hold leakage-codes

all: rtl netlists stimuli layout

# always rerun: each run starts from an empty build/flow/wisp_logic
flow:
	sh flow/run.sh

# always rerun (about a second): the GDS follows the script and the schematic
layout:
	$(LAYOUT_PY) layout/wisp_crgroup.py

core-caps: layout
	signoff extract signoff/wisp_core.toml wisp_crgroup
	$(PYTHON) layout/core_caps.py

layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/gds/wisp_crgroup.gds -rd png=doc/wisp_crgroup_layout.png

netlists: netlist/wisp.spice netlist/wisp_array.spice netlist/wisp_slice.spice netlist/wisp_presetslice.spice
netlist/wisp.spice netlist/wisp_array.spice netlist/wisp_slice.spice netlist/wisp_presetslice.spice: netlist/make_netlists.py
	$(PYTHON) netlist/make_netlists.py

stimuli: benches/stimulus.py benches/bias_load.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/bias_load.py

# generated files are committed: regenerating them must change nothing
regen-check:
	$(PYTHON) netlist/make_netlists.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/bias_load.py
	$(PYTHON) tests/rtl/gen_trim_maps.py
	git diff --exit-code -- netlist benches/stim tests/cases/trim_maps

# tests/test_*.py only: discover does not enter tests/rtl (no __init__.py), which
# rtl-converter-test runs on its own
test: all regen-check rtl-test
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: all
	mkdir -p build
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  signoff run $$cfg -j $(JOBS) | tee build/signoff-$$(basename $$cfg .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$cfg .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; \
	done

check: test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

pattern: all
	signoff sim signoff/wisp.toml rw_pattern write_energy --corner tt

# one ngspice run at a time (droop_rate: the quarter's 400 kit transistors and four column
# muxes' 336, about 0.54 GB at the 0.73 MB a transistor of the design notes); each corner
# keeps its log, and a run that fails stops the target
AGE_CORNERS := ff tt ss sf fs
droop-rate: netlists
	mkdir -p build/droop-rate
	@set -e; for c in $(AGE_CORNERS); do \
	  log=build/droop-rate/$$c.log; \
	  signoff sim signoff/wisp.toml droop_rate --corner $$c -j 1 --out build/droop-rate/sim-$$c \
	    > $$log 2>&1 || { cat $$log; exit 1; }; cat $$log; \
	done

age:
	mkdir -p build/age
	@set -e; for c in $(AGE_CORNERS); do \
	  log=build/age/$$c.log; \
	  signoff sim signoff/wisp.toml age --corner $$c -j 1 --out build/age/sim-$$c \
	    > $$log 2>&1 || { cat $$log; exit 1; }; cat $$log; \
	done

# rw_mismatch (the row function_mismatch's bench, 20 fixed-seed samples) at the slow and the
# writeability corners, outside CI: its results are recorded in doc/mismatch.md
mismatch-corners: all
	mkdir -p build/mismatch
	@for c in ss fs; do \
	  log=build/mismatch/$$c.log; \
	  signoff sim signoff/wisp.toml rw_mismatch --corner $$c --samples 20 -j $(JOBS) \
	    --out build/mismatch/sim-$$c > $$log 2>&1; cat $$log; \
	done

# each block's shortest bench once at the crossings of the specification's ranges (corners in
# benches/crossings/crossings.toml), outside CI; results recorded in doc/crossings.md
CROSS_CORNERS := ss_hi,ff_lo,ss_rclo,ff_rchi
CROSS_BENCHES := sa stability preset phase_gaps cell_write
crossings: all
	mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do \
	  log=build/crossings/$$b.log; \
	  signoff sim benches/crossings/crossings.toml $$b --corner $(CROSS_CORNERS) -j $(JOBS) \
	    --out build/crossings/sim-$$b > $$log 2>&1; cat $$log; \
	done
# the preset bench (benches/preset.sp: presets after reset, a read, a full-swing write and aged)
# with tt, ss and ff devices (the lock's res and cap with each) at both ends of VDD, VDDA and
# temperature, outside CI; results recorded in doc/preset-ends.md
preset-ends: all
	mkdir -p build/preset-ends
	signoff sim signoff/wisp.toml preset --corner tt,ss,ff --at vdd=1.71,1.89 --at vdda=1.30,1.40 \
	  --at temp=-40,85 -j $(JOBS) --out build/preset-ends/sim > build/preset-ends/preset.log 2>&1; \
	  status=$$?; cat build/preset-ends/preset.log; exit $$status
# whole-macro runs, at most three at once and only while 8 GB stay free (the script waits);
# a run with a result in build/options/ is not run again
options-table: all
	$(PYTHON) benches/options_table.py --jobs 2

clean:
	rm -rf build

# setup and hold at the slow and fast corners, both ends of the temperature range, at the supply
# that is worst for each (1.71 V slow, 1.89 V fast); four runs at a time (each about 8 CPU-min)
SETUP_HOLD_RUNS := ss:-40:1.71 ss:85:1.71 ff:-40:1.89 ff:85:1.89
setup-hold: rtl
	mkdir -p build/setup-hold
	@for r in $(SETUP_HOLD_RUNS); do \
	  set -- $$(echo $$r | tr : ' '); \
	  $(PYTHON) benches/setup_hold.py $$1 $$2 $$3 > build/setup-hold/$$1_$$2.out 2>&1 & \
	done; wait; fail=0; \
	for r in $(SETUP_HOLD_RUNS); do \
	  set -- $$(echo $$r | tr : ' '); cat build/setup-hold/$$1_$$2.out; \
	  grep -q '_hold_ns' build/setup-hold/$$1_$$2.out || fail=1; \
	done; exit $$fail

leakage-codes: all
	mkdir -p build/leakage-codes
	signoff sim signoff/wisp.toml leakage_codes --corner ff -j 1 --out build/leakage-codes/sim-ff \
	  > build/leakage-codes/ff.log 2>&1 || { cat build/leakage-codes/ff.log; exit 1; }
	cat build/leakage-codes/ff.log
