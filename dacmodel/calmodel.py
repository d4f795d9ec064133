"""Calibration model of the whole 4+4 DAC, in numpy, independent of ngspice but for the
one-point characterisations it names (blocks/unary_cell/char/unit.csv: VGS and gm/Id of
each unit size at I_LSB, per corner and temperature).

Device: dacmodel/model.py's EKV current with the kit card's body effect,
    i = F((x0 + y - dvth(Vb) - dVth) / (n(Vb) Ut)) / F(v0),   x0 = v0 n0 Ut,
in units of I_LSB, where y is the gate line's voltage above the device's own VGS at
I_LSB (from the table), dVth its Pelgrom draw. Vth shifts from mismatch and from the
body add, so a trimmed cell tracks over temperature to first order; what is left
(quantisation, the body term's curvature, gm/Id(T)) is what the model measures.

Architecture (issue 6, item 3; chosen and argued in dacmodel/budget.py's report):
- every p-well sits between VSS and a ladder top Vtop (a divider from VDD: ratios only,
  so resistor corners and temperature drop out); tap 0 is VSS itself, no node below VSS;
- two gate lines, each set by its own diode-connected replica fed from one master
  current through a mirror (mirror error per line): the unary line (a 16-device cell
  replica), the binary line (binary devices). Separate lines because units of different
  sizes at one VGS differ by up to ~2x and drift apart by several % over temperature
  (measured: W=L 1.5 vs 0.5 at 2 uA); each replica holds its own devices at I_LSB;
- the replicas, the binary segment and the calibration unit sit in p-wells on the
  reference tap `ref_tap` of the same ladder, so the nominal cell current sits inside
  the window with room on both sides;
- the calibration unit C is one device of its own (larger) size on the binary line,
  drawn (by W) to carry `cal_lsb` x I_LSB at tt 27 C; its geometry's VGS offset against
  the binary unit at the other corners is the characterised systematic error;
- calibration: for each unary cell in turn, a 4-bit successive approximation on its tap
  code against R = binary segment (all on) + C; the comparator's decision error is a
  per-die residual offset plus fresh noise per decision. A wrong decision can only
  happen near the crossing, and SAR then ends on the tap next to it: the model runs
  the decisions themselves, so how far an error propagates is measured, not assumed.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from flow import ROOT
from . import model

CHAR_DIR = ROOT / "blocks" / "unary_cell" / "char"
F = model._F


# ------------------------------------------------------------------ characterisation
class CharError(ValueError):
    pass


def parse_table(path: Path) -> list[dict]:
    """Rows of a characterisation table (comment lines skipped), numbers as float, corner as str."""
    lines = [l for l in Path(path).read_text().splitlines() if l.strip() and not l.startswith("#")]
    return [{k: (v if k == "corner" else float(v)) for k, v in r.items()} for r in csv.DictReader(lines)]


def read_table(name: str, char_dir: Path = CHAR_DIR) -> list[dict]:
    """A committed characterisation table by name (CharError when it is missing)."""
    path = Path(char_dir) / name
    if not path.is_file():
        raise CharError(f"{path}: missing (run `make char`)")
    return parse_table(path)


def stamp(name: str, char_dir: Path = CHAR_DIR) -> str:
    """The table's generation line (commit and date)."""
    path = Path(char_dir) / name
    first = path.read_text().splitlines()[0] if path.is_file() else "# missing"
    return first.lstrip("# ").strip()


@dataclass
class UnitTable:
    """VGS and gm/Id of one unit at I_LSB, keyed by (w, l, corner, temp)."""
    rows: dict = field(default_factory=dict)

    @classmethod
    def load(cls, char_dir: Path = CHAR_DIR) -> "UnitTable":
        t = cls()
        for r in read_table("unit.csv", char_dir):
            t.rows[(round(r["w"], 3), round(r["l"], 3), r["corner"], round(r["temp"], 1))] = r
        return t

    def get(self, w, l, corner, temp, interpolate=False) -> dict:
        k = (round(w, 3), round(l, 3), corner, round(temp, 1))
        if k in self.rows:
            return self.rows[k]
        if interpolate and w == l:
            # square sizes between characterised ones: in log(size); past the ends, the end row
            sq = sorted((kk[0], r) for kk, r in self.rows.items()
                        if kk[0] == kk[1] and kk[2] == corner and kk[3] == round(temp, 1))
            if sq:
                x = np.log([s for s, _ in sq])
                return {c: float(np.interp(math.log(w), x, [r[c] for _, r in sq]))
                        for c in ("vgs", "gm_id", "sens") if c in sq[0][1]}
        raise CharError(f"unit.csv has no W={w} L={l} {corner} {temp:g} C (run `make char`)")

    def sizes(self) -> list[tuple[float, float]]:
        return sorted({(k[0], k[1]) for k in self.rows})


