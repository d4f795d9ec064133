"""LVS at the spec's W/L tolerance (issue 5 item 1): flow/netgen.lvs sources the kit's setup
and then flow/netgen_tight.tcl. One device just past the tolerance fails on a property error,
one at it passes, for each side and for W, L and m; cases in tests/cases/lvs_tolerance.yaml.
"""
from __future__ import annotations

import json

import pytest
import yaml

from conftest import CASES, need_kit, run_dir, spec_with
from blocks.unary_cell import layout
from flow import kit, netgen, netlist

TOP = netlist.ROW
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


# ---- the netlist knob and the argument (no kit) ------------------------------------------------
def test_nominal_netlist_unchanged_by_knob(spec):
    nominal = netlist.row_netlist(spec)
    assert netlist.row_netlist(spec, device_scale={"cell": 1, "device": "XU3"}) == nominal
    assert " m=" not in nominal and "mult" not in nominal and f"{netlist.CELL}_" not in nominal


def test_device_scale_plants_one_device(spec):
    text = netlist.row_netlist(spec, device_scale={"cell": 1, "device": "XU3", "w": 1.002})
    name = f"{netlist.CELL}_xu3_w1p002"
    cells = text.split(".subckt ")
    nominal = next(c for c in cells if c.startswith(netlist.CELL + " "))
    planted = next(c for c in cells if c.startswith(name + " "))
    diff = [(a, b) for a, b in zip(nominal.splitlines()[1:], planted.splitlines()[1:]) if a != b]
    assert len(diff) == 2   # XU3 and the .ends line
    w, l = (spec.design["unit"][k] for k in ("w", "l"))
    assert diff[0][1].startswith("XU3 ") and f" W={round(w * 1.002, 6):g} " in diff[0][1] and f" L={l:g} " in diff[0][1]
    assert f"X0 OUTP OUTN SWP0 SWN0 VBIAS VCAS B0 VSS VDNW VSUB {netlist.CELL}\n" in text
    assert f"B1 VSS VDNW VSUB {name}\n" in text


@pytest.mark.parametrize("bad", [{"cell": 1, "device": "XU16", "w": 1.1}, {"cell": 3, "device": "XU3", "w": 1.1},
                                 {"cell": 1, "device": "XC", "nf": 2}])
def test_device_scale_rejects(spec, bad):
    with pytest.raises(ValueError):
        netlist.row_netlist(spec, device_scale=bad)


@pytest.mark.parametrize("tol", [0.0, -1e-3, 0.011])
def test_tolerance_range(tol):
    with pytest.raises(ValueError):
        netgen.lvs("lay.spice", TOP, "sch.spice", TOP, run_dir("lvs_tol_badarg"), tolerance=tol)


# ---- against the nominal layout ---------------------------------------------------------------
_built: dict = {}


def _extraction(spec_over: dict | None) -> dict:
    """Build and extract the pair once per layout spec override."""
    from flow import magic
    key = json.dumps(spec_over, sort_keys=True)
    if key not in _built:
        tag = f"lvs_tol_layout_{len(_built)}"
        d = run_dir(tag)
        layout.build(spec_with(spec_over, tag), d)
        _built[key] = magic.extract(d, TOP, "lvs")
    return _built[key]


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
    sch = netlist.write_row(spec, d / "sch.spice", device_scale={"cell": 1, "device": "XU3", "w": 1.002})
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
    kw = {k: (tuple(v) if k == "unit_w_scale" else v) for k, v in case.items()
          if k in ("device_scale", "unit_w_scale")}
    sch = netlist.write_row(spec, d / "sch.spice", **kw)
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
    kw = {k: (tuple(v) if k == "unit_w_scale" else v) for k, v in case.get("netlist", {}).items()}
    sch = netlist.write_row(spec, d / "sch.spice", **kw)
    res = netgen.lvs(ext["spice"], TOP, sch, TOP, d, tolerance=spec.lvs_tolerance())
    _check(res, case["expect"], spec.lvs_tolerance())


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
