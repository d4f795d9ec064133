"""The inventory of the brief (spec/inventory.yaml) against mission.md's lists, its proofs,
and the unmet list derived from it (spec/unmet.yaml): planted inventories, lists and
verdicts each fail, and the committed list is the derived one (run last, so the proofs that
name tests are judged on this session's outcomes)."""
import copy
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT, TBUILD, cannot_run, load_cases
from flow import gates, inventory

FIXTURE = ROOT / "tests" / "fixtures" / "mission.md"


def mission():
    return inventory.mission_items(FIXTURE.read_text(), FIXTURE)


def _judge(spec, figs: dict) -> list[dict]:
    return gates.judge(spec, {rid: {"values": {"tt 27C": v}} for rid, v in figs.items()})


def _all_met(spec, **over) -> list[dict]:
    """Every row met at its limit, some rows given their own figure (None: unmeasured)."""
    figs = {r.id: (r.max if r.max is not None else r.min) for r in spec.rows.values()}
    figs.update(over)
    return _judge(spec, {k: v for k, v in figs.items() if v is not None})


# ---- the mission --------------------------------------------------------------------------------
def test_mission_fixture_is_the_shared_mission():
    shared = ROOT.parent / "shared" / "mission.md"
    if not shared.exists():
        cannot_run(f"no {shared} beside the repository")
    assert FIXTURE.read_bytes() == shared.read_bytes(), "tests/fixtures/mission.md differs from shared/mission.md: copy it"


def test_mission_lists_are_found_at_their_size():
    got = mission()
    assert {k: len(v) for k, v in got.items()} == inventory.MISSION_LISTS
    assert got["binding"][0] == "|INL| <= 0.5 LSB after calibration"
    assert got["stretch"] == ["static SFDR from a coherent FFT", "full-scale current accuracy", "calibration time"]
    assert got["next_release"][1] == "a pnp_05v5 PTAT bias"


def test_a_mission_list_of_another_size_stops_the_check():
    text = FIXTURE.read_text().replace("- two ladder taps shorted;\n", "")
    with pytest.raises(inventory.InventoryError, match="faults: found 4 items, the mission's list has 5"):
        inventory.mission_items(text)


def test_inventory_covers_the_mission():
    assert inventory.coverage_problems(inventory.load(), mission()) == []


def test_every_block_has_every_view():
    inv = inventory.load()
    blocks = [x["id"] for x in inv["items"] if x["kind"] == "block"]
    views = {(x["block"], x["view"]) for x in inv["items"] if x["kind"] == "view"}
    assert len(blocks) == 5 and views == {(b, v) for b in blocks for v in inventory.VIEWS}


def test_proofs_exist(spec):
    assert inventory.proof_problems(inventory.load(), spec) == []


# ---- planted inventories ------------------------------------------------------------------------
def _planted(case) -> str:
    """The inventory's text with the case's edits."""
    if "raw" in case:
        return case["raw"]
    raw = yaml.safe_load(inventory.INVENTORY.read_text())
    items = [it for it in raw["items"] if it["id"] not in case.get("drop", [])]
    for it in items:
        for k, v in case.get("set", {}).get(it["id"], {}).items():
            if v == "<delete>" or (v is None and k != "proof"):
                it.pop(k, None)
            else:
                it[k] = copy.deepcopy(v)
        it["id"] = case.get("rename", {}).get(it["id"], it["id"])
    raw["items"] = items + copy.deepcopy(case.get("add", []))
    raw["row_notes"] = {**raw.get("row_notes", {}), **case.get("set_notes", {})}
    return yaml.safe_dump(raw, sort_keys=False)


@pytest.mark.parametrize("case", load_cases("inventory_cases.yaml"), ids=lambda c: c["name"])
def test_planted_inventory_fails(case, spec):
    path = TBUILD / "inventory" / f"{case['name']}.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_planted(case))
    if case["check"] == "load":
        with pytest.raises(inventory.InventoryError) as e:
            inventory.load(path)
        msg = str(e.value)
        assert "\n" not in msg and msg.startswith(f"{path}: "), msg
        assert case["expect"] in msg, msg
        return
    inv = inventory.load(path)
    if case["check"] == "proofs":
        probs = inventory.proof_problems(inv, spec)
        with pytest.raises(inventory.InventoryError) as e:   # the derivation refuses it too
            inventory.derive(spec, inv, [])
        assert "\n" not in str(e.value)
    elif case["check"] == "coverage":
        probs = inventory.coverage_problems(inv, mission())
    else:
        committed = inventory.load_unmet()
        probs = inventory.compare(committed, inventory.derive(spec, inv, inventory.verdicts_of(spec, committed)))
    assert any(case["expect"] in p for p in probs), probs


# ---- the derivation on verdict lists built here ---------------------------------------------------
def _ids(entries):
    return {e["id"]: e for e in entries}


