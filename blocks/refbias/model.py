"""Hand model of the reference/calibration unit and cascode bias, independent of ngspice.

Every device from the kit's binned BSIM4 card in BSIM4's long-channel forms (dacmodel/fet.py),
the calibration unit from the M1 calibration model (dacmodel/calmodel.py):
  copies   each line's pfet copy against its target: the copy at its drain (VDD less its line's
           gate, the replica's VGS at I_LSB from the characterisation table) against the diode at
           VSD = VSG, through the card's channel-length modulation and DIBL (fet._mirror)
  gates    VBU and VBB: the replicas' VGS at I_LSB (the characterisation table)
  lines    the two lines' ratio as the cells see it (a unary cell's unit current over a binary
           unit's) is what calibration must absorb. Three independent terms:
           copies   the pfet copies' Vth mismatch through their gm/Id at I_LSB per unit:
                    gm/Id sigma_Vth(unit) sqrt(1/N_unary + 1/N_binary) (the diode's own error is
                    common to both lines: it scales full scale only); a copy's relative error
                    passes to the cells 1:1 (the replica carries it, the cells mirror it);
           replicas each line's diode replica sets its gate where its N units carry the copy's
                    current on average: the line moves by their mean Vth draw, sigma_Vth / sqrt N,
                    and a cell's (a bit's) current by that times its unit's d ln I / d V at
                    I_LSB on the reference tap (the M1 model's current law, dacmodel/calmodel.py);
           ratio    their root sum of squares. The M1 model draws the same three terms apart
                    (calmodel.Dies: `mirror` at dac.mirror_sigma per line, `unary_diode` and
                    `binary_diode` per replica unit), so its yield already counts the replicas.
  vcas     the diode XCA (saturated, its source on the triode node, body effect) on XCB (gate at
           VCAS, triode): VCAS = VGS_A(I_c, Vsb = V_X) + V_X with I_DS,B(VCAS, V_X) = I_c, solved
           by bisection on V_X; the units' VDS is VCAS less the cell cascode's VGS at its 16 I_LSB
           (its source at that VDS).
  supply   the reference and its copies: IREF (ref + unary + binary + vcas) / ref.
  cal      C's current in I_LSB on the nominal binary line at the reference tap (calmodel).
"""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np

from dacmodel import budget, calmodel, fet
from dacmodel import model as km
from flow import kit


def _kd(kit_dir):
    return str(kit_dir or kit.pdk_dir())


def line_sigma(spec, corner="tt", temp=27.0, kit_dir=None, phys=None) -> dict:
    """Sigma of the lines' ratio as the cells see it (relative), with its terms: `copies` (the
    pfet copies alone), `unary_replica`, `binary_replica`, and their root sum of squares `ratio`."""
    kd, r = _kd(kit_dir), spec.raw["refbias"]
    i_lsb = spec.const("i_lsb")
    d = fet._fet(kd, "pfet_01v8", r["pmirror"], spec.lib(corner), temp)
    gm_id = fet._sat(d, i_lsb)["gm"] / i_lsb
    sv = km.fet_sigma_vth(kd, "pfet_01v8", *r["pmirror"])
    u = r["units"]
    copies = gm_id * sv * math.sqrt(1.0 / u["unary"] + 1.0 / u["binary"])
    phys = phys or calmodel.Physics(kd)
    dac = spec.raw["dac"]
    vr = float(calmodel.tap_voltages(phys, budget.design(spec, phys))[int(dac["window"]["ref_tap"])])
    rep = {}
    for line in ("unary", "binary"):
        g = phys.geo(*dac[line], corner, float(temp))
        sens = float(g.dcurrent_dy(0.0, vr, 0.0) / g.current(0.0, vr, 0.0))   # d ln I / d V, 1/V
        rep[line] = {"gm_id": sens, "sigma_vth": g.sigma_vth, "units": int(dac["replicas"][line]),
                     "sigma": sens * g.sigma_vth / math.sqrt(int(dac["replicas"][line]))}
    ur, br = rep["unary"]["sigma"], rep["binary"]["sigma"]
    return {"gm_id": gm_id, "sigma_vth": sv, "copies": copies,
            "common": gm_id * sv * math.sqrt(1.0 / u["ref"] + 1.0 / u["binary"]),
            "unary_replica": ur, "binary_replica": br, "replicas": rep,
            "ratio": math.sqrt(copies ** 2 + ur ** 2 + br ** 2)}


