"""Hand-analysis model of the calibration comparator, in numpy, independent of ngspice.

Sizes from the spec's `comparator` section; every device from the kit's binned BSIM4 card
(dacmodel/model.fet_card, with the corner's CD and delvto shifts), evaluated in BSIM4's own
long-channel forms (threshold with body, roll-off and DIBL terms; Vgsteff over weak to strong
inversion; Abulk, mobility, Vdsat, output conductance); res_xhigh_po and cap_mim_m3_1 from the
kit's equations. The circuit: each output OUTx through a low-Vt transmission gate straight onto
Ci (no series resistor), VREF held by Cv, the nfet bias mirror unit `devices.mirror`.
The res_xhigh_po body is a behavioural resistor in ngspice, which drops its TC and its thermal
noise; the benches put both back (the netlist's bodies scaled by
dacmodel/model.res_xhigh_body_factor at the temperature, a noisy body in parallel with a
noiseless negative one in .noise), so every figure here is the silicon one: bodies at the
kit's body TC, heads at their own, the bodies' and heads' thermal noise. Each figure with its
terms by name:
  gains    G1 = a1 gm1 (R1 || ro1), a1 = Ci / (Ci + C_AP) (C_AP with the Miller Cgd); stage 2 and
           the latch input likewise through Co1 and Co2.
  noise    V rms at the pins, from 1 / (2 pi t_cds) up through the poles of OUTx (R_side into the
           DAC's node, comparator.cdac, and Ci . C_AP), the input (TG and R_side into Ci . C_AP),
           stage 1's output (R1 || ro1 into Cb + Co1 . C_GP) and stage 2's: the stage-1 pair
           (BSIM4 holistic thermal noise, unified flicker noise: the card's RNOIA/B, NOIA, EF,
           EM), the stage-2 pair over G1, the transmission gate, the enable switch, the loads'
           and the stage loads' bodies and heads. sigma_n = sqrt(2) sigma_B / lsb_v (two
           independent draws subtract).
  offset   what output offset storage leaves, at the pins: the latch pair's Vth over GL; its pfet
           loads' Vth times their gm at the balanced point, over the pair's gm and GL; the PHI1
           switches' charge per volt of Vth (half the channel's: Cv holds VREF and the edge is
           fast against the switch's RC; less the held end's overlap, which sees the gate's swing
           after the turn-off) onto AP (over Ci), GP (Co1, G1), LI (Co2, GL); the caps' mismatch
           on the common charge step.
  raw      one phase: the loads' body/head and enable-switch mismatch, dR / R_side x I_side, and
           the offset above.
  supply   IBIAS, the PB and VREF branches and the three tails, each mirror at its own VDS.
  time     strobe: LATB, LD0, LD1, LATD gate delays; the latch output's fall to the pfet diode's
           VSG at the steered tail current, regeneration tau ln(swing / imbalance); the level
           shifter's pfet charging X; the D-latch and inverters (first order). The rising
           decision: a falling one only passes the reset latch's default through the D-latch.
  vout     VDD - R_side I_heavy at the heavier side (8 parked cells and the cell).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from dacmodel import area
from dacmodel import model as km
# the fets in BSIM4's long-channel forms (shared with the bias block's model)
from dacmodel.fet import EPSSI, _cap, _fet, _ids, _mirror, _ron, _sat, _vth, _xdep
from flow import kit

NUM = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


# ---------------------------------------------------------------- passives
@lru_cache(maxsize=4)
def _passive_terms(kd: str) -> dict:
    """From the kit's files: cap_mim_m3_1's CA [F/um2] and dw [um] (parameters_cap_nom.spice).
    res_xhigh_po's TCs: dacmodel/model.res_xhigh_at."""
    d = Path(kd) / "libs.tech/combined/continuous"
    cap = (d / "parameters_cap_nom.spice").read_text()
    ca, dw = (re.search(rf"{k} = \{{{NUM}\+", cap) for k in ("sw_cap_mim_ca", "sw_cap_mim_dw"))
    if not (ca and dw):
        raise ValueError("comparator model: no cap_mim CA/dw in the kit")
    return {"ca": float(ca.group(1)), "dw": float(dw.group(1)) * 1e6}


