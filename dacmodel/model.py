"""Hand-analysis model of the body-trimmed unit source, in numpy, independent of ngspice.

Body effect: the kit's BSIM4 card for the unit's W/L bin gives K1, K2 and the
surface potential Phi_s = 0.4 + Ut ln(NDEP/ni) + PHIN (BSIM4 definitions), so
    dVth(Vbs) = K1 (sqrt(Phi_s - Vbs) - sqrt(Phi_s)) - K2 Vbs.
Current: EKV interpolation I = Is F(v), F(v) = ln^2(1 + e^(v/2)),
v = (Vgs - Vth(Vbs)) / (n Ut), with slope factor n = 1 + dVth/d(-Vbs).
The inversion level v0 at Vb = 0 comes from one operating point's gm/Id
(a one-point characterisation, not the sweep under test); the curve's shape
and its body sense come from the card alone.

Mismatch: Pelgrom with the kit's coefficient (sw_mm_vth0 in models_global.spice)
and the geometry factor the kit's subckt applies to it; 16 units in parallel
average as 1/sqrt(16); sigma(dI/I) = gm/Id * sigma(Vth).
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

K_B, Q = 1.380649e-23, 1.602176634e-19
MODEL = "sky130_fd_pr__nfet_01v8"


def ut(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q


def _eg(temp_c: float) -> float:
    """Silicon band gap [eV], BSIM4's expression."""
    t = temp_c + 273.15
    return 1.16 - 7.02e-4 * t * t / (t + 1108.0)


def ni(temp_c: float) -> float:
    """Intrinsic carrier density [cm^-3], BSIM4's expression."""
    t = temp_c + 273.15
    return 1.45e10 * (t / 300.15) ** 1.5 * math.exp(21.5565981 - _eg(temp_c) / (2.0 * ut(temp_c)))


def _fet_text(kit_dir: Path) -> str:
    return (Path(kit_dir) / "libs.tech/combined/continuous/models_fet.spice").read_text()


