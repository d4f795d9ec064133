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

The comparison on equal terms (issue 15): the untrimmed baseline (`untrimmed`) is the same
cell in the substrate, searched over unit rows and tile rows as the trimmed side and the
binary segment are, with its reference diode; blocks/untrimmed_slice draws two of its cells
(`untrimmed_slice`, held to the GDS by tests/test_area.py). The ladder is priced as
dacmodel/sizing draws it (`ladder_drawn`), the muxes without code storage (the digital
block holds it: `digital`), utilisation on std cells only. `lever_table` prices the denser
tiles the matrix layout could aim for; `digital` and `comparator` are stated estimates.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

from flow import kit, netlist
from flow import layout as fl
from flow.spec import XHIGH_W
from flow import layout   # the current-cell frame's pitches (the generator draws with the same)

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
DNW_W = fl.DNW_W    # dnwell.2: DNW width (the narrowest DNW a neighbouring block may draw)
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
RES_WIDTHS = XHIGH_W   # fixed-width variants _0p35 ... _5p73 (models): flow/spec.py holds the one list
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
    ("ENDCAP", "libs.tech/magic/sky130A.tech", r"overhang \*poly allfetsstd,allfetsspecial (\d+)", 1e-3),
    ("CAPM_W", "libs.tech/magic/sky130A.tech", r"width \*mimcap (\d+)", 1e-3),
    ("CAPM_SP", "libs.tech/magic/sky130A.tech", r"spacing \*mimcap \*mimcap (\d+)", 1e-3),
    ("CAPM_M3", "libs.tech/magic/sky130A.tech", r"surround \*mimcap \*metal3/m3 (\d+)", 1e-3),
    ("MIM_CA", "libs.tech/combined/continuous/parameters_cap_nom.spice", r"sw_cap_mim_ca = \{([\d.e+-]+?)\+", 1e15),
    ("MIM_DW", "libs.tech/combined/continuous/parameters_cap_nom.spice", r"sw_cap_mim_dw = \{([\d.e+-]+?)\+", 1e6),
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
    from flow import spec as speclib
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


# ---- the p-well tile: as drawn, and the denser ones the lever table prices ----------------
# A cell's p-well box: what the n-well (ring or strip, NW_W between neighbours) encloses;
# the DNW edge lies NW_IN beyond it. Drawn (arrangement "units", body_tap "ring"): the
# units' array inside its body p-tap ring, PTAP_NW to the n-well.
GATE_BAR = 0.77   # flow/layout.unit_array: poly bar 0.20 .. 0.57 from its row; two rows share one
ENDCAP = 0.13     # poly.8: poly beyond the diffusion
PAIR_GAP = 2 * ENDCAP + POLY_SP   # two row pairs' facing endcaps


def _device(w: float, l: float, units: int, rows: int) -> dict:
    """The lever "device": one multi-finger nfet per cell, `units` fingers of W x L in `rows`
    rows (1, or mirrored pairs sharing one poly bar with the gate contacts), S/D regions of
    SD shared, met1 straps on each S/D region and the source, drain and gate joined on met2
    over the device: no buses beside the rows and no spines (the drawn array's ARR_GAPM,
    ARR_VSS and ARR_SIDE go). `sides`: what reaches beyond the outer rows (poly bar, endcap)."""
    if rows < 1 or (rows > 1 and rows % 2):
        raise ValueError(f"device rows={rows}: 1 or mirrored pairs")
    f = math.ceil(units / rows)
    f += f % 2                                   # even: source regions at both ends
    xd = f * l + (f + 1) * SD
    if rows == 1:
        core, sides = w, (GATE_PAD, ENDCAP)
    else:
        core, sides = rows * w + rows // 2 * GATE_BAR + (rows // 2 - 1) * PAIR_GAP, (ENDCAP, ENDCAP)
    h = core + sum(sides)
    return {"kind": "device", "rows": rows, "fingers": f, "dummies": rows * f - units, "xd": xd,
            "core_h": core, "sides": sides, "w": xd, "h": h, "area": xd * h, "gate": units * w * l}


