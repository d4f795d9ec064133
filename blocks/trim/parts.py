"""The trim path's parts on their own (issue 10): the body-window ladder and one 16:1 mux.

Benches (ngspice, ideal sources only in blocks/trim/benches/*.cir.j2, one run folder per
deck, one thread, fixed seed): the ladder's taps per corner (temperatures re-run inside one
deck), a Monte Carlo of `trim.mc.count` ladders in one deck, and one mux at every code (its
on-resistance with a small test current, the bias of every device junction without it).
Models (numpy, no simulator): the drawn ratios' taps, each tap's mismatch sigma from the
kit's resistor mismatch terms, the sigma the M1 budget draws, and the mux path's square-law
on-resistance. `figures` holds one against the other in the spec's rows.

A broken design never raises out of here: a bench that fails or writes no vector leaves
{'error': one line} for its condition and its rows NaN with that reason. Bad arguments
(an unknown corner, a mux that is not 16:1) are one-line errors.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from flow import kit, netlist, ngspice
from dacmodel import area, model
from flow.figures import BenchError, Figures, cond_key, greatest, least, tag, take_seed, vectors

LADDER = "dactrim_ladder"
MUX = "dactrim_mux16"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
# Mux test current into B: 100 nA x ~5 kohm = 0.5 mV across the path, under 1e-3 of the
# switches' overdrive (~1.3 V), so they stay in deep triode and read their small-signal R
# (the square law's Vds/2 term moves R by ~2e-4); and ~1e3 x the off branches' leakage at
# 85 C, which the zero-current sweep takes out anyway (R from the difference of the two).
ITEST = 100e-9
ROWS_TAPS = ("tap_sys_err", "model_tap_err")
ROWS_MC = ("ladder_mc_ratio", "tap_mc_budget")
ROW_MC_SEED = "ladder_mc_seed"      # the Monte Carlo deck's seed read back (not its spread)
ROWS_MUX = ("mux_ron_ratio", "mux_fwd")


def _by_corner(spec, conds) -> dict:
    out = {}
    for c, t in conds:
        spec.lib(c)    # one-line SpecError on an unknown corner
        out.setdefault(c, [])
        if float(t) not in out[c]:
            out[c].append(float(t))
    return out


def _ran_at(res: dict, temp: float) -> str | None:
    """Why a condition's result cannot be trusted (None: it ran at that temperature)."""
    temps = res["ran"]["temps"]
    if not any(abs(x - temp) < 1e-6 for x in temps):
        return f"the deck ran at {temps} C, not {temp:g} C"
    return None


# ---------------------------------------------------------------- ladder taps
def run_taps(spec, nets, run_dir, conditions=None, workers=2) -> dict:
    """The ladder alone (VDD = constants.vdd), one deck per (corner, temperature), each on the
    bench copy of the netlist for its temperature (nets: trim/netlist.bench_copies, {temp:
    path}; the bodies at the kit's TC). Returns {(corner, temp): {'taps': array(taps) (tap 0
    = 0 V), 'ran': {...}}} or {'error': one line}."""
    from .netlist import copy_at
    ntap = spec.taps()
    conds = list(conditions or spec.conditions(ROWS_TAPS))
    groups = _by_corner(spec, conds)
    conds = [(c, t) for c, temps in groups.items() for t in temps]
    tpl = netlist.env("trim").get_template("ladder_taps.cir.j2")
    jobs, out = [], {}
    for corner, t in conds:
        try:
            net = copy_at(nets, t)
        except BenchError as e:
            out[(corner, t)] = {"error": f"taps bench: {e}"}
            continue
        b = {"corner": corner, "section": spec.lib(corner), "lib": str(kit.spice_lib()),
             "netlist": str(net.resolve()), "vdd": spec.const("vdd"), "taps": ntap,
             "temp": t, "tag": tag(corner, t)}
        jobs.append(((corner, t), (tpl.render(b=b), Path(run_dir) / f"taps_{tag(corner, t)}", "taps")))
    for (corner, t), res in zip([c for c, _ in jobs], ngspice.run_many([j for _, j in jobs], workers)):
        if "error" in res:
            out[(corner, t)] = {"error": f"taps bench: {res['error']}"}
            continue
        why = _ran_at(res, t)
        try:
            if why:
                raise BenchError(why)
            names = tuple(f"t{k}" for k in range(1, ntap))
            v = vectors(res["dir"], f"taps_{tag(corner, t)}.txt", names)
            taps = np.array([0.0] + [float(v[n][0]) for n in names])
        except BenchError as e:
            out[(corner, t)] = {"error": f"taps bench: {e}"}
            continue
        out[(corner, t)] = {"taps": taps, "ran": {**res["ran"], "temp": t}}
    return {c: out[c] for c in conds if c in out}


