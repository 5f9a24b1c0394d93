* write_energy: write energy per word of charge-recycling (CR) writes against full-swing (FSW)
* writes of the same macro, every supply class from its own source (R12, R16, R27). The macro
* is wisp_core, whose supply pins split the classes (netlist/make_netlists.py). The sequence
* (benches/stimulus.py, write_energy): the words set by full-swing writes; then, for a burst in
* one column (rows 1-8 of column address 0) and for a burst whose column address changes every
* write, a CR write with preset and eight CR writes flipping every cell, the first read after
* them, and a full-swing write 0 and the same eight words written back full-swing.
* benches/write_energy.py write_energy prints the energies by supply and by who pays them
* (S, K, F), the ratios, preset and restore energy, the break-even burst and the 8-write row.
.include netlist/wisp_array.spice
.include netlist/wisp.spice
.include benches/stim/write_energy.spice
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
xdut clk csb web a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 fsw sleep rstb t0 t1 t2 ibias
+ vdd vddp vddw vddg vddk vddak vdda vddal vddap vddar 0 wisp_core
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
tran 0.1n 1302n 0 1n
write write_energy.raw v(clk) v(f0) v(f1) v(f2) v(f3) v(vdd) v(vddp) v(vddw) v(vddg) v(vddk) v(vddak) v(vdda) v(vddal) v(vddap) v(vddar) i(vdd) i(vddp) i(vddw) i(vddg) i(vddk) i(vddak) i(vdda) i(vddal) i(vddap) i(vddar)
.endc
.end
