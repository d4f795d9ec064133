"""The matrix's predictions, independent of ngspice: full scale from the reference and the
mirror ratios, the cells' VDS from the bias model (blocks/refbias/model.py), and the untrimmed
transfer's INL/DNL distribution from the M1 calibration model (dacmodel/calmodel.py) for the
same sizes: every cell's 16 units, the 64-unit and 8-unit replicas, the binary units, each line's
pfet copy error at the bias model's sigma (the copies' ratio sigma over sqrt 2; the replicas
are drawn unit by unit), every p-well on the reference tap, the taps ideal (the bench holds
them), no comparator."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np

from blocks.refbias import model as bias_model
from dacmodel import budget, calmodel
from flow import kit


def full_scale(spec) -> float:
    """255 I_LSB at the reference's I_LSB: IREF / its diode's units per unit."""
    r = spec.raw["refbias"]
    i_unit = float(r["iref"]["value"]) / r["units"]["ref"]
    n = 2 ** (int(spec.const("bits_msb")) + int(spec.const("bits_lsb"))) - 1
    return n * i_unit


def untrimmed(spec, n=None, seed=None, corner="tt", temp=27.0, kit_dir=None) -> dict:
    """max |INL|, max |DNL| per die of the untrimmed matrix (every cell on the reference tap)."""
    md = spec.raw["matrix"]["model_dies"]
    n, seed = int(n or md["count"]), int(md["seed"] if seed is None else seed)
    phys = calmodel.Physics(str(kit_dir or kit.pdk_dir()))
    sr = bias_model.line_sigma(spec, corner, temp, kit_dir, phys)["copies"]
    d = replace(budget.design(spec, phys), mirror_sigma=sr / math.sqrt(2.0), ladder_sigma=0.0,
                cmp_noise=0.0, cmp_offset=0.0)
    dies = calmodel.Dies(n, seed, d, phys)
    st = calmodel.state(dies, corner, float(temp))
    inl, dnl = calmodel.inl_dnl(calmodel.transfer(st.cell(np.full((n, d.cells), d.ref_tap)), st.bits()))
    return {"inl": np.abs(inl).max(axis=1), "dnl": np.abs(dnl).max(axis=1), "line_sigma": sr}


def die_inl_dnl(units, bits) -> tuple[np.ndarray, np.ndarray]:
    """The model's transfer (calmodel.transfer) of measured element currents: INL, DNL per code."""
    inl, dnl = calmodel.inl_dnl(calmodel.transfer(np.atleast_2d(units), np.atleast_2d(bits)))
    return inl, dnl


def predict(spec, conditions, kit_dir=None) -> dict:
    """Full scale, the cells' VDS and their units' VDSAT (their margin), the supply."""
    out = {}
    for c, t in conditions:
        v = bias_model.vcas(spec, c, t, kit_dir)
        out[(c, float(t))] = {"fs": full_scale(spec), "ns": v["ns"], "vdsat_unit": v["vdsat_unit"],
                              "supply": bias_model.supply(spec)}
    return out
