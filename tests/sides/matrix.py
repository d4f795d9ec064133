"""Sides of the full matrix's figures (blocks/matrix): rows mat_headroom (the least VDS - VDSAT
of any device at either compliance end, and where), mat_steer (the greater off-side current),
mat_inl_nom / mat_dnl_nom, mat_inl_model / mat_dnl_model (each die's greatest |INL|, |DNL|),
mat_die_err (the worst of INL and DNL over dies, codes and the nominal matrix), mat_path_err
(the worst cell); the details and report lines that print them, the report's distribution
picture, the model's untrimmed distribution (model.py) and the Monte Carlo deck sizes
(bench.py). Every input is written here with its sides unequal and, where the items have an
order (devices, ends, outputs, dies, cells, codes), run in both; the side each assertion wants
is computed here with sorted(...)[0] / [-1], never by the product's own reduction."""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from conftest import TBUILD, need_kit
from dacmodel import budget, calmodel
from flow import kit
from flow.figures import cond_key

from . import holds, spec

FIG = "blocks/matrix/figures.py"
REPORT = "blocks/matrix/report.py"
MODEL = "blocks/matrix/model.py"
BENCH = "blocks/matrix/bench.py"
# none: every reduction in these modules moves a value that is judged or reported (the deck
# sizes too: turned to max, count 30 at 10 a deck draws 30 + 20 + 10 dies, not 30)
EQUIVALENT: dict = {}

KEY = ("tt", 27.0)
K = cond_key(*KEY)
I_U = 2e-6            # a unit's current (I_LSB)
OUT = TBUILD / "sides_checks" / "matrix"


def _mods():
    # imported at call time: a swapped copy loaded in place of a module is the one used
    from blocks.matrix import bench, figures, model, report
    return bench, figures, model, report


def _n():
    s = spec()
    return int(s.const("bits_lsb")), len(_mods()[0].headroom_devices(s))


def _elements(cell_err, bit_err=(0.0, 0.0, 0.0, 0.0)):
    """An element vector (15 cells, 4 bits, C) whose cells are 16 units off by cell_err each."""
    cells = 16 * I_U * (1.0 + np.asarray(cell_err, dtype=float))
    bits = np.array([1, 2, 4, 8]) * I_U * (1.0 + np.asarray(bit_err, dtype=float))
    return np.concatenate([cells, bits, [1.1 * I_U]])


def _cells_pattern(seed):
    """15 unequal cell errors (fixed seed): an untrimmed transfer whose INL is not flat."""
    return np.random.default_rng(seed).normal(0.0, 0.004, 15)


def _transfer(el):
    return calmodel.transfer(np.atleast_2d(el[:15]), np.atleast_2d(el[15:19]))[0]


def _inl_bump(code, height, half=8):
    """A smooth bump in the sweep (in units of I_U, about an LSB): its |INL| change about
    `height`, its |DNL| change about height / half."""
    p = np.zeros(256)
    for j in range(-half, half + 1):
        p[code + j] = height * (1.0 - abs(j) / half)
    return p * I_U


def _dnl_kink(code, height):
    """Two adjacent codes moved apart: |INL| change about `height`, |DNL| change about 2 x
    height (LSB)."""
    p = np.zeros(256)
    p[code], p[code + 1] = height, -height
    return p * I_U


def _hr(lo_margin, hi_margin):
    """A headroom reading: VDSAT 0.15 V everywhere, VDS = VDSAT + each device's margin."""
    lo, hi = np.asarray(lo_margin, dtype=float), np.asarray(hi_margin, dtype=float)
    hs = np.full(lo.size, 0.15)
    return {"hv_lo": hs + lo, "hs_lo": hs.copy(), "hv_hi": hs + hi, "hs_hi": hs.copy()}


def _dc(el=None, tr=None, hr=None, fs_n=1e-9, z_p=-0.5e-9):
    nd = _n()[1]
    el = _elements(_cells_pattern(1)) if el is None else el
    r = {"fs_p": 255 * I_U, "fs_n": fs_n, "idd": 1.6e-4, "z_p": z_p, "z_n": 255 * I_U, "c_p": 1.1 * I_U,
         "el": {"el_fs": el, "el_lo": 0.9 * el, "el_hi": 1.1 * el},
         "hr": hr or _hr(np.full(nd, 0.20), np.full(nd, 0.25))}
    if tr is not None:
        r["tr"] = np.asarray(tr, dtype=float)
    return r


