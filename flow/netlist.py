"""Render the block netlists from their Jinja2 templates (one renderer for all)."""
from __future__ import annotations

from pathlib import Path

import jinja2

from . import ROOT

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


def _tag(x) -> str:
    return str(x).replace(".", "p")


def row_ports(n: int) -> list[str]:
    """Port order of the row tile (layout pins, LVS, benches)."""
    return (["OUTP", "OUTN"] + [f"SW{s}{i}" for i in range(n) for s in "PN"] + ["VBIAS", "VCAS"]
            + [f"B{i}" for i in range(n)] + ["VSS", "VDNW", "VSUB"])


def cell_variants(spec, n: int, unit_w_scale=None, device_scale: dict | None = None) -> tuple[list, list]:
    """(cells, row) for `n` unary cells side by side: the distinct cell subckts the template
    writes ({name, unit_w, dev}) and each position's index into them. unit_w_scale scales each
    cell's unit-source W (None: all 1, the design); any other value is a planted fault and gives
    that cell its own subckt name so the nominal cell keeps the canonical one.

    device_scale plants a fault on one single device:
    {"cell": i, "device": "XU3"|"XC"|"XSP"|"XSN", "w": factor, "l": factor, "m": count}
    (w, l default 1, m default 1 = not written). That cell gets its own subckt name
    ending in the device and its factors."""
    d = spec.design
    unit_w_scale = tuple(float(x) for x in (unit_w_scale or (1.0,) * n))
    if len(unit_w_scale) != n:
        raise ValueError(f"unit_w_scale: {len(unit_w_scale)} factors for a row of {n} cells")
    if device_scale is not None and int(device_scale["cell"]) not in range(n):
        raise ValueError(f"device_scale: cell {device_scale['cell']!r} not in 0..{n - 1}")
    cells, row = [], []
    for i, s in enumerate(unit_w_scale):
        name = CELL if s == 1.0 else f"{CELL}_w{_tag(s)}"
        dev = {}
        if device_scale is not None and int(device_scale["cell"]) == i:
            ds = device_scale
            unknown = set(ds) - {"cell", "device", "w", "l", "m"}
            if unknown:
                raise ValueError(f"device_scale: unknown keys {sorted(unknown)}")
            fw, fl, m = float(ds.get("w", 1.0)), float(ds.get("l", 1.0)), int(ds.get("m", 1))
            try:
                kind = device_kind(ds["device"], int(d["unit"]["count"]))
            except ValueError as e:
                raise ValueError(f"device_scale: {e}") from None
            nom = d[kind]
            if kind == "unit":   # a scaled unit keeps the cell's own (unit_w_scale) W
                nom = {"w": round(d["unit"]["w"] * s, 4), "l": d["unit"]["l"]}
            suffix = "".join(f"_{k}{_tag(v)}" for k, v, one in (("w", fw, 1.0), ("l", fl, 1.0), ("m", m, 1))
                             if v != one)
            if suffix:   # all factors 1: the design itself, same text and name
                # 6 digits: 0.1 % of a 0.42 um device must survive the rounding
                dev[ds["device"]] = {"w": round(nom["w"] * fw, 6), "l": round(nom["l"] * fl, 6), "m": m}
                name += f"_{ds['device'].lower()}{suffix}"
        if name not in [c["name"] for c in cells]:
            cells.append({"name": name, "unit_w": round(d["unit"]["w"] * s, 4), "dev": dev})
        row.append([c["name"] for c in cells].index(name))
    return cells, row


def cell_netlist(spec, cells: list, row=(), top: str = "", ports=()) -> str:
    """The unary cell subckts `cells` (cell_variants) and, with a `top`, the row of `row`."""
    d = spec.design
    return env("unary_cell").get_template(f"{CELL}.spice.j2").render(
        cells=cells, row=list(row), top=top, ports=list(ports), unit=d["unit"], cascode=d["cascode"],
        switch=d["switch"])


def row_netlist(spec, unit_w_scale=None, device_scale: dict | None = None) -> str:
    """The row tile subckt (spec design.tile.cells cells); faults as cell_variants (LVS
    property tests)."""
    n = int(spec.design["tile"]["cells"])
    cells, row = cell_variants(spec, n, unit_w_scale, device_scale)
    return cell_netlist(spec, cells, row, ROW, row_ports(n))


def write_row(spec, path: Path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(row_netlist(spec, **kw))
    return path
