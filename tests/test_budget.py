"""The M1 budget (make model; also a step of make signoff, without the candidate search):
every model row met, the report complete and stamped, and bad input a one-line error that
keeps what was written. Uses the main job's run (the spec's die count)."""
import json
import re

import pytest

from conftest import bad_spec_keeps_output, block, spec_with
from flow import spec as speclib
from dacmodel import budget

SECTIONS = ["## Figures against the spec", "## Verdict on the premise", "## Chosen sizes",
            "## How the window is realised", "## Linearity, yield and window per corner and temperature",
            "## Distributions (tt 27 C)", "## Error budget (tt; each source on top of the trimmed unary mismatch)",
            "## The search the FSM runs", "## Hand analysis against the model (tt 27 C)",
            "## Untrimmed design at intrinsic accuracy", "## Area",
            "## Specification: the user's table and the frozen one", "## Model against the ngspice characterisation",
            "## Benchmark", "## Wall time per step"]


@pytest.fixture(scope="module")
def job(signoff):
    m1 = block(signoff, "m1_budget")
    assert m1.error is None, m1.error
    return m1.details


def test_main_job_carries_the_model_rows(signoff, spec):
    got = {v["id"]: v["status"] for v in signoff["verdicts"]}
    assert all(got[r.id] == "met" for r in spec.rows.values() if r.kind == "model"), got
    assert "## M1 budget (numpy model)" in signoff["report"].read_text()


def test_every_model_row_met(job, spec):
    got = {v["id"]: v for v in job["verdicts"]}
    assert set(got) == {r.id for r in spec.rows.values() if r.bench == "model"}
    missed = [v for v in job["verdicts"] if v["kind"] == "model" and v["status"] != "met"]
    assert not missed, missed


def test_report_is_complete_and_stamped(job, spec):
    text = job["report"].read_text()
    for s in SECTIONS:
        assert s in text, s
    assert "Generated from results at commit `" in text
    for r in spec.raw["rows"]:
        if r["kind"] == "binding":
            assert f"| {r['id']} |" in text
    for rid, row in spec.rows.items():
        if row.bench == "model":
            assert f"| {rid} |" in text, rid
    assert "Peak resident memory (MB)" in text
    res = json.loads((job["report"].parent / "results.json").read_text())
    assert res["commit"] and set(res["yield"]) == {f"{c} {t}C" for c in ("tt", "ss", "ff") for t in (-40, 27, 85)}


def test_every_corner_and_temperature_ran(job, spec):
    assert set(job["eval"]) == {(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 85.0)}
    for e in job["eval"].values():
        assert e["inl"].shape == (spec.raw["dac"]["dies"]["count"],)


def test_the_chosen_design_beats_its_neighbours_on_area_not_on_yield(job, spec):
    """The choice is the least area that meets the yield: the next smaller unary size in
    the search grid misses it (with this die count, at its best window)."""
    from dataclasses import replace
    from flow import kit
    from dacmodel import calmodel as cm
    phys = cm.Physics(str(kit.pdk_dir()))
    d = job["design"]
    grid = sorted(spec.raw["dac"]["search_grid"]["unary"])
    smaller = [u for u in grid if u < d.unary[0]][-1]
    best = 0.0
    for vt in spec.raw["dac"]["search_grid"]["vtop"]:
        ev = budget.evaluate(phys, budget.centred(phys, replace(d, unary=(smaller, smaller), vtop=vt)),
                             2000, 6, ["tt", "ff"], (-40.0,))
        best = max(best, budget.worst(ev)["yield"])
    assert best < float(spec.raw["dac"]["yield"]), (smaller, best)


def test_area_and_premise_are_stated(job):
    text = job["report"].read_text()
    a = job["area"]
    assert a["trimmed_shared"]["total"] < a["trimmed_own"]["total"]
    word = "The premise holds at 8 bits." if a["ratio"] < 1 else "**The premise fails at 8 bits**"
    assert word in text
    assert f"ratio **{job['ten_bit']['area']['ratio']:.2f}**" in text
    for key, label in budget.RATIO_ROWS:   # the four ratios at 8 and 10 bits
        line = next(l for l in text.splitlines() if l.startswith(f"| {label} |"))
        assert f"**{a['ratios'][key]:.2f}** | **{job['ten_bit']['area']['ratios'][key]:.2f}**" in line, line
    assert "Lever table" in text and "| binary and references |" in text


# The README's verdict (the paragraph from "**M1 verdict") quotes the four ratios in a table.
README_RATIOS = (("matrix + trim", "matrix_trim"), ("+ code storage", "with_storage"),
                 ("whole calibrated subsystem", "subsystem"), ("dense trimmed tile", "dense"))


def readme_ratios(text: str) -> dict:
    """{key: (8-bit, 10-bit) as written} from the README's verdict table; a missing row or
    paragraph is a one-line AssertionError."""
    assert "**M1 verdict" in text, "README: no '**M1 verdict' paragraph"
    para = text[text.index("**M1 verdict"):]
    para = para[:para.index("\n## ")] if "\n## " in para else para
    out = {}
    for label, key in README_RATIOS:
        m = re.search(rf"^\| {re.escape(label)}[^|]*\| \*{{0,2}}([\d.]+)\*{{0,2}} \| \*{{0,2}}([\d.]+)\*{{0,2}} \|",
                      para, re.M)
        assert m, f"README verdict: no row '{label}'"
        out[key] = (m.group(1), m.group(2))
    out["fails_at_8"] = "fails at 8 bits" in para
    return out


