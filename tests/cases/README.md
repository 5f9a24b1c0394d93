# tests/cases: known-answer waveforms for wisp/measure.py

The raw files are not committed: tests/test_measure.py runs ngspice on each deck here
(`ngspice -b energy_rc.sp`, `ngspice -b access.sp`) in build/tests/cases at the start of its
session and reads what they write; the decks' headers give the answers, and the tests check
them.

| file | from | what it holds | known answer |
|---|---|---|---|
| energy_rc.raw | energy_rc.sp | binary raw, transient: v(vdd) i(vdd) v(vdda) i(vdda) v(a) | each supply charges R C from 0 V (tau 2 ns): energy over [t0, t1] = C V^2 (exp(-t0/tau) - exp(-t1/tau)); vdd 1.8 V into 100 fF, vdda 1.35 V into 200 fF |
| energy_rc_ascii.raw | energy_rc.sp | ASCII raw (`set filetype=ascii`) of v(vdd) i(vdd) of the same run | the same as the binary file |
| access.raw | access.sp | binary raw, transient: v(clk) v(da) v(db) | clock 50% rising at 1.05/11.05/21.05 ns and falling at 6.05/16.05/26.05 ns; da: accesses 0.70, 1.30, 0.90 ns (worst read 1); db: 1.20, 0.60, 0.80 ns (worst read 0); both read 1, 0, 1 at 5, 15, 25 ns |
| two_plots.raw | access.sp | an operating point plot, then the transient plot of v(clk) v(da) | the reader takes the transient plot |

Garbled, truncated and NaN files are made by the tests from these, in a temporary folder.

## flow/wisp_logic: a run folder of the logic's OpenROAD flow, for flow/flow_report.py

Typed-in excerpts of one run's reports (paths as flow/run.sh leaves them under
build/flow/wisp_logic), with numbers changed to give unequal answers; tests/test_flow_report.py
checks them and makes its broken copies in a temporary folder.

| file | what it holds | known answer |
|---|---|---|
| reports/.../6_wisp_checks.rpt | check_setup (AGED without input delay, allowed); slow max: an output path (slack 0.74) and a latch path that borrows 1.68 of 9.85 ns (printed slack 0, unused borrow 8.17); slow min 0.30; fast max 1.86; fast min 0.18 | setup 0.74 (slow), hold 0.18 (fast); per corner setup 0.74 / 1.86, hold 0.30 / 0.18 |
| reports/.../5_route_drc.rpt, logs/.../5_2_route.log | two router violations; the router's last count 2 (an earlier iteration 5); 1 antenna net after detailed routing | violations 3 (drc 2, antenna 1) |
| results/.../6_1_fill.sdc | set_timing_derate -early 0.95, -late 1.05 | derate 5 % |
| logs/.../6_report.json | the final report's worst hold slack 0.180412 | agrees with 0.18 |

model_fit_runs.txt (typed in, for tests/test_model_fit.py) is the model bench's runs file
(model/bench.py's measurements, read by model/fit.py) with round known answers: its header
derives each fitted parameter and the model's energy per word.
