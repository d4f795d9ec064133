"""Layout of the row tile `dactrim_unary_row` (flat Magic paint script): placement and
connection only; the primitives (arrays, rings, DNW with its n-well ring and strips,
routing, pins, the Tcl writer) are flow/layout.py.

Pure part: params(spec) -> dict, shapes(params) -> Geometry, tcl(params) -> str.
Side effect: write_tcl(spec, out_dir) writes <out_dir>/dactrim_unary_row.tcl.

Floorplan: N = design.tile.cells cells side by side at one pitch, all p-wells in ONE DNW.

    +-- VSUB p-tap ring (psd/psc/li) around the whole tile ------------------------------+
    |  +-- n-well ring over the DNW edge, n-tap + li + met1 (VDNW) ----------------------+ |
    |  |  +- body ring B0 -+ |n| +- body ring B1 -+ |n| ... +- body ring B<N-1> -+       | |
    |  |  | 2 rows x F     | |w| | units W x L    | |w|     |                     |      | |
    |  |  | fingers, VSS   | | | | (unit_array)   | | |     |                     |      | |
    |  |  +----------------+ | | +----------------+ | |     +---------------------+      | |
    |  +-------- each p-well = DNW minus n-well (ring + strips "nw", 0.84 um) -------------+ |
    |  T1: substrate tap bar (met1, label VSUB)                                            |
    |  per cell: cascode (horizontal gate, W along x), NC strap, switch column            |
    |  T2: substrate tap bar                                                               |
    |  met1 buses VCAS OUTP OUTN VBIAS VSS; per-cell met2 pins B<i> SWP<i> SWN<i>          |
    +--------------------------------------------------------------------------------------+
    met3 VSS rail over the full width, from the VSS bus up to the arrays' VSS via bars, each
    cell's VSS drop via2'd into it; the VSS pin is its left end.

Everything that crosses a ring runs on met2; inside the rings the array uses li/met1.
"""
from __future__ import annotations

import math
from pathlib import Path

from flow import layout as fl, netlist
from flow.layout import CT, DW, GRID, NW_IN, NW_W, PTAP_NW, TAPW, Geometry, snap
# the current-cell frame (shared with the area model and the untrimmed slice)
from flow.layout import (ARR_END, ARR_SIDE, BUS_GAP, BUS_H, BUSES, VBIAS_X, VSS_BUS_H, VSS_DROP_HW,  # noqa: F401
                         VSS_SPINE, band_geometry)

TOP = netlist.ROW
SD = fl.SD
# The source return carries a whole cell's current (32 uA): at gm/Id ~13/V every mV of
# IR drop on it is ~1.3 % of the cell (measured with resistive extraction). So VSS gets
# a wide spine, a wide met2 drop with via bars at both ends, and a tall bus.
# The row's VSS rail: a met3 rail over the tile's full width, from the VSS bus's bottom to
# the top of the cells' VSS drops (12.55 um at W = L = 0.8), each drop via2'd into it over
# its free length (the met1 bus stays, in parallel). The met1 bus alone, fed from its left
# end, put a cumulative drop on the row: 1.2 um of met1 is 0.125 x 13.85 / 1.2 = 1.44 ohm per
# pitch, 4.8 mV at the 15th cell (measured: cells 31.50 .. 29.35 uA, 5.3 % cell-to-cell).
# Hand estimate of the rail (N = 15, fed from one end): 0.047 ohm/sq x 13.85 / 12.55 = 0.052
# ohm per pitch; the far cell sits 0.052 x 32 uA x N(N-1)/2 = 0.17 mV above the first, and the
# worst cell against the other cells (the first: 72.5 of those 105 pitch-steps) 0.12 mV, i.e.
# ~0.19 % at 27 C and ~0.23 % at ff -40 C at the 1.6 / 1.9 %/mV the met1 row showed over the
# window (gm/Id plus the body term: the source rises under a held body), against 0.54 %.
# The pin is the rail's left end (where the other buses' pins are): one end fed is the worst
# case of any strapping the matrix's grid adds along the rail, each strap only shortens a
# cell's path, so a row that meets post_layout_err fed from here meets it strapped anywhere.
VSS_RAIL = "metal3"
VIA2_CLEAR = 0.2         # via2 bar ends this far from the via1 bars on the drop (no stacking)
MET2_SP = 0.14    # met2.2
VDNW_PAD_X = 2.0  # VDNW pin pad: this far right of the DNW's left edge, over the ring's top side


