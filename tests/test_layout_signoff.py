"""Layout sign-off of the row tile (dactrim_unary_row) and its planted faults: Magic
drc(full), KLayout sky130A_mr.drc, the isolated-p-well ring check, extraction, Netgen LVS
against netlist.write_row and the post-layout trim sweep. Cases come from
tests/cases/layout_faults.yaml; each case is built once into <test build>/layout_<case>/
and each check runs only when asked for. A planted fault is a deliberate test bug,
tests/plants/unary_layout_<fault>.patch, applied to copies of the layout code that build the
case's tile; the product takes no fault argument. The generator's own behaviour (any cell
count, pins, measured figures) and what each patch draws are tested without the kit below.
"""
from __future__ import annotations

import inspect
import re
from collections import Counter
from pathlib import Path

import pytest

import plants
from conftest import deep_merge, load_cases, need_kit, run_dir, spec_with
from blocks.unary_cell import bench, layout, signoff
from flow import gates, kit, layout as fl, netlist

TOP = layout.TOP
CASES = {c["name"]: c for c in load_cases("layout_faults.yaml")}
KDRC_THREADS = 2   # the suite shares the machine: at most 3 cores


class Run:
    """One case: the layout is built once; each check is computed on first use."""

    def __init__(self, case, spec):
        from flow import kdrc, magic, netgen, ringcheck
        self.case, self.exp = case, case["expect"]
        self.spec = spec_with(case.get("spec"), f"layout_{case['name']}") if case.get("spec") else spec
        self.bodies = self.spec.bodies()
        self.dir = run_dir(f"layout_{case['name']}")
        # layout_spec: the generator alone sees it (a plain design dict, not a re-validated
        # spec: a unit drawn off size is a layout fault, not a new design)
        design = deep_merge(self.spec.design, (case.get("layout_spec") or {}).get("design", {}))
        if case.get("plant"):   # the patched copies build the tile; the checks below are the product's
            with pytest.MonkeyPatch.context() as mp:
                self.built = planted(case, self.dir / "plant", mp).build(design, self.dir)
        else:
            self.built = layout.build(design, self.dir)
        self.magic, self.netgen, self.kdrc_mod, self.ring_mod = magic, netgen, kdrc, ringcheck
        self._cache = {}

    def _get(self, key, fn):
        if key not in self._cache:
            self._cache[key] = fn()
        return self._cache[key]

    @property
    def drc(self):
        return self._get("drc", lambda: self.magic.drc(self.dir, TOP))

    @property
    def kdrc(self):
        return self._get("kdrc", lambda: self.kdrc_mod.run(self.built["gds"], TOP, self.dir / "kdrc",
                                                          threads=KDRC_THREADS))

    @property
    def ring(self):
        return self._get("ring", lambda: self.ring_mod.check(self.built["gds"], TOP, bodies=self.bodies))

    @property
    def ext(self):
        return self._get("ext", lambda: self.magic.extract(self.dir, TOP, "lvs"))

    @property
    def pex(self):
        return self._get("pex", lambda: self.magic.extract(self.dir, TOP, "pex"))

    def lvs_against(self, sch, sub):
        return self.netgen.lvs(self.ext["spice"], TOP, sch, TOP, self.dir / sub)

    @property
    def lvs(self):
        return self._get("lvs", lambda: self.lvs_against(
            netlist.write_row(self.spec, self.dir / "sch.spice"), "lvs"))

    @property
    def rc(self):
        return self._get("rc", lambda: self.magic.extract(self.dir, TOP, "rc"))

    @property
    def post(self):
        """Post-layout (RC) sweep at tt 27 C: the main job covers every corner of the nominal."""
        return self._get("post", lambda: bench.run_dc(
            self.spec, self.rc["spice"], self.dir / "post", conditions=POST_CONDITIONS,
            workers=2, tie_sub=bench.sub_merged(self.rc["shorted"])))


POST_CONDITIONS = [("tt", 27.0)]
_runs: dict = {}
LAYOUT_PY = "blocks/unary_cell/layout.py"