@pytest.fixture(scope="module")
def area_verdict(spec):
    from conftest import need_kit
    need_kit()
    return budget.area_verdict(spec)


def test_readme_quotes_what_the_budget_computes(area_verdict):
    """README.md's verdict quotes the four area ratios at 8 and 10 bits as budget.area_verdict
    computes them (2 decimals), and says the premise fails at 8 bits exactly when row 6's
    ratio is 1 or more; one ratio 0.01 off is caught."""
    from conftest import ROOT
    text = (ROOT / "README.md").read_text()
    got = readme_ratios(text)
    want = {k: (f"{area_verdict['area']['ratios'][k]:.2f}", f"{area_verdict['ten_bit']['area']['ratios'][k]:.2f}")
            for _, k in README_RATIOS}
    assert {k: got[k] for k in want} == want
    assert got["fails_at_8"] == (area_verdict["area"]["ratio"] >= 1.0)
    line = next(l for l in text.splitlines() if l.startswith("| whole calibrated subsystem"))
    v = want["subsystem"][0]
    doctored = readme_ratios(text.replace(line, line.replace(f" {v} ", f" {float(v) + 0.01:.2f} ", 1)))
    assert doctored["subsystem"] != want["subsystem"]


def test_bad_spec_is_one_line_and_keeps_results(tmp_path, capsys):
    bad_spec_keeps_output(budget.main, ["--no-search"], tmp_path, capsys)


def test_unknown_spacing_in_the_dac_section_is_one_line():
    with pytest.raises(speclib.SpecError, match="dac.window.spacing"):
        spec_with({"dac": {"window": {"spacing": "nokit_spacing"}}}, "dac_bad_spacing")


def test_a_wrong_decision_moves_a_code_by_one_tap(job):
    """The search the FSM runs: comparator errors move some codes, never by more than one
    tap, and SAR decides in 4 steps a cell where the walk may take 15."""
    sb = job["search_behaviour"]
    assert 0.0 < sb["sar"]["moved"] < 0.5 and sb["sar"]["max_move"] == 1
    assert sb["sar"]["decisions"] == 60 and sb["walk"]["decisions"] == 15 * 15


def test_datasheet_prints_the_users_figure_beside_the_frozen_one(signoff, spec):
    text = (signoff["report"].parent / "datasheet.md").read_text()
    assert "Generated from the spec and the main job's results at commit `" in text
    for r in spec.raw["rows"]:
        if r["kind"] == "binding":
            line = next(l for l in text.splitlines() if l.startswith(f"| {r['id']} |"))
            side = "max" if "max" in r else "min"
            assert f"| {side} {r['user']:g} {r['unit']} |" in line and r["freeze"] in line, line
    assert "| cmp_target |" in text and "| m1_yield |" in text


@pytest.mark.parametrize("name,over,missed", [
    # a window a sixth as wide: cells fall outside it
    ("window_too_narrow", {"dac": {"window": {"vtop": 0.011}}}, {"m1_yield", "m1_window_yield", "m1_trim_ratio"}),
    # a comparator at 5x the user's ceiling: codes wander, INL with them
    ("comparator_noisy", {"dac": {"comparator": {"noise_lsb": 0.4, "offset_lsb": 0.0}}}, {"m1_yield"}),
])
def test_broken_design_fails_named_rows_with_the_report_written(name, over, missed, tmp_path, capsys):
    from conftest import need_kit
    need_kit()
    sp = spec_with(over, f"model_{name}")
    out = tmp_path / "out"
    assert budget.main(["--spec", str(sp.path), "--out", str(out), "--dies", "1000", "--no-search"]) == 1
    res = json.loads((out / "results.json").read_text())
    status = {v["id"]: v["status"] for v in res["verdicts"]}
    assert {k for k, v in status.items() if v == "miss"} >= missed, status
    assert (out / "report.md").read_text().startswith("# twinwell-dactrim M1")
    err = capsys.readouterr().err
    assert all(f"model: {m} miss" in err for m in missed)


def test_main_job_turns_a_model_that_cannot_run_into_failing_rows(tmp_path):
    """A unit size the characterisation has no row for: the main job's M1 step fails every
    model row with a one-line reason instead of ending in a traceback."""
    from conftest import need_kit
    from blocks.m1_budget import block as m1_block
    from flow import gates, kit, report
    from flow.blockapi import Context
    need_kit()
    sp = spec_with({"dac": {"unary": [0.9, 0.9]}, "design": {"unit": {"w": 0.9, "l": 0.9}}},
                   "model_uncharacterised")
    m1 = m1_block.run(Context(spec=sp, out=tmp_path, jobs=1, steps=report.Steps(), kit_dir=str(kit.pdk_dir())))
    assert "make char" in m1.error and "\n" not in m1.error
    verdicts = {v["id"]: v for v in gates.judge(sp, m1.figures)}
    for r in sp.rows.values():
        if r.bench == "model":
            assert verdicts[r.id]["status"] == "miss" and "W=0.9" in verdicts[r.id]["reason"], r.id
