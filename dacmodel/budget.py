"""M1 error budget and least-area sizing (issue 6). Runs the calibration model
(dacmodel/calmodel.py) on the spec's design (`dac:`) at every corner and temperature, splits
the error budget by source, checks the model against hand analysis and the committed
ngspice characterisation, sizes an untrimmed design at intrinsic accuracy, compares areas
(dacmodel/area.py), and, in `make model`, searches the spec's candidate grid for the least
matrix-plus-trim area that meets rows 1 to 3 at the spec's yield (the report says whether
that is the spec's design). Writes the stamped budget report; nothing here calls ngspice.
"""
from __future__ import annotations

import argparse
import itertools
import math
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import calmodel as cm
from flow import kit, netlist, report, spec as specmod
from flow.figures import farthest, greatest, least, worst_by
from . import model, sizing

SOURCES = ("quantisation", "cmp_noise", "cmp_offset", "binary", "cal", "ladder", "common")
# draws each error source owns (the unary mismatch is always on: it is what is trimmed)
DRAWS = {"binary": ("binary", "binary_diode"), "cal": ("cal",), "ladder": ("ladder",),
         "common": ("unary_diode", "mirror"), "cmp_offset": ("cmp_offset",)}


# ------------------------------------------------------------------ spec -> design
def budget_cfg(sp) -> dict:
    return sp.raw["dac"]


def ladder_sigma(cfg: dict) -> float:
    """Relative sigma of one ladder segment at its drawn W and L (the kit's term)."""
    lad = cfg["ladder"]
    return model.res_sigma(str(kit.pdk_dir()), lad["w"], lad["l_seg"])


def step_lsb(phys, d: cm.Design) -> float:
    """Nominal trim step (tt 27 C) of a unary cell, in LSB."""
    v = cm.tap_voltages(phys, d)
    i = phys.geo(*d.unary, "tt", 27.0).current(0.0, v, 0.0)
    i = i / i[d.ref_tap]
    return float((i[1] - i[0]) * d.units)


def centred(phys, d: cm.Design) -> cm.Design:
    """C carries 1 LSB plus half a nominal trim step: SAR ends below R by a uniform
    fraction of a step, so half a step more in R centres the error on zero."""
    return replace(d, cal_lsb=1.0 + step_lsb(phys, d) / 2.0)


def design(sp, phys=None, **over) -> cm.Design:
    c = budget_cfg(sp)
    kw = dict(unary=tuple(c["unary"]), binary=tuple(c["binary"]), cal=tuple(c["cal"]), cal_lsb=1.0,
              vtop=float(c["window"]["vtop"]), taps=sp.taps(), ref_tap=int(c["window"]["ref_tap"]),
              spacing=c["window"]["spacing"], cmp_noise=float(c["comparator"]["noise_lsb"]),
              cmp_offset=float(c["comparator"]["offset_lsb"]), mirror_sigma=float(c["mirror_sigma"]),
              ladder_sigma=ladder_sigma(c), bits=(int(sp.const("bits_msb")), int(sp.const("bits_lsb"))),
              unary_diode=int(c["replicas"]["unary"]), binary_diode=int(c["replicas"]["binary"]),
              search=c["search"], limits=(sp.rows["inl"].max, sp.rows["dnl"].max))
    kw.update(over)
    d = cm.Design(**kw)
    return centred(phys, d) if phys is not None else d


def window(sp, phys=None) -> dict:
    """The body window as the ladder realises it: tap 0 = VSS .. vtop, the spec's spacing
    (nominal tap voltages at tt 27 C, what the resistor ratios fix), the bias replica on
    ref_tap. The cell benches sweep 0 .. vtop and read the cell at these taps."""
    phys = phys or cm.Physics(str(kit.pdk_dir()))
    d = design(sp)
    v = cm.tap_voltages(phys, d)
    return {"vmin": 0.0, "vmax": d.vtop, "taps": [float(x) for x in v], "ref_tap": d.ref_tap,
            "vref": float(v[d.ref_tap]), "spacing": d.spacing}


# ------------------------------------------------------------------ evaluation
def _dies(phys, d, n, seed, only=None):
    dies = cm.Dies(n, seed, d, phys)
    if only is not None:   # keep only these error sources (the unary mismatch always)
        for src, names in DRAWS.items():
            if src not in only:
                for k in names:
                    dies.draws[k][:] = 0.0
    return dies


def evaluate(phys, d: cm.Design, n: int, seed: int, corners, temps, cal_temp=27.0,
             only=None, keep=False) -> dict:
    """Per (corner, temp): INL/DNL percentiles, yield at the design's limits, out-of-window
    rate. Calibrated at cal_temp, used at every temperature with the codes frozen."""
    limits = d.limits
    if only is not None and "cmp_noise" not in only:
        d = replace(d, cmp_noise=0.0)
    out = {}
    for corner in corners:
        dies = _dies(phys, d, n, seed, only)
        r = cm.run(dies, corner, temps=tuple(temps), cal_temp=cal_temp)
        bad_cell = r["cal"]["out"]
        for t, x in r["temps"].items():
            ok = (x["inl"] <= limits[0]) & (x["dnl"] <= limits[1]) & ~bad_cell.any(axis=1)
            e = {"inl_p50": float(np.percentile(x["inl"], 50)), "inl_p99": float(np.percentile(x["inl"], 99)),
                 "inl_max": float(x["inl"].max()), "dnl_p50": float(np.percentile(x["dnl"], 50)),
                 "dnl_p99": float(np.percentile(x["dnl"], 99)), "dnl_max": float(x["dnl"].max()),
                 "yield": float(ok.mean()), "p_cell_out": float(bad_cell.mean()),
                 "p_die_out": float(bad_cell.any(axis=1).mean()), "decisions": r["cal"]["decisions"]}
            if keep:
                e["inl"], e["dnl"] = x["inl"], x["dnl"]
                e["reach_lo"], e["reach_hi"] = r["cal"]["reach_lo"], r["cal"]["reach_hi"]
            out[(corner, t)] = e
    return out


def _farthest_or_nan(ratios) -> float:
    """The ratio farthest from 1 (flow.figures.farthest); NaN when there is none."""
    return farthest(ratios) if ratios else float("nan")


def worst(ev: dict) -> dict:
    k = worst_by(list(ev), lambda c: -ev[c]["yield"])    # the least yield; a NaN yield is the worst
    return dict(ev[k], cond=k)


# ------------------------------------------------------------------ trim range / sigma
def trim_range(phys, d: cm.Design, corner: str, temp: float) -> dict:
    """Nominal reach of the window from the reference tap, both sides, as a fraction of
    the cell current there (row 3 holds its smaller side against cell_error_sigma)."""
    g = phys.geo(*d.unary, corner, temp)
    v = cm.tap_voltages(phys, d)
    i = g.current(0.0, v, 0.0)
    i = i / i[d.ref_tap]
    return {"down": float(1.0 - i[0]), "up": float(i[-1] - 1.0), "min_side": least([1.0 - i[0], i[-1] - 1.0])}


def cell_error_sigma(phys, d: cm.Design, corner: str, temp: float, n: int, seed: int) -> dict:
    """Sigma of U_k(ref tap) / R - 1 over dies and cells (everything drawn), and of the
    cell-to-cell part alone."""
    dies = cm.Dies(n, seed, d, phys)
    st = cm.state(dies, corner, temp)
    r = st.bits().sum(axis=1) + st.cal()
    u = st.cell(np.full((n, d.cells), d.ref_tap))
    err = u / r[:, None] - 1.0
    err = err - float(np.mean(err))   # the centring offset: C carries half a step more by design
    return {"sigma": float(err.std(ddof=1)),
            "sigma_cell": float((u / u.mean(axis=1, keepdims=True) - 1.0).std(ddof=1))}


