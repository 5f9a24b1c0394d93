#!/usr/bin/env python3
"""The ngspice options table: CPU time of the whole-macro benches under candidate [spice]
option sets, and whether every figure equals the base run's (R23, R29).

Runs are kept by circuit: CIRCUIT is the last commit that changed what the benches simulate
(cells, netlists, RTL, layout, stimuli, decks, signoff/wisp.toml). For each candidate set the
script writes a copy of signoff/wisp.toml into build/options/CIRCUIT/SET/ with the set in
[spice] options, in place of the config's own (for a maximum-step set, the decks' tran maximum
step changed in copies of the decks beside it; the committed decks are never touched), runs

    signoff sim build/options/CIRCUIT/SET/wisp.toml BENCH --corner C -j 1
        --out build/options/CIRCUIT/SET/BENCH.C

from the project's root, and keeps what the run printed (every post.log figure) with the
ngspice process's CPU time (user + sys, read from /proc/PID/stat once a second while it runs,
so the last second may be lost) and its peak memory, in build/options/CIRCUIT/SET/BENCH.C.json.
It then writes doc/options.md from every result present, of every circuit.

The base is the decks as committed with no [spice] options (the default solver). A run equals
the base of the same circuit when every count (bits, words) is the same, every other figure
(energies in pJ, ratios in %, the differential at SAE in mV) is within 0.5 % of the base's,
and every access time is within 10 ps; runs of different circuits are never compared. The
copies differ from signoff/wisp.toml only in [spice] options, the deck path of a maximum-step
set, and the benches' `minutes` (the time-out, raised so that a slow set on a shared machine
is not cut short; it changes no figure).

Runs go in the order of RUNS (the most useful first), at most --jobs at once, and one starts
only while MemAvailable stays above FREE_GB with a whole-macro run (RUN_GB) added for it and
for each run of ours still growing: the machine is shared, and other work may start its own
runs at any time. A run whose result file exists is not run again (--force reruns it).

    python3 benches/options_table.py [--jobs 2] [--only SET[/BENCH[/CORNER]] ...] [--force]
    python3 benches/options_table.py --table      # doc/options.md from the results present
"""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "options"
DOC = ROOT / "doc" / "options.md"
CONFIG = ROOT / "signoff" / "wisp.toml"

# name: (ngspice options or None, tran maximum step in ns or None, what it is)
SETS = {
    "base": (None, None, "decks as committed, no [spice] options"),
    "klu": ("klu", None, "KLU sparse solver"),
    "klu_trtol20": ("klu trtol=20", None, "KLU, truncation-error tolerance 20 (default 7)"),
    "klu_reltol3m": ("klu reltol=3e-3", None, "KLU, reltol 3e-3 (default 1e-3)"),
    "klu_trtol20_loose": ("klu trtol=20 vntol=1e-5 abstol=1e-11", None,
                          "KLU, trtol 20, vntol 10 uV and abstol 10 pA (defaults 1 uV, 1 pA)"),
    "klu_step0p5": ("klu", 0.5, "KLU, every deck's tran maximum step 0.5 ns"),
    "klu_step20p": ("klu", 0.02, "KLU, tran maximum step 20 ps (R29)"),
}
OLD_FLAT = ("base", "klu", "klu_trtol20", "klu_reltol3m", "klu_trtol20_loose", "klu_step0p5",
            "klu_step20p")

