# ngspice options: CPU time and figures of the whole-macro benches

Written by `make options-table` (benches/options_table.py) from the runs in build/options/. Each run is `signoff sim build/options/SET/wisp.toml BENCH --corner C` with the set in [spice] options; a maximum-step set runs copies of the decks with the tran maximum step changed. CPU is the ngspice process's user + sys time. A run equals the base when every count (bits, words) is the same, every other figure is within 0.5 % (energies, ratios, the differential at SAE) and every access time is within 10 ps. Runs shared the machine's 8 cores with up to five other ngspice runs.

| set | [spice] options | max step | bench | corner | CPU min | speed-up | peak GB | figures | equal to base | largest change | circuit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | - | 0.2 ns | rw_pattern | tt | 52.8 | 1.00 | 3.17 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | (base) | - | 13be15d |
| klu | klu | 0.2 ns | rw_pattern | tt | 24.3 | 2.17 | 3.18 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes | none | 13be15d |
| klu_trtol20 | klu trtol=20 | 0.2 ns | rw_pattern | tt | 17.4 | 3.03 | 3.18 | 0 bits wrong / 37 words; same row 0/2; turn 0/3 | yes | none | 13be15d |
| klu_step20p | klu | 20 ps | rw_pattern | tt | 40.0 | - | 3.18 | - | no | stopped: tt: doAnalyses: TRAN:  Timestep too small; time = 9.6e-07, timestep = 2.5e-23: trouble with node "vdda#branch" | 13be15d |
| klu | klu | 1 ns | write_energy | tt | 15.8 | - | 3.18 | CR 1.237 pJ, FSW 1.904 pJ, ratio 64.96 %, preset 2.213 pJ, check 0/2 | no base yet | - | 13be15d |
| klu_trtol20 | klu trtol=20 | 1 ns | write_energy | tt | 11.0 | - | 3.18 | CR 1.212 pJ, FSW 1.904 pJ, ratio 63.64 %, preset 2.293 pJ, check 0/2 | no | stopped (exit 1) | 13be15d |

## Totals by set

CPU minutes over the (bench, corner) pairs that every set listed has run, against the base's over the same pairs.

| set | runs | CPU min | base CPU min | speed-up | all equal |
|---|---|---|---|---|---|
| base | 1 | 52.8 | 52.8 | 1.00 | yes |
| klu | 1 | 24.3 | 52.8 | 2.17 | yes |
| klu_trtol20 | 1 | 17.4 | 52.8 | 3.03 | yes |
| klu_step20p | 1 | 40.0 | 52.8 | 1.32 | no |

## What ngspice said in stopped or troubled runs

- klu_step20p/rw_pattern/tt: tt: doAnalyses: TRAN:  Timestep too small; time = 9.6e-07, timestep = 2.5e-23: trouble with node "vdda#branch" | tt: tran simulation(s) aborted
