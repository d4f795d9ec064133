"""Benches of the calibration comparator (issue 8), and its figures against the spec's rows.

ngspice, batch, one thread, one run folder per deck; ideal sources only here (the DAC's
currents, IBIAS, the phases), never in the block's netlist (netlist.py):
  noise    .noise of the latch input in the deciding configuration, .ac gains, the loads' drop;
           one deck per (corner, temperature)
  decide   the decision threshold: `comparator.mc.count` instances one after another in one
           process (setseed, mc_source: a new mismatch draw each), a sense check at -/+ sense,
           then a bisection over dI of `search.steps` decisions, each its own transient; kinds:
             mc      mismatch and trnoise (row 4, the budget's target)
             offset  mismatch, no noise (the offset alone)
             noise   no mismatch (the nominal section), trnoise (the noise alone)
             raw     mismatch and trnoise, the input plates shorted in PHI1: one phase, no
                     cancellation of the loads (the raw offset)
  speed    decision time and supply current, one instance, three decisions

trnoise is sized from .noise by one rule (trnoise()): the decision is the difference of two
samples of the front end's noise, PHI1's fall and the strobe's rise, t_cds apart, and .noise
gives sigma_n = sqrt(2) sigma_B (sigma_B: the deciding configuration's noise at the latch input,
integrated from 1 / (2 pi t_cds), over the gain from the pins). The bench puts one trnoise
current on each output, a new draw every t_cds, the timeline placing both sampling instants on
draws: the two-phase difference of the two outputs' draws is then sigma_n in dI exactly
(each output's NA = sigma_n in A: (2 NA^2 + 2 NA^2) / 2^2 = NA^2). The draws are the bench's
own, from the fixed seed (trnoise_draws: ngspice's TRNOISE cannot be seeded).

Two things ngspice drops from the kit's res_xhigh_po, whose body is a voltage-dependent
(behavioural) resistor there, are put back: its TC (every bench simulates a copy of the netlist
with the bodies scaled to the temperature, nets_for, and reads the copy's first line back before
it includes it, _base: a copy for another temperature or without the kit's factor fails that
condition by name) and its thermal noise (the noise bench, a
noisy resistor of the body's value beside a noiseless one of minus that value). The operating
points start from the design's levels (nodeset()): from a poor start Newton lands on false
solutions with that resistor; the decide deck counts any transient that did.

A broken design never raises out of here: a deck that fails or writes nothing leaves its rows
NaN with a one-line reason.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from flow import kit, ngspice
from flow.figures import BenchError, Figures, cond_key, greatest, tag, take_seed, vectors
from flow import netlist as fnet
from flow.netlist import env
from dacmodel import area
from dacmodel import model as km

from . import model
from . import netlist as cnet

DECK_KINDS = ("mc", "offset", "noise", "raw")
ROWS_MC = ("cmp_error", "cmp_target", "cmp_error_temp", "cmp_sense", "cmp_mc_seed", "cmp_error_model")
ROWS_NOISE = ("cmp_noise_model", "cmp_vout_min", "cmp_drop_model")
ROWS_SPEED = ("cmp_time", "cmp_time_model", "cmp_supply", "cmp_supply_model")
STEER = 10e-9       # the bench DAC's steering edge (the matrix's switch drivers: a few ns)
EDGE = 1e-9         # the phases' edges (the FSM's flops)
READ = 10e-9        # the decision is read this long before the DECIDE edge


def timing(spec) -> dict:
    """The bench's timeline from the FSM's (digital.clock, phase_cycles): PHI1 for phase_cycles
    periods, one gap period, the swap, phase_cycles periods, one gap, the strobe for one period,
    the decision read at the next edge. The bench begins two periods before PHI1 (the outputs
    settle from the parked steering), so PHI1 falls at t = t_cds and the strobe rises at 2 t_cds:
    both on trnoise draws of interval t_cds."""
    d = spec.raw["digital"]
    T, ph = float(d["clock"]["value"]), int(d["phase_cycles"])
    t_cds = (ph + 2) * T                       # PHI1's fall to the strobe's rise
    t_phi1_off = t_cds
    t_phi1 = t_phi1_off - ph * T
    t_swap = t_phi1_off + T
    t_latch = t_phi1_off + t_cds
    return {"tclk": T, "t_cds": t_cds, "t_phi1": t_phi1, "t_phi1_off": t_phi1_off, "t_swap": t_swap,
            "t_latch": t_latch, "t_latch_off": t_latch + T, "tstop": t_latch + 2 * T,
            "t_read": t_latch + 2 * T - READ, "edge": EDGE, "steer": STEER}


def dac_currents(spec) -> dict:
    """The DAC's currents at the outputs during calibration (blocks/digital parks the cells not
    under test: odd ones on OUTP, even ones on OUTN). Per side: 7 parked cells and the cell under
    test or the reference (16 I_LSB each); the heavier side carries 8 parked cells and the cell."""
    i_lsb = spec.const("i_lsb")
    cells = 2 ** int(spec.const("bits_msb")) - 1
    unit = 2 ** int(spec.const("bits_lsb")) * i_lsb
    return {"park": (cells - 1) // 2 * unit, "iref": unit, "heavy": ((cells + 1) // 2 + 1) * unit,
            "side": ((cells - 1) // 2 + 1) * unit, "i_lsb": i_lsb, "matrix": (cells + 1) * unit}


def trnoise(spec, sigma_n_lsb: float) -> dict:
    """The trnoise rule (module docstring): each output's current NA = sigma_n in A of dI, a new
    draw every t_cds."""
    return {"na": float(sigma_n_lsb) * spec.const("i_lsb"), "nt": timing(spec)["t_cds"]}


def nets_for(spec, out, temps, kit_dir) -> tuple[dict, str]:
    """The benches' copies of the netlist, one per temperature, each res_xhigh_po body scaled by
    the kit's TC at that temperature (ngspice drops it: dacmodel/model.res_xhigh_body_tc), the
    first line naming the factor and the temperature (netlist.write_copy). Returns ({temp:
    path}, subckt name)."""
    out, nets, name = Path(out), {}, None
    for t in dict.fromkeys(float(x) for x in temps):
        f = km.res_xhigh_body_factor(kit_dir, t)
        nets[t], name = cnet.write_copy(spec, out / f"dactrim_comparator_{tag('tc', t)}.spice", t, f)
    return nets, name


# the res_xhigh_po bodies of the netlist (name, terminal, terminal, their current at the
# operating point, the heads' ohms) whose thermal noise the noise bench puts back
def _bodies(spec, cur) -> list:
    rs = spec.raw["comparator"]["resistors"]

    def heads(key):
        w = float(rs[key]["w"])
        return 2 * area.RES_HEAD_OHM_UM / (w - area.RES_DW - area.RES_NARROW * max(0.69 - w, 0.0) + area.RES_HEAD_W)
    i_side = cur["park"] + cur["iref"]
    return [("lp", "x0.lp", "outp", f"{i_side}", heads("load")), ("ln", "x0.ln", "outn", f"{i_side}", heads("load")),
            ("pp", "vdd", "x0.pp", "@m.x0.xm2.msky130_fd_pr__nfet_01v8[id]", heads("stage1")),
            ("pm", "vdd", "x0.pm", "@m.x0.xm1.msky130_fd_pr__nfet_01v8[id]", heads("stage1")),
            ("qqp", "vdd", "x0.qqp", "@m.x0.xm2b.msky130_fd_pr__nfet_01v8[id]", heads("stage2")),
            ("qqm", "vdd", "x0.qqm", "@m.x0.xm1b.msky130_fd_pr__nfet_01v8[id]", heads("stage2"))]


def nodeset(spec) -> str:
    """`.nodeset` of the design's levels, the operating point's start: the kit's res_xhigh_po is a
    voltage-dependent resistor, and from a poor start Newton can land on a solution volts away
    (seen: VREF at -0.7 V, stage 1's outputs at -340 V, after which the latch never decides).
    Levels by hand: each load's drop at its current (dacmodel/area.res_ohm), VREF and the
    reset inputs at ~0.9 V, the tails ~0.25 V, the mirrors' gates ~0.7 V."""
    c, cur, vdd = spec.raw["comparator"], dac_currents(spec), spec.const("vdd")
    rs, ib = c["resistors"], float(c["ibias"]["value"])
    m = c["mirrors"]

    def drop(key, i):
        return area.res_ohm(float(rs[key]["l"]), float(rs[key]["w"])) * i
    v = {"outp": vdd - drop("load", cur["park"] + cur["iref"]), "outn": vdd - drop("load", cur["park"] + cur["iref"]),
         "x0.vref": 0.9, "x0.pp": vdd - drop("stage1", m["pre1"] * ib / 2), "x0.pm": vdd - drop("stage1", m["pre1"] * ib / 2),
         "x0.qqp": vdd - drop("stage2", m["pre2"] * ib / 2), "x0.qqm": vdd - drop("stage2", m["pre2"] * ib / 2),
         "x0.tp": 0.25, "x0.tq": 0.25, "x0.tl": 0.25, "x0.nb": 0.7, "ibias": 0.7, "x0.pb": vdd - 1.1}
    return ".nodeset " + " ".join(f"v({k})={x:.4g}" for k, x in v.items())


def trnoise_draws(na: float, runs: int, seed: int) -> np.ndarray:
    """The trnoise draws of a deck [A]: (output P/N, draw j at t = j NT for j = 0..3, transient)
    for `runs` transients in order, Gaussian of rms na from the fixed seed. ngspice-45's own
    TRNOISE draws from a generator that no seed reaches (.option seed, setseed, set rndseed:
    measured, every run differs), so the bench makes the same process's draws itself and sets
    them on PWL sources (decide.cir.j2); the timeline (about 2.5 NT) needs draws 0..3."""
    return np.random.default_rng(int(seed)).standard_normal((2, 4, int(runs))) * float(na)


def _base(spec, corner, temp, nets, cell, mc: bool) -> dict:
    c = spec.raw["comparator"]
    cur = dac_currents(spec)
    # the copy for this temperature, its first line carrying the kit's body factor there: a copy
    # for another temperature, the LVS reference or an unscaled copy fails the condition by name
    net = fnet.copy_at(nets, temp, km.res_xhigh_body_factor(str(kit.pdk_dir()), float(temp)), "the comparator netlist")
    return {"lib": str(kit.spice_lib()), "section": spec.lib(corner, mc=mc), "netlist": str(net.resolve()),
            "nodeset": nodeset(spec),
            "cell": cell, "temp": float(temp), "vdd": spec.const("vdd"), "ibias": float(c["ibias"]["value"]),
            "cdac": float(c["cdac"]["value"]) * 1e-12, "park": cur["park"], "iref": cur["iref"], **timing(spec)}


def phi1_pwl(tm: dict, vdd: float, decisions: int = 1) -> str:
    """PHI1 as a PWL: high for the first clock period (the inputs held at VREF from the operating
    point on, as the previous comparison left them), then each decision's PHI1 (period tstop)."""
    T, e, P = tm["tclk"], tm["edge"], tm["tstop"]
    pts = [(0.0, vdd), (T, vdd), (T + e, 0.0)]
    for k in range(decisions):
        a, b = k * P + tm["t_phi1"], k * P + tm["t_phi1_off"]
        pts += [(a, 0.0), (a + e, vdd), (b, vdd), (b + e, 0.0)]
    return " ".join(f"{t:.9g} {v:g}" for t, v in pts)


def _deck(name: str, b: dict) -> str:
    return env("comparator").get_template(f"{name}.cir.j2").render(b=b)


# ---------------------------------------------------------------- noise and gains
def _per_condition(spec, nets, cell, name, run_dir, conditions, workers, extra, read) -> dict:
    """Deck `name` once per (corner, temp) at the nominal section: extra(b) -> its own values,
    read(run folder) -> its result (BenchError: the condition's one-line reason). A condition
    whose deck cannot be made (no right copy for its temperature) fails alone, by name."""
    jobs, out = [], {}
    for corner, temp in conditions:
        try:
            b = _base(spec, corner, temp, nets, cell, mc=False)
        except BenchError as e:
            out[(corner, temp)] = {"error": f"{name} bench: {e}"}
            continue
        b.update(extra(b))
        jobs.append(((corner, temp), (_deck(name, b), Path(run_dir) / f"{name}_{tag(corner, temp)}", name)))
    for (cond, _), res in zip(jobs, ngspice.run_many([j for _, j in jobs], workers)):
        try:
            if "error" in res:
                raise BenchError(res["error"])
            out[cond] = {**read(res["dir"]), "ran": res["ran"]}
        except BenchError as e:
            out[cond] = {"error": f"{name} bench: {e}"}
    return {c: out[c] for c in conditions}


def run_noise(spec, nets, cell, run_dir, conditions, workers=2) -> dict:
    """.noise, .ac and the operating point at each (corner, temp). Returns {(corner, temp):
    {'sigma_b' (V at the pins), 'sigma_n' (LSB), 'gains' {g1, g2, gl}, 'r_diff', 'r_side',
    'vout_min', 'drop', 'vref', 'bodies'}} or {'error': one line}."""
    c = spec.raw["comparator"]
    tm, cur = timing(spec), dac_currents(spec)
    bodies = _bodies(spec, cur)

    def read(d):
        g = vectors(d, "gains.txt", ("gin", "g1", "g2", "gl"))
        n = vectors(d, "decide.txt", ("onoise_spectrum",))
        op = vectors(d, "op.txt", ("vp", "vref", "tail") + tuple(f"r{x[0]}" for x in bodies))
        return _noise_result(spec, g, n, op, tm, cur)
    return _per_condition(spec, nets, cell, "noise", run_dir, conditions, workers,
                          lambda b: {"points": int(c["noise"]["points"]), "fmax": float(c["noise"]["fmax"]),
                                     "fmin": 1.0 / (2 * math.pi * tm["t_cds"]) / 10, "bodies": bodies}, read)


def _scale(v: dict) -> np.ndarray:
    """The frequency column of a wr_singlescale file (its first vector)."""
    return next(iter(v.values()))


def _noise_result(spec, g, n, op, tm, cur) -> dict:
    f_g, f_n = _scale(g), _scale(n)
    at = int(np.argmin(abs(np.log(f_g) - math.log(1e5))))     # mid-band: above the hold, below the poles
    r_diff = float(g["gin"][at])
    if not r_diff > 0:
        raise BenchError("the loads show no gain from the DAC's current (v(OUTP, OUTN) is 0)")
    gains = {k: float(g[k][at]) / r_diff for k in ("g1", "g2", "gl")}
    flo = 1.0 / (2 * math.pi * tm["t_cds"])
    m = f_n >= flo
    if m.sum() < 2:
        raise BenchError("the noise sweep holds no point above 1 / (2 pi t_cds)")
    s = np.asarray(n["onoise_spectrum"], dtype=float)[m] ** 2
    sigma_b = math.sqrt(float(np.trapezoid(s, f_n[m]))) / gains["gl"]
    lsb_v = r_diff * cur["i_lsb"]
    vdd = spec.const("vdd")
    vp = float(op["vp"][0])
    r_side = (vdd - vp) / cur["side"]
    bodies = {b[0]: float(op[f"r{b[0]}"][0]) for b in _bodies(spec, cur)}
    if not all(v > 0 for v in bodies.values()):
        raise BenchError(f"a resistor body reads no positive value at the operating point: {bodies}")
    return {"sigma_b": sigma_b, "sigma_n": math.sqrt(2) * sigma_b / lsb_v, "gains": gains, "r_diff": r_diff,
            "lsb_v": lsb_v, "r_side": r_side, "drop": r_side * cur["heavy"], "vout_min": vdd - r_side * cur["heavy"],
            "vref": float(op["vref"][0]), "tail": float(op["tail"][0]), "bodies": bodies}


# ---------------------------------------------------------------- decision threshold
def decide_deck(spec, kind, corner, temp, nets, cell, sigma_n_lsb=None, count=None, seed=None) -> str:
    """One decision-threshold deck (kind of DECK_KINDS). sigma_n_lsb: .noise's decision noise
    (trnoise(), for every kind but offset)."""
    if kind not in DECK_KINDS:
        raise ValueError(f"decide deck: unknown kind {kind!r} ({', '.join(DECK_KINDS)})")
    c = spec.raw["comparator"]
    s = c["search"]
    i_lsb = spec.const("i_lsb")
    b = _base(spec, corner, temp, nets, cell, mc=kind != "noise")
    raw = kind == "raw"
    noisy = kind != "offset"
    if noisy and not (sigma_n_lsb is not None and math.isfinite(sigma_n_lsb) and sigma_n_lsb > 0):
        raise BenchError(f"no decision noise from .noise at {corner} {temp:g} C to size trnoise")
    count = int(count or c["mc"]["count"])
    seed = int(c["mc"]["seed"] if seed is None else seed)
    steps = int(s["raw_steps" if raw else "steps"])
    tn = None
    if noisy:
        tn = trnoise(spec, sigma_n_lsb)
        z = trnoise_draws(tn["na"], count * (2 + steps), seed)
        tn.update(p=[[f"{x:.6g}" for x in z[0, j]] for j in range(4)], n=[[f"{x:.6g}" for x in z[1, j]] for j in range(4)])
    b.update(mode="raw" if raw else "two", phi1_pwl=phi1_pwl(timing(spec), b["vdd"]),
             trnoise=tn, count=count, seed=seed, span=float(s["raw_span" if raw else "span"]) * i_lsb,
             steps=steps, sense=float(s["sense"]) * i_lsb, tstep=b["tclk"] / 4)
    return _deck("decide", b)


_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_decide(run_dir, count: int, i_lsb: float) -> dict:
    """{'flips' (LSB), 'weak', 'strong', 'badop'} of a decide deck's table (decide.prn); an
    instance with a transient from a false operating point is a BenchError naming it."""
    path = Path(run_dir) / "decide.prn"
    if not path.is_file():
        raise BenchError("the bench wrote no decide.prn")
    rows = [tuple(float(x) for x in r) for r in _ROW.findall(path.read_text())]
    if [int(r[0]) for r in rows] != list(range(count)):
        raise BenchError(f"decide.prn holds {len(rows)} instances, not {count}")
    a = np.array(rows)
    undecided = [int(i) for i in np.nonzero((a[:, 2] < 0) | (a[:, 3] < 0))[0]]
    if undecided:
        raise BenchError(f"instance(s) {undecided} left a sense decision unmade")
    bad = [int(i) for i in np.nonzero(a[:, 4] > 0)[0]]
    if bad:
        raise BenchError(f"instance(s) {bad} ran transients from a false operating point (VREF outside "
                         "0.5 .. 1.3 V): their decisions mean nothing")
    return {"flips": a[:, 1] / i_lsb, "weak": a[:, 2], "strong": a[:, 3]}


def run_decide(spec, decks: list, run_dir, workers=2) -> dict:
    """decks: [(key, deck text, count)]. Returns {key: {'flips', 'weak', 'strong', 'ran'}} or
    {key: {'error': one line, 'ran'?}}; 'ran' holds the seed ngspice reported (setseed)."""
    jobs = [(text, Path(run_dir) / f"decide_{key}", "decide") for key, text, _ in decks]
    out = {}
    for (key, _, count), res in zip(decks, ngspice.run_many(jobs, workers)):
        ran = res.get("ran")
        if ran is not None:     # setseed reports after the circuit is read: its first re-seed
            ran = dict(ran, seed=(ran.get("reseeds") or [None])[0])
        if "error" in res:
            out[key] = {"error": f"decide bench: {res['error']}", **({"ran": ran} if ran else {})}
            continue
        try:
            out[key] = {**read_decide(res["dir"], count, spec.const("i_lsb")), "ran": ran}
        except BenchError as e:
            out[key] = {"error": f"decide bench: {e}", "ran": ran}
    return out


def wrong_sense(weak, strong) -> int:
    """Instances that decide the wrong way on either side (a weaker cell must read 1, a
    stronger one 0); a decision that is not a number is a wrong one."""
    weak, strong = np.asarray(weak, dtype=float), np.asarray(strong, dtype=float)
    return int(np.sum(~(weak >= 0.5) | ~(strong <= 0.5)))


def error_of(flips) -> dict:
    """Decision error of a set of flip points (LSB): |mean| + 3 sigma (ddof 1)."""
    f = np.asarray(flips, dtype=float)
    mu, sd = float(f.mean()), float(f.std(ddof=1))
    return {"mean": mu, "sigma": sd, "error": abs(mu) + 3 * sd}


# ---------------------------------------------------------------- speed and supply
def _scalars(path: Path, names) -> dict:
    """{name: value} of `print a b c > file` lines ('a = 1.0e-09')."""
    if not path.is_file():
        raise BenchError(f"the bench wrote no {path.name}")
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", path.read_text(), re.M)}
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"{path.name} holds no {', '.join(missing)}")
    return got

