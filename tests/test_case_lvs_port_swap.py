"""The handed-over case c-lvs-port-swap: two ports swapped in a .subckt line of the LVS
reference, on a copy; LVS alone must fail.

The case (tests/fixtures/cases/c-lvs-port-swap/README.md, a byte copy of the shared one)
damages the row tile's reference: OUTP and OUTN exchanged in the `.subckt dactrim_unary_cell`
line, the layout untouched. Its expected verdicts: LVS fails; DRC (both decks) and the
p-well ring check stay clean. It asks the same of every LVS'd design and of a swap of two
ports that are not outputs.

The LVS'd designs: the row tile the main job draws (the spec's design.tile.cells cells), and
each layout case of tests/cases/layout_faults.yaml drawn as designed (no planted patch, no layout
override) that LVS must match, the 15-cell row. Each is drawn here with the generator the
main job calls, checked by Magic drc(full), KLayout sky130A_mr.drc and the ring check, and
taken through the main job's LVS step (blocks/unary_cell/signoff.lvs_step: Magic's LVS
extraction, Netgen with the kit's setup, the project's tolerance Tcl, the reader) against:

- the reference as rendered: must match (the control);
- the case's damage and the non-output swaps the case names (SWP/SWN, B/VSS) in the cell's
  line: must fail; then DRC, KLayout DRC and the ring check, run again on the same layout
  folder, must be clean and the GDS unchanged;
- every pair of ports swapped in the cell's line: must fail on Netgen's comparison (the
  parent's connections change);
- pairs swapped in the row's own line, every pair at 3 cells, every neighbouring pair and
  the first with the last at 15: must fail on the port order alone (Netgen pairs top-level
  pins by name and matches; the step reads the two .subckt lines, flow/netgen.port_order).
  These two scans run the step's Netgen call and reader on one extraction of the layout,
  not the step's extraction for each swap.

Beside the project's code: the case's damage through Netgen with the kit's setup alone, read
from its report's last line, as the case's expected verdict was found. Beyond the case: the
port-order reader on unequal lists in both orders, and the step on removed or garbled inputs.
"""
from __future__ import annotations

import hashlib
import itertools
import os
import re
import subprocess

import pytest

import sides
from conftest import ROOT, load_cases, run_dir, shared_case_is_copied, spec_with
from blocks.unary_cell import layout, signoff
from flow import kdrc, kit, magic, netgen, netlist, ringcheck
from flow.ngspice import subckt_ports

CASE = "c-lvs-port-swap"
FIXTURE = ROOT / "tests" / "fixtures" / "cases" / CASE / "README.md"
TOP = netlist.ROW
CELL = netlist.CELL
KDRC_THREADS = 2          # the suite shares the machine
ROW_ALL_PAIRS_UP_TO = 16  # ports in the row's line: every pair up to this many, else neighbours


def lvs_designs() -> dict:
    """{name: spec overrides} of every LVS'd design: the main job's row, and each layout case
    drawn as designed that LVS must match."""
    out = {"main_job": None}
    for c in load_cases("layout_faults.yaml"):
        if c["expect"].get("lvs_match") is True and not c.get("plant") and not c.get("layout_spec"):
            out.setdefault(c["name"] if c.get("spec") else "main_job", c.get("spec"))
    return out


DESIGNS = lvs_designs()


def swap(text: str, cell: str, a: str, b: str) -> str:
    """The reference with ports a and b exchanged in cell's .subckt line (one line only);
    a cell, line or port not there is an error, not an undamaged copy."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell]]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} '.subckt {cell}' lines")
    tok = lines[hits[0]].split()
    ports = tok[2:]
    if ports.count(a) != 1 or ports.count(b) != 1 or a == b:
        raise ValueError(f"ports {a}, {b} not both once in .subckt {cell}")
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    lines[hits[0]] = " ".join(tok[:2] + ports) + "\n"
    out = "".join(lines)
    assert out != text
    return out


def case_lines() -> tuple[str, str]:
    """The case's line before and after the damage, as its README writes them."""
    found = re.findall(r"^`(\.subckt dactrim_unary_cell [^`]+)`\.?$", FIXTURE.read_text(), re.M)
    assert len(found) == 2, found
    return found[0], found[1]


def row_pairs(ports: list[str]) -> list[tuple[str, str]]:
    if len(ports) <= ROW_ALL_PAIRS_UP_TO:
        return list(itertools.combinations(ports, 2))
    return list(zip(ports, ports[1:])) + [(ports[0], ports[-1])]


