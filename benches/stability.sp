* stability: phase margin of the wisp_bias loop, by a Tian probe at VSLS, at codes 0 and 7
* The loop is broken where VSLS leaves the array's far end: vprobe (in series) and iprobe
* (shunt) are the probe, the measurement itself. The array stands on VSL as in standby (the
* load file below, until netlist/wisp_array.spice stands in its place: 16 x 16 wisp_cell,
* 16 wisp_colload, estimated VSL wire, checkerboard pattern). Pins are fed
* through kit buffers; IBIAS is the bench's 200 nA reference.
* For each code: (1) a transient from active mode (cells set by .ic, which VSL at 0 V then
* agrees with) into standby settles the loop; (2) its end values become the nodesets of the
* operating point: from plain nodesets the operating point left many of the 256 cells at their
* metastable point (Q = QB), drawing microamps, because Newton's first steps moved VSL;
* (3) two ac runs (voltage, then current injection) give the loop gain
*     T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(vsl)/v(vsls), Ti = i_x / i_v
* (Middlebrook's double injection, solved from two runs as in Tian's method): Tv from the
* voltage run; in the current run i_v is the current through vprobe from vsl to vsls and
* i_x = 1 - i_v the rest of the injected current, into the array side. The same lines give
* PM 55.76 deg and UGF 119.5 kHz on a two-pole loop of controlled sources with a loaded input,
* as its closed form does.
* Prints pm_deg (the worse code), pm0_deg, pm7_deg, ugf0_mhz, ugf7_mhz, the source line and
* its distance from VREF at each code (vsl0_mv, vslerr0_mv, ...), the OTA's output (the sink's
* gate) and tail node there (out0_mv, tail0_mv, ...: the headroom of R10), and held0/held7: whether four
* checked cells (two of each value) still hold their data at the operating point (where a
* code is past the cells' retention limit, as code 7 at ss, sf and fs, they do not: the loop must
* still be stable there, as the trim search tries code 7 first). pm_deg is printed only if
* each operating point keeps the transient's source line (within 10 mV), the OTA's output is
* off its rails and VSL is within 30 mV of VREF.
.include benches/stim/bias_load.spice
* Gear integration: trapezoidal steps rang on VSL and the supply currents in the settling run
.option method=gear
.param b0=0 b1=0 b2=0
.param s0=0
.param vsl_ns=0.5 out_ns=0.8 tail_ns=0.2 d1_ns=0.9 pb_ns=0.9 nb_ns=0.45 vref_ns=0.5
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdda}
vddm vddm 0 {vdda}
vbl vbl 0 {vdda}
vblx vblx 0 {vdda}
* the bench's bias current, drawn out of the IBIAS pin
ibias ibp 0 200n
* SLEEP: low, then high at 1 us (transient); held high (s0 = vdd) for the operating point
vslp slps 0 pwl(0 {s0} 1u {s0} 1.15u {vdd})
xbs slps 0 0 vdd vdd slp sky130_fd_sc_hd__buf_2
vt0 t0s 0 {b0*vdd}
vt1 t1s 0 {b1*vdd}
vt2 t2s 0 {b2*vdd}
xbt0 t0s 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xb ibp t0 t1 t2 slp vsl vsls vddb vdda 0 wisp_bias
* Tian probe at VSLS: vsls = vsl + vprobe; iprobe injects into vsl
vprobe vsls vsl dc 0 ac 0
iprobe 0 vsl dc 0 ac 0
.nodeset v(vsl)={vsl_ns} v(vsls)={vsl_ns} v(xb.vref)={vref_ns} v(xb.out)={out_ns}
.nodeset v(xb.tail)={tail_ns} v(xb.d1)={d1_ns} v(ibp)={pb_ns} v(xb.nb)={nb_ns}
.control
save v(vsl) v(vsls) v(xb.vref) v(xb.out) v(xb.tail) v(xb.d1) v(ibp) v(xb.nb) v(vdd) v(vdda) i(vprobe) v(xarray.xc0_0.q) v(xarray.xc0_0.qb) v(xarray.xc0_1.q) v(xarray.xc0_1.qb) v(xarray.xc15_15.q) v(xarray.xc15_15.qb) v(xarray.xc15_14.q) v(xarray.xc15_14.qb)
* results by code index (0: code 0, 1: code 7)
let pm_all = vector(2) * 0 - 999
let ugf_all = vector(2) * 0 - 999
let vsl_all = vector(2) * 0 - 999
let err_all = vector(2) * 0 - 999
let ok_all = vector(2) * 0
let held_all = vector(2) * 0 - 1
let out_all = vector(2) * 0 - 999
let tail_all = vector(2) * 0 - 999
let k = 0
foreach code 0 7
  if $code = 7
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
  end
  alterparam s0 = 0
  reset
  * (1) settle in standby from active mode, cells set by .ic
  tran 20n 40u 0 200n
  let n = length(v(vsl)) - 1
  let e_vsl = v(vsl)[n]
  let e_ref = v(xb.vref)[n]
  let e_out = v(xb.out)[n]
  let e_tail = v(xb.tail)[n]
  let e_d1 = v(xb.d1)[n]
  let e_pb = v(ibp)[n]
  let e_nb = v(xb.nb)[n]
  let e_vdd = v(vdd)[n]
  set tp = $curplot
  * (2) operating point in standby from those values
  alterparam vsl_ns = $&e_vsl
  alterparam vref_ns = $&e_ref
  alterparam out_ns = $&e_out
  alterparam tail_ns = $&e_tail
  alterparam d1_ns = $&e_d1
  alterparam pb_ns = $&e_pb
  alterparam nb_ns = $&e_nb
  alterparam s0 = $&e_vdd
  reset
  op
  * the cells hold (checkerboard: xc0_0 and xc15_15 hold 0, xc0_1 and xc15_14 hold 1)
  let dv = vector(4)
  let dv[0] = v(xarray.xc0_0.qb) - v(xarray.xc0_0.q)
  let dv[1] = v(xarray.xc0_1.q) - v(xarray.xc0_1.qb)
  let dv[2] = v(xarray.xc15_15.qb) - v(xarray.xc15_15.q)
  let dv[3] = v(xarray.xc15_14.q) - v(xarray.xc15_14.qb)
  let dmin = vecmin(dv)
  let hold_lim = 0.5 * (v(vdda) - v(vsl))
  let err_mv = (v(vsl) - v(xb.vref)) * 1000
  let held = dmin gt hold_lim
  let ok = (abs(v(vsl) - {$tp}.e_vsl) lt 0.01) and (v(xb.out) gt 0.05) and (v(xb.out) lt v(vdd) - 0.05) and (abs(err_mv) lt 30)
  let held_all[k] = held
  let out_all[k] = v(xb.out) * 1000
  let tail_all[k] = v(xb.tail) * 1000
  let vsl_all[k] = v(vsl) * 1000
  let err_all[k] = err_mv
  let ok_all[k] = ok
  * (3) voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(vsl) / v(vsls)
  set pu = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 1g
  let iv = -i(vprobe)
  let ti = (1 - iv) / iv
  let tl = ({$pu}.tv * ti - 1) / ({$pu}.tv + ti + 2)
  let tmag = abs(tl)
  let tph = 180 / pi * cph(tl)
  meas ac ugf when tmag = 1 fall = 1
  meas ac phu find tph at = ugf
  let pm_all[k] = 180 + phu
  * the loop gain's curve for the datasheet (a small file beside the run's log)
  let tdb = db(tl)
  if $code = 0
    wrdata loop_code0.txt tdb tph
  else
    wrdata loop_code7.txt tdb tph
  end
  let ugf_all[k] = ugf / 1e6
  let k = k + 1
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 0
end
let pm0 = pm_all[0]
let pm7 = pm_all[1]
let ugf0 = ugf_all[0]
let ugf7 = ugf_all[1]
let vsl0 = vsl_all[0]
let vsl7 = vsl_all[1]
let err0 = err_all[0]
let err7 = err_all[1]
let ok0 = ok_all[0]
let ok7 = ok_all[1]
let held0 = held_all[0]
let held7 = held_all[1]
echo "pm0_deg = $&pm0"
echo "pm7_deg = $&pm7"
echo "ugf0_mhz = $&ugf0"
echo "ugf7_mhz = $&ugf7"
echo "vsl0_mv = $&vsl0"
echo "vsl7_mv = $&vsl7"
echo "vslerr0_mv = $&err0"
echo "vslerr7_mv = $&err7"
echo "op_ok0 = $&ok0"
echo "held0 = $&held0"
let out0 = out_all[0]
let out7 = out_all[1]
let tail0 = tail_all[0]
let tail7 = tail_all[1]
echo "out0_mv = $&out0"
echo "out7_mv = $&out7"
echo "tail0_mv = $&tail0"
echo "tail7_mv = $&tail7"
echo "held7 = $&held7"
echo "op_ok7 = $&ok7"
let pm_min = vecmin(pm_all)
let ok_both = ok0 and ok7
if ok_both > 0.5
  echo "pm_deg = $&pm_min"
else
  echo "stability: an operating point left the transient's settled source line, or the loop is saturated or off target there: pm_deg not printed"
end
.endc
.end