def planted(case: dict, folder, mp):
    """The row's layout module with the case's patch (tests/plants/<patch>.patch, its @KEY@
    values from the case's plant entry) applied to copies and loaded in place of the
    product's until mp is undone."""
    plant = dict(case["plant"])
    name = plant.pop("patch")
    mods = plants.load(name, folder, mp, **plant)
    assert LAYOUT_PY in mods, f"{name} does not patch {LAYOUT_PY}"
    return mods[LAYOUT_PY]


@pytest.fixture(scope="module")
def runs(spec):
    need_kit("magic", "netgen", "klayout", "ngspice")

    def get(name):
        if name not in _runs:
            _runs[name] = Run(CASES[name], spec)
        return _runs[name]
    yield get
    _runs.clear()


def _cases_with(*keys):
    return [n for n, c in CASES.items() if any(k in c["expect"] for k in keys)]


def _expect_count(exp: dict, key: str, count: int, items, matches):
    """exp[key]: exact count; exp[key_min]: at least; exp[key_rule|key_kind]: one item matches."""
    if key in exp:
        assert count == exp[key], items
    if f"{key}_min" in exp:
        assert count >= exp[f"{key}_min"], items
    for tag in ("rule", "kind"):
        if f"{key}_{tag}" in exp:
            assert any(matches(exp[f"{key}_{tag}"], i) for i in items), items


# ---- DRC and the isolated p-wells -----------------------------------------------------------
@pytest.mark.parametrize("name", _cases_with("drc", "drc_min"))
def test_magic_drc(runs, name):
    r = runs(name)
    count, msgs = r.drc
    _expect_count(r.exp, "drc", count, msgs, lambda want, m: want in m)


@pytest.mark.parametrize("name", _cases_with("kdrc", "kdrc_min"))
def test_klayout_drc(runs, name):
    r = runs(name)
    _expect_count(r.exp, "kdrc", r.kdrc["count"], list(r.kdrc["by_rule"]), lambda want, k: want in k)


@pytest.mark.parametrize("name", _cases_with("ring", "ring_min"))
def test_ring_check(runs, name):
    r = runs(name)
    _expect_count(r.exp, "ring", r.ring["count"], r.ring["violations"], lambda want, v: v.startswith(want))


def test_pwell_geometry(runs):
    """Generator geometry and the GDS agree: one DNW, N p-wells NW_IN inside its edge and
    split by strips of the kit minimum, each p-well of the measured area and perimeter."""
    r = runs("nominal")
    info = r.built["info"]
    n = r.spec.cells()
    dnw, pws = info["dnw"], info["pwell"]
    assert len(pws) == n and len(r.ring["wells"]) == n
    assert pws[0][0] - dnw[0] == pytest.approx(fl.NW_IN) and dnw[2] - pws[-1][2] == pytest.approx(fl.NW_IN)
    assert all(dnw[3] - pw[3] == pytest.approx(fl.NW_IN) for pw in pws)
    assert all(b[0] - a[2] == pytest.approx(fl.NW_W) for a, b in zip(pws, pws[1:]))
    for w, box in zip(r.ring["wells"], pws):
        assert w["bbox"] == pytest.approx(list(box))
        assert w["area"] == pytest.approx(info["pwell_area_um2"], rel=1e-3)
        assert w["perimeter"] == pytest.approx(info["pwell_perim_um"], rel=1e-3)
        assert w["closed"] and w["ptap"]
    assert len(r.ring["rings"]) == 1      # the ring and its strips: one n-well


def test_pwell_in_spec(spec):
    """The spec's p-well (it sizes the bench's pw/DNW diode) is the drawn one, within 2 %."""
    info = layout.info(spec)
    assert info["pwell_area_um2"] == pytest.approx(spec.value("pwell", "area"), rel=0.02)
    assert info["pwell_perim_um"] == pytest.approx(spec.value("pwell", "perim"), rel=0.02)


# ---- the generator (no kit) -----------------------------------------------------------------
ROW3_PORTS = ["OUTP", "OUTN", "SWP0", "SWN0", "SWP1", "SWN1", "SWP2", "SWN2", "VBIAS", "VCAS",
              "B0", "B1", "B2", "VSS", "VDNW", "VSUB"]


def _design(spec, cells=None, **unit):
    d = deep_merge(spec.design, {"unit": unit} if unit else {})
    if cells is not None:
        d["tile"] = {"cells": cells}
    return d


