"""Sides of the trim path's figures (blocks/trim/bench.py): rows trim_step_min/max,
model_code_err, trim_range (row 3), pw_leak (row 5) and model_pw_leak_ratio, the details and
report table they leave, the ladder's report line and the settling model's slowest time
constant. Every input is written here with its sides unequal, and each figure is run in both
orders of its cells."""
from __future__ import annotations

import re

import numpy as np

from conftest import need_kit
from flow import gates, kit
from flow.figures import Figures, cond_key

from . import holds, spec

BENCH = "blocks/trim/bench.py"


def _bench():
    from blocks.trim import bench
    return bench


def _model(corner="tt", temp=27.0):
    need_kit()
    b = _bench()
    win = b.cell_bench.window(spec())
    taps = np.asarray(b.sizing.ladder(spec(), win)["taps"])
    return win, taps, b.cell_ratios(spec(), str(kit.pdk_dir()), corner, temp, taps)


def _cell(ratio, ref, i_ref, supply, leak, taps):
    """A path reading of one cell whose current is i_ref * ratio (ratio 1 at the reference):
    at the window top its tap supplies `supply` and its body passes `leak`; at every other
    code the body passes a tenth of that or less (so the forward end is the greatest)."""
    ratio = np.asarray(ratio, dtype=float) / ratio[ref]
    n = len(taps)
    return {"i": (i_ref * ratio).tolist(), "ia": [0.0] * (n - 1) + [supply],
            "ib": [leak * 0.1 * k / n for k in range(n - 1)] + [leak], "vb": list(taps)}


def _path(cells, taps):
    r = {"cells": len(cells), "taps": list(taps)}
    for k, c in enumerate(cells):
        for v, x in c.items():
            r[f"{v}{k}"] = x
    return r


def _figures(cells, taps, corner="tt", temp=27.0, sigma=0.02):
    b = _bench()
    F = Figures(spec())
    det = b.path_figures(spec(), {(corner, temp): _path(cells, taps)}, str(kit.pdk_dir()),
                         {cond_key(corner, temp): sigma}, F)
    return F, det


def _value(F, row, corner="tt", temp=27.0):
    v = F.figs[row]["values"].get(cond_key(corner, temp))
    assert v is not None and v == v, (row, F.figs[row])
    return v


def _stretched(m, ref, down, up):
    """The model's curve scaled so that the cell reaches `down` below and `up` above its
    reference code (both fractions): a cell whose sides are unequal by design."""
    r = np.asarray(m, dtype=float) / m[ref]
    lo, hi = 1.0 - r.min(), r.max() - 1.0
    return np.where(r < 1.0, 1.0 - (1.0 - r) * down / lo, 1.0 + (r - 1.0) * up / hi)


@holds(BENCH)
def trim_range_takes_each_cells_weaker_side_and_the_least_cell():
    """Row 3: each cell's range is its weaker side; the row is the least cell's, / sigma.
    A cell 7 % down / 10 % up and one 10 % down / 7 % up each give 7 %; beside a cell of
    9 % / 12 % the least cell's 7 % is the row, in either order of the cells."""
    win, taps, m = _model()
    ref, sigma = win["ref_tap"], 0.02
    a = _cell(_stretched(m, ref, 0.07, 0.10), ref, 32e-6, 1e-11, 1e-12, taps)
    b = _cell(_stretched(m, ref, 0.10, 0.07), ref, 32e-6, 1e-11, 1e-12, taps)
    c = _cell(_stretched(m, ref, 0.12, 0.09), ref, 32e-6, 1e-11, 1e-12, taps)
    for cells, want in (([a], 0.07), ([b], 0.07), ([c], 0.09), ([a, c], 0.07), ([c, a], 0.07),
                        ([b, c], 0.07), ([c, b], 0.07), ([c, c, b], 0.07), ([b, c, c], 0.07)):
        F, det = _figures(cells, taps, sigma=sigma)
        assert abs(_value(F, "trim_range") - want / sigma) < 1e-6, (want, _value(F, "trim_range"))
        for cell, given in zip(det[cond_key("tt", 27.0)]["cells"], cells):
            r = np.asarray(given["i"]) / given["i"][ref]
            assert abs(cell["range"] - min(r.max() - 1.0, 1.0 - r.min())) < 1e-12


