"""Ladder sizing (pure: the kit's res_xhigh_po equations in dacmodel/area.py, no simulator).

The window's taps (dacmodel/budget.window: VSS .. vtop at even steps of cell current) are
resistor ratios: segment k carries the ladder current I between taps k and k+1, so its
resistance is R_lad (V[k+1] - V[k]) / vtop; every segment has the budget's width (its
matching, dac.ladder) and R_lad is 15 segments of one mean length. RTOP, from VDD to the
window top, is R_lad (VDD - vtop) / vtop at the narrowest fixed width (least area; the ratio
holds over corners because only the sheet resistance moves with them).

The mean length is the least, from the budget's (its matching is the floor) up in 0.05 um
steps, at which the ratio also holds over temperature: each resistor is two contact heads
and a body with different TCs (models_resistors.spice: heads tc1 -4.3e-4, body tc1
-2.47e-3 /K). RTOP is almost all body, a short segment is not (its heads are 6.4 % of it
at 1.41 um), so at -40 C the bodies' +17 % pulls every tap down by ~1 % of itself. The
drawn ladder's taps at each of model_tap_err's temperatures, by the kit's equations and
TCs (taps_at), may move from the drawn taps at no TC (what the block's model holds the
benches to) by no more than half that row's limit, in smallest tap spacings; the other
half is left for what the model leaves out (the bodies' voltage terms, the cells' load).

Lengths are drawn on the 5 nm grid; the returned resistances are those of the drawn
lengths at no TC (the model's), `drift` the worst temperature move in tap spacings.
"""
from __future__ import annotations

import numpy as np

from flow import kit
from . import area, model

STEP = 0.05       # um: the mean length's search step (10 grid points)
L_MAX = 100.0     # um: no ladder is drawn longer; past it the rule raises

GRID = 0.005


def res_tag(w: float) -> str:
    """Fixed-width variant suffix of sky130_fd_pr__res_xhigh_po (1.41 -> '1p41')."""
    return f"{w:.2f}".replace(".", "p")


def _grid(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def config(spec) -> dict:
    """What the ladder's sizing reads from the spec and the kit: segment width and the floor
    of its mean length (dac.ladder), RTOP's width (trim.top_w), VDD; the temperatures and
    drift target (half the limit, in tap spacings) of model_tap_err; the kit's res_xhigh_po
    TCs (body, heads)."""
    lad = spec.raw["dac"]["ladder"]
    row = spec.rows["model_tap_err"]
    kd = str(kit.pdk_dir())
    return {"seg_w": float(lad["w"]), "mean_l": float(lad["l_seg"]),
            "top_w": float(spec.raw["trim"]["top_w"]), "vdd": float(spec.const("vdd")),
            "temps": tuple(float(t) for t in row.temps), "drift": float(row.max) / 2.0,
            "tc": model.res_xhigh_tc(kd)}


def res_at(length: float, w: float, temp: float, tc: dict | None) -> float:
    """One res_xhigh_po's ohms at temp, body and heads each at their own TC
    (model.res_xhigh_parts; tc None: the drawn value, area.res_ohm)."""
    return sum(model.res_xhigh_parts(w, length, temp, tc))


def taps_at(lad: dict, vdd: float, temp: float, tc: dict | None) -> np.ndarray:
    """The drawn ladder's taps (tap 0 = 0 V) from VDD at temp, unloaded (res_at)."""
    seg = np.array([res_at(x, lad["seg_w"], temp, tc) for x in lad["seg_l"]])
    top = res_at(lad["top_l"], lad["top_w"], temp, tc)
    return vdd * np.concatenate(([0.0], np.cumsum(seg))) / (seg.sum() + top)


def drift(lad: dict, cfg: dict) -> tuple:
    """(worst |taps_at(T) - drawn taps| over cfg's temperatures and taps 1.., in the drawn
    ladder's smallest tap spacing; the temperature it is at)."""
    v0 = np.asarray(lad["taps"])
    sp = float(np.diff(v0).min())
    moves = [(float(np.abs(taps_at(lad, cfg["vdd"], t, cfg["tc"]) - v0).max()) / sp, t) for t in cfg["temps"]]
    return max(moves)


def ladder(spec, win: dict) -> dict:
    return ladder_for(config(spec), win["taps"])


def ladder_for(cfg: dict, taps) -> dict:
    """The drawn ladder for tap voltages `taps` (VSS .. vtop) and config(spec) (pure: the
    area model sizes every candidate window with it): the least mean length from cfg's
    floor whose drift over temperature is within cfg['drift'] (module docstring)."""
    for w in (cfg["seg_w"], cfg["top_w"]):
        if not any(abs(w - x) < 1e-9 for x in area.RES_WIDTHS):
            raise ValueError(f"trim ladder: W={w} um is not a fixed res_xhigh_po width {area.RES_WIDTHS}")
    mean_l = float(cfg["mean_l"])
    while True:
        lad = _drawn(cfg, taps, mean_l)
        lad["drift"], lad["drift_temp"] = drift(lad, cfg)
        if lad["drift"] <= cfg["drift"]:
            return lad
        mean_l = _grid(mean_l + STEP)
        if mean_l > L_MAX:
            raise ValueError(f"trim ladder: no mean segment length up to {L_MAX:g} um keeps the taps within "
                             f"{cfg['drift']:g} of a spacing over {cfg['temps']} C")


def _drawn(cfg: dict, taps, mean_l: float) -> dict:
    seg_w, top_w, vdd = cfg["seg_w"], cfg["top_w"], cfg["vdd"]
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
            "r_lad": sum(seg_r), "i": i, "taps": v, "taps_design": taps, "mean_l": mean_l}
