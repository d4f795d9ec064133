"""The reference/calibration unit and cascode bias (blocks/refbias): its rows at every
condition they name, the netlist as the LVS reference (no ideal element, bodies named, C drawn
at the model's width), each figure against the block's model tightly enough that a factor of 2
fails, and a Monte Carlo without a fixed seed caught by its row."""
import math

import pytest

from conftest import assert_measured, block
from blocks.refbias import bench, model, netlist
from flow import gates
from flow import spec as speclib

ROWS = [r for r in speclib.load().rows if r.startswith("ref_")]
MODEL_ROWS = ("ref_line_model", "ref_line_sys_model", "ref_vgs_model", "ref_vcas_model", "ref_cal_model",
              "ref_supply_model")


@pytest.fixture(scope="module")
def rb(signoff):
    return block(signoff, "refbias").details


@pytest.mark.parametrize("rid", ROWS)
def test_rows_measured_at_every_condition(signoff, spec, rid):
    """Every bias row holds a figure at each condition it names, and is met."""
    assert_measured(signoff, spec, rid)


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


def test_lines_ratio_is_the_budgets(rb, spec):
    """The Monte Carlo draws 30 instances from the spec's seed; the lines' ratio sigma is under
    the budget's sqrt(2) x mirror_sigma, and the model's prediction sits under it too."""
    d = rb["details"]["mc"]["tt 27C"]
    assert d["count"] == spec.raw["refbias"]["mc"]["count"] >= 30
    assert d["budget"] == pytest.approx(math.sqrt(2) * spec.raw["dac"]["mirror_sigma"])
    assert d["sigma_ratio"] <= d["budget"] and d["model"] <= d["budget"]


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
    """The model's terms by hand: the ratio sigma is gm/Id x sigma_Vth x sqrt(1/64 + 1/8); the
    supply is IREF x 81 / 8; VCAS is a diode's VGS above the triode drop."""
    s = model.line_sigma(spec)
    u = spec.raw["refbias"]["units"]
    assert s["ratio"] == pytest.approx(s["gm_id"] * s["sigma_vth"] * math.sqrt(1 / u["unary"] + 1 / u["binary"]))
    assert 3 < s["gm_id"] < 10
    assert model.supply(spec) == pytest.approx(spec.raw["refbias"]["iref"]["value"] * 81 / 8)
    v = model.vcas(spec)
    assert 0.1 < v["vx"] < v["vcas"] < spec.const("vdd") and v["ns"] > v["vdsat_unit"]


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