def _tile(arr: dict, widen: float = 0.0, body_tap: str = "ring") -> dict:
    """The p-well box of one cell holding `arr` (_array: the drawn units; _device).
    ring: a body p-tap ring around it (units: the ring ARR_SIDE / ARR_END from the array, as
      drawn; device: DIFF_SP from the diffusion, POLY_DIFF beyond the poly), PTAP_NW to the
      n-well; LU strips across the rows only when both sides exceed 2 LU_TAP.
    strip: one p-tap strip along the bottom, PTAP_NW to the n-well, more strips only if an
      n-diffusion would lie LU_TAP or more from it; the other sides at the n-diffusion to
      n-well rule (units: the array's own margins, which hold its spines and buses)."""
    if body_tap not in ("ring", "strip"):
        raise ValueError(f"body_tap must be 'ring' or 'strip', got {body_tap!r}")
    if arr.get("kind") == "device":
        bar, cap = arr["sides"]
        clear_bar, clear_cap = max(bar + POLY_DIFF, DIFF_SP), max(cap + POLY_DIFF, DIFF_SP)
        if body_tap == "ring":
            w = arr["xd"] + 2 * (DIFF_SP + TAPW + PTAP_NW)
            h = arr["core_h"] + clear_bar + clear_cap + 2 * (TAPW + PTAP_NW)
            strips = 0
        else:
            strips = max(0, math.ceil((arr["core_h"] - LU_TAP) / (2 * LU_TAP))) if arr["core_h"] > LU_TAP else 0
            w = arr["xd"] + 2 * NDIFF_NW
            h = max(bar, NDIFF_NW) + arr["core_h"] + clear_cap + (1 + strips) * (TAPW + PTAP_NW)
        return {"w": round(w, 6), "h": h, "lu_strips": strips}
    if body_tap == "ring":
        strips = _lu_strips(arr["h"]) if min(arr["w"], arr["h"]) > 2 * LU_TAP else 0
        # rounded to 1e-6 um: where the band sets the width it must not depend on xd's float noise
        return {"w": round(arr["w"] + widen + 2 * TAPW + 2 * PTAP_NW, 6),
                "h": arr["h"] + 2 * TAPW + strips * (TAPW + 2 * ARR_END) + 2 * PTAP_NW, "lu_strips": strips}
    strips = max(0, math.ceil((arr["h"] - LU_TAP) / (2 * LU_TAP))) if arr["h"] > LU_TAP else 0
    return {"w": round(arr["w"] + widen, 6), "h": arr["h"] + (1 + strips) * (TAPW + PTAP_NW) + strips * ARR_END,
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


def _cell_block(w, l, units, rows, arrangement, body_tap, band) -> tuple:
    """(block, tile) of one trimmed cell; `rows` None: the drawn count (units) or the
    least-area one (device: 1, 2 or 4 rows at the pitch the band allows)."""
    if arrangement == "units":
        arr = _array(w, l, units, rows)
        return arr, _tile(arr, _band_widen(arr, band), body_tap)
    if arrangement != "device":
        raise ValueError(f"arrangement must be 'units' or 'device', got {arrangement!r}")
    cands = [rows] if rows else (1, 2, 4)
    best = None
    for r in cands:
        dev = _device(w, l, units, r)
        t = _tile(dev, 0.0, body_tap)
        a = max(t["w"] + NW_W, band["w"] + POLY_SP) * t["h"]
        if best is None or a < best[0]:
            best = (a, dev, t)
    return best[1], best[2]


def unary_matrix(w: float, l: float, cells: int = 15, units: int = 16, dnw: str = "shared",
                 rows=None, tile_rows: int = 1, body_channel: bool = True, devices=None,
                 arrangement: str = "units", body_tap: str = "ring") -> dict:
    """Area (um2) of the unary current-cell matrix, each cell's units in their own isolated
    p-well.

    dnw="own": every cell has its own DNW + n-well ring, cells DNW_SP apart (the issue-5
    spine pair's floorplan; kept for the budget's comparison, no longer drawn).
    dnw="shared": all p-wells in one DNW, split by NW_W n-well strips, one n-well ring over
    the DNW edge: with tile_rows=1, body_channel=False and the drawn tile (arrangement
    "units", body_tap "ring") this is the drawn row tile `dactrim_unary_row` (row_tile;
    tests/test_area.py holds pitch, width, height and DNW to the generator). Per cell a
    cascode + switch band below the DNW; buses and pins as the spine; with body_channel one
    met2 track per cell runs in a channel under the buses to the mux bank at the matrix's end.
    tile_rows stacks the cells in rows (own: each row with its band; shared: at most 2,
    mirrored about the DNW's middle, the upper row's band above it); upper rows' body tracks
    go down a side channel. arrangement / body_tap: the lever table's denser tiles (_tile)."""
    if dnw not in ("own", "shared"):
        raise ValueError(f"dnw must be 'own' or 'shared', got {dnw!r}")
    if cells < 1 or tile_rows < 1 or (dnw == "shared" and tile_rows > 2):
        raise ValueError(f"cells={cells}, tile_rows={tile_rows}: one shared DNW holds at most 2 rows")
    band = _band(devices)
    # Corrected with the row tile: the model let a cell's band use its whole pitch, but the
    # drawn cell's VBIAS and VSS drops run down beside the band, so an array shorter than the
    # band's met2 span plus those drops (L < ~0.75 um at 8 fingers) widens the cell
    # (layout.frame): +2.1 % matrix area at 0.65 um, +12.6 % at 0.5 um, none at 0.8 and up.
    # That area lands in `wells`.
    arr, tile = _cell_block(w, l, units, rows, arrangement, body_tap, band)
    cols = math.ceil(cells / tile_rows)
    below = DNW_MARGIN + band["stack"] + _route_h()
    chan = cols * MET2_PITCH if body_channel else 0.0
    if dnw == "own":
        dnw_w, dnw_h = tile["w"] + 2 * NW_IN, tile["h"] + 2 * NW_IN
        pitch = max(dnw_w + DNW_SP, band["w"] + POLY_SP)
        inner_w = (cols - 1) * pitch + max(dnw_w, band["w"])
        h = tile_rows * (SIDE + dnw_h + below + chan) + BOTTOM
        n_dnw = cells
    else:
        pitch = max(tile["w"] + NW_W, band["w"] + POLY_SP)
        dnw_w = (cols - 1) * pitch + tile["w"] + 2 * NW_IN
        dnw_h = tile_rows * tile["h"] + (tile_rows - 1) * NW_W + 2 * NW_IN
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
              "lu_strips": tile["lu_strips"], "tile": (tile["w"], tile["h"]),
              "arrangement": arrangement, "body_tap": body_tap})