def pins(n: int) -> list:
    """Port order of the tile (the schematic's, flow/netlist.row_ports)."""
    return netlist.row_ports(n)


def params(spec) -> dict:
    """Layout parameters from the spec's design sizes (unit w/l/count/rows, cascode, switch,
    tile.cells); a sizing the floorplan cannot draw is a one-line ValueError."""
    d = spec.design if hasattr(spec, "design") else spec
    count, rows = int(d["unit"]["count"]), int(d["unit"]["rows"])
    cells = int(d.get("tile", {}).get("cells", 3))
    if cells < 2:
        raise ValueError(f"tile.cells={cells}: a row tile has at least 2 cells")
    if rows < 2 or rows % 2 or count % rows:
        raise ValueError(f"unit rows={rows}: the array is drawn in mirrored row pairs of count/rows fingers")
    fingers = count // rows
    if fingers % 2:
        raise ValueError(f"{fingers} fingers per row: need an even count (source at both ends)")
    p = {
        "unit_w": float(d["unit"]["w"]), "unit_l": float(d["unit"]["l"]), "count": count,
        "rows": rows, "row_pairs": rows // 2, "fingers": fingers, "cells": cells,
        "cas_w": float(d["cascode"]["w"]), "cas_l": float(d["cascode"]["l"]),
        "sw_w": float(d["switch"]["w"]), "sw_l": float(d["switch"]["l"]),
    }
    frame(p)   # sizes this floorplan does not take raise here
    return p


def frame(p: dict) -> dict:
    """Cell frame in array coordinates (origin: first diffusion's bottom-left): the array's
    extent, the VSS spine, the body ring's outer box, the cell pitch and the band's x.

    The band sits under the array, centred; its met2 pads (VCAS left, SWN right) must clear
    the VBIAS drop on the left and the wide VSS drop on the right by MET2_SP. Centred it may
    be shifted within that room; where the room is short (an array narrower than about 8.1
    um: L below ~0.75 um with 8 fingers) the VSS spine, its drop and the body ring's right
    side move right by the shortfall (`widen`), so the band never reaches past the body
    ring's span and neighbouring cells keep the strip between them."""
    sz = fl.array_size(p["unit_w"], p["unit_l"], p["fingers"], p["row_pairs"])
    xd = sz["xd"]
    bg = band_geometry(p)
    lo = VBIAS_X + DW + MET2_SP - bg["met2"][0]                                   # VBIAS drop
    hi = xd + sum(VSS_SPINE) / 2 - VSS_DROP_HW - MET2_SP - bg["met2"][1]          # VSS drop
    widen = snap(math.ceil((lo - hi) / GRID - 1e-6) * GRID) if lo > hi + 1e-9 else 0.0   # up to the grid
    spine = (VSS_SPINE[0] + widen, VSS_SPINE[1] + widen)
    ring = (-ARR_SIDE - TAPW, sz["bottom"] - ARR_END - TAPW, xd + widen + ARR_SIDE + TAPW,
            sz["top"] + ARR_END + TAPW)
    pitch = snap(ring[2] - ring[0] + 2 * PTAP_NW + NW_W)
    centred = xd / 2 - (bg["left"] + bg["right"]) / 2
    band_x = snap(min(max(centred, lo), hi + widen))
    ns_x = band_x + p["cas_w"] / 2          # NS via: on the cascode's centre, on the drain bus
    if not (p["unit_l"] + SD + 0.2 <= ns_x <= xd - p["unit_l"] - SD - 0.2):
        raise ValueError(f"cascode centre x={ns_x:.2f} is off the array's drain bus "
                         f"({xd:.2f} um long): this floorplan does not take these sizes")
    return {"xd": xd, "sz": sz, "ring": ring, "pitch": pitch, "band_x": band_x, "band_centred": centred,
            "band_room": (lo, hi + widen), "widen": widen, "spine": spine, "bg": bg}


