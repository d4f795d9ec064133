"""The trim path's parts on their own (blocks/trim/parts.py): the ladder's taps, its Monte
Carlo and one 16:1 mux in ngspice against their numpy models and the M1 budget; each row
met at the spec's conditions, a case just past each limit fails and one inside passes,
planted faults (two taps shorted: damage to a copy of the taps deck; a window below VSS,
narrow segments) fail by name."""
import math
import re

import numpy as np
import pytest

import plants
from conftest import need_kit, run_dir, spec_with
from flow import netlist
from dacmodel import area, budget, sizing
from flow.figures import Figures, cond_key
from blocks.trim import parts
from blocks.trim import netlist as trim_netlist

ROWS = parts.ROWS_TAPS + parts.ROWS_MC + parts.ROWS_MUX


@pytest.fixture(scope="module")
def trim(spec):
    need_kit("ngspice")
    d = run_dir("trim_parts")
    win = budget.window(spec)
    temps = [t for _, t in spec.conditions(parts.ROWS_TAPS + parts.ROWS_MC)]
    return {"dir": d, "win": win, "net": trim_netlist.write_trim(spec, win, d / "trim.spice"),
            "nets": trim_netlist.bench_copies(spec, win, d / "tc", temps)}


@pytest.fixture(scope="module")
def benches(spec, trim):
    """The three benches at the rows' own conditions, and the figures."""
    taps = parts.run_taps(spec, trim["nets"], trim["dir"] / "taps", workers=2)
    mc = parts.run_ladder_mc(spec, trim["nets"], trim["dir"] / "mc", workers=2)
    mux = parts.run_mux(spec, trim["net"], trim["dir"] / "mux", workers=2)
    F = Figures(spec)
    det = parts.figures(spec, taps, mc, mux, F, trim["win"])
    return {"taps": taps, "mc": mc, "mux": mux, "F": F, "det": det}


def _fig(spec, benches, trim, models=None, **over):
    """Figures again from the same bench results, some replaced (planted) ones."""
    F = Figures(spec)
    res = {k: over.get(k, benches[k]) for k in ("taps", "mc", "mux")}
    with plants.trim_models(parts, models):
        det = parts.figures(spec, res["taps"], res["mc"], res["mux"], F, trim["win"])
    return F, det


def _met(spec, F, row, key=None):
    vals = F.figs[row]["values"]
    vals = {key: vals[key]} if key else vals
    return all(spec.rows[row].judge(v) for v in vals.values())


# ------------------------------------------------------------------ the design
def test_rows_met_at_the_spec_conditions(spec, benches):
    F = benches["F"]
    for row in ROWS:
        want = {cond_key(c, t) for c in spec.rows[row].corners for t in spec.rows[row].temps}
        assert set(F.figs[row]["values"]) == want, row
        assert not F.figs[row]["reasons"], (row, F.figs[row]["reasons"])
        assert _met(spec, F, row), (row, F.figs[row]["values"])


def test_benches_ran_what_the_spec_says(spec, benches):
    for (c, t), r in benches["taps"].items():
        assert r["ran"]["lib"] == spec.lib(c) and t in r["ran"]["temps"] and r["ran"]["num_threads"] == 1
        assert r["taps"][0] == 0.0 and np.all(np.diff(r["taps"]) > 0)
    mc = spec.raw["trim"]["mc"]
    r = benches["mc"]
    assert r["ran"]["lib"] == spec.lib("tt", mc=True) and r["ran"]["seed"] == mc["seed"]
    assert r["ran"]["temps"] == [27.0] and r["taps"].shape == (mc["count"], spec.taps())
    for (c, t), r in benches["mux"].items():
        assert r["ran"]["lib"] == spec.lib(c) and t in r["ran"]["temps"] and r["ran"]["num_threads"] == 1
        assert list(r["code"]) == list(range(16))


def test_pfets_are_off_in_the_window(benches):
    """The R_on model's premise: the on path's pfets carry nothing of the test current."""
    for r in benches["mux"].values():
        assert np.max(r["p_share"]) < 1e-4


def test_mux_leakage_offset_is_negligible(benches):
    """Without test current B sits on its tap: the off branches' leakage moves it by far
    less than the test current's drop (which the R_on difference takes out anyway)."""
    for r in benches["mux"].values():
        assert np.max(np.abs(r["offset"])) < 1e-3 * parts.ITEST * np.min(r["ron"])


# ------------------------------------------------------------------ taps
short_taps = plants.short_taps    # the damage both trim test files plant


