"""The spine through the block interface (flow/blockapi.py): the unary cell's row tile at
the M1 size. Schematic DC and Monte Carlo benches, the layout chain (Magic, DRC x2, LVS,
ring check, R and C extraction) beside them, the post-layout DC bench on the RC view, the
M1 cell model against all of it."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

from flow import netlist
from flow.blockapi import Context, Result
from flow.figures import TOOL_ERRORS, one_line

from . import bench, signoff

NAME = "unary_cell"
TITLE = f"the unary cell row tile ({netlist.ROW})"
BENCHES = ("dc", "mc", "post_layout", "layout")
NEEDS: dict = {}
BESIDE = False
SHORT = True
TOOLS = ("ngspice", "magic", "netgen", "klayout")   # checked before any output is touched


def _only(grid, conditions):
    return [c for c in grid if conditions is None or c in conditions]


def run(ctx: Context) -> Result:
    spec, out, steps, conditions = ctx.spec, ctx.out, ctx.steps, ctx.conditions
    sch = netlist.write_row(spec, out / "sch" / f"{signoff.TOP}.spice")
    workers = max(1, ctx.jobs)
    # the layout chain (single-threaded tools, ~10 s) runs beside the schematic benches
    with ThreadPoolExecutor(max_workers=1) as ex:
        lay_f = ex.submit(signoff.layout_chain, spec, out, steps)
        with steps.step("DC benches (schematic)"):
            dc = bench.run_dc(spec, sch, out / "dc", conditions=_only(spec.grid("dc"), conditions),
                              workers=workers)
        with steps.step("Monte Carlo (schematic)"):
            mc = bench.run_mc(spec, sch, out / "mc", conditions=_only(spec.grid("mc"), conditions),
                              workers=workers)
        lay = lay_f.result()
    grid_post = _only(spec.grid("post_layout"), conditions)
    with steps.step("post-layout DC bench (RC)"):
        ext = lay.get("post_ext")
        if ext is None:
            why = lay["errors"].get("post_ext") or lay["errors"].get("built") or "no extracted netlist"
            post = {c: {"error": f"no extracted netlist: {why}"} for c in grid_post}
        else:
            try:
                post = bench.run_dc(spec, ext["spice"], out / "post", conditions=grid_post, workers=workers,
                                    tie_sub=bench.sub_merged(ext["shorted"]))
            except TOOL_ERRORS as e:   # an extracted netlist the bench cannot even read
                post = {c: {"error": f"post-layout bench: {one_line(e)}"} for c in grid_post}
    with steps.step("numpy model and figures"):
        figs, det = bench.figures(spec, dc, mc, post=post, kit_dir=ctx.kit_dir, layout=lay["figures"])
    ran = {name: {bench.cond_key(*k): v.get("ran") for k, v in res.items()}
           for name, res in (("dc", dc), ("mc", mc), ("post", post))}
    return Result(
        figures=figs, out=out,
        details={"dc": dc, "mc": mc, "post": post, "det": det, "layout": lay, "sch": sch},
        sections=signoff.sections(spec, det, lay, figs),
        provides={"row_schematic": sch, "row_pex": (lay.get("pex") or {}).get("spice"),
                  "mc_sigma": {c: m["sigma"] for c, m in det["mc"].items()}},
        results={"details": det, "layout": signoff.layout_results(lay), "ran": ran})