PRED = {KEY: {"fs": 255 * I_U, "ns": 0.40, "vdsat_unit": 0.15, "supply": 1.6e-4},
        "untrimmed": {"inl": np.array([0.3, 0.5, 0.7]), "dnl": np.array([0.2, 0.3, 0.4])}}


def _mc(els, trs):
    seed = int(spec().raw["matrix"]["mc"]["seed"])
    n = len(els)
    return {"el": np.array(els), "tr": np.array(trs),
            "lines": {"pu": np.full(n, 64 * I_U), "pb": np.full(n, 8 * I_U), "p0": np.full(n, 8 * I_U)},
            "decks": [(seed, {"ran": {"seed": seed}})], "count": n}


def _run(dc=None, mc=None, path=None):
    _, figures, _, report = _mods()
    figs, det = figures.figures(spec(), {KEY: dc} if dc else {}, {KEY: mc} if mc else {},
                                {KEY: path} if path else {}, PRED)
    text = "\n".join(body for _, body in report.sections(spec(), {"details": det}))
    return figs, det, text


def _value(figs, row):
    v = figs[row]["values"].get(K)
    assert v is not None and v == v, (row, figs[row])
    return v


def _close(a, b, rel=1e-9, what=""):
    assert abs(a - b) <= rel * max(abs(a), abs(b), 1e-300), (what, a, b)


def _nominal_row(text):
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and cols[0] == K and len(cols) == 9:
            return cols
    raise AssertionError(f"no nominal table row for {K}")


def _num(pattern, text):
    m = re.search(pattern, text)
    assert m, (pattern, text[:400])
    return float(m.group(1))


def _abs_inl_dnl(tr):
    inl, dnl = calmodel.inl_dnl(np.atleast_2d(tr))
    return np.abs(inl), np.abs(dnl)


# ---- headroom: the least margin of any device at either end, and where ----------------------

@holds(FIG)
def headroom_takes_the_least_margin_of_any_device_at_either_end():
    """mat_headroom: the least VDS - VDSAT over every device and both compliance ends. Two
    devices low at different ends (0.04 V and 0.07 V), the least one first and then last, at
    the low end and at the high end; the rest 0.20 V low / 0.25 V high. The row, its reason,
    the details and the report's column name the least and where it is."""
    bench, figures, _, _ = _mods()
    nd = _n()[1]
    names = [n for n, _, _ in bench.headroom_devices(spec())]
    for a, b in ((5, 30), (30, 5)):                  # the least device before, then after, the other
        for worst_end in ("low", "high"):
            lo, hi = np.full(nd, 0.20), np.full(nd, 0.25)
            if worst_end == "low":
                lo[a], hi[a], lo[b], hi[b] = 0.04, 0.40, 0.40, 0.07
            else:
                lo[a], hi[a], lo[b], hi[b] = 0.40, 0.04, 0.07, 0.40
            r = _dc(hr=_hr(lo, hi))
            lo_m, hi_m = r["hr"]["hv_lo"] - r["hr"]["hs_lo"], r["hr"]["hv_hi"] - r["hr"]["hs_hi"]
            ends = sorted([(float(lo_m[k]), names[k], "low") for k in range(nd)] +
                          [(float(hi_m[k]), names[k], "high") for k in range(nd)])
            want, want_name, want_end = ends[0]
            assert want < ends[1][0] < ends[-1][0]
            where = f"{want_name} at the {want_end} end"
            got, at = figures.headroom(spec(), r)
            assert (got, at) == (want, where), (got, at, want, where)
            figs, det, text = _run(dc=r)
            _close(_value(figs, "mat_headroom"), want, what="mat_headroom")
            assert figs["mat_headroom"]["reasons"].get(K) == f"least headroom: {where}", figs["mat_headroom"]
            assert det["nominal"][K]["headroom"] == want and det["nominal"][K]["headroom_at"] == where
            assert _nominal_row(text)[4] == f"{want * 1e3:.0f} mV ({where})", _nominal_row(text)


# ---- steering: the greater off-side current ------------------------------------------------

@holds(FIG)
def steer_takes_the_greater_off_side_current():
    """mat_steer: the greater of |OUTN at full scale| and |OUTP at zero| over full scale, the
    greater on either output and of either sign."""
    _, figures, _, _ = _mods()
    fs = 255 * I_U
    for fs_n, z_p in ((2e-9, -1e-9), (1e-9, -2e-9), (-3e-9, 0.5e-9), (0.5e-9, 3e-9)):
        want = sorted([abs(fs_n), abs(z_p)])[-1] / fs
        assert sorted([abs(fs_n), abs(z_p)])[0] < sorted([abs(fs_n), abs(z_p)])[-1]
        _close(figures.steer_off({"fs_n": fs_n, "z_p": z_p}, fs), want, what="steer_off")
        figs, _, _ = _run(dc=_dc(fs_n=fs_n, z_p=z_p))
        _close(_value(figs, "mat_steer"), want, what="mat_steer")


