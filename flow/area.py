"""Area model (issue 6 item 5): layout area in um2 from drawn pitches and the kit's rules.

Pure Python, no ngspice and no Magic. Three kinds of constant, each named with its source:
- pitches of the drawn row tile, imported from flow/layout.py (primitives) and
  blocks/unary_cell/layout.py (the tile's placement) where they are named there, otherwise
  written here with the function that draws them (tests/test_area.py holds the model against
  `layout.shapes()` at several unit sizes and cell counts, so a drift in either shows);
- rules of the kit ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, the res_xhigh_po model and
  the kit's own resistor generator in sky130A.tcl); `kit_mismatches()` re-reads each one where
  it lies and lists any that moved;
- standard-cell sizes, read at run time from the kit's sky130_fd_sc_hd LEF (`cell_size`).

Floorplan of a matrix (as the row tile `dactrim_unary_row` is drawn, one "tile row" by default):
    substrate tap ring
    [one DNW: n-well ring over its edge, p-well tiles (body p-tap ring around a units' array)
     split by n-well strips]
    T1 tap bar | cascode + switch band (one per cell) | T2 tap bar
    met1 buses VCAS OUTP OUTN VBIAS VSS, per-cell met2 pins
    body channel: one met2 track per cell running to the mux bank at the matrix's end
Breakdowns: `gate` = W*L of the units; `array` = the rest of the drawn arrays (S/D, poly and
li bars, in-array VSS/NS buses, dummies); `cascode_switch` = the device band with its two tap
bars; `routing` = buses, pins and channels; `wells` = everything that isolation and tapping
cost (DNW, n-well rings and strips, body rings, DNW gaps, substrate ring) = total - the rest.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

from blocks.unary_cell import layout
from . import kit, netlist
from . import layout as fl

# ---- tile pitches (um) -------------------------------------------------------------------
SD = fl.SD                      # S/D contact region between unit gates (netlist.SD_EXT)
TAPW = fl.TAPW                  # every tap band (body ring, n-tap ring, T1/T2, substrate ring)
VSS_BUS_H = layout.VSS_BUS_H    # the tall VSS bus (the cell's source return)
BUSES = layout.BUSES            # met1 buses below the device band
SD_BAND = netlist.SD_BAND       # S/D depth of cascode and switches
ARR_GAPM = fl.ARR_GAPM          # row B top to row A bottom (NS bus between the rows)
ARR_VSS = fl.ARR_SRC            # source (VSS) bus outer edge beyond each row pair
ARR_SIDE = layout.ARR_SIDE      # body ring to the array diffusion (VBIAS spine left, VSS right)
ARR_END = layout.ARR_END        # body ring beyond the outer VSS buses
PTAP_NW = fl.PTAP_NW            # p-tap to n-well as drawn (rule diff/tap.11: PTAP_NW_RULE)
T_CLEAR = 0.3       # layout.shapes: device band to the T1 and T2 tap bars
BUS_H = layout.BUS_H            # met1 bus height (VSS: VSS_BUS_H)
BUS_GAP = layout.BUS_GAP        # gap between buses
BUS_T2 = 0.3 + 0.145 - TAPW / 2   # layout.shapes: top bus 0.3 below T2's met1 (band centre +-0.145)
PIN_STRIP = 0.5     # layout.shapes: per-cell met2 pins end 0.5 below the last bus
SUB_CLEAR = 0.3     # layout.shapes: substrate ring 0.3 below the pins
FINGERS_SPINE = 8   # 16 units as 2 rows of 8 fingers (spec unit.rows); other counts keep 8 per row
# layout.frame: the band's met2 pads sit between the VBIAS drop (on the gate spine) and the
# wide VSS drop (on the source spine); a shorter array widens the cell on the right
VBIAS_X = layout.VBIAS_X
VSS_DROP_X = sum(layout.VSS_SPINE) / 2
VSS_DROP_HW = layout.VSS_DROP_HW

# ---- kit rules (um), sky130A.tech unless noted; kit_mismatches() checks each one ----------
NW_IN = fl.NW_IN    # nwell.5a: n-well overlaps the DNW edge 1.03 inside
NW_OUT = fl.NW_OUT  # nwell.5a: ... and 0.4 outside
DNW_SP = fl.DNW_SP  # dnwell.3: DNW to DNW spacing
DNW_W = fl.DNW_W    # dnwell.2: DNW width (the dnw_neighbour fault's minimal DNW)
NW_W = fl.NW_W      # nwell.1: n-well width (the strip that splits p-wells in one DNW)
NW_SP = fl.NW_SP    # nwell.2a: n-well spacing
PTAP_NW_RULE = 0.13  # diff/tap.11: p-tap to n-well (drawn PTAP_NW)
DIFF_SP = 0.27      # diff/tap.3: diffusion spacing
POLY_SP = 0.21      # poly.2: poly spacing (neighbouring cells' device bands, gate pads)
POLY_DIFF = 0.075   # poly.4: poly to diffusion
NDIFF_NW = 0.34     # diff/tap.9: n-diffusion to n-well
NW_PDIFF = 0.18     # diff/tap.8: n-well overlap of p-diffusion
NW_NTAP = 0.18      # diff/tap.10: n-well overlap of n-tap
MET2_W = 2 * fl.DW  # the tile's met2 drop width (0.2 >= met2.1 0.14)
MET2_SP = 0.14      # met2.2: metal2 spacing
MET2_PITCH = MET2_W + MET2_SP
LU_TAP = 15.0       # LU.2 / LU.2.1: n-diffusion within 15 um of a p-tap
TG_W = 0.42         # diff/tap.2: minimum transistor width (the mux's min-size TGs)
TG_L = 0.15         # poly.1a: minimum poly width (gate length of nfet_01v8 / pfet_01v8)
GATE_PAD = 0.57     # flow/layout.unit_array: poly bar / gate contacts reach 0.57 beyond the diffusion

# ---- res_xhigh_po (ladder) ---------------------------------------------------------------
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # fixed-width variants _0p35 ... _5p73 (models)
RES_HEAD = 2.16     # sky130A.tech "extend xpc/a xhrpoly,uhrpoly 2160" (licon.1c + li.5): contact
                    # head beyond the body at each end (generator: res_to_endcont 1.985 + 0.175)
RES_L_DELTA = 0.16  # sky130A.tech extraction "l=l+0.16": drawn body = model L - 0.16
RES_SP = 0.48       # sky130A.tcl res_xhigh_po_*_draw res_spacing (= poly.9): stripe to stripe
RES_GUARD = 0.83    # kit generator's p-tap guard ring per side (0.48 res_diff_spacing + 0.35
                    # ring), measured: gencell res_xhigh_po_0p35 nx=15 guard 1 vs 0 adds 1.66
RES_LMIN = 0.5      # sky130A.tcl res_xhigh_po_*_defaults lmin
# combined/continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po (tt, 2 kohm/sq):
RES_RSH = 2000.0    # parameters_res_nom.spice sw_sky130_fd_pr__res_xhigh_po_rs
RES_DW = 0.056      # weff = w - 0.056
RES_DL = 0.0592     # leff = l - 0.0592
RES_NARROW = 0.0672  # current-crowding term for w < 0.69: weff - 0.0672*max(0.69-w, 0)
RES_HEAD_OHM_UM = 188.2   # rhead0 = 188.2/(weff' + 1.41) per head, two heads per resistor
RES_HEAD_W = 1.41
# Ladder total: 15 cells' bodies draw at most 43 pA each at the window's forward end (85 C,
# measured); all on one tap through its worst Thevenin resistance R/4 = 50 kohm that is 32 uV,
# 0.24 % of a 13.3 mV tap step; the ladder itself then carries 0.2 V / 200 kohm = 1 uA.
R_LADDER = 200e3

# ---- standard cells (mux16) --------------------------------------------------------------
LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SC = "sky130_fd_sc_hd__"
# Placement utilisation of the per-cell mux block (std cells and the TG bank): the block is
# the same ~40 cells and 32 transistors repeated 15 times and placed by hand (or with a fixed
# script), not a random netlist, so 0.7 leaves 30 % for tap cells (tapvpwrvgnd_1 every <15 um,
# LU.2), the 32 gate lines and 16 ladder taps (met1/met2 over the cells) and row ends;
# automated P&R of a small block usually needs 0.5-0.6.
UTIL = 0.7

KIT_RULES = [   # (constant, kit file, regex whose group(1) is the value in the file's unit, scale)
    ("DNW_SP", "libs.tech/magic/sky130A.tech", r"spacing dnwell dnwell (\d+) .*dnwell\.3", 1e-3),
    ("NW_W", "libs.tech/magic/sky130A.tech", r"width allnwell (\d+) .*nwell\.1", 1e-3),
    ("NW_SP", "libs.tech/magic/sky130A.tech", r"spacing allnwell allnwell (\d+) .*nwell\.2a", 1e-3),
    ("DNW_W", "libs.tech/magic/sky130A.tech", r"width dnwell (\d+) .*dnwell\.2", 1e-3),
    ("NW_IN", "libs.tech/magic/sky130A.tech", r"templayer dnwell_shrink dnwell\s+shrink (\d+)", 1e-3),
    ("NW_OUT", "libs.tech/magic/sky130A.tech", r"templayer nwell_missing dnwell\s+grow (\d+)", 1e-3),
    ("PTAP_NW_RULE", "libs.tech/magic/sky130A.tech", r"spacing \*psd allnwell (\d+) .*\s+.*diff/tap\.11", 1e-3),
    ("DIFF_SP", "libs.tech/magic/sky130A.tech",
     r"spacing alldifflv,var,varhvt,corenvar,corepvar,fomfill \\\s+alldifflv\S* (\d+)", 1e-3),
    ("POLY_SP", "libs.tech/magic/sky130A.tech", r"spacing allpoly,polyfill allpoly,polyfill (\d+)", 1e-3),
    ("POLY_DIFF", "libs.tech/magic/sky130A.tech", r"\s(\d+) corner_ok allfets \\\s+\"poly spacing to Diffusion", 1e-3),
    ("NDIFF_NW", "libs.tech/magic/sky130A.tech", r"spacing \*ndiff,\*ndiode,nfet allnwell (\d+)", 1e-3),
    ("NW_PDIFF", "libs.tech/magic/sky130A.tech", r"surround \*pdiff,\*pdiode,pfet,scpfet,ppu allnwell (\d+)", 1e-3),
    ("NW_NTAP", "libs.tech/magic/sky130A.tech", r"surround \*nsd allnwell (\d+)", 1e-3),
    ("MET2_SP", "libs.tech/magic/sky130A.tech", r"spacing allm2\s+allm2,obsm2,m2fill (\d+)", 1e-3),
    ("TG_W", "libs.tech/magic/sky130A.tech", r"edge4way \*poly allfetsstd (\d+) allfets", 1e-3),
    ("TG_L", "libs.tech/magic/sky130A.tech", r"width allpoly,polyfill (\d+)", 1e-3),
    ("LU_TAP", "libs.tech/magic/sky130A.tech", r"N-diff distance to P-tap must be < ([\d.]+)um \(LU\.2\)", 1.0),
    ("RES_HEAD", "libs.tech/magic/sky130A.tech", r"extend\s+xpc/a xhrpoly,uhrpoly (\d+)", 1e-3),
    ("RES_L_DELTA", "libs.tech/magic/sky130A.tech",
     r"sky130_fd_pr__res_xhigh_po_0p35\s+uhrpoly \\\s+xpc .* l=l\+([\d.]+)", 1.0),
    ("RES_SP", "libs.tech/magic/sky130A.tcl",
     r"proc sky130::sky130_fd_pr__res_xhigh_po_0p35_draw[\s\S]*?res_spacing\s+([\d.]+)", 1.0),
    ("RES_LMIN", "libs.tech/magic/sky130A.tcl",
     r"res_xhigh_po_0p35_defaults \{\} \{\s+return \{w 0.350 l [\d.]+ m 1 nx 1 wmin 0.350 lmin ([\d.]+)", 1.0),
    ("RES_RSH", "libs.tech/combined/continuous/parameters_res_nom.spice",
     r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)", 1.0),
    ("RES_DW", "libs.tech/combined/continuous/models_resistors.spice",
     r"sky130_fd_pr__res_xhigh_po r0[\s\S]*?weff = \{w-([\d.]+)", 1.0),
    ("RES_DL", "libs.tech/combined/continuous/models_resistors.spice",
     r"sky130_fd_pr__res_xhigh_po r0[\s\S]*?leff = \{l-([\d.]+)", 1.0),
    ("RES_HEAD_OHM_UM", "libs.tech/combined/continuous/models_resistors.spice",
     r"sky130_fd_pr__res_xhigh_po r0[\s\S]*?rhead0 = \{([\d.]+)/", 1.0),
    ("RES_NARROW", "libs.tech/combined/continuous/models_resistors.spice",
     r"sky130_fd_pr__res_xhigh_po r0[\s\S]*?rhead0 = \{[\d.]+/\(weff-([\d.]+)\*", 1.0),
    ("RES_HEAD_W", "libs.tech/combined/continuous/models_resistors.spice",
     r"sky130_fd_pr__res_xhigh_po r0[\s\S]*?rhead0 = \{[^}]*\+([\d.]+)\)\}", 1.0),
]


def kit_mismatches() -> list:
    """Re-read every KIT_RULES value from the kit where it lies; one line per mismatch."""
    out, texts = [], {}
    for name, rel, rx, scale in KIT_RULES:
        if rel not in texts:
            texts[rel] = kit.kit_file(rel).read_text(errors="replace")
        m = re.search(rx, texts[rel])
        if not m:
            out.append(f"{name}: pattern not found in {rel}")
        elif not math.isclose(float(m.group(1)) * scale, globals()[name], rel_tol=1e-9):
            out.append(f"{name}: {globals()[name]} here, {float(m.group(1)) * scale} in {rel}")
    return out


# ---- standard cells from the kit's LEF ---------------------------------------------------
@lru_cache(maxsize=None)
def _lef_sizes() -> dict:
    try:
        path = kit.kit_file(LEF)
    except kit.KitMissing as e:
        raise kit.KitMissing("nokit: area.mux16 reads standard-cell sizes from the kit's LEF: "
                             + str(e).removeprefix("nokit: ")) from None
    sizes, cur = {}, None
    for line in path.read_text(errors="replace").splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "MACRO":
            cur = t[1]
        elif cur and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
            sizes[cur] = (float(t[1]), float(t[3].rstrip(";")))
            cur = None
    return sizes


def cell_size(name: str) -> tuple:
    """(width, height) um of sky130_fd_sc_hd cell `name` (with or without the prefix), from
    the kit's LEF SIZE line. KitMissing ('nokit: ...') without the kit, KeyError if absent."""
    full = name if name.startswith(SC) else SC + name
    sizes = _lef_sizes()
    if full not in sizes:
        raise KeyError(f"{full}: no SIZE in {LEF}")
    return sizes[full]


