"""The digital block co-simulated in ngspice (blocks/digital/cosim.py): the FSM as XSPICE
digital (d_cosim + Icarus) beside stand-ins for the cells, the reference and the comparator,
on the spec's fixed-seed die of the M1 model. The codes it stores are the model's; a wrong
comparator sense, one flipped decision, a slower clock and an FSM that never finishes fail
their rows. Each co-simulation is one ngspice process of ~10 s."""
import math

import pytest

from conftest import need_kit, run_dir, spec_with
from flow import gates
from flow.figures import Figures, cond_key
from flow.report import Steps
from blocks.digital import bench, cosim

KEY = cond_key("tt", 27)


def _run(spec, name, **kw):
    need_kit("ngspice", "iverilog")
    F = Figures(spec)
    res = cosim.run(spec, run_dir(name), Steps(), F, **kw)
    verdict = {v["id"]: v for v in gates.judge(spec, F.figs) if v["id"] in ("dig_cosim_codes", "cal_time")}
    return res, F, verdict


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


def test_wrong_decision_sense_gives_other_codes(spec):
    res, F, verdict = _run(spec, "dig_cosim_sense", sense=-1)
    assert "error" not in res, res.get("error")
    assert F.figs["dig_cosim_codes"]["values"][KEY] >= 10
    assert verdict["dig_cosim_codes"]["status"] == "miss"
    assert res["margin_err"] < 1e-6 * res["min_margin"]        # same analog path, other decisions


def test_one_flipped_decision_is_one_code_past_the_limit(spec):
    """Cell 0's last (LSB) decision inverted: exactly one code off by one -> 1 > 0 fails."""
    res, F, verdict = _run(spec, "dig_cosim_flip", flip=(3,))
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
    for kw, msg in (({"netlist": "spice"}, "netlist must be"), ({"sense": 0}, "sense must be"),
                    ({"flip": (60,)}, "flip takes decisions 0 .. 59"), ({"period": -1.0}, "period must be")):
        with pytest.raises(ValueError, match=msg):
            cosim.run(spec, tmp_path / "bad", Steps(), Figures(spec), **kw)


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
