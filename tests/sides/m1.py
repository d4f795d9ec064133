"""Sides of the M1 model's figures (dacmodel/budget.py, dacmodel/calmodel.py) and the M1
block's predictions (blocks/m1_budget/block.py): the per-die max |INL| and |DNL| and the
search's clipped top code (calmodel), the worst condition (least yield), each condition's
smaller reach, the greatest INL / DNL p99 and least reach / sigma the report and the
datasheet quote, the model-against-ngspice worst errors and ratios, and the comparator area
at the hottest temperature. Where a quantity is over Monte Carlo dies the arrays are written
here by hand (or the draws are read back and reduced here), in both orders; the model
itself runs only on a handful of dies."""
from __future__ import annotations

import math
import re
import types
from dataclasses import replace
from unittest import mock

import numpy as np

from conftest import TBUILD, need_kit, spec_with
from flow import kit

from . import holds, spec

BUDGET = "dacmodel/budget.py"
CALMODEL = "dacmodel/calmodel.py"
BLOCK = "blocks/m1_budget/block.py"
OUT = TBUILD / "sides_checks" / "m1"
CONDS = [(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 85.0)]

EQUIVALENT = {
    (BUDGET, 'sorted((r for r in trim if (r["w"], r["l"], r["corner"], r["temp"]) == k), key=lambda r: r["vb"])', 0):
        "the order of one curve's points before its worst point is taken over all of them: the same worst either way",
    (BUDGET, "sorted(best.items(), key=lambda kv: kv[1][0])", 0):
        "the order the search table prints its rows in (by area); every row's figures are the same either way",
    (BUDGET, "max(1, jobs)", 0):
        "the candidate search's process count: one worker runs the same candidates, the same table",
    (BUDGET, "max(math.hypot(base.cmp_noise, base.cmp_offset), 1e-12)", 0):
        "a floor against division by 0 in the search's noise / offset split: swapped, any offset above 1e-12 LSB "
        "(the spec's 0.009) raises a math domain error and a design with none ZeroDivisionError; no figure moves",
    (BUDGET, "min(n, 4000)", 0):
        "a cap on the dies drawn for each condition's cell-error sigma (run time): no side of any value is "
        "taken; the swap draws all the spec's dies from the same seed, moving the sigma by sampling error only",
    (BUDGET, "min(n, 4000)", 1):
        "a cap on the dies of the SAR-against-walk comparison (run time): no side of any value is taken; the "
        "swap draws all the spec's dies from the same seed, moving its fractions by sampling error only",
}


def _mods():
    # imported at call time: a swapped copy loaded in place of a module is the one used
    from dacmodel import budget, calmodel
    return budget, calmodel


def _phys():
    need_kit()
    _, cm = _mods()
    return cm.Physics(str(kit.pdk_dir()))


def _small_spec():
    """The spec with 20 dies for the 10-bit intrinsic size (a spec file written under the
    test's folder, validated as any)."""
    if not hasattr(_small_spec, "s"):
        _small_spec.s = spec_with({"dac": {"ten_bit": {"dies": 20}}}, "sides_m1_small")
    return _small_spec.s


# ---- the M1 block's predictions (datasheet) ------------------------------------------------

