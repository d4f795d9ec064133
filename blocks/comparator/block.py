"""The calibration comparator through the block interface (flow/blockapi.py): .noise of the
front end, the decision threshold over a fixed-seed Monte Carlo with trnoise sized from it
(row 4 and the budget's target), the offset and the noise alone, the raw (one-phase) offset,
decision time and supply current, each against the block's numpy model (model.py)."""
from __future__ import annotations

from flow.blockapi import Context, Result, failed
from flow.figures import TOOL_ERRORS, one_line

from . import bench, report

NAME = "comparator"
TITLE = "the calibration comparator: switched-capacitor, two-phase offset cancellation"
BENCHES = ("comparator",)
NEEDS: dict = {}
BESIDE = False
SHORT = False


def run(ctx: Context) -> Result:
    try:
        res = bench.run(ctx.spec, ctx.out, ctx.jobs, ctx.kit_dir, ctx.steps)
    except TOOL_ERRORS as e:
        return failed(ctx.spec, BENCHES, f"comparator block: {one_line(e)}", ctx.out)
    return Result(figures=res["figures"], details=res, out=ctx.out, sections=report.sections(ctx.spec, res),
                  datasheet={"predicted": report.predicted(ctx.spec, res)},
                  results={"details": res["details"], "models": res["models"]})