def gates(spec, corner="tt", temp=27.0, phys=None) -> dict:
    """The lines' gate voltages: each replica's unit at I_LSB (the characterisation table)."""
    phys = phys or calmodel.Physics(str(kit.pdk_dir()))
    dac = spec.raw["dac"]
    return {"vbu": phys.geo(*dac["unary"], corner, temp).vgs, "vbb": phys.geo(*dac["binary"], corner, temp).vgs}


def copy_errors(spec, corner="tt", temp=27.0, kit_dir=None, phys=None) -> dict:
    """Each line's pfet copy over its target, less 1: the unit copy at VSD = VDD - its line's
    gate against the diode's unit at VSD = VSG (both at I_LSB)."""
    kd, r, i_lsb = _kd(kit_dir), spec.raw["refbias"], spec.const("i_lsb")
    d = fet._fet(kd, "pfet_01v8", r["pmirror"], spec.lib(corner), temp)
    g = gates(spec, corner, temp, phys)
    vdd = spec.const("vdd")
    return {line: fet._mirror(d, i_lsb, vdd - g[v]) / i_lsb - 1.0 for line, v in (("unary", "vbu"), ("binary", "vbb"))}


def supply(spec) -> float:
    r = spec.raw["refbias"]
    u = r["units"]
    return float(r["iref"]["value"]) * (u["ref"] + u["unary"] + u["binary"] + u["vcas"]) / u["ref"]


def vcas(spec, corner="tt", temp=27.0, kit_dir=None) -> dict:
    """VCAS, the triode node and the units' VDS (the cells' NS) at a condition."""
    kd, r, dsg = _kd(kit_dir), spec.raw["refbias"], spec.design
    lib = spec.lib(corner)
    ic = float(r["iref"]["value"]) * r["units"]["vcas"] / r["units"]["ref"]
    da = fet._fet(kd, "nfet_01v8", r["devices"]["vcas_diode"], lib, temp)
    db = fet._fet(kd, "nfet_01v8", r["devices"]["vcas_triode"], lib, temp)

    def vgs_a(vx):
        s = fet._sat(da, ic, -vx)
        return s["vov"] + fet._vth(da, -vx)

    def excess(vx):   # XCB's current at (VCAS(vx), vx) over I_c: rises with vx
        vg = vx + vgs_a(vx)
        return fet._ids(db, vg - fet._vth(db, 0.0, vx), 0.0, vx)["id"] - ic
    lo, hi = 1e-4, 0.9
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    vx = 0.5 * (lo + hi)
    vc = vx + vgs_a(vx)
    i_cell = spec.const("i_lsb") * int(dsg["unit"]["count"])
    dc = fet._fet(kd, "nfet_01v8", [dsg["cascode"]["w"], dsg["cascode"]["l"]], lib, temp)
    ns = 0.3
    for _ in range(30):      # fixed point: the cascode's VGS with its source at NS
        ns = vc - (fet._sat(dc, i_cell, -ns)["vov"] + fet._vth(dc, -ns))
    du = fet._fet(kd, "nfet_01v8", spec.raw["dac"]["unary"], lib, temp)
    vdsat_u = fet._sat(du, spec.const("i_lsb"))["vdsat"]
    return {"vcas": vc, "vx": vx, "ns": ns, "vdsat_unit": vdsat_u}


def cal_current(spec, corner="tt", temp=27.0, phys=None) -> float:
    """C's current in I_LSB with nominal devices (the M1 model's R term)."""
    phys = phys or calmodel.Physics(str(kit.pdk_dir()))
    d = replace(budget.design(spec, phys), mirror_sigma=0.0, ladder_sigma=0.0, cmp_noise=0.0, cmp_offset=0.0)
    dies = calmodel.Dies(1, 0, d, phys)
    for k in dies.draws:
        dies.draws[k] = np.zeros_like(dies.draws[k])
    st = calmodel.state(dies, corner, float(temp))
    return float(st.cal()[0])


def window_reach(spec, corner="tt", temp=27.0, phys=None) -> float:
    """The trim window's smaller side from the reference tap, relative to a cell (M1 model)."""
    phys = phys or calmodel.Physics(str(kit.pdk_dir()))
    return budget.trim_range(phys, budget.design(spec, phys), corner, float(temp))["min_side"]


def predict(spec, conditions, kit_dir=None) -> dict:
    phys = calmodel.Physics(_kd(kit_dir))
    return {(c, float(t)): {"lines": line_sigma(spec, c, t, kit_dir, phys), "vcas": vcas(spec, c, t, kit_dir),
                            "supply": supply(spec), "cal_lsb": cal_current(spec, c, t, phys),
                            "copies": copy_errors(spec, c, t, kit_dir, phys), "gates": gates(spec, c, t, phys)}
            for c, t in conditions}
