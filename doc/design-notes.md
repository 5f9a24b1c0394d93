# wisp: design notes

One entry a design failure met while building the macro: what was seen, its cause, its fix,
and the run that shows the fix. Figures are from the schematic (transistor netlists with
estimated wire loads) unless an entry says otherwise. "tt", "ss", ... are the lock's corners
(signoff/wisp.limits.toml: sf is now hot, fs cold). Runs named "signoff sim BENCH --corner C"
were made one bench at one corner while working; CI's figures are in the README.

# Revision 2 (architecture revision 2, reviews R16-R29)

## Plan changes

- **Column equalisers for all four columns of a group at once.** The plan's EQ acts on the
  written column's bit lines. wisp_crgroup shorts every one of its columns' pairs in each CR
  write's EQ: columns not written hold equal levels or a write's end levels, so shorting them
  moves no charge, and one bootstrapped gate node (GK) serves four PMOS equalisers instead of a
  select gate and a kick capacitor per column (a MIM cannot be made small enough for a single
  equaliser's gate: its 1 x 1 um minimum, 2.6 fF, would kick one 1.5 fF gate far past the
  rating).
- **The preset's dump and link act on each column's own lines**, not on the data lines through
  the mux: through the mux's 1 um gates in series a dump of four columns took 3-5 tau of
  0.3 ns at tt (entry below). Eight 2 um dump devices and four 2 um links a group (with a held-off
  twin on the other line of each pair, for matching) do each step in about 0.6 ns at tt.
- **The kick is timed by GK itself.** The CR group senses GK with an inverter and kicks only once
  the pre-discharge has brought it low (entry below), instead of a fixed delay.
- **EQ logic from VDD, rail logic from VDDA.** The column rails' gate logic and the bootstrap
  drivers run from VDDAK (VDDA): their gates swing 1.35 V instead of 1.8 V. The EQ logic went
  back to VDD (entry below).
- **One delay, two edges.** The CR group's window and the phases' WLEN/HOLD each come from one
  chain of two or three starved stages (minimum devices, R17) whose rise and fall delays differ
  by the depth of their stacks, in place of chains of inverters: EV rises about 0.45 ns after
  CLK falls and falls after the word line; WLEN rises after EV; HOLD falls after EV.
- **The cell's pull-up is 0.5 um long in the upper level, 2 um in the lower** (entries below):
  the plan kept the cell and listed cell ratio as the third remedy for the upper write (R6); at
  the lock's new fs corner it was needed, and the lower cells' pull-up, which feeds the stack's
  middle line during a CR write, turned out to matter as much as the upper cells'.
- **Mux slices by column address.** wisp_colmux is one column address's four bit columns with
  one select and one precharge driver, not one bit's four columns: a column change or an access
  moves one driver a slice (and 168 fewer transistors in the macro).
- **The control holds only what reaches the array** (row, column, data, mode, PRESET and TQ),
  loads its address and data registers through one clock gate, toggles TQ on reads only, and has
  no output buffers: 832 kit transistors instead of 1 271 (rtl/wisp_ctrl.sv; doc/notes-ctrl.md).
- **Restore and dump in one step.** The plan's preset runs restore, dump, link and equalise one
  after another. The restore acts on the upper lines alone (their own precharge gate, PCHU, in
  each mux slice), and the CR groups dump the lower lines in the same step, since the dump sets
  them whatever they held: three timed steps instead of four, and the equalise, the last one,
  keeps the dump step's time (entry 'The preset after a full-swing write ran out of CLK high').
- **Age by time, measured.** The droop bench (benches/droop_rate.sp, doc/notes-age.md) puts the
  parked lines' droop at ff/85 C at 2-8 mV/us, 240-1450 times slower than R8's estimate: a
  100 mV move takes 6.1 us on the fastest line. wisp_age (res_high_po + MIM, as planned) raises
  AGED after 0.42 us at ff (0.60-0.96 us at the other corners), well inside half the droop time.
  Its constant RC cannot follow leakage, so at tt a long burst pays a restore and preset every
  0.6 us (about every 31 writes at 50 MHz): a leakage-tracking timer would remove that and is
  left as a later change (doc/notes-age.md).

## Failures

### Two nets of the CR group were one: bl0 and BL0
Seen: core_energy, tt, first run: EV sat at 0.15 V when it should be 0, and the lower column's
lines of column address 0 sat at 0.7-1.1 V in read mode.
Cause: SPICE names are case-insensitive: the internal bottom-switch gates bl0/bl1 were the ports
BL0/BL1 (the lower columns' bit lines).
Fix: internal names bg0/bg1; a check of every cell's internal nets against its ports by reading
the netlists found no other clash. Rerun: EV at 0 V, lines at VDDA in reads.

### The preset through the mux took several ns
Seen: core_energy dev run, tt: the dump left the lower lines at 0.25 V after its 0.6 ns step and
the link stopped 110 mV short; the levels landed 170 mV off.
Cause: all four columns' lines reached the dump and link switches through the mux's 1 um gates
(four in parallel, about 250 ohm) on top of the switch: tau about 0.3 ns on 600 fF.
Fix: dump and link devices on each column's own lines (plan change above). Rerun (preset bench,
tt): 7.6 mV worst line error.

### The kick came before the pre-discharge
Seen: dev run, tt: GK fell from 1.35 V only to 0.4 V before the kick and ended at +0.1 V, so the
upper equalisers stayed nearly off.
Cause: a fixed two-gate delay between EQ and the kick, against the restore PMOS still turning off
and the pre-discharge's 10 fF.
Fix: the kick is taken from GK itself (gkl = !GK, kx = NAND(EQ, gkl)). Rerun: GK at -0.18 to
-0.3 V in every EQ at tt, -0.36 V at ss.

### EQ started 1 ns late at ss: logic from VDDA is slow when cold
Seen: preset, ss: 196-279 mV error; the EQ step's equalisers came on 0.9 ns after PS fell.
Cause: the EQ logic ran from VDDAK (1.30 V at ss) where a PMOS pull-up has |Vgs| 1.3 V against
|Vt| about 1.0 V at -40 C.
Fix: EQ logic back on VDDK (VDD); the bootstrap's drivers stay on VDDAK (their gate levels must
stay within VDDA + 0.45 V of GK for the rating). Rerun (preset, ss): 19.8 mV.

### A second preset started at the next clock
Seen: dev run, tt: PS, PD and PL pulsed again in the write after the preset write.
Cause: PRESET is held by the control's latch until HOLD falls (0.8 ns after CLK rises), so for a
while CLK & PRESET & CRW was true with the last cycle's PRESET.
Fix: the preset chain starts only after HOLD has fallen and a further delay (wh9), and that
delay's stages move only while PRESET is high. Rerun: one preset.

### The full-swing write turned off every precharge
Seen: core_energy, tt: 0.44 pJ of mux gate energy in full-swing writes: all four slices' precharge
gates switched each write.
Cause: PCH = !WSEL & !HOLD turned the precharge off in every write window, not only in CR mode.
Fix: PCH = !WSEL & !(HOLD & CRW) (or the preset's restore): in full-swing writes only ACC turns off
the written column's precharge, as an ordinary SRAM does. The full-swing reference would
otherwise have been padded by 0.44 pJ.

### EV fell before the word line
Seen: phase_gaps, tt: the word line fell 0.10 ns after EV.
Cause: the word line's fall took 0.26 ns through the word enable and the word driver (a 0.42 um
pull-down into 10 fF); the starved stages' delay is set by their small nodes and did not grow
much with deeper stacks.
Fix: word driver pull-down 0.84 um, word-enable NMOS 1.68 um, and deeper fall stacks. Rerun:
gap 0.071 ns at tt, 0.151 ns at ss (row phase_gaps, at least 0.05).

### A cell read wrong at ss was the integration's, not the circuit's
Seen: cell_write, ss, 1 ns maximum step: three upper cells written with 180 mV flipped back 2 ns
after their word line fell.
Cause: with Gear and a 1 ns maximum step ngspice resolved a slowly regenerating cell (VDDA 1.30 V
at -40 C) the wrong way: rerun with 0.2 ns and 0.05 ns maximum steps, the same cells resolve
right and agree with each other.
Fix: the function benches use a 0.2 ns maximum step (tran ... 0 0.2n). The options table
(doc/options.md) holds every speed option to the figures of the committed decks.