def run_ladder_mc(spec, nets, run_dir, workers=2) -> dict:
    """trim.mc.count ladder instances in one deck at tt's mismatch section, .option seed =
    trim.mc.seed, 27 C, on the bench copy for 27 C (nets: {temp: path}). Returns {'taps': array (count, taps), 'ran', 'count', 'seed'} or
    {'error': one line} (with 'ran' when ngspice left a log). 'ran' holds the seed ngspice
    reports it drew with (row ladder_mc_seed holds it against the spec; 'seed' is the one
    asked for)."""
    from .netlist import copy_at
    mc = spec.raw["trim"]["mc"]
    count, seed, ntap = int(mc["count"]), int(mc["seed"]), spec.taps()
    temp = 27.0     # the Monte Carlo rows' one condition (tt 27 C)
    try:
        net = copy_at(nets, temp)
    except BenchError as e:
        return {"error": f"ladder mc bench: {e}"}
    b = {"count": count, "seed": seed, "section": spec.lib("tt", mc=True), "lib": str(kit.spice_lib()),
         "netlist": str(net.resolve()), "vdd": spec.const("vdd"), "taps": ntap, "temp": temp}
    deck = netlist.env("trim").get_template("ladder_mc.cir.j2").render(b=b)
    res = ngspice.run_many([(deck, Path(run_dir) / "ladder_mc", "mc")], workers)[0]
    if "error" in res:
        return {"error": f"ladder mc bench: {res['error']}", **({"ran": res["ran"]} if "ran" in res else {})}
    try:
        if res["ran"]["lib"] != b["section"]:
            raise BenchError(f"the deck ran {res['ran']['lib']}, not {b['section']}")
        taps = np.zeros((count, ntap))
        for k in range(1, ntap):
            names = tuple(f"t{k}_{i}" for i in range(count))
            v = vectors(res["dir"], f"mc_t{k}.txt", names)
            taps[:, k] = [float(v[n][0]) for n in names]
    except BenchError as e:
        return {"error": f"ladder mc bench: {e}", "ran": res["ran"]}
    return {"taps": taps, "ran": res["ran"], "count": count, "seed": seed}


# ---------------------------------------------------------------- mux
def _safe(net: str) -> str:
    return "n_" + net.lower().replace(".", "_")


def mux_devices(text: str) -> list:
    """[(instance, kind 'n'|'p', ngspice device path, {'d','g','s','b': bench node})] of the
    mux's kit devices; internal nets are the DUT's (XDUT.<net>)."""
    ports = set(ngspice.subckt_ports(text, MUX))
    out = []
    for model_name, kind in ((NFET, "n"), (PFET, "p")):
        for path, nets in ngspice.leaf_devices(text, MUX, model_name):
            node = [n if n in ports else f"xdut.{n}" for n in nets]
            out.append((path.split(".")[2], kind, path, dict(zip("dgsb", node))))
    return out


def path_devices(code: int) -> list:
    """Instance names (lower case) of the on transmission gates from T<code> to B: at level
    j the gate of pair i = code >> (j+1) on input bit j (the template's XN/XP<j>_<i>_<bit>)."""
    return [(f"xn{j}_{code >> (j + 1)}_{(code >> j) & 1}", f"xp{j}_{code >> (j + 1)}_{(code >> j) & 1}")
            for j in range(4)]


