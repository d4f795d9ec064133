"""The spine's sign-off steps (the unary cell at the M1 size, drawn as a row tile): the
layout chain (Magic layout, Magic and KLayout DRC, Netgen LVS at the spec's W/L tolerance,
the isolated-p-well ring check, R and C extraction) and the spine's report sections. The
block's run (block.py) calls them beside its benches.

A step that fails leaves its rows NaN with a one-line reason; nothing here raises for a
broken design.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from flow import netlist, report
from flow.figures import TOOL_ERRORS, greatest, least, one_line

from . import bench, layout

TOP = netlist.ROW
# the post-layout netlist: flat, with parasitic R and C (Magic extresist)
POST_MODE = "rc"


def layout_chain(spec, out: Path, steps: report.Steps) -> dict:
    """Layout, DRC x2, LVS, ring check and extraction. Returns figures (a number or
    {'error': why} per layout row) and the raw results; a failed step never raises."""
    from flow import kdrc, magic, ringcheck

    lay = out / "layout"
    if lay.exists():
        shutil.rmtree(lay)   # Magic's `load` would reopen and paint over an old .mag
    res = {"figures": {}, "errors": {}}

    def step(name, key, fn):
        with steps.step(name):
            try:
                res[key] = fn()
            except TOOL_ERRORS as e:
                res["errors"][key] = f"{name}: {one_line(e)}"
                res[key] = None
        return res[key]

    built = step("layout (Magic)", "built", lambda: layout.build(spec, lay))
    if built is None:
        why = res["errors"]["built"]
        res["figures"] = {k: {"error": why} for k in ("drc_magic", "drc_klayout", "lvs", "pwell_ring")}
        return res
    res["gds"] = str(built["gds"])
    drc = step("DRC Magic drc(full)", "drc", lambda: magic.drc(lay, TOP))
    kl = step("DRC KLayout sky130A_mr", "kdrc", lambda: kdrc.run(built["gds"], TOP, out / "kdrc"))

    lv = step("LVS (Magic extract + Netgen)", "lvs",
              lambda: lvs_step(spec, lay, netlist.write_row(spec, out / "lvs" / f"{TOP}.spice"), out / "lvs"))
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


def lvs_step(spec, lay: Path, sch: Path, out: Path) -> dict:
    """LVS of the row drawn in `lay`: Magic's LVS extraction, then Netgen with the kit's
    setup and the spec's W/L tolerance against the reference netlist `sch`, and the top
    cells' port order (flow/netgen.py). The chain hands it the rendered reference; the
    port-swap case hands it damaged copies of that reference."""
    from flow import magic, netgen
    ext = magic.extract(lay, TOP, "lvs")
    r = netgen.lvs(ext["spice"], TOP, sch, TOP, out, tolerance=spec.lvs_tolerance())
    r["ext"] = ext
    return r


def layout_results(lay: dict) -> dict:
    out = {"errors": lay.get("errors", {}), "gds": lay.get("gds"), "drc_magic_msgs": lay.get("drc_magic_msgs")}
    if lay.get("kdrc"):
        out["kdrc_by_rule"] = lay["kdrc"]["by_rule"]
        out["kdrc_sections"] = lay["kdrc"]["sections"]
    if lay.get("lvs"):
        out["lvs"] = {k: lay["lvs"].get(k) for k in ("match", "errors", "count", "tolerance")}
    if lay.get("ring"):
        out["ring"] = lay["ring"]
    if lay.get("post_ext"):
        out["post_ext"] = {k: lay["post_ext"].get(k) for k in ("spice", "shorted", "ports", "mode")}
    return out


def sections(spec, det, lay, figs) -> list[tuple[str, str]]:
    s = []
    win = det["window"]
    taps, ref = win["taps"], win["ref_tap"]
    rep = bench.replica(spec)
    sys_l = ["| condition | cell currents at the reference tap, uA | worst error vs 16 I_LSB |", "|---|---|---|"]
    for cond, f in det["trim"].items():
        i0 = ", ".join(f"{c['i0'] * 1e6:.3f}" for c in f["cells"])
        sys_l.append(f"| {cond} | {i0} |"
                     f" {greatest(abs(c['nominal_err_pct']) for c in f['cells']):.3f} % |")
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
                             f" {c['step_min'] * 100:.3f} | {greatest(c['steps']) * 100:.3f} | {c['sens']:.3f} |"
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
    leak = [f"| {cond} | {greatest(c['leak_fwd'] for c in f['cells']):.3e} | "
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
    # the seed each deck drew with, as ngspice reported it (row cell_mc_seed), not the spec's
    got = ", ".join(f"{c} {s}" for c, s in (det.get("mc_seed") or {}).items()) or "-"
    s.append((f"Monte Carlo ({spec.mc['count']} row instances x {spec.cells()} cells, seed {spec.mc['seed']})",
              "\n".join(mcl) + f"\n\nSeed ngspice reported drawing with, per deck: {got}."))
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
                  f" {least(c['reach_pct'] for c in f['cells']):.2f} | {report.fmt(leak.get(cond))} |")
    s.append(("Post-layout (RC extraction) against the schematic", "\n".join(pl)))
    s.append(("Tile", _tile_text(spec, lay)))
    s.append(("Layout sign-off", _layout_text(spec, lay)))
    return s


def _tile_text(spec, lay) -> str:
    """The drawn row, read from its GDS (outline and isolated p-wells, by the ring check),
    against the generator's own figures and the area model the M1 budget used."""
    from dacmodel import area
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
    # the sections are the runner's reading of the report (flow/kdrc.py), not the variables passed
    lines.append(f"- KLayout sky130A_mr.drc, deck sections run (read from its report): " +
                 (f"{', '.join(kl['sections'])} ({len(kl['categories'])} rule categories): "
                  f"{kl['count']} items {kl['by_rule'] or ''}" if kl else err.get("kdrc", "not run")))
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
