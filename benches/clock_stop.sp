* clock_stop: the whole macro at 50 MHz writes every word of column address 1 (CR writes), writes
* one of them again, then CLK stays low for 400 ns after that write's falling edge (a clock
* gate parks CLK low), and every word of the column is read back. The write window must close
* by itself: a wordline, EV or a floating column rail left on for 400 ns would let the cells'
* rails and the stack's middle level drift. Pins through kit buffers; DOUT into kit
* flip-flops; benches/check_reads.py prints bit_errors, words_read and after_stop_* figures.
.include netlist/wisp_array.spice
.include netlist/wisp.spice
.include benches/stim/clock_stop.spice
* KLU, the sparse solver: on this deck the same bits and words read as the default solver at
* ss, 2.4 x faster (doc/options.md, circuit 06ca1b9: 12.5 against 30.6 CPU minutes)
.option klu
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
ib vdd ibias 0
xdut clk csb web a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 fsw sleep rstb t0 t1 t2 ibias
+ vdd vdda 0 wisp
xf0 clk q0 0 0 vdd vdd f0 sky130_fd_sc_hd__dfxtp_1
xf1 clk q1 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 clk q2 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 clk q3 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
option method=gear
save v(clk) v(f0) v(f1) v(f2) v(f3)
tran 0.2n 1122n 0 0.2n
write clock_stop.raw v(clk) v(f0) v(f1) v(f2) v(f3)
.endc
.end
