"""The matrix block's run: netlists, benches, model, figures and its report sections."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from blocks.trim import netlist as trim_netlist
from blocks.unary_cell import bench as cell_bench
from dacmodel import calmodel
from flow import plot

from . import bench, figures, model, netlist


def run(spec, out: Path, jobs: int, kit_dir: str, steps, conditions=None, mc_count=None, faults=None,
        path_at=None) -> dict:
    """conditions: the DC bench's (None: the rows'); mc_count: dies (None: matrix.mc.count, 0:
    none); faults: netlist faults (tests: unit_w_scale, device_scale); path_at: conditions of
    the real-path deck (None: mat_path_err's)."""
    out = Path(out)
    nl = netlist.write(spec, out / "sch" / f"{netlist.CELL}.spice", **(faults or {}))
    grid = spec.grid("matrix", kinds=("block", "stretch"))
    dc_c = [c for c in grid if conditions is None or c in conditions]
    path_c = spec.conditions(["mat_path_err"]) if path_at is None else list(path_at)
    path_c = [c for c in path_c if c in dc_c]
    # one pool for every deck, the longest first (Monte Carlo, the real path, then the DC decks):
    # groups of (name, decks, finish: the group's read decks -> its result)
    groups = []
    mc_c = spec.conditions(["mat_inl_model"])
    n = int(mc_count or spec.raw["matrix"]["mc"]["count"]) if mc_count != 0 else 0
    for c in mc_c if n else ():
        decks, combine = bench.plan_mc(spec, nl, out / "mc", count=n, corner=c[0], temp=c[1])
        groups.append((("mc", c), decks, combine))
    if path_c:
        tn = trim_netlist.write_trim(spec, cell_bench.window(spec), out / "sch" / "dactrim_trim.spice")
        groups.append(("path", bench.plan_dc(spec, nl, out / "path", path_c, sweep_at=(), path=tn, name="path"),
                       lambda got: dict(zip(path_c, got))))
    groups.append(("dc", bench.plan_dc(spec, nl, out / "dc", dc_c), lambda got: dict(zip(dc_c, got))))
    what = f"{n} Monte Carlo dies (256 codes each), " if n else ""
    with steps.step(f"matrix: {what}the real trim path, the DC bench at {len(dc_c)} conditions"):
        got = iter(bench.run_planned([d for _, decks, _ in groups for d in decks], jobs))
        res = {name: finish([next(got) for _ in decks]) for name, decks, finish in groups}
    dc, path = res["dc"], res.get("path", {})
    mc = {c: res[("mc", c)] for c in mc_c if ("mc", c) in res}
    with steps.step("matrix: model and figures"):
        pred = model.predict(spec, dc_c, kit_dir)
        if mc:
            pred["untrimmed"] = model.untrimmed(spec, kit_dir=kit_dir)
        figs, det = figures.figures(spec, dc, mc, path, pred)
        det["plots"] = plots(det, mc, pred, out)
    return {"figures": figs, "details": det, "netlist": nl, "dc": dc, "mc": mc, "path": path}


def plots(det: dict, mc: dict, pred: dict, out: Path) -> dict:
    """The pictures the report shows: INL over the codes of the Monte Carlo dies and the
    nominal matrix; the dies' max |INL| and |DNL| against the model's distribution."""
    got = {}
    runs = [r for r in mc.values() if "tr" in r]
    nom = [d for d in det["nominal"].values() if "tr" in d]
    if runs or nom:
        series = []
        if runs:
            inl, _ = calmodel.inl_dnl(runs[0]["tr"])
            codes = list(range(inl.shape[1]))
            series += [("Monte Carlo dies" if i == 0 else "", codes, list(x), "#9ab", 0.6) for i, x in enumerate(inl)]
        if nom:
            inl, _ = calmodel.inl_dnl(np.asarray(nom[0]["tr"])[None, :])
            series.append(("nominal", list(range(inl.shape[1])), list(inl[0]), "#c22", 1.5))
        got["inl_codes"] = plot.lines(out / "inl_codes.svg", series, "Untrimmed INL, tt 27 C", "code", "INL (LSB)")
    mo = pred.get("untrimmed")
    if runs and mo is not None:
        series = []
        inl, dnl = calmodel.inl_dnl(runs[0]["tr"])
        dies = {"inl": np.abs(inl).max(axis=1), "dnl": np.abs(dnl).max(axis=1)}
        for name, key, colour in (("INL", "inl", "#27a"), ("DNL", "dnl", "#a72")):
            vals = dies[key]
            series.append((f"max |{name}|, model", *plot.cdf(mo[key]), colour, 1.5))
            series.append((f"max |{name}|, {len(vals)} dies", *plot.cdf(vals), colour, 0.8))
        got["untrimmed_cdf"] = plot.lines(out / "untrimmed_cdf.svg", series, "Untrimmed max |INL|, |DNL|: dies against the M1 model",
                                          "LSB", "fraction of dies")
    return {k: str(v) for k, v in got.items()}


def sections(spec, res) -> list:
    det = res["details"]
    pics = " ".join(f"![{k}]({Path(v).parent.name}/{Path(v).name})" for k, v in det.get("plots", {}).items())
    rows = ["| condition | full scale | error | lines' error | least VDS - VDSAT | cells' VDS (model) | supply | outside window |",
            "|---|---|---|---|---|---|---|---|"]
    for k, d in det["nominal"].items():
        rows.append(f"| {k} | {d['fs'] * 1e6:.2f} uA | {d['fs_err_pct']:+.3f} % | {d['line_err_pct']:+.3f} % | "
                    f"{d['headroom'] * 1e3:.0f} mV ({d['headroom_at']}) | {d['ns']:.3f} V ({d['ns_model']:.3f}) | "
                    f"{d['supply'] * 1e6:.1f} uA | {d['window_out'] or 'none'} |")
    out = [("Full scale, lines, headroom (nominal devices)", "\n".join(rows))]
    nom = [d for d in det["nominal"].values() if "inl_nom" in d]
    if nom:
        d = nom[0]
        out.append(("Untrimmed transfer, nominal (tt 27 C)",
                    f"max |INL| {d['inl_nom']:.4f} LSB (model's transfer of the element currents "
                    f"{d['inl_nom_model']:.4f}), max |DNL| {d['dnl_nom']:.4f} LSB."))
    for k, d in det["mc"].items():
        out.append((f"Untrimmed transfer over {d['dies']} Monte Carlo dies ({k})",
                    f"max |INL| mean {np.mean(d['inl']):.3f} LSB (model {d['model_inl_mean']:.3f}; model 5/50/95 % "
                    f"{', '.join('%.2f' % x for x in d['model_inl_p'])}), max |DNL| mean {np.mean(d['dnl']):.3f} LSB "
                    f"(model {d['model_dnl_mean']:.3f}); die by die, numpy transfer of the measured elements against "
                    f"ngspice's 256 codes: worst {d['die_err']:.2e} LSB."))
    if pics:
        out.append(("Pictures", pics))
    for k, d in det["path"].items():
        out.append((f"The real trim path at the reference code ({k})",
                    f"worst cell {max(d['err_pct']):.4f} % from the ideal tap; full scale {d['fs'] * 1e6:.3f} uA "
                    f"(ideal taps {d['fs_ideal'] * 1e6:.3f} uA)."))
    return out
