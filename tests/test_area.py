"""The area model (dacmodel/area.py): anchored on the drawn row tile, monotone, a factor-of-2
guard on the gate term, and every kit rule and standard-cell size it uses re-read from the
kit where it lies. Writes nothing except the Magic ladder check (under DACTRIM_TEST_BUILD)."""
import re

import pytest

from conftest import cannot_run, run_dir
from flow import kit
from dacmodel import area
from blocks.unary_cell import layout

DRAWN_ROW_UM2 = 849.4   # README: tile bounding box 44.87 x 18.93 (3 cells, W = L = 0.8)


def _design(w, l, cells=3):
    cw, cl, sw, sl = area._spec_devices()
    return {"unit": {"w": w, "l": l, "count": 16, "rows": 2}, "tile": {"cells": cells},
            "cascode": {"w": cw, "l": cl}, "switch": {"w": sw, "l": sl}}


def _need(rel):
    try:
        return kit.kit_file(rel)
    except kit.KitMissing as e:
        cannot_run(e)


def test_row_anchor(spec):
    """The shared-DNW model at the spec's size and cell count against the drawn tile: pitch,
    width, height, area per cell and DNW within 1 % (the issue asks 10 %), and the README's
    drawn 849.4 um2."""
    d = spec.design
    drawn = layout.info(spec)
    model = area.unary_matrix(d["unit"]["w"], d["unit"]["l"], cells=spec.cells(), units=d["unit"]["count"],
                              dnw="shared", rows=d["unit"]["rows"], body_channel=False)
    dims = model["dims"]
    for got, want in ((dims["pitch"], drawn["cell_pitch"]), (dims["w"], drawn["tile_w"]),
                      (dims["h"], drawn["tile_h"]), (model["total"] / spec.cells(), drawn["area_per_cell_um2"]),
                      (dims["pitch"] * dims["h"], drawn["incr_area_per_cell_um2"]),
                      (dims["dnw"][0], drawn["dnw_w"]), (dims["dnw"][1], drawn["dnw_h"])):
        assert got == pytest.approx(want, rel=0.01)
        assert got == pytest.approx(want, rel=0.10)
    assert model["gate"] == pytest.approx(drawn["gate_area_um2"])
    assert area.row_tile(0.8, 0.8, 3)["total"] == pytest.approx(DRAWN_ROW_UM2, rel=0.01)


@pytest.mark.parametrize("n", [2, 3, 15])
@pytest.mark.parametrize("w,l", [(0.8, 0.8), (1.0, 1.0), (1.5, 1.5), (2.0, 2.0), (4.0, 4.0), (0.8, 1.2),
                                 (0.5, 1.0), (1.0, 0.8), (0.65, 0.65), (0.42, 0.42)])
def test_row_dims_follow_generator(w, l, n):
    """The model rebuilds the generator's pitches at any size it draws (also where a short
    array widens the cell for the device band: 0.65, 0.42) and any cell count: pitch, width,
    height and DNW within 1 %."""
    info = layout.shapes(layout.params(_design(w, l, n))).info
    dims = area.row_tile(w, l, n)["dims"]
    assert dims["pitch"] == pytest.approx(info["cell_pitch"], rel=0.01)
    assert dims["w"] == pytest.approx(info["tile_w"], rel=0.01)
    assert dims["h"] == pytest.approx(info["tile_h"], rel=0.01)
    assert dims["dnw"][0] == pytest.approx(info["dnw_w"], rel=0.01)
    assert dims["dnw"][1] == pytest.approx(info["dnw_h"], rel=0.01)
    assert dims["array"][1] == pytest.approx(info["array"][1], rel=0.01)


def test_own_dnw_costs_the_dnw_gap_per_cell():
    """The own-DNW variant (no longer drawn; the budget compares it) differs from the drawn
    row only in what separates two p-wells: DNW_SP plus two ring overlaps and p-tap spacings,
    instead of one strip and its two p-tap spacings."""
    own, shared = area.unary_matrix(0.8, 0.8, cells=3, dnw="own", body_channel=False), area.row_tile(0.8, 0.8, 3)
    sep_own = area.DNW_SP + 2 * (area.NW_IN + area.PTAP_NW)
    sep_shared = 2 * area.PTAP_NW + area.NW_W
    assert own["dims"]["pitch"] - shared["dims"]["pitch"] == pytest.approx(sep_own - sep_shared)
    assert own["dims"]["h"] == pytest.approx(shared["dims"]["h"])


