===========================
wisp: design review table
===========================

One row per review case: R1-R29, the three rounds of the architecture's design review (the
plan, the first circuit, revision 2 of the plan), and C1-C4, the cases of the project's own
review of the plan (described in full below the table). Each row gives the fault in one line,
the fix as it is built in this tree (``cells/``, ``netlist/make_netlists.py``, ``benches/``,
``rtl/``, ``layout/``), the run that shows it and its figure.

How to read the cells:

- Runs: ``sim B --corner C`` is ``signoff sim signoff/wisp.toml B --corner C``;
  ``sim-core B --corner C`` is ``signoff sim signoff/wisp_core.toml B --corner C``; "every
  corner" is the lock's tt, ss, ff, sf, fs (``signoff/wisp.limits.toml``: sf is the kit's sf
  at 85 C, fs the kit's fs at -40 C). ``make T`` is a target of the Makefile.
- Figures name their run and say whether they come from the schematic (transistor netlists
  with estimated wire) or the extracted layout. "dev run" is a run recorded in
  ``doc/design-notes.md`` or ``doc/notes-*.md`` while the block was built, not a sign-off run
  of this tree. No figure here comes from the model: it is not built.
- Figures of the first circuit (before revision 2) are kept in the second table; they do not
  stand for the circuit as built.
- "open": nothing is built for the case, or for the part named, with the reason.

