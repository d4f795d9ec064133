"""Sides of the unary cell's figures (blocks/unary_cell/bench.py) and its report
(blocks/unary_cell/signoff.py): each cell's trim range and reach (the weaker side), the
least cell, the smallest and largest step, the body current at the forward end of the
sweep (its highest Vb, not its lowest), the greatest nominal error and
body current, the Monte Carlo cells' least range, steering on the worse side, the
extracted-against-schematic spread and the model rows. Cells are built here with unequal
sides (a different slope below and above the reference tap) and run in both orders."""
from __future__ import annotations

import re

import numpy as np

from conftest import need_kit
from flow import kit
from flow.figures import cond_key

from . import holds, spec

BENCH = "blocks/unary_cell/bench.py"
REPORT = "blocks/unary_cell/signoff.py"
LAY = {"figures": {}}        # no layout: the report's layout lines say "not run"
EQUIVALENT = {
    ("blocks/unary_cell/block.py", "max(1, ctx.jobs)", 0): "a worker count: how many benches run at once",
}


def _b():
    from blocks.unary_cell import bench
    return bench


def _win():
    return _b().window(spec())


def _target():
    return spec().const("i_lsb") * 2 ** int(spec().const("bits_lsb"))


def _curve(vb, win, down, up, gain=1.0):
    """A cell current over the sweep: gain x target at the reference tap, `down` (fraction)
    lower at the bottom tap and `up` higher at the top tap, linear on each side."""
    taps, vref = np.asarray(win["taps"]), win["vref"]
    lo, hi = vref - taps[0], taps[-1] - vref
    x = np.asarray(vb) - vref
    return _target() * gain * (1.0 + np.where(x < 0, down * x / lo, up * x / hi))


def _sweep(win):
    """The bench's sweep with the taps and the reference on it: the curves here bend at
    the reference, and a point read between two sweep points would blur the bend."""
    return np.unique(np.concatenate([np.linspace(win["vmin"], win["vmax"], 45), win["taps"], [win["vref"]]]))


def _dc(cells, win, ib_ends=None, steer=None):
    """A DC result of the trim bench: cells [(down, up, gain)]; ib_ends [(at the bottom,
    at the top)] of each cell's body current."""
    vb = _sweep(win)
    r = {"cells": len(cells), "steer": steer or {"p_on": 1.0, "n_on": 1.0, "n_off": 1e-9, "p_off": 1e-9}}
    for k, (down, up, gain) in enumerate(cells):
        r[f"i{k}"] = _curve(vb, win, down, up, gain)
        a, z = (ib_ends or [(1e-13, 1e-11)] * len(cells))[k]
        r[f"ib{k}"] = np.linspace(a, z, vb.size)
        r[f"off{k}"] = np.zeros(vb.size)
    r["v-sweep"] = vb
    return r


def _val(figs, row, key):
    v = figs[row]["values"].get(key)
    assert v is not None and v == v, (row, key, figs[row])
    return v


@holds(BENCH)
def cell_range_and_reach_take_the_weaker_side():
    """Each cell's range is its weaker side and its reach the nearer of the target's two
    sides; cell_trim_reach is the least cell's, in either order of the cells and the sweep."""
    b, win = _b(), _win()
    for cells in ([(0.07, 0.10, 1.0), (0.10, 0.07, 1.0)], [(0.10, 0.07, 1.0), (0.07, 0.10, 1.0)]):
        f = b.trim_figures(spec(), _dc(cells, win), win)
        for c in f["cells"]:
            assert abs(c["range"] - 0.07) < 1e-9 and abs(c["reach_pct"] - 7.0) < 1e-6, c
        assert {round(c["up"], 9) for c in f["cells"]} == {0.07, 0.10}
    # a cell of gain g reaches g (1 + up) - 1 above the target and 1 - g (1 - down) below
    cases = ([(0.07, 0.10, 1.01), (0.08, 0.08, 1.0)], [(0.08, 0.08, 1.0), (0.07, 0.10, 1.01)],
             [(0.07, 0.10, 0.99), (0.09, 0.09, 1.0)], [(0.09, 0.09, 1.0), (0.07, 0.10, 0.99)],
             [(0.10, 0.06, 1.02), (0.09, 0.09, 1.0)], [(0.09, 0.09, 1.0), (0.10, 0.06, 1.02)])
    for cells in cases:
        want = sorted(sorted([g * (1 + u) - 1, 1 - g * (1 - d)])[0] for d, u, g in cells)[0] * 100
        r = _dc(cells, win)
        figs, _ = b.figures(spec(), {("ss", 27.0): r}, {})
        assert abs(_val(figs, "cell_trim_reach", "ss 27C") - want) < 1e-6, (cells, want, figs["cell_trim_reach"])
        # the drawn cells (post view) take the least cell the same way
        figs, _ = b.figures(spec(), {("ss", 27.0): r}, {}, post={("ss", 27.0): r})
        assert abs(_val(figs, "cell_trim_reach", "ss 27C post") - want) < 1e-6