def test_drawn_rules_are_the_kits():
    """What the drawing relies on, as drawn (flow/layout.py) against the kit's numbers
    (test_kit_rules_match_the_kit re-reads those): strip at the nwell.1 minimum, p-tap to
    n-well at least diff/tap.11, the ring's overlaps those of nwell.5a."""
    from flow import layout as fl
    assert fl.NW_W == area.NW_W and fl.PTAP_NW >= area.PTAP_NW_RULE
    assert (fl.NW_IN, fl.NW_OUT, fl.DNW_SP, fl.DNW_W) == (area.NW_IN, area.NW_OUT, area.DNW_SP, area.DNW_W)


def test_gate_term_factor_of_two_guard():
    """15 cells x 16 units at W = L = 1 um: 240 um2 of gate, whatever the wells."""
    for dnw in ("shared", "own"):
        assert area.unary_matrix(1.0, 1.0, dnw=dnw)["gate"] == pytest.approx(240.0, rel=0.01)
    assert area.row_tile(1.0, 1.0, 2)["gate"] == pytest.approx(32.0, rel=0.01)
    assert area.untrimmed(1.0, 1.0, ref_units=0)["gate"] == pytest.approx(255.0, rel=0.01)
    assert area.untrimmed(1.0, 1.0)["gate"] == pytest.approx(255.0 + 16.0, rel=0.01)   # + its reference diode
    assert area.binary_segment(2.0, 2.0)["gate"] == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("fn", [
    lambda w, l: area.unary_matrix(w, l, dnw="shared"),
    lambda w, l: area.unary_matrix(w, l, dnw="own"),
    lambda w, l: area.binary_segment(w, l, extra_units=16),
    lambda w, l: area.untrimmed(w, l),
])
def test_grows_with_w_and_l(fn):
    """Never shrinks; flat only where the cascode/switch bands, not the array, set the width
    (the binary segment's four bands at short L)."""
    sizes = [0.42, 0.5, 0.65, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0]
    for a, b in zip(sizes, sizes[1:]):
        assert fn(b, 1.0)["total"] > fn(a, 1.0)["total"]
        assert fn(1.0, b)["total"] >= fn(1.0, a)["total"]
    assert fn(1.0, 4.0)["total"] > fn(1.0, 1.0)["total"]


@pytest.mark.parametrize("dnw", ["shared", "own"])
def test_grows_with_cells(dnw):
    a = [area.unary_matrix(0.5, 0.5, cells=n, dnw=dnw)["total"] for n in (1, 2, 4, 8, 15, 31)]
    assert all(y > x for x, y in zip(a, a[1:]))


@pytest.mark.parametrize("wl", [0.42, 0.5, 0.65, 0.8, 1.0, 2.0])
def test_shared_dnw_smaller_than_own(wl):
    shared, own = (area.unary_matrix(wl, wl, dnw=d) for d in ("shared", "own"))
    assert shared["total"] < own["total"]
    assert shared["wells"] < own["wells"]
    assert shared["gate"] == own["gate"] and shared["array"] == pytest.approx(own["array"])


def test_untrimmed_grows_with_gate_area():
    """W = L = 4 against 1: 16x the gate; the rest of the array, band and buses grow less,
    so the total grows by 1x to 3x the added gate area (measured 2.3x)."""
    a1, a4 = area.untrimmed(1.0, 1.0), area.untrimmed(4.0, 4.0)
    assert a4["gate"] == pytest.approx(16 * a1["gate"])
    ratio = (a4["total"] - a1["total"]) / (a4["gate"] - a1["gate"])
    assert 1.0 < ratio < 3.0
    assert a4["total"] > 3 * a1["total"]


