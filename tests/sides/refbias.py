"""Sides of the bias block's figures (blocks/refbias/bench.py): ref_line_sys (the worse of the
two gate lines' pfet copies), ref_line_sys_model and ref_vgs_model (the ratio farther from 1,
a ratio of the wrong sign before any other) and ref_line_reach (the greatest |lines' ratio - 1|
over the Monte Carlo, on either side of 1), with the report's column that prints the last.
Every input is written here with its sides unequal and run in both orders (the unary line the
worse, then the binary; the worst instance early, then late); the side each assertion wants
is computed here with sorted(...), never by the product's own reduction."""
from __future__ import annotations

import math

import numpy as np

from flow.figures import cond_key

from . import holds, spec

BENCH = "blocks/refbias/bench.py"
# none: each reduction here moves a row's value or the report's worst |ratio - 1|
EQUIVALENT: dict = {}

KEY = ("tt", 27.0)
K = cond_key(*KEY)


def _bench():
    # imported at call time: a swapped copy loaded in place of the module is the one used
    from blocks.refbias import bench
    return bench


def _nominal(euna, ebin, vbu, vbb):
    tg = _bench().targets(spec())
    return {"pu": [tg["unary"] * (1.0 + euna)], "pb": [tg["binary"] * (1.0 + ebin)], "vbu": [vbu], "vbb": [vbb],
            "vcas": [1.0], "cal": [1.1 * spec().const("i_lsb")], "nru": [0.3], "idd": 1.6e-4}


def _pred(copies_u, copies_b, gate_u, gate_b):
    return {KEY: {"copies": {"unary": copies_u, "binary": copies_b}, "gates": {"vbu": gate_u, "vbb": gate_b},
                  "vcas": {"vcas": 1.0}, "cal_lsb": 1.1, "supply": 1.6e-4}}


def _value(figs, row):
    v = figs[row]["values"].get(K)
    assert v is not None and v == v, (row, figs[row])
    return v


def _farther(ratios):
    """The ratio farther from 1 in log terms; one of the wrong sign (or 0) before any other."""
    wrong = [x for x in ratios if not x > 0]
    if wrong:
        return wrong[0]
    return sorted(ratios, key=lambda x: abs(math.log(x)))[-1]


@holds(BENCH)
def line_sys_takes_the_worse_lines_copy():
    """ref_line_sys: the worse |I / target - 1| of the unary and the binary line's copies, the
    worse on either line and of either sign."""
    for euna, ebin in ((0.002, -0.0035), (-0.0035, 0.002), (0.0035, -0.002), (-0.002, 0.0035)):
        r = _nominal(euna, ebin, 0.6, 0.55)
        tg = _bench().targets(spec())
        errs = sorted([abs(r["pu"][0] / tg["unary"] - 1.0), abs(r["pb"][0] / tg["binary"] - 1.0)])
        assert errs[0] < errs[-1]
        figs, _ = _bench().figures(spec(), {KEY: r}, {}, _pred(euna, ebin, 0.6, 0.55))
        assert abs(_value(figs, "ref_line_sys") - 100.0 * errs[-1]) < 1e-9, (euna, ebin, _value(figs, "ref_line_sys"))


# (unary's ratio, binary's ratio) against the model: the one farther from 1 below, then above,
# then of the wrong sign, each on either line
RATIOS = ((1.3, 0.7), (0.7, 1.3), (1.45, 0.75), (0.75, 1.45), (-0.5, 1.2), (1.2, -0.5))


@holds(BENCH)
def line_sys_model_takes_the_copy_ratio_farther_from_1():
    """ref_line_sys_model: each line's copy error over the model's, the ratio farther from 1."""
    euna, ebin = 0.002, -0.003
    for ru, rb in RATIOS:
        r = _nominal(euna, ebin, 0.6, 0.55)
        tg = _bench().targets(spec())
        eu, eb = r["pu"][0] / tg["unary"] - 1.0, r["pb"][0] / tg["binary"] - 1.0
        p = _pred(eu / ru, eb / rb, 0.6, 0.55)
        want = _farther([eu / p[KEY]["copies"]["unary"], eb / p[KEY]["copies"]["binary"]])
        figs, _ = _bench().figures(spec(), {KEY: r}, {}, p)
        got = _value(figs, "ref_line_sys_model")
        assert abs(got - want) < 1e-9 and abs(got - (ru if abs(want - ru) < 1e-6 else rb)) < 1e-6, (ru, rb, got, want)


