#!/usr/bin/env python3
"""setup_hold: setup and hold times of the macro's input pins, on the kit's transistors.

    python3 benches/setup_hold.py CORNER TEMP VDD [GROUP ...]    e.g.  ss -40 1.71
    (make setup-hold runs ss -40 1.71, ss 85 1.71, ff -40 1.89 and ff 85 1.89; outside CI)

The pins are registered by wisp_ctrl (its netlist build/rtl/wisp_ctrl.spice, the kit's cells)
behind the macro's own clock buffer (a clkbuf_4, as in netlist/wisp.spice), so the control
with that buffer is the circuit that sets them; the rest of the macro is not simulated. Each
input is driven from a PWL source with 150 ps edges through a sky130_fd_sc_hd__buf_2 (the
pin's edge is that buffer's output), and each output carries the load written in
rtl/wisp_ctrl.sv's header. HOLD is 0 (the hold latches transparent).

One run a group of pins. The clock runs at 100 MHz (10 ns cycles: the registers do not see the
period, and each cycle's outputs have settled 4 ns after the edge). In cycle k the pins under
test toggle once, at tau_k from the clock edge (CLK at the pin, 50 %), tau sweeping from
-TAU_FIRST to +TAU_LAST in TAU_STEP. A transition early enough is taken by that edge (the
output takes the new value), one too late is not (the output takes the old one); either way
the output toggles once a cycle, so each cycle is judged on its own:

  taken_k   the output 4 ns after edge k holds the value of the data after its transition
  delay_k   CLK (50 %) to the output's crossing of VDD/2 in cycle k

  setup time = -(latest tau that is taken with delay_k within PUSHOUT of the first cycle's)
               (data must arrive this long before CLK; negative: it may come after CLK)
  hold time  = the earliest tau from which no later transition is taken
               (data must stay this long after CLK; negative: it may leave before CLK)

A pin's figures are the worst over its outputs and both directions of transition (rising and
falling data take alternate cycles). The sweep's resolution is TAU_STEP: the setup time is
rounded up and the hold time up to it. Groups (the others held so that the pin acts alone):

  data   ADDR0 -> RA0, DIN0 -> XD0, FSW -> CRW and FSWW; CSB = 0, WEB = 0 (a write each
         cycle, CR and full-swing alternating)
  web    WEB -> CRW; CSB = 0, FSW = 0 (CR writes and reads alternating)
  csb    CSB -> CRW; WEB = 0, FSW = 0 (CR writes and idle cycles alternating)

Prints `PIN_setup_ns = ...` and `PIN_hold_ns = ...` for each pin (and `PIN_erratic_ns`, the
width of the window where capture went either way, where there is one: set-up then counts from
the first transition not taken, hold from the last one taken), and exits 1 if ngspice fails, a
waveform is missing, or the sweep's first transition is not taken or its last one is (a wrong
polarity, or a sweep that does not span the threshold). Writes build/setup-hold/CORNER_TEMP_GROUP.{sp,log,txt}.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "rtl", "wisp_ctrl.spice")
OUT = os.path.join(ROOT, "build", "setup-hold")
OUTS = ("RA0 RA1 RA2 RA3 CSEL0 CSEL1 CSEL2 CSEL3 XD0 XD1 XD2 XD3 "
        "CRW FSWW PRESET FIRSTR WSEL TQ").split()
# output loads, fF: the estimates in rtl/wisp_ctrl.sv's header
LOAD = {"RA": 10, "CSEL": 25, "XD": 15, "CRW": 15, "FSWW": 15, "PRESET": 10, "FIRSTR": 10,
        "WSEL": 20, "TQ": 10}
INPUTS = ["CSB", "WEB", "FSW", "SLEEP", "RSTB"] + [f"ADDR{i}" for i in range(6)] + \
         [f"DIN{i}" for i in range(4)] + ["AGED"]
EDGE = 0.15            # ns, source edges (10-90 % about 0.12 ns after the buf_2)
PERIOD = 10.0          # ns
FIRST_EDGE = 40.0      # ns, the first clock edge of the sweep (reset and two settling cycles before)
TAU_FIRST = -1.2       # ns, earliest transition of the sweep (before the edge)
TAU_LAST = 0.8         # ns, latest (after the edge)
TAU_STEP = 0.05        # ns
PUSHOUT = 1.10         # a transition counts as set up while the delay is within 10 % of the first
SAMPLE = 4.0           # ns after the edge, the output is read
# group: (pins under test with the outputs that show them, levels of the other pins)
GROUPS = {
    "data": ({"ADDR0": ["RA0"], "DIN0": ["XD0"], "FSW": ["CRW", "FSWW"]},
             {"CSB": 0, "WEB": 0}),
    "web": ({"WEB": ["CRW"]}, {"CSB": 0, "FSW": 0}),
    "csb": ({"CSB": ["CRW"]}, {"WEB": 0, "FSW": 0}),
}
# an output's level as a function of the pin's value (CRW falls when FSW or WEB or CSB rises)
INVERTING = {("FSW", "CRW"), ("WEB", "CRW"), ("CSB", "CRW")}


def taus():
    n = int(round((TAU_LAST - TAU_FIRST) / TAU_STEP)) + 1
    return [TAU_FIRST + k * TAU_STEP for k in range(n)]


def edges():
    return [FIRST_EDGE + PERIOD * k for k in range(len(taus()))]


def stop_ns():
    return edges()[-1] + PERIOD


def pwl(points, vdd):
    out, last = [], None
    for t, v in points:
        if last is None:
            out.append(f"0 {v * vdd:.3f}")
        elif v != last:
            out.append(f"{t:.3f}n {last * vdd:.3f} {t + EDGE:.3f}n {v * vdd:.3f}")
        last = v
    return " ".join(out)


def deck(corner, temp, vdd, pdk, group, wave):
    pins, fixed = GROUPS[group]
    lv = {p: [(0.0, 0)] for p in INPUTS}
    lv["RSTB"] = [(0.0, 0), (5.0, 1)]
    for p, v in fixed.items():
        lv[p] = [(0.0, v)]
    # two cycles (edges at 20 and 30 ns) with the pins at 0 set the registers before the sweep
    for p in pins:
        lv[p] = [(0.0, 0)]
    for k, (e, tau) in enumerate(zip(edges(), taus())):
        # the pins toggle once a cycle: to 1 in even cycles, to 0 in odd ones; the edge's centre
        # (the buf_2's output crosses VDD/2 about half a source edge after the source starts,
        # plus the buffer's delay, which the deck measures and the analysis takes from the pin)
        for p in pins:
            lv[p].append((e + tau - EDGE / 2, 1 - k % 2))
    L = [f"* setup_hold: wisp_ctrl's input pins, group {group}, {corner} {temp} C {vdd} V "
         "(generated by benches/setup_hold.py)",
         f'.lib "{pdk}/libs.tech/combined/sky130.lib.spice" {corner}',
         f'.include "{pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
         f'.include "{NETLIST}"',
         f".temp {temp}",
         f"vdd VDD 0 {vdd}",
         "vhold HOLD 0 0"]
    # each source through 10 ohm, as a pin's driver has. With reltol at its default (1e-3) the
    # slow corner's run stopped at a clock edge (timestep too small on the clock source's
    # branch, with or without gear, 10 ohm or rshunt); reltol 1e-4 runs through (below)
    for p in INPUTS:
        L.append(f"v{p} {p}_v 0 pwl({pwl(lv[p], vdd)})")
        L.append(f"r{p} {p}_v {p}_s 10")
        L.append(f"xb{p} {p}_s 0 0 VDD VDD {p} sky130_fd_sc_hd__buf_2")
    clk = [(0.0, 0)]
    e = 20.0
    while e < stop_ns():
        clk += [(e - EDGE / 2, 1), (e + PERIOD / 2 - EDGE / 2, 0)]
        e += PERIOD
    L.append(f"vCLK CLK_v 0 pwl({pwl(clk, vdd)})")
    L.append("rCLK CLK_v CLK_s 10")
    L.append("xbCLK CLK_s 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2")
    L.append("xckb CLK 0 0 VDD VDD clki sky130_fd_sc_hd__clkbuf_4")
    L.append("xctrl clki " + " ".join(INPUTS[:5] + INPUTS[5:15]) + " AGED HOLD "
             + " ".join(OUTS) + " VDD 0 wisp_ctrl")
    for o in OUTS:
        L.append(f"c{o} {o} 0 {LOAD[o.rstrip('0123')]}f")
    nodes = ["CLK"] + list(pins) + sorted({o for outs in pins.values() for o in outs})
    L += [".control", "set num_threads=1", "option method=gear", "option reltol=1e-4", "save " + " ".join(nodes),
          f"tran 20p {stop_ns():.1f}n",
          "wrdata " + wave + " " + " ".join(f"v({n})" for n in nodes),
          ".endc", ".end"]
    return "\n".join(L) + "\n", nodes


def crossings(t, v, level):
    """Times at which v crosses level (either way), linearly interpolated."""
    s = np.sign(v - level)
    idx = np.nonzero(s[1:] * s[:-1] < 0)[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def analyse(t, waves, pins, vdd):
    """From the waveforms (name: values, times t in ns) the setup and hold time of each pin
    (ns), as the module's docstring defines them."""
    half = vdd / 2
    clk = crossings(t, waves["CLK"], half)
    clk = clk[np.interp(clk + 0.01, t, waves["CLK"]) > half]           # rising edges only
    res = {}
    for pin, outs in pins.items():
        pin_x = crossings(t, waves[pin], half)
        setup, hold, erratic = -np.inf, -np.inf, 0.0
        for out in outs:
            inv = (pin, out) in INVERTING
            rows = []
            for k, e_src in enumerate(edges()):
                e = clk[np.argmin(np.abs(clk - e_src))]
                if abs(e - e_src) > 1.0:
                    raise ValueError(f"no clock edge near {e_src} ns")
                near = pin_x[np.abs(pin_x - e) < 2.0]
                if len(near) != 1:
                    raise ValueError(f"{pin}: {len(near)} transitions near the edge at {e:.2f} ns")
                tau = near[0] - e
                new = 1 - k % 2
                want = (1 - new) if inv else new
                got = int(np.interp(e + SAMPLE, t, waves[out]) > half)
                ox = crossings(t, waves[out], half)
                ox = ox[(ox > e) & (ox < e + SAMPLE)]
                delay = ox[0] - e if len(ox) else np.nan
                rows.append((tau, got == want, delay, k % 2))
            for parity in (0, 1):
                r = [x for x in rows if x[3] == parity]
                taken = [x[1] for x in r]
                if all(taken) or not any(taken):
                    raise ValueError(f"{pin} -> {out}: taken in {sum(taken)} of {len(r)} cycles; "
                                     "the sweep does not span the threshold")
                # the earliest transition must be taken and the latest not (else the output's
                # polarity is wrong or the sweep misses the threshold); between the first
                # cycle not taken and the last one taken, capture may go either way (seen at
                # ss 85 C on CSB): set-up counts from the first miss, hold from the last take
                if not taken[0] or taken[-1]:
                    raise ValueError(f"{pin} -> {out}: the sweep's first transition is not taken "
                                     f"or its last is ({''.join('1' if x else '0' for x in taken)})")
                first_missed = taken.index(False)
                ref = r[0][2]
                ok = [x[0] for x in r[:first_missed] if x[2] <= PUSHOUT * ref]
                if not ok:
                    raise ValueError(f"{pin} -> {out}: no transition taken within the push-out")
                setup = max(setup, -max(ok))
                later = [x[0] for x in r if x[1]]
                hold = max(hold, max(later) + TAU_STEP)
                erratic = max(erratic, max(later) - r[first_missed][0] + TAU_STEP
                              if max(later) > r[first_missed][0] else 0.0)
        res[pin] = (setup, hold, erratic)
    return res


