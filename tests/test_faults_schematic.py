"""Planted schematic faults and limit edges must flip the named rows."""
import pytest

from conftest import load_cases, need_kit, run_dir, spec_with
from blocks.unary_cell import bench
from flow import gates, kit, netlist


@pytest.mark.parametrize("case", load_cases("faults_schematic.yaml"), ids=lambda c: c["name"])
def test_schematic_fault(case):
    need_kit("ngspice")
    spec = spec_with(case.get("spec"), case["name"])
    d = run_dir(f"fault_{case['name']}")
    net = netlist.write_row(spec, d / f"{netlist.ROW}.spice",
                             unit_w_scale=case.get("netlist", {}).get("unit_w_scale"))
    conds = [(c, float(t)) for c, t in case["conditions"]]
    dc = bench.run_dc(spec, net, d / "dc", conditions=conds, workers=2,
                      replica_plain=case.get("bench", {}).get("replica") == "plain")
    figs, _ = bench.figures(spec, dc, {}, kit_dir=str(kit.pdk_dir()))
    got = {v["id"]: v for v in gates.judge(spec, figs)}
    for rid, want in case["expect"].items():
        assert got[rid]["status"] == want, (case["name"], got[rid])
