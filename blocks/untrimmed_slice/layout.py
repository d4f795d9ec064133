"""Layout of `dactrim_untrimmed_slice` (flat Magic paint script): a slice of the untrimmed
baseline the area comparison prices (dacmodel/area.py untrimmed), drawn to anchor that
model in layout. Not a DAC block: no schematic, no benches. Placement and connection only;
the primitives (unit_array, device_band, taps, vias, the Tcl writer) are flow/layout.py.

Pure part: params(spec, w, ...) -> dict, shapes(params) -> Geometry, tcl(params) -> str.
Side effects: build(run_dir, p) paints it with Magic; anchor(spec, run_dir) builds it,
runs drc(full) and holds the GDS against the model.

Floorplan: N cells (2) side by side at one pitch, all in the substrate p-well (no DNW, no
body rings: the units' bodies are the substrate):

    +-- p-tap ring (psd/psc/li) around the slice ---------------------------------------+
    |  cell 0: unit_array, `rows` rows of 16/rows | cell 1 ...    (arrays abut: their    |
    |  fingers W x L, VSS and gate spines           |               spine margins apart) |
    |  T1: substrate tap bar (met1, label VSUB)                                          |
    |  per cell: device_band (cascode, switches), centred under its array               |
    |  T2: substrate tap bar                                                             |
    |  met1 buses VCAS OUTP OUTN VBIAS VSS; per-cell met2 pins SWP<i> SWN<i>            |
    +------------------------------------------------------------------------------------+
"""
from __future__ import annotations

import math
from pathlib import Path

from flow import layout as fl
from flow.layout import (ARR_END, ARR_SIDE, BUS_GAP, BUS_H, BUSES, DW, TAPW, VBIAS_X, VSS_BUS_H,
                         VSS_DROP_HW, VSS_SPINE, Geometry, band_geometry, snap)

TOP = "dactrim_untrimmed_slice"
T_CLEAR = 0.3          # device band to the T1 and T2 bars (as the row tile)
POLY_SP = 0.21         # poly.2: neighbouring bands


def pins(cells: int) -> list:
    return ["VCAS", "OUTP", "OUTN", "VBIAS", "VSS", "VSUB"] + [f"{n}{i}" for i in range(cells)
                                                              for n in ("SWP", "SWN")]


def params(spec, w: float, l: float | None = None, rows: int = 2, cells: int = 2, units=None) -> dict:
    """Slice parameters: units of W x L (l None: square) on the 5 nm grid, `units` per cell
    (the spec's unit count) in `rows` rows (mirrored pairs), `cells` cells; cascode and
    switches from the spec's design. One-line ValueError on sizes it cannot draw."""
    d = spec.design if hasattr(spec, "design") else spec
    units = int(units or d["unit"]["count"])
    w = snap(float(w))
    l = w if l is None else snap(float(l))
    if w < 0.42 or l < 0.15:
        raise ValueError(f"untrimmed slice: W={w}, L={l} um below the kit's minimum (0.42 x 0.15)")
    if rows < 2 or rows % 2:
        raise ValueError(f"untrimmed slice: rows={rows}: the array is drawn in mirrored row pairs")
    if cells < 1:
        raise ValueError(f"untrimmed slice: cells={cells}")
    fingers = 2 * math.ceil(units / (2 * rows))
    return {"unit_w": w, "unit_l": l, "units": units, "rows": rows, "row_pairs": rows // 2,
            "fingers": fingers, "cells": cells,
            "cas_w": float(d["cascode"]["w"]), "cas_l": float(d["cascode"]["l"]),
            "sw_w": float(d["switch"]["w"]), "sw_l": float(d["switch"]["l"])}


