"""The trim path (blocks/trim/bench.py): every code through the ladder and the mux into the
row's cells, and the p-well's settling. The rows at every condition come from the main job
(the `signoff` fixture runs the trim block); the planted faults run short forms here."""
import numpy as np
import pytest

from conftest import block, need_kit, run_dir
from blocks.trim import bench
from blocks.trim import netlist as trim_netlist
from flow import figures, gates, kit, netlist

ROWS = ("trim_step_min", "trim_step_max", "model_code_err", "trim_range", "pw_leak",
        "mux_settle", "model_settle_ratio")


@pytest.mark.parametrize("rid", ROWS)
def test_trim_rows_met_at_every_condition(signoff, spec, rid):
    v = {x["id"]: x for x in signoff["verdicts"]}[rid]
    assert v["status"] == "met", v
    want = {figures.cond_key(c, t) for c in spec.rows[rid].corners for t in spec.rows[rid].temps}
    assert want <= set(signoff["figs"][rid]["values"]), (rid, want - set(signoff["figs"][rid]["values"]))


def test_every_code_reaches_its_cell(signoff, spec):
    """Codes 0..15 put each p-well on its tap (the mux's drop is pA x kohm), the current
    rises code by code, and the reference code is 16 I_LSB within the replica's error."""
    path = block(signoff, "trim").details["path"]
    win = bench.cell_bench.window(spec)
    for (corner, temp), r in path.items():
        for k in range(spec.cells()):
            assert np.allclose(r[f"vb{k}"], r["taps"], atol=1e-5), (corner, temp, k)
            assert np.all(np.diff(r[f"i{k}"]) > 0)
            assert r[f"i{k}"][win["ref_tap"]] == pytest.approx(16 * spec.const("i_lsb"), rel=0.01)


def _sides(ratio) -> tuple[float, float]:
    """(down, up): how far a cell's current reaches below and above its reference code, read
    at the window's ends (the curve rises code by code: test_every_code_reaches_its_cell)."""
    return 1.0 - float(ratio[0]), float(ratio[-1]) - 1.0


def test_row3_is_the_weaker_side_of_the_least_cell(signoff, spec):
    """Row 3 from the main job's own readings, reduced here: each cell's weaker side (its
    current at codes 0 and 15 against the reference code), the least cell, over the spine's
    Monte Carlo sigma. The cells' two sides differ by more than 5 %, so a row taken on the
    stronger side cannot pass. (The path's cells are nominal, alike: the least cell against
    the greatest is held on unequal cells by tests/sides/trim.py.)"""
    path = block(signoff, "trim").details["path"]
    cell = block(signoff, "unary_cell").details["det"]
    ref = bench.cell_bench.window(spec)["ref_tap"]
    row = spec.rows["trim_range"]
    apart = []
    for (corner, temp), r in path.items():
        if corner not in row.corners or temp not in row.temps:
            continue
        key = figures.cond_key(corner, temp)
        sides = [_sides(np.asarray(r[f"i{k}"]) / r[f"i{k}"][ref]) for k in range(spec.cells())]
        weaker = sorted(sorted(s)[0] for s in sides)
        want = weaker[0] / cell["mc"][key]["sigma"]
        assert signoff["figs"]["trim_range"]["values"][key] == pytest.approx(want, rel=1e-9), key
        apart.append(sorted(abs(u / d - 1.0) for d, u in sides)[0])
    assert apart and sorted(apart)[0] > 0.05, apart


def test_row3_against_the_cells_own_sweep(signoff, spec):
    """The path's cells against an independent simulation of the same cells: the spine's DC
    bench (its own deck: ideal taps, no ladder, no mux). At each of row 3's conditions each
    cell's weaker side agrees within 1 %, and its stronger side lies more than 3 % beyond: a
    row read on the other side would not agree."""
    path = block(signoff, "trim").details["path"]
    spine = block(signoff, "unary_cell").details["det"]["trim"]
    ref = bench.cell_bench.window(spec)["ref_tap"]
    row = spec.rows["trim_range"]
    for (corner, temp), r in path.items():
        if corner not in row.corners or temp not in row.temps:
            continue
        key = figures.cond_key(corner, temp)
        for k in range(spec.cells()):
            d, u = _sides(np.asarray(r[f"i{k}"]) / r[f"i{k}"][ref])
            sd, su = _sides(spine[key]["cells"][k]["ratio"])
            weak, strong = (sd, su) if sd < su else (su, sd)
            assert (d if sd < su else u) == pytest.approx(weak, rel=0.01), (key, k, (d, u), (sd, su))
            assert abs(strong / weak - 1.0) > 0.03, (key, k, (sd, su))


