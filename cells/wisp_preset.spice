* wisp_preset: the read-to-write preset's reference string. The preset itself is done by charge
* (R18, R28): the CR groups dump the lower pairs to VSS, link an upper line into a lower line
* and equalise every pair, which leaves the levels near 3VDDA/4 and VDDA/4 by charge symmetry.
* During that equalise (PW high, with every mux column joined to the data lines by ALL) this
* res_high_po string's taps at 3VDDA/4 and VDDA/4 join the upper bits' data lines (DU0 DUB0 DU2
* DUB2) and the lower bits' (DL1 DLB1 DL3 DLB3) and trim what the junctions' non-linearity,
* line mismatch and switch injection leave (about 10 mV at ss, plan).
* Ports: PW PWB (VDD logic, PWB its complement), DU0 DUB0 DU2 DUB2 DL1 DLB1 DL3 DLB3 (data
* lines, VDDA domain), VDDG (gate supply, VDD; unused by devices here but kept for the supply
* class), VDDAR (string supply, VDDA), VDDA (n-well), VSS.
* String: 4 segments of about 8.8 kohm (35 kohm): at most 40 uA at VDDA 1.40 V while PW is high
* (plan: <= 40 uA, <= 0.5 pJ a preset), no current otherwise. Each tap's Thevenin resistance is
* about 6.6 kohm: against the 16 lines on a tap (about 2.4 pF) it trims slowly (tau about 16 ns),
* so the charge steps must land within a few mV on their own; the string holds the levels'
* long-term value and removes a share of the residual in the few ns it is on.
* Body: w 0.69 um, 325 ohm/sq: l 17.5 um gives 8.4 kohm body + about 0.4 kohm head.
.subckt wisp_preset PW PWB DU0 DUB0 DU2 DUB2 DL1 DLB1 DL3 DLB3 VDDG VDDAR VDDA VSS
XR4 VDDAR vth VSS sky130_fd_pr__res_high_po w=0.69 l=17.5
XR3 vth vmid VSS sky130_fd_pr__res_high_po w=0.69 l=17.5
XR2 vmid vtl VSS sky130_fd_pr__res_high_po w=0.69 l=17.5
* bottom segment: the enable switch's 0.2 kohm is taken from it (l 17.1 um)
XR1 vtl vbot VSS sky130_fd_pr__res_high_po w=0.69 l=17.1
* enable: 2 um NMOS, about 0.2 kohm with VDD on its gate; its corner spread (+-60 ohm) moves the
* taps by less than 1 mV
XEN vbot PW VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* upper tap switches: transmission gates, 1 um each half: small against the 6.6 kohm tap except
* at ss -40 C, where at 3VDDA/4 both halves are weak (switch sweep) and the charge steps alone
* set the level
XSU0P DU0 PWB vth VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU0N DU0 PW vth VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU1P DUB0 PWB vth VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU1N DUB0 PW vth VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU2P DU2 PWB vth VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU2N DU2 PW vth VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU3P DUB2 PWB vth VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU3N DUB2 PW vth VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower tap switches: NMOS 0.42 um, about 3 kohm at VDDA/4
XSL0 DL1 PW vtl VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSL1 DLB1 PW vtl VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSL2 DL3 PW vtl VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSL3 DLB3 PW vtl VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wisp_preset