def row_tile(w: float, l: float, cells: int = 3, units: int = 16, rows: int = 2, devices=None) -> dict:
    """The drawn row tile (blocks/unary_cell/layout.py): `cells` cells in one DNW split by
    n-well strips, pins at the bottom edge, no body channel."""
    return unary_matrix(w, l, cells=cells, units=units, dnw="shared", rows=rows,
                        body_channel=False, devices=devices)


def binary_segment(w: float, l: float, units: int = 15, wells: int = 1, extra_units: int = 0,
                   extra_area_um2: float = 0.0, rows=None, devices=None, inside=None) -> dict:
    """Binary segment: 1+2+...+2**(n-1) units (units = 2**n - 1) plus `extra_units` (the
    reference diode replica) in `wells` p-wells of one DNW (split by n-well strips, each with
    its body ring), one cascode + switch band per binary branch below the DNW, the spine's
    buses; `extra_area_um2` (the calibration unit) is added as it is, under `extra`.
    rows=None takes the row count (even, 2 .. 16) of least area: the n bands side by side are
    wider than a short array, so fewer, longer rows fill the width they set.
    inside=<a unary_matrix result, shared DNW, one tile row>: the lever "binary inside the
    DNW": its p-wells join that DNW on the right (one more strip, no DNW frame, substrate
    ring or tap bars of its own); the figure is what the matrix grows by."""
    n = int(round(math.log2(units + 1)))
    if 2 ** n - 1 != units or wells < 1:
        raise ValueError(f"binary segment: units={units} is not 2**n - 1, or wells={wells}")
    if rows is None:
        return min((binary_segment(w, l, units, wells, extra_units, extra_area_um2, r, devices, inside)
                    for r in range(2, 17, 2)), key=lambda d: d["total"])
    per_well = math.ceil((units + extra_units) / wells)
    arr, band = _array(w, l, per_well, rows), _band(devices)
    tile = _tile(arr)
    dnw_w = wells * tile["w"] + (wells - 1) * NW_W + 2 * NW_IN
    dnw_h = tile["h"] + 2 * NW_IN
    band_w = n * band["w"] + (n - 1) * POLY_SP
    gate = (units + extra_units) * w * l
    if inside is not None:
        ud = inside["dims"]
        if ud.get("n_dnw") != 1:
            raise ValueError("binary_segment(inside=...): a matrix of one shared DNW")
        add_w = max(wells * (tile["w"] + NW_W), band_w + POLY_SP)
        grow = max(0.0, dnw_h - ud["dnw"][1])
        tw, th = ud["w"] + add_w, ud["h"] + grow
        grown = tw * th - inside["total"]          # what the matrix grows by
        out = {"gate": gate, "array": wells * arr["area"] - gate, "cascode_switch": band["stack"] * add_w,
               "routing": _route_h() * add_w}
        out["wells"] = grown - sum(out.values())   # strip, taps, and the DNW's growth
        out.update({"total": grown + float(extra_area_um2), "extra": float(extra_area_um2),
                    "dims": {"w": tw, "h": th, "add_w": add_w, "grow_h": grow, "branches": n,
                             "rows": arr["rows"], "fingers": arr["fingers"]}})
        return out
    inner_w = max(dnw_w, band_w)
    h = SIDE + dnw_h + DNW_MARGIN + band["stack"] + _route_h() + BOTTOM
    out = _breakdown(inner_w + 2 * SIDE, h, gate, wells * arr["area"] - gate,
                     band["stack"] * inner_w, _route_h() * inner_w,
                     dims={"w": inner_w + 2 * SIDE, "h": h, "dnw": (dnw_w, dnw_h),
                           "branches": n, "array": (arr["w"], arr["h"]),
                           "rows": arr["rows"], "fingers": arr["fingers"]})
    out["extra"] = float(extra_area_um2)
    out["total"] += out["extra"]
    return out


def _tg_bank(taps: int, width=None, shared_ptap: bool = False) -> dict:
    """`taps` transmission gates of min-size nfet_01v8 + pfet_01v8: nfet rows in the
    substrate and pfet rows in an n-well, each row of pairs (tap | gate | out | gate | tap,
    the pair sharing the output region), pairs DIFF_SP apart; gate contacts alternate above
    and below a row (GATE_PAD, as the spine's poly bars); a p-tap bar under the nfets and an
    n-tap bar over the pfets. width=None: one row each; else as many rows as fit pairs in
    `width` (the lever "mux in the cell's column"); shared_ptap: the p-tap bar is a
    neighbour's (the matrix's substrate ring below the pins)."""
    pairs = math.ceil(taps / 2)
    pair_w = 3 * SD + 2 * TG_L
    per_row = pairs
    if width is not None:
        per_row = max(1, min(pairs, math.floor((width - 2 * NW_PDIFF + DIFF_SP) / (pair_w + DIFF_SP))))
    k = math.ceil(pairs / per_row)
    row_w = per_row * pair_w + (per_row - 1) * DIFF_SP
    row_h = GATE_PAD + TG_W + GATE_PAD
    stack = k * row_h + (k - 1) * POLY_SP
    between = max(2 * GATE_PAD + POLY_SP, NDIFF_NW + NW_PDIFF)   # ndiff top to pdiff bottom
    h = (0.0 if shared_ptap else TAPW + POLY_DIFF) + stack + (between - 2 * GATE_PAD) + stack \
        + (POLY_DIFF + TAPW + NW_NTAP)
    w = row_w + 2 * NW_PDIFF if width is None else max(width, row_w + 2 * NW_PDIFF)
    return {"w": w, "h": h, "area": w * h, "gate": 2 * taps * TG_W * TG_L, "rows": k}


