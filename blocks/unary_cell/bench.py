"""Benches of the unary cell row tile: render decks from the spec, run them, read figures.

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
from flow.figures import (BenchError, Figures, cond_key, farthest, finite, greatest, least,  # noqa: F401
                          number, tag, take_seed, vectors)

TOP = netlist.ROW
# Relative MC spread below which no mismatch was drawn (a wrong library section):
# the kit's smallest unit sigma is ~1 %, a 60-cell estimate cannot fall 1e4 below it.
ZERO_SPREAD = 1e-6


def window(spec) -> dict:
    """The body window as realised (dacmodel/budget.window: taps from VSS to vtop, the
    replica on the reference tap) plus the benches' sweep step."""
    from dacmodel import budget
    w = budget.window(spec)
    vmin, vmax, points = spec.window()
    w["vstep"] = (vmax - vmin) / (points - 1)
    return w


def replica(spec) -> dict:
    """The bench's unary gate-line replica: dac.replicas.unary units (whole cells' worth)
    under as many cascodes as cells, fed their nominal current."""
    d = spec.design
    units, per_cell = int(spec.raw["dac"]["replicas"]["unary"]), int(d["unit"]["count"])
    if units % per_cell:
        raise ValueError(f"dac.replicas.unary = {units} is not a whole number of {per_cell}-unit cells")
    return {"units": units, "cascodes": units // per_cell, "i": units * spec.const("i_lsb")}


def _params(spec, corner, temp, netlist_path, ports, mc=False, count=1, pwell=None, win=None):
    d = spec.design
    w = win or window(spec)
    pw = pwell or {k: spec.value("pwell", k) for k in ("area", "perim")}
    n = spec.cells()
    return {
        "corner": corner, "section": spec.lib(corner, mc=mc), "lib": str(kit.spice_lib()),
        "temp": temp, "seed": spec.mc["seed"], "netlist": str(Path(netlist_path).resolve()),
        "ports": ports, "top": TOP, "unit": d["unit"], "cascode": d["cascode"], "count": count,
        "cells": n, "local": ["OUTP", "OUTN"] + list(spec.bodies()), "rep": replica(spec),
        "vcas": spec.value("bias", "vcas"),
        "vout": spec.value("bias", "vout"), "vhi": spec.value("bias", "vsw_hi"),
        "vlo": spec.value("bias", "vsw_lo"), "vdnw": spec.value("bias", "vdnw"),
        "vmin": w["vmin"], "vmax": w["vmax"], "vref": w["vref"], "vstep": w["vstep"],
        "pw_area": pw["area"], "pw_perim": pw["perim"], "tie_sub": [],
    }


DIODE = "@d.xdw{k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]"


def body_expr(text: str, bodies, diode: bool = True) -> dict:
    """ngspice expression of the current leaving each body net into the DUT's
    junctions and its p-well/DNW diode. A body merged away (strapped to another net) has
    no device left on it: only its bench diode remains. On a resistive extraction
    each device's body node (B0.t3) is followed through the parasitic R to its port."""
    devs = ngspice.leaf_devices_rc(text, TOP, "sky130_fd_pr__nfet_01v8")
    out = {}
    for k, net in enumerate(bodies):
        terms = [f"{p}[ibs] + {p}[ibd]" for p, nets in devs if nets[3] == net]
        out[net] = " + ".join(terms + ([DIODE.format(k=k)] if diode else []))
    return out


def sub_merged(shorted: list[str]) -> list[str]:
    """Ports that Magic reports shorted to the substrate (VSUB): after extraction
    they are the substrate itself, so a bench must hold them at 0 V, not drive them."""
    out = []
    for msg in shorted or []:
        names = re.findall(r'"([^"]+)"', msg)
        if "VSUB" in names:
            out += [n for n in names if n != "VSUB"]
    return out


def run_dc(spec, netlist_path, run_dir, conditions=None, workers=2, pwell=None,
           tie_sub=()) -> dict:
    """Run the DC deck at each condition. Returns {(corner, temp): result}; a result
    that could not be read is {'error': reason}. A result holds per cell k the trim
    sweep i<k> (cell k alone on OUTP), off<k> (the others on OUTN) and ib<k> (its body
    current), the sweep v-sweep, and the steering currents.
    tie_sub: extracted ports merged into the substrate (see sub_merged)."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("dc.cir.j2")
    conditions = list(conditions or spec.grid("dc"))
    try:
        body = body_expr(text, spec.bodies())
    except ngspice.SimError as e:   # e.g. a body joined to the substrate through the p-well
        return {c: {"error": f"dc bench: {e}"} for c in conditions}
    win = window(spec)
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, pwell=pwell, win=win)
        b["body_expr"] = body
        b["tie_sub"] = list(tie_sub)
        b["body_save"] = " ".join(sorted(set(re.findall(r"@[^\s\]]+\[\w+\]", " ".join(body.values())))))
        jobs.append((tpl.render(b=b), Path(run_dir) / tag(corner, temp), "dc"))
    out = {}
    n = spec.cells()
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(corner, temp)] = {"error": res["error"]}
            continue
        d = res["dir"]
        r = {"ran": res["ran"], "ports": ports, "cells": n}
        try:
            for k in range(n):
                v = vectors(d, f"trim{k}.txt", ("v-sweep", f"i{k}", f"off{k}", f"ib{k}"))
                r.update({key: v[key] for key in (f"i{k}", f"off{k}", f"ib{k}")})
                r["v-sweep"] = v["v-sweep"]
            sp = vectors(d, "steer_p.txt", ("p_on", "n_off"))
            sn = vectors(d, "steer_n.txt", ("p_off", "n_on"))
            r["steer"] = {k: float(v[0]) for k, v in {**sp, **sn}.items()}
        except BenchError as e:
            r = {"error": f"dc bench: {e}", "ran": res["ran"]}
        out[(corner, temp)] = r
    return out


def run_mc(spec, netlist_path, run_dir, conditions=None, workers=2, pwell=None) -> dict:
    """Monte Carlo: `count` row instances in one deck per condition, one fixed seed, the
    corner's mismatch section; each cell read at the window's ends and the reference tap.
    Returns {(corner, temp): {'vb': [vmin, vref, vmax], 'cells': (count x cells, 3), 'ran'}}
    ('ran': what ngspice reports it used, its seed too; kept beside an 'error')."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("mc.cir.j2")
    conditions = list(conditions or spec.grid("mc"))
    count, n = spec.mc["count"], spec.cells()
    win = window(spec)
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, mc=True, count=count, pwell=pwell, win=win)
        jobs.append((tpl.render(b=b), Path(run_dir) / f"mc_{tag(corner, temp)}", "mc"))
    out = {}
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(corner, temp)] = {"error": res["error"], **({"ran": res["ran"]} if "ran" in res else {})}
            continue
        try:
            cells = np.zeros((count * n, 3))
            for k in range(n):
                for j, end in enumerate(("lo", "ref", "hi")):
                    names = tuple(f"c{i}_{k}" for i in range(count))
                    v = vectors(res["dir"], f"mc_{k}_{end}.txt", names)
                    cells[k::n, j] = [float(v[x][0]) for x in names]
        except BenchError as e:
            out[(corner, temp)] = {"error": f"mc bench: {e}", "ran": res["ran"]}
            continue
        out[(corner, temp)] = {"ran": res["ran"], "vb": np.array([win["vmin"], win["vref"], win["vmax"]]),
                               "cells": cells, "count": count}
    return out


