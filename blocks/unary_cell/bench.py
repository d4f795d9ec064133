"""Benches of the unary cell pair: render decks from the spec, run them, read figures.

Every bench reads its corners, temperatures, seed, MC count and window from the
spec; figures are computed here from the raw ngspice vectors and judged in
flow/gates.py against the spec rows.

A broken design never raises out of here: a bench that fails or writes no vector
leaves {"error": one line} for its condition, and every figure that cannot be
computed (missing vector, zero current, zero spread, NaN) becomes NaN with a
one-line reason in figs[row]["reasons"], so its row fails by name.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from flow import kit, netlist, ngspice

TOP = netlist.PAIR
BODIES = ("B0", "B1")
# Relative MC spread below which no mismatch was drawn (a wrong library section):
# the kit's smallest unit sigma is ~1 %, a 60-cell estimate cannot fall 1e4 below it.
ZERO_SPREAD = 1e-6


class BenchError(ValueError):
    """A figure cannot be computed from what a bench produced (one-line reason)."""


def _mc_points(vmin, vmax, vref, points) -> int:
    """Fewest sweep points for the Monte Carlo (both ends and the reference tap on the
    grid): 3 when vref is mid-window. The MC deck's cost grows with its points."""
    for k in range(2, points):
        x = (vref - vmin) / (vmax - vmin) * k
        if abs(x - round(x)) < 1e-9:
            return k + 1
    return points


def _params(spec, corner, temp, netlist_path, ports, mc=False, count=1, pwell=None):
    d = spec.design
    vmin, vmax, points = spec.window()
    pw = pwell or {k: spec.value("pwell", k) for k in ("area", "perim")}
    return {
        "corner": corner, "section": spec.lib(corner, mc=mc), "lib": str(kit.spice_lib()),
        "temp": temp, "seed": spec.mc["seed"], "netlist": str(Path(netlist_path).resolve()),
        "ports": ports, "top": TOP, "unit": d["unit"], "count": count,
        "i_cell": spec.value("bias", "i_cell"), "vcas": spec.value("bias", "vcas"),
        "vout": spec.value("bias", "vout"), "vhi": spec.value("bias", "vsw_hi"),
        "vlo": spec.value("bias", "vsw_lo"),
        "vdnw": spec.value("bias", "vdnw"), "vmin": vmin, "vmax": vmax, "vref": spec.vref(),
        "vstep": (vmax - vmin) / ((_mc_points(vmin, vmax, spec.vref(), points) if mc else points) - 1),
        "pw_area": pw["area"], "pw_perim": pw["perim"],
        "tie_sub": [],
    }


DIODE = "@d.xdw{k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]"


def body_expr(text: str) -> dict:
    """ngspice expression of the current leaving each body net into the DUT's
    junctions and its p-well/DNW diode. A body merged away (strap fault) has
    no device left on it: only its bench diode remains. On a resistive extraction
    each device's body node (B0.t3) is followed through the parasitic R to its port."""
    devs = ngspice.leaf_devices_rc(text, TOP, "sky130_fd_pr__nfet_01v8")
    out = {}
    for k, net in enumerate(BODIES):
        terms = [f"{p}[ibs] + {p}[ibd]" for p, nets in devs if nets[3] == net]
        out[net] = " + ".join(terms + [DIODE.format(k=k)])
    return out


def _tag(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}C"


def sub_merged(shorted: list[str]) -> list[str]:
    """Ports that Magic reports shorted to the substrate (VSUB): after extraction
    they are the substrate itself, so a bench must hold them at 0 V, not drive them."""
    out = []
    for msg in shorted or []:
        names = re.findall(r'"([^"]+)"', msg)
        if "VSUB" in names:
            out += [n for n in names if n != "VSUB"]
    return out


def _drop(deck: str, drop: tuple) -> str:
    """The deck without the lines that contain any of `drop` (a planted bench fault)."""
    return "\n".join(l for l in deck.splitlines() if not any(s in l for s in drop)) + "\n"


def _vectors(run_dir: Path, fname: str, names: tuple) -> dict:
    """Vectors `names` of a wrdata file; BenchError (one line) when the file or a vector is missing."""
    path = Path(run_dir) / fname
    if not path.is_file():
        raise BenchError(f"the bench wrote no {fname}")
    try:
        v = ngspice.read_wrdata(path)
    except (ValueError, IndexError) as e:
        raise BenchError(f"{fname} is unreadable: {e}") from None
    missing = [n for n in names if n not in v]
    if missing:
        raise BenchError(f"{fname} holds no vector {', '.join(missing)}")
    return v


