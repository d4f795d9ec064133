"""The planted faults are tests' own: patches and damage applied to copies (tests/plants), never
a switch in the product. Every patch says in its first lines that it is a deliberate test bug
and names files that exist; a patch that does not apply, a placeholder left without a value, a
damage whose target text is not there, or a damage that changes nothing fails; and no product
source or template speaks of planting or takes a fault argument."""
from __future__ import annotations

import ast
import difflib
import re
from pathlib import Path

import pytest

import plants
from conftest import ROOT

PRODUCT = ("flow", "dacmodel", "blocks", "signoff")
PATCHES = sorted(plants.HERE.glob("*.patch"))


def product_files(*exts):
    return sorted(p for d in PRODUCT for e in exts for p in (ROOT / d).rglob(f"*.{e}"))


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug_and_names_product_files(path):
    head = path.read_text().splitlines()[:3]
    assert any(plants.HEADER in l for l in head), f"{path.name}: no '{plants.HEADER}' in its first lines"
    files = plants.patched_files(path.read_text())
    assert files, f"{path.name} changes no file"
    for rel in files:
        assert (ROOT / rel).is_file(), f"{path.name}: {rel} is not in the tree"
        assert rel.split("/")[0] in PRODUCT, f"{path.name}: {rel} is not product code"


def test_there_are_patches():
    """The layout faults are patches: the list is not empty (a glob that finds nothing would
    let the test above pass on no file)."""
    assert len(PATCHES) >= 5, [p.name for p in PATCHES]


def _fake_patch(tmp_path, monkeypatch, text):
    monkeypatch.setattr(plants, "HERE", tmp_path)
    (tmp_path / "fake.patch").write_text(text)


def diff(old: str, new: str) -> str:
    """A unified diff (3 lines of context) of flow/figures.py with line `old` made `new`."""
    a = (ROOT / "flow/figures.py").read_text().splitlines(keepends=True)
    b = [x for l in a for x in ([n + "\n" for n in new.split("\n")] if l.rstrip("\n") == old else [l])]
    if a == b:      # the old line is not in the module: a hunk that must not apply
        b, a = a, [old + "\n"] + a[1:]
    return "".join(difflib.unified_diff(a, b, "a/flow/figures.py", "b/flow/figures.py"))


def test_a_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    _fake_patch(tmp_path, monkeypatch, "A DELIBERATE TEST BUG: a hunk whose old line is not there.\n"
                + diff("no such line in the module", "x = 1"))
    with pytest.raises(plants.PlantError, match="does not apply"):
        plants.apply("fake", tmp_path / "run")


def test_a_patch_applies_to_a_copy_never_the_tree(tmp_path, monkeypatch):
    first = (ROOT / "flow/figures.py").read_text().splitlines()[0]
    before = (ROOT / "flow/figures.py").read_bytes()
    _fake_patch(tmp_path, monkeypatch, "A DELIBERATE TEST BUG: the module's first line changed.\n"
                + diff(first, '"""@WORD@."""'))
    tree = plants.apply("fake", tmp_path / "run", WORD="changed")
    assert (tree / "flow/figures.py").read_text().splitlines()[0] == '"""changed."""'
    assert (ROOT / "flow/figures.py").read_bytes() == before


def test_a_patch_without_its_header_or_a_value_fails(tmp_path, monkeypatch):
    first = (ROOT / "flow/figures.py").read_text().splitlines()[0]
    _fake_patch(tmp_path, monkeypatch, "a patch that does not say what it is\n"
                + diff(first, "x = 1"))
    with pytest.raises(plants.PlantError, match="first lines"):
        plants.apply("fake", tmp_path / "run")
    _fake_patch(tmp_path, monkeypatch, "A DELIBERATE TEST BUG: a value left out.\n"
                + diff(first, "x = @GAP@"))
    with pytest.raises(plants.PlantError, match="GAP"):
        plants.apply("fake", tmp_path / "run")
    with pytest.raises(plants.PlantError, match="no planted patch"):
        plants.apply("no_such_patch", tmp_path / "run")


def test_damage_whose_text_is_not_there_fails():
    deck = "* deck\n.option seed=1\n.end\n"
    assert plants.drop_lines(deck, [".option seed"]) == "* deck\n.end\n"
    with pytest.raises(plants.PlantError):
        plants.drop_lines(deck, ["setseed"])
    with pytest.raises(plants.PlantError):
        plants.replace_lines(deck, [("setseed", "x")])


