# ngspice options: CPU time and figures of the whole-macro benches

Written by `make options-table` (benches/options_table.py) from the runs in build/options/. Each run is `signoff sim build/options/CIRCUIT/SET/wisp.toml BENCH --corner C` with the set in [spice] options in place of the config's own; a maximum-step set runs copies of the decks with the tran maximum step changed. The base is the default solver with no options. CPU is the ngspice process's user + sys time, measured on a shared machine (8 cores; other simulations ran beside every run, up to nine ngspice processes at once), so it carries some spread from memory and cache contention. Peak GB is the ngspice process's peak resident memory ('-': not read before it exited). A run equals the base of the same circuit when every count (bits, words) is the same, every other figure is within 0.5 % (energies, ratios, the differential at SAE) and every access time is within 10 ps. 'circuit' is the last commit that changed what the benches simulate; runs of different circuits are not compared.

- circuit 13be15d: 6 runs (made with the tree at b82145f)
- circuit 6a43a75: 10 runs (made with the tree at 088c7f9, a8a6aa4, d9ad65f)

| set | [spice] options | max step | bench | corner | CPU min | speed-up | peak GB | figures | equal to base | largest change | circuit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | - | 0.2 ns | rw_pattern | tt | 52.8 | 1.00 | 3.17 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | (base) | - | 13be15d |
| klu | klu | 0.2 ns | rw_pattern | tt | 24.3 | 2.17 | 3.18 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes | none | 13be15d |
| klu_trtol20 | klu trtol=20 | 0.2 ns | rw_pattern | tt | 17.4 | 3.03 | 3.18 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes | none | 13be15d |
| klu_step20p | klu | 20 ps | rw_pattern | tt | 40.0 | - | 3.18 | - | no | stopped: tt: doAnalyses: TRAN:  Timestep too small; time = 9.6e-07, timestep = 2.5e-23: trouble with node "vdda#branch" | 13be15d |
| klu | klu | 1 ns | write_energy | tt | 15.8 | - | 3.18 | CR 1.237 pJ, FSW 1.904 pJ, ratio 64.96 %, preset 2.213 pJ, check 0/2 | no base on this circuit | - | 13be15d |
| klu_trtol20 | klu trtol=20 | 1 ns | write_energy | tt | 11.0 | - | 3.18 | CR 1.212 pJ, FSW 1.904 pJ, ratio 63.64 %, preset 2.293 pJ, check 0/2 | no base on this circuit | - | 13be15d |
| klu | klu | 0.2 ns | rw_pattern | tt | 21.9 | - | - | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | no base on this circuit | - | 6a43a75 |
| klu_trtol20 | klu trtol=20 | 0.2 ns | rw_pattern | tt | 13.9 | - | 3.19 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | no base on this circuit | - | 6a43a75 |
| klu_step20p | klu | 20 ps | rw_pattern | tt | 64.8 | 0.34 (of klu) | 3.19 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes (against klu) | none | 6a43a75 |
| base | - | 0.2 ns | rw_pattern | ss | 64.7 | 1.00 | 3.18 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | (base) | - | 6a43a75 |
| klu | klu | 0.2 ns | rw_pattern | ss | 25.2 | 2.57 | 3.19 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes | none | 6a43a75 |
| base | - | 1 ns | write_energy | tt | 28.7 | 1.00 | 3.18 | CR 1.699 pJ, FSW 1.925 pJ, ratio 88.24 %, preset 2.253 pJ, check 0/2 | (base) | - | 6a43a75 |
| klu | klu | 1 ns | write_energy | tt | 12.9 | 2.23 | 3.19 | CR 1.7 pJ, FSW 1.925 pJ, ratio 88.33 %, preset 2.214 pJ, check 0/2 | no | cr_vdda_pj 0.06162 (base 0.06111, +0.83 %); cr_vddap_pj -2.211e-07 (base -2.122e-07, +4.19 %); cr_vddg_pj 0.03212 (base 0.03232, -0.62 %); crx_vddap_pj -1.427e-07 (base -1.416e-07, +0.78 %) | 6a43a75 |
| klu_trtol20 | klu trtol=20 | 1 ns | write_energy | tt | 8.7 | 3.31 | 3.19 | CR 1.657 pJ, FSW 1.895 pJ, ratio 87.45 %, preset 2.303 pJ, check 0/2 | no | break_even_writes 20.96 (base 21.29, -1.55 %); burst8_cr_over_fsw_pct 120.3 (base 119.5, +0.67 %); cr_pj 1.657 (base 1.699, -2.47 %); cr_vdda_pj 0.06017 (base 0.06111, -1.54 %) | 6a43a75 |
| base | - | 1 ns | write_energy | ss | 30.2 | 1.00 | 3.18 | CR 1.502 pJ, FSW 1.727 pJ, ratio 86.94 %, preset 1.824 pJ, check 0/2 | (base) | - | 6a43a75 |
| klu | klu | 1 ns | write_energy | ss | 14.8 | 2.04 | 3.19 | CR 1.497 pJ, FSW 1.728 pJ, ratio 86.62 %, preset 1.785 pJ, check 0/2 | no | break_even_writes 18.49 (base 19.14, -3.40 %); burst8_cr_over_fsw_pct 117.5 (base 118.2, -0.59 %); cr_vddal_pj 0.1905 (base 0.195, -2.31 %); cr_vddap_pj 5.114e-07 (base 5.257e-07, -2.72 %) | 6a43a75 |