def run_mux(spec, trim_netlist, run_dir, conditions=None, workers=2, itest=ITEST, win=None) -> dict:
    """One mux, its taps driven at the window's tap voltages, the code swept 0..15. Per condition: 'ron' (per code, (V(B; itest) - V(B; 0)) /
    itest), 'offset' (V(B; 0) - V(T_code): leakage), 'fwd' (largest forward bias on any
    device junction over every code, no test current) with 'fwd_at', 'p_share' (largest
    share of the test current the on path's pfets carry), 'v_tap'. Or {'error': one line}."""
    from dacmodel import budget
    ntap = spec.taps()
    if ntap != 16:
        raise ValueError(f"run_mux: the mux is a 16:1 tree, the spec has {ntap} taps")
    if not itest > 0:
        raise ValueError(f"run_mux: itest={itest!r} must be > 0")
    win = win or budget.window(spec)
    tapv = [float(v) for v in win["taps"]]
    conds = list(conditions or spec.conditions(ROWS_MUX))
    groups = _by_corner(spec, conds)
    text = Path(trim_netlist).read_text()
    try:
        devs = mux_devices(text)
    except ngspice.SimError as e:
        return {c: {"error": f"mux bench: {e}"} for c in conds}
    nets = sorted({n for _, _, _, t in devs for n in t.values()})
    nodes = [(_safe(n), n) for n in nets]
    ids = [(f"i_{inst}", path) for inst, _, path, _ in devs]
    tpl = netlist.env("trim").get_template("mux_parts.cir.j2")
    jobs = []
    for corner, temps in groups.items():
        b = {"corner": corner, "section": spec.lib(corner), "lib": str(kit.spice_lib()),
             "netlist": str(Path(trim_netlist).resolve()), "vdd": spec.const("vdd"), "taps": ntap,
             "tapv": tapv, "itest": float(itest), "nodes": nodes, "devs": ids,
             "save": " ".join(f"{p}[id]" for _, p in ids),
             "runs": [(t, tag(corner, t)) for t in temps]}
        jobs.append((tpl.render(b=b), Path(run_dir) / f"mux_{corner}", "mux"))
    out = {}
    for (corner, temps), res in zip(groups.items(), ngspice.run_many(jobs, workers)):
        for t in temps:
            if "error" in res:
                out[(corner, t)] = {"error": f"mux bench: {res['error']}"}
                continue
            try:
                why = _ran_at(res, t)
                if why:
                    raise BenchError(why)
                out[(corner, t)] = _mux_result(res, tag(corner, t), devs, nodes, ids, tapv, itest)
            except BenchError as e:
                out[(corner, t)] = {"error": f"mux bench: {e}"}
    return {c: out[c] for c in conds if c in out}


def _mux_result(res, tg, devs, nodes, ids, tapv, itest) -> dict:
    d = res["dir"]
    names = tuple(n for n, _ in nodes)
    v0 = vectors(d, f"mux_i0_{tg}.txt", ("v-sweep",) + names)
    vt = vectors(d, f"mux_it_{tg}.txt", ("v-sweep",) + names)
    i0 = vectors(d, f"mux_id_i0_{tg}.txt", tuple(n for n, _ in ids))
    it = vectors(d, f"mux_id_it_{tg}.txt", tuple(n for n, _ in ids))
    code = np.rint(v0["v-sweep"]).astype(int)
    if list(code) != list(range(len(tapv))) or list(np.rint(vt["v-sweep"]).astype(int)) != list(code):
        raise BenchError(f"the code sweep ran {list(code)}, not 0..{len(tapv) - 1}")
    vb0, vbt = v0[_safe("B")], vt[_safe("B")]
    ron = (vbt - vb0) / itest
    offset = vb0 - np.asarray(tapv)
    # forward bias of every junction (S and D against the body), no test current
    fwd, at = -math.inf, None
    for inst, kind, _, term in devs:
        vb = v0[_safe(term["b"])]
        for tname in "sd":
            x = v0[_safe(term[tname])]
            f = vb - x if kind == "n" else x - vb
            k = int(np.argmax(f))
            if f[k] > fwd:
                fwd, at = float(f[k]), {"device": inst.upper(), "terminal": tname.upper(),
                                        "net": term[tname], "body": term["b"], "code": int(code[k]),
                                        "fwd": float(f[k])}
    if at is None:
        raise BenchError(f"no {NFET} or {PFET} in {MUX}")
    # junctions that share the worst bias (nominal: every one on VSS or T0 at exactly 0 V)
    at["ties"] = int(sum(np.max((v0[_safe(t["b"])] - v0[_safe(t[x])]) * (1 if k == "n" else -1)) >= fwd - 1e-6
                         for _, k, _, t in devs for x in "sd"))
    # the pfets are off at the window's levels: their share of the test current
    share = []
    for c in code:
        s = 0.0
        for _, p in path_devices(int(c)):
            if f"i_{p}" in it:      # a mux drawn without that pfet has nothing to share
                s = greatest([s, abs(it[f"i_{p}"][c] - i0[f"i_{p}"][c]) / itest])
        share.append(s)
    for x, what in ((ron, "on-resistance"), (np.array([fwd]), "forward bias")):
        if not np.all(np.isfinite(x)):
            raise BenchError(f"the mux's {what} is not a number")
    return {"code": code, "ron": ron, "offset": offset, "fwd": fwd, "fwd_at": at,
            "p_share": np.array(share), "v_tap": np.asarray(tapv), "ran": res["ran"]}