@holds(BLOCK)
def block_predicts_each_binding_row_on_its_side():
    """The datasheet's M1 predictions: INL and DNL the greatest p99 of any condition, trim
    range the least reach / sigma, pw_leak the greatest of the model's and ngspice's body
    current at the window top; the worst condition first, then last."""
    from blocks.m1_budget import block
    vals = {"inl": [0.47, 0.31, 0.35, 0.30], "dnl": [0.22, 0.20, 0.24, 0.41], "ratio": [3.21, 4.0, 3.9, 4.4]}
    conds = CONDS[:4]
    for order in (conds, conds[::-1]):
        ix = [conds.index(c) for c in order]
        m1 = {"eval": {c: {"inl_p99": vals["inl"][i], "dnl_p99": vals["dnl"][i]} for c, i in zip(order, ix)},
              "range": {c: {"ratio": vals["ratio"][i]} for c, i in zip(order, ix)},
              "design": types.SimpleNamespace(cmp_noise=0.0178, cmp_offset=0.009),
              "area": {"trimmed_shared": {"total": 8000.0}}}
        for model, ng in ((3.1e-11, {"tt": 1.2e-11, "ss": 1.0e-11}), (1.0e-11, {"tt": 1.2e-11, "ff": 3.3e-11})):
            m1["leak"] = {"model": model, "ngspice": ng}
            p = block.predictions(m1)
            assert p["inl"][0] == sorted(vals["inl"])[-1], p["inl"]
            assert p["dnl"][0] == sorted(vals["dnl"])[-1], p["dnl"]
            assert p["trim_range"][0] == sorted(vals["ratio"])[0], p["trim_range"]
            assert p["pw_leak"][0] == sorted([model, *ng.values()])[-1], p["pw_leak"]


# ---- calmodel: per-die max |INL| / |DNL|, the walk's top code ------------------------------

@holds(CALMODEL)
def per_die_inl_dnl_is_the_greatest_magnitude_over_codes():
    """cm.run: each die's figure is its greatest |INL| over the codes (and |DNL|, the step
    of INL from code to code), read back from the per-code INL it returns; the endpoints'
    INL is 0, so the least is far from it."""
    budget, cm = _mods()
    phys = _phys()
    d = budget.design(spec(), phys)
    r = cm.run(cm.Dies(4, 6, d, phys), "tt", temps=(27.0, 85.0))
    for t, x in r["temps"].items():
        for k, row in enumerate(x["inl_code"]):
            inl = sorted(abs(float(v)) for v in row)
            dnl = sorted(abs(float(b - a)) for a, b in zip(row[:-1], row[1:]))
            assert inl[0] < 1e-9 < inl[-1] and dnl[0] < dnl[-1]
            assert abs(x["inl"][k] - inl[-1]) < 1e-9, (t, k, x["inl"][k], inl[-1])
            assert abs(x["dnl"][k] - dnl[-1]) < 1e-9, (t, k, x["dnl"][k], dnl[-1])


def _transfer_by_hand(cells: list[float], devs: list[float]) -> tuple[float, float]:
    """Greatest |INL| and |DNL| (endpoint fit) of a 2+2 DAC: 3 unary cells, binary bits of
    1 and 2 devices, written out code by code."""
    b0, b1 = devs[0], devs[1] + devs[2]
    out = [sum(cells[:code >> 2]) + b0 * (code & 1) + b1 * ((code >> 1) & 1) for code in range(16)]
    lsb = (out[-1] - out[0]) / 15
    inl = [(o - out[0] - k * lsb) / lsb for k, o in enumerate(out)]
    dnl = [(out[k + 1] - out[k]) / lsb - 1.0 for k in range(15)]
    return sorted(abs(v) for v in inl)[-1], sorted(abs(v) for v in dnl)[-1]


@holds(CALMODEL)
def untrimmed_dac_takes_each_dies_greatest_error():
    """cm.untrimmed on hand-made unit currents (a device model that returns them, dies in
    both orders): each die's greatest |INL| and |DNL| over its 16 codes."""
    _, cm = _mods()
    need_kit()
    dies = [([4.0, 4.3, 3.8], [1.02, 0.97, 1.01]), ([4.1, 3.7, 4.2], [0.95, 1.04, 1.03])]
    for order in (dies, dies[::-1]):
        units = np.array([[[c / 4] * 4 for c in cells] for cells, _ in order])
        devs = np.array([d for _, d in order])

        class Geo:
            def current(self, y, vb, dvth):
                return units if np.ndim(dvth) == 3 else devs
        phys = types.SimpleNamespace(kit_dir=str(kit.pdk_dir()), geo=lambda *a, **k: Geo())
        r = cm.untrimmed(phys, (2.0, 2.0), "tt", 27.0, len(order), 6, bits=(2, 2))
        for k, (cells, dv) in enumerate(order):
            inl, dnl = _transfer_by_hand(cells, dv)
            assert abs(r["inl"][k] - inl) < 1e-12 and abs(r["dnl"][k] - dnl) < 1e-12, (k, r, inl, dnl)


