* Known-answer netlist for layout/core_caps.py (tests/test_core_caps.py), in the form that
* `signoff extract` writes (inner nets in lower case): DU carries 2 + 1 + 0.5 = 3.5 fF, DUB
* 1 + 2.5 = 3.5 fF (0 %), DL 4 fF, DLB 4.02 fF (0.4988 %); EV 0.5 fF, tpu 0.75 fF, tpub
* 0.25 fF, gk 3 fF (a CR write: EV + GK + the mean of tpu and tpub = 4 fF; the listed nets'
* total 4.5 fF); BU0 1 fF, BBU0 1.1 fF (0.1 fF apart, 9.524 % of their wire).
.subckt wisp_crgroup DU DUB DL DLB BU0 BBU0 EV VSS
X0 DU tpu VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 DU VSS 2e-15
Cw1 DU DUB 1f
Cw2 DU EV 0.5f
Cw3 DUB VSS 2.5e-15
Cw4 DL VSS 4e-15
Cw5 DLB VSS 4.02e-15
Cw6 tpu VSS 7.5e-16
Cw7 tpub VSS 250a
Cw8 gk VSS 3f
Cw9 BU0 VSS 1f
Cw10 BBU0 VSS 1.1f
.ends wisp_crgroup
