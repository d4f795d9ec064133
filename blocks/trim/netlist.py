"""The trim path's netlist (the LVS reference too): dactrim_ladder and dactrim_mux16,
rendered from dactrim_trim.spice.j2 with the ladder as dacmodel/sizing.py sizes it."""
from __future__ import annotations

from pathlib import Path

from flow.netlist import SD_EXT, env
from dacmodel import sizing

# the mux devices' S/D regions: one contact region per side as the unit array draws it,
# nothing shared (the mux layout comes with the matrix)
SD_MIN = SD_EXT


def trim_netlist(spec, win: dict) -> str:
    """The trim path's subckts: dactrim_ladder (taps of `win`, sized by dacmodel/sizing.py)
    and dactrim_mux16 (spec trim.mux)."""
    lad = sizing.ladder(spec, win)
    m = spec.raw["trim"]["mux"]
    e = env("trim")
    e.globals["sdmin"] = SD_MIN
    return e.get_template("dactrim_trim.spice.j2").render(
        taps=len(win["taps"]), vtop=win["taps"][-1], seg_w=lad["seg_w"], seg_tag=lad["seg_tag"],
        seg_l=lad["seg_l"], top_tag=lad["top_tag"], top_l=lad["top_l"],
        tg={"n": m["tg_n"], "p": m["tg_p"]}, inv={"n": m["inv_n"], "p": m["inv_p"]})


def write_trim(spec, win: dict, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim_netlist(spec, win))
    return path
