"""The handed-over case c-kdrc-sections: shapes that only the kit KLayout deck's back-end and
off-grid sections flag.

The case (tests/fixtures/cases/c-kdrc-sections/README.md, a byte copy of the shared one) gives
two one-cell inputs on met1 only, as tables of boxes: beol_case (two met1 squares 0.10 um
apart, under m1.2's 0.14 um) and grid_case (a met1 box with an edge at 1.003 um, off the 5 nm
grid). Each is drawn here from the README's own tables, so the case is the test's input, not a
copy of it. Then:

- the kit's deck run by KLayout directly, with this file's own command line and report reader
  (not flow/kdrc.py), at each row of the case's table: the categories and items it expects;
  and Magic's reading of grid_case, which snaps the edge to its grid and reports 0;
- the chain's KLayout step (flow.kdrc.run, as blocks/unary_cell/signoff.layout_chain calls it;
  only the thread count differs) must report exactly 1 x m1.2 on beol_case and at least one
  m1_OFFGRID item on grid_case, and read all three sections from the report;
- the runner with a section turned off (tests/plants/kdrc_<section>_off.patch, a deliberate
  test bug applied to a copy) must fail, naming the section; and with the section turned off
  and its report no longer read (kdrc_<section>_off_unread.patch), the case's own verdict
  below must name the miss: the case holds the sections even when the runner's check is gone.
"""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

import plants
from conftest import ROOT, need_kit, run_dir, shared_case_is_copied
from flow import kit

CASE = "c-kdrc-sections"
FIXTURE = ROOT / "tests" / "fixtures" / "cases" / CASE
README = (FIXTURE / "README.md").read_text()
THREADS = 2      # the suite shares the machine; the thread count changes no result


# ---- the case, read from its README ------------------------------------------------------

def _table_rows(section: str) -> list[list[str]]:
    """The body rows of the first table under the heading that starts with `section`."""
    m = re.search(rf"^## {re.escape(section)}\b.*?$(.*?)(?=^## |\Z)", README, re.S | re.M)
    assert m, f"the case has no section '## {section}'"
    rows = [[c.strip() for c in ln.strip().strip("|").split("|")]
            for ln in m.group(1).splitlines() if ln.strip().startswith("|")]
    assert len(rows) >= 3, f"no table under '## {section}'"
    return [r for r in rows[2:]]        # header and rule line left out


def layer() -> tuple[int, int]:
    m = re.search(r"GDS layer (\d+), datatype (\d+)", README)
    assert m, "the case names no GDS layer"
    return int(m.group(1)), int(m.group(2))


def dbu() -> float:
    m = re.search(r"database unit ([0-9.]+) um", README)
    assert m, "the case names no database unit"
    return float(m.group(1))


def boxes(cell: str) -> list[tuple[float, float, float, float]]:
    out = [tuple(float(x) for x in r[1:5]) for r in _table_rows(cell)]
    assert out, f"{cell}: no shapes"
    return out


def expected() -> list[dict]:
    """The case's table: cell, deck variables, categories in the report, items by rule."""
    rows = []
    for cell, variables, ncat, items in _table_rows("Expected"):
        got = {}
        if items != "none":
            for part in items.split(","):
                n, rule = re.fullmatch(r"\s*(\d+) x (\S+)\s*", part).groups()
                got[rule] = int(n)
        rows.append({"cell": cell, "vars": dict(v.split("=") for v in variables.split()),
                     "categories": int(ncat), "items": got})
    assert len(rows) == 4, rows
    return rows


CELLS = ("beol_case", "grid_case")


