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
<!-- results table: end -->

## Write energy per word against burst length

![write energy against burst length](ds_energy_burst.png)

A burst of CR writes pays one preset (when writes follow reads) and one restore (when reads
follow writes); the plot divides both over the burst. Figures: write_energy at tt (extracted).

## Read access

![read access](ds_access.png)

read_access is run at ss (1.71/1.30 V) at -40 and 85 C, the slowest corner of the lock; the
other supplies and temperatures are not characterised for access (below).

## Preset level error per corner

![preset error](ds_preset.png)

## Standby: leakage against the trim code

![leakage against trim code](ds_leakage.png)

From `make leakage-codes` (benches/leakage_codes.py, the standby bench's steps at every code;
ff 85 C 1.89/1.40 V; schematic: a 16 x 16 array of wisp_cell with its column loads on VSL).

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
