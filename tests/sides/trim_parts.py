"""Sides of the trim path's parts on their own (blocks/trim/parts.py): rows tap_sys_err,
model_tap_err, tap_mc_budget, mux_ron_ratio and mux_fwd, the mux bench's forward bias, its
ties and the pfets' share of the test current, the report's mux table (R_on codes min .. max,
worst ratio, pfet share), the R_on model's "not on" reason, and the resistor width clamp the
ladder's sigma model draws through. Every input is written here with its sides unequal, and
each figure is run in both orders (the worse item first, then last). No ngspice run: the mux
bench's vectors are written as the deck's wrdata files would be, into this test's run folder."""
from __future__ import annotations

import math
import re

import numpy as np

import plants
from conftest import TBUILD, need_kit
from flow import kit
from flow.figures import Figures, cond_key

from . import holds, spec

PARTS = "blocks/trim/parts.py"
NTAP = 16
DESIGN = np.linspace(0.0, 0.066, NTAP)          # a window's taps [V], tap 0 at 0 V

# Every reduction in blocks/trim/parts.py is held by a check below: none stands here.
EQUIVALENT: dict = {}


def _parts():
    from blocks.trim import parts
    return parts


def _win():
    return {"taps": DESIGN.tolist()}


def _figures(taps=None, mc=None, mux=None, models=None):
    p = _parts()
    F = Figures(spec())
    m = {"taps": DESIGN, "sigma": np.full(NTAP, 1e-3), "budget": np.full(NTAP, 1e-3),
         "ron": lambda s, c, t, v: np.full(len(v), 5e3)}
    m.update(models or {})
    with plants.trim_models(p, m):
        det = p.figures(spec(), taps or {}, mc or {"error": "ladder mc bench: not run in this check"}, mux or {}, F,
                        _win())
    return F, det


def _value(F, row, corner, temp):
    v = F.figs[row]["values"].get(cond_key(corner, temp))
    assert v is not None and v == v, (row, F.figs[row])
    return v


def _sections(det) -> str:
    return "\n".join(body for _, body in _parts().sections(spec(), det))


# ---------------------------------------------------------------- ladder taps
@holds(PARTS)
def tap_sys_err_takes_the_worst_tap():
    """tap_sys_err: the worst |V / V_design - 1| over taps 1..15, in %. One tap 2 % up and
    another 3 % down give 3 %, whichever of the two is the lower tap."""
    for e3, e9 in ((0.02, -0.03), (-0.03, 0.02), (0.035, -0.01), (-0.01, 0.035)):
        e = np.zeros(NTAP)
        e[3], e[9] = e3, e9
        v = DESIGN * (1.0 + e)
        F, _ = _figures(taps={("tt", 27.0): {"taps": v}})
        want = sorted(abs(x) for x in (e3, e9))[-1] * 100.0
        got = _value(F, "tap_sys_err", "tt", 27.0)
        assert abs(got - want) < 1e-9, (e3, e9, got, want)