def mux16(count: int = 15, taps: int = 16, storage=None, util: float = UTIL,
          style: str = "tree", place: str = "bank", pitch=None) -> dict:
    """Per-cell taps:1 transmission-gate mux, `count` cells. Per cell `bits` inv_1 for the
    code's complements and either
    style "tree": a binary tree of 2:1 TG stages (taps/2 + taps/4 + ... + 1 pairs = 2 (taps-1)
      TGs) switched by the code bits themselves: no decoder. Four TGs in series cost nothing
      here: the body taps carry pA-to-nA currents;
    style "onehot": `taps` TGs and a one-hot decode, `taps` nor<bits>_1 for the nfet selects
      and `taps` inv_1 for the pfet selects.
    The code itself is held where the design holds it, the digital block's trim registers
    (blocks/digital/dactrim_digital.v `tr`: `storage` names a std cell per bit only for a
    design that keeps a copy beside the mux). Placement utilisation `util` applies once, to
    the std cells; the TG bank is a drawn block with its own tap bars.
    place "column" (the lever table): the TGs and the inverters (as transistor pairs) drawn
    in each cell's column, `pitch` wide, on the matrix's substrate ring (tree only)."""
    bits = max(1, math.ceil(math.log2(taps)))
    if style not in ("tree", "onehot"):
        raise ValueError(f"mux16: unknown style {style!r} (tree, onehot)")
    if place not in ("bank", "column") or (place == "column" and (style != "tree" or not pitch or storage)):
        raise ValueError(f"mux16: place={place!r} (bank; column: tree, a pitch, no storage)")
    if bits > 4 or not 0 < util <= 1:
        raise ValueError(f"mux16: taps={taps} needs nor{bits} (sky130_fd_sc_hd has nor2..nor4); util={util}")
    tgs = taps if style == "onehot" else 2 * (2 ** bits - 1)
    if place == "column":
        tg = _tg_bank(tgs + bits, width=pitch, shared_ptap=True)
        return {"std_cells": 0.0, "tg": count * tg["area"], "total": count * tg["area"],
                "per_cell": tg["area"], "util": None, "cells": {}, "tg_bank": tg, "count": count,
                "taps": taps, "style": style, "tgs": tgs, "place": place}
    counts = {"inv_1": bits}
    if storage:
        counts[storage] = bits
    if style == "onehot":
        nor = "inv_1" if bits == 1 else f"nor{bits}_1"
        counts["inv_1"] += taps
        counts[nor] = counts.get(nor, 0) + taps
    cells = {}
    std = 0.0
    for name, k in counts.items():
        cw, ch = cell_size(name)
        cells[name] = {"count": k, "w": cw, "h": ch, "area": k * cw * ch}
        std += k * cw * ch
    tg = _tg_bank(tgs)
    per_cell = std / util + tg["area"]
    return {"std_cells": count * std / util, "tg": count * tg["area"],
            "total": count * per_cell, "per_cell": per_cell, "util": util, "cells": cells,
            "tg_bank": tg, "count": count, "taps": taps, "style": style, "tgs": tgs, "place": place}


def res_length(r_ohm: float, w: float = 0.35) -> float:
    """Model L (um) of one sky130_fd_pr__res_xhigh_po_<w> of resistance r_ohm (tt, 27 C):
    R = 2 rhead + RSH (L - RES_DL) / weff', weff' = w - RES_DW - RES_NARROW max(0.69 - w, 0),
    rhead = RES_HEAD_OHM_UM / (weff' + RES_HEAD_W) (the kit's model equations)."""
    weff = _res_weff(w)
    return (r_ohm - res_parts(RES_DL, w)[1]) * weff / RES_RSH + RES_DL


def _res_weff(w: float) -> float:
    return w - RES_DW - RES_NARROW * max(0.69 - w, 0.0)


def res_parts(length: float, w: float = 0.35) -> tuple:
    """(body, heads) [ohm] of one sky130_fd_pr__res_xhigh_po_<w>, model L um (tt, no TC): the
    kit's equations as res_length writes them; both heads together."""
    weff = _res_weff(w)
    return RES_RSH * (length - RES_DL) / weff, 2 * RES_HEAD_OHM_UM / (weff + RES_HEAD_W)


def res_body_length(length: float, f: float) -> float:
    """A res_xhigh_po model length whose body (RSH (L - RES_DL) / weff) is f times that of
    `length`, the heads unchanged: a bench's copy carries the body's TC this way (ngspice
    drops it, dacmodel/model.res_xhigh_body_tc)."""
    return round(RES_DL + f * (length - RES_DL), 6)


