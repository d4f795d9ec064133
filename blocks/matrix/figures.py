"""The matrix's figures from its benches' raw results, each against the spec row and the
block's model (model.py). A figure that cannot be computed fails its row with the reason."""
from __future__ import annotations

import numpy as np

from dacmodel import calmodel
from flow.figures import Figures, cond_key, greatest

from . import bench, model

BENCHES = ("matrix",)
NOMINAL_ROWS = ("fs_accuracy", "mat_fs_model", "mat_line_err", "mat_headroom", "mat_headroom_model", "mat_ns_model",
                "mat_window", "mat_steer", "mat_supply", "mat_supply_model", "mat_inl_nom", "mat_dnl_nom")
MC_ROWS = ("mat_inl_model", "mat_dnl_model", "mat_die_err", "mat_mc_seed")


def split(spec, el) -> dict:
    """An element vector (cells, bits, C) by kind."""
    n, nb = bench.netlist.n_cells(spec), int(spec.const("bits_lsb"))
    el = np.asarray(el, dtype=float)
    return {"cells": el[..., :n], "bits": el[..., n:n + nb], "cal": el[..., n + nb]}


def window_out(spec, r) -> list[int]:
    """Unary cells whose current over the window (p-well at tap 0 .. the top) does not reach
    R = the binary segment + C (at the reference tap)."""
    lo, hi = split(spec, r["el"]["el_lo"]), split(spec, r["el"]["el_hi"])
    ref = float(lo["bits"].sum() + lo["cal"])
    return [k for k in range(len(lo["cells"])) if not (lo["cells"][k] <= ref <= hi["cells"][k])]


def headroom(spec, r) -> tuple[float, str]:
    """The least VDS - VDSAT over every device and both compliance ends, and where."""
    names = [n for n, _, _ in bench.headroom_devices(spec)]
    lo = r["hr"]["hv_lo"] - r["hr"]["hs_lo"]
    hi = r["hr"]["hv_hi"] - r["hr"]["hs_hi"]
    m = np.minimum(lo, hi)
    k = int(np.argmin(m))
    return float(m[k]), f"{names[k]} at the {'low' if lo[k] <= hi[k] else 'high'} end"


def steer_off(r, fs) -> float:
    """The greater steered-off current (OUTN at full scale, OUTP at zero) over full scale;
    BenchError naming the output whose current is not a number."""
    return greatest({"OUTN at full scale": abs(r["fs_n"]), "OUTP at zero": abs(r["z_p"])}, "steered-off current on") / fs


def transfer_err(spec, el, tr) -> float:
    """Worst |INL, DNL of the model's transfer of measured elements (rows: dies) - INL, DNL of
    ngspice's 256-code sweep of the same dies| (LSB)."""
    e = split(spec, el)
    inl_n, dnl_n = model.die_inl_dnl(e["cells"], e["bits"])
    inl_s, dnl_s = calmodel.inl_dnl(np.atleast_2d(tr))
    # NaN carried (it is taken outside Figures.take too: the row that holds it fails)
    return greatest([np.abs(inl_n - inl_s).max(), np.abs(dnl_n - dnl_s).max()])