def sha(path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


class Design:
    """One LVS'd design: drawn once, its reference rendered once; each check run on demand."""

    def __init__(self, name: str, over):
        self.name = name
        self.spec = spec_with(over, f"port_swap_{name}")
        self.dir = run_dir(f"port_swap_{name}")
        self.lay = self.dir / "layout"
        self.built = layout.build(self.spec, self.lay)   # the call the main job's chain makes
        self.ref_path = netlist.write_row(self.spec, self.dir / f"{TOP}.spice")
        self.ref = self.ref_path.read_text()
        self._n = 0

    def lvs(self, text: str, tag: str, step: bool = True) -> dict:
        """LVS against `text`: the main job's step (extraction, then Netgen and the reader), or
        with step=False, the step's Netgen call and reader on the drawn layout's extraction
        made once (the scans: an extraction per swap would cost ~0.7 s, Netgen ~0.05 s)."""
        self._n += 1
        d = self.dir / f"lvs_{self._n:04d}_{tag}"
        d.mkdir()
        (d / "reference.spice").write_text(text)
        if step:
            return signoff.lvs_step(self.spec, self.lay, d / "reference.spice", d)
        if not hasattr(self, "ext"):
            self.ext = magic.extract(self.lay, TOP, "lvs")["spice"]
        return netgen.lvs(self.ext, TOP, d / "reference.spice", TOP, d, tolerance=self.spec.lvs_tolerance())

    def layout_checks(self) -> dict:
        """Magic drc(full), KLayout DRC and the ring check of the drawn layout, as the chain runs them."""
        self._n += 1
        return {"drc_magic": magic.drc(self.lay, TOP)[0],
                "drc_klayout": kdrc.run(self.built["gds"], TOP, self.dir / f"kdrc_{self._n}",
                                        threads=KDRC_THREADS)["count"],
                "pwell_ring": ringcheck.check(self.built["gds"], TOP, bodies=self.spec.bodies())["count"]}


_designs: dict = {}


@pytest.fixture(scope="module")
def design():
    def get(name):
        if name not in _designs:
            _designs[name] = Design(name, DESIGNS[name])
        return _designs[name]
    yield get
    _designs.clear()


# ---- the case's text and the designs (no kit) ----------------------------------------------------

def test_fixture_is_the_shared_case():
    shared_case_is_copied(CASE)


def test_the_case_damage_is_this_swap(spec):
    """The rendered reference holds the case's line; the swap gives the case's damaged line."""
    before, after = case_lines()
    ref = netlist.row_netlist(spec)
    assert before in ref.splitlines()
    damaged = swap(ref, CELL, "OUTP", "OUTN")
    assert after in damaged.splitlines() and before not in damaged.splitlines()
    assert [a for a, b in zip(ref.splitlines(), damaged.splitlines()) if a != b] == [before]


def test_the_designs(spec):
    """The main job's row and the 15-cell row; the main job's is the spec's."""
    assert DESIGNS == {"main_job": None, "row_15_cells": {"design": {"tile": {"cells": 15}}}}
    assert int(spec.design["tile"]["cells"]) != 15


@pytest.mark.parametrize("bad", [("OUTP", "OUTP"), ("OUTP", "NOPE"), ("NOPE", "OUTN")])
def test_swap_refuses_what_is_not_there(spec, bad):
    with pytest.raises(ValueError):
        swap(netlist.row_netlist(spec), CELL, *bad)
    with pytest.raises(ValueError):
        swap(netlist.row_netlist(spec), "dactrim_no_cell", "OUTP", "OUTN")


# ---- the port-order reader (no kit) --------------------------------------------------------------

ROW3 = netlist.row_ports(3)


def test_port_order_equal_lists_no_error():
    assert netgen.port_order(ROW3, list(ROW3), TOP) == []
    assert netgen.port_order(ROW3, [p.lower() for p in ROW3], TOP) == []   # SPICE names have no case


@pytest.mark.parametrize("i,j", [(0, 1), (0, len(ROW3) - 1), (4, 11)])
def test_port_order_swap_both_orders(i, j):
    """Two ports exchanged: two errors, each naming the position and which side holds which
    name; with the lists handed the other way round, the sides change places."""
    other = list(ROW3)
    other[i], other[j] = other[j], other[i]
    for lay, sch in ((ROW3, other), (other, ROW3)):
        errs = netgen.port_order(lay, sch, TOP)
        assert errs == [f"{TOP}: port order: position {i + 1}: layout {lay[i]} vs schematic {sch[i]}",
                        f"{TOP}: port order: position {j + 1}: layout {lay[j]} vs schematic {sch[j]}"], errs


def test_port_order_different_names_and_twice():
    errs = netgen.port_order(ROW3[:-1], ROW3, TOP)
    assert errs == [f"{TOP}: ports only in the layout: -; only in the schematic: vsub"]
    errs = netgen.port_order(ROW3, ROW3[:-1] + ["VSS"], TOP)
    assert any("named twice in the schematic" in e and "vss" in e for e in errs), errs
    assert any("only in the layout: vsub" in e for e in errs), errs
    assert netgen.port_order([], [], TOP) == []


def test_ports_of_reads_continuations_and_refuses(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* x\n.SUBCKT Dactrim_Unary_Row OUTP OUTN\n+ SWP0 SWN0\n+ VSUB\nX0 a b c\n.ends\n")
    assert netgen.ports_of(p, TOP) == ["OUTP", "OUTN", "SWP0", "SWN0", "VSUB"]
    with pytest.raises(netgen.NetgenError, match="no .subckt dactrim_other"):
        netgen.ports_of(p, "dactrim_other")
    with pytest.raises(netgen.NetgenError, match="no netlist"):
        netgen.ports_of(tmp_path / "gone.spice", TOP)


# ---- through the main job's LVS step --------------------------------------------------------------

@pytest.mark.parametrize("name", list(DESIGNS))
def test_undamaged_design_is_clean(design, name):
    """The control: the drawn design is DRC and ring clean and matches its reference."""
    d = design(name)
    assert d.layout_checks() == {"drc_magic": 0, "drc_klayout": 0, "pwell_ring": 0}
    res = d.lvs(d.ref, "undamaged")
    assert res["match"] and res["count"] == 0, res["errors"]


CASE_SWAPS = [("OUTP", "OUTN"), ("SWP", "SWN"), ("B", "VSS")]   # the case's, and its two non-output examples


@pytest.mark.parametrize("name", list(DESIGNS))
def test_case_swaps_fail_lvs_alone(design, name):
    """The case's damage and its non-output swaps, each through the main job's LVS step: LVS
    fails on Netgen's comparison. Then DRC, the KLayout deck and the ring check, run again on
    the same layout folder, are clean, and the GDS is the one drawn."""
    d = design(name)
    gds = sha(d.built["gds"])
    for pair in CASE_SWAPS:
        res = d.lvs(swap(d.ref, CELL, *pair), "_".join(pair))
        assert not res["match"] and res["count"] >= 1, f"{name}: {pair} swapped passed LVS"
        assert [e for e in res["errors"] if "port order" not in e], (pair, res["errors"])
    assert d.layout_checks() == {"drc_magic": 0, "drc_klayout": 0, "pwell_ring": 0}
    assert sha(d.built["gds"]) == gds


@pytest.mark.parametrize("name", list(DESIGNS))
def test_every_swap_in_the_cell_line_fails(design, name):
    """Each of the cell's port pairs: the row connects the cell by position, so the parent's
    nets land on other devices and Netgen's comparison fails (not the port order: the row's
    line is untouched)."""
    d = design(name)
    pairs = list(itertools.combinations(subckt_ports(d.ref, CELL), 2))
    assert len(pairs) == 45
    missed = []
    for a, b in pairs:
        res = d.lvs(swap(d.ref, CELL, a, b), f"cell_{a}_{b}", step=False)
        if res["match"] or not [e for e in res["errors"] if "port order" not in e]:
            missed.append((a, b, res["errors"][:2]))
    assert not missed, f"{name}: {len(missed)} of {len(pairs)} swaps not caught: {missed[:5]}"


@pytest.mark.parametrize("name", list(DESIGNS))
def test_swaps_in_the_row_line_fail_on_port_order(design, name):
    """The row's own line: the nets are the same, only the order moves. Netgen matches; the
    step fails on exactly the two positions exchanged."""
    d = design(name)
    ports = subckt_ports(d.ref, TOP)
    assert ports == netlist.row_ports(d.spec.cells())
    pairs = row_pairs(ports)
    assert len(pairs) == (120 if len(ports) == 16 else len(ports))
    missed = []
    for a, b in pairs:
        res = d.lvs(swap(d.ref, TOP, a, b), f"row_{a}_{b}", step=False)
        i, j = sorted((ports.index(a), ports.index(b)))
        want = [f"{TOP}: port order: position {i + 1}: layout {ports[i]} vs schematic {ports[j]}",
                f"{TOP}: port order: position {j + 1}: layout {ports[j]} vs schematic {ports[i]}"]
        if res["match"] or res["errors"] != want:
            missed.append((a, b, res["errors"][:3]))
    assert not missed, f"{name}: {len(missed)} of {len(pairs)} swaps not caught as port order: {missed[:5]}"


# planted in copies of flow/netgen.py (deliberate test bugs): a step that stopped seeing the
# port order must let a row-line swap through, and the scan above must then report it
ORDER_FAULTS = {
    "order errors dropped": (("    errors += order\n    count += len(order)\n", ""),
                             "the top cells' port-order errors are computed and left out of the verdict"),
    "schematic order read from the layout": (
        ("port_order(ports_of(lay_spice, lay_cell), ports_of(sch_spice, sch_cell), lay_cell)",
         "port_order(ports_of(lay_spice, lay_cell), ports_of(lay_spice, lay_cell), lay_cell)"),
        "the schematic's port list is read from the layout's netlist"),
}


@pytest.mark.parametrize("fault", list(ORDER_FAULTS))
def test_planted_reader_faults_let_a_row_swap_through(design, fault, monkeypatch):
    d = design("main_job")
    swap_text, why = ORDER_FAULTS[fault]
    mod = sides.load_planted("flow/netgen.py", swap_text, why, "test_case_lvs_port_swap",
                             d.dir / f"planted_{fault.replace(' ', '_')}", monkeypatch)
    # the copy sits in the run folder: it sources the project's Tcl where that lies
    monkeypatch.setattr(mod, "TIGHT", ROOT / "flow" / "netgen_tight.tcl")
    res = d.lvs(swap(d.ref, TOP, "OUTP", "OUTN"), f"planted_{fault.replace(' ', '_')}")
    assert res["match"], f"{fault}: the planted copy still failed the swap: {res['errors']}"


# ---- beside the project's code: Netgen with the kit's setup alone ---------------------------------

def _kit_only_verdict(lay_spice, sch_spice, d) -> str:
    """netgen -batch lvs with the kit's sky130A_setup.tcl and nothing else; the report's
    last 'Final result:' line (no flow/netgen.py, no project Tcl)."""
    d.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(d))
    subprocess.run([kit.tool("netgen"), "-batch", "lvs", f"{lay_spice} {TOP}", f"{sch_spice} {TOP}",
                    str(kit.kit_file("libs.tech/netgen/sky130A_setup.tcl")), "kit_only.out"],
                   cwd=d, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    finals = re.findall(r"^Final result: (.+)$", (d / "kit_only.out").read_text(), re.M)
    assert finals, f"no 'Final result' in {d / 'kit_only.out'}"
    return finals[-1].strip()


@pytest.mark.parametrize("name", list(DESIGNS))
def test_case_verdict_with_the_kit_setup_alone(design, name):
    d = design(name)
    ext = magic.extract(d.lay, TOP, "lvs")["spice"]
    dmg = d.dir / "kit_only_damaged.spice"
    dmg.write_text(swap(d.ref, CELL, "OUTP", "OUTN"))
    assert _kit_only_verdict(ext, d.ref_path, d.dir / "kit_only_ref") == "Circuits match uniquely."
    assert _kit_only_verdict(ext, dmg, d.dir / "kit_only_dmg") == "Netlists do not match."


# ---- the step on removed or garbled inputs -----------------------------------------------------------

def _no_line(text: str, cell: str) -> str:
    return "\n".join(ln for ln in text.splitlines() if ln.split()[:2] != [".subckt", cell]) + "\n"


@pytest.mark.parametrize("garble", ["gone", "empty", "no row line", "row line renamed"])
def test_garbled_reference_is_no_verdict(design, garble):
    """A reference that is missing, empty or without the row's .subckt line: one line, no pass."""
    d = design("main_job")
    dd = d.dir / f"garbled_{garble.replace(' ', '_')}"
    dd.mkdir()
    ref = dd / "reference.spice"
    if garble != "gone":
        ref.write_text({"empty": "", "no row line": _no_line(d.ref, TOP),
                        "row line renamed": d.ref.replace(f".subckt {TOP} ", f".subckt {TOP}_x ")}[garble])
    with pytest.raises(netgen.NetgenError) as e:
        signoff.lvs_step(d.spec, d.lay, ref, dd)
    assert "\n" not in str(e.value) and "reference.spice" in str(e.value)


def test_reference_naming_a_port_twice_fails(design):
    d = design("main_job")
    res = d.lvs(d.ref.replace(f".subckt {TOP} OUTP OUTN ", f".subckt {TOP} OUTP OUTP "), "twice")
    assert not res["match"]
    assert any("named twice in the schematic" in e for e in res["errors"]), res["errors"]


def test_layout_netlist_without_its_line_is_no_verdict(design):
    """The layout side garbled: the extraction's .subckt line gone."""
    d = design("main_job")
    ext = magic.extract(d.lay, TOP, "lvs")["spice"]
    bad = d.dir / "garbled_layout.spice"
    bad.write_text(_no_line(ext.read_text(), TOP))
    with pytest.raises(netgen.NetgenError, match="garbled_layout.spice: no .subckt"):
        netgen.lvs(bad, TOP, d.ref_path, TOP, d.dir / "garbled_layout", tolerance=d.spec.lvs_tolerance())