@holds(CALMODEL)
def walk_ends_on_the_last_tap_below_r_and_stops_at_the_top():
    """The walk (search 'walk', the report's SAR-against-walk table): from code 0, up while
    the cell at the next code stays below R; a cell below R at every tap ends on the top
    tap (taps - 1), never past it. Noiseless: the codes are counted here from the currents."""
    budget, cm = _mods()
    phys = _phys()
    base = replace(budget.design(spec(), phys), search="walk", cmp_noise=0.0, cmp_offset=0.0)
    for d, top in ((base, False), (replace(base, cal_lsb=base.cal_lsb + 4.0), True)):
        dies = cm.Dies(3, 6, d, phys)
        st = cm.state(dies, "tt", 27.0)
        cal = cm.calibrate(st)
        i = [st.cell(np.full((dies.n, d.cells), j)) for j in range(d.taps)]
        want = np.zeros((dies.n, d.cells), dtype=int)
        for n in range(dies.n):
            for c in range(d.cells):
                k = 0
                while k + 1 < d.taps and i[k + 1][n, c] < cal["r"][n]:
                    k += 1
                want[n, c] = k
        assert (cal["codes"] == want).all(), (cal["codes"], want)
        codes = sorted(want.ravel().tolist())
        assert (codes[0] == codes[-1] == d.taps - 1) if top else (0 < codes[0] < codes[-1] < d.taps - 1), codes


# ---- budget: the worst condition, the reach, evaluate's per-condition maxima --------------

@holds(BUDGET)
def worst_condition_is_the_least_yield():
    """budget.worst: the condition of least yield (the report's margin, the 10-bit
    verdict, each search candidate), first and then last."""
    budget, _ = _mods()
    ys = [0.991, 0.999, 0.9995, 0.998]
    for order in (CONDS[:4], CONDS[:4][::-1]):
        ev = {c: {"yield": y, "inl_p99": 0.3} for c, y in zip(order, ys)}
        w = budget.worst(ev)
        assert w["yield"] == sorted(ys)[0] and w["cond"] == order[0], w
        ev = {c: {"yield": y, "inl_p99": 0.3} for c, y in zip(order, ys[::-1])}
        assert budget.worst(ev)["cond"] == order[-1]


@holds(BUDGET)
def evaluate_takes_each_conditions_greatest_die():
    """evaluate's INL max and DNL max (the report's per-condition table): the greatest
    per-die figure; the dies' figures are stood in for the model run (hand-made, the worst
    die first and then last)."""
    budget, cm = _mods()
    phys = _phys()
    d = budget.design(spec(), phys)
    inl = np.array([0.45, 0.31, 0.12, 0.2])
    dnl = np.array([0.11, 0.09, 0.2, 0.38])
    for a, b in ((inl, dnl), (inl[::-1], dnl[::-1])):
        def run(dies, corner, temps=(27.0,), cal_temp=27.0, a=a, b=b):
            return {"cal": {"out": np.zeros((dies.n, d.cells), dtype=bool), "decisions": 60},
                    "temps": {t: {"inl": a, "dnl": b} for t in temps}}
        with mock.patch.multiple(cm, run=run):
            ev = budget.evaluate(phys, d, a.size, 6, ["tt"], [27.0])
        e = ev[("tt", 27.0)]
        assert e["inl_max"] == sorted(a.tolist())[-1] and e["dnl_max"] == sorted(b.tolist())[-1], e
        assert e["yield"] == 1.0