# ---------------------------------------------------------------- figures
def _at(vb, y, x):
    return float(np.interp(x, vb, y))


def trim_figures(spec, r, win) -> dict:
    """Per-cell trim figures from one DC result, read at the ladder's taps (BenchError
    when a cell is dead). Currents relative to the cell's own at the reference tap."""
    if "error" in r:
        raise BenchError(r["error"])
    # every point of the sweep, not only those the taps read: a reading that is no number
    # (or one short) means the run is garbled, whichever cell or point it sits in
    rd = {}
    for name, what in [("v-sweep", "the sweep voltage")] + [(f"{v}{k}", f"cell {k}'s {w}") for k in range(r["cells"])
                                                           for v, w in (("i", "current"), ("ib", "body current"))]:
        a = rd[name] = np.array([number(x) for x in np.ravel(np.asarray(r.get(name, ()), dtype=object))], dtype=float)
        bad = [j for j, x in enumerate(a) if not math.isfinite(x)]
        if bad:
            raise BenchError(f"{what} at sweep point {', '.join(map(str, bad[:5]))} is not a number")
        if a.size != rd["v-sweep"].size or not a.size:
            raise BenchError(f"{what}: {a.size} points, the sweep has {rd['v-sweep'].size}")
    vb = rd["v-sweep"]
    taps, vref = np.asarray(win["taps"]), win["vref"]
    target = spec.const("i_lsb") * 2 ** int(spec.const("bits_lsb"))
    cells = []
    for k in range(r["cells"]):
        i = rd[f"i{k}"]
        i0 = finite(_at(vb, i, vref), f"cell {k} current at the reference tap")
        # a cell must source current: 0 means its output is open or shorted away
        if i0 <= 1e-3 * target:
            raise BenchError(f"cell {k} sources {i0:.3g} A at the reference tap: its output is not connected")
        it = np.interp(taps, vb, i)
        lo, hi = float(it.min()), float(it.max())
        h = 0.005
        cells.append({"i0": i0, "nominal_err_pct": (i0 / target - 1.0) * 100.0,
                      "up": hi / i0 - 1.0, "down": 1.0 - lo / i0,
                      "range": least([hi / i0 - 1.0, 1.0 - lo / i0]),
                      "reach_pct": least([hi - target, target - lo]) / target * 100.0,
                      # d ln I / d Vb at the reference tap, 1/V (the table's is at Vb = 0)
                      "sens": (_at(vb, i, vref + h) - _at(vb, i, vref - h)) / (2 * h * i0),
                      "ratio": (it / i0).tolist(), "steps": (np.diff(it) / i0).tolist(),
                      "step_min": float(np.min(np.diff(it)) / i0),
                      "leak_fwd": finite(abs(rd[f"ib{k}"][np.argmax(vb)]), f"cell {k} body current")})
    return {"vb": vb.tolist(), "taps": taps.tolist(), "cells": cells, "target": target}