def run_speed(spec, nets, cell, run_dir, conditions, workers=2) -> dict:
    """Decision time and supply current at each (corner, temp): {(c, t): {'time', 'trise',
    'tfall', 'supply'}} or {'error': one line}. Overdrive: the budget's target (cmp_target's
    limit, 3 sigma) in dI."""
    od = spec.rows["cmp_target"].max * spec.const("i_lsb")

    def read(d):
        v = _scalars(Path(d) / "speed.prn", ("trise", "tfall", "idd"))
        if not (v["trise"] > 0 and v["tfall"] > 0):
            raise BenchError("the output did not flip within the strobe (a decision missed)")
        return {"trise": v["trise"], "tfall": v["tfall"], "supply": v["idd"],
                "time": greatest({"rise": v["trise"], "fall": v["tfall"]}, "decision time,")}
    # 1 ns steps at most: coarser ones misplace the crossing by up to 20 % (0.1 ns: within 0.5 %)
    return _per_condition(spec, nets, cell, "speed", run_dir, conditions, workers,
                          lambda b: {"od": od, "period": b["tstop"], "tstep": b["tclk"] / 100, "tmax": 1e-9,
                                     "phi1_pwl": phi1_pwl(timing(spec), b["vdd"], decisions=3)}, read)


# ---------------------------------------------------------------- figures
def _edge_note(flips, span, steps) -> str | None:
    """Why a flip point is only a bound: it lies at the end of the search's range."""
    lim = span * (1 - 2.0 ** -steps)
    n = int(np.sum(np.abs(flips) >= lim - 1e-12))
    return (f"{n} instance(s) flip at the search's edge (+-{span:g} LSB): the threshold lies beyond it, "
            "the error is at least this") if n else None


