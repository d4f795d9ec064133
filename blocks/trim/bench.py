"""Benches of the trim path: every code of each cell's 16:1 mux, through the ladder, into
the unary cells of the row tile (blocks/unary_cell), and the p-well's settling after a code
change. The ladder and the mux on their own: parts.py. Figures are judged in flow/gates.py
against the spec's `bench: trim` rows; a broken design never raises out of here (a bench
that fails leaves its rows NaN with a one-line reason).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from flow import kit, netlist, ngspice
from flow.figures import BenchError, Figures, cond_key, farthest, greatest, least, number, tag, vectors, worst_by
from blocks.unary_cell import bench as cell_bench

from dacmodel import model, sizing
from . import netlist as trim_netlist


def _params(spec, corner, temp, row, trim, win) -> dict:
    """A path or settling deck's parameters; trim: the bench copy of the trim netlist for
    `temp` (trim_netlist.copy_at)."""
    d = spec.design
    n = spec.cells()
    return {
        "corner": corner, "section": spec.lib(corner), "lib": str(kit.spice_lib()), "temp": temp,
        "seed": spec.mc["seed"], "row": str(Path(row).resolve()), "trim": str(Path(trim).resolve()),
        "taps": len(win["taps"]), "ref_tap": win["ref_tap"], "cells": n, "top": netlist.ROW,
        "ports": netlist.row_ports(n), "unit": d["unit"], "cascode": d["cascode"],
        "rep": cell_bench.replica(spec), "vdd": spec.const("vdd"), "vdnw": spec.value("bias", "vdnw"),
        "vcas": spec.value("bias", "vcas"), "vout": spec.value("bias", "vout"),
        "vhi": spec.value("bias", "vsw_hi"), "vlo": spec.value("bias", "vsw_lo"),
        "pw_area": spec.value("pwell", "area"), "pw_perim": spec.value("pwell", "perim"),
        "tapv": [float(v) for v in win["taps"]], "moving": list(range(n)), "hold": win["ref_tap"],
    }


def run_path(spec, row, trim, run_dir, conditions, workers=2) -> dict:
    """Every code into every cell at each (corner, temp), each on the trim netlist's bench
    copy for its temperature (trim: trim_netlist.bench_copies' {temp: path}). Returns {(corner, temp): {'code',
    'i<k>' (cell k's current), 'ib<k>' (its body's junctions), 'ia<k>' (what the window-top
    tap supplies mux k: the p-well and the mux), 'vb<k>', 'taps'}} or {'error': one line}."""
    win = cell_bench.window(spec)
    text = Path(row).read_text()
    n = spec.cells()
    try:
        body = cell_bench.body_expr(text, spec.bodies(), diode=False)
    except ngspice.SimError as e:
        return {c: {"error": f"trim path bench: {e}"} for c in conditions}
    tpl = netlist.env("trim").get_template("path.cir.j2")
    jobs, out = [], {}
    for corner, temp in conditions:
        try:
            net = trim_netlist.copy_at(trim, temp)
        except BenchError as e:
            out[(corner, temp)] = {"error": f"trim path bench: {e}"}
            continue
        b = _params(spec, corner, temp, row, net, win)
        b["body_expr"] = body
        b["body_save"] = " ".join(sorted(set(re.findall(r"@[^\s\]]+\[\w+\]", " ".join(body.values())))))
        jobs.append(((corner, temp), (tpl.render(b=b), Path(run_dir) / f"path_{tag(corner, temp)}", "path")))
    for (corner, temp), res in zip([c for c, _ in jobs], ngspice.run_many([j for _, j in jobs], workers)):
        if "error" in res:
            out[(corner, temp)] = {"error": res["error"]}
            continue
        r = {"ran": res["ran"], "cells": n, "code": np.arange(len(win["taps"]))}
        try:
            for k in range(n):
                cols = {x: [] for x in (f"i{k}", f"ib{k}", f"ia{k}", f"vb{k}")}
                for c in r["code"]:
                    v = vectors(res["dir"], f"p{k}_{c}.txt", tuple(cols))
                    for x in cols:
                        cols[x].append(float(v[x][0]))
                r.update({x: np.array(y) for x, y in cols.items()})
            names = tuple(f"v(t{i})" for i in range(1, len(win["taps"])))
            t = vectors(res["dir"], "p0_0.txt", names)
            r["taps"] = np.array([0.0] + [float(t[x][0]) for x in names])
        except BenchError as e:
            r = {"error": f"trim path bench: {e}", "ran": res["ran"]}
        out[(corner, temp)] = r
    return {c: out[c] for c in conditions}


def run_settle(spec, row, trim, run_dir, workers=1) -> dict:
    """The worst code change (trim.settle) at its corner and temperature, fixed-step
    transient, on the trim netlist's bench copy for that temperature (trim: {temp: path}).
    Returns {'t', 'vb' (cells x steps), 'v_final' (the moving body at the new code's
    operating point), 'v_to', 'v_prev' (the new code's tap and the one below, there)} or
    {'error'}."""
    st = spec.raw["trim"]["settle"]
    win = cell_bench.window(spec)
    try:
        net = trim_netlist.copy_at(trim, float(st["temp"]))
    except BenchError as e:
        return {"error": f"settle bench: {e}"}
    b = _params(spec, st["corner"], float(st["temp"]), row, net, win)
    # the cell under trim (the middle one) changes code; its neighbours hold the reference code
    b.update(code_from=st["from"], code_to=st["to"], tstep=float(st["tstep"]), steps=int(st["steps"]),
             moving=[spec.cells() // 2])
    tpl = netlist.env("trim").get_template("settle.cir.j2")
    res = ngspice.run_many([(tpl.render(b=b), Path(run_dir) / "settle", "settle")], workers)[0]
    if "error" in res:
        return {"error": res["error"]}
    try:
        return {"ran": res["ran"], **read_settle(spec, res["dir"])}
    except BenchError as e:
        return {"error": f"settle bench: {e}", "ran": res["ran"]}


def read_settle(spec, run_dir) -> dict:
    """The settling deck's vectors (run_settle's keys but 'ran'). BenchError (one line) when a
    file or vector is missing or holds a value that is not a number: a NaN final level would
    put every sample inside the band and read as settled at once."""
    st = spec.raw["trim"]["settle"]
    n = spec.cells()
    prev = st["to"] - 1 if st["to"] > 0 else 1
    names = tuple(f"v(b{k})" for k in range(n)) + (f"v(t{st['to']})", f"v(t{prev})")
    v = vectors(run_dir, "settle.txt", ("time",) + names)
    # the state it settles to: the operating point at the new code, not the run's last
    # sample (a run shorter than the ladder's recovery would read its own lag as settled)
    f = vectors(run_dir, "settle_final.txt", names)
    for fname, got in (("settle.txt", v), ("settle_final.txt", f)):
        bad = [k for k in ("time",) + names if k in got and not np.all(np.isfinite(got[k]))]
        if bad:
            raise BenchError(f"{fname}: {', '.join(bad)} not a number")
        if not all(len(got[k]) for k in names):
            raise BenchError(f"{fname}: no samples")
    return {"t": np.asarray(v["time"]), "vb": np.array([v[f"v(b{k})"] for k in range(n)]),
            "v_final": float(f[f"v(b{n // 2})"][0]), "v_to": float(f[names[-2]][0]), "v_prev": float(f[names[-1]][0])}


# ---------------------------------------------------------------- the model
def cell_model(spec, kit_dir, corner, temp, taps) -> "cell_bench.CellModel":
    """The M1 cell model with its reference at the model's reference tap voltage."""
    win = dict(cell_bench.window(spec))
    win["vref"] = float(taps[win["ref_tap"]])
    return cell_bench.CellModel(spec, kit_dir, corner, temp, win)


def cell_ratios(spec, kit_dir, corner, temp, taps) -> np.ndarray:
    """The M1 cell model's I(tap)/I(reference tap) at the model's tap voltages."""
    return np.asarray(cell_model(spec, kit_dir, corner, temp, taps).ratio(taps))


def settle_time(t, v, v_final, band) -> float:
    """Last time |v - v_final| exceeds band, measured from the code change (one time step in)."""
    t, v = np.asarray(t), np.asarray(v)
    out = np.nonzero(np.abs(v - v_final) > band)[0]
    if not len(out):
        return 0.0
    if out[-1] == len(v) - 1:
        raise BenchError(f"the p-well is still {abs(v[-1] - v_final) * 1e3:.3g} mV off at the end of the run")
    return float(t[out[-1] + 1] - t[1])


# ---------------------------------------------------------------- figures
VECTORS = {"i": "current", "ia": "supply from the window-top tap", "ib": "body current", "vb": "body voltage"}


def _readings(r: dict, cells: int, codes: int) -> tuple[dict, list[str]]:
    """The path bench's vectors as float arrays of one value per code (a missing or garbled
    one NaN), and one line per cell and vector that holds a value that is not a number."""
    def vec(x):
        a = np.array([number(v) for v in np.ravel(np.asarray(x, dtype=object))], dtype=float)
        return a if a.size == codes else None
    out, bad = {}, []
    for name, what in [("taps", "tap voltage")] + [(f"{v}{k}", f"cell {k}'s {w}") for k in range(cells)
                                                      for v, w in VECTORS.items()]:
        a = vec(r.get(name, ()))
        if a is None:
            bad.append(f"{what}: {len(np.ravel(r.get(name, ())))} readings, not one per code ({codes})")
            a = np.full(codes, math.nan)
        else:
            codes_bad = [j for j, x in enumerate(a) if not math.isfinite(x)]
            if codes_bad:
                bad.append(f"{what} at code {', '.join(map(str, codes_bad))} is not a number")
        out[name] = a
    return out, bad


def path_figures(spec, path: dict, kit_dir, sigma: dict | None, F: Figures) -> dict:
    """Rows trim_step_min, trim_step_max, model_code_err, trim_range, pw_leak and
    model_pw_leak_ratio from the path bench; sigma {condition key: the row's 60-cell Monte
    Carlo sigma} for row 3. Returns details per condition for the report.

    Row 5 (pw_leak) is what the p-well passes through its forward-biased junctions: each
    cell's body current into its units' source/drain junctions (ib) at the code where its
    p-well sits highest, the greatest cell. Not what the window-top tap supplies (ia): the
    mux's own junctions feed the same node (its pfets' n-well at VDD), and in the main job
    at c54026c that supply read 0.49 (ss) .. 0.86 (ff) of the body current at 85 C. The
    p-well/DNW junction is not in this deck (_path.j2); reverse biased, it would only lower
    the p-well's net current."""
    win = cell_bench.window(spec)
    taps_model = np.asarray(sizing.ladder(spec, win)["taps"])
    det = {}
    for (corner, temp), r in path.items():
        key = cond_key(corner, temp)
        if "error" in r:
            for row in PATH_ROWS:
                if F.wants(row, corner, temp):
                    F.fail(row, key, r["error"])
            continue
        n, ref = r["cells"], win["ref_tap"]
        d = det[key] = {"cells": []}
        # every reading of every cell, checked before any figure is taken: one that is no
        # number (a failed or garbled simulator value) fails the five rows by name, whichever
        # cell, vector or code it sits in
        rd, garbled = _readings(r, n, len(win["taps"]))
        try:
            cm = cell_model(spec, kit_dir, corner, temp, taps_model)
            m = np.asarray(cm.ratio(taps_model))
        except Exception as e:   # noqa: BLE001 - a model that cannot run fails its rows by name
            cm = m = None
            why = f"model: {e}"
        dead = None
        for k in range(n):
            i = rd[f"i{k}"]
            i_ref = float(i[ref])
            if not garbled and not i_ref > 0:
                dead = f"cell {k} sources {i_ref:.3g} A at the reference code: its path is open"
                break
            with np.errstate(divide="ignore", invalid="ignore"):    # garbled: the rows fail below
                ratio = i / i_ref
            # the window's forward end for this cell: the code where its own p-well sits
            # highest (a NaN reading is the first argmax: garbled, the rows fail below)
            fwd = int(np.argmax(rd[f"vb{k}"]))
            # numpy's max/min carry a NaN through; the cell's range is NaN when any code is
            c = {"i_ref": i_ref, "ratio": ratio.tolist(), "steps": np.diff(ratio).tolist(),
                 "range": float(np.min([ratio.max() - 1.0, 1.0 - ratio.min()])),
                 "fwd": fwd, "leak": float(rd[f"ib{k}"][fwd]), "supply": float(rd[f"ia{k}"][fwd]),
                 "vb": rd[f"vb{k}"].tolist()}
            if m is not None:
                err = (ratio - m) / np.mean(np.diff(m))
                c["code_err"] = err.tolist()
                c["worst_code"] = int(np.argmax(np.abs(err)))     # a NaN code is the first argmax
                # each step against the model's: names the code where a step goes wrong (the
                # per-code error is relative to the reference code, so a fault spreads)
                serr = np.diff(ratio) / np.diff(m) - 1.0
                c["step_err"] = serr.tolist()
                c["worst_step"] = int(np.argmax(np.abs(serr)))
            d["cells"].append(c)
        d["taps"] = rd["taps"].tolist()
        if garbled or dead:
            for row in PATH_ROWS:
                if F.wants(row, corner, temp):
                    F.fail(row, key, "; ".join(garbled) if garbled else dead)
            continue
        cells = d["cells"]
        if m is None:
            for row in ("trim_step_min", "trim_step_max", "model_code_err", "model_pw_leak_ratio"):
                if F.wants(row, corner, temp):
                    F.fail(row, key, why)
        else:
            d["model"] = m.tolist()
            ms = np.diff(m)
            F.take("trim_step_min", corner, temp,
                   lambda: least([least(c["steps"]) for c in cells], "cell") / least(ms, "model step"))
            F.take("trim_step_max", corner, temp,
                   lambda: greatest([greatest(c["steps"]) for c in cells], "cell") / greatest(ms, "model step"))
            F.take("model_code_err", corner, temp,
                   lambda: greatest([greatest(np.abs(c["code_err"])) for c in cells], "cell"))
        F.take("pw_leak", corner, temp, lambda: greatest([abs(c["leak"]) for c in cells], "p-well forward current of cell"))

        def leak_ratio():
            # each cell's reading against the junction model at the window top the bench's
            # ladder gives (its highest tap, read apart from the cells): a reading at another
            # code, of the other sign or off by 2 lands far outside the band
            top = greatest(rd["taps"], "tap")
            ml = cm.fet_leak(top)
            d["leak_model"] = {"v_top": top, "i": ml}
            if not ml > 0:
                raise BenchError(f"model body current at the window top ({top * 1e3:.4g} mV) is {ml:.3g} A")
            return farthest([c["leak"] / ml for c in cells], "p-well current / model of cell")
        if m is not None:
            F.take("model_pw_leak_ratio", corner, temp, leak_ratio)

        def row3():
            s = (sigma or {}).get(key)
            if not s:
                raise BenchError("no cell Monte Carlo sigma at this condition (the spine's mc bench)")
            return least([c["range"] for c in cells], "range of cell") / s
        F.take("trim_range", corner, temp, row3)
    return det


def pex_body_caps(pex_text: str, bodies) -> dict:
    """Sum of the extracted capacitances on each body net [F] (Magic's pex netlist: the
    p-well/DNW junction as an area cap, and every coupling)."""
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    out = {b: 0.0 for b in bodies}
    for line in pex_text.splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1].upper() == "C":
            m = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)", t[3])
            if not m:
                continue
            v = float(m.group(1)) * units.get(m.group(2), 1.0)
            for b in set(t[1:3]) & set(bodies):
                out[b] += v
    return out


