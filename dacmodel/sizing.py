"""Ladder sizing (pure: the kit's res_xhigh_po equations in dacmodel/area.py, no simulator).

The window's taps (dacmodel/budget.window: VSS .. vtop at even steps of cell current) are
resistor ratios: segment k carries the ladder current I between taps k and k+1, so its
resistance is R_lad (V[k+1] - V[k]) / vtop; every segment has the budget's width (its
matching, dac.ladder) and R_lad is 15 segments of the budget's mean length. RTOP, from VDD
to the window top, is R_lad (VDD - vtop) / vtop at the narrowest fixed width (least area;
the ratio holds over corners because only the sheet resistance moves with them).
Lengths are drawn on the 5 nm grid; the returned resistances are those of the drawn lengths.
"""
from __future__ import annotations

from . import area

GRID = 0.005


def res_tag(w: float) -> str:
    """Fixed-width variant suffix of sky130_fd_pr__res_xhigh_po (1.41 -> '1p41')."""
    return f"{w:.2f}".replace(".", "p")


def _grid(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def config(spec) -> dict:
    """What the ladder's sizing reads from the spec: segment width and mean length
    (dac.ladder), RTOP's width (trim.top_w), VDD."""
    lad = spec.raw["dac"]["ladder"]
    return {"seg_w": float(lad["w"]), "mean_l": float(lad["l_seg"]),
            "top_w": float(spec.raw["trim"]["top_w"]), "vdd": float(spec.const("vdd"))}


def ladder(spec, win: dict) -> dict:
    return ladder_for(config(spec), win["taps"])


def ladder_for(cfg: dict, taps) -> dict:
    """The drawn ladder for tap voltages `taps` (VSS .. vtop) and config(spec) (pure: the
    area model sizes every candidate window with it)."""
    seg_w, mean_l, top_w, vdd = cfg["seg_w"], cfg["mean_l"], cfg["top_w"], cfg["vdd"]
    for w in (seg_w, top_w):
        if not any(abs(w - x) < 1e-9 for x in area.RES_WIDTHS):
            raise ValueError(f"trim ladder: W={w} um is not a fixed res_xhigh_po width {area.RES_WIDTHS}")
    taps = [float(v) for v in taps]
    vtop = taps[-1]
    n = len(taps) - 1
    r_lad = n * area.res_ohm(mean_l, seg_w)
    seg_l = [_grid(area.res_length(r_lad * (b - a) / vtop, seg_w)) for a, b in zip(taps, taps[1:])]
    seg_r = [area.res_ohm(x, seg_w) for x in seg_l]
    top_l = _grid(area.res_length(sum(seg_r) * (vdd - vtop) / vtop, top_w))
    top_r = area.res_ohm(top_l, top_w)
    # the taps the drawn lengths give (tt, 27 C, no load): what the model holds the ladder to
    i = vdd / (sum(seg_r) + top_r)
    v, acc = [0.0], 0.0
    for r in seg_r:
        acc += r
        v.append(i * acc)
    return {"seg_w": seg_w, "seg_tag": res_tag(seg_w), "seg_l": seg_l, "seg_r": seg_r,
            "top_w": top_w, "top_tag": res_tag(top_w), "top_l": top_l, "top_r": top_r,
            "r_lad": sum(seg_r), "i": i, "taps": v, "taps_design": taps}