def test_pin_contract(spec):
    """Ports in the schematic's order (OUTP OUTN SWP<i> SWN<i>... VBIAS VCAS B<i>... VSS VDNW
    VSUB), top cell dactrim_unary_row, one label + port per pin in that order."""
    assert TOP == "dactrim_unary_row" == netlist.ROW
    assert layout.pins(3) == ROW3_PORTS == netlist.row_ports(3)
    text = layout.tcl(layout.params(_design(spec, 3)))
    ports = re.findall(r"label (\S+) c \S+; port make (\d+)", text)
    assert [n for n, _ in ports] == ROW3_PORTS and [int(k) for _, k in ports] == list(range(1, 17))
    assert f"load {TOP} -silent" in text


@pytest.mark.parametrize("n", [2, 3, 4, 15])
def test_any_cell_count(spec, n):
    """N cells at one pitch in one DNW with N-1 strips: the tile grows by exactly one pitch
    per cell, every p-well is the same, every pin is drawn."""
    g = layout.shapes(layout.params(_design(spec, n)))
    info = g.info
    one = layout.shapes(layout.params(_design(spec, n + 1))).info
    assert one["tile_w"] == pytest.approx(info["tile_w"] + info["cell_pitch"])
    assert one["tile_h"] == info["tile_h"]
    assert len(info["pwell"]) == n and len({(fl.snap(b[2] - b[0]), fl.snap(b[3] - b[1])) for b in info["pwell"]}) == 1
    assert [r[0] for r in g.rects].count("dnwell") == 1
    strips = [r for r in g.rects if r[0] == "nwell" and r[2] == info["dnw"][1] and r[4] == info["dnw"][3]]
    assert len(strips) == n - 1 and all(r[3] - r[1] == pytest.approx(fl.NW_W) for r in strips)
    assert sorted(lab[0] for lab in g.labels) == sorted(netlist.row_ports(n))
    assert info["pwell_w"] == pytest.approx(info["body_ring"][0] + 2 * fl.PTAP_NW)


def test_sizes_only_from_the_spec(spec):
    """Unit, cascode and switch sizes and the cell count come from the spec: changing one
    changes the drawing (nothing of the old W = L = 1 um hard-coded)."""
    nom = layout.info(spec)
    assert nom["cells"] == spec.cells()
    w = layout.info(_design(spec, w=1.0, l=1.0))
    assert w["cell_pitch"] > nom["cell_pitch"] and w["tile_h"] > nom["tile_h"]
    assert w["gate_area_um2"] == pytest.approx(spec.cells() * 16 * 1.0)
    assert nom["gate_area_um2"] == pytest.approx(spec.cells() * 16 * spec.design["unit"]["w"] * spec.design["unit"]["l"])
    four = layout.params(_design(spec, count=16, rows=4))
    assert four["fingers"] == 4 and four["row_pairs"] == 2
    assert layout.info(_design(spec, count=16, rows=4))["tile_h"] > nom["tile_h"]


def test_band_fits_the_cell(spec):
    """At the spec's size the cascode + switch band fits under the array, centred, with
    met2 room to spare on both sides; a short array widens the cell instead of failing."""
    info = layout.info(spec)
    lo, hi = info["band_room"]
    assert info["band_shift"] == 0 and info["widen"] == 0 and lo <= info["band_x"] <= hi
    assert info["band_w"] + 0.21 < info["cell_pitch"]
    small = layout.info(_design(spec, w=0.42, l=0.42))
    assert small["widen"] > 0 and small["band_x"] == pytest.approx(small["band_room"][0])


# ---- planted layout faults: patches applied to copies ---------------------------------------
PATCHES = sorted(plants.HERE.glob("unary_layout_*.patch"))
PLANTED = [n for n, c in CASES.items() if c.get("plant")]


def test_product_takes_no_fault_argument():
    """The layout and its chain take the design and where to write, nothing else: a fault is
    planted by a patch on a copy, never by an argument."""
    want = {layout.params: ["spec"], layout.info: ["spec"], layout.write_tcl: ["spec", "out_dir"],
            layout.build: ["spec", "run_dir"], signoff.layout_chain: ["spec", "out", "steps"],
            fl.dnw_wells: ["g", "x1", "y1", "x2", "y2", "strips", "strip_w"],
            fl.device_band: ["g", "xa", "ytop", "cas_w", "cas_l", "sw_w", "sw_l", "ns_from"],
            fl.Geometry.ring: ["self", "kind", "x1", "y1", "x2", "y2", "w", "metal"]}
    for fn, args in want.items():
        assert list(inspect.signature(fn).parameters) == args, fn.__qualname__
    assert not hasattr(layout, "FAULTS") and not hasattr(layout, "OPEN_NETS")