# ------------------------------------------------------------------ one geometry
@dataclass
class Geometry:
    """One device size at one condition: everything the current formula needs."""
    w: float
    l: float
    corner: str
    temp: float
    vgs: float        # V: gate voltage for I_LSB at the cell's VDS (table)
    gm_id: float      # 1/V at that point (table)
    card: dict
    sigma_vth: float  # V, Pelgrom with the kit's geometry factor
    sens: float | None = None   # 1/V, d ln I / d Vb at Vb = 0 (table, one point)

    @property
    def card_sens(self) -> float:
        """d ln I / d Vb at Vb = 0 from the card's body term alone (no table)."""
        h = 1e-3
        i = self._current(0.0, np.array([-h, h]), 0.0, 1.0)
        return float((i[1] - i[0]) / (2 * h))

    @cached_property
    def body_scale(self) -> float:
        """The card's long-channel body term (K1, K2) scaled to the simulator's body
        sensitivity at Vb = 0: short units have a short-channel body effect the K1/K2
        form leaves out (up to ~35 % at W = L = 0.42). The curve's shape stays the card's,
        and the row m1_char_body holds the card's own sensitivity against the table's."""
        return 1.0 if self.sens is None else self.sens / self.card_sens

    @property
    def ut(self) -> float:
        return model.ut(self.temp)

    @cached_property
    def n0(self) -> float:
        return float(model.slope_n(0.0, self.card, self.temp))

    @cached_property
    def v0(self) -> float:
        """Inversion level at I_LSB (from gm/Id; solved once, not per call)."""
        return model.inversion(self.gm_id, self.n0, self.temp)

    def _v(self, y, vb, dvth_mm, scale=None):
        x0 = self.v0 * self.n0 * self.ut
        return model.ekv_v(x0 + y, vb, self.card, self.temp, dvth_mm,
                           self.body_scale if scale is None else scale)

    def _current(self, y, vb, dvth_mm, scale=None, wscale=1.0):
        return wscale * F(self._v(y, vb, dvth_mm, scale)[0]) / F(self.v0)

    def current(self, y, vb, dvth_mm, wscale=1.0):
        """Device current in I_LSB: gate at its own VGS + y, body at vb, Vth draw dvth_mm."""
        return self._current(y, vb, dvth_mm, None, wscale)

    def dcurrent_dy(self, y, vb, dvth_mm, wscale=1.0):
        v, n = self._v(y, vb, dvth_mm)
        return wscale * F(v) * model._dlnF(v) / (n * self.ut * F(self.v0))


class Physics:
    """Geometry factory: the kit card and Pelgrom sigma from the kit, VGS and gm/Id from
    the committed characterisation table."""

    def __init__(self, kit_dir: str, table: UnitTable | None = None):
        self.kit_dir = str(kit_dir)
        self.table = table or UnitTable.load()

    def geo(self, w, l, corner, temp, interpolate=False) -> Geometry:
        """interpolate: a square size between characterised ones (untrimmed sizing only)."""
        r = self.table.get(w, l, corner, temp, interpolate)
        return Geometry(w, l, corner, float(temp), r["vgs"], r["gm_id"],
                        model.card(self.kit_dir, w, l), model.sigma_vth(self.kit_dir, w, l),
                        r.get("sens"))


