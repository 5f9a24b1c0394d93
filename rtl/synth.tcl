# synth.tcl: maps rtl/wisp_ctrl.sv onto sky130_fd_sc_hd at its tt Liberty.
# Run from the project root: yosys -c rtl/synth.tcl (make -f rtl/rules.mk rtl).
# Writes build/rtl/wisp_ctrl.v (gate-level Verilog) and build/rtl/wisp_ctrl.json.
# Fails if any internal ($) cell is left, or on an undriven or multiply-driven net.
# Yosys warns "Latch inferred for signal held": the hold latches are meant.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
# cells logic is not mapped to: probes, power-flow cells and delay cells; clkinv (the area
# of an inv, one transistor more) and nor2b (with it, abc decodes CSEL as a NOR2, two
# NOR2Bs and an AND2_0 of three different strengths; without it, four NOR2s of the latches
# and two shared inverters, 2 transistors fewer)
set dont_use {-dont_use *probe* -dont_use *lpflow* -dont_use *clkdly* -dont_use *dlygate*
              -dont_use *clkinv* -dont_use *nor2b*}

read_liberty -lib $lib
read_verilog -sv rtl/wisp_ctrl.sv
hierarchy -check -top wisp_ctrl

# The clock gate -> the kit's dlclkp_2 (latch open while CLK is low, then AND), before
# flattening dissolves it: one cell instead of a load multiplexer on every access register.
chtype -map wisp_cgate sky130_fd_sc_hd__dlclkp_2 t:wisp_cgate

synth -top wisp_ctrl -flatten
# flip-flops (async reset: dfrtp) and latches (reset latch) onto kit cells
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
# The four column selects carry the largest load (about 25 fF: row decoder, 4 muxes, 2 CR
# groups) through a NOR2's two series PMOS: NOR2_2 (16 transistors more in all). Transistor
# bench of the control alone, ss -40 C 1.71 V: the latest CSEL rise 1.88 ns after CLK with
# NOR2_1, 1.65 ns with NOR2_2 (RA 1.18 ns); tt 1.26 and 1.13 ns.
chtype -set sky130_fd_sc_hd__nor2_2 w:CSEL {%ci1:+[Y]} t:sky130_fd_sc_hd__nor2_1 %i
select -assert-count 4 w:CSEL {%ci1:+[Y]} t:sky130_fd_sc_hd__nor2_2 %i
opt_clean -purge
# constants, if any, onto the kit's tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none {t:$*}
tee -o $out/wisp_ctrl.stat stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/wisp_ctrl.v
write_json $out/wisp_ctrl.json
