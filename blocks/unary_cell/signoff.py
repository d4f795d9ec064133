"""Full sign-off of the spine (the unary cell at the M1 size, drawn as a row tile), on the installed kit.

    python3 -m blocks.unary_cell.signoff [--out build/signoff] [--jobs N]

Schematic benches (DC at every corner/temperature the rows name, fixed-seed
Monte Carlo), the M1 cell model (numpy, committed one-unit tables), layout (Magic),
Magic and KLayout DRC, Netgen LVS at the spec's W/L tolerance, the isolated-p-well
ring check (geometry and connectivity), resistive extraction and the post-layout
trim sweep; then every figure against the spec and a report stamped with the commit.

A broken design is a failing row, never a traceback: a step that fails leaves its
rows NaN with a one-line reason, the report and results are still written, and the
job exits 1. Exit 0 only when every spine row is met; 2 for bad input (spec, kit).
"""
from __future__ import annotations

import argparse
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flow import BUILD, gates, kit, netlist, report, spec as speclib

from . import bench, layout

TOP = netlist.ROW
# the post-layout netlist: flat, with parasitic R and C (Magic extresist)
POST_MODE = "rc"
# errors a tool runner raises for a design it cannot process (never a bug of ours)
TOOL_ERRORS = (RuntimeError, OSError, ValueError)


def _one_line(e: Exception) -> str:
    return " ".join(f"{type(e).__name__}: {e}".split())[:300]


def layout_chain(spec, out: Path, steps: report.Steps, faults: dict | None = None) -> dict:
    """Layout, DRC x2, LVS, ring check and extraction. Returns figures (a number or
    {'error': why} per layout row) and the raw results; a failed step never raises."""
    from flow import kdrc, magic, netgen, ringcheck

    lay = out / "layout"
    if lay.exists():
        shutil.rmtree(lay)   # Magic's `load` would reopen and paint over an old .mag
    res = {"figures": {}, "errors": {}}

    def step(name, key, fn):
        with steps.step(name):
            try:
                res[key] = fn()
            except TOOL_ERRORS as e:
                res["errors"][key] = f"{name}: {_one_line(e)}"
                res[key] = None
        return res[key]

    built = step("layout (Magic)", "built", lambda: layout.build(spec, lay, **(faults or {})))
    if built is None:
        why = res["errors"]["built"]
        res["figures"] = {k: {"error": why} for k in ("drc_magic", "drc_klayout", "lvs", "pwell_ring")}
        return res
    res["gds"] = str(built["gds"])
    drc = step("DRC Magic drc(full)", "drc", lambda: magic.drc(lay, TOP))
    kl = step("DRC KLayout sky130A_mr", "kdrc", lambda: kdrc.run(built["gds"], TOP, out / "kdrc"))

    def lvs():
        ext = magic.extract(lay, TOP, "lvs")
        sch = netlist.write_row(spec, out / "lvs" / f"{TOP}.spice")
        r = netgen.lvs(ext["spice"], TOP, sch, TOP, out / "lvs", tolerance=spec.lvs_tolerance())
        r["ext"] = ext
        return r
    lv = step("LVS (Magic extract + Netgen)", "lvs", lvs)
    ring = step("isolated p-well ring check", "ring", lambda: ringcheck.check(built["gds"], TOP, bodies=spec.bodies()))
    step("RC extraction", "post_ext", lambda: magic.extract(lay, TOP, POST_MODE))
    # the C view (the trim block's settling bench takes the bodies' capacitance from it)
    step("C extraction (pex)", "pex", lambda: magic.extract(lay, TOP, "pex"))
    f = res["figures"]
    f["drc_magic"] = drc[0] if drc else {"error": res["errors"].get("drc")}
    f["drc_klayout"] = kl["count"] if kl else {"error": res["errors"].get("kdrc")}
    f["lvs"] = lv["count"] if lv else {"error": res["errors"].get("lvs")}
    f["pwell_ring"] = ring["count"] if ring else {"error": res["errors"].get("ring")}
    res["drc_magic_msgs"] = drc[1][:20] if drc else []
    return res


def _only(grid, conditions):
    return [c for c in grid if conditions is None or c in conditions]