@holds(BENCH, REPORT)
def steps_take_the_smallest_and_largest():
    """Each cell's smallest step, the smallest over cells and conditions (the report's
    sentence) and the report's largest-step column, cells whose steps differ below and
    above the reference tap, both orders."""
    b, win = _b(), _win()
    from blocks.unary_cell import signoff
    for cells in ([(0.05, 0.10, 1.0), (0.10, 0.06, 1.0)], [(0.10, 0.06, 1.0), (0.05, 0.10, 1.0)]):
        dc = {("tt", 27.0): _dc(cells, win), ("ss", 27.0): _dc([(0.09, 0.09, 1.0)], win)}
        figs, det = b.figures(spec(), dc, {})
        allsteps = []
        for f in det["trim"].values():
            for c in f["cells"]:
                it = np.asarray(c["ratio"])
                st = np.diff(it)
                assert abs(c["step_min"] - sorted(st)[0]) < 1e-12 and sorted(st)[0] < sorted(st)[-1]
                allsteps += list(st)
        assert abs(det["step_min"] - sorted(allsteps)[0]) < 1e-12
        text = "\n".join(body for _, body in signoff.sections(spec(), det, LAY, figs))
        assert f"Smallest trim step (schematic, every condition and cell): {sorted(allsteps)[0] * 100:.3f} %" in text
        for k, c in enumerate(det["trim"]["tt 27C"]["cells"]):
            st = sorted(c["steps"])
            assert re.search(rf"\| tt 27C \| {k} \|[^\n]*\| {st[0] * 100:.3f} \| {st[-1] * 100:.3f} \|", text), (k, st)


@holds(BENCH, REPORT)
def body_current_is_read_at_the_forward_end_and_the_greatest_cell():
    """cell_leak: each cell's body current at the highest Vb of the sweep (the forward end),
    not at its lowest (the two ends differ 100-fold); the greatest cell's, both orders of the
    cells; the report's column the same."""
    b, win = _b(), _win()
    from blocks.unary_cell import signoff
    for ends, want in (([(3e-13, 1e-11), (2e-13, 4e-11)], 4e-11), ([(2e-13, 4e-11), (3e-13, 1e-11)], 4e-11)):
        r = _dc([(0.08, 0.08, 1.0)] * 2, win, ib_ends=ends)
        figs, det = b.figures(spec(), {("ff", 85.0): r}, {})
        assert abs(_val(figs, "cell_leak", "ff 85C") - want) < 1e-20, figs["cell_leak"]
        text = "\n".join(body for _, body in signoff.sections(spec(), det, LAY, figs))
        assert f"| ff 85C | {want:.3e} |" in text


@holds(BENCH, REPORT)
def nominal_error_takes_the_greatest_magnitude():
    b, win = _b(), _win()
    from blocks.unary_cell import signoff
    for gains in ((1.002, 0.996), (0.996, 1.002), (0.998, 1.003), (1.003, 0.998)):
        want = sorted(abs(g - 1.0) * 100 for g in gains)[-1]
        r = _dc([(0.08, 0.08, g) for g in gains], win)
        figs, det = b.figures(spec(), {("tt", 27.0): r}, {})
        assert abs(_val(figs, "cell_nominal_err", "tt 27C") - want) < 1e-6, (gains, figs["cell_nominal_err"])
        text = "\n".join(body for _, body in signoff.sections(spec(), det, LAY, figs))
        assert f" {want:.3f} % |" in text


@holds(BENCH)
def steering_takes_the_worse_side():
    b = _b()
    for n_off, p_off in ((1e-5, 3e-5), (3e-5, 1e-5)):
        s = {"p_on": 1.0, "n_on": 2.0, "n_off": n_off, "p_off": p_off}
        want = sorted([n_off / 1.0, p_off / 2.0])[-1]
        assert abs(b.steer_off({"steer": s}) - want) < 1e-18, (s, b.steer_off({"steer": s}))


