# wisp: the write-energy model and its fit

model/wisp_energy.sv is the real-number model of a write's energy; model/wisp_model.sv (the
macro's pins, store, reads and writes, standby) books each access on it (its instance
`u_energy`, marked in that file). model/fit.py fits its parameters from the block runs of the
command bench `model` (model/bench.py, signoff/wisp.toml), which also runs the transistors'
reference and prints the comparison (row model_agreement: at most 15 %, every corner).

## Equations (per word: two stacks of two bits)

    CR write:   E = N_STACKS x VDDA x c_bl_upper x dv_lines_cr  +  sum_k c_k_cr  x V_k^2 x f_k
    FSW write:  E = N_BITS   x VDDA x c_bl       x dv_lines_fsw +  sum_k c_k_fsw x V_k^2 x f_k
    f_rails = bits flipped / 4, f = 1 otherwise
    preset:     e_preset on the CR write that carries it; e_tail_k on the next CR write
    restore:    16 x c_bl x VDDA^2 on the first read or full-swing write after CR writes
                (8 upper pairs x c_bl VDDA^2 / 2 + 8 lower pairs x 3 c_bl VDDA^2 / 2)
    bit lines alone: the first term only
    tau_top = r_sw x c_bl_upper;  write margin = VDDA/2 - VDDA/4 exp(-9 ns / tau_top) - v_write_upper
    leakage(VSB) = 256 x leak_i0 x exp(-VSB / leak_v)

| class k | supply V_k | nets |
|---|---|---|
| lines | VDDAL (CR), VDDAP (FSW) | bit line, mux, data line of each written bit |
| rails | VDDA | cells, floating column rails, wells |
| gates | VDD (VDDK) | CR group logic: steered switch gates, EQ, EV, COLF; the write drivers in FSW |
| boot | VDDA (VDDAK) | column power gates, the equalisers' gate GK and its kick |
| phases | VDD (VDDP) | wisp_phases: window, WLEN, HOLD, PCH, ACC, TO |
| wordline | VDD (VDDW) | row decoder, word drivers, the CR write's word line |
| wordline_a | VDDA (VDDAS) | the word-line rail's VDDA (the full-swing write's word line) |
| mux | VDD (VDDG) | mux selects and precharge gate drivers |

## Parameters and the runs that fit them (model/bench.py; equations in model/fit.py)

| parameter | run | from |
|---|---|---|
| c_bl, c_bl_upper (bit-line capacitance) | lines: bit 0's and bit 1's path (16 cells, 128-row load and wire, mux slices, data line, extracted CR group, string), data line stepped 0 -> 3VDDA/4 -> VDDA | charge of each step over its swing |
| dv_lines_cr, dv_lines_fsw | fit: one CR group of the slice (model/groupslice.py), one CR and one full-swing write | lines' energy over N x VDDA x c |
| c_k_cr, c_k_fsw | fit | each supply's energy over V_k^2 (a group's supplies doubled for a word) |
| e_preset, e_tail_k (preset energy) | fit: the preset write's cycle, and the CR write after it | less one CR write |
| r_sw, r_link, r_bot (switch resistance) | switch: extracted CR group in DC, window open | V / I at each switch's CR operating point |
| v_write_upper, v_write_lower (write threshold) | cell: a lone cell of each level (pull-up 0.5 and 2 um), word line at VDD, DC sweep of the line differential about the level's midpoint | differential at which it flips |
| leak_i0, leak_v (leakage against source bias) | cell: the current from VDDA of one lone cell of each level, halved (a cell's mean), VSL 0 to 0.6 V | least squares of ln I |

The transistors' reference is the same group slice (one CR group with its 8 columns' real
loads, the phases, row decoder, word drivers, muxes, string and bias; the other group's half
of the word taken out) writing a CR write with preset, eight CR writes, a full-swing write
and eight full-swing writes, every cell flipping; a word is 2 x the group's supplies plus the
shared ones (stack B writes what stack A writes). At tt it gives CR 1.616 pJ and FSW 1.820 pJ,
against 1.586 and 1.867 pJ from core_energy's whole slice (signoff/wisp_core.toml, README; both
from the clean clone of CI's run of 4c2a0ca).

## Figures (signoff sim signoff/wisp.toml model --corner C, in the clean-clone CI run of 4c2a0ca; CR group extracted, other blocks schematic)

