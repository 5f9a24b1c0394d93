# wisp_crgroup: the drawn core

![layout of wisp_crgroup](wisp_crgroup_layout.png)

The two-level charge-recycling group, drawn by layout/wisp_crgroup.py from
cells/wisp_crgroup.spice (`make layout`, about ten seconds): 198 MOS and one cap_mim_m3_1
(1 x 1 um), drawn with klayout.db in five strips (an NMOS row and a PMOS row facing one gap,
shared gate columns and diffusion, rails and taps outside), every connection a path on a
0.25 um grid over metal 1 to 3 found by a maze search with negotiated congestion, the nets
that move in a CR write routed first; the data lines DU/DUB and DL/DLB routed as mirror images
about the chain's axis in a zone of their own (doc/notes-layout.md tells how it got there).
The picture is made by layout/plot_layout.py (`make layout-png`).

Every figure below is from the extracted layout of the current schematic: `signoff run
signoff/wisp_core.toml --only drawn` (DRC, LVS, extraction) and `signoff sim
signoff/wisp_core.toml core_caps` (layout/core_caps.py on the extracted netlist).

| figure | value |
|---|---|
| size | 40.87 x 23.32 um, 953.1 um2 (wisp_crgroup.area_um2) |
| DRC | no violation: the kit's KLayout deck and Magic's full rules |
| LVS | devices and 47 ports match |
| wiring (extracted C) | 247.4 fF in all (wisp_crgroup.wiring_fF) |
| data lines | DU 2.182 fF, DUB 2.172 fF, DL 2.262 fF, DLB 2.258 fF of wire |
| data-line pair mismatch | DU/DUB 0.497 %, DL/DLB 0.185 % (row core_pair_mismatch, limit 1 %) |
| columns' bit-line pairs | at most 0.753 fF apart (printed, not judged; under 0.7 % of a 110 fF line) |
| wire a CR write charges | 66.1 fF (cr_write_wire_fF: every net that moves, one net of each steered or column group); 96.3 fF over every listed net |
| of which the bootstrapped gate GK | 5.35 fF |
| wire a full-swing write charges | 14.0 fF (fs_write_wire_fF); 21.7 fF over every listed net |

## Write energy on the extracted core

`signoff sim signoff/wisp_core.toml core_energy` at tt (benches/core_energy.sp, post script
benches/write_energy.py core_energy): pJ a word, eight CR writes then eight full-swing writes
of the same words on the one-word slice, both CR groups extracted; figures of signoff run
signoff/wisp_core.toml on the clean clone of CI's run of 4c2a0ca.

| figure | extracted core |
|---|---|
| CR write, counted supplies | 1.586 |
| of which VDDK (the groups' logic) | 0.645 |
| of which VDDAK (bootstrap drivers, equaliser gates) | 0.253 |
| of which VDDAL (the chain's line supply) | 0.199 |
| full-swing write | 1.867 |
| S_cr / K / S_fsw / F | 0.489 / 1.097 / 0.655 / 1.213 |
| ratio (row core_write_energy_ratio, limit 50 %) | 84.94 % (pending) |
| preset / restore / break-even writes | 2.156 / 2.663 / 17.1 |
| bits read wrong (check reads) | 0 of 9 words |

On the schematic, before this drawing, the same slice gave 61.4 % (CR 1.063, full swing
1.731 pJ). Why the row is out of reach with this structure: doc/design-notes.md, "Write
energy, attempt 3".

## Faults

The planted layout fault tests/faults/layout_data_zone_dropped.patch (the data lines' keep-out
zone left out) is applied to a copy of the generator by `signoff run signoff/wisp_core.toml`
and must make core_pair_mismatch fail.

## What is not done here

- The ports other than the lines are not brought to the block's edge.
- The other blocks of the macro are not drawn; in signoff/wisp.toml only wisp_crgroup has a
  layout, so every macro bench simulates this group extracted and the rest as schematics.