# ------------------------------------------------------------------ the design
@dataclass
class Design:
    unary: tuple            # (w, l) of the unary unit (16 per cell)
    binary: tuple           # (w, l) of the binary unit (1, 2, 4, 8 per bit)
    cal: tuple              # (w, l) of the calibration unit's geometry
    cal_lsb: float          # C at tt 27 C, in I_LSB (1 + half a trim step: centres the SAR)
    vtop: float             # V, ladder top; tap 0 is VSS
    taps: int = 16
    ref_tap: int = 7        # tap of the replica / binary / C p-wells
    spacing: str = "even_current"   # or "even_voltage"
    cmp_noise: float = 0.0  # LSB, rms per decision
    cmp_offset: float = 0.0  # LSB, rms residual offset per die
    mirror_sigma: float = 0.0   # per gate line, relative
    ladder_sigma: float = 0.0   # relative sigma of one ladder segment (res_xhigh_po)
    bits: tuple = (4, 4)
    unary_diode: int = 16   # devices in the unary line's replica
    binary_diode: int = 4   # devices in the binary line's replica
    search: str = "sar"     # or "walk" (ramp up from code 0 until the comparator flips)
    limits: tuple = (0.5, 0.5)   # |INL|, |DNL| in LSB a die must meet (the spec's rows 1 and 2)

    @property
    def cells(self) -> int:
        return 2 ** self.bits[0] - 1

    @property
    def units(self) -> int:
        return 2 ** self.bits[1]


def tap_voltages(phys: Physics, d: Design, corner="tt", temp=27.0) -> np.ndarray:
    """Nominal tap voltages: even steps of unary-cell current at (corner, temp), or even
    voltage steps; tap 0 = VSS, last tap = vtop."""
    if d.spacing == "even_voltage":
        return np.linspace(0.0, d.vtop, d.taps)
    if d.spacing != "even_current":
        raise ValueError(f"unknown tap spacing {d.spacing!r}")
    g = phys.geo(*d.unary, corner, temp)
    grid = np.linspace(0.0, d.vtop, 2001)
    i = g.current(0.0, grid, 0.0)
    targets = np.linspace(i[0], i[-1], d.taps)
    return np.interp(targets, i, grid)


# ------------------------------------------------------------------ dies
@dataclass
class Dies:
    """Every random draw of `n` dies, fixed by the seed; conditions reuse the draws."""
    n: int
    seed: int
    d: Design
    phys: Physics
    draws: dict = field(default_factory=dict)

    def __post_init__(self):
        rng = np.random.default_rng(self.seed)
        d, n = self.d, self.n
        su = model.sigma_vth(self.phys.kit_dir, *d.unary)
        sb = model.sigma_vth(self.phys.kit_dir, *d.binary)
        sc = model.sigma_vth(self.phys.kit_dir, *d.cal)
        self.draws = {
            "unary": rng.standard_normal((n, d.cells, d.units)) * su,
            "unary_diode": rng.standard_normal((n, d.unary_diode)) * su,
            "binary": rng.standard_normal((n, d.units - 1)) * sb,
            "binary_diode": rng.standard_normal((n, d.binary_diode)) * sb,
            "cal": rng.standard_normal((n, 1)) * sc,
            "mirror": rng.standard_normal((n, 2)) * d.mirror_sigma,
            "ladder": rng.standard_normal((n, d.taps)) * d.ladder_sigma,   # taps-1 segments + top
            "cmp_offset": rng.standard_normal(n) * d.cmp_offset,
        }
        self.rng = rng   # the comparator's noise comes after, in decision order


def die_taps(dies: Dies, v_nom: np.ndarray) -> np.ndarray:
    """Tap voltages per die: each ladder segment off by its own draw, the top resistor
    (from VDD) by the last, so the whole ladder also scales."""
    seg = np.diff(v_nom)[None, :] * (1.0 + dies.draws["ladder"][:, :-1])
    top = 1.0 + dies.draws["ladder"][:, -1:]     # ~ the divider ratio's error
    v = np.concatenate([np.zeros((dies.n, 1)), np.cumsum(seg, axis=1)], axis=1)
    return v / v[:, -1:] * v_nom[-1] * top


def _line(geo: Geometry, vb, draws, target, iters=8):
    """Gate offset y of a line: its diode replica (devices draws, body vb) carries
    `target` x I_LSB per device on average (mirror error included in target)."""
    y = np.zeros(draws.shape[0])
    vb = np.asarray(vb, dtype=float)
    vbb = vb[:, None] if vb.ndim else vb
    for _ in range(iters):
        f = geo.current(y[:, None], vbb, draws).mean(axis=1)
        df = geo.dcurrent_dy(y[:, None], vbb, draws).mean(axis=1)
        y = y - (f - target) / df
    return y


