"""Sides of the calibration comparator (blocks/comparator): the decision time the speed
bench reads (row cmp_time: the later of the rising and the falling decision), the mid-band
point the noise bench takes its gains at (rows cmp_noise_model through sigma_n), the
datasheet's predicted row 4 (the model's worst condition), the res_xhigh_po width clamp in
the noise deck's heads and in the model's loads (cmp_drop_model, cmp_noise_model), and the
model's physical clamps in the pair's flicker noise (cmp_noise_model) and the latch's
regeneration (cmp_time_model). Bench readings are synthetic, written here with their sides
unequal and run in both orders; model clamps are held against a hand calculation at points
where each clamp is active and where it is not. No ngspice run."""
from __future__ import annotations

import math
from unittest import mock

import numpy as np

from conftest import TBUILD, need_kit
from flow import kit
from flow.figures import Figures, cond_key, tag

from . import holds, spec

BENCH = "blocks/comparator/bench.py"
REPORT = "blocks/comparator/report.py"
MODEL = "blocks/comparator/model.py"

# Every reduction in the three modules is held by a check below: none stands here.
EQUIVALENT: dict = {}


def _bench():
    from blocks.comparator import bench
    return bench


def _report():
    from blocks.comparator import report
    return report


def _model():
    from blocks.comparator import model
    return model


def _weff(w):
    """res_xhigh_po's effective width: the kit's current-crowding term for W < 0.69 um only."""
    from dacmodel import area
    return w - area.RES_DW - (area.RES_NARROW * (0.69 - w) if w < 0.69 else 0.0)


# ---------------------------------------------------------------- bench: speed
@holds(BENCH, REPORT)
def decision_time_is_the_later_of_rise_and_fall():
    """cmp_time: the decision time is the later of the rising and the falling decision (the
    speed bench's two measures), and the report's speed table prints it beside both. One
    condition whose rise is the later, one whose fall is, read through run_speed with the
    deck's printed scalars written as ngspice prints them."""
    need_kit()
    b = _bench()
    s = spec()
    readings = {("tt", 27.0): (3.1e-9, 2.2e-9), ("ss", -40.0): (2.4e-9, 3.7e-9)}
    folder = TBUILD / "sides_checks" / "comparator_speed"

    def fake_run_many(jobs, workers):
        out = []
        for _, d, _ in jobs:
            (c, t), = [k for k in readings if d.name == f"speed_{tag(*k)}"]
            d.mkdir(parents=True, exist_ok=True)
            tr, tf = readings[(c, t)]
            (d / "speed.prn").write_text(f"trise = {tr:.6e}\ntfall = {tf:.6e}\nidd = 4.0e-05\n")
            out.append({"dir": d, "ran": {"temps": [t]}})
        return out
    # no simulator here: the deck is rendered as run_speed renders it, and its run stands in
    # for ngspice's, writing the scalars the deck's print lines write (undone on leaving)
    with mock.patch.object(b.ngspice, "run_many", fake_run_many):
        # the benches' own copies for the two temperatures (a bench refuses any other)
        nets, _ = b.nets_for(s, folder / "tc", (27.0, -40.0), str(kit.pdk_dir()))
        speed = b.run_speed(s, nets, "dut", folder, list(readings), workers=1)
    models = {k: {"time_s": 2e-9, "supply_a": 4e-5} for k in readings}
    F = Figures(s)
    det = b.figures(s, {}, speed, {}, models, F)
    det.update(trnoise={}, timing=b.timing(s), currents=b.dac_currents(s))
    text = "\n".join(body for _, body in _report().sections(s, {"details": det, "models": {}, "cell": "dut",
                                                                 "netlist": "dut.spice"}))
    for (c, t), (tr, tf) in readings.items():
        want = sorted((tr, tf))[-1]
        assert abs(speed[(c, t)]["time"] - want) < 1e-18, (c, t, speed[(c, t)])
        assert abs(F.figs["cmp_time"]["values"][cond_key(c, t)] - want) < 1e-18
        assert abs(F.figs["cmp_time_model"]["values"][cond_key(c, t)] - want / 2e-9) < 1e-9
        row = [ln for ln in text.splitlines() if ln.startswith(f"| {cond_key(c, t)} |")][0]
        assert f"| {want * 1e9:.2f} ({tr * 1e9:.2f} / {tf * 1e9:.2f}) |" in row, row