@pytest.fixture(scope="module")
def nets(spec):
    need_kit("ngspice")
    d = run_dir("trim_path_nets")
    win = bench.cell_bench.window(spec)
    return {"row": netlist.write_row(spec, d / "row.spice"), "trim": trim_netlist.write_trim(spec, win, d / "trim.spice")}


def _short(spec, nets, name, **fault):
    d = run_dir(f"trim_path_{name}")
    path = bench.run_path(spec, nets["row"], nets["trim"], d, [("tt", 27.0)], workers=2, **fault)
    F = figures.Figures(spec)
    det = bench.path_figures(spec, path, str(kit.pdk_dir()), {"tt 27C": 0.0193}, F)
    return {v["id"]: v for v in gates.judge(spec, F.figs)}, det["tt 27C"]


def test_nominal_short_form_meets_the_path_rows(spec, nets):
    got, _ = _short(spec, nets, "nominal")
    for rid in ("trim_step_min", "trim_step_max", "model_code_err", "trim_range"):
        assert got[rid]["status"] == "met", got[rid]


def test_planted_shorted_taps_fail_and_name_the_code(spec, nets):
    """Taps 7 and 8 shorted (mission): a zero step, and the step from code 7 to 8 is the one
    the model's comparison names (every other step grows by ~1/14: the ladder lost a segment)."""
    got, d = _short(spec, nets, "short78", short=(7, 8))
    assert got["trim_step_min"]["status"] == "miss" and got["model_code_err"]["status"] == "miss"
    for c in d["cells"]:
        assert c["worst_step"] == 7 and c["step_err"][7] < -0.9, c["step_err"]
        assert max(abs(e) for k, e in enumerate(c["step_err"]) if k != 7) < 0.2
    assert min(min(c["steps"]) for c in d["cells"]) < 0.1 * max(max(c["steps"]) for c in d["cells"])


@pytest.mark.parametrize("bit", [0, 3])
def test_planted_stuck_select_bit_fails_the_per_code_check(spec, nets, bit):
    """One select bit stuck low: every code with that bit set reads the tap 2**bit lower, so
    those codes sit 2**bit model steps under the others (relative to the reference code)."""
    got, d = _short(spec, nets, f"stuck{bit}", stuck=(bit, 0))
    assert got["model_code_err"]["status"] == "miss"
    err = np.asarray(d["cells"][0]["code_err"])
    on = np.array([(c >> bit) & 1 for c in range(len(err))], dtype=bool)
    assert err[~on].mean() - err[on].mean() == pytest.approx(2 ** bit, rel=0.2)


def test_fault_knobs_reject_bad_values(spec, nets):
    for bad in ({"short": (7, 9)}, {"short": (15, 16)}, {"stuck": (4, 0)}, {"stuck": (0, 2)}):
        with pytest.raises(ValueError):
            bench.run_path(spec, nets["row"], nets["trim"], run_dir("trim_path_bad"), [("tt", 27.0)], **bad)


def test_settle_model_catches_a_factor_of_two(spec, signoff):
    """The settling row's band fails a model off by 2 either way; the model's time grows
    with the p-well's capacitance (more extracted C settles slower)."""
    st = block(signoff, "trim").details["details"]["settle"]
    m = st["model"]
    ratio = st["t_settle"] / m["t_settle"]
    assert ratio == pytest.approx(signoff["figs"]["model_settle_ratio"]["values"]["ss -40C"])
    r = spec.rows["model_settle_ratio"]
    assert r.judge(ratio) and not r.judge(ratio * 2.0) and not r.judge(ratio / 2.0)
    kd = str(kit.pdk_dir())
    lo = bench.settle_model(spec, kd, "ss", -40.0, 0.0, m["r_on"])
    hi = bench.settle_model(spec, kd, "ss", -40.0, 100e-15, m["r_on"])
    assert lo["t_settle"] < m["t_settle"] < hi["t_settle"]


def test_settling_figures_fail_by_name_without_an_extraction(spec):
    F = figures.Figures(spec)
    det = bench.settle_figures(spec, {"error": "no extracted (pex) row netlist"}, None, None, F)
    got = {v["id"]: v for v in gates.judge(spec, F.figs)}
    assert got["mux_settle"]["status"] == "miss" and "pex" in got["mux_settle"]["reason"]
    assert got["model_settle_ratio"]["status"] == "miss" and det == {}


def test_pex_body_caps_reads_magic_units():
    text = "C1 B0 VDNW 12.5f\nC2 VSS B0 3f\nC3 B1 VDNW 1e-15\nC4 a b 7f\nR1 B0 x 5\n"
    caps = bench.pex_body_caps(text, ("B0", "B1"))
    assert caps["B0"] == pytest.approx(15.5e-15) and caps["B1"] == pytest.approx(1e-15)