# ---- devices of the spine (cascode, switches) from the spec -----------------------------
@lru_cache(maxsize=None)
def _spec_devices() -> tuple:
    from . import spec as speclib
    d = speclib.load().design
    return (float(d["cascode"]["w"]), float(d["cascode"]["l"]),
            float(d["switch"]["w"]), float(d["switch"]["l"]))


def _band(devices=None) -> dict:
    """One cell's cascode + switch band as layout._devices draws it: width from
    layout.band_geometry, height = NS sd + Lc + NC sd (cascode) with the switch column
    (Ls, sd, Ls, sd) stacked on the shared NC region; `met2` the x span of its met2 pads."""
    cw, cl, sw, sl = devices or _spec_devices()
    bg = layout.band_geometry({"cas_w": cw, "sw_w": sw})
    h = SD_BAND + sl + SD_BAND + max(cl, sl) + SD_BAND
    return {"w": bg["width"], "h": h, "stack": TAPW + T_CLEAR + h + T_CLEAR + TAPW,
            "met2": bg["met2"][1] - bg["met2"][0]}


def _band_widen(arr: dict, band: dict) -> float:
    """Extra cell width (um) when the band's met2 pads do not fit between the VBIAS drop and
    the VSS drop of an array of diffusion length xd (layout.frame moves the VSS spine, its
    drop and the body ring right by the shortfall): 0 for arrays longer than ~8.1 um."""
    room = arr["xd"] + VSS_DROP_X - VSS_DROP_HW - (VBIAS_X + fl.DW) - 2 * MET2_SP
    short = band["met2"] - room
    return math.ceil(round(short / fl.GRID, 6)) * fl.GRID if short > 0 else 0.0   # up to the grid


