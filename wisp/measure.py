"""Measurements on the waveforms that wisp's benches write with ngspice.

A bench saves vectors with `write FILE.raw v(...) i(...)` (binary raw, or ASCII raw after
`set filetype=ascii`); its post script reads them here and prints figures as `name = value`.

Every function raises MeasureError (a ValueError) when it cannot give a true answer: a file
that is truncated or garbled, a vector that is missing, NaN in the data, arrays of unequal
length, a window outside the data, an edge that never comes. A missing file raises
FileNotFoundError. Nothing returns 0 or an old value in place of a failed measurement.

Sign convention (ngspice): a voltage source's current is positive when it flows into the
source's + terminal, so a supply that delivers power shows a negative current, and the energy
it delivers is the integral of -v*i.

Command line (prints `name = value`):
    python3 -m wisp.measure list FILE.raw
    python3 -m wisp.measure energy FILE.raw --supply vdda [--supply vdd] --window T0 T1
    python3 -m wisp.measure access FILE.raw --clk clk --dout dout --after T [--clk-edge fall]
"""

import argparse
import sys

import numpy as np

__all__ = [
    "MeasureError", "Waves", "read_raw", "energy", "energy_by_supply", "crossings",
    "first_crossing", "access", "accesses", "worst", "worst_access", "sample", "bit_errors",
    "write_ratio_pct", "burst_figures",
]


class MeasureError(ValueError):
    """A measurement that cannot be made, or input that cannot be trusted."""


# ---------------------------------------------------------------------------- raw files

class Waves(dict):
    """Vectors of one plot by lower-case name as ngspice writes them ('time', 'v(q)',
    'i(vdd)'); also found as 'q' for v(q) and 'vdd#branch' for i(vdd). A missing name
    raises MeasureError."""

    plotname = ""

    def key(self, name):
        n = name.strip().lower()
        for k in (n, "v(%s)" % n, "i(%s)" % n[:-len("#branch")] if n.endswith("#branch") else None):
            if k is not None and dict.__contains__(self, k):
                return k
        raise MeasureError("no vector %r in the plot (have: %s)" % (name, ", ".join(self)))

    def __getitem__(self, name):
        return dict.__getitem__(self, self.key(name))

    def __contains__(self, name):
        try:
            self.key(name)
        except MeasureError:
            return False
        return True


