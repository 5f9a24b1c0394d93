#!/usr/bin/env python3
"""Pin stimulus for the whole-macro benches, and the reads they expect.

A sequence is a list of operations, one a clock cycle (50 MHz, CLK high then low for 10 ns):
  ("RST",)          RSTB low across the cycle's rising edge, no access
  ("I",)            idle (CSB high)
  ("W", r, c, d)    charge-recycling write of word (r, c), data d (DIN3..0)
  ("WA", r, c, d)   charge-recycling write that finds AGED high at its rising edge (a preset
                    inside CR mode); only sequences for a netlist with the AGED pin
  ("F", r, c, d)    full-swing write (FSW high)
  ("R", r, c)       read of word (r, c)
  ("STOP", ns)      CLK held low for ns more after the last cycle's falling edge
  ("SLEEP", cycles) SLEEP high for that many idle cycles
Inputs change 8 ns before the rising edge that takes them (2 ns after the falling edge), so
setup is 8 ns and hold 12 ns. Each pin is driven from a PWL source of 0 V / {vdd} with 150 ps
edges through a sky130_fd_sc_hd__buf_2, as a neighbouring block's register would drive it.
For a bench in SOURCE_R the PWL source has that output resistance and is written in its
Norton form (a PWL current source of level/R beside R), so that the deck has no source branch
current for ngspice to solve (design notes, 'Options and maximum step').

`python3 benches/stimulus.py NAME...` writes benches/stim/NAME.spice (the sources, for a deck
to .include) and benches/stim/NAME.expect (one line a read: sample time in ns, the word, the
data it must read or '-' when unknown, a case label). These files are generated: edit the
sequences here and run `make stimuli`. Each read's data is taken by the DOUT flip-flops at the
next rising edge of CLK; the post scripts sample their outputs 1.5 ns after it.
"""
import pathlib
import sys

T = 20.0           # clock period, ns
T0 = 10.0          # first rising edge
EDGE = 0.15        # source edge, ns
SETUP = 8.0        # inputs change this long before the rising edge that takes them
SAMPLE = 1.5       # the DOUT flip-flops' outputs are read this long after the next edge

PINS = ["clk", "csb", "web", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3",
        "fsw", "sleep", "rstb", "t0", "t1", "t2"]

HERE = pathlib.Path(__file__).resolve().parent


def checkerboard(r):
    """Data of row r in the checkerboard: neighbouring cells differ along rows and columns."""
    return 0b0101 if r % 2 == 0 else 0b1010