Model against transistors, pJ a word (energy_err_pct is the CR row's figure):

| corner | CR model | CR transistors | energy_err_pct | FSW model | FSW transistors | FSW error | bit lines alone | blonly_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 1.630 | 1.616 | 0.88 | 1.809 | 1.819 | 0.58 | 0.196 | 87.9 |
| ss | 1.403 | 1.402 | 0.09 | 1.613 | 1.627 | 0.91 | 0.186 | 86.7 |
| ff | 2.112 | 2.110 | 0.12 | 2.130 | 2.150 | 0.92 | 0.189 | 91.0 |
| sf | 1.436 | 1.436 | 0.00 | 1.629 | 1.641 | 0.73 | 0.177 | 87.7 |
| fs | 1.521 | 1.507 | 0.98 | 1.798 | 1.812 | 0.73 | 0.230 | 84.7 |

Split of the CR write, model / transistors, pJ a word:

| corner | lines | rails | gates | boot | phases | wordline | wordline_a | mux |
|---|---|---|---|---|---|---|---|---|
| tt | 0.195 / 0.195 | 0.054 / 0.045 | 0.653 / 0.642 | 0.253 / 0.253 | 0.239 / 0.239 | 0.208 / 0.214 | 0 / 0 | 0.027 / 0.027 |
| ss | 0.186 / 0.196 | 0.028 / 0.026 | 0.593 / 0.581 | 0.234 / 0.233 | 0.185 / 0.185 | 0.177 / 0.183 | 0 / 0 | 0 / 0 |
| ff | 0.237 / 0.235 | 0.069 / 0.065 | 0.768 / 0.763 | 0.288 / 0.289 | 0.371 / 0.370 | 0.302 / 0.310 | 0 / 0 | 0.078 / 0.078 |
| sf | 0.177 / 0.176 | 0.043 / 0.049 | 0.591 / 0.580 | 0.231 / 0.231 | 0.206 / 0.205 | 0.189 / 0.194 | 0 / 0 | 0 / 0 |
| fs | 0.231 / 0.225 | 0.045 / 0.041 | 0.592 / 0.581 | 0.275 / 0.275 | 0.199 / 0.199 | 0.181 / 0.186 | 0 / 0 | 0 / 0 |

Split of the full-swing write at tt, model / transistors: lines 0.800 / 0.800, rails 0.022 /
0.018, gates 0.362 / 0.366, phases 0.301 / 0.295, wordline 0.173 / 0.190, wordline_a 0.011 /
0.012, mux 0.139 / 0.139 (the other corners are printed by the bench).

Fitted parameters:

| corner | c_bl fF | c_bl_upper fF | dv_lines_cr mV | dv_lines_fsw mV | r_sw / r_link / r_bot ohm | v_write upper mV | tau_top ns | write margin mV | e_preset pJ (transistors) | tail pJ | leak_i0 pA, leak_v mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 104.2 | 102.4 | 708 | 1422 | 3249 / 2395 / 926 | 3.0 | 0.33 | 672 | 1.683 (1.665) | 0.214 | 6.8, 5630 |
| ss | 106.9 | 121.7 | 589 | 1350 | 5190 / 4116 / 905 | 211.8 | 0.63 | 438 | 1.385 (1.316) | -0.126 | 6.5, 6132 |
| ff | 100.7 | 99.8 | 677 | 1514 | 2485 / 1796 / 904 | 0.0 | 0.25 | 700 | 1.976 (1.836) | 1.583 | 19.6, 514 |
| sf | 100.0 | 99.6 | 684 | 1388 | 3758 / 2565 / 1073 | 0.0 | 0.37 | 650 | 1.502 (1.518) | -0.044 | 23.5, 416 |
| fs | 107.5 | 104.5 | 786 | 1485 | 2800 / 8168 / 863 | 573.0 | 0.29 | 127 | 1.429 (1.559) | -0.070 | 7.0, 6570 |

What the figures say:
- The lines' CR swing is 0.59-0.79 V, about VDDA/2, not the VDDA/4 of the ideal stack
  (architecture: 2 C VDDA^2 / 4 = 0.10 pJ a word): the transistors draw 0.17-0.23 pJ a word from
  VDDAL. The cause is not separated here (the lines are not probed in these runs).
- The lower level's threshold (on a lower-level cell, 2 um pull-up) is 0 at every corner, and
  the upper level's is 0 at ff and sf: a lone cell with its word line at VDD and both lines at that level's midpoint does not keep its
  state there (a static figure; in a write the lines are driven apart). At fs the upper cell
  needs 573 mV, and the model's margin there is 127 mV: the upper-level write at fs, the
  macro's thinnest (cell_write: 170.7 mV, README). At tt the upper threshold is 3 mV.
- Leakage against source bias is flat at tt, ss and fs (27 and -40 C: the access junctions'
  leakage, which no source bias reaches, dominates a lone cell) and falls by e every 0.4-0.5 V
  hot (ff, sf).
- The restore term is 33 % over the transistors' (3.04 against 2.28 pJ at tt): it charges
  all 16 columns with the written column's c_bl, and the twelve idle columns are lighter. The
  transistors' restore here is the first full-swing write's cycle less a full-swing write. No
  row reads it.

## The bit-line-only case (listed miss)

With the bit-line class alone (c_bl and its fitted swing, what the specification's parameter
list alone would carry), the model gives 0.18-0.23 pJ a CR write against 1.40-2.11 pJ on the
transistors: it misses by 84.7-91.0 % at every corner (CI's run of 4c2a0ca). It stays in signoff/pending
(model_bitline_only) to show why the other classes are in the model (R14).

## The planted fault

tests/faults/colload_rows_doubled.patch doubles wisp_colload's multiplier (224 junctions a line
in place of 112). The fitted c_bl leaves the plan's band (row model_bitline_cap, 93.5-126.5 fF,
at tt): on a scratch copy with the patch applied (`make all`, `signoff sim signoff/wisp.toml
model --corner tt`), the bench printed c_bl_ff = 132.0 against 104.2 on the clean design, and signoff reported
model_bitline_cap missed (energy_err_pct 2.49, still met). model_agreement does not catch it, as the model is refitted at
the corner.

## CPU time

User + system time of `signoff sim signoff/wisp.toml model --corner C` (GNU time; ngspice's
runs are children of the bench, the fit and reference runs side by side on two cores), on this
machine while other runs shared it: tt 2.48, ss 2.46, ff 2.20, sf 2.26, fs 2.21 CPU-minutes (about
12 in all for the five corners; wall time about 2 minutes a corner). An earlier tt run under
heavier load of the machine took 4.0 CPU-minutes. Memory: 1.1 GB a run.