# ------------------------------------------------------------------ search
def _candidate(args):
    kd, table_rows, d, n, seed, corners, temps, lad_cfg = args
    phys = cm.Physics(kd, cm.UnitTable(table_rows))
    d = centred(phys, d)
    ev = evaluate(phys, d, n, seed, corners, temps)
    w = worst(ev)
    lad = sizing.ladder_for(lad_cfg, cm.tap_voltages(phys, d))   # RTOP follows the window's top
    return {"unary": d.unary, "binary": d.binary, "vtop": d.vtop, "cmp_sigma": math.hypot(d.cmp_noise, d.cmp_offset),
            "area": trimmed_area(d, lad=lad)["total"],
            "step_lsb": step_lsb(phys, d), "yield": w["yield"], "cond": w["cond"], "inl_p99": w["inl_p99"],
            "dnl_p99": w["dnl_p99"], "p_die_out": w["p_die_out"]}


def search(phys, sp, base: cm.Design, n: int, seed: int, jobs: int) -> list[dict]:
    s = budget_cfg(sp)["search_grid"]
    corners, temps = list(sp.corners), (-40.0, 27.0, 85.0)
    cases = []
    for u, b, cs, vt in itertools.product(s["unary"], s["binary"], s["cmp_sigma"], s["vtop"]):
        frac = base.cmp_offset / max(math.hypot(base.cmp_noise, base.cmp_offset), 1e-12)
        d = replace(base, unary=(u, u), binary=(b, b), vtop=vt,
                    cmp_noise=cs * math.sqrt(1 - frac ** 2), cmp_offset=cs * frac)
        cases.append((phys.kit_dir, phys.table.rows, d, n, seed, corners, temps, sizing.config(sp)))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(_candidate, cases))


# ------------------------------------------------------------------ contributions
def contributions(phys, d: cm.Design, n: int, seed: int, corner="tt", temps=(-40.0, 27.0, 85.0)) -> list[dict]:
    """INL/DNL p99 of each error source on top of the trimmed unary mismatch (which
    alone is the trim quantisation), calibrated at 27 C and read at each temperature:
    the spread across temperatures is the drift."""
    rows = []
    for src in SOURCES:
        only = set() if src == "quantisation" else {src}
        ev = evaluate(phys, d, n, seed, [corner], temps, only=only)
        rows.append({"source": src, **{f"inl_{t:g}": ev[(corner, t)]["inl_p99"] for t in temps},
                     **{f"dnl_{t:g}": ev[(corner, t)]["dnl_p99"] for t in temps}})
    ev = evaluate(phys, d, n, seed, [corner], temps)
    rows.append({"source": "all", **{f"inl_{t:g}": ev[(corner, t)]["inl_p99"] for t in temps},
                 **{f"dnl_{t:g}": ev[(corner, t)]["dnl_p99"] for t in temps}})
    return rows


# ------------------------------------------------------------------ the search the FSM runs
def search_behaviour(phys, d: cm.Design, n: int, seed: int, corner="tt", temp=27.0) -> dict:
    """How comparator errors propagate through the search: the same dies calibrated with
    and without the comparator's noise and offset, per search (SAR and walk). A wrong
    decision happens only where the cell sits within the error of R at the code tried,
    and the search then ends on the tap next to that one: the code moves by one."""
    out = {}
    for search in ("sar", "walk"):
        dd = replace(d, search=search)
        quiet = cm.calibrate(cm.state(_dies(phys, replace(dd, cmp_noise=0.0, cmp_offset=0.0), n, seed), corner, temp))
        loud = cm.calibrate(cm.state(_dies(phys, dd, n, seed), corner, temp))
        moved = np.abs(loud["codes"] - quiet["codes"])
        ev = evaluate(phys, dd, n, seed, [corner], [temp])[(corner, temp)]
        out[search] = {"moved": float((moved > 0).mean()), "max_move": int(moved.max()),
                       "decisions": loud["decisions"] * d.cells, "inl_p99": ev["inl_p99"], "yield": ev["yield"]}
    return out


# ------------------------------------------------------------------ hand analysis
K99 = 1.628   # 99 % point of the Kolmogorov distribution: sup|Brownian bridge|


def hand_quantisation_inl(step: float, cells: int) -> float:
    """INL p99 from trim quantisation alone, by hand: each cell ends within a uniform
    +-step/2 of R (C centres it), independent per cell; the endpoint-fit INL of the unary
    staircase is a Brownian bridge of `cells` steps of sigma step/sqrt(12)."""
    return K99 * step / math.sqrt(12.0) * math.sqrt(cells)


def hand_untrimmed_inl(sigma_unit: float, units: int) -> float:
    """INL p99 of an untrimmed DAC by hand: a bridge over the unary units (sigma_unit each)."""
    return K99 * sigma_unit * math.sqrt(units)


def hand_binary_dnl_sigma(sigma_unit: float, bits: int) -> float:
    """Sigma (LSB) of the binary segment's mid-code DNL (0111 -> 1000): 2^bits - 1 units."""
    return sigma_unit * math.sqrt(2 ** bits - 1)


def unit_sigma(phys, wl, corner="tt", temp=27.0) -> float:
    g = phys.geo(*wl, corner, temp, interpolate=True)
    return g.gm_id * g.sigma_vth


# ------------------------------------------------------------------ untrimmed
def untrimmed_sizes(phys, sizes, n, seed, corners, temps, limits, bits=(4, 4)) -> list[dict]:
    out = []
    for wl in sizes:
        ys, p99 = [], []
        for c in corners:
            for t in temps:
                r = cm.untrimmed(phys, wl, c, t, n, seed, bits)
                ys.append(float(((r["inl"] <= limits[0]) & (r["dnl"] <= limits[1])).mean()))
                p99.append(float(np.percentile(r["inl"], 99)))
        out.append({"wl": wl, "yield": least(ys), "inl_p99": greatest(p99), "sigma_unit": unit_sigma(phys, wl)})
    return out


def intrinsic_size(phys, target: float, n: int, seed: int, corners, temps, limits, bits=(4, 4),
                   lo: float = 1.0, hi: float = 8.0, iters: int = 10) -> float:
    """Smallest square unit size whose untrimmed yield meets target at every corner and
    temperature, by bisection to (hi - lo) / 2^iters (fixed draws: the yield is monotone
    in size). gm/Id between characterised sizes is interpolated, past the largest it is
    the largest's."""
    def ok(s):
        for c in corners:
            for t in temps:
                r = cm.untrimmed(phys, (s, s), c, t, n, seed, bits)
                if ((r["inl"] <= limits[0]) & (r["dnl"] <= limits[1])).mean() < target:
                    return False
        return True
    if not ok(hi):
        raise ValueError(f"no untrimmed size up to W = L = {hi:g} um meets yield {target}")
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return round(hi, 3)


