#!/usr/bin/env python3
"""standby: the source-bias trim search's steps on transistors, then the standby figures.

A command bench (signoff help spec, "Scripts"): it writes its own ngspice decks, which include
$SIGNOFF_HEADER (models, corner, temperature, parameters) and $SIGNOFF_NETLIST (the listed
cells), works in $SIGNOFF_DIR, runs ngspice, and exits non-zero when a simulation fails or a
figure cannot be read. The rows that read it are at ff (85 C, 1.89 V, VDDA 1.40 V).

Steps:
 1. decay: four lone cells (one of each value at each level's pull-up length) find the
    source-line level where a cell stops holding (a dc sweep), then, from a step half a code above it, how long a failing cell
    takes to lose its value. The hold is the settling budget plus that decay time.
 2. search: the code is the one the trim search logic returns (rtl/wisp_trim.sv, run in
    Icarus around the model in its answers mode), each hold it asks for answered here on the
    transistors: the 16 x 16 array holds a checkerboard (.ic, in active mode), enters standby
    (SLEEP up at 1 us) at that code, holds, wakes (SLEEP down), and every cell is checked 1 us
    later; the code passes when every cell holds.
    Its run also gives the standby figures: VSL, its settling time, the array's leakage and
    the loop's current, averaged over the last quarter of the hold.
 3. grounded: the same array with SLEEP low throughout (VSL held at VSS by the active switch)
    gives the leakage with the source line grounded.

Array leakage is the current from VDDA into the 256 cells (their column rails VDDM and their
bit-line pins); the rest-of-column loads (wisp_colload) hang on the same precharged lines but
are fed apart so that their current, which no source bias reaches, is printed beside it.
The loop's current is all that wisp_bias draws from VDD (IBIAS included: the bench's
reference current is drawn out of the IBIAS pin, through the block's PMOS diode, from VDD).

Prints: code, vsl_mv, settle_us, hold_us, decay_us, leak_code_na, leak_gnd_na, leak_ratio,
colload_na, loop_ua.
"""
import os
import subprocess
import sys

# The array as the loop sees it in standby (16 x 16 wisp_cell, 16 wisp_colload, VSL wire
# estimate; benches/bias_load.py writes it). It wires the
# top-level instance xarray to nets vsl, vbl, vblx, vddm, vdda and 0.
ARRAY_LOAD = "benches/stim/bias_load.spice"
ROWS, COLS = 16, 16
IBIAS_NA = 200.0            # the bench's reference current, drawn out of the IBIAS pin
T_ON_US = 1.0               # SLEEP rises (standby starts)
SETTLE_BUDGET_US = 15.0     # the hold covers this much VSL settling; checked on every run
CHECK_AFTER_US = 1.0        # cells checked this long after SLEEP falls (wake)
SETTLE_TOL_MV = 5.0         # VSL is settled once within this of its final value for good
CODE_STEP_MV = 70.0         # one code step at tt (cells/wisp_bias.spice)
MAXSTEP_NS = 200.0          # coarse steps during holds
DC_TOP_V = 1.3              # top of the lone cells' source-line sweep (VDDA 1.30-1.40 V)