def figures(spec, noise: dict, speed: dict, dec: dict, models: dict, F: Figures) -> dict:
    """Every comparator row from the benches' results; returns the details for the report.
    dec: {(kind, corner, temp): run_decide result}; models: {(corner, temp): model.predict}."""
    s = spec.raw["comparator"]["search"]
    seed = int(spec.raw["comparator"]["mc"]["seed"])
    det = {"noise": {}, "speed": {}, "decide": {}}
    for (c, t), r in noise.items():
        mo = models.get((c, t), {})
        if "error" in r:
            for row in ROWS_NOISE:
                if F.wants(row, c, t):
                    F.fail(row, cond_key(c, t), r["error"])
            continue
        F.take("cmp_noise_model", c, t, lambda: r["sigma_n"] / mo["noise"]["sigma_n_lsb"])
        F.take("cmp_vout_min", c, t, lambda: r["vout_min"])
        F.take("cmp_drop_model", c, t, lambda: r["drop"] / (spec.const("vdd") - mo["vout_min_v"]))
        det["noise"][cond_key(c, t)] = {k: r[k] for k in ("sigma_b", "sigma_n", "gains", "r_diff", "r_side", "lsb_v",
                                                           "vout_min", "drop", "vref")}
    for (c, t), r in speed.items():
        mo = models.get((c, t), {})
        if "error" in r:
            for row in ROWS_SPEED:
                if F.wants(row, c, t):
                    F.fail(row, cond_key(c, t), r["error"])
            continue
        F.take("cmp_time", c, t, lambda: r["time"])
        F.take("cmp_time_model", c, t, lambda: r["time"] / mo["time_s"])
        F.take("cmp_supply", c, t, lambda: r["supply"])
        F.take("cmp_supply_model", c, t, lambda: r["supply"] / mo["supply_a"])
        det["speed"][cond_key(c, t)] = {k: r[k] for k in ("trise", "tfall", "time", "supply")}
    for (kind, c, t), r in dec.items():
        key = cond_key(c, t)
        mo = models.get((c, t), {})
        if kind == "mc":
            take_seed(F, "cmp_mc_seed", c, t, r, seed, f"comparator Monte Carlo ({c} {t:g} C)")
        if "error" in r:
            rows = {"mc": ("cmp_error", "cmp_target", "cmp_error_temp", "cmp_sense", "cmp_error_model"),
                    "offset": ("cmp_offset_model",), "noise": ("cmp_noise_tran",), "raw": ("cmp_raw_model",)}[kind]
            for row in rows:
                if F.wants(row, c, t):
                    F.fail(row, key, r["error"])
            continue
        raw = kind == "raw"
        e = error_of(r["flips"])
        note = _edge_note(r["flips"], float(s["raw_span" if raw else "span"]), int(s["raw_steps" if raw else "steps"]))
        wrong = wrong_sense(r["weak"], r["strong"])
        det["decide"].setdefault(kind, {})[key] = {**e, "flips": r["flips"].tolist(), "wrong_sense": wrong,
                                                   "edge": note, "count": len(r["flips"])}
        if kind == "mc":
            for row in ("cmp_error", "cmp_target", "cmp_error_temp"):
                F.take(row, c, t, lambda: e["error"])
                if note and F.wants(row, c, t):
                    F.figs[row]["reasons"][key] = note
            F.count("cmp_sense", c, t, wrong, f"{wrong} instance(s) decide the wrong way at -/+{s['sense']:g} LSB "
                    f"(a weaker cell must read 1, a stronger one 0)")
            pe = model.decision_error(model.bisection(float(s["span"]), int(s["steps"]), mo["offset"]["sigma_lsb"],
                                                      mo["noise"]["sigma_n_lsb"], seed=seed))[2] if mo else float("nan")
            det["decide"]["mc"][key]["model_error"] = pe
            F.take("cmp_error_model", c, t, lambda: e["error"] / pe)
        elif kind == "offset":
            ps = model.predicted_sigma(spec, mo["offset"]["sigma_lsb"], 0.0, seed=seed)
            det["decide"][kind][key]["model_sigma"] = ps
            F.take("cmp_offset_model", c, t, lambda: e["sigma"] / ps)
        elif kind == "noise":
            sn = noise.get((c, t), {}).get("sigma_n", float("nan"))
            ps = model.predicted_sigma(spec, 0.0, sn, seed=seed)
            det["decide"][kind][key]["model_sigma"] = ps
            F.take("cmp_noise_tran", c, t, lambda: e["sigma"] / ps)
        else:
            ps = model.predicted_sigma(spec, mo["raw"]["sigma_lsb"], mo["noise"]["sigma_n_lsb"], raw=True, seed=seed)
            det["decide"][kind][key]["model_sigma"] = ps
            F.take("cmp_raw_model", c, t, lambda: e["sigma"] / ps)
    return det