def run(out: Path, jobs: int, spec_path=None, *, conditions=None, faults=None, drop=None) -> dict:
    """The whole job. Returns rc (0 when every spine row is met), the report path and
    the raw bench results (dc, mc, post), figures, details, layout results, verdicts.

    conditions: run only these (corner, temp) pairs of each bench's grid (a short form);
    faults: layout generator fault knobs; drop: {'dc'|'mc': [deck lines to leave out]}.
    Planted-fault hooks only: the design's sign-off uses none of them."""
    spec = speclib.load(spec_path)
    kit_dir = str(kit.pdk_dir())
    for tool in ("ngspice", "magic", "netgen", "klayout"):   # fail before touching any output
        kit.tool(tool)
    conditions = None if conditions is None else [(c, float(t)) for c, t in conditions]
    drop = drop or {}
    steps = report.Steps()
    t0 = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sch = netlist.write_row(spec, out / "sch" / f"{TOP}.spice")
    grid_dc = _only(spec.grid("dc"), conditions)
    workers = max(1, jobs)

    # the layout chain (single-threaded tools, ~10 s) and the M1 budget model (numpy, one
    # thread) run beside the schematic benches; the Monte Carlo decks dominate the job
    with ThreadPoolExecutor(max_workers=3) as ex:
        lay_f = ex.submit(layout_chain, spec, out, steps, faults)
        model_f = ex.submit(m1_model, spec, out, steps) if conditions is None else None
        with steps.step("DC benches (schematic)"):
            dc = bench.run_dc(spec, sch, out / "dc", conditions=grid_dc, workers=workers,
                              drop=tuple(drop.get("dc", ())))
        with steps.step("Monte Carlo (schematic)"):
            mc = bench.run_mc(spec, sch, out / "mc", conditions=_only(spec.grid("mc"), conditions),
                              workers=workers, drop=tuple(drop.get("mc", ())))
        lay = lay_f.result()
        m1 = model_f.result() if model_f else None
    post = {}
    grid_post = _only(spec.grid("post_layout"), conditions)
    with steps.step("post-layout DC bench (RC)"):
        ext = lay.get("post_ext")
        if ext is None:
            why = lay["errors"].get("post_ext") or lay["errors"].get("built") or "no extracted netlist"
            post = {c: {"error": f"no extracted netlist: {why}"} for c in grid_post}
        else:
            try:
                post = bench.run_dc(spec, ext["spice"], out / "post", conditions=grid_post, workers=jobs,
                                    tie_sub=bench.sub_merged(ext["shorted"]))
            except TOOL_ERRORS as e:   # an extracted netlist the bench cannot even read
                post = {c: {"error": f"post-layout bench: {_one_line(e)}"} for c in grid_post}
    with steps.step("numpy model and figures"):
        figs, det = bench.figures(spec, dc, mc, post=post, kit_dir=kit_dir, layout=lay["figures"])
        if m1 is not None:
            figs.update(m1["figures"])
    trim = None
    if conditions is None:   # the short forms (planted-fault runs) leave the trim block to its tests
        trim = trim_block(spec, out / "trim", jobs, sch, lay, kit_dir,
                          {c: m["sigma"] for c, m in det["mc"].items()}, steps)
        figs.update({rid: f for rid, f in trim["figures"].items() if f["values"]})
    digital = None
    if conditions is None:
        digital = digital_block(spec, out / "digital", jobs, steps)
        figs.update({rid: f for rid, f in digital["figures"].items() if f["values"]})
    verdicts = gates.judge(spec, figs)
    steps.wall = round(time.monotonic() - t0, 1)
    steps.peak_mb = {"job (Python)": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
                     "largest tool process": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024}
    ran = {name: {bench.cond_key(*k): v.get("ran") for k, v in res.items()}
           for name, res in (("dc", dc), ("mc", mc), ("post", post))}
    results = {"figures": figs, "details": det,
               "layout": _layout_results(lay), "ran": ran,
               "conditions": None if conditions is None else [list(c) for c in conditions],
               "faults": faults or {}, "drop": drop}
    secs = sections(spec, det, lay, verdicts, figs)
    if trim is not None:
        from blocks.trim import bench as trim_bench
        secs += trim_bench.sections(spec, trim, figs)
    if digital is not None:
        from blocks.digital import report as dig_report
        secs += dig_report.sections(spec, digital["details"])
    if m1 is not None:
        secs.append(("M1 budget (numpy model)", _m1_text(m1)))
    path = report.write(out, f"{TOP} sign-off (spine: the unary cell at the M1 size, drawn as a row tile)", verdicts, secs, steps, results)
    report.datasheet(out, spec, verdicts, _m1_predictions(m1))
    failed = [v for v in verdicts if v["kind"] in ("spine", "block", "model") and v["status"] != "met"
              and (conditions is None or v["status"] == "miss")]
    return {"rc": 1 if failed else 0, "report": path, "dc": dc, "mc": mc, "post": post, "trim": trim, "digital": digital,
            "figs": figs, "det": det, "layout": lay, "verdicts": verdicts, "steps": steps, "model": m1}