def run_dc(spec, netlist_path, run_dir, conditions=None, workers=2, pwell=None,
           tie_sub=(), drop=()) -> dict:
    """Run the DC deck at each condition. Returns {(corner, temp): result}; a result
    that could not be read is {'error': reason}.
    tie_sub: extracted ports merged into the substrate (see sub_merged).
    drop: deck lines to leave out (planted bench faults only)."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("dc.cir.j2")
    conditions = list(conditions or spec.grid("dc"))
    try:
        body = body_expr(text)
    except ngspice.SimError as e:   # e.g. a body joined to the substrate through the p-well
        return {c: {"error": f"dc bench: {e}"} for c in conditions}
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, pwell=pwell)
        b["body_expr"] = body
        b["tie_sub"] = list(tie_sub)
        b["body_save"] = " ".join(sorted(set(re.findall(r"@[^\s\]]+\[\w+\]", " ".join(body.values())))))
        jobs.append((_drop(tpl.render(b=b), drop), Path(run_dir) / _tag(corner, temp), "dc"))
    out = {}
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(corner, temp)] = {"error": res["error"]}
            continue
        d = res["dir"]
        r = {"ran": res["ran"], "ports": ports}
        try:
            r.update(_vectors(d, "trim.txt", ("v-sweep", "i0", "i1", "ib0", "ib1")))
            sp = _vectors(d, "steer_p.txt", ("p_on", "n_off"))
            sn = _vectors(d, "steer_n.txt", ("p_off", "n_on"))
            r["steer"] = {k: float(v[0]) for k, v in {**sp, **sn}.items()}
        except BenchError as e:
            r = {"error": f"dc bench: {e}", "ran": res["ran"]}
        out[(corner, temp)] = r
    return out


def run_mc(spec, netlist_path, run_dir, conditions=None, workers=2, pwell=None, drop=()) -> dict:
    """Monte Carlo: `count` pair instances in one deck per condition, one fixed
    seed, the corner's mismatch section. Returns {(corner, temp): result}."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("mc.cir.j2")
    conditions = list(conditions or spec.grid("mc"))
    n = 2 * spec.mc["count"]
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, mc=True, count=spec.mc["count"], pwell=pwell)
        jobs.append((_drop(tpl.render(b=b), drop), Path(run_dir) / f"mc_{_tag(corner, temp)}", "mc"))
    out = {}
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(corner, temp)] = {"error": res["error"]}
            continue
        try:
            v = _vectors(res["dir"], "mc.txt", ("v-sweep",) + tuple(f"c{k}" for k in range(n)))
        except BenchError as e:
            out[(corner, temp)] = {"error": f"mc bench: {e}", "ran": res["ran"]}
            continue
        cells = np.array([v[f"c{k}"] for k in range(n)])
        out[(corner, temp)] = {"ran": res["ran"], "vb": v["v-sweep"], "cells": cells, "count": spec.mc["count"]}
    return out


def run_char(spec, run_dir, corners=None, temps=None, workers=2) -> dict:
    """One-device characterisation for the model (a deck of its own, not the deck
    under test): gm/Id of a lone unit source at I_cell/count and the units' drain
    voltage under a lone cascode at I_cell, per corner over a temperature sweep.
    Returns {(corner, temp): {'gm_id', 'vns'} or {'error'}}."""
    conds = spec.grid("dc")
    corners = list(corners or dict.fromkeys(c for c, _ in conds))
    temps = sorted(set(temps or (t for _, t in conds)))
    tpl = netlist.env("unary_cell").get_template("char.cir.j2")
    d = spec.design
    jobs = []
    for corner in corners:
        b = {"corner": corner, "section": spec.lib(corner), "lib": str(kit.spice_lib()),
             "unit": d["unit"], "cascode": d["cascode"],
             "i_unit": spec.value("bias", "i_cell") / int(d["unit"]["count"]),
             "i_cell": spec.value("bias", "i_cell"), "vcas": spec.value("bias", "vcas"),
             "vout": spec.value("bias", "vout"), "vref": spec.vref(),
             # 0.5 C steps land on every whole-degree temperature
             "tmin": min(temps), "tmax": max(temps), "tstep": 0.5}
        jobs.append((tpl.render(b=b), Path(run_dir) / f"char_{corner}", "char"))
    out = {}
    for corner, res in zip(corners, ngspice.run_many(jobs, workers)):
        for t in temps:
            if "error" in res:
                out[(corner, t)] = {"error": res["error"]}
                continue
            try:
                v = _vectors(res["dir"], "char.txt", ("temp-sweep", "gm_id", "vns"))
                k = int(np.argmin(np.abs(v["temp-sweep"] - t)))
                if abs(v["temp-sweep"][k] - t) > 1e-6:
                    raise BenchError(f"no point at {t:g} C in the temperature sweep")
                out[(corner, t)] = {"gm_id": float(v["gm_id"][k]), "vns": float(v["vns"][k]),
                                    "section": spec.lib(corner)}
            except BenchError as e:
                out[(corner, t)] = {"error": f"char bench: {e}"}
    return out


