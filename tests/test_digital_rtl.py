"""The digital block's RTL (blocks/digital/dactrim_digital.v) in Icarus: the decoder
exhaustively, and the calibration against the M1 model's SAR on fixed-seed dies (the same
cell currents, offset and comparator noise per decision give the same 15 codes)."""
import numpy as np
import pytest

from conftest import need_kit, run_dir
from blocks.digital import bench


@pytest.fixture(scope="module")
def case(spec):
    need_kit("iverilog")
    return bench.model_case(spec, int(spec.raw["digital"]["cosim"]["seed"]))


def test_decoder_and_calibration_match_the_model(spec, case):
    r = bench.run_rtl(spec, case, run_dir("dig_rtl_nominal"))
    assert "errors" not in r, r.get("errors")
    assert r["decoder_errors"] == 0                  # all 256 codes, thermometer + binary
    assert r["codes"] == case["codes"]               # the model's SAR, decision for decision
    assert r["decisions"] == 15 * 4 * spec.raw["digital"]["repeat"]
    assert r["cycles"] == bench.cycles(spec)
    assert r["scan_codes"] == r["codes"] and r["after_scan"] == r["codes"]   # read back, kept


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_more_dies_match_the_model(spec, seed):
    need_kit("iverilog")
    c = bench.model_case(spec, seed)
    assert bench.run_rtl(spec, c, run_dir(f"dig_rtl_seed{seed}"))["codes"] == c["codes"]


def test_wrong_decision_sense_fails_the_check(spec, case):
    """A comparator that decides the other way: the stored codes are not the model's. Planted
    as damage to a copy of the case the testbench's comparator reads: every cell current, R,
    the offset and the noise negated, so each comparison (cell + offset + noise < R) reads
    the other way."""
    wrong = dict(case, table=-case["table"], r=-case["r"], offset=-case["offset"], noise=-case["noise"])
    assert bench.sar_reference(wrong, 1, bench.decisions_in_rtl_order(wrong)) != case["codes"]
    r = bench.run_rtl(spec, wrong, run_dir("dig_rtl_sense"))
    assert r["codes"] != case["codes"]
    assert sum(a != b for a, b in zip(r["codes"], case["codes"])) >= 10


def test_majority_of_three(spec, case):
    """repeat = 3: the RTL's majority against an independent reference of the same search;
    with the noise of the three comparisons equal it reduces to the model's codes."""
    rng = np.random.default_rng(5)
    noise = [int(x) for x in np.rint(rng.standard_normal(180) * 0.2 * bench.SCALE)]
    r = bench.run_rtl(spec, case, run_dir("dig_rtl_rep3"), repeat=3, noise=noise)
    assert r["codes"] == bench.sar_reference(case, 3, noise)
    assert r["cycles"] == bench.cycles(spec, repeat=3)
    same = [v for v in bench.decisions_in_rtl_order(case) for _ in range(3)]
    assert bench.run_rtl(spec, case, run_dir("dig_rtl_rep3_same"), repeat=3, noise=same)["codes"] == case["codes"]


def test_reference_search_is_the_models(spec, case):
    """The fixed-point reference with repeat 1 is the model's SAR (so it can stand for it)."""
    assert bench.sar_reference(case, 1, bench.decisions_in_rtl_order(case)) == case["codes"]
