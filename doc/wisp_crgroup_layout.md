# wisp_crgroup: the drawn core

![layout of wisp_crgroup](wisp_crgroup_layout.png)

The two-level charge-recycling group, drawn by layout/wisp_crgroup.py from
cells/wisp_crgroup.spice (`make layout`, about a second):
194 MOS (sky130_fd_pr__nfet_01v8 and __pfet_01v8, single fingers from Magic's sky130
generators) and one cap_mim_m3_1 (1.5 x 1.5 um), 47 ports. The picture is made by
layout/plot_layout.py (`make layout-png`). Every figure here is from the extracted layout
(`signoff run signoff/wisp_core.toml --only lock,drc,lvs,pex`, `make core-caps`) of the
current schematic.

| figure | value |
|---|---|
| size | 45.25 x 43.88 um, 1985.8 um2 (signoff: wisp_crgroup.area_um2) |
| DRC | no violation: the kit's KLayout deck and Magic's full rules |
| LVS | 195 devices and 47 ports match |
| wiring (extracted C) | 342.9 fF in all (signoff: wisp_crgroup.wiring_fF) |
| data lines | DU 3.828 fF, DUB 3.831 fF, DL 2.836 fF, DLB 2.818 fF of wire |
| data-line pair mismatch | DU/DUB 0.066 %, DL/DLB 0.619 % (row core_pair_mismatch, limit 1 %) |
| columns' bit-line pairs | 0.000 to 0.447 fF apart (BU0/BBU0, at the block's left edge), under 0.4 % of a 110 fF line (printed, not judged) |
| wire a CR write charges | 128.1 fF (cr_write_wire_fF: every net that moves, one net of each steered or column group); 182.6 fF over every listed net |
| of which the bootstrapped gate GK | 7.36 fF (its MIM is 5.4 fF) |
| wire a full-swing write charges | 32.4 fF (fs_write_wire_fF); 48.3 fF over every listed net |
| write energy ratio on the extracted core | 98.1 % at tt against 69.2 % on the schematic (below; the row reads ratio_pct, which the post script does not print) |

Per net, the wire of a CR write (fF): CLK 10.28, ev 9.80, colf 9.22, rg 8.61, evb 8.09,
d1 7.79, wcr 7.51, GK 7.36, kx 5.49, eqb 5.29, colfb 5.05, eq 5.03, da 4.88, gkl 4.41,
e1 3.95, gka and gkb 0.25 each; of the steered groups vg0..3 4.73-5.99, vp0..3 4.75-6.40,
g00..g11 4.07-4.19, bg0/bg1 4.02-4.15, eu0/eu1 3.09-3.13, tpu/tpub 2.91-2.92; of a full-swing
write: fu0/fu1 8.2, fl0/fl1 7.3-8.0, fsdb 6.2, wfs 3.5, fa 3.4,
fsd 3.4 (layout/core_caps.py prints them all).

## Floorplan (top to bottom)

| rows | what | why |
|---|---|---|
| nq (NMOS) | the columns' dump, link and lower equalisers, one mirror-symmetric slice a column (XPMk XPDk XQLk XPDBk XPLk: the mirror swaps BUk with BBUk and BLk with BBLk); then the chain (links, bottom switches, full-swing pull-downs), mirror-symmetric about its own axis (DU with DUB and DL with DLB at once) | sources and drains face the top edge, where the bit lines, VSSM/VDDM and the data lines leave on met3 |
| pq (PMOS on VDDA) | upper equalisers under their columns, VDDM switches midway between columns, the chain's top switches under it | the equalisers' lines meet the row above in one channel; their gates (GK) face the kick below |
| pk (PMOS: VDDAK segment, VDDK), nk (NMOS) | the kick (bootstrap drivers, MIM), EQ's gates, EV's drivers, the steering transmission gates under the chain (mirrored like it), the data complements | outputs share one channel; the order follows the signal: kick, EQ, e1, EV, steering |
| nw, pw | column power (NAND(COLF, CSk), inverter, VSSM switch), COLF, the window's delays and NOR | the two halves of each gate face each other in one channel |
| nf, pf | the full-swing write's window, delays and drivers; the mode complements | they move in full-swing writes only |

Wiring: a supply rail on metal 1 along each well segment (n-well and substrate taps in it);
between rows a channel of metal-2 tracks, filled from both edges by where each net leaves,
reached by metal-1 stubs; a met3 trunk for each net that spans channels (the supplies at both
ends of the block, gates held at a supply by a short trunk to the nearest rail). Neighbouring
devices whose facing source and drain are one net are joined on li1. The MIM sits in the
kick's row, its plate over the row's rail, no other net's met3 within 1.2 um of it. Ports are
labelled on metal in the top cell: the lines at the top edge on met3, the others on their
trunk, track or rail.

## Write energy on the extracted core (core_energy, tt)

One run of each at tt (`signoff sim signoff/wisp_core.toml core_energy --corner tt`, and the
same with `--schematic`; benches/core_energy.sp, post script benches/write_energy.py
core_energy): pJ a word, eight CR writes then eight full-swing writes of the same words on the
one-word slice, both CR groups either drawn (extracted, this drawing) or schematic (no wire).

| figure | schematic | extracted core | difference |
|---|---|---|---|
| CR write, counted supplies | 1.251 | 2.126 | +0.875 |
| of which VDDK (the groups' logic) | 0.453 | 1.188 | +0.735 |
| of which VDDAK (bootstrap drivers) | 0.079 | 0.181 | +0.102 |
| of which VDDAL (the chain's line supply) | 0.141 | 0.185 | +0.044 |
| full-swing write | 1.808 | 2.167 | +0.359 |
| of which VDDK | 0.202 | 0.540 | +0.338 |
| K (CR's own supplies) / F (full swing's) | 0.673 / 1.109 | 1.554 / 1.468 | |
| ratio (S + K) / (S + F), printed as ratio_schematic_pct | 69.16 % | 98.1 % | |
| preset / restore / break-even writes | 2.184 / 2.636 / 8.6 | 1.960 / 2.416 / 106 | |
| bits read wrong (check reads) | 0 of 9 words | 0 of 9 words | |

The VDDK difference of a CR write, 0.735 pJ for the two groups, is 113 fF a group at 1.8 V,
close to the 128 fF of toggled wire that core_caps.py finds (part of which, GK's kick and its
drivers, is on VDDAK): the drawn wire more than doubles what the groups' logic takes from its
supply. The row core_write_energy_ratio (limit 50 %) is far from met on the schematic alone.

## What is not done here

- The ports other than the lines are not brought to the block's edge.
- The macro's signoff/wisp.toml still simulates the schematic of wisp_crgroup (no layout key
  there yet).
- The bench's post script prints the ratio as ratio_schematic_pct, so the locked row
  core_write_energy_ratio (figure core_energy.ratio_pct) finds no value and stays on the
  pending list.