def test_nominal_script_names_no_fault(spec):
    """The nominal paint script's header names the design's sizes only."""
    text = layout.tcl(layout.params(spec))
    head = [ln for ln in text.splitlines() if ln.startswith("#")]
    assert len(head) == 2 and head[1].startswith("# params: ")
    assert "fault" not in text


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(path):
    """Every planted layout patch says in its first lines that it is a deliberate test bug,
    patches the row's layout (and flow/layout.py only where the fault lives there) and is
    planted by some case."""
    head = path.read_text().splitlines()[:3]
    assert any(plants.HEADER in ln for ln in head), head
    files = plants.patched_files(path.read_text())
    assert LAYOUT_PY in files and set(files) <= {LAYOUT_PY, "flow/layout.py"}, files
    assert path.stem in {CASES[n]["plant"]["patch"] for n in PLANTED}, f"{path.stem}: no case plants it"


def test_patches_found():
    assert len(PATCHES) == 11 and PLANTED


def _body(text: str) -> list:
    return [ln for ln in text.splitlines() if not ln.startswith("#")]


@pytest.mark.parametrize("name", PLANTED)
def test_planted_patch_changes_the_script(spec, name, monkeypatch):
    """Each fault case's patch draws something: the paint script of the patched copy (its
    header aside) differs from the nominal's; a patch that plants nothing fails here. The
    product's module is the original again once the copy is unloaded."""
    case = CASES[name]
    s = spec_with(case.get("spec"), f"plant_{name}") if case.get("spec") else spec
    design = deep_merge(s.design, (case.get("layout_spec") or {}).get("design", {}))
    nominal = layout.tcl(layout.params(design))
    product = Path(layout.__file__)
    with pytest.MonkeyPatch.context() as mp:
        copy = planted(case, run_dir(f"plant_{name}"), mp)
        # the main job's chain (signoff.layout_chain) builds with the copy
        assert Path(copy.__file__) != product and signoff.layout is copy
        got = copy.tcl(copy.params(design))
    assert _body(got) != _body(nominal), f"{name}: {case['plant']} plants nothing"
    assert Path(signoff.layout.__file__) == product and layout.tcl(layout.params(design)) == nominal


def _patched(spec, name, **subs):
    """The tile drawn by the product's code with patch `name` applied to copies."""
    with pytest.MonkeyPatch.context() as mp:
        folder = run_dir("_".join([f"plant_{name}"] + [f"{k}{v}" for k, v in subs.items()]))
        copy = plants.load(name, folder, mp, **subs)[LAYOUT_PY]
        return copy.shapes(copy.params(spec))


def _diff(spec, name, **subs):
    rects = Counter(layout.shapes(layout.params(spec)).rects)
    g = _patched(spec, f"unary_layout_{name}", **subs)
    got = Counter(g.rects)
    return sorted(r[0] for r in (got - rects).elements()), sorted(r[0] for r in (rects - got).elements()), g


