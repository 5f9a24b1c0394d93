# wisp: CI's cost

CI (`.ci/run`, which calls `make check`) must stay within 120 minutes of wall time and 200
CPU-minutes in all, since a later machine may have only 2 cores.

## CPU-minutes by bench and corner (measured)

User + system time of each `signoff sim` run (GNU time over signoff and its ngspice), made
during this revision while other runs shared the machine's 8 cores (so a little high). The
solver column says under which the run was made: KLU (the sparse solver) is set on rw_pattern
and clock_stop (in their decks), where it was shown equal to the default solver; every other
bench runs on ngspice's default solver in CI, where KLU moved a figure (doc/options.md,
circuit 06ca1b9: read_access, power, cell_write, preset, phase_gaps).

| bench | corners (CI) | solver of the measurement | CPU-min a run | CPU-min in CI (estimate, default solver where not measured) |
|---|---|---|---|---|
| rw_pattern | tt ss ff sf fs | KLU | 22.0-25.3 | 116 |
| clock_stop | tt ss sf | KLU (default 30.6 at ss) | 11.3-13.9 | 37 |
| write_energy | tt | default / KLU | 28.7 / 13.7 | 29 |
| read_access | ss at -40 and 85 C | default (KLU 16.0) | 21.1 (both temperatures, options table) | 21 |
| power | tt | default (KLU 12.6) | 31.6 (options table) | 32 |
| cell_write | tt ss ff sf fs | default at fs (KLU 3.1) | 5.4 at fs (options table) | about 27 |
| rw_mismatch (function_mismatch) | tt, 20 samples | default | about 4 a sample (options table, 20 samples one after another, shared machine) | about 80 |
| preset (the slice with its control, four presets, 182 ns) | tt ss ff sf fs, ss at 85 C, and the five corners again under the planted fault | KLU | 3.3-3.5 (dev runs of the bench on the slice with its control) | about 38 |
| phase_gaps | tt ss ff sf fs | KLU | 0.7-1.0 | about 10 |
| stability | every corner | KLU | 0.5 | about 5 |
| standby (the search's codes on transistors, wisp_trim in Icarus) | ff | default | about 1 | 1 |
| trim_search, logic_reset (Icarus), and the logic fault | - | - | under 1 | 1 |
| core_energy (signoff/wisp_core.toml) | tt | KLU | 8.0 | about 16 |
| model (line, switch, cell and group-slice runs, the model in Icarus) | tt ss ff sf fs, and at tt under its planted fault | default | 2.2-2.5 (4.0 under heavier load) | about 12, and 2.4 for the fault |
| core_caps, DRC, LVS, extraction, layout fault | - | - | under 1 | 1 |
| flow (the logic's OpenROAD flow, doc/flow.md) | once | - | 1.7-2.4 | about 2.5 |

Outside CI (not counted): make crossings, 21.2 CPU-min (doc/crossings.md); make
mismatch-corners at ss, 20 samples; make options-table (hours).

## The whole of CI

Wall and CPU time of `.ci/run` on a clean clone with an empty HOME: see the last section
(written after that run). By the estimates above, CI needs about 413 CPU-minutes: **the 200
CPU-minute budget is not met** (the estimate before the model, the flow and clock_stop's KLU;
with them and the measured rows above, about 450 since the preset bench runs the slice with its
control). With KLU on every bench it would be about 280, but KLU moved
the write benches' preset energy by about 2 % (doc/options.md), which the rule of equal
figures does not allow; trtol = 20 moved the CR energy by 2.5 %; a 20 ps maximum step runs
through and costs 3 x. What is left is lean circuits: the control logic (832 transistors of
4 042 in every whole-macro run) and benches that do work twice (clock_stop and rw_pattern
write and read the same macro at tt).

## The clean-clone run of f53ddb6

`.ci/run` with an empty HOME on a clean clone, 8 cores: 95 minutes wall; CPU time of all it ran, 477.5 min user and 3.5 min system (481 CPU-minutes, printed by .ci/run). Both configurations ended SIGNOFF OPEN. **Not met: 481 against 200 CPU-minutes**; the wall time is within the 120-minute stop, on 8 cores only.

## The clean-clone run of 6e364b8

`.ci/run` with an empty HOME on a clean clone, 8 cores: 106 minutes wall; CPU time of all it
ran, 519.7 min user and 3.6 min system (523 CPU-minutes, printed by .ci/run). Both
configurations ended SIGNOFF OPEN. **Not met: 523 against 200 CPU-minutes**; the wall time is
within the 120-minute stop, with 14 minutes to spare, on 8 cores only. Against the run of
f53ddb6 the preset bench grew (the slice with its control, four presets, and the row at ss
85 C).

## The clean-clone run of 4c2a0ca

`.ci/run` with an empty HOME on a clean clone, 8 cores: 104 minutes wall; CPU time of all it
ran, 546.5 min user and 3.9 min system (550 CPU-minutes, printed by .ci/run). The macro
configuration ended SIGNOFF FAIL (bias_loop_stability at ff, mended in 5ab0eb4), so `make
signoff` stopped before signoff/wisp_core.toml, whose run (core_energy at tt, the drawn
group's checks) was made afterwards on the same clone and is not in these counts (about 16
CPU-minutes by the table above). **Not met: about 566 against 200 CPU-minutes**; 120 minutes of
wall time would be near its end on 8 cores with wisp_core's run added.
