* wisp_wldrv: local wordline driver of one word (divided wordline, R1): LWL = RS & WLC, where
* WLC is the wordline enable already gated by the word's column address. Its output stage
* runs from WLSUP (VDD in CR writes, VDDA in reads and full-swing writes), so the written
* word's access devices see VDD only in CR writes.
* Ports: RS WLC (VDD logic), LWL (to the word's 4 cells), WLSUP (VDD or VDDA), VDD VSS.
* Load: 8 access gates of 0.42/0.15 and the word's wire, about 10 fF.
.subckt wisp_wldrv RS WLC LWL WLSUP VDD VSS
* NAND2 at minimum size: 16 of them load each WLC, 4 each RS, so their inputs set the energy
* of the wordline enable (about 1.2 fF an input)
XN1 nb RS n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 n1 WLC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 nb RS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 nb WLC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter from WLSUP: 1 um PMOS raises 10 fF in about 0.15 ns at VDDA (LWL rise
* <= 0.5 ns); its n-well is at VDD, the highest WLSUP, and its gate swings to VDD, so it is off
* whichever rail WLSUP is on. NMOS 0.84 um pulls LWL down in about 50 ps, so the wordline is off
* before the CR group's EV (phase_gaps)
XP3 LWL nb WLSUP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 LWL nb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wisp_wldrv
