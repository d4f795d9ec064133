"""Layout sign-off of the spine pair: Magic drc(full), extraction, Netgen LVS, planted faults.

Cases (generator kwargs and expected outcomes) come from tests/cases/layout_faults.yaml.
Each case builds once (module-scoped) in its own folder build/tests/layout_<case>/.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from flow import BUILD, ROOT, kit

try:
    kit.pdk_dir()
    kit.tool("magic")
    kit.tool("netgen")
except kit.KitMissing as e:          # message starts with 'nokit'
    pytest.skip(str(e), allow_module_level=True)

from flow import magic, netgen, netlist, spec as specmod  # noqa: E402

TOP = magic.TOP
CASES = {c["name"]: c for c in yaml.safe_load(
    (ROOT / "tests" / "cases" / "layout_faults.yaml").read_text())["cases"]}


def _fresh(name: str) -> Path:
    d = BUILD / "tests" / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


class Run:
    """One case: build, drc, lvs extraction and Netgen, computed lazily and cached."""

    def __init__(self, case):
        self.case = case
        self.spec = specmod.load()
        self.dir = _fresh(f"layout_{case['name']}")
        self.built = magic.build(self.spec, self.dir, **case["kwargs"])
        self._drc = self._ext = self._lvs = self._pex = None

    @property
    def drc(self):
        if self._drc is None:
            self._drc = magic.drc(self.dir, TOP)
        return self._drc

    @property
    def ext(self):
        if self._ext is None:
            self._ext = magic.extract(self.dir, TOP, "lvs")
        return self._ext

    @property
    def pex(self):
        if self._pex is None:
            self._pex = magic.extract(self.dir, TOP, "pex")
        return self._pex

    @property
    def lvs(self):
        if self._lvs is None:
            sch = netlist.write_pair(self.spec, self.dir / "sch.spice")
            self._lvs = netgen.lvs(self.ext["spice"], TOP, sch, TOP, self.dir)
        return self._lvs


_runs: dict = {}


@pytest.fixture(scope="module")
def runs():
    def get(name):
        if name not in _runs:
            _runs[name] = Run(CASES[name])
        return _runs[name]
    yield get
    _runs.clear()


def _cases_with(key):
    return [n for n, c in CASES.items() if key in c["expect"]]


# ---- DRC -------------------------------------------------------------------------------
@pytest.mark.parametrize("name", _cases_with("drc") + _cases_with("drc_min"))
def test_drc(runs, name):
    r = runs(name)
    exp = r.case["expect"]
    count, msgs = r.drc
    if "drc" in exp:
        assert count == exp["drc"], f"{name}: Magic drc(full) {count} errors: {msgs}"
    if "drc_min" in exp:
        assert count >= exp["drc_min"], f"{name}: expected >= {exp['drc_min']} DRC errors, got {count}"
    if "drc_rule" in exp:
        assert any(exp["drc_rule"] in m for m in msgs), f"{name}: no '{exp['drc_rule']}' in {msgs}"


def test_gds_written(runs):
    r = runs("nominal")
    gds = r.built["gds"]
    assert gds.is_file() and gds.stat().st_size > 1000


# ---- LVS -------------------------------------------------------------------------------
@pytest.mark.parametrize("name", _cases_with("lvs_match"))
def test_lvs(runs, name):
    r = runs(name)
    exp = r.case["expect"]
    res = r.lvs
    if exp["lvs_match"]:
        assert res["match"] and res["count"] == 0, f"{name}: LVS errors {res['errors']}"
    else:
        assert not res["match"], f"{name}: planted fault passed LVS"
        assert res["count"] >= exp.get("lvs_min_count", 1), f"{name}: {res['errors']}"


@pytest.mark.parametrize("name", _cases_with("shorted"))
def test_shorted_ports_reported(runs, name):
    r = runs(name)
    a, b = r.case["expect"]["shorted"]
    msgs = r.ext["shorted"]
    assert any(a in m and b in m for m in msgs), f"{name}: no '{a}'/'{b}' short reported: {msgs}"
    assert a not in r.ext["ports"] or b not in r.ext["ports"]


def test_lvs_compares_properties(runs):
    """The schematic with cell 1's unit W scaled by 1.1 must fail on a property error."""
    r = runs("nominal")
    d = _fresh("layout_lvs_property")
    sch = netlist.write_pair(r.spec, d / "sch_w.spice", unit_w_scale=(1.0, 1.1))
    res = netgen.lvs(r.ext["spice"], TOP, sch, TOP, d)
    assert not res["match"]
    assert any("property" in e for e in res["errors"]), res["errors"]


# ---- isolated bodies: three distinct nets in both extractions ---------------------------
def _bodies(spice_text: str) -> dict:
    """{model-instance body net: count} for the nfet instances in a Magic netlist."""
    out = {}
    for ln in spice_text.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("X") and len(t) > 5 and "nfet_01v8" in t[5]:
            out[t[4]] = out.get(t[4], 0) + 1
    return out