@holds(BENCH)
def trim_steps_take_the_least_and_greatest_step_over_cells_and_model():
    """trim_step_min: the least step of any cell over the model's least step; trim_step_max:
    the greatest over the greatest. Cells with one short step and one long step at different
    codes, in both orders."""
    win, taps, m = _model()
    ref = win["ref_tap"]
    ms = np.diff(m)

    def bent(k, f):       # the model with step k scaled by f, the rest as the model
        r = np.concatenate([[0.0], np.cumsum(np.where(np.arange(ms.size) == k, ms * f, ms))]) + m[0]
        return r / r[ref]
    short = _cell(bent(3, 0.5), ref, 32e-6, 1e-11, 1e-12, taps)
    long_ = _cell(bent(11, 1.8), ref, 32e-6, 1e-11, 1e-12, taps)
    for cells in ([short, long_], [long_, short]):
        F, det = _figures(cells, taps)
        steps = [np.diff(np.asarray(c["i"]) / c["i"][ref]) for c in cells]
        want_min = sorted(float(s) for st in steps for s in st)[0] / sorted(ms)[0]
        want_max = sorted(float(s) for st in steps for s in st)[-1] / sorted(ms)[-1]
        assert abs(_value(F, "trim_step_min") - want_min) < 1e-9, (_value(F, "trim_step_min"), want_min)
        assert abs(_value(F, "trim_step_max") - want_max) < 1e-9, (_value(F, "trim_step_max"), want_max)
        assert want_min < 1.0 < want_max
        # the details name each cell's worst step and worst code
        for c, d in zip(cells, det[cond_key("tt", 27.0)]["cells"]):
            serr = np.abs(np.asarray(d["step_err"]))
            err = np.abs(np.asarray(d["code_err"]))
            assert serr[d["worst_step"]] == sorted(serr)[-1] and sorted(serr)[-1] > sorted(serr)[0]
            assert err[d["worst_code"]] == sorted(err)[-1] and sorted(err)[-1] > sorted(err)[0]


@holds(BENCH)
def model_code_err_takes_the_worst_code_of_the_worst_cell():
    win, taps, m = _model()
    ref = win["ref_tap"]
    spacing = float(np.mean(np.diff(m)))
    r1 = np.array(m / m[ref])
    r1[2] += 0.3 * spacing                  # cell A: 0.3 spacing off at code 2
    r2 = np.array(m / m[ref])
    r2[13] -= 0.6 * spacing                 # cell B: 0.6 spacing off at code 13
    a = _cell(r1, ref, 32e-6, 1e-11, 1e-12, taps)
    b = _cell(r2, ref, 32e-6, 1e-11, 1e-12, taps)
    for cells in ([a, b], [b, a]):
        F, _ = _figures(cells, taps)
        assert abs(_value(F, "model_code_err") - 0.6) < 1e-6, _value(F, "model_code_err")


@holds(BENCH)
def pw_leak_takes_the_greatest_p_well_current_at_the_forward_end():
    """Row 5: the greatest current any cell's p-well passes at the code where it sits highest
    (its magnitude); not the tap's supply, set here 5x the other way."""
    win, taps, m = _model("ff", 85.0)
    ref = win["ref_tap"]
    for leaks, want in (((1e-11, 3e-11), 3e-11), ((3e-11, 1e-11), 3e-11), ((-3e-11, 1e-11), 3e-11),
                        ((1e-11, -3e-11, 2e-11), 3e-11)):
        cells = [_cell(m / m[ref], ref, 32e-6, 5 * (4e-11 - abs(x)), x, taps) for x in leaks]
        F, det = _figures(cells, taps, "ff", 85.0)
        assert abs(_value(F, "pw_leak", "ff", 85.0) - want) < 1e-20, (leaks, _value(F, "pw_leak", "ff", 85.0))
        assert [c["fwd"] for c in det[cond_key("ff", 85.0)]["cells"]] == [len(taps) - 1] * len(leaks)