def cal_wscale(phys: Physics, d: Design) -> float:
    """W scale of the calibration unit so that it carries cal_lsb x I_LSB at tt 27 C with
    nominal devices (the design draws it this wide)."""
    v = tap_voltages(phys, d)
    gb, gc = phys.geo(*d.binary, "tt", 27.0), phys.geo(*d.cal, "tt", 27.0)
    vr = v[d.ref_tap]
    yb = float(_line(gb, np.array([vr]), np.zeros((1, 1)), 1.0)[0])
    ic = float(gc.current(yb + gb.vgs - gc.vgs, vr, 0.0))
    return d.cal_lsb / ic


@dataclass
class State:
    """Per-die currents at one condition (everything in I_LSB)."""
    vtaps: np.ndarray     # (n, taps)
    yu: np.ndarray        # (n,) unary line gate offset
    yb: np.ndarray        # (n,) binary line gate offset
    gu: Geometry
    gb: Geometry
    gc: Geometry
    wc: float
    dies: Dies

    def cell(self, code):
        """Unary cell currents (n, cells) at tap codes (n, cells)."""
        vb = np.take_along_axis(self.vtaps, code, axis=1)           # (n, cells)
        i = self.gu.current(self.yu[:, None, None], vb[:, :, None], self.dies.draws["unary"])
        return i.sum(axis=2)

    def bits(self):
        """Binary bit currents (n, bits_lsb): 1, 2, 4, ... devices each."""
        i = self.gb.current(self.yb[:, None], self.vtaps[:, self.dies.d.ref_tap][:, None],
                            self.dies.draws["binary"])
        out, k = [], 0
        for b in range(self.dies.d.bits[1]):
            out.append(i[:, k:k + 2 ** b].sum(axis=1))
            k += 2 ** b
        return np.stack(out, axis=1)

    def cal(self):
        vr = self.vtaps[:, self.dies.d.ref_tap]
        return self.gc.current(self.yb + self.gb.vgs - self.gc.vgs, vr,
                               self.dies.draws["cal"][:, 0], self.wc)


def state(dies: Dies, corner: str, temp: float, v_nom=None, wc=None) -> State:
    d, p = dies.d, dies.phys
    v_nom = tap_voltages(p, d) if v_nom is None else v_nom
    vt = die_taps(dies, v_nom)
    vr = vt[:, d.ref_tap]
    gu, gb, gc = p.geo(*d.unary, corner, temp), p.geo(*d.binary, corner, temp), p.geo(*d.cal, corner, temp)
    yu = _line(gu, vr, dies.draws["unary_diode"], 1.0 + dies.draws["mirror"][:, 0])
    yb = _line(gb, vr, dies.draws["binary_diode"], 1.0 + dies.draws["mirror"][:, 1])
    return State(vt, yu, yb, gu, gb, gc, cal_wscale(p, d) if wc is None else wc, dies)


# ------------------------------------------------------------------ calibration
def calibrate(st: State, noise=None) -> dict:
    """Trim every unary cell against R = binary (all on) + C. Returns codes (n, cells),
    R (n,), the decision count, and which cells could not reach R (out of window).
    noise: the comparator's noise per decision, (decisions, n, cells) in units of its rms
    (None: drawn from the dies' generator in decision order); a given array lets another
    implementation of the search (the RTL) see the same decisions."""
    d, dies = st.dies.d, st.dies
    n, cells = dies.n, d.cells
    r = st.bits().sum(axis=1) + st.cal()
    off = dies.draws["cmp_offset"][:, None]
    nbits = int(round(math.log2(d.taps)))
    decisions = 0

    def weaker(code):   # comparator: is the cell (at code) below R? (True -> go up)
        nonlocal decisions
        decisions += 1
        z = dies.rng.standard_normal((n, cells)) if noise is None else np.asarray(noise)[decisions - 1]
        e = off + z * d.cmp_noise
        return st.cell(code) + e < r[:, None]

    if d.search == "sar":
        code = np.zeros((n, cells), dtype=int)
        for b in reversed(range(nbits)):
            trial = code | (1 << b)
            code = np.where(weaker(trial), trial, code)
    elif d.search == "walk":   # ramp up from code 0 while the cell stays below R
        code = np.zeros((n, cells), dtype=int)
        going = np.ones((n, cells), dtype=bool)
        for _ in range(d.taps - 1):
            going &= weaker(np.minimum(code + 1, d.taps - 1))
            code = np.where(going, np.minimum(code + 1, d.taps - 1), code)
    else:
        raise ValueError(f"unknown search {d.search!r}")
    lo = st.cell(np.zeros((n, cells), dtype=int))
    hi = st.cell(np.full((n, cells), d.taps - 1))
    out = (lo > r[:, None]) | (hi < r[:, None])
    return {"codes": code, "r": r, "decisions": decisions, "out": out,
            "reach_lo": lo / r[:, None] - 1.0, "reach_hi": hi / r[:, None] - 1.0}


