* preset: the read-to-write preset on all 32 bit lines (R5, R18, R28), on the one-word slice with
* its control (netlist/wisp_presetslice.spice: wisp_slice, whose control's AGED input is a pin;
* column address 0's array quarter, the other column addresses' lines as idle 128-row columns,
* both CR groups, the muxes, phases, string and wisp_ctrl as the kit's transistors). Every pin,
* AGED too, through a kit buffer (benches/stimulus.py, preset); DOUT into kit flip-flops. Four
* presets, each with the control's own timing at the corner: after reset, after a read, right
* after a full-swing write to another column address, and aged right after a CR write.
* benches/preset.py prints, 50 ps before CLK falls at the pin (the end of the preset phase),
* each line's distance from its level's midpoint (3VDDA/4, VDDA/4) and the preset's step times;
* benches/check_reads.py checks the read of the word that the first preset write wrote.
.include netlist/wisp_array.spice
.include netlist/wisp_presetslice.spice
.include benches/stim/preset.spice
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
ib vdd ibias 0
xdut clk csb web a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 fsw sleep rstb t0 t1 t2 ibias aged
+ vdd vdda 0 wisp_presetslice
xf0 clk q0 0 0 vdd vdd f0 sky130_fd_sc_hd__dfxtp_1
xf1 clk q1 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 clk q2 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 clk q3 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
option method=gear
save v(clk) v(vdda) v(f0) v(f1) v(f2) v(f3) v(xdut.all) v(xdut.pchu) v(xdut.pd) v(xdut.pl) v(xdut.pw) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
tran 0.05n 182n 0 0.2n
write preset.raw v(clk) v(vdda) v(f0) v(f1) v(f2) v(f3) v(xdut.all) v(xdut.pchu) v(xdut.pd) v(xdut.pl) v(xdut.pw) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.endc
.end
