# rtl/rules.mk: the control logic wisp_ctrl, from SystemVerilog to kit cells to SPICE.
# Run from the project root (the top Makefile includes this file):
#   make -f rtl/rules.mk rtl        Yosys onto sky130_fd_sc_hd (tt Liberty), then SPICE:
#                                   build/rtl/wisp_ctrl.v, .json, .spice, .stat
#   make -f rtl/rules.mk rtl-test   lint; the self-checking bench on the RTL and on the
#                                   gate-level netlist; the bench against planted mutants
#                                   (each must fail); the SPICE converter's tests
#   make -f rtl/rules.mk rtl-figures both benches' figures, for a sign-off command bench
#   make -f rtl/rules.mk rtl-timing  clock-to-output delays on the kit's transistors at tt
#                                   27 C 1.8 V, ss -40 C 1.71 V and ss 85 C 1.71 V (three
#                                   ngspice runs, one after another, about 4 minutes each)
#   make -f rtl/rules.mk rtl-trim   the trim search wisp_trim onto sky130_fd_sc_hd (tt Liberty):
#                                   build/rtl/wisp_trim.v, .json, .stat (part of rtl)
#   make -f rtl/rules.mk trim-test  lint; the search's bench around the model (RTL and gate
#                                   level, about 40 s each, run side by side); the reset test
#                                   (RTL and gate level); the bench against planted mutants
#   make -f rtl/rules.mk trim-figures  the search bench's figures (sign-off bench trim_search)
#   make -f rtl/rules.mk trim-reset-figures  the reset test's figures (sign-off bench logic_reset)
# Needs PDK_ROOT, yosys, iverilog/vvp, verilator, python3. A missing kit file fails the build.