# (set, bench, corner) in the order they are run: the 20 ps pattern at tt and KLU's pattern at tt
# (the same options at the committed step), the pattern at ss and the energies at tt and ss under
# the base and KLU, then the other sets; read_access at ss last
RUNS = [
    ("klu_step20p", "rw_pattern", "tt"), ("klu", "rw_pattern", "tt"),
    ("base", "rw_pattern", "ss"), ("klu", "rw_pattern", "ss"),
    ("base", "write_energy", "tt"), ("klu", "write_energy", "tt"),
    ("base", "write_energy", "ss"), ("klu", "write_energy", "ss"),
    ("base", "rw_pattern", "tt"), ("klu_trtol20", "rw_pattern", "tt"),
    ("klu_trtol20", "write_energy", "tt"), ("klu_reltol3m", "rw_pattern", "tt"),
    ("klu_trtol20_loose", "rw_pattern", "tt"), ("klu_step0p5", "rw_pattern", "tt"),
    ("klu_trtol20", "rw_pattern", "ss"), ("klu_reltol3m", "write_energy", "tt"),
    ("klu_trtol20_loose", "write_energy", "tt"), ("klu_step0p5", "write_energy", "tt"),
    ("klu_trtol20", "write_energy", "ss"), ("klu_reltol3m", "rw_pattern", "ss"),
    ("klu_trtol20_loose", "rw_pattern", "ss"), ("klu_step0p5", "rw_pattern", "ss"),
    ("klu_reltol3m", "write_energy", "ss"), ("klu_trtol20_loose", "write_energy", "ss"),
    ("klu_step0p5", "write_energy", "ss"),
    ("base", "read_access", "ss"), ("klu_trtol20", "read_access", "ss"),
    # the other benches of CI, each under the base and KLU at the corner that costs it most
    # or where its figure is closest to its limit
    ("base", "clock_stop", "ss"), ("klu", "clock_stop", "ss"),
    ("base", "power", "tt"), ("klu", "power", "tt"), ("klu", "read_access", "ss"),
    ("base", "rw_mismatch", "tt"), ("klu", "rw_mismatch", "tt"),
    ("base", "cell_write", "fs"), ("klu", "cell_write", "fs"),
    ("base", "preset", "ss"), ("klu", "preset", "ss"),
    ("base", "phase_gaps", "sf"), ("klu", "phase_gaps", "sf"),
]

BENCHES = ["rw_pattern", "write_energy", "read_access", "clock_stop", "power", "rw_mismatch",
           "cell_write", "preset", "phase_gaps"]
MINUTES = {b: 600 for b in BENCHES}
MINUTES_FINE = 1440          # the 20 ps set: about ten times the steps
RUN_GB = 3.4                 # a whole-macro ngspice run at its largest (3.2 GB measured)
FREE_GB = 3.4                # left free for the machine's other users: room for one more of
                             # their whole-macro runs (the kernel's out-of-memory killer stops
                             # a 3.2 GB ngspice when the 24 GB run out: design notes)
LOW_GB = 0.6                 # below this, our newest run (of two) is withdrawn
TICK = os.sysconf("SC_CLK_TCK")
ACCESS_PS = 10.0             # access times equal within this
REL = 0.005                  # other analog figures equal within this fraction


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def circuit_commit():
    """The last commit that changed what the benches simulate, and whether the tree differs."""
    # rtl: the control logic alone (the trim search is in no deck)
    paths = ["cells", "netlist", "rtl/wisp_ctrl.sv", "rtl/synth.tcl", "rtl/spice_netlist.py",
             "layout", "benches/stim", "signoff/wisp.toml"] + \
            [f"benches/{b}.sp" for b in BENCHES]
    commit = git("log", "-1", "--format=%h", "--", *paths)
    dirty = git("status", "--porcelain", "--", *paths)
    return commit + ("+modified" if dirty else "")


def with_step(deck, step_ns):
    """The deck's text with its tran line's maximum step set to step_ns."""
    lines = deck.splitlines()
    n = 0
    for i, line in enumerate(lines):
        f = line.split()
        if f and f[0].lower() == "tran":
            if len(f) < 3:
                raise SystemExit(f"tran line without a stop time: {line}")
            f = f[:3] + [f[3] if len(f) > 3 else "0", f"{step_ns:g}n"]
            lines[i] = " ".join(f)
            n += 1
    if n != 1:
        raise SystemExit(f"expected one tran line, found {n}")
    return "\n".join(lines) + "\n"


def committed_step(bench):
    """The tran maximum step of the committed deck, as written (its fifth field, or the print
    step, which ngspice takes as the maximum when none is given)."""
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == "tran":
            v = f[4] if len(f) > 4 else f[1]
            return v[:-1] + " ns" if v.endswith("n") else v
    raise SystemExit(f"benches/{bench}.sp: no tran line")