def test_breakdowns_add_up():
    parts = ("gate", "array", "wells", "cascode_switch", "routing")
    for d in (area.row_tile(0.8, 0.8), area.row_tile(0.42, 0.42, 15), area.unary_matrix(0.42, 0.42), area.unary_matrix(4, 4, dnw="own"),
              area.unary_matrix(0.5, 0.5, tile_rows=2), area.unary_matrix(0.5, 0.5, dnw="own", tile_rows=3),
              area.untrimmed(4, 4), area.untrimmed(8, 8, units=1023, segments=(4, 6)),
              area.binary_segment(1.5, 1.5, wells=3, extra_units=16, extra_area_um2=50.0)):
        assert all(d[k] >= 0 for k in parts)
        assert sum(d[k] for k in parts) + d.get("extra", 0.0) == pytest.approx(d["total"])
        if "dims" in d and "w" in d["dims"]:
            assert d["dims"]["w"] * d["dims"]["h"] + d.get("extra", 0.0) == pytest.approx(d["total"])


def test_bits_generalise():
    """bits=(m, n): 2**m - 1 unary cells of 2**n units, binary n bits."""
    _need(area.LEF)   # the mux reads its cell sizes from the kit
    t = area.trimmed_total((1.0, 1.0), (2.0, 2.0), 0.0, "shared", bits=(4, 6))
    assert t["parts"]["unary"]["gate"] == pytest.approx(15 * 64)
    assert t["parts"]["binary"]["dims"]["branches"] == 6
    t = area.trimmed_total((1.0, 1.0), (2.0, 2.0), 0.0, "shared", bits=(5, 5))
    assert t["parts"]["unary"]["gate"] == pytest.approx(31 * 32)
    assert t["parts"]["mux"]["count"] == 31
    t = area.trimmed_total((0.5, 0.5), (1.5, 1.5), 100.0, "own")
    assert t["total"] == pytest.approx(t["unary"] + t["binary"] + t["mux"] + t["ladder"])
    assert t["parts"]["binary"]["extra"] == 100.0


def test_bad_arguments_are_errors():
    with pytest.raises(ValueError, match="dnw"):
        area.unary_matrix(1, 1, dnw="none")
    with pytest.raises(ValueError, match="units=255"):
        area.untrimmed(8, 8, segments=(4, 6))
    with pytest.raises(ValueError, match="fixed res_xhigh_po width"):
        area.ladder(w=0.5)
    with pytest.raises(ValueError, match="at most 2 rows"):
        area.unary_matrix(1, 1, tile_rows=3)


def test_ladder_segment_resistance():
    """Each segment's L comes from the kit model's R(L) (heads included) and gives R back."""
    lad = area.ladder(16, 200e3)
    assert lad["seg_r_ohm"] == pytest.approx(200e3 / 15)
    assert area.res_ohm(area.res_length(5e3)) == pytest.approx(5e3)
    # 2 kohm/sq body: doubling R adds ~R/2000 squares of 0.27 um effective width
    dl = area.res_length(2 * 13333.3) - area.res_length(13333.3)
    assert dl == pytest.approx(13333.3 / 2000.0 * (0.35 - 0.056 - 0.0672 * 0.34), rel=1e-3)
    short = area.ladder(16, 1e3)   # 67 ohm segments: drawn at the kit's lmin, R above the ask
    assert short["seg_l_um"] == area.RES_LMIN and short["r_total_ohm"] > 1e3


def test_kit_rules_match_the_kit():
    """Every rule constant is re-read from the kit's tech file, generator or model."""
    _need("libs.tech/magic/sky130A.tech")
    assert area.kit_mismatches() == []