@holds(BENCH)
def vgs_model_takes_the_gate_ratio_farther_from_1():
    """ref_vgs_model: VBU and VBB each over the table's VGS, the ratio farther from 1."""
    gu, gb = 0.62, 0.57
    for ru, rb in RATIOS:
        r = _nominal(0.002, -0.003, gu * ru, gb * rb)
        want = _farther([r["vbu"][0] / gu, r["vbb"][0] / gb])
        figs, _ = _bench().figures(spec(), {KEY: r}, {}, _pred(0.002, -0.003, gu, gb))
        got = _value(figs, "ref_vgs_model")
        assert abs(got - want) < 1e-12 and abs(got - (ru if abs(want - ru) < 1e-9 else rb)) < 1e-9, (ru, rb, got, want)


def _mc(n):
    u, i = spec().raw["refbias"]["units"], spec().const("i_lsb")
    copies = np.linspace(-0.005, 0.005, n)
    return {"pu": u["unary"] * i * (1 + copies), "pb": np.full(n, u["binary"] * i), "vbu": np.full(n, 0.6),
            "vbb": np.full(n, 0.55), "vcas": np.full(n, 1.1), "ran": {"seed": int(spec().raw["refbias"]["mc"]["seed"])}}


def _loads(ratios):
    per_cell, i = int(spec().design["unit"]["count"]), spec().const("i_lsb")
    ratios = np.asarray(ratios, dtype=float)
    return {"icell": per_cell * i * (1 + ratios), "ibit": np.full(len(ratios), _bench().LOAD_BIT * i),
            "icn": np.array([per_cell * i]), "ibn": np.array([_bench().LOAD_BIT * i])}


MC_PRED = {KEY: {"lines": {"copies": 0.0045, "unary_replica": 0.0095, "binary_replica": 0.0057,
                           "ratio": math.sqrt(0.0045 ** 2 + 0.0095 ** 2 + 0.0057 ** 2)}, "reach": 0.0857}}


@holds(BENCH)
def line_reach_takes_the_greatest_deviation_either_side():
    """ref_line_reach and the report's "worst |ratio - 1|": the greatest |lines' ratio - 1| of
    any instance, 3 % below 1 beside 1 % above (and the reverse), the worst instance first and
    then last of 30."""
    from blocks.refbias import report
    n = 30
    for big, other in ((-0.03, 0.01), (0.03, -0.01)):
        for at in (0, n - 1):
            ratios = np.linspace(-0.004, 0.004, n)
            ratios[at], ratios[n // 2] = big, other
            ld = _loads(ratios)
            got_r = _bench().cell_ratios(spec(), ld)        # the ratios as the bench reads them (no reduction)
            want = sorted(abs(float(x)) for x in got_r)[-1]
            assert abs(want - abs(big)) < 1e-9 and sorted(abs(float(x)) for x in got_r)[0] < want
            figs, det = _bench().figures(spec(), {}, {KEY: _mc(n)}, MC_PRED, {KEY: ld})
            assert abs(_value(figs, "ref_line_reach") - want / MC_PRED[KEY]["reach"]) < 1e-9, (big, at, figs["ref_line_reach"])
            assert abs(det["mc"][K]["worst_ratio"] - want) < 1e-12, det["mc"][K]["worst_ratio"]
            text = "\n".join(body for _, body in report.sections(spec(), {"details": det}))
            rows = [[c.strip() for c in line.strip().strip("|").split("|")] for line in text.splitlines()]
            row = next(c for c in rows if c and c[0] == K and len(c) == 9)
            assert row[7] == f"{100 * want:.3f} %", row
