"""The trim path's netlist (the LVS reference too): dactrim_ladder and dactrim_mux16,
rendered from dactrim_trim.spice.j2 with the ladder as dacmodel/sizing.py sizes it.

The benches simulate copies of it, one per temperature, whose res_xhigh_po bodies carry the
kit's body TC (ngspice drops it for the kit's voltage-dependent body; the heads' TC it
applies itself): bench_copies writes them, copy_at hands a bench the one for its
temperature and refuses any other."""
from __future__ import annotations

from pathlib import Path

from flow import kit
from flow.figures import tag
from flow import netlist as fnet
from flow.netlist import SD_EXT, env
from dacmodel import area, model, sizing

# the mux devices' S/D regions: one contact region per side as the unit array draws it,
# nothing shared (the mux layout comes with the matrix)
SD_MIN = SD_EXT


def trim_netlist(spec, win: dict, body_scale: float = 1.0, lad: dict | None = None) -> str:
    """The trim path's subckts: dactrim_ladder (taps of `win`, as dacmodel/sizing.py sizes it;
    lad: sizing's result handed in, None: sizing.ladder(spec, win)) and dactrim_mux16 (spec
    trim.mux). body_scale: every res_xhigh_po body scaled by it (area.res_body_length); 1 is
    the LVS reference."""
    if not body_scale > 0:
        raise ValueError(f"body_scale: a positive factor, got {body_scale!r}")
    lad = lad or sizing.ladder(spec, win)
    m = spec.raw["trim"]["mux"]
    e = env("trim")
    e.globals["sdmin"] = SD_MIN
    return e.get_template("dactrim_trim.spice.j2").render(
        taps=len(win["taps"]), vtop=win["taps"][-1], seg_w=lad["seg_w"], seg_tag=lad["seg_tag"],
        seg_l=[area.res_body_length(x, body_scale) for x in lad["seg_l"]], top_tag=lad["top_tag"],
        top_l=area.res_body_length(lad["top_l"], body_scale),
        tg={"n": m["tg_n"], "p": m["tg_p"]}, inv={"n": m["inv_n"], "p": m["inv_p"]})


def write_trim(spec, win: dict, path: Path, lad: dict | None = None) -> Path:
    """The LVS reference (no TC)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim_netlist(spec, win, lad=lad))
    return path


def bench_copies(spec, win: dict, out: Path, temps, lad: dict | None = None) -> dict:
    """{temp: path}: a copy of the netlist per temperature, its bodies at the kit's TC there,
    its first line saying so (flow/netlist.COPY_HEAD). lad: as trim_netlist."""
    kd, out, nets = str(kit.pdk_dir()), Path(out), {}
    lad = lad or sizing.ladder(spec, win)
    for t in dict.fromkeys(float(x) for x in temps):
        f = model.res_xhigh_body_factor(kd, t)
        p = out / f"dactrim_trim_{tag('tc', t)}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(fnet.copy_text(trim_netlist(spec, win, body_scale=f, lad=lad), f, t))
        nets[t] = p
    return nets


def copy_at(nets: dict, temp: float) -> Path:
    """The bench copy for `temp` from bench_copies' {temp: path} (flow/netlist.copy_at: a
    BenchError, the bench's condition failing by name, for a copy that is not there or does
    not carry the kit's body factor at that temperature)."""
    return fnet.copy_at(nets, temp, model.res_xhigh_body_factor(str(kit.pdk_dir()), float(temp)), "the trim netlist")
