#!/usr/bin/env python3
"""Fits the write-energy model's parameters (model/wisp_energy.sv) from the block runs of the
model bench (model/bench.py writes their measurements to runs.txt).

    python3 model/fit.py runs.txt params.txt

Both files are 'key = value' lines in SI units ('#' starts a comment). A missing key, a
garbled line, a repeated key or a value that is not finite and positive where the equation
needs it stops the fit (FitError, exit 1).

Inputs (runs.txt):
  vdd, vdda                      the corner's supplies (V)
  fit_MODE_e_SUPPLY              energy (J) that SUPPLY delivered over one write of MODE (cr,
                                 fsw) in the fit run (one CR group of the slice,
                                 model/groupslice.py), over the preset write's cycle
                                 (MODE = preset) and over the CR write after it (MODE = lead)
  line_q_upper                   charge (C) into the upper data line's path (data line, mux,
                                 bit line with its 16 cells and 128-row load) from 3VDDA/4 to
                                 VDDA (lines run)
  line_q_full_u, line_q_full_l   charge (C) into the upper and lower bit's path from 0 to VDDA
  sw_i_top, sw_v_top, sw_i_link, sw_v_link, sw_i_bot, sw_v_bot
                                 current (A) through each CR chain switch at the voltage (V)
                                 across it, window open (switch run)
  cell_vwr_upper, cell_vwr_lower line differential (V) that flips a lone cell, centred on each
                                 level's midpoint, word line at VDD (cell run)
  leak_vsb_K, leak_i_K           a cell's leakage from VDDA (A, the mean of a lone cell of each
                                 level) at source bias VSB (V),
                                 K = 0, 1, ... (at least 3 points)

A word is two CR groups (stack A and stack B write the same data in the bench's sequence):
  E_word(supply) = M(supply) x E_run(supply),  M = 2 for a group's supplies (vddk, vddak,
  vddal, vddap, vdda), 1 for the shared ones (vddp, vddw, vddg, vddas).

Parameters (params.txt), each by its equation:
  c_bl          = (line_q_full_u + line_q_full_l) / 2 / VDDA
                  bit-line capacitance: one line's path, bit line, mux and data-line share
  c_bl_upper    = line_q_upper / (VDDA / 4)
                  the same path over the upper level's top quarter, where the CR chain's top
                  switch charges it (junctions are voltage-dependent)
  r_sw          = sw_v_top / sw_i_top      the top switch (PMOS from VDDAL), the chain's
                  slowest; r_link = sw_v_link / sw_i_link; r_bot = sw_v_bot / sw_i_bot
  v_write_upper = cell_vwr_upper, v_write_lower = cell_vwr_lower   write threshold (V)
  leak_i0, leak_v  least squares of ln(leak_i) = ln(leak_i0) - VSB / leak_v   (A per cell, V)
  c_CLASS_MODE  = E_word(class's supply, MODE) / (V_s x dV_s), with V_s the class's supply
                  and dV_s its nets' swing (full swing: dV_s = V_s) for the classes
                      rails      vdda   VDDA   cells, floating column rails, wells
                      gates      vddk   VDD    CR group logic: switch gates, EQ, EV, COLF,
                                               and in full-swing writes the write drivers
                      boot       vddak  VDDA   column power gates, equaliser gate GK and kick
                      phases     vddp   VDD    wisp_phases: window, WLEN, HOLD, PCH, ACC, TO
                      wordline   vddw   VDD    row decoder, word drivers, CR write wordline
                      wordline_a vddas  VDDA   the wordline rail's VDDA (full-swing writes'
                                               wordline), string wells, bias
                      mux        vddg   VDD    mux selects, precharge gate drivers, string
                                               switch drivers
                  The class 'lines' (vddal in CR writes, vddap in full-swing writes) is
                  charged from c_bl and c_bl_upper, with its swing fitted in each mode:
  dv_lines_cr   = E_word(lines, cr) / (N_STACKS x VDDA x c_bl_upper)
                  how far each stack's top line rises from VDDAL in a CR write (VDDA/4 if
                  the equalisers left each pair at its level's midpoint)
  dv_lines_fsw  = E_word(lines, fsw) / (N_BITS x VDDA x c_bl)
                  how far the precharge restores each bit's discharged line (about VDDA)
  e_preset      = sum_s E_word(s, preset) + E(vddar, preset) - E_cr_word(fit)
                  the preset write's cycle (every counted supply and the string) less one CR
                  write as the fit run gives it (J)
  e_tail_CLASS  = E_word(class, lead) - E_word(class, cr)
                  the preset's tail: what the first CR write after a preset costs over a CR
                  write, per class (J): ALL falls in its cycle and the other column addresses'
                  mux selects and the phases' preset steps settle
The model (model/wisp_energy.sv) then gives, per word:
  CR:   E = N_STACKS x VDDA x c_bl_upper x dv_lines_cr + sum_k c_k_cr x V_k^2
  FSW:  E = N_BITS x VDDA x c_bl x dv_lines_fsw        + sum_k c_k_fsw x V_k^2
        + sum_k e_tail_k on the first CR write after a preset
  bit lines alone (the listed miss, R14): the first term only
"""
import math
import sys

