"""LVS at the spec's W/L tolerance (issue 5 item 1): flow/netgen.lvs sources the kit's setup
and then flow/netgen_tight.tcl. One device just past the tolerance fails on a property error,
one at it passes, for each side and for W, L and m; cases in tests/cases/lvs_tolerance.yaml.
Each case damages a copy of the rendered reference (tests/plants clone_cell: one cell of the
row pointed at a copy of the cell subckt with its device scaled); the product renders only
the design.

On each LVS'd design (the main job's row and each layout case drawn as designed that LVS
must match, the 15-cell row) one device of one cell is damaged in a copy of the reference, W
just past the tolerance on the wide side and L just past it on the short side, and the main
job's LVS step (blocks/unary_cell/signoff.lvs_step) must fail on that device's property while
the undamaged reference matches; one extraction per design serves every run.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest
import yaml

import plants
from conftest import CASES, load_cases, need_kit, run_dir, spec_with
from blocks.unary_cell import layout, signoff
from flow import kit, netgen, netlist

TOP = netlist.ROW
CELL = netlist.CELL
DATA = yaml.safe_load((CASES / "lvs_tolerance.yaml").read_text())
SCH = {c["name"]: c for c in DATA["schematic"]}
LAY = {c["name"]: c for c in DATA["layout"]}
SYN = {c["name"]: c for c in DATA["synthetic"]["cases"]}


def _prop_names(res) -> set[str]:
    """Property names in the JSON's property errors (lower case, both circuits)."""
    names = set()
    for comp in json.loads(res["json"].read_text()):
        for prop in comp.get("properties", []):
            for _dev, pairs in prop:
                names |= {str(k).lower() for k, _v in pairs}
    return names


def _check(res, exp: dict, tolerance: float):
    assert res["tolerance"] == tolerance
    if exp["match"]:
        assert res["match"] and res["count"] == 0, res["errors"]
        return
    assert not res["match"], "planted size difference passed LVS"
    if "prop" in exp:
        want = exp["prop"] if isinstance(exp["prop"], list) else [exp["prop"]]
        assert any("property error" in e for e in res["errors"]), res["errors"]
        assert set(want) & _prop_names(res), (want, _prop_names(res), res["errors"][:3])
    if "setup" in exp:
        assert any(e.startswith("setup:") and exp["setup"] in e for e in res["errors"]), res["errors"]


# ---- the damage and the argument (no kit) ---------------------------------------------------------
def damage(entry: dict, n: int):
    """A case's `damage` entry on the rendered row of n cells (plants.cell_damage)."""
    return plants.cell_damage(entry, n, TOP, CELL)


def damaged_reference(spec, entry: dict | None, path: Path) -> Path:
    """The rendered row reference, damaged by `entry` when given, written to path."""
    text = netlist.row_netlist(spec)
    if entry is not None:
        text = damage(entry, spec.cells())(text)
    path.write_text(text)
    return path


def test_nominal_netlist_is_the_design(spec):
    """The renderer writes one cell subckt and the row of it: no multiplier, no other cell."""
    nominal = netlist.row_netlist(spec)
    assert " m=" not in nominal and "mult" not in nominal and f"{CELL}_" not in nominal
    assert re.findall(r"^\.subckt (\S+)", nominal, re.M) == [CELL, TOP]
    assert len(re.findall(rf"^X\d+ .* {CELL}$", nominal, re.M)) == spec.cells()


def test_damage_plants_one_device(spec):
    text = damage({"cell": 1, "device": "XU3", "w": 1.002}, spec.cells())(netlist.row_netlist(spec))
    name = f"{CELL}_planted1"
    cells = text.split(".subckt ")
    nominal = next(c for c in cells if c.startswith(CELL + " "))
    planted = next(c for c in cells if c.startswith(name + " "))
    diff = [(a, b) for a, b in zip(nominal.splitlines()[1:], planted.splitlines()[1:]) if a != b]
    assert len(diff) == 2   # XU3 and the .ends line
    w, l = (spec.design["unit"][k] for k in ("w", "l"))
    assert diff[0][1].startswith("XU3 ") and f" W={round(w * 1.002, 6):g} " in diff[0][1] and f" L={l:g} " in diff[0][1]
    assert f"X0 OUTP OUTN SWP0 SWN0 VBIAS VCAS B0 VSS VDNW VSUB {CELL}\n" in text
    assert f"B1 VSS VDNW VSUB {name}\n" in text


