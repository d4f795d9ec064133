"""The reference/calibration unit's and cascode bias's netlist (the LVS reference too):
dactrim_refbias and dactrim_calunit rendered from dactrim_refbias.spice.j2 with the spec's
`refbias` sizes and the M1 sizes (dac: unit sizes, replicas; design: the cell cascode).

The calibration unit is drawn wider than its geometry by the model's W scale
(dacmodel/calmodel.cal_wscale: cal_lsb I_LSB at tt 27 C on the binary line), on the 5 nm grid."""
from __future__ import annotations

from pathlib import Path

from dacmodel import budget, calmodel
from flow import kit
from flow.netlist import SD_EXT, env

CELL = "dactrim_refbias"
CAL = "dactrim_calunit"
PORTS = ["IREF", "VBU", "VBB", "VCAS", "PREF", "VDD", "VSS", "VDNW", "VSUB"]
CAL_PORTS = ["OUTP", "OUTN", "CALON", "CALSW", "VBB", "VCAS", "PREF", "VDD", "VSS", "VDNW", "VSUB"]
GRID = 0.005


def _grid(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def cascode_for(spec, units: int) -> list:
    """[W, L] of the cascode over `units` unit sources: the cell's (design.cascode, over a
    cell of design.unit.count units) at the same current density, the kit's 0.42 um least."""
    d = spec.design
    w = float(d["cascode"]["w"]) * units / int(d["unit"]["count"])
    return [max(0.42, _grid(w)), float(d["cascode"]["l"])]


def switch_for(spec, units: int) -> list:
    """[W, L] of a steering switch over `units` unit sources, scaled as cascode_for."""
    d = spec.design
    w = float(d["switch"]["w"]) * units / int(d["unit"]["count"])
    return [max(0.42, _grid(w)), float(d["switch"]["l"])]


def design_values(spec, phys=None) -> dict:
    """Everything the template takes (also the model's and the benches' view of the sizes)."""
    r, dac, d = spec.raw["refbias"], spec.raw["dac"], spec.design
    phys = phys or calmodel.Physics(str(kit.pdk_dir()))
    des = budget.design(spec, phys)
    ws = calmodel.cal_wscale(phys, des)
    per_cell = int(d["unit"]["count"])
    ru, rb = int(dac["replicas"]["unary"]), int(dac["replicas"]["binary"])
    if ru % per_cell:
        raise ValueError(f"dac.replicas.unary = {ru} is not a whole number of {per_cell}-unit cells")
    return {
        "pmirror": [float(x) for x in r["pmirror"]], "units": dict(r["units"]),
        "unary": [float(x) for x in dac["unary"]], "binary": [float(x) for x in dac["binary"]],
        "cascode": [float(d["cascode"]["w"]), float(d["cascode"]["l"])],
        "rep": {"unary": ru, "unary_cas": ru // per_cell, "binary": rb, "binary_cas": cascode_for(spec, rb)},
        "dev": {k: [float(x) for x in v] for k, v in r["devices"].items()},
        "cal": [_grid(float(dac["cal"][0]) * ws), float(dac["cal"][1])], "cal_wscale": ws,
        "cal_lsb": des.cal_lsb,
    }


def refbias_netlist(spec) -> str:
    """The two subckts, dactrim_refbias and dactrim_calunit."""
    b = design_values(spec)
    e = env("refbias")
    e.globals["sdmin"] = SD_EXT
    return e.get_template(f"{CELL}.spice.j2").render(b=b)


def write(spec, path: Path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(refbias_netlist(spec, **kw))
    return path
