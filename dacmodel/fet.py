"""Any 1.8 V fet of the kit in BSIM4's own long-channel forms, in numpy-free Python, independent
of ngspice (the comparator's and the bias block's hand models share it).

The binned card at a corner and temperature (dacmodel/model.fet_card with the corner's CD and
delvto shifts), in the nmos frame: threshold with body, roll-off and DIBL terms; Vgsteff over
weak to strong inversion; Abulk, mobility, Vdsat, output conductance; on-resistance and
capacitances.
"""
from __future__ import annotations

import math

from flow.netlist import SD_EXT

from . import model as km

EPS0 = 8.8541878128e-12
EPSSI = 11.7 * EPS0


def _fet(kd, name, wl, lib, temp) -> dict:
    """A fet's binned card at a corner and temperature, in the nmos frame: delvto as the subckt
    scales it, tempMod 0 laws for U0, UA/UB/UC, VSAT (KT1 in _vth)."""
    cp = km.corner_params(kd, lib)
    c = dict(km.fet_card(kd, name, float(wl[0]), float(wl[1]), cp["sw_polycd"], cp["sw_activecd"]))
    rt = (temp + 273.15) / (c["tnom"] + 273.15) - 1.0
    c.update(w=float(wl[0]), rt=rt, ut=km.ut(temp), cox=c["epsrox"] * EPS0 / c["toxe"], phi=km.phi_s(c, c["tnom"]),
             vth0=(-1.0 if name[0] == "p" else 1.0)
             * (c["vth0"] + cp.get(f"sw_vth0_sky130_fd_pr__{name}", 0.0) * c["geom"]),
             mu0=c["u0"] * (1 + rt) ** c["ute"], vsat_t=c["vsat"] - c["at"] * rt,
             cj=c.get("cjs") or cp["sw_nsd_pw_cj" if name[0] == "n" else "sw_psd_nw_cj"],
             **{k + "_t": c[k] + c[k + "1"] * rt for k in ("ua", "ub", "uc")})
    return c


def _xdep(d, vbs=0.0) -> float:
    return math.sqrt(2 * EPSSI * (d["phi"] - vbs) / (km.Q * d["ndep"] * 1e6))


def _theta(b, x) -> float:
    return 0.5 / (math.cosh(min(b * x, 50.0)) - 1)


def _vth(d, vbs=0.0, vds=0.0) -> float:
    """Threshold (vbs <= 0): body (K1, K2, LPEB), LPE0, K3, short-channel and narrow-width roll-off
    (DVT0, DVT0W), DIBL (ETA0, ETAB over DSUB), KT1."""
    phi, leff, weff, toxe = d["phi"], d["leff"], d["weff"], d["toxe"]
    lt = math.sqrt(EPSSI / (d["epsrox"] * EPS0) * toxe * _xdep(d, vbs))
    lt0 = math.sqrt(EPSSI / (d["epsrox"] * EPS0) * toxe * _xdep(d))
    vbi = km.ut(d["tnom"]) * math.log(d["ndep"] * d["nsd"] / km.ni(d["tnom"]) ** 2)
    return (d["vth0"] + d["k1"] * (math.sqrt(phi - vbs) - math.sqrt(phi)) * math.sqrt(1 + d["lpeb"] / leff)
            - d["k2"] * vbs + d["k1"] * (math.sqrt(1 + d["lpe0"] / leff) - 1) * math.sqrt(phi)
            + (d["k3"] + d["k3b"] * vbs) * toxe * phi / (weff + d["w0"])
            - d["dvt0"] * _theta(d["dvt1"], leff / (lt * (1 + d["dvt2"] * vbs))) * (vbi - phi)
            - d["dvt0w"] * _theta(d["dvt1w"], weff * leff / (lt * (1 + d["dvt2w"] * vbs))) * (vbi - phi)
            - _theta(d["dsub"], leff / lt0) * (d["eta0"] + d["etab"] * vbs) * vds
            + (d["kt1"] + d["kt1l"] / leff + d["kt2"] * vbs) * d["rt"])