@pytest.mark.parametrize("bad", [{"cell": 1, "device": "XU16", "w": 1.1}, {"cell": 3, "device": "XU3", "w": 1.1},
                                 {"cell": 1, "device": "XC", "nf": 2}, {"cell": 1, "device": "XU3"}])
def test_damage_refuses(spec, bad):
    """A device not in the cell, a cell not in the row, an unknown key, factors that change
    nothing: each refused, never an undamaged copy."""
    with pytest.raises(plants.PlantError):
        damage(bad, spec.cells())(netlist.row_netlist(spec))


@pytest.mark.parametrize("tol", [0.0, -1e-3, 0.011])
def test_tolerance_range(tol):
    with pytest.raises(ValueError):
        netgen.lvs("lay.spice", TOP, "sch.spice", TOP, run_dir("lvs_tol_badarg"), tolerance=tol)


# ---- against the nominal layout ---------------------------------------------------------------
_built: dict = {}


def _design(spec_over: dict | None) -> dict:
    """Build and extract once per spec override: {spec, dir, ext} (the spec the layout saw,
    its layout folder and Magic's LVS extraction of it)."""
    from flow import magic
    key = json.dumps(spec_over, sort_keys=True)
    if key not in _built:
        tag = f"lvs_tol_layout_{len(_built)}"
        d = run_dir(tag)
        sp = spec_with(spec_over, tag)
        layout.build(sp, d)
        _built[key] = {"spec": sp, "dir": d, "ext": magic.extract(d, TOP, "lvs")}
    return _built[key]


def _extraction(spec_over: dict | None) -> dict:
    return _design(spec_over)["ext"]


@pytest.fixture(scope="module")
def nominal_ext():
    need_kit("magic", "netgen")
    yield _extraction(None)
    _built.clear()


def test_setup_is_kit_then_project(nominal_ext, spec):
    """The run's setup sources the kit's file where it lies, then flow/netgen_tight.tcl."""
    d = run_dir("lvs_tol_setup")
    res = netgen.lvs(nominal_ext["spice"], TOP, netlist.write_row(spec, d / "sch.spice"), TOP, d)
    lines = [ln for ln in res["setup"].read_text().splitlines() if not ln.startswith("#")]
    assert lines == [f"set ::dactrim_lvs_tolerance {spec.lvs_tolerance()!r}",
                     f"source {{{kit.kit_file('libs.tech/netgen/sky130A_setup.tcl')}}}",
                     f"source {{{netgen.TIGHT}}}"]
    assert res["tolerance"] == spec.lvs_tolerance() and res["match"], res["errors"]


def test_default_tolerance_is_the_spec(nominal_ext, spec):
    """Left out, the tolerance is the spec's, not the kit's 1 %: 0.2 % on one unit fails."""
    d = run_dir("lvs_tol_default")
    sch = damaged_reference(spec, {"cell": 1, "device": "XU3", "w": 1.002}, d / "sch.spice")
    res = netgen.lvs(nominal_ext["spice"], TOP, sch, TOP, d)
    _check(res, {"match": False, "prop": "w"}, spec.lvs_tolerance())


def test_broken_setup_is_no_verdict(nominal_ext, spec, monkeypatch):
    d = run_dir("lvs_tol_broken")
    tcl = d / "broken.tcl"
    tcl.write_text(DATA["broken_tcl"])
    monkeypatch.setattr(netgen, "TIGHT", tcl)
    with pytest.raises(netgen.NetgenError, match="setup did not apply"):
        netgen.lvs(nominal_ext["spice"], TOP, netlist.write_row(spec, d / "sch.spice"), TOP, d / "lvs")


