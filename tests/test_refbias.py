"""The reference/calibration unit and cascode bias (blocks/refbias): its rows at every
condition they name, the netlist as the LVS reference (no ideal element, bodies named, C drawn
at the model's width), each figure against the block's model tightly enough that a factor of 2
fails, the lines' ratio read as the cells see it (not from the pfet copies alone), its worst on
unequal inputs in both orders, a loads bench that cannot run failing its rows, and a Monte Carlo
without a fixed seed caught by its row. (The same figures against an independent bench of the
handed-over case c-lines-ratio: tests/test_case_lines_ratio.py.)"""
import math

import numpy as np
import pytest
import yaml

from conftest import ROOT, assert_measured, block, need_kit, run_dir
from blocks.refbias import bench, model, netlist
from flow import gates
from flow import spec as speclib

ROWS = [r for r in speclib.load().rows if r.startswith("ref_")]
MODEL_ROWS = ("ref_line_model", "ref_copy_model", "ref_line_sys_model", "ref_vgs_model", "ref_vcas_model",
              "ref_cal_model", "ref_supply_model")
LINE_TARGETS = ("ref_line_sigma", "ref_line_reach")


@pytest.fixture(scope="module")
def rb(signoff):
    return block(signoff, "refbias").details


@pytest.mark.parametrize("rid", ROWS)
def test_rows_measured_at_every_condition(signoff, spec, rid):
    """Every bias row holds a figure at each condition it names; every block row is met (the
    design targets are judged by test_line_targets_missed_stand_on_the_unmet_list)."""
    assert_measured(signoff, spec, rid, gating=("block",))


@pytest.mark.parametrize("rid", LINE_TARGETS)
def test_line_targets_missed_stand_on_the_unmet_list(signoff, spec, rid):
    """The lines' design targets are measured; a miss stands on the committed unmet list with
    the main job's figure (tests/test_inventory.py holds the whole list to its derivation)."""
    v = {x["id"]: x for x in signoff["verdicts"]}[rid]
    assert spec.rows[rid].kind == "target" and v["status"] in ("met", "miss"), v
    unmet = {e["id"]: e for e in yaml.safe_load((ROOT / "spec" / "unmet.yaml").read_text())["unmet"]}
    if v["status"] == "miss":
        assert unmet[rid]["kind"] == "row" and unmet[rid]["value"] == pytest.approx(v["value"], rel=1e-3), unmet.get(rid)
    else:
        assert rid not in unmet