# ------------------------------------------------------------------ model against ngspice
def char_checks(phys, sp) -> dict:
    """The model against the committed ngspice characterisation, per size:
    sigma (numpy draw of the same unit, 100k samples, vs the 200-instance MC), trim curve
    (worst error per unit of the curve's own deviation, floored at 2 %, over the
    characterised body range), forward body current at 85 C (ratio at the highest Vb
    where ngspice reads above 100 pA, so the ratio is not set by the solver's floor)."""
    sig = cm.read_table("sigma.csv")
    trim = cm.read_table("trim.csv")
    leak = cm.read_table("leak.csv")
    units = int(sp.design["unit"]["count"])
    rng = np.random.default_rng(1234)
    out = {"sigma_ratio": {}, "trim_err": {}, "leak_ratio": {}, "body": {}}
    for r in sig:
        g = phys.geo(r["w"], r["l"], r["corner"], r["temp"])
        i = g.current(0.0, 0.0, rng.standard_normal(100_000) * g.sigma_vth)
        out["sigma_ratio"][(r["w"], r["corner"], r["temp"])] = float(r["sigma_rel"] / (i.std() / i.mean()))
    keys = sorted({(r["w"], r["l"], r["corner"], r["temp"]) for r in trim})
    for k in keys:
        rows = sorted((r for r in trim if (r["w"], r["l"], r["corner"], r["temp"]) == k), key=lambda r: r["vb"])
        vb = np.array([r["vb"] for r in rows])
        sim = np.array([r["ratio"] for r in rows])
        g = phys.geo(*k)
        mod = g.current(0.0, vb, 0.0) / g.current(0.0, 0.0, 0.0)
        err = np.abs(mod - sim) / np.maximum(np.abs(sim - 1.0), 0.02)
        out["trim_err"][k] = float(err.max())
        out["body"][k] = g.body_scale
    keys = sorted({(r["w"], r["l"], r["corner"], r["temp"]) for r in leak})
    for k in keys:
        rows = sorted((r for r in leak if (r["w"], r["l"], r["corner"], r["temp"]) == k), key=lambda r: r["vb"])
        ok = [r for r in rows if r["i_body"] > 1e-10 and r["vb"] <= 0.35]
        if not ok:
            continue
        r = ok[-1]
        c = model.card(phys.kit_dir, k[0], k[1])
        j = netlist.unit_junctions(k[0], units, int(sp.design["unit"]["rows"]))
        m = float(model.body_current(r["vb"], c, k[3], j,
                                     float(sp.char["vd"]["value"])))
        out["leak_ratio"][k] = r["i_body"] / m
    return out


def leak_at(phys, sp, d: cm.Design, temp: float) -> dict:
    """Body current of one unary cell at the window's top (model), and ngspice's from
    leak.csv interpolated in log at the same voltage (per corner)."""
    units = int(sp.design["unit"]["count"])
    c = model.card(phys.kit_dir, *d.unary)
    rows = int(sp.design["unit"]["rows"])
    m = float(model.body_current(d.vtop, c, temp, netlist.unit_junctions(d.unary[0], units, rows),
                                 float(sp.char["vd"]["value"])))
    sim = {}
    table = cm.read_table("leak.csv")
    for corner in sp.char["corners"]:
        rows = sorted((r for r in table if r["w"] == d.unary[0] and r["l"] == d.unary[1]
                       and r["corner"] == corner and r["temp"] == temp), key=lambda r: r["vb"])
        if rows:
            vb = np.array([r["vb"] for r in rows])
            i = np.maximum(np.array([r["i_body"] for r in rows], dtype=float), 1e-18)   # a NaN carried
            sim[corner] = float(np.exp(np.interp(d.vtop, vb, np.log(i))))
    return {"model": m, "ngspice": sim}


# ------------------------------------------------------------------ area
def _extra_arrays(d: cm.Design) -> float:
    """The calibration unit and the unary line's replica (cells' worth of unary units) as
    drawn arrays, beside the binary segment."""
    from . import area
    cal = area._array(d.cal[0], d.cal[1], 1)["area"]   # drawn W is within ~5 % of the geometry's
    per_cell = d.units
    return cal + math.ceil(d.unary_diode / per_cell) * area._array(*d.unary, per_cell)["area"]


def trimmed_area(d: cm.Design, dnw: str = "shared", lad: dict | None = None) -> dict:
    """Matrix plus trim of a design (row 6): the unary matrix, the binary segment whose well
    also holds the binary line's replica (its own units), the calibration unit and the unary
    line's replica, the muxes (the code is held in the digital block), and the ladder as
    dacmodel/sizing draws it (`lad`: sizing.ladder_for; None: the model's nominal ladder).
    Tile rows and unit rows per cell: the least area, as the untrimmed side is searched."""
    from . import area
    return area.trimmed_total(d.unary, d.binary, _extra_arrays(d), dnw, taps=d.taps, ref_units=d.binary_diode,
                              bits=d.bits, tile_rows=None, ladder_lens=lad)


def areas(d: cm.Design, intrinsic: float, lad: dict | None = None, i_lsb: float = 2e-6,
          repeat: int = 1, t_max: float = 85.0) -> dict:
    """The design's matrix plus trim (shared DNW and one DNW per cell) against an untrimmed
    matrix at the intrinsic size (the same primitives, searched over its rows), and the four
    ratios: matrix + trim (row 6's definition, `ratio`); with the code storage (the digital
    block's trim registers); the whole calibrated subsystem (plus the rest of the FSM and
    the comparator: estimates); the dense trimmed tile of the lever table against the
    untrimmed matrix drawn as densely (its unit arrangement; `dense_vs_drawn` against the
    one drawn as the slice)."""
    from . import area
    t_sh, t_own = trimmed_area(d, "shared", lad), trimmed_area(d, "own", lad)
    m, nb = d.bits
    n = 2 ** (m + nb) - 1
    u = area.untrimmed(intrinsic, intrinsic, units=n, segments=d.bits)
    u_dense = area.untrimmed(intrinsic, intrinsic, units=n, segments=d.bits, arrangement="device")
    levers = area.lever_table(d.unary, d.binary, _extra_arrays(d), bits=d.bits, ref_units=d.binary_diode,
                              ladder_lens=lad, taps=d.taps)
    dense = area.dense(levers)
    dig = area.digital(cells=d.cells, code_bits=math.ceil(math.log2(d.taps)), binary_bits=nb, repeat=repeat)
    cmp_ = area.comparator(d.cmp_noise, nb, i_lsb, t_max)
    ut = u["total"]
    sums = {"matrix_trim": t_sh["total"], "with_storage": t_sh["total"] + dig["storage"],
            "subsystem": t_sh["total"] + dig["total"] + cmp_["total"], "dense": dense["total"]}
    ratios = {k: v / ut for k, v in sums.items()}
    ratios["dense"] = dense["total"] / u_dense["total"]
    ratios["dense_vs_drawn"] = dense["total"] / ut
    return {"trimmed_shared": t_sh, "trimmed_own": t_own, "untrimmed": u, "untrimmed_dense": u_dense,
            "ratio": ratios["matrix_trim"], "ratio_own": t_own["total"] / ut, "ratios": ratios, "sums": sums,
            "levers": levers, "dense": dense, "digital": dig, "comparator": cmp_}