@pytest.mark.parametrize("name", list(SCH))
def test_schematic_case(nominal_ext, spec, name):
    case = SCH[name]
    d = run_dir(f"lvs_tol_{name}")
    sch = damaged_reference(spec, case.get("damage"), d / "sch.spice")
    tol = float(case.get("tolerance", spec.lvs_tolerance()))
    res = netgen.lvs(nominal_ext["spice"], TOP, sch, TOP, d, tolerance=tol)
    _check(res, case["expect"], tol)
    if "merged" in case["expect"]:
        devices = [comp["devices"] for comp in json.loads(res["json"].read_text()) if "devices" in comp]
        n = case["expect"]["merged"]
        assert devices == [[[["sky130_fd_pr__nfet_01v8", n]], [["sky130_fd_pr__nfet_01v8", n]]]], devices
        log = (d / "netgen.log").read_text()
        count = spec.cells() * (int(spec.design["unit"]["count"]) + 3)
        assert log.count(f"Circuit {TOP} contains {count} device instances.") == 2


@pytest.mark.parametrize("name", list(LAY))
def test_layout_case(nominal_ext, spec, name):
    case = LAY[name]
    ext = _extraction(case["layout_spec"])
    d = run_dir(f"lvs_tol_{name}")
    sch = damaged_reference(spec, case.get("damage"), d / "sch.spice")
    res = netgen.lvs(ext["spice"], TOP, sch, TOP, d, tolerance=spec.lvs_tolerance())
    _check(res, case["expect"], spec.lvs_tolerance())


# ---- W or L just past the tolerance on each LVS'd design --------------------------------------------
def lvs_designs() -> dict:
    """{name: spec overrides} of every LVS'd design: the main job's row (the spec's cells), and
    each layout case of tests/cases/layout_faults.yaml drawn as designed (no plant, no generator
    argument, no layout-only override) that LVS must match, under its name when it overrides
    the spec (the 15-cell row)."""
    out = {"main_job": None}
    for c in load_cases("layout_faults.yaml"):
        if (c["expect"].get("lvs_match") is True and not c.get("plant") and not c.get("kwargs")
                and not c.get("layout_spec")):
            out.setdefault(c["name"] if c.get("spec") else "main_job", c.get("spec"))
    return out


DESIGNS = lvs_designs()
PAST_DEVICE = "XU3"   # a unit source of the row's last cell: the device that sets the cell's current


def within(a: float, b: float, t: float) -> bool:
    """Netgen's test on one property (the header of tests/cases/lvs_tolerance.yaml)."""
    return abs(a - b) <= t * (a + b) / 2


def just_past(t: float) -> dict:
    """{w, l}: factors on a drawn size just past tolerance t, W on the wide side, L on the
    short. Netgen passes |a - b| <= t (a + b) / 2, so against the drawn value the limits are
    (1 + t/2) / (1 - t/2) wide and its inverse short; just past is a tenth of t beyond."""
    wide = (1 + t / 2) / (1 - t / 2)
    return {"w": wide * (1 + t / 10), "l": 1 / (wide * (1 + t / 10))}


def _size(text: str, cell: str, device: str, prop: str) -> float:
    body = text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}", 1)[0]
    line = next(ln for ln in body.splitlines() if ln.split()[:1] == [device])
    return float(re.search(rf"\b{prop.upper()}=([-+\d.eE]+)", line).group(1))


def _prop_devices(res, prop: str) -> list:
    """(device class, [values of prop on both sides]) of each property error naming prop."""
    out = []
    for comp in json.loads(res["json"].read_text()):
        for pe in comp.get("properties", []):
            vals = [float(v) for _dev, pairs in pe for k, v in pairs if str(k).lower() == prop]
            if vals:
                out.append(([str(d) for d, _ in pe], vals))
    return out


def one_extraction(monkeypatch):
    """Magic's LVS extraction made once per design (_design): from here on the main job's LVS
    step runs as written, its extraction served from that run; any other extraction is an error."""
    from flow import magic

    def extract(run_dir, cell, mode="lvs"):
        for b in _built.values():
            if Path(run_dir).resolve() == b["dir"].resolve() and cell == TOP and mode == "lvs":
                return b["ext"]
        raise AssertionError(f"an extraction of {run_dir} not made once per design")
    monkeypatch.setattr(magic, "extract", extract)


