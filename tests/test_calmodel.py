"""The DAC calibration model (dacmodel/calmodel.py) on its own, and anchored to the spine:
transfer and INL/DNL sense, the SAR and the walk, tap spacing, centring, seeds, drift,
and the model at the spine's W = L = 1 against the spine's own measured trim curves and
Monte Carlo sigma."""
from dataclasses import replace

import numpy as np
import pytest

from conftest import need_kit
from flow import kit
from dacmodel import budget, calmodel as cm


@pytest.fixture(scope="module")
def phys():
    need_kit()
    return cm.Physics(str(kit.pdk_dir()))


@pytest.fixture(scope="module")
def design(phys, spec):
    return budget.design(spec, phys)


# ---------------------------------------------------------------- transfer, INL, DNL
def test_ideal_dac_is_linear():
    out = cm.transfer(np.full((1, 15), 16.0), np.array([[1.0, 2.0, 4.0, 8.0]]))
    inl, dnl = cm.inl_dnl(out)
    assert out.shape == (1, 256) and np.allclose(out[0], np.arange(256))
    assert np.abs(inl).max() < 1e-12 and np.abs(dnl).max() < 1e-12


def test_one_strong_cell_gives_positive_dnl_at_its_transition():
    units = np.full((1, 15), 16.0)
    units[0, 4] += 1.0          # the fifth unary cell one LSB strong
    inl, dnl = cm.inl_dnl(cm.transfer(units, np.array([[1.0, 2.0, 4.0, 8.0]])))
    k = int(np.argmax(np.abs(dnl[0])))
    assert k == 5 * 16 - 1 and dnl[0, k] == pytest.approx(2 * 255 / 256 - 1.0, abs=1e-9)  # 79 -> 80 steps by 17 - 15
    assert inl[0, 5 * 16] > 0.5   # after the strong cell the staircase sits above the line


def test_binary_bits_are_weighted_by_their_own_currents():
    out = cm.transfer(np.full((1, 15), 16.0), np.array([[1.0, 2.0, 4.5, 8.0]]))
    assert out[0, 4] == 4.5 and out[0, 7] == 7.5 and out[0, 16] == 16.0


# ---------------------------------------------------------------- the search
def _codes(phys, d, n=300, seed=3, **draws0):
    dies = cm.Dies(n, seed, d, phys)
    st = cm.state(dies, "tt", 27.0)
    return dies, st, cm.calibrate(st)


def test_sar_picks_the_largest_code_below_r(phys, design):
    d = replace(design, cmp_noise=0.0, cmp_offset=0.0)
    dies, st, cal = _codes(phys, d)
    allc = np.stack([st.cell(np.full((dies.n, d.cells), c)) for c in range(d.taps)], axis=2)
    below = allc < cal["r"][:, None, None]
    want = np.where(below.any(axis=2), d.taps - 1 - np.argmax(below[:, :, ::-1], axis=2), 0)
    assert np.array_equal(cal["codes"], want)
    assert cal["decisions"] == 4


def test_walk_agrees_with_sar_without_noise(phys, design):
    d = replace(design, cmp_noise=0.0, cmp_offset=0.0)
    _, _, sar = _codes(phys, d)
    _, _, walk = _codes(phys, replace(d, search="walk"))
    assert np.array_equal(sar["codes"], walk["codes"])


def test_comparator_noise_moves_codes_by_at_most_one_near_the_crossing(phys, design):
    d = replace(design, cmp_offset=0.0)
    _, _, quiet = _codes(phys, replace(d, cmp_noise=0.0))
    _, _, noisy = _codes(phys, replace(d, cmp_noise=0.3 * budget.step_lsb(phys, d)))
    moved = np.abs(noisy["codes"] - quiet["codes"])
    assert moved.max() <= 1 and 0 < (moved > 0).mean() < 0.5


def test_unknown_search_is_an_error(phys, design):
    with pytest.raises(ValueError, match="unknown search"):
        _codes(phys, replace(design, search="bogus"), n=5)


