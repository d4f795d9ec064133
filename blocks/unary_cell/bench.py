"""Benches of the unary cell pair: render decks from the spec, run them, read figures.

Every bench reads its corners, temperatures, seed, MC count and window from the
spec; figures are computed here from the raw ngspice vectors and judged in
flow/gates.py against the spec rows.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from flow import kit, netlist, ngspice

TOP = netlist.PAIR
# the unit device probed for the model's one-point characterisation (schematic only)
PROBE = "@m.xdut.x0.xu0.msky130_fd_pr__nfet_01v8"


def _params(spec, corner, temp, netlist_path, ports, mc=False, count=1, probe=None, pwell=None):
    d = spec.design
    vmin, vmax, points = spec.window()
    pw = pwell or {k: spec.value("pwell", k) for k in ("area", "perim")}
    return {
        "corner": corner, "section": spec.lib(corner, mc=mc), "lib": str(kit.spice_lib()),
        "temp": temp, "seed": spec.mc["seed"], "netlist": str(Path(netlist_path).resolve()),
        "ports": ports, "top": TOP, "unit": d["unit"], "count": count, "probe": probe,
        "i_cell": spec.value("bias", "i_cell"), "vcas": spec.value("bias", "vcas"),
        "vout": spec.value("bias", "vout"), "vhi": spec.value("bias", "vsw_hi"),
        "vdnw": spec.value("bias", "vdnw"), "vmin": vmin, "vmax": vmax,
        "vstep": (vmax - vmin) / ((3 if mc else points) - 1), "pw_area": pw["area"], "pw_perim": pw["perim"],
        "tie_sub": [],
    }


DIODE = "@d.xdw{k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]"


def body_expr(text: str) -> dict:
    """ngspice expression of the current leaving each body net into the DUT's
    junctions and its p-well/DNW diode. A body merged away (strap fault) has
    no device left on it: only its bench diode remains."""
    devs = ngspice.leaf_devices(text, TOP, "sky130_fd_pr__nfet_01v8")
    out = {}
    for k, net in enumerate(("B0", "B1")):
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


def run_dc(spec, netlist_path, run_dir, conditions=None, workers=2, probe=True, pwell=None,
           tie_sub=()) -> dict:
    """Run the DC deck at each condition. Returns {(corner, temp): result}.
    tie_sub: extracted ports merged into the substrate (see sub_merged)."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("dc.cir.j2")
    conditions = conditions or spec.grid("dc")
    body = body_expr(text)
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, probe=PROBE if probe else None, pwell=pwell)
        b["body_expr"] = body
        b["tie_sub"] = list(tie_sub)
        b["body_save"] = " ".join(sorted(set(re.findall(r"@[^\s\]]+\[\w+\]", " ".join(body.values())))))
        jobs.append((tpl.render(b=b), Path(run_dir) / _tag(corner, temp), "dc"))
    out = {}
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        d = res["dir"]
        r = {"ran": res["ran"], "ports": ports}
        r.update(ngspice.read_wrdata(d / "trim.txt"))
        sp, sn = ngspice.read_wrdata(d / "steer_p.txt"), ngspice.read_wrdata(d / "steer_n.txt")
        r["steer"] = {k: float(v[0]) for k, v in {**sp, **sn}.items()}
        if probe:
            r["op"] = {k: float(v[0]) for k, v in ngspice.read_wrdata(d / "op.txt").items()}
        out[(corner, temp)] = r
    return out


def run_mc(spec, netlist_path, run_dir, conditions=None, workers=2, pwell=None) -> dict:
    """Monte Carlo: `count` pair instances in one deck per condition, one fixed
    seed, the corner's mismatch section. Returns {(corner, temp): result}."""
    text = Path(netlist_path).read_text()
    ports = ngspice.subckt_ports(text, TOP)
    tpl = netlist.env("unary_cell").get_template("mc.cir.j2")
    conditions = conditions or spec.grid("mc")
    jobs = []
    for corner, temp in conditions:
        b = _params(spec, corner, temp, netlist_path, ports, mc=True, count=spec.mc["count"], pwell=pwell)
        jobs.append((tpl.render(b=b), Path(run_dir) / f"mc_{_tag(corner, temp)}", "mc"))
    out = {}
    for (corner, temp), res in zip(conditions, ngspice.run_many(jobs, workers)):
        v = ngspice.read_wrdata(res["dir"] / "mc.txt")
        vb = v.pop("v-sweep")
        cells = np.array([v[f"c{k}"] for k in range(2 * spec.mc["count"])])
        out[(corner, temp)] = {"ran": res["ran"], "vb": vb, "cells": cells, "count": spec.mc["count"]}
    return out


# ---------------------------------------------------------------- figures
def _at(vb, y, x):
    return float(np.interp(x, vb, y))


