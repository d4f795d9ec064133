"""python -m blocks.untrimmed_slice [--out DIR] [--w W] [--rows R]: draw the untrimmed slice,
run Magic drc(full) and hold the area model to its GDS; a stamped report in DIR.
Without --w / --rows: the intrinsic size and the unit rows the M1 budget's untrimmed 8-bit
matrix takes (dacmodel/budget.intrinsic_size at the spec's dies, dacmodel/area.untrimmed).
Exit 0 when the slice is DRC clean and the model within TOLERANCE, 1 when not, 2 on bad input."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from dacmodel import area, budget
from flow import kit, report, spec as specmod
from flow.magic import MagicError

from . import layout

TOLERANCE = 0.10   # the issue's: the model within 10 % of the drawn slice (the row tile's too)


def intrinsic(sp) -> tuple[float, int]:
    """(W = L, unit rows) of the untrimmed 8-bit matrix the budget compares against."""
    w = budget.intrinsic_size(*_intrinsic_args(sp))
    bits = (int(sp.const("bits_msb")), int(sp.const("bits_lsb")))
    u = area.untrimmed(w, w, units=2 ** sum(bits) - 1, segments=bits)
    return w, int(u["dims"]["rows"])


def _intrinsic_args(sp):
    from dacmodel import calmodel as cm
    cfg = budget.budget_cfg(sp)
    phys = cm.Physics(str(kit.pdk_dir()))
    d = budget.design(sp)
    return (phys, float(cfg["yield"]), int(cfg["dies"]["count"]), int(cfg["dies"]["seed"]), list(sp.corners),
            (-40.0, 27.0, 85.0), d.limits)


def compare(model: dict, gds: tuple) -> dict:
    """Model / GDS of width, height and area."""
    m = (model["dims"]["w"], model["dims"]["h"], model["total"])
    return {k: {"model": a, "gds": b, "ratio": a / b} for k, a, b in zip(("w", "h", "area"), m, gds)}


def holds(cmp_: dict, tol: float = TOLERANCE) -> bool:
    """Every figure of compare() within tol of the GDS, either side."""
    return all(abs(v["ratio"] - 1) <= tol for v in cmp_.values())


def run(sp, out: Path, w=None, rows=None) -> dict:
    steps = report.Steps()
    with steps.step("intrinsic size (untrimmed model)"):
        if w is None or rows is None:
            wi, ri = intrinsic(sp)
            w, rows = (wi if w is None else w), (ri if rows is None else rows)
    with steps.step("paint, drc(full), GDS"):
        a = layout.anchor(sp, out / "magic", w, rows)
    p = a["params"]
    model = area.untrimmed_slice(p["unit_w"], p["unit_l"], p["cells"], p["units"], p["rows"])
    cmp_ = compare(model, a["gds"])
    ok = a["drc"][0] == 0 and holds(cmp_)
    rows_t = [[k, f"{v['model']:.2f}", f"{v['gds']:.2f}", f"{v['ratio']:.4f}"] for k, v in cmp_.items()]
    text = (f"Two cells of {p['units']} units at W = L = {p['unit_w']:g} um ({p['rows']} rows of {p['fingers']} "
            f"fingers), cascodes and switches, in the substrate: {layout.TOP}. Magic drc(full): "
            f"{a['drc'][0]} errors" + (" (" + "; ".join(a["drc"][1][:3]) + ")" if a["drc"][0] else "") + ".\n\n"
            + budget._table(["figure (um, um2)", "model (dacmodel/area.untrimmed_slice)", "GDS bounding box",
                             "model / GDS"], rows_t)
            + f"\n\nThe model holds within {TOLERANCE:.0%}: {'yes' if ok else '**no**'}.")
    path = report.write(out, "twinwell-dactrim: the untrimmed slice (area anchor)", [],
                        [("Model against the drawn slice", text)], steps,
                        {"params": p, "compare": cmp_, "drc": a["drc"][0], "ok": ok})
    return {"ok": ok, "report": path, "compare": cmp_, "drc": a["drc"]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="untrimmed_slice", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=None)
    ap.add_argument("--out", default="build/model/untrimmed_slice")
    ap.add_argument("--w", type=float, default=None, help="unit W = L um (default: the intrinsic size)")
    ap.add_argument("--rows", type=int, default=None, help="unit rows a cell (default: the model's)")
    a = ap.parse_args(argv)
    try:
        sp = specmod.load(a.spec)
        res = run(sp, Path(a.out), a.w, a.rows)
    except (specmod.SpecError, kit.KitMissing, MagicError, ValueError) as e:
        print(f"untrimmed_slice: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(res["report"])
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