def steer_off(r) -> float:
    """Worst current on the steered-off output as a fraction of the on-side current."""
    if "error" in r:
        raise BenchError(r["error"])
    s = r["steer"]
    for k in ("p_on", "n_on"):
        if not s[k] > 0:
            raise BenchError(f"steering: {k} = {s[k]:.3g} A, no current on the on side")
    return greatest({"p side": abs(s["n_off"]) / s["p_on"], "n side": abs(s["p_off"]) / s["n_on"]}, "off-side current on the")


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
    up = mc["cells"].max(axis=1) / i0 - 1.0     # the ends of the window: the curve is monotonic
    down = 1.0 - mc["cells"].min(axis=1) / i0
    return {"sigma": sigma, "n": int(len(i0)), "range_min": float(np.minimum(up, down).min()),
            "i0_mean": float(np.mean(i0))}


def post_spread(post: dict, sch: dict, det: dict | None = None) -> float:
    """Worst cell-to-cell part of the extracted/schematic current ratio over the window, %:
    each cell's ratio against the mean of the other cells at each point. The common part
    (each unit's source contacts, the same in a replica drawn from the same unit) moves the
    gate line with the cells; what differs between cells (the VSS return, the drawing around
    each cell) moves their codes against each other. The reference leaves the cell out: the
    replica does not carry one cell's own error, and a row mean that holds it hides 1/N of it
    (a third in the 3-cell tile). det (optional) receives both parts."""
    n = post["cells"]
    if sch.get("cells") != n:
        raise BenchError(f"extracted netlist has {n} cells, schematic {sch.get('cells')}")
    vb = np.asarray(post["v-sweep"])
    ratio = np.array([np.asarray(post[f"i{k}"]) / np.interp(vb, sch["v-sweep"], sch[f"i{k}"]) for k in range(n)])
    common = ratio.mean(axis=0)
    others = (ratio.sum(axis=0) - ratio) / (n - 1)
    spread = float(np.max(np.abs(ratio / others - 1.0))) * 100.0
    if det is not None:
        det["common_pct"] = float(np.max(np.abs(common - 1.0))) * 100.0
        det["spread_pct"] = spread
    return spread


def model_error(sim_ratio, model_ratio, floor=0.02) -> float:
    """Worst |model - sim| over the taps, per unit of the curve's own deviation
    from 1 (floored at 2 %, so the taps next to the reference do not divide by ~0).
    A factor of 2 in body sensitivity gives >= 0.5, a flipped body sense ~2: the 0.2
    limit catches both."""
    s, m = np.asarray(sim_ratio), np.asarray(model_ratio)
    if s.shape != m.shape or not s.size:
        raise BenchError(f"model and simulation have {m.size} and {s.size} points")
    return float(np.max(np.abs(m - s) / np.maximum(np.abs(s - 1.0), floor)))