def prepare(name, d):
    """d/wisp.toml (and deck copies for a maximum-step set): signoff/wisp.toml with the set's
    [spice] options in place of its own."""
    options, step, _ = SETS[name]
    d.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    init = 'init = ["set num_threads=1"]'
    if text.count(init) != 1:
        raise SystemExit("signoff/wisp.toml: [spice] init is not the expected single line")
    spice = re.search(r"^\[spice\]\n(.*?)(?=^\[|\Z)", text, re.S | re.M)
    if not spice or init not in spice.group(0):
        raise SystemExit("signoff/wisp.toml: no [spice] table with the init line")
    block = re.sub(r'^options = ".*"\n', "", spice.group(0), flags=re.M)
    if options:
        block = block.replace(init, f'options = "{options}"\n{init}')
    text = text.replace(spice.group(0), block)
    for bench in BENCHES:
        m = re.search(r'\[\[bench\]\]\nname = "%s"\n(.*?)(?=\n\n|\Z)' % bench, text, re.S)
        if not m:
            raise SystemExit(f"signoff/wisp.toml: no bench {bench}")
        block = m.group(0)
        new = re.sub(r"minutes = \d+", f"minutes = {MINUTES_FINE if step and step < 0.1 else MINUTES[bench]}", block)
        if step:
            src = ROOT / "benches" / f"{bench}.sp"
            copy = d / f"{bench}.sp"
            copy.write_text(with_step(src.read_text(), step))
            new = new.replace(f'deck = "benches/{bench}.sp"',
                              f'deck = "{copy.relative_to(ROOT).as_posix()}"')
        text = text.replace(block, new)
    (d / "wisp.toml").write_text(text)
    return d / "wisp.toml"


def meminfo_gb(key="MemAvailable"):
    for line in open("/proc/meminfo"):
        if line.startswith(key + ":"):
            return int(line.split()[1]) / 1e6
    return 0.0


def children():
    """Map of pid to its parent, over every process."""
    par = {}
    for p in os.listdir("/proc"):
        if p.isdigit():
            try:
                s = open(f"/proc/{p}/stat").read()
                par[int(p)] = int(s[s.rindex(")") + 2:].split()[1])
            except (OSError, ValueError, IndexError):
                pass
    return par


def ngspice_of(root_pid, par):
    """ngspice processes below root_pid."""
    out = []
    for pid in par:
        q, hops = pid, 0
        while q in par and q != root_pid and hops < 20:
            q, hops = par[q], hops + 1
        if q == root_pid and pid != root_pid:
            try:
                if open(f"/proc/{pid}/comm").read().strip() == "ngspice":
                    out.append(pid)
            except OSError:
                pass
    return out


def cpu_and_rss(pid):
    s = open(f"/proc/{pid}/stat").read()
    f = s[s.rindex(")") + 2:].split()
    cpu = (int(f[11]) + int(f[12])) / TICK
    rss = 0.0
    for line in open(f"/proc/{pid}/status"):
        if line.startswith("VmHWM:"):
            rss = int(line.split()[1]) / 1e6
    return cpu, rss