def settle_model(spec, kit_dir, corner, temp, c_ext: float, r_on: float) -> dict:
    """The settling bench as a linear RC network, numpy: the ladder's segments and RTOP
    (sizing, drawn lengths, at `temp` by the kit's TCs as the bench's copy has them), the cells' bodies as capacitors (their units' junction and
    depletion capacitance, kit card, plus the extracted body capacitance c_ext) hung on
    their taps through the mux's on-resistance r_on, the replica's body (its units, no
    extraction: the bench's replica is a schematic) on the reference tap. The moving cell
    switches from code `from` to `to` at t = 0; returns the time its body takes to come
    within a tenth of the final step, and the network's slowest time constant."""
    st = spec.raw["trim"]["settle"]
    win = cell_bench.window(spec)
    lad = sizing.ladder(spec, win)
    tc = model.res_xhigh_tc(kit_dir)
    seg_r = [sizing.res_at(x, lad["seg_w"], temp, tc) for x in lad["seg_l"]]
    top_r = sizing.res_at(lad["top_l"], lad["top_w"], temp, tc)
    taps, ref, n = sizing.taps_at(lad, spec.const("vdd"), temp, tc), win["ref_tap"], spec.cells()
    u = spec.design["unit"]
    w, l, count, rows = float(u["w"]), float(u["l"]), int(u["count"]), int(u["rows"])
    card = model.card(kit_dir, w, l)
    cj = model.nsd_pw_cj(kit_dir, corner)
    jn = netlist.unit_junctions(w, count, rows)

    def cdev(vb, units):
        return model.body_cap(card, cj, jn, vb, temp, w, l) * units / count
    moving = n // 2
    held = [k for k in range(n) if k != moving]
    # nodes: taps 1..T (0 is VSS), then each cell's body
    T = len(taps) - 1
    N = T + n
    G = np.zeros((N, N))
    b = np.zeros(N)

    def g(i, j, r):      # conductance between nodes i, j (None: ground / VDD)
        y = 1.0 / r
        for a in (i, j):
            if a is not None:
                G[a, a] += y
        if i is not None and j is not None:
            G[i, j] -= y
            G[j, i] -= y
    for k, r in enumerate(seg_r):                 # segment k: tap k to tap k+1
        g(None if k == 0 else k - 1, k, r)
    g(T - 1, None, top_r)
    b[T - 1] = spec.const("vdd") / top_r
    for k in held:
        g(ref - 1, T + k, r_on)
    g(st["to"] - 1 if st["to"] else None, T + moving, r_on)
    C = np.full(N, 1e-18)                          # taps: the mux inputs' junctions, left out
    C[ref - 1] += cdev(taps[ref], int(spec.raw["dac"]["replicas"]["unary"]))
    for k in held:
        C[T + k] = c_ext + cdev(taps[ref], count)
    C[T + moving] = c_ext + cdev(0.5 * (taps[st["from"]] + taps[st["to"]]), count)
    vf = np.linalg.solve(G, b)
    v0 = vf.copy()
    v0[T + moving] = taps[st["from"]]
    # C dv/dt = b - G v: symmetric form with s = C^(1/2) v
    ci = 1.0 / np.sqrt(C)
    lam, q = np.linalg.eigh(ci[:, None] * G * ci[None, :])
    a0 = q.T @ ((v0 - vf) / ci)
    tau = 1.0 / lam.min()
    t = np.linspace(0.0, 30.0 * tau, 30001)
    dv = (ci[T + moving] * q[T + moving, :]) @ (a0[:, None] * np.exp(-lam[:, None] * t[None, :]))
    band = (taps[st["to"]] - taps[st["to"] - 1 if st["to"] else 1]) / 10.0
    over = np.nonzero(np.abs(dv) > abs(band))[0]
    if len(over) and over[-1] == t.size - 1:     # 30 slowest time constants: a wrong tau, not a design
        raise BenchError(f"settling model: the p-well is still outside the band after {t[-1]:.3g} s "
                         f"(30 x the time constant {tau:.3g} s)")
    ts = float(t[over[-1] + 1]) if len(over) else 0.0
    return {"t_settle": ts, "tau_slow": float(tau), "c_cell": float(C[T + moving]),
            "c_ref": float(C[ref - 1]), "r_on": r_on, "band": float(band)}


