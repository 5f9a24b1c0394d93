* core_energy: write energy of the charge-recycling group on the one-word slice (column address 0,
* netlist/wisp_coreslice.spice: both CR groups, the muxes, the array quarter with idle loads for
* the other column addresses, phases, row decoder, word drivers, preset string, sense
* amplifiers), its control's outputs driven as wisp_ctrl drives them (benches/stimulus.py,
* core_energy), every supply class from its own source. The same passes as write_energy:
* eight CR writes after a preset and eight full-swing writes of the same words, every cell
* flipping. In signoff/wisp_core.toml the CR group is its extracted layout.
* benches/write_energy.py core_energy prints the energies, their split and ratio_pct.
.include netlist/wisp_array.spice
.include netlist/wisp_coreslice.spice
.include benches/stim/core_energy.spice
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddw vddw 0 {vdd}
vddg vddg 0 {vdd}
vddk vddk 0 {vdd}
vddak vddak 0 {vdda}
vdda vdda 0 {vdda}
vddal vddal 0 {vdda}
vddap vddap 0 {vdda}
vddar vddar 0 {vdda}
ib vdd ibias 0
vlo lo 0 0
xdut clk ra0 ra1 ra2 ra3 csel0 csel1 csel2 csel3 xd0 xd1 xd2 xd3 crw fsww preset firstr wsel tq
+ q0 q1 q2 q3 lo lo lo lo ibias vdd vddp vddw vddg vddk vddak vdda vddal vddap vddar 0 wisp_coreslice
xf0 clk q0 0 0 vdd vdd f0 sky130_fd_sc_hd__dfxtp_1
xf1 clk q1 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 clk q2 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 clk q3 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
option method=gear
save v(clk) v(f0) v(f1) v(f2) v(f3)
+ v(vdd) v(vddp) v(vddw) v(vddg) v(vddk) v(vddak) v(vdda) v(vddal) v(vddap) v(vddar)
+ i(vdd) i(vddp) i(vddw) i(vddg) i(vddk) i(vddak) i(vdda) i(vddal) i(vddap) i(vddar)
tran 0.1n 862n 0 0.2n
write core_energy.raw v(clk) v(f0) v(f1) v(f2) v(f3) v(vdd) v(vddp) v(vddw) v(vddg) v(vddk) v(vddak) v(vdda) v(vddal) v(vddap) v(vddar) i(vdd) i(vddp) i(vddw) i(vddg) i(vddk) i(vddak) i(vdda) i(vddal) i(vddap) i(vddar)
.endc
.end
