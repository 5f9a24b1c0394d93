# synth_trim.tcl: maps rtl/wisp_trim.sv onto sky130_fd_sc_hd at its tt Liberty.
# Run from the project root: yosys -c rtl/synth_trim.tcl (make -f rtl/rules.mk rtl-trim).
# Writes build/rtl/wisp_trim.v (gate-level Verilog), build/rtl/wisp_trim.json and
# build/rtl/wisp_trim.stat. Fails if any internal ($) cell is left, or on an undriven or
# multiply-driven net.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
# cells logic is not mapped to: probes, power-flow cells and delay cells, as for wisp_ctrl
set dont_use {-dont_use *probe* -dont_use *lpflow* -dont_use *clkdly* -dont_use *dlygate*}

read_liberty -lib $lib
read_verilog -sv rtl/wisp_trim.sv
hierarchy -check -top wisp_trim
synth -top wisp_trim -flatten
# flip-flops onto kit cells: falling-edge registers with reset onto dfrtn, the others onto a
# rising-edge cell behind a clock inverter where the kit has no falling-edge cell
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
# constants (FSW = 1) onto the kit's tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none {t:$*}
tee -o $out/wisp_trim.stat stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/wisp_trim.v
write_json $out/wisp_trim.json