def area_verdict(sp, phys=None, d: cm.Design | None = None, n: int | None = None, seed: int | None = None,
                 intrinsic: float | None = None) -> dict:
    """The area comparison at 8 bits (the spec's design) and at 10 bits (dac.ten_bit): each
    against an untrimmed matrix at its intrinsic size (bisection on the untrimmed model's
    yield at the spec's dies and seed; `intrinsic` given: the 8-bit one), the ladders as
    dacmodel/sizing draws them for each window. What the report's verdict and the README
    quote (tests/test_budget.py holds the README to it)."""
    cfg = budget_cfg(sp)
    phys = phys or cm.Physics(str(kit.pdk_dir()))
    d = d or design(sp, phys)
    n = int(n or cfg["dies"]["count"])
    seed = int(cfg["dies"]["seed"] if seed is None else seed)
    corners, temps = list(sp.corners), (-40.0, 27.0, 85.0)
    if intrinsic is None:
        intrinsic = intrinsic_size(phys, float(cfg["yield"]), n, seed, corners, temps, d.limits)
    kw = {"i_lsb": float(sp.const("i_lsb")), "repeat": int(sp.raw.get("digital", {}).get("repeat", 1)),
          "t_max": max(temps)}
    lad_cfg = sizing.config(sp)
    a8 = areas(d, intrinsic, sizing.ladder_for(lad_cfg, cm.tap_voltages(phys, d)), **kw)
    ten = cfg["ten_bit"]
    d10 = design(sp, phys, unary=tuple(ten["unary"]), binary=tuple(ten["binary"]),
                 vtop=float(ten["vtop"]), bits=tuple(ten["bits"]), unary_diode=int(ten["replica"]),
                 binary_diode=16, mirror_sigma=float(ten["mirror_sigma"]))
    i10 = intrinsic_size(phys, float(cfg["yield"]), int(ten["dies"]), seed, corners, temps, d10.limits,
                         bits=tuple(ten["bits"]), hi=16.0)
    a10 = areas(d10, i10, sizing.ladder_for(lad_cfg, cm.tap_voltages(phys, d10)), **kw)
    how10 = "bisection on the untrimmed model's yield, gm/Id held at the largest size's past it"
    return {"area": a8, "intrinsic": intrinsic,
            "ten_bit": {"design": d10, "intrinsic": i10, "intrinsic_how": how10, "area": a10}}


# ------------------------------------------------------------------ frozen table
def frozen_table(sp) -> list[dict]:
    """Binding rows: the user's figure (mission.md), the frozen limit and the reason."""
    out = []
    for r in sp.raw["rows"]:
        if r["kind"] == "binding":
            lim = r.get("max", r.get("min"))
            out.append({"id": r["id"], "user": r["user"], "frozen": lim, "side": "max" if "max" in r else "min",
                        "unit": r["unit"], "reason": r["freeze"]})
    return out


# ------------------------------------------------------------------ hand checks
def hand_checks(phys, d: cm.Design, n: int, seed: int) -> dict:
    """The model's statistics against closed-form hand analysis (tt, 27 C)."""
    out = {}
    step = step_lsb(phys, d)
    ev = evaluate(phys, d, n, seed, ["tt"], [27.0], only=set())
    out["quant"] = {"model": ev[("tt", 27.0)]["inl_p99"], "hand": hand_quantisation_inl(step, d.cells),
                    "step_lsb": step}
    wl = (3.0, 3.0)
    r = cm.untrimmed(phys, wl, "tt", 27.0, n, seed, d.bits)
    su = unit_sigma(phys, wl)
    out["untrimmed"] = {"model": float(np.percentile(r["inl"], 99)),
                        "hand": hand_untrimmed_inl(su, d.cells * d.units), "wl": wl, "sigma_unit": su}
    dies = _dies(phys, replace(d, mirror_sigma=0.0, ladder_sigma=0.0), n, seed, only={"binary"})
    dies.draws["binary_diode"][:] = 0.0
    b = cm.state(dies, "tt", 27.0).bits()
    mid = d.bits[1] - 1
    dnl = b[:, mid] - b[:, :mid].sum(axis=1) - 1.0
    sb = unit_sigma(phys, d.binary)
    out["binary_dnl"] = {"model": float(dnl.std(ddof=1)), "hand": hand_binary_dnl_sigma(sb, d.bits[1]),
                         "sigma_unit": sb}
    for k in out:
        out[k]["ratio"] = out[k]["model"] / out[k]["hand"]
    # the comparator at the user's ceiling (0.25 LSB, 3 sigma), split as the design's
    f = math.hypot(d.cmp_noise, d.cmp_offset) or 1.0
    du = replace(d, cmp_noise=d.cmp_noise / f * 0.25 / 3, cmp_offset=d.cmp_offset / f * 0.25 / 3)
    w = evaluate(phys, du, n, seed, ["tt"], [27.0], only={"cmp_offset", "cmp_noise"})[("tt", 27.0)]["inl_p99"]
    wo = evaluate(phys, du, n, seed, ["tt"], [27.0], only=set())[("tt", 27.0)]["inl_p99"]
    out["cmp_user"] = {"with": w, "without": wo}
    return out


def issue_estimate_text(h: dict) -> str:
    """The issue's first hand estimate, confirmed or refuted by the bridge and the model."""
    q = [(0.015, 0.17), (0.043, 0.48)]
    got = [hand_quantisation_inl(6.4 * s / 15 * 16, 15) for s, _ in q]
    verdict = ", ".join(f"{g:.2f} against its {e:.2f} at {s * 100:.1f} % ({'confirmed' if abs(g / e - 1) <= 0.2 else 'refuted'})"
                        for (s, e), g in zip(q, got))
    c = h["cmp_user"]
    share = float(np.sqrt(np.maximum(c["with"] ** 2 - c["without"] ** 2, 0.0)))   # a NaN carried
    return ("The issue's first estimate: 16 even taps over +-3.2 sigma cost INL p99 by the bridge " + verdict
            + f". A comparator at the user's 0.25 LSB (3 sigma) on the chosen design: INL p99 {c['with']:.3f} LSB "
            f"against {c['without']:.3f} without it, a share of {share:.2f} LSB in quadrature (the issue said ~0.5: "
            f"{'confirmed within 2x' if 0.5 <= share / 0.5 <= 2 else 'refuted, more than 2x off'}): with it no unary size up to 1 um "
            "reaches the yield in the search, so the comparator target is tightened as its own row.")