def sequence(ops, trim=0, r_src=None):
    """Sources and expected reads for ops; returns (spice text, expect text, stop time ns).
    r_src: the pin sources' output resistance (ohm) in Norton form, or None for ideal sources."""
    pins = PINS + (["aged"] if any(op[0] == "WA" for op in ops) else [])
    # levels at t = 0: no access, reset released, CLK low
    start = {p: 0 for p in pins}
    start.update(csb=1, rstb=1, web=1, t0=trim & 1, t1=(trim >> 1) & 1, t2=(trim >> 2) & 1)
    levels = {p: [(0.0, start[p])] for p in pins}

    def put(pin, t, v):
        if levels[pin][-1][1] == v:
            return
        if t <= levels[pin][-1][0] + EDGE:
            raise ValueError(f"{pin}: a change at {t} ns does not follow the last one")
        levels[pin].append((t, v))

    clk = [(0.0, 0)]
    mem = {}
    pending = None        # a read waiting for the next rising edge
    expect = []
    t_rise = T0
    for op in ops:
        kind = op[0]
        if kind == "STOP":
            t_rise += op[1]
            continue
        t_in = t_rise - SETUP
        n_cycles = 1
        if kind == "SLEEP":
            put("csb", t_in, 1)
            put("sleep", t_in, 1)
            n_cycles = op[1]
        elif kind == "RST":
            put("csb", t_in, 1)
            put("sleep", t_in, 0)
            put("rstb", t_in, 0)
        elif kind == "I":
            put("csb", t_in, 1)
            put("sleep", t_in, 0)
        elif kind in ("W", "WA", "F", "R"):
            r, c = op[1], op[2]
            addr = r | (c << 4)          # row ADDR[3:0], column address ADDR[5:4]
            put("csb", t_in, 0)
            put("sleep", t_in, 0)
            for k in range(6):
                put(f"a{k}", t_in, (addr >> k) & 1)
            if kind == "R":
                put("web", t_in, 1)
                put("fsw", t_in, 0)
            else:
                put("web", t_in, 0)
                put("fsw", t_in, 1 if kind == "F" else 0)
                for k in range(4):
                    put(f"d{k}", t_in, (op[3] >> k) & 1)
        else:
            raise ValueError(f"unknown operation {op!r}")
        if "aged" in levels:
            # AGED high across this cycle's rising edge only (set up and held as the inputs)
            put("aged", t_in, 1 if kind == "WA" else 0)
        for _ in range(n_cycles):
            if pending is not None:
                expect.append((t_rise + SAMPLE,) + pending)
                pending = None
            clk.append((t_rise, 1))
            clk.append((t_rise + T / 2, 0))
            if kind == "RST":
                put("rstb", t_rise + 2.0, 1)
            t_rise += T
        if kind in ("W", "WA", "F"):
            mem[(op[1], op[2])] = op[3]
        elif kind == "R":
            label = op[3] if len(op) > 3 else "pattern"
            pending = (op[1], op[2], mem.get((op[1], op[2])), label)
    if pending is not None:
        # one more edge to take the last read
        expect.append((t_rise + SAMPLE,) + pending)
        clk.append((t_rise, 1))
        clk.append((t_rise + T / 2, 0))
        t_rise += T
    if levels["sleep"][-1][1]:
        raise ValueError("a sequence must not end asleep")
    t_stop = t_rise - T / 2 + 2.0

    high = "{vdd}" if r_src is None else f"{{vdd/{r_src:g}}}"

    def pwl(points):
        out = []
        for t, v in points:
            prev = out[-1][1] if out else None
            if t == 0.0:
                out.append((0.0, v))
                continue
            out.append((t, prev))
            out.append((t + EDGE, v))
        return " ".join(f"{t:.3f}n {high if v else '0'}" for t, v in out)

    lines = ["* Generated by benches/stimulus.py; edit the sequence there and run `make stimuli`.",
             "* Pin sources, each through a kit buffer (a neighbouring block's output stage)."]
    if r_src is not None:
        lines.append(f"* Each source has {r_src:g} ohm output resistance, in Norton form (level / "
                     f"{r_src:g} ohm beside the resistor),")
        lines.append(f"* so no branch current is left to solve; with the buffer's input (about "
                     f"2.5 fF) it adds {r_src * 2.5e-3:g} ps to the 150 ps edges.")
    levels["clk"] = clk
    for p in pins:
        if r_src is None:
            lines.append(f"vs_{p} s_{p} 0 pwl({pwl(levels[p])})")
        else:
            lines.append(f"is_{p} 0 s_{p} pwl({pwl(levels[p])})")
            lines.append(f"rs_{p} s_{p} 0 {r_src:g}")
        lines.append(f"xb_{p} s_{p} 0 0 vdd vdd {p} sky130_fd_sc_hd__buf_2")
    spice = "\n".join(lines) + "\n"
    ex = ["# Generated by benches/stimulus.py: sample_ns row col expected(or -) label",
          f"# stop_ns {t_stop:.3f}"]
    for t, r, c, d, label in expect:
        ex.append(f"{t:.3f} {r} {c} {'-' if d is None else d} {label}")
    return spice, "\n".join(ex) + "\n", t_stop


CTRL_OUT = ["ra0", "ra1", "ra2", "ra3", "csel0", "csel1", "csel2", "csel3", "xd0", "xd1", "xd2",
            "xd3", "crw", "fsww", "preset", "firstr", "wsel", "tq"]
HELD_AFTER_WRITE = 1.1   # ns after CLK rises: HOLD falls about 0.85 ns after it (tt), the latch follows
HELD = 0.6               # ns: register and open latch
UNHELD = 0.5             # ns: register alone (FIRSTR, WSEL)