def frame(p: dict) -> dict:
    """Cell frame: array extent, block (array plus its spine margins), pitch, band offset."""
    sz = fl.array_size(p["unit_w"], p["unit_l"], p["fingers"], p["row_pairs"])
    xd = sz["xd"]
    bg = band_geometry(p)
    block_w = xd + 2 * ARR_SIDE
    block_h = sz["top"] - sz["bottom"] + 2 * ARR_END
    pitch = snap(max(block_w, bg["width"] + POLY_SP))
    if block_h > 2 * 15.0:
        raise ValueError(f"untrimmed slice: arrays {block_h:.1f} um tall need LU tap strips (not drawn)")
    # band centred under the array; its met2 pads between the VBIAS drop and the VSS drop
    band_x = snap(xd / 2 - (bg["left"] + bg["right"]) / 2)
    lo = VBIAS_X + DW + 0.14 - bg["met2"][0]
    hi = xd + sum(VSS_SPINE) / 2 - VSS_DROP_HW - 0.14 - bg["met2"][1]
    if not lo <= band_x <= hi:
        raise ValueError(f"untrimmed slice: the band's pads do not fit under a {xd:.2f} um array")
    ns_x = band_x + p["cas_w"] / 2
    if not (p["unit_l"] + fl.SD + 0.2 <= ns_x <= xd - p["unit_l"] - fl.SD - 0.2):
        raise ValueError(f"untrimmed slice: cascode centre x={ns_x:.2f} is off the drain bus")
    return {"sz": sz, "xd": xd, "block_w": block_w, "block_h": block_h, "pitch": pitch,
            "band_x": band_x, "bg": bg}


def shapes(p: dict) -> Geometry:
    g = Geometry()
    N, fr = p["cells"], frame(p)
    W, L = p["unit_w"], p["unit_l"]
    sz, pitch = fr["sz"], fr["pitch"]
    inner_w = N * pitch
    # y from the top: ring band, arrays, T1, band, T2, buses, pins, ring band
    y_top = 0.0
    blk_top = y_top - TAPW
    blk_bot = blk_top - fr["block_h"]
    oy = blk_bot + ARR_END - sz["bottom"]               # array origin (first diffusion bottom)
    t1 = (blk_bot - TAPW, blk_bot)
    band_top = t1[0] - T_CLEAR
    x0 = TAPW                                           # inside the ring's left band
    cells, allx = [], []
    for i in range(N):
        cx = x0 + i * pitch + (pitch - fr["block_w"]) / 2 + ARR_SIDE   # array origin x
        a = fl.unit_array(g, cx, oy, W, L, p["fingers"], p["row_pairs"], src_spine=VSS_SPINE)
        X = lambda x, cx=cx: cx + x                     # noqa: E731
        Y = lambda y: oy + y                            # noqa: E731
        ns_x = X(fr["band_x"] + p["cas_w"] / 2)
        for y in a["drain_y"]:
            g.via(ns_x, y)
        g.mcon_via(X(VBIAS_X), a["drain_y"][0])
        vss_x = X(a["xd"] + sum(VSS_SPINE) / 2)
        g.via_bar(a["src_spine_x"][0] + 0.03, Y(-1.05), a["src_spine_x"][1] - 0.03, Y(1.5))
        g.drop(vss_x, Y(-1.05), Y(1.5), VSS_DROP_HW)
        band = fl.device_band(g, X(fr["band_x"]), band_top, p["cas_w"], p["cas_l"], p["sw_w"], p["sw_l"],
                              ns_from=a["drain_y"][-1])
        drops = dict(band["drops"])
        drops["VBIAS"], drops["VSS"] = (X(VBIAS_X), a["drain_y"][0]), (vss_x, Y(-0.9))
        cells.append({"drops": drops, "bottom": band["bottom"], "vss_bar": Y(-1.05)})
    dev_bot = min(c["bottom"] for c in cells)
    t2 = (dev_bot - T_CLEAR - TAPW, dev_bot - T_CLEAR)
    ytop = (t2[0] + t2[1]) / 2 - 0.145 - 0.3            # 0.3 below T2's met1 (band centre +- 0.145)
    bus_y = {}
    for n in BUSES:
        h = VSS_BUS_H if n == "VSS" else BUS_H
        bus_y[n] = (ytop - h, ytop)
        ytop -= h + BUS_GAP
    pin_y = ytop + BUS_GAP - 0.5
    sub_bot = pin_y - 0.3 - TAPW
    sx1, sx2 = 0.0, x0 + inner_w + TAPW
    g.ring("p", sx1, sub_bot, sx2, y_top, TAPW)
    g.tap_band("p", x0, t1[0], x0 + inner_w, t1[1], metal=True)
    g.tap_band("p", x0, t2[0], x0 + inner_w, t2[1], metal=True)
    for i, c in enumerate(cells):
        for net, (x, y) in c["drops"].items():
            allx.append(x)
            if net == "VSS":   # wide drop, via bar onto the bus
                yb = bus_y[net]
                g.drop(x, y, yb[0], VSS_DROP_HW)
                g.via_bar(x - VSS_DROP_HW + 0.03, yb[0] + 0.06, x + VSS_DROP_HW - 0.03, yb[1] - 0.06)
            elif net in BUSES:
                yb = bus_y[net]
                g.drop(x, y, yb[0])
                g.via(x, (yb[0] + yb[1]) / 2)
            else:              # switch gates: per-cell met2 pins at the bottom
                g.drop(x, y, pin_y)
                g.label(f"{net}{i}", "metal2", x - DW, pin_y, x + DW, pin_y + 0.4)
    bx1, bx2 = min(allx) - 0.4, max(allx) + 0.4
    for n in BUSES:
        g.r("metal1", bx1, bus_y[n][0], bx2, bus_y[n][1])
        g.label(n, "metal1", bx1, bus_y[n][0], bx1 + 0.4, bus_y[n][1])
    t1c = (t1[0] + t1[1]) / 2
    g.label("VSUB", "metal1", x0 + 0.2, t1c - 0.145, x0 + 0.6, t1c + 0.145)
    bb = g.bbox()
    w, h = snap(bb[2] - bb[0]), snap(bb[3] - bb[1])
    g.info = {"cells": N, "pitch": pitch, "w": w, "h": h, "area_um2": round(w * h, 2), "bbox": bb,
              "array": (snap(fr["block_w"]), snap(fr["block_h"])), "rows": p["rows"], "fingers": p["fingers"],
              "gate_area_um2": round(N * p["units"] * W * L, 4)}
    return g