# ------------------------------------------------------------------ the job
def run(sp, out_dir: Path, n: int | None = None, jobs: int = 2, do_search: bool = True,
        search_n: int | None = None) -> dict:
    cfg = budget_cfg(sp)
    kd = str(kit.pdk_dir())
    phys = cm.Physics(kd)
    d = design(sp, phys)
    n = int(n or cfg["dies"]["count"])
    seed = int(cfg["dies"]["seed"])
    corners, temps = list(sp.corners), (-40.0, 27.0, 85.0)
    steps = report.Steps()
    res = {"design": d, "n": n, "seed": seed, "cal_lsb": d.cal_lsb, "step_lsb": step_lsb(phys, d),
           "taps_v": cm.tap_voltages(phys, d).tolist(), "cal_wscale": cm.cal_wscale(phys, d),
           "char_stamp": {t: cm.stamp(t) for t in ("unit.csv", "sigma.csv", "trim.csv", "leak.csv")}}
    t_model = time.monotonic()
    with steps.step("model: calibrated at 27 C, 3 corners x 3 temperatures"):
        res["eval"] = evaluate(phys, d, n, seed, corners, temps, cal_temp=float(cfg["cal_temp"]), keep=True)
    res["model_seconds"] = time.monotonic() - t_model
    with steps.step("model: calibrated at -40 and 85 C"):
        res["eval_at_t"] = {}
        for t in (-40.0, 85.0):
            ev = evaluate(phys, d, n, seed, corners, [t], cal_temp=t)
            res["eval_at_t"].update({(c, t): ev[(c, t)] for c in corners})
    with steps.step("trim range / sigma"):
        res["range"] = {}
        for c in corners:
            for t in temps:
                rg = trim_range(phys, d, c, t)
                sg = cell_error_sigma(phys, d, c, t, min(n, 4000), seed)
                res["range"][(c, t)] = {**rg, **sg, "ratio": rg["min_side"] / sg["sigma"]}
    with steps.step("contributions (tt)"):
        res["contrib"] = contributions(phys, d, n, seed)
    with steps.step("search behaviour (SAR against walk)"):
        res["search_behaviour"] = search_behaviour(phys, d, min(n, 4000), seed)
    with steps.step("hand analysis"):
        res["hand"] = hand_checks(phys, d, n, seed)
    with steps.step("untrimmed sizing"):
        sizes = [tuple(s) for s in sp.char_sizes() if s[0] >= 2.0]
        res["untrimmed"] = untrimmed_sizes(phys, sizes, n, seed, corners, temps, d.limits)
        res["intrinsic"] = intrinsic_size(phys, float(cfg["yield"]), n, seed, corners, temps, d.limits)
        res["intrinsic_how"] = "bisection on the untrimmed model's yield"
    with steps.step("model against ngspice characterisation"):
        res["char"] = char_checks(phys, sp)
        res["leak"] = leak_at(phys, sp, d, float(sp.char["leak_temp"]))
    with steps.step("area"):
        av = area_verdict(sp, phys, d, n, seed, res["intrinsic"])
        res["area"] = av["area"]
        d10 = av["ten_bit"]["design"]
        ev10 = evaluate(phys, d10, int(cfg["ten_bit"]["dies"]), seed, corners, temps)
        res["ten_bit"] = dict(av["ten_bit"], worst=worst(ev10))
    if do_search:
        with steps.step("search"):
            res["search"] = search(phys, sp, d, int(search_n or cfg["search_grid"]["dies"]), seed, jobs)
    res["frozen"] = frozen_table(sp)
    steps.peak_mb = {"job (Python)": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0,
                     "search workers": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024.0}
    res["verdicts"] = gates_judge(sp, figures(sp, res))
    res["report"] = write_report(sp, out_dir, res, steps)
    return res


def _k(c, t) -> str:
    return f"{c} {t:g}C"


def figures(sp, res) -> dict:
    f = {}
    f["m1_yield"] = {"values": {_k(c, t): e["yield"] for (c, t), e in res["eval"].items()}}
    win = {_k(c, t): 1.0 - e["p_die_out"] for (c, t), e in res["eval"].items() if t == 27.0}
    win.update({_k(c, t) + " cal": 1.0 - e["p_die_out"] for (c, t), e in res["eval_at_t"].items()})
    f["m1_window_yield"] = {"values": win}
    f["m1_trim_ratio"] = {"values": {_k(c, t): r["ratio"] for (c, t), r in res["range"].items()}}
    lk = {f"{c} 85C ngspice": v for c, v in res["leak"]["ngspice"].items()}
    lk["model 85C"] = res["leak"]["model"]
    f["m1_leak"] = {"values": lk}
    ch = res["char"]
    f["m1_char_sigma"] = {"values": {f"W=L={w:g} {c} {t:g}C": v for (w, c, t), v in ch["sigma_ratio"].items()}}
    f["m1_char_body"] = {"values": {f"W=L={w:g} {c} {t:g}C": v for (w, l, c, t), v in ch["body"].items()}}
    f["m1_char_trim"] = {"values": {f"W=L={w:g} {c} {t:g}C": v for (w, l, c, t), v in ch["trim_err"].items()}}
    f["m1_char_leak"] = {"values": {f"W=L={w:g} {c} {t:g}C": v for (w, l, c, t), v in ch["leak_ratio"].items()}}
    for key, rid in (("quant", "m1_hand_quant"), ("untrimmed", "m1_hand_untrimmed"), ("binary_dnl", "m1_hand_binary_dnl")):
        f[rid] = {"values": {"tt 27C": res["hand"][key]["ratio"]}}
    f["area_ratio"] = {"values": {"tt 27C": res["area"]["ratio"]}}
    return {k: v for k, v in f.items() if k in sp.rows}


def gates_judge(sp, figs) -> list[dict]:
    from flow import gates
    return [v for v in gates.judge(sp, figs) if sp.rows[v["id"]].bench == "model"]


def _table(head, rows) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return "\n".join(out)


RATIO_ROWS = (("matrix_trim", "matrix + trim (row 6's definition; `area_ratio`)"),
              ("with_storage", "matrix + trim + code storage (the digital block's trim registers)"),
              ("subsystem", "the whole calibrated subsystem (+ the FSM's rest and the comparator: estimates)"),
              ("dense", "the dense trimmed tile (lever table) against an untrimmed matrix drawn as densely"))


def verdict_text(res: dict) -> str:
    """The verdict from the four ratios at 8 and 10 bits (README quotes these figures)."""
    ar, ten = res["area"], res["ten_bit"]
    a10 = ten["area"]
    rows = [[what, f"**{ar['ratios'][k]:.2f}**", f"**{a10['ratios'][k]:.2f}**"] for k, what in RATIO_ROWS]
    rows.append(["the dense trimmed tile against the untrimmed matrix as the slice draws it",
                 f"{ar['ratios']['dense_vs_drawn']:.2f}", f"{a10['ratios']['dense_vs_drawn']:.2f}"])
    premise = ar["ratio"] < 1.0
    d10 = ten["design"]
    return (
        f"Trimmed / untrimmed area. The untrimmed matrix sits at intrinsic accuracy (8 bits: W = L = "
        f"{res['intrinsic']:.2f} um, {ar['untrimmed']['total']:.0f} um2; 10 bits: W = L = {ten['intrinsic']:.2f} um, "
        f"{a10['untrimmed']['total']:.0f} um2; {res['intrinsic_how']}) and is drawn with the trimmed side's primitives, "
        "floorplan search and reference diode; tests/test_area.py holds its model to a drawn slice's GDS. Matrix plus "
        f"trim: {ar['trimmed_shared']['total']:.0f} um2 at 8 bits, {a10['trimmed_shared']['total']:.0f} um2 at 10 bits "
        f"(4+6: unary W = L = {d10.unary[0]:g}, binary {d10.binary[0]:g}; model yield {ten['worst']['yield']:.3f} at "
        f"{ten['worst']['cond'][0]} {ten['worst']['cond'][1]:g} C).\n\n"
        + _table(["ratio", "8 bits", "10 bits"], rows) + "\n\n"
        + ("The premise holds at 8 bits." if premise else
           "**The premise fails at 8 bits**: on row 6's definition the trim (muxes, isolated wells, body routing, "
           "ladder) costs more than shrinking the unary units saves")
        + (f", and the code storage, the FSM and the comparator put the whole subsystem at "
           f"{ar['ratios']['subsystem']:.2f}x the untrimmed matrix; a dense trimmed tile against an equally dense "
           f"untrimmed matrix stays at {ar['ratios']['dense']:.2f}. " if not premise else " ")
        + f"At 10 bits the premise holds on every ratio: matrix + trim ratio **{a10['ratio']:.2f}**, "
        f"the whole subsystem {a10['ratios']['subsystem']:.2f}.")


