"""Load and validate the specification (spec/dactrim.yaml).

One validator for every consumer: benches, gates, model and datasheet all read
the spec through load(). A malformed spec raises SpecError with a one-line
message naming the file and the key.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import SPEC

UNITS = {"A", "V", "LSB", "ratio", "mm2", "%", "dB", "s", "count", "um", "um2", "pF", "ns"}
KINDS = {"binding", "stretch", "spine", "block", "model", "target"}
TOP_KEYS = {"name", "kit", "corners", "constants", "design", "montecarlo", "signoff", "rows",
            "characterisation", "dac", "trim", "digital", "comparator", "refbias", "matrix"}
CHAR_KEYS = {"sizes", "vd", "mc", "trim_vb", "leak_vb", "corners", "temps", "leak_temp"}
ROW_KEYS = {"id", "bench", "kind", "quantity", "unit", "min", "max", "corners", "temps", "mc", "user", "freeze"}
CORNER_KEYS = {"lib", "mc_lib"}
DESIGN_KEYS = {"unit", "tile", "cascode", "switch", "bias", "window", "pwell", "trim"}
SIGNOFF_KEYS = {"lvs_tolerance", "blocks"}
# dc/mc: schematic benches; layout: DRC, LVS, ring; post_layout: extracted netlist;
# dac: the full subsystem (not built yet); trim: the trim path (blocks/trim); digital: blocks/digital;
# comparator: blocks/comparator; refbias: blocks/refbias; matrix: blocks/matrix
BENCHES = {"dc", "mc", "layout", "post_layout", "dac", "model", "trim", "digital", "comparator", "refbias",
           "matrix"}
TEMP_RANGE = (-55.0, 150.0)


class SpecError(ValueError):
    """The spec file is malformed; the message is one line naming file and key."""


@dataclass(frozen=True)
class Row:
    id: str
    bench: str
    kind: str
    quantity: str
    unit: str
    min: float | None
    max: float | None
    corners: tuple
    temps: tuple
    mc: bool

    def judge(self, value: float) -> bool:
        """True when value meets the row (inclusive limits)."""
        if value is None or value != value:  # None or NaN never meets a limit
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def limit_text(self) -> str:
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        return " and ".join(parts) + f" {self.unit}"


@dataclass(frozen=True)
class Spec:
    path: Path
    raw: dict
    rows: dict = field(default_factory=dict)

    @property
    def corners(self) -> dict:
        return self.raw["corners"]

    @property
    def design(self) -> dict:
        return self.raw["design"]

    @property
    def mc(self) -> dict:
        return self.raw["montecarlo"]

    def const(self, name: str) -> float:
        return float(self.raw["constants"][name]["value"])

    def value(self, *keys) -> float:
        """design value by path, unwrapping {value, unit} leaves."""
        node = self.raw["design"]
        for k in keys:
            node = node[k]
        return float(node["value"]) if isinstance(node, dict) else float(node)

    def grid(self, bench: str, kinds=("spine",)) -> list[tuple[str, float]]:
        """Conditions a bench runs: the union of its rows' corner x temperature grids,
        in spec order."""
        return self.conditions(r.id for r in self.rows.values() if r.bench == bench and r.kind in kinds)

    def conditions(self, row_ids) -> list[tuple[str, float]]:
        """The union of the named rows' corner x temperature grids, in spec order."""
        out = []
        for rid in row_ids:
            r = self.rows[rid]
            out += [(c, t) for c in r.corners for t in r.temps if (c, t) not in out]
        return out

    def lib(self, corner: str, mc: bool = False) -> str:
        if corner not in self.corners:
            raise SpecError(f"{self.path}: corners: unknown corner '{corner}'")
        return self.corners[corner]["mc_lib" if mc else "lib"]

    @property
    def signoff(self) -> dict:
        return self.raw["signoff"]

    def lvs_tolerance(self) -> float:
        return float(self.raw["signoff"]["lvs_tolerance"]["value"])

    @property
    def char(self) -> dict:
        return self.raw["characterisation"]

    def char_sizes(self) -> list[tuple[float, float]]:
        return [(float(w), float(l)) for w, l in self.raw["characterisation"]["sizes"]]

    def taps(self) -> int:
        return int(self.raw["design"]["trim"]["taps"])

    def window(self) -> tuple[float, float, int]:
        """(vmin, vmax, points) of the benches' body sweep: the DAC's window, VSS .. vtop
        (dac.window). Its taps and the reference tap's voltage come from the M1 model
        (dacmodel/budget.window), not from here."""
        return 0.0, float(self.raw["dac"]["window"]["vtop"]), int(self.raw["design"]["window"]["points"])

    def cells(self) -> int:
        """Unary cells in the drawn row tile."""
        return int(self.raw["design"]["tile"]["cells"])

    def bodies(self) -> tuple:
        return tuple(f"B{i}" for i in range(self.cells()))


