"""Benches of the reference/calibration unit and cascode bias: the lines bench at each
condition (nominal devices) and over a fixed-seed Monte Carlo (instances in one deck); the loads
bench, where each Monte Carlo instance's lines drive a nominal unary cell and a nominal bit-8
element of the matrix's netlist (the lines' ratio as the cells see it: every device of the bias
block drawn, the replicas' included); the figures of the block's rows against the spec and the
block's model (model.py).

A broken design never raises out of here: a deck that fails or writes nothing fails its rows
with a one-line reason.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from blocks.matrix import netlist as matrix_netlist
from blocks.unary_cell import bench as cell_bench
from flow import kit, ngspice
from flow import netlist as fnet
from flow.figures import BenchError, Figures, cond_key, greatest, prn_table, tag, take_seed
from flow.figures import farthest as figures_farthest

from . import model, netlist

BENCHES = ("refbias",)
NOMINAL_ROWS = ("ref_line_sys", "ref_line_sys_model", "ref_vgs_model", "ref_vcas_model", "ref_cal_model",
                "ref_supply", "ref_supply_model")
# the lines' ratio as the cells see it (loads bench) and the pfet copies' part of it (lines bench)
LINE_ROWS = ("ref_line_sigma", "ref_line_model", "ref_line_reach")
COPY_ROWS = ("ref_copy_sigma", "ref_copy_model")
MC_ROWS = LINE_ROWS + COPY_ROWS
COLUMNS = ("p0", "pu", "pb", "pc", "vbu", "vbb", "vcas", "nru", "nrb", "cal")
LOAD_BIT = 8     # the binary element that loads the binary line (bit 8: as many units as its replica)


def params(spec, corner, temp, netlist_path, count=1, mc=False) -> dict:
    win = cell_bench.window(spec)
    r = spec.raw["refbias"]
    return {"corner": corner, "section": spec.lib(corner, mc=mc), "lib": str(kit.spice_lib()), "temp": temp,
            "seed": int(r["mc"]["seed"]), "netlist": str(Path(netlist_path).resolve()), "count": count,
            "vdd": spec.const("vdd"), "vdnw": spec.value("bias", "vdnw"), "vref": win["vref"],
            "vout": spec.value("bias", "vout"), "iref": float(r["iref"]["value"]),
            "cell": netlist.CELL, "cal": netlist.CAL, "columns": COLUMNS}


def read(d: Path, count: int) -> dict:
    t = prn_table(d / "lines.prn", COLUMNS)
    if len(t["pu"]) != count:
        raise BenchError(f"lines.prn holds {len(t['pu'])} instances, not {count}")
    t["idd"] = float(prn_table(d / "idd.prn", ("idd",))["idd"][0])
    return t


def run_lines(spec, netlist_path, run_dir, conditions, workers=2, count=1, mc=False, name="lines") -> dict:
    tpl = fnet.env("refbias").get_template("lines.cir.j2")
    jobs = [(tpl.render(b=params(spec, c, t, netlist_path, count, mc)), Path(run_dir) / f"{name}_{tag(c, t)}", "lines")
            for c, t in conditions]
    out = {}
    for (c, t), res in zip(conditions, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(c, t)] = {"error": f"{name} bench: {res['error']}", "ran": res.get("ran")}
            continue
        try:
            out[(c, t)] = {**read(res["dir"], count), "ran": res["ran"]}
        except BenchError as e:
            out[(c, t)] = {"error": f"{name} bench: {e}", "ran": res["ran"]}
    return out


def load_params(spec, corner, temp, matrix_path, lines: dict) -> dict:
    """The loads deck for one Monte Carlo condition: each instance's VBU, VBB, VCAS."""
    p = params(spec, corner, temp, matrix_path)
    bit = next(x for x in matrix_netlist.bits(spec) if x["units"] == LOAD_BIT)
    p.update({"section": spec.lib(corner), "count": len(lines["vbu"]), "bias": netlist.CELL,
              "cell": fnet.CELL, "bit": bit["name"],
              "vbu": [float(x) for x in lines["vbu"]], "vbb": [float(x) for x in lines["vbb"]],
              "vcas": [float(x) for x in lines["vcas"]]})
    return p


def read_loads(d: Path, count: int) -> dict:
    """The loads bench's currents: per instance (loads.prn) and the nominal pair (loads_nom.prn)."""
    got = prn_table(Path(d) / "loads.prn", ("icell", "ibit"))
    if len(got["icell"]) != count:
        raise BenchError(f"loads.prn holds {len(got['icell'])} instances, not {count}")
    got.update(prn_table(Path(d) / "loads_nom.prn", ("icn", "ibn")))
    return got