def figures(spec, dc: dict, mc: dict, path: dict, pred: dict) -> tuple[dict, dict]:
    F = Figures(spec)
    nom_err = {}    # the nominal matrix's transfer check, joined to the dies' (mat_die_err)
    units = 2 ** int(spec.const("bits_lsb"))
    det = {"nominal": {}, "mc": {}, "path": {}}
    for (c, t), r in dc.items():
        k = cond_key(c, t)
        if "error" in r:
            for row in NOMINAL_ROWS:
                if F.wants(row, c, t):
                    F.fail(row, k, r["error"])
            continue
        p = pred[(c, float(t))]
        el = split(spec, r["el"]["el_fs"])
        fs = r["fs_p"]
        line = float(el["cells"].mean() / (units * el["bits"].sum() / (units - 1)) - 1.0)
        out = window_out(spec, r)
        hr, where = headroom(spec, r)
        F.take("fs_accuracy", c, t, lambda: 100.0 * abs(fs / p["fs"] - 1.0))
        F.take("mat_fs_model", c, t, lambda: fs / p["fs"])
        F.take("mat_line_err", c, t, lambda: 100.0 * abs(line))
        if F.take("mat_headroom", c, t, lambda: hr) is not None and hr < spec.rows["mat_headroom"].min:
            F.figs["mat_headroom"]["reasons"][k] = f"least headroom: {where}"
        ns = float(r["hr"]["hv_hi"][0])
        F.take("mat_ns_model", c, t, lambda: ns / p["ns"])
        # the cells' unit margin (cell 0's first unit, the high end) against the model's
        margin = ns - float(r["hr"]["hs_hi"][0])
        F.take("mat_headroom_model", c, t, lambda: margin / (p["ns"] - p["vdsat_unit"]))
        F.count("mat_window", c, t, len(out), f"cells outside the trim window (row 3, trim_range): {out}")
        F.take("mat_steer", c, t, lambda: steer_off(r, fs))
        F.take("mat_supply", c, t, lambda: r["idd"])
        F.take("mat_supply_model", c, t, lambda: r["idd"] / p["supply"])
        d = {"fs": fs, "fs_err_pct": 100 * (fs / p["fs"] - 1), "line_err_pct": 100 * line, "headroom": hr,
             "headroom_at": where, "ns": ns, "ns_model": p["ns"], "margin": margin,
             "margin_model": p["ns"] - p["vdsat_unit"], "window_out": out, "supply": r["idd"], "supply_model": p["supply"]}
        if "tr" in r:
            inl, dnl = model.die_inl_dnl(el["cells"], el["bits"])
            tinl, tdnl = (x[0] for x in calmodel.inl_dnl(r["tr"][None, :]))
            nom_err[(c, t)] = transfer_err(spec, r["el"]["el_fs"][None, :], r["tr"])
            F.take("mat_inl_nom", c, t, lambda: float(np.abs(tinl).max()))
            F.take("mat_dnl_nom", c, t, lambda: float(np.abs(tdnl).max()))
            d.update(inl_nom=float(np.abs(tinl).max()), dnl_nom=float(np.abs(tdnl).max()),
                     inl_nom_model=float(np.abs(inl).max()), tr=r["tr"].tolist())
        else:
            for row in ("mat_inl_nom", "mat_dnl_nom"):
                if F.wants(row, c, t):
                    F.fail(row, k, "the DC bench ran no 256-code sweep here")
        det["nominal"][k] = d
    for (c, t), r in mc.items():
        k = cond_key(c, t)
        bad = [f"deck {j}: seed {(run.get('ran') or {}).get('seed')} (spec {seed})"
               for j, (seed, run) in enumerate(r.get("decks", [])) if (run.get("ran") or {}).get("seed") != seed]
        if not r.get("decks"):
            F.fail("mat_mc_seed", k, r.get("error", "no Monte Carlo deck ran"))
        else:
            F.count("mat_mc_seed", c, t, len(bad), "matrix Monte Carlo decks drawn from another seed (or none "
                    "reported): " + "; ".join(bad))
        if "error" in r:
            for row in MC_ROWS[:-1]:
                if F.wants(row, c, t):
                    F.fail(row, k, r["error"])
            continue
        e = split(spec, r["el"])
        inl_n, dnl_n = model.die_inl_dnl(e["cells"], e["bits"])
        inl_s, dnl_s = calmodel.inl_dnl(r["tr"])
        # the dies and, at this condition, the nominal matrix
        die_err = greatest([transfer_err(spec, r["el"], r["tr"]), nom_err.get((c, t), 0.0)])
        mi, md = np.abs(inl_s).max(axis=1), np.abs(dnl_s).max(axis=1)
        mo = pred.get("untrimmed") or model.untrimmed(spec)
        F.take("mat_inl_model", c, t, lambda: float(mi.mean() / mo["inl"].mean()))
        F.take("mat_dnl_model", c, t, lambda: float(md.mean() / mo["dnl"].mean()))
        F.take("mat_die_err", c, t, lambda: die_err)
        det["mc"][k] = {"dies": int(len(mi)), "inl": mi.tolist(), "dnl": md.tolist(),
                        "inl_numpy": np.abs(inl_n).max(axis=1).tolist(), "dnl_numpy": np.abs(dnl_n).max(axis=1).tolist(),
                        "model_inl_mean": float(mo["inl"].mean()), "model_dnl_mean": float(mo["dnl"].mean()),
                        "model_inl_p": np.percentile(mo["inl"], [5, 50, 95]).tolist(),
                        "model_dnl_p": np.percentile(mo["dnl"], [5, 50, 95]).tolist(), "die_err": die_err,
                        "nominal_err": nom_err.get((c, t)),
                        # the pfet copies' currents alone (the replicas' share is in the elements)
                        "copies_ratio": (r["lines"]["pu"] / r["lines"]["pb"]).tolist()}
    for (c, t), r in path.items():
        k = cond_key(c, t)
        ideal = dc.get((c, t)) or {}
        if "error" in r or "error" in ideal or not ideal:
            F.fail("mat_path_err", k, r.get("error") or ideal.get("error") or "no ideal-tap DC run to compare with")
            continue
        a, b = split(spec, r["el"]["el_fs"])["cells"], split(spec, ideal["el"]["el_fs"])["cells"]
        err = np.abs(a / b - 1.0) * 100.0
        F.take("mat_path_err", c, t, lambda: float(err.max()))
        det["path"][k] = {"err_pct": err.tolist(), "fs": r["fs_p"], "fs_ideal": ideal["fs_p"]}
    figs = {row: v for row, v in F.figs.items() if spec.rows[row].bench in BENCHES}
    return figs, det
