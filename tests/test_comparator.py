"""The calibration comparator (blocks/comparator): row 4 and the budget's target at every
condition the rows name, the trnoise held to the rule that sizes it from .noise, the model
against every figure (a factor of 2, a swapped sense or min for max fails), and the planted
faults (tests/cases/comparator_faults.yaml: damage done here to copies of the netlist and the
decks the product renders) caught by their rows. The main job's run (the `signoff` fixture)
gives the full grid; the faults run short forms here."""
import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

import plants
from conftest import assert_measured, block, load_cases, need_kit, run_dir
from blocks.comparator import bench, model, netlist
from flow import figures, gates, kit, report
from flow import spec as speclib

CASES = load_cases("comparator_faults.yaml")
ROWS = [r for r in speclib.load().rows if r.startswith("cmp_")]


@pytest.fixture(scope="module")
def cmp(signoff):
    return block(signoff, "comparator").details


@pytest.mark.parametrize("rid", ROWS)
def test_rows_measured_at_every_condition(signoff, spec, rid):
    """Every comparator row holds a figure at each condition it names; the gating ones are met."""
    assert_measured(signoff, spec, rid)


def test_row4_against_the_users_limit_and_the_budgets_target(cmp, spec):
    """Row 4's figure is abs(mean) + 3 sigma of 30 instances' flip points with trnoise on, at
    tt/ss/ff 27 C and tt -40/85 C, under both limits."""
    mc = cmp["details"]["decide"]["mc"]
    want = {figures.cond_key(c, t) for c, t in spec.conditions(("cmp_error", "cmp_error_temp"))}
    assert set(mc) == want
    for key, d in mc.items():
        assert d["count"] == spec.raw["comparator"]["mc"]["count"] >= 30
        assert d["error"] == pytest.approx(abs(d["mean"]) + 3 * d["sigma"])
        assert d["error"] <= spec.rows["cmp_target"].max < spec.rows["cmp_error"].max, key
        assert d["edge"] is None and d["wrong_sense"] == 0


def test_cancellation_is_what_meets_row4(cmp, spec):
    """Without the two-phase difference the loads' mismatch shows: the raw decision error is
    many times row 4's figure, and past row 4's limit."""
    raw = cmp["details"]["decide"]["raw"]["tt 27C"]
    two = cmp["details"]["decide"]["mc"]["tt 27C"]
    assert raw["error"] > spec.rows["cmp_error"].max
    assert raw["sigma"] > 5 * two["sigma"]


def _deck_text(cmp, key):
    return (Path(cmp["details"]["decide_dir"]) / f"decide_{key}" / "decide.cir").read_text()


def test_trnoise_is_the_rule_from_noise(cmp, spec):
    """Each noisy deck's trnoise: draws of rms NA = .noise's sigma_n (LSB) x I_LSB at that deck's
    condition, from the spec's seed, every NT = t_cds on both outputs, one set per transient;
    PHI1's fall and the strobe's rise lie on draws (multiples of NT); the offset deck has none."""
    det = cmp["details"]
    tm = bench.timing(spec)
    c = spec.raw["comparator"]
    for kind, per in det["decide"].items():
        raw = kind == "raw"
        runs = per[next(iter(per))]["count"] * (2 + int(c["search"]["raw_steps" if raw else "steps"]))
        for key in per:
            ct, t = key.split()[0], float(key.split()[1][:-1])
            text = _deck_text(cmp, f"{kind}_{figures.tag(ct, t)}")
            got = {(m[0], int(m[1]), int(m[2])): float(m[3])
                   for m in re.findall(r"^let z([pn])(\d)\[(\d+)\] = (\S+)$", text, re.M)}
            if kind == "offset":
                assert not got and "INP" not in text
                continue
            na = det["noise"][key]["sigma_n"] * spec.const("i_lsb")
            z = bench.trnoise_draws(na, runs, c["mc"]["seed"])
            assert len(got) == z.size, (kind, key)
            for (side, j, r), v in got.items():
                assert v == pytest.approx(z["pn".index(side), j, r], rel=1e-5, abs=1e-15)
            assert np.std(z) == pytest.approx(na, rel=0.1)
            times = re.search(r"alter @inp\[pwl\] = \[ (.*?) \]", text).group(1).split()[::2]
            assert [float(x) for x in times] == pytest.approx([j * tm["t_cds"] for j in range(4)])
    for edge in (tm["t_phi1_off"], tm["t_latch"]):
        assert edge / tm["t_cds"] == pytest.approx(round(edge / tm["t_cds"]), abs=1e-9)
    assert tm["t_latch"] - tm["t_phi1_off"] == pytest.approx(tm["t_cds"])
    assert tm["tstop"] < 3 * tm["t_cds"]