# ---------------------------------------------------------------- models (numpy)
EPS0, QE = 8.8541878128e-12, 1.602176634e-19
EPSSI = 11.7 * EPS0


def tap_model(spec, win) -> np.ndarray:
    """The taps the drawn lengths' ratios give (tt, 27 C, no load): dacmodel/sizing."""
    from dacmodel import sizing
    return np.asarray(sizing.ladder(spec, win)["taps"], dtype=float)


def _res_split(length: float, w: float) -> tuple:
    """(rbody, rhead per head) of one res_xhigh_po of model L x W (tt, 27 C), the kit's
    equations as dacmodel/area.res_ohm writes them."""
    weff = w - area.RES_DW - area.RES_NARROW * max(0.69 - w, 0.0)
    return area.RES_RSH * (length - area.RES_DL) / weff, area.RES_HEAD_OHM_UM / (weff + area.RES_HEAD_W)


def ladder_sens(spec, win) -> dict:
    """Each tap's sensitivity to each resistor (15 segments, then RTOP) [V/ohm] and each
    resistor's own mismatch sigma [ohm]: the body's sw_mm / sqrt(W L) on rbody (dacmodel/model.
    res_sigma), and, as the kit's models_resistors.spice also draws it, the head's
    sw_mm_..._res_generic_po_head / sqrt(W) on both heads of the resistor (one draw)."""
    from dacmodel import sizing
    kd = str(kit.pdk_dir())
    lad = sizing.ladder(spec, win)
    head_mm = model.global_param(kd, "sw_mm_sky130_fd_pr__res_generic_po_head")
    parts_ = [(l, lad["seg_w"]) for l in lad["seg_l"]] + [(lad["top_l"], lad["top_w"])]
    r = np.array([area.res_ohm(l, w) for l, w in parts_])
    sb = np.array([_res_split(l, w)[0] * model.res_sigma(kd, w, l) for l, w in parts_])
    sh = np.array([2 * _res_split(l, w)[1] * head_mm / math.sqrt(w) for l, w in parts_])
    n = len(r) - 1
    s = np.concatenate([[0.0], np.cumsum(r[:n])])       # S_k: resistance from VSS to tap k
    rtot, vdd = float(r.sum()), spec.const("vdd")
    # V_k = VDD S_k / Rtot: dV_k/dR_m = VDD ([m < k] / Rtot - S_k / Rtot^2)
    below = (np.arange(n + 1)[None, :] < np.arange(n + 1)[:, None]).astype(float)   # [k, m]
    below[:, n] = 0.0                                    # RTOP is above every tap
    sens = vdd * (below / rtot - s[:, None] / rtot ** 2)
    return {"sens": sens, "sigma_body": sb, "sigma_head": sh, "r": r}


def tap_sigma_model(spec, win, heads: bool = True) -> np.ndarray:
    """Sigma [V] of each tap (tap 0 = 0) from each segment's and RTOP's own kit mismatch,
    first order. heads=False: the body terms alone (the heads add ~0.2 % of the variance at the
    drawn lengths)."""
    ls = ladder_sens(spec, win)
    var = ls["sigma_body"] ** 2 + (ls["sigma_head"] ** 2 if heads else 0.0)
    return np.sqrt((ls["sens"] ** 2) @ var)