def test_planted_patches_draw_only_their_fault(spec):
    """Each patch adds or removes only its own shapes."""
    nom = layout.shapes(layout.params(spec))
    added, removed, g = _diff(spec, "cut_ring_tap")
    assert added == [] and removed == ["metal1"]              # the VDNW bridge
    assert g.labels == nom.labels
    added, removed, _ = _diff(spec, "join_bodies", I=0, J=1)
    assert removed == [] and added == sorted(["mcon"] * 2 + ["via1", "metal1", "metal2"] * 2 + ["metal2"])
    added, removed, _ = _diff(spec, "short_nets", A="OUTP", B="OUTN")
    assert removed == [] and added == ["metal1"]
    added, removed, _ = _diff(spec, "strap_body_to_sub", CELL=2)
    assert removed == [] and added == ["metal1", "metal2", "via1"]
    added, removed, _ = _diff(spec, "strip_gap", GAP=2.0)
    assert added == ["nwell", "nwell"] and removed == ["nwell"]
    added, removed, _ = _diff(spec, "ring_gap", GAP=1.0)
    assert set(added) | set(removed) <= {"nwell", "nsd", "nsc", "li", "mcon", "metal1"}
    assert added.count("nwell") == 2 and removed.count("nwell") == 1
    added, removed, g = _diff(spec, "dnw_neighbour", GAP=6.3)
    assert removed == [] and sorted(set(added)) == ["dnwell", "li", "mcon", "metal1", "nsc", "nsd", "nwell"]
    assert g.info == nom.info                                    # the tile's figures exclude it
    nb = [r for r in g.rects if r[0] == "dnwell" and r not in nom.rects][0]
    assert nb[1] - nom.info["dnw"][2] == pytest.approx(6.3) and nb[3] - nb[1] == pytest.approx(fl.DNW_W)
    # met1_neighbour: one met1 box, 0.4 x 0.3 um, its left edge GAP right of the VDNW pad's
    added, removed, g = _diff(spec, "met1_neighbour", GAP=0.135)
    assert removed == [] and added == ["metal1"] and g.info == nom.info
    box = [r for r in g.rects if r not in nom.rects][0]
    pad = [r for r in nom.rects if r[0] == "metal1" and r[2] == box[2] and r[4] == box[4]]
    assert len(pad) == 1 and box[1] - pad[0][3] == pytest.approx(0.135)
    assert (box[3] - box[1], box[4] - box[2]) == (pytest.approx(0.4), pytest.approx(0.3))
    for net in ("NS", "B"):
        added, removed, _ = _diff(spec, "open_net", NET=net)
        assert removed and set(added) <= {"metal1"}, net          # B: a bare met1 pad replaces the via
    # cell_unit_w: only cell 1's array and its vias on the drain bus and gate spine move (within
    # its body ring's x span), the figures but the gate area stay; the spec's own W gives the
    # nominal drawing
    added, removed, g = _diff(spec, "cell_unit_w", CELL=1, W=0.795)
    assert added and removed and set(added) | set(removed) <= \
        {"ndiff", "poly", "pc", "li", "ndc", "mcon", "metal1", "via1", "metal2"}
    x1, _, x2, _ = _cell_rings(nom)[1]
    moved = (Counter(g.rects) - Counter(nom.rects)) + (Counter(nom.rects) - Counter(g.rects))
    assert all(x1 <= r[1] and r[3] <= x2 for r in moved.elements())
    assert g.labels == nom.labels
    assert g.info["gate_area_um2"] == pytest.approx(nom.info["gate_area_um2"] - 16 * 0.005 * spec.design["unit"]["l"])
    assert {k: v for k, v in g.info.items() if k != "gate_area_um2" and not k.startswith("overhead")} == \
        {k: v for k, v in nom.info.items() if k != "gate_area_um2" and not k.startswith("overhead")}
    assert _patched(spec, "unary_layout_cell_unit_w", CELL=1, W=spec.design["unit"]["w"]).rects == nom.rects
    g = _patched(spec, "unary_layout_strip_w", W=0.835)
    strips = [r for r in g.rects if r[0] == "nwell" and r[2] == g.info["dnw"][1] and r[4] == g.info["dnw"][3]]
    assert len(strips) == spec.cells() - 1 and all(r[3] - r[1] == pytest.approx(0.835) for r in strips)
    assert g.info["cell_pitch"] == pytest.approx(nom.info["cell_pitch"] - 0.005)
    assert _patched(spec, "unary_layout_strip_w", W=fl.NW_W).rects == nom.rects   # the kit's value: the row


def _cell_rings(g):
    """Each cell's body ring box (outer edge), left to right: its p-well less PTAP_NW."""
    return [(b[0] + fl.PTAP_NW, b[1] + fl.PTAP_NW, b[2] - fl.PTAP_NW, b[3] - fl.PTAP_NW) for b in g.info["pwell"]]


@pytest.mark.parametrize("design, msg", [
    ({"tile": {"cells": 1}}, "at least 2"),
    ({"unit": {"w": 0.8, "l": 0.8, "count": 16, "rows": 3}}, "rows"),
    ({"unit": {"w": 0.8, "l": 0.8, "count": 12, "rows": 4}}, "even"),
])
def test_layout_bad_design_raises(spec, design, msg):
    with pytest.raises(ValueError, match=msg) as e:
        layout.params(deep_merge(spec.design, design))
    assert "\n" not in str(e.value)