# ---- the nominal matrix's untrimmed transfer --------------------------------------------------

@holds(FIG, REPORT)
def nominal_transfer_takes_the_greatest_inl_and_dnl():
    """mat_inl_nom / mat_dnl_nom: the greatest |INL|, |DNL| of the nominal 256-code sweep over
    its codes (both zero at the endpoints, unequal between); the details and the report's line
    print them with the model's transfer of the element currents' greatest |INL|. Two matrices:
    the greatest |INL| at code 40 and the greatest |DNL| at code 200, then the reverse."""
    for seed, bump in ((1, _inl_bump(40, 0.3) + _dnl_kink(200, 0.1)), (2, _dnl_kink(40, 0.1) + _inl_bump(200, 0.3))):
        el = _elements(_cells_pattern(seed))
        tr = _transfer(el) + bump
        ai, ad = _abs_inl_dnl(tr)
        mi = _abs_inl_dnl(_transfer(el))[0]
        want_inl, want_dnl, want_model = sorted(ai[0])[-1], sorted(ad[0])[-1], sorted(mi[0])[-1]
        assert sorted(ai[0])[0] < want_inl and sorted(ad[0])[0] < want_dnl and abs(want_model - want_inl) > 1e-3
        figs, det, text = _run(dc=_dc(el=el, tr=tr))
        _close(_value(figs, "mat_inl_nom"), want_inl, what="mat_inl_nom")
        _close(_value(figs, "mat_dnl_nom"), want_dnl, what="mat_dnl_nom")
        d = det["nominal"][K]
        _close(d["inl_nom"], want_inl, what="inl_nom")
        _close(d["dnl_nom"], want_dnl, what="dnl_nom")
        _close(d["inl_nom_model"], want_model, what="inl_nom_model")
        line = f"max |INL| {want_inl:.4f} LSB (model's transfer of the element currents {want_model:.4f}), " \
               f"max |DNL| {want_dnl:.4f} LSB."
        assert line in text, (line, text)


# ---- die by die: the model's transfer of the elements against the sweep ---------------------

def _die_err(els, trs):
    """The worst |INL, DNL (model's transfer of the elements) - INL, DNL (sweep)| over dies and
    codes, computed here."""
    worst = []
    for el, tr in zip(els, trs):
        i_n, d_n = calmodel.inl_dnl(np.atleast_2d(_transfer(el)))
        i_s, d_s = calmodel.inl_dnl(np.atleast_2d(tr))
        worst += list(np.abs(i_n - i_s).ravel()) + list(np.abs(d_n - d_s).ravel())
    return sorted(worst)[-1]


@holds(FIG, REPORT)
def die_err_takes_the_worst_of_inl_and_dnl_over_dies_codes_and_the_nominal():
    """mat_die_err: the greater of the |INL| and |DNL| differences, the greatest over codes and
    dies, and the greater of the dies' and the nominal matrix's. A difference that is mostly INL
    (a smooth bump: INL about 0.03, DNL 0.004 LSB) and one that is mostly DNL (a kink: INL
    about 0.01, DNL 0.02), on the nominal matrix and on a die, each the larger in turn, the dies in both orders."""
    _, figures, _, _ = _mods()
    inl_big, dnl_big = _inl_bump(120, 0.03), _dnl_kink(60, 0.01)      # 0.03 by INL; 0.02 by DNL
    small_inl, small_dnl = _inl_bump(90, 0.004), _dnl_kink(170, 0.002)
    for nom_p, die_p in ((inl_big, small_dnl), (dnl_big, small_inl), (small_inl, dnl_big), (small_dnl, inl_big)):
        nel = _elements(_cells_pattern(1))
        ntr = _transfer(nel) + nom_p
        want_nom = _die_err([nel], [ntr])
        _close(figures.transfer_err(spec(), nel[None, :], ntr), want_nom, what="transfer_err, nominal")
        els = [_elements(_cells_pattern(s)) for s in (3, 4, 5)]
        clean = [_transfer(e) for e in els]
        for hit in (0, 2):                          # the perturbed die first, then last
            trs = [t + (die_p if j == hit else 0.0) for j, t in enumerate(clean)]
            want_dies = _die_err(els, trs)
            want = sorted([want_dies, want_nom])[-1]
            assert sorted([want_dies, want_nom])[0] < want
            _close(figures.transfer_err(spec(), np.array(els), np.array(trs)), want_dies, what="transfer_err, dies")
            figs, det, text = _run(dc=_dc(el=nel, tr=ntr), mc=_mc(els, trs))
            _close(_value(figs, "mat_die_err"), want, what="mat_die_err")
            d = det["mc"][K]
            _close(d["die_err"], want, what="die_err")
            _close(d["nominal_err"], want_nom, what="nominal_err")
            assert f"worst {want:.2e} LSB (the nominal matrix's {want_nom:.2e})." in text, text


