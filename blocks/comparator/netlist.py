"""The comparator's netlist (the LVS reference too): dactrim_comparator rendered from
dactrim_comparator.spice.j2 with the spec's `comparator` sizes."""
from __future__ import annotations

from pathlib import Path

from dacmodel import area
from dacmodel.sizing import res_tag
from flow import netlist as fnet
from flow.netlist import SD_EXT, env

CELL = "dactrim_comparator"
PORTS = ["OUTP", "OUTN", "EN", "PHI1", "LATCH", "IBIAS", "CMP", "VDD", "VSS", "VSUB"]


def comparator_netlist(spec, body_scale: float = 1.0) -> tuple[str, str]:
    """(netlist text, subckt name). body_scale: every res_xhigh_po body scaled by it (a
    bench's run-time TC, dacmodel/model.res_xhigh_body_factor: ngspice drops the kit's body
    TC); the name stays, the text is then a bench's copy, not the LVS reference."""
    c = spec.raw["comparator"]
    if not body_scale > 0:
        raise ValueError(f"body_scale: a positive factor, got {body_scale!r}")
    res = {k: {"tag": res_tag(v["w"]), "l": area.res_body_length(float(v["l"]), body_scale)} for k, v in c["resistors"].items()}
    e = env("comparator")
    e.globals["sdmin"] = SD_EXT
    text = e.get_template(f"{CELL}.spice.j2").render(c=c["devices"], m=c["mirrors"], r=res)
    return text, CELL


def write(spec, path: Path, **kw) -> tuple[Path, str]:
    text, name = comparator_netlist(spec, **kw)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, name


def write_copy(spec, path: Path, temp: float, body_scale: float) -> tuple[Path, str]:
    """A bench's copy for `temp`: the netlist with its bodies scaled by body_scale (the kit's
    body factor there, dacmodel/model.res_xhigh_body_factor), its first line saying so
    (flow/netlist.COPY_HEAD), which the benches read back before they include it
    (bench._base)."""
    text, name = comparator_netlist(spec, body_scale=body_scale)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fnet.copy_text(text, body_scale, temp))
    return path, name
