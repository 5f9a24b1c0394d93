# wisp: design notes, the drawn core (wisp_crgroup)

One entry a failure met while building layout/wisp_crgroup.py and signoff/wisp_core.toml:
what was seen, its cause, its fix, and the run that shows the fix. "DRC" is
`signoff run signoff/wisp_core.toml --only drc` (the kit's KLayout deck on one thread, and
Magic's full rules); "LVS" the same command's lvs; capacitances are from
`make core-caps` (`signoff extract`, then layout/core_caps.py). The first part was met on
the first circuit's cells/wisp_crgroup.spice (117 MOS); the second, "Revision 2", on the
revised one (194 MOS and a MIM, 47 ports).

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

## Revision 2: the revised CR group (local phases, column devices, bootstrapped GK)

The generator was reworked for it: PMOS rows cut into n-well segments (WELL:NET: logic on
VDDK, bootstrap drivers on VDDAK, switches and equalisers on VDDA), items centred on a device
of a row above (@REF, @REF+X), neighbours whose facing source/drain are one net joined on li1
(a series stack's inner node takes no wire), the MIM drawn inside a MOS row, and supplies held
on a gate (a starved stage's held-on devices, the links' off twins) tied to a neighbouring
rail by a trunk of their own instead of a track across the block.

### Cyclic constraints in the steering's channel
Seen: `make layout` stopped: "channel 3: cyclic vertical constraints among eu0 g00 g01".
Cause: the steering's PMOS (12) and NMOS (18) share their source/drain channel; the PMOS row
was packed, so its pins faced NMOS pins of other nets (eu0 over g01 at one place, g01 over eu0
at the next).
Fix: the PMOS transmission gates stand on their NMOS partners' places (two gaps of 2 um in
the PMOS row), so facing pins are one net or clear of each other.

### Cyclic constraints in a shared gate channel
Seen: "channel 5: cyclic vertical constraints among CLK CS0 CS3 TO VSS colf vg0 vg3".
Cause: the column-power and window rows share their gate channel but were each centred on
the block, so the two halves of a gate did not face each other.
Fix: each PMOS half is centred on its NMOS half (XV0C@XV0A, ...). Next run: routed.

### A trunk of the MIM's own net beside its plate
Seen: DRC, KLayout capm.2b_a (1) and Magic capm.11 (6) at the MIM.
Cause: GK's trunk ran 0.5 um from the plate without touching it; to both decks a met3 shape
that does not touch the bottom plate is unrelated met3, whatever its net.
Fix: the plate's own net crosses the plate (merged with it) or keeps 1.2 um away, like any
other net. Next run: DRC clean.

### A data line's trunk below met3's minimum area
Seen: DRC, m3.6 / met3.6 (0.24 um2) at DL's trunk.
Cause: DL's only track sat in the top channel, so its trunk to the top edge was 0.49 um long.
Fix: an edge trunk is at least 0.8 um long. Next run: DRC clean, LVS 195 devices match.

### The data-line pairs on the revised chain
Seen: DL/DLB 1.59 %, then 3.39 % after the trunks moved; DU/DUB 0.62 % (limit 1 %).
Cause, found from the extracted couplings of each line (DU to X against DUB to mirror(X)):
(1) the top switches' sources (VDDAL) are neighbours and were joined on li1 with the pin at
the left device, so VDDAL's stub sat beside DU only (0.29 against 0.21 fF); (2) DL and DLB
cannot share a track (their links cross the axis), and DLB's track sat between DL's and
DU/DUB's, so DLB met DUB closer than DL met DU; (3) the VSSM trunks, pushed out of the
crowded columns, ran 1.5 um left of DL (0.055 fF on DU and DL only).
Fix: a joined pair's pin sits midway between the two devices; no other net shares the two
tracks beside a data line, and a pair that cannot share a track takes two neighbouring ones
with equal trunk extents; trunks of nets not mirrored about the chain keep 1.5 um beyond the
data lines' outermost pins. After these and the later moves: DU/DUB 0.065 %, DL/DLB 0.619 %
(the residue: slice 3's BBU3 beside DL against VSSM2 beside DLB, 0.015 fF).

### The columns' bit-line pairs
Seen: BU0 2.63 fF against BBU0 3.35 fF of drawn wire, BU3/BBU3 0.61 fF apart.
Cause: each VDDM switch stood beside its column's equaliser on the BBU side; its drain's
track ran under BBU's, and its trunk, placed late, next to it.
Fix: the VDDM switches stand midway between columns (a dummy left of the first), and the
short edge trunks are placed right after the pairs. Worst pair now 0.447 fF apart (column 0,
whose BU is beside the block's left edge and supply trunks), under 0.4 % of a 110 fF line.

### The wire a CR write charges
cr_write_wire_fF (layout/core_caps.py: every net that moves in a CR write, one net of each
steered or column group) in steps: 181.8 fF on the first routed drawing; 155.4 with each trunk
placed where its tracks are shortest and the toggling nets placed first; 146.5 with each
channel filled from both edges by where its nets leave (upward nets on the upper tracks), so
that stubs do not cross the channel; 135.0 with the kick, EQ, EV and window reordered along
their signal flow (EQ's inverter beside the kick, EV beside the e1 gate, the delays between
COLF and the window); 131.6 with the data-line zone and the VDDM changes above; 128.1 with
the MIM's plate moved down over its row's rail and its pins beside it (the plate had made the
kick's row, and every stub and trunk through it, 1.1 um taller).
Tried and dropped: the full-swing window beside the CR window (CLK 1 fF less, the CR sum
3 fF less, but the full-swing sum 5 fF more: wire moved from the shared clock into the
full-swing class); the VSSM switches in the top row (131.3 against 131.5 fF, 3 um wider);
weights of trunk crowding from 1 to 1/8 (130 to 133 fF, no trend).
What remains is mostly the style: in two-row CMOS every net crosses a row and a channel (a
net between two minimum inverters costs about 5 fF here, against about 1 fF in a standard
cell), and GK, rg and COLF span the four columns (16 um). Rows are as tall as their tallest
device: the 3 um VSSM switches make their row 3.4 um tall, and every stub and trunk of that
row pays for it.

### The drawn wire in the write energy
Seen: core_energy at tt, once on this drawing and once with `--schematic`: CR write 2.126
against 1.251 pJ a word, full swing 2.167 against 1.808 pJ, ratio 98.1 % against 69.16 %
(limit 50 %); VDDK alone +0.735 pJ in a CR write.
Cause: the wire of the nets that move, 128 fF a group in a CR write (113 fF a group from the
VDDK difference at 1.8 V), on top of their gates; the schematic carries no wire.
Not fixed: the drawing's reductions above took it from 182 to 128 fF. Two levers are left:
fewer nets that move in a CR write (the schematic: about 35 a group, each worth 3 to 10 fF of
wire here), and a denser logic style than two device rows with a routing channel between
them (gates whose NMOS and PMOS share their poly and their output on li1, as standard cells
do), which this generator does not draw.

### The MIM's plate order
The schematic's comment on XCB says its bottom plate is on kx; the kit's order (and signoff's
LVS: "a MIM's top plate comes first") puts the capm top plate on the first node, kx, and the
met3 bottom plate on GK. The drawing follows the netlist as written: GK is the met3 plate,
whose own capacitance to the substrate then loads GK. Swapping the nodes in the schematic would
put it on kx, the driven side.

## Revision 2, drawn again: strips by connectivity, a grid router

The rows-and-channels drawing charged 128 fF of wire a group to the nets that move in a CR
write. layout/wisp_crgroup.py was rewritten: every device is drawn here with klayout.db in
strips (an NMOS row and a PMOS row facing one gap, shared gate columns, shared diffusion,
rails and taps outside), and every connection is a path on a 0.25 um grid over the strips
(metal 1 to 3), found by a maze search with negotiated congestion, the nets that move in a
write routed first and weighted. Figures are `make core-caps` (cr_write_wire_fF) unless said.

### A strip's gap is a wall
Seen: the first routed drawing never converged: 10 to 30 nets in conflict after 40 passes,
always around the gap of the logic strips and of the columns' preset devices.
Cause: gate contacts sit every 0.5 um on the contact line, and every source/drain column lies
0.25 um from two of them: a wire that crosses the gap beside a gate contact (an output
joining its NMOS and PMOS drains, a bit line going down to its equaliser) leaves that gate no
way out on metal 1 or 2.
Fix, in steps: (1) an output whose NMOS and PMOS contacts fall in one column is joined across
the gap on li1, its gates kept 0.5 um from it (through columns; cells written so that their
output lands there: inv, nor2, the NAND3, the steering pairs); (2) the bit lines leave the
columns' devices on the sources' and drains' side only (the dumps and the upper equaliser
above the link, the lower equaliser in the link's row); (3) the steering pairs' input
columns 0.5 um from their gates (their input crosses the gap beside them) and feedthrough
columns (FT) between pairs; (4) the starved delays' held-on gates grouped, so that each
group joins on the contact line and reaches its supply across the other row where it has no
contact. Then 91.5 fF, and every later drawing converged.

### Two gates at one x
Seen: the CR window strip came out with a double gap (1.3 um) where a single one was planned.
Cause: joint columns "XN:-" then "-:XP" each took the earliest place of their own row, so the
NMOS-only and the PMOS-only gate landed at one x and their pads collided.
Fix: each column's gate at least 0.5 um right of the last one.

### Through columns missed
Seen: ev's and evb's inverters, right after an anchor, had separate NMOS and PMOS pins.
Cause: the first pass looked for joined outputs only between two columns that share a
contact; a cell that starts after a break (or an anchor) has both rows' diffusions start
there.
Fix: each column boundary is classed (one contact each row, or both rows broken); the ends
of a break count as through columns too. The tp pair's first transmission gate chose its
drain side by its next device, three columns later: its orientation is given in the spec.

### DRC of the drawn devices
- Magic licon.9 + psdm.5a (249 places): a poly contact 0.19 um from P diffusion; 0.235 um
  is needed there. The contact line now sits 0.32 um from P diffusion (0.275 from N).
- Magic licon.5a / licon.1 (3): a contact in a long shared region whose left neighbour is
  narrower took the wider device's licons. A contact's licons now fit the narrowest diffusion
  that reaches it.
- nwell.2a (1): a well break right after a through column was spaced by the ordinary break.
- met1.1 (2): two pads of one net diagonally adjacent met in a 0.07 um neck. A 0.15 um square
  on their midpoint widens it; the first fix (the pads' whole bounding box) reached another
  net's pad (the script's own overlap check stopped it).
- met1.2 / m1.7 (8): a wire running along its own rail 0.02 um from it. The rails now join
  their net's metal before the per-net closing.
- capm.2b_a (2): the router's metal 3 pad 1.175 um from the MIM's plate; the keep-out now
  counts the pad.

### A net in two pieces
Seen: the script's connectivity check: eq in two pieces.
Cause: two vias of eq 0.25 um apart; one was dropped for the cut spacing, and its pads with
it, which had joined the two metal-1 pieces.
Fix: every via keeps its pads; only the cut goes.

### Routing that stops converging
Seen: after a change of the spec, two nets stayed in conflict for 80 passes (fa and wfs,
XU and xub, ev and XL, in turn).
Cause: the negotiation rerouted only the two, around pins that left them no room.
Fix: when the conflicts stop shrinking, the nets within 2 um of them are rerouted too; and
the router is run over a fixed list of settings (pin penalty, coupling weights, order of the
nets that do not move in writes) until one converges, so the drawing stays reproducible.

### The data lines
Seen: DU/DUB 10.3 % and 12.5 %, DL/DLB 5.9 % (core_pair_mismatch) with the lines routed like
any net; DUB picked up 0.4 fF from the bit lines of the first column, beside the chain.
Cause: nothing made the two lines of a pair alike.
Fix: (1) the lines are routed as mirror images of each other about the chain's axis (the
search prices each step and its image together); (2) DL and DLB must cross the axis (every
link joins an upper and a lower line): a crossing in the window round the axis, the image
on the other metal, failed (the image's via landed on the line's own metal 1 at the
window's edge); a fixed staircase crossing does it: DL climbs one row on the axis on
metal 1, DLB (its image) on metal 2, each line routed as two parts, one each side; (3) no
other net's wire enters the lines' zone (1.75 um either side of the chain, up to the top
edge), and only the chain's own nets pass under it; the first column's preset devices stand
3 um from the chain. DU/DUB 0.497 %, DL/DLB 0.185 % (signoff sim core_caps).

### What the wire of a CR write came to
cr_write_wire_fF (one net of each steered or column group): 91.5 fF on the first converged
strip drawing (45 um wide, the steering at the wide pitch everywhere); 80.0 with the
steering pairs' wide pitch on their input columns only; 75.5 with the column power under
the VSSM switches and the CR window under the steering; 65.7 with the steering ordered by
the chain's gates and the chain over its middle; 66.3 on the merged schematic (its longer
starved stacks, EQ's gates on VDDK, GK on the MIM's top plate: GK reaches the plate through
metal 4 and a via stack 1.2 um beside it). Tried and dropped: the EQ block before the rg
inverter (70.7, ev longer), no feedthroughs in the steering (66.4, and DU/DUB 2.8 %),
toggling weight 2 / 8 (66.2 / 65.4 fF but DU/DUB 1.7 / 2.3 %).
Not met: the target of 25 fF. A net between two neighbouring gates costs about 1 fF here
(its li1 strap across the gap, the next gate's poly and pad, a metal-1 hop: e1 1.06, colfb
1.04 fF), so 23 nets are about 25 fF at best; the rest is span: ev (7.0 fF) reaches the
steering and e1 across 14 um, rg (6.6) the four lower equalisers and the GK restore three
strips up, GK (5.7) four equalisers at the columns' pitch, colf (4.3) four NANDs. The block
is 41 x 23 um, five strips; a floorplan that folds the steering into two strips and puts
the kick among the equalisers would be the next step.

### The MIM's plates
The kit's order (the model's c0 c1, Magic's extraction, signoff's LVS) puts the top plate
(capm, reached through via3 from metal 4) first and the bottom plate (metal 3) second. The
schematic now has XCB GK kx: GK on the top plate, the driven node kx on the metal-3 plate.
The generator puts the first node on the top plate, so it followed the swap unchanged (LVS
matches).
