"""Layout of the row tile `dactrim_unary_row` (flat Magic paint script): placement and
connection only; the primitives (arrays, rings, DNW with its n-well ring and strips,
routing, pins, the Tcl writer) are flow/layout.py.

Pure part: params(spec, **faults) -> dict, shapes(params) -> Geometry, tcl(params) -> str.
Side effect: write_tcl(spec, out_dir, **faults) writes <out_dir>/dactrim_unary_row.tcl.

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
from flow.layout import CT, DW, GRID, NW_IN, NW_W, PTAP_NW, TAPW, VP, Geometry, snap
# the current-cell frame (shared with the area model and the untrimmed slice)
from flow.layout import (ARR_END, ARR_SIDE, BUS_GAP, BUS_H, BUSES, VBIAS_X, VSS_BUS_H, VSS_DROP_HW,  # noqa: F401
                         VSS_SPINE, band_geometry)

TOP = netlist.ROW
OPEN_NETS = {"NS", "NC", "VSS", "VBIAS", "VCAS", "OUTP", "OUTN", "B"}
SD = fl.SD
# Fault knobs and their off values: named in the Tcl header only when set, so the nominal
# script does not depend on which knobs exist.
FAULTS = {"strap_body_to_sub": None, "open_net": None, "ring_gap": 0.0, "cut_ring_tap": False,
          "join_bodies": None, "short_nets": None, "strip_w": NW_W, "strip_gap": 0.0,
          "dnw_neighbour": None, "cell_unit_w": None}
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
W_MIN = 0.42      # diff/tap.2: the kit's least transistor width (the cell_unit_w knob's floor)


def pins(n: int) -> list:
    """Port order of the tile (the schematic's, flow/netlist.row_ports)."""
    return netlist.row_ports(n)


def _grid_num(name, x, lo=None, strict=False):
    """x as a float on the 5 nm grid, >= lo (> lo if strict); else a one-line ValueError."""
    if isinstance(x, bool):
        raise ValueError(f"{name}: a length in um, got {x!r}")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: a length in um, got {x!r}") from None
    if lo is not None and (v <= lo if strict else v < lo):
        raise ValueError(f"{name}: must be {'>' if strict else '>='} {lo} um, got {x!r}")
    if not fl.on_grid(v):
        raise ValueError(f"{name}: {v} um is not on the {GRID} um grid")
    return snap(v)


def params(spec, strap_body_to_sub=None, open_net=None, ring_gap=0.0, cut_ring_tap=False,
           join_bodies=False, short_nets=None, strip_w=NW_W, strip_gap=0.0,
           dnw_neighbour=None, cell_unit_w=None) -> dict:
    """Layout parameters from the spec's design sizes (unit w/l/count/rows, cascode, switch,
    tile.cells) plus the fault/edge knobs, all off by default:
      strap_body_to_sub=i   cell i's body tap via'd to the T1 bar (VSUB)
      open_net=N            net N (OPEN_NETS) cut in cell 1
      ring_gap=x            an x um gap in the top of the n-well ring (and its n-tap), over cell 1
      cut_ring_tap=True     the n-tap ring not connected to the VDNW pin (its met1 bridge left off)
      join_bodies=(i, j)    adjacent bodies i, j joined by a met2 bar (True: (0, 1))
      short_nets=(a, b)     two adjacent met1 buses of BUSES shorted at their left end
      strip_w=x             n-well strip width between p-wells (nominal: the kit minimum NW_W)
      strip_gap=x           an x um gap in the strip between cells 0 and 1 (their p-wells merge)
      dnw_neighbour=gap     the next block's DNW (3 um wide, n-well over it, n-tap on VDNW)
                            drawn gap um right of the tile's DNW
      cell_unit_w=(i, w)    cell i's units drawn at width w (5 nm grid), the others at the
                            spec's W: a cell-to-cell size error (post_layout_err sees it)"""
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
    if open_net is not None and open_net not in OPEN_NETS:
        raise ValueError(f"open_net must be one of {sorted(OPEN_NETS)}, got {open_net!r}")
    if strap_body_to_sub is not None and (isinstance(strap_body_to_sub, bool)
                                          or strap_body_to_sub not in range(cells)):
        raise ValueError(f"strap_body_to_sub: None or a cell 0..{cells - 1}, got {strap_body_to_sub!r}")
    if not isinstance(cut_ring_tap, bool):
        raise ValueError(f"cut_ring_tap: True or False, got {cut_ring_tap!r}")
    if join_bodies is True:
        join_bodies = (0, 1)
    elif join_bodies is False or join_bodies is None:
        join_bodies = None
    else:
        pair = tuple(join_bodies) if isinstance(join_bodies, (list, tuple)) else ()
        ok = len(pair) == 2 and all(isinstance(i, int) and not isinstance(i, bool) and 0 <= i < cells
                                    for i in pair) and abs(pair[0] - pair[1]) == 1
        if not ok:
            raise ValueError(f"join_bodies: True or two adjacent cells of 0..{cells - 1}, got {join_bodies!r}")
        join_bodies = tuple(sorted(pair))
    if short_nets is not None:
        pair = tuple(short_nets) if isinstance(short_nets, (list, tuple)) else ()
        ok = len(pair) == 2 and all(n in BUSES for n in pair) \
            and abs(BUSES.index(pair[0]) - BUSES.index(pair[1])) == 1
        if not ok:
            raise ValueError(f"short_nets: two adjacent met1 buses of {BUSES}, got {short_nets!r}")
        short_nets = pair
    cell_unit_w = _cell_unit_w(cell_unit_w, cells, float(d["unit"]["w"]), rows // 2)
    p = {
        "unit_w": float(d["unit"]["w"]), "unit_l": float(d["unit"]["l"]), "count": count,
        "rows": rows, "row_pairs": rows // 2, "fingers": fingers, "cells": cells,
        "cas_w": float(d["cascode"]["w"]), "cas_l": float(d["cascode"]["l"]),
        "sw_w": float(d["switch"]["w"]), "sw_l": float(d["switch"]["l"]),
        "strap_body_to_sub": strap_body_to_sub, "open_net": open_net,
        "ring_gap": _grid_num("ring_gap", ring_gap, 0.0), "cut_ring_tap": cut_ring_tap,
        "join_bodies": join_bodies, "short_nets": short_nets,
        "strip_w": _grid_num("strip_w", strip_w, 0.0, strict=True),
        "strip_gap": _grid_num("strip_gap", strip_gap, 0.0),
        "dnw_neighbour": None if dnw_neighbour is None else _grid_num("dnw_neighbour", dnw_neighbour, 0.0, strict=True),
        "cell_unit_w": cell_unit_w,
    }
    fr = frame(p)
    pw_w, pw_h = fr["ring"][2] - fr["ring"][0] + 2 * PTAP_NW, fr["ring"][3] - fr["ring"][1] + 2 * PTAP_NW
    if p["ring_gap"] > pw_w - 0.6:   # the n-tap is cut 0.3 beyond the gap on each side
        raise ValueError(f"ring_gap: {p['ring_gap']} um, at most {snap(pw_w - 0.6)} (cell 1's p-well width - 0.6)")
    if p["strip_gap"] > pw_h - 0.2:
        raise ValueError(f"strip_gap: {p['strip_gap']} um, at most {snap(pw_h - 0.2)} (the p-well height - 0.2)")
    # the neighbour's n-well (NW_OUT beyond its DNW) must clear the tile's substrate ring
    nb_min = snap(2 * fl.NW_OUT + PTAP_NW + TAPW + 0.13)
    if p["dnw_neighbour"] is not None and p["dnw_neighbour"] < nb_min:
        raise ValueError(f"dnw_neighbour: {p['dnw_neighbour']} um, at least {nb_min} "
                         "(its n-well must clear the tile's substrate ring)")
    return p


def _cell_unit_w(knob, cells: int, w0: float, row_pairs: int):
    """cell_unit_w: None or (cell, width). The width lies on the grid between the kit's
    minimum (diff/tap.2, 0.42) and as wide as the cell's frame (drawn for the spec's W) takes:
    each row pair grows by 2 (w - w0) towards the body ring, which sits ARR_END beyond it."""
    if knob is None:
        return None
    pair = tuple(knob) if isinstance(knob, (list, tuple)) else ()
    if len(pair) != 2 or isinstance(pair[0], bool) or not isinstance(pair[0], int) or pair[0] not in range(cells):
        raise ValueError(f"cell_unit_w: None or (cell 0..{cells - 1}, width um), got {knob!r}")
    w_max = snap(math.floor((w0 + ARR_END / (2 * row_pairs)) / GRID + 1e-6) * GRID)
    w = _grid_num("cell_unit_w", pair[1], W_MIN)
    if w > w_max:
        raise ValueError(f"cell_unit_w: {w} um, at most {w_max} (the array must fit the cell's body ring)")
    return (pair[0], w)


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
    pitch = snap(ring[2] - ring[0] + 2 * PTAP_NW + p["strip_w"])
    centred = xd / 2 - (bg["left"] + bg["right"]) / 2
    band_x = snap(min(max(centred, lo), hi + widen))
    ns_x = band_x + p["cas_w"] / 2          # NS via: on the cascode's centre, on the drain bus
    if not (p["unit_l"] + SD + 0.2 <= ns_x <= xd - p["unit_l"] - SD - 0.2):
        raise ValueError(f"cascode centre x={ns_x:.2f} is off the array's drain bus "
                         f"({xd:.2f} um long): this floorplan does not take these sizes")
    return {"xd": xd, "sz": sz, "ring": ring, "pitch": pitch, "band_x": band_x, "band_centred": centred,
            "band_room": (lo, hi + widen), "widen": widen, "spine": spine, "bg": bg}


def _cell(g: Geometry, p: dict, fr: dict, ox: float, oy: float, idx: int) -> dict:
    """One cell's p-well contents with its array origin at (ox, oy): the unit array, its NS,
    VBIAS and VSS connections and the body p-tap ring with the B drop's via."""
    W, L, F, RP = p["unit_w"], p["unit_l"], p["fingers"], p["row_pairs"]
    if p["cell_unit_w"] and p["cell_unit_w"][0] == idx:   # planted: this cell's units off size
        W = p["cell_unit_w"][1]
    opened = p["open_net"] if idx == 1 else None
    a = fl.unit_array(g, ox, oy, W, L, F, RP, src_spine=fr["spine"])
    xd = a["xd"]
    X = lambda x: ox + x                      # noqa: E731
    Y = lambda y: oy + y                      # noqa: E731
    ns_x = X(fr["band_x"] + p["cas_w"] / 2)
    if opened != "NS":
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
    if opened != "B":
        g.via(bpx, bpy)
    else:
        g.r("metal1", bpx - VP, bpy - VP, bpx + VP, bpy + VP)
    return {"drop_B": (bpx, bpy), "drop_VBIAS": (X(VBIAS_X), yc0), "drop_VSS": (vss_x, Y(-0.9)),
            "vss_bar": (Y(-1.05), Y(1.5)),
            "drop_NS": (ns_x, a["drain_y"][-1]), "body_top": (bpx, Y(by2 - TAPW / 2)),
            "band_x": X(fr["band_x"]), "ring": (X(bx1), Y(by1), X(bx2), Y(by2))}


def _devices(g: Geometry, p: dict, a: dict, ytop: float, idx: int) -> dict:
    """The cell's cascode + switch band (flow/layout.device_band), top at ytop, NS from the
    array's drain bus; the open_net fault NC cuts cell 1's NC strip at the cascode."""
    opened = p["open_net"] if idx == 1 else None
    return fl.device_band(g, a["band_x"], ytop, p["cas_w"], p["cas_l"], p["sw_w"], p["sw_l"],
                          ns_from=a["drop_NS"][1], open_nc=opened == "NC")


def _neighbour(g: Geometry, dnw: tuple, gap: float, ring_met1_x: float):
    """The next block's DNW edge, `gap` right of the tile's DNW: a DNW of the minimum width
    (dnwell.2) and the tile's height, n-well over all of it (0.4 beyond: nwell.5a; a p-well
    inside a ring would need 2 x 1.03 + 1.27 = 3.33 um), an n-tap + li + met1 band in it,
    bridged in met1 to the tile's ring (VDNW), over the tile's substrate ring (li only)."""
    x1, y1, y2 = dnw[2] + gap, dnw[1], dnw[3]
    x2 = x1 + fl.DNW_W
    g.r("dnwell", x1, y1, x2, y2)
    g.r("nwell", x1 - fl.NW_OUT, y1 - fl.NW_OUT, x2 + fl.NW_OUT, y2 + fl.NW_OUT)
    cx = (x1 + x2) / 2
    g.tap_band("n", cx - TAPW / 2, y1 + 0.5, cx + TAPW / 2, y2 - 0.5, metal=True)
    ym = (y1 + y2) / 2
    g.r("metal1", ring_met1_x, ym - 0.2, cx, ym + 0.2)


def shapes(p: dict) -> Geometry:
    g = Geometry()
    N, fr = p["cells"], frame(p)
    ring, pitch = fr["ring"], fr["pitch"]
    edge = NW_IN + PTAP_NW                   # DNW edge to a body ring (and strip to body ring)
    off_x, off_y = edge - ring[0], edge - ring[1]
    bw, bh = ring[2] - ring[0], ring[3] - ring[1]
    dnw = (0.0, 0.0, snap(N * bw + (N - 1) * (2 * PTAP_NW + p["strip_w"]) + 2 * edge), snap(bh + 2 * edge))
    cells = [_cell(g, p, fr, off_x + i * pitch, off_y, i) for i in range(N)]
    # one DNW; strips between neighbouring body rings; ring gap over cell 1; strip gap in strip 0
    strips = [c["ring"][2] + PTAP_NW for c in cells[:-1]]
    ring_gap = strip_gap = None
    if p["ring_gap"] > 0:
        mid = (cells[1]["ring"][0] + cells[1]["ring"][2]) / 2
        ring_gap = (snap(mid - p["ring_gap"] / 2), snap(mid + p["ring_gap"] / 2))
    if p["strip_gap"] > 0:
        ym = (dnw[1] + dnw[3]) / 2
        strip_gap = (0, snap(ym - p["strip_gap"] / 2), snap(ym + p["strip_gap"] / 2))
    wells = fl.dnw_wells(g, *dnw, strips=strips, strip_w=p["strip_w"], ring_gap=ring_gap,
                         strip_gap=strip_gap)
    rmid = wells["ring_mid"]
    # VDNW pin: a met1 pad just outside the DNW's top edge, bridged to the ring's met1
    # (cut_ring_tap leaves the bridge off: the pin stays, the ring's n-tap is off it)
    vx = dnw[0] + VDNW_PAD_X
    ring_met1_top = dnw[3] - rmid + CT / 2 + 0.06
    g.r("metal1", vx - 0.3, dnw[3] + 0.1, vx + 0.3, dnw[3] + 0.4)
    if not p["cut_ring_tap"]:
        g.r("metal1", vx - 0.2, ring_met1_top - 0.1, vx + 0.2, dnw[3] + 0.1)
    g.label("VDNW", "metal1", vx - 0.2, dnw[3] + 0.15, vx + 0.2, dnw[3] + 0.35)
    # T1 substrate tap bar below the DNW, the device bands, T2, the buses, the pins
    sx1 = dnw[0] - fl.NW_OUT - PTAP_NW - TAPW
    sx2 = dnw[2] + fl.NW_OUT + PTAP_NW + TAPW
    t1 = (dnw[1] - fl.NW_OUT - PTAP_NW - TAPW, dnw[1] - fl.NW_OUT - PTAP_NW)
    yt = t1[0] - 0.3                              # device band top (switch diffusion)
    devs = [_devices(g, p, a, yt, i) for i, a in enumerate(cells)]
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
    if p["join_bodies"]:   # planted fault: mcon + via on both body rings' top-left corner, met2 bar
        i, j = p["join_bodies"]
        (xa, yj), (xb, _) = cells[i]["body_top"], cells[j]["body_top"]
        for x in (xa, xb):
            g.mcon_via(x, yj)
        g.r("metal2", xa, yj - DW, xb, yj + DW)
    allx = []
    for i, (a, d) in enumerate(zip(cells, devs)):
        opened = p["open_net"] if i == 1 else None
        dr = dict(d["drops"])
        dr["B"], dr["VBIAS"], dr["VSS"] = a["drop_B"], a["drop_VBIAS"], a["drop_VSS"]
        for net, (x, y) in dr.items():
            allx.append(x)
            if net == "VSS":   # wide drop, via bar at the bus, via2 bar into the rail between
                yb = bus_y[net]
                g.drop(x, y, yb[0], VSS_DROP_HW)
                if opened != net:
                    g.via_bar(x - VSS_DROP_HW + 0.03, yb[0] + 0.06, x + VSS_DROP_HW - 0.03, yb[1] - 0.06)
                    g.via2_bar(x - VSS_DROP_HW + fl.V2_M2, yb[1] - 0.03 + VIA2_CLEAR,
                               x + VSS_DROP_HW - fl.V2_M2, a["vss_bar"][0] - 0.03 - VIA2_CLEAR)
            elif net in BUSES:
                yb = bus_y[net]
                g.drop(x, y, yb[0])
                if opened != net:
                    g.via(x, (yb[0] + yb[1]) / 2)
            else:   # per-cell pin on met2 at the bottom
                g.drop(x, y, pin_y)
                g.label(f"{net}{i}", "metal2", x - DW, pin_y, x + DW, pin_y + 0.4)
        if p["strap_body_to_sub"] == i:   # planted fault: body drop via'd onto T1 (VSUB)
            g.via(dr["B"][0], (t1[0] + t1[1]) / 2)
    bx1, bx2 = min(allx) - 0.4, max(allx) + 0.4
    for n in BUSES:
        g.r("metal1", bx1, bus_y[n][0], bx2, bus_y[n][1])
        if n != "VSS":
            g.label(n, "metal1", bx1, bus_y[n][0], bx1 + 0.4, bus_y[n][1])
    # the VSS rail over the tile's full width; its pin at the left end (VSS_RAIL)
    rail = (bus_y["VSS"][0], max(c["vss_bar"][1] for c in cells))
    g.r(VSS_RAIL, sx1, rail[0], sx2, rail[1])
    g.label("VSS", VSS_RAIL, sx1, rail[0], sx1 + 0.4, rail[1])
    if p["short_nets"]:   # planted fault: met1 across the gap between two adjacent buses
        ys = [v for n in p["short_nets"] for v in bus_y[n]]
        g.r("metal1", bx1, min(ys), bx1 + 0.4, max(ys))
    t1c = (t1[0] + t1[1]) / 2
    g.label("VSUB", "metal1", sx1 + 0.2, t1c - 0.145, sx1 + 0.6, t1c + 0.145)
    g.info = _info(p, fr, g, dnw, wells["pwells"])
    if p["dnw_neighbour"] is not None:   # drawn after the tile's figures are taken
        _neighbour(g, dnw, p["dnw_neighbour"], dnw[2] - rmid - CT / 2 - 0.06)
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
    if p["cell_unit_w"]:
        ws[p["cell_unit_w"][0]] = p["cell_unit_w"][1]
    gate = sum(ws) * p["count"] * p["unit_l"]
    arr = fr["ring"][2] - fr["ring"][0] - 2 * TAPW, fr["ring"][3] - fr["ring"][1] - 2 * TAPW
    bg, (lo, hi) = fr["bg"], fr["band_room"]
    return {
        "cells": N, "cell_pitch": fr["pitch"], "strip_w": p["strip_w"],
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
    design = sorted((k, v) for k, v in p.items() if k not in FAULTS)
    faults = sorted((k, v) for k, v in p.items() if k in FAULTS and v != FAULTS[k])
    header = [f"generated by blocks/unary_cell/layout.py: {TOP}", f"params: {design}"]
    if faults:
        header.append(f"faults: {faults}")
    return fl.paint_tcl(g, TOP, pins(p["cells"]), header)


def write_tcl(spec, out_dir, **faults) -> Path:
    """Write <out_dir>/dactrim_unary_row.tcl for the design (faults as keyword args)."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{TOP}.tcl"
    path.write_text(tcl(params(spec, **faults)))
    return path


def build(spec, run_dir, **faults) -> dict:
    """Paint the tile (design + faults) with Magic into run_dir: .tcl, .mag and .gds."""
    from flow import magic
    built = magic.paint(run_dir, write_tcl(spec, run_dir, **faults), TOP)
    built["info"] = info(spec, **faults)
    return built


def info(spec, **faults) -> dict:
    """Measured tile figures (pitch, bounding box, area per cell, DNW, p-wells, overheads)
    without running Magic."""
    return shapes(params(spec, **faults)).info