# ---------------------------------------------------------------- bench: noise
@holds(BENCH)
def noise_reads_the_gains_at_the_point_nearest_100_khz():
    """The noise bench's gains and r_diff are read at the .ac point nearest 100 kHz (in log),
    and sigma_B / sigma_n (cmp_noise_model) divide by that point's gain: each gain distinct
    at every point, the sweep's points given rising and falling."""
    b = _bench()
    s = spec()
    tm, cur = b.timing(s), b.dac_currents(s)
    f = np.array([1e3, 3e4, 8.5e4, 1.25e5, 1e6, 2e7])
    gin = np.array([5200.0, 5350.0, 5400.0, 5380.0, 4100.0, 900.0])
    gl = np.array([90.0, 140.0, 160.0, 150.0, 60.0, 2.0]) * gin
    g1, g2 = 0.1 * gl * (1 + f / 1e8), 0.5 * gl * (1 + f / 1e9)
    fn = np.logspace(2, 8, 61)
    dens = 3e-7 / np.sqrt(1 + fn / 1e6)
    op = {"vp": np.array([1.05]), "vref": np.array([0.9]), "tail": np.array([0.25]),
          **{f"r{x}": np.array([1e3]) for x in ("lp", "ln", "pp", "pm", "qqp", "qqm")}}
    n = {"frequency": fn, "onoise_spectrum": dens}
    at = sorted(range(f.size), key=lambda i: abs(math.log(f[i]) - math.log(1e5)))[0]
    lo = 1 / (2 * math.pi * tm["t_cds"])
    fm = [x for x in fn if x >= lo]
    dm = [d for x, d in zip(fn, dens) if x >= lo]
    area_ = sum((fm[i + 1] - fm[i]) * (dm[i] ** 2 + dm[i + 1] ** 2) / 2 for i in range(len(fm) - 1))
    for order in (slice(None), slice(None, None, -1)):
        g = {"frequency": f[order], "gin": gin[order], "g1": g1[order], "g2": g2[order], "gl": gl[order]}
        r = b._noise_result(s, g, n, op, tm, cur)
        assert r["r_diff"] == gin[at], (r["r_diff"], gin[at])
        for k, x in (("g1", g1), ("g2", g2), ("gl", gl)):
            assert abs(r["gains"][k] - x[at] / gin[at]) < 1e-12 * x[at] / gin[at], (k, r["gains"])
        sb = math.sqrt(area_) / (gl[at] / gin[at])
        assert abs(r["sigma_b"] / sb - 1) < 1e-9, (r["sigma_b"], sb)
        assert abs(r["sigma_n"] / (math.sqrt(2) * sb / (gin[at] * cur["i_lsb"])) - 1) < 1e-9


@holds(BENCH)
def noise_deck_heads_take_the_narrow_width_term_below_0p69_um_only():
    """The heads' ohms the noise deck gives each body's noisy twin (cmp_noise_model): two
    heads of 188.2 / (weff + 1.41) ohm, weff with the narrow-width term for W < 0.69 um only.
    The spec's stage loads (0.35 um) take it, its output loads (5.73 um) do not."""
    from dacmodel import area
    b = _bench()
    s = spec()
    rs = s.raw["comparator"]["resistors"]
    ws = {k: float(rs[k]["w"]) for k in ("load", "stage1", "stage2")}
    assert ws["load"] > 0.69 > ws["stage1"], ws        # both sides of the clamp in the design
    key = {"lp": "load", "ln": "load", "pp": "stage1", "pm": "stage1", "qqp": "stage2", "qqm": "stage2"}
    got = b._bodies(s, b.dac_currents(s))
    assert sorted(x[0] for x in got) == sorted(key)
    for name, _, _, _, heads in got:
        want = 2 * area.RES_HEAD_OHM_UM / (_weff(ws[key[name]]) + area.RES_HEAD_W)
        assert abs(heads / want - 1) < 1e-12, (name, heads, want)


# ---------------------------------------------------------------- report: predicted row 4
@holds(REPORT)
def predicted_row4_is_the_models_worst_condition():
    """The datasheet's predicted cmp_error and cmp_target: the greatest of the model's
    decision errors over the Monte Carlo conditions, the worst first and last."""
    rep = _report()
    vals = {"tt 27C": 0.041, "ss 27C": 0.057, "ff 27C": 0.033}
    for keys in (["ss 27C", "tt 27C", "ff 27C"], ["ff 27C", "tt 27C", "ss 27C"], ["tt 27C", "ss 27C"]):
        res = {"details": {"decide": {"mc": {k: {"model_error": vals[k]} for k in keys}}}}
        p = rep.predicted(spec(), res)
        want = sorted(vals[k] for k in keys)[-1]
        for row in ("cmp_error", "cmp_target"):
            assert p[row][0] == want, (keys, row, p[row])


