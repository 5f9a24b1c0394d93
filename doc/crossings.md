# wisp: the crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the corners that cross the specification's
ranges (`make crossings`: benches/crossings/crossings.toml adds the four corners below to
signoff/wisp.toml's configuration; logs in build/crossings/). Figures are from the macro's
schematics with the drawn CR group (wisp_crgroup) extracted, as every macro bench; made on the
tree of the commit that adds this file.

| corner | process | temp | VDD / VDDA | res / cap | what it crosses |
|---|---|---|---|---|---|
| ss_hi | ss | -40 C | 1.89 / 1.40 V | high / high | slow and cold at the high supply ends |
| ff_lo | ff | 85 C | 1.71 / 1.30 V | low / low | fast and hot at the low supply ends |
| ss_rclo | ss | -40 C | 1.71 / 1.30 V | low / low | slow devices against fast passives |
| ff_rchi | ff | 85 C | 1.89 / 1.40 V | high / high | fast devices against slow passives |

| block (bench, row) | ss_hi | ff_lo | ss_rclo | ff_rchi |
|---|---|---|---|---|
| wisp_sa (sa, sa_resolve <= 0.5 ns) | 0.288 ns | 0.282 ns | 0.358 ns | 0.244 ns |
| wisp_bias (stability, bias_loop_stability >= 45 deg) | 56.7 deg | 51.2 deg | 57.5 deg | **not printed: code 7 off target** |
| wisp_preset, wisp_phases (preset, preset_error <= 25 mV) | 10.9 mV | 5.9 mV | 24.4 mV | 5.3 mV |
| wisp_phases, wisp_crgroup (phase_gaps >= 0.05 ns) | 0.237 ns | 0.210 ns | 0.323 ns | 0.171 ns |
| wisp_cell, wisp_crgroup (cell_write: upper_write_differential >= 150 mV; held 16 of 16) | 308.1 mV, 16 | 432.3 mV, 16 | 217.4 mV, 16 | 690.9 mV, 16 |

## What failed

- wisp_bias at ff_rchi (fast devices, 85 C, 1.89 V, high resistance): at code 7 VREF is
  high (the string's res_high_po at its high end), VSL settles 130 mV under it (vsl7 1144.5 mV,
  vslerr7 -130.4 mV) with the OTA's output at its floor (694 mV, the tail at 692 mV): the hot
  fast sink, L 8 um, still carries more than the bleed there, so the operating-point check of
  the stability bench fails and no phase margin is printed (pm0 59.4 deg, pm7 78.6 deg were
  measured). The same headroom (b) of cells/wisp_bias.spice that the sink's length mended at
  sf; a longer sink cost phase margin at ff (L 12 um: 43.7 deg). Not mended: listed in
  signoff/pending (bias_crossing_ff_rchi).

Everything else holds at the four crossings. The CPU time of the whole run is in
doc/ci-time.md.
