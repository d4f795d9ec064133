"""The digital block co-simulated in ngspice (blocks/digital/cosim.py): the FSM as XSPICE
digital (d_cosim + Icarus) beside stand-ins for the cells, the reference and the comparator,
on the spec's fixed-seed die of the M1 model. The codes it stores are the model's; a wrong
comparator sense and one flipped decision (each planted as damage to a copy of the rendered
deck: the stand-in's decision inverted), a slower clock and an FSM that never finishes fail
their rows. Each co-simulation is one ngspice process of ~10 s."""
import math
import re

import pytest

import plants
from conftest import need_kit, run_dir, spec_with
from flow import gates
from flow.figures import Figures, cond_key
from flow.report import Steps
from blocks.digital import bench, cosim

KEY = cond_key("tt", 27)


def _run(spec, name, monkeypatch=None, damage=None, **kw):
    need_kit("ngspice", "iverilog")
    F = Figures(spec)
    hit = plants.on_decks(monkeypatch, damage, lambda d, n: n == "cosim") if damage else None
    res = cosim.run(spec, run_dir(name), Steps(), F, **kw)
    if damage:
        assert len(hit) == 1, hit      # the one co-simulation deck
    verdict = {v["id"]: v for v in gates.judge(spec, F.figs) if v["id"] in ("dig_cosim_codes", "cal_time")}
    return res, F, verdict


DECIDE = "Bweak weak 0 V = u(-V(vd))"       # the stand-in's decision: 1 ("weaker") when vd < 0
NDEC = cosim.CELLS * cosim.BITS


def wrong_comparator(decisions=None):
    """Damage to the co-simulation deck: the comparator stand-in's decision inverted, for
    every decision (None) or for those in `decisions` only (0-based, the FSM's order, which
    the stand-in's strobe counter counts)."""
    if decisions is not None:
        bad = [k for k in decisions if not (isinstance(k, int) and 0 <= k < NDEC)]
        if bad or not decisions:
            raise plants.PlantError(f"wrong_comparator takes decisions 0 .. {NDEC - 1}, got {list(decisions)}")

    def damage(deck):
        if decisions is None:
            return plants.replace_lines(deck, [(DECIDE, "Bweak weak 0 V = 1 - u(-V(vd))")])
        m = re.search(r"^acnt \[([^\]]*)\]", deck, re.M)
        if not m:
            raise plants.PlantError("no decision counter (acnt) in the deck")
        pts = ", ".join(f"{j},{int(j in decisions)}" for j in range(2 ** len(m.group(1).split())))
        return plants.replace_lines(deck, [(DECIDE, f"Bflip flip 0 V = pwl(V(count), {pts})\n"
                                                    "Bweak weak 0 V = (1 - V(flip))*u(-V(vd)) + V(flip)*(1 - u(-V(vd)))")])
    return damage


def margins_on_path(case, wrong=None) -> list[float]:
    """cosim.model_margins along the path a planted comparator takes: the decisions in
    `wrong` (None: all) read the other way, so the SAR keeps other bits and the later trials
    are other codes. What the stand-in must see at each strobe of such a run."""
    noise = cosim.noise_lsb(case)
    out, k = [], 0
    for c in range(case["cells"]):
        code = 0
        for b in reversed(range(cosim.BITS)):
            trial = code | (1 << b)
            m = float(case["table"][c, trial]) + case["offset"] + noise[k] - case["r"]
            out.append(m)
            if (m < 0) != (wrong is None or k in wrong):
                code = trial
            k += 1
    return out


def _margin_err(spec, res, wrong):
    """(worst |strobe - margin|, least |margin|) along the planted path."""
    case = bench.model_case(spec, int(spec.raw["digital"]["cosim"]["seed"]))
    mm = margins_on_path(case, wrong)
    assert len(res["vd_lsb"]) == len(mm)
    return max(abs(a - m) for a, m in zip(res["vd_lsb"], mm)), min(abs(m) for m in mm)


@pytest.fixture(scope="module")
def nominal(spec):
    return _run(spec, "dig_cosim_nominal")


def test_cosim_stores_the_models_codes(spec, nominal):
    res, F, verdict = nominal
    assert "error" not in res, res.get("error")
    assert res["t_done"] > res["t_busy"]                      # done rose after start was taken
    assert res["codes"] == res["model_codes"]
    assert F.figs["dig_cosim_codes"]["values"][KEY] == 0 and verdict["dig_cosim_codes"]["status"] == "met"
    assert res["decisions"] == 60 and len(res["vd_lsb"]) == 60
    # the comparator saw the model's cell + offset + noise - R at every strobe, far inside
    # the smallest decision margin of the die
    assert res["margin_err"] < 1e-6 * res["min_margin"]
    assert all((v < 0) == (m < 0) for v, m in zip(res["vd_lsb"], res["model_margins"]))
    assert res["ran"]["num_threads"] == 1


