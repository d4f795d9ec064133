"""Planted schematic faults and limit edges must flip the named rows. A fault is damage the
test does to a copy (tests/plants): the rendered row netlist (one cell's unit sources scaled)
or the rendered DC deck (the bench replica's cascode taken out); the product takes no fault."""
import pytest

import plants
from conftest import load_cases, need_kit, run_dir, spec_with
from blocks.unary_cell import bench
from flow import gates, kit, netlist

# the DC bench's replica (blocks/unary_cell/benches/_bench.j2) as a plain diode: the cascode
# line left out and the units' drain on their own gate (VDS = VGS instead of the cells' VDS)
PLAIN_DROP = ("XRC VBIAS VCAS NR 0 ",)
PLAIN_REPLACE = (("\nXREF NR VBIAS 0 VREFB ",
                  "\n* DELIBERATE TEST BUG: the replica's cascode taken out (above): a plain diode, its units"
                  " at VDS = VGS\nXREF VBIAS VBIAS 0 VREFB "),)


def damaged_row(spec, scale) -> str:
    """The row netlist with each cell k whose factor scale[k] is not 1 pointed at a copy of the
    cell whose unit sources' W (and S/D junctions) are scaled by it."""
    n = int(spec.design["tile"]["cells"])
    if len(scale) != n:
        raise ValueError(f"unit_w_scale: {len(scale)} factors for a row of {n} cells")
    text = netlist.row_netlist(spec)
    for k, f in enumerate(scale):
        if float(f) != 1.0:
            text = plants.cell_damage({"cell": k, "device": r"XU\d+", "w": float(f)}, n, netlist.ROW, netlist.CELL)(text)
    return text


@pytest.mark.parametrize("case", load_cases("faults_schematic.yaml"), ids=lambda c: c["name"])
def test_schematic_fault(case, monkeypatch):
    need_kit("ngspice")
    spec = spec_with(case.get("spec"), case["name"])
    d = run_dir(f"fault_{case['name']}")
    damage = case.get("damage", {})
    net = d / f"{netlist.ROW}.spice"
    if "unit_w_scale" in damage:
        net.write_text(damaged_row(spec, damage["unit_w_scale"]))
    else:
        netlist.write_row(spec, net)
    hit = None
    if damage.get("replica") == "plain":
        hit = plants.on_decks(monkeypatch,
                              lambda deck: plants.replace_lines(plants.drop_lines(deck, PLAIN_DROP), PLAIN_REPLACE),
                              where=lambda run, name: name == "dc" and run.parent == d / "dc")
    conds = [(c, float(t)) for c, t in case["conditions"]]
    dc = bench.run_dc(spec, net, d / "dc", conditions=conds, workers=2)
    if hit is not None:            # the damage reached every deck the bench ran
        assert sorted(r.name for r, _ in hit) == sorted(bench.tag(c, t) for c, t in conds), hit
    figs, _ = bench.figures(spec, dc, {}, kit_dir=str(kit.pdk_dir()))
    got = {v["id"]: v for v in gates.judge(spec, figs)}
    for rid, want in case["expect"].items():
        assert got[rid]["status"] == want, (case["name"], got[rid])
