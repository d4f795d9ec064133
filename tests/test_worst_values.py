"""Worst values over cells, codes, conditions and terms never pass over a reading that is not a
number. Python's max()/min() compare with `>`/`<`, False against NaN, so over a list that holds
one they return a finite item that depends on where the NaN sits. The product takes every
such value through flow.figures (greatest, least, worst_by, farthest), where NaN is the worst
of all, as in flow.gates.worst. Here: those reductions with a NaN in every position; a NaN
planted in each term of the blocks' worst-value rows, every position, each must fail its row;
and a scan that no module that takes or reports figures calls the built-in min()/max() outside
a short list of uses that hold no measured value.
"""
from __future__ import annotations

import ast
import itertools
import math

import numpy as np
import pytest

import sides
from conftest import ROOT
from flow import gates
from flow.figures import BenchError, Figures, farthest, greatest, least, worst_by

NAN = float("nan")


# ---- the reductions -----------------------------------------------------------------------------

@pytest.mark.parametrize("fn,want", ((greatest, 3.0), (least, 1.0)))
def test_finite_values_in_every_order(fn, want):
    for p in itertools.permutations([1.0, 2.0, 3.0]):
        assert fn(p) == want and fn(p, "cell") == want
    assert fn({"a": 2.0, "b": want}) == want


@pytest.mark.parametrize("fn", (greatest, least))
@pytest.mark.parametrize("n", (1, 2, 3, 4))
def test_a_nan_in_any_position_is_the_worst(fn, n):
    for pos in range(n):
        for nan in (NAN, "nan", None, "3.1x"):
            vals = [1.0 + k for k in range(n)]
            vals[pos] = nan
            assert math.isnan(fn(vals)), (vals, fn.__name__)
            with pytest.raises(BenchError, match=f"cell {pos} is not a number"):
                fn(vals, "cell")


def test_nothing_to_reduce_is_an_error():
    for fn in (greatest, least):
        with pytest.raises(BenchError):
            fn([])
    with pytest.raises(BenchError):
        worst_by([], abs)


def test_worst_by_takes_a_nan_badness_first_in_every_order():
    items = [{"r": 1.0}, {"r": 3.0}, {"r": NAN}, {"r": 2.0}]
    for p in itertools.permutations(items):
        assert math.isnan(worst_by(p, lambda x: x["r"])["r"])
        with pytest.raises(BenchError, match="is not a number"):
            worst_by(p, lambda x: x["r"], "item")
    for p in itertools.permutations(items[:2] + items[3:]):
        assert worst_by(p, lambda x: x["r"])["r"] == 3.0
        assert worst_by(p, lambda x: -x["r"])["r"] == 1.0


def test_farthest_in_every_order():
    for p in itertools.permutations([0.5, 1.5, 1.1]):
        assert farthest(p) == 0.5
    for p in itertools.permutations([2.5, 0.5, 1.1]):
        assert farthest(p) == 2.5
    for p in itertools.permutations([3.0, -0.1, 0.2]):       # the wrong sign before any other
        assert farthest(p) == -0.1
    for p in itertools.permutations([3.0, -0.1, NAN]):        # NaN before the wrong sign
        assert math.isnan(farthest(p))
        with pytest.raises(BenchError):
            farthest(p, "ratio")


# ---- the scan -----------------------------------------------------------------------------------

# Modules that take, judge or report figures.
FIGURE_MODULES = sides.figure_modules()