@holds(BENCH)
def model_pw_leak_ratio_takes_the_cell_farthest_from_the_model():
    """Each cell's p-well current over the junction model at the highest tap; the row is the
    ratio farthest from 1 in log terms (0.96 beside 1.04: 0.96; 0.97 beside 1.04: 1.04), one of
    the wrong sign before any, in every order of the cells."""
    win, taps, m = _model("ff", 85.0)
    ref = win["ref_tap"]
    b = _bench()
    top = sorted(taps)[-1]
    ml = b.cell_model(spec(), str(kit.pdk_dir()), "ff", 85.0, taps).fet_leak(top)
    assert ml > 0
    for ratios, want in (((0.96, 1.04), 0.96), ((1.04, 0.96), 0.96), ((0.97, 1.04), 1.04),
                         ((1.04, 0.97), 1.04), ((1.0, -0.5, 1.2), -0.5), ((1.2, 1.0, -0.5), -0.5)):
        cells = [_cell(m / m[ref], ref, 32e-6, 1e-11, r * ml, taps) for r in ratios]
        F, det = _figures(cells, taps, "ff", 85.0)
        assert abs(_value(F, "model_pw_leak_ratio", "ff", 85.0) - want) < 1e-9, (ratios, F.figs["model_pw_leak_ratio"])
        assert det[cond_key("ff", 85.0)]["leak_model"]["v_top"] == top


def _table_row(text: str, key: str) -> list[str]:
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and cols[0] == key and len(cols) == 7:
            return cols
    raise AssertionError(f"no table row for {key}")


@holds(BENCH)
def report_table_takes_each_columns_side():
    """The report's steps / model / range / window-top table and its per-code table, over
    cells whose sides differ, in both orders."""
    win, taps, m = _model()
    ref = win["ref_tap"]
    spacing = float(np.mean(np.diff(m)))
    r1 = _stretched(m, ref, 0.07, 0.10)
    r2 = _stretched(m, ref, 0.12, 0.09)
    r2[4] += 0.4 * spacing
    a = _cell(r1, ref, 32e-6, 1e-11, 2e-12, taps)
    b = _cell(r2, ref, 32e-6, 3e-11, 1e-12, taps)
    b_ = _bench()
    lad = dict(b_.sizing.ladder(spec(), win))
    lad["seg_l"] = list(lad["seg_l"])
    lad["seg_l"][0], lad["seg_l"][-1] = 7.0, 19.0         # a ladder of unequal segments
    for cells in ([a, b], [b, a]):
        F, det = _figures(cells, taps)
        res = {"details": {"sizing": lad, "window": win, "path": det}}
        text = "\n".join(body for _, body in b_.sections(spec(), res, F.figs))
        assert f"L = {sorted(lad['seg_l'])[0]} .. {sorted(lad['seg_l'])[-1]} um" in text
        cols = _table_row(text, "tt 27C")
        d = det[cond_key("tt", 27.0)]
        steps = sorted(s for c in d["cells"] for s in c["steps"])
        ms = sorted(np.diff(d["model"]))
        assert cols[1] == f"{steps[0] * 100:.3f} ({ms[0] * 100:.3f})", cols
        assert cols[2] == f"{steps[-1] * 100:.3f} ({ms[-1] * 100:.3f})", cols
        errs = [sorted(np.abs(c["code_err"]))[-1] for c in d["cells"]]
        k = int(np.argsort(errs)[-1])
        assert cols[3] == f"{errs[k]:.3f} ({d['cells'][k]['worst_code']})", cols
        assert cols[4] == f"{7.0:.2f}", cols
        assert cols[5].startswith(f"{2e-12:.3e} ("), cols      # the p-well current (its model at 85 C only)
        assert cols[6] == f"{3e-11:.3e}", cols                   # what the window-top tap supplies
        # the per-code table: the worst cell's error at each code
        for line in text.splitlines():
            if line.startswith("| 4 |"):
                assert line.rstrip().endswith(f"| {sorted(abs(c['code_err'][4]) for c in d['cells'])[-1]:.3f} |"), line
                break
        else:
            raise AssertionError("no row for code 4")


@holds(BENCH)
def settle_model_reports_the_slowest_time_constant():
    """The slowest time constant of the settling model's network is at least the moving
    cell's body capacitance times the mux's on-resistance (Rayleigh: the cell's node alone
    has only the mux's conductance); the fastest is orders below it."""
    need_kit()
    b = _bench()
    for r_on in (2e3, 2e4):
        st = b.settle_model(spec(), str(kit.pdk_dir()), "tt", 27.0, 5e-15, r_on)
        assert st["tau_slow"] >= st["c_cell"] * r_on * (1 - 1e-9), st
        assert st["t_settle"] > 0.5 * st["c_cell"] * r_on, st
