"""Sign-off on the generated layout: KLayout DRC, the ring check, LVS and the
post-layout trim sweep, for the nominal pair and each planted layout fault."""
import pytest

from conftest import load_cases, need_kit, run_dir, spec_with
from blocks.unary_cell import bench
from flow import gates, kit, netlist

CASES = load_cases("faults_layout_signoff.yaml")
BODIES = ("B0", "B1")


@pytest.fixture(scope="module", params=CASES, ids=lambda c: c["name"])
def built(request, spec):
    need_kit("magic", "netgen", "klayout", "ngspice")
    from flow import kdrc, magic, netgen, ringcheck
    case = request.param
    d = run_dir(f"post_{case['name']}")
    b = magic.build(spec_with(case.get("layout_spec"), f"layout_{case['name']}"), d / "layout",
                    **case["kwargs"])
    e = case["expect"]
    res = {"case": case, "build": b, "dir": d}
    if "kdrc" in e or "kdrc_min" in e:
        res["kdrc"] = kdrc.run(b["gds"], netlist.PAIR, d / "kdrc")
    if "ring" in e or "ring_min" in e:
        res["ring"] = ringcheck.check(b["gds"], netlist.PAIR, bodies=BODIES)
    if "lvs_match" in e:
        ext = magic.extract(d / "layout", netlist.PAIR, "lvs")
        sch = netlist.write_pair(spec, d / "lvs" / f"{netlist.PAIR}.spice")
        res["lvs"] = netgen.lvs(ext["spice"], netlist.PAIR, sch, netlist.PAIR, d / "lvs")
    if "post" in e:
        res["pex"] = magic.extract(d / "layout", netlist.PAIR, "pex")
        res["post"] = bench.run_dc(spec, res["pex"]["spice"], d / "post",
                                   conditions=spec.grid("post_layout"), workers=1, probe=False,
                                   tie_sub=bench.sub_merged(res["pex"]["shorted"]))
    return res


def test_klayout_drc(built):
    e, r = built["case"]["expect"], built.get("kdrc")
    if r is None:
        return
    if "kdrc" in e:
        assert r["count"] == e["kdrc"], r["by_rule"]
    if "kdrc_min" in e:
        assert r["count"] >= e["kdrc_min"], r["by_rule"]
    if "kdrc_rule" in e:
        assert any(e["kdrc_rule"] in k for k in r["by_rule"]), r["by_rule"]


def test_ring_check(built):
    e, r = built["case"]["expect"], built.get("ring")
    if r is None:
        return
    if "ring" in e:
        assert r["count"] == e["ring"], r["violations"]
    if "ring_min" in e:
        assert r["count"] >= e["ring_min"], r["violations"]
    if "ring_kind" in e:
        assert any(v.startswith(e["ring_kind"]) for v in r["violations"]), r["violations"]


def test_lvs(built):
    e, r = built["case"]["expect"], built.get("lvs")
    if r is None:
        return
    assert r["match"] == e["lvs_match"], r["errors"][:5]
    assert (r["count"] == 0) == e["lvs_match"]


def test_post_layout(built, spec, sch):
    e = built["case"]["expect"]
    if "post" not in e:
        return
    figs, _ = bench.figures(spec, sch["dc"], sch["mc"], post=built["post"], kit_dir=str(kit.pdk_dir()))
    post_only = {rid: {"values": {k: v for k, v in f["values"].items() if k.endswith(" post")}}
                 for rid, f in figs.items()}
    # reach margin of the extracted cells, from the post-layout sweep itself
    for cond, f in ((bench.cond_key(*c, "post"), bench.trim_figures(spec, r)) for c, r in built["post"].items()):
        post_only["cell_trim_reach"]["values"][cond] = min(c["reach_pct"] for c in f["cells"])
    got = {v["id"]: v for v in gates.judge(spec, post_only)}
    for rid, want in e["post"].items():
        assert got[rid]["status"] == want, (rid, got[rid])


def test_bodies_distinct_after_extraction(built):
    """Nominal layout: B0, B1 and VSUB are three separate ports of the extracted netlist."""
    if built["case"]["name"] != "nominal":
        return
    ports = built["pex"]["ports"]
    assert {"B0", "B1", "VSUB"} <= set(ports) and not built["pex"]["shorted"], (ports, built["pex"]["shorted"])


def test_pwell_geometry_matches_spec(built, spec):
    """The bench's p-well/DNW diode uses the drawn p-well: hold the spec value to the GDS."""
    if built["case"]["name"] != "nominal":
        return
    for w in built["ring"]["wells"]:
        assert w["area"] == pytest.approx(spec.value("pwell", "area"), rel=0.02)
        assert w["perimeter"] == pytest.approx(spec.value("pwell", "perim"), rel=0.02)
