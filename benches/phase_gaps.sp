* phase_gaps: the order of a charge-recycling write's phases (R2, R20), on the one-word slice
* without its control (netlist/wisp_coreslice.spice), its control's outputs driven as wisp_ctrl
* drives them (benches/stimulus.py, phase_gaps): a preset write and two CR writes in column
* address 0. benches/phase_gaps.py judges the second write of the burst at the written word's
* local wordline, each net at half its own rail (VDD or VDDA, from the supply nodes): the
* equaliser off before EV, EV before the wordline, the wordline off before EV, EV off before
* the next equalise, and the wordline off before HOLD lets the next address through.
.include netlist/wisp_array.spice
.include netlist/wisp_coreslice.spice
.include benches/stim/phase_gaps.spice
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
ib vdd ibias 0
vlo lo 0 0
xdut clk ra0 ra1 ra2 ra3 csel0 csel1 csel2 csel3 xd0 xd1 xd2 xd3 crw fsww preset firstr wsel tq
+ q0 q1 q2 q3 lo lo lo lo ibias vdd vdd vdd vdd vdd vdda vdda vdda vdda vdda 0 wisp_coreslice
.control
set num_threads=1
option method=gear
save v(clk) v(vdd) v(vdda) v(xdut.xcr0.eq) v(xdut.xcr0.ev) v(xdut.lwl2_0) v(xdut.hold)
tran 0.02n 142n 0 0.2n
write phase_gaps.raw v(clk) v(vdd) v(vdda) v(xdut.xcr0.eq) v(xdut.xcr0.ev) v(xdut.lwl2_0) v(xdut.hold)
.endc
.end
