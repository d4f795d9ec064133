"""Every spine limit re-derived from the reason written beside it in spec/dactrim.yaml,
and the rows' corner/temperature pairs held against an independently typed table.
The relations to the measured smallest trim step run on the main job's results."""
import math

import pytest

from conftest import block, cannot_run
from flow import kit
from dacmodel import model

# row: (min, max, corners, temps), typed here so the spec cannot drift unseen
SPINE = {
    "cell_trim_ratio": (3.0, None, ("tt", "ss", "ff"), (27,)),
    "cell_trim_reach": (0.0, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cell_nominal_err": (None, 0.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cell_leak": (None, 2.0e-8, ("tt", "ss", "ff"), (85,)),
    "cell_steer_off": (None, 3.9e-4, ("tt", "ss", "ff"), (-40, 27, 85)),
    "model_trim_err": (None, 0.2, ("tt", "ss", "ff"), (-40, 27, 85)),
    "model_leak_ratio": (0.95, 1.05, ("tt", "ss", "ff"), (85,)),
    "model_sigma_ratio": (0.73, 1.29, ("tt", "ss", "ff"), (27,)),
    "cell_mc_seed": (None, 0, ("tt", "ss", "ff"), (27,)),          # every Monte Carlo deck's seed
    "post_layout_err": (None, 0.54, ("tt", "ss", "ff"), (-40, 27, 85)),
    "post_leak_ratio": (0.95, 1.05, ("tt", "ss", "ff"), (85,)),
    "drc_magic": (None, 0, ("tt",), (27,)),
    "drc_klayout": (None, 0, ("tt",), (27,)),
    "lvs": (None, 0, ("tt",), (27,)),
    "pwell_ring": (None, 0, ("tt",), (27,)),
}


def _rows_are(spec, kind, table):
    rows = {r.id: r for r in spec.rows.values() if r.kind == kind}
    assert set(rows) == set(table)
    for rid, (lo, hi, corners, temps) in table.items():
        r = rows[rid]
        assert (r.min, r.max) == (lo, hi), rid
        assert r.corners == corners and r.temps == tuple(float(t) for t in temps), rid


def test_spine_rows_are_the_typed_table(spec):
    _rows_are(spec, "spine", SPINE)


def test_leak_limits_are_row_5(spec):
    """1 % of I_LSB at 85 C, on the spine cell and in the user's table alike."""
    assert spec.rows["cell_leak"].max == pytest.approx(0.01 * spec.const("i_lsb"))
    assert spec.rows["cell_leak"].max == spec.rows["pw_leak"].max
    assert spec.rows["cell_leak"].temps == spec.rows["pw_leak"].temps == (85.0,)


def test_steer_off_limit_is_a_tenth_lsb_over_all_units(spec):
    """255 steered-off LSB units may add 0.1 LSB: 0.1 / (2^8 - 1), rounded down."""
    bits = int(spec.const("bits_msb") + spec.const("bits_lsb"))
    ceiling = 0.1 / (2 ** bits - 1)
    assert 0.95 * ceiling <= spec.rows["cell_steer_off"].max <= ceiling


def test_model_trim_limit_is_the_planning_margin(spec):
    """A trim range 20 % short of the model's is covered by planning range/sigma >= 3.75."""
    row3 = spec.rows["trim_range"].min
    assert 1.0 - row3 / 3.75 == pytest.approx(spec.rows["model_trim_err"].max)


def test_nominal_limit_is_the_mirror_allowance(spec):
    """A systematic replica error may take the budget's whole 1-sigma gate-line allowance."""
    assert spec.rows["cell_nominal_err"].max == pytest.approx(100 * spec.raw["dac"]["mirror_sigma"])


def test_model_leak_band_is_half_a_tap_spacing(spec):
    """Half the narrowest tap spacing of the realised window (its top, even-current taps)."""
    try:
        kd = str(kit.pdk_dir())
        from blocks.unary_cell import bench
        taps = bench.window(spec)["taps"]
    except kit.KitMissing as e:
        cannot_run(e)
    u = spec.design["unit"]
    c = model.card(kd, u["w"], u["l"])
    half_tap = min(b - a for a, b in zip(taps, taps[1:])) / 2
    nut = c["njs"] * model.ut(85.0)
    lo, hi = math.exp(-half_tap / nut), math.exp(half_tap / nut)
    r = spec.rows["model_leak_ratio"]
    assert lo <= r.min <= lo + 0.01 and hi - 0.01 <= r.max <= hi, (lo, hi, r.min, r.max)


def _chi_band(n: int, z: float = 3.0) -> tuple[float, float]:
    """sigma_hat / sigma bounds for n samples at +-z (Wilson-Hilferty for chi-square)."""
    k = n - 1
    a = 2.0 / (9.0 * k)
    return tuple(math.sqrt((1 - a + s * z * math.sqrt(a)) ** 3) for s in (-1, 1))


def test_model_sigma_band_is_the_chi_square_interval(spec):
    lo, hi = _chi_band(spec.cells() * spec.mc["count"])
    r = spec.rows["model_sigma_ratio"]
    assert lo - 0.01 <= r.min <= lo and hi <= r.max <= hi + 0.01, (lo, hi, r.min, r.max)


def test_chi_band_is_what_sampling_gives():
    """The closed form against a fixed-seed draw of 60-sample sigmas (count, not time)."""
    import numpy as np
    rng = np.random.default_rng(1)
    s = rng.standard_normal((100_000, 60)).std(axis=1, ddof=1)
    q = np.quantile(s, [0.00135, 0.99865])
    lo, hi = _chi_band(60)
    assert q[0] == pytest.approx(lo, abs=0.01) and q[1] == pytest.approx(hi, abs=0.01)


def test_post_leak_band_is_the_model_band(spec):
    """The schematic carries the drawn junctions: the same half-tap criterion as the model."""
    r, m = spec.rows["post_leak_ratio"], spec.rows["model_leak_ratio"]
    assert (r.min, r.max) == (m.min, m.max)


# ---- relations to the measured smallest trim step (main job) ---------------------------
def test_smallest_step_is_measured(signoff):
    step = block(signoff, "unary_cell").details["det"]["step_min"]
    assert step is not None and 0.005 < step < 0.2, step


def test_lvs_tolerance_is_under_a_tenth_of_a_step(signoff, spec):
    """A W/L difference inside the tolerance moves a cell by at most ~1:1 of it."""
    assert spec.lvs_tolerance() <= block(signoff, "unary_cell").details["det"]["step_min"] / 10


def test_post_layout_limit_is_half_a_step(signoff, spec):
    half_pct = block(signoff, "unary_cell").details["det"]["step_min"] / 2 * 100
    assert 0.95 * half_pct <= spec.rows["post_layout_err"].max <= half_pct, half_pct


def test_report_prints_the_step_and_tolerance(signoff, spec):
    text = signoff["report"].read_text()
    assert "Smallest trim step" in text
    assert f"W/L tolerance {spec.lvs_tolerance():g} relative" in text


# ---- M1 budget rows (dacmodel/budget.py, make model) ------------------------------------------
MODEL = {
    "m1_yield": (0.99, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "m1_window_yield": (0.99, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "m1_trim_ratio": (3.0, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "m1_leak": (None, 1.0e-10, ("tt", "ss", "ff"), (85,)),
    "m1_char_sigma": (0.85, 1.16, ("tt", "ss", "ff"), (27,)),
    "m1_char_body": (0.7, 1.3, ("tt", "ss", "ff"), (-40, 27, 85)),
    "m1_char_trim": (None, 0.2, ("tt", "ss", "ff"), (-40, 27, 85)),
    "m1_char_leak": (0.85, 1.18, ("tt", "ss", "ff"), (85,)),
    "m1_hand_quant": (0.75, 1.33, ("tt",), (27,)),
    "m1_hand_untrimmed": (0.75, 1.33, ("tt",), (27,)),
    "m1_hand_binary_dnl": (0.75, 1.33, ("tt",), (27,)),
}


def test_model_rows_are_the_typed_table(spec):
    _rows_are(spec, "model", MODEL)


def test_model_limits_are_derived(spec):
    """Each M1 limit from its reason: the yield the issue asks for, row 3, row 5, the
    chi-square band of the characterisation's MC count, the spine's model bands, and a
    symmetric third either way for the hand checks."""
    y = float(spec.raw["dac"]["yield"])
    assert spec.rows["m1_yield"].min == spec.rows["m1_window_yield"].min == y
    assert spec.rows["m1_trim_ratio"].min == spec.rows["trim_range"].min
    assert spec.rows["m1_leak"].max < spec.rows["pw_leak"].max
    lo, hi = _chi_band(int(spec.char["mc"]["count"]))
    r = spec.rows["m1_char_sigma"]
    assert lo - 0.01 <= r.min <= lo and hi <= r.max <= hi + 0.01, (lo, hi)
    assert spec.rows["m1_char_trim"].max == spec.rows["model_trim_err"].max
    r = spec.rows["m1_char_leak"]
    ladder = 1.4e-10   # the ladder's ceiling m1_leak is rounded down from (its reason)
    assert r.max <= ladder / spec.rows["m1_leak"].max and r.min * r.max == pytest.approx(1.0, abs=0.01)
    for rid in ("m1_hand_quant", "m1_hand_untrimmed", "m1_hand_binary_dnl"):
        r = spec.rows[rid]
        assert r.min * r.max == pytest.approx(1.0, abs=0.01) and r.max < 2.0 and r.min > 0.5, rid


def test_m1_leak_limit_is_a_tenth_tap_across_the_ladder(spec):
    """15 cells' body current on one tap through the whole ladder moves it by at most a
    tenth of the smallest tap step; the limit is that, rounded down, within 2x."""
    try:
        kd = str(kit.pdk_dir())
    except kit.KitMissing as e:
        cannot_run(e)
    import numpy as np
    from dacmodel import area, budget, calmodel
    phys = calmodel.Physics(kd)
    d = budget.design(spec, phys)
    step = float(np.min(np.diff(calmodel.tap_voltages(phys, d))))
    ceiling = 0.1 * step / (d.cells * area.R_LADDER)
    assert 0.5 * ceiling <= spec.rows["m1_leak"].max <= ceiling, ceiling


# ---- trim path block rows (issue 10; blocks/trim) ----------------------------------------
BLOCK = {
    "tap_sys_err": (None, 3.29, ("tt", "ss", "ff"), (-40, 27, 85)),
    "model_tap_err": (None, 0.1, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ladder_mc_ratio": (0.62, 1.41, ("tt",), (27,)),
    "tap_mc_budget": (None, 1.0, ("tt",), (27,)),
    "ladder_mc_seed": (None, 0, ("tt",), (27,)),
    "mux_ron_ratio": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mux_fwd": (None, 0.001, ("tt", "ss", "ff"), (85,)),
    "trim_step_min": (0.5, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "trim_step_max": (None, 1.12, ("tt", "ss", "ff"), (-40, 27, 85)),
    "model_code_err": (None, 0.25, ("tt", "ss", "ff"), (-40, 27, 85)),
    "model_pw_leak_ratio": (0.95, 1.05, ("tt", "ss", "ff"), (85,)),
    "mux_settle": (None, 2.0e-6, ("ss",), (-40,)),
    "model_settle_ratio": (0.67, 1.5, ("ss",), (-40,)),
    # the digital block (issue 9; blocks/digital)
    "dig_setup_slack": (0.0, None, ("tt", "ss", "ff"), (27,)),
    "dig_hold_slack": (0.0, None, ("tt", "ss", "ff"), (27,)),
    "dig_gate_equiv": (None, 0, ("tt",), (27,)),
    "dig_cosim_codes": (None, 0, ("tt",), (27,)),      # the co-simulation's (blocks/digital/cosim.py)
    "dig_timing_ratio": (0.67, 1.5, ("tt",), (27,)),
    "dig_sdc": (None, 0, ("tt",), (27,)),
    "dig_decoder": (None, 0, ("tt",), (27,)),
    # the calibration comparator (issue 8; blocks/comparator)
    "cmp_sense": (None, 0, ("tt", "ss", "ff"), (27,)),
    "cmp_mc_seed": (None, 0, ("tt", "ss", "ff"), (27,)),
    "cmp_noise_model": (0.67, 1.5, ("tt", "ss", "ff"), (27,)),
    "cmp_noise_tran": (0.62, 1.41, ("tt",), (27,)),
    "cmp_offset_model": (0.62, 1.41, ("tt",), (27,)),
    "cmp_error_model": (0.62, 1.41, ("tt", "ss", "ff"), (27,)),
    "cmp_raw_model": (0.62, 1.41, ("tt",), (27,)),
    "cmp_time": (None, 1.0e-6, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cmp_time_model": (0.55, 1.8, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cmp_supply": (None, 5.12e-5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cmp_supply_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cmp_vout_min": (0.7, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "cmp_drop_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    # the reference/calibration unit and cascode bias (blocks/refbias)
    "ref_line_sys": (None, 0.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_line_sys_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_vgs_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_copy_sigma": (None, 1.0, ("tt",), (27,)),
    "ref_copy_model": (0.62, 1.41, ("tt",), (27,)),
    "ref_line_model": (0.62, 1.41, ("tt",), (27,)),
    "ref_mc_seed": (None, 0, ("tt",), (27,)),
    "ref_vcas_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_cal_model": (0.96, 1.04, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_supply": (None, 1.7e-4, ("tt", "ss", "ff"), (-40, 27, 85)),
    "ref_supply_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    # the full matrix (blocks/matrix)
    "mat_fs_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_line_err": (None, 0.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_headroom": (0.05, None, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_ns_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_headroom_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_supply_model": (0.67, 1.5, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_window": (None, 0, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_steer": (None, 3.9e-4, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_supply": (None, 1.7e-4, ("tt", "ss", "ff"), (-40, 27, 85)),
    "mat_inl_nom": (None, 0.1, ("tt",), (27,)),
    "mat_dnl_nom": (None, 0.1, ("tt",), (27,)),
    "mat_inl_model": (0.81, 1.19, ("tt",), (27,)),
    "mat_dnl_model": (0.85, 1.15, ("tt",), (27,)),
    "mat_die_err": (None, 0.01, ("tt",), (27,)),
    "mat_mc_seed": (None, 0, ("tt",), (27,)),
    "mat_path_err": (None, 0.1, ("tt",), (27,)),
}


# design targets: the M1 budget's allowances, not met yet or met, standing on the unmet list
# when missed (they gate no job)
TARGET = {
    "cmp_target": (None, 0.06, ("tt", "ss", "ff"), (27,)),
    "cmp_error_temp": (None, 0.06, ("tt",), (-40, 85)),
    "ref_line_sigma": (None, 1.0, ("tt",), (27,)),
    "ref_line_reach": (None, 0.24, ("tt",), (27,)),
}


def test_block_rows_are_the_typed_table(spec):
    _rows_are(spec, "block", BLOCK)


def test_target_rows_are_the_typed_table(spec):
    _rows_are(spec, "target", TARGET)


def test_tap_sys_err_is_the_ladder_allowance(spec):
    """A systematic tap error may take the budget's whole 1-sigma ladder allowance: one
    segment's sigma at dac.ladder's W x L (the kit's term), in %, to 0.01."""
    try:
        from dacmodel import budget
        sigma = budget.ladder_sigma(spec.raw["dac"])
    except kit.KitMissing as e:
        cannot_run(e)
    assert spec.rows["tap_sys_err"].max == round(100 * sigma, 2)


def test_ladder_mc_band_is_the_chi_square_interval(spec):
    """+-3 sigma of a trim.mc.count-sample sigma, taken outward to 0.01."""
    lo, hi = _chi_band(int(spec.raw["trim"]["mc"]["count"]))
    r = spec.rows["ladder_mc_ratio"]
    assert lo - 0.01 <= r.min <= lo and hi <= r.max <= hi + 0.01, (lo, hi, r.min, r.max)


def test_trim_part_limits_are_their_reasons(spec):
    """A tenth of a tap spacing; the budget's own allowance; a symmetric 1.5 (a factor 2 of
    the R_on model fails either way); 1 mV of solver room for a junction bias."""
    assert spec.rows["model_tap_err"].max == 0.1
    assert spec.rows["tap_mc_budget"].max == 1.0
    r = spec.rows["mux_ron_ratio"]
    assert r.max == 1.5 and r.min == pytest.approx(1 / 1.5, abs=0.005) and r.min >= 1 / 1.5
    assert r.max < 2.0 and r.min > 0.5
    assert spec.rows["mux_fwd"].max == 1e-3


def test_trim_path_limits_are_their_reasons(spec):
    """Half the model's smallest step (a zero step fails); the INL room for a larger step
    (M1: quantisation 0.33 of 0.47 LSB p99, RSS, under 0.5 LSB), taken down to 0.01; a
    quarter step per code; the FSM's settle window; a symmetric 1.5 for the settling model."""
    assert spec.rows["trim_step_min"].min == 0.5
    r = math.sqrt(0.5 ** 2 - (0.47 ** 2 - 0.33 ** 2)) / 0.33
    assert r - 0.01 <= spec.rows["trim_step_max"].max <= r
    assert spec.rows["model_code_err"].max == 0.25
    dg = spec.raw["digital"]
    assert spec.rows["mux_settle"].max == pytest.approx(dg["settle_cycles"] * dg["clock"]["value"])
    m = spec.rows["model_settle_ratio"]
    assert m.max == 1.5 and m.min == pytest.approx(1 / 1.5, abs=0.005) and m.min >= 1 / 1.5


def test_mux_fwd_limit_is_under_a_tap(spec):
    """A window shifted below VSS by one tap must fail: 1 mV is under the smallest spacing."""
    try:
        from dacmodel import budget
        taps = budget.window(spec)["taps"]
    except kit.KitMissing as e:
        cannot_run(e)
    assert spec.rows["mux_fwd"].max < min(b - a for a, b in zip(taps, taps[1:]))


# ---- digital block rows (issue 9; blocks/digital) -----------------------------------------
def test_digital_limits_are_their_reasons(spec):
    """Any negative slack is a failing path: 0 at every corner the spec's Liberty table
    names; the gate netlist prints what the RTL prints: 0 lines differ; STA against ngspice:
    a symmetric 1.5 (in log), so that a factor of 2 fails either way."""
    for rid in ("dig_setup_slack", "dig_hold_slack"):
        r = spec.rows[rid]
        assert (r.min, r.max, r.unit) == (0.0, None, "ns")
        assert set(r.corners) == set(spec.raw["digital"]["liberty"])
    r = spec.rows["dig_gate_equiv"]
    assert (r.min, r.max, r.unit) == (None, 0, "count")
    r = spec.rows["dig_timing_ratio"]
    assert r.max == 1.5 and r.min == pytest.approx(1 / 1.5, abs=0.005) and r.min >= 1 / 1.5
    assert r.max < 2.0 and r.min > 0.5


def test_check_rows_are_zero_counts(spec):
    """The sign-off's own checks (seeds read back, the SDC read back, the decoder against its
    reference) count what differs: a single one fails. The seed rows run where their Monte
    Carlo runs: the row's MC grid (spine) and the ladder's one deck at tt 27 C."""
    for rid in ("cell_mc_seed", "ladder_mc_seed", "dig_sdc", "dig_decoder", "dig_gate_equiv"):
        r = spec.rows[rid]
        assert (r.min, r.max, r.unit) == (None, 0, "count"), rid
    assert spec.conditions(("cell_mc_seed",)) == spec.grid("mc")
    assert spec.rows["cell_mc_seed"].mc and spec.rows["ladder_mc_seed"].mc


# ---- comparator block rows (issue 8; blocks/comparator) -----------------------------------
def test_comparator_limits_are_their_reasons(spec):
    """The strobe's one clock period; a tenth of the matrix's calibration current (every cell,
    the binary segment and the calibration unit: 2^8 units of I_LSB); a cascode's gate
    (design.bias.vcas) less a 0.5 V threshold; the budget's target over temperature; a
    symmetric 1.5 (in log) where a factor of 2 must fail either way; [0.55, 1.8] for the
    first-order delay model (still inside 2x either way)."""
    dg = spec.raw["digital"]
    assert spec.rows["cmp_time"].max == pytest.approx(dg["clock"]["value"])
    units = 2 ** int(spec.const("bits_msb") + spec.const("bits_lsb"))
    assert spec.rows["cmp_supply"].max == pytest.approx(0.1 * units * spec.const("i_lsb"))
    assert spec.rows["cmp_vout_min"].min == pytest.approx(spec.value("bias", "vcas") - 0.5)
    assert spec.rows["cmp_error_temp"].max == spec.rows["cmp_target"].max
    assert spec.rows["cmp_error_temp"].kind == spec.rows["cmp_target"].kind == "target"
    for rid in ("cmp_noise_model", "cmp_supply_model", "cmp_drop_model"):
        r = spec.rows[rid]
        assert r.max == 1.5 and r.min == pytest.approx(1 / 1.5, abs=0.005) and r.min >= 1 / 1.5, rid
    r = spec.rows["cmp_time_model"]
    assert 0.5 < r.min and r.max < 2.0


def test_comparator_mc_bands_are_the_chi_square_interval(spec):
    """+-3 sigma of a comparator.mc.count-sample sigma, taken outward to 0.01."""
    lo, hi = _chi_band(int(spec.raw["comparator"]["mc"]["count"]))
    for rid in ("cmp_noise_tran", "cmp_offset_model", "cmp_error_model", "cmp_raw_model"):
        r = spec.rows[rid]
        assert lo - 0.01 <= r.min <= lo and hi <= r.max <= hi + 0.01, (rid, lo, hi, r.min, r.max)


def test_comparator_counts_and_seed(spec):
    """Wrong-sense decisions and seeds read back count: one fails. The seed row runs where the
    row-4 Monte Carlo runs."""
    for rid in ("cmp_sense", "cmp_mc_seed"):
        r = spec.rows[rid]
        assert (r.min, r.max, r.unit) == (None, 0, "count"), rid
        assert r.corners == spec.rows["cmp_error"].corners and r.temps == spec.rows["cmp_error"].temps


def test_bias_limits_are_their_reasons(spec):
    """A line's systematic error and the lines' error at the cells: the budget's 1-sigma
    allowance per line (dac.mirror_sigma, in %). The supply: 5 % over the model's 81 I_LSB of
    branches, taken down to two digits. C: a quarter of the nominal trim step (the budget's
    centring, cal_lsb = 1 + step / 2) over cal_lsb, taken inward to 0.005. A factor of 2 fails
    either way in the model ratios. The copies' and the lines' ratio sigma: the mirrors'
    allowance (1 of sqrt 2 x dac.mirror_sigma); the lines' worst: 3 x that over the window's
    reach, taken down to 0.01; the Monte Carlo model bands: the chi-square interval."""
    from blocks.refbias import model as bias_model
    from dacmodel import budget, calmodel
    ms = 100 * spec.raw["dac"]["mirror_sigma"]
    assert spec.rows["ref_line_sys"].max == pytest.approx(ms) == spec.rows["mat_line_err"].max
    assert spec.rows["ref_line_sigma"].max == spec.rows["ref_copy_sigma"].max == 1.0
    sup = 1.05 * bias_model.supply(spec)
    for rid in ("ref_supply", "mat_supply"):
        assert sup - 1e-5 < spec.rows[rid].max <= sup, rid
    try:
        d = budget.design(spec, calmodel.Physics(str(kit.pdk_dir())))
    except kit.KitMissing as e:
        cannot_run(e)
    step = 2 * (d.cal_lsb - 1.0)
    half = 0.25 * step / d.cal_lsb
    r = spec.rows["ref_cal_model"]
    assert 1 - half <= r.min <= 1 - half + 0.005 and 1 + half - 0.005 <= r.max <= 1 + half, (half, r.min, r.max)
    for rid in ("ref_vcas_model", "ref_supply_model", "ref_line_sys_model", "ref_vgs_model", "mat_fs_model",
                "mat_ns_model", "mat_headroom_model", "mat_supply_model"):
        r = spec.rows[rid]
        assert r.max == 1.5 and r.min == pytest.approx(1 / 1.5, abs=0.005) and r.min >= 1 / 1.5, rid
    from blocks.refbias import model as bm
    share = 3 * math.sqrt(2) * spec.raw["dac"]["mirror_sigma"] / bm.window_reach(spec)
    assert share - 0.01 <= spec.rows["ref_line_reach"].max <= share
    lo, hi = _chi_band(int(spec.raw["refbias"]["mc"]["count"]))
    for rid in ("ref_line_model", "ref_copy_model"):
        r = spec.rows[rid]
        assert lo - 0.01 <= r.min <= lo and hi <= r.max <= hi + 0.01, rid


def test_matrix_limits_are_their_reasons(spec):
    """Steering as the cell's (a tenth of an LSB over 255 units); the nominal INL/DNL a fifth
    of rows 1 and 2; the headroom five times BSIM4's DELTA of the unit's and the cascode's
    cards; the per-die check a hundredth of an LSB; the Monte Carlo bands three standard
    errors of a matrix.mc.count-die mean from the model's own spread, taken outward to 0.01."""
    assert spec.rows["mat_steer"].max == spec.rows["cell_steer_off"].max
    for rid, row in (("mat_inl_nom", "inl"), ("mat_dnl_nom", "dnl")):
        assert spec.rows[rid].max == pytest.approx(spec.rows[row].max / 5)
    assert spec.rows["mat_die_err"].max == 0.01
    try:
        kd = str(kit.pdk_dir())
    except kit.KitMissing as e:
        cannot_run(e)
    d = spec.design
    deltas = {model.fet_card(kd, "nfet_01v8", w, l)["delta"] for w, l in
              (spec.raw["dac"]["unary"], (d["cascode"]["w"], d["cascode"]["l"]))}
    assert deltas == {0.01}
    assert spec.rows["mat_headroom"].min == pytest.approx(5 * 0.01)
    from blocks.matrix import model as mmodel
    m = mmodel.untrimmed(spec)
    n = int(spec.raw["matrix"]["mc"]["count"])
    for rid, x in (("mat_inl_model", m["inl"]), ("mat_dnl_model", m["dnl"])):
        half = 3 * x.std() / (x.mean() * math.sqrt(n))
        r = spec.rows[rid]
        assert 1 - half - 0.01 <= r.min <= 1 - half and 1 + half <= r.max <= 1 + half + 0.01, (rid, half)


def test_path_limit_is_a_tenth_of_the_smallest_step(signoff, spec):
    """The real trim path may move a cell by a tenth of the smallest trim step the main job
    measures (as a size difference may, lvs_tolerance), taken down to 0.01 %."""
    step = 100 * block(signoff, "unary_cell").details["det"]["step_min"]
    assert step / 10 - 0.01 <= spec.rows["mat_path_err"].max <= step / 10