class CellModel:
    """The M1 model (dacmodel/calmodel.py) of one unary cell at one condition: the unit's EKV
    current with the card's body term scaled to the characterised sensitivity, its gate
    set by the replica at the reference tap (nominal: 16 I_LSB there), the Pelgrom sigma
    at the operating point's gm/Id and the junction equation for the body current.
    Parameters: the kit card and the committed one-unit tables (blocks/unary_cell/char),
    characterised in decks of their own, never in the deck under test."""

    def __init__(self, spec, kit_dir, corner, temp, win):
        from dacmodel import calmodel as cm, model
        u = spec.design["unit"]
        self.spec, self.win, self.temp = spec, win, temp
        self.g = cm.Physics(kit_dir).geo(float(u["w"]), float(u["l"]), corner, temp)
        vr = np.array([win["vref"]])
        self.y = float(cm._line(self.g, vr, np.zeros((1, 1)), 1.0)[0])
        self.i_ref = float(self.g.current(self.y, win["vref"], 0.0))
        self.count, self.rows = int(u["count"]), int(u["rows"])
        self.w = float(u["w"])
        self.model, self.kit_dir = model, str(kit_dir)

    def ratio(self, vb):
        """I(vb) / I(vref)."""
        return self.g.current(self.y, np.asarray(vb, dtype=float), 0.0) / self.i_ref

    def sigma(self) -> float:
        """sigma(dI/I) of a cell: gm/Id at the reference tap x sigma(Vth) / sqrt(count)."""
        gm_id = float(self.g.dcurrent_dy(self.y, self.win["vref"], 0.0)) / self.i_ref
        return gm_id * self.g.sigma_vth / math.sqrt(self.count)

    def fet_leak(self, vb) -> float:
        """Current out of a cell's body at vb into its units' S/D junctions alone (drain at
        the characterised unit VDS): what the forward-biased junctions pass."""
        j = netlist.unit_junctions(self.w, self.count, self.rows)
        return float(self.model.body_current(vb, self.g.card, self.temp, j, float(self.spec.char["vd"]["value"])))

    def leak(self, vb) -> float:
        """Body current of a cell at vb: its units' S/D junctions (fet_leak) plus its
        p-well/DNW junction, reverse biased by VDNW - vb. At the window's 66 mV forward end
        the two are within a factor of ~5."""
        sp = self.spec
        pw = self.model.diode_current(vb - sp.value("bias", "vdnw"), self.model.diode_card(self.kit_dir),
                                      sp.value("pwell", "area"), sp.value("pwell", "perim"), self.temp)
        return float(self.fet_leak(vb) + pw)


