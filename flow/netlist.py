"""Render the block netlists from their Jinja2 templates (one renderer for all)."""
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from . import ROOT
from .figures import BenchError

BLOCKS = ROOT / "blocks"
CELL = "dactrim_unary_cell"
ROW = "dactrim_unary_row"


# Source/drain regions as layout.py draws them; the schematic carries the same geometry,
# so its junction (body) currents are the drawn ones. The kit's defaults of 0 give wrong ones.
SD_EXT = 0.29    # um: unit-array S/D region between two gates (contact + spacing)
SD_BAND = 0.5    # um: S/D region depth of the cascode and the switches


def sd_geometry(w: float, ext: float = SD_EXT, share: float = 1.0) -> dict:
    """Area (um2) and perimeter (um, gate edge included, as BSIM4 perMod=1 wants) of one
    S/D region of depth ext beside a gate of width w; `share` of it is this device's
    (0.5 where two fingers share the region, as Magic splits it)."""
    return {"a": round(ext * w * share, 4), "p": round(2 * (w + ext) * share, 4)}


def unit_junctions(w: float, count: int, rows: int) -> list:
    """(source, drain) geometry of each unit finger as drawn: a row of f fingers has f+1
    regions, sources on the even ones (both row ends); an end region is one finger's,
    an inner region is shared by two."""
    f = count // rows
    if f * rows != count or f % 2:
        raise ValueError(f"{count} units do not make {rows} rows of an even finger count")

    def region(j):
        return sd_geometry(w, SD_EXT, 1.0 if j in (0, f) else 0.5)
    out = []
    for u in range(count):
        i = u % f
        src, drn = (i, i + 1) if i % 2 == 0 else (i + 1, i)
        out.append((region(src), region(drn)))
    return out


def device_kind(device: str, count: int) -> str:
    """'unit', 'cascode' or 'switch' for an instance name of the cell template."""
    if device == "XC":
        return "cascode"
    if device in ("XSP", "XSN"):
        return "switch"
    if device.startswith("XU") and device[2:].isdigit() and int(device[2:]) < count:
        return "unit"
    raise ValueError(f"no device {device!r} in {CELL} (XU0..XU{count - 1}, XC, XSP, XSN)")


def junctions(device: str, w: float, count: int, rows: int) -> tuple:
    """(source, drain) geometry of a cell device by instance name, as layout.py draws it:
    unit fingers XU<i> share inner regions; the cascode XC has two regions of its own; the
    switches XSP/XSN share their source region (NC) and own their drain (the output)."""
    kind = device_kind(device, count)
    if kind == "unit":
        return unit_junctions(w, count, rows)[int(device[2:])]
    if kind == "cascode":
        return sd_geometry(w, SD_BAND), sd_geometry(w, SD_BAND)
    return sd_geometry(w, SD_BAND, 0.5), sd_geometry(w, SD_BAND)


def env(block: str) -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader([str(BLOCKS / block), str(BLOCKS / block / "benches")]),
                           undefined=jinja2.StrictUndefined, trim_blocks=True,
                           lstrip_blocks=True, keep_trailing_newline=True)
    e.globals["sd"] = sd_geometry
    e.globals["junctions"] = junctions
    e.globals["sdband"] = SD_BAND
    return e


def row_ports(n: int) -> list[str]:
    """Port order of the row tile (layout pins, LVS, benches)."""
    return (["OUTP", "OUTN"] + [f"SW{s}{i}" for i in range(n) for s in "PN"] + ["VBIAS", "VCAS"]
            + [f"B{i}" for i in range(n)] + ["VSS", "VDNW", "VSUB"])


def cell_netlist(spec, n: int = 0, top: str = "", ports=()) -> str:
    """The unary cell subckt and, with a `top`, the row of `n` of it (ports: the top's)."""
    d = spec.design
    return env("unary_cell").get_template(f"{CELL}.spice.j2").render(
        cell=CELL, n=int(n) if top else 0, top=top, ports=list(ports), unit=d["unit"], unit_w=float(d["unit"]["w"]),
        cascode=d["cascode"], switch=d["switch"])


def row_netlist(spec) -> str:
    """The row tile subckt: spec design.tile.cells cells side by side."""
    n = int(spec.design["tile"]["cells"])
    return cell_netlist(spec, n, ROW, row_ports(n))


def write_row(spec, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(row_netlist(spec))
    return path


# ---- bench copies: a netlist whose res_xhigh_po bodies carry the kit's body TC ----------------
# ngspice turns the kit's res_xhigh_po body into a voltage-dependent expression and drops its TC
# (the heads' it applies), so a bench at another temperature than the model's nominal simulates a
# copy of the block's netlist with the bodies scaled (blocks/trim, blocks/comparator). The copy's
# first line says which factor it carries and for which temperature; copy_at hands a bench the
# copy for its temperature and refuses any other, so a copy mixed up or left unscaled fails the
# bench's condition by name instead of giving a figure at the wrong resistance.
COPY_HEAD = "* bench copy: res_xhigh_po bodies x{f:.9f} for {t:g} C (the kit's body TC)"
_COPY_RE = re.compile(r"\* bench copy: res_xhigh_po bodies x(\S+) for (\S+) C ")


def copy_text(text: str, factor: float, temp: float) -> str:
    """A bench copy's text: COPY_HEAD for (factor, temp), then the netlist (rendered with its
    bodies scaled by factor)."""
    return COPY_HEAD.format(f=float(factor), t=float(temp)) + "\n" + text


def copy_at(nets: dict, temp: float, want: float, what: str) -> Path:
    """The bench copy for `temp` from {temp: path}. BenchError, naming `what` (e.g. 'the trim
    netlist'), when there is none, its file is gone, or its first line does not carry `want`
    (the kit's body factor at `temp`) for that temperature: a copy for another temperature, the
    LVS reference, or a copy left unscaled."""
    temp = float(temp)
    p = next((v for k, v in nets.items() if abs(float(k) - temp) < 1e-9), None)
    if p is None:
        raise BenchError(f"no bench copy of {what} at {temp:g} C (have {sorted(float(k) for k in nets)})")
    p = Path(p)
    if not p.is_file():
        raise BenchError(f"{p.name}: the bench copy of {what} for {temp:g} C is not there")
    m = _COPY_RE.match(p.read_text().split("\n", 1)[0])
    if not m:
        raise BenchError(f"{p.name}: not a bench copy (no body-TC line)")
    try:
        f, t = float(m.group(1)), float(m.group(2))
    except ValueError:
        raise BenchError(f"{p.name}: its body-TC line does not parse") from None
    if abs(t - temp) > 1e-9 or abs(f - float(want)) > 1e-8:
        raise BenchError(f"{p.name}: bodies x{m.group(1)} for {m.group(2)} C, not the kit's "
                         f"x{float(want):.9f} at {temp:g} C")
    return p
