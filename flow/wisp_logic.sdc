# wisp_logic.sdc: constraints of the macro's logic in the flow (flow/run.sh), in ns and pF.
# Every budget counts from CLK at the macro's pin, as the macro's benches measure (the control's
# RA 1.18 ns after CLK at ss -40 C on the kit's transistors, doc/notes-ctrl.md): the flow times
# the built clock tree (propagated clocks), so its insertion delay is inside each budget.
# With DESIGN_NAME = wisp_ctrl (flow/run.sh ctrl) only the control's ports exist and the
# wisp_trim section is left out.

set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
# the macro's CLK pin is driven by the chip; the macro buffers it with a clkbuf_4
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]

# 5 % on-chip variation, early and late, on cell and net delays, data and clock paths
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- wisp_ctrl
# The macro's pins from the chip (and from wisp_trim, below): the flow holds them to a pin
# contract of 4 ns of set-up before CLK rises and 1 ns of hold after it (rtl/wisp_ctrl.sv asks
# 1 ns of hold; the macro's benches give 8 ns of set-up and 12 of hold, benches/stimulus.py,
# and wisp_trim 10 and 10). RSTB is the chip's asynchronous reset, released on the same terms
# (recovery and removal).
set chip_in [get_ports {CSB WEB FSW SLEEP RSTB ADDR[*] DIN[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $chip_in
set_input_delay -clock clk -max [expr {$period - 4.0}] $chip_in
set_input_delay -clock clk -min 1.0  $chip_in

# HOLD from wisp_phases (its inverter, 0.84/1.68 um) is the hold latches' enable, so it is
# their clock here; without one the latches' paths and the held outputs go untimed. It rises
# after CLK falls, at the write window's start (0.2 to 1.0 ns after), and closes the latches;
# it falls 0.3 to 0.9 ns after CLK rises at tt (cells/wisp_phases.spice; 1.5 ns taken as its
# slow bound) and opens them, and their outputs then follow. In reads it stays low: the
# latches are open and their outputs follow the registers, which this clock times alike.
create_clock -name hold -period $period -waveform [list [expr {$period / 2}] $period] \
  [get_ports HOLD]
set_clock_latency -source -rise -early 0.2 [get_clocks hold]
set_clock_latency -source -rise -late  1.0 [get_clocks hold]
set_clock_latency -source -fall -early 0.3 [get_clocks hold]
set_clock_latency -source -fall -late  1.5 [get_clocks hold]
set_clock_uncertainty -setup 0.10 [get_clocks hold]
set_clock_uncertainty -hold  0.05 [get_clocks hold]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports HOLD]

# AGED from the age timer wisp_age (a kit-inverter load in its bench): a level that rises at
# any time and is sampled at CLK rising, so no clock edge launches it. It keeps a bound on
# its delay to the register (2 ns, clock latency left out) and no hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports AGED]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports AGED]
set_false_path -hold -from [get_ports AGED]

# Outputs into the macro's blocks (row decoder, column muxes, CR groups, wisp_phases). A write
# takes RA, CSEL, XD, CRW, FSWW and PRESET when its window opens: CLK falls at 10 ns and EV
# rises 0.45 ns later (doc/design-notes.md), and HOLD then closes the latches. A read starts
# once TQ has toggled (self-timed, TQ leaves by the same register and latch as RA), and its
# 6 ns to DOUT is the read access row on the macro's own netlist (rtl/synth.tcl, no clock
# tree): no output is due before the window, so every output is due 9.5 ns after CLK rises
# (the latest arrival is printed in doc/flow.md). Nothing may move before CLK rises:
# wisp_phases latches TQ at that edge. Loads are the header's estimates of rtl/wisp_ctrl.sv:
# the next stages' gates and their wire.
set ctrl_out [get_ports {RA[*] CSEL[*] XD[*] CRW FSWW PRESET FIRSTR WSEL TQ}]
set_output_delay -clock clk -max [expr {$period - 9.5}] $ctrl_out
set_output_delay -clock clk -min 0.0 $ctrl_out
set_load 0.010 [get_ports {RA[*] PRESET FIRSTR TQ}]
set_load 0.025 [get_ports {CSEL[*]}]
set_load 0.015 [get_ports {XD[*] CRW FSWW}]
set_load 0.020 [get_ports WSEL]

# ---- wisp_trim (the trim search), on the same clock. Its registers load on CLK's falling
# edge (rtl/wisp_trim.sv), so its pins change half a cycle before the macro takes them.
if {$::env(DESIGN_NAME) eq "wisp_logic"} {
  # from the chip's registers on CLK rising: clock to output and wire within 4 ns, held 1 ns;
  # start is sampled and rst_n released (recovery, removal) at the falling edge
  set trim_chip_in [get_ports {trim_rst_n trim_start}]
  set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $trim_chip_in
  set_input_delay -clock clk -max 4.0 $trim_chip_in
  set_input_delay -clock clk -min 1.0 $trim_chip_in
  # DOUT from the macro's sense amplifiers through a buf_4: valid within 6 ns of CLK rising
  # (the read access row), taken at the next rising edge; it holds the last word until the
  # next read's sense amplifiers fire, well after 1 ns
  set trim_dout [get_ports {trim_DOUT[*]}]
  set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $trim_dout
  set_input_delay -clock clk -max 6.0 $trim_dout
  set_input_delay -clock clk -min 1.0 $trim_dout
  # into the macro's pins (and done, code to the chip's registers on CLK rising, TRIM to the
  # bias): the pin contract above, 4 ns of set-up and 1 ns of hold; a pin's input buffer and
  # its wire, 10 fF
  set trim_out [get_ports {trim_done trim_code[*] trim_CSB trim_WEB trim_FSW trim_SLEEP
                          trim_ADDR[*] trim_DIN[*] trim_TRIM[*]}]
  set_output_delay -clock clk -max 4.0  $trim_out
  set_output_delay -clock clk -min -1.0 $trim_out
  set_load 0.010 $trim_out
}