def _res(kd, w, l, temp) -> dict:
    """res_xhigh_po, W x model L um, at temp: body (the kit's body TC, which ngspice drops and
    the benches put back), heads (their own TC) [ohm], mismatch sigma [ohm] (the body's sw_mm /
    sqrt(W L) at the drawn L, the heads' one draw sw_mm_head / sqrt(W)), parasitic cap per end
    (cap_p2ps 1.06e-4 F/m2 over weff (L + 2.08)). The body's voltage and substrate coefficients
    move it < 0.2 % at these ~1 V drops: left out."""
    body, head = km.res_xhigh_at(kd, w, l, temp)
    sigma = math.hypot(body * km.res_sigma(kd, w, l),
                       head * km.global_param(kd, "sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(w))
    return {"body": body, "head": head, "r": body + head, "sigma": sigma,
            "cpar": 0.5 * 1.06e-4 * (w - area.RES_DW) * (l + 2.08) * 1e-12}


def _mim(kd, wl) -> tuple:
    """cap_mim_m3_1: (C [F], relative mismatch sigma sw_mm_cmim / sqrt(wc lc))."""
    pt = _passive_terms(kd)
    a = (float(wl[0]) + pt["dw"]) * (float(wl[1]) + pt["dw"])
    return pt["ca"] * a, km.global_param(kd, "sw_mm_cmim") / math.sqrt(a)


def _noise_pair(d, s, vds, f, temp) -> np.ndarray:
    """Gate-referred noise density [V2/Hz] of one pair device: BSIM4's holistic thermal noise
    (tnoiMod 1, saturation: 4kT Vdsat / Id (RNOIA^2 - RNOIB^2) (gm + gmbs)^2, its gate part out)
    and unified flicker noise (fnoiMod 1, NOIB = NOIC = 0: inversion charge and CLM parts in
    harmonic sum with the subthreshold part), over gm^2."""
    kt, q, cox, ut = km.K_B * (temp + 273.15), km.Q, d["cox"], d["ut"]
    th = 4 * kt * s["vdsat"] / s["id"] * (d["rnoia"] ** 2 - d["rnoib"] ** 2) * (1 + s["gmbs"] / s["gm"]) ** 2
    nstar = ut * (cox + EPSSI / _xdep(d) + d["cit"]) / q
    n0 = cox * s["vgsteff"] / q
    nl = n0 * max(1 - s["abulk"] * s["vdsat"] / (s["vgsteff"] + 2 * ut), 0.0)
    lnoi = d["leff"] - 2 * d["lintnoi"]
    litl = math.sqrt(3 * 3.9 / d["epsrox"] * d["xj"] * d["toxe"])
    dclm = max(litl * math.log(max(((vds - s["vdsat"]) / litl + d["em"]) * s["mu"] / (2 * d["vsat_t"]), 1e-9)), 0.0)
    ff = f ** d["ef"] * 1e10
    ssi = (q * q * kt * s["id"] * s["mu"] * d["noia"] * math.log((n0 + nstar) / (nl + nstar))
           / (ff * s["abulk"] * cox * lnoi ** 2)
           + kt * s["id"] ** 2 * d["noia"] * dclm / (ff * lnoi ** 2 * d["weff"] * (nl + nstar) ** 2))
    swi = d["noia"] * kt * s["id"] ** 2 / (d["weff"] * d["leff"] * ff * nstar ** 2)
    return th + ssi * swi / (ssi + swi) / s["gm"] ** 2


# ---------------------------------------------------------------- the figures
def _cfg(spec) -> dict:
    """What the model takes from the spec; a missing key is a one-line error."""
    try:
        c, dg = spec.raw["comparator"], spec.raw["digital"]
        out = {"dv": c["devices"], "rs": c["resistors"], "m": c["mirrors"], "ib": float(c["ibias"]["value"]),
               "fmax": float(c["noise"]["fmax"]), "cdac": float(c["cdac"]["value"]) * 1e-12, "vdd": spec.const("vdd"), "i_lsb": spec.const("i_lsb"),
               "i_cell": spec.value("bias", "i_cell"), "cells": 2 ** int(spec.const("bits_msb")) - 1,
               # PHI1's fall to the strobe: the swap's period and the second phase
               "t_cds": 2 * int(dg["phase_cycles"]) * float(dg["clock"]["value"]),
               # the speed bench's overdrive (the budget's 3 sigma, LSB) and the strobe's edge
               # (the digital block's input transition, 20-80 %, as a full ramp)
               "od": spec.rows["cmp_target"].max,
               "edge": float(dg["sdc"]["input_transition"]["value"]) * 1e-9 / 0.6}
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"comparator model: the spec lacks {e}") from None
    # calibration: the cells not under test parked half on each output, the cell under test or
    # the reference on top; the heavier side carries one more parked cell while they settle
    park = (out["cells"] - 1) // 2 * out["i_cell"]
    out.update(i_side=park + out["i_cell"], i_heavy=park + 2 * out["i_cell"])
    return out


def predict(spec, corner: str, temp: float, kit_dir: str | None = None) -> dict:
    """Every figure at one corner (the spec's tt/ss/ff) and temperature [C]: r_side, r_diff [ohm],
    lsb_v [V at the pins per LSB of dI], gains {g1, g2, gl} (pins to stage 1's, stage 2's output
    and the latch input), noise {terms [V rms at the pins], sigma_b_v, sigma_n_lsb, poles_hz},
    offset {terms [V rms at the pins], sigma_lsb}, raw {terms [LSB], sigma_lsb}, supply_a, time_s
    (and time_terms), vout_min_v; vref_v, vout_side_v (at the 256 uA side) for the bench's op.
    The res_xhigh_po bodies at their TC and with their thermal noise throughout (module
    docstring)."""
    if corner not in spec.corners:
        raise ValueError(f"comparator model: unknown corner {corner!r} (spec: {', '.join(spec.corners)})")
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise ValueError(f"comparator model: temperature {temp!r} is not a number") from None
    if not -55.0 <= temp <= 150.0:
        raise ValueError(f"comparator model: temperature {temp:g} C outside -55 .. 150")
    kd, lib, g = str(kit_dir or kit.pdk_dir()), spec.lib(corner), _cfg(spec)
    if not (Path(kd) / "libs.tech/combined/continuous").is_dir():
        raise ValueError(f"comparator model: {kd} holds no libs.tech/combined/continuous (the kit)")
    dv, rs, m, vdd, ib, i_lsb = g["dv"], g["rs"], g["m"], g["vdd"], g["ib"], g["i_lsb"]
    root2 = math.sqrt(2)     # two sides, or two independent draws

    def fet(name, key):
        return _fet(kd, name, dv[key], lib, temp)

    def res(key):
        return _res(kd, float(rs[key]["w"]), float(rs[key]["l"]), temp)

    # ---- loads and the pins
    rl, sw = res("load"), fet("pfet_01v8", "load_sw")
    r_sw = _ron(sw, vdd)
    r_side = rl["r"] + r_sw
    lsb_v, v_out = 2 * r_side * i_lsb, vdd - r_side * g["i_side"]
    # ---- bias: IBIAS's nfet diode copied (by count) into PB and the tails, PB's pfet diode into
    # the VREF diode, each copy at its own VDS; a pair's tail node is VREF - VGS (body iterated)
    dm, dp, dref = fet("nfet_01v8", "mirror"), fet("pfet_01v8", "pmirror"), fet("nfet_01v8", "vref_n")
    unit = ib / m["ref"]
    i_pb = m["ref"] * _mirror(dm, unit, vdd - _vth(dp) - _sat(dp, m["ref"] * unit)["vov"])
    vref = 0.5 * vdd
    for _ in range(3):
        i_vref = _mirror(dp, i_pb, vdd - vref)
        vref = _vth(dref) + _sat(dref, i_vref)["vov"]

    def pair(key, units, r_load):
        d, vs, i_t = fet("nfet_01v8", key), 0.0, units * unit
        for _ in range(4):
            s = _sat(d, i_t / 2, -vs)
            vs = vref - _vth(d, -vs) - s["vov"]
            i_t = units * _mirror(dm, unit, vs)
        vds, h = vdd - i_t / 2 * r_load - vs, 1e-3
        ro = 2 * h / (_ids(d, s["vov"], -vs, vds + h)["id"] - _ids(d, s["vov"], -vs, vds - h)["id"])
        return d, s, vds, ro, i_t
    r1, r2 = res("stage1"), res("stage2")
    d1, s1, vds1, ro1, it1 = pair("pre_in", m["pre1"], r1["r"])
    d2, s2, vds2, ro2, it2 = pair("pre2_in", m["pre2"], r2["r"])
    d3, s3, _, _, it3 = pair("latch_in", m["latch"], 0.0)
    # ---- gains: each pair's gm into R || ro; each input a divider of its coupling capacitor
    dsw = fet("nfet_01v8_lvt", "sw")
    (ci, mci), (co, mco), (cb, _) = (_mim(kd, dv[k]) for k in ("ci", "co", "cb"))
    r1p, r2p = 1 / (1 / r1["r"] + 1 / ro1), 1 / (1 / r2["r"] + 1 / ro2)
    av1, av2 = s1["gm"] * r1p, s2["gm"] * r2p
    cgd1, cgd2 = d1["cgdo"] * d1["weff"], d2["cgdo"] * d2["weff"]
    c_sw = _cap(dsw, drain=1)
    c_ap = _cap(d1, gate=2 / 3) + cgd1 * av1 + c_sw            # saturation's 2/3, Miller on Cgd
    c_gp = _cap(d2, gate=2 / 3) + cgd2 * av2 + c_sw
    c_li = _cap(d3, gate=2 / 3) + c_sw                          # latch outputs held: no Miller
    a1, a2, a3 = ci / (ci + c_ap), co / (co + c_gp), co / (co + c_li)
    g1 = a1 * av1
    g2 = g1 * a2 * av2
    gl = g2 * a3
    # ---- noise through the input network's, stage 1's and stage 2's poles, both sides. OUTx:
    # the load (body, heads, enable) against the DAC's node (comparator.cdac) and Ci in series
    # with C_AP; then the transmission gate into Ci . C_AP
    tgn, tgp = fet("nfet_01v8_lvt", "in_tg_n"), fet("pfet_01v8", "in_tg_p")
    r_tg = 1 / (1 / _ron(tgn, vdd - v_out, -v_out) + 1 / _ron(tgp, v_out, v_out - vdd))
    c_ser = ci * c_ap / (ci + c_ap)
    c_outx = g["cdac"] + c_ser + rl["cpar"] + _cap(tgn, drain=1) + _cap(tgp, drain=1)
    p_out = 1 / (2 * math.pi * r_side * c_outx)
    p_in = 1 / (2 * math.pi * (r_tg + r_side) * c_ser)
    p1 = 1 / (2 * math.pi * r1p * (cb + co * c_gp / (co + c_gp) + r1["cpar"] + _cap(d1, drain=1)))
    p2 = 1 / (2 * math.pi * r2p * (co * c_li / (co + c_li) + r2["cpar"] + _cap(d2, drain=1)))
    f = np.logspace(math.log10(1 / (2 * math.pi * g["t_cds"])), math.log10(g["fmax"]), 4000)
    kt4 = 4 * km.K_B * (temp + 273.15)

    def v2(dens, poles, ref=1.0):       # both sides' power [V2] at the pins
        return 2 * float(np.trapezoid(dens / np.prod([1 + (f / p) ** 2 for p in poles], axis=0), f)) / ref ** 2
    fl, fe, st1, st2 = (p_out, p_in, p1, p2), (p_in, p1, p2), (p1, p2), (p2,)

    def stage_res(part):                # a stage load's noise voltage, divided into R || ro
        return (v2(kt4 * r1[part] * (r1p / r1["r"]) ** 2, st1, g1)
                + v2(kt4 * r2[part] * (r2p / r2["r"]) ** 2, st2, g2))
    # the res_xhigh_po bodies' thermal noise: the kit's ngspice model has none, the noise bench
    # puts it back (each body's operating-point value); silicon has it
    nz = {"stage1_pair": v2(_noise_pair(d1, s1, vds1, f, temp), st1, a1),
          "stage2_pair": v2(_noise_pair(d2, s2, vds2, f, temp), st2, g1 * a2),
          "input_gate": v2(kt4 * r_tg, fe), "load_switch": v2(kt4 * r_sw, fl),
          "load_body": v2(kt4 * rl["body"], fl), "stage_bodies": stage_res("body"),
          "heads": v2(kt4 * rl["head"], fl) + stage_res("head")}
    sigma_b = math.sqrt(sum(nz.values()))
    noise = {"terms": {k: math.sqrt(v) for k, v in nz.items()}, "sigma_b_v": sigma_b,
             "sigma_n_lsb": root2 * sigma_b / lsb_v,
             "poles_hz": {"outx": p_out, "input": p_in, "stage1": p1, "stage2": p2}}
    # ---- offset: what output offset storage leaves. A reset switch's channel charge splits
    # between its two ends as PHI1 falls: Cv holds VREF, and the edge (~1 ns) is short against
    # the switch's own RC (~13 kohm into ~0.3 pF), so the held end takes half (the fast-edge
    # regime). Per volt of Vth that half shrinks by Cox W L / 2, while the gate's swing after
    # the (later) turn-off, coupled through the held end's overlap, grows by Cov: they oppose
    lat = _latch(fet, kd, g, d3, s3, g["od"] * lsb_v * gl)
    sig_sw = km.fet_sigma_vth(kd, "nfet_01v8_lvt", *dv["sw"])
    ch, ov = 0.5 * dsw["cox"] * dsw["weff"] * dsw["leff"], dsw["cgdo"] * dsw["weff"]
    vth_sw = _vth(dsw, -vref)
    q_v = ch - ov
    v_inj = ch * (vdd - vref - vth_sw) + ov * (vref + vth_sw)   # the common charge on a held node [C]
    off = {"latch_pair": root2 * km.fet_sigma_vth(kd, "nfet_01v8", *dv["latch_in"]) / gl,
           "latch_loads": root2 * lat["sigma_p"] / gl,
           "inject_ap": root2 * sig_sw * q_v / (ci + c_ap) / a1,
           "inject_gp": root2 * sig_sw * q_v / (co + c_gp) / (g1 * a2),
           "inject_li": root2 * sig_sw * q_v / (co + c_li) / gl,
           "caps": root2 * math.hypot(mci * v_inj / ci / a1, mco * v_inj / co / (g1 * a2))}
    sigma_off = math.sqrt(sum(v * v for v in off.values())) / lsb_v
    # ---- raw: one phase, the loads' mismatch uncancelled: dI = dR / R_side x I_side
    dr_dvth = (r_sw - _ron(sw, vdd + 1e-3)) / 1e-3              # the channel's dR per volt of Vth
    raw = {"load_res": root2 * rl["sigma"] / r_side * g["i_side"] / i_lsb,
           "load_switch": root2 * km.fet_sigma_vth(kd, "pfet_01v8", *dv["load_sw"]) * dr_dvth / r_side
           * g["i_side"] / i_lsb, "offset": sigma_off}
    return {"r_side": r_side, "r_diff": 2 * r_side, "lsb_v": lsb_v, "vref_v": vref, "vout_side_v": v_out,
            "gains": {"g1": g1, "g2": g2, "gl": gl}, "noise": noise,
            "offset": {"terms": off, "sigma_lsb": sigma_off},
            "raw": {"terms": raw, "sigma_lsb": math.sqrt(sum(v * v for v in raw.values()))},
            "supply_a": ib + i_pb + i_vref + it1 + it2 + it3,
            "time_s": lat["t"], "time_terms": lat["terms"], "vout_min_v": vdd - r_side * g["i_heavy"]}


def _latch(fet, kd, g, d3, s3, v_in) -> dict:
    """Decision time [s], first order, and the pfet loads' offset. A gate's delay: half its swing
    time C VDD / I_on (saturation at VGS = VDD, VDS = VDD / 2) and a quarter of its input's ramp.
    Strobe: LATCH -> LATB -> LD0 -> LD1 -> LATD (the L = 1 stages). Released, the pair steers
    the tail into one output (its share from v_in), which falls to the pfet diode's VSG at the
    tail current (DIBL at that VDS); regeneration (tau = C_Q / (gm_cross - gm_diode) at the
    balanced point) adds tau ln(swing / imbalance) if the fall leaves less than the swing; the
    level shifter's pfet at that VSG charges X to VDD / 2, which must then cross XIX's band,
    VDD / |A_v|, halfway; the D-latch and the inverters. The loads' offset: their Vth mismatch
    times their gm at the balanced point (I_t / 2 a side, diode : cross by W), over the pair's:
    static, so an upper bound (the fall from the reset gives the input a head start while the
    loads are still off, most where |Vth_p| is largest: the ss corner)."""
    dv, vdd = g["dv"], g["vdd"]
    ni, pi, dn, dp = (fet(n, k) for n, k in (("nfet_01v8", "inv_n"), ("pfet_01v8", "inv_p"),
                                              ("nfet_01v8", "dly_n"), ("pfet_01v8", "dly_p")))
    pd, px, pr, lsp = (fet("pfet_01v8", k) for k in ("latch_diode", "latch_cross", "latch_rst", "ls_p"))
    lsn = fet("nfet_01v8", "ls_n")

    def i_v(d, vg, vd):
        return _ids(d, vg - _vth(d, 0.0, vd), 0.0, vd)["id"]

    def chain(t_in, stages):        # [(drivers, load)]: each half its swing time + a quarter ramp in
        t = 0.0
        for drv, c in stages:
            swing = c * vdd / sum(i_v(d, vdd, vdd / 2) for d in drv)
            t, t_in = t + swing / 2 + t_in / 4, swing
        return t
    inv, out = _cap(ni, gate=1) + _cap(pi, gate=1), _cap(ni, drain=1) + _cap(pi, drain=1)
    dly = _cap(dn, gate=1) + _cap(dp, gate=1)
    dly_out = _cap(dn, drain=1) + _cap(dp, drain=1)
    strobe = chain(g["edge"], [((ni,), out + 2 * inv + dly),                  # LATB: XIL1, D-latch, XID0
                               ((dp,), dly_out + dly),                        # LD0
                               ((dn,), dly_out + dly + _cap(lsn, gate=1)),    # LD1: XID2, M15
                               ((dp,), dly_out + 2 * _cap(pr, gate=1))])      # LATD: both M8
    t = {"strobe": g["edge"] / 2 + strobe}        # from the strobe's edge start, as the bench times it
    # an output: pair drain, diode, cross pair (drain, other's gate), reset pfet, level shifter's
    # gate; the pfets' channels form only over the fall's last part (half their Cox W L)
    c_q = (_cap(d3, drain=1) + _cap(pd, gate=0.5, drain=1) + _cap(px, gate=0.5, drain=1) + _cap(pr, drain=1)
           + _cap(lsp, gate=0.5))
    c_x = _cap(lsp, drain=1) + _cap(lsn, drain=3) + inv          # M11, M14 (m = 2), M15, XIX
    i_t = 2 * s3["id"]
    steer = 0.5 * (1 + math.tanh(v_in / (2 * s3["n"] * d3["ut"])))
    vov = _sat(pd, i_t)["vov"]
    v_q = _vth(pd) + vov
    for _ in range(3):
        v_q = _vth(pd, 0.0, v_q) + vov
    t["latch"] = c_q * v_q / (i_t * steer)
    k = float(dv["latch_cross"][0]) / float(dv["latch_diode"][0])
    g_d, g_x = _sat(pd, i_t / 2 / (1 + k))["gm"], _sat(px, i_t / 2 * k / (1 + k))["gm"]
    tau, imb = c_q / max(g_x - g_d, 1e-12), (2 * steer - 1) * v_q
    t["regen"] = tau * max(math.log(v_q / imb), 0.0) if imb > 0 else float("inf")
    i_x = i_v(lsp, v_q, vdd / 2)
    t["shifter"] = c_x * vdd / 2 / i_x
    h, v2 = 1e-3, vdd / 2
    a_v = (sum(i_v(d, v2 + h, v2) - i_v(d, v2 - h, v2) for d in (ni, pi))
           / sum(i_v(d, v2, v2 + h) - i_v(d, v2, v2 - h) for d in (ni, pi)))
    t["out"] = vdd / a_v / 2 * c_x / i_x + chain(0.0, [((ni,), 2 * out),                 # XB
                                                       ((ni, pi), 3 * out + 2 * inv),     # DM: TGs, XIQ, XIF
                                                       ((pi,), out + 2 * inv),            # Q
                                                       ((ni,), out + inv), ((pi,), out)])  # QB, CMP
    sig_p = math.hypot(km.fet_sigma_vth(kd, "pfet_01v8", *dv["latch_diode"]) * g_d,
                       km.fet_sigma_vth(kd, "pfet_01v8", *dv["latch_cross"]) * g_x) / s3["gm"]
    return {"t": sum(t.values()), "terms": t, "sigma_p": sig_p}


# ---------------------------------------------------------------- the bench's search
def bisection(span, steps, sigma_offset, sigma_noise, mean=0.0, count=20000, seed=0) -> np.ndarray:
    """Flip points [LSB] of `count` dies searched as the bench searches (decide.cir.j2): each die
    an offset ~ N(mean, sigma_offset), each decision its own noise ~ N(0, sigma_noise); lo = -span,
    hi = +span, `steps` times m = (lo + hi) / 2, a 'weaker' decision (m below the die's threshold
    plus this decision's noise) sets lo = m, else hi = m; the flip is the last bracket's middle."""
    try:
        span, sigma_offset, sigma_noise, mean = (float(x) for x in (span, sigma_offset, sigma_noise, mean))
        steps, count = int(steps), int(count)
    except (TypeError, ValueError):
        raise ValueError("bisection: span, sigmas and mean are numbers, steps and count whole numbers") from None
    if not (span > 0 and steps >= 1 and count >= 2 and sigma_offset >= 0 and sigma_noise >= 0):
        raise ValueError(f"bisection: need span > 0, steps >= 1, count >= 2, sigmas >= 0 "
                         f"(got {span:g}, {steps}, {count}, {sigma_offset:g}, {sigma_noise:g})")
    rng = np.random.default_rng(seed)
    threshold = rng.normal(mean, sigma_offset, count)
    lo, hi = np.full(count, -span), np.full(count, span)
    for _ in range(steps):
        m = 0.5 * (lo + hi)
        weak = m < threshold + rng.normal(0.0, sigma_noise, count)
        lo, hi = np.where(weak, m, lo), np.where(weak, hi, m)
    return 0.5 * (lo + hi)


def decision_error(flips) -> tuple:
    """(mean, sigma (ddof 1), |mean| + 3 sigma) of flip points [LSB]."""
    f = np.asarray(flips, dtype=float).ravel()
    if f.size < 2 or not np.all(np.isfinite(f)):
        raise ValueError(f"decision_error: need at least two finite flip points, got {f.size}")
    mean, sigma = float(f.mean()), float(f.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def predicted_sigma(spec, sigma_offset, sigma_noise, raw=False, seed=0) -> float:
    """The flip-point sigma [LSB] the bench's bisection (comparator.search span/steps, or raw_span/
    raw_steps) shows over a large population (20000 dies): its quantisation and its clipping at
    +-span included."""
    try:
        s = spec.raw["comparator"]["search"]
        span, steps = (s["raw_span"], s["raw_steps"]) if raw else (s["span"], s["steps"])
    except (KeyError, TypeError):
        raise ValueError("predicted_sigma: the spec has no comparator.search") from None
    return decision_error(bisection(span, steps, sigma_offset, sigma_noise, count=20000, seed=seed))[1]
