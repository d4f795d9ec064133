"""The digital block against the calibration model: a fixed-seed die of the M1 model
(flow/calmodel.py) gives every cell's current at every code, the reference R, the
comparator's offset and its noise per decision; the model's own SAR gives the 15 codes the
FSM must store. The RTL testbench (tests/tb_dactrim_digital.v) and the ngspice co-simulation
read the same case as integers (1e-6 LSB)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from flow import budget, calmodel as cm, kit

SCALE = 1e6          # fixed point: currents in 1e-6 LSB (16 LSB = 1.6e7 < 2^31)


def model_case(spec, seed: int, corner: str = "tt", temp: float = 27.0, sense: int = 1) -> dict:
    """One die: table (cells, taps) of cell currents in LSB, r (LSB), offset (LSB), noise
    (decisions, cells) in LSB in the order the model draws it (bit-major: all cells' MSB
    decision first), the model's codes. sense=-1 plants a comparator that decides the wrong
    way (the codes the FSM stores then fail against the model's)."""
    phys = cm.Physics(str(kit.pdk_dir()))
    d = budget.design(spec, phys)
    if d.search != "sar":
        raise ValueError(f"the RTL implements SAR; the spec's search is {d.search!r}")
    dies = cm.Dies(1, seed, d, phys)
    st = cm.state(dies, corner, temp)
    nbits = int(round(np.log2(d.taps)))
    rng = np.random.default_rng(seed + 1)
    z = rng.standard_normal((nbits, 1, d.cells))
    res = cm.calibrate(st, noise=z)
    codes = np.arange(d.taps)
    table = np.stack([st.cell(np.full((1, d.cells), c))[0] for c in codes], axis=1)   # (cells, taps)
    return {"table": table, "r": float(res["r"][0]), "offset": float(dies.draws["cmp_offset"][0]),
            "noise": z[:, 0, :] * d.cmp_noise, "codes": res["codes"][0].astype(int).tolist(),
            "cells": d.cells, "taps": d.taps, "sense": sense}


def decisions_in_rtl_order(case: dict) -> list[int]:
    """The noise (fixed point) in the order the FSM decides: cell-major, MSB first."""
    nbits = case["noise"].shape[0]
    return [int(round(case["noise"][b, c] * SCALE)) for c in range(case["cells"]) for b in range(nbits)]


def write_case(case: dict, folder: Path) -> Path:
    """The case as $readmemh files: table.hex (cells x taps), noise.hex (decisions),
    params.hex (r, offset, sense)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def hx(v: int) -> str:
        return f"{v & 0xFFFFFFFF:08x}"
    t = [hx(int(round(x * SCALE))) for x in case["table"].ravel()]
    (folder / "table.hex").write_text("\n".join(t) + "\n")
    (folder / "noise.hex").write_text("\n".join(hx(v) for v in decisions_in_rtl_order(case)) + "\n")
    p = [int(round(case["r"] * SCALE)), int(round(case["offset"] * SCALE)), case["sense"]]
    (folder / "params.hex").write_text("\n".join(hx(v) for v in p) + "\n")
    return folder
