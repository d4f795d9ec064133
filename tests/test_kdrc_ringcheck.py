"""KLayout DRC runner (flow/kdrc.py) and isolated-p-well ring check (flow/ringcheck.py)
on synthetic GDS built here with klayout.db (written under the test build folder, never
committed).

Reference structure (um): two DNW 20 x 10, 7 apart; an n-well ring per DNW drawn as
four boxes (Magic style) 0.4 outside / 1.5 inside the DNW edge; an n-tap in each ring,
a p-tap in each p-well. Wiring: each p-tap strapped licon - li - mcon - met1 to a pin
below the DNW (B0 labelled on the li pad, B1 on the met1 pin end); each n-tap strapped
the same way up to a met1 bar above both DNWs (VDNW); a met1 pad labelled VSUB outside
the DNWs. Each faulty variant moves one thing just past its limit (a cut missing, a bar
or a label one 5 nm grid step off or onto a conductor) and must give exactly the
intended violation kinds; the variant at the limit must stay clean.

Row structure (the row tile's way, build_row): one DNW 30 x 10 with the same ring and two
n-well strips 0.84 wide across its full height, which merge with the ring into one n-well
with three holes: three isolated p-wells, each with its p-tap strapped to B0, B1, B2.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import TBUILD, cannot_run, run_dir
from flow import kit

TESTS = TBUILD

DNW_W, DNW_H = 20.0, 10.0
RING_OUT, RING_IN = 0.4, 1.5
STEP = 0.005   # the 5 nm grid


def _db():
    import klayout.db as db   # pinned in requirements.txt
    return db


_run_dir = run_dir


def build_pair(name: str, *, spacing=7.0, gap=None, ptap=(True, True), ntap=(True, True),
               labels=None, rings=True, ptap_mcon=(True, True), ntap_mcon=(True, True),
               vdnw_short=0.0, join=None, vsub_strap=None) -> Path:
    """Write <test build>/<name>/pair.gds (top cell 'pair') and return its path.

    gap: width (um) of a cut through the bottom arm of ring 0 (None: closed ring).
    ptap_mcon / ntap_mcon: per well, whether the p-tap / n-tap strap has its mcon.
    vdnw_short: the VDNW bar stops this far short of ring 1's strap (0: it touches).
    join: a met1 bar from B0's strap towards B1's, ending this far short of it (0: joined).
    vsub_strap: a met1 bar from the VSUB pad towards B0's strap, ending this far short.
    labels: [(text, x, y, (layer, datatype))]; default default_labels(spacing)."""
    db = _db()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("pair")

    def box(ld, x1, y1, x2, y2):
        top.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))

    def strap(x1, y1, with_mcon, my1, my2):
        """licon + li pad on a 0.5 um tap at (x1, y1), mcon, met1 from my1 to my2."""
        box((66, 44), x1 + 0.165, y1 + 0.165, x1 + 0.335, y1 + 0.335)
        box((67, 20), x1, y1, x1 + 0.5, y1 + 0.5)
        if with_mcon:
            box((67, 44), x1 + 0.165, y1 + 0.165, x1 + 0.335, y1 + 0.335)
        box((68, 20), x1, my1, x1 + 0.5, my2)

    xs = [0.0, DNW_W + spacing]
    for k, x0 in enumerate(xs):
        box((64, 18), x0, 0, x0 + DNW_W, DNW_H)
        if rings:
            o, i = RING_OUT, RING_IN
            xl, xr, yb, yt = x0 - o, x0 + DNW_W + o, -o, DNW_H + o
            if k == 0 and gap is not None:  # bottom arm cut at mid-width (on grid)
                xm = x0 + DNW_W / 2
                box((64, 20), xl, yb, xm, i)
                box((64, 20), xm + gap, yb, xr, i)
            else:
                box((64, 20), xl, yb, xr, i)
            box((64, 20), xl, DNW_H - i, xr, yt)
            box((64, 20), xl, i, x0 + i, DNW_H - i)
            box((64, 20), x0 + DNW_W - i, i, xr, DNW_H - i)
        if ntap[k]:  # n-tap in the top arm of the ring, over the DNW
            box((65, 44), x0 + 2.0, DNW_H - 1.0, x0 + 2.5, DNW_H - 0.5)
            box((93, 44), x0 + 1.875, DNW_H - 1.125, x0 + 2.625, DNW_H - 0.375)
        if ptap[k]:  # p-tap inside the p-well
            box((65, 44), x0 + 3.0, 3.0, x0 + 3.5, 3.5)
            box((94, 20), x0 + 2.875, 2.875, x0 + 3.625, 3.625)
        strap(x0 + 3.0, 3.0, ptap_mcon[k], -3.0, 3.5)                   # body strap, down
        strap(x0 + 2.0, DNW_H - 1.0, ntap_mcon[k], DNW_H - 1.0, DNW_H + 2.0)   # ring strap, up
    box((68, 20), xs[0] + 2.5, DNW_H + 1.5, xs[1] + 2.0 - vdnw_short, DNW_H + 2.0)  # VDNW bar
    box((68, 20), -3.5, -3.0, -2.5, -2.5)                               # VSUB pad
    if join is not None:
        box((68, 20), xs[0] + 3.5, -3.0, xs[1] + 3.0 - join, -2.5)
    if vsub_strap is not None:
        box((68, 20), -2.5, -3.0, xs[0] + 3.0 - vsub_strap, -2.5)
    if labels is None:
        labels = default_labels(spacing)
    for text, x, y, ld in labels:
        top.shapes(ly.layer(*ld)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    d = _run_dir(name)
    gds = d / "pair.gds"
    ly.write(str(gds))
    return gds


def strap_pin(k, spacing=7.0):
    """Pin end of well k's body strap (met1, below the DNW)."""
    return ([0.0, DNW_W + spacing][k] + 3.25, -2.75)