.. list-table:: Review cases, the fix as built, the run and its figure
   :header-rows: 1
   :widths: 5 21 32 22 20

   * - Case
     - Fault
     - Fix as built
     - Run
     - Figure
   * - C1
     - A clock stopped low after a write leaves WLEN, EV and COLF on.
     - wisp_phases: self-timed limit TO (two 0.42/8 um PMOS charge a 3.2 x 3.2 um MIM, about
       40 ns at tt) ends the write window and the CR groups' windows; the written lower
       column's VDDM floats too.
     - ``sim clock_stop --corner`` tt, ss, sf (rows clock_stop, clock_stop_words)
     - 0 bits wrong of 16 words after the stop at tt, ss, sf (extracted CR group, dev runs of this revision)
   * - C2
     - The trim search's hold is tied to nothing: a short hold reads good data at every code.
     - wisp_trim holds 1000 cycles (15 us settling budget + the model's 5 us decay of a cell
       half a code over its level) and wakes 50 cycles before reading; the model decays cells
       by the same law (doc/trim.md). The decay time is a model value: no transistor run gives
       one.
     - ``sim trim_search --corner tt`` (rows trim_search_maps, trim_search_misses, logic_bench)
     - 25 maps, 0 misses; a 50-cycle hold misses 23 of 25 (mutant shorthold, model)
   * - C3
     - The 50 % write-energy row binds the extracted core; the plan had no drawn core.
     - wisp_crgroup drawn (``layout/wisp_crgroup.py``) and judged extracted in
       ``signoff/wisp_core.toml``; every macro bench simulates it extracted too, and the post
       script prints the locked rows' ratio_pct. Open: the ratio (pending, three attempts).
     - ``sim-core core_energy --corner tt``
     - 98.1 % extracted (CR 2.126, FSW 2.167 pJ), rows-and-channels drawing; 69.16 %
       schematic (``doc/wisp_crgroup_layout.md``). Current strip drawing: 84.94 % (slice),
       87.65 % (macro, write_energy at tt, default solver; CI's run of 4c2a0ca)
   * - C4
     - The next address reaches the word drivers before the write's wordline is off.
     - wisp_ctrl: every output the array sees passes one of 14 hold latches, held by HOLD
       (W or W delayed, from wisp_phases), which falls after the wordline, EV and COLF.
     - ``sim rw_pattern``, every corner (row same_row_write_read); ``sim phase_gaps``
       (gap_wl_hold_ns)
     - same_row_bit_errors 0 at every corner (rw_pattern); gap_wl_hold_ns 0.17 ns ff to
       0.54 ns ss (phase_gaps; extracted CR group, dev runs of this revision)
   * - R1
     - Half-selected cells flip under a whole-row wordline in a CR write.
     - Divided wordline: wisp_wldrv LWL = RS and WLC for each word; wisp_rowdec forms
       WLC = WLEN and CSEL.
     - ``sim rw_pattern``, every corner (rows function_tt, function, function_words)
     - 0 bits wrong at every corner, 37 words read (rw_pattern, extracted CR group, CI's run of 4c2a0ca)
   * - R2
     - The chained write runs past 20 ns at ss: EV into the next EQ, COLF into the next
       decode.
     - Phases from both clock edges: window W = !CLK, write, !TO (wisp_phases); EQ, EV, COLF
       from CLK in each CR group (R27); starved delays only for sub-ns gaps. The 8 ns
       CLK-high/low limit is not yet stated in the README.
     - ``sim phase_gaps``, every corner (row phase_gaps, at least 0.05 ns); ``sim rw_pattern``
       and ``sim preset``
     - min_gap_ns 0.043 ns at sf (missed, pending), 0.067-0.136 ns elsewhere; EV's earlier
       rise gave 0.171 ns or more but broke the fs write and was put back (phase_gaps)
   * - R3
     - No block precharges the bit lines after CR writes.
     - wisp_colmux: 3 um PMOS precharge and 1.5 um equaliser a line; PCH = !WSEL and
       !(HOLD and CRW), or the preset's restore; ACC turns off only the selected column's.
     - ``sim rw_pattern``, every corner (reads across column addresses after each burst)
     - 0 bits wrong at every corner (rw_pattern); see R25 for the first read at ss
   * - R4
     - Floating rails spanning 128 rows are too heavy to assist or to be cheap.
     - Rails split per column over the 16 rows (5 fF wire each, ``make_netlists.py``); the
       rest of the column loads BL/BLB only (wisp_colload). The rail swing is not printed.
     - ``sim write_energy --corner tt`` (cr_vdda_pj)
     - cr_vdda_pj 0.061 pJ a word (write_energy at tt, extracted, default solver,
       ``doc/options.md``)
   * - R5
     - The preset set one line of each pair.
     - Dump, link and EQ act on both lines of every column (wisp_crgroup); the string's taps
       join D and DB of every pair (wisp_preset).
     - ``sim preset``, every corner (row preset_error, at most 25 mV)
     - Worst line 2.6 tt, 18.5 ss, 2.9 ff, 4.1 sf, 11.1 fs mV (preset, extracted CR group, CI's run of 4c2a0ca)
   * - R6
     - The upper-level cell may not write cold with a weak access device (now fs -40 C).
     - Written upper column's VSSM floats (COLF and CS); light rails (R4); cell pull-up
       L 0.5 um in the upper level, 2 um in the lower (whose pull-up fed the stack's middle
       line). The boosted upper wordline is not built.
     - ``sim cell_write``, every corner (rows upper_write_differential, cell_write_held);
       ``sim rw_pattern --corner`` fs, ss
     - dv_upper 256.7 mV ss, 170.7 mV fs, held 16 of 16; rw_pattern 0 wrong at ss and fs
       (cell_write, rw_pattern, extracted CR group, CI's run of 4c2a0ca); weakest case in the design notes
   * - R7
     - Switches near 3VDDA/4 are nearly off at -40 C.
     - Switches chosen from the sweep: top PMOS, links and bottom NMOS, TG mux; the upper
       equalisers' gate GK bootstrapped below VSS (R19, R28); preset devices on the columns'
       own lines.
     - ``benches/switch_sweep.sp`` at ss, VDDA 1.30 and 1.40 (no bench entry in
       ``signoff/wisp.toml``); ``sim preset --corner ss``
     - TG 128 kohm um at 0.975 V, ss (switch_sweep, kit devices, design notes); preset
       18.5 mV ss (extracted CR group, CI's run of 4c2a0ca)
   * - R8
     - Parked levels droop and no preset follows.
     - One RC age timer (R26), wired in the macro; a stopped clock closes the window (C1).
       Open: the macro droop deck asked here (100 writes, then another column; 2 us stop).
     - ``make droop-rate``; ``make age``
     - Fastest parked line 100 mV in 12.59 us at ff 85 C; T_age 417 ns ff (schematic,
       ``doc/datasheet-age.md``)
   * - R9
     - The read signal budget left out the data-line load.
     - Signal time of four L 0.8 um stages (about 1.1 ns at tt) after the row decoder's
       wait; SA input pair 6/0.4, tail 1 um (6 sigma offset within 35 mV).
     - ``sim read_access --corner ss`` at -40 and 85 C (sae_dv_mv); ``sim sa_offset --corner
       tt --samples 30`` (row sa_offset_sigma)
     - sae_dv_mv 9.3 mV at -40 C (first read after a CR write: open, R25), 178 mV at 85 C
       (read_access at ss, extracted CR group, dev runs of this revision); SA offset sigma 3.37 mV (an earlier CI run, schematic)
   * - R10
     - The OTA's input pair loses headroom at the top codes.
     - wisp_bias: NMOS pair and a 0.56-1.05 V code range, from the headroom inequality
       written beside the devices. Open: the ss standby transient (standby runs at ff).
     - ``sim stability``, every corner, codes 0 and 7 (out and tail headroom, row
       bias_loop_stability)
     - sink L 8 um: VSL within 10 mV of VREF at sf code 7 (was 58 mV under it); at the
       crossing ff devices with high resistance still 130 mV under (open, ``doc/crossings.md``)
   * - R11
     - The bleed does not hold the loop's poles.
     - Miller capacitor 0.4 pF (MIM) with a 700 kohm nulling resistor; the bench has the
       16 x 16 array and column loads on VSL. Open: the TRIM step transient (with wisp_trim).
     - ``sim stability``, every corner, codes 0 and 7
     - phase margin 49.8 deg ff to 66.3 deg ss (stability, schematic, signoff sim of 5ab0eb4)
   * - R12
     - The write energy budget counted only the ideal term.
     - wisp_core's supplies split by class (VDDP, VDDW, VDDG, VDDK, VDDAK, VDDA, VDDAL, VDDAP,
       VDDAR); ``write_energy.py`` prints each supply in each mode and S, K, F.
     - ``sim write_energy --corner tt``
     - 88.24 % on the extracted group (CR 1.699, FSW 1.925 pJ; default solver,
       ``doc/options.md``); 65.0 % on the schematic (earlier circuit, KLU run)
   * - R13
     - The mismatch run alone would take most of CI.
     - rw_mismatch on the one-word slice (``netlist/wisp_slice.spice``: column address 0
       built, the others idle columns).
     - ``sim rw_mismatch --corner tt --samples 20`` (rows function_mismatch,
       function_mismatch_words)
     - at tt in CI (its report); at ss 6 of 20 samples read wrong bits (``doc/mismatch.md``)
   * - R14
     - The model's parameters carried only the bit-line energy.
     - model/wisp_energy.sv books eight net classes (lines, rails, gates, boot, phases,
       wordline, its VDDA part, mux) as sum C V dV in both modes, fitted by model/fit.py from
       block runs at each corner (model/bench.py, doc/model.md).
     - ``sim model --corner C`` at tt, ss, ff, sf, fs (row model_agreement; the bit-line
       class alone printed as model.blonly_err_pct)
     - model against transistors, CR write per word: 0.88 / 0.09 / 0.12 / 0.004 / 0.98 %;
       bit lines alone 84.7-91.0 % (the listed miss model_bitline_only; CI's run of 4c2a0ca)
   * - R15
     - CI time was a guess.
     - Cycle timed on the whole macro; the stop held clock-stopped (clock_stop); ``make
       signoff`` runs as many at once as memory holds (3.8 GB a run).
     - ``signoff run signoff/wisp.toml`` (``make signoff``): minutes from each run folder
     - 1.3 s a simulated ns at tt, spec check 71 min (CI run, first circuit, schematic); this
       tree: ``doc/ci-time.md``
   * - R16
     - Shared control energy is most of both writes; every write moved the column mux.
     - Row = ADDR[3:0], column = ADDR[5:4] (``rtl/wisp_ctrl.sv``): a burst keeps its mux;
       ``write_energy.py`` prints S, K, F and ratio_x_pct (column changing every write).
     - ``sim write_energy --corner tt``
     - slice: S_cr 0.509, K 1.097, S_fsw 0.652, F 1.198 pJ (core_energy at tt, extracted);
       65.0 % / 65.7 % one column / column changing on the schematic (earlier circuit)
   * - R17
     - Broadcast nets carry no wire, and the delays are long inverters.
     - Length x 0.13 fF/um on every broadcast net (``WIRE_UM`` in ``make_netlists.py``, the
       ledger); starved stages of minimum devices; HOLD only on the 14 latches of what
       reaches the array; the drawn core's wire from extraction.
     - ``sim write_energy --corner tt``; ``make core-caps`` (cr_write_wire_fF)
     - 66.3 fF a group of CR-write wire (make core-caps, extracted, strip drawing,
       ``doc/notes-layout.md``); energy with wire: R12
   * - R18
     - Preset and restore outweigh the saving of short bursts.
     - Preset by charge (dump, link, EQ on the columns' lines); the string (35 kohm, on only
       with PW) trims. Per-column state not built (R24). Own row burst8_cr_over_fsw_pct in
       ``signoff/wisp.toml`` (missed, pending).
     - ``sim write_energy --corner tt`` (break_even_writes, burst8_cr_over_fsw_pct)
     - 8-write burst 118.4 % of full swing, break-even 19.9 writes (write_energy at tt,
       extracted, default solver, CI's run of 4c2a0ca); 96.6 % on the schematic (earlier circuit)
   * - R19
     - The CR equaliser stalls at 3VDDA/4 through three transmission gates.
     - Every column's pair shorted on its own bit lines (wisp_crgroup): upper 1 um PMOS with
       gate GK kicked below VSS by a 1 x 1 um MIM, lower 0.42 um NMOS; no mux in the path.
     - ``sim cell_write --corner`` ss, fs (eq_residual_mv, eq_residual_lo_mv); ``sim
       rw_pattern --corner`` ss, fs
     - GK -0.27 V at ss (preset, extracted); eq_residual_mv 2.8 mV ss, under 1 mV elsewhere;
       lower 6.1 mV ss (cell_write, extracted CR group, dev runs of this revision)
   * - R20
     - The slice passes where the macro fails.
     - The slices give the other column addresses idle 128-row columns (wisp_colidle) and
       rail wire; cell_write is a same-column alternating burst; phase_gaps judges at LWL,
       each net at half its own supply. ``make mismatch-corners``: rw_mismatch at ss and fs
       (ss recorded, fs not run: ``doc/mismatch.md``).
     - ``sim cell_write`` and ``sim phase_gaps``, every corner
     - See R6 (cell_write) and R2 (phase_gaps)
   * - R21
     - Parked levels age with no preset after idle cycles.
     - Replaced by R26: one RC timer (wisp_age), no per-column counters; AGED makes the next
       CR write a preset (wisp_ctrl). Open: the macro droop deck (2 us idle, 2 us stop).
     - ``make droop-rate``; ``make age``
     - See R8 and R26
   * - R22
     - The corner set missed the kit's skew, and the crossings were never run.
     - The lock's sf is the kit's sf at 85 C (retention), fs the kit's fs at -40 C
       (writeability). ``make crossings`` runs each block's shortest bench at four
       crossings (``doc/crossings.md``).
     - ``signoff run signoff/wisp.toml`` (every row at the new corners); ``make crossings``
     - every row at the five corners: README; crossings all hold but the bias loop at ff
       devices with high resistance (open)
   * - R23
     - CI takes 66 minutes and 3.4 GB a run.
     - ``make signoff`` runs min(cores, free memory / 3.8 GB) at once; function benches on
       Gear with a 0.2 ns maximum step; ``make options-table`` writes ``doc/options.md``;
       KLU only on rw_pattern, where it is shown equal.
     - ``signoff run signoff/wisp.toml`` (``make signoff``)
     - about 410 CPU-minutes estimated (``doc/ci-time.md``): the 200 budget is not met
   * - R24
     - The shared data lines belong to no column's state.
     - No state per column: every column and the data lines preset together (ALL) and
       restore together on the first read (PCH on every slice).
     - ``sim rw_pattern --corner`` ss, fs (turn_bit_errors: CR write, read elsewhere, CR
       write back)
     - turn_bit_errors 0 of 3 words at every corner (rw_pattern, extracted CR group, dev runs of this revision)
   * - R25
     - A per-column restore would wait for the hold latch.
     - The first read after writes restores every line; WSEL and FIRSTR leave wisp_ctrl at
       clock-to-Q, without the hold latch.
     - ``sim read_access --corner ss`` at -40 and 85 C (row read_access, at most 6 ns)
     - t_access 5.749 ns -40 C, 5.770 ns 85 C (read_access at ss, extracted, CI's run of 4c2a0ca); the
       first read after a CR write reads with 1.7 mV at SAE at -40 C (open, design notes); control alone: TQ 1.151 ns, CSEL3 1.571 ns after CLK at ss -40 C
       (``make rtl-timing``, kit transistors)
   * - R26
     - Age counted in cycles misses slow clocks.
     - wisp_age: 2.1 Mohm res_high_po into a 0.63 pF MIM and a latch, reset by PW (each
       preset); the preset restores every line to VDDA first. Open: the macro deck with
       50 MHz and 5 MHz bursts and a 2 us stop.
     - ``make age``; ``make droop-rate``
     - T_age 417 ns ff, 632 ns tt, 955 ns ss; bound 6.3 us at ff (schematic,
       ``doc/datasheet-age.md``)
   * - R27
     - CR-only phases were booked as shared, and travel the macro.
     - EQ, EV, COLF made in each wisp_crgroup from CLK, the held mode and column; only CLK
       and static nets cross; supplies booked S (VDDP, VDDW, VDDG, VDDA), K and F.
     - ``sim write_energy --corner tt``; ``sim-core core_energy --corner tt``
     - Macro 65.0 % (schematic, KLU dev run); core slice 69.16 % schematic, 98.1 % extracted
       (rows-and-channels drawing); strip drawing 84.94 % slice, 87.65 % macro (CI's run of 4c2a0ca)
   * - R28
     - The preset's steps overrun its window at ss.
     - GK bootstrapped for the preset's EQ; the upper lines' restore (PCHU) and the dump
       share one step, then the link, so the equalise keeps most of CLK high after a
       full-swing write; ``preset.py`` prints each step's time.
     - ``sim preset``, every corner and ss 85 C (rows preset_error, preset_after_fsw,
       preset_error_hot; t_restore_ns, t_dump_ns, t_link_ns, t_eq_ns at ss)
     - 2.6 mV tt, 18.5 mV ss, 10.0 mV ss 85 C; at ss decode 1.90, restore and dump 1.90 /
       2.01, link 0.72, equalise 4.34 ns, 3.44 ns after a full-swing write (preset,
       extracted CR group, CI's run of 4c2a0ca)
   * - R29
     - A 20 ps maximum step stops the whole macro with 'timestep too small'.
     - ngspice forced a 3.7e-21 s step onto a stimulus corner where the ideal sources'
       branch currents could not converge; rw_pattern's supplies and pins are now Norton
       sources (0.1 ohm, 10 ohm); the 20 ps run is a row of ``make options-table``.
     - ``make options-table`` (klu_step20p, rw_pattern at tt)
     - runs through: 0 bits wrong of 37 words, 64.8 CPU-min (``doc/options.md``)

Open or partly open, in short: C2 has its decay time from the model alone; C3, R6, R8, R9, R10, R11,
R13, R18, R20, R21, R22, R23, R25 and R26 have the part named in their row open. Figures
marked "dev runs of this revision" come from ``signoff sim`` runs made while the circuit
changed (the preset steps, GK's pre-discharge and EV's rise were changed during them); CI's
run of the final tree reruns every row.

Figures of the first circuit
============================

CI's ``signoff run signoff/wisp.toml`` of the first circuit (schematic, before revision 2),
R1-R15. They show what the first circuit did; most blocks have changed since, so they do not
stand in the table above unless it says so.

.. list-table:: First circuit, CI's signoff run (schematic)
   :header-rows: 1
   :widths: 6 34 60

   * - Case
     - Run
     - Figure and status then
   * - R1
     - rw_pattern, every corner
     - 0 bits wrong of 34 words at tt, ff, sf, fs; 10 upper-level bits at ss (R6)
   * - R2
     - phase_gaps, every corner
     - Smallest write gap 0.153 ns tt, 0.182 ss, 0.136 ff, 0.154 sf, 0.182 fs
   * - R3
     - rw_pattern (reads across columns after each burst); write_energy
     - 0 bits wrong at tt, ff, sf, fs; first-read restore 2.94 pJ at tt
   * - R4
     - write_energy, tt
     - VSSM rose 607 mV, VDDM fell 548 mV in a write; array supply 0.081 pJ a word
   * - R5
     - preset, every corner
     - Lower level within 6.4 mV; upper 13.8 mV tt, 3.1 ff, 12.4 fs, 80.5 ss, 99.8 sf
       (limit 25): ss and sf open under R7
   * - R6
     - cell_write, every corner; rw_pattern at ss, sf
     - Upper differential 670 mV tt, 194 ss, 390 sf, 684 ff, 595 fs; rw_pattern 10 upper
       bits wrong at ss
   * - R7
     - switch_sweep at ss (VDDA 1.30, 1.40) and sf; preset at ss
     - TG 128 kohm um at 0.975 V ss, 132 kohm um sf; preset 80.5 mV at ss
   * - R8
     - none
     - open then: no age timer, no droop deck
   * - R9
     - read_access at ss -40 and 85 C; sa_offset, 30 samples, tt
     - Differential at SAE 119.1 mV (-40 C), 212.7 mV (85 C); access 5.196 / 5.551 ns; SA
       offset sigma 3.4 mV
   * - R10
     - stability, codes 0 and 7, every corner
     - Phase margin 65.6 deg tt, 69.5 ss, 70.9 ff, 67.6 sf, 73.5 fs (worse code); code 7 in
       regulation
   * - R11
     - stability with the array on VSL
     - 65.6-73.5 deg, worst at tt code 0 (least sink current)
   * - R12
     - write_energy, tt, supplies split
     - CR 1.294 pJ (phase 0.646, gates 0.318, wordline 0.129, array 0.081, lines 0.120),
       FSW 1.938 pJ: 66.8 %
   * - R13
     - rw_mismatch, 20 samples, tt
     - At most 3.6 min and 2.3 GB a sample; 0 bits wrong in 20 of 20; differential at SAE
       142.9-253.9 mV
   * - R14
     - none
     - open then: no model
   * - R15
     - CI's signoff run, bench x corner minutes (design notes)
     - 1.3 s a simulated ns at tt (26 s a 20 ns cycle); spec check 71 minutes

The project's own cases (C1-C4)
===============================

Cases found by reading the plan and the specification, then checked on the circuit with the
shortest run that shows each. Each case that held for the plan is kept as a row of the
project's own configuration (``signoff/wisp.toml``) or, for a part not built yet, on the
pending list (``signoff/pending``).

C1. A stopped or slow clock after a write
-----------------------------------------

Case (held for the plan): the write window (WLEN, EV, COLF) ran from CLK falling to the next
CLK rising with no upper bound. A clock parked low after a write would leave the written
column's rails floating and its lower cell feeding the stack's middle level through an open
access device, and the R8 age timer only acts before a later write.

Fix: ``wisp_phases`` closes the window by itself when CLK stays low: a node on a 3.2 x 3.2 um
MIM charged through two long PMOS in series (about 0.8 uA at tt) raises TO about 40 ns after
CLK falls at tt, which ends the shared write window (W) and, in each CR group, the CR window
that makes EV and COLF, as a rising edge does. The lower level's rail also floats (VDDM), so a
flipped lower cell no longer feeds the stack while its wordline is on.

Row: ``clock_stop`` (bench ``benches/clock_stop.sp``): a column written, one more write, CLK
held low for 400 ns, then every word of the column read back; bits read wrong, at tt, at ss
(the limit is slowest there) and at sf (the lock's hot retention corner: floating rails and
parked lines drift fastest). ff and fs are left out for CI time.
Result on the first circuit (CI's signoff run, schematic, then at tt, ss and fs): 0 bits
wrong of 16 words at tt and fs; at ss 2 bits wrong (bit 2 of two words written in the burst
before the stop, the same upper-level failure as the pattern at ss). This circuit: 0 bits
wrong of 16 words at tt, ss and sf (clock_stop, extracted CR group, dev runs of this revision).

C2. The trim search's hold time
-------------------------------

Case (held for the plan): nothing ties the search's hold to VSL's settling and to the decay
of a failing cell; a short hold reads back good data at every code.

Status: ``rtl/wisp_trim.sv`` holds each code 1000 cycles at 50 MHz: the 15 us settling
budget that ``benches/standby.py`` checks on every run (VSL settled in at most 9.68 us at the
five corners and 10.07 us over 6 mismatch samples at ff, schematic) plus 5 us, the model's
decay time of a cell half a code over its failing level; it then wakes 50 cycles (1 us, the
wake time standby.py checks after) before it reads back. ``model/wisp_model.sv`` decays cells
by the same law, and the search's bench checks every hold against the model's settling plus
decay; a 50-cycle hold misses 23 of 25 maps there. Open: the decay time comes from the model
alone, as no lone cell of the transistor bench fails at any corner (``doc/trim.md``).

C3. The main energy row judged on a schematic
---------------------------------------------

Case (held for the plan): the specification binds the 50 % write-energy limit on the
extracted core, while the plan had only a configuration of kind models and no drawn core.

Status: the core is drawn (``layout/wisp_crgroup.py``, ``make layout``) and judged in
``signoff/wisp_core.toml`` (kind analog: DRC, LVS, extraction, the core_energy bench on the
one-word slice with both CR groups extracted). ``benches/write_energy.py`` prints the ratio as
``ratio_schematic_pct`` (held to 50 % by the project's row ``write_energy_ratio_schematic``)
and does not print the locked rows' ``ratio_pct``: the macro's benches still simulate the
schematic core, so ``write_energy_ratio`` and ``core_write_energy_ratio`` stay on the pending
list. On the rows-and-channels drawing the extracted core slice gave 98.1 % at tt against
69.16 % on the schematic (``doc/wisp_crgroup_layout.md``); the strip drawing that replaced
it has no core_energy figure yet.

C4. The next address reaching the array during a write's end
------------------------------------------------------------

Case (held for the plan): at the rising edge that ends a write, a new column address could
reach the word drivers before WLEN had fallen, opening another word of the same row with the
old data driven.

Fix: every output of ``wisp_ctrl`` that the array sees (row, column, data, mode, PRESET, TQ)
passes a latch held by HOLD, which ``wisp_phases`` keeps high from the start of the write
window until the wordline, EV and COLF are off; the new address and data reach the array only
then (``benches/phase_gaps.sp`` prints the LWL-to-HOLD gap at every corner). The read starts
from TQ, which passes the same register and latch as the row address, so the hold is counted
in read access.

Row: ``same_row_write_read`` (``benches/rw_pattern.sp``): write (r, c), then read (r, c')
holding the opposite data, twice; bits read wrong, at every corner. First circuit (CI's
signoff run, schematic): 0 at every corner. This circuit: 0 at every corner (rw_pattern,
extracted CR group, dev runs of this revision).