def _fail(path, key, msg):
    raise SpecError(f"{path}: {key}: {msg}")


def _num(path, key, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        _fail(path, key, f"expected a number, got {v!r}")
    return float(v)


def _check_quantity(path, key, node):
    """A {value, unit} leaf."""
    if not isinstance(node, dict) or set(node) != {"value", "unit"}:
        _fail(path, key, "expected {value, unit}")
    _num(path, key + ".value", node["value"])
    if node["unit"] not in UNITS:
        _fail(path, key + ".unit", f"unknown unit '{node['unit']}'")


def _check_design(path, d):
    if not isinstance(d, dict):
        _fail(path, "design", "expected a mapping")
    for k in d:
        if k not in DESIGN_KEYS:
            _fail(path, f"design.{k}", "unknown key")
    for k in DESIGN_KEYS:
        if k not in d:
            _fail(path, f"design.{k}", "missing")
    for dev in ("unit", "cascode", "switch"):
        need = {"w", "l"} | ({"count", "rows"} if dev == "unit" else set())
        if set(d[dev]) != need:
            _fail(path, f"design.{dev}", f"expected keys {sorted(need)}")
        for k in need:
            if _num(path, f"design.{dev}.{k}", d[dev][k]) <= 0:
                _fail(path, f"design.{dev}.{k}", "must be > 0")
    u = d["unit"]
    for k in ("count", "rows"):
        if not isinstance(u[k], int) or isinstance(u[k], bool):
            _fail(path, f"design.unit.{k}", "a whole number")
    if u["count"] % u["rows"] or (u["count"] // u["rows"]) % 2:
        _fail(path, "design.unit", f"{u['count']} units do not make {u['rows']} rows of an even finger count")
    t = d["tile"]
    if not isinstance(t, dict) or set(t) != {"cells"}:
        _fail(path, "design.tile", "expected keys cells")
    if not isinstance(t["cells"], int) or isinstance(t["cells"], bool) or t["cells"] < 2:
        _fail(path, "design.tile.cells", "a whole number >= 2 (a row shares its DNW)")
    pw = d["pwell"]
    if not isinstance(pw, dict) or set(pw) != {"area", "perim"}:
        _fail(path, "design.pwell", "expected keys area, perim")
    _check_quantity(path, "design.pwell.area", pw["area"])
    _check_quantity(path, "design.pwell.perim", pw["perim"])
    for k, node in d["bias"].items():
        _check_quantity(path, f"design.bias.{k}", node)
    w = d["window"]
    if not isinstance(w, dict) or set(w) != {"points"}:
        _fail(path, "design.window", "expected keys points (the window itself is dac.window)")
    if not isinstance(w["points"], int) or isinstance(w["points"], bool) or w["points"] < 3:
        _fail(path, "design.window.points", "a whole number >= 3")
    t = d["trim"]
    if not isinstance(t, dict) or set(t) != {"taps"}:
        _fail(path, "design.trim", "expected keys taps")
    if not isinstance(t["taps"], int) or isinstance(t["taps"], bool) or t["taps"] < 2:
        _fail(path, "design.trim.taps", "a whole number >= 2")


def _check_signoff(path, s):
    if not isinstance(s, dict) or set(s) != SIGNOFF_KEYS:
        _fail(path, "signoff", f"expected keys {sorted(SIGNOFF_KEYS)}")
    _check_quantity(path, "signoff.lvs_tolerance", s["lvs_tolerance"])
    if not 0.0 < float(s["lvs_tolerance"]["value"]) < 0.01:
        _fail(path, "signoff.lvs_tolerance", "a relative tolerance in (0, 0.01): tighter than the kit's 1 %")
    b = s["blocks"]
    # the blocks the main job walks, in order; each name is a folder blocks/<name>/ with block.py
    if (not isinstance(b, list) or not b or len(set(map(str, b))) != len(b)
            or not all(isinstance(x, str) and x.isidentifier() for x in b)):
        _fail(path, "signoff.blocks", "a list of distinct block names (folders under blocks/)")


def _counts(path, key, node, keys):
    """A mapping of exactly `keys`, each a whole number >= 1."""
    if not isinstance(node, dict) or set(node) != set(keys):
        _fail(path, key, f"expected keys {', '.join(keys)}")
    for k in keys:
        if not isinstance(node[k], int) or isinstance(node[k], bool) or node[k] < 1:
            _fail(path, f"{key}.{k}", "a whole number >= 1")


def _check_sweep(path, key, node):
    if not isinstance(node, dict) or set(node) != {"vmin", "vmax", "points"}:
        _fail(path, key, "expected keys vmin, vmax, points")
    lo, hi = _num(path, key + ".vmin", node["vmin"]), _num(path, key + ".vmax", node["vmax"])
    if not lo < hi:
        _fail(path, key, "vmin < vmax required")
    if not isinstance(node["points"], int) or isinstance(node["points"], bool) or node["points"] < 2:
        _fail(path, key + ".points", "a whole number >= 2")


def _check_char(path, c, corners):
    """Unit-size characterisation (issue 6): sizes, drain voltage, MC, sweeps, grid."""
    if not isinstance(c, dict) or set(c) != CHAR_KEYS:
        _fail(path, "characterisation", f"expected keys {sorted(CHAR_KEYS)}")
    if not isinstance(c["sizes"], list) or not c["sizes"]:
        _fail(path, "characterisation.sizes", "expected a list of [W, L] in um")
    for i, wl in enumerate(c["sizes"]):
        if not isinstance(wl, list) or len(wl) != 2:
            _fail(path, f"characterisation.sizes[{i}]", "expected [W, L]")
        for v in wl:
            if _num(path, f"characterisation.sizes[{i}]", v) < 0.42:
                _fail(path, f"characterisation.sizes[{i}]", "nfet_01v8 W and L are >= 0.42 um here")
    _check_quantity(path, "characterisation.vd", c["vd"])
    _counts(path, "characterisation.mc", c["mc"], ("count", "seed"))
    _check_sweep(path, "characterisation.trim_vb", c["trim_vb"])
    _check_sweep(path, "characterisation.leak_vb", c["leak_vb"])
    for k in c["corners"]:
        if k not in corners:
            _fail(path, "characterisation.corners", f"unknown corner '{k}'")
    for t in list(c["temps"]) + [c["leak_temp"]]:
        if not TEMP_RANGE[0] <= _num(path, "characterisation.temps", t) <= TEMP_RANGE[1]:
            _fail(path, "characterisation.temps", f"temperature {t:g} C out of range")


DAC_KEYS = {"unary", "binary", "cal", "window", "replicas", "mirror_sigma", "ladder", "comparator",
            "search", "yield", "cal_temp", "dies", "search_grid", "ten_bit"}


def _wl(path, key, v, sizes=None):
    if not isinstance(v, list) or len(v) != 2:
        _fail(path, key, "expected [W, L] in um")
    w, l = (_num(path, key, x) for x in v)
    if min(w, l) < 0.42:
        _fail(path, key, "nfet_01v8 W and L are >= 0.42 um here")
    if sizes is not None and [w, l] not in sizes:
        _fail(path, key, f"[{w:g}, {l:g}] is not a characterised size (characterisation.sizes)")


def _check_dac(path, d, sizes, taps):
    """The DAC's M1 sizing (issue 6): sizes must be characterised, the window from VSS up."""
    if not isinstance(d, dict) or set(d) != DAC_KEYS:
        _fail(path, "dac", f"expected keys {sorted(DAC_KEYS)}")
    for k in ("unary", "binary", "cal"):
        _wl(path, f"dac.{k}", d[k], sizes)
    w = d["window"]
    if not isinstance(w, dict) or set(w) != {"vtop", "ref_tap", "spacing"}:
        _fail(path, "dac.window", "expected keys vtop, ref_tap, spacing")
    if not 0.0 < _num(path, "dac.window.vtop", w["vtop"]) <= 0.4:
        _fail(path, "dac.window.vtop", "0 < vtop <= 0.4 V (a forward bias past ~0.35 V leaks past row 5)")
    if not isinstance(w["ref_tap"], int) or not 0 < w["ref_tap"] < taps - 1:
        _fail(path, "dac.window.ref_tap", f"a tap strictly inside 0..{taps - 1}")
    if w["spacing"] not in ("even_current", "even_voltage"):
        _fail(path, "dac.window.spacing", f"unknown spacing '{w['spacing']}' (even_current, even_voltage)")
    if d["search"] not in ("sar", "walk"):
        _fail(path, "dac.search", f"unknown search '{d['search']}' (sar, walk)")
    for k in ("mirror_sigma", "yield", "cal_temp"):
        _num(path, f"dac.{k}", d[k])
    if not 0.5 < float(d["yield"]) < 1.0:
        _fail(path, "dac.yield", "a fraction in (0.5, 1)")
    c = d["comparator"]
    if not isinstance(c, dict) or set(c) != {"noise_lsb", "offset_lsb"}:
        _fail(path, "dac.comparator", "expected keys noise_lsb, offset_lsb")
    for k in c:
        if _num(path, f"dac.comparator.{k}", c[k]) < 0:
            _fail(path, f"dac.comparator.{k}", "must be >= 0")
    _counts(path, "dac.replicas", d["replicas"], ("unary", "binary"))
    _counts(path, "dac.dies", d["dies"], ("count", "seed"))
    lad = d["ladder"]
    if not isinstance(lad, dict) or set(lad) != {"w", "l_seg"}:
        _fail(path, "dac.ladder", "expected keys w, l_seg")
    for k in lad:
        if _num(path, f"dac.ladder.{k}", lad[k]) <= 0:
            _fail(path, f"dac.ladder.{k}", "must be > 0")
    g = d["search_grid"]
    if not isinstance(g, dict) or set(g) != {"unary", "binary", "cmp_sigma", "vtop", "dies"}:
        _fail(path, "dac.search_grid", "expected keys unary, binary, cmp_sigma, vtop, dies")
    for k in ("unary", "binary"):
        for v in g[k]:
            _wl(path, f"dac.search_grid.{k}", [v, v], sizes)
    t = d["ten_bit"]
    need = {"bits", "unary", "binary", "vtop", "replica", "mirror_sigma", "dies"}
    if not isinstance(t, dict) or set(t) != need:
        _fail(path, "dac.ten_bit", f"expected keys {sorted(need)}")
    for k in ("unary", "binary"):
        _wl(path, f"dac.ten_bit.{k}", t[k], sizes)


def _sizes(path, key, node, names, caps=()):
    """A mapping of exactly `names`, each [W, L] in um: a 1.8 V fet's (W >= 0.42, L >= 0.15), or
    for the names in `caps` a cap_mim_m3_1's (W, L >= 2)."""
    if not isinstance(node, dict) or set(node) != set(names):
        _fail(path, key, f"expected keys {sorted(names)}")
    for k in sorted(names):
        if not isinstance(node[k], list) or len(node[k]) != 2:
            _fail(path, f"{key}.{k}", "expected [W, L] in um")
        w, l = (_num(path, f"{key}.{k}", x) for x in node[k])
        if k in caps:
            if w < 2.0 or l < 2.0:
                _fail(path, f"{key}.{k}", "a cap_mim_m3_1 of W, L >= 2 um")
        elif w < 0.42 or l < 0.15:
            _fail(path, f"{key}.{k}", "W >= 0.42 and L >= 0.15 um (the kit's 1.8 V devices)")


def _check_trim(path, t, corners, taps):
    """The trim path (issue 10): ladder top width, mux device sizes, MC, settling bench."""
    if not isinstance(t, dict) or set(t) != {"top_w", "mux", "mc", "settle"}:
        _fail(path, "trim", "expected keys mc, mux, settle, top_w")
    if _num(path, "trim.top_w", t["top_w"]) <= 0:
        _fail(path, "trim.top_w", "must be > 0")
    _sizes(path, "trim.mux", t["mux"], {"tg_n", "tg_p", "inv_n", "inv_p"})
    _counts(path, "trim.mc", t["mc"], ("count", "seed"))
    st = t["settle"]
    need = {"from", "to", "tstep", "steps", "corner", "temp"}
    if not isinstance(st, dict) or set(st) != need:
        _fail(path, "trim.settle", f"expected keys {sorted(need)}")
    for k in ("from", "to", "steps"):
        if not isinstance(st[k], int) or isinstance(st[k], bool) or st[k] < 0:
            _fail(path, f"trim.settle.{k}", "a whole number >= 0")
    if not (st["from"] < taps and st["to"] < taps and st["from"] != st["to"]):
        _fail(path, "trim.settle", f"from and to: two different codes of 0..{taps - 1}")
    if _num(path, "trim.settle.tstep", st["tstep"]) <= 0 or st["steps"] < 10:
        _fail(path, "trim.settle", "tstep > 0 and steps >= 10")
    if st["corner"] not in corners:
        _fail(path, "trim.settle.corner", f"unknown corner '{st['corner']}'")
    _num(path, "trim.settle.temp", st["temp"])


def _check_digital(path, d, corners):
    """The digital block (issue 9): clock, FSM timing, Liberty corners, SDC values."""
    need = {"clock", "settle_cycles", "phase_cycles", "repeat", "liberty", "sdc", "cosim"}
    if not isinstance(d, dict) or set(d) != need:
        _fail(path, "digital", f"expected keys {sorted(need)}")
    _check_quantity(path, "digital.clock", d["clock"])
    if d["clock"]["unit"] != "s" or not float(d["clock"]["value"]) > 0:
        _fail(path, "digital.clock", "a period > 0 in s")
    for k in ("settle_cycles", "phase_cycles", "repeat"):
        if not isinstance(d[k], int) or isinstance(d[k], bool) or d[k] < 1:
            _fail(path, f"digital.{k}", "a whole number >= 1")
    if d["repeat"] % 2 == 0:
        _fail(path, "digital.repeat", "odd (a majority needs one)")
    lib = d["liberty"]
    if not isinstance(lib, dict) or not lib or not set(lib) <= set(corners):
        _fail(path, "digital.liberty", f"a Liberty corner for process corners of {sorted(corners)}")
    for c, name in lib.items():
        if not (isinstance(name, str) and name.startswith("sky130_fd_sc_hd__") and c in name):
            _fail(path, f"digital.liberty.{c}", f"a sky130_fd_sc_hd Liberty corner of process {c}, got {name!r}")
    sdc = d["sdc"]
    need = {"input_delay", "output_delay", "load", "derate_early", "derate_late", "max_transition",
            "max_capacitance", "clock_uncertainty", "clock_transition", "input_transition"}
    if not isinstance(sdc, dict) or set(sdc) != need:
        _fail(path, "digital.sdc", f"expected keys {sorted(need)}")
    for k in need - {"derate_early", "derate_late"}:
        _check_quantity(path, f"digital.sdc.{k}", sdc[k])
        if float(sdc[k]["value"]) < 0:
            _fail(path, f"digital.sdc.{k}", "must be >= 0")
    for k in ("input_delay", "output_delay"):
        if not float(sdc[k]["value"]) < 1.0:
            _fail(path, f"digital.sdc.{k}", "a fraction of the period below 1")
    lo, hi = _num(path, "digital.sdc.derate_early", sdc["derate_early"]), _num(path, "digital.sdc.derate_late", sdc["derate_late"])
    if not 0.5 < lo <= 1.0 <= hi < 1.5:
        _fail(path, "digital.sdc", "derate_early in (0.5, 1], derate_late in [1, 1.5)")
    cs = d["cosim"]
    if not isinstance(cs, dict) or set(cs) != {"seed", "tstep"}:
        _fail(path, "digital.cosim", "expected keys seed, tstep")
    if not isinstance(cs["seed"], int) or isinstance(cs["seed"], bool) or cs["seed"] < 0:
        _fail(path, "digital.cosim.seed", "a whole number >= 0")
    if _num(path, "digital.cosim.tstep", cs["tstep"]) <= 0:
        _fail(path, "digital.cosim.tstep", "must be > 0")


CMP_DEVICES = {"ci", "co", "cb", "cv", "load_sw", "in_tg_n", "in_tg_p", "sw", "mirror", "pmirror", "vref_n",
               "pre_in", "pre2_in", "latch_in", "latch_diode", "latch_cross", "latch_rst", "ls_p", "ls_n",
               "inv_n", "inv_p", "dly_n", "dly_p"}
CMP_RES = {"load", "stage1", "stage2"}
# res_xhigh_po's fixed widths (the kit's _0p35 .. _5p73 variants take L only)
XHIGH_W = (0.35, 0.69, 1.41, 2.85, 5.73)


def _check_comparator(path, c):
    """The calibration comparator (issue 8): device sizes, resistors, mirrors, bias, searches."""
    need = {"devices", "resistors", "mirrors", "ibias", "cdac", "mc", "search", "noise"}
    if not isinstance(c, dict) or set(c) != need:
        _fail(path, "comparator", f"expected keys {sorted(need)}")
    _sizes(path, "comparator.devices", c["devices"], CMP_DEVICES, caps=("ci", "co", "cb", "cv"))
    rs = c["resistors"]
    if not isinstance(rs, dict) or set(rs) != CMP_RES:
        _fail(path, "comparator.resistors", f"expected keys {sorted(CMP_RES)}")
    for k in sorted(CMP_RES):
        r = rs[k]
        if not isinstance(r, dict) or set(r) != {"w", "l"}:
            _fail(path, f"comparator.resistors.{k}", "expected keys w, l")
        if _num(path, f"comparator.resistors.{k}.w", r["w"]) not in XHIGH_W:
            _fail(path, f"comparator.resistors.{k}.w", f"one of res_xhigh_po's fixed widths {XHIGH_W}")
        if _num(path, f"comparator.resistors.{k}.l", r["l"]) < 0.5:
            _fail(path, f"comparator.resistors.{k}.l", "L >= 0.5 um")
    _counts(path, "comparator.mirrors", c["mirrors"], ("ref", "pre1", "pre2", "latch"))
    for k in ("ibias", "cdac"):
        _check_quantity(path, f"comparator.{k}", c[k])
        if not float(c[k]["value"]) > 0:
            _fail(path, f"comparator.{k}", "must be > 0")
    if c["ibias"]["unit"] != "A" or c["cdac"]["unit"] != "pF":
        _fail(path, "comparator", "ibias in A, cdac in pF")
    _counts(path, "comparator.mc", c["mc"], ("count", "seed"))
    s = c["search"]
    need = {"span", "steps", "raw_span", "raw_steps", "sense"}
    if not isinstance(s, dict) or set(s) != need:
        _fail(path, "comparator.search", f"expected keys {sorted(need)}")
    for k in ("steps", "raw_steps"):
        if not isinstance(s[k], int) or isinstance(s[k], bool) or not 1 <= s[k] <= 20:
            _fail(path, f"comparator.search.{k}", "a whole number of decisions, 1 .. 20")
    for k in ("span", "raw_span", "sense"):
        if not _num(path, f"comparator.search.{k}", s[k]) > 0:
            _fail(path, f"comparator.search.{k}", "LSB > 0")
    n = c["noise"]
    if not isinstance(n, dict) or set(n) != {"fmax", "points"}:
        _fail(path, "comparator.noise", "expected keys fmax, points")
    if not _num(path, "comparator.noise.fmax", n["fmax"]) > 1e6:
        _fail(path, "comparator.noise.fmax", "above 1 MHz (the front end's band)")
    if not isinstance(n["points"], int) or isinstance(n["points"], bool) or n["points"] < 5:
        _fail(path, "comparator.noise.points", "a whole number >= 5 (per decade)")


REF_DEVICES = {"vcas_diode", "vcas_triode", "cal_cascode", "cal_switch", "inv_n", "inv_p"}


def _check_refbias(path, r):
    """The reference/calibration unit and cascode bias (issue 16)."""
    need = {"iref", "pmirror", "units", "devices", "mc"}
    if not isinstance(r, dict) or set(r) != need:
        _fail(path, "refbias", f"expected keys {sorted(need)}")
    _check_quantity(path, "refbias.iref", r["iref"])
    if r["iref"]["unit"] != "A" or not float(r["iref"]["value"]) > 0:
        _fail(path, "refbias.iref", "a current > 0 in A")
    _sizes(path, "refbias", {"pmirror": r["pmirror"]}, {"pmirror"})
    _counts(path, "refbias.units", r["units"], ("ref", "unary", "binary", "vcas"))
    _sizes(path, "refbias.devices", r["devices"], REF_DEVICES)
    _counts(path, "refbias.mc", r["mc"], ("count", "seed"))


def _check_matrix(path, m):
    """The full 4+4 matrix (issue 16): drivers, compliance range, Monte Carlo, the model's dies."""
    need = {"driver", "compliance", "mc", "model_dies"}
    if not isinstance(m, dict) or set(m) != need:
        _fail(path, "matrix", f"expected keys {sorted(need)}")
    _sizes(path, "matrix.driver", m["driver"], {"n", "p"})
    c = m["compliance"]
    if not isinstance(c, dict) or set(c) != {"lo", "hi"}:
        _fail(path, "matrix.compliance", "expected keys hi, lo (V)")
    lo, hi = _num(path, "matrix.compliance.lo", c["lo"]), _num(path, "matrix.compliance.hi", c["hi"])
    if not 0 < lo < hi:
        _fail(path, "matrix.compliance", "0 < lo < hi")
    _counts(path, "matrix.mc", m["mc"], ("count", "seed", "per_deck"))
    _counts(path, "matrix.model_dies", m["model_dies"], ("count", "seed"))


def load(path: Path | str | None = None) -> Spec:
    path = Path(path) if path else SPEC
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: file not found") from None
    except yaml.YAMLError as e:
        line = getattr(getattr(e, "problem_mark", None), "line", -1) + 1
        raise SpecError(f"{path}: line {line}: not valid YAML") from None
    if not isinstance(raw, dict):
        _fail(path, "(top)", "expected a mapping")
    for k in raw:
        if k not in TOP_KEYS:
            _fail(path, k, "unknown key")
    for k in TOP_KEYS:
        if k not in raw:
            _fail(path, k, "missing")

    corners = raw["corners"]
    if not isinstance(corners, dict) or not corners:
        _fail(path, "corners", "expected a non-empty mapping")
    for c, node in corners.items():
        if not isinstance(node, dict) or set(node) != CORNER_KEYS:
            _fail(path, f"corners.{c}", "expected keys lib, mc_lib")

    for k, node in raw["constants"].items():
        _check_quantity(path, f"constants.{k}", node)
    _check_design(path, raw["design"])
    _check_signoff(path, raw["signoff"])
    _check_char(path, raw["characterisation"], corners)
    # sizes are held against the characterisation tables by the model (a one-line CharError)
    _check_dac(path, raw["dac"], None, int(raw["design"]["trim"]["taps"]))
    # the drawn cell is the M1 size: one size in every view
    u, du = raw["design"]["unit"], raw["dac"]["unary"]
    if [float(u["w"]), float(u["l"])] != [float(x) for x in du]:
        _fail(path, "design.unit", f"W, L {u['w']:g}, {u['l']:g} differ from dac.unary {du}: the cell is drawn at the M1 size")

    _counts(path, "montecarlo", raw["montecarlo"], ("count", "seed"))
    _check_trim(path, raw["trim"], corners, int(raw["design"]["trim"]["taps"]))
    _check_digital(path, raw["digital"], corners)
    _check_comparator(path, raw["comparator"])
    _check_refbias(path, raw["refbias"])
    _check_matrix(path, raw["matrix"])

    rows = {}
    if not isinstance(raw["rows"], list):
        _fail(path, "rows", "expected a list")
    for i, r in enumerate(raw["rows"]):
        key = f"rows[{i}]"
        if not isinstance(r, dict) or "id" not in r:
            _fail(path, key, "row without id")
        key = f"rows.{r['id']}"
        for k in r:
            if k not in ROW_KEYS:
                _fail(path, f"{key}.{k}", "unknown key")
        for k in ROW_KEYS - {"min", "max", "user", "freeze"}:
            if k not in r:
                _fail(path, f"{key}.{k}", "missing")
        if "min" not in r and "max" not in r:
            _fail(path, key, "missing limit (min or max)")
        lo = _num(path, f"{key}.min", r["min"]) if "min" in r else None
        hi = _num(path, f"{key}.max", r["max"]) if "max" in r else None
        if lo is not None and hi is not None and lo > hi:
            _fail(path, key, "min > max")
        if r["bench"] not in BENCHES:
            _fail(path, f"{key}.bench", f"unknown bench '{r['bench']}'")
        if r["kind"] not in KINDS:
            _fail(path, f"{key}.kind", f"unknown kind '{r['kind']}'")
        if r["unit"] not in UNITS:
            _fail(path, f"{key}.unit", f"unknown unit '{r['unit']}'")
        for c in r["corners"]:
            if c not in corners:
                _fail(path, f"{key}.corners", f"unknown corner '{c}'")
        temps = tuple(_num(path, f"{key}.temps", t) for t in r["temps"])
        for t in temps:
            if not TEMP_RANGE[0] <= t <= TEMP_RANGE[1]:
                _fail(path, f"{key}.temps", f"temperature {t:g} C out of range")
        if not r["corners"] or not temps:
            _fail(path, key, "needs at least one corner and one temperature")
        if not isinstance(r["mc"], bool):
            _fail(path, f"{key}.mc", "true or false")
        if r["id"] in rows:
            _fail(path, key, "duplicate id")
        if r["kind"] == "binding":   # frozen at M1: the user's figure and the reason stay beside it
            if "user" not in r or not isinstance(r.get("freeze"), str) or not r["freeze"].strip():
                _fail(path, key, "a binding row needs `user` (the user's figure) and `freeze` (why)")
            u = _num(path, f"{key}.user", r["user"])
            lim = hi if hi is not None else lo
            if u == 0 or not 0.5 <= lim / u <= 2.0:
                _fail(path, key, f"limit {lim:g} is revised past 2x of the user's {u:g}")
        elif "user" in r or "freeze" in r:
            _fail(path, key, "`user` and `freeze` belong to binding rows only")
        rows[r["id"]] = Row(r["id"], r["bench"], r["kind"], r["quantity"], r["unit"], lo, hi,
                            tuple(r["corners"]), temps, r["mc"])
    for r in rows.values():   # every corner the digital block is timed at has its Liberty
        missing = set(r.corners) - set(raw["digital"]["liberty"]) if r.bench == "digital" else set()
        if missing:
            _fail(path, f"rows.{r.id}.corners", f"no digital.liberty for {sorted(missing)}")
    return Spec(path, raw, rows)
