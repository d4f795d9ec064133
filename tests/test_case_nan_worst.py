"""The handed-over case c-nan-worst: a reading that is not a number inside the trim path's
worst-value reductions.

The case (tests/fixtures/cases/c-nan-worst/, a byte copy of the shared one) holds nine
variants of the trim path bench's results for one condition, three cells of 16 codes each,
with the row 3 sigma and the verdict each must get. Each is run through the command the case
names: blocks.trim.bench.path_figures, then flow.gates.judge. Beyond the case: a NaN planted
in every cell, vector and code of a path result whose six rows are all met, in both forms a
reading takes (the string the case writes and a float NaN), and readings that are no number
at all or one short. Every one must leave each of the six rows not met, with a reason that
names the cell.
"""
from __future__ import annotations

import json
import math

import numpy as np
import pytest

from conftest import ROOT, need_kit, shared_case_is_copied
from blocks.trim import bench
from flow import gates, kit
from flow.figures import Figures, cond_key

CASE = "c-nan-worst"
FIXTURE = ROOT / "tests" / "fixtures" / "cases" / CASE
ROWS = bench.PATH_ROWS      # the case's five, and row 5's model check
VARIANTS = json.loads((FIXTURE / "case.json").read_text())["variants"]


def judge(spec, path: dict, corner: str, temp: float, sigma: float) -> dict:
    """The case's command: path_figures, then gates.judge; the verdicts by row."""
    F = Figures(spec)
    bench.path_figures(spec, {(corner, float(temp)): path}, str(kit.pdk_dir()), {cond_key(corner, temp): sigma}, F)
    return {v["id"]: v for v in gates.judge(spec, F.figs)}


def as_floats(path: dict) -> dict:
    """The same results with each "nan" string read as a float NaN (as a wrdata reader gives it)."""
    return {k: [float(x) for x in v] if isinstance(v, list) else v for k, v in path.items()}


def has_nan(path: dict) -> list[str]:
    return [k for k, v in path.items() if isinstance(v, list) and any(str(x).lower() == "nan" for x in v)]


def test_fixture_is_the_shared_case():
    shared_case_is_copied(CASE, ("case.json", "README.md"))


@pytest.mark.parametrize("form", ("as written", "as floats"))
@pytest.mark.parametrize("v", VARIANTS, ids=[v["name"] for v in VARIANTS])
def test_case_variant(spec, v, form):
    need_kit()
    path = v["path"] if form == "as written" else as_floats(v["path"])
    out = judge(spec, path, *v["condition"], v["sigma"])
    nan_in = has_nan(v["path"])
    for row, want in v["expect"].items():
        got = out[row]
        if want == "met":
            assert got["status"] == "met", (row, got)
            continue
        assert want == "not met", f"the case expects {want!r}"
        assert got["status"] != "met", (row, got)
        if nan_in:
            # the figure is NaN with a one-line reason naming the cell and the reading
            assert got["value"] != got["value"], (row, got)
            cells = sorted({k.lstrip("iabv") for k in nan_in})
            assert all(f"cell {c}'s" in got["reason"] for c in cells), got["reason"]
            assert "\n" not in got["reason"]


def test_case_hand_figures(spec):
    """The finite variants' figures are the README's hand arithmetic: 0.09 / 0.025 = 3.6,
    0.07 / 0.025 = 2.8 and the greatest window-top supply 1e-11 A. The case was written when
    row 5 was that supply; row 5 is now the p-well's own current (ib at the forward end), which
    the case sets to 0 A everywhere: row 5 reads 0 A, met as the case expects, and the case's
    1e-11 A is held where the supply is still reported (each cell's `supply`)."""
    need_kit()
    want = {"finite": ("trim_range", 3.6), "cell1_short_range": ("trim_range", 2.8), "leak_finite": ("pw_leak", 0.0)}
    for v in VARIANTS:
        if v["name"] in want:
            row, x = want[v["name"]]
            assert judge(spec, v["path"], *v["condition"], v["sigma"])[row]["value"] == pytest.approx(x, rel=1e-6)
    v = next(v for v in VARIANTS if v["name"] == "leak_finite")
    corner, temp = v["condition"]
    det = bench.path_figures(spec, {(corner, float(temp)): v["path"]}, str(kit.pdk_dir()),
                             {cond_key(corner, temp): v["sigma"]}, Figures(spec))
    assert [c["supply"] for c in det[cond_key(corner, temp)]["cells"]] == pytest.approx([1e-11] * 3, rel=1e-6)


# ---- beyond the case: every cell, vector and code ---------------------------------------------

