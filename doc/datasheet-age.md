# Parked bit-line droop and the age timer (wisp_age)

Every figure here comes from the schematic (transistor netlists with estimated wire loads),
printed by the runs named beside it: `make droop-rate` (benches/droop_rate.sp through
`signoff sim signoff/wisp.toml droop_rate --corner C`) and `make age` (benches/age.sp), at the
lock's corners: tt 27 C 1.8/1.35 V; ss -40 C 1.71/1.30 V, res and cap high; ff 85 C
1.89/1.40 V, res and cap low; sf -40 C 1.71/1.30 V; fs 85 C 1.71/1.30 V. The plots come from
the same runs (`python3 benches/plot_age.py`). Neither bench is in CI, and no row judges
them yet.

## How fast parked lines move (droop_rate)

One column-address quarter of the array (netlist/wisp_array.spice: 16 rows x 4 bit columns
of wisp_cell, wisp_colload on each line), with the column mux's devices on every line (four
wisp_colmux, this column deselected: transmission gates off, precharge and equaliser gates at
VDD). Wordlines at VSS, VDDM/VSSM on their rails, VSL at VSS. The lines start (.ic) at the CR
levels and float:

| column | lines | state |
|---|---|---|
| 0 (upper bit) | BL0 = BLB0 = 3VDDA/4 | the preset's upper level ("up") |
| 1 (lower bit) | BL1 = BLB1 = VDDA/4 | the preset's lower level ("lo") |
| 2 (upper bit) | BL2 = VDDA ("top"), BLB2 = VDDA/2 | a written upper pair |
| 3 (lower bit) | BL3 = VDDA/2 ("mid"), BLB3 = 0 ("bot") | a written lower pair |

Data: every cell holds Q = 0, QB = VDDA. A line falls through the off access devices of
cells that hold 0 on its side (Vgs = 0) and rises through those holding VDDA on its side
only when it sits near 0, so BL0-BL3 (72 cells at 0: 16 here, 56 in wisp_colload) fall
fastest and BLB3 rises fastest; inverse data mirrors every figure onto the other line. The
data lines of the mux are the selected column's, held at the post-write levels that pull
these lines hardest: (VDDA/2, VDDA) for upper bits, (0, VDDA/2) for lower bits.

Time for the worst line of each level to move by 50 / 100 / 150 mV, in us ("-": not within
the 20 us run), and the mean slope over the first microsecond (mV/us):

| corner | 3VDDA/4 | VDDA/4 | VDDA | VDDA/2 | 0 (rising) | slope up / lo / top / mid / bot |
|---|---|---|---|---|---|---|
| ff 85 C | 8.91 / 18.37 / - | - / - / - | 6.13 / 12.59 / 19.38 | 13.48 / - / - | 16.88 / - / - | -5.76 / -2.07 / -8.33 / -3.84 / +6.80 |
| fs 85 C | - | - | - | - | - | -0.189 / -0.119 / -0.282 / -0.165 / +0.193 |
| tt 27 C | - | - | - | - | - | -0.017 / -0.0052 / -0.025 / -0.012 / +0.040 |
| sf -40 C | - | - | - | - | - | -0.0028 / -0.0003 / -0.004 / -0.0018 / +0.013 |
| ss -40 C | - | - | - | - | - | -0.0017 / 0 / -0.002 / -0.0011 / +0.0094 |

At ss the lower level's slope prints 0: below what ngspice resolves on a floating node in
1 us. The opposite-data lines (BLB0, BLB1, BLB2 at VDDA/2) fall 20-25 % slower than the
worst line at ff (4.52, 1.56, 2.87 mV/us). A 1 um nfet_01v8 with its gate at VSS leaks
7.6 / 13.0 / 27.7 pA at VDDA/4, VDDA/2, VDDA at ff, 85 C (0.04 / 0.07 / 0.16 pA at tt), the
kit's figures behind these slopes.

![droop at ff](droop_ff.png)

The plan's estimate for the lower level (R8, R21: 0.5-3 V/us at ff, 85 C) is 240 to 1,450
times the kit's 2.07 mV/us; the fastest line of all moves 8.3 mV/us.

### What the quarter leaves out, and what it would add

- **The selected column's data-line devices** (its column, not a parked one, when the
  transmission gate is on): the data line (8 fF), three more mux columns' junctions, the CR
  group's full-swing driver, link and bottom switches, the sense amplifier and the preset
  switches. Priced with the probes above at ff: about +20 pA on an upper line (a 1 um driver
  at 3VDDA/4; links and preset switches sit at negative Vgs) and +15 pA on a lower line (driver
  and bottom switch at VDDA/4), against 410 pA and 154 pA that the quarter's lines draw (line
  current at ff, 85 C: 410 pA at 3VDDA/4, 154 pA at VDDA/4, 593 pA at VDDA, with about 71 fF
  a line, from a run of this deck with the lines held by sources). The data line and its
  junctions add 30-40 fF (C = 110 fF measured for a selected line, architecture), so a
  selected column droops about 25 % slower than a parked one: the quarter is the worse case.
- **The column equalisers of revision 2** (not built yet): a 1 um NMOS between BL and BLB.
  No current between the equal lines of a preset pair; 13 pA across a written lower pair
  (VDDA/2, 0) against 280 pA on its line: +5 %. The upper pair's bootstrapped PMOS is off with
  its gate at VDD.