def _cell(g: Geometry, p: dict, fr: dict, ox: float, oy: float) -> dict:
    """One cell's p-well contents with its array origin at (ox, oy): the unit array, its NS,
    VBIAS and VSS connections and the body p-tap ring with the B drop's via."""
    W, L, F, RP = p["unit_w"], p["unit_l"], p["fingers"], p["row_pairs"]
    a = fl.unit_array(g, ox, oy, W, L, F, RP, src_spine=fr["spine"])
    xd = a["xd"]
    X = lambda x: ox + x                      # noqa: E731
    Y = lambda y: oy + y                      # noqa: E731
    ns_x = X(fr["band_x"] + p["cas_w"] / 2)
    for y in a["drain_y"]:
        g.via(ns_x, y)
    # VBIAS: the gate spine, mcon + via into a met2 drop (at the first row pair's middle)
    yc0 = a["drain_y"][0]
    g.mcon_via(X(VBIAS_X), yc0)
    # VSS: the source spine, a via bar into the wide met2 drop
    vss_x = X(xd + sum(fr["spine"]) / 2)
    g.via_bar(a["src_spine_x"][0] + 0.03, Y(-1.05), a["src_spine_x"][1] - 0.03, Y(1.5))
    g.drop(vss_x, Y(-1.05), Y(1.5), VSS_DROP_HW)
    # body p-tap ring; its bottom-left corner carries the B drop's via
    bx1, by1, bx2, by2 = fr["ring"]
    g.ring("p", X(bx1), Y(by1), X(bx2), Y(by2), TAPW)
    bpx, bpy = X(bx1 + TAPW / 2), Y(by1 + TAPW / 2)
    g.r("mcon", bpx - CT / 2, bpy - CT / 2, bpx + CT / 2, bpy + CT / 2)
    g.via(bpx, bpy)
    return {"drop_B": (bpx, bpy), "drop_VBIAS": (X(VBIAS_X), yc0), "drop_VSS": (vss_x, Y(-0.9)),
            "vss_bar": (Y(-1.05), Y(1.5)),
            "drop_NS": (ns_x, a["drain_y"][-1]),
            "band_x": X(fr["band_x"]), "ring": (X(bx1), Y(by1), X(bx2), Y(by2))}


def _devices(g: Geometry, p: dict, a: dict, ytop: float) -> dict:
    """The cell's cascode + switch band (flow/layout.device_band), top at ytop, NS from the
    array's drain bus."""
    return fl.device_band(g, a["band_x"], ytop, p["cas_w"], p["cas_l"], p["sw_w"], p["sw_l"],
                          ns_from=a["drop_NS"][1])