def test_netlist_damage_clones_one_cell_and_refuses_a_noop(spec):
    from flow import netlist
    text = netlist.row_netlist(spec)
    top, cell = netlist.ROW, netlist.CELL
    out = plants.clone_cell(text, top, "X1", cell, plants.scale_devices("XU3", w=1.002))
    assert out.count(f".subckt {cell}_planted ") == 1
    inst = {l.split()[0]: l.split()[-1] for l in out.split(f".subckt {top} ")[1].splitlines()[1:] if l.startswith("X")}
    assert inst == {"X0": cell, "X1": f"{cell}_planted", "X2": cell}
    w = float(spec.design["unit"]["w"])
    xu3 = [l for l in out.split(f".subckt {cell}_planted ")[1].splitlines() if l.startswith("XU3 ")]
    assert xu3 and f"W={round(w * 1.002, 6)!r}" in xu3[0], xu3
    with pytest.raises(plants.PlantError, match="changed no line"):
        plants.clone_cell(text, top, "X1", cell, plants.scale_devices("XQ9", w=2.0))
    with pytest.raises(plants.PlantError, match="instance"):
        plants.clone_cell(text, top, "X9", cell, plants.scale_devices("XU3", w=2.0))


def test_a_loaded_patch_ends_with_its_test(tmp_path):
    """A module imported for the first time while a patch stands must not keep the copy:
    after the monkeypatch is undone every product module holds the product's own."""
    import sys
    line = "from __future__ import annotations"
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(plants, "HERE", tmp_path)
        (tmp_path / "fake.patch").write_text("A DELIBERATE TEST BUG: a marker in a copy of flow/figures.\n"
                                             + diff(line, line + "\nPLANTED_MARK = 1"))
        mods = plants.load("fake", tmp_path / "run", mp)
        assert mods["flow/figures.py"].PLANTED_MARK == 1
        assert sys.modules["flow.figures"] is mods["flow/figures.py"]
    from flow import figures
    assert not hasattr(figures, "PLANTED_MARK") and sys.modules["flow.figures"] is figures
    held = [m.__name__ for m in list(sys.modules.values()) if m is not None and hasattr(m, "__dict__")
            and any(v is mods["flow/figures.py"] for v in vars(m).values())]
    assert not held, held


def test_deck_damage_records_each_deck_it_reached(tmp_path, monkeypatch):
    from flow import ngspice
    seen = []
    monkeypatch.setattr(ngspice, "run", lambda deck, run_dir, name="deck", *a, **kw: seen.append(deck) or {})
    hit = plants.on_decks(monkeypatch, lambda d: d.replace("A", "B"), where=lambda d, n: n == "mc")
    ngspice.run_many([("A", tmp_path / "1", "dc"), ("A", tmp_path / "2", "mc")], workers=1)
    assert sorted(seen) == ["A", "B"] and hit == [(tmp_path / "2", "mc")]


# ---- the product takes no fault -----------------------------------------------------------

# words that describe a fault switch in product code (a product docstring says what the code
# does; planting is the tests')
WORDS = re.compile(r"(?i)\bplant(?:ed|s|ing)?\b|deliberate test bug|fault knob|fault hook")


# the one product file that may name planted faults: the inventory reads the mission's list
# "Planted faults that must fail" and lists each with its test; it plants nothing
SPEAKS = {"flow/inventory.py"}


@pytest.mark.parametrize("ext", ["py", "j2", "tcl", "v", "sv"])
def test_no_product_source_speaks_of_planting(ext):
    bad = [f"{p.relative_to(ROOT)}:{i}: {l.strip()[:100]}" for p in product_files(ext)
           if str(p.relative_to(ROOT)) not in SPEAKS
           for i, l in enumerate(p.read_text(errors="replace").splitlines(), 1) if WORDS.search(l)]
    assert not bad, "\n".join(bad)


# parameter names that planted faults once took: none may come back under a product signature
FAULT_ARGS = {"faults", "drop", "replace", "plant_at", "replica_plain", "unit_w_scale", "device_scale",
              "rl_scale", "crossed", "phase1", "short", "stuck", "sense", "mc_drop", "mc_replace",
              "sdc_period", "sdc_edit", "strap_body_to_sub", "open_net", "ring_gap",
              "cut_ring_tap", "join_bodies", "short_nets", "strip_gap", "dnw_neighbour", "cell_unit_w",
              # the KLayout DRC runner's switches that could leave a section of the kit deck off
              "feol", "beol", "offgrid", "seal", "floating_met", "met1_neighbour",
              # switches that could leave a bench copy without the kit's body TC
              "no_tc", "drop_tc", "tc_off", "invert_tc"}


def test_no_product_function_takes_a_fault_argument():
    bad = []
    for p in product_files("py"):
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = node.args
                names = {x.arg for x in a.posonlyargs + a.args + a.kwonlyargs}
                names |= {x.arg for x in (a.vararg, a.kwarg) if x is not None}
                if names & FAULT_ARGS:
                    bad.append(f"{p.relative_to(ROOT)}:{node.lineno} {node.name}{sorted(names & FAULT_ARGS)}")
            if isinstance(node, ast.ClassDef):
                fields = {t.target.id for t in node.body if isinstance(t, ast.AnnAssign) and isinstance(t.target, ast.Name)}
                if fields & FAULT_ARGS:
                    bad.append(f"{p.relative_to(ROOT)}:{node.lineno} {node.name}{sorted(fields & FAULT_ARGS)}")
    assert not bad, "\n".join(bad)