CELLS = 3


def met_path(spec, corner: str, temp: float) -> tuple[dict, float]:
    """A path result whose six rows are all met at (corner, temp): each cell follows the
    model's own ratios (so every step and code is the model's), 0.2 % apart from cell to
    cell, 1e-11 A from the window-top tap, its p-well passing the junction model's current at
    each tap; and a sigma that leaves row 3 at twice its limit."""
    win = bench.cell_bench.window(spec)
    taps = np.asarray(bench.sizing.ladder(spec, win)["taps"])
    cm = bench.cell_model(spec, str(kit.pdk_dir()), corner, temp, taps)
    m = np.asarray(cm.ratio(taps))
    path = {"cells": CELLS, "taps": taps.tolist()}
    for k in range(CELLS):
        path[f"i{k}"] = (32e-6 * (1 + 0.002 * k) * m).tolist()
        path[f"ia{k}"] = [0.0] * (len(taps) - 1) + [1e-11]
        path[f"ib{k}"] = [cm.fet_leak(v) for v in taps]
        path[f"vb{k}"] = taps.tolist()
    reach = min(m.max() - 1.0, 1.0 - m.min())
    return path, reach / (2 * spec.rows["trim_range"].min)


CONDS = (("tt", 27.0), ("ff", 85.0))     # row 3 is judged at 27 C, row 5 at 85 C


@pytest.mark.parametrize("corner,temp", CONDS)
def test_the_planted_base_meets_every_row(spec, corner, temp):
    need_kit()
    path, sigma = met_path(spec, corner, temp)
    out = judge(spec, path, corner, temp, sigma)
    for row in ROWS:
        if spec.rows[row].temps and temp in spec.rows[row].temps:
            assert out[row]["status"] == "met", (row, out[row])


@pytest.mark.parametrize("nan", ("nan", float("nan")), ids=("string", "float"))
@pytest.mark.parametrize("corner,temp", CONDS)
def test_a_nan_anywhere_fails_every_row_by_name(spec, corner, temp, nan):
    need_kit()
    base, sigma = met_path(spec, corner, temp)
    codes = len(base["taps"])
    wanted = [r for r in ROWS if temp in spec.rows[r].temps]
    passed = []
    for name in ["taps"] + [f"{v}{k}" for k in range(CELLS) for v in ("i", "ia", "ib", "vb")]:
        for j in range(codes):
            path = {k: (list(v) if isinstance(v, list) else v) for k, v in base.items()}
            path[name][j] = nan
            out = judge(spec, path, corner, temp, sigma)
            for row in wanted:
                got = out[row]
                cell = name.lstrip("iabv")
                if got["status"] == "met" or got["value"] == got["value"] or \
                        (name != "taps" and f"cell {cell}'s" not in (got["reason"] or "")):
                    passed.append((name, j, row, got["status"], got["value"], got["reason"]))
    assert not passed, f"{len(passed)} planted NaNs were not failed by name, first: {passed[:3]}"


@pytest.mark.parametrize("bad", ("garbled", "short", "missing"))
def test_a_reading_that_is_no_number_or_short_fails_in_one_line(spec, bad):
    need_kit()
    base, sigma = met_path(spec, "tt", 27.0)
    path = dict(base)
    if bad == "garbled":
        path["i1"] = list(path["i1"])
        path["i1"][5] = "3.1e-05x"
    elif bad == "short":
        path["ia2"] = path["ia2"][:-1]
    else:
        del path["vb0"]
    out = judge(spec, path, "tt", 27.0, sigma)
    for row in ("trim_step_min", "trim_step_max", "model_code_err", "trim_range"):
        got = out[row]
        assert got["status"] == "miss" and math.isnan(got["value"]), (row, got)
        assert "\n" not in got["reason"] and "cell" in got["reason"], got["reason"]


def test_sections_survive_a_planted_nan(spec):
    """The report's tables print a NaN (never a traceback) when a reading is not a number."""
    need_kit()
    base, sigma = met_path(spec, "tt", 27.0)
    base["i1"] = list(base["i1"])
    base["i1"][0] = float("nan")
    F = Figures(spec)
    det = bench.path_figures(spec, {("tt", 27.0): base}, str(kit.pdk_dir()), {"tt 27C": sigma}, F)
    win = bench.cell_bench.window(spec)
    res = {"details": {"sizing": bench.sizing.ladder(spec, win), "window": win, "path": det}}
    text = "\n".join(body for _, body in bench.sections(spec, res, F.figs))
    assert "nan" in text