def test_std_cell_sizes_from_lef():
    """The mux's cell sizes are the LEF's SIZE lines (read independently here)."""
    lef = _need(area.LEF).read_text(errors="replace")
    m = re.search(r"MACRO sky130_fd_sc_hd__dlxtp_1\b.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)
    assert area.cell_size("dlxtp_1") == (float(m.group(1)), float(m.group(2)))
    mux = area.mux16(15)
    assert all(c["w"] > 0 and c["h"] == pytest.approx(2.72) for c in mux["cells"].values())
    std = sum(c["area"] for c in mux["cells"].values())
    assert mux["std_cells"] == pytest.approx(15 * std / area.UTIL)
    # utilisation once: on the std cells, not on the TG bank that holds its own taps
    assert mux["tg"] == pytest.approx(15 * area._tg_bank(30)["area"])
    assert mux["total"] == pytest.approx(mux["std_cells"] + mux["tg"])
    assert area.mux16(15, storage="dfxtp_1")["total"] > mux["total"]


def test_ladder_against_kit_generator():
    """The ladder's footprint equals what the kit's own res_xhigh_po_0p35 generator draws
    (15 stripes, guard ring on), so head, spacing and guard constants hold."""
    try:
        kit.tool("magic")
        kit.kit_file("libs.tech/magic/sky130A.magicrc")
    except kit.KitMissing as e:
        cannot_run(e)
    from flow import magic
    L = 1.84
    lad = area.ladder(16, 15 * area.res_ohm(L))
    out = magic.run(run_dir("area_ladder"),
                    "units microns\nload lad -silent\nbox values 0 0 0 0\n"
                    f"magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 r nx 15 l {L} guard 1\n"
                    "select top cell\nputs \"BBOX [box values]\"", "ladder")
    x1, y1, x2, y2 = map(float, re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", out).groups())
    assert lad["dims"]["w"] == pytest.approx(x2 - x1, abs=0.01)
    assert lad["dims"]["h"] == pytest.approx(y2 - y1, abs=0.01)


def test_tree_mux_needs_no_decoder_and_is_smaller():
    """The 16:1 mux as a tree of 2:1 TG stages (30 TGs switched by the code bits) against
    one TG per tap with a one-hot decode: same storage, no nor4/inverter decode."""
    try:
        tree, onehot = area.mux16(15, style="tree"), area.mux16(15, style="onehot")
    except kit.KitMissing as e:
        cannot_run(e)
    assert tree["tgs"] == 30 and onehot["tgs"] == 16
    # the code is held once, in the digital block's trim registers: no storage in the mux
    assert set(tree["cells"]) == {"inv_1"} and tree["cells"]["inv_1"]["count"] == 4
    assert "nor4_1" in onehot["cells"] and onehot["cells"]["nor4_1"]["count"] == 16
    assert tree["total"] < onehot["total"]
    with pytest.raises(ValueError, match="unknown style"):
        area.mux16(15, style="nokit_style")


# ---- issue 15: the comparison on equal terms -----------------------------------------------
def _slice_design():
    """W = L and unit rows of the untrimmed 8-bit matrix the budget compares against."""
    from blocks.untrimmed_slice.__main__ import intrinsic
    from flow import spec as speclib
    try:
        return intrinsic(speclib.load())
    except kit.KitMissing as e:
        cannot_run(e)


@pytest.fixture(scope="module")
def drawn_slice(spec):
    try:
        kit.tool("magic")
        kit.kit_file("libs.tech/magic/sky130A.magicrc")
    except kit.KitMissing as e:
        cannot_run(e)
    from blocks.untrimmed_slice import layout as sl
    w, rows = _slice_design()
    return sl.anchor(spec, run_dir("untrimmed_slice"), w, rows)


# the test's own gate, tighter than the 10 % (the slice's TOLERANCE): the row tile's
# model is held at 3 % to its GDS, and the slice is drawn from the same primitives
SLICE_TOL = 0.03


def _holds(model, gds, tol=SLICE_TOL):
    from blocks.untrimmed_slice.__main__ import compare, holds
    return holds(compare(model, gds), tol)


@pytest.mark.parametrize("tol", [SLICE_TOL, 0.10])
@pytest.mark.parametrize("fig", [0, 1, 2])
def test_slice_gate_just_inside_and_just_past(tol, fig):
    """One figure (w, h or area) 1 % of the tolerance inside passes, 1 % past fails, on
    either side, the other two exact: the test's 3 % and the slice report's 10 %."""
    gds = (34.0, 28.0, 34.0 * 28.0)
    for sign in (1, -1):
        for k, ok in ((0.99, True), (1.01, False)):
            m = list(gds)
            m[fig] *= 1 + sign * k * tol
            model = {"dims": {"w": m[0], "h": m[1]}, "total": m[2]}
            assert _holds(model, gds, tol) is ok, (tol, fig, sign, k)


def test_untrimmed_slice_holds_the_model(drawn_slice):
    """Two cells of 16 units at the intrinsic size, with cascodes and switches, drawn in the
    substrate (blocks/untrimmed_slice): Magic drc(full) clean, and the untrimmed model's slice
    within 3 % of its GDS in width, height and area (the issue asks 10 %); a model with 32
    units a cell, or off by 2x, misses it."""
    assert drawn_slice["drc"][0] == 0, drawn_slice["drc"][1][:5]
    p, gds = drawn_slice["params"], drawn_slice["gds"]
    assert p["units"] == 16 and p["cells"] == 2 and 3.0 <= p["unit_w"] <= 3.2
    model = area.untrimmed_slice(p["unit_w"], p["unit_l"], p["cells"], p["units"], p["rows"])
    assert _holds(model, gds)
    assert model["gate"] == pytest.approx(drawn_slice["info"]["gate_area_um2"])
    # just past: the wrong unit count, a factor of 2
    assert not _holds(area.untrimmed_slice(p["unit_w"], p["unit_l"], p["cells"], 32, p["rows"]), gds, 0.10)
    doubled = area.untrimmed_slice(p["unit_w"], p["unit_l"], p["cells"], p["units"], p["rows"])
    doubled["total"] *= 2
    assert not _holds(doubled, gds, 0.10)


def test_untrimmed_slice_is_a_cell_pair_of_the_matrix(drawn_slice):
    """The slice is drawn in the floorplan the 8-bit untrimmed matrix takes: its pitch,
    unit rows and array block are the matrix's."""
    p = drawn_slice["params"]
    u = area.untrimmed(p["unit_w"], p["unit_l"])
    assert u["dims"]["rows"] == p["rows"]
    assert u["dims"]["pitch"] == pytest.approx(drawn_slice["info"]["pitch"], rel=1e-3)
    assert u["dims"]["array"][1] == pytest.approx(drawn_slice["info"]["array"][1], rel=1e-3)


@pytest.mark.parametrize("w,rows,cells", [(2.0, 2, 2), (3.085, 4, 2), (3.085, 2, 3), (4.0, 4, 1), (1.5, 2, 2)])
def test_slice_dims_follow_generator(spec, w, rows, cells):
    """The model rebuilds the slice generator's width and height at other sizes, rows and
    cell counts (pure geometry, no Magic)."""
    from blocks.untrimmed_slice import layout as sl
    info = sl.shapes(sl.params(spec, w, rows=rows, cells=cells)).info
    dims = area.untrimmed_slice(w, w, cells, 16, rows)["dims"]
    assert dims["w"] == pytest.approx(info["w"], rel=0.01)
    assert dims["h"] == pytest.approx(info["h"], rel=0.01)


def test_slice_bad_input_is_one_line(spec):
    from blocks.untrimmed_slice import layout as sl
    for kw in ({"w": 0.3}, {"w": 3.0, "rows": 3}, {"w": 3.0, "cells": 0}):
        with pytest.raises(ValueError, match="untrimmed slice") as e:
            sl.params(spec, **kw)
        assert "\n" not in str(e.value)
    with pytest.raises(ValueError, match="LU tap strips"):
        sl.frame(sl.params(spec, 6.0, rows=16, units=64))


def test_untrimmed_searches_its_floorplan():
    """The untrimmed matrix takes the least area over unit rows per cell and tile rows, as the
    binary segment is searched: at 3.04 um that is ~8,000 um2 (the issue's estimate with 4
    rows), not the 9,052 of one 480 um row of 2-row cells."""
    u = area.untrimmed(3.04, 3.04)
    for r in (2, 4, 8):
        for t in (1, 2, 3):
            assert u["total"] <= area.untrimmed(3.04, 3.04, rows=r, tile_rows=t)["total"] + 1e-9
    assert u["total"] == pytest.approx(8000, rel=0.05)
    one_row = area.untrimmed(3.04, 3.04, rows=2, tile_rows=1, ref_units=0)
    assert one_row["dims"]["w"] > 450 and one_row["total"] > 1.1 * u["total"]
    # as dense as the lever table's trimmed tile: the issue's ~5,900 um2
    assert area.untrimmed(3.04, 3.04, arrangement="device")["total"] == pytest.approx(5900, rel=0.10)


def test_reference_diode_on_both_sides():
    """The untrimmed side's gate line has its diode replica (a cell's current, 2**n units)
    beside the binary units, as the trimmed binary segment holds its replica."""
    for rows in (2, 4):
        with_ref = area.untrimmed(3.0, 3.0, rows=rows, tile_rows=1)
        without = area.untrimmed(3.0, 3.0, rows=rows, tile_rows=1, ref_units=0)
        assert with_ref["gate"] - without["gate"] == pytest.approx(16 * 9.0)
        assert with_ref["total"] >= without["total"]
    # 2 rows: the 31 units' array is wider than the four binary bands, so the replica shows
    assert with_ref["dims"]["binary_w"] == without["dims"]["binary_w"]   # 4 rows: the bands set it
    assert area.untrimmed(3.0, 3.0, rows=2, tile_rows=1)["total"] > area.untrimmed(
        3.0, 3.0, rows=2, tile_rows=1, ref_units=0)["total"]


def test_drawn_ladder_is_sizings(spec):
    """The ladder is priced as dacmodel/sizing draws it for the trim block, not as the 104 um2
    of a nominal 200 kohm ladder at W 0.35. By hand: 15 segments at W 1.41, ~4.8 um long
    (the temperature rule's), side by side in one guard ring, 15 x 1.41 + 14 x 0.48 + 2 x
    0.83 = 29.5 um by ~4.8 + 2 x 2.16 + 2 x 0.83 = 10.9 um; RTOP ~2.9 Mohm at W 0.35, ~380
    um of body folded in stripes of ~40 um, ~10 x 45 um: ~770 um2 in all."""
    from dacmodel import budget, sizing
    _need("libs.tech/combined/sky130.lib.spice")
    lad = sizing.ladder(spec, budget.window(spec))
    d = area.ladder_drawn(lad)
    assert d["dims"]["segments"]["stripes"] == 15 and d["fold"] > 1
    assert d["total"] == pytest.approx(770, rel=0.10)
    assert d["total"] > 2 * area.ladder(16)["total"]


def test_ladder_drawn_against_kit_generator(spec):
    """Both blocks of the drawn ladder against the kit's own generator: the segments as nx=15
    stripes at their longest length (W 1.41) and RTOP as its fold (W 0.35), guard ring on."""
    try:
        kit.tool("magic")
        kit.kit_file("libs.tech/magic/sky130A.magicrc")
    except kit.KitMissing as e:
        cannot_run(e)
    from dacmodel import budget, sizing
    from flow import magic
    lad = sizing.ladder(spec, budget.window(spec))
    d = area.ladder_drawn(lad)
    top_r = area.res_ohm(lad["top_l"], lad["top_w"])
    k = d["fold"]
    blocks = [("seg", "1p41", 15, max(lad["seg_l"]), d["dims"]["segments"]),
              ("top", "0p35", k, round(area.res_length(top_r / k, 0.35), 2), d["dims"]["rtop"])]
    for name, tag, nx, L, dims in blocks:
        out = magic.run(run_dir(f"area_ladder_{name}"),
                        f"units microns\nload {name} -silent\nbox values 0 0 0 0\n"
                        f"magic::gencell sky130::sky130_fd_pr__res_xhigh_po_{tag} r nx {nx} l {L} guard 1\n"
                        "select top cell\nputs \"BBOX [box values]\"", "ladder")
        x1, y1, x2, y2 = map(float, re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", out).groups())
        assert dims["w"] == pytest.approx(x2 - x1, abs=0.01), name
        assert dims["h"] == pytest.approx(y2 - y1, abs=0.02), name


def test_digital_estimate_against_synthesis(spec):
    """The FSM + trim registers estimate (LEF sizes x the RTL's registers and a gate count per
    function) against Yosys's synthesis of blocks/digital/dactrim_digital.v (cell area from
    the Liberty) within 25 %; an estimate off by 2x misses; its registers within 5 %."""
    from blocks.digital import synth
    try:
        kit.tool("yosys")
        syn = synth.synthesise(spec, run_dir("area_digital_synth"))
    except kit.KitMissing as e:
        cannot_run(e)
    est = area.digital(cells=15, code_bits=4, binary_bits=4, repeat=int(spec.raw["digital"]["repeat"]))
    assert est["std_area"] == pytest.approx(syn["area"], rel=0.25)
    assert not 0.75 <= 2 * est["std_area"] / syn["area"] <= 1.25
    flops = sum(v for k, v in syn["cells"].items() if "__df" in k)
    assert est["flops"] == pytest.approx(flops, rel=0.05)
    assert est["storage_flops"] == 60 and est["total"] == pytest.approx(est["std_area"] / area.UTIL)


def test_comparator_estimate_meets_its_noise_target():
    """The comparator's caps from kT/C: two sampled caps, the signal doubled by the two
    phases, half the noise power: recomputed here; the MIM side from the kit's C(W, L)."""
    import math
    c = area.comparator(0.0178, 4, 2e-6)
    kt = 1.380649e-23 * (85 + 273.15)
    v_lsb = 0.3 / 16
    noise = math.sqrt(2 * kt / (c["c_ff"] * 1e-15)) / (2 * v_lsb)     # LSB, one decision
    assert noise == pytest.approx(0.0178 / math.sqrt(2), rel=1e-6)
    assert 2.0 * (c["cap_side"] + 0.15) ** 2 == pytest.approx(c["c_ff"], rel=1e-6)
    assert 30 < c["c_ff"] < 60 and c["total"] < 1000
    # 10 bits: a cell is 64 LSB, one LSB a quarter of the voltage: 16x the capacitance
    assert area.comparator(0.0178, 6, 2e-6)["c_ff"] == pytest.approx(16 * c["c_ff"], rel=1e-6)


def test_lever_table_reaches_the_dense_tile(spec):
    """Each kept lever saves area, the dense tile is the last kept row, and the drawn row
    is the budget's matrix plus trim."""
    from dacmodel import budget, sizing
    from dacmodel import calmodel as cm
    _need("libs.tech/combined/sky130.lib.spice")
    phys = cm.Physics(str(kit.pdk_dir()))
    d = budget.design(spec, phys)
    lad = sizing.ladder_for(sizing.config(spec), cm.tap_voltages(phys, d))
    rows = area.lever_table(d.unary, d.binary, budget._extra_arrays(d), bits=d.bits, ref_units=d.binary_diode,
                            ladder_lens=lad, taps=d.taps)
    assert [r["lever"] for r in rows] == [x[0] for x in area.LEVERS]
    assert rows[0]["total"] == pytest.approx(budget.trimmed_area(d, lad=lad)["total"])
    kept = [r for r in rows if r["kept"]]
    assert all(r["saved"] > 0 for r in kept[1:]) and all(r["saved"] <= 0 for r in rows if not r["kept"])
    assert area.dense(rows)["total"] == kept[-1]["total"] < 0.8 * rows[0]["total"]


def test_dense_tile_rules():
    """The dense tile's p-well: the device's diffusion plus the n-diffusion to n-well rule on
    its ends, one p-tap strip; the strip and the ring differ by the ring's other three sides."""
    dev = area._device(0.8, 0.8, 16, 2)
    assert dev["fingers"] == 8 and dev["xd"] == pytest.approx(8 * 0.8 + 9 * area.SD)
    strip, ring = area._tile(dev, body_tap="strip"), area._tile(dev, body_tap="ring")
    assert strip["w"] == pytest.approx(dev["xd"] + 2 * area.NDIFF_NW)
    assert ring["w"] - strip["w"] == pytest.approx(2 * (area.DIFF_SP + area.TAPW + area.PTAP_NW - area.NDIFF_NW))
    with pytest.raises(ValueError, match="body_tap"):
        area._tile(dev, body_tap="nokit_tap")