def budget_tap_sigma(spec, win, n: int | None = None, seed: int | None = None) -> np.ndarray:
    """Sigma [V] of each tap as the M1 budget draws it (dacmodel/calmodel.die_taps: every segment
    and the divider ratio with budget.ladder_sigma), over a fixed-seed population of dac.dies
    dies (a count, not a time)."""
    from dacmodel import budget, calmodel as cm
    dies = spec.raw["dac"]["dies"]
    d = budget.design(spec)
    pop = cm.Dies(int(n or dies["count"]), int(dies["seed"] if seed is None else seed), d,
                  cm.Physics(str(kit.pdk_dir())))
    return cm.die_taps(pop, np.asarray(win["taps"], dtype=float)).std(axis=0, ddof=1)


def _fet_r(kd, w, l, lib, temp, vgs, vbs):
    """On-resistance [ohm] of one nfet_01v8 at Vds -> 0: the square law in triode,
    1 / (mu_eff Cox Weff/Leff (Vgs - Vth)), plus BSIM4's RDSW and the kit's S/D sheet
    squares. Vth from the card's threshold terms (VTH0, body K1/K2 with LPEB, LPE0, K3,
    DVT0W; DVT0 = 0 and DIBL at Vds = 0 drop out), the corner's delvto and CD shifts and KT1;
    mu_eff = U0 (T/Tnom)^UTE over the vertical-field terms UA, UB, UC (mobMod 0)."""
    cp = model.corner_params(kd, lib)
    c = model.card(kd, w, l, cp["sw_polycd"], cp["sw_activecd"])
    p, tn = c["tri"], c["tnom"]
    tk, tnk = temp + 273.15, tn + 273.15
    rt = tk / tnk - 1.0
    leff, weff, toxe = c["leff"], c["weff"], c["toxe"]
    phi = model.phi_s(c, tn)
    sphi = math.sqrt(phi)
    vbi = model.ut(tn) * math.log(c["ndep"] * c["nsd"] / model.ni(tn) ** 2)
    xdep = np.sqrt(2 * EPSSI * (phi - vbs) / (QE * c["ndep"] * 1e6))
    eox = c["epsrox"] * EPS0
    ltw = np.sqrt(EPSSI / eox * toxe * xdep) * (1 + p["dvt2w"] * vbs)
    k1, k2 = c["k1"], c["k2"]
    vth = (p["vth0"] + k1 * (np.sqrt(phi - vbs) - sphi) * math.sqrt(1 + p["lpeb"] / leff) - k2 * vbs
           + k1 * (math.sqrt(1 + p["lpe0"] / leff) - 1) * sphi
           + (p["k3"] + p["k3b"] * vbs) * toxe * phi / (weff + p["w0"])
           - 0.5 * p["dvt0w"] / (np.cosh(p["dvt1w"] * weff * leff / ltw) - 1) * (vbi - phi)
           + (p["kt1"] + p["kt1l"] / leff + p["kt2"] * vbs) * rt
           + cp["sw_vth0_sky130_fd_pr__nfet_01v8"] * model.geometry_factor(w, l))
    vov = vgs - vth
    if np.any(vov <= 0):
        raise ValueError(f"nfet W={w} L={l} is not on (Vgs - Vth = {float(np.min(vov)):.3f} V)")
    ua, ub, uc = (p[k] + p[k + "1"] * rt for k in ("ua", "ub", "uc"))
    e = (vov + 2 * vth) / toxe
    mu = p["u0"] * (tk / tnk) ** p["ute"] / (1 + (ua + uc * vbs) * e + ub * e * e)
    rch = 1.0 / (mu * eox / toxe * weff / leff * vov)
    rds = ((p["rdsw"] + p["prt"] * rt) * (1 + p["prwg"] * vov + p["prwb"] * (np.sqrt(phi - vbs) - sphi))
           / (weff * 1e6) ** p["wr"])
    a, b, c0 = model.sd_squares(kd)
    return rch + rds + 2 * (a / w) * (b / w + c0)