# ---------------------------------------------------------------- model: clamps
@holds(MODEL)
def model_loads_take_the_narrow_width_term_below_0p69_um_only():
    """The model's res_xhigh_po (its loads' R_side: cmp_drop_model, and every figure through
    lsb_v): body RSH (L - dL) / weff at the kit's body TC, heads 2 x 188.2 / (weff + 1.41) at
    their TC, weff with the narrow-width term for W < 0.69 um only; at 0.35 um (the stage
    loads: the term taken) and 5.73 um (the output loads: not), and R_side at tt 27 C."""
    need_kit()
    from dacmodel import area
    from dacmodel import model as km
    from dacmodel.fet import _fet, _ron
    mo = _model()
    s = spec()
    kd = str(kit.pdk_dir())
    t1, t2, tn = km.res_xhigh_head_tc(kd)
    head_mm = km.global_param(kd, "sw_mm_sky130_fd_pr__res_generic_po_head")

    def hand(w, length, temp):
        we = _weff(w)
        body = area.RES_RSH * (length - area.RES_DL) / we * km.res_xhigh_body_factor(kd, temp)
        head = 2 * area.RES_HEAD_OHM_UM / (we + area.RES_HEAD_W) * (1 + t1 * (temp - tn) + t2 * (temp - tn) ** 2)
        return body, head, math.hypot(body * km.res_sigma(kd, w, length), head * head_mm / math.sqrt(w))
    for w, length, temp in ((0.35, 28.0, 27.0), (5.73, 7.2, 27.0), (0.5, 10.0, 85.0), (1.41, 10.0, -40.0)):
        r = mo._res(kd, w, length, temp)
        for k, want in zip(("body", "head", "sigma"), hand(w, length, temp)):
            assert abs(r[k] / want - 1) < 1e-12, (w, k, r[k], want)
    rs = s.raw["comparator"]["resistors"]["load"]
    dv = s.raw["comparator"]["devices"]
    body, head, _ = hand(float(rs["w"]), float(rs["l"]), 27.0)
    r_sw = _ron(_fet(kd, "pfet_01v8", dv["load_sw"], s.lib("tt"), 27.0), s.const("vdd"))
    p = mo.predict(s, "tt", 27.0, kd)
    assert abs(p["r_side"] / (body + head + r_sw) - 1) < 1e-12, (p["r_side"], body + head + r_sw)


def _flicker_hand(d, s, vds, f, temp):
    """The pair's gate-referred noise density by hand (BSIM4 holistic thermal, unified
    flicker with NOIB = NOIC = 0), each physical floor written as a condition: the charge at
    the drain end nl is no less than 0, the CLM log's argument no less than 1e-9, the CLM
    length dclm no less than 0."""
    from dacmodel import model as km
    from dacmodel.fet import EPSSI, _xdep
    kt, q, cox, ut = km.K_B * (temp + 273.15), km.Q, d["cox"], d["ut"]
    th = 4 * kt * s["vdsat"] / s["id"] * (d["rnoia"] ** 2 - d["rnoib"] ** 2) * (1 + s["gmbs"] / s["gm"]) ** 2
    nstar = ut * (cox + EPSSI / _xdep(d) + d["cit"]) / q
    n0 = cox * s["vgsteff"] / q
    x = 1 - s["abulk"] * s["vdsat"] / (s["vgsteff"] + 2 * ut)
    nl = n0 * x if x > 0 else 0.0
    lnoi = d["leff"] - 2 * d["lintnoi"]
    litl = math.sqrt(3 * 3.9 / d["epsrox"] * d["xj"] * d["toxe"])
    arg = ((vds - s["vdsat"]) / litl + d["em"]) * s["mu"] / (2 * d["vsat_t"])
    arg = arg if arg > 1e-9 else 1e-9
    dclm = litl * math.log(arg)
    dclm = dclm if dclm > 0 else 0.0
    out = []
    for fi in f:
        ff = fi ** d["ef"] * 1e10
        ssi = (q * q * kt * s["id"] * s["mu"] * d["noia"] * math.log((n0 + nstar) / (nl + nstar))
               / (ff * s["abulk"] * cox * lnoi ** 2)
               + kt * s["id"] ** 2 * d["noia"] * dclm / (ff * lnoi ** 2 * d["weff"] * (nl + nstar) ** 2))
        swi = d["noia"] * kt * s["id"] ** 2 / (d["weff"] * d["leff"] * ff * nstar ** 2)
        out.append(th + ssi * swi / (ssi + swi) / s["gm"] ** 2)
    return np.array(out), {"x": x, "arg": ((vds - s["vdsat"]) / litl + d["em"]) * s["mu"] / (2 * d["vsat_t"]),
                           "dclm": litl * math.log(arg)}