def figures(spec, dc: dict, mc: dict, post: dict | None = None, kit_dir: str | None = None,
            layout: dict | None = None) -> tuple[dict, dict]:
    """Figures per spec row, from schematic DC/MC runs, the M1 cell model (with kit_dir),
    the post-layout DC run and the layout checks. Returns (figures, details for the
    report). Never raises for a broken design."""
    from dacmodel.calmodel import CharError

    F = Figures(spec)
    det = {"trim": {}, "mc": {}, "model": {}, "post": {}, "step_min": None}
    win = window(spec)
    det["window"] = win
    steps = []
    models = {}

    def dead(row, corner, temp, why, view="sch"):
        if F.wants(row, corner, temp):
            F.fail(row, cond_key(corner, temp, view), why)

    def cell_model(corner, temp):
        if (corner, temp) not in models:
            try:
                models[(corner, temp)] = CellModel(spec, kit_dir, corner, temp, win)
            except (CharError, ValueError) as e:
                models[(corner, temp)] = BenchError(f"model: {e}")
        m = models[(corner, temp)]
        if isinstance(m, Exception):
            raise m
        return m

    def model_rows(f, corner, temp, view):
        """model_trim_err and model_leak_ratio of one trim result against the model."""
        if kit_dir is None:
            return
        key = cond_key(corner, temp, view)
        m = det["model"].setdefault(key, {})

        def trim_err():
            pred = cell_model(corner, temp).ratio(f["taps"])
            m["pred"] = pred.tolist()
            m["err"] = greatest([model_error(c["ratio"], pred) for c in f["cells"]], "model error of cell")
            return m["err"]

        def leak_ratio():
            m["leak"] = cell_model(corner, temp).leak(greatest(f["vb"], "sweep point"))
            if not m["leak"] > 0:
                raise BenchError(f"model body current is {m['leak']:.3g} A")
            return greatest([c["leak_fwd"] for c in f["cells"]], "body current of cell") / m["leak"]

        F.take("model_trim_err", corner, temp, trim_err, view)
        if view == "sch":
            F.take("model_leak_ratio", corner, temp, leak_ratio)

    trim = {}
    for (corner, temp), r in dc.items():
        try:
            f = trim_figures(spec, r, win)
        except BenchError as e:
            for row in ("cell_trim_reach", "cell_leak", "cell_nominal_err", "model_trim_err", "model_leak_ratio"):
                dead(row, corner, temp, f"dc {cond_key(corner, temp)}: {e}")
        else:
            trim[(corner, temp)] = f
            det["trim"][cond_key(corner, temp)] = f
            steps += [c["step_min"] for c in f["cells"]]
            F.take("cell_trim_reach", corner, temp, lambda: least([c["reach_pct"] for c in f["cells"]], "reach of cell"))
            F.take("cell_nominal_err", corner, temp,
                   lambda: greatest([abs(c["nominal_err_pct"]) for c in f["cells"]], "nominal error of cell"))
            F.take("cell_leak", corner, temp, lambda: greatest([c["leak_fwd"] for c in f["cells"]], "body current of cell"))
            model_rows(f, corner, temp, "sch")
        F.take("cell_steer_off", corner, temp, lambda: steer_off(r))
    det["step_min"] = least(steps) if steps else None

    # every Monte Carlo deck's seed as ngspice reports it, against the spec's
    det["mc_seed"] = {cond_key(c, tp): take_seed(F, "cell_mc_seed", c, tp, mr, int(spec.mc["seed"]), "mc deck")
                      for (c, tp), mr in mc.items()}

    for (corner, temp), mr in mc.items():
        try:
            s = mc_sigma(mr, win["vref"])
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
               lambda: least({"of the Monte Carlo cells": s["range_min"],
                              **{f"of schematic cell {j}": c["range"] for j, c in enumerate(sch["cells"] if sch else [])}},
                             "least range") / s["sigma"])
        if kit_dir is not None:
            def sigma_ratio():
                s["model_sigma"] = cell_model(corner, temp).sigma()
                return s["sigma"] / s["model_sigma"]
            F.take("model_sigma_ratio", corner, temp, sigma_ratio)

    for (corner, temp), r in (post or {}).items():
        rows = ("post_layout_err", "post_leak_ratio", "cell_trim_ratio", "cell_trim_reach", "model_trim_err")
        try:
            f = trim_figures(spec, r, win)
        except BenchError as e:
            for row in rows:
                dead(row, corner, temp, f"post-layout {cond_key(corner, temp)}: {e}", "post")
            continue
        det["post"][cond_key(corner, temp, "post")] = f
        model_rows(f, corner, temp, "post")
        # the drawn cell as it is, with the bench's (undrawn) replica: its common shift
        # (source contacts) must still leave the reach to the target and row 3
        F.take("cell_trim_reach", corner, temp, lambda: least([c["reach_pct"] for c in f["cells"]], "reach of cell"), "post")
        sig = det["mc"].get(cond_key(corner, temp), {}).get("sigma")
        if sig:
            F.take("cell_trim_ratio", corner, temp,
                   lambda: least([c["reach_pct"] for c in f["cells"]], "reach of cell") / 100.0 / sig, "post")
        ref = trim.get((corner, temp))
        if ref is None:
            for row in rows[:2]:
                dead(row, corner, temp, "no schematic trim curve at this condition to compare with", "post")
            continue
        F.take("post_layout_err", corner, temp, lambda: post_spread(r, dc[(corner, temp)], det["post"][
            cond_key(corner, temp, "post")]), "post")

        def leak_ratio():
            ratios = []
            for cp, cs in zip(f["cells"], ref["cells"]):
                if not cs["leak_fwd"] > 0:
                    raise BenchError("schematic body current at the forward end is 0")
                ratios.append(cp["leak_fwd"] / cs["leak_fwd"])
            # the ratio furthest from 1 in log terms is the one that matters for the row
            return farthest(ratios, "body current ratio of cell")
        F.take("post_leak_ratio", corner, temp, leak_ratio, "post")

    for rowid, v in (layout or {}).items():
        key = cond_key("tt", 27.0, "layout")
        if isinstance(v, dict):          # {"error": why} from a layout step that failed
            F.fail(rowid, key, v["error"])
        else:
            F.figs[rowid]["values"][key] = float(v)
    return F.figs, det