def _route_h() -> float:
    """Bus band below T2 as layout.shapes draws it: buses, gaps, the pin strip."""
    buses = sum(VSS_BUS_H if n == "VSS" else BUS_H for n in BUSES) + BUS_GAP * (len(BUSES) - 1)
    return BUS_T2 + buses + PIN_STRIP


# substrate ring and clearances around a DNW (layout.shapes): n-well overhang + p-tap spacing
DNW_MARGIN = NW_OUT + PTAP_NW            # DNW edge to a substrate tap band
SIDE = DNW_MARGIN + TAPW                 # DNW edge to the outside of the substrate ring
BOTTOM = SUB_CLEAR + TAPW                # below the pins: the substrate ring
WELL_EDGE = PTAP_NW + NW_IN              # body ring outside to DNW edge


def _array(w: float, l: float, units: int, rows=None) -> dict:
    """The units' array as layout._cell draws it: `rows` rows (even: mirrored in pairs about
    the NS bus) of an even finger count (source at both ends), S/D shared; dummies fill a
    count that does not divide. Block = diffusion plus spines and buses, inside the body ring."""
    if w <= 0 or l <= 0 or units < 1:
        raise ValueError(f"array: w={w}, l={l}, units={units}")
    rows = rows or max(2, 2 * round(units / (2 * FINGERS_SPINE)))
    if rows % 2:
        raise ValueError(f"rows={rows}: the array is drawn in mirrored row pairs")
    fingers = 2 * math.ceil(units / (2 * rows))
    xd = fingers * l + (fingers + 1) * SD
    pp = 2 * w + ARR_GAPM + 2 * ARR_VSS
    bw, bh = xd + 2 * ARR_SIDE, rows // 2 * pp + 2 * ARR_END
    return {"rows": rows, "fingers": fingers, "dummies": rows * fingers - units, "xd": xd,
            "w": bw, "h": bh, "area": bw * bh, "gate": units * w * l}


