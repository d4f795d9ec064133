"""The main job: every spine row met, the report complete and stamped. (The unmet list
against its verdicts: tests/test_inventory.py::test_unmet_list_matches_the_main_job.)"""
import json

import pytest

from conftest import bad_spec_keeps_output, block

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
    # the deck sections the KLayout step ran, as its runner read them from the report
    assert "KLayout sky130A_mr.drc, deck sections run (read from its report): feol, beol, offgrid (" in text
    assert "extracted (rc) ports:" in text
    res = json.loads((signoff["report"].parent / "results.json").read_text())
    assert {v["id"] for v in res["verdicts"]} == set(spec.rows)


def test_post_layout_ran_the_spec_conditions(signoff, spec):
    assert list(block(signoff, "unary_cell").details["post"]) == spec.grid("post_layout")
    for (corner, temp), r in block(signoff, "unary_cell").details["post"].items():
        assert r["ran"]["lib"] == spec.lib(corner) and r["ran"]["temps"] == [temp]


def test_bad_spec_is_one_line_and_keeps_results(tmp_path, capsys):
    """A malformed spec stops the job with one line on stderr; earlier output stays."""
    from signoff import job
    bad_spec_keeps_output(job.main, [], tmp_path, capsys)


def test_missing_tool_is_one_line(monkeypatch, tmp_path, capsys):
    from signoff import job
    monkeypatch.setenv("PATH", str(tmp_path))          # no ngspice, magic, ... on PATH
    assert job.main(["--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("signoff: nokit:") and err.count("\n") == 0


def test_tile_from_the_gds_against_the_area_model(signoff, spec):
    """The row as drawn (its GDS, read by the ring check) against the area model the M1
    budget used: cell pitch within 1 %, outline and area per cell within 3 % (the GDS
    outline carries the implants, 0.125 um beyond the outer taps); the issue asks 10 %."""
    from dacmodel import area
    ring = block(signoff, "unary_cell").details["layout"]["ring"]
    u, n = spec.design["unit"], spec.cells()
    m = area.row_tile(u["w"], u["l"], n, u["count"], u["rows"])
    xs = sorted(w["bbox"][0] for w in ring["wells"])
    assert len(xs) == n
    for a, b in zip(xs, xs[1:]):
        assert b - a == pytest.approx(m["dims"]["pitch"], rel=0.01)
    x1, y1, x2, y2 = ring["bbox"]
    assert x2 - x1 == pytest.approx(m["dims"]["w"], rel=0.03) and y2 - y1 == pytest.approx(m["dims"]["h"], rel=0.03)
    assert (x2 - x1) * (y2 - y1) / n == pytest.approx(m["total"] / n, rel=0.03)
    text = signoff["report"].read_text()
    assert "| cell pitch, um |" in text and "| area per cell, um2 |" in text


def _first_cells(text: str) -> set:
    return {l.split("|")[1].strip() for l in text.splitlines() if l.startswith("| ") and not l.startswith("|---")}


def test_report_and_datasheet_keep_every_row_they_printed(signoff):
    """Every table row the report and the datasheet printed before the block interface
    (tests/cases/report_rows.yaml, taken from the main job at the commit it names) is still
    printed: the walk through one interface lost nothing."""
    import yaml
    from conftest import CASES
    before = yaml.safe_load((CASES / "report_rows.yaml").read_text())
    out = signoff["report"].parent
    for name, path in (("report", out / "report.md"), ("datasheet", out / "datasheet.md")):
        lost = [x for x in before[name] if x not in _first_cells(path.read_text())]
        assert not lost, (name, lost)


def test_a_lost_row_is_caught():
    """The comparison above fails when one row is gone."""
    text = "| row | v |\n|---|---|\n| inl | 1 |\n| dnl | 2 |\n"
    assert {"inl", "dnl"} <= _first_cells(text)
    assert "dnl" not in _first_cells(text.replace("| dnl | 2 |\n", ""))