def trim_block(spec, out: Path, jobs, sch, lay, kit_dir, sigma, steps) -> dict:
    """The trim path (blocks/trim): its benches on the schematic row, its settling on the
    extracted row (the C view). A block that cannot run fails its rows with the reason."""
    from blocks.trim import bench as trim_bench
    pex = (lay.get("pex") or {}).get("spice")
    try:
        return trim_bench.run(spec, out, jobs, sch, pex, kit_dir, sigma, steps)
    except TOOL_ERRORS as e:
        why = f"trim block: {_one_line(e)}"
        return {"figures": {r.id: {"values": {"tt 27C": float("nan")}, "reasons": {"tt 27C": why}}
                            for r in spec.rows.values() if r.bench == "trim"}, "details": {}, "error": why}


def digital_block(spec, out: Path, jobs, steps) -> dict:
    """The digital block (blocks/digital): synthesis, gate-level check, timing at three
    corners, pin timing against ngspice, then the co-simulation of a calibration with the
    synthesised netlist (the RTL when synthesis failed). Each step fails its own rows."""
    from flow.figures import Figures
    from blocks.digital import cosim, synth
    F = Figures(spec)
    det = {}
    try:
        det["synth"] = synth.run(spec, out, steps, F, jobs=jobs)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["synth"] = {"error": f"digital synthesis: {_one_line(e)}"}
        synth._fail_all(F, synth.ROWS, list(spec.raw["digital"]["liberty"]), det["synth"]["error"])
    net = ((det["synth"] or {}).get("synth") or {}).get("netlist")
    try:
        det["cosim"] = cosim.run(spec, out / "cosim", steps, F, netlist="gate" if net else "rtl", source=net)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["cosim"] = {"error": f"digital co-simulation: {_one_line(e)}"}
        cosim.figures(spec, det["cosim"], F)
    return {"figures": F.figs, "details": det}