@holds(BUDGET)
def trim_range_takes_the_smaller_side_of_the_window():
    """Row 3 predicted (m1_trim_ratio): the window's reach from the reference tap on its
    smaller side. A reference tap low in the window (down the smaller side) and one high
    (up the smaller side)."""
    budget, _ = _mods()
    phys = _phys()
    d = budget.design(spec(), phys)
    sides = []
    for ref in (3, d.taps - 4):
        r = budget.trim_range(phys, replace(d, ref_tap=ref), "tt", 27.0)
        assert r["min_side"] == sorted([r["down"], r["up"]])[0], r
        sides.append(r["down"] < r["up"])
    assert sides == [True, False], sides


@holds(BUDGET)
def search_behaviour_reports_the_largest_code_move():
    """The report's 'largest move (taps)': the greatest |code with noise - code without|
    over dies and cells, read back here from the same calibrations (a comparator loud
    enough that some codes move and others do not)."""
    budget, cm = _mods()
    phys = _phys()
    d = replace(budget.design(spec(), phys), cmp_noise=0.3)
    n, seed = 12, 6
    sb = budget.search_behaviour(phys, d, n, seed)
    for search in ("sar", "walk"):
        dd = replace(d, search=search)
        still = replace(dd, cmp_noise=0.0, cmp_offset=0.0)
        quiet = cm.calibrate(cm.state(budget._dies(phys, still, n, seed), "tt", 27.0))
        loud = cm.calibrate(cm.state(budget._dies(phys, dd, n, seed), "tt", 27.0))
        moved = sorted(abs(int(a) - int(b)) for a, b in zip(loud["codes"].ravel(), quiet["codes"].ravel()))
        assert moved[0] == 0 < moved[-1], (search, moved[-5:])
        assert sb[search]["max_move"] == moved[-1], (search, sb[search], moved[-1])