def trim_figures(spec, r) -> dict:
    """Per-cell trim curve figures from one DC result."""
    vb = r["v-sweep"]
    vmin, vmax, _ = spec.window()
    target = spec.const("i_lsb") * 2 ** int(spec.const("bits_lsb"))
    cells = []
    for k in (0, 1):
        i = r[f"i{k}"]
        i0 = _at(vb, i, 0.0)
        lo, hi = float(i.min()), float(i.max())
        up, down = hi / i0 - 1.0, 1.0 - lo / i0
        reach = min(hi - target, target - lo) / target * 100.0
        sens = (_at(vb, i, 0.05) - _at(vb, i, -0.05)) / i0 / 0.1 * 0.1  # dI/I per 100 mV
        cells.append({"i0": i0, "up": up, "down": down, "range": min(up, down),
                      "reach_pct": reach, "sens_per_100mV": sens,
                      "ratio": (i / i0).tolist(),
                      "leak_fwd": float(abs(r[f"ib{k}"][np.argmax(vb)]))})
    return {"vb": vb.tolist(), "cells": cells, "target": target}


def steer_off(r) -> float:
    s = r["steer"]
    return max(abs(s["n_off"]) / s["p_on"], abs(s["p_off"]) / s["n_on"])


def mc_sigma(mc) -> dict:
    """Cell-to-cell sigma at Vb = 0 and each cell's trim range over the window."""
    i0 = np.array([np.interp(0.0, mc["vb"], c) for c in mc["cells"]])
    sigma = float(np.std(i0, ddof=1) / np.mean(i0))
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
    return float(np.max(np.abs(m - s) / np.maximum(np.abs(s - 1.0), floor)))


def cond_key(corner, temp, view="sch"):
    return f"{corner} {temp:g}C" + ("" if view == "sch" else f" {view}")


def figures(spec, dc: dict, mc: dict, post: dict | None = None, kit_dir: str | None = None,
            layout: dict | None = None) -> tuple[dict, dict]:
    """Figures per spec row, from schematic DC/MC runs, the post-layout DC run
    and the layout checks. Returns (figures, details for the report)."""
    from flow import model  # numpy only

    rows = spec.rows
    figs = {r: {"values": {}} for r in rows}
    det = {"trim": {}, "mc": {}, "model": {}, "post": {}}
    u = spec.design["unit"]
    card = model.card(kit_dir, u["w"], u["l"]) if kit_dir else None

    def take(row, corner, temp, value, view="sch"):
        r = rows[row]
        if corner in r.corners and temp in r.temps:
            figs[row]["values"][cond_key(corner, temp, view)] = value

    for (corner, temp), r in dc.items():
        f = trim_figures(spec, r)
        det["trim"][cond_key(corner, temp)] = f
        take("cell_trim_reach", corner, temp, min(c["reach_pct"] for c in f["cells"]))
        leak = max(c["leak_fwd"] for c in f["cells"])
        take("cell_leak", corner, temp, leak)
        take("cell_steer_off", corner, temp, steer_off(r))
        if card is not None and "op" in r:
            gm_id = r["op"]["gm"] / r["op"]["id"]
            pred = model.trim_ratio(np.array(f["vb"]), gm_id, temp, card)
            err = max(model_error(c["ratio"], pred) for c in f["cells"])
            det["model"][cond_key(corner, temp)] = {"gm_id": gm_id, "pred": pred.tolist(), "err": err}
            take("model_trim_err", corner, temp, err)
            # forward-bias body current: junction equation with the card's JSS/JSWS/NJS/XTIS
            j = netlist.sd_geometry(u["w"])
            pred_leak = float(model.body_current(max(f["vb"]), card, temp, int(u["count"]), j["a"], j["p"],
                                                 r["op"]["vns"]))
            det["model"][cond_key(corner, temp)]["leak"] = pred_leak
            take("model_leak_ratio", corner, temp, leak / pred_leak)

    for (corner, temp), m in mc.items():
        s = mc_sigma(m)
        det["mc"][cond_key(corner, temp)] = s
        sch = det["trim"].get(cond_key(corner, temp))
        rng = min([s["range_min"]] + ([c["range"] for c in sch["cells"]] if sch else []))
        take("cell_trim_ratio", corner, temp, rng / s["sigma"])
        if card is not None and (corner, temp) in dc:
            op = dc[(corner, temp)]["op"]
            pel = model.cell_sigma(kit_dir, u["w"], u["l"], int(u["count"]), op["gm"] / op["id"])
            s["model_sigma"] = pel
            take("model_sigma_ratio", corner, temp, s["sigma"] / pel)

    for (corner, temp), r in (post or {}).items():
        f = trim_figures(spec, r)
        det["post"][cond_key(corner, temp, "post")] = f
        sig = det["mc"].get(cond_key(corner, temp), {}).get("sigma")
        if sig:
            take("cell_trim_ratio", corner, temp, min(c["range"] for c in f["cells"]) / sig, "post")
        ref = dc.get((corner, temp))
        if ref is not None:
            err = max(float(np.max(np.abs(np.asarray(r[f"i{k}"]) / np.asarray(ref[f"i{k}"]) - 1.0)))
                      for k in (0, 1)) * 100.0
            take("post_layout_err", corner, temp, err, "post")
    for rowid, v in (layout or {}).items():
        figs[rowid]["values"][cond_key("tt", 27.0, "layout")] = v
    return figs, det
