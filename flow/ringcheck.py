"""Geometric check of isolated p-wells on deep n-well (KLayout Python, klayout.db).

    check(gds, top_cell, bodies=("B0", "B1")) -> dict(count, violations, wells)

An isolated p-well is one connected region of (DNW minus n-well), n-well merged first
(Magic writes a ring as separate boxes). Each failure is one named violation string:

  ring   (a) a p-well region reaches the DNW boundary (a ring gap, or a ring that does
             not straddle the DNW edge, joins it to the substrate) or no merged n-well
             polygon has a hole that holds it (the ring is not a closed loop)
  ptap   (b) a p-well region holds no p-tap (tap & psdm overlapping it)
  ntap   (c) an n-well ring (merged n-well polygon on DNW, not an island inside a
             p-well) holds no n-tap (tap & nsdm)
  body   (d) a body label is missing, lies over no isolated p-well, or its labels lie
             over more than one p-well
  shared (e) one p-well holds two or more body labels
  vsub   (f) the substrate label lies over an isolated p-well

A label sits in a well when its text point lies inside (or on the edge of) the well
polygon, or when the conductor under it connects to the well: label on x/5, x/16 or x/20
-> drawing shape x/20 (li, met1..met5) -> vias/mcon -> li -> licon -> p-tap (tap & psdm)
-> the p-well (flat KLayout LayoutToNetlist; diff and poly are not conductors here, so a
transistor never joins two nets). Body pins at the cell edge, strapped in metal to the
well's tap, so count as in their well; a body strapped to two wells is in both.
connect=False keeps the point test only. Labels are read from the label, pin and
drawing purposes (5, 16, 20) of li and met1..met5 (67..72) over the whole hierarchy
(Magic puts port labels on x/5).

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


# conductor stack from a p-tap up to met5: (name, gds layer) in order, alternating
# conductor and cut; each joins the one before it
STACK = (("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
         ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)),
         ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20)))
DRAWING = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


class _Nets:
    """Flat connectivity: isolated p-well - p-tap - licon - li - mcon - met1 ... met5."""

    def __init__(self, db, gds, top_cell):
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(top_cell)
        top.flatten(-1, True)
        self.db = db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        mk = lambda ld, name: l2n.make_layer(ly.layer(ld[0], ld[1]), name)
        dnw, nw = mk(DNWELL, "dnw"), mk(NWELL, "nw")
        tap, psdm = mk(TAP, "tap"), mk(PSDM, "psdm")
        self.pw = dnw - nw
        ptap = tap & psdm
        l2n.register(self.pw, "pw")
        l2n.register(ptap, "ptap")
        self.layers = {name: mk(ld, name) for name, ld in STACK}
        chain = [self.pw, ptap] + [self.layers[name] for name, _ in STACK]
        for a in chain:
            l2n.connect(a)
        for a, b in zip(chain, chain[1:]):
            l2n.connect(a, b)
        l2n.extract_netlist()
        self.l2n = l2n

    def _id(self, region, x, y):
        net = self.l2n.probe_net(region, self.db.DPoint(x, y))
        return None if net is None else net.cluster_id

    def well(self, poly, dbu):
        """Net id of a p-well polygon (probed at a point inside it)."""
        pts = list(poly.decompose_trapezoids()[0].each_point())  # convex piece
        x = sum(p.x for p in pts) / len(pts)  # vertex mean lies inside a convex polygon
        y = sum(p.y for p in pts) / len(pts)
        return self._id(self.pw, x * dbu, y * dbu)

    def label(self, layer, x, y):
        """Net id of the conductor under a label on GDS layer number `layer`, or None."""
        name = DRAWING.get(layer)
        return None if name is None else self._id(self.layers[name], x, y)


def _um_box(box, dbu):
    return [round(box.left * dbu, 4), round(box.bottom * dbu, 4),
            round(box.right * dbu, 4), round(box.top * dbu, 4)]


def check(gds, top_cell: str, bodies=("B0", "B1"), substrate: str = "VSUB",
          label_layers=LABEL_LAYERS, connect: bool = True) -> dict:
    """Ring check of gds/top_cell (see the module text). With connect=True a label also
    sits in a well when the conductor under it (li or met1..met5 under a label on that
    layer) connects through the metal stack, licon and a p-tap to that well."""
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

    violations = []
    wells = []
    leaky = []
    for i, pw in enumerate(pws):
        preg = db.Region(pw)
        # (a) closed in: grown by one dbu, the region must stay on DNW (touching the
        # DNW boundary means it continues into the substrate), and an n-well polygon
        # must have a hole that holds it.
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
        # (b) p-tap
        has_ptap = not (ptap & preg).is_empty()
        if not has_ptap:
            violations.append(f"ptap: {tag} holds no p-tap (tap & psdm)")
        wells.append({
            "area": round(pw.area() * dbu * dbu, 4),
            "perimeter": round(pw.perimeter() * dbu, 4),
            "bbox": _um_box(pw.bbox(), dbu),
            "bodies": [],
            "closed": closed,
            "ring_holes": ring_holes,
            "ptap": has_ptap,
        })

    # (c) n-tap in each ring: n-well polygons on DNW, less islands inside a p-well
    hulls = db.Region([db.Polygon(list(p.each_point_hull())) for p in pws])
    for p in nw_polys:
        nreg = db.Region(p)
        if nreg.interacting(dnw).is_empty():
            continue
        if (nreg - hulls).is_empty():
            continue  # an n-well island inside a p-well is tied through the DNW: no ring
        if (ntap & nreg).is_empty():
            violations.append(
                f"ntap: n-well ring bbox {_um_box(p.bbox(), dbu)} holds no n-tap (tap & nsdm)")

    # (d)/(e) body labels; (f) substrate label
    texts = _texts(db, layout, cell, label_layers)

    nets = _Nets(db, gds, top_cell) if (connect and pws) else None
    well_net = [nets.well(pw, dbu) for pw in pws] if nets else []

    def wells_of(x, y, layer):
        pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
        hit = {i for i, pw in enumerate(pws) if pw.inside(pt)}
        if nets is not None:
            nid = nets.label(layer, x, y)
            if nid is not None:
                hit |= {i for i, w in enumerate(well_net) if w == nid}
        return sorted(hit)

    for name in bodies:
        pts = [(x, y, layer) for s, x, y, layer in texts if s == name]
        if not pts:
            violations.append(f"body: label {name} not found")
            continue
        hit = set()
        for x, y, layer in pts:
            w = wells_of(x, y, layer)
            if not w:
                violations.append(f"body: label {name} at {um((x, y))} lies over no isolated p-well")
            hit.update(w)
        if len(hit) > 1:
            violations.append(f"body: labels {name} lie over {len(hit)} p-wells {sorted(hit)}")
        for i in sorted(hit):
            wells[i]["bodies"].append(name)
    for i, w in enumerate(wells):
        if len(w["bodies"]) > 1:
            violations.append(
                f"shared: pwell#{i} bbox {w['bbox']} holds bodies {', '.join(w['bodies'])}")
    for s, x, y, layer in texts:
        if s == substrate:
            inside = [i for i in wells_of(x, y, layer) if not leaky[i]]
            if inside:
                violations.append(
                    f"vsub: label {substrate} at {um((x, y))} lies over isolated pwell#{inside[0]}")

    return {"count": len(violations), "violations": violations, "wells": wells}


if __name__ == "__main__":  # python -m flow.ringcheck GDS TOP [BODY ...]
    import json
    import sys

    res = check(sys.argv[1], sys.argv[2], tuple(sys.argv[3:]) or ("B0", "B1"))
    print(json.dumps(res, indent=1))
