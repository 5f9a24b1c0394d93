* rw_pattern: the whole macro at 50 MHz writes a checkerboard and its inverse into 16 words
* (every row, every column address, both levels), with charge-recycling writes, reads every
* word back after each burst, and ends with writes followed by reads of another word of the
* same row that holds the opposite data. Pins are driven through kit buffers; DOUT drives kit
* flip-flops clocked by CLK, whose outputs benches/check_reads.py compares with the written
* data (figures bit_errors, words_read, same_row_bit_errors).
.include netlist/wisp_array.spice
.include netlist/wisp.spice
.include benches/stim/rw_pattern.spice
* KLU, the sparse solver: on this deck the same bits read as the default solver at tt and ss,
* 2.2-2.6 x faster (doc/options.md); not set for the energy benches, where it moved the preset
* energy by about 2 %
.option klu
* supplies: the chip's grid as seen by the macro, 0.1 ohm (power straps and bumps), in Norton
* form (a current of level / 0.1 ohm beside the resistor): no branch current for ngspice to
* solve, which it cannot do across the zeptosecond step that a source corner can force at a
* 20 ps maximum step (design notes, 'Options and maximum step'). The drop is 1 mV per 10 mA
* drawn. This bench measures no supply current; the energy benches keep their
* ideal sources, whose currents they integrate
ivdd 0 vdd {vdd/0.1}
rvdd vdd 0 0.1
ivdda 0 vdda {vdda/0.1}
rvdda vdda 0 0.1
* bias reference current: the active switch needs none, the loop is off outside standby
ib vdd ibias 0
xdut clk csb web a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 fsw sleep rstb t0 t1 t2 ibias
+ vdd vdda 0 wisp
* DOUT loads: the kit flip-flops that take each read at the next rising edge
xf0 clk q0 0 0 vdd vdd f0 sky130_fd_sc_hd__dfxtp_1
xf1 clk q1 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 clk q2 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 clk q3 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
option method=gear
save v(clk) v(f0) v(f1) v(f2) v(f3)
tran 0.2n 1562n 0 0.2n
write rw_pattern.raw v(clk) v(f0) v(f1) v(f2) v(f3)
.endc
.end
