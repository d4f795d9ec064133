"""The matrix block's run: netlists, benches, model and figures (its report: report.py)."""
from __future__ import annotations

from pathlib import Path

from blocks.trim import netlist as trim_netlist
from blocks.unary_cell import bench as cell_bench
from . import bench, figures, model, netlist, report


def run(spec, out: Path, jobs: int, kit_dir: str, steps, conditions=None, mc_count=None, path_at=None) -> dict:
    """conditions: the DC bench's (None: the rows'); mc_count: dies (None: matrix.mc.count, 0:
    none); path_at: conditions of the real-path deck (None: mat_path_err's)."""
    out = Path(out)
    nl = netlist.write(spec, out / "sch" / f"{netlist.CELL}.spice")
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
        # the trim path's bench copies, one per temperature (bodies at the kit's TC)
        tn = trim_netlist.bench_copies(spec, cell_bench.window(spec), out / "sch", [t for _, t in path_c])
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
        det["plots"] = report.plots(det, mc, pred, out)
    return {"figures": figs, "details": det, "netlist": nl, "dc": dc, "mc": mc, "path": path}
