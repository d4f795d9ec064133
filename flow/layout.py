"""Layout primitives every block needs; a block's generator only places and connects.

    Geometry                  rects and labels in um on the 0.005 um grid, with composite
                              helpers: via, drop, via_bar, via2_bar, tap_band, ring
    unit_array(g, ...)        rows of common-source unit fingers, S/D shared, mirrored in
                              row pairs about a drain bus, gate and source spines
    device_band(g, ...)       a current cell's cascode + switch band in the substrate
    dnw_wells(g, ...)         a deep n-well with its n-well ring over the edge and an n-tap
                              + li + met1 ring in it, split into isolated p-wells by n-well
                              strips that join the ring (one n-well)
    paint_tcl(g, top, pins)   the flat Magic paint script (paint order, labels, ports)

Coordinates are in um, snapped to the 0.005 um grid (Magic internal units). Everything here
is pure: no kit, no tool. Rules of the kit the drawing relies on are named below with their
rule; tests/test_area.py re-reads them from the kit's tech file (dacmodel/area.py KIT_RULES).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import netlist

GRID = 0.005

# Paint order: wells, diffusions, poly (poly over ndiff = nfet), li, contacts, metals, vias.
ORDER = ["dnwell", "nwell", "ndiff", "psd", "nsd", "poly", "li", "ndc", "psc", "nsc", "pc",
         "metal1", "mcon", "metal2", "via1", "metal3", "via2"]

# Drawing choices (um)
SD = netlist.SD_EXT      # S/D contact region between unit gates (the schematic's geometry too)
CT = 0.17       # licon / mcon size
CE = 0.06       # contact to gate/edge
TAPW = 0.45     # tap band width (psd / nsd)
VP = 0.16       # half size of a via1 landing pad (0.32)
V2_M2 = 0.045   # met2 beyond a via2 region: Magic cuts 0.04 inside it, so 0.085 to each cut (via2.4a)
V2_M3 = 0.025   # met3 beyond a via2 region: 0.065 to each cut (met3.4)
DW = 0.10       # half width of a met2 drop (0.20)
PTAP_NW = 0.2   # p-tap to n-well as drawn (kit rule diff/tap.11: 0.13)

# Kit rules (sky130A.tech; dacmodel/area.py re-reads each one from the kit)
NW_IN = 1.03    # nwell.5a: n-well overlaps the DNW edge 1.03 inside ...
NW_OUT = 0.4    # ... and 0.4 outside
NW_W = 0.84     # nwell.1: n-well width: the strip that splits two p-wells of one DNW
NW_SP = 1.27    # nwell.2a: n-well spacing (a strip gap narrower than this is also a DRC error)
DNW_W = 3.0     # dnwell.2: DNW width
DNW_SP = 6.3    # dnwell.3: DNW to DNW spacing


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def iu(x: float) -> int:
    """um -> Magic internal units (0.005 um)."""
    return int(round(x / GRID))


def on_grid(x: float) -> bool:
    return abs(x / GRID - round(x / GRID)) < 1e-6


@dataclass
class Geometry:
    rects: list = field(default_factory=list)    # (layer, x1, y1, x2, y2) um
    labels: list = field(default_factory=list)   # (name, layer, x1, y1, x2, y2) um
    info: dict = field(default_factory=dict)

    def r(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 > x1 and y2 > y1:
            self.rects.append((layer, x1, y1, x2, y2))

    def label(self, name, layer, x1, y1, x2, y2):
        self.labels.append((name, layer, snap(x1), snap(y1), snap(x2), snap(y2)))

    def bbox(self, layers=None, rects=None):
        rs = [r for r in (self.rects if rects is None else rects) if layers is None or r[0] in layers]
        return (min(r[1] for r in rs), min(r[2] for r in rs),
                max(r[3] for r in rs), max(r[4] for r in rs))

    # --- composite helpers -------------------------------------------------
    def via(self, x, y):
        """via1 centred at (x, y) with met1 and met2 landing pads."""
        self.r("metal1", x - VP, y - VP, x + VP, y + VP)
        self.r("metal2", x - VP, y - VP, x + VP, y + VP)
        self.r("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)   # Magic draws via1 with surround

    def mcon_via(self, x, y):
        """li -> met1 -> met2 at (x, y): an mcon under a via1 (a tap or gate pad's li below)."""
        self.r("mcon", x - CT / 2, y - CT / 2, x + CT / 2, y + CT / 2)
        self.via(x, y)

    def drop(self, x, y1, y2, hw=DW):
        """Vertical met2 line of width 2*hw."""
        self.r("metal2", x - hw, min(y1, y2), x + hw, max(y1, y2))

    def via_bar(self, x1, y1, x2, y2):
        """A via1 region (Magic cuts it into as many vias as fit) with met1/met2 pads
        0.03 beyond it, as `via` draws one."""
        self.r("metal1", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.r("metal2", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.r("via1", x1, y1, x2, y2)

    def via2_bar(self, x1, y1, x2, y2):
        """A via2 region (met2 -> met3; Magic cuts 0.2 um squares 0.04 inside it at 0.4 pitch)
        with met2 and met3 pads around it as the kit's enclosures ask."""
        self.r("metal2", x1 - V2_M2, y1 - V2_M2, x2 + V2_M2, y2 + V2_M2)
        self.r("metal3", x1 - V2_M3, y1 - V2_M3, x2 + V2_M3, y2 + V2_M3)
        self.r("via2", x1, y1, x2, y2)

    def tap_band(self, kind, x1, y1, x2, y2, metal=False):
        """A tap band (psd/psc or nsd/nsc) with li, optionally mcon + met1 on it.
        The contact strip runs along the long side, centred."""
        diff, cont = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
        self.r(diff, x1, y1, x2, y2)
        horiz = (x2 - x1) >= (y2 - y1)
        if horiz:
            cy = (y1 + y2) / 2
            cx1, cy1, cx2, cy2 = x1 + 0.14, cy - CT / 2, x2 - 0.14, cy + CT / 2
            self.r("li", cx1 - 0.08, cy1, cx2 + 0.08, cy2)
        else:
            cx = (x1 + x2) / 2
            cx1, cy1, cx2, cy2 = cx - CT / 2, y1 + 0.14, cx + CT / 2, y2 - 0.14
            self.r("li", cx1, cy1 - 0.08, cx2, cy2 + 0.08)
        self.r(cont, cx1, cy1, cx2, cy2)
        if metal:
            self.r("mcon", cx1, cy1, cx2, cy2)
            self.r("metal1", cx1 - 0.06, cy1 - 0.06, cx2 + 0.06, cy2 + 0.06)
        return (cx1, cy1, cx2, cy2)

    def ring(self, kind, x1, y1, x2, y2, w, metal=False):
        """Closed tap ring of band width w, outer box (x1,y1,x2,y2)."""
        bands = [(x1, y1, x2, y1 + w), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2), (x1, y2 - w, x2, y2)]
        for b in bands:
            self.tap_band(kind, *b, metal=metal)


# ---- unit array --------------------------------------------------------------------------
# Row geometry (um, from the diffusion edge): gates reach 0.13 past the far edge (poly.8
# endcap) and 0.57 to the poly bar side; gate contacts 0.30..0.47 out; the poly bar 0.20..0.57
# out, the li bar over the contacts 0.28..0.49 out; source straps reach 0.7 to the source bus
# (0.7..1.1 out), drain straps 0.25 into the drain bus side.
ARR_GAPM = 1.0   # row B top to row A bottom: the drain (NS) bus runs between them
ARR_SRC = 1.1    # outer edge of a source bus beyond its row (bus 0.7 .. 1.1 out)
GATE_SPINE = (-0.9, -0.6)   # li spine joining the li bars, left of the diffusion


# ---- current-cell frame -------------------------------------------------------------------
# A current cell as the tiles draw it: the units' array inside its body ring, a cascode +
# switch band below it, met1 buses below the band. The area model prices these same pitches.
BUSES = ["VCAS", "OUTP", "OUTN", "VBIAS", "VSS"]   # met1 buses, top to bottom
# The source return carries a whole cell's current (32 uA): at gm/Id ~13/V every mV of IR
# drop on it is ~1.3 % of the cell, so VSS gets a wide spine, a wide met2 drop and a tall bus.
VSS_SPINE = (0.3, 1.1)   # spine x span beyond the array's right edge
VSS_DROP_HW = 0.6        # half width of the VSS met2 drop
VSS_BUS_H = 1.2          # VSS bus height (the other buses are 0.32)
BUS_H, BUS_GAP = 0.32, 0.28
ARR_SIDE = 1.35   # body ring to the array diffusion: gate spine + VBIAS via left, VSS spine right
ARR_END = 0.2     # body ring beyond the outer source buses
VBIAS_X = sum(GATE_SPINE) / 2   # VBIAS via on the gate spine (array x)


def band_geometry(p: dict) -> dict:
    """x layout of the substrate device band relative to its left cascode edge xa:
    cascode [xa, xa+Wc], switch column [xb, xb+Ws], gate contacts to the right; the
    met2 pads of the band (VCAS left, SWN right) and their x extent `met2`."""
    Wc, Ws = p["cas_w"], p["sw_w"]
    xb = Wc + 0.6                       # gate endcaps 0.34 apart (poly.2 0.21)
    left, right = -0.68, xb + Ws + 1.115 + 0.165
    vcas_x, swn_x = -0.515, xb + Ws + 1.115
    return {"xb": xb, "left": left, "right": right, "width": right - left,
            "vcas_x": vcas_x, "swn_x": swn_x, "met2": (vcas_x - VP, swn_x + VP)}


def device_band(g: Geometry, xa: float, ytop: float, cas_w: float, cas_l: float, sw_w: float,
                sw_l: float, ns_from=None) -> dict:
    """A current cell's cascode + switch band in the substrate, top at ytop, the cascode's
    left edge at xa (x layout: band_geometry): the cascode (horizontal gate, W along x; NS
    below, NC above) and, to its right, the switch column (OUTN | SWN | NC | SWP | OUTP from
    the bottom); both NC regions at one height on one met1 strip. ns_from=y: NS arrives on a met2 drop from the array's NS via at y.
    Returns the met2 pads {VCAS, OUTP, OUTN, SWP, SWN: (x, y)} and the band's bottom."""
    bg = band_geometry({"cas_w": cas_w, "sw_w": sw_w})
    Wc, Lc, Ws, Ls = cas_w, cas_l, sw_w, sw_l
    xb = xa + bg["xb"]
    sd = netlist.SD_BAND                     # S/D depth (the schematic's geometry too)
    yn = ytop - sd - Ls - sd                 # NC region bottom (both devices)
    drops = {}

    def sd_strip(x1, x2, y1, met1_x2=None):
        """Horizontal S/D contact strip in region [x1,x2] x [y1,y1+sd]; returns its centre y."""
        cy1, cy2 = y1 + (sd - CT) / 2, y1 + (sd + CT) / 2
        g.r("li", x1 + CE - 0.08, cy1, x2 - CE + 0.08, cy2)
        g.r("ndc", x1 + CE, cy1, x2 - CE, cy2)
        g.r("mcon", x1 + CE, cy1, x2 - CE, cy2)
        g.r("metal1", x1, cy1 - 0.06, x2 if met1_x2 is None else met1_x2, cy2 + 0.06)
        return (cy1 + cy2) / 2

    # cascode: NS sd [yn-Lc-sd, yn-Lc], gate [yn-Lc, yn], NC sd [yn, yn+sd]
    g.r("ndiff", xa, yn - Lc - sd, xa + Wc, yn + sd)
    g.r("poly", xa - 0.68, yn - Lc, xa + Wc + 0.13, yn)
    ns_y = sd_strip(xa, xa + Wc, yn - Lc - sd)
    sd_strip(xa, xa + Wc, yn, met1_x2=xb + Ws)
    gy = yn - Lc / 2
    px = xa + bg["vcas_x"]
    g.r("pc", px - CT / 2, gy - CT / 2, px + CT / 2, gy + CT / 2)
    g.r("li", px - CT / 2, gy - CT / 2 - 0.085, px + CT / 2, gy + CT / 2 + 0.085)
    g.mcon_via(px, gy)
    drops["VCAS"] = (px, gy)
    if ns_from is not None:
        nsx = xa + Wc / 2
        g.via(nsx, ns_y)
        g.drop(nsx, ns_y, ns_from)
    # switch column: OUTN sd, SWN gate, NC sd, SWP gate, OUTP sd (bottom to top)
    g.r("ndiff", xb, yn - Ls - sd, xb + Ws, yn + sd + Ls + sd)
    sd_strip(xb, xb + Ws, yn)                                        # NC (joined above)
    outn_y = sd_strip(xb, xb + Ws, yn - Ls - sd)
    outp_y = sd_strip(xb, xb + Ws, yn + sd + Ls)
    g.via(xb + 0.5, outp_y)
    drops["OUTP"] = (xb + 0.5, outp_y)
    g.via(xb + Ws - 0.5, outn_y)
    drops["OUTN"] = (xb + Ws - 0.5, outn_y)
    for name, (y1, y2), pcx in (("SWP", (yn + sd, yn + sd + Ls), xb + Ws + 0.515),
                                ("SWN", (yn - Ls, yn), xa + bg["swn_x"])):
        pcy = (y1 + y2) / 2
        g.r("poly", xb - 0.13, y1, pcx, y2)
        g.r("poly", pcx - 0.165, pcy - 0.165, pcx + 0.165, pcy + 0.165)
        g.r("pc", pcx - CT / 2, pcy - CT / 2, pcx + CT / 2, pcy + CT / 2)
        g.r("li", pcx - CT / 2, pcy - CT / 2 - 0.085, pcx + CT / 2, pcy + CT / 2 + 0.085)
        g.mcon_via(pcx, pcy)
        drops[name] = (pcx, pcy)
    return {"drops": drops, "bottom": yn - Lc - sd}


def array_size(w: float, l: float, fingers: int, row_pairs: int, sd: float = SD) -> dict:
    """Extent of unit_array (origin = bottom-left of the first row's diffusion): diffusion
    length xd, row-pair pitch, y of the outer source-bus edges (bottom, top)."""
    xd = fingers * l + (fingers + 1) * sd
    pp = 2 * w + ARR_GAPM + 2 * ARR_SRC      # row pairs abut on their source buses
    return {"xd": xd, "pp": pp, "bottom": -ARR_SRC, "top": (row_pairs - 1) * pp + 2 * w + ARR_GAPM + ARR_SRC}


def unit_array(g: Geometry, ox: float, oy: float, w: float, l: float, fingers: int,
               row_pairs: int, src_spine=(0.3, 1.1), sd: float = SD) -> dict:
    """Common-source unit array, origin (ox, oy) at its first diffusion's bottom-left:
    `row_pairs` pairs of rows of `fingers` gates W x L; S/D regions of depth sd shared by
    neighbour fingers, sources on the even regions (both row ends: an even finger count),
    drains on the odd. The two rows of a pair are mirrored about the drain bus (met1)
    between them; each row's poly comb has a poly bar and an li bar over its gate contacts
    on the outer side, where the source bus (met1) runs. All li bars join an li gate spine
    on the left (GATE_SPINE), all source buses a met1 source spine at xd + src_spine on the
    right. Contacts: licon + mcon up each S/D region. Returns anchors (absolute um)."""
    if fingers % 2:
        raise ValueError(f"{fingers} fingers per row: need an even count (source at both ends)")
    sz = array_size(w, l, fingers, row_pairs, sd)
    xd, pp = sz["xd"], sz["pp"]
    X = lambda x: ox + x                      # noqa: E731
    Y = lambda y: oy + y                      # noqa: E731

    def row(yb, flip):
        """One row; yb = diff bottom. flip: poly bar / source bus above (row A)."""
        s = -1 if flip else 1
        ref = yb + w if flip else yb          # diff edge facing the poly bar
        far = yb if flip else yb + w          # diff edge facing the drain bus
        g.r("ndiff", X(0), Y(yb), X(xd), Y(yb + w))
        for i in range(fingers):
            gx = sd + i * (l + sd)
            g.r("poly", X(gx), Y(ref - s * 0.57), X(gx + l), Y(far + s * 0.13))
            cx = gx + l / 2
            g.r("pc", X(cx - CT / 2), Y(ref - s * 0.30), X(cx + CT / 2), Y(ref - s * 0.47))
        g.r("poly", X(sd), Y(ref - s * 0.20), X(xd - sd), Y(ref - s * 0.57))        # poly bar
        last_pc = sd + (fingers - 1) * (l + sd) + l / 2 + CT / 2
        g.r("li", X(GATE_SPINE[0]), Y(ref - s * 0.28), X(last_pc + 0.08), Y(ref - s * 0.49))  # li bar
        for j in range(fingers + 1):
            x0 = j * (l + sd)
            g.r("li", X(x0 + CE), Y(yb - 0.02), X(x0 + CE + CT), Y(yb + w + 0.02))
            g.r("ndc", X(x0 + CE), Y(yb + CE), X(x0 + CE + CT), Y(yb + w - CE))
            g.r("mcon", X(x0 + CE), Y(yb + CE), X(x0 + CE + CT), Y(yb + w - CE))
            if j % 2 == 0:   # source -> source bus on the poly-bar side
                g.r("metal1", X(x0), Y(ref - s * 0.7), X(x0 + sd), Y(far))
            else:            # drain -> drain bus on the far side
                g.r("metal1", X(x0), Y(ref), X(x0 + sd), Y(far + s * 0.25))

    drain_y = []
    for k in range(row_pairs):
        y0 = k * pp
        row(y0, False)
        row(y0 + w + ARR_GAPM, True)
        g.r("metal1", X(0), Y(y0 - ARR_SRC), X(xd + src_spine[1]), Y(y0 - 0.7))       # source bus B
        g.r("metal1", X(0), Y(y0 + 2 * w + ARR_GAPM + 0.7), X(xd + src_spine[1]),
            Y(y0 + 2 * w + ARR_GAPM + ARR_SRC))                                         # source bus A
        g.r("metal1", X(l + sd), Y(y0 + w + 0.25), X(xd - l - sd), Y(y0 + w + ARR_GAPM - 0.25))  # drain bus
        drain_y.append(Y(y0 + w + ARR_GAPM / 2))
    top = sz["top"]
    g.r("li", X(GATE_SPINE[0]), Y(-0.49), X(GATE_SPINE[1]), Y(top - ARR_SRC + 0.49))      # gate spine
    g.r("metal1", X(xd + src_spine[0]), Y(-ARR_SRC), X(xd + src_spine[1]), Y(top))       # source spine
    return {"xd": xd, "top": Y(top), "bottom": Y(-ARR_SRC), "drain_y": drain_y,
            "drain_x": (X(l + sd), X(xd - l - sd)),
            "gate_spine_x": (X(GATE_SPINE[0]), X(GATE_SPINE[1])),
            "src_spine_x": (X(xd + src_spine[0]), X(xd + src_spine[1]))}


# ---- deep n-well, n-well ring and strips -------------------------------------------------
def dnw_wells(g: Geometry, x1: float, y1: float, x2: float, y2: float, strips=(),
              strip_w: float = NW_W) -> dict:
    """Deep n-well (x1, y1, x2, y2) with its n-well ring over the edge (NW_OUT outside, NW_IN
    inside, as nwell.5a wants) and an n-tap + li + mcon + met1 ring centred in it; n-well
    strips of width strip_w with their left edges at x = strips[k], each running the DNW's
    full height so it merges with the ring into ONE n-well (tapped by the ring: nwell.4 asks
    a tap per n-well, not per strip). DNW minus n-well is then one isolated p-well per slot.
    Returns {'pwells': [boxes, left to right], 'ring_mid': offset of the tap band's centre
    line inside the DNW edge}."""
    o, i = NW_OUT, NW_IN
    g.r("dnwell", x1, y1, x2, y2)
    sides = [(x1 - o, y1 - o, x2 + o, y1 + i), (x1 - o, y1 - o, x1 + i, y2 + o),
             (x2 - i, y1 - o, x2 + o, y2 + o), (x1 - o, y2 - i, x2 + o, y2 + o)]
    for b in sides:
        g.r("nwell", *b)
    for sx in strips:
        g.r("nwell", sx, y1, sx + strip_w, y2)
    mid = (i - o) / 2                   # tap band centred in the ring's width
    g.ring("n", x1 + mid - TAPW / 2, y1 + mid - TAPW / 2, x2 - mid + TAPW / 2, y2 - mid + TAPW / 2,
           TAPW, metal=True)
    edges = [x1 + i] + [v for sx in strips for v in (sx, sx + strip_w)] + [x2 - i]
    pwells = [(snap(a), snap(y1 + i), snap(b), snap(y2 - i)) for a, b in zip(edges[::2], edges[1::2])]
    return {"pwells": pwells, "ring_mid": mid}


# ---- Magic paint script --------------------------------------------------------------------
def paint_tcl(g: Geometry, top: str, pins, header=()) -> str:
    """Magic Tcl that paints g flat into cell `top` (pure: no file access): rectangles layer
    by layer in ORDER, then one label + port per pin in `pins` order (port k = pins[k-1]).
    Every label must name a pin and every pin must carry a label."""
    pins = list(pins)
    order = {n: k for k, n in enumerate(pins)}
    labelled = {lab[0] for lab in g.labels}
    if labelled - set(order) or set(order) - labelled:
        raise ValueError(f"labels {sorted(labelled - set(order))} name no pin; "
                         f"pins {sorted(set(order) - labelled)} have no label")
    lines = [f"# {h}" for h in header] + [
        "units internal", "snap internal", f"load {top} -silent", "select top cell", "erase *"]
    by_layer = {}
    for r in g.rects:
        by_layer.setdefault(r[0], []).append(r[1:])
    unknown = set(by_layer) - set(ORDER)
    if unknown:
        raise ValueError(f"unknown layers {sorted(unknown)}")
    for layer in ORDER:
        for (x1, y1, x2, y2) in by_layer.get(layer, []):
            lines.append(f"box values {iu(x1)} {iu(y1)} {iu(x2)} {iu(y2)}; paint {layer}")
    for (name, layer, x1, y1, x2, y2) in sorted(g.labels, key=lambda lab: order[lab[0]]):
        lines.append(f"box values {iu(x1)} {iu(y1)} {iu(x2)} {iu(y2)}; "
                     f"label {name} c {layer}; port make {order[name] + 1}")
    lines.append("select top cell")
    return "\n".join(lines) + "\n"
