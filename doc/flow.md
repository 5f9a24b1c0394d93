# The logic through the kit's OpenROAD flow

`sh flow/run.sh` (or `make flow`; signoff's bench `flow` in signoff/wisp.toml runs the same
script) takes the macro's two logic blocks, rtl/wisp_ctrl.sv and rtl/wisp_trim.sv, from RTL to
a routed block through the kit's stock ORFS flow ($FLOW_HOME, platform sky130hd), in
build/flow/wisp_logic, and prints the figures of flow/flow_report.py.

## What runs

- **One run, both blocks side by side** (top flow/wisp_logic.sv: no logic of its own; wisp_trim's
  ports carry the prefix trim_; both on the macro's CLK). One run was chosen over one run per block
  because it is cheaper: every ORFS step starts OpenROAD and reads both corners' Liberty once, and
  the blocks together are small (229 cells after synthesis, 357 with the flow's tie, hold and clock
  cells). `sh flow/run.sh ctrl` runs wisp_ctrl alone.
- **Steps**: Yosys synthesis (the platform's tt Liberty; flow/cgate.tcl maps the control's clock
  gate onto sky130_fd_sc_hd__dlclkp_2, as rtl/synth.tcl does), floorplan (35 % utilisation, a
  89.5 x 89.5 um die), placement, clock tree synthesis with repair of setup and hold, global and
  detailed routing with the antenna check, filler cells, and the final report: extraction
  (OpenRCX), timing, and flow/final_checks.tcl, which writes each endpoint's worst path at each
  corner, setup and hold. The run stops there: no GDS merge, no KLayout DRC, no IR-drop analysis.
- **Corners**: CORNERS = slow fast. slow is the kit's sky130_fd_sc_hd__ss_n40C_1v60 Liberty, fast
  its ff_n40C_1v95: the slowest and the fastest library beyond the specification's 1.71-1.89 V and
  -40 to 85 C (at 1.60 V the cold library is the slower for these cells: dfxtp_1's clock to Q
  0.67 ns against 0.62 ns at 100 C at one table point). The flow repairs both, with
  HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 0.1 ns.
- **Derate**: set_timing_derate -early 0.95 and -late 1.05 in flow/wisp_logic.sdc, on cell and net
  delays of data and clock paths, in every step. The bench reads it back from the SDC that the final
  timing used.
- **Constraints** (flow/wisp_logic.sdc, which gives the reason beside each): CLK 20 ns (50 MHz),
  driven by a clkbuf_4, clock uncertainty 0.1 ns setup and 0.05 ns hold. The macro's pins from the
  chip (and wisp_trim's pins into the macro) are held to 4 ns of set-up before CLK rises and 1 ns
  of hold after it. HOLD, from wisp_phases, is the hold latches' clock (rising 0.2-1.0 ns after CLK
  falls, falling 0.3-1.5 ns after CLK rises; no tree is built on it: it drives the 14 latch gates
  from one inverter). AGED, from the age timer, is asynchronous: a 2 ns bound to its register and
  no hold check. The control's outputs are due 9.5 ns after CLK rises (before the write window
  opens at CLK's fall) and may not move before CLK rises. DOUT into wisp_trim is valid 6 ns after
  CLK. No port buffers (DONT_BUFFER_PORTS): the control's outputs are a latch's or a register's Q
  by design.

## Figures (run of this revision)

`make flow` on the final tree (both blocks), printed by flow/flow_report.py; the same figures came
from `signoff sim signoff/wisp.toml flow` and two earlier runs of the same constraints:

| figure | value | row |
|---|---|---|
| violations (routing DRC after detailed routing + antenna nets) | 0 (0 + 0) | flow_violations, at most 0 |
| setup_slack_ns, worst of both corners | 1.450 (slow 1.450, fast 1.860) | flow_setup_slack, at least 0 |
| hold_slack_ns, worst of both corners | 0.180 (slow 0.220, fast 0.180) | flow_hold_slack, at least 0 |
| derate_pct | 5 | flow_derate, at least 5 |

violations counts the detailed router's violations (5_route_drc.rpt, which must agree with the
router's last count in its log) plus the nets of the antenna check after detailed routing
(check_antennas; the flow's antenna repair ran and left none). The worst setup path is AGED's
2 ns bound; the worst hold path is at the fast corner. A path into a transparent hold latch
borrows time and the timer prints its slack as 0: the bench counts its unused borrow instead (the
smallest, 8.03 ns at slow), and the borrowed time is timed on in the latch's output paths.

The control's latest output at slow is CSEL at 3.96 ns after CLK (HOLD falling at its late 1.5 ns,
then latch and decode), 2.16 ns at fast; wisp_trim's latest pin, DIN, at 13.47 ns (from CLK's
fall). This is the flow's own netlist, with its clock tree, at 1.60 V and a 5 % derate; the macro's
benches simulate rtl/synth.tcl's netlist as transistors, whose CSEL rises 1.65 ns after CLK at
ss -40 C 1.71 V (doc/notes-ctrl.md), and the read access row is judged there.

## Cost

CPU (user + sys) and wall time of the whole script, GNU time, on the shared machine (other
simulations beside it), two OpenROAD threads at most: 1.74 CPU-minutes and 77 s wall for
`make flow` (the table's run), 2.4 CPU-minutes and 108 s and, through signoff sim, 2.1
CPU-minutes and 95 s in the two runs before it. Peak memory 0.66 GB. In CI the bench `flow` runs
once (no_corners).

## Left out

- **`make lvs`**: it fails as installed. Run here once on wisp_ctrl alone after `make finish`:
  KLayout stops reading the platform's CDL ("Pin count mismatch between circuit definition and
  circuit call: 6 expected, got 7", at a conb_1 instance of the concatenated netlist). flow/run.sh
  does not run it.
- GDS merge, KLayout DRC and the IR-drop analysis of the final report (PWR_NETS_VOLTAGES empty):
  not figures of the check, and they cost time. The routed block is not part of the macro's
  layout: the macro's benches use rtl/synth.tcl's netlist.