# ---------------------------------------------------------------- the block's sign-off
PATH_ROWS = ("trim_step_min", "trim_step_max", "model_code_err", "trim_range", "pw_leak", "model_pw_leak_ratio")
SETTLE_ROWS = ("mux_settle", "model_settle_ratio")


def settle_figures(spec, st: dict, kit_dir, c_ext: float | None, F: Figures) -> dict:
    """mux_settle and model_settle_ratio from the settling bench and settle_model."""
    from . import parts
    cfg = spec.raw["trim"]["settle"]
    corner, temp = cfg["corner"], float(cfg["temp"])
    det = {}

    def sim():
        if "error" in st:
            raise BenchError(st["error"])
        band = (st["v_to"] - st["v_prev"]) / 10.0
        det.update(band=band, v_to=st["v_to"], v_final=st["v_final"])
        det["t_settle"] = settle_time(st["t"], st["vb"][spec.cells() // 2], st["v_final"], abs(band))
        return det["t_settle"]

    def ratio():
        if c_ext is None:
            raise BenchError("no extracted body capacitance (pex netlist)")
        taps = cell_bench.window(spec)["taps"]
        r_on = float(parts.ron_model(spec, corner, temp, taps[cfg["to"]]))
        m = settle_model(spec, kit_dir, corner, temp, c_ext, r_on)
        det["model"] = m
        if "t_settle" not in det:
            raise BenchError("no simulated settling time")
        return det["t_settle"] / m["t_settle"]
    F.take("mux_settle", corner, temp, sim)
    F.take("model_settle_ratio", corner, temp, ratio)
    return det


def run(spec, out, jobs, row_sch, row_pex, kit_dir, sigma: dict | None, steps) -> dict:
    """The trim block's benches and figures: the ladder and the mux on their own
    (parts.py), every code into the row's cells (row_sch: the schematic row), and the
    settling with the extracted row (row_pex: Magic's pex netlist, its body capacitance;
    None fails the settling rows by name). sigma: the spine's 60-cell Monte Carlo sigma per
    condition key (row 3). Returns {'figures', 'details'}; never raises for a broken design."""
    from . import parts
    out = Path(out)
    win = cell_bench.window(spec)
    trim = trim_netlist.write_trim(spec, win, out / "trim.spice")
    # the benches' copies, one per temperature any of them runs at (bodies at the kit's TC)
    temps = [t for _, t in spec.conditions(parts.ROWS_TAPS + parts.ROWS_MC + PATH_ROWS)]
    nets = trim_netlist.bench_copies(spec, win, out / "tc", temps + [float(spec.raw["trim"]["settle"]["temp"])])
    F = Figures(spec)
    det = {"window": win, "sizing": sizing.ladder(spec, win),
           "body_tc": {t: model.res_xhigh_body_factor(kit_dir, t) for t in nets}}
    with steps.step("trim: ladder taps, Monte Carlo and mux (parts)"):
        taps = parts.run_taps(spec, nets, out / "taps", spec.conditions(parts.ROWS_TAPS), jobs)
        mc = parts.run_ladder_mc(spec, nets, out / "ladder_mc", jobs)
        # the mux has no resistor: the LVS reference itself
        mux = parts.run_mux(spec, trim, out / "mux", spec.conditions(parts.ROWS_MUX), jobs)
        det["parts"] = parts.figures(spec, taps, mc, mux, F, win)
    with steps.step("trim: every code into the row's cells"):
        path = run_path(spec, row_sch, nets, out / "path", spec.conditions(PATH_ROWS), jobs)
        det["path"] = path_figures(spec, path, kit_dir, sigma, F)
    with steps.step("trim: settling (extracted row)"):
        if row_pex is None:
            st, c_ext = {"error": "no extracted (pex) row netlist"}, None
        else:
            st = run_settle(spec, row_pex, nets, out / "settle", 1)
            c_ext = pex_body_caps(Path(row_pex).read_text(), spec.bodies())[f"B{spec.cells() // 2}"]
        det["settle"] = settle_figures(spec, st, kit_dir, c_ext, F)
    return {"figures": F.figs, "details": det, "path": path, "taps": taps, "mux": mux, "mc": mc}


def sections(spec, res: dict, figs: dict) -> list[tuple[str, str]]:
    """Report sections of the trim block (stamped with the rest by flow/report.py)."""
    from flow import report
    det = res.get("details") or {}
    if "error" in res:
        return [("Trim path", res["error"])]
    s = []
    lad, win = det["sizing"], det["window"]
    s.append(("Trim path: the ladder as drawn", (
        f"res_xhigh_po, {len(lad['seg_l'])} segments of W = {lad['seg_w']} um, L = {least(lad['seg_l'])} .. "
        f"{greatest(lad['seg_l'])} um ({sum(lad['seg_r']) / 1e3:.1f} kohm), RTOP W = {lad['top_w']} um, "
        f"L = {lad['top_l']} um ({lad['top_r'] / 1e3:.0f} kohm) from VDD: {lad['i'] * 1e6:.2f} uA, "
        f"{lad['i'] * spec.const('vdd') * 1e6:.1f} uW. Taps (design, mV): "
        + ", ".join(f"{v * 1e3:.2f}" for v in win["taps"]) + ".\n\n"
        f"Mean segment length {lad['mean_l']} um (dacmodel/sizing.py): the least, from the budget's "
        f"{spec.raw['dac']['ladder']['l_seg']} um, at which the kit's body and head TCs move the taps by no more "
        f"than half model_tap_err's limit ({spec.rows['model_tap_err'].max / 2:g} of the smallest spacing) over "
        f"{', '.join(f'{t:g}' for t in spec.rows['model_tap_err'].temps)} C; by the kit's equations "
        f"{lad['drift']:.4f} at {lad['drift_temp']:g} C. The benches simulate copies of the netlist whose "
        f"res_xhigh_po bodies carry the kit's body TC, which ngspice drops (the heads' it applies): "
        + ", ".join(f"x{f:.4f} at {t:g} C" for t, f in sorted(det.get("body_tc", {}).items())) + ".")))
    from . import parts
    if "parts" in det:
        s += parts.sections(spec, det["parts"])
    pd = {k: v for k, v in det.get("path", {}).items() if v.get("cells")}   # a cell dead at the first: none
    if pd:
        key = "tt 27C" if "tt 27C" in pd else next(iter(pd))
        d = pd[key]
        lines = [f"{key}: cell current per code against its current at the reference code "
                 f"({win['ref_tap']}), every cell through its own mux, and the model.", "",
                 "| code | tap mV | model | " + " | ".join(f"cell {k}" for k in range(len(d["cells"])))
                 + " | worst error / step |", "|" + "---|" * (4 + len(d["cells"]))]
        for c in range(len(win["taps"])):
            err = greatest(abs(x["code_err"][c]) for x in d["cells"]) if "code_err" in d["cells"][0] else float("nan")
            lines.append(f"| {c} | {d['taps'][c] * 1e3:.2f} | {report.fmt(d.get('model', [float('nan')] * 16)[c])} | "
                         + " | ".join(f"{x['ratio'][c]:.5f}" for x in d["cells"]) + f" | {err:.3f} |")
        mid = len(d["cells"]) // 2
        conds = [k for k in pd if len(pd[k]["cells"]) > mid]
        allc = [f"Cell {mid}'s current per code, uA, every condition:", "",
                "| code | " + " | ".join(conds) + " |", "|" + "---|" * (1 + len(conds))]
        for c in range(len(win["taps"])):
            allc.append(f"| {c} | " + " | ".join(f"{pd[k]['cells'][mid]['ratio'][c] * pd[k]['cells'][mid]['i_ref'] * 1e6:.3f}"
                                                 for k in conds) + " |")
        s.append(("Trim path: every code into the cells", "\n".join(lines) + "\n\n" + "\n".join(allc)))
        t = ["| condition | smallest step % (model) | largest step % (model) | worst code error / step (code) |"
             " range (min side) % | p-well forward current, A (model) | window-top tap supplies, A |",
             "|---|---|---|---|---|---|---|"]
        for key, d in pd.items():
            if not d.get("cells") or "model" not in d:
                continue
            ms = np.diff(d["model"])
            worst = worst_by(d["cells"], lambda x: greatest(np.abs(x["code_err"])))
            t.append(f"| {key} | {least(least(x['steps']) for x in d['cells']) * 100:.3f} ({ms.min() * 100:.3f}) |"
                     f" {greatest(greatest(x['steps']) for x in d['cells']) * 100:.3f} ({ms.max() * 100:.3f}) |"
                     f" {greatest(np.abs(worst['code_err'])):.3f} ({worst['worst_code']}) |"
                     f" {least(x['range'] for x in d['cells']) * 100:.2f} |"
                     f" {greatest(abs(x['leak']) for x in d['cells']):.3e}"
                     f" ({report.fmt(d.get('leak_model', {}).get('i'))}) |"
                     f" {greatest(abs(x['supply']) for x in d['cells']):.3e} |")
        s.append(("Trim path: steps, model, range and the window top's current", "\n".join(t)))
    st = det.get("settle", {})
    if st:
        m = st.get("model", {})
        s.append(("Trim path: settling after a code change", (
            f"The middle cell from code {spec.raw['trim']['settle']['from']} to {spec.raw['trim']['settle']['to']}, "
            f"its neighbours held at the reference code, {spec.raw['trim']['settle']['corner']} "
            f"{spec.raw['trim']['settle']['temp']} C, the row extracted (pex: its bodies' capacitance): "
            f"within a tenth of the final step ({report.fmt(st.get('band'))} V) after {report.fmt(st.get('t_settle'))} s; "
            f"model {report.fmt(m.get('t_settle'))} s (cell body {report.fmt(m.get('c_cell'))} F, replica's "
            f"{report.fmt(m.get('c_ref'))} F on the reference tap, mux {report.fmt(m.get('r_on'))} ohm, slowest "
            f"time constant {report.fmt(m.get('tau_slow'))} s). The neighbours' bodies dip with the ladder while "
            "the moving p-well draws its charge.")))
    return s
