# Design notes: droop bench and age timer

One entry per failure met while building benches/droop_rate.sp and cells/wisp_age.spice:
what happened, why, the fix, and the run that shows the fix. Schematic figures; the corners are
the lock's. The figures themselves are in doc/datasheet-age.md.

### The droop at the cold corners was ngspice's gmin, not the kit's leakage
Seen: droop_rate, first version: lines at 3VDDA/4 fell 1.65-1.8 mV/us at tt, ss, sf and fs
alike (ss -40 C as fast as fs 85 C). With the lines held by sources, the slope was
proportional to the line's voltage, as a conductance would make it.
Cause: ngspice's default gmin (1e-12 S beside each junction). A copy of the ss deck with
gmin 1e-15 gave 1.65 uV/us instead of 1.65 mV/us at 3VDDA/4.
Fix: the deck sets `.option gmin=1e-15`. Rerun (make droop-rate): ss 0.0017 mV/us, tt
0.017 mV/us; at ff the VDDA line's 100 mV time went from 9.61 us to 12.59 us, so the old
figure had been about a quarter gmin there too. Benches of floating nodes over microseconds
need the same option.

### The first droop slopes were below what a floating node resolves
Seen: the slope over the first 20 ns printed 0 or 5e-6 V/us steps at the cold corners, and
at ff the rising line (0 V) read 7.6 mV/us against 3 mV/us from its 50 mV time.
Cause: 20 ns moves a cold line by femtovolts; the rising line slows at once, since each
leaking access device's Vgs falls as the line rises.
Fix: the slope is the mean over the first 1 us (printed as such). At ss the lower level still
prints 0: below ngspice's resolution, stated in the datasheet.

### wisp_age drew 54 nA once AGED was high at ff, 85 C
Seen: age, ff: i_static_na = 50.8 with every node at its rail.
Cause: pfet_01v8 at L 0.15 um leaks about 47 nA for 1 um of width at ff, 85 C with Vgs = 0
(a single-device run: 0.42 um 3.4 nA; L 0.35 um 2.6 pA). The reset PMOS of the latch (1 um)
and the output inverter's PMOS were off in the aged state.
Fix: every PMOS that is off while AGED is high has L 0.35 um. Rerun: i_static_na 0.109 at ff,
0.029 at tt.

### The slow trip cost 0.45 pJ of crowbar and gate charge
Seen: age, tt: 1.36 pJ a run against about 0.8 pJ for the RC charge alone; the timer's
current rose from 0.7 uA to 5.4 uA in the last 100 ns before AGED, while the latch's set node
fell through mid-rail for about 170 ns, following the timing node's 0.6 mV/ns ramp. The RESET
window alone took 137 fC.
Cause: the keeper (W 0.42 L 8, then L 20) and the inverter after it fought for as long as the
set device's current crossed the keeper's; the long-L keeper's gate (about 70 fF) and the
long-L inverter NMOS's gate (28 fF on the set node) were charged and discharged every run.
Fix: short switching devices in series with long current limiters whose gates sit at a rail
(XPKL, XNQL): the limiters set the currents, and no long gate switches. Rerun: 1.04 pJ at tt,
RESET window 20 fC, the fight about 0.035 pC.

### A comparison in the bench printed a time
Seen: age: aged_single_edge printed 5.00035E-06.
Cause: in ngspice's control language `>` in a `let` is not a comparison (the line's tail is
taken as output redirection).
Fix: `gt`. Rerun: aged_single_edge = 1 at every corner.

### A RESET during a run gives a 5 % shorter T_age (open, on the safe side)
Seen: age, every corner: a run started by a RESET 200 ns into the previous run is 22-39 ns
shorter than one started from the aged state (tt 601.6 against 632.0 ns), although the
timing node is within 2 mV of VSS after both RESETs.
Cause (likely, not separated): the resistor's own distributed capacitance (the kit's p2ps
model) drains to VSS while AGED holds the path open, but stays charged through a 2 ns RESET
during a run.
Fix: none needed (shorter is the safe side); both figures are printed and the datasheet
takes the shorter against the droop bound.

### ImageMagick drew no curve from SVG
Seen: benches/plot_age.py, first version: axes and labels but no curve, and every line black.
Cause: ImageMagick's own SVG reader (no rsvg here) ignores unfilled polylines and paths and
stroke colours.
Fix: the script writes ImageMagick's MVG instead.