## Totals by set

CPU minutes over the (bench, corner) pairs of one circuit that the set and the base have both run, against the base's over the same pairs.

| circuit | set | runs | CPU min | base CPU min | speed-up | all equal |
|---|---|---|---|---|---|---|
| 13be15d | base | 1 | 52.8 | 52.8 | 1.00 | yes |
| 13be15d | klu | 1 | 24.3 | 52.8 | 2.17 | yes |
| 13be15d | klu_trtol20 | 1 | 17.4 | 52.8 | 3.03 | yes |
| 13be15d | klu_step20p | 1 | 40.0 | 52.8 | 1.32 | no |
| 6a43a75 | base | 3 | 123.6 | 123.6 | 1.00 | yes |
| 6a43a75 | klu | 3 | 52.9 | 123.6 | 2.34 | no |
| 6a43a75 | klu_trtol20 | 1 | 8.7 | 28.7 | 3.31 | no |

## Not run on circuit 6a43a75

In the order the script runs them: base/rw_pattern/tt, klu_reltol3m/rw_pattern/tt, klu_trtol20_loose/rw_pattern/tt, klu_step0p5/rw_pattern/tt, klu_trtol20/rw_pattern/ss, klu_reltol3m/write_energy/tt, klu_trtol20_loose/write_energy/tt, klu_step0p5/write_energy/tt, klu_trtol20/write_energy/ss, klu_reltol3m/rw_pattern/ss, klu_trtol20_loose/rw_pattern/ss, klu_step0p5/rw_pattern/ss, klu_reltol3m/write_energy/ss, klu_trtol20_loose/write_energy/ss, klu_step0p5/write_energy/ss, base/read_access/ss, klu_trtol20/read_access/ss.

## Runs whose signoff exited 1 on a missed row

The simulation and its post script ended; signoff's exit status came from a specification row the figures miss, which does not void them:

- 6a43a75/base/write_energy/ss: row write_energy_ratio_schematic, missed on the schematic: 86.94 % (at most 50) at ss
- 6a43a75/base/write_energy/tt: row write_energy_ratio_schematic, missed on the schematic: 88.24 % (at most 50) at tt
- 6a43a75/klu/write_energy/ss: row write_energy_ratio_schematic, missed on the schematic: 86.62 % (at most 50) at ss
- 6a43a75/klu/write_energy/tt: row write_energy_ratio_schematic, missed on the schematic: 88.33 % (at most 50) at tt
- 6a43a75/klu_trtol20/write_energy/tt: row write_energy_ratio_schematic, missed on the schematic: 87.45 % (at most 50) at tt

## Stopped runs and reposted figures