def test_lvs_designs(spec):
    """The main job's row and the 15-cell row are among the LVS'd designs; the main job's is the spec's."""
    assert DESIGNS["main_job"] is None and DESIGNS["row_15_cells"] == {"design": {"tile": {"cells": 15}}}
    assert spec.cells() != 15


@pytest.mark.parametrize("t", [0.001, 0.002, 0.0005])
def test_just_past_factors(t):
    """The factors sit past Netgen's test by a tenth of t, on the side asked."""
    f = just_past(t)
    assert f["w"] > 1 > f["l"]
    for x in f.values():
        assert not within(1.0, x, t) and within(1.0, x, t * 1.2)


@pytest.mark.parametrize("name", list(DESIGNS))
def test_w_and_l_just_past_fail_the_lvs_step(nominal_ext, name, monkeypatch):
    """One unit source of the row's last cell, in a copy of the design's rendered reference: W
    just past the spec's tolerance on the wide side, then L just past it on the short side. The
    main job's LVS step (Magic's extraction, Netgen with the kit's setup, the project's Tcl, the
    spec's tolerance, the reader) fails on a property error that names the damaged device (the
    schematic's instance in the damaged cell, with the drawn and the damaged size), with no
    device or net left unmatched; the undamaged reference matches. The written sizes are
    checked past Netgen's test, not the factors only (the netlist keeps 6 decimals).
    Netgen resolves the cells' symmetry by property value before pin name, so it pairs the
    damaged cell with another drawn cell and reports those cells' pins unmatched as well."""
    des = _design(DESIGNS[name])
    sp, n, t = des["spec"], des["spec"].cells(), des["spec"].lvs_tolerance()
    one_extraction(monkeypatch)
    d = run_dir(f"lvs_tol_past_{name}")
    ref = netlist.row_netlist(sp)
    (d / "reference.spice").write_text(ref)
    res = signoff.lvs_step(sp, des["dir"], d / "reference.spice", d / "undamaged")
    assert res["tolerance"] == t and res["match"] and res["count"] == 0, res["errors"]
    k, planted = n - 1, f"{CELL}_planted{n - 1}"
    for prop, f in just_past(t).items():
        text = damage({"cell": k, "device": PAST_DEVICE, prop: f}, n)(ref)
        a, b = _size(ref, CELL, PAST_DEVICE, prop), _size(text, planted, PAST_DEVICE, prop)
        assert (b > a if prop == "w" else b < a) and not within(a, b, t) and within(a, b, 1.2 * t), (prop, a, b)
        assert re.search(rf"^X{k} .* {planted}$", text, re.M)
        sch = d / f"reference_{prop}.spice"
        sch.write_text(text)
        res = signoff.lvs_step(sp, des["dir"], sch, d / prop)
        _check(res, {"match": False, "prop": prop}, t)
        named = [(devs, vals) for devs, vals in _prop_devices(res, prop)
                 if any(x.startswith(f"{planted}:{k}/") for x in devs) and a in vals and b in vals]
        assert named, (name, prop, a, b, _prop_devices(res, prop))
        assert not [e for e in res["errors"] if re.search(r"device count|net count|unmatched", e)], res["errors"]


# ---- device classes later blocks bring ----------------------------------------------------------
@pytest.mark.parametrize("name", list(SYN))
def test_synthetic_case(spec, name):
    need_kit("netgen")
    case, syn = SYN[name], DATA["synthetic"]
    lay = {**syn["nominal"], **case.get("both", {})}
    sch = {**lay, **case.get("text", {})}
    for k, f in case.get("scale", {}).items():
        sch[k] = round(float(syn["nominal"][k]) * f, 6)
    d = run_dir(f"lvs_tol_syn_{name}")
    (d / "lay.spice").write_text(syn["netlist"].format(**lay))
    (d / "sch.spice").write_text(syn["netlist"].format(**sch))
    res = netgen.lvs(d / "lay.spice", "top", d / "sch.spice", "top", d / "lvs", tolerance=spec.lvs_tolerance())
    _check(res, case["expect"], spec.lvs_tolerance())