- **gmin.** The deck sets ngspice's gmin to 1e-15 S: the default 1e-12 S beside every
  junction alone moved a line at 3VDDA/4 by 1.65 mV/us at every corner (doc/notes-age.md).

## The bound on T_age, and the margin taken

The write's margin is taken as **100 mV on the fastest-moving parked line**, not on VDDA/4:
the lower level droops slowest (no 50 mV within 20 us even at ff), and a drop of either level
by d moves the middle link of the next EV by d/2 and takes d/2 from the lower pair's
differential, so the upper levels are the ones that run out first. The fastest line is a
written pair's VDDA line: 100 mV in 12.59 us at ff, 85 C, so **T_age <= 6.3 us at ff**. With
50 mV instead, 6.13 us gives 3.1 us. Every other corner droops about 30 times slower (fs)
or more.

## wisp_age

Ports RESET AGED VDD VSS (no VDDA). RESET (VDD logic, >= 2 ns) empties a cap_mim_m3_1 (17.6 um
square, 0.63 pF) and clears a latch; a res_high_po (12 units of W 0.35 um, L 175 um: 2.1 Mohm)
then charges it from VDD. An NMOS on the timing node trips the latch against a current-limited
keeper (0.54 uA at tt) near its threshold; the latch flips once, AGED rises, the resistor's
path opens and the node returns to VSS, so nothing is left ramping on a gate and only leakage
flows until the next RESET. Nothing in it depends on the clock.

benches/age.sp: RESET through a kit buf_2 (2 ns high), AGED into a kit inv_1, the timer on its
own supply. Cycle measured from the aged state; "restart": a RESET 200 ns into a run.

| corner | t_age_ns | restart | trip (V) | i_timing_ua | i_static_na | e_reset_fj | AGED rise (ns) |
|---|---|---|---|---|---|---|---|
| ff 85 C | 417.0 | 394.8 | 0.562 | 1.081 | 0.109 | 928.8 | 0.21 |
| tt 27 C | 632.0 | 601.6 | 0.630 | 0.862 | 0.029 | 1042.6 | 0.23 |
| ss -40 C | 955.4 | 916.1 | 0.714 | 0.701 | 0.044 | 1193.7 | 0.25 |
| sf -40 C | 633.0 | 603.1 | 0.612 | 0.809 | 0.025 | 923.8 | 0.26 |
| fs 85 C | 715.0 | 683.4 | 0.645 | 0.781 | 0.048 | 1015.8 | 0.24 |

Every corner: one AGED edge a cycle (aged_single_edge = 1), AGED low before the restart's
RESET, the timing node within 2 mV of VSS after a 2 ns RESET that comes during a run. Twenty
fixed-seed mismatch samples at tt (`signoff sim signoff/wisp.toml age --corner tt --samples
20`): t_age_ns 578.3-671.4, sigma 21.9 ns; e_reset_fj 984-1082.

e_reset_fj is a whole run (from 1 ns before RESET to 50 ns after AGED). A RESET that comes
before AGED costs less: the timer draws about 0.86 uA at tt (1.55 uW) while it runs, and stops
at AGED. T_age at ff (0.39-0.42 us) is 15 times below the 6.3 us bound; at tt (0.60-0.63 us)
it is three times the 160 ns of eight CR writes at 50 MHz after a preset.

![wisp_age](age_x.png)

## The conflict: an RC timer cannot follow the droop

There is no conflict with the write-energy bench: T_age at tt is 0.60 us, above 200 ns. The
conflict runs the other way. The droop allows up to 6.3 us at ff and far more elsewhere (about
330 times slower at tt), but res_high_po and MIM do not track leakage (T_age varies 2.3 times
from ff to ss), and a long RC is costly: the energy of a whole run is about 0.85 T_age VDD^2/R
and the area grows with R C. So the timer is set short, and every long CR burst or slow clock
pays an aged restore and preset (16 C VDDA^2, about 3.2 pJ, plus the preset, in the plan's
budget) every 0.6 us at tt: every 31 writes at 50 MHz (+0.1 pJ a write), every 3 writes at
5 MHz, where CR then costs more than full-swing writes. Reaching 3 us at ff with this timer
takes a MIM about seven times larger (about 4.5 pF, 2,200 um^2) and about 7 pJ a whole run.

Proposed, not built: a timer whose rate follows leakage. Keep the latch, switches and MIM of
wisp_age; replace the resistor by a replica of the lines' leakage: the timing node precharged
to VDD by RESET and discharged by a few off access devices (wisp_cell's NMOS, gate at VSS),
with the detector turned over (a PMOS trip near VDD - |Vtp|). Its time then scales with the
same devices' leakage as the lines: sized for about 1.5 us at ff (a quarter of the bound, for
the replica's few devices against the line's 72), it would be about 330 times longer at tt
and never fire at the cold corners, draw picoamperes, and cost C ΔV VDD, about 50 fJ, a
reset (50 fF, 0.5 V). It changes the plan (architecture, "Age"), so it waits for its decision;
its droop bench is this one.

## Running them

    make droop-rate    # 5 corners, about 80 s; logs in build/droop-rate/CORNER.log
    make age           # 5 corners, about 30 s; logs in build/age/CORNER.log
    python3 benches/plot_age.py   # doc/droop_ff.png, doc/age_x.png from those runs
