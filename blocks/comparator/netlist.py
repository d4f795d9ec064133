"""The comparator's netlist (the LVS reference too): dactrim_comparator rendered from
dactrim_comparator.spice.j2 with the spec's `comparator` sizes. Planted faults (tests only)
give the subckt its own name, so the design keeps the canonical one."""
from __future__ import annotations

from pathlib import Path

from dacmodel import area
from dacmodel.sizing import res_tag
from flow.netlist import SD_EXT, env

CELL = "dactrim_comparator"
PORTS = ["OUTP", "OUTN", "EN", "PHI1", "LATCH", "IBIAS", "CMP", "VDD", "VSS", "VSUB"]


def comparator_netlist(spec, rl_scale=(1.0, 1.0), crossed: bool = False, body_scale: float = 1.0) -> tuple[str, str]:
    """(netlist text, subckt name). rl_scale: the two load resistors' lengths scaled (a planted
    load mismatch); crossed: the latch's outputs into the level shifter swapped (a decision of
    the wrong sense). Either gives the subckt a name of its own. body_scale: every res_xhigh_po
    body scaled by it (a bench's run-time TC, dacmodel/model.res_xhigh_body_factor: ngspice
    drops the kit's body TC); the name stays, the text is then a bench's copy, not the LVS
    reference."""
    c = spec.raw["comparator"]
    rl_scale = tuple(float(x) for x in rl_scale)
    if len(rl_scale) != 2 or min(rl_scale) <= 0:
        raise ValueError(f"rl_scale: two positive factors (OUTP, OUTN), got {rl_scale!r}")
    if not body_scale > 0:
        raise ValueError(f"body_scale: a positive factor, got {body_scale!r}")
    res = {k: {"tag": res_tag(v["w"]), "l": area.res_body_length(float(v["l"]), body_scale)} for k, v in c["resistors"].items()}
    res["load"]["l"] = [area.res_body_length(float(c["resistors"]["load"]["l"]) * f, body_scale) for f in rl_scale]
    name = CELL
    if rl_scale != (1.0, 1.0):
        name += "_rl" + "_".join(f"{f:g}".replace(".", "p") for f in rl_scale)
    if crossed:
        name += "_crossed"
    e = env("comparator")
    e.globals["sdmin"] = SD_EXT
    text = e.get_template(f"{CELL}.spice.j2").render(c=c["devices"], m=c["mirrors"], r=res, crossed=crossed)
    return text.replace(f".subckt {CELL} ", f".subckt {name} ").replace(f".ends {CELL}", f".ends {name}"), name


def write(spec, path: Path, **kw) -> tuple[Path, str]:
    text, name = comparator_netlist(spec, **kw)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, name