def _lu_strips(span: float) -> int:
    """Extra p-tap strips across a block of height `span` tapped only above and below, so that
    no n-diffusion is LU_TAP or more from a tap (LU.2, LU.2.1)."""
    return max(0, math.ceil(span / (2 * LU_TAP)) - 1)


def _tile(arr: dict, widen: float = 0.0) -> dict:
    """A p-well tile: the array inside its body p-tap ring (widened on the right by `widen`,
    _band_widen); the ring taps all four sides, so LU strips (across the rows) are needed
    only when both sides exceed 2 LU_TAP."""
    strips = _lu_strips(arr["h"]) if min(arr["w"], arr["h"]) > 2 * LU_TAP else 0
    # rounded to 1e-6 um: where the band sets the width it must not depend on xd's float noise
    return {"w": round(arr["w"] + widen + 2 * TAPW, 6), "h": arr["h"] + 2 * TAPW + strips * (TAPW + 2 * ARR_END),
            "lu_strips": strips}


def _breakdown(total_w, total_h, gate, array, band_area, route_area, **extra) -> dict:
    total = total_w * total_h
    wells = total - gate - array - band_area - route_area
    if wells < -1e-6:
        raise AssertionError(f"area model: negative well term {wells:.3f}")
    out = {"gate": gate, "array": array, "wells": wells, "cascode_switch": band_area,
           "routing": route_area, "total": total}
    out.update(extra)
    return out