def test_trnoise_rule_gives_sigma_n_in_the_difference():
    """The rule's arithmetic: two outputs, each an independent draw of rms NA at both instants;
    the decision is ((P - N)(t2) - (P - N)(t1)) / 2 in dI: rms NA."""
    rng = np.random.default_rng(1)
    na = 1.7e-8
    p1, p2, n1, n2 = rng.normal(0, na, (4, 200000))
    d = ((p2 - n2) - (p1 - n1)) / 2
    assert d.std() == pytest.approx(na, rel=0.01)


def test_timing_is_the_fsms(spec):
    """The phases from the spec: PHI1 phase_cycles periods, a gap, the swap, phase_cycles, a
    gap, the strobe one period; a doubled clock doubles every instant."""
    tm = bench.timing(spec)
    T, ph = spec.raw["digital"]["clock"]["value"], spec.raw["digital"]["phase_cycles"]
    assert tm["t_phi1_off"] - tm["t_phi1"] == pytest.approx(ph * T)
    assert tm["t_swap"] - tm["t_phi1_off"] == pytest.approx(T)
    assert tm["t_latch"] - tm["t_swap"] == pytest.approx((ph + 1) * T)
    assert tm["t_latch_off"] - tm["t_latch"] == pytest.approx(T)
    raw = copy.deepcopy(spec.raw)
    raw["digital"]["clock"]["value"] = 2 * T
    slow = bench.timing(speclib.Spec(spec.path, raw, spec.rows))
    for k in ("t_phi1", "t_phi1_off", "t_swap", "t_latch", "t_cds"):
        assert slow[k] == pytest.approx(2 * tm[k])


def test_the_sense_is_the_fsms(cmp, spec):
    """A cell weaker than the reference reads 1 (blocks/digital: 'go up'), stronger reads 0, on
    every instance of every two-phase deck (the sense check at -/+ search.sense). One phase (raw)
    the loads' mismatch (~1 LSB rms) moves some instances' threshold past the check's 1 LSB."""
    for kind, per in cmp["details"]["decide"].items():
        for key, d in per.items():
            if kind == "raw":
                assert d["wrong_sense"] < d["count"] / 2, (kind, key, d["wrong_sense"])
            else:
                assert d["wrong_sense"] == 0, (kind, key)
    text = (Path(__file__).resolve().parent.parent / "blocks/digital/dactrim_digital.v").read_text()
    assert "cmp_out: 1 when the cell under test carries less current than the reference" in text


# ---- the model against the benches: a factor of 2, min for max -----------------------------
def _with(res, **scale):
    """A copy of the benches' results with one figure scaled (a planted model/bench error)."""
    r = copy.deepcopy(res)
    for (c, t), d in r["noise"].items():
        if "sigma_n" in d and "noise" in scale:
            d["sigma_n"] *= scale["noise"]
        if "drop" in d and "drop" in scale:
            d["drop"] *= scale["drop"]
    for d in r["speed"].values():
        if "supply" in d and "supply" in scale:
            d["supply"] *= scale["supply"]
        if "time" in d and "min_for_max" in scale:
            d["time"] = min(d["trise"], d["tfall"])
        if "time" in d and "time" in scale:
            d["time"] *= scale["time"]
    return r


def _judge(spec, res, kit_dir):
    F = figures.Figures(spec)
    models = {(c, t): model.predict(spec, c, t, kit_dir) for (c, t) in {**res["noise"], **res["speed"]}}
    models.update({(c, t): model.predict(spec, c, t, kit_dir) for _, c, t in res["decide"]})
    bench.figures(spec, res["noise"], res["speed"], res["decide"], models, F)
    return {v["id"]: v for v in gates.judge(spec, F.figs) if v["id"].startswith("cmp_")}