def _mc(win, sides):
    vb = _sweep(win)
    cells = np.array([_curve(vb, win, d, u, g) for d, u, g in sides])
    return {"vb": vb, "cells": cells, "ran": {"seed": int(spec().mc["seed"])}}


@holds(BENCH)
def monte_carlo_range_takes_each_cells_weaker_side_and_the_least_cell():
    """The Monte Carlo cells' least range (each its weaker side) and cell_trim_ratio: the
    least of it and the schematic cells' ranges, over sigma; whichever is least, both orders."""
    b, win = _b(), _win()
    base = [(0.09, 0.10, 1.01), (0.10, 0.09, 0.99), (0.095, 0.095, 1.0)]
    for sides, want in ((base + [(0.06, 0.11, 1.0)], 0.06), ([(0.11, 0.06, 1.0)] + base, 0.06),
                        (base, 0.09)):
        mc = _mc(win, sides)
        s = b.mc_sigma(mc, win["vref"])
        assert abs(s["range_min"] - want) < 1e-9, (sides, s)
        i0 = np.array([np.interp(win["vref"], mc["vb"], c) for c in mc["cells"]])
        sigma = float(np.std(i0, ddof=1) / np.mean(i0))
        for sch, least_range in (([(0.08, 0.12, 1.0), (0.12, 0.085, 1.0)], sorted([want, 0.08])[0]),
                                 ([(0.12, 0.1, 1.0)], sorted([want, 0.1])[0])):
            figs, _ = b.figures(spec(), {("ss", 27.0): _dc(sch, win)}, {("ss", 27.0): mc})
            got = _val(figs, "cell_trim_ratio", "ss 27C")
            assert abs(got - least_range / sigma) < 1e-6 * got, (sides, sch, got, least_range / sigma)


@holds(BENCH)
def post_spread_takes_the_worst_cell_and_point():
    """post_layout_err: the worst cell against the others' mean over the window; the common
    shift its worst point. Cells moved by unequal amounts of either sign, both orders."""
    b, win = _b(), _win()
    sch = _dc([(0.08, 0.08, 1.0)] * 3, win)
    for moves in ((1.002, 0.999, 1.0), (1.0, 0.999, 1.002), (0.997, 1.001, 1.0), (1.0, 1.001, 0.997)):
        post = dict(sch)
        vb = np.asarray(sch["v-sweep"])
        bend = 1.0 + 0.01 * (vb - vb[0]) / (vb[-1] - vb[0])      # a common shift growing to 1 % at the top
        for k, m in enumerate(moves):
            post[f"i{k}"] = np.asarray(sch[f"i{k}"]) * m * bend
        ratio = np.array(moves)
        others = (ratio.sum() - ratio) / 2
        want = sorted(abs(ratio / others - 1.0))[-1] * 100
        det = {}
        assert abs(b.post_spread(post, sch, det) - want) < 1e-9, (moves, det)
        common = float(np.mean(moves)) * bend
        assert abs(det["common_pct"] - sorted(abs(common - 1.0))[-1] * 100) < 1e-9, det


@holds(BENCH)
def model_error_takes_the_worst_point_over_a_floored_deviation():
    b = _b()
    s, m = [1.0, 1.01, 1.1, 0.9], [1.0, 1.02, 1.1, 0.905]
    # |m - s| / max(|s - 1|, 0.02): 0, 0.5, 0, 0.05
    assert abs(b.model_error(s, m) - 0.5) < 1e-12
    assert abs(b.model_error(s[::-1], m[::-1]) - 0.5) < 1e-12
    s2, m2 = [1.0, 1.05, 0.9], [1.0, 1.06, 0.9]                  # 0, 0.2, 0
    assert abs(b.model_error(s2, m2) - 0.2) < 1e-12