def unary_matrix(w: float, l: float, cells: int = 15, units: int = 16, dnw: str = "shared",
                 rows=None, tile_rows: int = 1, body_channel: bool = True, devices=None) -> dict:
    """Area (um2) of the unary current-cell matrix, each cell's units in their own isolated
    p-well with a body p-tap ring.

    dnw="own": every cell has its own DNW + n-well ring, cells DNW_SP apart (the issue-5
    spine pair's floorplan; kept for the budget's comparison, no longer drawn).
    dnw="shared": all p-wells in one DNW, split by NW_W n-well strips (PTAP_NW to each body
    ring), one n-well ring over the DNW edge: with tile_rows=1 and body_channel=False this is
    the drawn row tile `dactrim_unary_row` (row_tile; tests/test_area.py holds pitch, width,
    height and DNW to the generator). Per cell a cascode + switch band below the DNW;
    buses and pins as the spine; with body_channel one met2 track per cell runs in a channel
    under the buses to the mux bank at the matrix's end. tile_rows stacks the cells in rows
    (own: each row with its band; shared: at most 2, mirrored about the DNW's middle, the
    upper row's band above it); upper rows' body tracks go down a side channel."""
    if dnw not in ("own", "shared"):
        raise ValueError(f"dnw must be 'own' or 'shared', got {dnw!r}")
    if cells < 1 or tile_rows < 1 or (dnw == "shared" and tile_rows > 2):
        raise ValueError(f"cells={cells}, tile_rows={tile_rows}: one shared DNW holds at most 2 rows")
    arr, band = _array(w, l, units, rows), _band(devices)
    # Corrected with the row tile: the model let a cell's band use its whole pitch, but the
    # drawn cell's VBIAS and VSS drops run down beside the band, so an array shorter than the
    # band's met2 span plus those drops (L < ~0.75 um at 8 fingers) widens the cell
    # (layout.frame): +2.1 % matrix area at 0.65 um, +12.6 % at 0.5 um, none at 0.8 and up.
    # That area lands in `wells`.
    tile = _tile(arr, _band_widen(arr, band))
    cols = math.ceil(cells / tile_rows)
    below = DNW_MARGIN + band["stack"] + _route_h()
    chan = cols * MET2_PITCH if body_channel else 0.0
    if dnw == "own":
        dnw_w, dnw_h = tile["w"] + 2 * WELL_EDGE, tile["h"] + 2 * WELL_EDGE
        pitch = max(dnw_w + DNW_SP, band["w"] + POLY_SP)
        inner_w = (cols - 1) * pitch + max(dnw_w, band["w"])
        h = tile_rows * (SIDE + dnw_h + below + chan) + BOTTOM
        n_dnw = cells
    else:
        sep = 2 * PTAP_NW + NW_W
        pitch = max(tile["w"] + sep, band["w"] + POLY_SP)
        dnw_w = (cols - 1) * pitch + tile["w"] + 2 * WELL_EDGE
        dnw_h = tile_rows * tile["h"] + (tile_rows - 1) * sep + 2 * WELL_EDGE
        inner_w = max(dnw_w, (cols - 1) * pitch + band["w"])
        h = dnw_h + tile_rows * (below + chan + BOTTOM) + (SIDE if tile_rows == 1 else 0.0)
        n_dnw = 1
    side_chan = (cells - cols) * MET2_PITCH if body_channel else 0.0   # upper rows' tracks
    total_w = inner_w + 2 * SIDE + side_chan
    gate = cells * arr["gate"]
    return _breakdown(
        total_w, h, gate, cells * arr["area"] - gate,
        tile_rows * band["stack"] * inner_w,
        tile_rows * (_route_h() + chan) * inner_w + side_chan * h,
        dims={"w": total_w, "h": h, "cols": cols, "tile_rows": tile_rows, "pitch": pitch,
              "dnw": (dnw_w, dnw_h), "n_dnw": n_dnw, "array": (arr["w"], arr["h"]),
              "rows": arr["rows"], "fingers": arr["fingers"], "body_channel_h": chan,
              "lu_strips": tile["lu_strips"]})