# ---------------------------------------------------------------- figures
def _at(vb, y, x):
    return float(np.interp(x, vb, y))


def _finite(x, what):
    x = float(x)
    if not math.isfinite(x):
        raise BenchError(f"{what} is not a number ({x})")
    return x


def trim_figures(spec, r) -> dict:
    """Per-cell trim curve figures from one DC result (BenchError when a cell is dead)."""
    if "error" in r:
        raise BenchError(r["error"])
    vb = np.asarray(r["v-sweep"])
    vref = spec.vref()
    target = spec.const("i_lsb") * 2 ** int(spec.const("bits_lsb"))
    cells = []
    for k in (0, 1):
        i = np.asarray(r[f"i{k}"])
        i0 = _finite(_at(vb, i, vref), f"cell {k} current at the reference tap")
        # a cell must source current: 0 means its output is open or shorted away
        if i0 <= 1e-3 * target:
            raise BenchError(f"cell {k} sources {i0:.3g} A at the reference tap: its output is not connected")
        lo, hi = float(i.min()), float(i.max())
        up, down = hi / i0 - 1.0, 1.0 - lo / i0
        reach = min(hi - target, target - lo) / target * 100.0
        sens = (_at(vb, i, vref + 0.05) - _at(vb, i, vref - 0.05)) / i0 / 0.1 * 0.1  # dI/I per 100 mV
        cells.append({"i0": i0, "up": up, "down": down, "range": min(up, down),
                      "reach_pct": reach, "sens_per_100mV": sens,
                      "ratio": (i / i0).tolist(), "step_min": trim_step(spec, vb, i / i0),
                      "leak_fwd": _finite(abs(r[f"ib{k}"][np.argmax(vb)]), f"cell {k} body current")})
    return {"vb": vb.tolist(), "cells": cells, "target": target}


def trim_step(spec, vb, ratio) -> float:
    """Smallest current step between adjacent taps of the trim mux (taps spread
    evenly over the window), as a fraction of I(0)."""
    vmin, vmax, _ = spec.window()
    taps = np.linspace(vmin, vmax, spec.taps())
    return float(np.min(np.diff(np.interp(taps, np.asarray(vb), np.asarray(ratio)))))


def steer_off(r) -> float:
    """Worst current on the steered-off output as a fraction of the on-side current."""
    if "error" in r:
        raise BenchError(r["error"])
    s = r["steer"]
    for k in ("p_on", "n_on"):
        if not s[k] > 0:
            raise BenchError(f"steering: {k} = {s[k]:.3g} A, no current on the on side")
    return max(abs(s["n_off"]) / s["p_on"], abs(s["p_off"]) / s["n_on"])


def mc_sigma(mc, vref: float) -> dict:
    """Cell-to-cell sigma at the reference tap and each cell's trim range over the window."""
    if "error" in mc:
        raise BenchError(mc["error"])
    i0 = np.array([np.interp(vref, mc["vb"], c) for c in mc["cells"]])
    if not np.all(np.isfinite(i0)) or np.any(i0 <= 0):
        raise BenchError("Monte Carlo: a cell sources no current at the reference tap")
    sigma = float(np.std(i0, ddof=1) / np.mean(i0))
    if not sigma > ZERO_SPREAD:
        raise BenchError(f"Monte Carlo spread is {sigma:.3g}: no mismatch was drawn "
                         f"(section {mc.get('ran', {}).get('lib')})")
    up = mc["cells"].max(axis=1) / i0 - 1.0
    down = 1.0 - mc["cells"].min(axis=1) / i0
    return {"sigma": sigma, "n": int(len(i0)), "range_min": float(np.minimum(up, down).min()),
            "i0_mean": float(np.mean(i0))}