def shapes(p: dict) -> Geometry:
    g = Geometry()
    N, fr = p["cells"], frame(p)
    ring, pitch = fr["ring"], fr["pitch"]
    edge = NW_IN + PTAP_NW                   # DNW edge to a body ring (and strip to body ring)
    off_x, off_y = edge - ring[0], edge - ring[1]
    bw, bh = ring[2] - ring[0], ring[3] - ring[1]
    dnw = (0.0, 0.0, snap(N * bw + (N - 1) * (2 * PTAP_NW + NW_W) + 2 * edge), snap(bh + 2 * edge))
    cells = [_cell(g, p, fr, off_x + i * pitch, off_y) for i in range(N)]
    # one DNW; strips of the kit minimum (nwell.1) between neighbouring body rings
    strips = [c["ring"][2] + PTAP_NW for c in cells[:-1]]
    wells = fl.dnw_wells(g, *dnw, strips=strips, strip_w=NW_W)
    rmid = wells["ring_mid"]
    # VDNW pin: a met1 pad just outside the DNW's top edge, bridged to the ring's met1
    vx = dnw[0] + VDNW_PAD_X
    ring_met1_top = dnw[3] - rmid + CT / 2 + 0.06
    g.r("metal1", vx - 0.3, dnw[3] + 0.1, vx + 0.3, dnw[3] + 0.4)
    g.r("metal1", vx - 0.2, ring_met1_top - 0.1, vx + 0.2, dnw[3] + 0.1)
    g.label("VDNW", "metal1", vx - 0.2, dnw[3] + 0.15, vx + 0.2, dnw[3] + 0.35)
    # T1 substrate tap bar below the DNW, the device bands, T2, the buses, the pins
    sx1 = dnw[0] - fl.NW_OUT - PTAP_NW - TAPW
    sx2 = dnw[2] + fl.NW_OUT + PTAP_NW + TAPW
    t1 = (dnw[1] - fl.NW_OUT - PTAP_NW - TAPW, dnw[1] - fl.NW_OUT - PTAP_NW)
    yt = t1[0] - 0.3                              # device band top (switch diffusion)
    devs = [_devices(g, p, a, yt) for a in cells]
    dev_bot = min(d["bottom"] for d in devs)
    t2 = (dev_bot - 0.3 - TAPW, dev_bot - 0.3)
    t2c = (t2[0] + t2[1]) / 2
    bus_y = {}
    ytop = t2c - 0.145 - 0.3                      # 0.3 below T2's met1 (band centre +- 0.145)
    for n in BUSES:
        h = VSS_BUS_H if n == "VSS" else BUS_H
        bus_y[n] = (ytop - h, ytop)
        ytop -= h + BUS_GAP
    pin_y = ytop + BUS_GAP - 0.5                   # bottom of the per-cell met2 pins
    sub_bot = pin_y - 0.3 - TAPW
    # substrate ring (psd/psc/li) + T1/T2 bars (with met1)
    g.ring("p", sx1, sub_bot, sx2, dnw[3] + fl.NW_OUT + PTAP_NW + TAPW, TAPW)
    g.tap_band("p", sx1, t1[0], sx2, t1[1], metal=True)
    g.tap_band("p", sx1, t2[0], sx2, t2[1], metal=True)
    allx = []
    for i, (a, d) in enumerate(zip(cells, devs)):
        dr = dict(d["drops"])
        dr["B"], dr["VBIAS"], dr["VSS"] = a["drop_B"], a["drop_VBIAS"], a["drop_VSS"]
        for net, (x, y) in dr.items():
            allx.append(x)
            if net == "VSS":   # wide drop, via bar at the bus, via2 bar into the rail between
                yb = bus_y[net]
                g.drop(x, y, yb[0], VSS_DROP_HW)
                g.via_bar(x - VSS_DROP_HW + 0.03, yb[0] + 0.06, x + VSS_DROP_HW - 0.03, yb[1] - 0.06)
                g.via2_bar(x - VSS_DROP_HW + fl.V2_M2, yb[1] - 0.03 + VIA2_CLEAR,
                           x + VSS_DROP_HW - fl.V2_M2, a["vss_bar"][0] - 0.03 - VIA2_CLEAR)
            elif net in BUSES:
                yb = bus_y[net]
                g.drop(x, y, yb[0])
                g.via(x, (yb[0] + yb[1]) / 2)
            else:   # per-cell pin on met2 at the bottom
                g.drop(x, y, pin_y)
                g.label(f"{net}{i}", "metal2", x - DW, pin_y, x + DW, pin_y + 0.4)
    bx1, bx2 = min(allx) - 0.4, max(allx) + 0.4
    for n in BUSES:
        g.r("metal1", bx1, bus_y[n][0], bx2, bus_y[n][1])
        if n != "VSS":
            g.label(n, "metal1", bx1, bus_y[n][0], bx1 + 0.4, bus_y[n][1])
    # the VSS rail over the tile's full width; its pin at the left end (VSS_RAIL)
    rail = (bus_y["VSS"][0], max(c["vss_bar"][1] for c in cells))
    g.r(VSS_RAIL, sx1, rail[0], sx2, rail[1])
    g.label("VSS", VSS_RAIL, sx1, rail[0], sx1 + 0.4, rail[1])
    t1c = (t1[0] + t1[1]) / 2
    g.label("VSUB", "metal1", sx1 + 0.2, t1c - 0.145, sx1 + 0.6, t1c + 0.145)
    g.info = _info(p, fr, g, dnw, wells["pwells"])
    return g


