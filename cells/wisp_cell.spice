* wisp_cell: 6T bit cell of the wisp array. Holds one bit on Q/QB between its split column
* rails VDDM and VSSM; BL/BLB reach Q/QB through two NMOS access devices gated by WL.
* Ports: BL BLB (VDDA-domain bit lines), WL (VDDA in reads, VDD in CR writes), VDDM VSSM
* (column rails, floated or source-biased by the column switches), VDDA (the array's n-well)
* VSS (substrate: the NMOS bodies stay at 0 V when VSSM floats or is source-biased).
* Load: one access junction on each bit line; the row's wordline sees two access gates.
* Junction areas: W x 0.29 um for a contacted end, W x 0.15 um for a shared uncontacted end.
* Parameter lpu: the pull-ups' length in um (0.5 in the upper level's cells, 2 in the lower's).
.subckt wisp_cell BL BLB WL VDDM VSSM VDDA VSS lpu=0.5
* access: minimum width; with a VDDA wordline it gives >= 8 uA of read current at ss -40 C
* (read row of the cell budget), and the cell ratio PD/PG = 1.5 keeps reads non-destructive
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.061 as=0.063 pd=0.71 ps=1.00
* pull-down: 0.64 um against the 0.42 um access device: cell ratio 1.5 for read stability
XPDL Q QB VSSM VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.096 as=0.186 pd=0.94 ps=1.86
XPDR QB Q VSSM VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.096 as=0.186 pd=0.94 ps=1.86
* pull-up: minimum width; its length lpu is set by the cell's level (netlist/make_netlists.py).
* Upper level (bits 0 and 2), lpu = 0.5 um: the upper write must pull the old high node down
* through the access device to the stack's middle line (about VDDA/2, so the access device has
* little overdrive), against this pull-up; at fs -40 C (fast PMOS, slow NMOS) a 0.15 um pull-up
* held the node, and 0.3 um left 17 mV at the window's end (cell_write at fs, design notes); a
* longer one slows the cell's own regeneration after the window (1.5 um: 8 of 16 written cells
* under 200 mV 5 ns after it, cell_write at fs).
* Lower level (bits 1 and 3), lpu = 2 um: in a CR write the lower cell's high node sits on the
* stack's middle line through its access device, and this pull-up feeds the floated VDDM's
* charge into that line (12-14 fC a write through a held cell's access device at fs), which
* raises the middle and takes the little overdrive the upper write's access device has. With
* 2 um the upper write at fs ends 170.7 mV apart (125.9 mV at 0.5 um) and the lower write at
* least 579 mV apart at every corner (cell_write, extracted CR group); a held lower cell still
* feeds 12 fC, the upper write's weakest case (design notes).
* The n-well is the array's VDDA, not the split VDDM
XPUL Q QB VDDM VDDA sky130_fd_pr__pfet_01v8 W=0.42 L={lpu} ad=0.063 as=0.122 pd=0.72 ps=1.42
XPUR QB Q VDDM VDDA sky130_fd_pr__pfet_01v8 W=0.42 L={lpu} ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends wisp_cell