def draw(cell: str, folder: Path) -> Path:
    """The case's cell as GDS, from its table (klayout.db, in this process)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = dbu()
    top = ly.create_cell(cell)
    li = ly.layer(*layer())
    for x1, y1, x2, y2 in boxes(cell):
        top.shapes(li).insert(db.DBox(x1, y1, x2, y2))
    gds = folder / f"{cell}.gds"
    ly.write(str(gds))
    return gds


def case_misses(cell: str, res: dict) -> list[str]:
    """The case's verdict on what the chain's KLayout step reported for `cell`: exactly
    1 x m1.2 on beol_case, at least one m1_OFFGRID item on grid_case. [] when it holds."""
    by_rule = res.get("by_rule") or {}
    if cell == "beol_case":
        return [] if by_rule == {"m1.2": 1} else [f"beol_case: want exactly 1 x m1.2, got {by_rule}"]
    if cell == "grid_case":
        return [] if by_rule.get("m1_OFFGRID", 0) >= 1 else [f"grid_case: want m1_OFFGRID items, got {by_rule}"]
    raise AssertionError(f"no verdict for {cell}")


# ---- the kit's deck, run directly ------------------------------------------------------

def direct(gds: Path, cell: str, variables: dict, folder: Path) -> dict:
    """The kit's sky130A_mr.drc run by KLayout with the case's variables, floating_met=0, and
    its report read here: {categories: [...], items: {rule: n}}."""
    deck = Path(kit.pdk_dir()) / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    report = folder / f"{cell}_direct.lyrdb"
    cmd = [kit.tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}", "-rd", "floating_met=0", "-rd", f"thr={THREADS}"]
    for k, v in variables.items():
        cmd += ["-rd", f"{k}={v}"]
    env = kit.tool_env(folder)
    Path(env["KLAYOUT_HOME"]).mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    root = ET.parse(report).getroot()
    cats = [c.findtext("name").strip("'\"") for c in root.find("categories").findall("category")]
    items: dict = {}
    for it in root.find("items").findall("item"):
        r = it.findtext("category").strip("'\"")
        items[r] = items.get(r, 0) + 1
    return {"categories": cats, "items": items}


def test_fixture_is_the_shared_case():
    shared_case_is_copied(CASE, ("README.md",))


def test_case_reads():
    """The README's tables give what the tests below use (no kit needed)."""
    assert layer() == (68, 20) and dbu() == 0.001
    assert boxes("beol_case") == [(0.0, 0.0, 1.0, 1.0), (1.1, 0.0, 2.1, 1.0)]
    assert boxes("grid_case") == [(0.0, 0.0, 1.003, 1.0)]
    assert [r["cell"] for r in expected()] == ["beol_case", "beol_case", "grid_case", "grid_case"]


@pytest.fixture(scope="module")
def gds():
    need_kit("klayout")
    folder = run_dir("case_kdrc_sections")
    return {c: draw(c, folder) for c in CELLS}


_direct: dict = {}


def direct_once(gds, cell: str, variables: dict) -> dict:
    key = (cell, tuple(sorted(variables.items())))
    if key not in _direct:
        _direct[key] = direct(gds[cell], cell, variables,
                              run_dir("case_kdrc_direct_" + cell + "".join(f"{k}{v}" for k, v in key[1])))
    return _direct[key]


@pytest.mark.parametrize("row", expected(), ids=lambda r: f"{r['cell']}-" + "-".join(f"{k}{v}" for k, v in r["vars"].items()))
def test_kit_deck_gives_the_case_table(gds, row):
    """Where the answers come from: the kit's deck, run by KLayout directly, gives the case's
    table, row by row (the categories written and the items)."""
    got = direct_once(gds, row["cell"], row["vars"])
    assert len(got["categories"]) == row["categories"], len(got["categories"])
    assert got["items"] == row["items"]


def test_runner_reads_each_section_as_the_deck_writes_it(gds):
    """The runner's reading of the deck's text (flow.kdrc.deck_sections) against the deck run
    with each section off in turn: every category it gives a section is one the deck writes
    with that section on and not with it off."""
    from flow import kdrc
    sec = kdrc.deck_sections(kdrc.deck().read_text())
    on = {"feol": "1", "beol": "1", "offgrid": "1"}
    full = set(direct_once(gds, "beol_case", on)["categories"])
    for name, cats in sec.items():
        off = set(direct_once(gds, "beol_case", {**on, name: "0"})["categories"])
        assert cats and set(cats) <= full - off, (name, sorted(set(cats) - (full - off))[:5])


