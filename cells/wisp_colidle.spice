* wisp_colidle: a whole 128-row column that a bench does not access, as its bit-line pair sees
* it: 128 access-device drain junctions on each line and the leakage of those devices (wordlines
* low) into cell nodes, half of them at 0 V and half at VDDA. It stands for the column addresses
* that the one-word slice (netlist/wisp_slice.spice) does not build, so that the shared nets
* (data lines through the mux, the preset's joined columns, the CR group's equalisers) carry
* their real loads (R20). The cells' own storage is not modelled: these columns are never read.
* Ports: BL BLB (VDDA-domain bit lines), VDDA, VSS. Wire: as wisp_colload's, in the level above.
* Devices are wisp_cell's access device (W 0.42, L 0.15, ad 0.061 shared drain) with m = 64.
.subckt wisp_colidle BL BLB VDDA VSS
XBL0 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00 m=64
XBL1 BL VSS VDDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00 m=64
XBB0 BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00 m=64
XBB1 BLB VSS VDDA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00 m=64
.ends wisp_colidle
