"""The main job: every spine row met, the report complete and stamped, the unmet
list consistent with what was measured."""
import json

from conftest import bad_spec_keeps_output
from flow import gates

SECTIONS = ["## Figures against the spec", "## Window as realised", "## Trim curves at the taps",
            "## Trim sweep point by point against the model", "## Leakage at the window's forward end",
            "## Monte Carlo", "## numpy model (M1) against ngspice",
            "## Post-layout (RC extraction) against the schematic", "## Tile", "## Layout sign-off",
            "## Wall time per step"]


def test_every_spine_row_met(signoff):
    missed = [v for v in signoff["verdicts"] if v["kind"] == "spine" and v["status"] != "met"]
    assert signoff["rc"] == 0 and not missed, missed


def test_report_lists_every_figure(signoff, spec):
    text = signoff["report"].read_text()
    for s in SECTIONS:
        assert s in text, s
    assert "Generated from results at commit `" in text
    assert "Peak resident memory (MB): job (Python)" in text
    for rid in spec.rows:
        assert f"| {rid} |" in text, rid
    for step in ("DRC Magic drc(full)", "DRC KLayout sky130A_mr", "LVS (Magic extract + Netgen)",
                 "isolated p-well ring check", "RC extraction", "post-layout DC bench (RC)"):
        assert f"| {step} |" in text, step
    # post-layout (RC) trim curves at typical and both extreme corners, and the body
    # current at the forward end from the extracted netlist at 85 C
    for corner in ("tt", "ss", "ff"):
        assert f"| {corner} 27C post |" in text and f"| {corner} 85C post |" in text, corner
    assert "ring check (geometry and connectivity): 0 violations" in text
    assert "extracted (rc) ports:" in text
    res = json.loads((signoff["report"].parent / "results.json").read_text())
    assert {v["id"] for v in res["verdicts"]} == set(spec.rows)


def test_post_layout_ran_the_spec_conditions(signoff, spec):
    assert list(signoff["post"]) == spec.grid("post_layout")
    for (corner, temp), r in signoff["post"].items():
        assert r["ran"]["lib"] == spec.lib(corner) and r["ran"]["temps"] == [temp]


def test_unmet_list_matches_measurements(signoff, spec):
    problems = gates.unmet_problems(spec, signoff["verdicts"], gates.load_unmet())
    assert not problems, problems


def test_bad_spec_is_one_line_and_keeps_results(tmp_path, capsys):
    """A malformed spec stops the job with one line on stderr; earlier output stays."""
    from blocks.unary_cell import signoff as job
    bad_spec_keeps_output(job.main, [], tmp_path, capsys)


def test_missing_tool_is_one_line(monkeypatch, tmp_path, capsys):
    from blocks.unary_cell import signoff as job
    monkeypatch.setenv("PATH", str(tmp_path))          # no ngspice, magic, ... on PATH
    assert job.main(["--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("signoff: nokit:") and err.count("\n") == 0
