"""The digital block through the block interface (flow/blockapi.py): synthesis, the gate
netlist against the RTL, timing at three corners, pin timing against ngspice, then the
co-simulation of a calibration with the synthesised netlist (the RTL when synthesis
failed). Each step fails its own rows."""
from __future__ import annotations

from flow import kit
from flow.blockapi import Context, Result
from flow.figures import TOOL_ERRORS, Figures, one_line

from . import cosim, report, synth

NAME = "digital"
TITLE = "the digital block: calibration FSM, trim registers, decoder"
BENCHES = ("digital",)
NEEDS: dict = {}
BESIDE = False
SHORT = False


def run(ctx: Context) -> Result:
    spec, out, steps = ctx.spec, ctx.out, ctx.steps
    F = Figures(spec)
    det = {}
    try:
        det["synth"] = synth.run(spec, out, steps, F, jobs=ctx.jobs)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["synth"] = {"error": f"digital synthesis: {one_line(e)}"}
        synth._fail_all(F, synth.ROWS, list(spec.raw["digital"]["liberty"]), det["synth"]["error"])
    net = ((det["synth"] or {}).get("synth") or {}).get("netlist")
    try:
        det["cosim"] = cosim.run(spec, out / "cosim", steps, F, netlist="gate" if net else "rtl", source=net)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["cosim"] = {"error": f"digital co-simulation: {one_line(e)}"}
        cosim.figures(spec, det["cosim"], F)
    return Result(figures=F.figs, details={"figures": F.figs, "details": det}, out=out,
                  sections=report.sections(spec, det), results={"details": det})
