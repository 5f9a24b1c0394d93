* wisp_bias: standby source-line bias of the wisp array.
* SLEEP = 0 (active): the active switch ties VSL to VSS; the mirror gate line PB is held at
*   VDD, so no branch of the loop conducts (leakage only).
* SLEEP = 1 (standby): the active switch opens; IBIAS, mirrored into a tapped res_high_po
*   string, sets VREF(TRIM); a five-transistor OTA (NMOS pair) compares VSLS, the source line
*   sensed at the array's far end, with VREF and drives an NMOS sink from VSL to VSS; a PMOS
*   bleed lets VSL rise to VREF where the array leaks only picoamps.
* Ports: IBIAS (bench current, 200 nA drawn OUT of the pin by the bench while SLEEP = 1; the
*   pin is a PMOS diode, about VDD - 0.9 V; if the bench keeps drawing it while SLEEP = 0, the
*   PB pull-up supplies it from VDD), TRIM0..2 (VDD logic, static code, TRIM2 the MSB),
*   SLEEP (VDD logic level, changed only between accesses), VSL (the array's source line:
*   every column's VSSM in standby), VSLS (VSL sensed at the array's far end: a gate only),
*   VDD (1.71-1.89 V), VDDA (not used by this version: the bleed runs from VDD so that it
*   mirrors IBIAS; the pin is kept for the architecture's port list), VSS.
* Load: VSL carries the 16 x 16 array (cell junctions and about 0.1 pF of wire) and its
*   standby leakage: 0.19 uA at ff/85 C at code 7, more at fs/85 C and at low codes.
* VREF(code) = 2 x IBIAS x (8 + code) x Ru, Ru = 175 kOhm: 0.56 V + 70 mV x code at tt.
*   res_high_po moves it with corner and temperature; simulated VSL at codes 0 and 7:
*   tt 0.557/1.046 V, ff/85 C 0.509/0.955, fs/85 C 0.577/1.079, ss/-40 C 0.596/1.116,
*   sf/85 C 0.575/1.071 (stability bench).
* Code range (simulated on wisp_cell alone, source bias on VSSM, bit lines at VDDA):
*   - the cell's leakage is set by its off pull-up (W 0.42 L 0.15, 2.2 nA at ff/85 C, about
*     200 x the NMOS), which a source bias reduces only through drain-induced barrier
*     lowering: the ff/85 C leakage halves at VSB = 0.68 V, and at 0.95 V it is 0.35 x;
*   - a nominal cell loses its data at VSB = 0.99 V at ff/85 C (VDDA 1.40 V) and at 0.754 V at
*     fs/85 C (VDDA 1.30 V), where 30 mismatch samples (60 cells) spread with sigma about
*     35 mV, so the weakest cells of the array fail near 0.62-0.65 V.
*   The halving point at ff (0.68 V) lies above the fs failure point of weak cells (0.65 V),
*   so no range meets both ends: code 0 (0.58 V at fs) is set where fs cells still hold, and
*   codes 3 to 7 (0.70-0.96 V at ff) halve the ff leakage or better; code 7 sits just below
*   the ff failure point. The search therefore returns a high code at ff and a low one at fs.
*   At ss and sf (-40 C, VDDA 1.30 V) cells do not hold at code 7 (0.2-0.3 V left across
*   them); the search steps down there too.
* Headroom (R10), NMOS pair chosen: a PMOS pair needs VSG = 1.0 V at 20 nA at ss/-40 C even
*   with its body at its source, so at VDD 1.71 V it accepts at most 1.71 - 1.0 - 0.1 = 0.6 V,
*   below codes 1-7. The NMOS pair needs, at each corner and code,
*     (a) VREF(0) >= VGS(pair, 20 nA, with body effect) + VDS,sat(tail, about 4 Ut = 80 mV):
*         by hand sf/-40 C 0.54 V >= 0.43 + 0.08, ss/-40 C 0.60 V >= 0.47 + 0.08;
*         simulated tail node at code 0: ss 95 mV, sf 86 mV (stability bench, tail0_mv)
*     (b) VGS(sink at the bleed current) >= VREF(7) - VGS(pair) + VDS,sat(pair): the OTA's
*         lowest output must still hold the sink down to the bleed current. By hand
*         ss/-40 C 0.75 V >= 1.12 - 0.55 + 0.08 = 0.65; simulated at ss code 7: sink gate
*         0.746 V, tail 0.518 V (out7_mv, tail7_mv), 0.23 V across XM2; the least is at
*         fs/85 C code 7: sink gate 0.699 V, tail 0.601 V, 0.10 V across XM2 (about 3 Ut),
*         where VSL still sits 3.8 mV from VREF
*     (c) the pair's drain (VDD - VSG of the PMOS load, 0.7 V at ss/-40 C) stays above
*         VREF(7) - VT(pair): 0.70 V >= 1.12 - 0.75 = 0.37.
*   (a) sets the pair's W/L (weak inversion, low VGS), (b) the sink's length and the bleed.
* Current in standby at ff/85 C: IBIAS 200 nA + string 400 nA + bleed 240 nA + tail reference
*   40 nA + tail 40 nA = 0.92 uA by hand; 0.94 uA simulated with leakage (standby bench,
*   loop_ua; budget 1.4 uA, row 2 uA). The array's leakage that the sink carries is the
*   array's, not the loop's.
* Stability: Miller capacitor (with a nulling resistor) from the OTA output to VSL across the
*   sink. The OTA output is the dominant pole; the second pole is gm(sink)/C(VSL). The bleed
*   keeps the sink at 240 nA or more, so gm(sink) >= 3 uS (tt) even where the array leaks
*   picoamps; array leakage (ff, fs at 85 C) raises gm(sink) and the second pole. By that
*   reasoning the least margin would be at the least sink current (tt, sf, ss, code 0); the
*   simulation puts it at ff, code 0 (the reason was not separated). Simulated
*   phase margin (Tian probe, array on VSL, codes 0 and 7): 49.8 deg (ff) to 66.3 deg (ss) with the sink
*   at L 8 and Rz 700 kOhm (below).
* Junction areas: W x 0.29 um for a contacted single finger; the active switch is 10 fingers
*   of 2 um with shared diffusions.
.subckt wisp_bias IBIAS TRIM0 TRIM1 TRIM2 SLEEP VSL VSLS VDD VDDA VSS