def _header(buf, pos):
    """Read one plot's header from pos; return (fields, variables, kind, pos after it)."""
    fields, variables = {}, []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise MeasureError("raw file ends inside a header")
        line = buf[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.strip() in ("Binary:", "Values:"):
            return fields, variables, line.strip()[:-1].lower(), pos
        if line.startswith(("\t", " ")) and "Variables" in fields:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasureError("garbled variable line %r" % line)
            variables.append((parts[1].lower(), parts[2].lower()))
            continue
        if ":" not in line:
            raise MeasureError("garbled header line %r" % line)
        key, value = line.split(":", 1)
        fields[key.strip()] = value.strip()


def _int_field(fields, key):
    try:
        n = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError("raw header has no valid %r" % key) from None
    return n


def _plots(buf):
    """Every plot in the file: a list of (fields, names, data as array [npoints, nvars])."""
    plots, pos = [], 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        fields, variables, kind, pos = _header(buf, pos)
        if "Title" not in fields or "Plotname" not in fields:
            raise MeasureError("raw header lacks Title or Plotname")
        nvars, npoints = _int_field(fields, "No. Variables"), _int_field(fields, "No. Points")
        if nvars < 1 or len(variables) != nvars:
            raise MeasureError("raw header lists %d variables, says %d" % (len(variables), nvars))
        if npoints < 1:
            raise MeasureError("raw plot %r has no points" % fields["Plotname"])
        flags = fields.get("Flags", "real").lower().split()
        if "complex" in flags:
            raise MeasureError("complex plot %r: only real (transient) data is read" % fields["Plotname"])
        if kind == "binary":
            size = 8 * nvars * npoints
            if pos + size > len(buf):
                raise MeasureError("raw file truncated: %d data bytes of %d"
                                   % (len(buf) - pos, size))
            data = np.frombuffer(buf, dtype="<f8", count=nvars * npoints, offset=pos)
            data = data.reshape(npoints, nvars).copy()
            pos += size
        else:
            data, pos = _ascii_values(buf, pos, nvars, npoints)
        plots.append((fields, [v[0] for v in variables], data))
    if not plots:
        raise MeasureError("raw file holds no plot")
    return plots


def _ascii_values(buf, pos, nvars, npoints):
    """Parse npoints blocks of 'index value' then nvars - 1 lines of 'value'."""
    # the values end where the next plot's header starts (a line beginning with 'Title:')
    nxt = buf.find(b"\nTitle:", pos)
    stop = len(buf) if nxt < 0 else nxt + 1
    tokens = buf[pos:stop].split()
    if len(tokens) != npoints * (nvars + 1):
        raise MeasureError("ASCII raw values: %d numbers where %d points of %d variables need %d"
                           % (len(tokens), npoints, nvars, npoints * (nvars + 1)))
    try:
        table = np.array([float(x) for x in tokens]).reshape(npoints, nvars + 1)
    except ValueError as e:
        raise MeasureError("garbled ASCII raw value: %s" % e) from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise MeasureError("ASCII raw point indices are not 0..%d in order" % (npoints - 1))
    return table[:, 1:].copy(), stop


def read_raw(path, names=None, plot="Transient"):
    """Read an ngspice raw file (binary or ASCII) into a Waves dict of numpy arrays.

    The plot whose name starts with `plot` ('Transient' by default) is taken; none, or more
    than one, raises. `names` lists the vectors the caller needs: a missing one raises.
    Data with NaN or infinity, or a time axis that runs backwards, raises."""
    with open(path, "rb") as f:
        buf = f.read()
    if not buf.startswith(b"Title:"):
        raise MeasureError("%s is not an ngspice raw file (no 'Title:' first)" % path)
    chosen = [p for p in _plots(buf) if p[0]["Plotname"].startswith(plot)]
    if len(chosen) != 1:
        raise MeasureError("%s has %d plots named %r...; one is needed" % (path, len(chosen), plot))
    fields, vnames, data = chosen[0]
    if not np.all(np.isfinite(data)):
        bad = sorted({vnames[j] for j in np.nonzero(~np.isfinite(data))[1]})
        raise MeasureError("%s: NaN or infinite values in %s" % (path, ", ".join(bad)))
    waves = Waves()
    waves.plotname = fields["Plotname"]
    for j, name in enumerate(vnames):
        waves.setdefault(name, data[:, j])
    if "time" in waves and np.any(np.diff(waves["time"]) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    for name in names or ():
        waves.key(name)
    return waves


# ---------------------------------------------------------------------------- checks

def _series(t, *vs):
    """Float arrays of equal length, finite, with a time axis that does not run back."""
    t = np.asarray(t, dtype=float)
    out = [np.asarray(v, dtype=float) for v in vs]
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time axis needs at least two points")
    for v in out:
        if v.shape != t.shape:
            raise MeasureError("unequal lengths: %d time points, %d values" % (t.size, v.size))
    for a in [t] + out:
        if not np.all(np.isfinite(a)):
            raise MeasureError("NaN or infinite value in the data")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return [t] + out


# ---------------------------------------------------------------------------- energy

def _integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], y interpolated linearly at both ends."""
    if not t1 > t0:
        raise MeasureError("empty window: t1 %g <= t0 %g" % (t1, t0))
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("window [%g, %g] outside the data [%g, %g]" % (t0, t1, t[0], t[-1]))
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def energy(t, v, i, t0, t1):
    """Energy in joules that a supply delivers over [t0, t1]: integral of -v*i dt, with v
    the source's voltage and i its ngspice branch current (negative when it delivers)."""
    t, v, i = _series(t, v, i)
    return _integral(t, -v * i, t0, t1)


def energy_by_supply(waves, supplies, t0, t1):
    """Energy of each supply over [t0, t1], as {name: joules}. `supplies` lists source
    names whose + node has the same name (v(NAME), i(NAME)), or maps a name to the pair
    (voltage vector, current vector)."""
    if not supplies:
        raise MeasureError("no supply named")
    pairs = supplies.items() if isinstance(supplies, dict) else \
        ((s, ("v(%s)" % s, "i(%s)" % s)) for s in supplies)
    return {name: energy(waves["time"], waves[vn], waves[iname], t0, t1)
            for name, (vn, iname) in pairs}


# ---------------------------------------------------------------------------- crossings

EDGES = ("rise", "fall", "either")


def crossings(t, v, level, edge="either", t_after=None, t_before=None):
    """Times at which v crosses level, by linear interpolation: 'rise' (from below to at or
    above), 'fall' (from above to at or below) or 'either'; only those at or after t_after
    and at or before t_before. An array, possibly empty."""
    if edge not in EDGES:
        raise MeasureError("edge must be one of %s, not %r" % (EDGES, edge))
    t, v = _series(t, v)
    a, b = v[:-1], v[1:]
    up = (a < level) & (b >= level)
    down = (a > level) & (b <= level)
    k = np.nonzero({"rise": up, "fall": down, "either": up | down}[edge])[0]
    tc = t[k] + (level - a[k]) / (b[k] - a[k]) * (t[k + 1] - t[k])
    if t_after is not None:
        tc = tc[tc >= t_after]
    if t_before is not None:
        tc = tc[tc <= t_before]
    return tc


def first_crossing(t, v, level, edge="either", t_after=None, t_before=None):
    """The first crossing as crossings() finds it; MeasureError when there is none."""
    tc = crossings(t, v, level, edge, t_after, t_before)
    if tc.size == 0:
        raise MeasureError("no %s crossing of %g after %s before %s"
                           % (edge, level, t_after, t_before))
    return float(tc[0])


def _mid(v):
    lo, hi = float(np.min(v)), float(np.max(v))
    if not hi > lo:
        raise MeasureError("a signal with no swing has no 50% level")
    return 0.5 * (lo + hi)


def _levels(clk, dout, level):
    if level is None:
        return _mid(clk), _mid(dout)
    if np.ndim(level) == 0:
        return float(level), float(level)
    if len(level) != 2:
        raise MeasureError("level is one number or a (clock, data) pair")
    return float(level[0]), float(level[1])


def access(t, clk, dout, clk_edge="rise", dout_edge="either", level=None, t_after=None):
    """Delay from the first clock edge at or after t_after to the data output's first
    crossing after it, both at their level: `level` is one level for both, a (clock, data)
    pair, or None for the middle of each signal's swing over the record (50%). The data
    crossing must come before the next clock edge of the same kind (else it belongs to
    another cycle, and MeasureError is raised)."""
    t, clk, dout = _series(t, clk, dout)
    lclk, ldout = _levels(clk, dout, level)
    tc = first_crossing(t, clk, lclk, clk_edge, t_after)
    later = crossings(t, clk, lclk, clk_edge, t_after=tc)
    t_next = float(later[later > tc][0]) if np.any(later > tc) else None
    td = crossings(t, dout, ldout, dout_edge, t_after=tc, t_before=t_next)
    td = td[td > tc]
    if td.size == 0:
        raise MeasureError("no %s data crossing of %g between the clock edge at %g and %s"
                           % (dout_edge, ldout, tc, "the next at %g" % t_next if t_next else "the end"))
    return float(td[0] - tc)


def accesses(t, clk, dout, t_afters, clk_edge="rise", dout_edge="either", level=None):
    """access() of several reads, one for each t_after; a list of seconds."""
    if len(t_afters) == 0:
        raise MeasureError("no read named")
    return [access(t, clk, dout, clk_edge, dout_edge, level, ta) for ta in t_afters]


def worst(values):
    """(largest value, its index); MeasureError for no values or a NaN."""
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(a)):
        raise MeasureError("NaN or infinite value among the values")
    k = int(np.argmax(a))
    return float(a[k]), k


