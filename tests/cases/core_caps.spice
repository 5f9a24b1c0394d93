* Known-answer netlist for layout/core_caps.py (tests/test_core_caps.py), in the form that
* `signoff extract` writes: DU carries 2 + 1 + 0.5 = 3.5 fF, DUB 1 + 2.5 = 3.5 fF (0 %),
* DL 4 fF, DLB 4.02 fF (0.4988 %); tpu 0.75 fF, tpub 0.25 fF.
.subckt wisp_crgroup DU DUB DL DLB EV VSS
X0 DU tpu VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 DU VSS 2e-15
Cw1 DU DUB 1f
Cw2 DU EV 0.5f
Cw3 DUB VSS 2.5e-15
Cw4 DL VSS 4e-15
Cw5 DLB VSS 4.02e-15
Cw6 tpu VSS 7.5e-16
Cw7 tpub VSS 250a
.ends wisp_crgroup