@holds(BUDGET)
def untrimmed_sizes_take_the_least_yield_and_greatest_p99():
    """The untrimmed table: per size, the least yield and the greatest INL p99 over the
    conditions (read back here condition by condition), the corners in both orders."""
    budget, cm = _mods()
    phys = _phys()
    n, seed, temps, wl = 40, 6, (-40.0, 85.0), (2.0, 2.0)
    per = {(c, t): cm.untrimmed(phys, wl, c, t, n, seed) for c in ("ss", "ff") for t in temps}
    allinl = sorted(float(v) for r in per.values() for v in r["inl"])
    limits = (allinl[len(allinl) // 2], 10.0)
    ys = [float(((r["inl"] <= limits[0]) & (r["dnl"] <= limits[1])).mean()) for r in per.values()]
    p99 = [float(np.percentile(r["inl"], 99)) for r in per.values()]
    assert sorted(ys)[0] < sorted(ys)[-1] and sorted(p99)[0] < sorted(p99)[-1], (ys, p99)
    for corners in (["ss", "ff"], ["ff", "ss"]):
        u = budget.untrimmed_sizes(phys, [wl], n, seed, corners, temps, limits)[0]
        assert u["yield"] == sorted(ys)[0] and u["inl_p99"] == sorted(p99)[-1], (u, ys, p99)


@holds(BUDGET)
def char_trim_error_is_the_worst_point_over_a_floored_deviation():
    """m1_char_trim: per size and condition, the greatest |model - ngspice| over the curve's
    own deviation from 1, that deviation floored at 2 % (a point within 2 % of 1 is held
    against 2 %), written out point by point here from the committed table."""
    budget, cm = _mods()
    phys = _phys()
    ch = budget.char_checks(phys, spec())
    rows = cm.read_table("trim.csv")
    floored = 0
    for k, got in ch["trim_err"].items():
        pts = sorted((r for r in rows if (r["w"], r["l"], r["corner"], r["temp"]) == k), key=lambda r: r["vb"])
        g = phys.geo(*k)
        i0 = float(g.current(0.0, 0.0, 0.0))
        errs = []
        for r in pts:
            dev = abs(r["ratio"] - 1.0)
            floored += dev < 0.02
            errs.append(abs(float(g.current(0.0, r["vb"], 0.0)) / i0 - r["ratio"]) / (dev if dev > 0.02 else 0.02))
        errs.sort()
        assert errs[0] < errs[-1] and abs(got - errs[-1]) <= 1e-9 * errs[-1], (k, got, errs[-1])
    assert floored, "no point of trim.csv within 2 % of 1: the floor is not exercised"


@holds(BUDGET)
def leak_at_reads_ngspice_in_log_with_a_floor_under_zero():
    """m1_leak's ngspice side: leak.csv's body current interpolated in log at the window
    top, a reading at or under 0 (at Vb = 0 the junction current is negative) floored at
    1e-18 A; the interpolation written out here from the table."""
    budget, cm = _mods()
    phys = _phys()
    d = budget.design(spec(), phys)
    got = budget.leak_at(phys, spec(), d, 85.0)["ngspice"]
    table = cm.read_table("leak.csv")
    assert got, "no ngspice leak at the design's size"
    for corner, v in got.items():
        rows = sorted((r for r in table if r["w"] == d.unary[0] and r["l"] == d.unary[1] and r["corner"] == corner
                       and r["temp"] == 85.0), key=lambda r: r["vb"])
        assert any(r["i_body"] <= 0 for r in rows) and any(r["i_body"] > 1e-18 for r in rows)
        k = next(j for j, r in enumerate(rows) if r["vb"] > d.vtop)
        a, b = rows[k - 1], rows[k]
        la, lb = (math.log(x["i_body"] if x["i_body"] > 1e-18 else 1e-18) for x in (a, b))
        want = math.exp(la + (lb - la) * (d.vtop - a["vb"]) / (b["vb"] - a["vb"]))
        assert abs(v - want) <= 1e-9 * want, (corner, v, want)


@holds(BUDGET)
def comparator_area_takes_the_hottest_temperature():
    """The comparator estimate in the area verdict (the report's subsystem ratio): kT/C at
    the hottest temperature of the conditions (the largest capacitor), 8 and 10 bits."""
    budget, cm = _mods()
    from dacmodel import area
    phys = _phys()
    sp = _small_spec()
    d = budget.design(sp, phys)
    av = budget.area_verdict(sp, phys, d, 20, 6, intrinsic=3.0)
    hot, cold = sorted((-40.0, 27.0, 85.0))[-1], sorted((-40.0, 27.0, 85.0))[0]
    i_lsb = float(sp.const("i_lsb"))
    for a, dd in ((av["area"], d), (av["ten_bit"]["area"], av["ten_bit"]["design"])):
        want = area.comparator(dd.cmp_noise, dd.bits[1], i_lsb, hot)["total"]
        assert abs(a["comparator"]["total"] - want) <= 1e-9 * want, (a["comparator"], want)
        assert area.comparator(dd.cmp_noise, dd.bits[1], i_lsb, cold)["total"] < want


@holds(BUDGET)
def issue_estimate_prints_the_comparators_share_in_quadrature():
    """The hand analysis' comparator share: sqrt(with^2 - without^2), 0 when the comparator
    adds nothing (with below without)."""
    budget, _ = _mods()
    for w, wo in ((0.5, 0.3), (0.3, 0.5)):
        text = budget.issue_estimate_text({"cmp_user": {"with": w, "without": wo}})
        got = float(re.search(r"a share of (\S+) LSB", text).group(1))
        want = math.sqrt(sorted([w * w - wo * wo, 0.0])[-1])
        assert abs(got - want) < 0.006, (w, wo, got, want)


@holds(BUDGET)
def leak_ratio_column_is_the_ratio_farthest_from_one():
    """The report's 'leak ngspice / numpy (worst corner)': the ratio farthest from 1 in log
    (not the least, not the greatest); NaN with none."""
    budget, _ = _mods()
    for ratios in ([0.9, 1.05, 1.5], [0.5, 1.2, 1.3]):
        for order in (ratios, ratios[::-1]):
            assert budget._farthest_or_nan(order) == sorted(order, key=lambda r: abs(math.log(r)))[-1], order
    assert math.isnan(budget._farthest_or_nan([]))


# ---- budget: the report --------------------------------------------------------------------

def _areas(budget, sp, phys, d):
    """The area model's figures for the report's verdict and area sections (no reduction of
    the module under test lies in `areas`: computed once)."""
    if not hasattr(_areas, "a"):
        ten = sp.raw["dac"]["ten_bit"]
        d10 = budget.design(sp, phys, unary=tuple(ten["unary"]), binary=tuple(ten["binary"]), vtop=float(ten["vtop"]),
                            bits=tuple(ten["bits"]), unary_diode=int(ten["replica"]), binary_diode=16,
                            mirror_sigma=float(ten["mirror_sigma"]))
        _areas.a = (budget.areas(d, 3.0), d10, budget.areas(d10, 5.0))
    return _areas.a


def _results(budget, sp, phys, d, order):
    """A budget run's results, every figure written here: per condition (in `order`) INL
    and DNL p99, yield and reach / sigma each worst at an end of the order; a cell's reach
    smaller below on some cells and above on others; per size, body sensitivity, trim error
    and leak ratio over three conditions."""
    ar, d10, a10 = _areas(budget, sp, phys, d)
    n = len(order)
    ev, rg = {}, {}
    for i, c in enumerate(order):
        ev[c] = {"inl_p50": 0.2, "inl_p99": 0.47 if i == 0 else 0.30 + 0.01 * i, "inl_max": 0.5,
                 "dnl_p50": 0.1, "dnl_p99": 0.41 if i == n - 1 else 0.20 + 0.005 * i, "dnl_max": 0.45,
                 "yield": 0.9912 if i == 0 else 0.999 - 0.0001 * i, "p_cell_out": 0.0, "p_die_out": 0.0,
                 "decisions": 60}
        rg[c] = {"down": 0.08, "up": 0.09, "sigma": 0.02, "ratio": 3.21 if i == n - 1 else 4.0 + 0.1 * i}
    lo = -np.array([[0.07, 0.12, 0.09], [0.11, 0.06, 0.10], [0.08, 0.08, 0.13], [0.10, 0.095, 0.07]])
    hi = np.array([[0.10, 0.08, 0.11], [0.07, 0.09, 0.12], [0.12, 0.05, 0.09], [0.08, 0.10, 0.11]])
    t27 = ev[("tt", 27.0)]
    t27.update(inl=np.linspace(0.1, 0.4, 8), dnl=np.linspace(0.05, 0.3, 8), reach_lo=lo, reach_hi=hi)
    char = {"sigma_ratio": {}, "body": {}, "trim_err": {}, "leak_ratio": {}}
    per = {0.8: ([0.91, 1.12, 1.03], [0.05, 0.17, 0.09], [0.9, 1.05, 1.5]),
           1.0: ([1.05, 0.88, 0.97], [0.12, 0.03, 0.08], [0.5, 1.2, 1.3])}
    conds = [("tt", 27.0), ("ss", -40.0), ("ff", 85.0)]
    for w, (body, trim, leak) in per.items():
        seq = list(zip(conds, body, trim, leak))
        for (c, t), b, e, lk in (seq if order[0] == CONDS[0] else seq[::-1]):
            char["sigma_ratio"][(w, c, 27.0)] = 1.0
            char["body"][(w, w, c, t)] = b
            char["trim_err"][(w, w, c, t)] = e
            char["leak_ratio"][(w, w, c, 85.0)] = lk
    src = ("quantisation", "cmp_noise", "all")
    return {
        "design": d, "n": 8, "seed": 6, "cal_lsb": d.cal_lsb, "step_lsb": 0.196,
        "taps_v": [0.004 * k for k in range(16)],
        "cal_wscale": 1.1, "char_stamp": {"unit.csv": "stamp"}, "model_seconds": 1.0, "verdicts": [],
        "eval": ev, "range": rg,
        "eval_at_t": {(c, t): {"p_die_out": 0.0, "yield": 0.999} for c, t in order if t != 27.0},
        "contrib": [{"source": s, **{f"{q}_{t:g}": 0.1 for q in ("inl", "dnl") for t in (-40.0, 27.0, 85.0)}}
                    for s in src],
        "search_behaviour": {s: {"decisions": 60, "moved": 0.01, "max_move": 1, "inl_p99": 0.3, "yield": 0.999}
                             for s in ("sar", "walk")},
        "hand": {k: {"step_lsb": 0.196, "sigma_unit": 0.01, "hand": 0.3, "model": 0.31, "ratio": 1.03}
                 for k in ("quant", "untrimmed", "binary_dnl")} | {"cmp_user": {"with": 0.5, "without": 0.3}},
        "untrimmed": [{"wl": (2.0, 2.0), "sigma_unit": 0.01, "inl_p99": 0.6, "yield": 0.9}],
        "intrinsic": 3.0, "intrinsic_how": "given", "area": ar,
        "ten_bit": {"design": d10, "intrinsic": 5.0, "intrinsic_how": "given", "area": a10,
                    "worst": {"yield": 0.995, "cond": ("ss", 85.0)}},
        "frozen": budget.frozen_table(sp), "char": char,
        "leak": {"model": 1.3e-11, "ngspice": {"tt": 1.2e-11}},
    }


def _char_row(text: str, w: float) -> list[str]:
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 5 and cols[0] == f"{w:g}" and ".." in cols[2]:
            return cols
    raise AssertionError(f"no model-against-ngspice row for W = L = {w:g}")


@holds(BUDGET)
def budget_report_quotes_each_worst_on_its_side():
    """The budget report as printed: the margin's worst-condition yield (least) with its
    condition, INL and DNL p99 worst (greatest) and reach / sigma worst (least); each cell's
    own reach on its smaller side (the distributions' percentiles); per size the body
    sensitivity's least .. greatest, the trim error's greatest and the leak ratio farthest
    from 1. The conditions in both orders."""
    budget, _ = _mods()
    phys = _phys()
    sp = spec()
    d = budget.design(sp, phys)
    from flow.report import Steps
    for order in (CONDS, CONDS[::-1]):
        res = _results(budget, sp, phys, d, order)
        text = budget.write_report(sp, OUT / "report", res, Steps()).read_text()
        ev, rg = res["eval"], res["range"]
        m = re.search(r"worst-condition model yield (\S+) % \((\w+) (\S+) C\)", text)
        y = sorted(ev, key=lambda c: ev[c]["yield"])[0]
        assert (float(m.group(1)), m.group(2), float(m.group(3))) == (round(ev[y]["yield"] * 100, 2), *y), m.groups()
        m = re.search(r"INL p99 worst (\S+) LSB and DNL p99 worst (\S+) LSB", text)
        assert float(m.group(1)) == round(sorted(e["inl_p99"] for e in ev.values())[-1], 3), m.group(0)
        assert float(m.group(2)) == round(sorted(e["dnl_p99"] for e in ev.values())[-1], 3), m.group(0)
        m = re.search(r"window reach / sigma worst (\S+) against", text)
        assert float(m.group(1)) == round(sorted(r["ratio"] for r in rg.values())[0], 2), m.group(0)
        t27 = ev[("tt", 27.0)]
        rr = [sorted([-a, b])[0] / rg[("tt", 27.0)]["sigma"]
              for a, b in zip(t27["reach_lo"].ravel(), t27["reach_hi"].ravel())]
        want = [f"{x:.2f}" for x in np.percentile(rr, [10, 50, 90, 99, 99.9])]
        row = next(line for line in text.splitlines()
                   if line.startswith("| cell's own reach (smaller side) / sigma |"))
        assert [c.strip() for c in row.strip().strip("|").split("|")][1:] == want, (row, want)
        ch = res["char"]
        for w in (0.8, 1.0):
            body = sorted(v for k, v in ch["body"].items() if k[0] == w)
            trim = sorted(v for k, v in ch["trim_err"].items() if k[0] == w)
            leak = sorted((v for k, v in ch["leak_ratio"].items() if k[0] == w), key=lambda r: abs(math.log(r)))
            cols = _char_row(text, w)
            assert cols[2] == f"{body[0]:.3f} .. {body[-1]:.3f}", cols
            assert cols[3] == f"{trim[-1]:.3f}", cols
            assert cols[4] == f"{leak[-1]:.3f}", cols


@holds(BUDGET)
def char_leak_ratio_reads_the_highest_point_of_the_table():
    """m1_char_leak: per size and condition, ngspice's body current over the model's at the
    highest Vb of leak.csv that is at most 0.35 V and above 1e-10 A (the forward end the
    table reaches), picked here from the table."""
    budget, cm = _mods()
    phys = _phys()
    from dacmodel import model
    from flow import netlist
    sp = spec()
    ch = budget.char_checks(phys, sp)
    table = cm.read_table("leak.csv")
    units, rows = int(sp.design["unit"]["count"]), int(sp.design["unit"]["rows"])
    assert ch["leak_ratio"], "no leak ratio"
    for k, got in ch["leak_ratio"].items():
        pts = [r for r in table if (r["w"], r["l"], r["corner"], r["temp"]) == k]
        ok = sorted((r for r in pts if r["i_body"] > 1e-10 and r["vb"] <= 0.35), key=lambda r: r["vb"])
        assert len(ok) > 1 and ok[0]["vb"] < ok[-1]["vb"], (k, len(ok))
        r = ok[-1]
        m = float(model.body_current(r["vb"], model.card(phys.kit_dir, k[0], k[1]), k[3],
                                     netlist.unit_junctions(k[0], units, rows), float(sp.char["vd"]["value"])))
        assert abs(got - r["i_body"] / m) <= 1e-9 * abs(got), (k, got, r["i_body"] / m)


@holds(BUDGET)
def search_picks_the_least_area_that_meets_the_yield():
    """The budget report's "Least area that meets the yield here": among the candidates that
    meet the yield, the one of least area (a smaller one that misses is passed over), in both
    orders of the search."""
    budget, _ = _mods()
    phys = _phys()
    sp = spec()
    d = budget.design(sp, phys)
    from flow.report import Steps
    need = float(budget.budget_cfg(sp)["yield"])
    cands = []
    for (u, b), area, y in ((((2.0, 2.0), (1.0, 1.0)), 9000.0, need + 0.001),
                            (((1.5, 1.5), (1.0, 1.0)), 8000.0, need + 0.0005),
                            (((3.0, 3.0), (1.5, 1.5)), 10000.0, 1.0),
                            (((1.0, 1.0), (0.8, 0.8)), 7000.0, need - 0.01)):
        cands.append({"unary": list(u), "binary": list(b), "cmp_sigma": 0.02, "vtop": 0.066, "step_lsb": 0.2,
                      "yield": y, "cond": ("ss", 27.0), "inl_p99": 0.4, "dnl_p99": 0.3, "area": area})
    for order in (cands, cands[::-1]):
        res = _results(budget, sp, phys, d, CONDS)
        res["search"] = [dict(c) for c in order]
        text = budget.write_report(sp, OUT / "report_search", res, Steps()).read_text()
        m = re.search(r"Least area that meets the yield here: unary (\S+), binary (\S+), .*?, (\d+) um2", text)
        assert m and (m.group(1), m.group(2), m.group(3)) == ("1.5", "1", "8000"), m and m.group(0)
