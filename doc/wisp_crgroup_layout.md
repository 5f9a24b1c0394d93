# wisp_crgroup: the drawn core

![layout of wisp_crgroup](wisp_crgroup_layout.png)

The two-level charge-recycling group, drawn by layout/wisp_crgroup.py from
cells/wisp_crgroup.spice (`make layout`, about a second): 117 MOS (sky130_fd_pr__nfet_01v8 and
__pfet_01v8, single fingers from Magic's sky130 generators), 29 ports. The picture is made by
layout/plot_layout.py (`make layout-png`). Every figure here is from the extracted layout
(`signoff run signoff/wisp_core.toml`, `make core-caps`) of the current schematic.

| figure | value |
|---|---|
| size | 22.83 x 53.31 um, 1217.1 um2 (signoff: wisp_crgroup.area_um2) |
| DRC | no violation: the kit's KLayout deck and Magic's full rules |
| LVS | 117 devices and 29 ports match |
| wiring (extracted C) | 201.5 fF in all (signoff pex) |
| data lines | DU 5.594 fF, DUB 5.609 fF, DL 4.459 fF, DLB 4.442 fF of wire |
| pair mismatch | DU/DUB 0.270 %, DL/DLB 0.363 % (row core_pair_mismatch, limit 1 %) |
| wire a CR write charges | 40.547 fF (cr_switched_wire_fF): EQ 1.738, EQB 0.494, EV 2.655, EVB 7.519, COLF 3.847, and the mean of each steered group: tpu/tpub 6.24, g11..g00 5.31, bl1/bl0 5.05, cg0..3 4.53, cgb0..3 3.17 fF |
| write energy ratio on the extracted core | not measured: the core_energy bench is not written yet (signoff/pending) |

## Floorplan (top to bottom)

| rows | what | why |
|---|---|---|
| pa (PMOS, VDDA well), na (NMOS) | the chain: top switches, links, bottom switches, equalisers, full-swing pull-downs, dummies at the row ends | mirror-symmetric about the block's axis: one mirror swaps DU with DUB and DL with DLB; XEQP and XEQL on the axis; the data lines leave at the top edge on met3 and cross only these rows |
| nd, pd | EV gate drivers (link and bottom NORs, top NANDs), XEQN on the axis | their NMOS drains face the chain's gate channel, so the steered gates are short; mirrored like the chain |
| nl, pl | steering selects and the full-swing inverter | static: they move when the data change |
| nf, pf | full-swing NORs | move in FSW writes only |
| nk, pk, pc, nc | column power: NAND(COLF, CSELk), its inverter, the VDDM PMOS and VSSM NMOS switches | the switches' gates share one channel |

Wiring: a supply rail on metal 1 along each row (n-well and substrate taps at the row ends);
between rows a channel of metal-2 tracks, reached by metal-1 stubs; a met3 trunk for each net
that spans channels (the supplies at both ends of the block). Ports are labelled on metal in
the top cell: the data lines at the top edge on met3, the others on their trunk, track or
rail.

## What is not done here

- The ports other than the data lines are not brought to the block's edge.
- The core's write energy (core_energy) is a later bench; the macro's signoff/wisp.toml still
  simulates the schematic of wisp_crgroup (no layout key there yet).
