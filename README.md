# wisp

wisp is a 64-word by 4-bit SRAM macro for SKY130 battery microcontrollers that writes by
bit-line charge recycling. The four bit-line pairs of a word form two stacks of two between
VDDA and ground; in each write a data-steered chain of switches passes the upper pair's
charge down to the lower pair, so each pair swings half of VDDA and a word costs about
C·VDDA² of bit-line charge instead of the 4·C·VDDA² of a full-swing write. The array (16 x 16
6T cells behind a 4:1 column mux, each bit line loaded as a 128-row column) runs on VDDA
(1.30-1.40 V), the periphery on VDD (1.71-1.89 V); a resistor-string preset sets the levels
when writes follow reads, four StrongARM sense amplifiers read, and a trimmed source-line bias
holds the array in standby. It is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with SystemVerilog control logic synthesised onto
sky130_fd_sc_hd and simulated as the kit's transistor cells.

This is a first cut: every block is transistors and the macro writes and reads its pattern
at the typical corner; corners, mismatch, the drawn core, the model and the trim search come
next. What is not met or not built is listed in `signoff/pending`.

## Block diagram

```
 CLK CSB WEB ADDR[5:0] DIN[3:0] FSW SLEEP RSTB                   TRIM[2:0] IBIAS
  │  clkbuf                                                           │
  ▼                                                                   ▼
 wisp_ctrl (sky130_fd_sc_hd) ─WE CS FSWQ PRESET FIRSTR TQ─► wisp_phases ─EQ EV PW COLF
  │ RA[3:0]  CSEL[3:0]  XD[3:0]  WSEL                       FSDRV WLEN ACC PCH SAE HOLD─┐
  ▼                                                                                    │
 wisp_rowdec ─RS[15:0], WLC[3:0]─► wisp_wldrv x64 ◄── WLSUP ◄── wisp_wlrail (VDD / VDDA) │
                                    │ LWL[r][c]: one word (divided wordline)           │
                                    ▼                                                  │
 wisp_array x4 (16 rows x 4 columns of wisp_cell, wisp_colload on each bit-line pair)   │
   │ BL/BLB[16]                  VSSM (upper), VDDM (lower) per column    VSSM ─► VSL   │
   ▼                                          ▲                                ▲       │
 wisp_colmux x4 (4:1 TG, precharge, equaliser) ─ D/DB ─ wisp_crgroup x2 ◄──────┼───────┘
   ├── wisp_preset (res_high_po string, taps 3VDDA/4 and VDDA/4)               │
   ├── wisp_sa x4 (StrongARM, latch) ─ buf_4 ─► DOUT[3:0]                      │
   └── wisp_bias (IBIAS mirror, tapped string, 5T OTA, sink, bleed, switch) ───┘
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads)
and was made by one `signoff run signoff/wisp.toml` of `make check` on a clean clone (71 and
76 minutes of simulation in two such runs, six runs at a time), except the line-pair
mismatch and the slice's write-energy ratio, which come from the extracted layout of the drawn
core (signoff/wisp_core.toml, doc/wisp_crgroup_layout.md); "model" figures do not exist yet. "(own)" marks the project's own rows; the others are the specification's.
Corners are the lock's (signoff/wisp.limits.toml): tt 27 C 1.8/1.35 V, ss -40 C 1.71/1.30 V,
ff 85 C 1.89/1.40 V, sf -40 C 1.71/1.30 V, fs 85 C 1.71/1.30 V. What is missed or not built is
in signoff/pending, with its reason.

| figure | row | limit | corner | value | status |
|---|---|---|---|---|---|
| Bits read wrong, pattern at 50 MHz (34 words) | function_tt | at most 0 | tt | 0 | met |
| Bits read wrong, pattern at 50 MHz | function | at most 0 | tt, ff, sf, fs / ss | 0 / 10 at ss | missed at ss (pending) |
| Words read back in the pattern | function_words | at least 32 | every corner | 34 | met |
| Bits read wrong, write then read of the same row's opposite word | same_row_write_read (own) | at most 0 | every corner | 0 | met |
| Bits read wrong after CLK held low 400 ns after a write | clock_stop (own) | at most 0 | tt, fs / ss | 0 / 2 at ss | missed at ss (pending) |
| Bits read wrong, one-word slice, 20 fixed-seed mismatch samples | function_mismatch | at most 0 | tt | 0 in 20 of 20; smallest differential at SAE 142.9-253.9 mV (signoff sim rw_mismatch, tt) | met |
| Read access, clock to data, worst read | read_access | at most 6 ns | ss -40 C / ss 85 C | 5.196 / 5.551 ns | met |
| Data-line differential at SAE, smallest | (R9, printed) | - | ss -40 C / ss 85 C | 119.1 / 212.7 mV | - |
| Preset level error, worst line | preset_error | at most 25 mV | tt / ff / fs / ss / sf | 13.8 / 3.1 / 12.4 / 80.5 / 99.8 mV | missed at ss, sf (pending) |
| Write energy ratio, CR against full swing, schematic | write_energy_ratio_schematic (own) | at most 50 % | tt | 66.78 % (CR 1.294 pJ, FSW 1.938 pJ) | missed (pending) |
| Write energy ratio, extracted core | write_energy_ratio | at most 50 % | tt | not measured: the macro's benches still simulate the schematic core | pending |
| Write energy ratio, one-word slice with the extracted core (signoff/wisp_core.toml, core_energy) | core_write_energy_ratio | at most 50 % | tt | 98.1 % (CR 2.126 pJ, FSW 2.167 pJ; 69.16 % with the schematic core), printed as ratio_schematic_pct, which the row does not read | pending |
| Line-pair wire mismatch, extracted core (signoff/wisp_core.toml) | core_pair_mismatch (own) | at most 1 % | tt | 0.066 % DU/DUB, 0.619 % DL/DLB | met |
| Power, 50 MHz, bursts of 8 reads and 8 writes | power | at most 250 uW | tt | 173.2 uW (VDD 137.3, VDDA 35.9) | met |
| Standby leakage at the returned code over grounded source line | standby_leakage_ratio | at most 0.5 | ff 85 C | 0.340 (code 7) | met |
| Bias loop current in standby | bias_loop_current | at most 2 uA | ff 85 C | 0.936 uA | met |
| Bias loop phase margin, codes 0 and 7 | bias_loop_stability | at least 45 deg | every corner | 65.6 deg (tt) to 73.5 deg | met |
| Smallest gap between write phases | phase_gaps (own) | at least 0.05 ns | every corner | 0.136 ns (ff) | met |
| Upper-level written cell's differential | upper_write_differential (own) | at least 150 mV | every corner | 194 mV (ss) to 684 mV | met |
| SA resolve time, 75 mV in | sa_resolve (own) | at most 0.5 ns | every corner | 0.358 ns (ss) | met |
| SA input offset, sigma of 30 samples | sa_offset_sigma (own) | at most 5.8 mV | tt | 3.37 mV | met |
| Model against transistors; trim search; logic bench and reset; flow | model_agreement, trim_search_*, logic_*, flow_* | spec | - | not built | pending |

## Set-up

Two commands, from the project's root:

    make pattern    # the main job: the pattern write/read at typical (rw_pattern) and the
                    # write-energy bench, printing the write-energy ratio
    make check      # the tests: build from source, the project's own tests, signoff run on
                    # every configuration in signoff/, then the open items; .ci/run calls it

`make` alone builds the control logic (Yosys onto sky130_fd_sc_hd, then SPICE) and the
generated netlists and stimuli; `make test` runs the project's own tests without signoff.

## Tools it needs

- `signoff`, the sign-off command of this machine: `make check` runs `signoff run` on each
  configuration in `signoff/` and fails on SIGNOFF FAIL or ERROR. Its last line is the
  verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that
  failed is on the pending list (`signoff/pending`), which is not a sign-off.
- ngspice 45, Yosys (with read_slang), Icarus Verilog, Verilator, Python 3 with numpy and
  pytest, GNU make, and the sky130A kit under `$PDK_ROOT` (sky130_fd_pr, sky130_fd_sc_hd).

## Files

cells/ (one leaf subcircuit a file), layout/ (wisp_crgroup.py, the drawn core's generator:
`make layout`; core_caps.py, its line capacitance and pair mismatch: `make core-caps`;
plot_layout.py, doc/wisp_crgroup_layout.png), netlist/ (the levels above, generated by
make_netlists.py), rtl/ (wisp_ctrl.sv, synthesis, SPICE writer), benches/ (decks, post
scripts, the stimulus generator), wisp/ (measurements), tests/ (cases/, rtl/, faults/),
signoff/ (wisp.toml, the locked wisp.limits.toml, wisp_core.toml for the drawn core with
its locked wisp_core.limits.toml, pending), docs/ (design notes, review
table), doc/ (second review of the plan; the drawn core: wisp_crgroup_layout.md, notes-layout.md), Makefile, .ci/run.