@pytest.mark.parametrize("what,factor,row", [
    ("noise", 2.0, "cmp_noise_model"), ("noise", 0.5, "cmp_noise_model"),
    ("supply", 2.0, "cmp_supply_model"), ("supply", 0.5, "cmp_supply_model"),
    ("drop", 2.0, "cmp_drop_model"), ("drop", 0.5, "cmp_drop_model"),
    ("time", 2.0, "cmp_time_model"), ("time", 0.5, "cmp_time_model"),
    ("min_for_max", 1.0, "cmp_time_model")])
def test_model_catches_a_factor_of_two_and_min_for_max(cmp, spec, what, factor, row):
    kd = str(kit.pdk_dir())
    assert _judge(spec, cmp, kd)[row]["status"] == "met"
    assert _judge(spec, _with(cmp, **{what: factor}), kd)[row]["status"] == "miss"


@pytest.mark.parametrize("kind,row", [("mc", "cmp_error_model"), ("offset", "cmp_offset_model"),
                                      ("noise", "cmp_noise_tran"), ("raw", "cmp_raw_model")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_spread_rows_catch_a_factor_of_two(cmp, spec, kind, row, factor):
    """Flip points spread 2x (or half) about their mean fail the row that holds that deck."""
    res = copy.deepcopy(cmp)
    for key, d in res["decide"].items():
        if key[0] == kind and "flips" in d:
            f = np.asarray(d["flips"])
            d["flips"] = f.mean() + factor * (f - f.mean())
    assert _judge(spec, res, str(kit.pdk_dir()))[row]["status"] == "miss"


# ---- planted faults (short forms) ------------------------------------------------------------
# Each is damage to a copy of what the product renders (tests/plants): the netlist through
# netlist.comparator_netlist, which renders the LVS reference and every per-temperature copy
# the benches include, or the decide decks on their way to ngspice.
def _load_length(scale):
    """The load resistors' model length L times (OUTP's, OUTN's): a load mismatch."""
    factors = {"XRLP": float(scale[0]), "XRLN": float(scale[1])}

    def damage(text):
        out = text
        for inst, f in factors.items():
            out, n = re.subn(rf"^({inst}\s.*\sL=)([-+0-9.eE]+)[ \t]*$",
                             lambda m, f=f: f"{m.group(1)}{round(float(m.group(2)) * f, 6)}", out, flags=re.M)
            if n != 1:
                raise plants.PlantError(f"no single {inst} line with L= in the netlist")
        if out == text:
            raise plants.PlantError(f"load_length {scale}: the netlist is unchanged")
        return out
    return damage


def _outputs_crossed(_):
    """The latch's outputs into the level shifter swapped: XM11 on QM, XM12 on QP."""
    return lambda text: plants.replace_lines(text, [("XM11 X QP ", "XM11 X QM "), ("XM12 Y QM ", "XM12 Y QP ")])


def _phi1_low(_):
    """PHI1's source a constant 0 V: the first sampling phase removed."""
    def damage(deck):
        out, n = re.subn(r"^VPHI PHI1 0 PWL\(.*\)[ \t]*$", "VPHI PHI1 0 0", deck, flags=re.M)
        if n != 1:
            raise plants.PlantError("no single PWL source VPHI on PHI1 in the deck")
        return out
    return damage


def _drop_lines(lines):
    return lambda deck: plants.drop_lines(deck, tuple(lines))


NETLIST_DAMAGE = {"load_length": _load_length, "outputs_crossed": _outputs_crossed}
DECK_DAMAGE = {"phi1_low": _phi1_low, "drop_lines": _drop_lines}


def _chain(fns):
    def damage(text):
        for f in fns:
            text = f(text)
        return text
    return damage


def _decide(run_dir, name):
    return name == "decide"


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_planted_fault(spec, case, monkeypatch):
    need_kit("ngspice")
    d = run_dir(f"comparator_{case['name']}")
    only = [(k, c, float(t)) for k, c, t in case["decks"]]
    dmg = case.get("damage") or {}
    assert set(dmg) <= set(NETLIST_DAMAGE) | set(DECK_DAMAGE), sorted(dmg)
    net = [NETLIST_DAMAGE[k](v) for k, v in dmg.items() if k in NETLIST_DAMAGE]
    deck = [DECK_DAMAGE[k](v) for k, v in dmg.items() if k in DECK_DAMAGE]
    net_hit = plants.on_render(monkeypatch, netlist, "comparator_netlist", _chain(net)) if net else None
    deck_hit = plants.on_decks(monkeypatch, _chain(deck), _decide) if deck else None
    res = bench.run(spec, d, 2, str(kit.pdk_dir()), report.Steps(), count=case["count"], only=only)
    if net:     # the reference and each temperature's copy the decks include
        assert len(net_hit) == 1 + len(res["nets"]), (net_hit, res["nets"])
    if deck:    # every decide deck of the case
        assert len(deck_hit) == len(only), deck_hit
    got = {v["id"]: v for v in gates.judge(spec, res["figures"])}
    for rid, want in (case.get("expect") or {}).items():
        assert got[rid]["status"] == want, (case["name"], rid, got[rid])
    if "raw_row4" in case:
        e = bench.error_of(res["decide"][only[0]]["flips"])["error"]
        assert (e <= spec.rows["cmp_error"].max) == (case["raw_row4"] == "met"), e


def test_decide_deck_rejects_bad_values(spec, tmp_path):
    need_kit()
    nets, cell = bench.nets_for(spec, tmp_path / "tc", (27.0,), str(kit.pdk_dir()))
    with pytest.raises(ValueError, match="unknown kind"):
        bench.decide_deck(spec, "nokind", "tt", 27.0, nets, cell, 0.01)
    with pytest.raises(speclib.SpecError, match="unknown corner"):
        bench.decide_deck(spec, "mc", "nokit", 27.0, nets, cell, 0.01)
    with pytest.raises(figures.BenchError, match="no bench copy of the comparator netlist at 85 C"):
        bench.decide_deck(spec, "mc", "tt", 85.0, nets, cell, 0.01)


def test_a_bench_refuses_a_wrong_copy(spec, tmp_path):
    """Each bench takes the copy for its temperature, whose first line carries the kit's body
    factor there (bench._base): a copy for another temperature, the LVS reference, a copy whose
    file is gone, or one whose line is garbled fails the condition by name."""
    need_kit()
    nets, cell = bench.nets_for(spec, tmp_path / "tc", (-40.0, 27.0, 85.0), str(kit.pdk_dir()))
    for t in (-40.0, 27.0, 85.0):
        assert f'.include "{nets[t].resolve()}"' in bench.decide_deck(spec, "offset", "tt", t, nets, cell)
    ref, _ = netlist.write(spec, tmp_path / "ref.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(nets[85.0].read_text().replace(" for 85 C ", " for eighty-five C ", 1))
    for wrong, match in (({85.0: nets[-40.0]}, "not the kit's"), ({85.0: nets[27.0]}, "not the kit's"),
                         ({85.0: ref}, "not a bench copy"), ({85.0: tmp_path / "gone.spice"}, "is not there"),
                         ({85.0: garbled}, "does not parse")):
        with pytest.raises(figures.BenchError, match=match):
            bench.decide_deck(spec, "offset", "tt", 85.0, wrong, cell)
    # the factor read back against the kit's to 1e-8: 2e-8 off on either side is refused,
    # 5e-9 off is taken (the line prints nine decimals)
    from dacmodel import model as km
    f = km.res_xhigh_body_factor(str(kit.pdk_dir()), 85.0)
    body = nets[85.0].read_text().split("\n", 1)[1]
    for off, taken in ((2e-8, False), (-2e-8, False), (5e-9, True), (-5e-9, True)):
        p = tmp_path / f"off_{off:g}.spice"
        p.write_text(f"* bench copy: res_xhigh_po bodies x{f + off:.9f} for 85 C (the kit's body TC)\n" + body)
        if taken:
            assert f'.include "{p.resolve()}"' in bench.decide_deck(spec, "offset", "tt", 85.0, {85.0: p}, cell)
        else:
            with pytest.raises(figures.BenchError, match="not the kit's"):
                bench.decide_deck(spec, "offset", "tt", 85.0, {85.0: p}, cell)


def test_no_noise_figure_fails_the_noisy_decks_by_name(spec, tmp_path):
    """A .noise that could not run leaves row 4 NaN with the reason (no trnoise to size)."""
    need_kit()
    nets, cell = bench.nets_for(spec, tmp_path / "tc", (27.0,), str(kit.pdk_dir()))
    with pytest.raises(figures.BenchError, match="no decision noise"):
        bench.decide_deck(spec, "mc", "tt", 27.0, nets, cell, float("nan"))


def test_netlist_is_the_lvs_reference(spec):
    """No ideal element in the block: only the kit's devices (X) and comments in the subckt;
    every body on a named net."""
    text, name = netlist.comparator_netlist(spec)
    assert name == netlist.CELL
    body = text[text.index(f".subckt {name}"):text.index(f".ends {name}")]
    for line in body.splitlines()[1:]:
        if line.strip() and not line.startswith("*"):
            assert line[0] == "X", line
            tok = line.split()
            if "fet_01v8" in line:
                assert tok[4] in ("VSUB", "VDD"), line
    assert netlist.PORTS == text.split(f".subckt {name} ")[1].splitlines()[0].split()


def test_model_holds_the_printed_gains_and_loads(cmp, spec):
    """The report's and README's gains, loads and volts per LSB against the model at every
    condition: a factor of 2 fails (band 1/1.5 .. 1.5); the lowest output is the heavier side's,
    below the one the bench measured at the average side current (min, not max)."""
    kd = str(kit.pdk_dir())
    cur = bench.dac_currents(spec)
    for key, d in cmp["details"]["noise"].items():
        c, t = key.split()[0], float(key.split()[1][:-1])
        m = model.predict(spec, c, t, kd)
        pairs = [(d["gains"][g], m["gains"][g]) for g in ("g1", "g2", "gl")]
        pairs += [(d["r_side"], m["r_side"]), (d["r_diff"], m["r_diff"]), (d["lsb_v"], m["lsb_v"])]
        for got, want in pairs:
            assert 1 / 1.5 <= got / want <= 1.5, (key, got, want)
        vdd = spec.const("vdd")
        assert d["vout_min"] < vdd - d["r_side"] * cur["side"] and cur["heavy"] > cur["side"]


def _multi(spec):
    for r in spec.rows.values():
        if r.bench == "comparator" and len(r.corners) * len(r.temps) > 1:
            for side, lim in (("min", r.min), ("max", r.max)):
                if lim is not None:
                    yield pytest.param(r.id, side, id=f"{r.id}-{side}")


@pytest.mark.parametrize("rid,side", list(_multi(speclib.load())))
def test_one_condition_past_a_limit_fails_the_row(signoff, spec, rid, side):
    """Each comparator row over several conditions: the measured figures with one condition
    moved just past one side of the limit fail the row there, the others left as measured."""
    r = spec.rows[rid]
    vals = dict(signoff["figs"][rid]["values"])
    cond = sorted(vals)[len(vals) // 2]
    lim = r.min if side == "min" else r.max
    step = 1 if r.unit == "count" and lim == 0 else 0.01 * abs(lim)
    vals[cond] = lim - step if side == "min" else lim + step
    v = {x["id"]: x for x in gates.judge(spec, {rid: {"values": vals}})}[rid]
    assert v["status"] == "miss" and v["where"] == cond, v


def test_broken_comparator_fails_named_rows(spec, monkeypatch):
    """A broken design is a failing row with a one-line reason, and the report still renders:
    the bias starved (IBIAS 1 nA: no stage works) and a deck that cannot run (its netlist left
    out of a copy of the decide deck: ngspice names the missing subckt)."""
    need_kit("ngspice")
    from blocks.comparator import report as crep
    from conftest import spec_with
    starved = spec_with({"comparator": {"ibias": {"value": 1.0e-9, "unit": "A"}}}, "comparator_starved")
    for name, sp, drop in (("starved", starved, ()), ("no_netlist", spec, (".include",))):
        with monkeypatch.context() as mp:
            hit = plants.on_decks(mp, _drop_lines(drop), _decide) if drop else None
            res = bench.run(sp, run_dir(f"comparator_broken_{name}"), 2, str(kit.pdk_dir()), report.Steps(),
                            count=2, only=[("mc", "tt", 27.0)])
        assert hit is None or len(hit) == 1, hit
        got = {v["id"]: v for v in gates.judge(sp, res["figures"])}
        for rid in ("cmp_error", "cmp_target"):
            assert got[rid]["status"] == "miss", (name, got[rid])
        if name == "no_netlist":
            assert got["cmp_error"]["reason"] and "\n" not in got["cmp_error"]["reason"], got["cmp_error"]
        assert crep.sections(sp, res) and isinstance(crep.predicted(sp, res), dict)
