# wisp: 64 x 4 charge-recycling SRAM macro, SKY130 — datasheet

wisp is a 64-word by 4-bit SRAM macro for battery microcontrollers. Its writes can recycle
bit-line charge: the four bit-line pairs of a word form two stacks of two between VDDA and
ground, and a CR write passes the upper pair's charge down to the lower pair (K. Kim,
H. Mahmoodi and K. Roy, "A Low-Power SRAM Using Bit-Line Charge-Recycling Technique", ISLPED
2007, sections 2.1 to 2.3). An ordinary full-swing write (FSW) is kept beside it. In standby a
trimmed source-line bias holds the array, and a search logic finds the highest bias code that
still holds data (N. M. Sivamangai and Gunavathi, "Design For Test Technique for Leakage Power
Reduction in Nanoscale Static Random Access Memory": adaptive source biasing and the
March-test search).

Where each figure comes from. Every figure below names the run that printed it, and says
whether it comes from the **schematic** (transistor netlists with estimated wire loads), the
**extracted** core (the macro's schematics with the drawn CR group wisp_crgroup extracted by
signoff) or the **model** (model/, the real-number SystemVerilog model). Corners are the
specification's lock: tt 27 C, VDD 1.8 V, VDDA 1.35 V; ss -40 C 1.71/1.30 V; ff 85 C
1.89/1.40 V; sf (fast NMOS, slow PMOS) 85 C 1.71/1.30 V; fs (slow NMOS, fast PMOS) -40 C
1.71/1.40 V. The plots are drawn by `python3 benches/plot_datasheet.py RUNS` from the runs
named in their titles.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| CLK | in | VDD | clock; an access starts at its rising edge; 50 MHz (high and low at least 8 ns) |
| CSB | in | VDD | 0: an access this cycle |
| WEB | in | VDD | 0: write, 1: read |
| FSW | in | VDD | 1: full-swing write; 0: charge-recycling (CR) write |
| ADDR[5:0] | in | VDD | word address: row ADDR[3:0], column ADDR[5:4] (consecutive addresses walk down one column) |
| DIN[3:0] | in | VDD | write data |
| DOUT[3:0] | out | VDD | read data, valid at most 6 ns after CLK rises (taken at the next rising edge) |
| SLEEP | in | VDD | 1: standby (a level, changed only between accesses) |
| RSTB | in | VDD | 0: asynchronous reset of the control |
| TRIM[2:0] | in | VDD | standby source-line bias code, 0..7 (from wisp_trim's search) |
| IBIAS | in | VDD | bias reference: 200 nA drawn out of the pin (benches' value) |
| VDD | supply | | periphery, 1.71-1.89 V |
| VDDA | supply | | array, bit lines, sense amplifiers, 1.30-1.40 V |
| VSS | ground | | |

## Timing

```
            ___     ___     ___     ___     ___     ___
 CLK    ___|   |___|   |___|   |___|   |___|   |___|   |___
          :       :       :       :       :
 CSB    ==X=0=====X=0=====X=0=====X=1=====X=0======
 WEB    ==X=0=====X=0=====X=1=====X=======X=1======      write, write, read, idle, read
 ADDR   ==X=a0====X=a1====X=a2====X=======X=a3=====
 DIN    ==X=d0====X=d1====X=======X=======X========
 DOUT   ==================X=====X=q(a2)=====X======X=q(a3)
          |<-su->|<-h->                <-- tACC <= 6 ns after CLK
```

Inputs are taken at the rising edge of CLK (set-up before it, hold after it); DOUT of a read
is valid at most 6 ns after the edge that started it and is taken by the system at the next
edge. SLEEP changes only between accesses; wake-up (SLEEP falling) needs the time in
doc/trim.md before the next access.

### Set-up and hold times of the input pins

From `make setup-hold` (benches/setup_hold.py): wisp_ctrl's netlist on the kit's transistors
behind the macro's clock buffer (clkbuf_4), every pin through a buf_2, HOLD low; the rest of
the macro is not simulated, since only the control registers the pins (schematic). A pin's
figure is the worst over its outputs and both data directions; set-up allows 10 % push-out of
the clock-to-output delay; resolution 50 ps. Negative: the pin may change after (set-up) or
before (hold) the clock edge.

| pin | set-up ss -40 C | set-up ss 85 C | set-up ff -40 C | set-up ff 85 C | hold ss -40 C | hold ss 85 C | hold ff -40 C | hold ff 85 C |
|---|---|---|---|---|---|---|---|---|
| ADDR[5:0] | -0.20 | -0.28 | -0.08 | -0.10 | 0.35 | 0.35 | 0.15 | 0.22 |
| DIN[3:0] | -0.20 | -0.28 | -0.08 | -0.10 | 0.35 | 0.35 | 0.15 | 0.22 |
| CSB | 0.67 | 0.59 | 0.30 | 0.31 | 0.29 | 0.29 | 0.18 | 0.18 |
| WEB | 0.58 | 0.60 | 0.31 | 0.32 | -0.13 | -0.13 | -0.03 | -0.03 |
| FSW | 0.59 | 0.51 | 0.21 | 0.22 | -0.14 | -0.04 | -0.04 | -0.04 |

Times in ns, from `make setup-hold` (ss at 1.71 V, ff at 1.89 V; reltol 1e-4). At ss 85 C, CSB's capture went either way over a 0.35 ns window of the sweep; its set-up counts from that window's start and its hold from its end. ADDR and DIN load through the clock gate, whose later clock makes their set-up negative.

## Operating range

| quantity | range |
|---|---|
| VDD | 1.71 to 1.89 V |
| VDDA | 1.30 to 1.40 V |
| Temperature | -40 to 85 C |
| Clock | up to 50 MHz (high and low at least 8 ns) |
| IBIAS | 200 nA (the value every bench uses) |

## Results at every corner

<!-- results table: begin -->
Figures of clean-clone CI run of commit 4c2a0ca on 2026-12-25 (signoff/wisp_core.toml run on the same clone after CI stopped at the macro's SIGNOFF FAIL, bias_loop_stability at ff 44.4 deg, mended in 5ab0eb4) (generated by doc/results_table.py from its spec/values.csv):

| row | about | limit | unit | tt | ss | ff | sf | fs | netlist |
|---|---|---|---|---|---|---|---|---|---|
| wisp:write_energy_ratio | Write energy per word over eight consecutive writes, as a share of the full-swing write, with switch-gate and phase-chain energy (extracted core) | at most 50 | % | 87.65 (miss) | - | - | - | - | schematic |
| wisp:write_energy_ratio_stretch | Write energy ratio, stretch | at most 35 | % | 87.65 (miss) | - | - | - | - | schematic |
| wisp:function_tt | Checkerboard and inverse on 16 words, every row and both levels, at 50 MHz: bits read wrong, typical corner alone | at most 0 | bits | 0 | - | - | - | - | schematic |
| wisp:function | Checkerboard and inverse on 16 words, every row and both levels, at 50 MHz: bits read wrong | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |
| wisp:function_words | Words read back in the pattern run (16 words, two patterns) | at least 32 | words | 37 | 37 | 37 | 37 | 37 | schematic |
| wisp:function_mismatch | One word in each level written and read back, checkerboard and inverse, over fixed-seed mismatch | at most 0 | bits | 0 | - | - | - | - | schematic |
| wisp:function_mismatch_words | Words read back in each mismatch sample | at least 2 | words | 4 | - | - | - | - | schematic |
| wisp:read_access | Read access from clock to data, worst read | at most 6 | ns | - | 5.77 | - | - | - | schematic |
| wisp:preset_error | Worst distance of a level from its midpoint at the end of the preset phase, bit lines attached | at most 25 | mV | 2.645 | 18.47 | 2.862 | 4.145 | 11.05 | schematic |
| wisp:standby_leakage_ratio | Array leakage at the code the search returns, over its value with the source line grounded | at most 0.5 |  | - | - | 0.1365 | - | - | schematic |
| wisp:bias_loop_current | Current drawn by the source-bias loop in standby, after trim | at most 2 | uA | - | - | 0.9355 | - | - | schematic |
| wisp:bias_loop_stability | Phase margin of the source-bias loop | at least 45 | deg | 48.73 | 56.57 | 44.38 (miss) | 50.63 | 49.65 | schematic |
| wisp:trim_search_maps | Generated cell maps searched | at least 20 | maps | 25 | - | - | - | - | configured |
| wisp:trim_search_misses | Maps where the search returns neither the exhaustive sweep's highest passing code nor one below it | at most 0 | maps | 0 | - | - | - | - | configured |
| wisp:power | Power from VDD and VDDA at 50 MHz, alternating bursts of eight reads and eight writes | at most 250 | uW | 169.6 | - | - | - | - | schematic |
| wisp:model_agreement | Model against transistors, write energy per word, magnitude of the difference | at most 15 | % | 0.8756 | 0.08725 | 0.1178 | 0.003973 | 0.9844 | schematic |
| wisp:logic_bench | Failures of the self-checking bench of the logic around the model | at most 0 |  | 0 | - | - | - | - | configured |
| wisp:logic_reset | Outputs unknown after reset in Icarus | at most 0 |  | 0 | - | - | - | - | configured |
| wisp:flow_violations | Routing and DRC violations of the logic after the kit's OpenROAD flow | at most 0 |  | 0 | - | - | - | - | configured |
| wisp:flow_setup_slack | Worst setup slack of the routed logic, slow and fast corners | at least 0 | ns | 1.45 | - | - | - | - | configured |
| wisp:flow_hold_slack | Worst hold slack of the routed logic, slow and fast corners | at least 0 | ns | 0.18 | - | - | - | - | configured |
| wisp:flow_derate | On-chip derate applied in the flow's timing | at least 5 | % | 5 | - | - | - | - | configured |
| wisp:same_row_write_read | A write of word (r, c) followed by a read of word (r, c') holding the opposite data: bits read wrong (the next address must not reach the array while the write's wordline is on) | at most 0 | bits | 0 | 0 | 0 | 0 | 0 | schematic |
| wisp:clock_stop | A column written, a write, CLK held low 400 ns, then every word of the column read: bits read wrong | at most 0 | bits | 0 | 0 | - | 0 | - | schematic |
| wisp:clock_stop_words | Words read back after the clock stop | at least 16 | words | 16 | 16 | - | 16 | - | schematic |
| wisp:burst8_cr_over_fsw_pct | Eight CR writes with their preset and restore, as a share of eight full-swing writes (less than 100 %: a burst of eight pays back its preset) | at most 100 | % | 118.4 (miss) | - | - | - | - | schematic |
| wisp:phase_gaps | Smallest gap between a CR write's phases, judged at the written word's local wordline, each net at half its own rail: EQ off to EV on, EV on to LWL on, LWL off to EV off, EV off to EQ on, LWL off to HOLD off (R2, R20) | at least 0.05 | ns | 0.08868 | 0.06742 | 0.08859 | 0.04283 (miss) | 0.1368 | schematic |
| wisp:upper_write_differential | Upper-level written cell's differential at the end of its wordline window, smallest over a same-column burst of alternating data on the slice with real loads (R6, R20) | at least 150 | mV | 445.1 | 256.7 | 747.3 | 597.6 | 170.7 | schematic |
| wisp:cell_write_held | Written cells holding their new value 5 ns after the window, in a same-column burst of alternating data (of 16) | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| wisp:preset_after_fsw | Worst distance of a level from its midpoint at the end of the preset that follows a full-swing write to another column address, with the control's own timing, bit lines attached | at most 25 | mV | 2.645 | 17.42 | 2.862 | 4.145 | 11.05 | schematic |
| wisp:preset_error_hot | preset_error with slow devices at 85 C, 1.71/1.30 V: every preset of the bench (after reset, a read, a full-swing write, aged) | at most 25 | mV | - | 10.02 | - | - | - | schematic |
| wisp:sa_resolve | Sense amplifier resolve time with 75 mV at its inputs (plan budget) | at most 0.5 | ns | 0.288 | 0.3582 | 0.2437 | 0.3175 | 0.3078 | schematic |
| wisp:sa_offset_sigma | Sense amplifier input offset, one sigma over fixed-seed mismatch (6 sigma <= 35 mV, R9) | at most 5.8 | mV | - | - | - | - | - | schematic |
| wisp:model_bitline_cap | Bit-line capacitance fitted by the model bench (line path of one bit: 16 cells, 128-row load and wire, mux, data line, CR group), within 15 % of the plan's 110 fF | at least 93.5 and at most 126.5 | fF | 104.2 | - | - | - | - | schematic |
| wisp_core:core_write_energy_ratio | Write energy per word over eight consecutive writes through the extracted core, as a share of the full-swing write in the same bench, with switch-gate and phase-chain energy | at most 50 | % | 84.94 (miss) | - | - | - | - | schematic |
| wisp_core:core_pair_mismatch | Wire capacitance mismatch of DU/DUB and DL/DLB in the extracted core, |Ca - Cb| / mean (it sets the preset's charge-sharing error) | at most 1 | % | 0.497 | - | - | - | - | layout |
<!-- results table: end -->

At fs the upper-level CR write is the macro's thinnest margin: its weakest case is a write whose upper cell flips while the lower cell of its stack holds, right after another such write. In a run of cell_write at fs with the cells' nodes saved (circuit 4c2a0ca, extracted CR group), one such write of the bench's first pass, which its figures do not measure, ends 21 mV the right way (76 mV 5 ns later; doc/design-notes.md). The bias loop's phase margin and the standby rows in this table are those of circuit 4c2a0ca (nulling resistor 350 kOhm: 44.4 deg at ff, missed); with 700 kOhm (5ab0eb4) stability gives 49.8 deg (ff) to 66.3 deg (ss) and standby at ff a leakage ratio of 0.167 (signoff sim at each corner, schematic).

## Write energy per word against burst length

![write energy against burst length](ds_energy_burst.png)

A burst of CR writes pays one preset (when writes follow reads) and one restore (when reads
follow writes); the plot divides both over the burst. Figures: write_energy at tt (extracted,
CI's run of 4c2a0ca).

## Read access

![read access](ds_access.png)

read_access is run at ss (1.71/1.30 V) at -40 and 85 C, the slowest corner of the lock; the
other supplies and temperatures are not characterised for access (below). Figures: CI's run of
4c2a0ca (extracted CR group).

## Preset level error per corner

![preset error](ds_preset.png)

The worst of the 32 bit lines over four presets (after reset, after a read, right after a
full-swing write to another column address, and aged), 50 ps before CLK falls; ss 85 C is the
row preset_error_hot. Figures: preset (extracted CR group, CI's run of 4c2a0ca); the supply
and temperature ends with tt, ss and ff devices are in doc/preset-ends.md (1.6-17.4 mV, circuit
025f6b4, whose preset is the present one).

## Standby: leakage against the trim code

![leakage against trim code](ds_leakage.png)

From `make leakage-codes` (benches/leakage_codes.py, the standby bench's steps at every code;
ff 85 C 1.89/1.40 V; schematic: a 16 x 16 array of wisp_cell; the figures count the 256 cells' current (their column rails and bit-line pins); the column loads, which stand for the rest of a 128-row column, are fed apart and not counted).

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | grounded |
|---|---|---|---|---|---|---|---|---|---|
| VSL (mV) | 509.1 | 573.0 | 637.0 | 700.8 | 764.6 | 828.2 | 891.9 | 955.4 | 0 |
| array leakage (nA) | 1.07 | 1.18 | 1.39 | 1.60 | 1.72 | 1.76 | 1.73 | 1.67 | 6.70 |
| loop current (uA) | 0.925 | 0.928 | 0.929 | 0.932 | 0.929 | 0.933 | 0.933 | 0.936 | - |

Every code holds every cell at ff. The search (wisp_trim, each hold answered on the transistors by the standby bench) returns code 7 after testing 3 codes: leakage ratio 0.249 (limit 0.5), loop 0.936 uA (limit 2). Leakage is least at code 0, not at the highest code that holds (doc/design-notes.md).

## Source-bias loop: gain and phase

![loop gain and phase](ds_loop.png)

From the stability bench (benches/stability.sp, schematic), codes 0 and 7.

## Layout of the core

![wisp_crgroup layout](wisp_crgroup_layout.png)

The charge-recycling group wisp_crgroup is drawn (layout/wisp_crgroup.py, `make layout`);
doc/wisp_crgroup_layout.md has its figures (area, DRC, LVS, extraction, pair mismatch).

## Not characterised

- Read access at supplies other than 1.71/1.30 V, and at tt, ff, sf, fs.
- Set-up and hold at tt, sf and fs (run at tt once while the bench was written), and of the
  pins ADDR1-5 and DIN1-3 (each shares its register's cell and path with ADDR0 and DIN0).
- Noise: ngspice has no periodic noise analysis, and no .noise estimate is made.
- The whole macro drawn: only wisp_crgroup has a layout; every other block is a schematic with
  estimated wire loads.
- Mismatch beyond the runs in doc/mismatch.md (function_mismatch at tt in CI; rw_mismatch at ss
  outside CI; fs not run).