MODES = ("cr", "fsw")
GROUP_SUPPLIES = ("vddk", "vddak", "vddal", "vddap", "vdda")
SHARED_SUPPLIES = ("vddp", "vddw", "vddg", "vddas")
SUPPLIES = GROUP_SUPPLIES + SHARED_SUPPLIES
# class -> (supply, supply voltage key); 'lines' is charged from c_bl
FITTED = {"rails": ("vdda", "vdda"), "gates": ("vddk", "vdd"), "boot": ("vddak", "vdda"),
          "phases": ("vddp", "vdd"), "wordline": ("vddw", "vdd"),
          "wordline_a": ("vddas", "vdda"), "mux": ("vddg", "vdd")}
CLASSES = ("lines",) + tuple(FITTED)
N_STACKS = 2       # stacks a word (A: bits 0 over 1, B: bits 2 over 3)
N_BITS = 4


class FitError(Exception):
    pass


def read_kv(path):
    """key = value lines into a dict of floats; FitError on a missing file, a garbled line, a
    repeated key or a value that is not a finite number."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FitError(f"cannot read {path}: {e}") from None
    out = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip() or len(parts[0].split()) != 1:
            raise FitError(f"{path}:{n}: garbled line: {raw!r}")
        key = parts[0].strip()
        try:
            v = float(parts[1])
        except ValueError:
            raise FitError(f"{path}:{n}: garbled value: {raw!r}") from None
        if not math.isfinite(v):
            raise FitError(f"{path}:{n}: value not finite: {raw!r}")
        if key in out:
            raise FitError(f"{path}:{n}: key {key} given twice")
        out[key] = v
    return out


def write_kv(path, values, title):
    with open(path, "w") as f:
        f.write(f"# {title}\n")
        for k, v in values.items():
            f.write(f"{k} = {v:.9g}\n")


def _get(runs, key):
    if key not in runs:
        raise FitError(f"missing input {key}")
    return runs[key]


def _pos(runs, key):
    v = _get(runs, key)
    if not v > 0:
        raise FitError(f"input {key} = {v} is not positive")
    return v


def word_energy(per_supply):
    """E_word(s) = M(s) x E_run(s) for the counted supplies (J)."""
    out = {}
    for s in SUPPLIES:
        if s not in per_supply:
            raise FitError(f"no energy of supply {s}")
        out[s] = per_supply[s] * (2 if s in GROUP_SUPPLIES else 1)
    return out


def class_energy(word, cls, mode):
    """A class's share of a word's energy (J) as the supplies give it (the transistors' split)."""
    if cls == "lines":
        return word["vddal"] + word["vddap"]
    if cls not in FITTED:
        raise FitError(f"unknown class {cls}")
    return word[FITTED[cls][0]]


def fit(runs):
    vdd = _pos(runs, "vdd")
    vdda = _pos(runs, "vdda")
    volts = {"vdd": vdd, "vdda": vdda}
    p = {"vdd": vdd, "vdda": vdda}
    # bit-line capacitance
    p["c_bl"] = (_pos(runs, "line_q_full_u") + _pos(runs, "line_q_full_l")) / 2.0 / vdda
    p["c_bl_upper"] = _pos(runs, "line_q_upper") / (vdda / 4.0)
    # switch resistance
    for name, key in (("r_sw", "top"), ("r_link", "link"), ("r_bot", "bot")):
        p[name] = _pos(runs, f"sw_v_{key}") / _pos(runs, f"sw_i_{key}")
    # write threshold
    # signed: a level whose midpoint alone upsets the cell has a threshold at or below 0
    p["v_write_upper"] = _get(runs, "cell_vwr_upper")
    p["v_write_lower"] = _get(runs, "cell_vwr_lower")
    # leakage against source bias
    pts = []
    k = 0
    while f"leak_vsb_{k}" in runs or f"leak_i_{k}" in runs:
        vsb = _get(runs, f"leak_vsb_{k}")
        i = _pos(runs, f"leak_i_{k}")
        pts.append((vsb, math.log(i)))
        k += 1
    if len(pts) < 3:
        raise FitError(f"{len(pts)} leakage points, at least 3 needed")
    n = len(pts)
    mx = sum(x for x, _ in pts) / n
    my = sum(y for _, y in pts) / n
    sxx = sum((x - mx) ** 2 for x, _ in pts)
    if sxx <= 0:
        raise FitError("the leakage points share one source bias")
    slope = sum((x - mx) * (y - my) for x, y in pts) / sxx
    if not slope < 0:
        raise FitError(f"leakage does not fall with source bias (slope {slope:.3g} per V)")
    p["leak_v"] = -1.0 / slope
    p["leak_i0"] = math.exp(my - slope * mx)
    cr_word = word_energy({s: _get(runs, f"fit_cr_e_{s}") for s in SUPPLIES})
    # per-class capacitance in each mode, from the fit run's single writes
    for mode in MODES:
        word = word_energy({s: _get(runs, f"fit_{mode}_e_{s}") for s in SUPPLIES})
        e_lines = class_energy(word, "lines", mode)
        if not e_lines > 0:
            raise FitError(f"the lines drew {e_lines:.3g} J in the {mode} write")
        if mode == "cr":
            p["dv_lines_cr"] = e_lines / (N_STACKS * vdda * p["c_bl_upper"])
        else:
            p["dv_lines_fsw"] = e_lines / (N_BITS * vdda * p["c_bl"])
        for cls, (sup, vkey) in FITTED.items():
            v = volts[vkey]
            p[f"c_{cls}_{mode}"] = word[sup] / (v * v)
    # the preset's tail, per class: the first CR write after the preset less a CR write
    lead = word_energy({s: _get(runs, f"fit_lead_e_{s}") for s in SUPPLIES})
    for cls in CLASSES:
        p[f"e_tail_{cls}"] = class_energy(lead, cls, "cr") - class_energy(cr_word, cls, "cr")
    # preset energy: the preset write's cycle less one CR write
    pres = word_energy({s: _get(runs, f"fit_preset_e_{s}") for s in SUPPLIES})
    p["e_preset"] = sum(pres.values()) + _get(runs, "fit_preset_e_vddar") - sum(cr_word.values())
    return p


def model_energy(p, mode, classes=CLASSES):
    """The model's equations in Python (for the tests; model/wisp_energy.sv is the model):
    energy per word (J) of MODE, summed over `classes`."""
    vdd, vdda = p["vdd"], p["vdda"]
    volts = {"vdd": vdd, "vdda": vdda}
    e = 0.0
    for cls in classes:
        if cls == "lines":
            if mode == "cr":
                e += N_STACKS * vdda * p["c_bl_upper"] * p["dv_lines_cr"]
            else:
                e += N_BITS * vdda * p["c_bl"] * p["dv_lines_fsw"]
        else:
            v = volts[FITTED[cls][1]]
            e += p[f"c_{cls}_{mode}"] * v * v
    return e


def main(argv):
    if len(argv) != 3:
        print("usage: fit.py runs.txt params.txt", file=sys.stderr)
        return 2
    try:
        params = fit(read_kv(argv[1]))
    except FitError as e:
        print(f"fit: {e}", file=sys.stderr)
        return 1
    write_kv(argv[2], params, f"model/fit.py {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
