"""The trim path through the block interface (flow/blockapi.py): the ladder and the mux on
their own, every code into the spine row's cells (its schematic), the settling on the
extracted row (its C view), row 3 against the spine's Monte Carlo sigma."""
from __future__ import annotations

from flow.blockapi import Context, Result, failed
from flow.figures import TOOL_ERRORS, one_line

from . import bench

NAME = "trim"
TITLE = "the trim path: res_xhigh_po ladder and 16:1 mux per cell"
BENCHES = ("trim",)
NEEDS = {"row_schematic": "unary_cell", "row_pex": "unary_cell", "mc_sigma": "unary_cell"}
BESIDE = False
SHORT = False


def run(ctx: Context) -> Result:
    i = ctx.inputs
    try:
        res = bench.run(ctx.spec, ctx.out, ctx.jobs, i["row_schematic"], i["row_pex"], ctx.kit_dir,
                        i["mc_sigma"], ctx.steps)
    except TOOL_ERRORS as e:
        return failed(ctx.spec, BENCHES, f"trim block: {one_line(e)}", ctx.out)
    return Result(figures=res["figures"], details=res, out=ctx.out,
                  sections=bench.sections(ctx.spec, res, res["figures"]),
                  results={"details": res["details"]})