# the card's terms of a device's triode on-resistance (Vds -> 0): threshold (body, LPE0/LPEB,
# narrow width K3 and DVT0W), mobility (U0 and its field terms), series RDSW, temperature
TRIODE = ("vth0", "u0", "ua", "ub", "uc", "rdsw", "prwg", "prwb", "wr", "k3", "k3b", "w0", "lpe0",
          "lpeb", "dvt0w", "dvt1w", "dvt2w", "kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "prt")


@lru_cache(maxsize=16)
def card(kit_dir: str, w: float, l: float, polycd: float = 0.0, activecd: float = 0.0) -> dict:
    """Binned BSIM4 parameters of nfet_01v8 at W, L (um) from the kit's model file.
    polycd, activecd [m]: a corner's sw_polycd / sw_activecd (corner_params), which move
    LINT and WINT and with them Leff, Weff and every binned value; 0: the nominal card."""
    txt = _fet_text(Path(kit_dir))
    start = txt.index(f".subckt  {MODEL}  d g s b")
    body = txt[start:txt.index(".ends", start)]
    for m in re.split(r"\.model\s+", body)[1:]:
        kv = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", m)}
        lmin, lmax, wmin, wmax = (float(kv[k]) for k in ("lmin", "lmax", "wmin", "wmax"))
        # 1e-9 relative: 0.42 * 1e-6 lands a hair below the bin edge 4.2e-07 in floating point
        lq, wq = l * 1e-6 * (1 + 1e-9), w * 1e-6 * (1 + 1e-9)
        if lmin <= lq < lmax and wmin <= wq < wmax:
            break
    else:
        raise ValueError(f"no {MODEL} bin for W={w} L={l}")

    def num(key):
        v = kv.get(key, "0")
        m2 = re.match(r"\{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", v)  # '{1.19E-8-sw_polycd}' -> nominal part
        return float(m2.group(1)) if m2 else 0.0

    leff = l * 1e-6 - 2 * (num("lint") - polycd)
    weff = w * 1e-6 - 2 * (num("wint") + activecd)

    def binned(p):  # BSIM4 binning with BINUNIT=2 (metres)
        return num(p) + num("l" + p) / leff + num("w" + p) / weff + num("p" + p) / (leff * weff)

    return {"k1": binned("k1"), "k2": binned("k2"), "ndep": binned("ndep"),
            "phin": binned("phin"), "bin": m.split()[0],
            # junction diode (BSIM4 dioMod=1, perMod=1): Is = JSS*AS + JSWS*(PS - Weff) + JSWGS*Weff
            "jss": num("jss"), "jsws": num("jsws"), "jswgs": num("jswgs"),
            "njs": num("njs") or 1.0, "xtis": num("xtis") or 3.0, "tnom": num("tnom") or 27.0,
            "weff_um": weff * 1e6,
            # triode terms (blocks/trim/parts.ron_model), Leff/Weff in m
            "toxe": num("toxe"), "epsrox": num("epsrox") or 3.9, "nsd": num("nsd"), "leff": leff,
            "weff": weff, "tri": {p: binned(p) for p in TRIODE},
            # junction sidewall capacitance [F/m] (corner multiplier at 1) and grading; the
            # bottom term is the corner parameter sw_nsd_pw_cj (nsd_pw_cj reads it)
            "cjsws": num("cjsws"), "cjswgs": num("cjswgs"), "mjs": num("mjs"), "pbs": num("pbs")}


@lru_cache(maxsize=8)
def corner_params(kit_dir: str, lib: str) -> dict:
    """A corner's process parameters (continuous/parameters_fet_<lib>.spice,
    `.param name = {a+corner_factor*b}`) at corner_factor = 1, mismatch/MC terms off."""
    txt = (Path(kit_dir) / f"libs.tech/combined/continuous/parameters_fet_{lib}.spice").read_text()
    num = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    return {k: float(a) + float(b) for k, a, b in
            re.findall(rf"^\.param\s+(\w+)\s*=\s*\{{{num}\+corner_factor\*{num}\}}", txt, re.M)}


@lru_cache(maxsize=4)
def sd_squares(kit_dir: str, name: str = MODEL) -> tuple:
    """(nrs numerator, rsh per finger / W, rsh constant) of the kit's subckt: nrs = a / w
    squares of S/D sheet rsh = b nf / w + c ohm (swx_nrds), one each side of the channel."""
    txt = _fet_text(Path(kit_dir))
    start = txt.index(f".subckt  {name}  d g s b")
    head = txt[start:txt.index(".model", start)]
    a = re.search(r"nrs = \{([0-9.]+)/w\}", head)
    r = re.search(r"swx_nrds = \{([0-9.]+)\*nf/w\+([0-9.]+)\}", head)
    if not a or not r:
        raise ValueError(f"{name}: no nrs / swx_nrds in the kit's subckt")
    return float(a.group(1)), float(r.group(1)), float(r.group(2))


def phi_s(c: dict, temp_c: float) -> float:
    return 0.4 + ut(temp_c) * math.log(c["ndep"] / ni(temp_c)) + c["phin"]


def dvth(vbs, c: dict, temp_c: float):
    ps = phi_s(c, temp_c)
    vbs = np.asarray(vbs, dtype=float)
    return c["k1"] * (np.sqrt(ps - vbs) - math.sqrt(ps)) - c["k2"] * vbs


def slope_n(vbs, c: dict, temp_c: float):
    ps = phi_s(c, temp_c)
    return 1.0 + c["k1"] / (2.0 * np.sqrt(ps - np.asarray(vbs, dtype=float))) - c["k2"]


def _F(v):
    return np.log1p(np.exp(np.asarray(v) / 2.0)) ** 2


def _dlnF(v):
    """d ln F / dv."""
    h = np.log1p(np.exp(v / 2.0))
    return (1.0 / (1.0 + np.exp(-v / 2.0))) / h


def inversion(gm_id: float, n0: float, temp_c: float) -> float:
    """Solve gm/Id = dlnF/dv / (n Ut) for v0 by bisection (monotone in v)."""
    target = gm_id * n0 * ut(temp_c)
    if not 0.0 < target < 1.0:
        raise ValueError(f"gm/Id = {gm_id:.3g}/V is outside EKV's range")
    lo, hi = -60.0, 400.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if _dlnF(mid) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def ekv_v(x, vb, c: dict, temp_c: float, dvth_mm=0.0, body_scale: float = 1.0):
    """EKV inversion coordinate v and slope n of a unit whose gate sits x above its Vth at
    Vb = 0 (Vgs - Vth0), body at vb (source at 0 V), with a Vth draw dvth_mm; the body term
    optionally scaled (dacmodel/calmodel.py holds it to the characterised sensitivity)."""
    vb = np.asarray(vb, dtype=float)
    n = slope_n(vb, c, temp_c)
    return (x - body_scale * dvth(vb, c, temp_c) - dvth_mm) / (n * ut(temp_c)), n


def trim_ratio(vb, gm_id: float, temp_c: float, c: dict, vref: float = 0.0):
    """Predicted I(Vb)/I(vref) of the unit source (source at 0 V, so Vbs = Vb); gm_id is
    the unit's at its working point, body at vref."""
    nr = float(slope_n(vref, c, temp_c))
    vr = inversion(gm_id, nr, temp_c)
    ov = vr * nr * ut(temp_c) + float(dvth(vref, c, temp_c))    # Vgs - Vth(0)
    return _F(ekv_v(ov, vb, c, temp_c)[0]) / _F(vr)


def junction_is(c: dict, area_um2: float, perim_um: float, temp_c: float) -> float:
    """Saturation current [A] of one source/drain junction at temp_c (BSIM4 tempMod=0:
    Is(T) = Is(Tnom) exp((Eg0/Vt0 - Eg/Vt + XTIS ln(T/Tnom)) / NJS))."""
    is0 = (c["jss"] * area_um2 * 1e-12 + c["jsws"] * (perim_um - c["weff_um"]) * 1e-6
           + c["jswgs"] * c["weff_um"] * 1e-6)
    t, t0 = temp_c + 273.15, c["tnom"] + 273.15
    x = _eg(c["tnom"]) / ut(c["tnom"]) - _eg(temp_c) / ut(temp_c) + c["xtis"] * math.log(t / t0)
    return is0 * math.exp(x / c["njs"])


def body_current(vb, c: dict, temp_c: float, junctions, vdrain: float):
    """Current out of a cell's body into its units' source (at 0 V) and drain (at
    vdrain) junctions: what forward body bias costs. junctions: one (source, drain)
    pair of {a: um2, p: um} per unit, as drawn (flow/netlist.unit_junctions). The
    p-well/DNW junction is reverse biased and pA-scale; it is left out."""
    vb = np.asarray(vb, dtype=float)
    v = c["njs"] * ut(temp_c)
    i_src = sum(junction_is(c, s["a"], s["p"], temp_c) for s, _ in junctions)
    i_drn = sum(junction_is(c, d["a"], d["p"], temp_c) for _, d in junctions)
    return i_src * np.expm1(vb / v) + i_drn * np.expm1((vb - vdrain) / v)


PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"


@lru_cache(maxsize=4)
def diode_card(kit_dir: str, name: str = PW2DN) -> dict:
    """IV parameters of a kit diode model (models_diodes.spice): js [A/um2], jsw [A/um],
    n, xti, eg, gap1, gap2, tref."""
    txt = (Path(kit_dir) / "libs.tech/combined/continuous/models_diodes.spice").read_text()
    start = txt.index(f".subckt  {name} ")
    body = txt[start:txt.index(".ends", start)]
    kv = {k.lower(): float(v) for k, v in re.findall(r"\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", body, re.M)}
    missing = {"js", "jsw", "n", "xti", "eg", "gap1", "gap2", "tref"} - set(kv)
    if missing:
        raise ValueError(f"{name}: no {sorted(missing)} in the kit's diode model")
    return kv


def diode_current(v, c: dict, area_um2: float, perim_um: float, temp_c: float):
    """Junction current of a kit diode (anode - cathode voltage v), SPICE level-3 diode with
    the band gap's temperature law Eg(T) = eg - gap1 T^2 / (T + gap2):
    Is(T) = (js A + jsw P) exp((Eg(Tr)/Vt(Tr) - Eg(T)/Vt(T)) / n + xti/n ln(T/Tr))."""
    t, tr = temp_c + 273.15, c["tref"] + 273.15

    def eg(tk):
        return c["eg"] - c["gap1"] * tk * tk / (tk + c["gap2"])
    x = (eg(tr) / ut(c["tref"]) - eg(t) / ut(temp_c)) / c["n"] + c["xti"] / c["n"] * math.log(t / tr)
    i_s = (c["js"] * area_um2 + c["jsw"] * perim_um) * math.exp(x)
    return i_s * np.expm1(np.asarray(v, dtype=float) / (c["n"] * ut(temp_c)))


@lru_cache(maxsize=4)
def nsd_pw_cj(kit_dir: str, corner: str = "tt") -> float:
    """Bottom junction capacitance of n+ S/D in p-well [F/m2] at a corner: the constant and
    the corner term of sw_nsd_pw_cj in parameters_fet_<corner>.spice (corner_factor 1)."""
    txt = (Path(kit_dir) / f"libs.tech/combined/continuous/parameters_fet_{corner}.spice").read_text()
    m = re.search(r"sw_nsd_pw_cj\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}", txt)
    if not m:
        raise ValueError(f"sw_nsd_pw_cj not found for corner {corner}")
    return float(m.group(1)) + float(m.group(2))


def body_cap(c: dict, cj: float, junctions, vb: float, temp_c: float, w_um: float, l_um: float) -> float:
    """Small-signal capacitance [F] a cell's body sees from its units at body voltage vb
    (sources at 0 V): the S/D junctions (bottom cj, sidewall cjsws, gate edge cjswgs; zero-
    bias values scaled by (1 - vb/pb)^-mj, the drains' reverse bias left at zero: an upper
    bound) and the depletion charge under each channel, (n - 1) Cox W L."""
    eps0 = 8.8541878128e-12
    cox = c["epsrox"] * eps0 / c["toxe"]
    n = float(slope_n(vb, c, temp_c))
    f = (1.0 - vb / c["pbs"]) ** -c["mjs"]
    cjun = 0.0
    wgate = c["weff_um"] * 1e-6
    for pair in junctions:
        for j in pair:
            a, p = j["a"] * 1e-12, j["p"] * 1e-6
            cjun += cj * a * f + c["cjsws"] * max(p - wgate, 0.0) + c["cjswgs"] * wgate
    return cjun + len(junctions) * (n - 1.0) * cox * w_um * l_um * 1e-12


@lru_cache(maxsize=8)
def global_param(kit_dir: str, name: str) -> float:
    """A mismatch coefficient from the kit's global parameters (models_global.spice)."""
    txt = (Path(kit_dir) / "libs.tech/combined/continuous/models_global.spice").read_text()
    m = re.search(rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", txt)
    if not m:
        raise ValueError(f"{name} not found in the kit")
    return float(m.group(1))


def pelgrom_coeff(kit_dir: str) -> float:
    """sw_mm_vth0 of nfet_01v8 [V*um]."""
    return global_param(kit_dir, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")


def res_sigma(kit_dir: str, w: float, l: float) -> float:
    """Relative sigma of one res_xhigh_po of W x L um: the kit's sw_mm / sqrt(W L)
    (models_resistors.spice applies it to rbody)."""
    return global_param(kit_dir, "sw_mm_sky130_fd_pr__res_xhigh_po") / math.sqrt(w * l)


def geometry_factor(w: float, l: float) -> float:
    """The factor the kit's nfet_01v8 subckt applies to its mismatch draw."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vth(kit_dir: str, w: float, l: float) -> float:
    return pelgrom_coeff(kit_dir) * geometry_factor(w, l) / math.sqrt(w * l)


def cell_sigma(kit_dir: str, w: float, l: float, count: int, gm_id: float) -> float:
    """sigma(dI/I) of one MSB cell: `count` independent units in parallel."""
    return gm_id * sigma_vth(kit_dir, w, l) / math.sqrt(count)


# ---- any 1.8 V fet of the kit, binned (blocks/comparator/model.py) -----------------------
_NUM = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


@lru_cache(maxsize=64)
def fet_card(kit_dir: str, name: str, w: float, l: float, polycd: float = 0.0, activecd: float = 0.0) -> dict:
    """Binned BSIM4 parameters of the kit's fet `name` (nfet_01v8, nfet_01v8_lvt, pfet_01v8) at
    W, L (um): each parameter p of the W/L bin as p + lp/Leff + wp/Weff + pp/(Leff Weff)
    (BINUNIT 2, metres); a braced value's nominal part ('{2.4E-10/sw_func_tox_lv_ratio}' ->
    2.4E-10). polycd, activecd [m]: a corner's CD shifts on LINT, WINT. Also leff, weff [m],
    the subckt's S/D squares (nrs_a / w squares of swx_nrds = rsh_a nf / w + rsh_b ohm), its
    delvto geometry factor at W, L (on the corner shift) and whether it also scales the mismatch."""
    txt = _fet_text(Path(kit_dir))
    start = txt.index(f".subckt  sky130_fd_pr__{name}  d g s b")
    body = txt[start:txt.index(".ends", start)]
    head = body[:body.index(".model")]
    for mtxt in re.split(r"\.model\s+", body)[1:]:
        kv = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", mtxt)}
        lq, wq = l * 1e-6 * (1 + 1e-9), w * 1e-6 * (1 + 1e-9)
        if float(kv["lmin"]) <= lq < float(kv["lmax"]) and float(kv["wmin"]) <= wq < float(kv["wmax"]):
            break
    else:
        raise ValueError(f"no {name} bin for W={w} L={l}")
    raw = {}
    for k, v in kv.items():
        m = re.match(r"\{?(" + _NUM + ")", v)
        if m:
            raw[k] = float(m.group(1))
    leff = l * 1e-6 - 2 * (raw.get("lint", 0.0) - polycd)
    weff = w * 1e-6 - 2 * (raw.get("wint", 0.0) + activecd)
    out = {k: v + raw.get("l" + k, 0.0) / leff + raw.get("w" + k, 0.0) / weff + raw.get("p" + k, 0.0) / (leff * weff)
           for k, v in raw.items() if not (k[0] in "lwp" and k[1:] in raw)}
    g = re.search(r"delvto = \{.*?\*\((" + _NUM + r")\*8/l\+(" + _NUM + r")\)\*\((" + _NUM + r")\*7/w\+(" + _NUM
                  + r")\)\*\((" + _NUM + r")\*56/\(w\*l\)\+(" + _NUM + r")\)", head, re.S)
    nrs = re.search(r"nrs = \{(" + _NUM + r")/w\}", head)
    rsh = re.search(r"swx_nrds = \{(" + _NUM + r")\*nf/w\+(" + _NUM + r")\}", head)
    if not (g and nrs and rsh):
        raise ValueError(f"{name}: no delvto / nrs / swx_nrds in the kit's subckt")
    a = [float(x) for x in g.groups()]
    out.update(name=name, bin=mtxt.split()[0], leff=leff, weff=weff, nrs_a=float(nrs.group(1)),
               rsh_a=float(rsh.group(1)), rsh_b=float(rsh.group(2)),
               geom=(a[0] * 8 / l + a[1]) * (a[2] * 7 / w + a[3]) * (a[4] * 56 / (w * l) + a[5]),
               mm_scaled=bool(re.search(r"swx_vth = \{[^}]*sw_mm_vth0", head)))
    return out


def fet_sigma_vth(kit_dir: str, name: str, w: float, l: float) -> float:
    """Vth mismatch sigma [V] of one kit fet `name` of W x L um, as its subckt draws it:
    sw_mm_vth0_<name> / sqrt(W L), times the geometry factor where the subckt applies it to
    the draw (nfet_01v8; pfet_01v8 and nfet_01v8_lvt add the draw after the factor)."""
    c = fet_card(kit_dir, name, w, l)
    s = global_param(kit_dir, f"sw_mm_vth0_sky130_fd_pr__{name}") / math.sqrt(w * l)
    return s * c["geom"] if c["mm_scaled"] else s


# ---- res_xhigh_po over temperature (blocks/comparator, blocks/trim) ------------------------
def _res_xhigh_text(kit_dir: str) -> str:
    txt = (Path(kit_dir) / "libs.tech/combined/continuous/models_resistors.spice").read_text()
    return txt[txt.index(".subckt  sky130_fd_pr__res_xhigh_po "):]


@lru_cache(maxsize=4)
def res_xhigh_body_tc(kit_dir: str) -> tuple:
    """(tc1, tc2, tnom) of res_xhigh_po's body, as the kit writes them (models_resistors.spice
    `.model resbody r tc1 = {a - b * sw_..._rs} tc2 = c tnom = d`, at the nominal sheet rs).
    ngspice turns the body into a behavioural resistor (its value depends on the voltages) and
    applies neither this TC nor thermal noise to it: benches put both back at run time."""
    b = re.search(rf"\.model resbody r tc1 = \{{({_NUM})-({_NUM})\*sw_\w+\}} tc2 = ({_NUM}) tnom = ({_NUM})",
                  _res_xhigh_text(kit_dir))
    if not b:
        raise ValueError("no res_xhigh_po body TC (resbody) in the kit")
    from dacmodel import area
    return float(b.group(1)) - float(b.group(2)) * area.RES_RSH, float(b.group(3)), float(b.group(4))


@lru_cache(maxsize=4)
def res_xhigh_head_tc(kit_dir: str) -> tuple:
    """(tc1, tc2, tnom) of res_xhigh_po's two contact heads (`.model reshead r`): plain
    resistors, so ngspice applies this TC itself."""
    h = re.search(rf"\.model reshead r tc1 = ({_NUM}) tc2 = ({_NUM}) tnom = ({_NUM})", _res_xhigh_text(kit_dir))
    if not h:
        raise ValueError("no res_xhigh_po head TC (reshead) in the kit")
    return tuple(float(x) for x in h.groups())


def tc_factor(tc: tuple, temp: float) -> float:
    """A resistor's value at temp over its value at tnom, for tc = (tc1, tc2, tnom)."""
    tc1, tc2, tn = tc
    return 1.0 + tc1 * (temp - tn) + tc2 * (temp - tn) ** 2


def res_xhigh_tc(kit_dir: str) -> dict:
    """{'body': (tc1, tc2, tnom), 'head': (...)} of res_xhigh_po, from the kit."""
    return {"body": res_xhigh_body_tc(kit_dir), "head": res_xhigh_head_tc(kit_dir)}


def res_xhigh_body_factor(kit_dir: str, temp: float) -> float:
    """res_xhigh_po's body at `temp` C over its value at the model's own nominal (ngspice's)."""
    return tc_factor(res_xhigh_body_tc(kit_dir), temp)


def res_xhigh_parts(w: float, l: float, temp: float, tc: dict | None) -> tuple:
    """(body, heads) [ohm] of one res_xhigh_po, W x model L um, at `temp` C: the kit's scalable
    equations (dacmodel/area.py's constants), each part at its own TC (tc: res_xhigh_tc;
    None: no TC, the drawn value). The body's voltage and substrate coefficients are left
    out (< 0.2 % at ~1 V across)."""
    from dacmodel import area
    body, head = area.res_parts(l, w)
    if tc is None:
        return body, head
    return body * tc_factor(tc["body"], temp), head * tc_factor(tc["head"], temp)


def res_xhigh_at(kit_dir: str, w: float, l: float, temp: float) -> tuple:
    """res_xhigh_parts at the kit's own TCs."""
    return res_xhigh_parts(w, l, temp, res_xhigh_tc(kit_dir))