def run_loads(spec, matrix_path, run_dir, mc: dict, workers=2) -> dict:
    """The loads bench at each Monte Carlo condition whose lines bench ran: {condition: {icell,
    ibit (per instance), icn, ibn (the nominal bias block's pair)} or {error}}."""
    tpl = fnet.env("refbias").get_template("loads.cir.j2")
    conds = [k for k, r in mc.items() if "error" not in r]
    jobs = [(tpl.render(b=load_params(spec, c, t, matrix_path, mc[(c, t)])), Path(run_dir) / f"loads_{tag(c, t)}",
             "loads") for c, t in conds]
    out = {}
    for (c, t), res in zip(conds, ngspice.run_many(jobs, workers)):
        if "error" in res:
            out[(c, t)] = {"error": f"loads bench: {res['error']}"}
            continue
        try:
            out[(c, t)] = read_loads(res["dir"], len(mc[(c, t)]["vbu"]))
        except BenchError as e:
            out[(c, t)] = {"error": f"loads bench: {e}"}
    return out


def cell_ratios(spec, loads: dict) -> np.ndarray:
    """Each instance's lines' ratio as the cells see it, less 1: (a unary cell's current per
    unit over the bit-8 element's per unit), over the nominal bias block's same ratio.
    BenchError when a current is not a positive number (the ratio means nothing then)."""
    per_cell = int(spec.design["unit"]["count"])
    cur = {k: np.asarray(loads[k], dtype=float) for k in ("icell", "ibit", "icn", "ibn")}
    bad = [k for k, v in cur.items() if not (np.all(np.isfinite(v)) and np.all(v > 0))]
    if bad:
        raise BenchError(f"loads bench: {', '.join(bad)} not all positive numbers")
    nominal = (cur["icn"][0] / per_cell) / (cur["ibn"][0] / LOAD_BIT)
    return (cur["icell"] / per_cell) / (cur["ibit"] / LOAD_BIT) / nominal - 1.0


def targets(spec) -> dict:
    r = spec.raw["refbias"]
    i_unit = float(r["iref"]["value"]) / r["units"]["ref"]
    return {k: i_unit * r["units"][k] for k in ("unary", "binary", "vcas")}


def farthest(*ratios) -> float:
    """The ratio farthest from 1 in log; one of the wrong sign (or 0) before any other, one
    that is not a number the worst of all (flow.figures.farthest)."""
    named = dict(zip(("unary line", "binary line"), ratios)) if len(ratios) == 2 else ratios
    return figures_farthest(named, "ratio of the" if len(ratios) == 2 else "ratio")


