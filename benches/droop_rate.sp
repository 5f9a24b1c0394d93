* droop_rate: how fast parked bit lines move, on one column-address quarter of the array
* (netlist/wisp_array.spice: 16 rows x 4 bit columns of wisp_cell, wisp_colload on every
* line) with the column mux's devices on each line (wisp_colmux, this quarter's column
* deselected). In charge-recycling (CR) mode the lines are not precharged: after the preset
* every pair sits at its level's midpoint, and a written column keeps its post-write levels
* until the next write's equalise. Here every line starts (.ic) at one of those levels and
* floats; wordlines are low, VDDM/VSSM on their rails, VSL at VSS.
*   column 0 (upper bit, stack A): BL0 = BLB0 = 3VDDA/4   the preset's upper level
*   column 1 (lower bit, stack A): BL1 = BLB1 = VDDA/4    the preset's lower level
*   column 2 (upper bit, stack B): BL2 = VDDA, BLB2 = VDDA/2   a written upper pair
*   column 3 (lower bit, stack B): BL3 = VDDA/2, BLB3 = 0      a written lower pair
* Data, the worst for the measured line: every cell of the quarter holds Q = 0 (its BL side)
* and QB = VDDA. A line droops through the access devices (wordline at 0) of the cells that
* hold 0 on its side (Vgs = 0, Vds = the line's level) and rises through those that hold
* VDDA, whose Vgs is minus the line's level: 3.5 decades smaller at VDDA/4, ff 85 C. So BL0,
* BL1, BL2 and BL3 see 16 + 56 cells at 0 (16 here, 56 in wisp_colload) and fall fastest,
* and BLB3 at 0 sees 16 + 56 cells at VDDA and rises fastest. The BLB lines of columns 0-2
* see the opposite data (56 cells at 0): they are the other data's case, printed as rates.
* Inverse data mirrors every figure onto the other line of the pair.
* The mux's data lines D/DB belong to another (selected) column: the bench holds them at the
* post-write levels that pull this quarter's lines hardest through the off transmission
* gates: (VDDA/2, VDDA) for the upper bits, (0, VDDA/2) for the lower bits.
* Figures (ns; "moved_NNmv_LEVEL = 0" where a level did not move by NN mV in the 20 us run):
*   tNN_up_ns, tNN_lo_ns    3VDDA/4 and VDDA/4 (BL0, BL1) moved by NN = 50, 100, 150 mV
*   tNN_top_ns, tNN_mid_ns  VDDA and VDDA/2 of written pairs (BL2, BL3)
*   tNN_bot_ns              0 of a written lower pair (BLB3), rising
*   rate_LEVEL_v_us         mean slope over the first 1 us (V/us, negative falling), also
*                           for the opposite-data lines: rate_upb (BLB0), rate_lob (BLB1),
*                           rate_midb (BLB2, VDDA/2 of a written upper pair)
*   leak_n1um_LEVEL_pa      a 1 um NMOS, gate at VSS, at VDDA/4, VDDA/2, VDDA (pA; probes)
* Run: make droop-rate (every corner; not in CI). gmin is lowered: see below.
.include netlist/wisp_array.spice
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
* the selected column's data lines, held at their post-write levels (bench boundary)
vdu dup 0 {vdda/2}
vdub dubp 0 {vdda}
vdl dlo 0 0
vdlb dlbo 0 {vdda/2}
* the quarter (column address 0): wordlines at VSS, upper columns' VSSM and VSL at VSS,
* lower columns' VDDM at VDDA
xq bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdda 0 vdda 0 wisp_array
* the column mux of each bit, CR mode: no column selected, ALL, PCH and ACC low (precharge
* gates at VDD, transmission gates off). Its columns 1-3 belong to the other quarters and
* are tied to the data lines here, so that only column 0's devices load this quarter
xm0 0 0 0 0 0 0 0 bl0 blb0 dup dubp dup dubp dup dubp dup dubp vdd vdda vdda 0 wisp_colmux
xm1 0 0 0 0 0 0 0 bl1 blb1 dlo dlbo dlo dlbo dlo dlbo dlo dlbo vdd vdda vdda 0 wisp_colmux
xm2 0 0 0 0 0 0 0 bl2 blb2 dup dubp dup dubp dup dubp dup dubp vdd vdda vdda 0 wisp_colmux
xm3 0 0 0 0 0 0 0 bl3 blb3 dlo dlbo dlo dlbo dlo dlbo dlo dlbo vdd vdda vdda 0 wisp_colmux
* leakage probes, apart from the quarter: a 1 um access-length NMOS, gate and source at VSS,
* drain held at VDDA/4, VDDA/2 and VDDA, to price devices the quarter leaves out (data-line
* switches and drivers, column equalisers): figures leak_n1um_lo_pa, _mid_pa, _hi_pa
vpl plo 0 {0.25*vdda}
vpm pmid 0 {0.5*vdda}
vph phi 0 {vdda}
xpl plo 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm pmid 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph phi 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parked levels
.ic v(bl0)={0.75*vdda} v(blb0)={0.75*vdda} v(bl1)={0.25*vdda} v(blb1)={0.25*vdda}
.ic v(bl2)={vdda} v(blb2)={0.5*vdda} v(bl3)={0.5*vdda} v(blb3)=0
* the data: Q = 0, QB = VDDA in every cell (row r, bit b: instance xq.x<r>_<b>)
.ic v(xq.x0_0.q)=0 v(xq.x0_0.qb)={vdda} v(xq.x0_1.q)=0 v(xq.x0_1.qb)={vdda} v(xq.x0_2.q)=0 v(xq.x0_2.qb)={vdda} v(xq.x0_3.q)=0 v(xq.x0_3.qb)={vdda}
.ic v(xq.x1_0.q)=0 v(xq.x1_0.qb)={vdda} v(xq.x1_1.q)=0 v(xq.x1_1.qb)={vdda} v(xq.x1_2.q)=0 v(xq.x1_2.qb)={vdda} v(xq.x1_3.q)=0 v(xq.x1_3.qb)={vdda}
.ic v(xq.x2_0.q)=0 v(xq.x2_0.qb)={vdda} v(xq.x2_1.q)=0 v(xq.x2_1.qb)={vdda} v(xq.x2_2.q)=0 v(xq.x2_2.qb)={vdda} v(xq.x2_3.q)=0 v(xq.x2_3.qb)={vdda}
.ic v(xq.x3_0.q)=0 v(xq.x3_0.qb)={vdda} v(xq.x3_1.q)=0 v(xq.x3_1.qb)={vdda} v(xq.x3_2.q)=0 v(xq.x3_2.qb)={vdda} v(xq.x3_3.q)=0 v(xq.x3_3.qb)={vdda}
.ic v(xq.x4_0.q)=0 v(xq.x4_0.qb)={vdda} v(xq.x4_1.q)=0 v(xq.x4_1.qb)={vdda} v(xq.x4_2.q)=0 v(xq.x4_2.qb)={vdda} v(xq.x4_3.q)=0 v(xq.x4_3.qb)={vdda}
.ic v(xq.x5_0.q)=0 v(xq.x5_0.qb)={vdda} v(xq.x5_1.q)=0 v(xq.x5_1.qb)={vdda} v(xq.x5_2.q)=0 v(xq.x5_2.qb)={vdda} v(xq.x5_3.q)=0 v(xq.x5_3.qb)={vdda}
.ic v(xq.x6_0.q)=0 v(xq.x6_0.qb)={vdda} v(xq.x6_1.q)=0 v(xq.x6_1.qb)={vdda} v(xq.x6_2.q)=0 v(xq.x6_2.qb)={vdda} v(xq.x6_3.q)=0 v(xq.x6_3.qb)={vdda}
.ic v(xq.x7_0.q)=0 v(xq.x7_0.qb)={vdda} v(xq.x7_1.q)=0 v(xq.x7_1.qb)={vdda} v(xq.x7_2.q)=0 v(xq.x7_2.qb)={vdda} v(xq.x7_3.q)=0 v(xq.x7_3.qb)={vdda}
.ic v(xq.x8_0.q)=0 v(xq.x8_0.qb)={vdda} v(xq.x8_1.q)=0 v(xq.x8_1.qb)={vdda} v(xq.x8_2.q)=0 v(xq.x8_2.qb)={vdda} v(xq.x8_3.q)=0 v(xq.x8_3.qb)={vdda}
.ic v(xq.x9_0.q)=0 v(xq.x9_0.qb)={vdda} v(xq.x9_1.q)=0 v(xq.x9_1.qb)={vdda} v(xq.x9_2.q)=0 v(xq.x9_2.qb)={vdda} v(xq.x9_3.q)=0 v(xq.x9_3.qb)={vdda}
.ic v(xq.x10_0.q)=0 v(xq.x10_0.qb)={vdda} v(xq.x10_1.q)=0 v(xq.x10_1.qb)={vdda} v(xq.x10_2.q)=0 v(xq.x10_2.qb)={vdda} v(xq.x10_3.q)=0 v(xq.x10_3.qb)={vdda}
.ic v(xq.x11_0.q)=0 v(xq.x11_0.qb)={vdda} v(xq.x11_1.q)=0 v(xq.x11_1.qb)={vdda} v(xq.x11_2.q)=0 v(xq.x11_2.qb)={vdda} v(xq.x11_3.q)=0 v(xq.x11_3.qb)={vdda}
.ic v(xq.x12_0.q)=0 v(xq.x12_0.qb)={vdda} v(xq.x12_1.q)=0 v(xq.x12_1.qb)={vdda} v(xq.x12_2.q)=0 v(xq.x12_2.qb)={vdda} v(xq.x12_3.q)=0 v(xq.x12_3.qb)={vdda}
.ic v(xq.x13_0.q)=0 v(xq.x13_0.qb)={vdda} v(xq.x13_1.q)=0 v(xq.x13_1.qb)={vdda} v(xq.x13_2.q)=0 v(xq.x13_2.qb)={vdda} v(xq.x13_3.q)=0 v(xq.x13_3.qb)={vdda}
.ic v(xq.x14_0.q)=0 v(xq.x14_0.qb)={vdda} v(xq.x14_1.q)=0 v(xq.x14_1.qb)={vdda} v(xq.x14_2.q)=0 v(xq.x14_2.qb)={vdda} v(xq.x14_3.q)=0 v(xq.x14_3.qb)={vdda}
.ic v(xq.x15_0.q)=0 v(xq.x15_0.qb)={vdda} v(xq.x15_1.q)=0 v(xq.x15_1.qb)={vdda} v(xq.x15_2.q)=0 v(xq.x15_2.qb)={vdda} v(xq.x15_3.q)=0 v(xq.x15_3.qb)={vdda}
* gmin 1e-15: ngspice's default (1e-12 S beside every junction) alone moves a line at 3VDDA/4
* by 1.65 mV/us, more than the kit's leakage does below 85 C (design notes)
.option method=gear gmin=1e-15
.control
set num_threads=1
save i(vpl) i(vpm) i(vph) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
tran 5n 20u
let trate = 1u
* the curves for doc/ (make droop-rate): every line's voltage, 20 us
wrdata droop.txt v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
* 3VDDA/4, an equalised upper pair (column 0, BL0)
let v0 = v(bl0)[0]
let th = v0 - 1*0.05
let t50_up_s = -1
meas tran t50_up_s when v(bl0)=$&th cross=1
if t50_up_s gt 0
  let t50_up_ns = t50_up_s * 1e9
  echo "t50_up_ns = $&t50_up_ns"
else
  echo "moved_50mv_up = 0"
end
let th = v0 - 1*0.1
let t100_up_s = -1
meas tran t100_up_s when v(bl0)=$&th cross=1
if t100_up_s gt 0
  let t100_up_ns = t100_up_s * 1e9
  echo "t100_up_ns = $&t100_up_ns"
else
  echo "moved_100mv_up = 0"
end
let th = v0 - 1*0.15
let t150_up_s = -1
meas tran t150_up_s when v(bl0)=$&th cross=1
if t150_up_s gt 0
  let t150_up_ns = t150_up_s * 1e9
  echo "t150_up_ns = $&t150_up_ns"
else
  echo "moved_150mv_up = 0"
end
meas tran v_up_r find v(bl0) at=$&trate
let rate_up_v_us = (v_up_r - v0) / trate * 1e-6
echo "rate_up_v_us = $&rate_up_v_us"
* VDDA/4, an equalised lower pair (column 1, BL1)
let v0 = v(bl1)[0]
let th = v0 - 1*0.05
let t50_lo_s = -1
meas tran t50_lo_s when v(bl1)=$&th cross=1
if t50_lo_s gt 0
  let t50_lo_ns = t50_lo_s * 1e9
  echo "t50_lo_ns = $&t50_lo_ns"
else
  echo "moved_50mv_lo = 0"
end
let th = v0 - 1*0.1
let t100_lo_s = -1
meas tran t100_lo_s when v(bl1)=$&th cross=1
if t100_lo_s gt 0
  let t100_lo_ns = t100_lo_s * 1e9
  echo "t100_lo_ns = $&t100_lo_ns"
else
  echo "moved_100mv_lo = 0"
end
let th = v0 - 1*0.15
let t150_lo_s = -1
meas tran t150_lo_s when v(bl1)=$&th cross=1
if t150_lo_s gt 0
  let t150_lo_ns = t150_lo_s * 1e9
  echo "t150_lo_ns = $&t150_lo_ns"
else
  echo "moved_150mv_lo = 0"
end
meas tran v_lo_r find v(bl1) at=$&trate
let rate_lo_v_us = (v_lo_r - v0) / trate * 1e-6
echo "rate_lo_v_us = $&rate_lo_v_us"
* VDDA, the upper pair's top after a write (column 2, BL2)
let v0 = v(bl2)[0]
let th = v0 - 1*0.05
let t50_top_s = -1
meas tran t50_top_s when v(bl2)=$&th cross=1
if t50_top_s gt 0
  let t50_top_ns = t50_top_s * 1e9
  echo "t50_top_ns = $&t50_top_ns"
else
  echo "moved_50mv_top = 0"
end
let th = v0 - 1*0.1
let t100_top_s = -1
meas tran t100_top_s when v(bl2)=$&th cross=1
if t100_top_s gt 0
  let t100_top_ns = t100_top_s * 1e9
  echo "t100_top_ns = $&t100_top_ns"
else
  echo "moved_100mv_top = 0"
end
let th = v0 - 1*0.15
let t150_top_s = -1
meas tran t150_top_s when v(bl2)=$&th cross=1
if t150_top_s gt 0
  let t150_top_ns = t150_top_s * 1e9
  echo "t150_top_ns = $&t150_top_ns"
else
  echo "moved_150mv_top = 0"
end
meas tran v_top_r find v(bl2) at=$&trate
let rate_top_v_us = (v_top_r - v0) / trate * 1e-6
echo "rate_top_v_us = $&rate_top_v_us"
* VDDA/2, the lower pair's top after a write (column 3, BL3)
let v0 = v(bl3)[0]
let th = v0 - 1*0.05
let t50_mid_s = -1
meas tran t50_mid_s when v(bl3)=$&th cross=1
if t50_mid_s gt 0
  let t50_mid_ns = t50_mid_s * 1e9
  echo "t50_mid_ns = $&t50_mid_ns"
else
  echo "moved_50mv_mid = 0"
end
let th = v0 - 1*0.1
let t100_mid_s = -1
meas tran t100_mid_s when v(bl3)=$&th cross=1
if t100_mid_s gt 0
  let t100_mid_ns = t100_mid_s * 1e9
  echo "t100_mid_ns = $&t100_mid_ns"
else
  echo "moved_100mv_mid = 0"
end
let th = v0 - 1*0.15
let t150_mid_s = -1
meas tran t150_mid_s when v(bl3)=$&th cross=1
if t150_mid_s gt 0
  let t150_mid_ns = t150_mid_s * 1e9
  echo "t150_mid_ns = $&t150_mid_ns"
else
  echo "moved_150mv_mid = 0"
end
meas tran v_mid_r find v(bl3) at=$&trate
let rate_mid_v_us = (v_mid_r - v0) / trate * 1e-6
echo "rate_mid_v_us = $&rate_mid_v_us"
* 0, the lower pair's bottom after a write (column 3, BLB3)
let v0 = v(blb3)[0]
let th = v0 - -1*0.05
let t50_bot_s = -1
meas tran t50_bot_s when v(blb3)=$&th cross=1
if t50_bot_s gt 0
  let t50_bot_ns = t50_bot_s * 1e9
  echo "t50_bot_ns = $&t50_bot_ns"
else
  echo "moved_50mv_bot = 0"
end
let th = v0 - -1*0.1
let t100_bot_s = -1
meas tran t100_bot_s when v(blb3)=$&th cross=1
if t100_bot_s gt 0
  let t100_bot_ns = t100_bot_s * 1e9
  echo "t100_bot_ns = $&t100_bot_ns"
else
  echo "moved_100mv_bot = 0"
end
let th = v0 - -1*0.15
let t150_bot_s = -1
meas tran t150_bot_s when v(blb3)=$&th cross=1
if t150_bot_s gt 0
  let t150_bot_ns = t150_bot_s * 1e9
  echo "t150_bot_ns = $&t150_bot_ns"
else
  echo "moved_150mv_bot = 0"
end
meas tran v_bot_r find v(blb3) at=$&trate
let rate_bot_v_us = (v_bot_r - v0) / trate * 1e-6
echo "rate_bot_v_us = $&rate_bot_v_us"
meas tran v_upb_r find v(blb0) at=$&trate
let rate_upb_v_us = (v_upb_r - v(blb0)[0]) / trate * 1e-6
echo "rate_upb_v_us = $&rate_upb_v_us"
meas tran v_lob_r find v(blb1) at=$&trate
let rate_lob_v_us = (v_lob_r - v(blb1)[0]) / trate * 1e-6
echo "rate_lob_v_us = $&rate_lob_v_us"
meas tran v_midb_r find v(blb2) at=$&trate
let rate_midb_v_us = (v_midb_r - v(blb2)[0]) / trate * 1e-6
echo "rate_midb_v_us = $&rate_midb_v_us"
meas tran ipl find i(vpl) at=$&trate
meas tran ipm find i(vpm) at=$&trate
meas tran iph find i(vph) at=$&trate
let leak_n1um_lo_pa = -ipl * 1e12
let leak_n1um_mid_pa = -ipm * 1e12
let leak_n1um_hi_pa = -iph * 1e12
echo "leak_n1um_lo_pa = $&leak_n1um_lo_pa"
echo "leak_n1um_mid_pa = $&leak_n1um_mid_pa"
echo "leak_n1um_hi_pa = $&leak_n1um_hi_pa"
.endc
.end