def _ids(d, vgst, vbs=0.0, vds=None) -> dict:
    """Drain current at Vgs - Vth = vgst: Vgsteff (MINV 0, VOFF: weak to strong inversion in one
    expression, slope n = 1 + NFACTOR Cdep / Cox), Abulk, mobility (mobMod 0), velocity saturation;
    Ids = mu Cox W/L Vgsteff (1 - Abulk Vdseff / (2 (Vgsteff + 2 Vt))) Vdseff, times CLM (log form
    over VAsat) and DIBL (PDIBLC1 over DROUT, PDIBLC2). vds None: at Vdsat, no output conductance."""
    ut, cox, phi, xdep = d["ut"], d["cox"], d["phi"], _xdep(d, vbs)
    n = 1 + d["nfactor"] * EPSSI / xdep / cox + d["cit"] / cox
    cdep0 = EPSSI / _xdep(d)
    vg = (n * ut * math.log1p(math.exp(min(0.5 * vgst / (n * ut), 300.0)))
          / (0.5 + n * cox / cdep0 * math.exp(-(0.5 * vgst - d["voff"] - d["voffl"] / d["leff"]) / (n * ut))))
    t = d["leff"] / (d["leff"] + 2 * math.sqrt(d["xj"] * xdep))
    ab = (1 + d["k1"] / (2 * math.sqrt(phi - vbs)) * (d["a0"] * t * (1 - d["ags"] * vg * t * t)
                                                      + d["b0"] / (d["weff"] + d["b1"]))) / (1 + d["keta"] * vbs)
    e = (vg + 2 * _vth(d, vbs)) / d["toxe"]
    mu = d["mu0"] / (1 + (d["ua_t"] + d["uc_t"] * vbs) * e + d["ub_t"] * e * e)
    esatl = 2 * d["vsat_t"] / mu * d["leff"]
    vg2 = vg + 2 * ut
    vdsat = esatl * vg2 / (ab * esatl + vg2)
    x = vdsat - (vds if vds is not None else vdsat) - d["delta"]
    vde = vdsat if vds is None else vdsat - 0.5 * (x + math.sqrt(x * x + 4 * d["delta"] * vdsat))
    i = mu * cox * d["weff"] / d["leff"] * vg * (1 - ab * vde / (2 * vg2)) * vde / (1 + vde / esatl)
    if vds is not None:
        litl = math.sqrt(3 * 3.9 / d["epsrox"] * d["xj"] * d["toxe"])
        cclm = (d["leff"] + vdsat * d["leff"] / esatl) / (d["pclm"] * litl)
        lt = math.sqrt(EPSSI / (d["epsrox"] * EPS0) * d["toxe"] * xdep)
        rout = d["pdiblc1"] * _theta(d["drout"], d["leff"] / lt) + d["pdiblc2"]
        vadibl = vg2 / (rout * (1 + d["pdiblcb"] * vbs)) * (1 - ab * vdsat / (ab * vdsat + vg2))
        i *= (1 + math.log1p(cclm * (vds - vde) / (esatl + vdsat)) / cclm) * (1 + (vds - vde) / vadibl)
    return {"id": i, "vgsteff": vg, "vdsat": vdsat, "abulk": ab, "mu": mu, "n": n}


def _sat(d, i_d, vbs=0.0) -> dict:
    """In saturation at i_d: vov = Vgs - Vth (bisection), gm and gmbs by differences."""
    lo, hi = -0.6, 1.6
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _ids(d, mid, vbs)["id"] < i_d else (lo, mid)
    h, vth = 1e-4, _vth(d, vbs)
    s = _ids(d, mid, vbs)
    s.update(id=i_d, vov=mid, gm=(_ids(d, mid + h, vbs)["id"] - _ids(d, mid - h, vbs)["id"]) / (2 * h),
             gmbs=(_ids(d, mid + vth - _vth(d, vbs + h), vbs + h)["id"]
                   - _ids(d, mid + vth - _vth(d, vbs - h), vbs - h)["id"]) / (2 * h))
    return s


def _mirror(d, i_ref, vds) -> float:
    """A unit copy of the diode d (i_ref at VDS = VGS) at drain voltage vds."""
    s = _sat(d, i_ref)
    return i_ref * _ids(d, s["vov"], 0.0, vds)["id"] / _ids(d, s["vov"], 0.0, s["vov"] + _vth(d))["id"]


def _ron(d, vgs, vbs=0.0) -> float:
    """Resistance at VDS -> 0: the channel (smooth through threshold), RDSW, the S/D squares."""
    vov, h = vgs - _vth(d, vbs), 1e-4
    rds = d["rdsw"] * (1 + d["prwg"] * max(vov, 0.0)) / (d["weff"] * 1e6) ** d["wr"]
    return h / _ids(d, vov, vbs, h)["id"] + rds + 2 * d["nrs_a"] / d["w"] * (d["rsh_a"] / d["w"] + d["rsh_b"])


def _cap(d, gate=0.0, drain=0.0) -> float:
    """Gate (its channel share `gate` of Cox W L, both overlaps) and drain (zero-bias junction
    of W x SD_EXT as the template draws it, the drain overlap) capacitances, added."""
    ov = (d["cgso"] + d["cgdo"]) * d["weff"] if gate else 0.0
    cj = d["cj"] * d["w"] * SD_EXT * 1e-12 + d["cjsws"] * 2 * (d["w"] + SD_EXT) * 1e-6 + d["cgdo"] * d["weff"]
    return gate * d["cox"] * d["weff"] * d["leff"] + ov + drain * cj


