"""The full 4+4 matrix through the block interface (flow/blockapi.py): the 15 unary cells, the
binary segment, the calibration unit and the bias (blocks/refbias) at transistor level. Full
scale, the lines' error, headroom, the window check, steering and supply at every condition;
the untrimmed 256-code transfer at tt 27 C and over a fixed-seed Monte Carlo against the M1
model's distribution and, die by die, against the model's transfer of that die's measured
element currents; once through the real trim path (blocks/trim's ladder and muxes)."""
from __future__ import annotations

from flow.blockapi import Context, Result, failed
from flow.figures import TOOL_ERRORS, one_line

from . import report
from . import run as runner

NAME = "matrix"
TITLE = "the full 4+4 matrix: unary cells, binary segment, calibration unit, bias"
BENCHES = ("matrix",)
NEEDS: dict = {}
BESIDE = False
SHORT = False


def run(ctx: Context) -> Result:
    try:
        res = runner.run(ctx.spec, ctx.out, ctx.jobs, ctx.kit_dir, ctx.steps)
    except TOOL_ERRORS as e:
        return failed(ctx.spec, BENCHES, f"matrix block: {one_line(e)}", ctx.out)
    return Result(figures=res["figures"], details=res, out=ctx.out, sections=report.sections(ctx.spec, res),
                  provides={"matrix_netlist": res["netlist"]}, results={"details": res["details"]})