- 13be15d/klu_step20p/rw_pattern/tt: ngspice: tt: doAnalyses: TRAN:  Timestep too small; time = 9.6e-07, timestep = 2.5e-23: trouble with node "vdda#branch" | tt: tran simulation(s) aborted
- 13be15d/klu_trtol20/write_energy/tt: the simulation ended; its post script exited 1 and was run again on its waveforms with the tree at 79510cf (`python3 benches/write_energy.py write_energy`, exit 0); the figures are that rerun's

## Circuit 06ca1b9: every other CI bench under the base and KLU

Written by `make options-table` (benches/options_table.py --table) from the runs of circuit 06ca1b9 made in a separate clone of this tree (the earlier circuits' result files were not in that clone, so their rows above are kept as written then). rw_pattern's committed deck sets KLU itself, so its klu_trtol20 run at ss has no base of the default solver. KLU is kept where it equals the base (clock_stop); the others stay on the default solver.

| set | [spice] options | max step | bench | corner | CPU min | speed-up | peak GB | figures | equal to base | largest change | circuit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| klu_trtol20 | klu trtol=20 | 0.2 ns | rw_pattern | ss | 17.8 | - | 3.2 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | no base on this circuit | - | 06ca1b9 |
| base | - | 0.1 ns | read_access | ss | 21.1 | 1.00 | 3.19 | ss_temp_-40 0 bits wrong, ss_temp_-40 5.653 ns, ss_temp_85 0 bits wrong, ss_temp_85 5.743 ns | (base) | - | 06ca1b9 |
| klu | klu | 0.1 ns | read_access | ss | 16.0 | 1.32 | 3.19 | ss_temp_-40 0 bits wrong, ss_temp_-40 5.675 ns, ss_temp_85 0 bits wrong, ss_temp_85 5.743 ns | no | sae_dv_mv 9.315 (base 6.429, +44.89 %); t_access_ns 5.675 (base 5.653); t_first_ns 5.675 (base 5.653) | 06ca1b9 |
| base | - | 0.2 ns | clock_stop | ss | 30.6 | 1.00 | 3.19 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.2 ns | clock_stop | ss | 12.5 | 2.44 | 3.19 | - | yes | none | 06ca1b9 |
| base | - | 0.1 ns | power | tt | 31.6 | 1.00 | 3.19 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.1 ns | power | tt | 12.6 | 2.50 | 3.19 | - | no | vdda_uw 29.59 (base 28.58, +3.53 %) | 06ca1b9 |
| base | - | 0.2 ns | rw_mismatch | tt | 76.6 | 1.00 | 2.04 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.2 ns | rw_mismatch | tt | 45.3 | 1.69 | 2.04 | - | no | sae_dv_mv 193.9 (base 190.6, +1.73 %); sae_dv_mv 185.9 (base 183.2, +1.47 %); sae_dv_mv 181.5 (base 180.5, +0.55 %); sae_dv_mv 180.6 (base 177.3, +1.86 %) | 06ca1b9 |
| base | - | 0.2 ns | cell_write | fs | 5.4 | 1.00 | 2.04 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.2 ns | cell_write | fs | 3.1 | 1.74 | 2.04 | - | no | dv_lower_mv 799 (base 1181, -32.35 %); dv_upper_mv 117.8 (base 41.59, +183.24 %); eq_residual_lo_mv 0.8599 (base 2.308, -62.74 %); eq_residual_mv 0.0003028 (base 0.0004671, -35.17 %) | 06ca1b9 |
| base | - | 0.2 ns | preset | ss | 0.9 | 1.00 | 1.49 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.2 ns | preset | ss | 0.9 | 1.04 | 1.5 | - | no | err_aged_mv 24.21 (base 23.59, +2.63 %); err_lo_mv -13.35 (base -13.59, -1.77 %); err_mv 24.21 (base 23.59, +2.63 %); err_up_mv -24.21 (base -23.59, +2.63 %) | 06ca1b9 |
| base | - | 0.2 ns | phase_gaps | sf | 1.0 | 1.00 | 1.49 | - | (base) | - | 06ca1b9 |
| klu | klu | 0.2 ns | phase_gaps | sf | 0.6 | 1.63 | 1.5 | - | no | gap_wl_hold_ns 0.2782 (base 0.2672, +4.12 %) | 06ca1b9 |