# Built-in min()/max() calls there that hold no measured value, each with why.
ALLOWED = {
    ("blocks/comparator/bench.py", "max(0.69 - w, 0.0)"): "a drawn width in the kit's resistor formula",
    ("blocks/trim/parts.py", "max(0.69 - w, 0.0)"): "a drawn width in the kit's resistor formula",
    ("blocks/digital/timing.py", "min(a, b)"): "a bus's bit range from its declaration",
    ("blocks/digital/timing.py", "max(a, b)"): "a bus's bit range from its declaration",
    ("blocks/digital/timing.py", "max(1, jobs)"): "a worker count",
    ("blocks/matrix/bench.py", "min(per_deck, count - s)"): "Monte Carlo deck sizes (counts)",
    ("blocks/unary_cell/block.py", "max(1, ctx.jobs)"): "a worker count",
    ("dacmodel/budget.py", "max(temps)"): "the M1 search's fixed temperatures (-40, 27, 85 C), no reading; its side: tests/sides/m1.py",
    ("dacmodel/budget.py", "min(n, 4000)"): "a sample count",
    ("dacmodel/budget.py", "max(1, jobs)"): "a worker count",
    ("dacmodel/budget.py", "max(math.hypot(base.cmp_noise, base.cmp_offset), 1e-12)"):
        "the design's comparator figures (spec), floored against a division by 0",
    ("flow/gates.py", "min(m)"): "the margins of one value already known to be a number",
    ("flow/gates.py", "min(values, key=lambda c: margin(values[c]))"): "margin() is -inf for a NaN: it comes first",
    ("signoff/job.py", "min(4, os.cpu_count() or 2)"): "a worker count",
    ("signoff/job.py", "max(1, sum(m.BESIDE for m in mods))"): "a worker count",
    ("signoff/job.py", "max(1, jobs)"): "a worker count",
    ("signoff/readme.py", "max(rel * abs(value), ulp(printed) / 2)"): "a NaN value leads: the tolerance is NaN, no match",
    ("signoff/readme.py", 'min(0.0 if re.fullmatch(r"[-+]?\\d+", t) else ulp(t) for t in (a, b))'): "printed digits",
    ("signoff/readme.py", "max(rel * max(abs(x), abs(y)), digit)"): "a NaN leads: the tolerance is NaN, no match",
    ("signoff/readme.py", "max(abs(x), abs(y))"): "inside the tolerance above; a NaN x leads",
}


def builtin_min_max(path) -> list[str]:
    text = path.read_text()
    return [ast.get_source_segment(text, n) for n in ast.walk(ast.parse(text))
            if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id in ("min", "max")]


def test_no_builtin_min_max_over_figures():
    found = {(str(p.relative_to(ROOT)), seg) for p in FIGURE_MODULES if p.is_file() for seg in builtin_min_max(p)}
    assert not found - set(ALLOWED), ("built-in min()/max() where figures are taken (use flow.figures.greatest/least/"
                                      f"worst_by): {sorted(found - set(ALLOWED))}")
    assert not set(ALLOWED) - found, f"allowed uses that are gone (drop them from the list): {sorted(set(ALLOWED) - found)}"


def test_the_scan_finds_a_builtin_max(tmp_path):
    p = tmp_path / "bench.py"
    p.write_text("def f(cells):\n    return max(c['leak'] for c in cells)\n")
    assert builtin_min_max(p) == ["max(c['leak'] for c in cells)"]


# ---- NaN planted in each term of the blocks' worst-value rows -----------------------------------

def _status(spec, F, row):
    return {v["id"]: v for v in gates.judge(spec, F.figs)}[row]


def unary_dc(spec, win, cells=3):
    """A DC result of the unary cell's trim bench whose rows are met: linear cells 0.1 % apart."""
    from blocks.unary_cell import bench
    vb = np.linspace(win["vmin"], win["vmax"], 23)
    target = spec.const("i_lsb") * 2 ** int(spec.const("bits_lsb"))
    r = {"v-sweep": vb, "cells": cells,
         "steer": {"p_on": target, "n_on": target, "n_off": 1e-12, "p_off": 1e-12}}
    for k in range(cells):
        r[f"i{k}"] = target * (1 + 0.001 * k) * (1 + 2.0 * (vb - win["vref"]))
        r[f"ib{k}"] = np.full(vb.size, 1e-12)
        r[f"off{k}"] = np.zeros(vb.size)
    assert bench.trim_figures(spec, r, win)["cells"][0]["reach_pct"] > 0
    return r


UNARY_ROWS = ("cell_trim_reach", "cell_nominal_err", "cell_leak")


@pytest.mark.parametrize("vector", ("i", "ib"))
def test_unary_cell_rows_fail_a_nan_in_any_cell_and_point(spec, vector):
    from blocks.unary_cell import bench
    win = bench.window(spec)
    base = unary_dc(spec, win)
    F = Figures(spec)
    figs, _ = bench.figures(spec, {("ff", 85.0): base}, {})
    F.figs = figs
    for row in UNARY_ROWS:
        assert _status(spec, F, row)["status"] == "met", (row, _status(spec, F, row))
    missed = []
    for k in range(base["cells"]):
        for j in range(len(base["v-sweep"])):
            r = dict(base)
            r[f"{vector}{k}"] = np.array(base[f"{vector}{k}"], dtype=float)
            r[f"{vector}{k}"][j] = NAN
            F.figs, _ = bench.figures(spec, {("ff", 85.0): r}, {})
            for row in UNARY_ROWS:
                v = _status(spec, F, row)
                if v["status"] == "met" or f"cell {k}" not in (v["reason"] or ""):
                    missed.append((k, j, row, v["status"], v["reason"]))
    assert not missed, missed[:3]


