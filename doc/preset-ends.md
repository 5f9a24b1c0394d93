# wisp: the preset at the ends of the supply and temperature ranges

`make preset-ends` runs the preset bench (benches/preset.sp, outside CI) with tt, ss and ff
devices (each with the lock's resistor and capacitor corner: ss high, ff low, tt typical) at
both ends of VDD (1.71, 1.89 V), VDDA (1.30, 1.40 V) and temperature (-40, 85 C): 24 runs
(`signoff sim signoff/wisp.toml preset --corner tt,ss,ff --at vdd=1.71,1.89 --at
vdda=1.30,1.40 --at temp=-40,85`; log in build/preset-ends/). The bench simulates the one-word
slice with its control (netlist/wisp_presetslice.spice) with the drawn CR group extracted and
every other block a schematic, and reads each of the 32 bit lines 50 ps before CLK falls at
the end of four presets: after reset, after a read, right after a full-swing write to another
column address, and aged right after a CR write. Figures are the worst line's distance from
its level's midpoint (mV; limit 25, the row preset_error) and the equalise's time after the
full-swing write (PW rising to CLK falling, ns). Made on the tree of the commit that adds this
file.

| devices | temp | VDD / VDDA | after reset | after a read | after a full-swing write | aged | worst | equalise (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.71 / 1.30 V | 8.9 | 7.7 | 8.6 | 7.9 | **8.9** | 4.80 |
| tt | -40 C | 1.71 / 1.40 V | 9.9 | 8.4 | 9.4 | 8.9 | **9.9** | 4.80 |
| tt | -40 C | 1.89 / 1.30 V | 4.4 | 5.0 | 4.7 | 4.6 | **5.0** | 5.82 |
| tt | -40 C | 1.89 / 1.40 V | 2.2 | 2.3 | 1.6 | 2.4 | **2.4** | 5.81 |
| tt | 85 C | 1.71 / 1.30 V | 3.0 | 2.4 | 3.2 | 3.2 | **3.2** | 4.31 |
| tt | 85 C | 1.71 / 1.40 V | 7.6 | 5.8 | 7.2 | 6.6 | **7.6** | 4.30 |
| tt | 85 C | 1.89 / 1.30 V | 3.1 | 2.5 | 2.9 | 2.8 | **3.1** | 5.09 |
| tt | 85 C | 1.89 / 1.40 V | 1.7 | 1.8 | 2.1 | 2.0 | **2.1** | 5.16 |
| ss | -40 C | 1.71 / 1.30 V | 17.3 | 16.5 | 17.4 | 15.9 | **17.4** | 3.44 |
| ss | -40 C | 1.71 / 1.40 V | 14.7 | 14.4 | 15.7 | 15.5 | **15.7** | 3.45 |
| ss | -40 C | 1.89 / 1.30 V | 6.8 | 6.6 | 7.4 | 7.7 | **7.7** | 4.85 |
| ss | -40 C | 1.89 / 1.40 V | 5.1 | 4.4 | 4.7 | 4.3 | **5.1** | 4.85 |
| ss | 85 C | 1.71 / 1.30 V | 8.6 | 7.5 | 10.0 | 9.7 | **10.0** | 2.86 |
| ss | 85 C | 1.71 / 1.40 V | 12.7 | 11.4 | 13.1 | 12.8 | **13.1** | 2.88 |
| ss | 85 C | 1.89 / 1.30 V | 5.9 | 5.3 | 6.9 | 7.0 | **7.0** | 3.95 |
| ss | 85 C | 1.89 / 1.40 V | 6.0 | 4.6 | 6.3 | 5.8 | **6.3** | 3.96 |
| ff | -40 C | 1.71 / 1.30 V | 2.3 | 3.8 | 1.7 | 1.7 | **3.8** | 5.76 |
| ff | -40 C | 1.71 / 1.40 V | 3.1 | 2.6 | 2.3 | 2.7 | **3.1** | 5.76 |
| ff | -40 C | 1.89 / 1.30 V | 3.0 | 3.3 | 3.1 | 3.3 | **3.3** | 6.51 |
| ff | -40 C | 1.89 / 1.40 V | 2.6 | 1.3 | 1.7 | 1.6 | **2.6** | 6.51 |
| ff | 85 C | 1.71 / 1.30 V | 2.3 | 2.3 | 1.8 | 2.3 | **2.3** | 5.24 |
| ff | 85 C | 1.71 / 1.40 V | 3.4 | 4.3 | 2.8 | 2.9 | **4.3** | 5.25 |
| ff | 85 C | 1.89 / 1.30 V | 3.5 | 3.1 | 3.1 | 3.4 | **3.5** | 5.89 |
| ff | 85 C | 1.89 / 1.40 V | 2.8 | 2.8 | 2.9 | 2.6 | **2.9** | 5.83 |

Every run is within 25 mV; the worst, 17.4 mV, is at ss -40 C with VDD 1.71 V and VDDA 1.30 V
(the lock's ss corner), an upper line 17 mV low: the upper pairs end about 15 mV under 3VDDA/4
in common mode (the link leaves its lines about 20 mV under VDDA/2, and at 3VDDA/4 the
string's upper tap switches hardly conduct with VDD 1.71 V when cold and slow), so the string
does not pull them back in the few ns it is on. With VDD 1.89 V the same devices and
temperature give 7.7 mV. The plan's aim of 15 mV is met everywhere but at ss -40 C with VDD
1.71 V (17.4 and 15.7 mV).
