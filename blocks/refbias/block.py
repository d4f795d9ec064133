"""The reference/calibration unit and cascode bias through the block interface
(flow/blockapi.py): the gate lines and the cascode bias at every condition and over a
fixed-seed Monte Carlo, the calibration unit's current, the supply, each against the block's
numpy model (model.py). The matrix (blocks/matrix) takes its netlist."""
from __future__ import annotations

from flow.blockapi import Context, Result, failed
from flow.figures import TOOL_ERRORS, one_line

from . import bench, report

NAME = "refbias"
TITLE = "the reference/calibration unit and cascode bias"
BENCHES = bench.BENCHES
NEEDS: dict = {}
BESIDE = False
SHORT = False


def run(ctx: Context) -> Result:
    try:
        res = bench.run(ctx.spec, ctx.out, ctx.jobs, ctx.kit_dir, ctx.steps)
    except TOOL_ERRORS as e:
        return failed(ctx.spec, BENCHES, f"refbias block: {one_line(e)}", ctx.out)
    return Result(figures=res["figures"], details=res, out=ctx.out, sections=report.sections(ctx.spec, res),
                  provides={"refbias_netlist": res["netlist"]}, results={"details": res["details"]})