class Run:
    def __init__(self, name, bench, corner, circuit):
        self.name, self.bench, self.corner = name, bench, corner
        self.key = f"{name}/{bench}/{corner}"
        self.dir = OUT / circuit / name
        self.out = self.dir / f"{bench}.{corner}"
        self.result = self.dir / f"{bench}.{corner}.json"
        self.log = self.dir / f"{bench}.{corner}.log"
        self.cpu = {}
        self.rss = {}
        self.proc = None
        self.pid = None

    def live_pid(self):
        """A signoff process already running this run (left by an earlier scheduler), or None."""
        want = ["--out", str(self.out.relative_to(ROOT))]
        for p in os.listdir("/proc"):
            if not p.isdigit():
                continue
            try:
                args = open(f"/proc/{p}/cmdline").read().split("\0")
            except OSError:
                continue
            if "sim" in args and any(args[i:i + 2] == want for i in range(len(args))):
                return int(p)
        return None

    def adopt(self, pid):
        """Follow a run started by an earlier scheduler to its end (its CPU is read from /proc
        as for our own; its exit status is judged from its figures and log)."""
        self.pid = pid
        self.cmd = " ".join(open(f"/proc/{pid}/cmdline").read().split("\0")).strip()
        self.commit = circuit_commit()
        self.head = git("rev-parse", "--short", "HEAD")
        s = open(f"/proc/{pid}/stat").read()
        start = int(s[s.rindex(")") + 2:].split()[19]) / TICK
        self.t0 = time.time() - (float(open("/proc/uptime").read().split()[0]) - start)
        self.logf = None
        print(f"[{time.strftime('%H:%M')}] follow {self.key} (pid {pid})", flush=True)

    def running(self):
        if self.proc is not None:
            return self.proc.poll() is None
        try:
            s = open(f"/proc/{self.pid}/stat").read()
            return s[s.rindex(")") + 2] != "Z"
        except OSError:
            return False

    def start(self):
        config = prepare(self.name, self.dir)
        cmd = ["signoff", "sim", str(config.relative_to(ROOT)), self.bench, "--corner", self.corner,
               "-j", "1", "--out", str(self.out.relative_to(ROOT))]
        self.cmd = " ".join(cmd)
        self.commit = circuit_commit()
        self.head = git("rev-parse", "--short", "HEAD")
        self.t0 = time.time()
        self.logf = open(self.log, "w")
        self.proc = subprocess.Popen(cmd, cwd=ROOT, stdout=self.logf, stderr=subprocess.STDOUT)
        self.pid = self.proc.pid
        print(f"[{time.strftime('%H:%M')}] start {self.key} (circuit {self.commit})", flush=True)

    def poll(self, par):
        for pid in ngspice_of(self.pid, par):
            try:
                cpu, rss = cpu_and_rss(pid)
            except (OSError, ValueError, IndexError):
                continue
            # an exiting process has no VmHWM: keep the peak seen before
            self.cpu[pid], self.rss[pid] = cpu, max(rss, self.rss.get(pid, 0.0))

    def growing_gb(self):
        """Memory this run may still take: a whole run less what its ngspice holds."""
        held = max(self.rss.values(), default=0.0)
        return max(0.0, RUN_GB - held) if self.running() else 0.0

    def withdraw(self, par):
        """Stop this run (signoff and its ngspice) and remove what it left, so that it runs
        again later from the start."""
        pids = ngspice_of(self.pid, par) + [self.pid]
        for pid in pids:
            try:
                os.kill(pid, 15)
            except OSError:
                pass
        if self.proc is not None:
            self.proc.wait()
        if self.logf:
            self.logf.close()
        for f in (self.result, self.log):
            f.unlink(missing_ok=True)
        subprocess.run(["rm", "-rf", str(self.out)])
        print(f"[{time.strftime('%H:%M')}] withdrew {self.key}: MemAvailable below {LOW_GB} GB",
              flush=True)

    def finish(self):
        rc = self.proc.returncode if self.proc is not None else None
        if self.logf:
            self.logf.close()
        figures, notes = collect(self.out, self.bench)
        if rc is None:
            rc = 0 if figures and not notes else 1
        res = dict(set=self.name, options=SETS[self.name][0], max_step_ns=SETS[self.name][1],
                   bench=self.bench, corner=self.corner, command=self.cmd, exit=rc,
                   circuit_commit=self.commit, head=self.head,
                   cpu_s=round(sum(self.cpu.values()), 1), ngspice_runs=len(self.cpu),
                   peak_rss_gb=round(max(self.rss.values(), default=0.0), 2),
                   wall_s=round(time.time() - self.t0, 1), figures=figures, notes=notes[:40],
                   date=time.strftime("%Y-%m-%d %H:%M"))
        self.result.write_text(json.dumps(res, indent=1) + "\n")
        print(f"[{time.strftime('%H:%M')}] done {self.key}: exit {rc}, "
              f"{res['cpu_s'] / 60:.1f} CPU min, {len(figures)} figures", flush=True)