def res_ohm(length: float, w: float = 0.35) -> float:
    """Inverse of res_length."""
    return sum(res_parts(length, w))


def _stripes(w: float, lengths) -> dict:
    """res_xhigh_po stripes of width w and model lengths `lengths` side by side, RES_SP apart,
    a contact head at each end, inside the kit generator's p-tap guard ring (as it draws
    an nx array); a length under the kit's lmin is drawn at lmin."""
    body = [max(x, RES_LMIN) - RES_L_DELTA for x in lengths]
    n = len(body)
    core_w = n * w + (n - 1) * RES_SP
    core_h = max(body) + 2 * RES_HEAD
    bw, bh = core_w + 2 * RES_GUARD, core_h + 2 * RES_GUARD
    res_body = sum(w * b for b in body)
    heads = n * w * 2 * RES_HEAD
    return {"body": res_body, "heads": heads, "spacing_guard": bw * bh - res_body - heads,
            "total": bw * bh, "dims": {"w": bw, "h": bh, "stripes": n}}


def ladder(taps: int = 16, r_total_ohm: float = R_LADDER, w: float = 0.35,
           ends_ohm=(0.0, 0.0)) -> dict:
    """res_xhigh_po ladder of taps-1 equal segments between the 16 tap nodes (both window
    ends are taps), each its own fixed-width stripe (_stripes); the two reference ends are
    the end stripes' heads; a nonzero `ends_ohm` entry adds a series stripe from that
    reference to the window's end. A segment shorter than the kit's lmin is drawn at lmin
    (its R rises: see `r_total_ohm`). The drawn ladder is `ladder_drawn`."""
    if not any(math.isclose(w, x) for x in RES_WIDTHS):
        raise ValueError(f"ladder: w={w} is not a fixed res_xhigh_po width {RES_WIDTHS}")
    if taps < 2 or r_total_ohm <= 0:
        raise ValueError(f"ladder: taps={taps}, r_total_ohm={r_total_ohm}")
    seg_r = r_total_ohm / (taps - 1)
    lens = [max(res_length(seg_r, w), RES_LMIN)] * (taps - 1)
    lens += [max(res_length(r, w), RES_LMIN) for r in ends_ohm if r > 0]
    out = _stripes(w, lens)
    out.update({"seg_l_um": lens[0], "seg_r_ohm": res_ohm(lens[0], w),
                "r_total_ohm": (taps - 1) * res_ohm(lens[0], w)})
    return out


def ladder_drawn(lad: dict, max_fold: int = 64) -> dict:
    """The ladder as dacmodel/sizing.py sizes it for the trim block (`lad`: its seg_w,
    seg_l, top_w, top_l): the segments side by side in one guard ring (_stripes), and RTOP
    (VDD to the window's top, ~100 um long at W 0.35) folded into k equal stripes in series
    in a guard ring of its own, each stripe the length the kit's R(L) gives for top_r / k
    (its own two heads included); k is the least-area fold."""
    seg = _stripes(float(lad["seg_w"]), [float(x) for x in lad["seg_l"]])
    tw = float(lad["top_w"])
    top_r = res_ohm(float(lad["top_l"]), tw)
    top, k = min(((_stripes(tw, [res_length(top_r / k, tw)] * k), k) for k in range(1, max_fold + 1)),
                 key=lambda x: x[0]["total"])
    return {"segments": seg["total"], "rtop": top["total"], "fold": k,
            "body": seg["body"] + top["body"], "heads": seg["heads"] + top["heads"],
            "spacing_guard": seg["spacing_guard"] + top["spacing_guard"],
            "total": seg["total"] + top["total"],
            "dims": {"segments": seg["dims"], "rtop": top["dims"]}}


# ---- the untrimmed baseline: units in the substrate ---------------------------------------
def _substrate_block(w: float, l: float, units: int, rows: int, arrangement: str) -> dict:
    """A cell's block in the substrate: the drawn units (_array: its margins hold the spines
    and buses) or one multi-finger device (_device, the lever table's dense arrangement:
    DIFF_SP to its neighbour, its poly clear of the tap bars above and below)."""
    if arrangement == "units":
        return _array(w, l, units, rows)
    if arrangement != "device":
        raise ValueError(f"arrangement must be 'units' or 'device', got {arrangement!r}")
    dev = _device(w, l, units, rows)
    bar, cap = dev["sides"]
    h = dev["core_h"] + max(bar + POLY_DIFF, DIFF_SP) + max(cap + POLY_DIFF, DIFF_SP)
    return dict(dev, w=dev["xd"] + DIFF_SP, h=h, area=(dev["xd"] + DIFF_SP) * h)


