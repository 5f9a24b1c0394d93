* age: wisp_age alone. RESET comes through a kit buffer (real edges, 2 ns high: the shortest
* preset window), AGED drives a kit inverter (its next stage in wisp_ctrl). The timer has its
* own supply (vddt, at {vdd}) so that its current is measured alone.
*   RESET 1 at 10 ns       clears the power-up state; its cycle runs to AGED
*   RESET 2 at 2500 ns     the measured cycle: T_age, current while timing, energy
*   RESET 3 at 5000 ns, RESET 4 at 5200 ns   a preset before AGED: the timer starts again
* Figures:
*   t_age_ns          RESET 2 falling to AGED rising (50 % of VDD)
*   t_age_restart_ns  the same from RESET 4 (RESET 3 200 ns before it, AGED still low)
*   aged_before_restart_v  AGED just before RESET 4 (must be low: no early edge)
*   x_trip_v          the timing node 1 ns before AGED rises (the trip)
*   x_before_reset4_v, x_after_reset_mv   the timing node as RESET 4 rises and as it falls
*   aged_single_edge  1 if AGED, once risen in the measured cycle, stays high until RESET 3
*   aged_rise_ns      AGED's 10-90 % rise in the measured cycle (into the kit inverter)
*   i_timing_ua       mean timer current from RESET 2 falling to AGED rising
*   i_static_na       mean timer current once AGED is high (from 200 ns after AGED to RESET 3)
*   e_reset_fj        energy the timer takes from VDD for one whole cycle: from 1 ns before
*                     RESET 2 to 50 ns after AGED rises (RESET edge, timing run, AGED edge)
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vrs rsrc 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0
+ 2500.0n 0 2500.1n {vdd} 2502.0n {vdd} 2502.1n 0
+ 5000.0n 0 5000.1n {vdd} 5002.0n {vdd} 5002.1n 0
+ 5200.0n 0 5200.1n {vdd} 5202.0n {vdd} 5202.1n 0)
xrb rsrc 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xdut reset aged vddt 0 wisp_age
xld aged 0 0 vdd vdd agedb sky130_fd_sc_hd__inv_1
.option method=gear
.control
set num_threads=1
save v(vdd) v(vddt) v(reset) v(aged) i(vddt) v(xdut.x)
tran 0.1n 7500n
let half = v(vdd)[0] / 2
* the curves for doc/ (make age): RESET, the timing node, AGED
wrdata age.txt v(reset) v(xdut.x) v(aged)
meas tran tr2 when v(reset)=$&half fall=2
meas tran tr2r when v(reset)=$&half rise=2
meas tran ta2 when v(aged)=$&half rise=1 td=$&tr2
meas tran tr3 when v(reset)=$&half rise=3
meas tran tr4 when v(reset)=$&half fall=4
meas tran tr4r when v(reset)=$&half rise=4
meas tran ta4 when v(aged)=$&half rise=1 td=$&tr4
meas tran tf2 when v(aged)=$&half fall=1 td=$&ta2
let aged_single_edge = tf2 gt tr3
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
meas tran aged_rise_s trig v(aged) val=$&v10 rise=1 td=$&tr2 targ v(aged) val=$&v90 rise=1 td=$&tr2
let aged_rise_ns = aged_rise_s * 1e9
let t_age_ns = (ta2 - tr2) * 1e9
let t_age_restart_ns = (ta4 - tr4) * 1e9
let tx = ta2 - 1n
meas tran x_trip_v find v(xdut.x) at=$&tx
meas tran x_before_reset4_v find v(xdut.x) at=$&tr4r
meas tran x_after_reset4_v find v(xdut.x) at=$&tr4
let x_after_reset_mv = x_after_reset4_v * 1000
let tpre = tr4r - 1n
meas tran aged_before_restart_v find v(aged) at=$&tpre
let p = -v(vddt) * i(vddt)
let ineg = -i(vddt)
meas tran q_timing integ ineg from=$&tr2 to=$&ta2
let i_timing_ua = q_timing / (ta2 - tr2) * 1e6
let ts0 = ta2 + 200n
let ts1 = tr3 - 10n
meas tran q_static integ ineg from=$&ts0 to=$&ts1
let i_static_na = q_static / (ts1 - ts0) * 1e9
let te0 = tr2r - 1n
let te1 = ta2 + 50n
meas tran e_cycle integ p from=$&te0 to=$&te1
let e_reset_fj = e_cycle * 1e15
echo "t_age_ns = $&t_age_ns"
echo "t_age_restart_ns = $&t_age_restart_ns"
echo "x_after_reset_mv = $&x_after_reset_mv"
echo "aged_single_edge = $&aged_single_edge"
echo "aged_rise_ns = $&aged_rise_ns"
echo "i_timing_ua = $&i_timing_ua"
echo "i_static_na = $&i_static_na"
echo "e_reset_fj = $&e_reset_fj"
.endc
.end
