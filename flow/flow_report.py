"""flow_report.py: the figures of one run of the logic's OpenROAD flow (flow/run.sh).

    python3 flow/flow_report.py build/flow/DESIGN

reads, from the run folder's reports, logs and results (platform sky130hd, variant base):
  6_wisp_checks.rpt   each endpoint's worst path at the slow and fast corners, setup (max) and
                      hold (min), after extraction, with the SDC's derate (flow/final_checks.tcl),
                      and the timer's check_setup
  5_route_drc.rpt     the detailed router's violations (one 'violation type:' a violation),
                      which must agree with the last 'Number of violations' of 5_2_route.log
  drt_antennas.log    the antenna check after detailed routing: its count is the last 'Found N
                      net violations' of 5_2_route.log
  6_1_fill.sdc        the constraints that the final timing read (set_timing_derate)
  6_report.json       the final report's worst hold slack, which must agree with the paths

and prints, as 'name = number' (ns, %):
  violations          routing DRC violations after detailed routing plus antenna net violations
  drc_violations, antenna_violations
  setup_slack_ns      worst over both corners and every endpoint
  hold_slack_ns       the same, hold (and removal)
  setup_slack_CORNER_ns, hold_slack_CORNER_ns
  derate_pct          the smaller of the early and late derate, in %

A path that ends at a transparent latch borrows time: the timer prints its slack as 0 and
carries the borrowed time into the latch's output paths. Its setup slack here is the unused
borrow (max time borrow less actual time borrow), or the printed slack when that is negative.

Exits non-zero, naming the file, when a report is missing, incomplete or cannot be parsed: a
path without its arrival, required time or slack, a slack that is not required - arrival or
whose sign disagrees with MET/VIOLATED, clock edges that are not on the 20 ns period (a report
in other units), a corner missing, an unconstrained or unclocked endpoint in check_setup, or
DRC counts that disagree.
"""

import json
import os
import re
import sys

PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
PERIOD_NS = 20.0
# check_setup may list these inputs without an input delay: AGED is asynchronous and keeps a
# set_max_delay bound instead (flow/wisp_logic.sdc)
NO_INPUT_DELAY_OK = {"AGED"}
TOL_NS = 0.011  # the reports print two decimals


class ReportError(Exception):
    pass


def _num(s, what):
    try:
        return float(s)
    except ValueError:
        raise ReportError(f"{what}: not a number: {s!r}")