@holds(FIG, REPORT)
def dies_take_each_dies_greatest_inl_and_dnl():
    """mat_inl_model / mat_dnl_model: the dies' mean of each die's greatest |INL|, |DNL| over
    the codes, over the model's mean; the details (each die's, the sweep's and the model's
    transfer's) and the report's means. Dies of unequal INL, in both orders."""
    els = [_elements(_cells_pattern(s) * f) for s, f in ((3, 0.5), (4, 1.0), (5, 2.0))]
    trs = [_transfer(e) + (_inl_bump(100, 0.05) if j == 1 else 0.0) for j, e in enumerate(els)]
    for order in ((0, 1, 2), (2, 1, 0)):
        e, t = [els[j] for j in order], [trs[j] for j in order]
        per = [_abs_inl_dnl(x) for x in t]
        mi = [sorted(a[0])[-1] for a, _ in per]
        md = [sorted(b[0])[-1] for _, b in per]
        model_t = [_abs_inl_dnl(_transfer(x)) for x in e]
        ni = [sorted(a[0])[-1] for a, _ in model_t]
        nd = [sorted(b[0])[-1] for _, b in model_t]
        assert all(sorted(a[0])[0] < x for (a, _), x in zip(per, mi)) and sorted(mi)[0] < sorted(mi)[-1]
        figs, det, text = _run(mc=_mc(e, t))
        _close(_value(figs, "mat_inl_model"), float(np.mean(mi)) / PRED["untrimmed"]["inl"].mean(), what="mat_inl_model")
        _close(_value(figs, "mat_dnl_model"), float(np.mean(md)) / PRED["untrimmed"]["dnl"].mean(), what="mat_dnl_model")
        d = det["mc"][K]
        for got, want, what in ((d["inl"], mi, "inl"), (d["dnl"], md, "dnl"), (d["inl_numpy"], ni, "inl_numpy"),
                                (d["dnl_numpy"], nd, "dnl_numpy")):
            assert len(got) == len(want) and all(abs(a - b) < 1e-9 for a, b in zip(got, want)), (what, got, want)
        _close(_num(r"max \|INL\| mean ([\d.]+) LSB", text), round(float(np.mean(mi)), 3), 1e-12, "report INL mean")
        _close(_num(r"max \|DNL\| mean ([\d.]+) LSB", text), round(float(np.mean(md)), 3), 1e-12, "report DNL mean")


# ---- the real trim path: the worst cell ----------------------------------------------------

@holds(FIG, REPORT)
def path_err_takes_the_worst_cell():
    """mat_path_err and the report's "worst cell": the greatest |I / I_ideal - 1| of any cell,
    one cell 0.05 % up and another 0.08 % down (and the reverse), in both orders of the cells."""
    base = _cells_pattern(1)
    ideal = _elements(base)
    for a, b, da, db in ((2, 11, 0.0005, -0.0008), (11, 2, 0.0005, -0.0008), (2, 11, -0.0008, 0.0005),
                         (11, 2, -0.0008, 0.0005)):
        el = ideal.copy()
        el[a] *= 1.0 + da
        el[b] *= 1.0 + db
        errs = [abs(el[k] / ideal[k] - 1.0) * 100.0 for k in range(15)]
        want = sorted(errs)[-1]
        assert sorted(errs)[0] < want
        figs, det, text = _run(dc=_dc(el=ideal), path=_dc(el=el))
        _close(_value(figs, "mat_path_err"), want, what="mat_path_err")
        assert f"worst cell {want:.4f} % from the ideal tap" in text, text


# ---- the report's picture of each die's greatest |INL|, |DNL| -------------------------------

