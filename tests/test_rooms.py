"""The rooms: flow/ (tool runners, layout primitives) < dacmodel/ (numpy model) < blocks/ <
signoff/ (the main job). Nothing in a lower room imports a higher one, and the main job
holds nothing block-specific: it walks the spec's block list through flow/blockapi.py."""
import ast
import re
from pathlib import Path

import pytest

from conftest import ROOT, need_kit

ROOMS = ["flow", "dacmodel", "blocks", "signoff"]


def upward_imports(text: str, room: str) -> list[str]:
    """Modules of a higher room that the source `text` of a module in `room` imports
    (import statements anywhere, also inside functions)."""
    rank = ROOMS.index(room)
    bad = []
    for node in ast.walk(ast.parse(text)):
        names = []
        if isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module]
        for n in names:
            top = n.split(".")[0]
            if top in ROOMS and ROOMS.index(top) > rank:
                bad.append(n)
    return bad


def test_no_room_imports_a_higher_one():
    bad = {}
    for room in ROOMS:
        for f in sorted((ROOT / room).rglob("*.py")):
            up = upward_imports(f.read_text(), room)
            if up:
                bad[str(f.relative_to(ROOT))] = up
    assert not bad, bad


@pytest.mark.parametrize("room,text,n", [
    ("flow", "from blocks.trim import sizing\n", 1),
    ("flow", "def f():\n    from dacmodel import area\n    return area\n", 1),
    ("dacmodel", "import blocks.unary_cell.layout as l\n", 1),
    ("blocks", "from signoff import job\n", 1),
    ("blocks", "from flow import kit\nfrom dacmodel import budget\n", 0),
])
def test_an_upward_import_is_caught(room, text, n):
    assert len(upward_imports(text, room)) == n


def test_the_main_job_names_no_block():
    """signoff/job.py learns its blocks from the spec: no block's name or module in it."""
    from flow import spec as speclib
    text = (ROOT / "signoff" / "job.py").read_text()
    names = speclib.load().raw["signoff"]["blocks"]
    assert not [n for n in names if re.search(rf"\b{n}\b", text)], names
    tree = ast.parse(text)
    mods = [n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and n.module]
    assert not [m for m in mods if m.startswith("blocks")], mods


def test_every_block_gives_the_interface():
    """Each listed block declares the interface; its needs come from blocks before it;
    every row bench a block names is a bench of the spec's rows."""
    from flow import spec as speclib
    from signoff import job
    sp = speclib.load()
    mods = job.blocks(sp)
    benches = {r.bench for r in sp.rows.values()}
    for m in mods:
        assert set(m.BENCHES) <= benches, (m.NAME, set(m.BENCHES) - benches)
    owned = [b for m in mods for b in m.BENCHES]
    assert len(owned) == len(set(owned)), "a row bench measured by two blocks"


@pytest.mark.parametrize("blocks,why", [
    (["unary_cell", "nokit_block"], "no block 'nokit_block'"),
    (["trim", "unary_cell"], "takes 'row_schematic' from 'unary_cell', which does not come before it"),
])
def test_a_block_list_that_does_not_resolve_is_one_line(blocks, why, tmp_path):
    import yaml
    from flow import spec as speclib
    from signoff import job
    raw = yaml.safe_load(speclib.SPEC.read_text())
    raw["signoff"]["blocks"] = blocks
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw, sort_keys=False))
    with pytest.raises(speclib.SpecError) as e:
        job.blocks(speclib.load(p))
    assert why in str(e.value) and "\n" not in str(e.value)


def _planted(name, benches, needs, run):
    import types
    return types.SimpleNamespace(NAME=name, TITLE=f"planted {name}", BENCHES=benches, NEEDS=needs,
                                 BESIDE=False, SHORT=False, run=run)


def test_a_block_that_cannot_run_fails_its_rows_and_the_next_one_too(tmp_path, monkeypatch):
    """The walk with planted blocks: the first raises a tool error (its rows fail with the
    reason), the second needs what the first did not provide (its rows fail naming the
    need); the report, datasheet and results are still written and the job returns 1."""
    import json

    import yaml
    from flow import kit, spec as speclib
    from flow.blockapi import Result
    from signoff import job
    need_kit()

    def broken(ctx):
        raise kit.KitMissing("nokit: planted tool missing")

    def never(ctx):
        raise AssertionError("a block whose input is missing must not run")

    fakes = {"blocks.planted_a.block": _planted("planted_a", ("digital",), {}, broken),
             "blocks.planted_b.block": _planted("planted_b", ("trim",), {"row_pex": "planted_a"}, never)}
    monkeypatch.setattr(job, "IMPORT", lambda name: fakes[name])
    raw = yaml.safe_load(speclib.SPEC.read_text())
    raw["signoff"]["blocks"] = ["planted_a", "planted_b"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(raw, sort_keys=False))
    res = job.run(tmp_path / "out", 1, p)
    assert res["rc"] == 1 and isinstance(res["blocks"]["planted_a"], Result)
    v = {x["id"]: x for x in res["verdicts"]}
    sp = speclib.load(p)
    for r in sp.rows.values():
        if r.bench == "digital":
            assert v[r.id]["status"] == "miss" and "planted tool missing" in v[r.id]["reason"], r.id
        if r.bench == "trim":
            assert v[r.id]["status"] == "miss" and "needs row_pex from planted_a" in v[r.id]["reason"], r.id
    text = (tmp_path / "out" / "report.md").read_text()
    assert "## Figures that could not be computed" in text and "planted tool missing" in text
    assert (tmp_path / "out" / "datasheet.md").exists()
    assert json.loads((tmp_path / "out" / "results.json").read_text())["blocks"]["planted_a"]["error"]