@pytest.mark.parametrize("mode", ["lvs", "pex"])
def test_bodies_distinct(runs, mode):
    r = runs("nominal")
    ext = r.ext if mode == "lvs" else r.pex
    assert not ext["shorted"], ext["shorted"]
    for n in r.case["expect"]["distinct"]:
        assert n in ext["ports"], f"{mode}: port {n} missing: {ext['ports']}"
    assert ext["ports"] == ["OUTP", "OUTN", "SWP0", "SWN0", "SWP1", "SWN1", "VBIAS", "VCAS",
                            "B0", "B1", "VSS", "VDNW", "VSUB"]
    bodies = _bodies(ext["spice"].read_text())
    count = int(r.spec.design["unit"]["count"])
    assert bodies == {"B0": count, "B1": count, "VSUB": 6}, bodies


def test_pex_units_and_caps(runs):
    r = runs("nominal")
    text = r.pex["spice"].read_text()
    d = r.spec.design
    for ln in text.splitlines():
        if ln.startswith("X") and "nfet_01v8" in ln:
            w = float(re.search(r"\bw=([\d.]+)", ln).group(1))
            assert w in (d["unit"]["w"], d["cascode"]["w"], d["switch"]["w"]), ln   # um, not m
    assert re.search(r"^C\d+ ", text, re.M), "no parasitic capacitors in the pex netlist"


def test_pex_simulates(runs):
    """The pex netlist loads in ngspice with the kit library and gives the schematic's
    output currents at one op point (ideal sources)."""
    try:
        lib = kit.spice_lib()
        ngspice = kit.tool("ngspice")
    except kit.KitMissing as e:
        pytest.skip(str(e))
    r = runs("nominal")
    d = _fresh("layout_pex_op")
    pex = d / "pex.spice"
    pex.write_text(re.sub(rf"\b{TOP}\b", f"{TOP}_pex", r.pex["spice"].read_text()))
    sch = netlist.write_pair(r.spec, d / "sch.spice")
    b = {k: float(v["value"]) for k, v in r.spec.design["bias"].items()}
    lines = ["* pex vs schematic op", f".lib {lib} tt", f".include {sch}", f".include {pex}"]
    for tag, sub in (("s", TOP), ("p", f"{TOP}_pex")):
        pins = [f"{p}_{tag}" for p in ("OUTP", "OUTN")] + \
               ["SWP0", "SWN0", "SWP1", "SWN1", "VBIAS", "VCAS", "B0", "B1", "VSS", "VDNW", "VSUB"]
        lines.append(f"X{tag} {' '.join(pins)} {sub}")
        lines.append(f"VOP{tag} OUTP_{tag} 0 {b['vout']}")
        lines.append(f"VON{tag} OUTN_{tag} 0 {b['vout']}")
    lines += [f"VSP0 SWP0 0 {b['vsw_hi']}", "VSN0 SWN0 0 0", "VSP1 SWP1 0 0",
              f"VSN1 SWN1 0 {b['vsw_hi']}", "VB VBIAS 0 0.7", f"VC VCAS 0 {b['vcas']}",
              "VB0 B0 0 0", "VB1 B1 0 0.05", "VS VSS 0 0", f"VD VDNW 0 {b['vdnw']}", "VSB VSUB 0 0",
              ".control", "set num_threads=1", "op",
              "print i(VOPs) i(VONs) i(VOPp) i(VONp)", ".endc", ".end"]
    cir = d / "op.cir"
    cir.write_text("\n".join(lines) + "\n")
    env = kit.tool_env(d)
    env["HOME"] = str(d)
    p = subprocess.run([ngspice, "-b", cir.name], cwd=d, env=env, capture_output=True, text=True,
                       timeout=120, stdin=subprocess.DEVNULL)
    (d / "op.log").write_text(p.stdout + p.stderr)
    vals = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", p.stdout, re.M | re.I))
    assert len(vals) == 4, f"ngspice failed: {p.stdout[-1500:]} {p.stderr[-1500:]}"
    i = {k.lower(): -float(v) for k, v in vals.items()}
    assert i["vops"] > 10e-6 and i["vons"] > 10e-6, i       # both cells conduct
    for out in ("vop", "von"):
        assert abs(i[out + "p"] / i[out + "s"] - 1) < 0.01, i


# ---- geometry the benches need --------------------------------------------------------
def test_pwell_geometry(runs):
    info = runs("nominal").built["info"]
    assert info["dnw_gap"] >= 6.3
    for pw, dnw in zip(info["pwell"], info["dnw"]):
        assert pw[0] - dnw[0] == pytest.approx(1.03) and dnw[3] - pw[3] == pytest.approx(1.03)
    assert info["pwell_area_um2"] == pytest.approx(info["pwell_w"] * info["pwell_h"], rel=1e-6)
