* rw_mismatch: the one-word slice of the macro (netlist/wisp_slice.spice: column address 0's
* four bit columns with their 128-row loads, both CR groups, the muxes, preset, four sense
* amplifiers, phases and control) under fixed-seed mismatch: two words, checkerboard then
* inverse, written with CR writes and read back at 50 MHz (R13). Pins through kit buffers,
* DOUT into kit flip-flops; benches/check_reads.py prints bit_errors and words_read, and the
* smallest data-line differential at SAE (sae_dv_mv), the analog figure in which the samples'
* mismatch shows.
.include netlist/wisp_array.spice
.include netlist/wisp_slice.spice
.include benches/stim/rw_mismatch.spice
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
save v(clk) v(f0) v(f1) v(f2) v(f3) v(xdut.sae) v(xdut.d0) v(xdut.db0) v(xdut.d1) v(xdut.db1) v(xdut.d2) v(xdut.db2) v(xdut.d3) v(xdut.db3)
tran 0.2n 222n 0 0.2n
write rw_mismatch.raw v(clk) v(f0) v(f1) v(f2) v(f3) v(xdut.sae) v(xdut.d0) v(xdut.db0) v(xdut.d1) v(xdut.db1) v(xdut.d2) v(xdut.db2) v(xdut.d3) v(xdut.db3)
.endc
.end
