* preset: the read-to-write preset on all 32 bit lines (R5, R18, R28), on the one-word slice
* without its control (netlist/wisp_coreslice.spice: both CR groups, the muxes, the array quarter
* of column address 0 and the other column addresses as idle 128-row columns, phases, string),
* its control's outputs driven as wisp_ctrl drives them (benches/stimulus.py, preset): a CR
* write with preset after a read (the lines start at VDDA), two CR writes, then a CR write with
* AGED (the lines start from parked levels and are restored first). benches/preset.py prints,
* at the end of each preset phase (CLK falling), each line's distance from its level's midpoint
* (3VDDA/4, VDDA/4), and each step's time.
.include netlist/wisp_array.spice
.include netlist/wisp_coreslice.spice
.include benches/stim/preset.spice
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
ib vdd ibias 0
vlo lo 0 0
xdut clk ra0 ra1 ra2 ra3 csel0 csel1 csel2 csel3 xd0 xd1 xd2 xd3 crw fsww preset firstr wsel tq
+ q0 q1 q2 q3 lo lo lo lo ibias vdd vdd vdd vdd vdd vdda vdda vdda vdda vdda 0 wisp_coreslice
.control
set num_threads=1
option method=gear
save v(clk) v(vdda) v(xdut.all) v(xdut.pch) v(xdut.pd) v(xdut.pl) v(xdut.pw)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3)
+ v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11)
+ v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
tran 0.05n 182n 0 0.2n
write preset.raw v(clk) v(vdda) v(xdut.all) v(xdut.pch) v(xdut.pd) v(xdut.pl) v(xdut.pw) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.endc
.end