def fail(msg):
    print(f"standby: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        fail(f"${name} is not set")
    return v


ROOT = os.getcwd()
HEADER = os.path.abspath(env("SIGNOFF_HEADER"))
NETLIST = os.path.abspath(env("SIGNOFF_NETLIST"))
WORK = os.path.abspath(env("SIGNOFF_DIR"))
LOAD = os.path.join(ROOT, ARRAY_LOAD)
for f in (HEADER, NETLIST, LOAD):
    if not os.path.isfile(f):
        fail(f"missing file {f}")
os.makedirs(WORK, exist_ok=True)


def run_deck(name, text):
    """Write WORK/name.sp, run ngspice in batch mode, return the log's text."""
    deck = os.path.join(WORK, name + ".sp")
    log = os.path.join(WORK, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=WORK, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    with open(log) as f:
        out = f.read()
    if rc != 0:
        fail(f"ngspice failed on {deck} (exit {rc}); see {log}")
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            fail(f"ngspice error in {deck}: {line.strip()}; see {log}")
    return out


def read_table(path, ncols):
    """Rows of floats from a wrdata file (single scale, vector names on the first line)."""
    if not os.path.isfile(path):
        fail(f"missing data file {path}")
    rows = []
    with open(path) as f:
        for i, line in enumerate(f):
            parts = line.split()
            if i == 0 and parts and not _isnum(parts[0]):
                continue
            if len(parts) != ncols:
                fail(f"garbled line {i + 1} in {path}")
            rows.append([float(p) for p in parts])
    if len(rows) < 2:
        fail(f"no data in {path}")
    return rows


def _isnum(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def figure(out, name):
    """The value of an echoed 'name = value' line of a log; fails if absent or garbled."""
    for line in out.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                fail(f"figure {name} garbled: {line.strip()}")
    fail(f"figure {name} not printed")


def average(rows, col, t0, t1):
    """Time average of column col between t0 and t1 (trapezoids)."""
    acc = 0.0
    span = 0.0
    for (a, b) in zip(rows, rows[1:]):
        ta, tb = a[0], b[0]
        if tb <= t0 or ta >= t1:
            continue
        lo, hi = max(ta, t0), min(tb, t1)
        if hi <= lo:
            continue
        fa = a[col] + (b[col] - a[col]) * (lo - ta) / (tb - ta)
        fb = a[col] + (b[col] - a[col]) * (hi - ta) / (tb - ta)
        acc += 0.5 * (fa + fb) * (hi - lo)
        span += hi - lo
    if span <= 0.0 or span < 0.5 * (t1 - t0):
        fail(f"no samples between {t0} and {t1}")
    return acc / span


def settle_time(rows, col, t_start, final, tol):
    """Time after t_start from which column col stays within tol of final."""
    last_out = None
    for r in rows:
        if r[0] < t_start:
            continue
        if abs(r[col] - final) > tol:
            last_out = r[0]
    if last_out is None:
        return 0.0
    return last_out - t_start


# Gear integration: with trapezoidal steps of 200 ns the supply currents rang from step to
# step (+-25 uA around a 1 uA mean), which no average over a window can be trusted with.
COMMON = f"""* {{title}}
.include {HEADER}
.include {NETLIST}
.option method=gear
"""


def bench_sources(sleep_pwl, code):
    bits = [(code >> b) & 1 for b in range(3)]
    return f"""vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vdda vdda 0 {{vdda}}
vddm vddm 0 {{vdda}}
vbl vbl 0 {{vdda}}
vblx vblx 0 {{vdda}}
* the bench's reference current, drawn out of the IBIAS pin
ibias ibp 0 {IBIAS_NA}n
vslp slps 0 pwl({sleep_pwl})
xbs slps 0 0 vdd vdd slp sky130_fd_sc_hd__buf_2
vt0 t0s 0 {{{bits[0]}*vdd}}
vt1 t1s 0 {{{bits[1]}*vdd}}
vt2 t2s 0 {{{bits[2]}*vdd}}
xbt0 t0s 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xb ibp t0 t1 t2 slp vsl vsl vddb vdda 0 wisp_bias
"""


# ---- 1. decay time of a failing cell
def decay():
    text = COMMON.replace("{title}", "standby: retention limit and decay time of lone cells of both levels") + """
vdda vdda 0 {vdda}
vsl vsl 0 0
x0 vdda vdda 0 vdda vsl vdda 0 wisp_cell
x1 vdda vdda 0 vdda vsl vdda 0 wisp_cell
* the lower level's cells, their pull-up 2 um long (netlist/make_netlists.py)
x2 vdda vdda 0 vdda vsl vdda 0 wisp_cell lpu=2
x3 vdda vdda 0 vdda vsl vdda 0 wisp_cell lpu=2
.nodeset v(x0.q)=0 v(x0.qb)={vdda} v(x1.q)={vdda} v(x1.qb)=0
.nodeset v(x2.q)=0 v(x2.qb)={vdda} v(x3.q)={vdda} v(x3.qb)=0
.control
set num_threads=1
save v(vsl) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(vdda)
dc vsl 0 {DC_TOP_V} 0.005
* a cell holds while its differential is over half the rail-to-rail voltage
let m0 = (v(x0.qb) - v(x0.q)) - 0.5 * (v(vdda) - v(vsl))
let m1 = (v(x1.q) - v(x1.qb)) - 0.5 * (v(vdda) - v(vsl))
let m2 = (v(x2.qb) - v(x2.q)) - 0.5 * (v(vdda) - v(vsl))
let m3 = (v(x3.q) - v(x3.qb)) - 0.5 * (v(vdda) - v(vsl))
let ma = (m0 lt m1) * m0 + (m0 ge m1) * m1
let mb = (m2 lt m3) * m2 + (m2 ge m3) * m3
let mm = (ma lt mb) * ma + (ma ge mb) * mb
let mm_min = vecmin(mm)
echo "mm_min = $&mm_min"
if mm_min < 0
  meas dc vfail when mm = 0 fall = 1
  echo "vfail = $&vfail"
end
.endc
.end
"""
    out = run_deck("decay_dc", text.replace("{DC_TOP_V}", f"{DC_TOP_V}"))
    if figure(out, "mm_min") >= 0:
        # no lone cell fails in the sweep: hot and fast, the low node leaks to the substrate
        # below VSL and the pair keeps a differential over half its rail up to VSL = 1.3 V
        # (ff/85 C: 0.22 V across a 0.10 V rail). No code of the loop (VREF(7) about 1 V)
        # reaches a DC failure, so no decay term is added to the hold.
        print(f"decay: no DC failure of a lone cell up to VSL = {DC_TOP_V} V "
              f"(least margin {figure(out, 'mm_min') * 1000:.1f} mV); no decay term")
        return None, 0.0
    vfail = figure(out, "vfail")
    vstep = vfail + 0.5 * CODE_STEP_MV / 1000.0
    text = COMMON.replace("{title}", "standby: decay time of a lone cell past its limit") + f"""
vdda vdda 0 {{vdda}}
vsl vsl 0 pwl(0 0 100n 0 200n {vstep:.4f})
x0 vdda vdda 0 vdda vsl vdda 0 wisp_cell
x1 vdda vdda 0 vdda vsl vdda 0 wisp_cell
x2 vdda vdda 0 vdda vsl vdda 0 wisp_cell lpu=2
x3 vdda vdda 0 vdda vsl vdda 0 wisp_cell lpu=2
.ic v(x0.q)=0 v(x0.qb)={{vdda}} v(x1.q)={{vdda}} v(x1.qb)=0
.ic v(x2.q)=0 v(x2.qb)={{vdda}} v(x3.q)={{vdda}} v(x3.qb)=0
.control
set num_threads=1
save v(vsl) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(vdda)
tran 10n 300u 0 50n
let m0 = (v(x0.qb) - v(x0.q)) - 0.5 * (v(vdda) - v(vsl))
let m1 = (v(x1.q) - v(x1.qb)) - 0.5 * (v(vdda) - v(vsl))
let m2 = (v(x2.qb) - v(x2.q)) - 0.5 * (v(vdda) - v(vsl))
let m3 = (v(x3.q) - v(x3.qb)) - 0.5 * (v(vdda) - v(vsl))
let ma = (m0 lt m1) * m0 + (m0 ge m1) * m1
let mb = (m2 lt m3) * m2 + (m2 ge m3) * m3
let mm = (ma lt mb) * ma + (ma ge mb) * mb
meas tran tdecay when mm = 0 fall = 1
let decay_us = (tdecay - 200n) / 1u
echo "decay_us = $&decay_us"
.endc
.end
"""
    out = run_deck("decay_tran", text)
    return vfail, figure(out, "decay_us")


# ---- 2. one search step
def cell_name(r, c):
    return f"xarray.xc{r}_{c}"


def search_step(code, hold_us):
    t_wake = T_ON_US + hold_us
    t_end = t_wake + CHECK_AFTER_US
    pwl = f"0 0 {T_ON_US}u 0 {T_ON_US + 0.00015}u {{vdd}} {t_wake}u {{vdd}} {t_wake + 0.00015}u 0"
    dat = os.path.join(WORK, f"code{code}.dat")
    saves = ["v(vsl)", "i(vddm)", "i(vbl)", "i(vblx)", "i(vddb)", "v(vdda)"]
    for r in range(ROWS):
        for c in range(COLS):
            saves += [f"v({cell_name(r, c)}.q)", f"v({cell_name(r, c)}.qb)"]
    checks = []
    for r in range(ROWS):
        for c in range(COLS):
            one = (r + c) % 2
            n = cell_name(r, c)
            d = f"v({n}.q)[n] - v({n}.qb)[n]" if one else f"v({n}.qb)[n] - v({n}.q)[n]"
            checks.append(f"let d = {d}\necho \"cell {r} {c} = $&d\"")
    text = COMMON.replace("{title}", f"standby: search step at code {code}") + f"""
.include {LOAD}
.param vsl_ns=0
{bench_sources(pwl, code)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
tran 20n {t_end}u 0 {MAXSTEP_NS}n
wrdata {dat} v(vsl) i(vddm) i(vbl) i(vblx) i(vddb)
let n = length(v(vsl)) - 1
let vdda_v = v(vdda)[n]
echo "vdda_v = $&vdda_v"
{chr(10).join(checks)}
.endc
.end
"""
    out = run_deck(f"code{code}", text)
    vdda_v = figure(out, "vdda_v")
    lost = 0
    seen = 0
    for r in range(ROWS):
        for c in range(COLS):
            d = figure(out, f"cell {r} {c}")
            seen += 1
            if d < 0.5 * vdda_v:
                lost += 1
    if seen != ROWS * COLS:
        fail(f"code {code}: {seen} cells read")
    rows = read_table(dat, 6)
    t_on, t_wake = T_ON_US * 1e-6, t_wake * 1e-6
    # window: the last quarter of the hold
    w0 = t_wake - 0.25 * hold_us * 1e-6
    vsl = average(rows, 1, w0, t_wake)
    leak = average(rows, 2, w0, t_wake) + average(rows, 3, w0, t_wake)   # into vddm and vbl
    leak = -leak
    colload = -average(rows, 4, w0, t_wake)
    loop = -average(rows, 5, w0, t_wake)
    settle = settle_time([r for r in rows if r[0] <= t_wake], 1, t_on, vsl,
                         SETTLE_TOL_MV / 1000.0)
    return dict(code=code, lost=lost, vsl=vsl, leak=leak, colload=colload, loop=loop,
                settle_us=settle * 1e6)


# ---- 2. the search: wisp_trim in Icarus, its holds answered by this bench's transistor runs
TRIM_SRC = ["tests/rtl/tb_wisp_trim.sv", "rtl/wisp_trim.sv", "model/wisp_model.sv",
            "model/wisp_energy.sv"]
MAX_ASKS = 8                # at most every code once


def search_by_trim(hold_us):
    """The code wisp_trim returns when each of its holds is answered by search_step on the
    transistors: the logic runs in Icarus around the model in its answers mode
    (model/wisp_model.sv, +answers=FILE); a hold at a code the file lacks stops it with
    'ask_code = N', the transistor hold at N is run, its verdict appended, and the logic run
    again from reset. Returns the found code's step and the worst settling time seen."""
    for f in TRIM_SRC:
        if not os.path.exists(os.path.join(ROOT, f)):
            fail(f"missing {f}")
    vvp = os.path.join(WORK, "trim.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, f) for f in TRIM_SRC],
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog: {r.stderr.strip()}")
    answers = os.path.join(WORK, "answers.txt")
    open(answers, "w").close()
    steps, worst = {}, 0.0
    for _ in range(MAX_ASKS + 1):
        r = subprocess.run(["vvp", "-n", vvp, f"+answers={answers}"], capture_output=True,
                           text=True, cwd=WORK)
        out = r.stdout
        with open(os.path.join(WORK, "trim.log"), "a") as f:
            f.write(out + r.stderr)
        asked = [l.split("=")[1].strip() for l in out.splitlines() if l.startswith("ask_code =")]
        done = [l.split("=")[1].strip() for l in out.splitlines() if l.startswith("trim_search.code =")]
        if asked:
            code = int(asked[0])
            if code in steps or not 0 <= code <= 7:
                fail(f"wisp_trim asked for code {code} again or out of range")
            step = search_step(code, hold_us)
            steps[code] = step
            worst = max(worst, step["settle_us"])
            print(f"step code {code}: cells lost {step['lost']}, VSL {step['vsl'] * 1000:.1f} mV, "
                  f"settled in {step['settle_us']:.2f} us")
            if step["settle_us"] > SETTLE_BUDGET_US:
                fail(f"VSL took {step['settle_us']:.2f} us to settle at code {code}, "
                     f"over the {SETTLE_BUDGET_US} us that the hold allows for")
            with open(answers, "a") as f:
                f.write(f"{code} {'pass' if step['lost'] == 0 else 'fail'}\n")
            continue
        if r.returncode != 0 or not done:
            fail(f"wisp_trim's run ended without a code (exit {r.returncode}; trim.log)")
        fails = [l for l in out.splitlines() if l.startswith("trim_search.failures =")]
        if not fails or int(fails[0].split("=")[1]) != 0:
            fail(f"wisp_trim's bench counted failures: {fails}")
        code = int(done[0])
        print(f"search_codes_tested = {len(steps)}")
        if code not in steps:
            # code 0 is returned untested when code 1 fails (no lower code exists)
            steps[code] = search_step(code, hold_us)
            worst = max(worst, steps[code]["settle_us"])
        return steps[code], worst
    fail(f"wisp_trim asked for more than {MAX_ASKS} codes")


# ---- 3. source line grounded
def grounded(code):
    t_end = 6.0
    text = COMMON.replace("{title}", "standby: array leakage with the source line grounded") + f"""
.include {LOAD}
.param vsl_ns=0
{bench_sources("0 0 1u 0", code)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsl) i(vddm) i(vbl) i(vblx) i(vddb)
tran 20n {t_end}u 0 {MAXSTEP_NS}n
wrdata {os.path.join(WORK, 'grounded.dat')} v(vsl) i(vddm) i(vbl) i(vblx) i(vddb)
.endc
.end
"""
    run_deck("grounded", text)
    rows = read_table(os.path.join(WORK, "grounded.dat"), 6)
    w0, w1 = 3e-6, t_end * 1e-6
    leak = -(average(rows, 2, w0, w1) + average(rows, 3, w0, w1))
    vsl = average(rows, 1, w0, w1)
    return leak, vsl


def main():
    vfail, decay_us = decay()
    if vfail is not None and decay_us <= 0:
        fail(f"decay time {decay_us} us is not positive")
    hold_us = SETTLE_BUDGET_US + decay_us
    if vfail is not None:
        print(f"vfail_mv = {vfail * 1000:.1f}")
    print(f"decay_us = {decay_us:.3f}")
    print(f"hold_us = {hold_us:.3f}")
    found, worst_settle = search_by_trim(hold_us)
    leak_gnd, vsl_gnd = grounded(found["code"])
    if leak_gnd <= 0 or found["leak"] <= 0:
        fail(f"leakage not positive: {found['leak']} at the code, {leak_gnd} grounded")
    print(f"vsl_gnd_mv = {vsl_gnd * 1000:.2f}")
    print(f"code = {found['code']}")
    print(f"vsl_mv = {found['vsl'] * 1000:.1f}")
    print(f"settle_us = {worst_settle:.3f}")
    print(f"leak_code_na = {found['leak'] * 1e9:.2f}")
    print(f"leak_gnd_na = {leak_gnd * 1e9:.2f}")
    print(f"colload_na = {found['colload'] * 1e9:.2f}")
    print(f"leak_ratio = {found['leak'] / leak_gnd:.4f}")
    print(f"loop_ua = {found['loop'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