@holds(PARTS)
def model_tap_err_takes_the_worst_tap_over_the_smallest_spacing():
    """model_tap_err: the worst |ngspice - model| over the model's smallest tap spacing; the
    report names that tap and its signed error. Model spacings 4.4 mV, one 2.0 mV and one
    6.0 mV; a tap 0.2 mV off and another 0.3 mV off, in both orders of the two."""
    sp = np.full(NTAP - 1, 4.4e-3)
    sp[2], sp[12] = 2.0e-3, 6.0e-3
    mt = np.concatenate([[0.0], np.cumsum(sp)])
    for (ka, ea), (kb, eb) in ((((4, 0.2e-3), (11, -0.3e-3))), ((4, -0.3e-3), (11, 0.2e-3))):
        v = mt.copy()
        v[ka] += ea
        v[kb] += eb
        F, det = _figures(taps={("tt", 27.0): {"taps": v}}, models={"taps": mt})
        spacing = sorted(abs(float(x)) for x in np.diff(mt))[0]
        worst_tap, worst = sorted(((abs(ea), ka, ea), (abs(eb), kb, eb)))[-1][1:]
        got = _value(F, "model_tap_err", "tt", 27.0)
        assert abs(got - abs(worst) / spacing) < 1e-9, (got, abs(worst) / spacing)
        d = det["taps"][cond_key("tt", 27.0)]
        assert d["worst_tap"] == worst_tap and abs(d["worst_mV"] - worst * 1e3) < 1e-9, d
        assert abs(d["spacing_mV"] - spacing * 1e3) < 1e-9, d
        # the report's ladder table: worst against the model, mV (tap), and the model spacing
        row = [ln for ln in _sections(det).splitlines() if ln.startswith(f"| {cond_key('tt', 27.0)} |")][0]
        cols = [c.strip() for c in row.strip().strip("|").split("|")]
        assert cols[4] == f"{worst * 1e3:.4g} ({worst_tap})" and cols[5] == f"{spacing * 1e3:.4g}", cols


def _mc_taps(sigma, count=30, seed=7):
    """count ladders whose taps have exactly the sample sigma (ddof 1) given (tap 0 at 0 V)."""
    z = np.random.default_rng(seed).standard_normal((count, NTAP))
    z = (z - z.mean(axis=0)) / z.std(axis=0, ddof=1)
    x = DESIGN + z * np.asarray(sigma)
    x[:, 0] = 0.0
    return x


@holds(PARTS)
def tap_mc_budget_takes_the_worst_tap():
    """tap_mc_budget: the greatest Monte Carlo sigma / budget sigma over taps 1..15. The
    budget's sigma varies over the taps; one tap 1.2x its budget and one 0.7x, in both
    orders (the worse one the lower tap, then the upper)."""
    bud = 1e-3 * (1.0 + 0.05 * np.arange(NTAP))
    for qa, qb in ((1.2, 0.7), (0.7, 1.2)):
        q = np.full(NTAP, 0.95)
        q[5], q[12] = qa, qb
        F, det = _figures(mc={"taps": _mc_taps(q * bud)}, models={"budget": bud})
        want = sorted(q[1:])[-1]
        got = _value(F, "tap_mc_budget", "tt", 27.0)
        assert abs(got - want) < 1e-9, (got, want)
        assert det["sigma"]["budget_worst_tap"] == (5 if qa > qb else 12), det["sigma"]


# ---------------------------------------------------------------- mux
def _mux_x(ron, p_share=None):
    v = DESIGN
    return {"code": np.arange(NTAP), "ron": np.asarray(ron, dtype=float), "offset": np.zeros(NTAP),
            "fwd": -0.2, "fwd_at": {"device": "XN0_0_0", "terminal": "S", "code": 0, "fwd": -0.2, "ties": 1},
            "p_share": np.asarray(p_share if p_share is not None else np.zeros(NTAP)), "v_tap": v}


@holds(PARTS)
def mux_ron_ratio_takes_the_code_farthest_from_the_model():
    """mux_ron_ratio: the ratio ngspice / model at the code farthest from 1 (in log: 0.8 is
    farther than 1.2, 1.3 farther than 0.85), at either end of the codes; the report prints
    that ratio and its code."""
    model_ron = 4e3 + 200.0 * np.arange(NTAP)
    for qa, qb in ((0.8, 1.2), (1.2, 0.8), (0.85, 1.3), (1.3, 0.85)):
        q = np.full(NTAP, 1.02)
        q[2], q[12] = qa, qb
        mux = {("tt", 27.0): _mux_x(q * model_ron)}
        F, det = _figures(mux=mux, models={"ron": lambda s, c, t, v: model_ron[:len(v)]})
        want_q, want_k = sorted(((abs(math.log(qa)), qa, 2), (abs(math.log(qb)), qb, 12)))[-1][1:]
        got = _value(F, "mux_ron_ratio", "tt", 27.0)
        assert abs(got - want_q) < 1e-9, (qa, qb, got)
        assert det["ron"][cond_key("tt", 27.0)]["worst_code"] == want_k
        row = [ln for ln in _sections(det).splitlines() if ln.startswith(f"| {cond_key('tt', 27.0)} |")][0]
        assert f"| {want_q:.3f} ({want_k}) |" in row, row