RTL_KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_LIB      := $(RTL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_KIT_SPI  := $(RTL_KIT)/spice/sky130_fd_sc_hd.spice
RTL_KIT_V    := $(RTL_KIT)/verilog/primitives.v $(RTL_KIT)/verilog/sky130_fd_sc_hd.v
RTL_OUT      := build/rtl
# bench and mutant outputs: point them elsewhere (RTL_SIM=..., RTL_MUT=...) for runs in parallel
RTL_SIM      ?= build/rtl/sim
RTL_MUT      ?= build/rtl/mutants
RTL_YOSYS    ?= yosys
RTL_PYTHON   ?= python3
RTL_IVERILOG ?= iverilog -g2012
RTL_VVP      ?= vvp -n
RTL_TB       := tests/rtl/tb_wisp_ctrl.sv

.PHONY: rtl-trim trim-test trim-lint trim-bench trim-reset trim-figures trim-reset-figures trim-mutants
.PHONY: rtl rtl-test rtl-lint rtl-bench rtl-bench-gl rtl-figures rtl-mutants rtl-converter-test rtl-timing rtl-clean

rtl: $(RTL_OUT)/wisp_ctrl.spice rtl-trim

# Yosys's abc hangs when TERM is unset and TMPDIR is long
$(RTL_OUT)/wisp_ctrl.json: rtl/wisp_ctrl.sv rtl/synth.tcl $(RTL_LIB)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(RTL_OUT)
	rm -f $@ $(RTL_OUT)/wisp_ctrl.v
	TMPDIR=/tmp TERM=$${TERM:-dumb} $(RTL_YOSYS) -q -l $(RTL_OUT)/synth.log -c rtl/synth.tcl
	test -s $@ && test -s $(RTL_OUT)/wisp_ctrl.v

$(RTL_OUT)/wisp_ctrl.v: $(RTL_OUT)/wisp_ctrl.json

$(RTL_OUT)/wisp_ctrl.spice: $(RTL_OUT)/wisp_ctrl.json rtl/spice_netlist.py $(RTL_KIT_SPI)
	$(RTL_PYTHON) rtl/spice_netlist.py --json $< --top wisp_ctrl --kit $(RTL_KIT_SPI) \
	  --source rtl/wisp_ctrl.sv --out $@

rtl-test: rtl-lint rtl-bench rtl-bench-gl rtl-mutants rtl-converter-test trim-test

# two modules in one file (the clock gate lives with its only user): DECLFILENAME off
rtl-lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module wisp_ctrl rtl/wisp_ctrl.sv

# The bench, on the RTL and (with the kit's functional cell models) on the synthesised
# netlist. It prints checks, unknown_outputs and failures, and exits non-zero ($fatal) on a
# failure; rtl-bench and rtl-bench-gl fail then too. rtl-figures runs both and prints
# their figures for a sign-off command bench, failing only when a bench could not run (a
# compile error, no figures), so that a failing design is judged by its rows.
$(RTL_SIM)/tb_rtl.vvp: $(RTL_TB) rtl/wisp_ctrl.sv
	mkdir -p $(RTL_SIM)
	$(RTL_IVERILOG) -o $@ $(RTL_TB) rtl/wisp_ctrl.sv

$(RTL_SIM)/tb_gl.vvp: $(RTL_TB) $(RTL_OUT)/wisp_ctrl.v
	mkdir -p $(RTL_SIM)
	$(RTL_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(RTL_TB) $(RTL_OUT)/wisp_ctrl.v $(RTL_KIT_V)

rtl-bench: $(RTL_SIM)/tb_rtl.vvp
rtl-bench-gl: $(RTL_SIM)/tb_gl.vvp
rtl-bench rtl-bench-gl:
	$(RTL_VVP) $< > $(<:.vvp=.log) || { tail -30 $(<:.vvp=.log); exit 1; }
	grep -E '^(checks|cases|unknown_outputs|failures)' $(<:.vvp=.log)
	grep -qx 'failures = 0' $(<:.vvp=.log) && grep -qx 'unknown_outputs = 0' $(<:.vvp=.log)

rtl-figures: $(RTL_SIM)/tb_rtl.vvp $(RTL_SIM)/tb_gl.vvp
	@for b in tb_rtl tb_gl; do \
	  $(RTL_VVP) $(RTL_SIM)/$$b.vvp > $(RTL_SIM)/$$b.log 2>&1; \
	  grep -q '^failures = [0-9]' $(RTL_SIM)/$$b.log || { tail -30 $(RTL_SIM)/$$b.log; echo "$$b did not run" >&2; exit 1; }; \
	  echo "$$b:"; grep -E '^(checks|unknown_outputs|failures) = ' $(RTL_SIM)/$$b.log; \
	done

# The bench against copies of the RTL with one slip each; every one must fail it.
#   noreset: crmode left out of the reset (WSEL unknown after reset: unknown_outputs > 0)
#   nomask:  the hold latches reset by RSTB instead of the first-access flag, so the
#            registers without reset reach RA, XD, CRW... (unknown_outputs > 0)
#   nohold:  the hold latches always transparent
#   tqwrite: TQ toggles on writes too
#   colmap:  the column address taken from ADDR[1:0], the row from ADDR[5:2]
RTL_MUTANTS := noreset nomask nohold tqwrite colmap
rtl-mutants: $(RTL_TB) rtl/wisp_ctrl.sv
	mkdir -p $(RTL_MUT)
	sed "/crmode   <= 1'b0;/d" rtl/wisp_ctrl.sv > $(RTL_MUT)/noreset.sv
	sed 's/if (!v_q)       held = /if (!RSTB)      held = /' rtl/wisp_ctrl.sv > $(RTL_MUT)/nomask.sv
	sed 's/else if (!HOLD) held = nxt;/else held = nxt;/' rtl/wisp_ctrl.sv > $(RTL_MUT)/nohold.sv
	sed 's/tq_q <= tq_q ^ (WEB \&\& !SLEEP);/tq_q <= tq_q ^ !SLEEP;/' rtl/wisp_ctrl.sv > $(RTL_MUT)/tqwrite.sv
	sed 's/a_q\[5:4\], a_q\[3:0\]}/a_q[1:0], a_q[5:2]}/' rtl/wisp_ctrl.sv > $(RTL_MUT)/colmap.sv
	@for m in $(RTL_MUTANTS); do \
	  if cmp -s rtl/wisp_ctrl.sv $(RTL_MUT)/$$m.sv; then echo "mutant $$m: the edit did not apply" >&2; exit 1; fi; \
	  $(RTL_IVERILOG) -o $(RTL_MUT)/$$m.vvp $(RTL_TB) $(RTL_MUT)/$$m.sv || exit 1; \
	  if $(RTL_VVP) $(RTL_MUT)/$$m.vvp > $(RTL_MUT)/$$m.log 2>&1; then \
	    echo "mutant $$m: the bench passed it" >&2; exit 1; fi; \
	  grep -q '^failures = [1-9]' $(RTL_MUT)/$$m.log || { echo "mutant $$m: no failure counted" >&2; exit 1; }; \
	  echo "mutant $$m: caught, $$(sed -n 's/^failures = //p' $(RTL_MUT)/$$m.log) failures, $$(sed -n 's/^unknown_outputs = //p' $(RTL_MUT)/$$m.log) unknown outputs"; \
	done
	grep -q '^unknown_outputs = [1-9]' $(RTL_MUT)/noreset.log
	grep -q '^unknown_outputs = [1-9]' $(RTL_MUT)/nomask.log

rtl-converter-test: $(RTL_OUT)/wisp_ctrl.spice
	$(RTL_PYTHON) -m unittest discover -s tests/rtl -p 'test_*.py'

rtl-timing: $(RTL_OUT)/wisp_ctrl.spice
	$(RTL_PYTHON) tests/rtl/ctrl_timing.py tt 27 1.8
	$(RTL_PYTHON) tests/rtl/ctrl_timing.py ss -40 1.71
	$(RTL_PYTHON) tests/rtl/ctrl_timing.py ss 85 1.71

rtl-clean:
	rm -rf $(RTL_OUT)

# ---- the trim search (rtl/wisp_trim.sv) and its benches around the model
# (model/wisp_model.sv). TRIM_SIM: where the benches run (a sign-off run points it at its
# own folder).
TRIM_SIM    ?= build/rtl/sim
TRIM_MAPS   := tests/cases/trim_maps/list.txt
TRIM_TB     := tests/rtl/tb_wisp_trim.sv
TRIM_RST_TB := tests/rtl/tb_wisp_trim_reset.sv
TRIM_MODEL  := model/wisp_model.sv model/wisp_energy.sv
TRIM_MUT    ?= build/rtl/mutants-trim

rtl-trim: $(RTL_OUT)/wisp_trim.v

$(RTL_OUT)/wisp_trim.json: rtl/wisp_trim.sv rtl/synth_trim.tcl $(RTL_LIB)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(RTL_OUT)
	rm -f $@ $(RTL_OUT)/wisp_trim.v
	TMPDIR=/tmp TERM=$${TERM:-dumb} $(RTL_YOSYS) -q -l $(RTL_OUT)/synth_trim.log -c rtl/synth_trim.tcl
	test -s $@ && test -s $(RTL_OUT)/wisp_trim.v

$(RTL_OUT)/wisp_trim.v: $(RTL_OUT)/wisp_trim.json

trim-test: trim-lint trim-bench trim-reset trim-mutants

trim-lint:
	verilator --lint-only -Wall --top-module wisp_trim rtl/wisp_trim.sv

$(TRIM_SIM)/tb_trim_rtl.vvp: $(TRIM_TB) rtl/wisp_trim.sv $(TRIM_MODEL)
	mkdir -p $(TRIM_SIM)
	$(RTL_IVERILOG) -o $@ $(TRIM_TB) rtl/wisp_trim.sv $(TRIM_MODEL)

$(TRIM_SIM)/tb_trim_gl.vvp: $(TRIM_TB) $(RTL_OUT)/wisp_trim.v $(TRIM_MODEL)
	mkdir -p $(TRIM_SIM)
	$(RTL_IVERILOG) -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(TRIM_TB) $(RTL_OUT)/wisp_trim.v $(TRIM_MODEL) $(RTL_KIT_V)

$(TRIM_SIM)/tb_trim_reset_rtl.vvp: $(TRIM_RST_TB) rtl/wisp_trim.sv
	mkdir -p $(TRIM_SIM)
	$(RTL_IVERILOG) -o $@ $(TRIM_RST_TB) rtl/wisp_trim.sv

$(TRIM_SIM)/tb_trim_reset_gl.vvp: $(TRIM_RST_TB) $(RTL_OUT)/wisp_trim.v
	mkdir -p $(TRIM_SIM)
	$(RTL_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(TRIM_RST_TB) $(RTL_OUT)/wisp_trim.v $(RTL_KIT_V)

# The search bench on the RTL and the gate level at once (two processes); each log is kept.
# trim-bench fails on any failure; trim-figures prints both benches' figures (each value is
# judged by sign-off) and fails only when a bench did not run (no figures printed).
TRIM_FIG := maps|misses|exact|failures|passes_mean|holds_mean|exhaustive_passes|exhaustive_holds
trim-bench trim-figures: $(TRIM_SIM)/tb_trim_rtl.vvp $(TRIM_SIM)/tb_trim_gl.vvp $(TRIM_MAPS)
	@for b in tb_trim_rtl tb_trim_gl; do \
	  ( $(RTL_VVP) $(TRIM_SIM)/$$b.vvp +maps=$(TRIM_MAPS) > $(TRIM_SIM)/$$b.log 2>&1; echo $$? > $(TRIM_SIM)/$$b.rc ) & \
	done; wait
	@for b in tb_trim_rtl tb_trim_gl; do \
	  grep -q '^trim_search.failures = [0-9]' $(TRIM_SIM)/$$b.log || { tail -30 $(TRIM_SIM)/$$b.log; echo "$$b did not run" >&2; exit 1; }; \
	done
	@for b in tb_trim_rtl tb_trim_gl; do \
	  echo "$$b:"; grep -E '^miss ' $(TRIM_SIM)/$$b.log || true; \
	  sed -nE 's/^trim_search\.($(TRIM_FIG)) = /\1 = /p' $(TRIM_SIM)/$$b.log; \
	done
	@if [ "$@" = trim-bench ]; then for b in tb_trim_rtl tb_trim_gl; do \
	  grep -qx 'trim_search.failures = 0' $(TRIM_SIM)/$$b.log && grep -qx '0' $(TRIM_SIM)/$$b.rc \
	    || { grep -E '^FAIL' $(TRIM_SIM)/$$b.log | head -20; echo "$$b failed" >&2; exit 1; }; \
	done; fi

trim-reset trim-reset-figures: $(TRIM_SIM)/tb_trim_reset_rtl.vvp $(TRIM_SIM)/tb_trim_reset_gl.vvp
	@for b in tb_trim_reset_rtl tb_trim_reset_gl; do \
	  $(RTL_VVP) $(TRIM_SIM)/$$b.vvp > $(TRIM_SIM)/$$b.log 2>&1; echo $$? > $(TRIM_SIM)/$$b.rc; \
	  grep -q '^logic_reset.unknown_outputs = [0-9]' $(TRIM_SIM)/$$b.log || { tail -30 $(TRIM_SIM)/$$b.log; echo "$$b did not run" >&2; exit 1; }; \
	  echo "$$b:"; sed -nE 's/^logic_reset\.(unknown_outputs|checks) = /\1 = /p' $(TRIM_SIM)/$$b.log; \
	  if [ "$@" = trim-reset ]; then grep -qx 'logic_reset.unknown_outputs = 0' $(TRIM_SIM)/$$b.log && grep -qx 0 $(TRIM_SIM)/$$b.rc \
	    || { echo "$$b failed" >&2; exit 1; }; fi; \
	done

# The benches against copies of the RTL with one slip each; every one must fail.
#   noreset: the address left out of the reset (ADDR unknown after reset: the reset test)
#   nodone:  done left out of the reset (the reset test)
#   noinv:   the inverse round never run (cells whose weak state is the checkerboard's value
#            are not seen: the search bench misses)
#   shorthold: a hold of 50 cycles (1 us: no settling, no decay; the search bench)
TRIM_MUTANTS := noreset nodone noinv shorthold
trim-mutants: $(TRIM_TB) $(TRIM_RST_TB) rtl/wisp_trim.sv $(TRIM_MODEL) $(TRIM_MAPS)
	mkdir -p $(TRIM_MUT)
	sed "0,/      addr    <= '0;/{/      addr    <= '0;/d}" rtl/wisp_trim.sv > $(TRIM_MUT)/noreset.sv
	sed "0,/      done    <= 1'b0;/{/      done    <= 1'b0;/d}" rtl/wisp_trim.sv > $(TRIM_MUT)/nodone.sv
	sed 's/if (!bad_now \&\& !inv) begin/if (1'"'"'b0) begin/' rtl/wisp_trim.sv > $(TRIM_MUT)/noinv.sv
	sed 's/parameter int HOLD_CYCLES = 1000,/parameter int HOLD_CYCLES = 50,/' rtl/wisp_trim.sv > $(TRIM_MUT)/shorthold.sv
	@for m in $(TRIM_MUTANTS); do \
	  if cmp -s rtl/wisp_trim.sv $(TRIM_MUT)/$$m.sv; then echo "mutant $$m: the edit did not apply" >&2; exit 1; fi; \
	done
	@for m in noreset nodone; do \
	  $(RTL_IVERILOG) -o $(TRIM_MUT)/$$m.vvp $(TRIM_RST_TB) $(TRIM_MUT)/$$m.sv || exit 1; \
	  if $(RTL_VVP) $(TRIM_MUT)/$$m.vvp > $(TRIM_MUT)/$$m.log 2>&1; then echo "mutant $$m: the reset test passed it" >&2; exit 1; fi; \
	  grep -q '^logic_reset.unknown_outputs = [1-9]' $(TRIM_MUT)/$$m.log || { echo "mutant $$m: no unknown output counted" >&2; exit 1; }; \
	  echo "mutant $$m: caught, $$(sed -n 's/^logic_reset.unknown_outputs = //p' $(TRIM_MUT)/$$m.log) unknown outputs"; \
	done
	@for m in noinv shorthold; do \
	  ( $(RTL_IVERILOG) -DMUTANT -o $(TRIM_MUT)/$$m.vvp $(TRIM_TB) $(TRIM_MUT)/$$m.sv $(TRIM_MODEL) && \
	    $(RTL_VVP) $(TRIM_MUT)/$$m.vvp +maps=$(TRIM_MAPS) > $(TRIM_MUT)/$$m.log 2>&1; echo $$? > $(TRIM_MUT)/$$m.rc ) & \
	done; wait
	@for m in noinv shorthold; do \
	  if grep -qx 0 $(TRIM_MUT)/$$m.rc; then echo "mutant $$m: the search bench passed it" >&2; exit 1; fi; \
	  grep -q '^trim_search.failures = [1-9]' $(TRIM_MUT)/$$m.log || { echo "mutant $$m: no failure counted" >&2; exit 1; }; \
	  echo "mutant $$m: caught, $$(sed -n 's/^trim_search.failures = //p' $(TRIM_MUT)/$$m.log) failures, $$(sed -n 's/^trim_search.misses = //p' $(TRIM_MUT)/$$m.log) misses"; \
	done