def ron_model(spec, corner, temp, v_tap):
    """The mux path's on-resistance [ohm] at tap voltage(s) v_tap: four trim.mux.tg_n nfets
    in series, gates at VDD, bodies on VSUB (0 V), sources at the tap (the test current's
    ~1 mV drop along the path is left out). The pfets beside them are off: their gates sit
    at 0 V and their S/D at the tap, |Vgs| <= 66 mV against |Vth| ~0.4 V and more
    (run_mux's p_share: the share of the test current they carry)."""
    w, l = (float(x) for x in spec.raw["trim"]["mux"]["tg_n"])
    v = np.asarray(v_tap, dtype=float)
    return 4.0 * _fet_r(str(kit.pdk_dir()), w, l, spec.lib(corner), float(temp), spec.const("vdd") - v, -v)


# ---------------------------------------------------------------- figures
def _res(r):
    if r is None:
        raise BenchError("the bench did not run at this condition")
    if "error" in r:
        raise BenchError(r["error"])
    return r


def figures(spec, taps: dict, mc: dict, mux: dict, F: Figures, win) -> dict:
    """Fill tap_sys_err, model_tap_err, ladder_mc_ratio, tap_mc_budget, ladder_mc_seed,
    mux_ron_ratio and mux_fwd from the benches' results against this module's models
    (tap_model, tap_sigma_model, budget_tap_sigma, ron_model); every condition a row names
    gets a value or NaN with a one-line reason. Returns the details for the report."""
    det = {"taps": {}, "sigma": {}, "ron": {}, "fwd": {}}
    design = np.asarray(win["taps"], dtype=float)

    def guarded(fn, what):
        try:
            return fn(), None
        except (BenchError, ArithmeticError, ValueError, kit.KitMissing) as e:
            return None, f"{what}: {e}"

    mtaps, why_m = guarded(lambda: tap_model(spec, win), "tap model")
    mtaps = None if mtaps is None else np.asarray(mtaps, dtype=float)

    # ---- taps per condition
    for row in ROWS_TAPS:
        for c, t in spec.conditions((row,)):
            r = taps.get((c, t))
            if row == "tap_sys_err":
                def f(r=r):
                    v = _res(r)["taps"]
                    return float(np.max(np.abs(v[1:] / design[1:] - 1.0)) * 100.0)
            else:
                def f(r=r):
                    v = _res(r)["taps"]
                    if mtaps is None:
                        raise BenchError(why_m)
                    sp = float(np.min(np.abs(np.diff(mtaps))))
                    if not sp > 0:
                        raise BenchError("the model's taps are not distinct (smallest spacing 0)")
                    err = np.abs(v - mtaps)
                    k = int(np.argmax(err))
                    det["taps"].setdefault(cond_key(c, t), {}).update(
                        worst_tap=k, worst_mV=float((v - mtaps)[k] * 1e3), spacing_mV=sp * 1e3)
                    return float(err[k] / sp)
            F.take(row, c, t, f)
    for (c, t), r in taps.items():
        if "taps" in r:
            d = det["taps"].setdefault(cond_key(c, t), {})
            d.update(sim=r["taps"].tolist(), model=None if mtaps is None else mtaps.tolist(),
                     design=design.tolist())

    # ---- ladder Monte Carlo
    smod, why_s = guarded(lambda: tap_sigma_model(spec, win), "sigma model")
    sbud, why_b = guarded(lambda: budget_tap_sigma(spec, win), "budget sigma")
    det["sigma"] = {"model": None if smod is None else np.asarray(smod).tolist(),
                    "budget": None if sbud is None else np.asarray(sbud).tolist()}

    def s_mc():
        x = _res(mc)["taps"]
        if x.shape[0] < 2:
            raise BenchError(f"{x.shape[0]} Monte Carlo instance: no spread")
        s = x.std(axis=0, ddof=1)
        if np.any(s[1:] <= 1e-6 * np.abs(x[:, 1:]).mean(axis=0)):
            raise BenchError("zero Monte Carlo spread on a tap: no mismatch drawn (wrong library section?)")
        det["sigma"]["sim"] = s.tolist()
        return s

    def mc_ratio():
        s = s_mc()
        if smod is None:
            raise BenchError(why_s)
        return float(np.sqrt(np.mean((s[1:] / np.asarray(smod)[1:]) ** 2)))

    def mc_budget():
        s = s_mc()
        if sbud is None:
            raise BenchError(why_b)
        q = s[1:] / np.asarray(sbud)[1:]
        k = int(np.argmax(q))
        det["sigma"]["budget_worst_tap"] = k + 1
        return float(q[k])

    for row, fn in (("ladder_mc_ratio", mc_ratio), ("tap_mc_budget", mc_budget)):
        for c, t in spec.conditions((row,)):
            F.take(row, c, t, fn)

    # the seed ngspice reports it drew with (its log), against trim.mc.seed
    for c, t_ in spec.conditions((ROW_MC_SEED,)):
        det["mc_seed"] = take_seed(F, ROW_MC_SEED, c, t_, mc or {}, int(spec.raw["trim"]["mc"]["seed"]), "ladder mc")

    # ---- mux
    ron_fn = ron_model
    for c, t in spec.conditions(("mux_ron_ratio",)):
        r = mux.get((c, t))

        def f(r=r, c=c, t=t):
            x = _res(r)
            try:
                m = np.asarray(ron_fn(spec, c, t, x["v_tap"]), dtype=float)
            except kit.KitMissing as e:
                raise BenchError(f"R_on model: {e}") from None
            q = x["ron"] / m
            k = int(np.argmax(np.abs(np.log(q))))
            det["ron"][cond_key(c, t)] = {"sim": x["ron"].tolist(), "model": m.tolist(), "ratio": q.tolist(),
                                          "worst_code": k, "p_share": float(np.max(x["p_share"]))}
            return float(q[k])
        F.take("mux_ron_ratio", c, t, f)
    for c, t in spec.conditions(("mux_fwd",)):
        r = mux.get((c, t))

        def f(r=r, c=c, t=t):
            x = _res(r)
            det["fwd"][cond_key(c, t)] = x["fwd_at"]
            return x["fwd"]
        F.take("mux_fwd", c, t, f)
    return det