def test_netlist_is_the_lvs_reference(spec):
    """Only the kit's devices in both subckts; the replicas' and C's units in p-wells on PREF,
    every other nfet on VSUB, every pfet on VDD; C drawn at its geometry times the model's W
    scale on the 5 nm grid; the ports as the matrix wires them."""
    text = netlist.refbias_netlist(spec)
    v = netlist.design_values(spec)
    for cell, ports in ((netlist.CELL, netlist.PORTS), (netlist.CAL, netlist.CAL_PORTS)):
        head, body = text.split(f".subckt {cell} ")[1].split("\n", 1)
        assert head.split() == ports
        for line in body[:body.index(f".ends {cell}")].splitlines():
            if line.strip() and not line.startswith("*"):
                tok = line.split()
                assert line[0] == "X" and tok[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"), line
                want = ("PREF" if tok[0] in ("XRU", "XRB") or (cell == netlist.CAL and tok[0] == "XU")
                        else "VDD" if "pfet" in tok[5] else "VSUB")
                assert tok[4] == want, line
    assert v["cal"][0] == pytest.approx(round(spec.raw["dac"]["cal"][0] * v["cal_wscale"] / 0.005) * 0.005)
    assert f"W={v['cal'][0]}" in text.split(f".subckt {netlist.CAL} ")[1].splitlines()[1]


def test_copies_inside_the_mirrors_allowance(rb, spec):
    """The Monte Carlo draws 30 instances from the spec's seed; the pfet copies' ratio sigma (the
    M1 model's `mirror` term) is under the budget's sqrt(2) x mirror_sigma, the model's too; the
    lines' ratio as the cells see it is the larger (the replicas add to the copies)."""
    d = rb["details"]["mc"]["tt 27C"]
    assert d["count"] == spec.raw["refbias"]["mc"]["count"] >= 30 and len(d["ratios"]) == d["count"]
    assert d["budget"] == pytest.approx(math.sqrt(2) * spec.raw["dac"]["mirror_sigma"])
    assert d["sigma_copies"] <= d["budget"] and d["model_terms"]["copies"] <= d["budget"]
    assert d["sigma_ratio"] > 1.5 * d["sigma_copies"] and d["model"] > 1.5 * d["model_terms"]["copies"]
    assert d["worst_ratio"] == pytest.approx(float(np.abs(d["ratios"]).max()))
    assert d["sigma_ratio"] == pytest.approx(float(np.std(d["ratios"], ddof=1)))


def test_m1_model_draws_the_replicas(spec):
    """The M1 model's yield already counts the replicas: its dies (calmodel, only the lines'
    draws: the mirrors at dac.mirror_sigma, the 64 and 8 replica units) give a lines' ratio sigma,
    as the cells see it at the reference tap, within 5 % of the block model's terms with the
    copies at the mirrors' allowance, and no smaller than the block model's total for the drawn
    copies."""
    from dataclasses import replace
    from dacmodel import budget, calmodel
    from flow import kit
    need_kit()
    phys = calmodel.Physics(str(kit.pdk_dir()))
    d = budget.design(spec, phys)
    dies = calmodel.Dies(20000, 7, d, phys)
    for k in dies.draws:
        if k not in ("mirror", "unary_diode", "binary_diode"):
            dies.draws[k] = np.zeros_like(dies.draws[k])
    st = calmodel.state(dies, "tt", 27.0)
    vr = st.vtaps[:, d.ref_tap]
    r = st.gu.current(st.yu, vr, 0.0) / st.gb.current(st.yb, vr, 0.0)
    m1 = float(np.std(r / r.mean()))
    t = model.line_sigma(spec, "tt", 27.0, phys=phys)
    allowance = math.hypot(math.sqrt(2) * d.mirror_sigma, math.hypot(t["unary_replica"], t["binary_replica"]))
    assert m1 == pytest.approx(allowance, rel=0.05), (m1, allowance)
    assert m1 >= t["ratio"], (m1, t)
    assert round(100 * m1, 2) == 1.36     # the figure blocks/refbias/README.md quotes


@pytest.mark.parametrize("rid", MODEL_ROWS)
def test_model_rows_catch_a_factor_of_2(signoff, spec, rid):
    """Each figure held against the model would fail with the model off by 2 either way."""
    r = spec.rows[rid]
    for v in signoff["figs"][rid]["values"].values():
        assert not r.judge(v * 2) and not r.judge(v / 2), (rid, v)


def test_a_deck_without_a_fixed_seed_fails_its_row(spec):
    """A Monte Carlo whose ngspice reports no seed (or another) counts 1 on ref_mc_seed."""
    want = int(spec.raw["refbias"]["mc"]["seed"])
    for seed in (None, want + 1):
        figs, _ = bench.figures(spec, {}, {("tt", 27.0): {"error": "x", "ran": {"seed": seed}}}, {})
        v = {x["id"]: x for x in gates.judge(spec, figs)}["ref_mc_seed"]
        assert v["status"] == "miss" and v["value"] == 1, v


def test_model_terms(spec):
    """The model's terms by hand: the copies' sigma is gm/Id x sigma_Vth x sqrt(1/64 + 1/8); each
    replica's is its unit's d ln I / dV x sigma_Vth / sqrt(its units); the lines' ratio their root
    sum of squares; the supply is IREF x 81 / 8; VCAS is a diode's VGS above the triode drop."""
    s = model.line_sigma(spec)
    u = spec.raw["refbias"]["units"]
    assert s["copies"] == pytest.approx(s["gm_id"] * s["sigma_vth"] * math.sqrt(1 / u["unary"] + 1 / u["binary"]))
    for line in ("unary", "binary"):
        r = s["replicas"][line]
        assert r["units"] == spec.raw["dac"]["replicas"][line]
        assert s[f"{line}_replica"] == pytest.approx(r["gm_id"] * r["sigma_vth"] / math.sqrt(r["units"]))
        assert 8 < r["gm_id"] < 20, (line, r)
    assert s["ratio"] == pytest.approx(math.sqrt(s["copies"] ** 2 + s["unary_replica"] ** 2 + s["binary_replica"] ** 2))
    assert 3 < s["gm_id"] < 10
    assert model.supply(spec) == pytest.approx(spec.raw["refbias"]["iref"]["value"] * 81 / 8)
    v = model.vcas(spec)
    assert 0.1 < v["vx"] < v["vcas"] < spec.const("vdd") and v["ns"] > v["vdsat_unit"]


def _split_sigma(t, spec, nu, nb, copies=True) -> float:
    """The lines' ratio sigma with nu unary and nb binary replica units (and as many pfet copy
    units), from the model's per-unit terms at the drawn design."""
    u = spec.raw["refbias"]["units"]
    cu = t["copies"] / math.sqrt(1 / u["unary"] + 1 / u["binary"]) if copies else 0.0
    ru = t["unary_replica"] * math.sqrt(u["unary"])
    rb = t["binary_replica"] * math.sqrt(u["binary"])
    return math.sqrt(cu ** 2 * (1 / nu + 1 / nb) + ru ** 2 / nu + rb ** 2 / nb)


def test_line_targets_out_of_reach_within_the_supply(spec):
    """The analysis the README gives for the two design targets: each replica unit carries
    I_LSB, so ref_supply caps the replicas' units at ref_supply / I_LSB less the diode's and the
    cascode bias's (76). Over every split of them (unary replicas in whole cells), the least
    lines' ratio sigma the model gives is 1.5 x the target or more, even with the pfet copies'
    mismatch taken to nothing; meeting it needs over twice the supply."""
    t = model.line_sigma(spec, "tt", 27.0)
    u = spec.raw["refbias"]["units"]
    assert u["unary"] == spec.raw["dac"]["replicas"]["unary"] and u["binary"] == spec.raw["dac"]["replicas"]["binary"]
    per_cell, i_lsb = int(spec.design["unit"]["count"]), spec.const("i_lsb")
    cap = int(spec.rows["ref_supply"].max / i_lsb) - u["ref"] - u["vcas"]
    assert cap == 76
    target = spec.rows["ref_line_sigma"].max * math.sqrt(2) * spec.raw["dac"]["mirror_sigma"]
    assert _split_sigma(t, spec, u["unary"], u["binary"]) == pytest.approx(t["ratio"])
    splits = [(nu, nb) for nu in range(per_cell, cap, per_cell) for nb in range(1, cap - nu + 1)]
    best = min(_split_sigma(t, spec, nu, nb) for nu, nb in splits)
    best_no_copies = min(_split_sigma(t, spec, nu, nb, copies=False) for nu, nb in splits)
    assert best / target > 1.5 and best_no_copies / target > 1.45, (best, best_no_copies, target)
    need = min(nu + nb for nu in range(per_cell, 400, per_cell) for nb in range(1, 200)
               if _split_sigma(t, spec, nu, nb, copies=False) <= target)
    assert (need + u["ref"] + u["vcas"]) * i_lsb > 2 * spec.rows["ref_supply"].max


# ---- the Monte Carlo figures on inputs built by hand -----------------------------------------
KEY = ("tt", 27.0)
PRED = {KEY: {"lines": {"copies": 0.0045, "unary_replica": 0.0095, "binary_replica": 0.0057,
                        "ratio": math.sqrt(0.0045 ** 2 + 0.0095 ** 2 + 0.0057 ** 2)}, "reach": 0.0857}}


def _mc(spec, copies, seed=31):
    """A lines bench result: the unary copy's current per unit off by `copies` (relative)."""
    u, i = spec.raw["refbias"]["units"], spec.const("i_lsb")
    copies = np.asarray(copies, dtype=float)
    n = len(copies)
    return {"pu": u["unary"] * i * (1 + copies), "pb": np.full(n, u["binary"] * i), "vbu": np.full(n, 0.6),
            "vbb": np.full(n, 0.55), "vcas": np.full(n, 1.1), "ran": {"seed": seed}}


def _loads(spec, ratios, scale=1.0):
    """A loads bench result whose cells see the lines' ratios `ratios` (less 1); `scale` moves
    every current alike (the nominal pair too)."""
    per_cell, i = int(spec.design["unit"]["count"]), spec.const("i_lsb") * scale
    ratios = np.asarray(ratios, dtype=float)
    return {"icell": per_cell * i * (1 + ratios), "ibit": np.full(len(ratios), bench.LOAD_BIT * i),
            "icn": np.array([per_cell * i]), "ibn": np.array([bench.LOAD_BIT * i])}


def _verdicts(spec, mc, loads):
    figs, det = bench.figures(spec, {}, {KEY: mc}, PRED, {KEY: loads})
    return {x["id"]: x for x in gates.judge(spec, figs)}, det["mc"].get("tt 27C", {})


def test_lines_ratio_is_the_cells_not_the_copies(spec):
    """ref_line_* read the loads (what the cells carry), ref_copy_* the copies: copies with
    0.5 % spread and cells with 1.2 % give each its own figure; reading one for the other fails."""
    rng = np.random.default_rng(5)
    z = rng.standard_normal(30)
    v, d = _verdicts(spec, _mc(spec, 0.005 * z / z.std(ddof=1)), _loads(spec, 0.012 * z / z.std(ddof=1)))
    budget = math.sqrt(2) * spec.raw["dac"]["mirror_sigma"]
    assert v["ref_line_sigma"]["value"] == pytest.approx(0.012 / budget, rel=1e-6)
    assert v["ref_copy_sigma"]["value"] == pytest.approx(0.005 / budget, rel=1e-6)
    assert v["ref_line_model"]["value"] == pytest.approx(0.012 / PRED[KEY]["lines"]["ratio"], rel=1e-6)
    assert v["ref_copy_model"]["value"] == pytest.approx(0.005 / PRED[KEY]["lines"]["copies"], rel=1e-6)
    assert d["sigma_ratio"] == pytest.approx(0.012) and d["sigma_copies"] == pytest.approx(0.005)


@pytest.mark.parametrize("low_side", [True, False], ids=["largest-below-1", "largest-above-1"])
def test_worst_lines_ratio_is_the_largest_deviation_either_side(spec, low_side):
    """Unequal deviations in both orders: the worst |ratio - 1| is the larger one whichever side
    it sits on (a max of ratio - 1, or a min, would take the other)."""
    ratios = [0.0] * 28 + ([-0.03, 0.01] if low_side else [0.03, -0.01])
    v, d = _verdicts(spec, _mc(spec, np.linspace(-0.005, 0.005, 30)), _loads(spec, ratios))
    assert d["worst_ratio"] == pytest.approx(0.03)
    assert v["ref_line_reach"]["value"] == pytest.approx(0.03 / PRED[KEY]["reach"])
    assert v["ref_line_reach"]["status"] == "miss"      # 0.35 of the reach, past 0.24
    small = [0.0] * 28 + ([-0.015, 0.005] if low_side else [0.015, -0.005])
    v, _ = _verdicts(spec, _mc(spec, np.linspace(-0.005, 0.005, 30)), _loads(spec, small))
    assert v["ref_line_reach"]["value"] == pytest.approx(0.015 / PRED[KEY]["reach"])


def test_cells_ratio_is_relative_to_the_nominal_pair(spec):
    """Every current scaled alike leaves the ratios; the nominal pair's own ratio divides out."""
    ratios = np.linspace(-0.02, 0.02, 30)
    a = bench.cell_ratios(spec, _loads(spec, ratios))
    b = bench.cell_ratios(spec, _loads(spec, ratios, scale=1.7))
    assert a == pytest.approx(ratios) and b == pytest.approx(ratios)
    ld = _loads(spec, ratios)
    ld["icn"] = ld["icn"] * 1.01
    assert bench.cell_ratios(spec, ld) == pytest.approx((1 + ratios) / 1.01 - 1)


@pytest.mark.parametrize("how", ["error", "missing", "nan_cell", "negative_bit", "nan_nominal", "no_spread"])
def test_a_loads_bench_that_cannot_give_a_ratio_fails_its_rows(spec, how):
    """No loads result, a failed deck, a reading that is not a number or not positive, or no
    spread (no mismatch drawn): the three line rows are NaN with a one-line reason, never met;
    the copies' rows, read from the lines bench, still stand."""
    ratios = np.linspace(-0.02, 0.02, 30)
    ld = _loads(spec, ratios)
    if how == "error":
        ld = {"error": "loads bench: ngspice x.cir: exit code 1"}
    elif how == "nan_cell":
        ld["icell"][17] = np.nan
    elif how == "negative_bit":
        ld["ibit"][3] = -ld["ibit"][3]
    elif how == "nan_nominal":
        ld["icn"][0] = np.nan
    elif how == "no_spread":
        ld = _loads(spec, np.zeros(30))
    figs, _ = bench.figures(spec, {}, {KEY: _mc(spec, np.linspace(-0.005, 0.005, 30))}, PRED,
                            {} if how == "missing" else {KEY: ld})
    v = {x["id"]: x for x in gates.judge(spec, figs)}
    for rid in ("ref_line_sigma", "ref_line_reach", "ref_line_model"):
        assert v[rid]["status"] == "miss" and v[rid]["value"] != v[rid]["value"], (how, v[rid])
        assert v[rid]["reason"] and "\n" not in v[rid]["reason"], v[rid]
    assert v["ref_copy_sigma"]["status"] == "met" and v["ref_copy_model"]["value"] == v["ref_copy_model"]["value"]


@pytest.mark.parametrize("how", ["no_file", "short", "garbled_row", "no_nominal"])
def test_loads_output_missing_short_or_garbled_is_an_error(tmp_path, how):
    """The loads bench's output read back: a missing file, a table one instance short, a row
    that does not parse (the table then stops short) or no nominal pair is a one-line
    BenchError, never a shorter figure."""
    rows = "".join(f"{i}\t3.2e-05\t1.6e-05\n" for i in range(30))
    if how == "short":
        rows = "".join(f"{i}\t3.2e-05\t1.6e-05\n" for i in range(29))
    elif how == "garbled_row":
        rows = rows.replace("29\t3.2e-05", "29\t3.2e-0x")
    if how != "no_file":
        (tmp_path / "loads.prn").write_text("Index   icell           ibit\n" + rows)
    if how != "no_nominal":
        (tmp_path / "loads_nom.prn").write_text("icn = 3.2e-05\nibn = 1.6e-05\n")
    with pytest.raises(bench.BenchError) as e:
        bench.read_loads(tmp_path, 30)
    assert "\n" not in str(e.value)


def test_loads_output_read_back(tmp_path):
    (tmp_path / "loads.prn").write_text("Index   icell           ibit\n"
                                        + "".join(f"{i}\t{3.2e-05 * (1 + i / 1e3)}\t1.6e-05\n" for i in range(30)))
    (tmp_path / "loads_nom.prn").write_text("icn = 3.2e-05\nibn = 1.6e-05\n")
    got = bench.read_loads(tmp_path, 30)
    assert got["icell"][29] == pytest.approx(3.2e-05 * 1.029) and got["icn"][0] == 3.2e-05


def test_a_loads_deck_that_cannot_run_fails_its_rows(spec):
    """The loads deck on a matrix netlist that is not there: ngspice fails, the rows are NaN
    with the deck's one-line reason."""
    need_kit("ngspice")
    d = run_dir("refbias_loads_broken")
    mc = {KEY: _mc(spec, np.linspace(-0.005, 0.005, 30))}
    loads = bench.run_loads(spec, d / "no_such_matrix.spice", d, mc, workers=1)
    assert "error" in loads[KEY] and loads[KEY]["error"].startswith("loads bench:"), loads
    figs, _ = bench.figures(spec, {}, mc, PRED, loads)
    v = {x["id"]: x for x in gates.judge(spec, figs)}
    assert v["ref_line_sigma"]["status"] == "miss" and "loads bench" in v["ref_line_sigma"]["reason"]


def test_a_copy_of_the_wrong_sign_or_twice_the_model_fails(rb, spec):
    """ref_line_sys_model on the main job's nominal run with one line's copy error flipped in
    sign, or doubled: the row fails at that condition, the others hold."""
    nom = rb["nominal"]
    pred = model.predict(spec, list(nom))
    tg = bench.targets(spec)
    for how in ("flip", "double"):
        bad = dict(nom)
        key = ("ss", -40.0)
        r = dict(nom[key])
        e = float(r["pb"][0]) / tg["binary"] - 1.0
        r["pb"] = r["pb"] * 0 + tg["binary"] * (1.0 + (-e if how == "flip" else 2 * e))
        bad[key] = r
        figs, _ = bench.figures(spec, bad, {}, pred)
        v = {x["id"]: x for x in gates.judge(spec, figs)}["ref_line_sys_model"]
        assert v["status"] == "miss" and v["where"] == "ss -40C", (how, v)


def test_farthest_ratio_takes_a_wrong_sign_first():
    assert bench.farthest(1.2, -1.0) == -1.0 and bench.farthest(0.5, 1.9) == 0.5 and bench.farthest(1.1, 0.95) == 1.1