# ---------------------------------------------------------------- window, taps, centring
def test_taps_run_from_vss_with_even_current_steps(phys, design):
    v = cm.tap_voltages(phys, design)
    assert v[0] == 0.0 and v[-1] == pytest.approx(design.vtop) and np.all(np.diff(v) > 0)
    i = phys.geo(*design.unary, "tt", 27.0).current(0.0, v, 0.0)
    assert np.ptp(np.diff(i)) / np.mean(np.diff(i)) < 0.01
    # even voltage steps give uneven current steps on the exponential-like body curve
    iv = phys.geo(*design.unary, "tt", 27.0).current(0.0, cm.tap_voltages(phys, replace(design, spacing="even_voltage")), 0.0)
    assert np.diff(iv)[-1] / np.diff(iv)[0] > 1.1


def test_centring_puts_the_mean_cell_error_on_zero(phys, design):
    """SAR ends below R by a uniform fraction of a step; C's extra half step centres it."""
    d = replace(design, cmp_noise=0.0, cmp_offset=0.0)
    step = budget.step_lsb(phys, d)
    for cal_lsb, want in ((d.cal_lsb, 0.0), (1.0, -step / 2)):
        dies, st, cal = _codes(phys, replace(d, cal_lsb=cal_lsb), n=2000)
        err = st.cell(cal["codes"]) - (st.bits().sum(axis=1) - 15.0)[:, None] - 16.0
        ok = ~cal["out"]
        assert np.mean(err[ok]) == pytest.approx(want, abs=0.1 * step), cal_lsb


def test_line_replica_carries_its_target(phys, design):
    dies = cm.Dies(50, 1, design, phys)
    g = phys.geo(*design.unary, "ss", 85.0)
    y = cm._line(g, np.full(50, 0.03), dies.draws["unary_diode"], 1.01)
    assert np.allclose(g.current(y[:, None], 0.03, dies.draws["unary_diode"]).mean(axis=1), 1.01, rtol=1e-9)


def test_seeds_fix_the_dies(phys, design):
    a, b, c = (cm.Dies(20, s, design, phys) for s in (5, 5, 6))
    assert np.array_equal(a.draws["unary"], b.draws["unary"])
    assert not np.array_equal(a.draws["unary"], c.draws["unary"])


def test_no_mismatch_lands_on_the_reference_tap_at_every_corner(phys, design):
    """Nominal dies: every cell calibrates to the reference tap (C's extra half step puts R
    between taps 7 and 8), and what is left at any temperature is that half step, common
    to all cells: INL below half a step, the same sign everywhere."""
    d = replace(design, cmp_noise=0.0, cmp_offset=0.0, mirror_sigma=0.0, ladder_sigma=0.0)
    step = budget.step_lsb(phys, d)
    for corner in ("tt", "ss", "ff"):
        dies = cm.Dies(4, 1, d, phys)
        for k in dies.draws:
            dies.draws[k][:] = 0.0
        r = cm.run(dies, corner)
        assert np.all(r["cal"]["codes"] == d.ref_tap), corner
        for t, x in r["temps"].items():
            assert x["inl"].max() < 0.6 * step and x["dnl"].max() < 0.8 * step, (corner, t)


def test_unit_sigma_follows_pelgrom(phys):
    """One unit's numpy sigma scales ~1/sqrt(area): W = L 0.8 -> 3.0 is ~3.75x in size."""
    s = [budget.unit_sigma(phys, (w, w)) for w in (0.8, 3.0)]
    assert 3.0 < s[0] / s[1] < 5.0


def test_missing_table_is_a_one_line_error(tmp_path):
    with pytest.raises(cm.CharError, match="make char"):
        cm.UnitTable.load(tmp_path)


# ---------------------------------------------------------------- anchored to the spine
# (the trim curves: the spine's model_trim_err row runs this model point by point)
def test_model_matches_the_spine_mc_sigma(phys, spec, sch):
    """The numpy draw of a cell (Pelgrom draws through the EKV current, not the analytic
    gm/Id sigma the row uses) against the spine's 60-cell Monte Carlo at the reference tap,
    inside the chi-square band of model_sigma_ratio."""
    from blocks.unary_cell import bench
    rng = np.random.default_rng(7)
    row = spec.rows["model_sigma_ratio"]
    u = spec.design["unit"]
    vref = bench.window(spec)["vref"]
    for cond, m in sch["det"]["mc"].items():
        corner = cond.split()[0]
        g = phys.geo(u["w"], u["l"], corner, 27.0)
        i = g.current(0.0, vref, rng.standard_normal((50_000, u["count"])) * g.sigma_vth).sum(axis=1)
        assert row.min <= m["sigma"] / (i.std() / i.mean()) <= row.max, cond