@holds(REPORT)
def cdf_picture_plots_each_dies_greatest_inl_and_dnl():
    """The distribution picture: each die's greatest |INL| and |DNL| over the codes, against
    the model's. The series the picture is drawn from are read as plot.lines gets them (the
    picture's writer is called as in the product, its arguments recorded), dies of unequal INL
    in both orders."""
    _, _, _, report = _mods()
    from flow import plot
    els = [_elements(_cells_pattern(s) * f) for s, f in ((3, 0.5), (4, 1.0), (5, 2.0))]
    for order in ((0, 1, 2), (2, 1, 0)):
        trs = np.array([_transfer(els[j]) for j in order])
        per = [_abs_inl_dnl(x) for x in trs]
        want = {"INL": sorted(sorted(a[0])[-1] for a, _ in per), "DNL": sorted(sorted(b[0])[-1] for _, b in per)}
        got, real = {}, plot.lines

        def spy(path, series, *a, **kw):
            got[Path(path).stem] = series
            return real(path, series, *a, **kw)
        plot.lines = spy
        try:
            report.plots({"nominal": {}}, {KEY: {"tr": trs}}, PRED, OUT / "plots")
        finally:
            plot.lines = real
        series = {s[0]: s for s in got["untrimmed_cdf"]}
        for name in ("INL", "DNL"):
            xs = series[f"max |{name}|, {len(trs)} dies"][1]
            assert len(xs) == 3 and all(abs(x - w) < 1e-12 for x, w in zip(xs, want[name])), (name, xs, want[name])


# ---- the model's untrimmed distribution --------------------------------------------------

@holds(MODEL)
def model_untrimmed_takes_each_dies_greatest_inl_and_dnl():
    """The model's untrimmed distribution (mat_inl_model's and mat_dnl_model's denominator): each
    die's greatest |INL| and |DNL| over the codes, the dies drawn here as model.py's docstring
    says (every cell on the reference tap, each line's copy at the bias model's sigma over
    sqrt 2, no ladder or comparator error), 20 dies at two seeds."""
    need_kit()
    from blocks.refbias import model as bias_model
    _, _, model, _ = _mods()
    s = spec()
    phys = calmodel.Physics(str(kit.pdk_dir()))
    sr = bias_model.line_sigma(s, "tt", 27.0, None, phys)["copies"]
    d = replace(budget.design(s, phys), mirror_sigma=sr / math.sqrt(2.0), ladder_sigma=0.0, cmp_noise=0.0,
                cmp_offset=0.0)
    for seed in (16, 17):
        dies = calmodel.Dies(20, seed, d, phys)
        st = calmodel.state(dies, "tt", 27.0)
        inl, dnl = calmodel.inl_dnl(calmodel.transfer(st.cell(np.full((20, d.cells), d.ref_tap)), st.bits()))
        wi = [sorted(np.abs(x))[-1] for x in inl]
        wd = [sorted(np.abs(x))[-1] for x in dnl]
        assert all(sorted(np.abs(x))[0] < w for x, w in zip(dnl, wd))
        got = model.untrimmed(s, n=20, seed=seed)
        assert np.allclose(got["inl"], wi, rtol=1e-12, atol=0) and np.allclose(got["dnl"], wd, rtol=1e-12, atol=0), \
            (seed, got["inl"][:3], wi[:3], got["dnl"][:3], wd[:3])


# ---- the Monte Carlo decks: the spec's count, per_deck to a deck --------------------------

_NETLIST: dict = {}


@holds(BENCH)
def mc_decks_draw_the_count_per_deck_at_a_time():
    """The Monte Carlo draws matrix.mc.count dies (the count the report prints, the mean
    mat_inl_model takes), per_deck at most to a deck: a count that is not a multiple of
    per_deck (its last deck the smaller) and one below per_deck. Each deck's die count is read
    from the deck's own title line."""
    need_kit()
    bench, _, _, _ = _mods()
    from blocks.matrix import netlist
    if "path" not in _NETLIST:
        _NETLIST["path"] = netlist.write(spec(), OUT / "sch" / f"{netlist.CELL}.spice")
    for count, per_deck in ((25, 10), (7, 10), (30, 10)):
        decks, _ = bench.plan_mc(spec(), _NETLIST["path"], OUT / "mc", count=count, per_deck=per_deck)
        sizes = [int(re.search(r"Monte Carlo: (\d+) dies", job[0]).group(1)) for job, _ in decks]
        want = [per_deck] * (count // per_deck) + ([count % per_deck] if count % per_deck else [])
        assert sizes == want and sum(sizes) == count, (count, per_deck, sizes)