def test_shorted_taps_fail_model_tap_err_by_name(spec, trim, benches, monkeypatch):
    """Taps 7 and 8 tied by a 0 V source in a copy of the taps deck."""
    hit = plants.on_decks(monkeypatch, lambda d: short_taps(d, "T7", "T8"), lambda d, n: n == "taps")
    taps = parts.run_taps(spec, trim["nets"], trim["dir"] / "short", [("tt", 27.0)])
    assert len(hit) == 1, hit
    assert "VPLANT_SHORT T7 T8 0" in (trim["dir"] / "short" / "taps_tt_27C" / "taps.cir").read_text()
    F, det = _fig(spec, benches, trim, taps=taps)
    assert not _met(spec, F, "model_tap_err", "tt 27C"), F.figs["model_tap_err"]
    assert det["taps"]["tt 27C"]["worst_tap"] in (7, 8)
    # rows whose benches did not run are NaN with a reason, not missing
    assert "did not run" in F.figs["model_tap_err"]["reasons"]["tt 85C"]


def test_model_tap_err_edges(spec, trim, benches):
    """A swapped tap pair or a doubled vtop is many spacings off; every model tap moved by
    just over / under a tenth of the smallest spacing fails / passes (tt 27 C, where the
    ladder sits on the model within 0.001 spacing)."""
    m = parts.tap_model(spec, trim["win"])
    sp = float(np.min(np.diff(m)))
    swapped = m.copy()
    swapped[[7, 8]] = m[[8, 7]]
    for bad in (swapped, 2 * m):
        F, _ = _fig(spec, benches, trim, models={"taps": bad})
        assert not _met(spec, F, "model_tap_err")
    for k, ok in ((0.105, False), (0.095, True)):
        moved = m + np.r_[0.0, np.full(15, k * sp)]
        F, _ = _fig(spec, benches, trim, models={"taps": moved})
        assert _met(spec, F, "model_tap_err", "tt 27C") == ok, (k, F.figs["model_tap_err"]["values"])


def test_tap_sys_err_edges(spec, trim, benches):
    """The design's taps scaled so the worst condition reads 1 % past / inside the limit."""
    lim = spec.rows["tap_sys_err"].max / 100
    d = np.asarray(trim["win"]["taps"])
    q = min(float(np.min(r["taps"][1:] / d[1:])) for r in benches["taps"].values())
    m = parts.tap_model(spec, trim["win"])
    for f, ok in ((1.01, False), (0.99, True)):
        win = dict(trim["win"], taps=list(d * q / (1 - f * lim)))
        F = Figures(spec)
        with plants.trim_models(parts, {"taps": m}):
            parts.figures(spec, benches["taps"], benches["mc"], benches["mux"], F, win)
        assert _met(spec, F, "tap_sys_err") == ok, F.figs["tap_sys_err"]["values"]


# ------------------------------------------------------------------ Monte Carlo
def test_ladder_mc_is_repeatable(spec, trim, benches):
    again = parts.run_ladder_mc(spec, trim["nets"], trim["dir"] / "mc_again")
    assert np.array_equal(again["taps"], benches["mc"]["taps"])
    assert np.all(benches["mc"]["taps"].std(axis=0)[1:] > 0)


def test_ladder_mc_ratio_edges(spec, trim, benches):
    r0 = benches["F"].figs["ladder_mc_ratio"]["values"]["tt 27C"]
    s = parts.tap_sigma_model(spec, trim["win"])
    row = spec.rows["ladder_mc_ratio"]
    for target, ok in ((row.min * 0.99, False), (row.min * 1.01, True), (row.max * 1.01, False),
                       (row.max * 0.99, True)):
        F, _ = _fig(spec, benches, trim, models={"sigma": s * r0 / target})
        assert _met(spec, F, "ladder_mc_ratio") == ok, (target, F.figs["ladder_mc_ratio"]["values"])


def test_tap_mc_budget_edges(spec, trim, benches):
    r0 = benches["F"].figs["tap_mc_budget"]["values"]["tt 27C"]
    b = np.asarray(benches["det"]["sigma"]["budget"])
    for f, ok in ((1.01, False), (0.99, True)):
        F, _ = _fig(spec, benches, trim, models={"budget": b * r0 / (f * spec.rows["tap_mc_budget"].max)})
        assert _met(spec, F, "tap_mc_budget") == ok