### The upper write at fs -40 C
Seen: rw_pattern, fs (cold, slow NMOS, fast PMOS, VDD 1.71 V, VDDA 1.40 V): 22 upper bits wrong,
all in the second to fourth consecutive write to a column; cell_write at fs: -121 mV.
Cause: the old high node must be pulled to the middle line (0.75 V) through an access device
whose source sits at that line (overdrive about 0.1 V with body effect, slow and cold) against
the cell's pull-up, which is strong at fs.
Tried: floating the upper column's VDDM too (both rails): the floating rails rose together with
VSSM and the word line to 1.65 V, above VDDA, and the cell held harder (cell_write at fs -931 mV);
reverted.
Fix: the cell's pull-up 0.3 um long (cell_write at fs: 17 mV at the window's end, reads right),
then 0.5 um (64 mV, reads right; ss 183 mV). The row upper_write_differential (at least 150 mV)
is still missed at fs: the cell finishes its flip 2-8 ns after its word line falls. The next
remedy in the plan's order is a bootstrapped upper-level word line, which needs the word's
upper and lower cells on separate word lines (a lower cell's access device would see more than
1.8 V): not built.

### The preset on the extracted CR group: steps' gaps and a slow pre-discharge
Seen: preset, ss, with the drawn CR group extracted: 73.1 mV (schematic 19.8 mV); fs 68.0 mV,
tt 14.2 mV, sf 12.2 mV, ff inside 3 mV. At ss the pairs were still 90 mV (upper) and 50 mV
(lower) apart when CLK fell: the equalise had 2.3 ns.
Cause: (1) each step delay of wisp_phases was a pair of L 1.5 um inverters, and only the first
set the step's width; the second, with two minimum inverters, was gap: 0.8 ns twice at ss. (2)
GK's pre-discharge (three series NMOS of 0.84 um, two of them L 0.3 um) took 1.25 ns at ss from
EQ rising to the kick on the drawn GK (about 15 fF with its wire, against 9 fF on the
schematic), so the upper pairs started late.
Fix: (1) one L 1.5 um inverter a step, loaded by the gates of an L 1.5 um pair so that its delay
stays the step's width, then three minimum inverters as the gap (first tried without the load:
the dump step shrank to 0.3 ns at ss and did not reach VSS, 30-60 mV worse); ss 30.2 mV, fs
17.2 mV, ff 2.8 mV. (2) the pre-discharge devices 1.68 um: ss 24.2 mV (preset bench,
extracted; the aim of 15 mV is still missed at ss). The rest at ss is the charge steps'
common mode (the link leaves 0.63 V, not VDDA/2) and the slow string (tau about 16 ns).

### The preset after a full-swing write ran out of CLK high
Seen: the preset bench on the slice with its control (netlist/wisp_presetslice.spice, so that
each preset has wisp_ctrl's own timing; extracted CR group): at ss -40 C 41.5 mV right after a
full-swing write to another column address (after reset 30.4, after a read 25.5, aged after a
CR write 37.9 mV); at ss 85 C, 1.71/1.30 V, 98.5 mV aged and 94.6 mV after the full-swing
write. The bench with the control's outputs driven at typical delays had shown 24.2 mV at ss:
it had presets only after a read and aged, and ran ss only at -40 C.
Cause: the equalise, the last of the preset's timed steps, gets what is left of CLK high.
After a write the preset starts behind the write's hold (ALL 2.7 ns after CLK rises at ss
85 C, against 1.8 ns after a read), and the long-channel step delays are about 1.4 times
longer at 85 C than at -40 C (restore 2.5, dump 1.1, link 1.1 ns): PW rose 8.4 ns after CLK and
the upper pairs were still 66 mV apart when CLK fell (equalise 1.6 ns). The restore had
finished 1.3 ns into its 2.5 ns step.
Fix: restore and dump share one step (plan change above): wisp_colmux has a precharge gate for
each level (PCHU for bits 0 and 2, PCH for bits 1 and 3, each 1/1 um into half the old load),
wisp_phases drives PD with the restore and starts the link after it. The equalise after a
full-swing write now has 3.4 ns at ss -40 C and 2.9 ns at ss 85 C. Preset bench (signoff sim,
extracted CR group): tt 3.2, ss 17.4, fs 11.4 mV; ss 85 C 10.0 mV; `make preset-ends` (tt, ss
and ff devices at both ends of VDD, VDDA and temperature, 24 runs): 1.6-17.4 mV
(doc/preset-ends.md). The plan's aim of 15 mV is still missed at ss -40 C with VDD 1.71 V
(17.4 mV): the upper pairs end about 15 mV low in common mode, the link's non-linear charge
sharing, which the string's upper taps (transmission gates that hardly conduct at 3VDDA/4 there)
do not pull back in the few ns they are on; with VDD 1.89 V the same corner gives 7.7 mV.
The change moved two figures of other benches (signoff sim on both trees, same decks):
cell_write at fs gives 125.9 mV and 16 of 16 cells held (41.6 mV and 12 before; the burst's
smallest lower-cell differential 616 mV against 1181), still under the row's 150 mV and not
analysed further; read_access at ss -40 C gives 5.677 ns (5.653 before) and 3.1 mV at SAE on
an upper bit in the first read after a CR write (6.4 before): the read's precharge now finds
that bit's data line restored by SAE (1.306 V against 1.255 V before), so the old figure was
partly a residual of the restore that happened to favour the stored bit. The cell's own
signal is late there, as in 'The first read after a CR write at ss -40 C (open)' below.