def worst_access(t, clk, dout, t_afters, clk_edge="rise", dout_edge="either", level=None):
    """The longest access over several reads (one for each t_after), with its index."""
    return worst(accesses(t, clk, dout, t_afters, clk_edge, dout_edge, level))


# ---------------------------------------------------------------------------- bits

def sample(t, v, times, vth, margin=0.0):
    """Bits read from v at each of `times` (linear interpolation): 1 above vth, 0 below.
    A value within `margin` of vth is neither and reads as -1, which bit_errors() counts
    as an error. A time outside the data raises."""
    t, v = _series(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise MeasureError("no sampling time")
    if np.any(times < t[0]) or np.any(times > t[-1]) or not np.all(np.isfinite(times)):
        raise MeasureError("sampling time outside the data [%g, %g]" % (t[0], t[-1]))
    x = np.interp(times, t, v)
    bits = (x > vth).astype(int)
    bits[np.abs(x - vth) < margin] = -1
    return bits


def _bits(b, what):
    if isinstance(b, str):
        b = [c for c in b if not c.isspace()]
        if any(c not in "01" for c in b):
            raise MeasureError("%s bits must be 0 or 1: %r" % (what, "".join(b)))
        return np.array([int(c) for c in b])
    a = np.asarray(b)
    if a.ndim != 1:
        raise MeasureError("%s bits must be one sequence" % what)
    return a.astype(int)


def differentials_at(t, strobe, pairs, bits, level, t_after, t_before):
    """Each pair's differential v(p) - v(n) where the strobe first rises through level in
    (t_after, t_before), signed towards its expected bit (positive when it favours the bit).
    pairs: [(v_p, v_n), ...]; bits: the expected bit of each pair. MeasureError when the
    strobe does not rise there."""
    ts = first_crossing(t, strobe, level, "rise", t_after=t_after, t_before=t_before)
    out = []
    for (vp, vn), bit in zip(pairs, bits):
        dd = float(np.interp(ts, t, vp) - np.interp(ts, t, vn))
        out.append(dd if bit else -dd)
    return out


def bit_errors(expected, got):
    """Number of positions at which got differs from expected (a -1 in got, a bit that
    read as neither, is an error). Sequences or '0101' strings of equal length."""
    e, g = _bits(expected, "expected"), _bits(got, "read")
    if e.size != g.size:
        raise MeasureError("%d expected bits against %d read" % (e.size, g.size))
    if e.size == 0:
        raise MeasureError("no bits to compare")
    if np.any((e != 0) & (e != 1)):
        raise MeasureError("expected bits must be 0 or 1")
    if np.any((g != 0) & (g != 1) & (g != -1)):
        raise MeasureError("read bits must be 0, 1 or -1")
    return int(np.count_nonzero(e != g))


# ---------------------------------------------------------------------------- write energy

def _finite_positive(**kw):
    for k, v in kw.items():
        if not np.isfinite(v):
            raise MeasureError("%s is not finite: %r" % (k, v))
        if v < 0:
            raise MeasureError("%s is negative: %r" % (k, v))


def write_ratio_pct(s_cr, k, s_fsw, f):
    """Write energy ratio in percent, (S_cr + K) / (S_fsw + F): S is what the shared supplies
    deliver in each mode, K what the mode supplies deliver in charge-recycling writes, F in
    full-swing writes (per word, any one unit)."""
    _finite_positive(s_cr=s_cr, k=k, s_fsw=s_fsw, f=f)
    den = s_fsw + f
    if den <= 0:
        raise MeasureError("full-swing write energy is not positive")
    return 100.0 * (s_cr + k) / den


def burst_figures(preset, restore, e_cr, e_fsw, n):
    """(break-even burst length, percent for a burst of n): a burst of n CR writes costs
    preset + restore + n e_cr against n e_fsw full-swing writes. The break-even length is
    (preset + restore) / (e_fsw - e_cr); a CR write that costs no less than a full-swing one
    never breaks even (MeasureError)."""
    _finite_positive(preset=preset, restore=restore, e_cr=e_cr, e_fsw=e_fsw)
    if n < 1:
        raise MeasureError("burst length must be at least 1")
    if e_fsw <= 0:
        raise MeasureError("full-swing write energy is not positive")
    if e_fsw <= e_cr:
        raise MeasureError("a CR write (%g) costs no less than a full-swing one (%g)" % (e_cr, e_fsw))
    return (preset + restore) / (e_fsw - e_cr), 100.0 * (n * e_cr + preset + restore) / (n * e_fsw)


# ---------------------------------------------------------------------------- command line

def _fmt(x):
    return "%.6g" % x


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m wisp.measure", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("list", help="the vectors of the transient plot")
    p.add_argument("raw")
    p = sub.add_parser("energy", help="energy of supplies over a window, in pJ")
    p.add_argument("raw")
    p.add_argument("--supply", action="append", required=True,
                   help="source name; its + node has the same name")
    p.add_argument("--window", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    p = sub.add_parser("access", help="clock-to-data delay, in ns")
    p.add_argument("raw")
    p.add_argument("--clk", required=True)
    p.add_argument("--dout", required=True)
    p.add_argument("--after", type=float, action="append", required=True,
                   help="time before the clock edge of a read (repeat for several reads)")
    p.add_argument("--clk-edge", choices=EDGES, default="rise")
    p.add_argument("--dout-edge", choices=EDGES, default="either")
    p.add_argument("--level", type=float, default=None, help="default: 50%% of each swing")
    a = ap.parse_args(argv)
    try:
        w = read_raw(a.raw)
        if a.cmd == "list":
            for name, v in w.items():
                print("%s = %d" % (name, v.size))
        elif a.cmd == "energy":
            e = energy_by_supply(w, a.supply, *a.window)
            for name, x in e.items():
                print("energy_%s_pj = %s" % (name, _fmt(x * 1e12)))
        else:
            ts = accesses(w["time"], w[a.clk], w[a.dout], a.after, a.clk_edge, a.dout_edge, a.level)
            for k, x in enumerate(ts):
                print("t_access_%d_ns = %s" % (k, _fmt(x * 1e9)))
            x, k = worst(ts)
            print("t_access_ns = %s" % _fmt(x * 1e9))
            print("t_access_worst_read = %d" % k)
    except (MeasureError, OSError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
