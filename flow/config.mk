# config.mk: the stock ORFS flow's design configuration for the macro's logic (flow/run.sh
# sets WISP_ROOT, DESIGN_NAME and the run folder; the kit's files are read where installed).
export PLATFORM         = sky130hd
export DESIGN_NICKNAME  = $(DESIGN_NAME)
export DESIGN_NAME     ?= wisp_logic
ifeq ($(DESIGN_NAME),wisp_ctrl)
export VERILOG_FILES    = $(WISP_ROOT)/rtl/wisp_ctrl.sv
else
export VERILOG_FILES    = $(WISP_ROOT)/rtl/wisp_ctrl.sv $(WISP_ROOT)/rtl/wisp_trim.sv \
                          $(WISP_ROOT)/flow/wisp_logic.sv
endif
export SDC_FILE         = $(WISP_ROOT)/flow/wisp_logic.sdc
# the control's clock gate onto the kit's dlclkp_2, as in rtl/synth.tcl
export SYNTH_CANONICALIZE_TCL = $(WISP_ROOT)/flow/cgate.tcl

# Timing at two corners of the kit's Liberty, repaired at both: the slowest ss and the fastest
# ff library at a supply beyond the specification's 1.71-1.89 V (ss -40 C 1.60 V is slower than
# ss 100 C 1.60 V for these cells: dfxtp_1 clock to Q 0.67 against 0.62 ns at one table point).
# Synthesis maps at the platform's tt library.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The control's outputs are the Q of a latch or register by design (rtl/wisp_ctrl.sv), with no
# port buffers: the macro's pins are buffered outside it, and its outputs drive blocks inside
# the macro (loads in the SDC)
export DONT_BUFFER_PORTS = 1
# A tree for CLK only: HOLD drives the 14 latch gates straight from wisp_phases' inverter
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK

# A small die: the core sized from the cells' area
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# No static IR drop analysis in the final report (not a figure of the check)
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Each endpoint's worst path at each corner, for flow/flow_report.py
export POST_FINAL_REPORT_TCL = $(WISP_ROOT)/flow/final_checks.tcl