def _substrate(w: float, l: float, cells: int, units: int, rows: int, tile_rows: int = 1,
               binary_units: int = 0, branches: int = 0, devices=None, arrangement: str = "units") -> dict:
    """Current cells in the substrate p-well (no DNW, no body rings), drawn as the row tile
    draws a cell (_array, the cascode + switch band, T1/T2 bars, buses, pins): `cells` cells
    of `units` in `tile_rows` rows of columns at one pitch (the arrays abut: their spine
    margins keep them apart; the band sets the pitch where it is wider). The bottom row also
    holds a block of `binary_units` units (the binary segment and the reference diode's
    replica in one array, `branches` bands). Each tile row: a p-tap bar over its arrays (the
    row below's substrate ring band), LU strips if the arrays reach 2 LU_TAP, the band with
    T1/T2, the buses and pins, the substrate ring band; the top row mirrored (pins at the top
    edge); middle rows' switch lines (2 per cell) run down a side channel. One substrate tap
    band at each side."""
    if cells < 1 or tile_rows < 1:
        raise ValueError(f"substrate matrix: cells={cells}, tile_rows={tile_rows}")
    arr, band = _substrate_block(w, l, units, rows, arrangement), _band(devices)
    pitch = max(arr["w"], band["w"] + POLY_SP)
    cols = math.ceil(cells / tile_rows)
    bottom = cells - (tile_rows - 1) * cols
    if bottom < 0 or (bottom == 0 and not binary_units):
        raise ValueError(f"substrate matrix: {cells} cells do not fill {tile_rows} rows of {cols}")
    arr_b, bin_w = None, 0.0
    if binary_units:
        arr_b = _substrate_block(w, l, binary_units, rows, arrangement)
        bin_w = max(arr_b["w"], branches * band["w"] + (branches - 1) * POLY_SP)
    inner_w = max(cols * pitch if tile_rows > 1 else 0.0, bottom * pitch + bin_w)
    arr_h = max(arr["h"], arr_b["h"] if arr_b else 0.0)
    strips = _lu_strips(arr_h)
    row_h = arr_h + strips * (TAPW + 2 * ARR_END) + band["stack"] + _route_h() + SUB_CLEAR + TAPW
    h = TAPW + tile_rows * row_h
    side = 2 * max(0, tile_rows - 2) * cols * MET2_PITCH
    total_w = inner_w + 2 * TAPW + side
    gate = (cells * units + binary_units) * w * l
    array = cells * arr["area"] + (arr_b["area"] if arr_b else 0.0) - gate
    return _breakdown(total_w, h, gate, array, tile_rows * band["stack"] * inner_w,
                      tile_rows * _route_h() * inner_w + side * h,
                      dims={"w": total_w, "h": h, "pitch": pitch, "cells": cells, "cols": cols,
                            "tile_rows": tile_rows, "array": (arr["w"], arr["h"]), "rows": arr["rows"],
                            "fingers": arr["fingers"], "lu_strips": strips, "side_channel": side,
                            "binary_w": bin_w, "arrangement": arrangement})


def untrimmed(w: float, l: float, units: int = 255, segments=(4, 4), rows=None, tile_rows=None,
              ref_units=None, devices=None, arrangement: str = "units") -> dict:
    """Untrimmed current-steering matrix at intrinsic accuracy, same primitives, rules and
    pitches as the trimmed one (_substrate): 2**m - 1 unary cells of 2**n units, and the
    binary segment's 2**n - 1 units with the reference diode's replica (`ref_units`, default
    2**n: the gate line's diode carries a cell's current, as the trimmed side's binary line
    does) in one array beside them. rows / tile_rows None: the least area over the unit rows
    per cell (even, 2 .. 16; the device arrangement also 1) and the tile rows (1 .. cells), as
    the binary segment is searched. arrangement "device": the lever table's dense cell, for
    the dense trimmed tile's ratio on equal terms."""
    m, n = segments
    if units != 2 ** (m + n) - 1:
        raise ValueError(f"untrimmed: units={units} but segments {segments} make {2 ** (m + n) - 1}")
    cells = 2 ** m - 1
    ref = 2 ** n if ref_units is None else int(ref_units)
    rs = ([1] if arrangement == "device" else []) + list(range(2, 17, 2)) if rows is None else [rows]
    ts = range(1, cells + 1) if tile_rows is None else [tile_rows]
    best = None
    for r in rs:
        for t in ts:
            try:
                d = _substrate(w, l, cells, 2 ** n, r, t, 2 ** n - 1 + ref, n, devices, arrangement)
            except ValueError:
                if rows is not None and tile_rows is not None:
                    raise
                continue
            if best is None or d["total"] < best["total"]:
                best = d
    best["dims"]["ref_units"] = ref
    return best


def untrimmed_slice(w: float, l: float, cells: int = 2, units: int = 16, rows: int = 2,
                    devices=None) -> dict:
    """The drawn slice of the untrimmed baseline (blocks/untrimmed_slice): `cells` cells of
    the untrimmed floorplan in one tile row, no binary block; its model dimensions."""
    return _substrate(w, l, cells, units, rows, 1, 0, 0, devices)


