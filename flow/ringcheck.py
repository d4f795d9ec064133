"""Isolated p-wells on deep n-well: geometry plus extracted connectivity (klayout.db).

    check(gds, top_cell, bodies=("B0", "B1"), substrate="VSUB", ring_pin="VDNW")
        -> dict(count, violations, wells, rings)

bodies: every body pin of the layout (the row tile: spec.bodies(), B0 .. B<N-1>); each
must sit on its own isolated p-well, every isolated p-well on exactly one of them.

An isolated p-well is one connected region of (DNW minus n-well), n-well merged first
(Magic writes a ring as separate boxes). An n-well ring is a merged n-well polygon on
DNW that is not an island inside a p-well. Several p-wells may share one DNW: n-well
strips that join the ring split it, and the ring and its strips merge into one polygon
with one hole per p-well; a p-well inside any hole of it is closed in. A strip with a gap
(or one that stops short of the ring) leaves one p-well where two were meant: its two
body pins then land on one net (shared), which is how the check sees it. Pins are the
label texts of the layout.

Connectivity is a flat KLayout LayoutToNetlist of: p-well - p-tap (tap & psdm);
DNW - n-well - n-tap (tap & nsdm); p-tap / n-tap - licon - li - mcon - met1 - via - met2
... via4 - met5. Diff and poly are not conductors here (a transistor never joins two
nets), nor is the substrate (a body tied to VSUB only through substrate taps and the
substrate, with no metal, is not seen). A label is on the net of the conductor under
its text point, on its own layer: label on x/5, x/16 or x/20 -> drawing shape x/20
(li 67, met1..met5 68..72); with no conductor under it a label is on no net. Labels
are read from those purposes over the whole hierarchy (Magic puts port labels on x/5).

Each failure is one line "<kind>: ...":

  ring    a p-well region reaches the DNW boundary (a ring gap, or a ring that does not
          straddle the DNW edge, joins it to the substrate) or no merged n-well polygon
          has a hole that holds it (the ring, with its strips, is not a closed loop)
  ptap    a p-well region holds no p-tap
  ntap    an n-well ring holds no n-tap
  (ring, ptap and ntap are geometric; the kinds below are decided by connectivity,
  except vsub's point test)
  vdnw    an n-well ring's n-tap is not connected to the ring pin (ring_pin, "VDNW")
  body    a body label is missing; a body label is connected to no isolated p-well;
          a p-well (with a p-tap) is connected to no body pin
  shared  one net joins two or more p-wells, or carries two or more body pins, or one
          body's labels sit on p-wells of separate nets (joined only by name)
  pin     a p-well's net carries a pin that is neither a body nor the substrate pin
          (VSS, OUTP, VDNW, an undeclared body, ...)
  vsub    the substrate label lies over (point test) or is connected to an isolated
          p-well, or is connected to a body pin

So each p-well's p-tap must be connected to exactly its own body pin and to no other
pin, each body pin to exactly one p-well and never to VSUB, and each ring's n-tap to
VDNW. A body label floating over its well with no metal path to the tap fails (body).

Magic extraction can still call a gapped ring's body a distinct net; only this check
and Magic drc(full) see the gap. The kit's KLayout mr deck has no rule for it.
"""
from __future__ import annotations

from pathlib import Path


DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
# label (5), pin (16) and drawing (20) purposes of li (67) and met1..met5 (68..72)
LABEL_LAYERS = tuple((layer, purpose) for layer in range(67, 73) for purpose in (5, 16, 20))


def _db():
    import klayout.db as db   # pinned in requirements.txt: a missing module is an error, not a skip
    return db


def _region(db, layout, cell, ld):
    idx = layout.find_layer(ld[0], ld[1])
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def _texts(db, layout, cell, layers):
    """[(string, x_um, y_um, layer)] of all texts on the given layers, top coordinates."""
    out = []
    for ld in layers:
        idx = layout.find_layer(ld[0], ld[1])
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        it.shape_flags = db.Shapes.STexts
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                t = shape.text.transformed(it.trans())
                out.append((t.string, t.x * layout.dbu, t.y * layout.dbu, ld[0]))
            it.next()
    return out


# conductor stack from a tap up to met5: (name, gds layer) in order, alternating
# conductor and cut; each joins the one before it
STACK = (("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
         ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)),
         ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20)))
DRAWING = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def _inner_point(poly):
    """A point inside a polygon (vertex mean of its first convex piece), in dbu."""
    pts = list(poly.decompose_trapezoids()[0].each_point())
    return sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts)


