# wisp: rw_mismatch at the slow and the writeability corners

`make mismatch-corners` runs rw_mismatch (the bench of the locked row function_mismatch, which
CI judges at tt: one word in each level written by CR writes and read back, checkerboard and
inverse, on the one-word slice) with 20 fixed-seed mismatch samples at ss and at fs, outside
CI. Figures are from the schematics with the drawn CR group extracted.

## ss (-40 C, 1.71 / 1.30 V): 6 of 20 samples read wrong bits

Run: `signoff sim signoff/wisp.toml rw_mismatch --corner ss --samples 20` (build/mismatch/),
on the tree of commit 3f83fa3.

| sample | bits wrong | smallest data-line differential at SAE (mV) |
|---|---|---|
| 1 | 2 | -25.72 |
| 2 | 0 | 12.42 |
| 3 | 0 | -2.281 |
| 4 | 1 | -0.145 |
| 5 | 1 | -2.417 |
| 6 | 0 | -20.67 |
| 7 | 2 | -33.37 |
| 8 | 0 | 2.064 |
| 9 | 0 | 6.319 |
| 10 | 0 | 21.37 |
| 11 | 1 | 1.869 |
| 12 | 2 | -59.2 |
| 13 | 0 | 1.698 |
| 14 | 0 | 11.19 |
| 15 | 0 | 8.202 |
| 16 | 0 | 22.02 |
| 17 | 0 | -3.177 |
| 18 | 0 | -8.097 |
| 19 | 0 | -6.387 |
| 20 | 0 | 9.453 |

Every weak read is the first read after a CR write. In sample 1 (waveforms rerun with the
column's nets saved), the read after the CR write of the same column found the written
column's rails still floating: COLF, the CR group's column-float window, fell 2.2 ns after
the read's CLK edge (d1's slow fall, the EV tail), VSSM of the upper column came back to VSS
only 0.5 ns before the word line rose, and the lower column's VDDM likewise; with 0.6 ns of
word line before SAE, bits 1, 2 and 3 had 8-14 mV (bit 2 of the wrong sign) against bit 0's
69 mV. Tried: d1's held-on devices 0.84 um (EV and COLF fall about 40 % sooner; phase gaps
still 0.17 ns or more): 2 of 6 samples still wrong at ss, sae_dv -30.3 to 10.6 mV; not kept.
Open: the read chain's wait for a first read after a CR write does not cover the rails'
return at ss; the fix is a COLF tail timed apart from EV's, or a first-read wait that waits
for it (doc/design-notes.md). At tt, CI's function_mismatch row reads 0 bits wrong in 20 of
20 samples.

## fs

Not run: the make target stopped after ss when its first version treated the missed row as a
failure of the command; the target now records both corners, but fs was not run in this
revision for lack of machine time.