def path_slack(block):
    """Setup or hold slack of one path of a 'report_checks -format full' block (ns)."""
    arr = re.findall(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", block, re.M)
    req = re.findall(r"^\s*(-?[\d.]+)\s+data required time\s*$", block, re.M)
    m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
    if not arr or not req or not m:
        raise ReportError("a path without its arrival, required time or slack")
    arrival, required = _num(arr[0], "arrival"), _num(req[0], "required")
    slack = _num(m.group(1), "slack")
    if (slack < 0) != (m.group(2) == "VIOLATED"):
        raise ReportError(f"slack {slack} marked {m.group(2)}")
    path_type = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
    if not path_type:
        raise ReportError("a path without its Path Type")
    want = required - arrival if path_type.group(1) == "max" else arrival - required
    if abs(want - slack) > TOL_NS:
        raise ReportError(f"slack {slack} is not the difference of required {required} and "
                          f"arrival {arrival} ({path_type.group(1)})")
    for edge in re.findall(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock \S+ \((?:rise|fall) edge\)",
                           block, re.M):
        t = _num(edge[1], "clock edge")
        half = PERIOD_NS / 2
        if abs(t / half - round(t / half)) > 1e-3 or abs(t) > 4 * PERIOD_NS:
            raise ReportError(f"clock edge at {t}: not on the {PERIOD_NS} ns period (units?)")
    mx = re.search(r"^max time borrow\s+(-?[\d.]+)\s*$", block, re.M)
    ac = re.search(r"^actual time borrow\s+(-?[\d.]+)\s*$", block, re.M)
    if path_type.group(1) == "max" and ac and slack >= 0:
        if not mx:
            raise ReportError("a latch path with its actual but no max time borrow")
        return _num(mx.group(1), "max borrow") - _num(ac.group(1), "actual borrow")
    return slack


def parse_checks(text):
    """{(corner, 'max'|'min'): worst slack} from 6_wisp_checks.rpt."""
    if not re.search(r"^== end\s*$", text, re.M):
        raise ReportError("incomplete (no '== end')")
    head = re.search(r"^== check_setup\s*$(.*?)^== corner", text, re.M | re.S)
    if not head:
        raise ReportError("no check_setup section")
    check_setup(head.group(1))
    worst = {}
    for m in re.finditer(r"^== corner (\S+) (max|min)\s*$(.*?)(?=^== )", text, re.M | re.S):
        corner, delay, body = m.group(1), m.group(2), m.group(3)
        blocks = re.split(r"^(?=Startpoint: )", body, flags=re.M)
        slacks = []
        for b in blocks:
            if not b.startswith("Startpoint: "):
                if b.strip() and b.strip() != "No paths found.":
                    raise ReportError(f"{corner} {delay}: text outside a path: {b.strip()[:60]!r}")
                continue
            c = re.search(r"^Corner: (\S+)\s*$", b, re.M)
            if not c or c.group(1) != corner:
                raise ReportError(f"a path of corner {c.group(1) if c else '?'} in {corner}")
            slacks.append(path_slack(b))
        if not slacks:
            raise ReportError(f"{corner} {delay}: no paths")
        worst[(corner, delay)] = min(slacks)
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in worst:
                raise ReportError(f"corner {corner} {delay} missing")
    return worst


def check_setup(text):
    """Fail on any check_setup warning but the allowed missing input delays."""
    lines = [ln.rstrip() for ln in text.splitlines() if ln.strip()]
    i = 0
    while i < len(lines):
        ln = lines[i]
        if not ln.startswith("Warning"):
            raise ReportError(f"check_setup: unexpected line {ln!r}")
        items = []
        i += 1
        while i < len(lines) and lines[i].startswith(" "):
            items.append(lines[i].strip())
            i += 1
        if "missing set_input_delay" in ln and set(items) <= NO_INPUT_DELAY_OK:
            continue
        raise ReportError(f"check_setup: {ln} {' '.join(items[:5])}")


def parse_drc(rpt_text, route_log):
    n = len(re.findall(r"^\s*violation type:", rpt_text, re.M))
    m = re.findall(r"Number of violations = (\d+)", route_log)
    if not m:
        raise ReportError("5_2_route.log: no 'Number of violations'")
    if int(m[-1]) != n:
        raise ReportError(f"5_route_drc.rpt lists {n} violations, the router {m[-1]}")
    return n


def parse_antenna(route_log):
    """Antenna net violations of the last check after detailed routing (5_2_route.log; the
    check's report file drt_antennas.log must exist, and is empty when there are none)."""
    tail = route_log.split("Number of violations =")[-1] if "Number of violations =" in route_log \
        else ""
    m = re.findall(r"Found (\d+) net violations", tail)
    if not m:
        raise ReportError("5_2_route.log: no 'Found N net violations' after detailed routing")
    return int(m[-1])


def parse_derate(sdc):
    """The smaller of the early and late derates, in %, of set_timing_derate lines that
    cover cell and net delays alike."""
    early, late = [], []
    for m in re.finditer(r"^set_timing_derate\s+(.*)$", sdc, re.M):
        args = m.group(1).split()
        if any(a in args for a in ("-cell_delay", "-net_delay", "-cell_check")) or \
                any(not a.startswith("-") and not re.match(r"^[\d.]+$", a) for a in args):
            continue  # restricted to some delays or some objects
        value = _num(args[-1], "derate")
        if not 0.5 < value < 1.5:
            raise ReportError(f"derate {value}: not a factor near 1")
        if "-early" in args:
            early.append(value)
        if "-late" in args:
            late.append(value)
    if not early or not late:
        raise ReportError("no set_timing_derate -early and -late on all delays")
    return min(100 * (1 - max(early)), 100 * (min(late) - 1))


def _read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as f:
        return f.read()


def figures(run_dir):
    design = os.path.basename(os.path.normpath(run_dir))
    sub = os.path.join(PLATFORM, design, VARIANT)
    rep, log, res = (os.path.join(run_dir, d, sub) for d in ("reports", "logs", "results"))
    out = {}
    for name, fn in (("checks", lambda: parse_checks(_read(os.path.join(rep, "6_wisp_checks.rpt")))),
                     ("drc", lambda: parse_drc(_read(os.path.join(rep, "5_route_drc.rpt")),
                                               _read(os.path.join(log, "5_2_route.log")))),
                     ("antenna", lambda: (_read(os.path.join(rep, "drt_antennas.log")),
                                         parse_antenna(_read(os.path.join(log, "5_2_route.log"))))[1]),
                     ("derate", lambda: parse_derate(_read(os.path.join(res, "6_1_fill.sdc"))))):
        try:
            out[name] = fn()
        except ReportError as e:
            raise ReportError(f"{name}: {e}")
    worst = out["checks"]
    hold = min(worst[(c, "min")] for c in CORNERS)
    metrics = json.loads(_read(os.path.join(log, "6_report.json")))
    if "finish__timing__hold__ws" not in metrics:
        raise ReportError("6_report.json: no finish__timing__hold__ws")
    if abs(metrics["finish__timing__hold__ws"] - hold) > TOL_NS:
        raise ReportError(f"6_report.json: hold slack {metrics['finish__timing__hold__ws']} "
                          f"against the paths' {hold}")
    fig = {"violations": out["drc"] + out["antenna"], "drc_violations": out["drc"],
           "antenna_violations": out["antenna"],
           "setup_slack_ns": min(worst[(c, "max")] for c in CORNERS), "hold_slack_ns": hold}
    for c in CORNERS:
        fig[f"setup_slack_{c}_ns"] = worst[(c, "max")]
        fig[f"hold_slack_{c}_ns"] = worst[(c, "min")]
    fig["derate_pct"] = out["derate"]
    return fig


def main(argv):
    if len(argv) != 1:
        print("usage: flow_report.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        fig = figures(argv[0])
    except (ReportError, OSError, ValueError) as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:g}" if isinstance(v, int) else f"{k} = {v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
