* wisp_age: the age timer of the parked bit-line levels. Each preset pulses RESET; AGED is
* low from RESET until T_age after RESET falls, then high until the next RESET, whatever the
* clock does. The next CR write after AGED rises restores the lines to VDDA and presets them.
* How: RESET empties the timing capacitor (node x) and clears the latch; then the res_high_po
* charges x from VDD. When x reaches the trip of XN1 (an NMOS threshold plus the overdrive
* that beats the keeper: 0.63 V at tt, 0.56 V at ff 85 C, 0.71 V at ss -40 C) the latch flips
* once and AGED rises. AGED then opens the resistor's path (no static current) and holds x at
* VSS (no slow node left on a gate), so the block draws only leakage until the next RESET.
*   T_age = R C ln(VDD / (VDD - Vtrip)): R and C at their fast corner and the low threshold
*   when hot both shorten it, so ff 85 C, the corner of the fastest droop, is the shortest.
*   benches/age.sp: T_age 417 ns ff, 632 ns tt, 955 ns ss (restarted mid-run: 4-5 % less);
*   about 1 uA while timing, 0.03-0.11 nA once AGED is high, 0.92-1.19 pJ a whole run.
* Ports: RESET (VDD logic, high >= 2 ns once per preset), AGED (VDD logic, out), VDD, VSS.
* Load: AGED drives a kit inverter (up to 10 fF); RESET loads about 6 fF of gates.
* Junction areas: W x 0.29 um for a contacted end. PMOS that are off while AGED is high have
* L 0.35 um: at ff 85 C a 1 um / 0.15 um pfet_01v8 leaks 47 nA, at L 0.35 um a few pA.
.subckt wisp_age RESET AGED VDD VSS
*
* ---- timing: R from VDD through two series PMOS (both on only while RESET and AGED are low)
* XPR1 minimum: on-resistance (about 10 kohm, estimate) 0.5 % of R. XPR2 L 0.35: off while
* AGED is high
XPR1 r1 RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2 rt AGED r1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* R: 12 units of the bias string's res_high_po (W 0.35 um, L 175 um, 176 kohm at tt): 2.1 Mohm.
* The energy of a whole run is about 0.85 T_age VDD^2 / R, so R is as large as the area allows
* (2.1 mm of poly, about 1 kohm a um)
XR1 rt ra1 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR2 ra1 ra2 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR3 ra2 ra3 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR4 ra3 ra4 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR5 ra4 ra5 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR6 ra5 ra6 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR7 ra6 ra7 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR8 ra7 ra8 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR9 ra8 ra9 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR10 ra9 ra10 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR11 ra10 ra11 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR12 ra11 x VSS sky130_fd_pr__res_high_po_0p35 L=175
* C: cap_mim_m3_1 17.6 um x 17.6 um, 0.63 pF at tt (over the resistor, on met3/capm): with
* 2.1 Mohm, T_age 0.63 us at tt, three times the 160 ns of a burst of eight CR writes at
* 50 MHz after a preset, and 0.42 us at ff 85 C, far below half the ff droop time of the
* parked levels (benches/droop_rate.sp; doc/datasheet-age.md)
XC x VSS sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6
* x to VSS while RESET: 2 um, about 420 ohm (estimate): tau 0.27 ns on 0.65 pF; the shortest
* RESET (2 ns) leaves x within 2 mV of VSS (age bench, RESET during timing, every corner).
* While AGED: minimum, it only holds x at VSS
XNX1 x RESET VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNX2 x AGED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- the latch: a (high while timing) and q (high once aged), cross-coupled
* set: XN1 (gate x) pulls a against the keeper. 1 um: its current rises 10x per 90 mV of x
* below threshold, so the fight with the keeper's 0.5 uA lasts about 0.1 us of the ramp
XN1 a x VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper of a: XPK (gate q, short: a small gate to switch) in series with XPKL, a current
* limiter (gate at VSS, always on, W 0.42 L 20: 0.54 uA at tt, 0.72 uA at ff 85 C). Weak, so
* the trip stays near the threshold and the fight's crowbar small; a long-L gate on q instead
* cost 70 fF switched each run. Strong against XN1's leakage at x = 0 (pA)
XPKL k VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK a q k VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a's pull-down once q is high (holds a low after x returns to VSS): minimum
XNK a q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q = NOT a. The NMOS side is limited too (XNQL, gate at VDD, W 0.42 L 8: 6.7 uA at tt), so
* q starts rising early while a falls slowly, and the crowbar stays small; it only holds q
* low while timing, against XPQ's leakage
XNQ q a m VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQL m VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQ q a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clear: RESET pulls q low (1 um NMOS against XPQ's 0.42/0.35 um) and rstb pulls a high (1 um
* PMOS; XNK is off as soon as q is low), so RESET wins from either state within its 2 ns
XNR q RESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA a rstb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rstb = NOT RESET: minimum inverter, its only load is XPA's gate
XNI rstb RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI rstb RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- output: two minimum inverters from q (AGED rises in 0.21-0.26 ns into a kit inv_1);
* AGED also drives the two switches above
XNO1 agb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO1 agb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO2 AGED agb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO2 AGED agb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wisp_age
