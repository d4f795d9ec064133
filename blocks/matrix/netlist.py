"""The full matrix's netlist (the LVS reference too): the unary cells (blocks/unary_cell's
template, flow/netlist.py), the bias and the calibration unit (blocks/refbias), the binary bits,
the steering drivers and the top dactrim_matrix (dactrim_matrix.spice.j2).
"""
from __future__ import annotations

from pathlib import Path

from blocks.refbias import netlist as refbias
from flow.netlist import CELL as UNARY, SD_EXT, cell_netlist, env

CELL = "dactrim_matrix"


def n_cells(spec) -> int:
    return 2 ** int(spec.const("bits_msb")) - 1


def ports(spec) -> list[str]:
    """Port order of dactrim_matrix (benches, LVS)."""
    n, nb = n_cells(spec), int(spec.const("bits_lsb"))
    return (["OUTP", "OUTN", "IREF", "PREF"] + [f"SW{k}" for k in range(n)] + [f"BSW{b}" for b in range(nb)]
            + ["CALON", "CALSW"] + [f"B{k}" for k in range(n)] + ["VDD", "VSS", "VDNW", "VSUB"])


def bits(spec) -> list[dict]:
    """The binary segment: bit b has 2^b units of dac.binary, cascode and switch scaled."""
    unit = [float(x) for x in spec.raw["dac"]["binary"]]
    return [{"name": f"dactrim_binary_bit{2 ** b}", "units": 2 ** b, "unit": unit,
             "cascode": refbias.cascode_for(spec, 2 ** b), "switch": refbias.switch_for(spec, 2 ** b)}
            for b in range(int(spec.const("bits_lsb")))]


def matrix_netlist(spec) -> str:
    n = n_cells(spec)
    d = spec.raw["matrix"]["driver"]
    e = env("matrix")
    e.globals["sdmin"] = SD_EXT
    top = e.get_template(f"{CELL}.spice.j2").render(m={
        "top": CELL, "ports": ports(spec), "bias": refbias.CELL, "cal": refbias.CAL,
        "cells": [UNARY] * n, "bits": bits(spec), "binary": spec.raw["dac"]["binary"],
        "driver": {"n": [float(x) for x in d["n"]], "p": [float(x) for x in d["p"]]}})
    return "\n".join([refbias.refbias_netlist(spec), cell_netlist(spec), top])


def write(spec, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(matrix_netlist(spec))
    return path