# ---- LVS ----------------------------------------------------------------------------------
@pytest.mark.parametrize("name", _cases_with("lvs_match"))
def test_lvs(runs, name):
    r = runs(name)
    res = r.lvs
    if r.exp["lvs_match"]:
        assert res["match"] and res["count"] == 0, f"{name}: LVS errors {res['errors']}"
    else:
        assert not res["match"], f"{name}: planted fault passed LVS"
        assert res["count"] >= r.exp.get("lvs_min_count", 1), f"{name}: {res['errors']}"


@pytest.mark.parametrize("name", _cases_with("shorted"))
def test_shorted_ports_reported(runs, name):
    r = runs(name)
    a, b = r.exp["shorted"]
    msgs = r.ext["shorted"]
    assert any(a in m and b in m for m in msgs), f"{name}: no '{a}'/'{b}' short reported: {msgs}"
    assert a not in r.ext["ports"] or b not in r.ext["ports"]


def test_lvs_compares_properties(runs):
    """The schematic with cell 1's unit W scaled by 1.1 must fail on a property error: the
    rendered reference with row instance X1 pointed at a copy of the cell whose units (XU<k>)
    are 1.1 x wide (a damaged copy; the layout is the nominal)."""
    r = runs("nominal")
    text = plants.clone_cell(netlist.row_netlist(r.spec), TOP, "X1", netlist.CELL,
                             plants.scale_devices(r"XU\d+", w=1.1))
    sch = r.dir / "sch_w1p1.spice"
    sch.write_text(text)
    res = r.lvs_against(sch, "lvs_w1p1")
    assert not res["match"]
    assert any("property" in e for e in res["errors"]), res["errors"]


# ---- extraction ----------------------------------------------------------------------------
def _bodies(spice_text: str) -> dict:
    """{body net: count} of the nfet instances in a Magic netlist."""
    out = {}
    for ln in spice_text.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("X") and len(t) > 5 and "nfet_01v8" in t[5]:
            out[t[4]] = out.get(t[4], 0) + 1
    return out


def _per_body(spec) -> dict:
    """Every body carries its cell's units; VSUB the cascode and two switches of each cell."""
    count = int(spec.design["unit"]["count"])
    return {**{b: count for b in spec.bodies()}, "VSUB": 3 * spec.cells()}


@pytest.mark.parametrize("mode", ["lvs", "pex"])
def test_bodies_distinct(runs, mode):
    r = runs("nominal")
    ext = r.ext if mode == "lvs" else r.pex
    assert not ext["shorted"], ext["shorted"]
    for n in r.exp["distinct"]:
        assert n in ext["ports"], f"{mode}: port {n} missing: {ext['ports']}"
    assert ext["ports"] == netlist.row_ports(r.spec.cells())
    assert _bodies(ext["spice"].read_text()) == _per_body(r.spec)


def test_pex_units_and_caps(runs):
    r = runs("nominal")
    text = r.pex["spice"].read_text()
    d = r.spec.design
    for ln in text.splitlines():
        if ln.startswith("X") and "nfet_01v8" in ln:
            w = float(re.search(r"\bw=([\d.]+)", ln).group(1))
            assert w in (d["unit"]["w"], d["cascode"]["w"], d["switch"]["w"]), ln   # um, not m
    assert re.search(r"^C\d+ ", text, re.M), "no parasitic capacitors in the pex netlist"


def _junctions(text: str) -> Counter:
    """Counter of (W, L, {(as, ps), (ad, pd)}) over the nfet_01v8 lines of a netlist
    (source and drain unordered: Magic names either end first)."""
    out = Counter()
    for ln in text.splitlines():
        if "nfet_01v8" not in ln or ln[:1] not in "Xx":
            continue
        v = {k.lower(): round(float(x), 4) for k, x in re.findall(r"\b(\w+)=([\d.eE+-]+)", ln)}
        out[(v["w"], v["l"], tuple(sorted([(v["as"], v["ps"]), (v["ad"], v["pd"])])))] += 1
    return out