def _info(p, fr, g, dnw, pwells) -> dict:
    """Measured tile figures (um, um2)."""
    N = p["cells"]
    bb = g.bbox()
    w, h = snap(bb[2] - bb[0]), snap(bb[3] - bb[1])
    area = round(w * h, 2)
    pw = pwells[1]   # all p-wells are the same size; the test holds each against the GDS
    pw_w, pw_h = snap(pw[2] - pw[0]), snap(pw[3] - pw[1])
    ws = [p["unit_w"]] * N
    gate = sum(ws) * p["count"] * p["unit_l"]
    arr = fr["ring"][2] - fr["ring"][0] - 2 * TAPW, fr["ring"][3] - fr["ring"][1] - 2 * TAPW
    bg, (lo, hi) = fr["bg"], fr["band_room"]
    return {
        "cells": N, "cell_pitch": fr["pitch"], "strip_w": NW_W,
        "tile_bbox": bb, "tile_w": w, "tile_h": h, "tile_area_um2": area,
        "area_per_cell_um2": round(area / N, 2),
        "incr_area_per_cell_um2": round(fr["pitch"] * h, 2),      # one more cell: one pitch
        "dnw": dnw, "dnw_w": snap(dnw[2] - dnw[0]), "dnw_h": snap(dnw[3] - dnw[1]),
        "pwell": pwells, "pwell_w": pw_w, "pwell_h": pw_h,
        "pwell_area_um2": round(pw_w * pw_h, 4), "pwell_perim_um": round(2 * (pw_w + pw_h), 4),
        "body_ring": (snap(fr["ring"][2] - fr["ring"][0]), snap(fr["ring"][3] - fr["ring"][1])),
        # the array as dacmodel/area.py counts it: diffusion, spines and buses inside the body ring
        "array": (snap(arr[0]), snap(arr[1])), "array_area_um2": round(arr[0] * arr[1], 4),
        "gate_area_um2": round(gate, 4),
        "overhead_vs_gate_um2": round(area - gate, 2),
        "overhead_vs_array_um2": round(area - N * arr[0] * arr[1], 2),
        "band_w": round(bg["width"], 3), "band_x": fr["band_x"],
        "band_shift": round(fr["band_x"] - fr["band_centred"], 3),
        "band_room": (round(lo, 3), round(hi, 3)), "widen": fr["widen"],
    }


def tcl(p: dict) -> str:
    """Magic Tcl that paints the tile flat into cell TOP (pure: no file access)."""
    g = shapes(p)
    header = [f"generated by blocks/unary_cell/layout.py: {TOP}", f"params: {sorted(p.items())}"]
    return fl.paint_tcl(g, TOP, pins(p["cells"]), header)


def write_tcl(spec, out_dir) -> Path:
    """Write <out_dir>/dactrim_unary_row.tcl for the design."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{TOP}.tcl"
    path.write_text(tcl(params(spec)))
    return path


def build(spec, run_dir) -> dict:
    """Paint the tile with Magic into run_dir: .tcl, .mag and .gds."""
    from flow import magic
    built = magic.paint(run_dir, write_tcl(spec, run_dir), TOP)
    built["info"] = info(spec)
    return built


def info(spec) -> dict:
    """Measured tile figures (pitch, bounding box, area per cell, DNW, p-wells, overheads)
    without running Magic."""
    return shapes(params(spec)).info