def test_every_row_not_met_is_listed_whatever_its_kind(spec):
    inv = inventory.load()
    got = _ids(inventory.derive(spec, inv, _all_met(spec, area_ratio=1.13, cell_leak=3e-8, cal_time=1.2e-3, sfdr=None)))
    assert got["area_ratio"]["value"] == 1.13 and got["area_ratio"]["where"] == "tt 27C"
    assert got["area_ratio"]["kind"] == "row" and "row area_ratio (stretch) misses <= 1 ratio" in got["area_ratio"]["reason"]
    assert got["area_ratio"]["reason"].startswith(inv["row_notes"]["area_ratio"])
    assert got["cell_leak"]["value"] == 3e-8 and "(spine) misses" in got["cell_leak"]["reason"]
    assert got["cal_time"]["value"] == 1.2e-3                     # a stretch row of the mission
    assert "row sfdr (stretch) not measured" in got["sfdr"]["reason"] and "value" not in got["sfdr"]
    assert "pw_leak" not in got and "trim_range" not in got      # met: off the list


def test_unmeasured_rows_are_listed(spec):
    got = _ids(inventory.derive(spec, inventory.load(), gates.judge(spec, {})))
    assert set(spec.rows) <= set(got)
    assert got["cmp_target"]["reason"].endswith("row cmp_target (target) not measured")
    assert got["m1"]["reason"] == "row model_trim_err (spine) not measured"   # M1 rests on its row


def test_uncomputed_figure_is_a_miss_with_its_reason(spec):
    vs = gates.judge(spec, {"cell_leak": {"values": {"tt 85C": float("nan")}, "reasons": {"tt 85C": "no trim.txt"}}})
    got = _ids(inventory.derive(spec, inventory.load(), vs))
    assert "value" not in got["cell_leak"] and "no figure (tt 85C: no trim.txt)" in got["cell_leak"]["reason"]


def test_items_not_built_or_in_part_are_listed_with_their_reason(spec):
    inv = inventory.load()
    got = _ids(inventory.derive(spec, inv, _all_met(spec)))
    want = {it["id"] for it in inv["items"] if it["missing"]}
    assert set(got) == want
    assert got["trim_path"]["reason"].startswith("built in part") and got["trim_path"]["kind"] == "block"
    assert got["next_10bit"]["kind"] == "next_release" and got["full_matrix"]["kind"] == "matrix"
    for rid in ("fault_unit_x1p5", "fault_pwell_strap", "fault_cmp_phase1", "m1", "trim_path.benches", "cal_time"):
        assert rid not in got


def test_failing_test_proof_puts_its_item_on_the_list(spec):
    inv = inventory.load()
    node = "tests/test_faults_schematic.py::test_schematic_fault[unit_source_x1p5]"
    got = _ids(inventory.derive(spec, inv, _all_met(spec), {node: "failed"}))
    assert got["fault_unit_x1p5"]["reason"] == f"test {node} failed in this session"
    for out in ({node: "passed"}, {node: "skipped"}, {}):   # passed, or unknown: existence only
        assert "fault_unit_x1p5" not in _ids(inventory.derive(spec, inv, _all_met(spec), out))
    # a bare test name stands for every parameter of it
    bare = "tests/test_benches.py::test_schematic_rows_met"
    got = _ids(inventory.derive(spec, inv, _all_met(spec), {bare + "[cell_leak]": "failed", bare + "[lvs]": "passed"}))
    assert f"test {bare} failed in this session" in got["cell_matrix.benches"]["reason"]


def test_stale_missing_is_reported(spec):
    inv = inventory.load()
    assert inventory.stale_notes(spec, inv, gates.judge(spec, {})) == []
    stale = inventory.stale_notes(spec, inv, _all_met(spec))
    assert any("items.inl.missing: row inl is measured met" in s for s in stale)
    assert any("row_notes.area_ratio: the row is measured met" in s for s in stale)


# ---- the committed list against a derived one: each difference fails ------------------------------
@pytest.mark.parametrize("edit,expect", [
    ("drop", "is not met but missing from the unmet list"),
    ("extra", "'bogus' is on the unmet list but the derivation does not list it"),
    ("kind", "'m2': kind fault on the list, milestone derived"),
    ("reason", "'m2': reason on the list"),
    ("value_2pct", "more than 1% apart"),
    ("value_gone", "'area_ratio': value"),
    ("order", "order differs"),
])
def test_compare_catches_each_difference(spec, edit, expect):
    derived = inventory.derive(spec, inventory.load(), _all_met(spec, area_ratio=1.13))
    lst = copy.deepcopy(derived)
    ar = next(e for e in lst if e["id"] == "area_ratio")
    m2 = next(e for e in lst if e["id"] == "m2")
    if edit == "drop":
        lst.remove(m2)
    elif edit == "extra":
        lst.append({"id": "bogus", "kind": "row", "reason": "x"})
    elif edit == "kind":
        m2["kind"] = "fault"
    elif edit == "reason":
        m2["reason"] += " (edited)"
    elif edit == "value_2pct":
        ar["value"] *= 1.02
    elif edit == "value_gone":
        del ar["value"]
    else:
        lst[0], lst[1] = lst[1], lst[0]
    probs = inventory.compare(lst, derived)
    assert any(expect in p for p in probs), probs