def _m1_predictions(m1: dict | None) -> dict:
    """The binding rows as the M1 model predicts them (worst corner and temperature)."""
    if not m1 or "error" in m1:
        return {}
    ev, d = m1["eval"], m1["design"]
    return {"inl": (max(e["inl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "dnl": (max(e["dnl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "trim_range": (min(r["ratio"] for r in m1["range"].values()), "window reach / sigma, worst"),
            "cmp_error": (3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5, "the budget's target"),
            "pw_leak": (max([m1["leak"]["model"]] + list(m1["leak"]["ngspice"].values())), "at the window top"),
            "area": (m1["area"]["trimmed_shared"]["total"] * 1e-6, "area model")}


def _m1_text(m1: dict) -> str:
    if "error" in m1:
        return m1["error"]
    d, a = m1["design"], m1["area"]
    return (f"Full report: `model/report.md` (the candidate search runs in `make model`). Chosen: unary "
            f"W = L = {d.unary[0]:g} um, binary {d.binary[0]:g} um, window 0 .. {d.vtop * 1e3:.1f} mV "
            f"(reference tap {d.ref_tap}), comparator 3 sigma "
            f"{3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5:.3f} LSB. Matrix plus trim "
            f"{a['trimmed_shared']['total']:.0f} um2 against {a['untrimmed']['total']:.0f} um2 untrimmed at "
            f"W = L = {m1['intrinsic']:.2f} um: ratio {a['ratio']:.2f} at 8 bits, "
            f"{m1['ten_bit']['area']['ratio']:.2f} at 10 bits.")


def m1_model(spec, out: Path, steps) -> dict:
    """The M1 budget (flow/budget.py) at the spec's die count, without the candidate search
    (make model runs that): its own report in out/model, its rows in this job's table. A
    model that cannot run (a missing table, a size it has no row for) fails its rows with
    the one-line reason."""
    from flow import budget, calmodel
    with steps.step("M1 budget model (numpy, no search)"):
        try:
            res = budget.run(spec, out / "model", jobs=1, do_search=False)
        except (calmodel.CharError, kit.KitMissing, ValueError) as e:
            why = f"M1 model: {_one_line(e)}"
            return {"figures": {r.id: {"values": {"tt 27C": float("nan")}, "reasons": {"tt 27C": why}}
                                for r in spec.rows.values() if r.bench == "model"}, "error": why}
    res["figures"] = budget.figures(spec, res)
    return res


def _layout_results(lay: dict) -> dict:
    out = {"errors": lay.get("errors", {}), "gds": lay.get("gds"), "drc_magic_msgs": lay.get("drc_magic_msgs")}
    if lay.get("kdrc"):
        out["kdrc_by_rule"] = lay["kdrc"]["by_rule"]
    if lay.get("lvs"):
        out["lvs"] = {k: lay["lvs"].get(k) for k in ("match", "errors", "count", "tolerance")}
    if lay.get("ring"):
        out["ring"] = lay["ring"]
    if lay.get("post_ext"):
        out["post_ext"] = {k: lay["post_ext"].get(k) for k in ("spice", "shorted", "ports", "mode")}
    return out


def sections(spec, det, lay, verdicts, figs) -> list[tuple[str, str]]:
    s = []
    fails = [f"- {v['id']}: {v['reason']}" for v in verdicts if v.get("reason")]
    if fails:
        s.append(("Figures that could not be computed", "\n".join(fails)))
    win = det["window"]
    taps, ref = win["taps"], win["ref_tap"]
    rep = bench.replica(spec)
    sys_l = ["| condition | cell currents at the reference tap, uA | worst error vs 16 I_LSB |", "|---|---|---|"]
    for cond, f in det["trim"].items():
        i0 = ", ".join(f"{c['i0'] * 1e6:.3f}" for c in f["cells"])
        sys_l.append(f"| {cond} | {i0} |"
                     f" {max(abs(c['nominal_err_pct']) for c in f['cells']):.3f} % |")
    s.append(("Window as realised", (
        f"Every p-well sits between VSS (tap 0) and {win['vmax'] * 1e3:.1f} mV (the top of a ladder divided "
        f"from VDD): {len(taps)} taps at even steps of cell current (tt 27 C; the ladder's resistor ratios "
        f"fix the voltages, so other corners see uneven steps). Taps, mV: "
        + ", ".join(f"{v * 1e3:.2f}" for v in taps) + ".\n\n"
        f"Reference: the bias replica ({rep['units']} units under {rep['cascodes']} cascodes at VCAS, fed "
        f"{rep['i'] * 1e6:.0f} uA, its gate from the cascodes' drain) has its p-well on tap {ref} "
        f"({win['vref'] * 1e3:.2f} mV), so a cell is nominal there and trims both ways. The cascoded diode "
        "holds the replica's units at the cells' VDS: the mirror's VDS error (30.3 uA against 32 uA with a "
        "plain diode at W = L = 1 um) is designed out. What remains is the cascodes' own drain-voltage "
        "difference (VBIAS against VOUT):\n\n" + "\n".join(sys_l))))
    lines = ["| condition | cell | I(vref) uA | tap 0 | tap 15 | smallest step % | largest step % |"
             " d ln I/d Vb at vref, 1/V | reach margin % |", "|---|---|---|---|---|---|---|---|---|"]
    for view in ("trim", "post"):
        for cond, f in det[view].items():
            for k, c in enumerate(f["cells"]):
                lines.append(f"| {cond} | {k} | {c['i0'] * 1e6:.3f} | {c['ratio'][0]:.4f} | {c['ratio'][-1]:.4f} |"
                             f" {c['step_min'] * 100:.3f} | {max(c['steps']) * 100:.3f} | {c['sens']:.3f} |"
                             f" {c['reach_pct']:.2f} |")
    step = det.get("step_min")
    s.append(("Trim curves at the taps, I(tap)/I(vref)",
              "\n".join(lines) + "\n\n" +
              (f"Smallest trim step (schematic, every condition and cell): {step * 100:.3f} % of a cell; "
               f"half of it {step * 50:.3f} %, a tenth {step * 10:.3f} %."
               if step else "Smallest trim step: not measured (no schematic trim curve).")))
    pts = []
    for cond in det["trim"]:
        m = det["model"].get(cond, {})
        if "pred" in m:
            pts.append((cond, m["pred"], det["trim"][cond], det["post"].get(f"{cond} post")))
    if pts:
        cond, pred, f, fp = next((p for p in pts if p[0] == "tt 27C"), pts[0])
        pl = [f"{cond}, every tap: ngspice (each cell, schematic / extracted) against the model.", "",
              "| tap | Vb mV | model | " + " | ".join(f"cell {k}" for k in range(len(f["cells"])))
              + (" | " + " | ".join(f"cell {k} post" for k in range(len(fp["cells"]))) if fp else "") + " |",
              "|" + "---|" * (3 + len(f["cells"]) + (len(fp["cells"]) if fp else 0))]
        for t, v in enumerate(taps):
            pl.append(f"| {t} | {v * 1e3:.2f} | {pred[t]:.5f} | " + " | ".join(f"{c['ratio'][t]:.5f}" for c in f["cells"])
                      + (" | " + " | ".join(f"{c['ratio'][t]:.5f}" for c in fp["cells"]) if fp else "") + " |")
        s.append(("Trim sweep point by point against the model", "\n".join(pl)))
    leak = [f"| {cond} | {max(c['leak_fwd'] for c in f['cells']):.3e} | "
            f"{report.fmt(det['model'].get(cond, {}).get('leak'))} |"
            for view in ("trim", "post") for cond, f in det[view].items() if " 85C" in cond]
    s.append(("Leakage at the window's forward end",
              f"Body current of a cell at {win['vmax'] * 1e3:.1f} mV, 85 C (S/D junctions of its units and its "
              "p-well/DNW junction).\n\n| condition | ngspice, A | model, A |\n|---|---|---|\n" + "\n".join(leak)))
    mcl = ["| condition | cells | sigma(dI/I) | model | worst MC cell's trim range (min side) | range / sigma |",
           "|---|---|---|---|---|---|"]
    for cond, m in det["mc"].items():
        mcl.append(f"| {cond} | {m['n']} | {m['sigma'] * 100:.3f} % | {m.get('model_sigma', float('nan')) * 100:.3f} % |"
                   f" {m['range_min'] * 100:.2f} % | {m['range_min'] / m['sigma']:.2f} |")
    s.append((f"Monte Carlo ({spec.mc['count']} row instances x {spec.cells()} cells, seed {spec.mc['seed']})",
              "\n".join(mcl)))
    ml = ["| condition | trim curve: worst error / deviation, schematic | extracted |", "|---|---|---|"]
    for cond in det["trim"]:
        ml.append(f"| {cond} | {report.fmt(det['model'].get(cond, {}).get('err'))} |"
                  f" {report.fmt(det['model'].get(f'{cond} post', {}).get('err'))} |")
    s.append(("numpy model (M1) against ngspice", "\n".join(ml)))
    pl = ["Extracted / schematic cell current over the window: the part common to the row (each unit's "
          "source contacts: a replica drawn from the same unit carries it too) and the worst cell against "
          "the other cells' mean (post_layout_err); the reach margin to 16 I_LSB of the drawn cells with the "
          "bench's undrawn replica; the body current ratio at the forward end (85 C).", "",
          "| condition | common shift, worst % | cell to cell, worst % | reach margin % | body current ratio |",
          "|---|---|---|---|---|"]
    leak = figs["post_leak_ratio"]["values"]
    for cond, f in det["post"].items():
        pl.append(f"| {cond} | {report.fmt(f.get('common_pct'))} | {report.fmt(f.get('spread_pct'))} |"
                  f" {min(c['reach_pct'] for c in f['cells']):.2f} | {report.fmt(leak.get(cond))} |")
    s.append(("Post-layout (RC extraction) against the schematic", "\n".join(pl)))
    s.append(("Tile", _tile_text(spec, lay)))
    s.append(("Layout sign-off", _layout_text(spec, lay)))
    return s


def _tile_text(spec, lay) -> str:
    """The drawn row, read from its GDS (outline and isolated p-wells, by the ring check),
    against the generator's own figures and the area model the M1 budget used."""
    from flow import area
    info = (lay.get("built") or {}).get("info")
    ring = lay.get("ring")
    if not info or not ring:
        return "not measured: " + (lay.get("errors", {}).get("built") or lay.get("errors", {}).get("ring")
                                   or "no layout")
    u, n = spec.design["unit"], spec.cells()
    m = area.row_tile(float(u["w"]), float(u["l"]), n, int(u["count"]), int(u["rows"]))
    mx = area.unary_matrix(float(u["w"]), float(u["l"]), cells=15, units=int(u["count"]), dnw="shared",
                           rows=int(u["rows"]))
    bb = ring["bbox"]
    w, h = bb[2] - bb[0], bb[3] - bb[1]
    xs = sorted(wl["bbox"][0] for wl in ring["wells"])
    pitch = [round(b - a, 3) for a, b in zip(xs, xs[1:])]
    pw = ring["wells"][0] if ring["wells"] else {"area": float("nan"), "perimeter": float("nan")}
    gate = n * int(u["count"]) * float(u["w"]) * float(u["l"])
    rows = [("cell pitch, um", pitch[0] if pitch and len(set(pitch)) == 1 else pitch, m["dims"]["pitch"]),
            ("tile width, um", round(w, 3), round(m["dims"]["w"], 3)),
            ("tile height, um", round(h, 3), round(m["dims"]["h"], 3)),
            ("tile area, um2", round(w * h, 1), round(m["total"], 1)),
            ("area per cell, um2", round(w * h / n, 1), round(m["total"] / n, 1)),
            ("isolated p-well per cell, um2 (perimeter um)", f"{pw['area']} ({pw['perimeter']})",
             f"{spec.value('pwell', 'area')} ({spec.value('pwell', 'perim')}) spec"),
            ("overhead: tile - gate area, um2", round(w * h - gate, 1), round(m["total"] - m["gate"], 1))]
    t = ["| quantity | drawn (GDS) | area model |", "|---|---|---|"] + [f"| {a} | {b} | {c} |" for a, b, c in rows]
    brk = ", ".join(f"{k} {m[k]:.0f}" for k in ("gate", "array", "wells", "cascode_switch", "routing"))
    return (f"{n} cells in one deep n-well ({len(ring['wells'])} isolated p-wells, {len(ring['rings'])} n-well "
            f"ring), split by n-well strips of {info['strip_w']} um (nwell.1, the kit minimum).\n\n" + "\n".join(t)
            + "\n\nThe GDS outline is the implants' (psdm/nsdm, which Magic draws 0.125 um beyond the outer"
            " taps); the model's is the drawn layers'."
            + f" Area model breakdown of the tile, um2: {brk}. Each added cell costs "
            f"{info['incr_area_per_cell_um2']} um2 (pitch x height); the budget's 15-cell matrix (with its "
            f"body-routing channel) is {mx['total']:.0f} um2, {mx['total'] / 15:.0f} um2 per cell.")


def _layout_text(spec, lay) -> str:
    err = lay.get("errors", {})
    lines = []
    f = lay["figures"]
    lines.append(f"- Magic drc(full): {f.get('drc_magic')} errors " + "; ".join(lay.get("drc_magic_msgs") or []))
    kl = lay.get("kdrc")
    lines.append(f"- KLayout sky130A_mr.drc (feol, beol): " +
                 (f"{kl['count']} items {kl['by_rule'] or ''}" if kl else err.get("kdrc", "not run")))
    lv = lay.get("lvs")
    if lv:
        lines.append(f"- Netgen LVS (W/L tolerance {lv.get('tolerance', spec.lvs_tolerance()):g} relative, "
                     f"parallel units merged only within it, counts exact): {'match' if lv['match'] else 'MISMATCH'}, "
                     f"{lv['count']} errors " + "; ".join(lv["errors"][:5]))
    else:
        lines.append(f"- Netgen LVS: {err.get('lvs', 'not run')}")
    ring = lay.get("ring")
    if ring:
        lines.append(f"- isolated p-well ring check (geometry and connectivity): {ring['count']} violations "
                     + "; ".join(ring["violations"][:5]))
        for i, w in enumerate(ring.get("wells", [])):
            lines.append(f"  - pwell#{i}: area {w['area']} um2, closed {w['closed']}, p-tap {w['ptap']}, "
                         f"bodies {', '.join(w['bodies']) or 'none'}")
    else:
        lines.append(f"- ring check: {err.get('ring', 'not run')}")
    ext = lay.get("post_ext")
    if ext:
        lines.append(f"- extracted ({ext['mode']}) ports: {', '.join(ext.get('ports', []))}; "
                     f"shorted: {'; '.join(ext.get('shorted', [])) or 'none'}")
    else:
        lines.append(f"- extraction: {err.get('post_ext', 'not run')}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "signoff"))
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 2))
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    try:
        res = run(Path(a.out), a.jobs, a.spec)
        rc, path = res["rc"], res["report"]
    except (speclib.SpecError, kit.KitMissing) as e:
        print(f"signoff: {e}", file=sys.stderr)
        return 2
    print(Path(path).read_text())
    print(gates.format_unmet(speclib.load(a.spec), gates.load_unmet()))
    return rc


if __name__ == "__main__":
    sys.exit(main())
