"""The matrix block's run: netlists, benches, model, figures and its report sections."""
from __future__ import annotations

from pathlib import Path

from blocks.trim import netlist as trim_netlist
from blocks.unary_cell import bench as cell_bench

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
    with steps.step("matrix: DC bench (every condition, the 256 codes at tt 27 C)"):
        dc = bench.run_dc(spec, nl, out / "dc", dc_c, workers=jobs)
    path = {}
    if path_c:
        with steps.step("matrix: the real trim path at the reference code"):
            tn = trim_netlist.write_trim(spec, cell_bench.window(spec), out / "sch" / "dactrim_trim.spice")
            path = bench.run_dc(spec, nl, out / "path", path_c, workers=jobs, sweep_at=(), path=tn, name="path")
    mc = {}
    mc_c = spec.conditions(["mat_inl_model"])
    if mc_count != 0:
        n = int(mc_count or spec.raw["matrix"]["mc"]["count"])
        with steps.step(f"matrix: Monte Carlo ({n} dies, 256 codes each)"):
            mc = {c: bench.run_mc(spec, nl, out / "mc", count=n, workers=jobs, corner=c[0], temp=c[1]) for c in mc_c}
    with steps.step("matrix: model and figures"):
        pred = model.predict(spec, dc_c, kit_dir)
        if mc:
            pred["untrimmed"] = model.untrimmed(spec, kit_dir=kit_dir)
        figs, det = figures.figures(spec, dc, mc, path, pred)
    return {"figures": figs, "details": det, "netlist": nl, "dc": dc, "mc": mc, "path": path}


def sections(spec, res) -> list:
    det = res["details"]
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
        import numpy as np
        out.append((f"Untrimmed transfer over {d['dies']} Monte Carlo dies ({k})",
                    f"max |INL| mean {np.mean(d['inl']):.3f} LSB (model {d['model_inl_mean']:.3f}; model 5/50/95 % "
                    f"{', '.join('%.2f' % x for x in d['model_inl_p'])}), max |DNL| mean {np.mean(d['dnl']):.3f} LSB "
                    f"(model {d['model_dnl_mean']:.3f}); die by die, numpy transfer of the measured elements against "
                    f"ngspice's 256 codes: worst {d['die_err']:.2e} LSB."))
    for k, d in det["path"].items():
        out.append((f"The real trim path at the reference code ({k})",
                    f"worst cell {max(d['err_pct']):.4f} % from the ideal tap; full scale {d['fs'] * 1e6:.3f} uA "
                    f"(ideal taps {d['fs_ideal'] * 1e6:.3f} uA)."))
    return out