def test_gate_netlist_stores_the_models_codes(spec):
    """The synthesised netlist (blocks/digital/synth.py) on the kit's cell models in d_cosim."""
    need_kit("ngspice", "iverilog", "yosys")
    from blocks.digital import synth
    net = synth.synthesise(spec, run_dir("dig_cosim_synth"))["netlist"]
    res, F, verdict = _run(spec, "dig_cosim_gate", netlist="gate", source=net)
    assert "error" not in res, res.get("error")
    assert res["codes"] == res["model_codes"] and res["cycles"] == bench.cycles(spec)
    assert verdict["dig_cosim_codes"]["status"] == "met" and verdict["cal_time"]["status"] == "met"


def test_cal_time_is_cycles_times_period(spec, nominal):
    res, F, verdict = nominal
    assert res["cycles"] == bench.cycles(spec) == 601
    assert res["period"] == cosim.clock(spec)                  # the spec's clock, not a faster bench one
    assert F.figs["cal_time"]["values"][KEY] == pytest.approx(res["cycles"] * cosim.clock(spec), rel=1e-6)
    assert verdict["cal_time"]["status"] == "met"


def test_cal_time_just_past_its_limit_fails(spec):
    """A 1.67 us clock: 601 cycles = 1.004 ms, past the 1 ms stretch row."""
    s = spec_with({"digital": {"clock": {"value": 1.67e-6, "unit": "s"}}}, "dig_cosim_clock_past")
    res, F, verdict = _run(s, "dig_cosim_clock_past")
    assert res["codes"] == res["model_codes"] and res["cycles"] == 601
    assert F.figs["cal_time"]["values"][KEY] == pytest.approx(601 * 1.67e-6, rel=1e-6)
    assert verdict["cal_time"]["status"] == "miss"


def test_wrong_decision_sense_gives_other_codes(spec, monkeypatch):
    """Every decision of the comparator stand-in inverted (damage to the deck)."""
    res, F, verdict = _run(spec, "dig_cosim_sense", monkeypatch, wrong_comparator())
    assert "error" not in res, res.get("error")
    assert F.figs["dig_cosim_codes"]["values"][KEY] >= 10
    assert verdict["dig_cosim_codes"]["status"] == "miss"
    err, least = _margin_err(spec, res, None)
    assert err < 1e-6 * least                                   # same analog path, other decisions


def test_one_flipped_decision_is_one_code_past_the_limit(spec, monkeypatch):
    """Cell 0's last (LSB) decision inverted (damage to the deck): exactly one code off by
    one -> 1 > 0 fails."""
    res, F, verdict = _run(spec, "dig_cosim_flip", monkeypatch, wrong_comparator((3,)))
    assert res["differ"] == [0] and abs(res["codes"][0] - res["model_codes"][0]) == 1
    assert F.figs["dig_cosim_codes"]["values"][KEY] == 1
    assert verdict["dig_cosim_codes"]["status"] == "miss"


def test_fsm_that_never_finishes_fails_with_one_line(spec):
    """A planted RTL whose done never rises: both rows NaN with the reason, nothing raised."""
    need_kit("ngspice", "iverilog")
    folder = run_dir("dig_cosim_nodone")
    rtl = cosim.RTL.read_text()
    good = "busy <= 1'b0; done <= 1'b1;"
    assert good in rtl
    broken = folder / "dactrim_digital_nodone.v"
    broken.write_text(rtl.replace(good, "busy <= 1'b0; done <= 1'b0;"))
    F = Figures(spec)
    res = cosim.run(spec, folder / "run", Steps(), F, source=broken)
    for row in ("dig_cosim_codes", "cal_time"):
        assert math.isnan(F.figs[row]["values"][KEY])
        why = F.figs[row]["reasons"][KEY]
        assert "done never rose within 605 cycles" in why and "\n" not in why


def test_missing_gate_netlist_and_bad_arguments(spec):
    need_kit("iverilog")
    tmp_path = run_dir("dig_cosim_args")
    F = Figures(spec)
    res = cosim.run(spec, tmp_path / "gate", Steps(), F, netlist="gate", source=tmp_path / "none.v")
    assert "no synthesised netlist" in res["error"]
    assert math.isnan(F.figs["dig_cosim_codes"]["values"][KEY])
    for kw, msg in (({"netlist": "spice"}, "netlist must be"), ({"period": -1.0}, "period must be")):
        with pytest.raises(ValueError, match=msg):
            cosim.run(spec, tmp_path / "bad", Steps(), Figures(spec), **kw)
    # the planted wrong comparator refuses a decision the FSM does not make
    for bad in ((60,), (-1,), ()):
        with pytest.raises(plants.PlantError, match="decisions 0 .. 59"):
            wrong_comparator(bad)


def test_margins_follow_the_models_search(spec):
    """model_margins walks the model's SAR: its decisions give the model's codes."""
    need_kit()
    case = bench.model_case(spec, int(spec.raw["digital"]["cosim"]["seed"]))
    m = cosim.model_margins(case)
    codes = []
    for c in range(15):
        code = 0
        for k, b in enumerate((3, 2, 1, 0)):
            if m[4 * c + k] < 0:
                code |= 1 << b
        codes.append(code)
    assert codes == case["codes"]
    assert [round(x * bench.SCALE) for x in cosim.noise_lsb(case)] == bench.decisions_in_rtl_order(case)