* ---- mode logic (VDD): SLB = not SLEEP. Minimum devices: SLEEP changes only between
* accesses, so SLB's edge into the active switch's gate (about 30 fF) needs no speed. A PMOS of
* W 0.84 leaked 32 nA at ff/85 C in standby (its output low), W 0.42 about 2 nA.
XPI0 SLB SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNI0 SLB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- active switch: carries the array's read and write current in active mode.
* 200 uA covers four reading cells (about 40 uA each at ff) plus the cells that flip in a
* written word; <= 20 mV there keeps VSSM within 1.5 % of VDDA, so read current and cell
* stability are those of a grounded array. Ron <= 100 Ohm at ss/-40 C, VGS 1.71 V
* (VOV about 1.0 V, k' about 200 uA/V2): W/L >= 50 by hand; W = 20 um (W/L 133) for a factor
* 2.5 against mobility degradation: simulated 5.9 mV (sf/-40 C) to 9.6 mV (fs/85 C, VDD 1.71)
* at 200 uA. Off in standby: its leakage is small against the 240 nA bleed.
XSW VSL SLB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=3.2 as=3.2 pd=24 ps=24

* ---- bias: IBIAS is drawn out of the PMOS diode XP0; all loop currents are PMOS mirrors of it.
* Unit: W 1 L 2 at 40 nA, repeated (m) for every ratio: the kit's PMOS of W 1 and W 5 differ
* by 3 x in current density at equal VSG, so ratios by width are wrong. L = 2 um so that the
* output conductance and VT mismatch of the mirrors stay small (VSD of the outputs ranges
* 0.6-1.3 V against 0.9 V on the diode).
XP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB is the diode's node (the pin itself). Active mode: pulled to VDD, all mirrors off.
* L = 0.5 to keep its off leakage into PB (standby) at picoamps.
XPU IBIAS SLEEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* string feed: 2 x IBIAS = 400 nA, the largest share of the budget that leaves Ru at
* 175 kOhm (175 um of 0.35 um poly a step: 2.6 mm of string, plus 0.35 mm in XRZ1-2)
XPSTR T7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed: 1.2 x IBIAS = 240 nA into VSL. Sets the sink's least current, hence its least gm
* (second pole, see XCC) and its least VGS (headroom (b)); 240 nA charges VSL (about 0.8 pF
* with XCC) from 0 to 1 V in about 3.5 us where the array leaks nothing.
XPBL VSL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail reference: 40 nA into the NMOS diode XNTD
XPT NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS diode and tail, 1:1, 40 nA. W 2 L 2: weak inversion, so the tail saturates at about
* 4 Ut = 80 mV of VDS (headroom (a)).
XNTD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* active mode: tail gate held at VSS (no mirror current reaches it then)
XNPB NB SLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- OTA: NMOS pair, PMOS mirror load, 20 nA a side.
* VSLS on the diode side (non-inverting: VSL up -> OUT up -> sink pulls VSL down).
* Pair W 10 L 1 (W/L 10): weak inversion, VGS 0.43 V at sf/-40 C (headroom (a)); area
* 10 um2 keeps the offset near 2 mV (1 sigma).
XM1 D1 VSLS TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 OUT VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load W 1 L 2: the same unit as the bias mirror; L 2 for output resistance (gain about 100)
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* active mode: OUT held at VSS, so the sink is off and XCC starts from 0 V
XNPO OUT SLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- sink: from VSL to VSS, carries bleed plus array leakage (0.24-1 uA).
* W 0.42 L 8: narrow and long so that its VGS at the 240 nA bleed stays above the OTA's lowest
* output (headroom (b)), and its gm at the largest current stays moderate. L 4 was short at
* sf/85 C (fast NMOS, hot): with the OTA's output at its lowest (0.61 V, the tail) the sink
* still carried more than bleed and leakage, and VSL sat 58 mV under VREF at code 7
* (stability bench, op_ok7 = 0). L 8 raises its VGS at a given current by about
* n Ut ln 2 = 30 mV: sf code 7 within 10 mV of VREF; phase margin 50-59 deg at the five
* corners (stability bench, schematic). L 12 cost margin at ff (43.7 deg, limit 45).
XMS VSL OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- compensation: Miller capacitor OUT to VSL, with a series resistor (nulling zero).
* UGF = gm1 / Cc; the second pole is gm(sink) / C(VSL), C(VSL) about 0.8 pF (array, wire,
* XM1's gate). The least gm(sink) is at the least sink current, the bleed alone (tt, ss, sf,
* where the array leaks picoamps): 3.0 uS at tt (simulated), p2 about 3.8e6 rad/s. With gm1
* 0.5 uS (20 nA, tt), Cc = 0.4 pF puts the UGF near 1.25e6 rad/s, a third of p2.
* Rz = 700 kOhm > 1 / gm(sink) at the least current (333 kOhm), so the Miller zero stays in
* the left half plane at every corner instead of the right-half-plane zero gm(sink)/Cc, at
* 1 / (Cc (Rz - 1/gm(sink))), about 7e6 rad/s at tt by hand and lower at ff; the pole Rz with
* C(OUT) (about 12 fF) is at 1.2e8 rad/s, far above the UGF. Simulated (stability, every
* corner): 49.8 deg at ff, code 0, the least; 350 kOhm gave 44.4 deg and 525 kOhm 47.1 deg there
* (design notes).
* Rz is four string units (res_high_po W 0.35 L 175); Cc is cap_mim_m3_1 14 um x 14 um.
XRZ1 OUT CZ1 VSS sky130_fd_pr__res_high_po_0p35 L=175
XRZ2 CZ1 CZ2 VSS sky130_fd_pr__res_high_po_0p35 L=175
XRZ3 CZ2 CZ3 VSS sky130_fd_pr__res_high_po_0p35 L=175
XRZ4 CZ3 CZ VSS sky130_fd_pr__res_high_po_0p35 L=175
XCC CZ VSL sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* ---- reference string: 15 equal res_high_po units (W 0.35 L 175, Ru = 175 kOhm at tt, head
* resistance included): 8 units from VSS to T0, one unit a tap above. Equal units, so the
* code steps track the base across process and temperature.
XR1 R1 VSS VSS sky130_fd_pr__res_high_po_0p35 L=175
XR2 R2 R1 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR3 R3 R2 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR4 R4 R3 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR5 R5 R4 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR6 R6 R5 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR7 R7 R6 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR8 T0 R7 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR9 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR10 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR11 T3 T2 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR12 T4 T3 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR13 T5 T4 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR14 T6 T5 VSS sky130_fd_pr__res_high_po_0p35 L=175
XR15 T7 T6 VSS sky130_fd_pr__res_high_po_0p35 L=175

* ---- 8:1 mux: a binary tree of transmission gates, one level a trim bit. Only the gate of
* XM2 hangs on VREF, so no DC current flows through the tree. NMOS alone saturated VREF at
* 1.03 V at ss/-40 C (VGS 0.6 V against VT 0.85 V with body effect at 1.1 V), which merged
* codes 6 and 7 there; the PMOS half passes the top taps. Minimum size: the off devices'
* leakage (ff/85 C, about 1 nA) across the on path (about 30 kOhm there) is tens of
* microvolts, and into a 175 kOhm unit about 0.2 mV. Trim inverters: minimum CMOS.
XPT0 T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT0 T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT1 T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT1 T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2 T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT2 T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 1 (TRIM0)
XN10 M10 T0B T0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP10 M10 TRIM0 T0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN11 M10 TRIM0 T1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP11 M10 T0B T1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN12 M11 T0B T2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP12 M11 TRIM0 T2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN13 M11 TRIM0 T3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP13 M11 T0B T3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN14 M12 T0B T4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP14 M12 TRIM0 T4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN15 M12 TRIM0 T5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP15 M12 T0B T5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN16 M13 T0B T6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP16 M13 TRIM0 T6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN17 M13 TRIM0 T7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP17 M13 T0B T7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 2 (TRIM1)
XN20 M20 T1B M10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP20 M20 TRIM1 M10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN21 M20 TRIM1 M11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP21 M20 T1B M11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN22 M21 T1B M12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP22 M21 TRIM1 M12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN23 M21 TRIM1 M13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP23 M21 T1B M13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 3 (TRIM2)
XN30 VREF T2B M20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP30 VREF TRIM2 M20 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN31 VREF TRIM2 M21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP31 VREF T2B M21 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wisp_bias