def figures(spec, nom: dict, mc: dict, pred: dict, loads: dict | None = None) -> tuple[dict, dict]:
    """Figures of the block's rows and the details the report prints."""
    F = Figures(spec)
    tg = targets(spec)
    i_lsb = spec.const("i_lsb")
    budget = math.sqrt(2.0) * float(spec.raw["dac"]["mirror_sigma"])
    det = {"nominal": {}, "mc": {}}
    for (c, t), r in nom.items():
        k = cond_key(c, t)
        if "error" in r:
            for row in NOMINAL_ROWS:
                if F.wants(row, c, t):
                    F.fail(row, k, r["error"])
            continue
        p = pred[(c, float(t))]
        ebin = float(r["pb"][0]) / tg["binary"] - 1.0
        euna = float(r["pu"][0]) / tg["unary"] - 1.0
        lsb_b = float(r["pb"][0]) / int(spec.raw["refbias"]["units"]["binary"])   # the binary line's unit current
        cal = float(r["cal"][0]) / i_lsb
        F.take("ref_line_sys", c, t, lambda: 100.0 * greatest({"binary": abs(ebin), "unary": abs(euna)}, "error of the"))
        # each copy's error and each gate against the model: the ratio farther from 1 (a sign
        # flipped gives a negative ratio, the farthest of all)
        F.take("ref_line_sys_model", c, t, lambda: farthest(euna / p["copies"]["unary"], ebin / p["copies"]["binary"]))
        F.take("ref_vgs_model", c, t, lambda: farthest(float(r["vbu"][0]) / p["gates"]["vbu"],
                                                       float(r["vbb"][0]) / p["gates"]["vbb"]))
        F.take("ref_vcas_model", c, t, lambda: float(r["vcas"][0]) / p["vcas"]["vcas"])
        F.take("ref_cal_model", c, t, lambda: cal / p["cal_lsb"])
        F.take("ref_supply", c, t, lambda: r["idd"])
        F.take("ref_supply_model", c, t, lambda: r["idd"] / p["supply"])
        det["nominal"][k] = {"unary_err_pct": 100 * euna, "binary_err_pct": 100 * ebin, "vbu": float(r["vbu"][0]),
                             "vbb": float(r["vbb"][0]), "vbu_model": p["gates"]["vbu"], "vbb_model": p["gates"]["vbb"],
                             "unary_model_pct": 100 * p["copies"]["unary"], "binary_model_pct": 100 * p["copies"]["binary"],
                             "vcas": float(r["vcas"][0]), "vcas_model": p["vcas"]["vcas"],
                             "nru": float(r["nru"][0]), "cal_lsb": cal, "cal_model": p["cal_lsb"],
                             "cal_on_line": float(r["cal"][0]) / lsb_b, "supply": r["idd"], "supply_model": p["supply"]}
    for (c, t), r in mc.items():
        k = cond_key(c, t)
        take_seed(F, "ref_mc_seed", c, t, r, int(spec.raw["refbias"]["mc"]["seed"]), f"bias Monte Carlo ({c} {t:g} C)")
        if "error" in r:
            for row in MC_ROWS:
                if F.wants(row, c, t):
                    F.fail(row, k, r["error"])
            continue
        sm = pred[(c, float(t))]["lines"] if (c, float(t)) in pred else model.line_sigma(spec, c, t)
        reach = pred[(c, float(t))]["reach"] if (c, float(t)) in pred else model.window_reach(spec, c, t)
        d = det["mc"][k] = {"count": int(len(r["pu"])), "budget": budget, "reach": reach, "model": sm["ratio"],
                            "model_terms": {x: sm[x] for x in ("copies", "unary_replica", "binary_replica")}}
        # the pfet copies alone: the part the M1 model draws as each line's mirror error
        nb, nu = spec.raw["refbias"]["units"]["binary"], spec.raw["refbias"]["units"]["unary"]
        copies = (r["pu"] / nu) / (r["pb"] / nb) - 1.0
        sc = float(np.std(copies, ddof=1))
        unread = [j for j, x in enumerate(copies) if not math.isfinite(x)]
        if unread or not sc > 0:
            why = (f"bias Monte Carlo: the lines' currents of instance {', '.join(map(str, unread[:5]))} are not "
                   "numbers" if unread else "bias Monte Carlo: the pfet copies' ratio has no spread (no mismatch drawn)")
            for row in COPY_ROWS:
                if F.wants(row, c, t):
                    F.fail(row, k, why)
        else:
            F.take("ref_copy_sigma", c, t, lambda: sc / budget)
            F.take("ref_copy_model", c, t, lambda: sc / sm["copies"])
            d["sigma_copies"] = sc
        # the lines' ratio as the cells see it (the loads bench): what calibration must absorb
        ld = (loads or {}).get((c, t)) or {"error": "loads bench: did not run"}
        try:
            if "error" in ld:
                raise BenchError(ld["error"])
            ratio = cell_ratios(spec, ld)
            s = float(np.std(ratio, ddof=1))
            if not s > 0:
                raise BenchError("loads bench: the lines' ratio has no spread (no mismatch drawn)")
        except BenchError as e:
            for row in LINE_ROWS:
                if F.wants(row, c, t):
                    F.fail(row, k, str(e))
            continue
        worst = float(np.abs(ratio).max())
        F.take("ref_line_sigma", c, t, lambda: s / budget)
        F.take("ref_line_model", c, t, lambda: s / sm["ratio"])
        F.take("ref_line_reach", c, t, lambda: worst / reach)
        d.update({"sigma_ratio": s, "mean_ratio": float(np.mean(ratio)), "worst_ratio": worst,
                  "ratios": ratio.tolist()})
    figs = {row: v for row, v in F.figs.items() if spec.rows[row].bench in BENCHES}
    return figs, det


def run(spec, out: Path, jobs: int, kit_dir: str, steps, conditions=None) -> dict:
    nl = netlist.write(spec, Path(out) / "sch" / f"{netlist.CELL}.spice")
    grid = spec.grid("refbias", kinds=("block",))
    nom_c = [c for c in grid if conditions is None or c in conditions]
    mc_c = spec.conditions(["ref_line_sigma"])
    count = int(spec.raw["refbias"]["mc"]["count"])
    with steps.step("bias: lines bench (nominal, every condition)"):
        nom = run_lines(spec, nl, Path(out) / "lines", nom_c, workers=jobs)
    with steps.step(f"bias: Monte Carlo ({count} instances)"):
        mc = run_lines(spec, nl, Path(out) / "mc", mc_c, workers=jobs, count=count, mc=True, name="mc")
    with steps.step("bias: the Monte Carlo lines into a nominal cell and bit-8 element (loads)"):
        mx = matrix_netlist.write(spec, Path(out) / "sch" / f"{matrix_netlist.CELL}.spice")
        loads = run_loads(spec, mx, Path(out) / "loads", mc, workers=jobs)
    with steps.step("bias: model and figures"):
        pred = model.predict(spec, nom_c + [c for c in mc_c if c not in nom_c], kit_dir)
        for c in mc_c:
            pred[(c[0], float(c[1]))]["reach"] = model.window_reach(spec, c[0], c[1])
        figs, det = figures(spec, nom, mc, pred, loads)
    return {"figures": figs, "details": det, "netlist": nl, "nominal": nom, "mc": mc, "loads": loads}