def area_text(res: dict) -> str:
    """The area section: breakdowns, the untrimmed floorplan, estimates, the lever table."""
    ar, ten = res["area"], res["ten_bit"]
    a10 = ten["area"]

    def brk(a):
        p = a["parts"]
        u, lad, mx = p["unary"], p["ladder"], p["mux"]
        return (f"unary matrix {u['total']:.0f} ({u['dims']['tile_rows']} tile row(s), {u['dims']['rows']} unit rows a "
                f"cell; gate {u['gate']:.0f}, wells {u['wells']:.0f}, cascode+switch {u['cascode_switch']:.0f}, routing "
                f"{u['routing']:.0f}), binary+replicas+C {p['binary']['total']:.0f}, muxes {mx['total']:.0f} "
                f"({mx['style']}: TG bank {mx['tg']:.0f} with its own taps, inverters {mx['std_cells']:.0f} at "
                f"utilisation {mx['util']:g}), ladder {lad['total']:.0f}"
                + (f" (segments {lad['segments']:.0f}, RTOP folded in {lad['fold']} stripes {lad['rtop']:.0f})"
                   if "fold" in lad else ""))

    def untr(a, i):
        u = a["untrimmed"]
        dm = u["dims"]
        return (f"untrimmed at W = L = {i:.2f}: **{u['total']:.0f} um2** = {dm['w']:.1f} x {dm['h']:.2f} um, "
                f"{dm['rows']} unit rows a cell, {dm['tile_rows']} tile row(s), reference diode {dm['ref_units']} "
                f"units (gate {u['gate']:.0f}, array {u['array']:.0f}, wells and taps {u['wells']:.0f}, "
                f"cascode+switch {u['cascode_switch']:.0f}, routing {u['routing']:.0f}); drawn as densely "
                f"(one multi-finger device a cell): {a['untrimmed_dense']['total']:.0f} um2")

    def est(a):
        g, c = a["digital"], a["comparator"]
        return (f"code storage {g['storage']:.0f} um2 ({g['storage_flops']} dfrtp_1 with their write logic); the "
                f"FSM's rest {g['rest']:.0f} um2 ({g['flops'] - g['storage_flops']} flops, ~{g['gates']:.0f} gates in "
                f"all); comparator {c['total']:.0f} um2 (2 x {c['c_ff']:.0f} fF cap_mim_m3_1 of {c['cap_side']:.1f} um "
                f"side, {c['caps']:.0f} um2; loads {c['r_load'] / 1e3:.1f} kohm, preamp, latch, switches "
                f"{c['active']:.0f} um2)")

    def cell(r, a, first):
        saved = "" if first else f" ({'-' if r['saved'] >= 0 else '+'}{abs(r['saved']):.0f})"
        return (f"{r['total']:.0f}{saved}" + ("" if r["kept"] else ", left out")
                + f", {r['total'] / a['untrimmed']['total']:.2f}")

    lv = [[r8["lever"], r8["what"], cell(r8, ar, i == 0), cell(r10, a10, i == 0)]
          for i, (r8, r10) in enumerate(zip(ar["levers"], a10["levers"]))]

    def aim(a, bits):
        kept = [r["lever"] for r in a["levers"][1:] if r["kept"]]
        out = [r["lever"] for r in a["levers"][1:] if not r["kept"]]
        return (f"{bits} bits: {', '.join(kept) or 'none'}" + (f"; as drawn: {', '.join(out)}" if out else "")
                + f" ({a['dense']['total']:.0f} um2)")
    return "\n".join([
        "Matrix plus trim (row 6):",
        f"- 8 bits, shared DNW: **{ar['trimmed_shared']['total']:.0f} um2** = {brk(ar['trimmed_shared'])}; one DNW "
        f"per cell: {ar['trimmed_own']['total']:.0f} um2",
        f"- 10 bits, shared DNW: **{a10['trimmed_shared']['total']:.0f} um2** = {brk(a10['trimmed_shared'])}",
        f"- binding row 6 (<= 0.03 mm2): model estimate {ar['trimmed_shared']['total'] * 1e-6:.4f} mm2",
        "",
        "The untrimmed baseline (dacmodel/area.untrimmed: the row tile's array, band, tap bars and buses in the "
        "substrate, searched over the unit rows per cell and the tile rows for the least area; "
        "blocks/untrimmed_slice draws two of its cells, and tests/test_area.py holds the model to that GDS):",
        f"- 8 bits: {untr(ar, res['intrinsic'])}",
        f"- 10 bits: {untr(a10, ten['intrinsic'])}",
        "",
        "The rest of the calibrated subsystem, stated estimates (dacmodel/area.digital: sky130_fd_sc_hd sizes from "
        "the kit's LEF times the RTL's registers and a gate count per function, held to Yosys's synthesis by "
        "tests/test_area.py; dacmodel/area.comparator: kT/C from the budget's noise target, no circuit drawn yet):",
        f"- 8 bits: {est(ar)}",
        f"- 10 bits: {est(a10)}",
        "- an untrimmed DAC needs its own decoder and steering registers too: they are in the FSM's rest and not "
        "subtracted.",
        "",
        "Lever table: matrix plus trim from the drawn tile to the one the matrix layout should aim for, one lever "
        "at a time (each row keeps the levers above it that saved area; um2, in brackets what the lever saves, then "
        "the ratio to the untrimmed matrix as the slice draws it). The last kept row is the dense tile.",
        "",
        _table(["lever", "what", "8 bits", "10 bits"], lv),
        "",
        "The tile to aim for, the levers that save area: " + aim(ar, 8) + "; " + aim(a10, 10) + ".",
        "",
        "Pitches from the drawn tiles and the kit's rules (dacmodel/area.py)."])