def row_tile(w: float, l: float, cells: int = 3, units: int = 16, rows: int = 2, devices=None) -> dict:
    """The drawn row tile (blocks/unary_cell/layout.py): `cells` cells in one DNW split by
    n-well strips, pins at the bottom edge, no body channel."""
    return unary_matrix(w, l, cells=cells, units=units, dnw="shared", rows=rows,
                        body_channel=False, devices=devices)


def binary_segment(w: float, l: float, units: int = 15, wells: int = 1, extra_units: int = 0,
                   extra_area_um2: float = 0.0, rows=None, devices=None) -> dict:
    """Binary segment: 1+2+...+2**(n-1) units (units = 2**n - 1) plus `extra_units` (the
    reference diode replica) in `wells` p-wells of one DNW (split by n-well strips, each with
    its body ring), one cascode + switch band per binary branch below the DNW, the spine's
    buses; `extra_area_um2` (the calibration unit) is added as it is, under `extra`.
    rows=None takes the row count (even, 2 .. 16) of least area: the n bands side by side are
    wider than a short array, so fewer, longer rows fill the width they set."""
    n = int(round(math.log2(units + 1)))
    if 2 ** n - 1 != units or wells < 1:
        raise ValueError(f"binary segment: units={units} is not 2**n - 1, or wells={wells}")
    if rows is None:
        return min((binary_segment(w, l, units, wells, extra_units, extra_area_um2, r, devices)
                    for r in range(2, 17, 2)), key=lambda d: d["total"])
    per_well = math.ceil((units + extra_units) / wells)
    arr, band = _array(w, l, per_well, rows), _band(devices)
    tile = _tile(arr)
    sep = 2 * PTAP_NW + NW_W
    dnw_w = wells * tile["w"] + (wells - 1) * sep + 2 * WELL_EDGE
    dnw_h = tile["h"] + 2 * WELL_EDGE
    band_w = n * band["w"] + (n - 1) * POLY_SP
    inner_w = max(dnw_w, band_w)
    h = SIDE + dnw_h + DNW_MARGIN + band["stack"] + _route_h() + BOTTOM
    gate = (units + extra_units) * w * l
    out = _breakdown(inner_w + 2 * SIDE, h, gate, wells * arr["area"] - gate,
                     band["stack"] * inner_w, _route_h() * inner_w,
                     dims={"w": inner_w + 2 * SIDE, "h": h, "dnw": (dnw_w, dnw_h),
                           "branches": n, "array": (arr["w"], arr["h"]),
                           "rows": arr["rows"], "fingers": arr["fingers"]})
    out["extra"] = float(extra_area_um2)
    out["total"] += out["extra"]
    return out