def tcl(p: dict) -> str:
    g = shapes(p)
    header = [f"generated by blocks/untrimmed_slice/layout.py: {TOP}", f"params: {sorted(p.items())}"]
    return fl.paint_tcl(g, TOP, pins(p["cells"]), header)


def build(run_dir, p: dict) -> dict:
    """Paint the slice with Magic into run_dir: .tcl, .mag and .gds."""
    from flow import magic
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{TOP}.tcl"
    script.write_text(tcl(p))
    built = magic.paint(run_dir, script, TOP)
    built["info"] = shapes(p).info
    return built


def gds_bbox(gds) -> tuple:
    """Bounding box (um) of the top cell in the GDS, read back with klayout.db."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        raise ValueError(f"{gds}: no cell {TOP}")
    b = top.dbbox()
    return (b.left, b.bottom, b.right, b.top)


def anchor(spec, run_dir, w: float, rows: int, cells: int = 2) -> dict:
    """Build the slice at W = L = w, `rows` unit rows per cell, run Magic drc(full), and
    measure it from the GDS: {'gds': (w, h, area), 'drc': (count, messages), 'info', 'params'}."""
    from flow import magic
    p = params(spec, w, rows=rows, cells=cells)
    built = build(run_dir, p)
    x1, y1, x2, y2 = gds_bbox(built["gds"])
    gw, gh = x2 - x1, y2 - y1
    return {"gds": (gw, gh, gw * gh), "drc": magic.drc(run_dir, TOP), "info": built["info"], "params": p,
            "built": built}