@holds(PARTS)
def mux_report_prints_each_columns_side():
    """The mux table: R_on over the codes as least .. greatest (ngspice and model), and the
    greatest pfet share over the codes. Each extreme at a code of its own, arrays forward and
    reversed."""
    base_sim = 5e3 + 37.0 * np.sin(np.arange(NTAP))
    base_sim[3], base_sim[10] = 4.2e3, 6.7e3
    base_mod = 5.1e3 + 41.0 * np.cos(np.arange(NTAP))
    base_mod[13], base_mod[1] = 3.9e3, 7.3e3
    base_share = np.full(NTAP, 2e-9)
    base_share[6], base_share[14] = 4e-6, 1e-8
    for order in (slice(None), slice(None, None, -1)):
        sim, mod, share = base_sim[order].copy(), base_mod[order].copy(), base_share[order].copy()
        F, det = _figures(mux={("tt", 27.0): _mux_x(sim, p_share=share)},
                          models={"ron": lambda s, c, t, v, mod=mod: mod[:len(v)]})
        row = [ln for ln in _sections(det).splitlines() if ln.startswith(f"| {cond_key('tt', 27.0)} |")][0]
        cols = [c.strip() for c in row.strip().strip("|").split("|")]
        ss, sm = sorted(sim), sorted(mod)
        assert cols[1] == f"{ss[0] / 1e3:.2f} .. {ss[-1] / 1e3:.2f}", cols
        assert cols[2] == f"{sm[0] / 1e3:.2f} .. {sm[-1] / 1e3:.2f}", cols
        assert cols[4] == f"{sorted(share)[-1]:.1e}", cols


# the synthetic mux: two nfets on the path (XNA, XNB) and three of the tree's pfets, each
# at the nets the deck would bias; node voltages per code are set below
_NETS = ("B", "T0", "VDD", "VSS", "VSUB", "xdut.m1", "xdut.m2")
_DEVS = [("xna", "n", "x.xdut.xna.m0", {"d": "xdut.m1", "g": "VDD", "s": "B", "b": "VSUB"}),
         ("xnb", "n", "x.xdut.xnb.m0", {"d": "xdut.m2", "g": "VDD", "s": "T0", "b": "VSUB"}),
         ("xp0_0_0", "p", "x.xdut.xp0_0_0.m0", {"d": "xdut.m1", "g": "VSS", "s": "B", "b": "VDD"}),
         ("xp0_0_1", "p", "x.xdut.xp0_0_1.m0", {"d": "xdut.m2", "g": "VSS", "s": "B", "b": "VDD"}),
         ("xp1_0_0", "p", "x.xdut.xp1_0_0.m0", {"d": "xdut.m1", "g": "VSS", "s": "xdut.m2", "b": "VDD"})]
ITEST = 1e-7