# ------------------------------------------------------------------ the transfer
def transfer(units, bits) -> np.ndarray:
    """Output (n, 2^N) of the segmented DAC: unary cells switched on in index order
    (thermometer), binary bits weighted by their own currents."""
    n, cells = units.shape
    nb = bits.shape[1]
    cum = np.concatenate([np.zeros((n, 1)), np.cumsum(units, axis=1)], axis=1)   # (n, cells+1)
    lsbs = np.arange(2 ** nb)
    bin_out = (((lsbs[:, None] >> np.arange(nb)[None, :]) & 1) @ bits.T).T      # (n, 2^nb)
    return (cum[:, :, None] + bin_out[:, None, :]).reshape(n, -1)


def inl_dnl(out) -> tuple[np.ndarray, np.ndarray]:
    """Endpoint-fit INL and DNL in LSB (the average step), per die and code."""
    steps = out.shape[1] - 1
    lsb = (out[:, -1] - out[:, 0]) / steps
    line = out[:, :1] + lsb[:, None] * np.arange(out.shape[1])[None, :]
    inl = (out - line) / lsb[:, None]
    dnl = np.diff(out, axis=1) / lsb[:, None] - 1.0
    return inl, dnl


def run(dies: Dies, corner: str, temps=(-40.0, 27.0, 85.0), cal_temp=27.0) -> dict:
    """Calibrate at (corner, cal_temp), then evaluate at every temperature with the codes
    frozen. Per temperature: max |INL|, max |DNL| per die, out-of-window cells per die."""
    st = state(dies, corner, cal_temp)
    cal = calibrate(st)
    res = {"cal": cal, "temps": {}}
    for t in temps:
        s2 = st if t == cal_temp else state(dies, corner, t, wc=st.wc)
        out = transfer(s2.cell(cal["codes"]), s2.bits())
        inl, dnl = inl_dnl(out)
        res["temps"][t] = {"inl": np.abs(inl).max(axis=1), "dnl": np.abs(dnl).max(axis=1),
                           "inl_code": inl, "units": s2.cell(cal["codes"])}
    return res


def untrimmed(phys: Physics, wl: tuple, corner: str, temp: float, n: int, seed: int,
              bits=(4, 4)) -> dict:
    """An untrimmed DAC of one unit size on one gate line (body at VSS): max |INL|, |DNL|.
    Sizes between characterised ones are interpolated (the same draws scale with size)."""
    rng = np.random.default_rng(seed)
    g = phys.geo(*wl, corner, temp, interpolate=True)
    cells, units = 2 ** bits[0] - 1, 2 ** bits[1]
    s = model.sigma_vth(phys.kit_dir, *wl)
    du = rng.standard_normal((n, cells, units)) * s
    db = rng.standard_normal((n, units - 1)) * s
    iu = g.current(0.0, 0.0, du).sum(axis=2)
    ib = g.current(0.0, 0.0, db)
    bits_i, k = [], 0
    for b in range(bits[1]):
        bits_i.append(ib[:, k:k + 2 ** b].sum(axis=1))
        k += 2 ** b
    inl, dnl = inl_dnl(transfer(iu, np.stack(bits_i, axis=1)))
    return {"inl": np.abs(inl).max(axis=1), "dnl": np.abs(dnl).max(axis=1)}