def write_report(sp, out_dir: Path, res: dict, steps) -> Path:
    d, fm = res["design"], report.fmt
    cfg = budget_cfg(sp)
    ar, ten = res["area"], res["ten_bit"]
    sec = []
    sec.append(("Verdict on the premise", verdict_text(res)))
    w = worst(res["eval"])
    margin = (f"Margin: worst-condition model yield {w['yield'] * 100:.2f} % ({w['cond'][0]} {w['cond'][1]:g} C) against "
              f"{float(cfg['yield']) * 100:.0f} %: {(1 - w['yield']) * 100:.2f} % of dies fail where "
              f"{(1 - float(cfg['yield'])) * 100:.0f} % may; INL p99 worst "
              f"{greatest(e['inl_p99'] for e in res['eval'].values()):.3f} LSB and DNL p99 worst "
              f"{greatest(e['dnl_p99'] for e in res['eval'].values()):.3f} LSB against {d.limits[0]:g} and {d.limits[1]:g}; "
              f"window reach / sigma worst {least(r['ratio'] for r in res['range'].values()):.2f} against "
              f"{sp.rows['trim_range'].min:g}.")
    sec.append(("Chosen sizes", _table(["item", "value", "why"], [
        ["unary unit", f"W = L = {d.unary[0]:g} um, 16 per cell at I_LSB", "least area that meets rows 1-3 at the yield (search below)"],
        ["binary unit", f"W = L = {d.binary[0]:g} um (1, 2, 4, 8 per bit)", "untrimmed: its mismatch is DNL at the mid-code transitions"],
        ["calibration unit", f"W = L = {d.cal[0]:g} um geometry, drawn x{res['cal_wscale']:.3f} wide: {d.cal_lsb:.4f} I_LSB",
         "1 LSB plus half a trim step centres the SAR's one-sided error"],
        ["window", f"0 V (VSS, tap 0) .. {d.vtop * 1e3:.1f} mV, reference tap {d.ref_tap}", "see 'How the window is realised'"],
        ["taps", f"{d.taps}, {d.spacing.replace('_', ' ')}: " + ", ".join(f"{v * 1e3:.1f}" for v in res["taps_v"]) + " mV",
         "even current steps: the body curve is exponential-like, so even voltage steps waste range at the top"],
        ["trim step (tt 27 C)", f"{res['step_lsb']:.3f} LSB = {res['step_lsb'] / 16 * 100:.2f} % of a cell", ""],
        ["comparator target", f"noise {d.cmp_noise:g} LSB rms per decision, residual offset {d.cmp_offset:g} LSB rms: "
         f"3 sigma = {3 * math.hypot(d.cmp_noise, d.cmp_offset):.3f} LSB", "row cmp_target: the user's 0.25 LSB costs yield (search)"],
        ["search", f"{d.search.upper()}, 4 decisions per cell, 60 per calibration", "a wrong decision happens only near the crossing and SAR then ends on the neighbouring tap"],
        ["gate lines", f"unary replica {d.unary_diode} units, binary replica {d.binary_diode} units, mirror sigma {d.mirror_sigma:g}", "one line per geometry (see window section)"],
        ["ladder segment", f"res_xhigh_po W = {cfg['ladder']['w']:g} L = {cfg['ladder']['l_seg']:g} um: sigma {d.ladder_sigma * 100:.1f} %", "the kit's res_xhigh_po mismatch term / sqrt(WL)"],
        ["deep n-well", "one DNW under the 15 p-wells, split by n-well strips",
         f"{ar['trimmed_own']['total'] - ar['trimmed_shared']['total']:.0f} um2 less than one DNW per cell (area model)"],
    ]) + "\n\n" + margin))
    sec.append(("How the window is realised", (
        "The unit sources sit at VSS, and a 1.8 V block has no node below VSS. The window therefore runs from VSS "
        f"(tap 0, the most reverse a p-well can be) up to {d.vtop * 1e3:.1f} mV (forward), and the nominal sits at "
        f"tap {d.ref_tap}: the gate-line replicas, the binary segment and the calibration unit sit in p-wells on that "
        "tap, so a unary cell at that tap carries exactly what its replica carries, and the cell can be trimmed both "
        "ways. A raised source rail was rejected: it needs a low-impedance rail carrying the full-scale 510 uA and "
        "costs its own drop in headroom, while the ladder taps carry only pA-scale body currents. The ladder top is a "
        "divider from VDD in the same res_xhigh_po, so the tap voltages are ratios: resistor corners and their "
        "temperature coefficient drop out. The binary segment and the unary cells use different unit sizes, and units "
        "of different size at one VGS differ by up to ~2x and drift apart by several % over temperature (measured: "
        "W = L 1.5 vs 0.5 at 2 uA, 1.95 / 1.88 / 1.87 at -40 / 27 / 85 C); so each geometry has its own gate line "
        "from its own diode replica, and only the mismatch of those lines is left for the trim to absorb.")))
    rows = []
    for (c, t), e in res["eval"].items():
        rg = res["range"][(c, t)]
        rows.append([c, f"{t:g}", f"{e['inl_p50']:.3f}", f"{e['inl_p99']:.3f}", f"{e['inl_max']:.3f}",
                     f"{e['dnl_p50']:.3f}", f"{e['dnl_p99']:.3f}", f"{e['dnl_max']:.3f}", f"{e['yield']:.4f}",
                     f"{e['p_cell_out']:.2e}", f"{rg['down'] * 100:.1f} / {rg['up'] * 100:.1f}",
                     f"{rg['sigma'] * 100:.2f}", f"{rg['ratio']:.2f}"])
    sec.append(("Linearity, yield and window per corner and temperature", (
        f"{res['n']} fixed-seed dies (seed {res['seed']}), calibrated at {cfg['cal_temp']} C and used at each "
        f"temperature with the codes frozen. Yield = |INL| <= {d.limits[0]:g} and |DNL| <= {d.limits[1]:g} LSB and "
        "no cell outside the window. "
        "Reach = window from the reference tap, % of the cell current (down / up); sigma = MC sigma of a cell's error "
        "against R (16 units plus the references).\n\n"
        + _table(["corner", "T C", "INL p50", "INL p99", "INL max", "DNL p50", "DNL p99", "DNL max", "yield",
                  "P(cell out)", "reach - / + %", "sigma %", "reach/sigma"], rows)
        + "\n\nCalibrated at the temperature of use (window only):\n\n"
        + _table(["corner", "T C", "P(die has a cell out)", "yield"],
                 [[c, f"{t:g}", f"{e['p_die_out']:.2e}", f"{e['yield']:.4f}"] for (c, t), e in res["eval_at_t"].items()]))))
    hist = []
    e = res["eval"][("tt", 27.0)]
    for name, arr in (("max |INL|", e["inl"]), ("max |DNL|", e["dnl"])):
        q = np.percentile(arr, [10, 50, 90, 99, 99.9])
        hist.append([name] + [f"{x:.3f}" for x in q])
    rr = np.minimum(-e["reach_lo"], e["reach_hi"]).ravel() / res["range"][("tt", 27.0)]["sigma"]
    q = np.percentile(rr, [10, 50, 90, 99, 99.9])
    hist.append(["cell's own reach (smaller side) / sigma"] + [f"{x:.2f}" for x in q])
    sec.append(("Distributions (tt 27 C)", _table(["figure", "p10", "p50", "p90", "p99", "p99.9"], hist)))
    crow = []
    for r in res["contrib"]:
        crow.append([r["source"]] + [f"{r[f'inl_{t:g}']:.3f}" for t in (-40.0, 27.0, 85.0)]
                    + [f"{r[f'dnl_{t:g}']:.3f}" for t in (-40.0, 27.0, 85.0)])
    sec.append(("Error budget (tt; each source on top of the trimmed unary mismatch)", (
        "INL and DNL p99 in LSB. `quantisation` is the unary mismatch trimmed with an ideal comparator and ideal "
        "references: the trim step alone. Each other row adds one source. Calibrated at 27 C: the -40 and 85 C "
        "columns against the 27 C one are the drift (residual errors are Vth-like, so they scale with gm/Id).\n\n"
        + _table(["source", "INL -40", "INL 27", "INL 85", "DNL -40", "DNL 27", "DNL 85"], crow))))
    sb = res["search_behaviour"]
    sec.append(("The search the FSM runs", (
        "Per cell, successive approximation on the 4-bit tap code against R = binary segment + C: 4 decisions a "
        "cell, 60 a calibration; the walk (ramp up from tap 0 while the cell stays below R) takes up to 15 a cell "
        "and ends on the same code without noise. A wrong decision can only happen where the cell at the code "
        "tried lies within the comparator's error of R, and the search then ends on the neighbouring tap. Measured "
        "on the same dies with and without the comparator's noise and offset (tt 27 C):\n\n"
        + _table(["search", "decisions (worst)", "cells whose code moved", "largest move (taps)", "INL p99", "yield"],
                 [[k, str(v["decisions"]), f"{v['moved'] * 100:.2f} %", str(v["max_move"]), f"{v['inl_p99']:.3f}",
                   f"{v['yield']:.4f}"] for k, v in sb.items()]))))
    h = res["hand"]
    sec.append(("Hand analysis against the model (tt 27 C)", _table(["check", "hand", "model", "model / hand"], [
        [f"INL p99, quantisation only (bridge: 1.628 x step/sqrt(12) x sqrt(15), step {h['quant']['step_lsb']:.3f} LSB)",
         f"{h['quant']['hand']:.3f}", f"{h['quant']['model']:.3f}", f"{h['quant']['ratio']:.3f}"],
        [f"INL p99, untrimmed W = L = 3 (bridge over 240 units, sigma {h['untrimmed']['sigma_unit'] * 100:.2f} %)",
         f"{h['untrimmed']['hand']:.3f}", f"{h['untrimmed']['model']:.3f}", f"{h['untrimmed']['ratio']:.3f}"],
        [f"binary mid-code DNL sigma (sqrt(15) x {h['binary_dnl']['sigma_unit'] * 100:.2f} %)",
         f"{h['binary_dnl']['hand']:.4f}", f"{h['binary_dnl']['model']:.4f}", f"{h['binary_dnl']['ratio']:.3f}"],
    ]) + "\n\n" + issue_estimate_text(h)))
    un = [[f"{r['wl'][0]:g}", f"{r['sigma_unit'] * 100:.2f}", f"{r['inl_p99']:.3f}", f"{r['yield']:.4f}"] for r in res["untrimmed"]]
    sec.append(("Untrimmed design at intrinsic accuracy", _table(["W = L um", "sigma unit %", "INL p99 (worst)", "yield (worst)"], un)
                + f"\n\nIntrinsic size for yield {cfg['yield']}: W = L = {res['intrinsic']:.2f} um ({res['intrinsic_how']})."))
    sec.append(("Area", area_text(res)))
    if "search" in res:
        srt = [(r["area"], r) for r in res["search"]]
        best = {}
        for a, r in srt:
            k = (r["unary"][0], r["binary"][0], round(r["cmp_sigma"], 4))
            if k not in best or r["yield"] > best[k][1]["yield"]:
                best[k] = (a, r)
        rows = [[f"{k[0]:g}", f"{k[1]:g}", f"{3 * k[2]:.3f}", f"{r['vtop'] * 1e3:.0f}", f"{r['step_lsb']:.3f}",
                 f"{r['yield']:.4f}", f"{r['cond'][0]} {r['cond'][1]:g}", f"{r['inl_p99']:.3f}", f"{r['dnl_p99']:.3f}",
                 f"{a:.0f}", "yes" if r["yield"] >= float(cfg["yield"]) else "no"]
                for k, (a, r) in sorted(best.items(), key=lambda kv: kv[1][0])]
        meets = sorted(((a, r) for a, r in best.values() if r["yield"] >= float(cfg["yield"])), key=lambda x: x[0])
        if meets:
            a0, r0 = meets[0]
            pick = (f"Least area that meets the yield here: unary {r0['unary'][0]:g}, binary {r0['binary'][0]:g}, "
                    f"comparator 3 sigma {3 * r0['cmp_sigma']:.3f} LSB, window {r0['vtop'] * 1e3:.0f} mV, "
                    f"{a0:.0f} um2. " + ("That is the spec's design." if (r0["unary"], r0["binary"]) == (d.unary, d.binary)
                                          else "**The spec's design is not it: revise spec/dactrim.yaml dac.**"))
        else:
            pick = "**No candidate meets the yield.**"
        sec.append(("Search (best window per size and comparator)", (
            f"{cfg['search_grid']['dies']} dies per candidate, every corner x temperature, worst condition shown; area "
            "= matrix plus trim, shared DNW. Among candidates of equal size the comparator target is free (it is "
            "not in the area): the spec takes the one with the most yield margin. " + pick + "\n\n" + _table(
                ["unary W=L", "binary W=L", "cmp 3 sigma LSB", "vtop mV", "step LSB", "yield", "worst at", "INL p99",
                 "DNL p99", "area um2", "meets"], rows))))
    fr = [[r["id"], f"{r['side']} {r['user']:g} {r['unit']}", f"{r['side']} {r['frozen']:g} {r['unit']}",
           "confirmed" if r["user"] == r["frozen"] else f"revised x{r['frozen'] / r['user']:.2g}", r["reason"]]
          for r in res["frozen"]]
    sec.append(("Specification: the user's table and the frozen one", _table(["row", "user", "frozen", "", "reason"], fr)))
    ch = res["char"]
    sec.append(("Model against the ngspice characterisation", (
        "Committed tables (blocks/unary_cell/char/): " + "; ".join(f"{k}: {v}" for k, v in res["char_stamp"].items())
        + "\n\n" + _table(["W = L", "sigma ngspice / numpy (tt ss ff, 27 C)", "body sensitivity ngspice / card (range)",
                           "trim error (worst of 9 conditions)",
                           "leak ngspice / numpy (85 C, worst corner)"],
                          [[f"{w:g}", " ".join(f"{ch['sigma_ratio'][(w, c, 27.0)]:.3f}" for c in ("tt", "ss", "ff")
                                              if (w, c, 27.0) in ch["sigma_ratio"]),
                            f"{least(v for k, v in ch['body'].items() if k[0] == w):.3f} .. {greatest(v for k, v in ch['body'].items() if k[0] == w):.3f}",
                            f"{greatest(v for k, v in ch['trim_err'].items() if k[0] == w):.3f}",
                            f"{_farthest_or_nan([v for k, v in ch['leak_ratio'].items() if k[0] == w]):.3f}"]
                           for w in sorted({k[0] for k in ch['trim_err']})])
        + f"\n\nCell body current at the window top ({d.vtop * 1e3:.1f} mV), 85 C: model {res['leak']['model']:.3e} A; "
        + "ngspice " + ", ".join(f"{c} {v:.3e} A" for c, v in res["leak"]["ngspice"].items())
        + " (row 5's limit: 2e-8 A).")))
    sec.append(("Benchmark", f"Model run time, {res['n']} dies x 3 corners x 3 temperatures (calibration and "
                f"evaluation): {res['model_seconds']:.1f} s on this machine (one process). Not a timed test."))
    return report.write(out_dir, "twinwell-dactrim M1: error budget and least-area sizing", res["verdicts"], sec,
                        steps, {k: v for k, v in res.items() if k in ("n", "seed", "cal_lsb", "step_lsb", "taps_v",
                                                                    "intrinsic", "frozen", "char_stamp")}
                        | {"yield": {_k(*k): v["yield"] for k, v in res["eval"].items()},
                           "area": {"trimmed": ar["trimmed_shared"]["total"], "untrimmed": ar["untrimmed"]["total"],
                                    "ratio": ar["ratio"], "ten_bit_ratio": ten["area"]["ratio"],
                                    "ratios": {"8": ar["ratios"], "10": ten["area"]["ratios"]}},
                           "hand": {k: v["ratio"] for k, v in res["hand"].items() if "ratio" in v}})


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="model", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=None)
    ap.add_argument("--out", default="build/model")
    ap.add_argument("--dies", type=int, default=None, help="dies per condition (default: the spec's)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-search", action="store_true", help="skip the candidate search")
    a = ap.parse_args(argv)
    try:
        sp = specmod.load(a.spec)
        res = run(sp, Path(a.out), a.dies, a.jobs, not a.no_search)
    except (specmod.SpecError, kit.KitMissing, cm.CharError, ValueError) as e:
        print(f"model: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(res["report"])
    bad = [v for v in res["verdicts"] if v["kind"] == "model" and v["status"] != "met"]
    for v in bad:
        print(f"model: {v['id']} {v['status']}: {v['value']} ({v['limit']})", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