### EV rises too close to the wordline at sf (open)
Seen: phase_gaps, sf (85 C, fast NMOS, slow PMOS), extracted group: EV rose 43 ps before the
local wordline (limit 50 ps); ss 67 ps, tt 90 ps.
Cause: EV's rise goes through two PMOS-driven edges (d1's pull-up stack of two 0.42 um devices,
then EV's driver), both slow with slow PMOS when hot.
Tried: d1's pull-up pair 0.84 um: 239 ps at sf, 322 ps at ss, 171 ps at ff (phase_gaps,
extracted), but the pattern at fs then read 15 upper-level bits wrong (CI's run of that tree);
reverted, and the pattern at fs reads 0 again (rw_pattern at fs, extracted). Widening EV's
driver to 1.68 um as well gave the same gap but moved the drawing's routing and DU/DUB came out
1.26 % apart (core_pair_mismatch, limit 1 %): dropped. Open: phase_gaps at sf stays 0.043 ns
(pending); a gap that does not move the fs write needs the wordline later, which shortens it.

### The bias loop off target at sf, 85 C
Seen: stability, sf (now 85 C, the lock's retention corner): at code 7 VSL sat 57.7 mV under
VREF, the OTA's output at its floor (0.61 V, the tail), so pm_deg was not printed.
Cause: hot and with fast NMOS the sink (W 0.42 L 4) carried more than the 240 nA bleed with its
gate at the OTA's lowest output (headroom (b) of cells/wisp_bias.spice).
Fix: sink L 8 um (its VGS at a given current about 30 mV higher): VSL within 10 mV of VREF at
sf code 7; phase margin 50.2 deg (ff) to 59.0 deg (ss) at the five corners. L 12 um took ff
to 43.7 deg (limit 45).

### No lone cell fails at ff, 85 C
Seen: standby, ff: the bench stopped: its dc sweep of a lone cell's source line (0 to 1.3 V)
found no point where the cell's differential falls under half its rail.
Cause: hot, the low node leaks to the substrate below VSL (1.17 V at VSL 1.3 V), so the pair
keeps 0.22 V across a 0.10 V rail: no code of the loop reaches a DC failure there.
Fix: the bench says so and adds no decay term to the hold (15 us of settling budget);
standby at ff then finds code 7: leakage ratio 0.249, loop 0.936 uA (standby bench, ff,
schematic).

### The upper write at fs on the extracted CR group
Seen: cell_write at fs with the drawn group extracted: -346 mV (the cells did not flip in the
window), held 8 of 16; the schematic had given 64 mV.
Tried (cell_write at fs, extracted): the cell's pull-up L 0.8 um (-329 mV) and L 1.2 um
(-318 mV): the pull-up is not the lever here, the access device is (its source at the middle
line, about 0.1 V of overdrive); EV earlier by widening d1's pull-up pair (for the phase gap at
sf, above): 47.5 mV, held 12 of 16, but rw_pattern at fs then read 15 upper-level bits wrong
(CI's run of the final tree; 0 before this change); EV a further 35 ps earlier
(d1's pull-down pair 0.84 um, which also moved the drawing's routing): -24.6 mV, dropped. The
figure swings by hundreds of mV with tens of ps and with the drawing: the write ends at the
cell's trip point. Open: upper_write_differential and cell_write_held at fs stay in
signoff/pending with 47.5 mV and 12 of 16; the cells finish their flip after the word line
falls; the pattern at fs read right before EV's earlier rise and 15 upper-level bits wrong
after it (rw_pattern). The remedy left is the
bootstrapped upper word line on split word lines (above).

### The pattern at fs after the one-step restore and dump
Seen: rw_pattern at fs in the clean-clone CI run of 025f6b4 (the circuit whose preset restores
and dumps in one step, extracted CR group): 1 bit wrong of 37 words (0 before that change):
the first write to word (9,3), 1100, right after a read, leaves bit 0 (upper level), which held
1, unwritten, so the last read returns 1101 (rows function and same_row_write_read).
Cause (rw_pattern at fs with the cell's nodes saved, both trees, signoff sim): the preset now
leaves the upper lines 5 mV under 3VDDA/4 (1.045 V; 15 mV under before), so the written pair's
low line ends at 0.765 V instead of 0.759 V. The old high node stays at 1.49 V until that line
is under about 0.8 V (3.5 ns into the window; read as the access device, its source at the line,
barely on), then falls at about 0.1 V/ns against the pull-up: when the word line falls the cell
stands 78 mV the old way (6 mV the new way before, which then flipped). Both trees end the
write at the cell's trip point, the open upper-level write at fs above; the preset is the one
change between them, so its closer level is what moved this cell to the wrong side.
Tried (cell_write at fs, extracted, signoff sim): the column mux's transmission gates wider, to
let the written line reach the middle sooner: upper bits' gates NMOS 2 / PMOS 4 um -56.2 mV
(10 of 16 held), upper bits' PMOS 4 um alone -216.3 mV (8 held), every bit's gates 2 / 4 um
112.8 mV (12 held), against 125.9 mV and 16 held as drawn: every variant was worse, by up to
340 mV (why was not analysed: the figure swings as at the trip point); not kept.
Found (cell_write at fs with the written word's devices' currents saved, signoff sim): the
middle line ends 50-75 mV above VDDA/2 (0.77 V against 0.70 V) when the lower cell of the stack
is written with the value it holds. Its high node sits on the middle line through its access
device, and its pull-up feeds the floated lower VDDM's charge into that line all through the
window: 14.3 fC through the access device, 13.5 fC through the pull-up, against about 1 fC from
the upper cell, while the upper line gives the link 22 fC. In a burst each write's equalise
carries half of that excess into the next, so consecutive writes end higher still. The same
run showed that cell_write's first pass already missed an upper-level bit at fs (row 4, a
write its figures do not measure, 212 mV the old way); the burst it measures read right.
Tried: WLEN's rise in writes later by two, three and four NMOS-starved stages (word line
0.24-0.47 ns later at fs, to let the link settle before the lower cell's access device opens):
6, 6 and 2 bits wrong in cell_write at fs; not kept. Every cell's pull-up 1.0 and 1.5 um long:
the middle line lower and every write right, but the upper cells then regenerate slowly (8 of
16 written cells under 200 mV 5 ns after the window); not kept.
Fix: the lower level's cells alone get a 2 um pull-up (wisp_cell's parameter lpu, set by
netlist/make_netlists.py; the upper cells keep 0.5 um). cell_write, extracted CR group, CI's
run of 4c2a0ca: upper write 445.1 / 256.7 / 747.3 / 597.6 / 170.7 mV at tt / ss / ff / sf / fs
(125.9 at fs before); lower write 579 mV or more; 16 of 16 held at every corner (a dev run with
1.5 um gave 156.1 mV at fs). rw_pattern: 0 wrong at every corner (same CI run); in a dev run at
fs, word (9,3) ends 91 mV the right way. A held lower cell still feeds 12 fC at 2 um (14.3 at
0.5 um; read as the access device, not the pull-up, setting that current: not separated), so
a write whose upper cell flips while its lower cell holds, after another such write, stays the
upper write's weakest case: in a dev run cell_write's first pass has one at fs that ends 21 mV
the right way (then 76 mV, 5 ns later).
Not checked: whether a 2 um pull-up fits the cell pitch that the wire estimates assume
(2.0 x 3.5 um in netlist/make_netlists.py, 2.9 x 1.7 um in benches/bias_load.py); the array is
not drawn, and the estimates were left as they were.

### The first read after a CR write at ss -40 C (open)
Seen: read_access at ss, -40 C: in the reads that follow a CR write to the same word, the data
lines of bits written in the CR burst had 9 to 12 mV at SAE (one of the wrong sign) against
80-93 mV in steady reads; reads right, access 5.675 ns. rw_mismatch at ss: 6 of 20 samples
read 1 or 2 bits wrong (doc/mismatch.md).
Cause (rw_mismatch at ss, sample 1, rerun with the column's nets saved): COLF fell 2.2 ns after
the read's CLK edge (d1's slow, starved fall, which also times EV's tail), so the written
columns' rails floated into the read: VSSM of the upper column back at VSS 0.5 ns before the
word line rose, and 0.6 ns of word line before SAE.
Tried: d1's held-on devices 0.84 um (COLF and EV fall about 40 % sooner): 2 of 6 samples still
wrong; not kept. Open: a COLF tail timed apart from EV's, or a first-read wait that covers the
rails' return. (Debugging note: a deck run by hand needs signoff's start-up file,
SPICE_USERINIT_DIR=build/signoff/.../spice, for its ng_nomodcheck; without it ngspice stops
on a model check of one PMOS bin at -40 C.)

## The write-energy model (doc/model.md)

### The model's lines at the ideal swing missed the transistors' lines by half
Seen: model bench at tt, first cut (lines charged by VDDA/4 a CR write, as the plan's
2 C VDDA^2 / 4): lines 0.093 pJ a word in the model against 0.193 pJ drawn from VDDAL by the
transistors' group slice. Cause: each stack's top line rises by about VDDA/2 in a CR write
(0.63-0.75 V fitted over the corners), not VDDA/4; why is not separated (the lines are not
probed in these runs). Fix: the lines' swing is a fitted parameter in each mode
(dv_lines_cr, dv_lines_fsw, from the fit run), with c_bl from the line run; lines then agree
within 3 % at tt and 6 % at ss, ff and sf; fs 0.191 against 0.225 pJ (15 %).

### The fit on the first CR write after the preset carried the preset's tail
Seen: model bench, fit on the CR write right after the preset write: mux 0.214 pJ a word in
the model against 0.026 on the transistors' eight writes at tt; at ff the model missed by
9.1 % once the fit moved to a later write (mux 0.006 against 0.095, phases 0.300 against
0.352). Cause: ALL falls, the other column addresses' mux selects and the phases' preset steps
settle in the first CR write's cycle; eight writes carry that once. Fix: the fit run writes
twice after the preset and fits the second; the first write's excess over it is the preset's
tail, a parameter per class (e_tail_k) that the model books on the first CR write after a
preset: ff 0.22 %, every corner within 2 %.

### A 0.5 ns step moved the fitted bit-line capacitance by 3 %
Seen: the line run at a 0.5 ns maximum step gave c_bl 101.4 fF at tt against 104.2 fF at
0.1 ns. Cause: the charge of each 1 ns step edge is integrated from too few points. Fix: the
line run keeps 0.1 ns (its cost is a few seconds).

## Write energy, attempt 2 (R16, R17, R27)

Measured on core_energy (the one-word slice without its control, both CR groups; schematic, tt)
after each step:

| step | CR pJ | FSW pJ | ratio |
|---|---|---|---|
| first cut of revision 2 | 1.400 | 2.298 | 60.9 % (FSW padded: entry above) |
| PCH fixed (FSW no longer padded) | 1.40 | about 1.80 | about 78 % |
| starved stages for the CR group's window | 1.251 | 1.808 | 69.2 % |
| VDDA-supplied rail and bootstrap logic, one phases delay | 1.074 | 1.731 | 62.1 % |
| 1 um equalisers, smaller kick | 1.063 | 1.731 | 61.4 % |

Macro (write_energy, tt, schematic, KLU): CR 1.237 pJ, FSW 1.904 pJ, 65.0 % (burst in one
column), 65.7 % with the column changing every write; burst of 8 with preset and restore 96.6 %
of eight full-swing writes (row burst8_cr_over_fsw_pct < 100), break-even 7.2 writes; preset
2.21 pJ, restore 2.60 pJ.

Where a CR write's energy goes (core_energy, per group, supplies split by section): the CR
group's window and delay 43 fJ, EV and its steering 66, column rails 56, EQ logic 47, bootstrap
40; the phases' HOLD 50, WLEN 51, self-timed limit 41, window 32, delay 40; row decoder 80.
Against a full-swing write the CR write saves 0.75 pJ of line charge (0.88 against 0.14) and
pays about 0.3 pJ more in gates. The drawn core adds the wire of every toggling net (entry on
the layout).

## Write energy, attempt 3: the drawn core (R16, R27)
Run: write_energy at tt on the macro with the drawn CR group extracted (signoff sim
signoff/wisp.toml write_energy --corner tt, default solver, doc/options.md): CR 1.699 pJ a
word, full swing 1.925 pJ, ratio 88.24 %; burst of eight with preset and restore 119.5 % of
eight full-swing writes (a KLU run: 89.35 %, 121.4 %). On the
one-word slice (signoff sim signoff/wisp_core.toml core_energy): CR 1.606 pJ, full swing
1.850 pJ, 86.79 %; S_cr 0.509, K 1.097, S_fsw 0.652, F 1.198 pJ; preset 2.29 pJ, restore
2.60 pJ, break-even 20 writes.
The drawing was redrawn once for this (doc/notes-layout.md: strips by connectivity and a grid
router, the wire of the nets that move in a CR write from 128 to 66 fF a group). What stays is
VDDK, the CR group's own logic: 0.653 pJ of the CR write against 0.361 pJ in the full-swing
write, and the kick and equalisers on VDDAK (0.25 pJ). Analysis: 50 % needs
K <= 0.5 (S_fsw + F) - S_cr = 0.925 - 0.509 = 0.42 pJ a word. The schematic alone, with no wire
in the group, gave CR 1.063 pJ (core_energy --schematic, 61.4 %), that is K about 0.55 pJ of
gates; 23 nets move in a group in a CR write, and at about 1 fF of wire each between
neighbouring gates (the least in this drawing style) they add 0.1-0.2 pJ more. With the phases
made in every group, the row is out of reach by this circuit's structure, not by its sizing. The three attempts (66.8 % first circuit, 65.0 % revision 2,
88.2 % drawn) are recorded; write_energy_ratio, burst8_cr_over_fsw_pct and
core_write_energy_ratio stay in signoff/pending with these figures.

