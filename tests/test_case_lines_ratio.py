"""The handed-over case c-lines-ratio, benched independently of the project's own refbias bench.

The calibration only cares about the ratio of the two gate lines as the cells see it: the
current a unary cell draws from VBU against the current the bit-8 element draws from VBB.
That ratio carries the pfet copies' mismatch and the replicas' (64 unary units, 8 binary
units). The case (tests/fixtures/cases/c-lines-ratio/README.md, a byte copy of the shared
one) measures it with two decks, and so does this file, written here and not taken from
blocks/refbias/bench.py or any template under blocks/*/benches/:

1. mismatch section tt_mm, 27 C, `.option seed=S`: 30 instances of the rendered
   dactrim_refbias, each on its own ideal 16 uA sink, PREF on the reference tap; the op
   point's VBU, VBB and VCAS of each;
2. nominal section tt, 27 C: for each instance a nominal dactrim_unary_cell (gate VBU_i,
   cascode VCAS_i) and a nominal dactrim_binary_bit8 (gate VBB_i, cascode VCAS_i), every
   p-well on PREF, steered to an output held at 1.2 V by a source whose current is read;
   the same pair on one nominal dactrim_refbias is the reference.
   ratio_i = (I_cell_i / 16) / (I_bit8_i / 8) / (the reference's same ratio).

Three fixed seeds (not the project's own refbias seed, so this is another draw), 30
instances each, 90 ratios pooled. The design under test is the product's rendered matrix
netlist (it holds dactrim_refbias, dactrim_unary_cell and dactrim_binary_bit8); the ideal
sources are this bench's. Kit conditions follow "Measured facts: SKY130 and the installed
tools": `.option seed=N` repeats its draw, one thread per ngspice run, currents read on a
series voltage source.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import block, need_kit, run_dir, shared_case_is_copied
from flow import kit, ngspice

CASE = "c-lines-ratio"

SEEDS = (101, 102, 103)   # fixed; none is the project's refbias seed (spec refbias.mc.seed)
COUNT = 30                # instances per seed, as the case runs them
TEMP = 27.0
VDD = 1.8                 # the case's supply, deep n-well bias and steering high level
VOUT = 1.2                # the case's output voltage, on both sides of each element
UNITS_CELL = 16           # I_LSB units of one unary cell
UNITS_BIT8 = 8            # I_LSB units of the bit-8 element
WORKERS = 2               # ngspice runs at once (each one thread)


class BenchFailure(AssertionError):
    """A deck failed, wrote nothing readable, or gave a value that is not a number."""


# ---- the reduction ------------------------------------------------------------------------------

def line_ratios(cell, bit8, cell_ref: float, bit8_ref: float) -> np.ndarray:
    """Each instance's per-unit current ratio (cell over bit-8) relative to the reference's."""
    cell, bit8 = np.asarray(cell, dtype=float), np.asarray(bit8, dtype=float)
    ref = (cell_ref / UNITS_CELL) / (bit8_ref / UNITS_BIT8)
    return (cell / UNITS_CELL) / (bit8 / UNITS_BIT8) / ref


def spread(ratios) -> tuple[float, float]:
    """(sigma of ratio - 1 with ddof=1, worst |ratio - 1|). A NaN or too few ratios raises:
    numpy would carry a NaN through max() and std() to a figure no limit can catch."""
    x = np.asarray(ratios, dtype=float) - 1.0
    if x.ndim != 1 or len(x) < 2:
        raise BenchFailure(f"need at least two ratios, got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise BenchFailure(f"{int(np.sum(~np.isfinite(x)))} of {len(x)} ratios are not finite numbers")
    return float(np.std(x, ddof=1)), float(np.max(np.abs(x)))


# ---- the decks ----------------------------------------------------------------------------------

DESIGN = "design.spice"    # the product's rendered matrix netlist, written into each run folder
CONTROL = """.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
option numdgt=15
wrdata out.txt {vectors}
.endc
.end
"""


def lines_deck(lib: str, seed: int, iref: float, vref: float) -> tuple[str, list[str]]:
    """Deck 1: COUNT mismatch instances of dactrim_refbias, each on its own current sink."""
    rows = [f"* {CASE} deck 1: {COUNT} x dactrim_refbias, tt_mm, {TEMP:g} C, seed {seed}",
            f'.lib "{lib}" tt_mm', f'.include "{DESIGN}"', f".temp {TEMP:g}",
            f".option seed={seed}", ".option seedinfo",
            f"VDD VDD 0 {VDD}", f"VDNW VDNW 0 {VDD}", f"VPREF PREF 0 {vref:.15e}"]
    vecs = []
    for i in range(COUNT):
        rows += [f"IREF{i} IREF{i} 0 {iref:.6e}",
                 f"X{i} IREF{i} VBU{i} VBB{i} VCAS{i} PREF VDD 0 VDNW 0 dactrim_refbias"]
        vecs += [f"v(VBU{i})", f"v(VBB{i})", f"v(VCAS{i})"]
    return "\n".join(rows) + "\n" + CONTROL.format(vectors=" ".join(vecs)), vecs


def cells_deck(lib: str, lines: dict, iref: float, vref: float) -> tuple[str, list[str]]:
    """Deck 2: a nominal unary cell and bit-8 element on each instance's lines, and the same
    pair on one nominal dactrim_refbias (the reference); both steered to OUTP, read there."""
    rows = [f"* {CASE} deck 2: nominal cell and bit-8 element on {COUNT} drawn line sets, tt, {TEMP:g} C",
            f'.lib "{lib}" tt', f'.include "{DESIGN}"', f".temp {TEMP:g}",
            f"VDD VDD 0 {VDD}", f"VDNW VDNW 0 {VDD}", f"VPREF PREF 0 {vref:.15e}",
            f"VSWP SWP 0 {VDD}", "VSWN SWN 0 0", f"VON OUTN 0 {VOUT}",
            f"IREFR IREFR 0 {iref:.6e}",
            "XREF IREFR VBUR VBBR VCASR PREF VDD 0 VDNW 0 dactrim_refbias",
            "XCR OCR OUTN SWP SWN VBUR VCASR PREF 0 VDNW 0 dactrim_unary_cell", f"VOCR OCR 0 {VOUT}",
            "XBR OBR OUTN SWP SWN VBBR VCASR PREF 0 VDNW 0 dactrim_binary_bit8", f"VOBR OBR 0 {VOUT}"]
    vecs = ["i(VOCR)", "i(VOBR)"]
    for i in range(COUNT):
        rows += [f"VBU{i} VBU{i} 0 {lines['vbu'][i]:.15e}", f"VBB{i} VBB{i} 0 {lines['vbb'][i]:.15e}",
                 f"VCAS{i} VCAS{i} 0 {lines['vcas'][i]:.15e}",
                 f"XC{i} OC{i} OUTN SWP SWN VBU{i} VCAS{i} PREF 0 VDNW 0 dactrim_unary_cell", f"VOC{i} OC{i} 0 {VOUT}",
                 f"XB{i} OB{i} OUTN SWP SWN VBB{i} VCAS{i} PREF 0 VDNW 0 dactrim_binary_bit8", f"VOB{i} OB{i} 0 {VOUT}"]
        vecs += [f"i(VOC{i})", f"i(VOB{i})"]
    return "\n".join(rows) + "\n" + CONTROL.format(vectors=" ".join(vecs)), vecs


def run_decks(jobs: list[tuple[str, str, object, list[str], str, int | None]], design: str) -> list[dict]:
    """Run (what, deck, folder, vectors, section, seed) jobs, WORKERS at a time; return each
    deck's {vector: value}. A failed deck, a missing or unparsed vector, a value that is not
    finite, or a run that did not use the section, temperature, seed or thread count asked
    for raises BenchFailure naming the deck and its folder."""
    for _, _, d, _, _, _ in jobs:
        d.mkdir(parents=True, exist_ok=True)
        (d / DESIGN).write_text(design)
    results = ngspice.run_many([(deck, d, "deck") for _, deck, d, _, _, _ in jobs], WORKERS)
    out = []
    for (what, _, d, vecs, section, seed), res in zip(jobs, results):
        if "error" in res:
            raise BenchFailure(f"{CASE} {what}: {res['error']} (run folder {d})")
        ran = res["ran"]
        want = {"lib": section, "temps": [TEMP], "num_threads": 1}
        got = {k: ran.get(k) for k in want}
        if got != want:
            raise BenchFailure(f"{CASE} {what}: ran {got}, asked {want} (run folder {d})")
        if seed is not None and ran.get("seed") != seed:
            raise BenchFailure(f"{CASE} {what}: ngspice reports seed {ran.get('seed')}, the deck fixes {seed} ({d})")
        path = d / "out.txt"
        try:
            table = ngspice.read_wrdata(path)
        except (OSError, ValueError, IndexError) as e:
            raise BenchFailure(f"{CASE} {what}: no readable {path}: {e}") from e
        vals = {}
        for v in vecs:
            col = table.get(v)
            if col is None or len(col) != 1:
                raise BenchFailure(f"{CASE} {what}: {path} holds no single value of {v}")
            if not math.isfinite(float(col[0])):
                raise BenchFailure(f"{CASE} {what}: {v} = {col[0]} in {path}")
            vals[v] = float(col[0])
        out.append(vals)
    return out


def lines_bench(spec) -> dict:
    """Both decks at every seed; per seed the 30 ratios and their (sigma, worst), then the
    pooled sigma and worst of all 90."""
    from blocks.matrix import netlist as mn
    from blocks.unary_cell import bench as cell_bench

    lib = str(kit.spice_lib())
    design = mn.matrix_netlist(spec)
    iref = float(spec.raw["refbias"]["iref"]["value"])
    vref = float(cell_bench.window(spec)["vref"])
    i_unit = iref / int(spec.raw["refbias"]["units"]["ref"])    # I_LSB: the diode's unit current
    if int(spec.raw["refbias"]["mc"]["seed"]) in SEEDS:
        raise BenchFailure(f"{CASE}: the bench's seeds {SEEDS} must differ from the project's refbias seed")
    top = run_dir("case_lines_ratio")

    jobs = []
    for s in SEEDS:
        deck, vecs = lines_deck(lib, s, iref, vref)
        jobs.append((f"deck 1 (seed {s})", deck, top / f"lines_s{s}", vecs, "tt_mm", s))
    lines = {}
    for s, vals in zip(SEEDS, run_decks(jobs, design)):
        got = {k: np.array([vals[f"v({k.upper()}{i})"] for i in range(COUNT)]) for k in ("vbu", "vbb", "vcas")}
        for k, x in got.items():
            if not np.all((x > 0.0) & (x < VDD)):
                raise BenchFailure(f"{CASE} deck 1 (seed {s}): {k} outside the rails: {x.min():.4g} .. {x.max():.4g} V")
            if not np.ptp(x) > 0.0:     # every instance the same: no mismatch was drawn
                raise BenchFailure(f"{CASE} deck 1 (seed {s}): {k} is the same on all {COUNT} instances")
        lines[s] = got

    jobs = []
    for s in SEEDS:
        deck, vecs = cells_deck(lib, lines[s], iref, vref)
        jobs.append((f"deck 2 (lines of seed {s})", deck, top / f"cells_s{s}", vecs, "tt", None))
    out = {"seeds": {}, "i_unit": i_unit}
    for s, vals in zip(SEEDS, run_decks(jobs, design)):
        # the source holds OUTP and delivers the element's current: it reads negative
        cell = -np.array([vals[f"i(VOC{i})"] for i in range(COUNT)])
        bit8 = -np.array([vals[f"i(VOB{i})"] for i in range(COUNT)])
        cell_ref, bit8_ref = -vals["i(VOCR)"], -vals["i(VOBR)"]
        for name, x, units in (("cell", np.append(cell, cell_ref), UNITS_CELL),
                               ("bit-8", np.append(bit8, bit8_ref), UNITS_BIT8)):
            # a false operating point or an element switched off would still give a ratio
            if not np.all(np.abs(x / (units * i_unit) - 1.0) < 0.25):
                raise BenchFailure(f"{CASE} deck 2 (seed {s}): {name} currents {x.min():.4g} .. {x.max():.4g} A, "
                                   f"not within 25 % of {units * i_unit:.4g} A")
        ratios = line_ratios(cell, bit8, cell_ref, bit8_ref)
        sigma, worst = spread(ratios)
        out["seeds"][s] = {"ratios": ratios, "sigma": sigma, "worst": worst,
                           "reference": (cell_ref / UNITS_CELL) / (bit8_ref / UNITS_BIT8) / i_unit}
    pooled = np.concatenate([out["seeds"][s]["ratios"] for s in SEEDS])
    out["sigma"], out["worst"] = spread(pooled)
    out["count"] = len(pooled)
    return out


@pytest.fixture(scope="module")
def bench(spec):
    """The case's bench, run once for the module. A failure is kept and reported by every
    test that reads it (pytest.fail), so it shows as a failed test with its reason."""
    need_kit("ngspice")
    try:
        return lines_bench(spec)
    except BenchFailure as e:
        return {"error": str(e)}


def measured(bench) -> dict:
    if "error" in bench:
        pytest.fail(bench["error"], pytrace=False)
    return bench


# ---- the tests ----------------------------------------------------------------------------------

def test_fixture_is_the_shared_case():
    shared_case_is_copied(CASE)


def test_independent_bench_reproduces_the_case(bench):
    """The case reports a pooled sigma of 1.19 % (1.19 / 0.99 / 1.36 % over its seeds) and a
    worst |ratio - 1| of 2.6 .. 2.8 % per seed; the parts' root sum of squares is 1.23 %. A
    bench that saw only the pfet copies would give about 0.5 %: below the band. Run when
    written (seeds 101 / 102 / 103): sigma 1.19 / 1.12 / 1.09 %, worst 2.60 / 2.78 / 1.86 %,
    pooled sigma 1.12 %; seed 101 gave the case's first seed's figures to its digits."""
    b = measured(bench)
    assert b["count"] == COUNT * len(SEEDS)
    per_seed = {s: (round(100 * r["sigma"], 3), round(100 * r["worst"], 3)) for s, r in b["seeds"].items()}
    assert 0.009 <= b["sigma"] <= 0.016, f"pooled sigma {100 * b['sigma']:.3f} % (seed: sigma %, worst %: {per_seed})"
    for s, r in b["seeds"].items():
        assert 0.015 <= r["worst"] <= 0.045, f"seed {s}: worst |ratio - 1| {100 * r['worst']:.3f} % ({per_seed})"


def test_product_figure_against_the_independent_bench(signoff, bench):
    """The main job's refbias Monte Carlo (30 instances, its own seed) against this bench's
    pooled 90: its lines' ratio sigma inside the 99.7 % chi-square band of a 30-sample sigma
    (0.62 .. 1.41: a factor of 2 fails, and so does reporting the copies' 0.5 % as the ratio,
    0.42); its worst within the expected reach of the largest |z| of 30 normal draws
    (1.5 .. 3.6 sigma); the pfet copies' sigma alone the smaller part (below 0.62), so the two
    figures cannot have been swapped."""
    b = measured(bench)
    mc = block(signoff, "refbias").details["details"]["mc"]["tt 27C"]
    for k in ("sigma_ratio", "worst_ratio", "sigma_copies", "count"):
        assert k in mc, f"the refbias Monte Carlo reports no {k} (keys: {sorted(mc)})"
        assert isinstance(mc[k], (int, float)) and math.isfinite(mc[k]), f"{k} = {mc[k]!r}"
    assert mc["count"] == COUNT
    ref = b["sigma"]
    assert 0.62 <= mc["sigma_ratio"] / ref <= 1.41, \
        f"product sigma_ratio {100 * mc['sigma_ratio']:.3f} % against the bench's {100 * ref:.3f} %"
    assert 1.5 <= mc["worst_ratio"] / ref <= 3.6, \
        f"product worst_ratio {100 * mc['worst_ratio']:.3f} % against the bench's sigma {100 * ref:.3f} %"
    assert mc["sigma_copies"] / ref < 0.62, \
        f"product sigma_copies {100 * mc['sigma_copies']:.3f} % against the bench's {100 * ref:.3f} %"


def test_reduction_takes_the_farthest_ratio_on_either_side():
    """The worst is the largest |ratio - 1| whichever side of 1 it lies: the same values
    mirrored about 1 give the same worst, so neither max(ratio - 1) nor min(ratio - 1) passes
    both; sigma is the sample one (ddof=1), a NaN raises, and the ratio is relative to the
    reference's."""
    below = [1.01, 0.97, 1.0, 1.02, 0.995]      # farthest below 1
    above = [2.0 - x for x in below]            # farthest above 1
    mean = sum(below) / len(below)
    want_sigma = math.sqrt(sum((x - mean) ** 2 for x in below) / (len(below) - 1))
    for r in (below, above):
        sigma, worst = spread(r)
        assert worst == pytest.approx(0.03, abs=1e-12)
        assert sigma == pytest.approx(want_sigma, rel=1e-12)
    with pytest.raises(BenchFailure, match="not finite"):
        spread([1.0, float("nan"), 1.01])
    with pytest.raises(BenchFailure):
        spread([1.0])
    # per-unit currents (cell 16 units, bit-8 8 units), then relative to the reference's ratio
    r = line_ratios([32.0, 33.0], [16.0, 16.0], 32.0 * 1.01, 16.0)
    assert r == pytest.approx([1 / 1.01, 33.0 / 32.0 / 1.01], rel=1e-12)
    assert line_ratios([32.0], [16.5], 32.0, 16.0) == pytest.approx([16.0 / 16.5], rel=1e-12)