def trimmed_total(unary_wl, binary_wl, cal_area_um2: float, dnw: str, taps: int = 16,
                  bits=(4, 4), ref_units=None, tile_rows: int = 1, unary_rows=None,
                  r_total_ohm: float = R_LADDER, ladder_lens=None, arrangement: str = "units",
                  body_tap: str = "ring", body_channel: bool = True, mux: str = "bank",
                  binary: str = "own") -> dict:
    """Matrix plus trim (row 6): the unary matrix (2**m - 1 cells of 2**n units, bits=(m, n)),
    the binary segment (n bits, plus the reference diode replica of `ref_units` units, default
    2**n as the benches' reference carries a cell's current, plus the calibration unit's
    area), a taps:1 mux per unary cell (TGs and the complements' inverters: the code itself
    sits in the digital block, `digital`) and one ladder (`ladder_lens`: dacmodel/sizing's
    drawn lengths; None: `ladder(taps, r_total_ohm)`). Not included: code storage,
    comparator, FSM, the thermometer decoder and the reference's own bias.
    The lever table's options: arrangement / body_tap (the cell's tile, _tile), body_channel
    (False: the body tracks on met3 over the matrix), mux "column" (each cell's mux under
    its band, at its pitch), binary "inside" (its p-wells in the matrix's DNW).
    tile_rows=None: the least area over one tile row or two (mirrored) and the unit rows per
    cell (unary_rows, even 2 .. 16; the device arrangement picks its own), as the untrimmed
    is searched."""
    if tile_rows is None:
        kw = dict(taps=taps, bits=bits, ref_units=ref_units, r_total_ohm=r_total_ohm, ladder_lens=ladder_lens,
                  arrangement=arrangement, body_tap=body_tap, body_channel=body_channel, mux=mux, binary=binary)
        rs = [unary_rows] if unary_rows or arrangement == "device" else range(2, 17, 2)
        return min((trimmed_total(unary_wl, binary_wl, cal_area_um2, dnw, tile_rows=t, unary_rows=r, **kw)
                    for t in (1, 2) for r in rs), key=lambda t: t["total"])
    m, n = bits
    u = unary_matrix(*unary_wl, cells=2 ** m - 1, units=2 ** n, dnw=dnw, rows=unary_rows, tile_rows=tile_rows,
                     body_channel=body_channel, arrangement=arrangement, body_tap=body_tap)
    if binary not in ("own", "inside"):
        raise ValueError(f"binary must be 'own' or 'inside', got {binary!r}")
    b = binary_segment(*binary_wl, units=2 ** n - 1,
                       extra_units=2 ** n if ref_units is None else ref_units,
                       extra_area_um2=cal_area_um2, inside=u if binary == "inside" else None)
    x = mux16(2 ** m - 1, taps, place=mux, pitch=u["dims"]["pitch"] if mux == "column" else None)
    lad = ladder(taps, r_total_ohm) if ladder_lens is None else ladder_drawn(ladder_lens)
    total = u["total"] + b["total"] + x["total"] + lad["total"]
    return {"unary": u["total"], "binary": b["total"], "mux": x["total"], "ladder": lad["total"],
            "total": total, "mm2": total * 1e-6,
            "parts": {"unary": u, "binary": b, "mux": x, "ladder": lad}}


# The lever table: from the drawn tile to the one the matrix layout should aim for, one
# lever at a time (each row keeps the ones above it).
LEVERS = [
    ("as drawn", "the row tile's cell: 16 units (2 rows x 8, buses and spines beside the rows) in a "
     "body p-tap ring; body tracks in a met2 channel under the buses to a mux bank at the matrix's "
     "end; binary segment and references in a DNW of their own", {}),
    ("body channel", "the 15 body tracks on met3 over the matrix, no channel", {"body_channel": False}),
    ("body tap", "one p-tap strip along each p-well instead of the ring", {"body_tap": "strip"}),
    ("unit arrangement", "one multi-finger device per cell (straps over the S/D, no buses or spines "
     "beside the rows), the pitch its rules allow", {"arrangement": "device"}),
    ("mux placement", "each cell's mux in its column under the band, at the cell pitch, "
     "on the substrate ring (inverters as transistor pairs, no std-cell utilisation)", {"mux": "column"}),
    ("binary and references", "their p-wells inside the matrix's DNW (one more strip) instead "
     "of a DNW of their own", {"binary": "inside"}),
]


def lever_table(unary_wl, binary_wl, cal_area_um2: float, bits=(4, 4), ref_units=None,
                ladder_lens=None, taps: int = 16, tile_rows=None) -> list:
    """Matrix plus trim after each lever of LEVERS, cumulative: rows of lever, what it does,
    the total with it and the area it saves against the best so far. A lever that saves
    nothing is priced and left out (`kept`: False): the aim keeps the drawn choice there.
    The best total is the dense tile's."""
    out, kw, best = [], {}, None
    for name, what, k in LEVERS:
        t = trimmed_total(unary_wl, binary_wl, cal_area_um2, "shared", taps=taps, bits=bits,
                          ref_units=ref_units, ladder_lens=ladder_lens, tile_rows=tile_rows, **kw, **k)
        saved = 0.0 if best is None else best["total"] - t["total"]
        kept = best is None or saved > 0
        out.append({"lever": name, "what": what, "total": t["total"], "parts": t, "saved": saved,
                    "kept": kept, "options": dict(kw, **k)})
        if kept:
            kw.update(k)
            best = t
    return out


def dense(rows: list) -> dict:
    """The dense tile of a lever_table: the last lever kept."""
    return [r for r in rows if r["kept"]][-1]["parts"]


# ---- the rest of the calibrated subsystem: stated estimates ------------------------------
DFF = "dfrtp_1"    # the RTL's registers: asynchronous reset (rst_n)
GATE = "a21oi_1"   # the mean logic cell of the estimate (a 3-input AOI)


