"""The M1 budget through the block interface (flow/blockapi.py): the numpy model of the
calibrated DAC (dacmodel/budget.py) at the spec's die count, without the candidate search
(`make model` runs that), its own report in out/, its rows in the main job's table, and the
binding rows as the model predicts them for the datasheet. A model that cannot run (a
missing table, a size it has no row for) fails its rows with the one-line reason."""
from __future__ import annotations

from dacmodel import budget, calmodel
from flow import kit
from flow.blockapi import Context, Result, failed
from flow.figures import greatest, least, one_line

NAME = "m1_budget"
TITLE = "the M1 budget (numpy model of the calibrated DAC)"
BENCHES = ("model",)
NEEDS: dict = {}
BESIDE = True     # numpy, one thread: runs beside the benches
SHORT = False


def run(ctx: Context) -> Result:
    with ctx.steps.step("M1 budget model (numpy, no search)"):
        try:
            res = budget.run(ctx.spec, ctx.out, jobs=1, do_search=False)
        except (calmodel.CharError, kit.KitMissing, ValueError) as e:
            return failed(ctx.spec, BENCHES, f"M1 model: {one_line(e)}", ctx.out)
    res["figures"] = budget.figures(ctx.spec, res)
    return Result(figures=res["figures"], details=res, out=ctx.out,
                  sections=[("M1 budget (numpy model)", text(res))],
                  datasheet={"predicted": predictions(res)})


def predictions(m1: dict) -> dict:
    """The binding rows as the M1 model predicts them (worst corner and temperature)."""
    ev, d = m1["eval"], m1["design"]
    return {"inl": (greatest(e["inl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "dnl": (greatest(e["dnl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "trim_range": (least(r["ratio"] for r in m1["range"].values()), "window reach / sigma, worst"),
            "cmp_error": (3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5, "the budget's target"),
            "pw_leak": (greatest([m1["leak"]["model"]] + list(m1["leak"]["ngspice"].values())), "at the window top"),
            "area": (m1["area"]["trimmed_shared"]["total"] * 1e-6, "area model")}


def text(m1: dict) -> str:
    d, a = m1["design"], m1["area"]
    return (f"Full report: `{NAME}/report.md` (the candidate search runs in `make model`). Chosen: unary "
            f"W = L = {d.unary[0]:g} um, binary {d.binary[0]:g} um, window 0 .. {d.vtop * 1e3:.1f} mV "
            f"(reference tap {d.ref_tap}), comparator 3 sigma "
            f"{3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5:.3f} LSB. Matrix plus trim "
            f"{a['trimmed_shared']['total']:.0f} um2 against {a['untrimmed']['total']:.0f} um2 untrimmed at "
            f"W = L = {m1['intrinsic']:.2f} um: ratio {a['ratio']:.2f} at 8 bits, "
            f"{m1['ten_bit']['area']['ratio']:.2f} at 10 bits.")