def _tg_bank(taps: int) -> dict:
    """`taps` transmission gates of min-size nfet_01v8 + pfet_01v8: an nfet row in the
    substrate and a pfet row in an n-well, each of taps/2 pairs (tap | gate | out | gate | tap,
    the pair sharing the output region), pairs DIFF_SP apart; gate contacts alternate above and
    below a row (GATE_PAD, as the spine's poly bars); a p-tap bar under the nfets and an
    n-tap bar over the pfets."""
    pairs = math.ceil(taps / 2)
    row_w = pairs * (3 * SD + 2 * TG_L) + (pairs - 1) * DIFF_SP
    row_h = GATE_PAD + TG_W + GATE_PAD
    between = max(2 * GATE_PAD + POLY_SP, NDIFF_NW + NW_PDIFF)   # ndiff top to pdiff bottom
    h = (TAPW + POLY_DIFF) + row_h + (between - 2 * GATE_PAD) + row_h + (POLY_DIFF + TAPW + NW_NTAP)
    w = row_w + 2 * NW_PDIFF
    return {"w": w, "h": h, "area": w * h, "gate": 2 * taps * TG_W * TG_L}


def mux16(count: int = 15, taps: int = 16, storage: str = "dlxtp_1", util: float = UTIL,
          style: str = "tree") -> dict:
    """Per-cell taps:1 transmission-gate mux with its code storage, `count` cells. Per cell:
    `bits` storage cells (dlxtp_1: a latch written from a shared code bus by a per-cell
    strobe; dfxtp_1 for a flop) and `bits` inv_1 for the code's complements, then either
    style "tree": a binary tree of 2:1 TG stages (taps/2 + taps/4 + ... + 1 pairs = 2 (taps-1)
      TGs) switched by the code bits themselves: no decoder. Four TGs in series cost nothing
      here: the body taps carry pA-to-nA currents;
    style "onehot": `taps` TGs and a one-hot decode, `taps` nor<bits>_1 for the nfet selects
      and `taps` inv_1 for the pfet selects.
    Sizes from the kit's LEF. Std cells and the TG bank are placed at utilisation `util`."""
    bits = max(1, math.ceil(math.log2(taps)))
    if style not in ("tree", "onehot"):
        raise ValueError(f"mux16: unknown style {style!r} (tree, onehot)")
    if bits > 4 or not 0 < util <= 1:
        raise ValueError(f"mux16: taps={taps} needs nor{bits} (sky130_fd_sc_hd has nor2..nor4); util={util}")
    counts = {storage: bits, "inv_1": bits}
    tgs = taps
    if style == "onehot":
        nor = "inv_1" if bits == 1 else f"nor{bits}_1"
        counts["inv_1"] += taps
        counts[nor] = counts.get(nor, 0) + taps
    else:
        tgs = 2 * (2 ** bits - 1)
    cells = {}
    std = 0.0
    for name, k in counts.items():
        cw, ch = cell_size(name)
        cells[name] = {"count": k, "w": cw, "h": ch, "area": k * cw * ch}
        std += k * cw * ch
    tg = _tg_bank(tgs)
    per_cell = (std + tg["area"]) / util
    return {"std_cells": count * std / util, "tg": count * tg["area"] / util,
            "total": count * per_cell, "per_cell": per_cell, "util": util, "cells": cells,
            "tg_bank": tg, "count": count, "taps": taps, "style": style, "tgs": tgs}


def res_length(r_ohm: float, w: float = 0.35) -> float:
    """Model L (um) of one sky130_fd_pr__res_xhigh_po_<w> of resistance r_ohm (tt, 27 C):
    R = 2 rhead + RSH (L - RES_DL) / weff', weff' = w - RES_DW - RES_NARROW max(0.69 - w, 0),
    rhead = RES_HEAD_OHM_UM / (weff' + RES_HEAD_W) (the kit's model equations)."""
    weff = w - RES_DW - RES_NARROW * max(0.69 - w, 0.0)
    rhead = RES_HEAD_OHM_UM / (weff + RES_HEAD_W)
    return (r_ohm - 2 * rhead) * weff / RES_RSH + RES_DL


def res_ohm(length: float, w: float = 0.35) -> float:
    """Inverse of res_length."""
    weff = w - RES_DW - RES_NARROW * max(0.69 - w, 0.0)
    return 2 * RES_HEAD_OHM_UM / (weff + RES_HEAD_W) + RES_RSH * (length - RES_DL) / weff