@pytest.mark.parametrize("bad", ("garbled", "short", "missing"))
def test_unary_cell_rows_fail_a_garbled_or_short_reading_in_one_line(spec, bad):
    from blocks.unary_cell import bench
    r = dict(unary_dc(spec, bench.window(spec)))
    if bad == "garbled":
        r["i1"] = [str(x) for x in r["i1"]]
        r["i1"][4] = "3.2e-05x"
    elif bad == "short":
        r["ib2"] = r["ib2"][:-1]
    else:
        del r["i0"]
    F = Figures(spec)
    F.figs, _ = bench.figures(spec, {("ff", 85.0): r}, {})
    for row in UNARY_ROWS:
        v = _status(spec, F, row)
        assert v["status"] == "miss" and math.isnan(v["value"]) and "cell" in v["reason"], (row, v)
        assert "\n" not in v["reason"]


def test_unary_cell_steering_takes_the_worse_side_with_a_nan(spec):
    from blocks.unary_cell import bench
    s = {"p_on": 1.0, "n_on": 1.0, "n_off": 1e-5, "p_off": 2e-5}
    assert bench.steer_off({"steer": s}) == 2e-5
    assert bench.steer_off({"steer": {**s, "n_off": 2e-5, "p_off": 1e-5}}) == 2e-5
    for side in ("n_off", "p_off"):
        with pytest.raises(BenchError, match="not a number"):
            bench.steer_off({"steer": {**s, side: NAN}})


def test_matrix_steer_takes_the_worse_output_and_fails_a_nan_on_either():
    from blocks.matrix import figures as mf
    assert mf.steer_off({"fs_n": 2e-9, "z_p": -1e-9}, 1e-5) == pytest.approx(2e-4)
    assert mf.steer_off({"fs_n": 1e-9, "z_p": -2e-9}, 1e-5) == pytest.approx(2e-4)
    for r, name in (({"fs_n": NAN, "z_p": 1e-9}, "OUTN"), ({"fs_n": 1e-9, "z_p": NAN}, "OUTP")):
        with pytest.raises(BenchError, match=name):
            mf.steer_off(r, 1e-5)


@pytest.mark.parametrize("which", ("unary", "binary"))
def test_refbias_line_error_fails_a_nan_in_either_line(spec, which):
    from blocks.refbias import bench
    tg = bench.targets(spec)
    r = {"pb": [tg["binary"]], "pu": [tg["unary"]], "vbu": [0.7], "vbb": [0.7], "vcas": [1.0], "cal": [1e-7],
         "nru": [0.0], "idd": 1e-4}
    r["pu" if which == "unary" else "pb"] = [NAN]
    pred = {("tt", 27.0): {"copies": {"unary": 0.001, "binary": 0.001}, "gates": {"vbu": 0.7, "vbb": 0.7},
                           "vcas": {"vcas": 1.0}, "cal_lsb": 1.0, "supply": 1e-4}}
    figs, _ = bench.figures(spec, {("tt", 27.0): r}, {}, pred)
    F = Figures(spec)
    F.figs = {k: figs.get(k, {"values": {}, "reasons": {}}) for k in F.figs}
    for row in ("ref_line_sys", "ref_line_sys_model"):
        v = _status(spec, F, row)
        assert v["status"] == "miss" and math.isnan(v["value"]) and which in v["reason"], (row, v)


def test_refbias_farthest_with_a_nan_in_either_place():
    from blocks.refbias import bench
    for pair in ((NAN, 1.2), (1.2, NAN)):
        with pytest.raises(BenchError, match="not a number"):
            bench.farthest(*pair)
    assert bench.farthest(1.2, -1.0) == -1.0 and bench.farthest(-1.0, 1.2) == -1.0


def test_comparator_counts_a_nan_decision_as_wrong():
    from blocks.comparator import bench
    assert bench.wrong_sense([1.0, 1.0], [0.0, 0.0]) == 0
    assert bench.wrong_sense([0.0, 1.0], [0.0, 1.0]) == 2
    for k in range(3):
        weak, strong = np.ones(3), np.zeros(3)
        weak[k] = NAN
        assert bench.wrong_sense(weak, strong) == 1
        assert bench.wrong_sense(np.ones(3), np.where(np.arange(3) == k, NAN, 0.0)) == 1


