"""A broken design is a failing row with a one-line reason, never a traceback: the
main job still writes its report and results and returns rc 1 (tests/cases/broken_design.yaml).
The breakage is the test's, applied to copies (tests/plants): a patch of the layout generator,
or lines left out of the decks one schematic bench of the unary cell renders."""
import json

import pytest

import plants
from conftest import load_cases, need_kit, run_dir, spec_with


def decks_of(bench: str):
    """Where a unary cell schematic bench's decks run in the main job: <job>/unary_cell/<bench>/
    <condition>/<bench>.cir (blocks/unary_cell/block.py, bench.run_dc/run_mc); the post-layout
    DC bench's (unary_cell/post/...) and every other block's are not these."""
    return lambda d, name: name == bench and d.parent.name == bench and d.parent.parent.name == "unary_cell"


@pytest.mark.parametrize("case", load_cases("broken_design.yaml"), ids=lambda c: c["name"])
def test_broken_design_fails_rows_not_the_job(case, monkeypatch):
    need_kit("ngspice", "magic", "netgen", "klayout")
    from signoff import job
    spec = spec_with(case.get("spec"), f"broken_{case['name']}")
    out = run_dir(f"broken_{case['name']}")
    if "patch" in case:
        # every block module imported first, so the patch re-points the layout module they hold
        # and the monkeypatch restores them (one imported under the patch would keep the copy)
        job.blocks(spec)
        mods = plants.load(case["patch"]["name"], run_dir(f"broken_{case['name']}_patch"), monkeypatch,
                           **case["patch"].get("subs", {}))
        assert mods, f"{case['patch']['name']}.patch loaded no module"
    hits = {b: plants.on_decks(monkeypatch, lambda deck, lines=tuple(lines): plants.drop_lines(deck, lines),
                               where=decks_of(b))
            for b, lines in (case.get("drop") or {}).items()}
    res = job.run(out, jobs=2, spec_path=spec.path, conditions=case["conditions"])
    for b, hit in hits.items():     # a damage that reached no deck planted nothing
        assert hit, f"the {b} bench's decks were never damaged"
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