@holds(MODEL)
def model_pair_noise_takes_each_physical_floor():
    """The stage-1 pair's noise density (cmp_noise_model through sigma_n) against the hand
    calculation at four points of the spec's pair at tt 27 C: its saturation point (no floor
    active), one whose drain-end charge would be negative (nl's floor at 0 active), one past
    Vdsat by less than the CLM length's zero (dclm's floor at 0 active) and one below Vdsat
    (the CLM log's argument floored at 1e-9)."""
    need_kit()
    from dacmodel.fet import _fet, _sat
    mo = _model()
    s = spec()
    c = s.raw["comparator"]
    kd = str(kit.pdk_dir())
    d = _fet(kd, "nfet_01v8", c["devices"]["pre_in"], s.lib("tt"), 27.0)
    sat = _sat(d, float(c["ibias"]["value"]) * float(c["mirrors"]["pre1"]) / 2)
    f = np.array([1e2, 1e4, 1e6])
    litl = math.sqrt(3 * 3.9 / d["epsrox"] * d["xj"] * d["toxe"])
    # vds such that the CLM log's argument is 1e-3 (its log < 0) and -1 (below its floor)
    vds_arg = [sat["vdsat"] + litl * (a * 2 * d["vsat_t"] / sat["mu"] - d["em"]) for a in (1e-3, -1.0)]
    low = dict(sat, vdsat=1.5 * (sat["vgsteff"] + 2 * d["ut"]) / sat["abulk"])
    points = [("saturation", sat, 0.8), ("nl floor", low, low["vdsat"] + 0.5),
              ("dclm floor", sat, vds_arg[0]), ("log floor", sat, vds_arg[1])]
    seen = {}
    for what, st, vds in points:
        want, at = _flicker_hand(d, st, vds, f, 27.0)
        seen[what] = at
        got = mo._noise_pair(d, st, vds, f, 27.0)
        assert np.all(np.abs(got / want - 1) < 1e-9), (what, got, want)
    # each point is where the text says: the floors active only where named
    assert seen["saturation"]["x"] > 0 and seen["saturation"]["dclm"] > 0, seen
    assert seen["nl floor"]["x"] < 0 and seen["dclm floor"]["dclm"] < 0 < seen["dclm floor"]["arg"], seen
    assert seen["log floor"]["arg"] < 1e-9, seen


@holds(MODEL)
def model_regeneration_takes_its_floors():
    """The latch's regeneration time (cmp_time_model through time_s): tau ln(1 / (2 steer -
    1)) with tau = C_Q / (gm_cross - gm_diode) by hand (C_Q the output node's capacitances,
    each gm at its share of the steered tail), at two inputs; and, with a cross pair narrower
    than the diodes (gm_cross < gm_diode: no regeneration), tau's denominator floored at
    1e-12 S, never negative."""
    need_kit()
    from dacmodel.fet import _cap, _fet, _sat
    mo = _model()
    s = spec()
    kd, lib = str(kit.pdk_dir()), s.lib("tt")
    g = mo._cfg(s)
    i3 = g["ib"] * float(g["m"]["latch"]) / 2
    for narrow in (False, True):
        dv = dict(g["dv"])
        if narrow:
            dv["latch_cross"] = [0.5 * float(dv["latch_diode"][0]), dv["latch_cross"][1]]
        gg = dict(g, dv=dv)

        def fet(name, key, dv=dv):
            return _fet(kd, name, dv[key], lib, 27.0)
        d3 = fet("nfet_01v8", "latch_in")
        s3 = _sat(d3, i3)
        pd, px, pr, lsp = (fet("pfet_01v8", k) for k in ("latch_diode", "latch_cross", "latch_rst", "ls_p"))
        c_q = (_cap(d3, drain=1) + _cap(pd, gate=0.5, drain=1) + _cap(px, gate=0.5, drain=1) + _cap(pr, drain=1)
               + _cap(lsp, gate=0.5))
        i_t = 2 * s3["id"]
        k = float(dv["latch_cross"][0]) / float(dv["latch_diode"][0])
        g_net = _sat(px, i_t / 2 * k / (1 + k))["gm"] - _sat(pd, i_t / 2 / (1 + k))["gm"]
        assert (g_net < 0) == narrow, g_net
        for v_in in (0.01, 0.04):
            steer = 0.5 * (1 + math.tanh(v_in / (2 * s3["n"] * d3["ut"])))
            assert 0.5 < steer < 0.99, steer
            want = c_q / (g_net if g_net > 1e-12 else 1e-12) * math.log(1 / (2 * steer - 1))
            got = mo._latch(fet, kd, gg, d3, s3, v_in)["terms"]["regen"]
            assert want > 0 and abs(got / want - 1) < 1e-9, (narrow, v_in, got, want)