def test_narrow_segments_fail_the_budget(spec, trim, benches):
    """Segments at the narrowest width (0.35 um, L for the budget's segment R, sized without
    the temperature rule: no drift target): sigma ~4x the design's, past the budget's
    allowance; held against the design's budget and model."""
    l_seg = round(area.res_length(area.res_ohm(spec.raw["dac"]["ladder"]["l_seg"], spec.raw["dac"]["ladder"]["w"]),
                                  0.35), 3)
    narrow = spec_with({"dac": {"ladder": {"w": 0.35, "l_seg": l_seg}}}, "trim_parts_narrow")
    d = trim["dir"] / "narrow"
    lad = sizing.ladder_for(dict(sizing.config(narrow), drift=math.inf), trim["win"]["taps"])
    nets = trim_netlist.bench_copies(narrow, trim["win"], d, [27.0], lad=lad)
    assert "res_xhigh_po_0p35 L=0.3" in nets[27.0].read_text()
    mc = parts.run_ladder_mc(spec, nets, d)
    F, det = _fig(spec, benches, trim, mc=mc)
    assert not _met(spec, F, "tap_mc_budget"), F.figs["tap_mc_budget"]["values"]
    assert F.figs["tap_mc_budget"]["values"]["tt 27C"] > 2.0
    assert not _met(spec, F, "ladder_mc_ratio")


def test_zero_spread_is_a_reason(spec, trim, benches):
    flat = {"taps": np.tile(parts.tap_model(spec, trim["win"]), (30, 1))}
    F, _ = _fig(spec, benches, trim, mc=flat)
    for row in parts.ROWS_MC:
        assert "zero Monte Carlo spread" in F.figs[row]["reasons"]["tt 27C"]


def test_budget_sigma_is_a_fixed_draw(spec, trim):
    a = parts.budget_tap_sigma(spec, trim["win"], n=2000)
    assert np.array_equal(a, parts.budget_tap_sigma(spec, trim["win"], n=2000))
    # the budget draws the divider ratio with a whole segment's sigma: the top tap's is that
    top = spec.raw["dac"]["window"]["vtop"] * budget.design(spec).ladder_sigma
    assert a[-1] == pytest.approx(top, rel=0.05)


# ------------------------------------------------------------------ mux
def test_mux_ron_model_edges(spec, trim, benches):
    """A model off by 2x fails either way; scaled to 1 % past / inside either limit."""
    ron0 = parts.ron_model     # the product's model, taken before the test replaces it
    for k in (2.0, 0.5):
        F, _ = _fig(spec, benches, trim, models={"ron": lambda s, c, t, v, k=k: k * ron0(s, c, t, v)})
        assert not any(spec.rows["mux_ron_ratio"].judge(v) for v in F.figs["mux_ron_ratio"]["values"].values())
    q = np.concatenate([benches["det"]["ron"][k]["ratio"] for k in benches["det"]["ron"]])
    row = spec.rows["mux_ron_ratio"]
    for k, ok in ((q.max() / (row.max * 1.01), False), (q.max() / (row.max * 0.99), True),
                  (q.min() / (row.min * 0.99), False), (q.min() / (row.min * 1.01), True)):
        F, _ = _fig(spec, benches, trim, models={"ron": lambda s, c, t, v, k=k: k * ron0(s, c, t, v)})
        assert _met(spec, F, "mux_ron_ratio") == ok, (k, F.figs["mux_ron_ratio"]["values"])


def test_window_below_vss_fails_mux_fwd(spec, trim, benches):
    """A window whose taps sit below VSS (the mux driven at the design's taps shifted down)
    forward-biases the nfets' junctions on VSUB: the whole window (-66 mV) and 1.5 mV fail,
    0.5 mV passes; the details name the device."""
    for shift, ok in ((-0.066, False), (-0.0015, False), (-0.0005, True)):
        low = dict(trim["win"], taps=[float(v) + shift for v in trim["win"]["taps"]])
        mux = parts.run_mux(spec, trim["net"], trim["dir"] / f"shift{abs(shift) * 1e4:g}", [("tt", 85.0)],
                            win=low)
        F, det = _fig(spec, benches, trim, mux=mux)
        assert _met(spec, F, "mux_fwd", "tt 85C") == ok, (shift, F.figs["mux_fwd"]["values"])
        at = det["fwd"]["tt 85C"]
        assert at["fwd"] == pytest.approx(-shift, rel=0.01) and at["device"].startswith("XN")
        assert at["body"] == "VSUB"


def test_broken_benches_leave_reasons(spec, trim):
    """A failed bench: every row NaN with its one-line reason, nothing raised."""
    F = Figures(spec)
    bad = {c: {"error": "taps bench: ngspice x.cir: exit code 1"} for c in spec.conditions(parts.ROWS_TAPS)}
    parts.figures(spec, bad, {"error": "ladder mc bench: no"}, {}, F, trim["win"])
    for row in ROWS:
        vals, why = F.figs[row]["values"], F.figs[row]["reasons"]
        assert vals and all(v != v for v in vals.values()) and set(why) == set(vals), row
        assert all("\n" not in w for w in why.values())