def sections(spec, det: dict) -> list:
    """Report sections of the ladder and the mux on their own (from figures()'s details)."""
    from flow import report
    s = []
    tl = ["| condition | tap 1 mV | tap 7 mV | tap 15 mV | worst against the model, mV (tap) | model spacing mV |",
          "|---|---|---|---|---|---|"]
    for key, d in det.get("taps", {}).items():
        if "sim" not in d:
            continue
        v = d["sim"]
        tl.append(f"| {key} | {v[1] * 1e3:.3f} | {v[7] * 1e3:.3f} | {v[-1] * 1e3:.3f} |"
                  f" {report.fmt(d.get('worst_mV'))} ({d.get('worst_tap', '-')}) | {report.fmt(d.get('spacing_mV'))} |")
    s.append(("Trim path: ladder taps per corner and temperature", "\n".join(tl)))
    sg = det.get("sigma", {})
    if sg.get("sim"):
        rows = ["| tap | Monte Carlo sigma mV | model mV | budget mV |", "|---|---|---|---|"]
        for k in range(1, len(sg["sim"])):
            rows.append(f"| {k} | {sg['sim'][k] * 1e3:.3f} | {report.fmt((sg.get('model') or [None] * 99)[k] and sg['model'][k] * 1e3)} |"
                        f" {report.fmt((sg.get('budget') or [None] * 99)[k] and sg['budget'][k] * 1e3)} |")
        s.append((f"Trim path: ladder Monte Carlo ({spec.raw['trim']['mc']['count']} instances, seed "
                  f"{spec.raw['trim']['mc']['seed']}, tt 27 C)", "\n".join(rows)))
    rl = ["| condition | mux R_on, kohm (codes min .. max) | model | worst ratio (code) | pfet share of the current |",
          "|---|---|---|---|---|"]
    for key, d in det.get("ron", {}).items():
        rl.append(f"| {key} | {least(d['sim']) / 1e3:.2f} .. {greatest(d['sim']) / 1e3:.2f} |"
                  f" {least(d['model']) / 1e3:.2f} .. {greatest(d['model']) / 1e3:.2f} |"
                  f" {d['ratio'][d['worst_code']]:.3f} ({d['worst_code']}) | {d['p_share']:.1e} |")
    fw = "; ".join(f"{k}: {v}" for k, v in det.get("fwd", {}).items())
    s.append(("Trim path: the mux on its own", "\n".join(rl) + "\n\nLargest forward bias on a mux junction "
              f"(85 C, every code): {fw or '-'}"))
    return s
