#!/usr/bin/env python3
"""model: the write-energy model (model/wisp_energy.sv) fitted to block runs at the corner and
compared with the transistors' write energy per word of the same corner.

A command bench (signoff/wisp.toml, bench model): its decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the listed cells; wisp_crgroup is its extracted layout), it works in
$SIGNOFF_DIR and exits non-zero when a run fails or a figure cannot be read.

Runs (ngspice, one thread each, at most two at a time):
  lines   the line path of bit 0 and bit 1 at column address 0 (16 cells with their word lines
          low and the 128-row load, the mux slice's transmission gates to the data line, the
          other three slices' junctions, the extracted CR group and the preset string with
          every control static and off): each data line is stepped 0 -> 3VDDA/4 -> VDDA by a
          source, held 14 ns at each level; the charge of each step (bit-line capacitance).
  switch  the extracted CR group in DC with its window open (CLK 0, CRW 1, XU = XL = 1): the
          top, link and bottom switches' currents at their CR operating points.
  cell    lone wisp_cells in DC: the line differential that flips a cell of each level (its
          own pull-up length) with its word line at VDD, centred on the level's midpoint (write
          threshold), and the leakage from VDDA of a cell, the mean of one of each level,
          against the source-line bias, 0 to 0.6 V (word line low, lines at VDDA).
  fit     one CR group of the slice (model/groupslice.py) with its real loads, driven as
          wisp_ctrl drives it (benches/stimulus.py ctrl_sequence): a CR write with preset, a
          CR write that is not counted (the preset's tail: ALL and the other columns' mux
          selects fall in its cycle), one CR write, a full-swing write (the restore), one
          full-swing write, an idle cycle; each supply's energy over the one counted write of
          each mode (the per-class capacitance, the lines' swing), the preset's cycle, and the
          first write after it (the preset's tail, over the counted CR write).
  ref     the same circuit, the transistors' reference: a CR write with preset, eight CR
          writes, a full-swing write, eight full-swing writes (every cell flips in each write),
          an idle cycle: each supply's energy over eight writes of each mode (the windows of
          benches/write_energy.py: from the edge of write 1 to the edge after write 8).
The measurements go to runs.txt (key = value, SI units); model/fit.py fits params.txt from it;
Icarus runs model/tb_wisp_energy.sv (wisp_model with its wisp_energy instance) on the same
sequence with +wisp_energy_params=params.txt and prints the model's energies.

A word is two CR groups: its energy is 2 x (the group's supplies) + (the shared supplies)
(model/groupslice.py), for the transistors as for the fit.

Prints (pJ a word unless named): cr_pj, fsw_pj (model), tr_cr_pj, tr_fsw_pj (transistors),
energy_err_pct (|model - transistors| / transistors, CR), fsw_err_pct, ratio_pct and
tr_ratio_pct, the split per class in each mode (cr_CLASS_pj, tr_cr_CLASS_pj, ...), the
bit-line-only case (blonly_cr_pj, blonly_err_pct), preset_pj and restore_pj (model and
transistors), and the fitted parameters (c_bl_ff, r_sw_ohm, ...).
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from wisp import measure  # noqa: E402
import stimulus  # noqa: E402
import groupslice  # noqa: E402
import fit  # noqa: E402

NS = 1e-9
SUPPLIES = groupslice.GROUP_SUPPLIES + groupslice.SHARED_SUPPLIES
ALL_SUPPLIES = SUPPLIES + ["vdd", "vddar"]
VDDA_SUPPLIES = ("vddak", "vdda", "vddal", "vddap", "vddar", "vddas")
# the words of the burst (benches/stimulus.py BURST): rows 1-8 of column address 0, data 0101
# or 1010, so stack B (bits 2, 3) writes what stack A (bits 0, 1) writes
BURST = stimulus.BURST


RUNNING = []       # ngspice runs started and not yet finished


def fail(msg):
    for proc in RUNNING:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set")
    return v


HEADER = os.path.abspath(env("SIGNOFF_HEADER"))
NETLIST = os.path.abspath(env("SIGNOFF_NETLIST"))
WORK = pathlib.Path(os.path.abspath(env("SIGNOFF_DIR")))
VDD = float(env("SIGNOFF_VDD"))
VDDA = float(env("SIGNOFF_VDDA"))
for f in (HEADER, NETLIST):
    if not os.path.isfile(f):
        fail(f"missing file {f}")
WORK.mkdir(parents=True, exist_ok=True)


def start_deck(name, text):
    deck = WORK / f"{name}.sp"
    deck.write_text(text)
    log = open(WORK / f"{name}.log", "w")
    proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=WORK, stdout=log,
                            stderr=subprocess.STDOUT)
    RUNNING.append(proc)
    return proc, log


def finish_deck(name, proc_log):
    proc, log = proc_log
    rc = proc.wait()
    log.close()
    out = (WORK / f"{name}.log").read_text(errors="replace")
    if rc != 0:
        fail(f"ngspice failed on {name}.sp (exit {rc}); see {WORK / (name + '.log')}")
    for line in out.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            fail(f"ngspice error in {name}.sp: {line.strip()}")
    return out


def run_deck(name, text):
    return finish_deck(name, start_deck(name, text))


def echoed(out, name):
    """The value of an echoed 'name = value' line; fails if absent or garbled."""
    found = None
    for line in out.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                found = float(parts[1])
            except ValueError:
                fail(f"figure {name} garbled: {line.strip()}")
    if found is None:
        fail(f"figure {name} not printed")
    return found


COMMON = f""".include {HEADER}
.include {NETLIST}
"""


# ---------------------------------------------------------------- lines: bit-line capacitance
def lines_deck():
    hi, q3 = VDDA, 0.75 * VDDA
    # steps: 0 until 5 ns, 3VDDA/4 from 6 ns, VDDA from 21 ns; 1 ns edges
    pwl = f"0 0 5n 0 6n {q3:.5f} 20n {q3:.5f} 21n {hi:.5f}"
    cells = []
    for r in range(16):
        cells.append(f"X{r}_0 bl0 blb0 lwl VDDA vssm0 VDDA 0 wisp_cell")
        cells.append(f"X{r}_1 bl1 blb1 lwl vddm1 0 VDDA 0 wisp_cell lpu=2")
    idle = []
    for c in (1, 2, 3):
        for b in (0, 1):
            k = 4 * c + b
            idle.append(f"XIDL{k} bl{k} blb{k} VDDA 0 wisp_colidle\nCBL{k} bl{k} 0 40.0f\nCBLB{k} blb{k} 0 40.0f")
    mux = []
    for c in range(4):
        k0, k1 = 4 * c, 4 * c + 1
        mux.append(f"XMX{c} cs{c} lo lo lo lo bl{k0} blb{k0} bl{k1} blb{k1} VDDA VDDA VDDA VDDA "
                   f"d0 db0 d1 db1 VDDA VDDA VDDA VDDA vdd VDDA VDDA 0 wisp_colmux")
    return f"""* model bench, lines: charge of the bit-line path of bits 0 and 1, column address 0
{COMMON}
vdd vdd 0 {{vdd}}
VDDA VDDA 0 {{vdda}}
vlo lo 0 0
* static controls through kit buffers: CLK high (no window), every mode off, column address 0
vhi hi 0 {{vdd}}
xbck hi 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbs0 hi 0 0 vdd vdd cs0 sky130_fd_sc_hd__buf_2
xbs1 lo 0 0 vdd vdd cs1 sky130_fd_sc_hd__buf_2
xbs2 lo 0 0 vdd vdd cs2 sky130_fd_sc_hd__buf_2
xbs3 lo 0 0 vdd vdd cs3 sky130_fd_sc_hd__buf_2
xbpw hi 0 0 vdd vdd pwb sky130_fd_sc_hd__buf_2
* word line low; rails as in the array quarter
vwl lwl 0 0
vvm0 vssm0 0 0
vvm1 vddm1 0 {{vdda}}
{chr(10).join(cells)}
XL0 bl0 blb0 VDDA 0 wisp_colload
XL1 bl1 blb1 VDDA 0 wisp_colload
* the array quarter's wire estimates (netlist/wisp_array.spice)
CBL0 bl0 0 40.0f
CBLB0 blb0 0 40.0f
CBL1 bl1 0 40.0f
CBLB1 blb1 0 40.0f
{chr(10).join(idle)}
{chr(10).join(mux)}
* wire estimate of the data lines (netlist/make_netlists.py C_DL)
CD0 d0 0 8.0f
CDB0 db0 0 8.0f
CD1 d1 0 8.0f
CDB1 db1 0 8.0f
XCR0 clk lo lo lo lo lo lo lo lo cs0 cs1 cs2 cs3 d0 db0 d1 db1
+ bl0 blb0 bl4 blb4 bl8 blb8 bl12 blb12 bl1 blb1 bl5 blb5 bl9 blb9 bl13 blb13
+ vssm0 vssm4 vssm8 vssm12 vddm1 vddm5 vddm9 vddm13 0 vdd VDDA VDDA VDDA 0 wisp_crgroup
XPR lo pwb d0 db0 d0 db0 d1 db1 d1 db1 vdd VDDA VDDA 0 wisp_preset
* the measuring sources: data lines d0 and d1 stepped; db0 and db1 held at VDDA
vsu d0 0 pwl({pwl})
vsl d1 0 pwl({pwl})
vhu db0 0 {{vdda}}
vhl db1 0 {{vdda}}
.control
set num_threads=1
option method=gear
save i(vsu) i(vsl) v(d0) v(bl0) v(d1) v(bl1)
tran 0.05n 35n 0 0.1n
* charge into each line (the source's current is negative when it delivers)
meas tran qu_up integ i(vsu) from=20n to=35n
meas tran qu_all integ i(vsu) from=4n to=35n
meas tran ql_all integ i(vsl) from=4n to=35n
meas tran vbl0_end find v(bl0) at=35n
meas tran vbl1_end find v(bl1) at=35n
meas tran vbl0_mid find v(bl0) at=20n
let q_upper = -qu_up
let q_full_u = -qu_all
let q_full_l = -ql_all
echo "q_upper = $&q_upper"
echo "q_full_u = $&q_full_u"
echo "q_full_l = $&q_full_l"
echo "vbl0_end = $&vbl0_end"
echo "vbl1_end = $&vbl1_end"
echo "vbl0_mid = $&vbl0_mid"
.endc
.end
"""


# ---------------------------------------------------------------- switch: chain resistances
def switch_deck():
    vt = 0.875 * VDDA      # the top switch: H1 in the last eighth of its rise
    vl_hi, vl_lo = 0.5 * VDDA + 0.025, 0.5 * VDDA - 0.025   # the link near VDDA/2
    vb = 0.125 * VDDA      # the bottom switch: L2 in the last eighth of its fall
    return f"""* model bench, switch: the CR chain's switches in DC, window open (XU = XL = 1)
{COMMON}
vdd vdd 0 {{vdd}}
VDDA VDDA 0 {{vdda}}
vdal vddal 0 {{vdda}}
vlo lo 0 0
vhi hi 0 {{vdd}}
xbck lo 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbcr hi 0 0 vdd vdd crw sky130_fd_sc_hd__buf_2
xbxu hi 0 0 vdd vdd xu sky130_fd_sc_hd__buf_2
xbxl hi 0 0 vdd vdd xl sky130_fd_sc_hd__buf_2
xbs0 hi 0 0 vdd vdd cs0 sky130_fd_sc_hd__buf_2
* H1 = DU (top), L1 = DUB and H2 = DL (link), L2 = DLB (bottom)
vdu du 0 {vt:.5f}
vdub dub 0 {vl_hi:.5f}
vdl dl 0 {vl_lo:.5f}
vdlb dlb 0 {vb:.5f}
XCR0 clk crw lo lo lo lo lo xu xl cs0 lo lo lo du dub dl dlb
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA 0 0 0 0 0 0 0 0
+ 0 0 0 0 VDDA VDDA VDDA VDDA 0 vdd VDDA vddal VDDA 0 wisp_crgroup
.control
set num_threads=1
op
let i_top = -i(vdal)
let i_link = -i(vdub)
let i_bot = -i(vdlb)
let v_top = {VDDA:.5f} - {vt:.5f}
let v_link = {vl_hi - vl_lo:.5f}
let v_bot = {vb:.5f}
echo "i_top = $&i_top"
echo "i_link = $&i_link"
echo "i_bot = $&i_bot"
echo "v_top = $&v_top"
echo "v_link = $&v_link"
echo "v_bot = $&v_bot"
.endc
.end
"""


# ---------------------------------------------------------------- cell: threshold, leakage
def cell_deck():
    mids = {"upper": 0.75 * VDDA, "lower": 0.25 * VDDA}
    return f"""* model bench, cell: write threshold and leakage against source bias of a lone wisp_cell
{COMMON}
vdd vdd 0 {{vdd}}
VDDA VDDA 0 {{vdda}}
vwl wl 0 {{vdd}}
vmid mid 0 {mids['upper']:.5f}
vdv dv 0 {-0.5 * VDDA:.4f}
bbl bl 0 v = v(mid) - v(dv) / 2
bblb blb 0 v = v(mid) + v(dv) / 2
xw bl blb wl VDDA 0 VDDA 0 wisp_cell
.nodeset v(xw.q)={{vdda}} v(xw.qb)=0
* the lower level's cell (its pull-up 2 um long, netlist/make_netlists.py) on the same lines
xwl bl blb wl VDDA 0 VDDA 0 wisp_cell lpu=2
.nodeset v(xwl.q)={{vdda}} v(xwl.qb)=0
* leakage: word line low, lines and VDDM at VDDA from the measured source, VSSM at VSL; one
* cell of each level, so that the printed leakage is the mean of the array's two kinds of cell
vlk vlk 0 {{vdda}}
vsb vsb 0 0
xl vlk vlk 0 vlk vsb vlk 0 wisp_cell
.nodeset v(xl.q)={{vdda}} v(xl.qb)=0
xll vlk vlk 0 vlk vsb vlk 0 wisp_cell lpu=2
.nodeset v(xll.q)={{vdda}} v(xll.qb)=0
.control
set num_threads=1
dc vdv {-0.5 * VDDA:.4f} {0.5 * VDDA:.4f} 0.002
let flip = v(xw.q) - v(xw.qb)
meas dc dv_upper when flip = 0 fall = 1
echo "vwr_upper = $&dv_upper"
alter vmid = {mids['lower']:.5f}
dc vdv {-0.5 * VDDA:.4f} {0.5 * VDDA:.4f} 0.002
let flip = v(xwl.q) - v(xwl.qb)
meas dc dv_lower when flip = 0 fall = 1
echo "vwr_lower = $&dv_lower"
dc vsb 0 0.6 0.1
let ileak = -i(vlk) / 2
print ileak
.endc
.end
"""


def leak_points(out):
    pts = []
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            try:
                pts.append((int(parts[0]), float(parts[1]), float(parts[2])))
            except ValueError:
                continue
    if len(pts) != 7 or [p[0] for p in pts] != list(range(7)):
        fail(f"cell: {len(pts)} leakage points printed, 7 expected")
    return [(p[1], p[2]) for p in pts]


# ---------------------------------------------------------------- the group slice runs
def sequence(n, lead=0):
    """A CR write with preset, `lead` CR writes not counted (the preset's tail falls in the
    first), n CR writes, a full-swing write (the restore), n full-swing writes, an idle cycle;
    labels as benches/write_energy.py's (cr0, cr, crf0, crf). The words are rows 1.. of the
    burst; the counted ones are the last n of the lead + n."""
    words = BURST[:lead + n]
    ops = [("W", 0, 0, 0b1010, "cr0")]
    ops += [("W", r, c, d ^ 0b1111, "lead") for r, c, d in words[:lead]]
    ops += [("W", r, c, d ^ 0b1111, "cr") for r, c, d in words[lead:]]
    ops += [("F", 0, 0, 0b0101, "crf0")]
    ops += [("F", r, c, d, "crf") for r, c, d in words[lead:]]
    ops += [("I",)]
    return ops, words


def slice_deck(name, n, lead=0):
    ops, words = sequence(n, lead)
    stim, _ = stimulus.ctrl_sequence(ops)
    # the last window ends at the idle cycle's rising edge: stop 1 ns after it
    t_stop = stimulus.edges(ops)[-1] + 1.0
    (WORK / f"{name}_stim.spice").write_text(stim)
    gs = groupslice.netlist((ROOT / "netlist" / "wisp_coreslice.spice").read_text())
    (WORK / "groupslice.spice").write_text(gs)
    # the burst's cells hold the data that the CR pass inverts (every cell flips)
    nodes = []
    for r, _, d in words:
        for b in (0, 1):
            one = (d >> b) & 1
            q, qb = ("{vdda}", "0") if one else ("0", "{vdda}")
            nodes.append(f"v(xdut.x{r}_{b}.q)={q} v(xdut.x{r}_{b}.qb)={qb}")
    sources = "\n".join(f"{s} {s} 0 {{{'vdda' if s in VDDA_SUPPLIES else 'vdd'}}}"
                        for s in ALL_SUPPLIES)
    vecs = " ".join(["v(clk)"] + [f"v({s}) i({s})" for s in ALL_SUPPLIES])
    return ops, f"""* model bench, {name}: one CR group of the one-word slice (model/groupslice.py)
{COMMON}
.include {WORK / 'groupslice.spice'}
.include {WORK / (name + '_stim.spice')}
{sources}
ib vdd ibias 0
vlo lo 0 0
xdut clk ra0 ra1 ra2 ra3 csel0 csel1 csel2 csel3 xd0 xd1 xd2 xd3 crw fsww preset firstr wsel tq
+ q0 q1 q2 q3 lo lo lo lo ibias vdd vddp vddw vddg vddk vddak vdda vddal vddap vddar 0 vddas wisp_groupslice
.nodeset {' '.join(nodes)}
.control
set num_threads=1
option method=gear
save {vecs}
tran 0.1n {t_stop:.3f}n 0 0.2n
write {name}.raw {vecs}
.endc
.end
"""


def slice_energies(name, ops):
    """Energy (J) of each supply over: the CR pass's eight (or n) writes, the full-swing pass's,
    the preset write's cycle and the full-swing pass's first write (the restore)."""
    names = ["v(clk)"] + [f"v({s})" for s in ALL_SUPPLIES] + [f"i({s})" for s in ALL_SUPPLIES]
    try:
        w = measure.read_raw(WORK / f"{name}.raw", names=names)
    except (OSError, measure.MeasureError) as e:
        fail(f"{name}: {e}")
    e = stimulus.edges(ops)
    labels = [op[4] if len(op) > 4 else None for op in ops]

    def window(k0, k1):
        try:
            return measure.energy_by_supply(w, ALL_SUPPLIES, e[k0] * NS, e[k1] * NS)
        except measure.MeasureError as err:
            fail(f"{name}: {err}")

    out = {}
    for mode, lab in (("cr", "cr"), ("fsw", "crf")):
        idx = [k for k, x in enumerate(labels) if x == lab]
        if not idx or idx != list(range(idx[0], idx[0] + len(idx))):
            fail(f"{name}: pass {lab} is not consecutive")
        ew = window(idx[0], idx[-1] + 1)
        out[mode] = {s: ew[s] / len(idx) for s in ALL_SUPPLIES}
        out[mode + "_n"] = len(idx)
    if "lead" in labels:
        k = labels.index("lead")
        out["lead"] = window(k, k + 1)
    k = labels.index("cr0")
    out["preset"] = window(k, k + 1)
    k = labels.index("crf0")
    out["restore"] = window(k, k + 1)
    return out


# ---------------------------------------------------------------- the model in Icarus
def run_model(params):
    sim = WORK / "tb_wisp_energy.vvp"
    srcs = [ROOT / "model" / "wisp_energy.sv", ROOT / "model" / "wisp_model.sv",
            ROOT / "model" / "tb_wisp_energy.sv"]
    for s in srcs:
        if not s.is_file():
            fail(f"missing {s}")
    cmd = ["iverilog", "-g2012", "-o", str(sim)] + [str(s) for s in srcs]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(sim), f"+wisp_energy_params={params}"],
                       capture_output=True, text=True, cwd=WORK)
    (WORK / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout.upper() or "error" in r.stdout.lower():
        fail(f"the model's run failed (exit {r.returncode}); see {WORK / 'model.log'}")
    vals = {}
    for line in r.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("model."):
            try:
                vals[parts[0].strip()[6:]] = float(parts[1])
            except ValueError:
                fail(f"the model printed a garbled figure: {line.strip()}")
    return vals


def main():
    # the two slice runs first, side by side (one core each), then the small blocks
    ref_ops, ref_text = slice_deck("ref", 8)
    fit_ops, fit_text = slice_deck("fit", 1, lead=1)
    ref_p = start_deck("ref", ref_text)
    fit_p = start_deck("fit", fit_text)
    finish_deck("fit", fit_p)
    lines_out = run_deck("lines", lines_deck())
    switch_out = run_deck("switch", switch_deck())
    cell_out = run_deck("cell", cell_deck())
    finish_deck("ref", ref_p)

    runs = {"vdd": VDD, "vdda": VDDA}
    fe = slice_energies("fit", fit_ops)
    if "lead" not in fe:
        fail("the fit run has no write after the preset write")
    for mode in ("cr", "fsw", "preset", "lead"):
        for s in ALL_SUPPLIES:
            runs[f"fit_{mode}_e_{s}"] = fe[mode][s]
    for key in ("q_upper", "q_full_u", "q_full_l"):
        runs[f"line_{key}"] = echoed(lines_out, key)
    for key in ("i_top", "i_link", "i_bot", "v_top", "v_link", "v_bot"):
        runs[f"sw_{key}"] = echoed(switch_out, key)
    runs["cell_vwr_upper"] = echoed(cell_out, "vwr_upper")
    runs["cell_vwr_lower"] = echoed(cell_out, "vwr_lower")
    for k, (vsb, i) in enumerate(leak_points(cell_out)):
        runs[f"leak_vsb_{k}"] = vsb
        runs[f"leak_i_{k}"] = i
    runs_path = WORK / "runs.txt"
    fit.write_kv(runs_path, runs, "model/bench.py: the block runs' measurements at corner "
                 + os.environ.get("SIGNOFF_CORNER", "?"))
    params_path = WORK / "params.txt"
    try:
        params = fit.fit(fit.read_kv(runs_path))
    except fit.FitError as e:
        fail(f"fit: {e}")
    fit.write_kv(params_path, params, "model/fit.py from " + str(runs_path))

    m = run_model(params_path)
    need = ["cr_pj", "fsw_pj", "blonly_cr_pj", "preset_pj", "preset_tail_pj", "restore_pj"]
    need += [f"{mode}_{c}_pj" for mode in ("cr", "fsw") for c in fit.CLASSES]
    for k in need:
        if k not in m:
            fail(f"the model did not print model.{k}")

    # the transistors: a word = 2 x group supplies + shared supplies
    re_ = slice_energies("ref", ref_ops)
    if re_["cr_n"] != 8 or re_["fsw_n"] != 8:
        fail("the reference run has not eight writes of each mode")
    tr = {}
    for mode in ("cr", "fsw"):
        word = fit.word_energy(re_[mode])
        for c in fit.CLASSES:
            tr[f"{mode}_{c}_pj"] = fit.class_energy(word, c, mode) * 1e12
        tr[f"{mode}_pj"] = sum(tr[f"{mode}_{c}_pj"] for c in fit.CLASSES)
    pres = fit.word_energy(re_["preset"])
    tr["preset_pj"] = (sum(pres.values()) + re_["preset"]["vddar"]) * 1e12 - tr["cr_pj"]
    rest = fit.word_energy(re_["restore"])
    tr["restore_pj"] = (sum(rest.values())) * 1e12 - tr["fsw_pj"]

    fig = {}
    fig["cr_pj"] = m["cr_pj"]
    fig["fsw_pj"] = m["fsw_pj"]
    fig["tr_cr_pj"] = tr["cr_pj"]
    fig["tr_fsw_pj"] = tr["fsw_pj"]
    fig["energy_err_pct"] = abs(m["cr_pj"] - tr["cr_pj"]) / tr["cr_pj"] * 100.0
    fig["energy_dev_pct"] = (m["cr_pj"] - tr["cr_pj"]) / tr["cr_pj"] * 100.0
    fig["fsw_err_pct"] = abs(m["fsw_pj"] - tr["fsw_pj"]) / tr["fsw_pj"] * 100.0
    fig["ratio_pct"] = 100.0 * m["cr_pj"] / m["fsw_pj"]
    fig["tr_ratio_pct"] = 100.0 * tr["cr_pj"] / tr["fsw_pj"]
    fig["blonly_cr_pj"] = m["blonly_cr_pj"]
    fig["blonly_err_pct"] = abs(m["blonly_cr_pj"] - tr["cr_pj"]) / tr["cr_pj"] * 100.0
    fig["preset_tail_pj"] = m["preset_tail_pj"]
    fig["preset_pj"] = m["preset_pj"]
    fig["tr_preset_pj"] = tr["preset_pj"]
    fig["restore_pj"] = m["restore_pj"]
    fig["tr_restore_pj"] = tr["restore_pj"]
    for mode in ("cr", "fsw"):
        for c in fit.CLASSES:
            fig[f"{mode}_{c}_pj"] = m[f"{mode}_{c}_pj"]
            fig[f"tr_{mode}_{c}_pj"] = tr[f"{mode}_{c}_pj"]
    fig["c_bl_ff"] = params["c_bl"] * 1e15
    fig["c_bl_upper_ff"] = params["c_bl_upper"] * 1e15
    fig["dv_lines_cr_mv"] = params["dv_lines_cr"] * 1e3
    fig["dv_lines_fsw_mv"] = params["dv_lines_fsw"] * 1e3
    fig["r_sw_ohm"] = params["r_sw"]
    fig["r_link_ohm"] = params["r_link"]
    fig["r_bot_ohm"] = params["r_bot"]
    fig["v_write_upper_mv"] = params["v_write_upper"] * 1e3
    fig["v_write_lower_mv"] = params["v_write_lower"] * 1e3
    fig["leak_i0_pa"] = params["leak_i0"] * 1e12
    fig["leak_v_mv"] = params["leak_v"] * 1e3
    for k in ("tau_top_ns", "write_margin_upper_mv"):
        if k in m:
            fig[k] = m[k]
    for k, v in fig.items():
        print(f"{k} = {v:.5g}")


if __name__ == "__main__":
    main()