def plan(spec) -> dict:
    """What the main job runs: the conditions of each bench and the decide decks' (kind,
    corner, temp). The .noise runs cover every condition a trnoise deck needs."""
    conds_mc = spec.conditions(("cmp_error", "cmp_target", "cmp_error_temp"))
    decks = [("mc", c, t) for c, t in conds_mc]
    decks += [("offset", c, t) for c, t in spec.conditions(("cmp_offset_model",))]
    decks += [("noise", c, t) for c, t in spec.conditions(("cmp_noise_tran",))]
    decks += [("raw", c, t) for c, t in spec.conditions(("cmp_raw_model",))]
    noise_conds = spec.conditions(ROWS_NOISE + ("cmp_noise_model",))
    noise_conds += [(c, t) for _, c, t in decks if (c, t) not in noise_conds]
    return {"noise": noise_conds, "speed": spec.conditions(ROWS_SPEED), "decide": decks}


def run(spec, out, jobs, kit_dir, steps, count=None, only=None) -> dict:
    """The comparator's benches and figures. count: instances per decide deck (None:
    comparator.mc.count); only: a subset of plan()'s decide decks (short forms). Returns
    {'figures', 'details', 'models', 'netlist'}; never raises for a broken design."""
    out = Path(out)
    p = plan(spec)
    decks = [d for d in p["decide"] if only is None or d in only]
    noise_conds = p["noise"] if only is None else [(c, t) for _, c, t in decks]
    # the LVS reference (the canonical text) and the benches' TC copies per temperature
    ref, cell = cnet.write(spec, out / "dactrim_comparator.spice")
    temps = [t for _, t in noise_conds + p["speed"]] + [t for _, _, t in decks]
    nets, _ = nets_for(spec, out, temps, kit_dir)
    models = {}
    for c, t in dict.fromkeys(p["noise"] + p["speed"] + [(c, t) for _, c, t in decks]):
        models[(c, t)] = model.predict(spec, c, t, kit_dir)
    with steps.step("comparator: .noise, gains and loads"):
        noise = run_noise(spec, nets, cell, out / "noise", noise_conds, jobs)
    with steps.step("comparator: decision time and supply"):
        speed = run_speed(spec, nets, cell, out / "speed", p["speed"], jobs) if only is None else {}
    with steps.step("comparator: decision thresholds (Monte Carlo, bisection)"):
        texts = []
        fails = {}
        for kind, c, t in decks:
            key = f"{kind}_{tag(c, t)}"
            try:
                text = decide_deck(spec, kind, c, t, nets, cell, noise.get((c, t), {}).get("sigma_n"), count=count)
                texts.append((key, text, int(count or spec.raw["comparator"]["mc"]["count"])))
            except BenchError as e:
                fails[key] = {"error": f"decide bench: {e}"}
        res = {**run_decide(spec, texts, out / "decide", jobs), **fails}
        dec = {(kind, c, t): res[f"{kind}_{tag(c, t)}"] for kind, c, t in decks}
    F = Figures(spec)
    det = figures(spec, noise, speed, dec, models, F)
    det["trnoise"] = {cond_key(c, t): trnoise(spec, r["sigma_n"]) for (c, t), r in noise.items() if "sigma_n" in r}
    det["timing"] = timing(spec)
    det["currents"] = dac_currents(spec)
    det["decide_dir"] = str(out / "decide")
    return {"figures": F.figs, "details": det, "models": {cond_key(c, t): m for (c, t), m in models.items()},
            "netlist": str(ref), "cell": cell, "decide": dec, "noise": noise, "speed": speed,
            "nets": {t: str(v) for t, v in nets.items()}}