def model_error(sim_ratio, model_ratio, floor=0.02) -> float:
    """Worst |model - sim| over the window, per unit of the curve's own
    deviation from 1 (floored at 2 %, one 10 mV step's worth, so the points
    next to 0 V do not divide by ~0). A factor of 2 in body sensitivity gives
    >= 0.5, a flipped body sense ~2: the 0.2 limit catches both."""
    s, m = np.asarray(sim_ratio), np.asarray(model_ratio)
    if s.shape != m.shape or not s.size:
        raise BenchError(f"model and simulation have {m.size} and {s.size} points")
    return float(np.max(np.abs(m - s) / np.maximum(np.abs(s - 1.0), floor)))


def cond_key(corner, temp, view="sch"):
    return f"{corner} {temp:g}C" + ("" if view == "sch" else f" {view}")


class Figures:
    """Figures per spec row: {row: {'values': {condition: value}, 'reasons': {condition: why}}}.
    A figure that cannot be computed is NaN with its one-line reason."""

    def __init__(self, spec):
        self.rows = spec.rows
        self.figs = {r: {"values": {}, "reasons": {}} for r in spec.rows}

    def wants(self, row, corner, temp) -> bool:
        r = self.rows[row]
        return corner in r.corners and temp in r.temps

    def take(self, row, corner, temp, fn, view="sch"):
        """Record fn() for the row at this condition; an error is NaN with a reason."""
        if not self.wants(row, corner, temp):
            return None
        key = cond_key(corner, temp, view)
        try:
            v = _finite(fn(), row)
        except (BenchError, ArithmeticError, ValueError) as e:   # not KeyError/TypeError: bugs raise
            self.fail(row, key, f"{type(e).__name__}: {e}" if not isinstance(e, BenchError) else str(e))
            return None
        self.figs[row]["values"][key] = v
        self.figs[row]["reasons"].pop(key, None)
        return v

    def fail(self, row, key, why):
        self.figs[row]["values"][key] = float("nan")
        self.figs[row]["reasons"][key] = " ".join(str(why).split())[:300]