def ctrl_sequence(ops):
    """The control's outputs for ops as wisp_ctrl makes them (its definition in
    rtl/wisp_ctrl.sv: row = ADDR[3:0], column address = ADDR[5:4], preset on a CR write after
    anything but a CR write, first read after CR writes, TQ toggling on reads), each changing
    a fixed delay after the rising edge that takes it (typical corner), for benches that drive
    the macro's blocks without the control (benches/core_energy.sp). AGED is 0 except for an
    operation ("WA", r, c, d): a CR write whose AGED input is 1 (a preset inside CR mode).
    Returns (spice text, stop time ns)."""
    st = dict.fromkeys(CTRL_OUT, 0)
    st["csel0"] = 1
    levels = {p: [(0.0, st[p])] for p in CTRL_OUT}
    clk = [(0.0, 0)]
    crmode = 0
    last_write = False
    t_rise = T0
    for op in ops:
        kind = op[0]
        if kind == "STOP":
            t_rise += op[1]
            continue
        if kind not in ("RST", "I", "W", "WA", "F", "R"):
            raise ValueError(f"ctrl_sequence: operation {op!r} not supported")
        aged = kind == "WA"
        if aged:
            kind = "W"
        new = dict(st)
        new.update(crw=0, fsww=0, preset=0, firstr=0)
        if kind in ("W", "F", "R"):
            r, c = op[1], op[2]
            for k in range(4):
                new[f"ra{k}"] = (r >> k) & 1
                new[f"csel{k}"] = 1 if k == c else 0
            if kind in ("W", "F"):
                for k in range(4):
                    new[f"xd{k}"] = (op[3] >> k) & 1
            new["crw"] = 1 if kind == "W" else 0
            new["fsww"] = 1 if kind == "F" else 0
            new["preset"] = 1 if (kind == "W" and (aged or not crmode)) else 0
            new["firstr"] = 1 if (kind in ("R", "F") and crmode) else 0
            if kind == "R":
                new["tq"] = 1 - st["tq"]
            crmode = 1 if kind == "W" else 0
        new["wsel"] = crmode
        dh = HELD_AFTER_WRITE if last_write else HELD
        for p in CTRL_OUT:
            if new[p] != st[p]:
                t = t_rise + (UNHELD if p in ("firstr", "wsel") else dh)
                levels[p].append((t, new[p]))
        st = new
        last_write = kind in ("W", "F")
        clk.append((t_rise, 1))
        clk.append((t_rise + T / 2, 0))
        t_rise += T
    t_stop = t_rise - T / 2 + 2.0

    def pwl(points):
        out = []
        for t, v in points:
            if t == 0.0:
                out.append((0.0, v))
                continue
            out.append((t, out[-1][1]))
            out.append((t + EDGE, v))
        return " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in out)

    lines = ["* Generated by benches/stimulus.py; edit the sequence there and run `make stimuli`.",
             "* CLK and the control's outputs, each through a kit buffer (as the control drives them)."]
    lines.append(f"vs_clk s_clk 0 pwl({pwl(clk)})")
    lines.append("xb_clk s_clk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2")
    for p in CTRL_OUT:
        lines.append(f"vs_{p} s_{p} 0 pwl({pwl(levels[p])})")
        lines.append(f"xb_{p} s_{p} 0 0 vdd vdd {p} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n", t_stop


# ---------------------------------------------------------------- the benches' sequences
def rw_pattern():
    """Checkerboard, then its inverse, on 16 words: row r at column address r // 4, so every
    row and column address is written and each column holds rows of both data; with row =
    ADDR[3:0] each burst walks down a column and moves the mux every fourth write. Each burst
    of CR writes is followed by reads of all 16 words, across column addresses (the first read
    restores every line, R3). Then read/write turns across column addresses (R24): a CR write,
    a read of another column address, a CR write to the first column again (a preset), reads
    of both words; and a write followed by a read of another word of the same row holding the
    opposite data (the next address must not reach the array while the write's wordline is on)."""
    ops = [("RST",), ("I",)]
    words = [(r, r // 4) for r in range(16)]
    for inv in (0, 1):
        for r, c in words:
            ops.append(("W", r, c, checkerboard(r) ^ (0b1111 * inv)))
        for r, c in words:
            ops.append(("R", r, c))
    ops += [("W", 5, 1, 0b0110), ("R", 9, 2, "turn"), ("W", 6, 1, 0b1001), ("R", 5, 1, "turn"),
            ("R", 6, 1, "turn")]
    ops += [("W", 2, 1, 0b0110), ("W", 2, 0, 0b1001), ("R", 2, 1, "same_row"),
            ("W", 9, 3, 0b1100), ("W", 9, 2, 0b0011), ("R", 9, 3, "same_row")]
    return ops


def clock_stop():
    """A whole column written (CR), a write, then CLK held low for 400 ns, then every word of
    the column read back."""
    ops = [("RST",), ("I",)]
    for r in range(16):
        ops.append(("W", r, 1, checkerboard(r)))
    ops.append(("W", 6, 1, 0b0011))
    ops.append(("STOP", 400.0))
    for r in range(16):
        ops.append(("R", r, 1, "after_stop"))
    return ops


# Energy sequences. Words of a burst: rows 1-8 of column address 0 (consecutive addresses, R16),
# data alternating so that every cell of every written word flips in each pass; words of the
# burst whose column address changes every write (printed beside, R16).
BURST = [(r, 0, 0b0101 if r % 2 else 0b1010) for r in range(1, 9)]
BURST_X = [(r, (r - 1) % 4, 0b0011 if r % 2 else 0b1100) for r in range(1, 9)]


def energy_passes(words, tag):
    """One CR pass and one full-swing pass over `words`, each a write 0 (the CR one with its
    preset) and eight writes labelled with the pass (CR: tag, full swing: tag + 'f'), every
    cell flipping; the CR pass is followed by the first read after it (label 'restore' for
    the burst in one column) and a steady read. The words must hold their data on entry."""
    r0, c0 = words[0][0], words[0][1]
    ops = [("R", r0, c0, "steady_" + tag), ("W", 0, c0, 0b1010, tag + "0")]
    ops += [("W", r, c, d ^ 0b1111, tag) for r, c, d in words]
    ops += [("I",), ("R", r0, c0, "restore_" + tag), ("R", r0, c0, "steady2_" + tag)]
    ops += [("F", 0, c0, 0b0101, tag + "f0")]
    ops += [("F", r, c, d, tag + "f") for r, c, d in words]
    ops += [("I",), ("R", r0, c0, "check_" + tag)]
    return ops


def write_energy():
    """The write-energy sequence: the words set by full-swing writes, then for the burst in
    one column and for the burst across column addresses: a read, a CR write with preset
    (write 0), eight CR writes flipping every cell, an idle cycle, the first read after them
    (which restores the lines) and a steady read, then a full-swing write 0 and the same
    eight words written back with full-swing writes, an idle cycle and a read. Windows: from
    the rising edge of write 1 to the edge after write 8 of each pass (eight writes' phases
    and eight restore tails, the first from write 0)."""
    ops = [("RST",), ("I",)]
    ops += [("F", r, c, d) for r, c, d in BURST]
    ops += [("F", r, c, d) for r, c, d in BURST_X if c != 0]
    ops += energy_passes(BURST, "cr")
    ops += energy_passes(BURST_X, "crx")
    return ops


def power():
    """Alternating bursts of eight CR writes and eight reads, twice (32 cycles, the measured
    window), at consecutive addresses (rows of column address 0, as a program's buffer would
    be written). Each write burst follows reads, so it starts with a preset, as it does in the
    steady alternation; each read burst starts with the lines' restore."""
    ops = [("RST",), ("I",)]
    for burst in range(2):
        for k in range(8):
            r = 8 * burst + k
            ops.append(("W", r, 0, checkerboard(r + burst)))
        for k in range(8):
            ops.append(("R", (8 * burst + k + 3) % 16, 0))
    return ops


def read_access():
    """Reads after writes and steady reads, each one moving all four outputs: words hold 0000
    or 1111, and consecutive reads alternate. The first read ('init') sets the outputs from
    their power-up state and is not timed; reads marked 'first' follow a CR write directly
    (the lines' restore comes first), the others are steady reads."""
    return [("RST",), ("I",), ("W", 5, 1, 0b1111), ("W", 15, 3, 0b1111), ("W", 0, 0, 0b0000),
            ("W", 10, 2, 0b0000),
            ("R", 5, 1, "init"), ("R", 0, 0, "steady"), ("R", 15, 3, "steady"),
            ("R", 10, 2, "steady"), ("R", 5, 1, "steady"),
            ("W", 7, 3, 0b0000), ("R", 7, 3, "first"),
            ("W", 12, 0, 0b1111), ("R", 12, 0, "first"),
            ("W", 3, 1, 0b0000), ("R", 3, 1, "first"), ("R", 15, 3, "steady")]


def rw_mismatch():
    """The one-word slice (column address 0 only): two words, checkerboard then inverse,
    each written with CR writes and read back."""
    ops = [("RST",), ("I",)]
    for inv in (0, 1):
        for r in (3, 12):
            ops.append(("W", r, 0, checkerboard(r) ^ (0b1111 * inv)))
        for r in (3, 12):
            ops.append(("R", r, 0))
    return ops


def cell_write():
    """On the one-word slice (column address 0): rows 3-6 written (CR) with alternating data, a
    read (back to read mode), then the measured burst: the same four words written with their
    inverse data (every cell flips, and consecutive writes carry opposite data: the case that
    failed at ss in the first circuit, R6, R19, R20), an idle cycle and reads of the four."""
    init = [(3, 0b1010), (4, 0b0101), (5, 0b1010), (6, 0b0101)]
    ops = [("RST",), ("I",)] + [("W", r, 0, d) for r, d in init] + [("R", 3, 0)]
    ops += [("W", r, 0, d ^ 0b1111, "burst") for r, d in init] + [("I",)]
    ops += [("R", r, 0) for r, _ in init]
    return ops


def core_energy():
    """For benches/core_energy.sp (the one-word slice without its control, column address 0):
    the burst words set by full-swing writes, then the burst's CR and full-swing passes as in
    write_energy (energy_passes), and reads of every word."""
    ops = [("RST",), ("I",)]
    ops += [("F", r, c, d) for r, c, d in BURST]
    ops += energy_passes(BURST, "cr")
    ops += [("R", r, c, "check") for r, c, _ in BURST] + [("I",)]
    return ops


def edges(ops):
    """Rising-edge time (ns) of each operation's cycle, None for a clock stop."""
    out = []
    t_rise = T0
    for op in ops:
        if op[0] == "STOP":
            t_rise += op[1]
            out.append(None)
            continue
        out.append(t_rise)
        t_rise += T * (op[1] if op[0] == "SLEEP" else 1)
    return out





def preset():
    """For benches/preset.sp (wisp_presetslice: the one-word slice with its control, whose AGED
    input is a pin). Four presets, each a CR write whose cycle starts one, in the order the
    bench reads them (PRESET_CASES): after reset (the lines at VDDA from the precharge); after
    a read; right after a full-swing write to another column address (that write leaves one
    line of each pair at 0 V, and its window's hold delays the preset); and aged, right after
    a CR write (the lines parked at their CR levels, restored first, behind the write's hold,
    as in a burst that runs past the age timer; the CR write before it is not a preset, since
    each preset restarts the timer). Column address 1's lines are idle columns in the slice:
    the full-swing write drives them through the mux as it drives cells' lines. The run ends
    with the aged preset's cycle."""
    return [("RST",), ("I",), ("W", 1, 0, 0b0101), ("R", 1, 0), ("W", 0, 0, 0b1010),
            ("F", 3, 1, 0b0110), ("W", 0, 0, 0b0101), ("W", 1, 0, 0b1010), ("WA", 2, 0, 0b1010)]


# the presets of preset(), in order: the CR writes that start one
PRESET_CASES = ("reset", "read", "fsw", "aged")


def phase_gaps():
    """For benches/phase_gaps.sp (the one-word slice without its control): from read mode, a CR
    write with preset and two CR writes in column address 0; the gaps are judged on the second
    write of the burst (row 2) and the equalise before it."""
    return [("RST",), ("I",), ("R", 0, 0), ("W", 1, 0, 0b0101), ("W", 2, 0, 0b1010),
            ("W", 3, 0, 0b0101), ("I",)]


SEQUENCES = {"rw_pattern": rw_pattern, "clock_stop": clock_stop, "write_energy": write_energy,
             "power": power, "read_access": read_access, "rw_mismatch": rw_mismatch,
             "cell_write": cell_write, "preset": preset}
CTRL_SEQUENCES = {"core_energy": core_energy, "phase_gaps": phase_gaps}

# Benches whose pin sources have an output resistance, in Norton form (ohm): rw_pattern, which
# the options table also runs at a 20 ps maximum step, where ngspice cannot solve an ideal
# source's branch current across the zeptosecond step it forces onto a source's corner (design
# notes, 'Options and maximum step'). 10 ohm with a buffer input of about 2.5 fF: 0.025 ps.
SOURCE_R = {"rw_pattern": 10.0}


def main(names):
    out = HERE / "stim"
    out.mkdir(exist_ok=True)
    for name in names:
        if name in CTRL_SEQUENCES:
            ops = CTRL_SEQUENCES[name]()
            spice, _ = ctrl_sequence(ops)
            (out / f"{name}.spice").write_text(spice)
            # the expected reads, with the pins' sequence writer's bookkeeping
            if not any(op[0] == "WA" for op in ops):
                _, expect, _ = sequence(ops)
                (out / f"{name}.expect").write_text(expect)
            continue
        spice, expect, _ = sequence(SEQUENCES[name](), r_src=SOURCE_R.get(name))
        (out / f"{name}.spice").write_text(spice)
        (out / f"{name}.expect").write_text(expect)


if __name__ == "__main__":
    main(sys.argv[1:] or sorted(SEQUENCES) + sorted(CTRL_SEQUENCES))