def test_drawn_sd_is_the_schematics(runs):
    """The S/D area and perimeter the schematic carries (flow/netlist.py SD_EXT, SD_BAND,
    unit.rows) are what Magic extracts from the drawing, device by device."""
    r = runs("nominal")
    sch = netlist.row_netlist(r.spec)
    cell = sch.split(f".subckt {netlist.CELL} ", 1)[1].split(".ends", 1)[0]
    want = Counter({k: n * r.spec.cells() for k, n in _junctions(cell).items()})
    assert _junctions(r.pex["spice"].read_text()) == want


# ---- post-layout trim sweep (the bench owner's expectations) ---------------------------------
@pytest.mark.parametrize("name", _cases_with("post"))
def test_post_layout(runs, name, spec, sch):
    r = runs(name)
    assert list(r.post) == POST_CONDITIONS
    for (corner, temp), res in r.post.items():
        assert res["ran"]["lib"] == spec.lib(corner) and res["ran"]["temps"] == [temp]
    dc, mc = sch["dc"], sch["mc"]
    if r.spec.cells() != spec.cells():   # another row length: its own schematic sweep, no MC
        dc = bench.run_dc(r.spec, netlist.write_row(r.spec, r.dir / "sch_post.spice"), r.dir / "sch_post",
                          conditions=POST_CONDITIONS, workers=2)
        mc, spec = {}, r.spec
    figs, _ = bench.figures(spec, dc, mc, post=r.post, kit_dir=str(kit.pdk_dir()))
    post_only = {rid: {"values": {k: v for k, v in f["values"].items() if k.endswith(" post")},
                       "reasons": {k: v for k, v in f["reasons"].items() if k.endswith(" post")}}
                 for rid, f in figs.items()}
    win = bench.window(spec)
    for cond, f in ((bench.cond_key(*c, "post"), bench.trim_figures(spec, x, win)) for c, x in r.post.items()):
        post_only["cell_trim_reach"]["values"][cond] = min(c["reach_pct"] for c in f["cells"])
    got = {v["id"]: v for v in gates.judge(spec, post_only)}
    for rid, want in r.exp["post"].items():
        assert got[rid]["status"] == want, (rid, got[rid])


# ---- resistive extraction (rc) ----------------------------------------------------------------
def test_rc_extraction(runs):
    """extresist on the flat tile: parasitic R on the source, output and body nets, the row's
    ports kept, W/L in um, and each unit device's body (Magic names it B<i>.t<k>, not B<i>)
    resolves through the p-well resistors to its own body port."""
    from flow import ngspice
    r = runs("nominal")
    ext = r.rc
    text = ext["spice"].read_text()
    assert not ext["shorted"], ext["shorted"]
    assert ext["ports"] == netlist.row_ports(r.spec.cells())
    res = [ln.split() for ln in text.splitlines() if ln[:1] == "R"]
    assert res and all(float(t[3]) > 0 for t in res), "no parasitic resistors in the rc netlist"
    nets = ngspice.rc_nets(text, TOP)
    assert {"VSS", "OUTP", "OUTN", *r.bodies} <= {nets[t[1]] for t in res}
    devs = ngspice.leaf_devices_rc(text, TOP, "sky130_fd_pr__nfet_01v8")
    assert Counter(n[3] for _, n in devs) == _per_body(r.spec)
    sch = netlist.write_row(r.spec, r.dir / "sch_rc.spice").read_text()   # no R: unchanged
    assert ngspice.leaf_devices_rc(sch, TOP, "sky130_fd_pr__nfet_01v8") == \
        ngspice.leaf_devices(sch, TOP, "sky130_fd_pr__nfet_01v8")
    d = r.spec.design
    sizes = {(d[k]["w"], d[k]["l"]) for k in ("unit", "cascode", "switch")}
    units = 0
    for ln in text.splitlines():
        if ln.startswith("X") and "nfet_01v8" in ln:
            wl = tuple(float(re.search(rf"\b{p}=([\d.]+)", ln).group(1)) for p in "wl")
            assert wl in sizes, ln                                            # um, not m
            if nets.get(ln.split()[4]) in r.bodies:
                assert wl == (d["unit"]["w"], d["unit"]["l"]), ln
                units += 1
    assert units == r.spec.cells() * int(d["unit"]["count"])