def figures(spec, dc: dict, mc: dict, post: dict | None = None, kit_dir: str | None = None,
            layout: dict | None = None, char: dict | None = None) -> tuple[dict, dict]:
    """Figures per spec row, from schematic DC/MC runs, the one-device characterisation
    (char, for the model), the post-layout DC run and the layout checks.
    Returns (figures, details for the report). Never raises for a broken design."""
    from flow import model  # numpy only

    F = Figures(spec)
    det = {"trim": {}, "mc": {}, "model": {}, "post": {}, "step_min": None}
    u = spec.design["unit"]
    card = model.card(kit_dir, u["w"], u["l"]) if kit_dir else None
    char = char or {}
    steps = []

    def dead(row, corner, temp, why, view="sch"):
        if F.wants(row, corner, temp):
            F.fail(row, cond_key(corner, temp, view), why)

    trim = {}
    for (corner, temp), r in dc.items():
        try:
            f = trim_figures(spec, r)
        except BenchError as e:
            for row in ("cell_trim_reach", "cell_leak", "model_trim_err", "model_leak_ratio"):
                dead(row, corner, temp, f"dc {cond_key(corner, temp)}: {e}")
        else:
            trim[(corner, temp)] = f
            det["trim"][cond_key(corner, temp)] = f
            steps += [c["step_min"] for c in f["cells"]]
            F.take("cell_trim_reach", corner, temp, lambda: min(c["reach_pct"] for c in f["cells"]))
            F.take("cell_leak", corner, temp, lambda: max(c["leak_fwd"] for c in f["cells"]))
        F.take("cell_steer_off", corner, temp, lambda: steer_off(r))
        if card is None or not (F.wants("model_trim_err", corner, temp) or F.wants("model_leak_ratio", corner, temp)):
            continue
        ch = char.get((corner, temp), {"error": "no one-device characterisation at this condition"})
        if "error" in ch or (corner, temp) not in trim:
            why = ch.get("error", "no trim curve")
            dead("model_trim_err", corner, temp, f"model: {why}")
            dead("model_leak_ratio", corner, temp, f"model: {why}")
            continue
        m = det["model"][cond_key(corner, temp)] = {"gm_id": ch["gm_id"], "vns": ch["vns"]}

        def trim_err():
            pred = model.trim_ratio(np.array(f["vb"]), ch["gm_id"], temp, card, spec.vref())
            m["pred"] = pred.tolist()
            m["err"] = max(model_error(c["ratio"], pred) for c in f["cells"])
            return m["err"]

        def leak_ratio():
            # forward-bias body current: junction equation with the card's JSS/JSWS/NJS/XTIS
            j = netlist.unit_junctions(u["w"], int(u["count"]))
            m["leak"] = float(model.body_current(max(f["vb"]), card, temp, j, ch["vns"]))
            leak = max(c["leak_fwd"] for c in f["cells"])
            if not m["leak"] > 0:
                raise BenchError(f"model body current is {m['leak']:.3g} A")
            return leak / m["leak"]

        F.take("model_trim_err", corner, temp, trim_err)
        F.take("model_leak_ratio", corner, temp, leak_ratio)
    det["step_min"] = min(steps) if steps else None

    for (corner, temp), mr in mc.items():
        try:
            s = mc_sigma(mr, spec.vref())
        except BenchError as e:
            for row in ("cell_trim_ratio", "model_sigma_ratio"):
                dead(row, corner, temp, f"mc {cond_key(corner, temp)}: {e}")
            continue
        det["mc"][cond_key(corner, temp)] = s
        sch = trim.get((corner, temp))
        if sch is None and (corner, temp) in dc:   # the range needs the schematic sweep too
            dead("cell_trim_ratio", corner, temp, f"dc {cond_key(corner, temp)}: no trim curve")
            continue
        F.take("cell_trim_ratio", corner, temp,
               lambda: min([s["range_min"]] + ([c["range"] for c in sch["cells"]] if sch else [])) / s["sigma"])
        ch = char.get((corner, temp), {})
        if card is not None and F.wants("model_sigma_ratio", corner, temp):
            if "gm_id" not in ch:
                dead("model_sigma_ratio", corner, temp,
                     f"model: {ch.get('error', 'no one-device characterisation at this condition')}")
                continue

            def sigma_ratio():
                s["model_sigma"] = model.cell_sigma(kit_dir, u["w"], u["l"], int(u["count"]), ch["gm_id"])
                return s["sigma"] / s["model_sigma"]
            F.take("model_sigma_ratio", corner, temp, sigma_ratio)

    for (corner, temp), r in (post or {}).items():
        rows = ("post_layout_err", "post_leak_ratio", "cell_trim_ratio")
        try:
            f = trim_figures(spec, r)
        except BenchError as e:
            for row in rows:
                dead(row, corner, temp, f"post-layout {cond_key(corner, temp)}: {e}", "post")
            continue
        det["post"][cond_key(corner, temp, "post")] = f
        sig = det["mc"].get(cond_key(corner, temp), {}).get("sigma")
        if sig:
            F.take("cell_trim_ratio", corner, temp, lambda: min(c["range"] for c in f["cells"]) / sig, "post")
        ref = trim.get((corner, temp))
        if ref is None:
            for row in rows[:2]:
                dead(row, corner, temp, "no schematic trim curve at this condition to compare with", "post")
            continue
        i_post = lambda k: np.asarray(r[f"i{k}"])                                   # noqa: E731
        i_sch = lambda k: np.asarray(dc[(corner, temp)][f"i{k}"])                    # noqa: E731
        F.take("post_layout_err", corner, temp,
               lambda: max(float(np.max(np.abs(i_post(k) / i_sch(k) - 1.0))) for k in (0, 1)) * 100.0, "post")

        def leak_ratio():
            ratios = []
            for cp, cs in zip(f["cells"], ref["cells"]):
                if not cs["leak_fwd"] > 0:
                    raise BenchError("schematic body current at the forward end is 0")
                ratios.append(cp["leak_fwd"] / cs["leak_fwd"])
            # the ratio furthest from 1 in log terms is the one that matters for the row
            return max(ratios, key=lambda x: abs(math.log(x)) if x > 0 else math.inf)
        F.take("post_leak_ratio", corner, temp, leak_ratio, "post")

    for rowid, v in (layout or {}).items():
        key = cond_key("tt", 27.0, "layout")
        if isinstance(v, dict):          # {"error": why} from a layout step that failed
            F.fail(rowid, key, v["error"])
        else:
            F.figs[rowid]["values"][key] = float(v)
    return F.figs, det