@holds(BENCH)
def model_rows_take_the_worst_cell_and_the_forward_end():
    """model_trim_err: the worst cell's error against the model; model_leak_ratio: the
    greatest cell body current over the model's at the highest Vb of the sweep (both orders
    of the cells)."""
    need_kit()
    b, win = _b(), _win()
    kd = str(kit.pdk_dir())
    cm = b.CellModel(spec(), kd, "ff", 85.0, win)
    vb = _sweep(win)
    pred = cm.ratio(vb)
    leak_top = cm.leak(sorted(vb)[-1])
    for order in ((0, 1), (1, 0)):
        r = {"cells": 2, "steer": {"p_on": 1.0, "n_on": 1.0, "n_off": 1e-9, "p_off": 1e-9}, "v-sweep": vb}
        for k, j in enumerate(order):
            # cell 0 follows the model, cell 1 is 0.5 % off at the top: errors unequal
            r[f"i{k}"] = _target() * pred * (1.0 + (0.005 * (vb - vb[0]) / (vb[-1] - vb[0]) if j else 0.0))
            r[f"ib{k}"] = np.linspace(1e-13, leak_top * (1.02 if j else 0.98), vb.size)
            r[f"off{k}"] = np.zeros(vb.size)
        figs, det = b.figures(spec(), {("ff", 85.0): r}, {}, kit_dir=kd)
        assert abs(_val(figs, "model_leak_ratio", "ff 85C") - 1.02) < 1e-9, figs["model_leak_ratio"]
        f = det["trim"]["ff 85C"]
        errs = [b.model_error(c["ratio"], cm.ratio(f["taps"])) for c in f["cells"]]
        assert sorted(errs)[0] < sorted(errs)[-1]
        assert abs(_val(figs, "model_trim_err", "ff 85C") - sorted(errs)[-1]) < 1e-9


@holds(BENCH)
def post_leak_ratio_takes_the_ratio_farthest_from_one():
    """post_leak_ratio: per cell, extracted over schematic body current at the forward end;
    the one farthest from 1 in log terms (0.7 beside 1.2; 1.5 beside 0.9), both orders."""
    b, win = _b(), _win()
    for ratios, want in (((1.2, 0.7), 0.7), ((0.7, 1.2), 0.7), ((1.5, 0.9), 1.5), ((0.9, 1.5), 1.5)):
        sch = _dc([(0.08, 0.08, 1.0)] * 2, win, ib_ends=[(1e-13, 1e-11)] * 2)
        post = _dc([(0.08, 0.08, 1.0)] * 2, win, ib_ends=[(1e-13, 1e-11 * x) for x in ratios])
        figs, _ = b.figures(spec(), {("ff", 85.0): sch}, {}, post={("ff", 85.0): post})
        assert abs(_val(figs, "post_leak_ratio", "ff 85C post") - want) < 1e-9, (ratios, figs["post_leak_ratio"])


@holds(REPORT)
def report_post_table_takes_the_least_reach():
    b, win = _b(), _win()
    from blocks.unary_cell import signoff
    for cells in ([(0.07, 0.10, 1.0), (0.09, 0.09, 1.0)], [(0.09, 0.09, 1.0), (0.07, 0.10, 1.0)]):
        r = _dc(cells, win)
        figs, det = b.figures(spec(), {("tt", 27.0): r}, {}, post={("tt", 27.0): r})
        text = "\n".join(body for _, body in signoff.sections(spec(), det, LAY, figs))
        assert re.search(r"\| tt 27C post \| [^|]+ \| [^|]+ \| 7\.00 \|", text), text[-600:]


@holds(BENCH)
def post_trim_ratio_takes_the_least_drawn_cell():
    """cell_trim_ratio on the extracted netlist: the least drawn cell's reach over the
    schematic Monte Carlo sigma, cells in both orders."""
    b, win = _b(), _win()
    mc = _mc(win, [(0.09, 0.10, 1.01), (0.10, 0.09, 0.99), (0.095, 0.095, 1.0)])
    i0 = np.array([np.interp(win["vref"], mc["vb"], c) for c in mc["cells"]])
    sigma = float(np.std(i0, ddof=1) / np.mean(i0))
    for cells in ([(0.07, 0.10, 1.0), (0.09, 0.09, 1.0)], [(0.09, 0.09, 1.0), (0.07, 0.10, 1.0)]):
        r = _dc(cells, win)
        figs, _ = b.figures(spec(), {("ss", 27.0): r}, {("ss", 27.0): mc}, post={("ss", 27.0): r})
        got = _val(figs, "cell_trim_ratio", "ss 27C post")
        assert abs(got - 0.07 / sigma) < 1e-6 * got, (cells, got, 0.07 / sigma)