def test_compare_allows_a_value_within_1pct(spec):
    derived = inventory.derive(spec, inventory.load(), _all_met(spec, area_ratio=1.13))
    lst = copy.deepcopy(derived)
    next(e for e in lst if e["id"] == "area_ratio")["value"] = 1.13 * 1.009
    assert inventory.compare(lst, derived) == []


def test_written_list_reads_back(spec, tmp_path):
    derived = inventory.derive(spec, inventory.load(), _all_met(spec, area_ratio=1.13))
    p = tmp_path / "unmet.yaml"
    p.write_text(inventory.dump_unmet(derived))
    assert inventory.load_unmet(p) == derived
    assert inventory.compare(inventory.load_unmet(p), derived) == []


@pytest.mark.parametrize("text,expect", [
    ("unmet:\n  - {id: inl, kind: rows, reason: x}\n", "unmet.inl.kind: unknown kind 'rows'"),
    ("unmet:\n  - {id: inl, kind: row}\n", "unmet.inl.reason: missing"),
    ("unmet:\n  - {id: inl, kind: row, reason: x, value: high}\n", "unmet.inl.value: expected a number"),
    ("unmet:\n  - {id: inl, kind: row, reason: x, owner: me}\n", "unmet.inl.owner: unknown key"),
    ("rows: []\n", "(top): expected a mapping with the one key unmet"),
    ("unmet: [\n", "not valid YAML"),
])
def test_malformed_unmet_list_is_one_line(tmp_path, text, expect):
    p = tmp_path / "unmet.yaml"
    p.write_text(text)
    with pytest.raises(inventory.InventoryError) as e:
        inventory.load_unmet(p)
    assert "\n" not in str(e.value) and str(e.value).startswith(f"{p}: ") and expect in str(e.value)


# ---- what CI prints --------------------------------------------------------------------------------
def test_printed_list_is_grouped_with_counts(spec):
    committed = inventory.load_unmet()
    text = inventory.format_unmet(spec, committed)
    for head, kinds in inventory.GROUPS:
        n = sum(e["kind"] in kinds for e in committed)
        assert f"\n{head} ({n}):" in text
    assert text.startswith(f"UNMET: {len(committed)} items") and f"total {len(committed)}: rows " in text
    assert all(f"  - {e['id']}" in text for e in committed)
    for e in committed:
        if "value" in e:
            assert f"best figure {e['value']:.4g}" in text


def test_make_unmet_prints_the_grouped_list():
    r = subprocess.run([sys.executable, "-m", "flow.unmet"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    for head, _ in inventory.GROUPS:
        assert f"\n{head} (" in r.stdout
    assert "\ntotal " in r.stdout


def test_bad_inventory_on_the_command_line_is_one_line(tmp_path, capsys):
    bad = tmp_path / "inv.yaml"
    bad.write_text("items:\n  - {id: x, kind: hazard, mission: y, proof: null, missing: z}\n")
    assert inventory.main(["--inventory", str(bad), "--unmet", str(inventory.UNMET)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and f"{bad}: items.x.kind: unknown kind 'hazard'" in err


def test_write_then_check_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "unmet.yaml"
    out.write_text(inventory.UNMET.read_text())
    assert inventory.main(["--unmet", str(out)]) == 0            # the committed list checks
    assert inventory.main(["--write", "--unmet", str(out)]) == 0
    assert inventory.load_unmet(out) == inventory.load_unmet()


# ---- the committed list is the derived one (after every other test) --------------------------------
@pytest.mark.run_last
def test_unmet_list_is_derived_from_the_inventory(spec, outcomes):
    """Without the main job: the rows keep the statuses the committed list gives them; every
    item, proof and test outcome of this session is derived afresh."""
    committed = inventory.load_unmet()
    verdicts = inventory.verdicts_of(spec, committed)
    derived = inventory.derive(spec, inventory.load(), verdicts, outcomes)
    assert inventory.compare(committed, derived) == [], "regenerate: python -m flow.inventory --write"
    assert inventory.stale_notes(spec, inventory.load(), verdicts) == []


@pytest.mark.run_last
def test_unmet_list_matches_the_main_job(signoff, spec, outcomes):
    """With the main job's verdicts: ids, kinds and reasons exactly, row values within 1 %."""
    derived = inventory.derive(spec, inventory.load(), signoff["verdicts"], outcomes)
    probs = inventory.compare(inventory.load_unmet(), derived)
    probs += inventory.stale_notes(spec, inventory.load(), signoff["verdicts"])
    assert not probs, "regenerate: python -m flow.inventory --write --results <out>/results.json: " + "; ".join(probs)