## The trim search and the model's standby part (wisp_trim, wisp_model)

### No transistor decay time for the hold
Seen: `signoff sim signoff/wisp.toml standby --corner C` at tt, ss, ff, sf and fs, and 6
fixed-seed mismatch samples at ff: decay_us = 0 in every run; no lone cell loses its value up
to VSL = 1.3 V, and code 7 holds the whole array at every corner (schematic).
Cause: the lone cells keep a differential over half their rail at every level the loop can
reach (see 'No lone cell fails at ff, 85 C'); the weak cells of a mismatch run are not in this
bench.
Fix: the hold's decay term is the model's t_decay (5 us at half a code over a cell's level), a
model value that doc/trim.md lists as such; the hold is 1000 cycles (15 us settling budget + 5
us). Open: a transistor decay time of a weak cell.

### Settling allowance under mismatch
Seen: the first hold allowed 10 us of settling (the largest at the five corners, 9.678 us at
ff); 6 mismatch samples at ff settled in 7.41-10.07 us.
Cause: the corner runs alone do not bound the settling of a sample.
Fix: the hold takes standby.py's own settling budget, 15 us, which that bench checks on every
run: HOLD_CYCLES 750 -> 1000.

### Hold time at the macro's pins
Seen (by the timing contract of rtl/wisp_ctrl.sv): wisp_ctrl needs its inputs held 1 ns after
CLK rises; a search clocked on the same rising edge moves them one clock-to-Q (about 0.3 ns)
after it.
Fix: wisp_trim's registers load on the falling edge (half a cycle of set-up and of hold);
DOUT alone is taken on the rising edge.

### Tool slips met while building the logic
- `weak` is a SystemVerilog keyword: the model's array of weak states is `wstate`.
- Yosys's read_verilog -sv rejected a size cast (`CW'(...)`) and `return` in a function:
  sized localparams and assignment to the function's name instead.
- Icarus 13's `$isunknown` on a 21-bit concatenation returned 1 on known values, once after
  each reset (25 false failures): the bench tests the reduction XOR against 1'bx, as
  tb_wisp_ctrl does.

# First cut (revision 1)

## Plan changes

- **Exchangers folded into the EV switches.** The plan has separate exchangers (straight or
  crossed) in series with the EV chain. wisp_crgroup steers each EV switch by the data instead:
  two top switches, four links and two bottom switches, of which three conduct in a write. One
  device in series instead of two halves the path resistance for the same gate area, and only
  the three steered gates move each write; the steering selects move only when the data change.
- **The lower level floats VDDM.** The plan let the lower level's VDDM stay on. It pumped the
  stack (entry below), so the CR group now floats the written lower column's VDDM, as it floats
  the written upper column's VSSM.
- **The cell has well pins.** wisp_cell's ports are BL BLB WL VDDM VSSM VDDA VSS: its NMOS
  bodies sit on the substrate (VSS) and its PMOS bodies in the array's n-well (VDDA), not on
  the split rails.
- **The array is four column-address quarters.** netlist/wisp_array.spice holds one column
  address (16 rows x 4 bit columns); wisp_core places four. This keeps every subcircuit line
  short (ngspice trap below), and the quarter is the mismatch slice's array.
- **Word enables in the row decoder.** wisp_rowdec also forms WLC[c] = WLEN & CSEL[c], so the
  write's wordline enable loads 4 gates and one column of 16 word drivers, not all 64 drivers;
  each wisp_wldrv is then LWL = RS & WLC (ports RS WLC LWL WLSUP VDD VSS).
- **Precharge by column.** wisp_colmux's precharge is on while PCH (= !WSEL: outside CR mode)
  and turns off only in the selected column during an access window (ACC), so reads toggle
  the precharge gates of four columns, not sixteen.
- **Control outputs held through the write window (review case C4, doc/design_review.rst).**
  wisp_ctrl's outputs pass through latches that hold while HOLD (from wisp_phases: the write
  window and its restore) is high, so no new address, data or mode reaches the array until the
  last write's wordline, EV and column rails are off.
- **A self-timed end of the write window (review case C1, doc/design_review.rst).**
  wisp_phases closes the write window (WLEN, then EV, then COLF) if CLK stays low for about
  45 ns at tt (a 20 fF node charged through a long PMOS stack), so a stopped clock leaves no
  wordline or floating rail on.

## Failures

### A node named like a corner parameter came apart in a long subcircuit line
Seen: dev bench, tt: every cell's high node sat at 0.9 V instead of VDDA, and reads failed.
The PMOS bodies of the array hung on a node `xdut.{vdda}` at 1.09 V.
Cause: ngspice's parameter substitution rewrites a node named like a parameter (vdda, which
signoff defines) into `{vdda}` when the subcircuit line is long: a 120-port test subcircuit
showed it at about 90 ports and more, a 60-port one did not (build/h-core/t runs). The first
wisp_array had 107 ports.
Fix: no subcircuit or instance line of the project has more than 60 nodes; the array is four
quarters of 31 ports (netlist/make_netlists.py).

### The stack's middle level rose write after write
Seen: dev bench (core with driven controls), tt: after a CR write the middle link settled at
0.84-0.88 V instead of VDDA/2 = 0.675 V, and the next EQ levels were 75-90 mV high.
Cause: the written lower-level cell flips to put its high node on H2's side; with its VDDM on,
its pull-up feeds VDDA through the open access device into H2 for the whole wordline window
(about 6 uA for 9 ns, 58 fC on two 170 fF lines).
Fix: the CR group floats the written lower column's VDDM (1 um PMOS per column, gated by
COLF & CSEL). Rerun: EV levels 1.366/0.705 and 0.019/0.704 V, EQ back at 1.013/0.338 V.

### The sense amplifier fired before the wordline was up
Seen: dev bench, tt: reads of some words returned the wrong data; SAE rose at 1.95 ns after
the read window opened, while the local wordline was still at 1.0 V, with under 10 mV on the
data lines.
Cause: the signal-time chain (two inverters of L 0.8 um) took about 0.45 ns from the read
window, the same as the path WLEN, word enable, word driver takes to raise the wordline.
Fix: four stages of L 0.8 um (about 1.1 ns at tt), leaving the cell about 0.6 ns: about 0.26 V
at SAE at tt. Rerun: all reads right.

### The first read chain was three times slower than estimated
Seen: dev bench, tt: the read window opened 2.7 ns after CLK and SAE came 2.5 ns after it.
Cause: an inverter of L 1 um loaded by the next one of L 1 um takes about 0.6 ns, not the
0.15 ns estimated from its drive alone (the load grows with L too).
Fix: stages re-sized by simulation; the read chain now (after the entries below): the
control's arrival (TQ), row-decoder wait two stages of L 0.5 um, restore wait two of
L 0.7 um, signal four of L 0.8 um.

### ngspice's KLU solver gave a wrong operating point
Seen: rw_pattern, tt: all 34 reads returned 0101; CLK at the macro's pin never toggled. The
source driving it sat at 1.8 V at t = 0 where its PWL starts at 0 V, and followed another
source's waveform for the whole run.
Cause: with `option klu` ngspice 45 solved the circuit wrongly (the same deck with the default
sparse solver gives the right operating point and waveforms; build/h-core/dbg runs).
Fix: no deck uses KLU. Also: a PWL list must not repeat a time point (the stimulus generator
now refuses one). Revision 2: with the PWL fix, KLU reads the same bits as the default solver
on rw_pattern at tt and ss, and only benches/rw_pattern.sp sets it; on write_energy it moved
the preset energy by about 2 % and is not used there (doc/options.md).

### The time step set by the print step cost a factor of four
Seen: the first whole-macro run took 63 s a simulated cycle.
Cause: ngspice caps its internal step at the print step (20 ps there).
Fix: print step 0.2 ns for function benches (the step still shrinks at every edge), 0.05 ns
with reltol 1e-4 for the energy bench. Charge-sharing levels on floating lines differ by up
to 40 mV between these settings (floating nodes carry the integration's charge error), so the
energy bench keeps the tight setting.

### The upper preset level stalls at ss and sf (open)
Seen: preset bench, schematic: worst line error 13.0 mV at tt, 79.2 mV at ss, 98.4 mV at sf,
2.9 mV at ff, 11.6 mV at fs (limit 25 mV); every miss is an upper-level line left above
3VDDA/4.
Cause: at 3VDDA/4 (0.975 V at VDDA 1.30 V) a VDD-gated NMOS is off at -40 C and a 0-gated
PMOS is below threshold: the switch sweep below gives 128 kohm um for a transmission gate at
ss and 132 kohm um at sf, and both the preset switch and the mux's PMOS are in series.
Fix (not built yet, R7): preset switches on the upper bit lines themselves (no mux in series)
with their shared gate bootstrapped below 0 V by a MIM capacitor during the preset, within the
devices' voltage rating. Attempt 1 of 3 recorded here.

### Upper-level bits read wrong at ss (open)
Seen: rw_pattern, ss (-40 C, VDD 1.71 V, VDDA 1.30 V), schematic: 10 bits read wrong of 34
words, every one an upper-level bit (0 or 2): words (6,1), (10,2), (11,2), (13,3) of the
checkerboard and (4,1), (5,1), (10,2), (11,2), (13,3) of its inverse, all written in the
middle of a burst; the same-row case read right. tt, ff, sf and fs read 0 bits wrong
(CI's signoff run). clock_stop at ss shows the same family: bit 2 of words (10,1) and (15,1)
read wrong after the 400 ns stop, both written in the burst before it; whether the stop adds
to it is not separated.
Cause (not separated yet): at ss the upper stack level starts 80 mV above 3VDDA/4 after the
preset (preset bench) and the upper cell's written differential is 194 mV at the end of its
wordline window, against 670 mV at tt (cell_write at ss, one word of the slice, no
mismatch): the cell bench writes, but with little margin, and in the whole macro the
burst's levels drift further. Both are R6/R7 at -40 C.
Fix (next attempt): the bootstrapped upper preset switches of the preset entry above, then
the upper cell's differential rerun; if it stays near 150 mV, the boosted upper wordline of
R6. Attempt 1 of 3 recorded here.

### The kit's sf corner is fast NMOS, slow PMOS
Seen: switch sweep and a threshold check: at sf, -40 C, the NMOS threshold is lower than at ss
(constant-current 0.66 V against 0.85 V) and the PMOS threshold higher (1.08 V against 0.99 V).
Cause: the kit's parameters_fet_sf.spice lowers nfet_01v8's vth0 (-27 mV) and raises its u0
(+5 %), and raises pfet_01v8's |vth0| (+37 mV) with u0 -10 %: fast N, slow P. The lock's
comment calls sf "slow NMOS, fast PMOS ... writeability".
Fix: none in the lock (it is not the project's to edit). The writeability case (slow access,
strong pull-up) is the kit's fs at -40 C, which no locked corner runs; the cell write bench
(R6) is to run it too. Listed in signoff/pending.

### A write after a read started a read at ss -40 C
Seen: read_access, ss -40 C: in the CR write that followed a read, SAE fired 3.5 ns after CLK
and moved DOUT, and a wordline of the new address opened for 0.8 ns with the precharge off.
Cause: the read chain started from CLK delayed by two stages AND the control's RD. RD comes
from the control's register and hold latch, 1.2-1.5 ns after CLK at ss -40 C (kit cells with
high-threshold PMOS slow down more in the cold than the chain's inverters), so the last
cycle's RD was still high when the delayed clock arrived.
Fix: wisp_ctrl sends a bit, TQ, that toggles every cycle through the same register, hold
latch and buffer as its other outputs; wisp_phases compares it with its value latched at
CLK rising (kit latch and xor), so "this cycle's outputs have arrived" tracks the control's
own delay at every corner, and after a write it also waits for HOLD. The read starts from
that, AND RD, then waits for the row decoder. Rerun (dbgra, ss -40 C): no read in the write.

### The first read after writes found its lines unrestored at ss -40 C
Seen: dbgra, ss -40 C: 1 ns after the precharge turned on, lines that the last write had
left at 0 V were at 0.6-0.8 V when the wordline opened; the data came out 6.25 ns after CLK.
Cause: a 1.5 um PMOS precharge from VDDA = 1.30 V with |Vtp| about 1.0 V at -40 C gives
9 kohm um near VDDA and little current from 0 V; and the precharge waited for the hold latch
(WSEL), 2.0 ns after CLK.
Fix: precharge 3 um and equaliser 1.5 um per line; WSEL leaves wisp_ctrl without the hold
latch and wisp_phases turns the precharge on when WSEL is low and EV is off (PCH = NOR(WSEL,
EV)), from about 1.2 ns at ss -40 C; restore wait two stages of L 0.7 um. Rerun
(read_access): first read 5.30 ns at ss -40 C and 5.65 ns at ss 85 C (limit 6).

### WLEN rose 60 ps after EV
Seen: phase_gaps, tt: 0.06 ns from EV rising to WLEN rising (the plan asks for the lines to
move before the cells open). Cause: EV's driver carries about 20 fF, WLEN's NAND little.
Fix: WLEN one more gap (two inverters of L 0.3 um) after EV: 0.20 ns at tt, 0.17-0.25 ns over
the corners; every gap of the write positive at every corner (smallest 0.136 ns, ff).

### A slice deck with .ic crashed ngspice
Seen: cell_write on netlist/wisp_slice.spice: ngspice stopped with a segmentation fault at
the start of the transient whenever the deck carried an .ic line (any node, even a top-level
one); the same deck without .ic ran. Cause: not found (an ngspice fault; the whole-macro
deck with the same .ic did not crash within 5 minutes).
Fix: no bench uses .ic on the macro; cell_write writes the opposite data with the macro
itself first.

### The clock-stop bench lost a whole column when the window timed out
Seen: clock_stop, tt, trapezoidal integration with a 1 ns step limit: 16 of 16 words read
wrong after the stop; every cell of the written upper column flipped 1.5 ns after the
self-timed limit closed the window, while every control node rang by +-40 mV from one time
step to the next.
Cause (likely, not separated): trapezoidal integration's step-to-step ringing at the large
steps of the quiet stop; the cells had regenerated correctly 1 ns before. Also the limit
came 78 ns after CLK fell at tt, not the 45 ns designed.
Fix: the function benches integrate with Gear (ngspice method=gear), which damps the
ringing; the energy bench keeps trapezoidal integration at 0.1 ns steps and reltol 1e-4.
Two long PMOS instead of four halve the limit. Rerun (clock_stop, tt, both changes): 0 bits
wrong of 16 words. Which change removed the failure was not separated.

### CI ran out of memory and signoff's whole-macro runs were killed
Seen: CI's `signoff run -j 8` failed its spec check after 59 minutes; rerun here, the
kernel's out-of-memory killer stopped 19 ngspice runs (rw_pattern at tt, sf and ff among
them) and their rows had no figure. Each whole-macro deck holds 3.4 GB from the moment it
is parsed; eight at once need 27 GB of the machine's 24 GB.
Cause: ngspice keeps about 0.73 MB for each instance of the kit's transistor subcircuits
(1 000 instances of nfet_01v8: 0.80 GB; the same device through a subcircuit holding only
its one model bin: 0.06 GB), and the macro with its bench is 4 700 kit transistors
(array 1 600, control logic 1 271, phases 227, decoder 176).
Fix: `make signoff` runs as many at once as memory holds (3.8 GB a run of what
/proc/meminfo gives as available, at most one a core): 6 on this machine. The kit and
ngspice are used as they are.

### The mismatch rows showed nothing of the mismatch
Seen: CI's signoff run refused function_mismatch and function_mismatch_words: all 20 samples
at tt printed the same (0 bits wrong, 4 words), so nothing showed that mismatch acted.
Cause: rw_mismatch printed only counts.
Fix: the bench also saves SAE and the four data-line pairs, and its post script prints the
smallest data-line differential at SAE over the reads, signed towards the stored bit
(sae_dv_mv). Rerun (`signoff sim signoff/wisp.toml rw_mismatch --corner tt`, 20 samples):
0 bits wrong in every sample, sae_dv_mv 142.9-253.9 mV, sigma 25.3 mV.

## CI time (R15)

Minutes of each run in CI's `signoff run signoff/wisp.toml -j 6` on a clean clone (8 cores,
six runs at a time), from each run folder's deck and log times; the spec check took 4246 s
(71 minutes) in all. The whole-macro decks simulate 0.4-1.5 us each (the stop time is beside each bench).

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rw_pattern (1462 ns) | 32.1 | 37.5 | 29.7 | 52.1 | 30.1 |
| clock_stop (1122 ns, 400 of them stopped) | 19.6 | 20.6 | - | - | 17.9 |
| write_energy (542 ns, 0.1 ns print step) | 23.8 | - | - | - | - |
| power (702 ns) | 24.4 | - | - | - | - |
| read_access (382 ns; -40 C / 85 C) | - | 13.5 / 12.6 | - | - | - |
| rw_mismatch (slice, 222 ns), 20 samples | 61.0 in all, at most 3.6 a sample | - | - | - | - |
| cell_write (slice) | 5.7 | 5.9 | 5.0 | 5.5 | 5.5 |
| preset, phase_gaps, sa, stability | under 1 each | under 1 | under 1 | under 1 | under 1 |

The clock-stop rows run at tt, ss and fs only: at ff and sf they would add about 40 minutes of
CPU to a run whose longest path (rw_pattern at sf) is already 52 minutes, with CI's stop at
120. ss has the slowest self-timed limit and fs the fastest drift of floating rails.

Seconds per simulated cycle: rw_pattern at tt, 1462 ns in 32.1 minutes with six runs
sharing the machine, is 1.3 s a simulated ns, 26 s a 20 ns cycle; the cold corners take up to
1.6 times as long (sf 52 minutes). The slice takes about 1 s a simulated ns.

## Switch sweep (R7)

benches/switch_sweep.sp: resistance of a 1 um device (L 0.15 um) passing V with 10 mV across
it; NMOS gate at VDD, body at 0; PMOS gate at 0, n-well at VDDA; TG both. kohm x um.
`signoff sim signoff/wisp.toml switch_sweep --corner ss --at vdda=1.30,1.40` (ss: -40 C, VDD
1.71 V) and `--corner sf` (-40 C, 1.71 V, VDDA 1.30 V).

| corner, VDDA | V passed | NMOS | PMOS | TG |
|---|---|---|---|---|
| ss, 1.30 | 0.026 (0.02 VDDA) | 0.80 | 7.8e6 | 0.80 |
| ss, 1.30 | 0.325 (VDDA/4) | 1.16 | 1.0e7 | 1.16 |
| ss, 1.30 | 0.650 (VDDA/2) | 3.97 | 1.5e5 | 3.97 |
| ss, 1.30 | 0.975 (3VDDA/4) | 5.2e3 | 131 | 128 |
| ss, 1.30 | 1.274 (0.98 VDDA) | 7.8e6 | 9.0 | 9.0 |
| ss, 1.40 | 0.350 (VDDA/4) | 1.22 | 9.6e6 | 1.22 |
| ss, 1.40 | 0.700 (VDDA/2) | 6.54 | 6.4e4 | 6.54 |
| ss, 1.40 | 1.050 (3VDDA/4) | 1.1e5 | 48.4 | 48.4 |
| ss, 1.40 | 1.372 (0.98 VDDA) | 7.3e6 | 7.1 | 7.1 |
| sf, 1.30 | 0.650 (VDDA/2) | 1.99 | 4.5e5 | 1.99 |
| sf, 1.30 | 0.975 (3VDDA/4) | 204 | 375 | 132 |
| sf, 1.30 | 1.274 (0.98 VDDA) | 5.4e6 | 10.2 | 10.2 |

Choices: top switches PMOS (VDDA side, 7-10 kohm um); links and bottom switches NMOS (VDDA/2
and below, 1-7 kohm um); upper equaliser a 1 um TG (its level need not be exact: a residual
step delta costs delta/2 of the next write's differential); mux a TG (NMOS 1 um, PMOS 2 um).
Both halves fail only at 3VDDA/4 at -40 C: that is the preset's upper tap (entry above).

## Failures in the blocks (first cuts of wisp_sa, wisp_bias, wisp_ctrl)

### The sense amplifier remembered its last decision
Seen: benches/sa.sp, tt, no mismatch: both +-35 mV decisions followed the previous Q.
Cause: a NAND set-reset latch wired straight onto OUTN/OUTP: the inner node of its NMOS stack
follows the stored bit, so the two outputs saw different loads (more than 35 mV of hysteresis).
Fix: equal minimum inverters are the only load on the outputs; they drive Q's pull-up and
pull-down and a keeper. Systematic offset under 0.2 mV at every corner since.

### The sense amplifier's offset was over budget
Seen: first sizing (input pair 2/0.6, latch NMOS 1/0.3, tail 2 um): sigma 6.4 mV estimated;
4/0.4 gave 5.6 mV over 30 samples, against 5.8 mV (6 sigma <= 35 mV).
Cause: with inputs near 1.3 V and a strong tail the input pair leaves saturation early, so
0.55 of the latch pair's mismatch reached the input.
Fix: tail 1 um (0.32 reaches the input), latch NMOS 2/0.3, input pair 6/0.4: sigma 3.4 mV over
30 samples (`signoff sim ... sa_offset --samples 30`), 4.3 mV over 100 seeds in a direct
ngspice loop; 6 sigma about 26 mV.

### The source-bias code range could not both halve ff leakage and hold fs cells
Seen: a first range of 0.15-0.50 V gave a leakage ratio of about 0.75 at ff/85 C.
Cause: the cell's standby leakage is its off pull-up PMOS (2.2 nA at ff/85 C, about 200x the
NMOS), which a source bias reduces only through drain-induced barrier lowering: ff leakage
halves only at about 0.68 V, while a nominal cell fails at fs/85 C at 0.754 V.
Fix: range 0.56-1.05 V at tt (15 res_high_po units of 175 kohm, 70 mV a code). Codes 3-7
halve the ff leakage; code 0 holds at fs. The search then decides between them. Code 0 alone
does not halve ff leakage (ratio about 0.6): a longer cell pull-up would widen the window.

### Mirror ratios set by width came out wrong
Seen: the string got 343 nA instead of 400 nA. Cause: narrow PMOS behave differently in the
kit's model bins. Fix: repeated unit devices (W 1, L 2) for every ratio.

### The stability operating point half-flipped cells
Seen: Q = QB in some cells, 0.5 uA of extra current at tt. Cause: the .nodeset hints were lost
once the solver moved VSL. Fix: settle from active mode with a transient, reuse its end values
as nodesets; the bench checks that the operating point keeps the settled VSL (op_ok).

### 42 degrees of phase margin at tt, code 0
Cause: the second pole (sink gm over VSL's capacitance, 3 uS over about 0.8 pF) sat at the
0.31 MHz crossover, with a right-half-plane zero. Fix: Miller capacitor 0.4 pF with a 350 kohm
nulling resistor: 65.6 degrees at tt; 65.6-80.4 over the corners and codes. The bleed sets the
sink's smallest gm, so the worst margin is at the smallest sink current (tt, code 0), not at
ff as R11 assumed.

### 44 degrees at ff, code 0, after the lower cells' longer pull-up
Seen: stability in CI's run of 4c2a0ca (the lower level's cells with a 2 um pull-up, so the
standby load of benches/bias_load.py changed with them): 44.4 deg at ff, code 0 (50.2 before;
limit 45); 48.7-56.6 deg at the other corners.
Cause: not separated; read as the array's smaller leakage at ff (the lower cells' off pull-up is
4 x longer), which lowers the sink's current and gm there, and with it the second pole.
Fix: the nulling resistor from two string units to four (700 kohm), which moves the Miller
zero from about 1e8 rad/s down towards the crossover: 49.8 deg (ff) to 66.3 deg (ss); three
units gave 47.1 deg at ff (stability at each corner, signoff sim). Standby at ff: leakage
ratio 0.167, code 7, settle 12.0 us, loop 0.94 uA.

### Other bias-loop fixes
An NMOS-only tap mux capped VREF at 1.03 V at ss/-40 C (codes 6 and 7 merged): transmission
gates. Trapezoidal integration rang in the standby transient (+-25 uA on the supplies, loop
current read 1.22 uA instead of 0.96): Gear integration in that bench. The SLEEP inverter's
0.84 um PMOS leaked 32 nA at ff: 0.42 um.

### Control logic traps
A netlist-bench check 1 ns after RSTB rose raced the kit latch model's unit delay (release
reset 3 ns before any check). Icarus refuses constant selects inside always_comb (continuous
assigns). Yosys's autoname made 100-character names (dropped; instances are X<n>_<cell>).
A command bench run at five corners at once shared one output folder (the bench's folders now
follow $SIGNOFF_DIR).

## Write energy counted by net (R12)

A CR write to one word, at tt (VDD 1.8 V, VDDA 1.35 V): each net below charges and
discharges once per write, so it costs C x VDD^2 from its supply. C is counted from the
widths it drives (gate 1.6 fF/um at L 0.15 um), its driver's own drain (1 fF/um) and an
estimated wire. The counts are estimates; the measured split (write_energy bench, the
schematic, tt) is beside each class.

| net (class) | drives | driver | wire | C (fF) | pJ |
|---|---|---|---|---|---|
| EVB (phase) | 12 NOR inputs in the CR groups, 15 um | inverter 0.84/1.68 | 10 fF | 39 | 0.13 |
| EV (phase) | 4 NAND inputs, EVB and PCH gates, 8 um | NOR 0.84/1.68 | 10 fF | 29 | 0.09 |
| EQ (phase) | 4 um of equaliser NMOS, EQB and PW gates | inverter 0.84/1.68 | 10 fF | 29 | 0.09 |
| EQB (phase) | 2 um of equaliser PMOS | inverter 0.84/1.68 | 10 fF | 18 | 0.06 |
| COLF (phase) | 8 NAND inputs, 6.7 um | NOR 0.84/1.68 | 10 fF | 27 | 0.09 |
| HOLD (phase) | 18 kit latch gates (31 fF), 3 gates | inverter 0.84/1.68 | 10 fF | 50 | 0.16 |
| WLEN (phase) | 4 NAND inputs in the row decoder | NAND 0.84/1.68 | 5 fF | 15 | 0.05 |
| phase internals | window, gaps, hold delay, limit, TQ latch and xor | - | - | about 90 | 0.29 |
| steered EV gates, 2 groups (gates) | top PMOS 2 um, link 1 um, bottom 1 um, their gates | NAND/NOR 0.42 | 2 fF | 2 x 11 | 0.07 |
| column power, 2 groups (gates) | VSSM NMOS 3 um, VDDM PMOS 1 um, NAND, inverter | 0.42 | 2 fF | 2 x 11 | 0.07 |
| mux selects (gates, address change) | 2 columns' TGs in 4 muxes, 1 + 2 um a line | NOR + inverter | 4 fF | 4 x 12 | 0.16 a change |
| WLC[c] (wordline) | 16 word-driver NAND inputs | inverter 0.84/1.68 | 6 fF | 30 | 0.10 |
| LWL (wordline) | 8 access gates of 0.42 um | inverter 1/0.42 | 2 fF | 9 | 0.03 |
| bit and data lines (lines) | 2 stacks x C VDDA^2 / 4, C = 110 fF | - | - | - | 0.10 |
| floating rails (array) | VSSM and VDDM of 2 columns | - | 5 fF | - | 0.02 |

Measured (write_energy, schematic, tt, pJ a word, writes 1-8 after a preset): phase 0.639,
gates 0.318, wordline 0.129, array 0.081, lines 0.120, precharge 0.000: CR 1.286. Full-swing
writes of the same words: phase 0.528, gates 0.486, wordline 0.106, array 0.013, precharge
(the lines' restore) 0.797: FSW 1.930. Ratio 66.7 %. Preset 4.72 pJ (string), restore of the
first read after the burst 2.96 pJ (precharge). The counted phase nets add to about 1.0 pJ
against 0.64 pJ measured: the 1.6 fF/um assumed for a gate overstates the kit's devices.
The line capacitance came out at 110 fF a line (from the full-swing restore: 0.80 pJ for four
lines), not the 140-170 fF the plan estimated.

What it shows: the bit lines are the smaller part of a CR write (0.12 pJ of 1.29); the phase
chain, the gate drivers and the wordline's enable are four times the plan's budget (0.27 pJ).
The next attempt: minimum drivers on the phase outputs (their loads need only 1-2 ns edges),
no delay inverters of L 0.3 um (minimum ones), HOLD only on the latches that need it, and
the wordline enable decoded with the row.

## Options and maximum step

### rw_pattern stopped at 960 ns with a 20 ps maximum step
Seen: the options table's 20 ps row (rw_pattern, tt, KLU, circuit 13be15d) stopped after
40 CPU minutes: "Timestep too small; time = 9.6e-07, timestep = 2.5e-23: trouble with node
vdda#branch". 960.000 ns is the start of CLK's falling edge in the CR write of word (11, 2),
the twelfth write of the inverse burst; the macro had not yet reacted to it.
Cause: not a circuit node. The same stop (same time, same node) came from a deck of the
pattern's pin sources and kit buffers with two flip-flops and one inverter on VDDA, no macro
(scratch decks in build/step20, not kept in the tree; 30 s a run); CLK's source and one buffer
alone stopped at 130 ns, on vdd#branch.
In a quiet stretch ngspice steps 2, 4, 8 and 16 ps after a source corner, then 20 ps; a 150 ps
edge is 30 ps plus 6 steps and 9.85 ns (an edge's end to the next edge's start) 30 ps plus 491,
so every corner lies on the step grid. The time, summed step by step in floating point, lands
short of each: 1.85e-21 s at 120.15 ns, taken as the corner (ngspice 45 drops a breakpoint
within 10 x delmin, 2e-21 s at a 20 ps maximum step, or 100 ulps), then 3.7e-21 s at 130 ns
(129.99999999999629 ns), beyond both, so it forces a step of 3.7e-21 s onto the corner. Across
that step an ideal source's branch current is a difference of charges divided by 3.7e-21 s:
rounding alone moves it by far more than the 1 pA abstol, and the Newton iteration never meets
the test on the first branch in the matrix, VDDA's source (vdd in the small deck). The
clock-and-buffer deck runs through with trapezoidal integration, or with a 10, 25 or 40 ps
maximum step; `.options minbreak` and `delmin` are not taken by ngspice 45 (the run is the
same). With the small deck's supplies in Norton form, the next ideal source (a pin source)
stops it the same way.
Fix: rw_pattern has no ideal voltage source left. Its supplies are the grid as the macro
sees it, 0.1 ohm, written as a current of level / 0.1 ohm beside the resistor (1 mV per
10 mA drawn); its pin sources have 10 ohm output resistance in the same form (0.025 ps on a
150 ps edge with the buffer's 2.5 fF input; stimulus.py SOURCE_R). With no branch current
the step onto the corner converges on node voltages alone: the small deck with these sources
runs to 1562 ns at 20 ps with gear. No tolerance or limit was changed. The energy benches
keep ideal supplies (they integrate the sources' currents) and their 1 ns maximum step.
Rerun (options table, circuit 6a43a75, tt, KLU): the 20 ps run went through to 1562 ns in
64.8 CPU minutes with 0 bits wrong of 37 words (same row 0 of 2, turns 0 of 3), the figures
of the same deck at 0.2 ns (21.9 CPU minutes).

### Whole-macro runs stopped by the out-of-memory killer while the table ran
Seen: on the 24 GB machine, five rw_pattern runs of a seven-wide development queue of
whole-macro benches stopped with exit code -9 (three at 08:46-08:50, two at 09:16-09:19),
while the options table's work shared the machine (small decks of under 0.5 GB before 08:52,
then two whole-macro runs).
Cause: a whole-macro run holds 3.2 GB from parsing (see 'CI ran out of memory'); seven of them
take 22.4 GB, so any further process ran the machine out and the kernel stopped a large one.
Fix: benches/options_table.py starts a run only with 6.8 GB available (its own 3.4 GB and room
for one more whole-macro run of other work) and, when less than 0.6 GB is left, stops the newer
of its two runs and queues it again.

### KLU is not equal to the default solver on write_energy
Seen (options table, circuit 6a43a75): KLU reads the same bits as the default solver in
rw_pattern at tt and ss (2.3-2.6 x less CPU), but in write_energy its preset energy is 1.7 %
lower at tt (2.214 against 2.253 pJ) and 2.1 % lower at ss (1.785 against 1.824 pJ), break-even
writes 3.4 % lower at ss, and split-supply terms move by up to 2.3 %; CR, full-swing energy and
the ratio stay within 0.4 %. The table's rule (every figure within 0.5 %) fails.
Cause: not separated. The preset's energy is charge moved between floating lines, where the
integration's charge error shows (see 'The time step set by the print step'); two solvers
factor the same matrices with different rounding and pivots.
Fix: none yet: the signoff config's [spice] options should stay without KLU until the energy
bench is shown equal under it (or runs with the default solver on its own).

### The set-up and hold bench stopped at a clock edge at ss
Seen: benches/setup_hold.py at ss (85 C and -40 C, 1.71 V), group "data": ngspice stopped at
144.925 ns, the falling clock edge after the eleventh sweep cycle, with "timestep too small ...
trouble with node vclk#branch"; tt stopped at the same edge without gear and ran with it.
Cause: not separated; the clock source's branch carries only the input buffer's gate current,
and the step control could not pass that edge at the default relative tolerance.
Fix: tried 10 ohm in series with every source and a 1e12 ohm shunt on every node (rshunt):
both stopped at the same edge; reltol 1e-4 (tighter, with gear) runs through, so the bench runs
at reltol 1e-4 at every corner (tt, ff and ss were all rerun with it; the earlier tt and ff
figures at the default tolerance are not used).

### Standby leakage does not fall with the trim code at ff
Seen: make leakage-codes (ff 85 C 1.89/1.40 V, schematic, 16 x 16 array): array leakage 1.07 nA
at code 0 (VSL 509 mV), rising to 1.76 nA at code 5 (828 mV) and 1.67 nA at code 7 (955 mV),
against 6.70 nA with the source line grounded; every code holds every cell (the lone cells'
DC sweep finds no failure up to 1.3 V). The plan assumed leakage falls as VSL rises, so that the
highest code that holds is also the lowest leakage.
Cause: not separated here; above about 0.5 V of source bias the cells' subthreshold leakage is
already small and other paths of the array (the precharged bit lines and column rails at VDDA)
no longer fall with VSL.
Fix: none; the search keeps the specification's rule (the highest code that holds), and the
leakage ratio at that code (0.249 at code 7) meets its limit of 0.5. A search that kept the
code of least leakage would need a leakage measurement in the loop, which the macro has not.

## The logic's OpenROAD flow (flow/, doc/flow.md)

### The held outputs went untimed
Seen: first run of flow/run.sh ctrl, check_setup: 14 unclocked latch pins and 30 unconstrained
endpoints (RA, CSEL, XD, CRW, FSWW, PRESET, TQ and the latches' D pins), with HOLD given an input
delay only; the flow's worst slack looked clean.
Cause: the hold latches' enable is HOLD; with no clock on it the timer neither checks the latches
nor propagates through them.
Fix: HOLD is a clock in flow/wisp_logic.sdc (its edges' latency from wisp_phases' timing), and
flow/flow_report.py fails on any unconstrained or unclocked endpoint in check_setup.

### A clock tree on HOLD and port buffers made the held outputs late
Seen: with HOLD a clock, CSEL arrived 3.75 ns after CLK at slow: HOLD's late fall, 0.6 ns of
clock tree that CTS built on it, the latch, the decode and an output buffer.
Cause: the flow builds a tree on every clock and buffers every port; in the macro HOLD drives the
14 latch gates from one inverter, and the outputs are a latch's Q by design.
Fix: CTS_ARGS names CLK's net alone, and DONT_BUFFER_PORTS = 1.

### wisp_trim's pins timed against the wrong edge
Seen: first run with both blocks: setup slack -2.97 ns at slow, from trim_start into wisp_trim's
registers and from them to its outputs.
Cause: wisp_trim's registers load on CLK's falling edge; the constraints had its chip inputs
arriving 12 ns after CLK rises (after the falling edge that takes them) and its outputs due
8 ns before the next rise.
Fix: one pin contract for the macro's pins, from the chip or from wisp_trim: 4 ns of set-up
before CLK rises, 1 ns of hold; start and rst_n from the chip's registers within 4 ns of CLK
rising. Worst setup slack then 1.45 ns.