class _Nets:
    """Flat connectivity (see the module text); nets are compared by cluster id."""

    def __init__(self, db, gds, top_cell):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(top_cell)
        top.flatten(-1, True)
        self.db = db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        mk = lambda ld, name: l2n.make_layer(ly.layer(ld[0], ld[1]), name)
        dnw, nw = mk(DNWELL, "dnw"), mk(NWELL, "nw")
        tap, psdm, nsdm = mk(TAP, "tap"), mk(PSDM, "psdm"), mk(NSDM, "nsdm")
        self.pw = dnw - nw
        self.nw = nw
        ptap, ntap = tap & psdm, tap & nsdm
        for reg, name in ((self.pw, "pw"), (ptap, "ptap"), (ntap, "ntap")):
            l2n.register(reg, name)
        self.layers = {name: mk(ld, name) for name, ld in STACK}
        chain = [self.layers[name] for name, _ in STACK]
        for a in [self.pw, ptap, dnw, nw, ntap] + chain:
            l2n.connect(a)
        for a, b in ([(self.pw, ptap), (dnw, nw), (nw, ntap), (ptap, chain[0]),
                      (ntap, chain[0])] + list(zip(chain, chain[1:]))):
            l2n.connect(a, b)
        l2n.extract_netlist()
        self.l2n = l2n

    def _id(self, region, x, y):
        net = self.l2n.probe_net(region, self.db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def poly(self, region, poly, dbu):
        """Net id of a polygon of `region` (probed at a point inside it)."""
        x, y = _inner_point(poly)
        return self._id(region, x * dbu, y * dbu)

    def label(self, layer, x, y):
        """Net id of the conductor under a label on GDS layer number `layer`, or None."""
        name = DRAWING.get(layer)
        return None if name is None else self._id(self.layers[name], x, y)


def _um_box(box, dbu):
    return [round(box.left * dbu, 4), round(box.bottom * dbu, 4),
            round(box.right * dbu, 4), round(box.top * dbu, 4)]


def _names(name, what):
    if not isinstance(name, str) or not name:
        raise ValueError(f"ringcheck: {what} must be a non-empty pin name, got {name!r}")
    return name


def check(gds, top_cell: str, bodies=("B0", "B1"), substrate: str = "VSUB",
          ring_pin: str = "VDNW", label_layers=LABEL_LAYERS) -> dict:
    """Ring check of gds/top_cell (see the module text): geometry of every isolated
    p-well and n-well ring, and the pins their taps are connected to."""
    if isinstance(bodies, str):
        raise ValueError(f"ringcheck: bodies must be a list of pin names, got the string {bodies!r}")
    bodies = tuple(_names(b, "each body") for b in bodies)
    substrate, ring_pin = _names(substrate, "substrate"), _names(ring_pin, "ring_pin")
    clash = {substrate, ring_pin} & set(bodies)
    if clash or substrate == ring_pin or len(set(bodies)) != len(bodies):
        raise ValueError(f"ringcheck: bodies {list(bodies)}, substrate {substrate!r} and "
                         f"ring_pin {ring_pin!r} must be distinct names")
    db = _db()
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"ringcheck: no GDS {gds}")
    gds = gds.resolve()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top_cell)
    if cell is None:
        raise ValueError(f"ringcheck: no cell '{top_cell}' in {gds}")
    dbu = layout.dbu
    um = lambda p: f"({p[0]:.3f},{p[1]:.3f})"

    dnw = _region(db, layout, cell, DNWELL)
    nw = _region(db, layout, cell, NWELL)
    tap = _region(db, layout, cell, TAP)
    ptap = tap & _region(db, layout, cell, PSDM)
    ntap = tap & _region(db, layout, cell, NSDM)

    pw_all = (dnw - nw).merged()
    pws = sorted(pw_all.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    nw_polys = list(nw.each())
    # n-well polygons with their holes (closed loops), for the ring closure test
    nw_holes = [db.Region([db.Polygon(list(p.each_point_hole(h)))
                           for h in range(p.holes())]) for p in nw_polys]

    nets = _Nets(db, gds, top_cell)
    texts = _texts(db, layout, cell, label_layers)
    # every label with the net under it; pins by net
    labels = [(s, x, y, layer, nets.label(layer, x, y)) for s, x, y, layer in texts]
    pins_on = {}
    for s, _, _, _, nid in labels:
        if nid is not None:
            pins_on.setdefault(nid, set()).add(s)

    violations = []
    wells = []
    leaky = []
    well_net = []
    for i, pw in enumerate(pws):
        preg = db.Region(pw)
        # ring: grown by one dbu, the region must stay on DNW (touching the DNW boundary
        # means it continues into the substrate), and an n-well polygon must have a hole
        # that holds it.
        leaks = not (preg.sized(1) - dnw).is_empty()
        ring_idx = [k for k, holes in enumerate(nw_holes)
                    if not holes.is_empty() and (preg - holes).is_empty()]
        ring_holes = sum(nw_polys[k].holes() for k in ring_idx)
        closed = (not leaks) and bool(ring_idx)
        leaky.append(leaks)
        tag = f"pwell#{i} bbox {_um_box(pw.bbox(), dbu)}"
        if not closed:
            why = []
            if leaks:
                why.append("reaches the DNW boundary (ring gap or ring not over the DNW edge)")
            if not ring_idx:
                why.append("no closed n-well loop around it")
            violations.append(f"ring: {tag} not closed in by n-well: {'; '.join(why)}")
        has_ptap = not (ptap & preg).is_empty()
        if not has_ptap:
            violations.append(f"ptap: {tag} holds no p-tap (tap & psdm)")
        nid = nets.poly(nets.pw, pw, dbu)
        well_net.append(nid)
        on_net = sorted(pins_on.get(nid, ()))
        wells.append({
            "area": round(pw.area() * dbu * dbu, 4),
            "perimeter": round(pw.perimeter() * dbu, 4),
            "bbox": _um_box(pw.bbox(), dbu),
            "bodies": [b for b in bodies if b in on_net],
            "pins": on_net,
            "closed": closed,
            "ring_holes": ring_holes,
            "ptap": has_ptap,
        })

    # n-tap in each ring, and the ring's net on the ring pin
    hulls = db.Region([db.Polygon(list(p.each_point_hull())) for p in pws])
    rings = []
    ring_pin_found = any(s == ring_pin for s, *_ in texts)
    for p in nw_polys:
        nreg = db.Region(p)
        if nreg.interacting(dnw).is_empty():
            continue
        if (nreg - hulls).is_empty():
            continue  # an n-well island inside a p-well is tied through the DNW: no ring
        tag = f"n-well ring bbox {_um_box(p.bbox(), dbu)}"
        has_ntap = not (ntap & nreg).is_empty()
        on_net = sorted(pins_on.get(nets.poly(nets.nw, p, dbu), ()))
        rings.append({"bbox": _um_box(p.bbox(), dbu), "ntap": has_ntap, "pins": on_net})
        if not has_ntap:
            violations.append(f"ntap: {tag} holds no n-tap (tap & nsdm)")
        elif ring_pin not in on_net:
            why = "" if ring_pin_found else f" (no {ring_pin} label in the layout)"
            violations.append(f"vdnw: {tag}: its n-tap is not connected to pin {ring_pin}{why}")

    # body pins: by connectivity only
    body_wells = {}
    for name in bodies:
        pts = [(x, y, layer, nid) for s, x, y, layer, nid in labels if s == name]
        if not pts:
            violations.append(f"body: label {name} not found")
            continue
        hit = set()
        for x, y, layer, nid in pts:
            w = {i for i, n in enumerate(well_net) if n is not None and n == nid}
            if nid is None:
                violations.append(f"body: label {name} at {um((x, y))} has no conductor under it "
                                  f"(layer {layer}): connected to no isolated p-well")
            elif not w:
                violations.append(f"body: label {name} at {um((x, y))} is connected to no isolated p-well")
            hit |= w
        body_wells[name] = hit

    # per p-well net: exactly one body, no other pin (VSUB is the vsub kind)
    by_net = {}
    for i, nid in enumerate(well_net):
        by_net.setdefault(nid if nid is not None else ("pw", i), []).append(i)
    for nid, idx in by_net.items():
        tag = ", ".join(f"pwell#{i}" for i in idx)
        own = wells[idx[0]]["bodies"]
        if len(idx) > 1:
            violations.append(f"shared: {tag} are one net (bodies {', '.join(own) or 'none'})")
        elif len(own) > 1:
            violations.append(f"shared: {tag} bbox {wells[idx[0]]['bbox']} is connected to "
                              f"bodies {', '.join(own)}")
        elif not own and wells[idx[0]]["ptap"]:
            violations.append(f"body: {tag} bbox {wells[idx[0]]['bbox']}: its p-tap is "
                              f"connected to no body pin ({', '.join(bodies)})")
        other = [s for s in wells[idx[0]]["pins"] if s not in bodies and s != substrate]
        if other:
            violations.append(f"pin: {tag} bbox {wells[idx[0]]['bbox']}: its p-tap is "
                              f"connected to pin(s) {', '.join(other)}")
    # one body on p-wells of separate nets (labels of one text on two nets: joined by name)
    for name, hit in body_wells.items():
        if len({well_net[i] for i in hit}) > 1:
            violations.append(f"shared: body {name} is connected to "
                              f"{', '.join(f'pwell#{i}' for i in sorted(hit))} on separate nets")

    # substrate label: over (point test) or connected to a p-well, or connected to a body
    for s, x, y, layer, nid in labels:
        if s != substrate:
            continue
        pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
        over = [i for i, pw in enumerate(pws) if not leaky[i] and pw.inside(pt)]
        joined = [i for i, n in enumerate(well_net) if nid is not None and n == nid]
        to_body = sorted(b for b in bodies if nid is not None and b in pins_on.get(nid, ()))
        why = ([f"lies over isolated pwell#{i}" for i in over if i not in joined]
               + [f"is connected to isolated pwell#{i}" for i in joined]
               + [f"is connected to body {b}" for b in to_body])
        if why:
            violations.append(f"vsub: label {substrate} at {um((x, y))} {'; '.join(why)}")

    # the drawn outline, for the tile's area against the area model (report only)
    return {"count": len(violations), "violations": violations, "wells": wells, "rings": rings,
            "bbox": _um_box(cell.bbox(), dbu)}


if __name__ == "__main__":  # python -m flow.ringcheck GDS TOP [BODY ...] (default B0 B1)
    import json
    import sys

    res = check(sys.argv[1], sys.argv[2], tuple(sys.argv[3:]) or ("B0", "B1"))
    print(json.dumps(res, indent=1))
