# wisp_ctrl, revision 2: design notes

The control logic after the address map change (row ADDR[3:0], column ADDR[5:4]) and the
lean rewrite: 50 kit cells, 830 transistors (summed over the kit cells' subcircuits, printed
in the header of build/rtl/wisp_ctrl.spice), against 84 cells and 1,271 transistors before.

| cells | count | transistors |
|---|---|---|
| dlrtn_1 hold latches (RA 4, column 2, XD 4, CRW, FSWW, PRESET, TQ) | 14 | 280 |
| dfxtp_1 registers without reset (a_q 6, d_q 4, crw_q, fsww_q, preset_q) | 13 | 312 |
| dfrtp_1 registers with reset (v_q, tq_q, crmode, firstr_q) | 4 | 112 |
| dlclkp_1 clock gate of the access registers | 1 | 20 |
| nor2_2 column decode, inv_1 (2 in the decode) | 4 + 5 | 32 + 10 |
| next-state logic (or4, nor4b, nor3, o21ai x2, a21oi, nand2, nand2b, xnor2) | 9 | 64 |

Decisions:
- **Reset by mask.** a_q, d_q, crw_q, fsww_q and preset_q have no reset. A flag v_q (dfrtp,
  reset by RSTB, set by the first edge with CSB = 0) resets the hold latches until the first
  access, so every output is 0 (CSEL 0001) from reset until then, whatever HOLD is. One dfrtp
  in place of the reset of 13 registers (13 x 4 transistors).
- **CRW and FSWW registered directly** (crw_q <= access & !WEB & !FSW, fsww_q <= access &
  !WEB & FSW): the same values as cs_q & we_q & !fsw_q and cs_q & we_q & fsw_q at every
  edge, from two registers instead of three, and one latch each. The bench's model keeps
  cs_q, we_q and fsw_q as defined.
- **TQ toggles on read accesses only**, on the gated clock, through a dfrtp and a dlrtn:
  the same clock, register family and latch as RA. On the kit's transistors it arrives
  0.04-0.09 ns after RA at tt and ss -40 C (below), so its change does not run ahead of the
  row address.

## Timing on the kit's transistors (control alone)

`make -f rtl/rules.mk rtl-timing` (tests/rtl/ctrl_timing.py): the generated netlist, the
kit's cell SPICE and models, inputs through buf_2 from 150 ps PWL edges, CLK through
clkbuf_4 as in the macro, HOLD = 0, outputs loaded with the header's estimates (RA 10 fF,
CSEL 25, XD 15, CRW/FSWW 15, PRESET/FIRSTR/TQ 10, WSEL 20). Reads of address 0, 63, 0, then
a CR write; delays from CLK (50 %) to the output (50 %), ns. The last column is the same
deck, with the previous port list, on the previous control (its TQ toggles at every edge),
run once outside the repository.

| output | tt 27 C 1.8 V | ss -40 C 1.71 V | ss 85 C 1.71 V | previous, ss -40 C |
|---|---|---|---|---|
| RA0 rise / fall | 0.816 / 0.671 | 1.183 / 0.954 | 1.125 / 0.941 | 0.934 / 0.871 |
| TQ rise / fall | 0.857 / 0.737 | 1.233 / 1.044 | 1.184 / 1.037 | 0.961 / 0.887 |
| CSEL3 rise / fall | 1.129 / 0.803 | 1.652 / 1.137 | 1.530 / 1.114 | 1.171 / 1.002 |
| CSEL0 rise / fall | 0.917 / 0.868 | 1.343 / 1.245 | 1.258 / 1.196 | 1.154 / 0.935 |
| XD0 rise | 0.854 | 1.240 | 1.171 | 0.949 |
| CRW rise | 0.628 | 0.915 | 0.869 | - |
| PRESET rise | 0.591 | 0.858 | 0.823 | 0.922 |
| WSEL rise | 0.460 | 0.657 | 0.628 | 0.672 |

Mean VDD power of the control alone over the sequence (150 ns, 50 MHz): 38.2 uW at tt,
34.4 uW at ss -40 C; the previous control 52.6 uW and 45.2 uW in the same deck.

The clock gate puts about 0.25 ns at ss -40 C on RA and TQ (a buf_4 used to follow the
latch; now the gate precedes the register), and the read starts from TQ: open below.

## Failures

### The column selects rose 0.7 ns later than before at ss -40 C
Seen: the deck above with the first netlist of this revision: CSEL3 rose 1.88 ns after CLK at
ss -40 C (previous control 1.17 ns), 0.65 ns after TQ; tt 1.26 ns.
Cause: the decode moved behind the latches as NOR2_1s of the latch outputs and two shared
inverters; a NOR2_1 raises its 25 fF through two series 1 um PMOS, and three of the four
selects have an inverter ahead of it. (Before, the decode sat ahead of the latches and a
buf_4 drove each select.)
Fix: NOR2_2 on the four selects (synth.tcl, 16 transistors): CSEL3 rise 1.65 ns at ss
-40 C, 1.13 ns at tt. Tried: the latches' Q_N (dlrbn_1) in place of the inverters, with
NOR2_2, gave 1.57 ns for 4 transistors more and a second wrapper cell: not taken.

### abc decoded the column selects in three different cells
Seen: first synthesis: CSEL0 NOR2_1, CSEL1 and CSEL2 NOR2B_1, CSEL3 AND2_0 (a _0 output
stage on a 25 fF line); OpenSTA at ss -40 C 1.76 V put the selects 0.24-0.61 ns after TQ.
Cause: abc maps by Liberty area and delay, and NOR2B (an inner inverter and a NOR2) and
AND2_0 cost it less than an inverter shared by two gates.
Fix: nor2b and clkinv on the don't-use list: four NOR2s and two inverters, 2 transistors
fewer; then NOR2_2 (entry above).

## Open

- **Read path.** TQ, which starts the read in the phase block, arrives 0.27 ns (rise) later
  at ss -40 C than with the previous control (0.18 ns at tt: 0.857 against 0.681 ns), and
  the column selects about 0.5 ns later:
  the macro's read access (5.196 ns at ss -40 C and 5.551 ns at ss 85 C, limit 6 ns) may
  grow by that much. Not measured on the macro: its netlist generator and the phase block
  are changing elsewhere. A dlclkp_2 (2 transistors more) takes 0.08 ns off RA, TQ and CSEL
  at ss -40 C (same deck: RA0 rise 1.102, TQ rise 1.151, CSEL3 rise 1.571 ns).
- **The phase block must follow the new TQ.** TQ now changes only on a read access, and
  CRW/FSWW replace CS, WE and FSWQ; wisp_phases and netlist/make_netlists.py still take the
  previous ports.