def _write(path, cols: dict):
    names = list(cols)
    rows = zip(*(np.asarray(cols[n], dtype=float) for n in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")


def _mux_run(devs, folder):
    """_mux_result on wrdata files written as the mux deck writes them. Forward biases: XNA's
    drain 4 mV at code 5, its source 6.9995 mV at code 2 (within 1 uV of the worst: a tie),
    XNB's drain 7 mV at code 11 (the worst); the pfets' share at code 0 is 3e-3 (level 0) over
    1e-3 (level 1), at code 1 2e-3 (level 0) under 5e-3 (level 1)."""
    p = _parts()
    code = np.arange(NTAP, dtype=float)
    v = {"B": np.full(NTAP, 0.2), "T0": np.zeros(NTAP), "VDD": np.full(NTAP, 1.8), "VSS": np.zeros(NTAP),
         "VSUB": np.zeros(NTAP), "xdut.m1": np.full(NTAP, 0.3), "xdut.m2": np.full(NTAP, 0.3)}
    v["xdut.m1"][5], v["B"][2], v["xdut.m2"][11] = -0.004, -0.0069995, -0.007
    ron = 5e3 + 10.0 * code
    nodes = [(p._safe(n), n) for n in _NETS]
    i0 = {f"i_{d[0]}": np.zeros(NTAP) for d in devs}
    it = {k: x.copy() for k, x in i0.items()}
    it["i_xp0_0_0"][0], it["i_xp1_0_0"][0] = 3e-3 * ITEST, 1e-3 * ITEST
    it["i_xp0_0_1"][1], it["i_xp1_0_0"][1] = 2e-3 * ITEST, 5e-3 * ITEST
    folder.mkdir(parents=True, exist_ok=True)
    tg = "tt_85C"
    _write(folder / f"mux_i0_{tg}.txt", {"v-sweep": code, **{p._safe(n): v[n] for n in _NETS}})
    vt = dict(v, B=v["B"] + ITEST * ron)
    _write(folder / f"mux_it_{tg}.txt", {"v-sweep": code, **{p._safe(n): vt[n] for n in _NETS}})
    _write(folder / f"mux_id_i0_{tg}.txt", i0)
    _write(folder / f"mux_id_it_{tg}.txt", it)
    ids = [(f"i_{d[0]}", d[2]) for d in devs]
    x = p._mux_result({"dir": folder, "ran": {"temps": [85.0]}}, tg, devs, nodes, ids, DESIGN.tolist(), ITEST)
    return x, v, i0, it


def _bias(v, kind, term, tn):
    return (v[term["b"]] - v[term[tn]]) if kind == "n" else (v[term[tn]] - v[term["b"]])


@holds(PARTS)
def mux_fwd_takes_the_greatest_forward_bias_and_its_ties():
    """mux_fwd: the greatest forward bias on any junction over every code, the junction
    and code it names, how many junctions come within 1 uV of it, and the report's line; the
    devices in the deck's order and reversed."""
    for k, devs in enumerate((_DEVS, _DEVS[::-1])):
        x, v, _, _ = _mux_run(devs, TBUILD / "sides_checks" / "trim_parts_mux" / f"order{k}")
        per = [(float(sorted(_bias(v, kind, t, tn))[-1]), inst, tn) for inst, kind, _, t in devs for tn in "sd"]
        want, inst, tn = sorted(per, key=lambda r: r[0])[-1]
        assert abs(x["fwd"] - want) < 1e-12 and abs(want - 0.007) < 1e-12, (x["fwd"], want)
        at = x["fwd_at"]
        assert (at["device"], at["terminal"], at["code"]) == ("XNB", "D", 11), at
        assert at["ties"] == sum(1 for b, _, _ in per if b >= want - 1e-6) == 2, at
        F, det = _figures(mux={(c, 85.0): x for c in ("tt", "ss", "ff")})
        for c in ("tt", "ss", "ff"):
            assert abs(_value(F, "mux_fwd", c, 85.0) - want) < 1e-12
        line = [ln for ln in _sections(det).splitlines() if ln.startswith("Largest forward bias")][0]
        assert "'code': 11" in line and "'ties': 2" in line and f"'fwd': {want!r}" in line, line


@holds(PARTS)
def mux_p_share_takes_the_greatest_pfet_per_code():
    """p_share: per code, the greatest share of the test current any on-path pfet carries
    (the larger one first at code 0, last at code 1); the report prints the greatest over the
    codes."""
    for k, devs in enumerate((_DEVS, _DEVS[::-1])):
        x, _, i0, it = _mux_run(devs, TBUILD / "sides_checks" / "trim_parts_share" / f"order{k}")
        p = _parts()
        for c in range(NTAP):
            on = [abs(it[f"i_{a}"][c] - i0[f"i_{a}"][c]) / ITEST for _, a in p.path_devices(c) if f"i_{a}" in it]
            want = sorted(on + [0.0])[-1]
            assert abs(x["p_share"][c] - want) < 1e-15, (c, x["p_share"][c], want)
        assert abs(x["p_share"][0] - 3e-3) < 1e-15 and abs(x["p_share"][1] - 5e-3) < 1e-15
        _, det = _figures(mux={("tt", 27.0): x})
        assert abs(det["ron"][cond_key("tt", 27.0)]["p_share"] - 5e-3) < 1e-15


# ---------------------------------------------------------------- models
@holds(PARTS)
def ron_model_names_the_least_overdrive_when_a_tap_is_off():
    """The R_on model's one-line reason (mux_ron_ratio's, in the report when it cannot be
    computed) names the least Vgs - Vth over the taps: taps at 1.6 V and 1.3 V (off, each
    read alone) beside one at 0.1 V (on), in both orders."""
    need_kit()
    p = _parts()

    def vov(taps):
        try:
            p.ron_model(spec(), "tt", 27.0, taps)
        except ValueError as e:
            m = re.search(r"Vgs - Vth = (-?[0-9.]+) V", str(e))
            assert m, str(e)
            return float(m.group(1))
        return None
    a, b = vov([1.6]), vov([1.3])
    assert a is not None and b is not None and abs(a - b) > 0.01, (a, b)
    assert vov([0.1]) is None
    for taps in ([1.6, 0.1, 1.3], [1.3, 0.1, 1.6], [0.1, 1.3], [1.3, 0.1]):
        want = sorted(x for t, x in ((1.6, a), (1.3, b)) if t in taps)[0]
        assert vov(taps) == want, (taps, vov(taps), want)


@holds(PARTS)
def ladder_sigma_model_takes_the_narrow_width_term_below_0p69_um_only():
    """The ladder's sigma model (ladder_mc_ratio's denominator) draws each resistor's body
    and heads through weff = W - dW - narrow * (0.69 - W) for W < 0.69 um only (the kit's
    current-crowding term): the ladder's 1.41 um segments take none, the 0.35 um RTOP takes
    it. Each resistor's rbody, rhead and sigma against that hand calculation."""
    need_kit()
    from dacmodel import area, budget, model, sizing
    p = _parts()

    def hand(length, w):
        weff = w - area.RES_DW - (area.RES_NARROW * (0.69 - w) if w < 0.69 else 0.0)
        return area.RES_RSH * (length - area.RES_DL) / weff, area.RES_HEAD_OHM_UM / (weff + area.RES_HEAD_W)
    for length, w in ((20.0, 1.41), (20.0, 0.35), (5.0, 0.5), (5.0, 2.0)):
        got, want = p._res_split(length, w), hand(length, w)
        assert all(abs(g / h - 1) < 1e-12 for g, h in zip(got, want)), (w, got, want)
    win = budget.window(spec())
    lad = sizing.ladder(spec(), win)
    assert lad["seg_w"] > 0.69 > lad["top_w"], lad      # both sides of the clamp in the design
    kd = str(kit.pdk_dir())
    head_mm = model.global_param(kd, "sw_mm_sky130_fd_pr__res_generic_po_head")
    ls = p.ladder_sens(spec(), win)
    for m, (length, w) in enumerate([(x, lad["seg_w"]) for x in lad["seg_l"]] + [(lad["top_l"], lad["top_w"])]):
        rb, rh = hand(length, w)
        assert abs(ls["sigma_body"][m] / (rb * model.res_sigma(kd, w, length)) - 1) < 1e-12, m
        assert abs(ls["sigma_head"][m] / (2 * rh * head_mm / math.sqrt(w)) - 1) < 1e-12, m