def main(argv):
    if len(argv) < 4:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    corner, temp, vdd = argv[1], argv[2], float(argv[3])
    groups = argv[4:] or list(GROUPS)
    pdk = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")
    for f in (NETLIST, os.path.join(pdk, "libs.tech/combined/sky130.lib.spice")):
        if not os.path.exists(f):
            print(f"setup_hold: missing {f}", file=sys.stderr)
            return 1
    os.makedirs(OUT, exist_ok=True)
    print(f"setup_hold {corner} {temp} C {vdd} V (wisp_ctrl with the clock buffer, transistors)")
    for group in groups:
        if group not in GROUPS:
            print(f"setup_hold: no group {group}", file=sys.stderr)
            return 2
        base = os.path.join(OUT, f"{corner}_{temp}_{group}")
        text, nodes = deck(corner, temp, vdd, pdk, group, base + ".txt")
        with open(base + ".sp", "w") as f:
            f.write(text)
        if os.path.exists(base + ".txt"):
            os.remove(base + ".txt")
        p = subprocess.run(["ngspice", "-b", base + ".sp"], capture_output=True, text=True, cwd=OUT)
        with open(base + ".log", "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0 or not os.path.exists(base + ".txt"):
            print(f"setup_hold: ngspice exit {p.returncode} (log {base}.log)", file=sys.stderr)
            return 1
        data = np.loadtxt(base + ".txt")
        t = data[:, 0] * 1e9
        waves = {n: data[:, 2 * i + 1] for i, n in enumerate(nodes)}
        try:
            res = analyse(t, waves, GROUPS[group][0], vdd)
        except ValueError as e:
            print(f"setup_hold: {group}: {e}", file=sys.stderr)
            return 1
        for pin, (su, ho, er) in res.items():
            print(f"{pin}_setup_ns = {su:.2f}")
            print(f"{pin}_hold_ns = {ho:.2f}")
            if er > 0:
                print(f"{pin}_erratic_ns = {er:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