def test_comparator_prediction_is_nan_when_a_condition_is():
    from blocks.comparator import report
    for errs in ((0.1, NAN), (NAN, 0.1)):
        res = {"details": {"decide": {"mc": {f"c{k}": {"model_error": e} for k, e in enumerate(errs)}}}}
        assert math.isnan(report.predicted(None, res)["cmp_error"][0])
    res = {"details": {"decide": {"mc": {"a": {"model_error": 0.1}, "b": {"model_error": 0.3}}}}}
    assert report.predicted(None, res)["cmp_error"][0] == 0.3


def test_pin_timing_worst_ratio_takes_a_nan_first():
    from blocks.digital import pintime
    q = pintime.QUANTITIES
    sta = {x: 1.0 for x in q}
    for bad in q:
        spice = {x: (0.0 if x == bad else 1.0) for x in q}     # a side not read: ratio NaN
        for other in q:
            if other != bad:
                sta2 = dict(sta, **{other: 3.0})               # a finite ratio far from 1 elsewhere
                t = pintime.ratio_table(sta2, spice)
                assert math.isnan(t["worst"]) and t["worst_quantity"] == bad


def test_m1_predictions_carry_a_nan():
    from blocks.m1_budget import block

    class D:
        cmp_noise, cmp_offset = 0.05, 0.05
    for pos in range(2):
        inl = [0.4, 0.45]
        inl[pos] = NAN
        m1 = {"eval": {("tt", 27.0): {"inl_p99": inl[0], "dnl_p99": 0.1}, ("ss", 27.0): {"inl_p99": inl[1], "dnl_p99": 0.2}},
              "range": {("tt", 27.0): {"ratio": 4.0}, ("ss", 27.0): {"ratio": 5.0}},
              "leak": {"model": 1e-11, "ngspice": {"tt": 2e-11}}, "design": D(),
              "area": {"trimmed_shared": {"total": 1e4}}}
        p = block.predictions(m1)
        assert math.isnan(p["inl"][0]) and p["dnl"][0] == 0.2 and p["trim_range"][0] == 4.0 and p["pw_leak"][0] == 2e-11


def test_m1_worst_condition_takes_a_nan_yield_first():
    from dacmodel import budget
    for order in (("a", "b", "c"), ("c", "b", "a")):
        ev = {k: {"yield": y} for k, y in zip(order, (0.99, NAN, 0.95))}
        assert budget.worst(ev)["cond"] == order[1]
    ev = {"a": {"yield": 0.99}, "b": {"yield": 0.95}}
    assert budget.worst(ev)["cond"] == "b" and budget.worst(dict(reversed(list(ev.items()))))["cond"] == "b"


@pytest.mark.parametrize("line", ("pu", "pb"))
def test_refbias_copies_fail_a_nan_in_any_instance_by_name(spec, line):
    """A NaN line current in any Monte Carlo instance fails both copy rows, named as such
    (not as a spread of 0)."""
    from blocks.refbias import bench
    u, i, n = spec.raw["refbias"]["units"], spec.const("i_lsb"), 30
    z = np.random.default_rng(5).standard_normal(n)
    pred = {("tt", 27.0): {"lines": {"copies": 0.0045, "unary_replica": 0.0095, "binary_replica": 0.0057,
                                     "ratio": 0.012}, "reach": 0.0857}}
    for j in (0, 17, n - 1):
        mc = {"pu": u["unary"] * i * (1 + 0.005 * z), "pb": np.full(n, u["binary"] * i), "vbu": np.full(n, 0.6),
              "vbb": np.full(n, 0.55), "vcas": np.full(n, 1.1), "ran": {"seed": int(spec.raw["refbias"]["mc"]["seed"])}}
        mc[line] = mc[line].copy()
        mc[line][j] = NAN
        figs, _ = bench.figures(spec, {}, {("tt", 27.0): mc}, pred, {})
        F = Figures(spec)
        F.figs = {k: figs.get(k, {"values": {}, "reasons": {}}) for k in F.figs}
        for row in ("ref_copy_sigma", "ref_copy_model"):
            v = _status(spec, F, row)
            assert v["status"] == "miss" and math.isnan(v["value"]) and f"instance {j} " in v["reason"], (row, v)
