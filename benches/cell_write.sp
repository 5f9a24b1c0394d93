* cell_write: the written cells' differential at the end of the wordline window (R6, R19, R20),
* on the one-word slice of the macro (netlist/wisp_slice.spice: column address 0 built, the other
* column addresses' lines as idle 128-row columns, so the data lines, the preset and the CR
* groups carry their real loads). Rows 3-6 are written with alternating data, a read returns to
* read mode, then a burst writes the four words again with their inverse: every cell flips and
* consecutive writes carry opposite data (benches/stimulus.py, cell_write). benches/cell_write.py
* prints the upper and lower cells' differential at WLEN falling, the equalise residual on the
* written column's lines at CLK falling, the cells held after the window, and the read-back
* check.
.include netlist/wisp_array.spice
.include netlist/wisp_slice.spice
.include benches/stim/cell_write.spice
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
ib vdd ibias 0
xdut clk csb web a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 fsw sleep rstb t0 t1 t2 ibias
+ vdd vdda 0 wisp_slice
xf0 clk q0 0 0 vdd vdd f0 sky130_fd_sc_hd__dfxtp_1
xf1 clk q1 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 clk q2 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 clk q3 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
option method=gear
save v(clk) v(f0) v(f1) v(f2) v(f3) v(xdut.wlen) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.xarr0.x3_0.q) v(xdut.xarr0.x3_0.qb) v(xdut.xarr0.x3_1.q) v(xdut.xarr0.x3_1.qb) v(xdut.xarr0.x3_2.q) v(xdut.xarr0.x3_2.qb) v(xdut.xarr0.x3_3.q) v(xdut.xarr0.x3_3.qb) v(xdut.xarr0.x4_0.q) v(xdut.xarr0.x4_0.qb) v(xdut.xarr0.x4_1.q) v(xdut.xarr0.x4_1.qb) v(xdut.xarr0.x4_2.q) v(xdut.xarr0.x4_2.qb) v(xdut.xarr0.x4_3.q) v(xdut.xarr0.x4_3.qb) v(xdut.xarr0.x5_0.q) v(xdut.xarr0.x5_0.qb) v(xdut.xarr0.x5_1.q) v(xdut.xarr0.x5_1.qb) v(xdut.xarr0.x5_2.q) v(xdut.xarr0.x5_2.qb) v(xdut.xarr0.x5_3.q) v(xdut.xarr0.x5_3.qb) v(xdut.xarr0.x6_0.q) v(xdut.xarr0.x6_0.qb) v(xdut.xarr0.x6_1.q) v(xdut.xarr0.x6_1.qb) v(xdut.xarr0.x6_2.q) v(xdut.xarr0.x6_2.qb) v(xdut.xarr0.x6_3.q) v(xdut.xarr0.x6_3.qb)
tran 0.05n 342n 0 0.2n
write cell_write.raw v(clk) v(f0) v(f1) v(f2) v(f3) v(xdut.wlen) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.xarr0.x3_0.q) v(xdut.xarr0.x3_0.qb) v(xdut.xarr0.x3_1.q) v(xdut.xarr0.x3_1.qb) v(xdut.xarr0.x3_2.q) v(xdut.xarr0.x3_2.qb) v(xdut.xarr0.x3_3.q) v(xdut.xarr0.x3_3.qb) v(xdut.xarr0.x4_0.q) v(xdut.xarr0.x4_0.qb) v(xdut.xarr0.x4_1.q) v(xdut.xarr0.x4_1.qb) v(xdut.xarr0.x4_2.q) v(xdut.xarr0.x4_2.qb) v(xdut.xarr0.x4_3.q) v(xdut.xarr0.x4_3.qb) v(xdut.xarr0.x5_0.q) v(xdut.xarr0.x5_0.qb) v(xdut.xarr0.x5_1.q) v(xdut.xarr0.x5_1.qb) v(xdut.xarr0.x5_2.q) v(xdut.xarr0.x5_2.qb) v(xdut.xarr0.x5_3.q) v(xdut.xarr0.x5_3.qb) v(xdut.xarr0.x6_0.q) v(xdut.xarr0.x6_0.qb) v(xdut.xarr0.x6_1.q) v(xdut.xarr0.x6_1.qb) v(xdut.xarr0.x6_2.q) v(xdut.xarr0.x6_2.qb) v(xdut.xarr0.x6_3.q) v(xdut.xarr0.x6_3.qb)
.endc
.end