def default_labels(spacing=7.0):
    return [("B0", 3.25, 3.25, (67, 5)),                 # on the li pad over the p-tap
            ("B1", *strap_pin(1, spacing), (68, 5)),     # on the met1 pin end
            ("VSUB", -3.0, -2.75, (68, 5)),
            ("VDNW", 2.25, DNW_H + 1.75, (68, 5))]


def with_label(text, x, y, ld=(68, 5), drop=()):
    """default_labels with `drop` texts removed and one label added."""
    return [lab for lab in default_labels() if lab[0] not in drop] + [(text, x, y, ld)]


def build_row(name: str, *, gap=None, short=None, labels=None) -> Path:
    """Write <test build>/<name>/row.gds (top cell 'row'): one DNW split into three p-wells
    by two n-well strips (x 9.58..10.42 and 19.58..20.42). gap: width of a cut through strip
    0 at mid-height; short: strip 0 stops this far below the ring's top arm (0: touching)."""
    db = _db()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("row")

    def box(ld, x1, y1, x2, y2):
        top.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))

    W, o, i = 30.0, RING_OUT, RING_IN
    box((64, 18), 0, 0, W, DNW_H)
    for b in ((-o, -o, W + o, i), (-o, DNW_H - i, W + o, DNW_H + o), (-o, i, i, DNW_H - i),
              (W - i, i, W + o, DNW_H - i)):
        box((64, 20), *b)
    for k, xc in enumerate((10.0, 20.0)):
        x1, x2 = xc - 0.42, xc + 0.42
        if k == 0 and gap is not None:
            box((64, 20), x1, 0, x2, DNW_H / 2 - gap / 2)
            box((64, 20), x1, DNW_H / 2 + gap / 2, x2, DNW_H)
        elif k == 0 and short is not None:
            box((64, 20), x1, 0, x2, DNW_H - i - short)
        else:
            box((64, 20), x1, 0, x2, DNW_H)
    box((65, 44), 2.0, DNW_H - 1.0, 2.5, DNW_H - 0.5)                    # n-tap in the top arm
    box((93, 44), 1.875, DNW_H - 1.125, 2.625, DNW_H - 0.375)
    for x0, y0, my1, my2 in ((2.0, DNW_H - 1.0, DNW_H - 1.0, DNW_H + 2.0),
                             (3.0, 3.0, -3.0, 3.5), (13.0, 3.0, -3.0, 3.5), (23.0, 3.0, -3.0, 3.5)):
        if y0 == 3.0:                                                     # p-tap in each p-well
            box((65, 44), x0, y0, x0 + 0.5, y0 + 0.5)
            box((94, 20), x0 - 0.125, y0 - 0.125, x0 + 0.625, y0 + 0.625)
        box((66, 44), x0 + 0.165, y0 + 0.165, x0 + 0.335, y0 + 0.335)   # licon, li, mcon, met1
        box((67, 20), x0, y0, x0 + 0.5, y0 + 0.5)
        box((67, 44), x0 + 0.165, y0 + 0.165, x0 + 0.335, y0 + 0.335)
        box((68, 20), x0, my1, x0 + 0.5, my2)
    box((68, 20), -3.5, -3.0, -2.5, -2.5)                                 # VSUB pad
    if labels is None:
        labels = [("B0", 3.25, -2.75, (68, 5)), ("B1", 13.25, -2.75, (68, 5)),
                  ("B2", 23.25, -2.75, (68, 5)), ("VSUB", -3.0, -2.75, (68, 5)),
                  ("VDNW", 2.25, DNW_H + 1.75, (68, 5))]
    for text, x, y, ld in labels:
        top.shapes(ly.layer(*ld)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    gds = _run_dir(name) / "row.gds"
    ly.write(str(gds))
    return gds


# ---------------------------------------------------------------- ring check

def _check(gds, bodies=("B0", "B1"), **kw):
    from flow import ringcheck
    try:
        return ringcheck.check(gds, "pair", bodies=bodies, **kw)
    except kit.KitMissing as e:
        cannot_run(e)


def _kinds(res):
    return [v.split(":", 1)[0] for v in res["violations"]]


X1 = DNW_W + 7.0   # left edge of DNW 1


def test_ring_good_pair_is_clean():
    res = _check(build_pair("ring_good"))
    assert res["count"] == 0, res["violations"]
    assert len(res["wells"]) == 2
    w0, w1 = res["wells"]
    assert w0["bodies"] == ["B0"] and w1["bodies"] == ["B1"]
    assert w0["pins"] == ["B0"] and w1["pins"] == ["B1"]
    assert [r["pins"] for r in res["rings"]] == [["VDNW"], ["VDNW"]]
    # p-well = DNW shrunk by the 1.5 um inner ring overlap: 17 x 7
    assert w0["area"] == pytest.approx(17 * 7) and w0["perimeter"] == pytest.approx(48)
    assert w0["bbox"] == [1.5, 1.5, 18.5, 8.5]
    assert w0["closed"] and w0["ring_holes"] == 1


@pytest.mark.parametrize("gap", [0.5, STEP])
def test_ring_gap_fails_ring_only(gap):
    # 0.5 um cut, and the smallest one the 5 nm grid allows: both join the p-well
    # to the substrate at the DNW edge.
    res = _check(build_pair(f"ring_gap_{int(gap * 1000)}nm", gap=gap))
    assert _kinds(res) == ["ring"], res["violations"]
    assert "reaches the DNW boundary" in res["violations"][0]
    assert not res["wells"][0]["closed"] and res["wells"][1]["closed"]


def test_ring_missing_ptap():
    # no p-tap: the strap's licon lands on nothing, so B1 reaches no well either
    res = _check(build_pair("ring_no_ptap", ptap=(True, False)))
    assert _kinds(res) == ["ptap", "body"], res["violations"]
    assert "pwell#1" in res["violations"][0] and "label B1" in res["violations"][1]


def test_ring_missing_ntap():
    res = _check(build_pair("ring_no_ntap", ntap=(False, True)))
    assert _kinds(res) == ["ntap"], res["violations"]


@pytest.mark.parametrize("dx, clean", [(0.0, True), (STEP, False)])
def test_ring_body_label_on_or_off_its_conductor(dx, clean):
    # B1 on the right edge of its met1 pin (on the net) or one grid step past it (on none)
    x, y = strap_pin(1)
    labels = with_label("B1", x + 0.25 + dx, y, drop=("B1",))
    res = _check(build_pair(f"ring_b1_edge_{int(dx * 1000)}nm", labels=labels))
    if clean:
        assert res["count"] == 0, res["violations"]
    else:
        assert _kinds(res) == ["body", "body"], res["violations"]
        assert "label B1" in res["violations"][0] and "no conductor" in res["violations"][0]
        assert "pwell#1" in res["violations"][1]


def test_ring_body_label_floating_over_its_well_fails():
    # the point test alone would put B1 in pwell#1; it is on no conductor there
    labels = with_label("B1", X1 + 10.0, 5.0, drop=("B1",))
    res = _check(build_pair("ring_b1_floating", labels=labels))
    assert _kinds(res) == ["body", "body"], res["violations"]
    assert res["wells"][1]["bodies"] == []


def test_ring_body_label_missing():
    labels = [lab for lab in default_labels() if lab[0] != "B1"]
    res = _check(build_pair("ring_b1_missing", labels=labels))
    assert _kinds(res) == ["body", "body"], res["violations"]
    assert "label B1 not found" in res["violations"][0]


def test_ring_one_body_on_two_wells():
    # B1 also labelled on B0's strap: pwell#0 carries two bodies, B1 sits on two nets
    labels = with_label("B1", *strap_pin(0))
    res = _check(build_pair("ring_shared", labels=labels))
    assert _kinds(res) == ["shared", "shared"], res["violations"]
    assert res["wells"][0]["bodies"] == ["B0", "B1"] and res["wells"][1]["bodies"] == ["B1"]


def test_ring_vsub_label_over_a_well():
    # the substrate label keeps its point test: over a p-well, even on no conductor
    labels = with_label("VSUB", 10.0, 5.0, ld=(67, 5), drop=("VSUB",))
    res = _check(build_pair("ring_vsub_in", labels=labels))
    assert _kinds(res) == ["vsub"], res["violations"]


def test_ring_ptap_not_connected_to_its_body_pin():
    # B1's strap without its mcon: li on the tap, met1 to the pin, nothing between
    res = _check(build_pair("ring_ptap_open", ptap_mcon=(True, False)))
    assert _kinds(res) == ["body", "body"], res["violations"]
    assert "label B1" in res["violations"][0] and "is connected to no isolated p-well" in res["violations"][0]
    assert "pwell#1" in res["violations"][1] and "no body pin" in res["violations"][1]


@pytest.mark.parametrize("short, clean", [(STEP, True), (0.0, False)])
def test_ring_bodies_joined_by_metal(short, clean):
    res = _check(build_pair(f"ring_join_{int(short * 1000)}nm", join=short))
    if clean:
        assert res["count"] == 0, res["violations"]
    else:
        assert _kinds(res) == ["shared"], res["violations"]
        assert "pwell#0, pwell#1" in res["violations"][0]
        assert [w["bodies"] for w in res["wells"]] == [["B0", "B1"], ["B0", "B1"]]


@pytest.mark.parametrize("short, clean", [(STEP, True), (0.0, False)])
def test_ring_body_strapped_to_vsub(short, clean):
    res = _check(build_pair(f"ring_vsub_strap_{int(short * 1000)}nm", vsub_strap=short))
    if clean:
        assert res["count"] == 0, res["violations"]
    else:
        assert _kinds(res) == ["vsub"], res["violations"]
        assert "connected to isolated pwell#0" in res["violations"][0]
        assert "connected to body B0" in res["violations"][0]


@pytest.mark.parametrize("fault", ["no_mcon", "bar_short"])
def test_ring_ntap_not_connected_to_vdnw(fault):
    # ring 1's n-tap strap without its mcon, or the VDNW bar one grid step short of it
    kw = {"ntap_mcon": (True, False)} if fault == "no_mcon" else {"vdnw_short": STEP}
    res = _check(build_pair(f"ring_vdnw_{fault}", **kw))
    assert _kinds(res) == ["vdnw"], res["violations"]
    assert f"[{X1 - RING_OUT}," in res["violations"][0] and "VDNW" in res["violations"][0]


def test_ring_vdnw_label_missing_or_renamed():
    labels = [lab for lab in default_labels() if lab[0] != "VDNW"]
    res = _check(build_pair("ring_vdnw_missing", labels=labels))
    assert _kinds(res) == ["vdnw", "vdnw"], res["violations"]
    assert "no VDNW label" in res["violations"][0]
    res = _check(build_pair("ring_vdnw_renamed"), ring_pin="VNW")
    assert _kinds(res) == ["vdnw", "vdnw"], res["violations"]


@pytest.mark.parametrize("text", ["VSS", "VDNW"])
@pytest.mark.parametrize("dx, clean", [(STEP, True), (0.0, False)])
def test_ring_ptap_connected_to_another_pin(text, dx, clean):
    # a second pin on B1's strap (met1 right edge), or one grid step off it
    labels = with_label(text, X1 + 3.5 + dx, 0.0)
    res = _check(build_pair(f"ring_pin_{text}_{int(dx * 1000)}nm", labels=labels))
    if clean:
        assert res["count"] == 0, res["violations"]
    else:
        assert _kinds(res) == ["pin"], res["violations"]
        assert "pwell#1" in res["violations"][0] and text in res["violations"][0]


def test_ring_no_rings_at_all():
    # bare DNW: the p-well is the whole DNW, reaching its boundary; no ring, so no n-tap test
    res = _check(build_pair("ring_none", rings=False, ntap=(False, False)))
    assert _kinds(res) == ["ring", "ring"], res["violations"]


ROW_BODIES = ("B0", "B1", "B2")


def _row(gds, bodies=ROW_BODIES):
    from flow import ringcheck
    try:
        return ringcheck.check(gds, "row", bodies=bodies)
    except kit.KitMissing as e:
        cannot_run(e)


def test_row_strips_split_one_dnw_into_closed_pwells():
    # ring + strips: one n-well polygon with three holes, each p-well closed in by it
    res = _row(build_row("row_good"))
    assert res["count"] == 0, res["violations"]
    assert [w["bodies"] for w in res["wells"]] == [["B0"], ["B1"], ["B2"]]
    assert all(w["closed"] and w["ring_holes"] == 3 for w in res["wells"])
    assert len(res["rings"]) == 1 and res["rings"][0]["pins"] == ["VDNW"]
    # p-wells: 1.5 .. 9.58, 10.42 .. 19.58, 20.42 .. 28.5 by 1.5 .. 8.5
    assert [w["area"] for w in res["wells"]] == pytest.approx([8.08 * 7, 9.16 * 7, 8.08 * 7])


@pytest.mark.parametrize("gap", [1.0, STEP])
def test_row_strip_gap_merges_two_pwells(gap):
    # a cut through strip 0 (1 um, and the smallest one the grid allows): wells 0 and 1 are
    # one p-well, still closed in by the ring, carrying two bodies
    res = _row(build_row(f"row_strip_gap_{int(gap * 1000)}nm", gap=gap))
    assert _kinds(res) == ["shared"], res["violations"]
    assert "bodies B0, B1" in res["violations"][0]
    assert len(res["wells"]) == 2 and all(w["closed"] for w in res["wells"])


@pytest.mark.parametrize("short, clean", [(0.0, True), (STEP, False)])
def test_row_strip_must_join_the_ring(short, clean):
    # strip 0 touching the ring's top arm splits the wells; one grid step short, it does not
    res = _row(build_row(f"row_strip_short_{int(short * 1000)}nm", short=short))
    if clean:
        assert res["count"] == 0, res["violations"]
        assert len(res["wells"]) == 3
    else:
        assert _kinds(res) == ["shared"], res["violations"]
        assert len(res["wells"]) == 2


def test_row_every_body_is_checked():
    # a body pin the caller names but the layout lacks, and a p-well whose body the caller
    # leaves out, both fail: the check covers every p-well of the tile
    res = _row(build_row("row_bodies"), bodies=("B0", "B1", "B2", "B3"))
    assert _kinds(res) == ["body"] and "label B3 not found" in res["violations"][0]
    res = _row(build_row("row_bodies_short"), bodies=("B0", "B1"))
    assert _kinds(res) == ["body", "pin"], res["violations"]
    assert all("pwell#2" in v for v in res["violations"]) and "B2" in res["violations"][1]


def test_ring_missing_gds_raises():
    from flow import ringcheck
    with pytest.raises(FileNotFoundError):
        ringcheck.check(TESTS / "no_such" / "x.gds", "pair")


@pytest.mark.parametrize("kw, msg", [
    ({"bodies": "B0"}, "list of pin names"),
    ({"bodies": ("B0", "VSUB")}, "distinct"),
    ({"ring_pin": "VSUB"}, "distinct"),
    ({"substrate": ""}, "non-empty"),
])
def test_ring_bad_arguments_raise(kw, msg):
    from flow import ringcheck
    with pytest.raises(ValueError, match=msg):
        ringcheck.check(TESTS / "no_such" / "x.gds", "pair", **kw)


def test_ring_unknown_top_cell_raises():
    from flow import ringcheck
    with pytest.raises(ValueError, match="no cell"):
        ringcheck.check(build_pair("ring_badtop"), "no_such_cell")


# ---------------------------------------------------------------- KLayout DRC

def _kdrc(gds, name):
    from flow import kdrc
    try:
        return kdrc.run(gds, "pair", _run_dir(name), threads=2)   # at most 3 cores
    except kit.KitMissing as e:
        cannot_run(e)


def test_kdrc_dnwell_spacing_at_limit_is_clean():
    res = _kdrc(build_pair("kdrc_dnw_6300", spacing=6.3), "kdrc_dnw_6300_run")
    assert Path(res["report"]).is_file()
    assert res["by_rule"].get("dnwell.2", 0) == 0
    assert res["count"] == 0, res["by_rule"]  # the reference structure is clean overall


def test_kdrc_dnwell_spacing_one_grid_under_fails():
    res = _kdrc(build_pair("kdrc_dnw_6295", spacing=6.295), "kdrc_dnw_6295_run")
    assert res["by_rule"].get("dnwell.2", 0) >= 1, res["by_rule"]
    assert set(res["by_rule"]) == {"dnwell.2"}, res["by_rule"]


def test_kdrc_is_blind_to_a_wide_ring_gap():
    # A 2 um cut (wider than the 1.27 um n-well spacing) leaves the mr deck with
    # nothing to flag: the ring check is the only KLayout-side guard.
    from flow import ringcheck
    gds = build_pair("kdrc_gap_2um", gap=2.0)
    res = _kdrc(gds, "kdrc_gap_2um_run")
    assert res["count"] == 0, res["by_rule"]
    assert _kinds(ringcheck.check(gds, "pair")) == ["ring"]


def test_kdrc_missing_report_raises(monkeypatch):
    from flow import kdrc
    try:
        kdrc.deck()
        kit.tool("klayout")
    except kit.KitMissing as e:
        cannot_run(e)
    gds = build_pair("kdrc_noreport", spacing=6.3)
    run_dir = _run_dir("kdrc_noreport_run")
    elsewhere = run_dir / "elsewhere" / "r.lyrdb"  # the deck writes here, not where run() reads
    elsewhere.parent.mkdir()
    real = kdrc.command
    monkeypatch.setattr(kdrc, "command",
                        lambda g, t, r, **kw: real(g, t, elsewhere, **kw))
    with pytest.raises(kdrc.KdrcError, match="no report"):
        kdrc.run(gds, "pair", run_dir, threads=2)
    # and an unparsable one
    bad = run_dir / "bad.lyrdb"
    bad.write_text("<report-database><items>")
    with pytest.raises(kdrc.KdrcError, match="unparsable"):
        kdrc.parse_report(bad)


def test_kdrc_unknown_top_cell_raises():
    from flow import kdrc
    gds = build_pair("kdrc_badtop", spacing=6.3)
    try:
        with pytest.raises(kdrc.KdrcError):
            kdrc.run(gds, "no_such_cell", _run_dir("kdrc_badtop_run"), threads=2)
    except kit.KitMissing as e:
        cannot_run(e)


def test_kdrc_writes_nothing_into_home():
    home_kl = Path.home() / ".klayout"
    existed = home_kl.exists()
    res = _kdrc(build_pair("kdrc_home", spacing=7.0), "kdrc_home_run")
    assert (Path(res["report"]).parent / ".klayout").is_dir()
    assert home_kl.exists() == existed


# ---------------------------------------------------------------- the deck's sections, read

# a deck in the kit deck's form: section variables, a helper with a block of its own, a
# nested condition and comments that must not count
MINI_DECK = """\
if $feol == "1" || $feol == "true"
  FEOL = true
else
  FEOL = false
end
def helper(layers)
  layers.each do |l|
    l.output("helper_rule", "written by a helper, in no section")
  end
end
if FEOL
log("FEOL section")
nwell.width(0.84, euclidian).output("nwell.1", "nwell.1 : min. nwell width")  # .output("fake", "")
# dnwell.width(3.0).output("commented", "a comment, not a rule")
if SEAL
  ring.output("seal.1", "seal variant, not the section's own")
else
  ring.output("seal.2", "the other seal variant")
end
log("#{x} interpolated, with a # inside a string")
end #FEOL
if BEOL
m1.space(0.14, euclidian).output('m1.2', 'm1.2 : min. m1 spacing')
m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width")
end #BEOL
if OFFGRID
m1.ongrid(0.005).output("m1_OFFGRID", "x.1b : OFFGRID vertex on m1")
end #OFFGRID
"""
MINI = {"feol": ["nwell.1"], "beol": ["m1.1", "m1.2"], "offgrid": ["m1_OFFGRID"]}


def test_deck_sections_read_from_the_text():
    from flow import kdrc
    assert kdrc.deck_sections(MINI_DECK) == MINI


@pytest.mark.parametrize("garble, msg", [
    (lambda t: "end\n" + t, "no block open"),                            # an end too many
    (lambda t: t.replace("end #OFFGRID\n", ""), "left open"),             # an end too few
    (lambda t: t.replace("if OFFGRID\n", "if GRID\n"), "offgrid"),       # a section renamed
    (lambda t: t.replace('.output("m1_OFFGRID"', '.outputs("m1_OFFGRID"'), "offgrid"),   # no rule left
    (lambda t: "", "feol, beol, offgrid"),                               # empty
])
def test_deck_sections_garbled_deck_raises(garble, msg):
    from flow import kdrc
    with pytest.raises(kdrc.KdrcError, match=msg):
        kdrc.deck_sections(garble(MINI_DECK))


def test_kit_deck_sections():
    """The kit's own deck: three disjoint, non-empty sections (their report-side check is in
    the c-kdrc-sections case, against the deck run with each section off)."""
    from flow import kdrc
    try:
        text = kdrc.deck().read_text()
    except kit.KitMissing as e:
        cannot_run(e)
    sec = kdrc.deck_sections(text)
    assert list(sec) == ["feol", "beol", "offgrid"] and all(sec.values())
    assert "m1.2" in sec["beol"] and "m1_OFFGRID" in sec["offgrid"] and "nwell.1" in sec["feol"]
    assert not (set(sec["feol"]) & set(sec["beol"]) or set(sec["beol"]) & set(sec["offgrid"])
                or set(sec["feol"]) & set(sec["offgrid"]))


def _lyrdb(path, categories, items, script="/kit/deck.drc", with_categories=True):
    cats = "".join(f"<category><name>'{c}'</name></category>" for c in categories)
    its = "".join(f"<item><category>'{c}'</category><values><value>edge-pair: x</value></values></item>"
                  for c in items)
    text = (f"<?xml version='1.0'?><report-database><generator>drc: script='{script}'</generator>"
            + (f"<categories>{cats}</categories>" if with_categories else "")
            + f"<items>{its}</items></report-database>")
    Path(path).write_text(text)
    return path


def test_sections_read_from_the_report(tmp_path):
    from flow import kdrc
    all_cats = [c for cats in MINI.values() for c in cats] + ["seal.2"]
    r = kdrc.parse_report(_lyrdb(tmp_path / "r.lyrdb", all_cats, ["m1.2"]))
    assert r["by_rule"] == {"m1.2": 1} and r["count"] == 1
    assert kdrc.check_sections(r["categories"], MINI) == ["feol", "beol", "offgrid"]
    kdrc.check_script(r, "/kit/deck.drc")


@pytest.mark.parametrize("drop, msg", [
    ({"m1_OFFGRID"}, r"not run: offgrid \(0 of its 1 "),                 # a section off
    ({"m1.1", "m1.2"}, r"not run: beol \(0 of its 2 "),
    ({"m1.1"}, r"not run: beol \(1 of its 2 "),                          # a section cut short
    ({"nwell.1", "m1_OFFGRID"}, r"feol \(0 of its 1 .*offgrid \(0 of its 1 "),
])
def test_a_section_missing_from_the_report_raises(tmp_path, drop, msg):
    from flow import kdrc
    cats = [c for cs in MINI.values() for c in cs if c not in drop]
    r = kdrc.parse_report(_lyrdb(tmp_path / "r.lyrdb", cats, []))
    with pytest.raises(kdrc.KdrcError, match=msg):
        kdrc.check_sections(r["categories"], MINI)


def test_garbled_report_raises(tmp_path):
    from flow import kdrc
    cats = [c for cs in MINI.values() for c in cs]
    with pytest.raises(kdrc.KdrcError, match="no <categories>"):
        kdrc.parse_report(_lyrdb(tmp_path / "a.lyrdb", cats, [], with_categories=False))
    with pytest.raises(kdrc.KdrcError, match="undeclared"):
        kdrc.parse_report(_lyrdb(tmp_path / "b.lyrdb", cats, ["m2.2"]))
    r = kdrc.parse_report(_lyrdb(tmp_path / "c.lyrdb", cats, [], script="/elsewhere/other.drc"))
    with pytest.raises(kdrc.KdrcError, match="written by /elsewhere/other.drc"):
        kdrc.check_script(r, "/kit/deck.drc")
    r["generator"] = ""
    with pytest.raises(kdrc.KdrcError, match="an unnamed script"):
        kdrc.check_script(r, "/kit/deck.drc")


def test_runner_takes_no_section_switch():
    """Sign-off runs the whole deck: neither the runner nor its command line takes an
    argument that could leave a section off."""
    import inspect
    from flow import kdrc
    assert list(inspect.signature(kdrc.run).parameters) == ["gds", "top_cell", "run_dir", "threads"]
    assert list(inspect.signature(kdrc.command).parameters) == ["gds", "top_cell", "report", "threads"]


def test_report_names_the_sections_the_runner_read(spec):
    """The main job's layout section lists the sections from the runner's result, never a
    fixed text: a result with two sections and four categories reads so; a failed step
    gives its one-line reason."""
    from blocks.unary_cell import signoff
    kl = {"sections": ["feol", "offgrid"], "categories": ["a", "b", "c", "d"], "count": 1, "by_rule": {"a": 1}}
    lay = {"figures": {"drc_magic": 0}, "errors": {}, "kdrc": kl}
    line = [ln for ln in signoff._layout_text(spec, lay).splitlines() if "KLayout" in ln][0]
    assert "read from its report): feol, offgrid (4 rule categories): 1 items" in line and "beol" not in line
    lay = {"figures": {"drc_magic": 0}, "errors": {"kdrc": "DRC KLayout sky130A_mr: kdrc: x: deck section(s) "
                                                           "not run: beol (0 of its 48 rule categories in the report)"}}
    line = [ln for ln in signoff._layout_text(spec, lay).splitlines() if "KLayout" in ln][0]
    assert line.endswith("not run: beol (0 of its 48 rule categories in the report)")
