# wisp: design notes, the drawn core (wisp_crgroup)

One entry a failure met while building layout/wisp_crgroup.py and signoff/wisp_core.toml:
what was seen, its cause, its fix, and the run that shows the fix. "DRC" is
`signoff run signoff/wisp_core.toml --only drc` (the kit's KLayout deck on one thread, and
Magic's full rules); "LVS" the same command's lvs; capacitances are from
`make core-caps` (`signoff extract`, then layout/core_caps.py) on the current
cells/wisp_crgroup.spice (117 MOS).

### Implant spacing between neighbouring devices
Seen: DRC, 60 nsdm.1 and 52 psdm.1 errors (0.38 um) on the first drawing.
Cause: each device from Magic's generator carries its own select layer, 0.125 um beyond its
diffusion; two devices 0.34 um apart leave a 0.09 um gap of select between them.
Fix: one nsdm/psdm band over each run of devices between taps (the taps keep their own,
0.34 um away). The next DRC run had no nsdm/psdm error.

### Trunks off the 5 nm grid
Seen: DRC, x.1b OFFGRID on met2, via2 and met3 (316 vertices).
Cause: a trunk's x was the median of its pins, halved to 1 nm.
Fix: trunk places (and labels) are snapped to 10 nm, and the script fails on any box off the
5 nm grid. Next run: no OFFGRID.

### Notch between two pads of one net on a track
Seen: DRC, m2.2 (KLayout 12, Magic 66) at pairs of pads 0.065 um apart.
Cause: a via1 pad and a via2 pad of the same net on one 0.14 um track, closer than the
spacing: the track between them leaves a notch narrower than 0.14 um.
Fix: pads of one track closer than 0.14 um are joined by a filler of the smaller pad's
height. Next run: DRC clean, LVS 117 devices and 29 ports match.

### The line pairs did not match (20 % and 8.6 %)
Seen: first extraction: DU 5.735 fF against DUB 7.019 fF (20.1 %), DL 3.889 against DLB
4.237 fF (8.6 %); limit 1 %.
Cause: the chain's switches were placed in one row with no symmetry, and the data lines'
tracks and trunks took whatever place the router's order gave them.
Fix, in steps (worst pair after each):
1. the chain in mirror-symmetric rows about the block's axis: one mirror swaps DU with DUB
   and DL with DLB at once (XS01 <-> XS10, XS00 <-> XS11, XSB0 <-> XSB1, XFDx <-> XFDxB),
   the devices between a pair's lines (XEQP, XEQL, XEQN) on the axis, the data lines to the
   top edge on met3, pairs' trunks mirrored with nothing else within 1.4 um: 2.4 % / 9.5 %;
2. supply trunks at both ends of the block, the gate nets of mirror-image switches (tpu/tpub,
   g01/g10, g00/g11, bl0/bl1, ...) on mirrored trunks and equal track indices: 1.9 % / 6.8 %;
3. nets whose pins mirror onto themselves (EQ) on the axis, and stub equalisation: 0.21 % /
   0.57 %; after the later changes 0.270 % / 0.363 % (core_pair_mismatch, signoff run).
DL and DLB cannot share a track: every link joins one upper and one lower line, so under one
mirror one of the two pairs must cross the axis (DL has pins at XS01, left, and XS11, right).
They sit on two adjacent tracks, and the stubs of the line on the nearer track are drawn on
(met1, no via) to the other's track, so both lines carry the same stub length.

### No symmetric place for a mirrored pair of trunks
Seen: `make layout` stopped: "no symmetric trunk places for g00/g11" after the driver row
was reordered.
Cause: the search for mirror places stepped only 4 um away from the pair's ideal places.
Fix: it searches the whole block width. (That reorder was then dropped: see below.)

### Two vias of one net too close
Seen: DRC, via.2 (0.17 um) twice, after the driver row was reordered.
Cause: a gate stub from above and a drain stub from below of one net (g00) 0.22 um apart
ended on the same track, each with its own via1.
Fix: stubs of one net closer than 0.32 um on a track share one via, their met1 pads joined.

### A signal trunk too close to a supply trunk
Seen: DRC, m3.2 (Magic 39) at the block's right edge.
Cause: the supply trunks (placed first, outside the rows) were not in the list of trunks that
later placements avoid; a signal trunk went 0.6 um from one.
Fix: supply trunks enter that list. Next run: DRC clean.

### Attempts that did not lower the CR write's wire (kept as measured)
cr_switched_wire_fF (layout/core_caps.py: the phases EQ EQB EV EVB COLF and one net of each
steered group) was 40.55 fF. The PMOS chain row flipped (gates down, next to the links):
40.96 fF (tpu/tpub longer), dropped. The top NANDs at the driver rows' ends and the link
NORs under their switches: 40.98 fF (EV then spans the row), dropped. Trunks kept 1.4 um
apart where room allows (EVB 8.18 -> 7.52 fF, g01 5.60 -> 5.25 fF): kept. At 1.8 V this wire alone is about
0.13 pJ a write against the plan's 0.08 pJ for the whole CR class (K): the number of gates
on the phase nets, not the drawing, is the lever there (the schematic's redesign).

### MIM capacitors (proved on a variant of the schematic with four MIMs, 1x1 to 4x4 um)
The redesigned wisp_crgroup will carry bootstrap MIMs; the generator was run on a copy of
cells/wisp_crgroup.spice with XCB1..4 (2x2, 2x2, 1x1, 4x4 um) in a capacitor row.
- Seen: LVS, "XCB3 is cap_mim_m3_1 area=1 in the schematic and area=4 in the layout".
  Cause: Magic's generator clamps w and l to its own minimum of 2 um. Fix: it is called with
  wmin 1 lmin 1 (the kit's capm.1 is 1 um), and the script fails when the drawn capm is not
  W x L.
- Seen: Magic DRC, capm.8 - via2.4 (32 places): the bottom plate's via2 sat 0.1 um inside the
  plate, within 0.1 um of the capm. Fix: a met3 tab below the plate carries the via2, 0.35 um
  from the capm.
- Seen: KLayout capm.2b_a and Magic capm.11 (1.2 / 1.34 um to unrelated met3) at the block's
  edge: the supply trunks stand 0.6 um outside the widest row, and the capacitor row was the
  widest. Fix: a capacitor row counts 1.4 um wider when the supply trunks are placed, no
  trunk crosses a capacitor row within 1.4 um of a plate, and the channels next to it keep
  trunk ends 1.2 um from the plate.
After these: 121 devices and 29 ports match, no DRC violation (KLayout and Magic), 270.6 fF
of wiring; with XIXU1 at L = 1 um, XIXU2 at L = 0.5 um and XC0S at W = 4 um as well, still
clean and matched. The variant was not committed: the current schematic has no MIM.