def collect(out, bench):
    """Every figure of a run's post logs (as WHERE:NAME, WHERE the corner folder) and the
    lines of its ngspice logs that say why a simulation stopped."""
    figures, notes = {}, []
    for post in sorted(out.glob(f"spec/{bench}/*/post.log")):
        where = post.parent.name
        for line in post.read_text().splitlines():
            m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
            if m:
                try:
                    figures[f"{where}:{m.group(1)}"] = float(m.group(2))
                except ValueError:
                    pass
    for log in sorted(out.glob(f"spec/{bench}/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if re.search(r"timestep too small|trouble with|singular matrix|aborted|"
                         r"Transient solution failed|last waveform time point", line, re.I):
                notes.append(f"{log.parent.name}: {line.strip()}")
    return figures, notes


def post_command(bench):
    m = re.search(r'\[\[bench\]\]\nname = "%s"\n(.*?)(?=\n\n|\Z)' % bench, CONFIG.read_text(), re.S)
    p = re.search(r'^post = "(.*)"$', m.group(0), re.M) if m else None
    if not p:
        raise SystemExit(f"signoff/wisp.toml: bench {bench} has no post")
    return p.group(1)


def repost(key):
    """Run the bench's post script again on a finished run's waveforms (as signoff runs it:
    from the project's root with SIGNOFF_DIR set to the run's folder), for a run whose
    simulation ended but whose post script failed; the figures and the post's exit status
    go into its result file."""
    circuit, name, bench, corner = key.split("/")
    res_file = OUT / circuit / name / f"{bench}.{corner}.json"
    res = json.loads(res_file.read_text())
    out = OUT / circuit / name / f"{bench}.{corner}"
    cmd = post_command(bench)
    rcs = []
    for d in sorted(out.glob(f"spec/{bench}/*/")):
        if not list(d.glob("*.raw")):
            continue
        env = dict(os.environ, SIGNOFF_DIR=str(d))
        with open(d / "post.log", "w") as f:
            rcs.append(subprocess.run(["bash", "-e", "-o", "pipefail", "-c", cmd], cwd=ROOT, env=env,
                                      stdout=f, stderr=subprocess.STDOUT).returncode)
    if not rcs:
        raise SystemExit(f"{key}: no waveforms to post")
    res["figures"], res["notes"] = collect(out, bench)
    res["post_rerun"] = dict(command=cmd, exit=max(rcs), head=git("rev-parse", "--short", "HEAD"),
                             date=time.strftime("%Y-%m-%d %H:%M"))
    res_file.write_text(json.dumps(res, indent=1) + "\n")
    print(f"{key}: post {cmd!r} exit {max(rcs)}, {len(res['figures'])} figures")


def run_errors(r):
    """Lines of signoff's log that say a simulation or its post script failed (signoff also
    exits 1 when a specification row is missed, which does not void the run's figures)."""
    log = OUT / r["circuit_commit"] / r["set"] / f"{r['bench']}.{r['corner']}.log"
    if not log.exists():
        return ["no log"]
    return [l for l in log.read_text(errors="replace").splitlines()
            if re.search(r"exited with|exit code|time-?out|timed out", l, re.I)]


def ok(r):
    """The run simulated to its end and its figures were printed."""
    post = r.get("post_rerun")
    if not r["figures"] or r["notes"]:
        return False
    return r["exit"] == 0 or bool(post and post["exit"] == 0) or not run_errors(r)


def jobs_now(jobs):
    """--jobs, or the number in build/options/jobs while that file exists (to free a slot for
    other work without stopping the table)."""
    try:
        return int((OUT / "jobs").read_text().split()[0])
    except (OSError, ValueError, IndexError):
        return jobs


def schedule(runs, jobs):
    running = []
    todo = []
    for r in runs:
        pid = r.live_pid()
        if pid:
            r.adopt(pid)
            running.append(r)
        else:
            todo.append(r)
    while todo or running:
        par = children()
        for r in running:
            r.poll(par)
        if len(running) > 1 and meminfo_gb() < LOW_GB:
            # the machine is about to run out: give our newest run back before the kernel's
            # out-of-memory killer picks another user's
            r = max(running, key=lambda r: r.t0)
            r.withdraw(par)
            running.remove(r)
            todo.insert(0, Run(r.name, r.bench, r.corner, r.dir.parent.name))
            time.sleep(60)
            continue
        for r in [r for r in running if not r.running()]:
            r.finish()
            running.remove(r)
            write_table()
        if todo and len(running) < jobs_now(jobs):
            growing = sum(r.growing_gb() for r in running)
            if meminfo_gb() - growing - RUN_GB >= FREE_GB:
                r = todo.pop(0)
                r.start()
                running.append(r)
                time.sleep(20)    # let its ngspice start before the next look at memory
                continue
        time.sleep(1)


# ---- the table

def load():
    """Every result, keyed (circuit, set, bench, corner)."""
    res = {}
    for f in sorted(OUT.glob("*/*/*.json")):
        r = json.loads(f.read_text())
        res[(r["circuit_commit"], r["set"], r["bench"], r["corner"])] = r
    return res


def compare(run, base):
    """(equal, differences) of run's figures against base's."""
    diffs = []
    fr, fb = run["figures"], base["figures"]
    for k in sorted(set(fr) | set(fb)):
        if k not in fr or k not in fb:
            diffs.append(f"{k} only in {'base' if k in fb else 'this run'}")
            continue
        a, b = fr[k], fb[k]
        name = k.split(":", 1)[1]
        if name.endswith(("bit_errors", "words_read")):
            if a != b:
                diffs.append(f"{name} {a:g} (base {b:g})")
        elif name.startswith("t_") and name.endswith("_ns"):
            if abs(a - b) * 1e3 > ACCESS_PS:
                diffs.append(f"{name} {a:g} (base {b:g})")
        else:
            if abs(a - b) > REL * abs(b):
                diffs.append(f"{name} {a:.4g} (base {b:.4g}, {100 * (a - b) / b:+.2f} %)")
    return not diffs, diffs


def worst_rel(run, base):
    """The largest relative change of an analog figure (not a count), with its name."""
    w = (0.0, "")
    for k, b in base["figures"].items():
        name = k.split(":", 1)[1]
        if k in run["figures"] and b and not name.endswith(("bit_errors", "words_read")):
            d = abs(run["figures"][k] - b) / abs(b)
            if d > w[0]:
                w = (d, name)
    return w


def fmt_min(r):
    return f"{r['cpu_s'] / 60:.1f}"


def circuit_order(res):
    """Circuits oldest first (by the date of their first run)."""
    first = {}
    for k, r in res.items():
        first[k[0]] = min(first.get(k[0], r["date"]), r["date"])
    return sorted(first, key=lambda c: first[c])


def write_table():
    res = load()
    circuits = circuit_order(res)
    lines = [
        "# ngspice options: CPU time and figures of the whole-macro benches",
        "",
        "Written by `make options-table` (benches/options_table.py) from the runs in "
        "build/options/. Each run is `signoff sim build/options/CIRCUIT/SET/wisp.toml BENCH "
        "--corner C` with the set in [spice] options in place of the config's own; a maximum-step "
        "set runs copies of the decks with the tran maximum step changed. The base is the default "
        "solver with no options. CPU is the ngspice process's user + sys time, measured on a shared "
        "machine (8 cores; other simulations ran beside every run, up to nine ngspice processes at "
        "once), so it carries some spread from memory and cache contention. Peak GB is the ngspice "
        "process's peak resident memory ('-': not read before it exited). A run equals the base "
        "of the same circuit when every count (bits, words) is the same, every other figure is "
        "within 0.5 % (energies, ratios, the differential at SAE) and every access time is within "
        "10 ps. 'circuit' is the last commit that changed what the benches simulate; runs of "
        "different circuits are not compared.",
        "",
    ]
    for c in circuits:
        n = sum(1 for k in res if k[0] == c)
        heads = sorted({r["head"] for k, r in res.items() if k[0] == c})
        lines.append(f"- circuit {c}: {n} runs (made with the tree at {', '.join(heads)})")
    lines += [
        "",
        "| set | [spice] options | max step | bench | corner | CPU min | speed-up | peak GB | "
        "figures | equal to base | largest change | circuit |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    order = {s: i for i, s in enumerate(SETS)}
    keys = sorted(res, key=lambda k: (circuits.index(k[0]), BENCHES.index(k[2]),
                                      ["tt", "ss"].index(k[3]) if k[3] in ("tt", "ss") else 9,
                                      order.get(k[1], 99)))
    for k in keys:
        r = res[k]
        base, ref_name = res.get((k[0], "base", k[2], k[3])), "base"
        step = SETS.get(r["set"], (None, None))[1]
        if step is not None and (base is None or not ok(base)):
            # no base on this circuit: a maximum-step set against the same options at the
            # committed step
            same = [n for n, v in SETS.items() if v[0] == r["options"] and v[1] is None]
            alt = res.get((k[0], same[0], k[2], k[3])) if same else None
            if alt is not None and ok(alt):
                base, ref_name = alt, same[0]
        if step is None:
            step_txt = committed_step(k[2])
        else:
            step_txt = f"{step * 1e3:g} ps" if step < 0.1 else f"{step:g} ns"
        if not ok(r):
            what = "stopped" + (f": {r['notes'][0]}" if r["notes"] else f" (exit {r['exit']})")
            eq, speed, worst = "no", "-", what
        elif r["set"] == "base":
            eq, speed, worst = "(base)", "1.00", "-"
        elif base is None or not ok(base):
            eq, speed, worst = "no base on this circuit", "-", "-"
        else:
            same, diffs = compare(r, base)
            eq = ("yes" if same else "no") + ("" if ref_name == "base" else f" (against {ref_name})")
            speed = f"{base['cpu_s'] / r['cpu_s']:.2f}" + ("" if ref_name == "base" else f" (of {ref_name})")
            wr = worst_rel(r, base)
            worst = "; ".join(diffs[:4]) if diffs else (f"{wr[1]} {100 * wr[0]:.2f} %" if wr[1] else "none")
        figs = figure_summary(r)
        lines.append(f"| {r['set']} | {r['options'] or '-'} | {step_txt} | {k[2]} | {k[3]} | "
                     f"{fmt_min(r)} | {speed} | {r['peak_rss_gb'] or '-'} | {figs} | {eq} | {worst} | "
                     f"{r['circuit_commit']} |")
    lines += ["", "## Totals by set", "",
              "CPU minutes over the (bench, corner) pairs of one circuit that the set and the base "
              "have both run, against the base's over the same pairs.", "",
              "| circuit | set | runs | CPU min | base CPU min | speed-up | all equal |",
              "|---|---|---|---|---|---|---|"]
    for c in circuits:
        for s in SETS:
            mine = {k: v for k, v in res.items() if k[0] == c and k[1] == s}
            pairs = [k for k in mine if (c, "base", k[2], k[3]) in res]
            if not pairs:
                continue
            cpu = sum(mine[k]["cpu_s"] for k in pairs) / 60
            bcpu = sum(res[(c, "base", k[2], k[3])]["cpu_s"] for k in pairs) / 60
            alleq = all(ok(mine[k]) and ok(res[(c, "base", k[2], k[3])]) and
                        (s == "base" or compare(mine[k], res[(c, "base", k[2], k[3])])[0])
                        for k in pairs)
            lines.append(f"| {c} | {s} | {len(pairs)} | {cpu:.1f} | {bcpu:.1f} | {bcpu / cpu:.2f} | "
                         f"{'yes' if alleq else 'no'} |")
    last = circuit_commit()
    if not last.endswith("+modified"):
        missing = [f"{n}/{b}/{c}" for n, b, c in RUNS if (last, n, b, c) not in res]
        if missing:
            lines += ["", f"## Not run on circuit {last}", "",
                      "In the order the script runs them: " + ", ".join(missing) + "."]
    missed = [(k, r) for k, r in res.items() if r["exit"] != 0 and ok(r) and not r.get("post_rerun")]
    if missed:
        lines += ["", "## Runs whose signoff exited 1 on a missed row", "",
                  "The simulation and its post script ended; signoff's exit status came from a "
                  "specification row the figures miss, which does not void them:", ""]
        for k, r in missed:
            log = OUT / k[0] / k[1] / f"{k[2]}.{k[3]}.log"
            rows = [l.strip() for l in log.read_text(errors="replace").splitlines()
                    if l.startswith("row ") and "missed" in l]
            lines.append(f"- {'/'.join(k)}: " + (" | ".join(rows[:2]) or "no missed row named"))
    notes = [(k, r) for k, r in res.items() if r["notes"] or r.get("post_rerun")]
    if notes:
        lines += ["", "## Stopped runs and reposted figures", ""]
        for k, r in notes:
            if r["notes"]:
                lines.append(f"- {'/'.join(k)}: ngspice: " + " | ".join(r["notes"][:3]))
            if r.get("post_rerun"):
                pr = r["post_rerun"]
                lines.append(f"- {'/'.join(k)}: the simulation ended; its post script exited "
                             f"{r['exit']} and was run again on its waveforms with the tree at "
                             f"{pr['head']} (`{pr['command']}`, exit {pr['exit']}); the figures "
                             f"are that rerun's")
    DOC.write_text("\n".join(lines) + "\n")


def figure_summary(r):
    f = {k.split(":", 1)[1]: v for k, v in r["figures"].items()}
    if r["bench"] == "rw_pattern" and "bit_errors" in f:
        return (f"{f['bit_errors']:g} bits wrong / {f['words_read']:g} words; same row "
                f"{f.get('same_row_bit_errors', float('nan')):g}/{f.get('same_row_words_read', float('nan')):g}; "
                f"turn {f.get('turn_bit_errors', float('nan')):g}/{f.get('turn_words_read', float('nan')):g}")
    if r["bench"] == "write_energy" and "cr_pj" in f:
        return (f"CR {f['cr_pj']:.4g} pJ, FSW {f['fsw_pj']:.4g} pJ, ratio {f['ratio_schematic_pct']:.4g} %, "
                f"preset {f['preset_pj']:.4g} pJ, check {f['check_bit_errors']:g}/{f['check_words_read']:g}")
    if r["bench"] == "read_access":
        parts = []
        for k, v in sorted(r["figures"].items()):
            where, name = k.split(":", 1)
            if name == "t_access_ns":
                parts.append(f"{where} {v:.4g} ns")
            if name == "bit_errors":
                parts.append(f"{where} {v:g} bits wrong")
        return ", ".join(parts) or "-"
    return "-"


def migrate():
    """Results from before runs were kept by circuit (build/options/SET/) move under their
    circuit's folder."""
    for name in OLD_FLAT:
        d = OUT / name
        if not d.is_dir():
            continue
        circuits = {json.loads(f.read_text())["circuit_commit"] for f in d.glob("*.json")}
        if len(circuits) != 1:
            raise SystemExit(f"{d}: results of {len(circuits)} circuits; sort them by hand")
        dest = OUT / circuits.pop() / name
        if dest.exists():
            raise SystemExit(f"{d}: {dest} exists already")
        dest.parent.mkdir(parents=True, exist_ok=True)
        d.rename(dest)
        print(f"moved {d.relative_to(ROOT)} to {dest.relative_to(ROOT)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="*", default=[], help="SET, SET/BENCH or SET/BENCH/CORNER")
    ap.add_argument("--force", action="store_true", help="rerun runs that have a result")
    ap.add_argument("--table", action="store_true", help="only write doc/options.md")
    ap.add_argument("--repost", nargs="*", default=[], metavar="CIRCUIT/SET/BENCH/CORNER",
                    help="run the post script again on these finished runs' waveforms")
    a = ap.parse_args()
    os.chdir(ROOT)
    migrate()
    if a.table or a.repost:
        for key in a.repost:
            repost(key)
        write_table()
        return
    circuit = circuit_commit()
    if circuit.endswith("+modified"):
        raise SystemExit(f"the circuit differs from its commit ({circuit}): commit it first, so "
                         "that every run names the circuit it simulated")
    runs = []
    for name, bench, corner in RUNS:
        key = f"{name}/{bench}/{corner}"
        if a.only and not any(key == o or key.startswith(o.rstrip("/") + "/") for o in a.only):
            continue
        r = Run(name, bench, corner, circuit)
        if r.result.exists() and not a.force:
            continue
        runs.append(r)
    print(f"circuit {circuit}: {len(runs)} runs, at most {a.jobs} at once", flush=True)
    schedule(runs, a.jobs)
    write_table()
    res = load()
    failed = [k for k, r in res.items() if k[0] == circuit and not ok(r)]
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