def ladder(taps: int = 16, r_total_ohm: float = R_LADDER, w: float = 0.35,
           ends_ohm=(0.0, 0.0)) -> dict:
    """res_xhigh_po ladder shared by all cells: taps-1 equal segments between the 16 tap nodes
    (both window ends are taps), each its own fixed-width stripe with a contact head at each
    end (taps are taken at the heads), stripes side by side RES_SP apart inside the kit
    generator's p-tap guard ring. The two reference ends are the end stripes' heads; a nonzero
    `ends_ohm` entry adds a series stripe from that reference to the window's end. A segment
    shorter than the kit's lmin is drawn at lmin (its R rises: see `r_total_ohm`)."""
    if not any(math.isclose(w, x) for x in RES_WIDTHS):
        raise ValueError(f"ladder: w={w} is not a fixed res_xhigh_po width {RES_WIDTHS}")
    if taps < 2 or r_total_ohm <= 0:
        raise ValueError(f"ladder: taps={taps}, r_total_ohm={r_total_ohm}")
    seg_r = r_total_ohm / (taps - 1)
    lens = [max(res_length(seg_r, w), RES_LMIN)] * (taps - 1)
    lens += [max(res_length(r, w), RES_LMIN) for r in ends_ohm if r > 0]
    n = len(lens)
    body = [x - RES_L_DELTA for x in lens]
    core_w = n * w + (n - 1) * RES_SP
    core_h = max(body) + 2 * RES_HEAD
    bw, bh = core_w + 2 * RES_GUARD, core_h + 2 * RES_GUARD
    res_body = sum(w * b for b in body)
    heads = n * w * 2 * RES_HEAD
    return {"body": res_body, "heads": heads, "spacing_guard": bw * bh - res_body - heads,
            "total": bw * bh, "dims": {"w": bw, "h": bh, "stripes": n},
            "seg_l_um": lens[0], "seg_r_ohm": res_ohm(lens[0], w),
            "r_total_ohm": (taps - 1) * res_ohm(lens[0], w)}


def untrimmed(w: float, l: float, units: int = 255, segments=(4, 4), rows=None,
              devices=None) -> dict:
    """Untrimmed current-steering matrix at intrinsic accuracy, same rules and pitches: all
    units in the substrate p-well (no DNW, no body rings), 2**m - 1 unary cells of 2**n units
    and the binary 2**n - 1 units, each unary cell and binary branch with its cascode +
    switch band; cells abut (their arrays' spine margins keep them apart); tap bars above
    and below (T1) the arrays, with LU strips if the arrays are taller than 2 LU_TAP; one
    substrate tap ring; the spine's buses."""
    m, n = segments
    if units != 2 ** (m + n) - 1:
        raise ValueError(f"untrimmed: units={units} but segments {segments} make {2 ** (m + n) - 1}")
    cells = 2 ** m - 1
    arr, arr_b, band = _array(w, l, 2 ** n, rows), _array(w, l, 2 ** n - 1, rows), _band(devices)
    pitch = max(arr["w"], band["w"] + POLY_SP)
    bin_w = max(arr_b["w"], n * band["w"] + (n - 1) * POLY_SP)
    inner_w = cells * pitch + bin_w
    arr_h = max(arr["h"], arr_b["h"])
    strips = _lu_strips(arr_h)
    h = TAPW + arr_h + strips * (TAPW + 2 * ARR_END) + band["stack"] + _route_h() + BOTTOM
    gate = units * w * l
    return _breakdown(inner_w + 2 * TAPW, h, gate, cells * arr["area"] + arr_b["area"] - gate,
                      band["stack"] * inner_w, _route_h() * inner_w,
                      dims={"w": inner_w + 2 * TAPW, "h": h, "pitch": pitch, "cells": cells,
                            "array": (arr["w"], arr["h"]), "rows": arr["rows"],
                            "fingers": arr["fingers"], "lu_strips": strips})


def trimmed_total(unary_wl, binary_wl, cal_area_um2: float, dnw: str, taps: int = 16,
                  bits=(4, 4), ref_units=None, tile_rows: int = 1,
                  r_total_ohm: float = R_LADDER) -> dict:
    """Matrix plus trim: the unary matrix (2**m - 1 cells of 2**n units, bits=(m, n)), the
    binary segment (n bits, plus the reference diode replica of `ref_units` units, default
    2**n as the benches' reference carries a cell's current, plus the calibration unit's
    area), a taps:1 mux per unary cell and one ladder. Not included: comparator, FSM, the
    thermometer decoder and the reference's own bias."""
    m, n = bits
    u = unary_matrix(*unary_wl, cells=2 ** m - 1, units=2 ** n, dnw=dnw, tile_rows=tile_rows)
    b = binary_segment(*binary_wl, units=2 ** n - 1,
                       extra_units=2 ** n if ref_units is None else ref_units,
                       extra_area_um2=cal_area_um2)
    x = mux16(2 ** m - 1, taps)
    lad = ladder(taps, r_total_ohm)
    total = u["total"] + b["total"] + x["total"] + lad["total"]
    return {"unary": u["total"], "binary": b["total"], "mux": x["total"], "ladder": lad["total"],
            "total": total, "mm2": total * 1e-6,
            "parts": {"unary": u, "binary": b, "mux": x, "ladder": lad}}
