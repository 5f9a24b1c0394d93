* wisp_colmux: one column address's slice of the 4:1 column mux: the four bit columns of column
* address c (physical columns 4c..4c+3, side by side) with their transmission gates to the four
* bits' data lines D0/DB0..D3/DB3, and their bit-line precharge and equaliser. The four columns
* share one select and one precharge gate driver (their controls are the same), so a change of
* column address or an access moves one driver a slice, not four.
*   select: the gates are on while CS (this column address, held) or ALL (the preset: every
*           column joined to the data lines) is high.
*   precharge: on while PCH (bits 1 and 3, the lower level) or PCHU (bits 0 and 2, the upper
*           level) is high, except during an access window (ACC) when CS is high: reads and
*           full-swing writes open only the selected column's lines. PCH and PCHU are the same
*           but in a preset's first step, which restores the upper lines (PCHU) while the CR
*           groups dump the lower ones to VSS.
* Ports: CS ALL PCHU PCH ACC (VDD logic); BL0 BLB0 .. BL3 BLB3 (this column address's bit lines, bit b
* on BLb), D0 DB0 .. D3 DB3 (data lines, VDDA domain); VDDG (gate drivers, VDD), VDDAP (precharge
* supply, VDDA), VDDA (n-wells), VSS.
* Loads: the select nets drive 8 NMOS (1 um) and 8 PMOS (2 um) gate halves; each precharge gate
* 4 x 3 um + 2 x 1.5 um of PMOS (about 20 fF).
.subckt wisp_colmux CS ALL PCHU PCH ACC BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ D0 DB0 D1 DB1 D2 DB2 D3 DB3 VDDG VDDAP VDDA VSS
* select: selb = NOR(CS, ALL) drives the 8 PMOS halves (16 um, about 22 fF); sel = !selb the 8
* NMOS halves (8 um, about 11 fF). 1/2 um devices: 0.1-0.2 ns edges, on address changes only
XN1A selb CS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B selb ALL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A n1 CS VDDG VDDG sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B selb ALL n1 VDDG sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 sel selb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 sel selb VDDG VDDG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transmission gates: the NMOS half passes the lower levels (0 to VDDA/2), the PMOS half the
* upper ones and the read's VDDA. NMOS 1 um: 1-4 kohm up to VDDA/2 at ss (switch sweep); PMOS
* 2 um: 4.5 kohm at VDDA, the read path
XTN0 BL0 sel D0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP0 BL0 selb D0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB0 BLB0 sel DB0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB0 BLB0 selb DB0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN1 BL1 sel D1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1 BL1 selb D1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB1 BLB1 sel DB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB1 BLB1 selb DB1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN2 BL2 sel D2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 BL2 selb D2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB2 BLB2 sel DB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB2 BLB2 selb DB2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN3 BL3 sel D3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3 BL3 selb D3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB3 BLB3 sel DB3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPB3 BLB3 selb DB3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge gates: pgu = NAND(PCHU, NAND(CS, ACC)) for the upper bits' lines, pgl = NAND(PCH,
* NAND(CS, ACC)) for the lower bits'; low turns the precharge on. x1 is minimum (now two gates);
* each second NAND drives 15 um of precharge PMOS (about 20 fF): 1/1 um, 0.15 ns edges (half of
* one 2/2 um NAND into 40 fF, so a read's precharge moves as before)
XN3A x1 CS n3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3B n3 ACC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3A x1 CS VDDG VDDG sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3B x1 ACC VDDG VDDG sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4A pgu PCHU n4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4B n4 x1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4A pgu PCHU VDDG VDDG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4B pgu x1 VDDG VDDG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5A pgl PCH n5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5B n5 x1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5A pgl PCH VDDG VDDG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5B pgl x1 VDDG VDDG sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge: 3 um PMOS per line: the first read after CR writes finds lines at 0 V; at ss -40 C
* (VDDA 1.30 V, |Vtp| about 1.0 V) a 1.5 um device left them at 0.6-0.8 V after 1 ns (design
* notes); 3 um gives 3 kohm near VDDA (switch sweep: 9 kohm um), tau 0.5 ns on 170 fF. The
* equaliser (1.5 um) joins the pair meanwhile
XPC0 BL0 pgu VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPCB0 BLB0 pgu VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPE0 BL0 pgu BLB0 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC1 BL1 pgl VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPCB1 BLB1 pgl VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPE1 BL1 pgl BLB1 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC2 BL2 pgu VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPCB2 BLB2 pgu VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPE2 BL2 pgu BLB2 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC3 BL3 pgl VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPCB3 BLB3 pgl VDDAP VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPE3 BL3 pgl BLB3 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wisp_colmux