def digital(cells: int = 15, code_bits: int = 4, binary_bits: int = 4, timer_bits: int = 8,
            repeat: int = 1, util: float = UTIL) -> dict:
    """Estimate (um2) of the calibration FSM with its trim registers, as the RTL
    (blocks/digital/dactrim_digital.v) holds them: sky130_fd_sc_hd cells from the kit's LEF,
    placed at `util` (once). Registers (DFF): the trim codes (`storage`: cells x code_bits),
    sel and sw (one per cell), bsw (binary_bits), the state (3), the cell under trim,
    the bit under decision, the timer, 7 single outputs, and the repeat counters when
    repeat > 1. Logic, counted in GATE cells: 3 per code bit (the SAR's set and clear, the
    scan shift, hold), the read-back of the cell's code (1.5 per 2:1 stage of code_bits
    cells:1 muxes), 4 per cell (its select and steering), 2 per cell (the thermometer
    decoder), 2 per binary bit, 5 per other register (next state and counters), +10 % for
    buffers. tests/test_area.py holds it to Yosys's synthesis within 25 %."""
    if cells < 1 or code_bits < 1 or not 0 < util <= 1:
        raise ValueError(f"digital: cells={cells}, code_bits={code_bits}, util={util}")
    dff, gate = cell_size(DFF), cell_size(GATE)
    a_ff, a_g = dff[0] * dff[1], gate[0] * gate[1]
    store_ff = cells * code_bits
    other_ff = {"sel": cells, "sw": cells, "bsw": binary_bits, "state": 3,
                "cur": math.ceil(math.log2(cells)), "bitn": max(1, math.ceil(math.log2(code_bits))),
                "tmr": timer_bits, "outputs": 7, "rep_votes": 16 if repeat > 1 else 0}
    store_g = 3 * store_ff
    ctrl = sum(v for k, v in other_ff.items() if k not in ("sel", "sw", "bsw"))
    other_g = 1.5 * code_bits * (cells - 1) + 6 * cells + 2 * binary_bits + 5 * ctrl
    std_store = 1.1 * (store_ff * a_ff + store_g * a_g)
    std_rest = 1.1 * (sum(other_ff.values()) * a_ff + other_g * a_g)
    return {"storage": std_store / util, "rest": std_rest / util, "total": (std_store + std_rest) / util,
            "util": util, "std_area": std_store + std_rest, "flops": store_ff + sum(other_ff.values()),
            "storage_flops": store_ff, "gates": 1.1 * (store_g + other_g)}


MIM_CA = 2.0       # parameters_cap_nom.spice sw_cap_mim_ca: 2e-15 F/um2 of (W + dw)(L + dw)
MIM_DW = 0.15      # ... sw_cap_mim_dw: 1.5e-07 m
CAPM_SP = 0.84     # capm.2a: MiM cap spacing
CAPM_M3 = 0.14     # capm.3: metal3 surround of the MiM cap
CAPM_W = 1.0       # capm.1: MiM cap width
K_B = 1.380649e-23
V_LOAD = 0.3       # comparator input: the load drop of a cell's current (see comparator)


def mim_side(c_ff: float) -> float:
    """Side (um) of a square cap_mim_m3_1 of c_ff fF (the kit's C = CA (W + dw)(L + dw))."""
    return max(math.sqrt(c_ff / MIM_CA) - MIM_DW, CAPM_W)


def comparator(noise_lsb: float, bits_lsb: int, i_lsb: float, t_max_c: float = 85.0,
               util: float = UTIL) -> dict:
    """Estimate (um2) of the switched-capacitor comparator; no circuit is drawn yet.
    Input: the cell and the reference on OUTP / OUTN into res_xhigh_po loads of V_LOAD at a
    cell's current (2**bits_lsb I_LSB): R = V_LOAD / (2**n I_LSB), one LSB = V_LOAD / 2**n at
    the input. Two phases (the steering swaps), the first sampled on a cap_mim_m3_1 pair,
    the difference taken in the second: the signal doubles, the offset cancels, one kT/C
    per side. kT/C takes half of the noise target's power (noise_lsb per decision, the
    preamp the other half) at t_max_c: C = 2 kT / (2 sigma V_LSB)^2, sigma = noise_lsb/sqrt(2).
    Actives: a two-stage preamp (2 x 5 devices at W 2, L 0.5), a Schmitt latch (10) and the
    sampling switches (8) at the kit's least size, each device a diffusion with SD_BAND
    contacts and GATE_PAD poly at both ends, placed at `util` with the loads."""
    n = 2 ** bits_lsb
    v_lsb = V_LOAD / n
    sigma_v = noise_lsb / math.sqrt(2.0) * v_lsb
    kt = K_B * (t_max_c + 273.15)
    c_ff = 2 * kt / (2 * sigma_v) ** 2 * 1e15
    side = mim_side(c_ff)
    caps = 2 * (side + 2 * CAPM_M3 + CAPM_SP) ** 2
    r_load = V_LOAD / (n * i_lsb)
    load = _stripes(1.41, [res_length(r_load, 1.41)])["total"]
    devs = [(2.0, 0.5)] * 10 + [(TG_W, TG_L)] * 18
    act = sum((dw + 2 * SD_BAND) * (dl + 2 * GATE_PAD) for dw, dl in devs)
    active = (act + 2 * load) / util
    return {"c_ff": c_ff, "cap_side": side, "caps": caps, "r_load": r_load, "v_lsb": v_lsb,
            "active": active, "total": caps + active}
