"""A broken design is a failing row with a one-line reason, never a traceback: the
main job still writes its report and results and returns rc 1 (tests/cases/broken_design.yaml)."""
import json

import pytest

from conftest import load_cases, need_kit, run_dir, spec_with


@pytest.mark.parametrize("case", load_cases("broken_design.yaml"), ids=lambda c: c["name"])
def test_broken_design_fails_rows_not_the_job(case):
    need_kit("ngspice", "magic", "netgen", "klayout")
    from signoff import job
    spec = spec_with(case.get("spec"), f"broken_{case['name']}")
    out = run_dir(f"broken_{case['name']}")
    res = job.run(out, jobs=2, spec_path=spec.path, conditions=case["conditions"],
                  faults=case.get("faults"), drop=case.get("drop"))
    assert res["rc"] == 1
    verdicts = {v["id"]: v for v in res["verdicts"]}
    report = (out / "report.md").read_text()
    results = json.loads((out / "results.json").read_text())   # strict JSON: no NaN
    assert {v["id"] for v in results["verdicts"]} == set(spec.rows)
    for rid, why in case["miss"].items():
        v = verdicts[rid]
        assert v["status"] == "miss", (rid, v)
        if why:
            assert v["reason"] and why in v["reason"], (rid, v["reason"])
            assert "\n" not in v["reason"]
            assert f"- {rid}: " in report and why in report
