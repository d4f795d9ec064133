"""Render the block netlists from their Jinja2 templates (one renderer for all)."""
from __future__ import annotations

from pathlib import Path

import jinja2

from . import ROOT

BLOCKS = ROOT / "blocks"
CELL = "dactrim_unary_cell"
PAIR = "dactrim_unary_pair"


SD_EXT = 0.29   # um: S/D diffusion beyond the gate of an nf=1 device (contact + spacing)


def sd_geometry(w: float) -> dict:
    """Source/drain area (um2) and perimeter (um) of one nf=1 device of width w.
    The kit's subckt defaults are 0, which gives wrong junction currents."""
    return {"a": round(SD_EXT * w, 4), "p": round(2 * (w + SD_EXT), 4)}


def env(block: str) -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader([str(BLOCKS / block), str(BLOCKS / block / "benches")]),
                           undefined=jinja2.StrictUndefined, trim_blocks=True,
                           lstrip_blocks=True, keep_trailing_newline=True)
    e.globals["sd"] = sd_geometry
    return e


def pair_netlist(spec, unit_w_scale=(1.0, 1.0)) -> str:
    """The spine pair subckt. unit_w_scale scales each cell's unit-source W:
    (1, 1) is the design; any other value is a planted fault and gives that
    cell its own subckt name so the nominal cell keeps the canonical one."""
    d = spec.design
    cells, pair = [], []
    for s in unit_w_scale:
        name = CELL if s == 1.0 else f"{CELL}_w{str(s).replace('.', 'p')}"
        if name not in [c["name"] for c in cells]:
            cells.append({"name": name, "unit_w": round(d["unit"]["w"] * s, 4)})
        pair.append([c["name"] for c in cells].index(name))
    return env("unary_cell").get_template(f"{CELL}.spice.j2").render(
        cells=cells, pair=pair, unit=d["unit"], cascode=d["cascode"], switch=d["switch"])


def write_pair(spec, path: Path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pair_netlist(spec, **kw))
    return path