@pytest.fixture(scope="module")
def chain(gds):
    """The chain's KLayout step on each cell."""
    from flow import kdrc
    return {c: kdrc.run(g, c, run_dir(f"case_kdrc_chain_{c}"), threads=THREADS) for c, g in gds.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_chain_step_flags_the_case(chain, cell):
    res = chain[cell]
    assert case_misses(cell, res) == []
    assert res["sections"] == ["feol", "beol", "offgrid"]
    if cell == "beol_case":
        assert res["count"] == 1
    else:       # the deck's two off-grid vertices, and nothing else
        assert res["by_rule"] == {"m1_OFFGRID": 2}


def test_chain_step_runs_the_deck_the_case_ran(gds, chain):
    """The chain's report holds the same categories as the kit's deck run directly with all
    three sections: the runner ran the whole deck, not a part that happens to flag the case."""
    full = [r for r in expected() if r["cell"] == "beol_case" and set(r["vars"].values()) == {"1"}][0]
    direct_run = direct_once(gds, "beol_case", full["vars"])
    assert sorted(chain["beol_case"]["categories"]) == sorted(direct_run["categories"])
    assert len(chain["beol_case"]["categories"]) == full["categories"]


def test_magic_snaps_the_off_grid_shape(gds):
    """Magic (the chain's other DRC) reads grid_case, snaps the 1.003 um edge to its grid and
    reports 0: the off-grid section of the KLayout step is the only guard for it. It does see
    beol_case's m1.2 gap (its met1.2)."""
    need_kit("magic")
    from flow import magic
    got = {}
    for cell, g in gds.items():
        d = run_dir(f"case_kdrc_magic_{cell}")
        log = magic.run(d, f"gds read {g}\nload {cell}\nsave {cell}", "read")
        got[cell] = (magic.drc(d, cell), log)
    (n, _), log = got["grid_case"]
    assert n == 0 and re.search(r"off lambda grid .*snapped to grid", log), log[-500:]
    (n, msgs), _ = got["beol_case"]
    assert n >= 1 and all("(met1.2)" in m for m in msgs), msgs


# ---- the section turned off, in a copy of the runner ------------------------------------

@pytest.mark.parametrize("section", ("feol", "beol", "offgrid"))
def test_a_section_turned_off_fails_the_run(gds, section, monkeypatch):
    """kdrc_<section>_off.patch: the runner passes <section>=0. Its reading of the report must
    raise, naming the section and no other, on a cell the deck otherwise flags."""
    mods = plants.load(f"kdrc_{section}_off", run_dir(f"case_kdrc_{section}_off_patch"), monkeypatch)
    copy = mods["flow/kdrc.py"]
    cell = "grid_case" if section == "offgrid" else "beol_case"
    with pytest.raises(copy.KdrcError) as e:      # the copy's own class, a RuntimeError
        copy.run(gds[cell], cell, run_dir(f"case_kdrc_{section}_off"), threads=THREADS)
    msg = str(e.value)
    assert f"not run: {section} (0 of its" in msg, msg
    assert [s for s in ("feol", "beol", "offgrid") if f"{s} (" in msg] == [section], msg


@pytest.mark.parametrize("section, cell", (("beol", "beol_case"), ("offgrid", "grid_case")))
def test_the_case_sees_a_section_off_without_the_runners_check(gds, section, cell, monkeypatch):
    """kdrc_<section>_off_unread.patch: the section off and the report's sections not read
    (named as fixed text, as the runner once did). The runner then reports the three sections
    and no item; the case's verdict must name the miss."""
    mods = plants.load(f"kdrc_{section}_off_unread", run_dir(f"case_kdrc_{section}_unread_patch"), monkeypatch)
    res = mods["flow/kdrc.py"].run(gds[cell], cell, run_dir(f"case_kdrc_{section}_unread"), threads=THREADS)
    assert res["sections"] == ["feol", "beol", "offgrid"] and res["count"] == 0
    misses = case_misses(cell, res)
    assert len(misses) == 1 and misses[0].startswith(cell), misses


def test_case_verdict_on_unequal_results():
    """The verdict itself: a result one item off either way, or of another rule, is a miss."""
    assert case_misses("beol_case", {"by_rule": {"m1.2": 1}}) == []
    for bad in ({}, {"m1.2": 2}, {"m1.2": 1, "m1.1": 1}, {"m2.2": 1}):
        assert case_misses("beol_case", {"by_rule": bad}), bad
    assert case_misses("grid_case", {"by_rule": {"m1_OFFGRID": 1}}) == []
    for bad in ({}, {"m1_OFFGRID": 0}, {"m2_OFFGRID": 2}):
        assert case_misses("grid_case", {"by_rule": bad}), bad
