"""The area model (flow/area.py): anchored on the drawn row tile, monotone, a factor-of-2
guard on the gate term, and every kit rule and standard-cell size it uses re-read from the
kit where it lies. Writes nothing except the Magic ladder check (under DACTRIM_TEST_BUILD)."""
import re

import pytest

from conftest import run_dir
from flow import area, kit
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
        pytest.skip(str(e))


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
    assert area.untrimmed(1.0, 1.0)["gate"] == pytest.approx(255.0, rel=0.01)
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
    assert mux["total"] == pytest.approx(mux["std_cells"] + mux["tg"])
    assert area.mux16(15, storage="dfxtp_1")["total"] > mux["total"]


def test_ladder_against_kit_generator():
    """The ladder's footprint equals what the kit's own res_xhigh_po_0p35 generator draws
    (15 stripes, guard ring on), so head, spacing and guard constants hold."""
    try:
        kit.tool("magic")
        kit.kit_file("libs.tech/magic/sky130A.magicrc")
    except kit.KitMissing as e:
        pytest.skip(str(e))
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
        pytest.skip(str(e))
    assert tree["tgs"] == 30 and onehot["tgs"] == 16
    assert set(tree["cells"]) == {"dlxtp_1", "inv_1"} and tree["cells"]["inv_1"]["count"] == 4
    assert "nor4_1" in onehot["cells"] and onehot["cells"]["nor4_1"]["count"] == 16
    assert tree["total"] < onehot["total"]
    with pytest.raises(ValueError, match="unknown style"):
        area.mux16(15, style="nokit_style")
