"""The pins' timing, STA against a transistor-level ngspice run of the same paths (row
dig_timing_ratio, tt): the clock-to-output delay of a registered output and the setup time of
a data input, each edge. The paths are the ones OpenSTA reports (timing.pin_paths); the deck
instantiates their cells from the kit's cells (pins in the kit's .subckt order): extracted
by Magic from the kit's layouts (the row), and the kit's cell SPICE as it lies (reported),
side inputs tied to the values that let the edge through (from the Liberty functions), every
net loaded with the capacitance STA puts on it less the deck's own pins. Clock-to-output is a
50 %-50 % `meas`; the setup time a bisection (a count of steps) on the data-to-clock offset
where the flop stops capturing the new value."""
from __future__ import annotations

import itertools
import math
import re
from functools import lru_cache
from pathlib import Path

from flow import kit, ngspice
from flow.figures import BenchError, worst_by

from . import synth, timing

CELL_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAG = "libs.ref/sky130_fd_sc_hd/mag"
OUTPUT = "sw[0]"            # a registered output (a flop straight to the pin)
# the data input: the one whose setup differs most between its edges (STA), so that a
# swapped edge moves the ratio furthest; None picks it (timing.setup_by_edge)
DATA = None
# Clock and data edges, 20-80 % (the Liberty's slew thresholds): the spec's SDC transitions
# (digital.sdc clock_transition, input_transition; 0.2 ns is what a clkbuf_16 gives on this
# block's ~0.22 pF clock net in the tt Liberty table), used on both sides so STA and ngspice
# see the same edges


def slew(spec) -> float:
    """ns: the one edge both sides use; the spec's clock and input transitions must agree."""
    v = timing.sdc_values(spec)
    if abs(v["clock_transition"] - v["input_transition"]) > 1e-12:
        raise BenchError("pin timing drives clock and data with one edge: the spec's clock and input "
                         "transitions differ")
    return v["input_transition"]
STEPS = 14                  # bisection steps: (HI - LO) / 2^14 = 0.24 ps
LO, HI = -1.0, 3.0          # ns, data-to-clock offsets that must fail / capture
T1, PER = 1.0, 4.0          # ns: clock edges (50 %) at T1 (takes the old value) and T1 + PER
SETTLE = 2.0                # ns after the second edge: Q is read there (capture or not)
TSTEP = 0.01                # ns, ngspice step (1/33 of the edge; 5 ps moves clk->q by 0.04 %)
QUANTITIES = ("ckq_r", "ckq_f", "setup_r", "setup_f")


# ------------------------------------------------------------------ Liberty (read where it lies)
@lru_cache(maxsize=4)
def _lib_text(path: str) -> str:
    return Path(path).read_text()


def _block(text: str, start: int) -> str:
    """The {...} group opening at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise BenchError("unbalanced Liberty group")


def lib_cell(lib: Path, cell: str) -> dict:
    """{'pins': {name: {'dir', 'cap', 'function'}}, 'ff': {...} or None} of one Liberty cell."""
    text = _lib_text(str(lib))
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not m:
        raise BenchError(f"{Path(lib).name} has no cell {cell}")
    body = _block(text, m.end())
    pins, ff, pos = {}, None, 0
    for g in re.finditer(r'\b(pin|ff)\s*\(([^)]*)\)\s*\{', body):
        if g.start() < pos:
            continue                                      # nested in a group already read
        blk = _block(body, g.start())
        pos = g.start() + len(blk)
        top = re.sub(r"\{[^{}]*\}", "", blk)
        while re.search(r"\{[^{}]*\}", top):
            top = re.sub(r"\{[^{}]*\}", "", top)          # attributes of this group only

        def attr(name, src=top):
            a = re.search(rf'\b{name}\s*:\s*"?([^";]*)"?\s*;', src)
            return a.group(1).strip() if a else None
        if g.group(1) == "pin":
            name = g.group(2).strip().strip('"')
            cap = attr("capacitance")
            pins[name] = {"dir": attr("direction"), "cap": float(cap) if cap else 0.0,
                          "function": attr("function")}
        else:
            ff = {k: attr(k) for k in ("clocked_on", "next_state", "clear", "preset")}
            ff["state"] = [s.strip().strip('"') for s in g.group(2).split(",")]
    return {"pins": pins, "ff": ff}


def evaluate(expr: str, values: dict) -> bool:
    """A Liberty boolean function: ! and postfix ' (not), & * and juxtaposition (and),
    | + (or), ^ (xor), parentheses, 0/1."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise BenchError(f"Liberty function {expr!r} ends early")
        pos += 1
        return toks[pos - 1]

    def orx():
        v = xor()
        while peek() in ("|", "+"):
            take()
            v = xor() or v
        return v

    def xor():
        v = andx()
        while peek() == "^":
            take()
            v = v != andx()
        return v

    def andx():
        v = unary()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^")):
            if peek() in ("&", "*"):
                take()
            v = unary() and v
        return v

    def unary():
        t = take()
        if t == "!":
            v = not unary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise BenchError(f"unbalanced Liberty function {expr!r}")
        elif t in ("0", "1"):
            v = t == "1"
        elif t in values:
            v = bool(values[t])
        else:
            raise BenchError(f"Liberty function {expr!r}: no value for {t!r}")
        while peek() == "'":
            take()
            v = not v
        return v
    v = orx()
    if pos != len(toks):
        raise BenchError(f"Liberty function {expr!r} not understood")
    return v


def sensitise(func: str, pin: str, others: list[str], in_edge: str, out_edge: str) -> dict:
    """Side-input values (first in counting order) for which `pin` switching `in_edge`
    switches the function `out_edge`; BenchError when none does."""
    for combo in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, combo))
        before = evaluate(func, {**v, pin: in_edge == "f"})
        after = evaluate(func, {**v, pin: in_edge == "r"})
        if before != after and after == (out_edge == "r"):
            return v
    raise BenchError(f"no side-input values pass a {in_edge} edge of {pin} to a {out_edge} edge of {func!r}")


# ------------------------------------------------------------------ decks
def _stages(points: list[dict]) -> list[dict]:
    """Consecutive input/output points of one instance: the path's cells."""
    st = []
    for a, b in zip(points, points[1:]):
        if "/" in a["pin"] and "/" in b["pin"] and a["pin"].split("/")[0] == b["pin"].split("/")[0]:
            inst = a["pin"].split("/")[0]
            st.append({"inst": inst, "cell": a["cell"], "in": a["pin"].split("/")[1], "in_edge": a["edge"],
                       "out": b["pin"].split("/")[1], "out_edge": b["edge"], "cap": b["cap"] or 0.0})
    return st


def _flop_pins(info: dict, clk_pin: str, d_pin: str, q_new: int | None) -> tuple[dict, int | None]:
    """Tied values of a flop's other inputs (clear/preset inactive, next_state passing D)
    and the D value that gives Q = q_new (None: not asked)."""
    ff = info["ff"]
    if not ff or not ff.get("next_state") or ff.get("clocked_on") != clk_pin:
        raise BenchError(f"a flop clocked on {ff and ff.get('clocked_on')!r}, not {clk_pin} (no ff group)")
    ins = [p for p, v in info["pins"].items() if v["dir"] == "input" and p not in (clk_pin, d_pin)]
    for combo in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, combo))
        if any(ff.get(k) and evaluate(ff[k], {**v, d_pin: 0}) or ff.get(k) and evaluate(ff[k], {**v, d_pin: 1})
               for k in ("clear", "preset")):
            continue
        lo, hi = evaluate(ff["next_state"], {**v, d_pin: 0}), evaluate(ff["next_state"], {**v, d_pin: 1})
        if lo != hi:
            d = None if q_new is None else int(hi == bool(q_new))
            return v, d
    raise BenchError("no tied values make the flop capture D")


def _instance(lib, ports_of, st_cell, conn: dict, name: str, floating: str) -> str:
    """X line with the kit's .subckt pin order; unlisted outputs float on their own nodes."""
    pins = ports_of(st_cell)
    power = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    nodes = []
    for p in pins:
        if p in conn:
            nodes.append(conn[p])
        elif p in power:
            nodes.append(power[p])
        else:
            nodes.append(f"{floating}_{p.lower()}")
    return f"x{name} {' '.join(nodes)} {st_cell}"


def _q_value(info, q_pin, edge):
    """The flop's state after the edge: Q's function IQ or IQ_N."""
    f = info["pins"][q_pin]["function"]
    state = info["ff"]["state"]
    new = edge == "r"
    return int(new) if f == state[0] else int(not new) if len(state) > 1 and f == state[1] else None


def build_copy(tag: str, kind: str, path: dict, lib: Path, ports_of, load: float, slew_full: float) -> dict:
    """Netlist lines of one measured path (suffix tag): kind 'ckq' (clock to the output pin,
    D flipped between two clock edges) or 'setup' (data pin through the path's cells into the
    flop; the source's delay is altered by the bisection). Returns {'lines', 'out', 'q',
    'q_new', 'src'}."""
    pts = path["points"]
    stages = _stages(pts)
    lines, caps = [], {}
    cells = {s["cell"]: lib_cell(lib, s["cell"]) for s in stages}
    if kind == "ckq":
        fl = stages[0]
        info = cells[fl["cell"]]
        d_pin = re.match(r"(\w+)", info["ff"]["next_state"]).group(1) if info["ff"] else "D"
        q_new = _q_value(info, fl["out"], fl["out_edge"])
        if q_new is None:
            raise BenchError(f"{fl['cell']}/{fl['out']} is not the flop's state")
        tied, d_new = _flop_pins(info, fl["in"], d_pin, q_new)
        conn = {fl["in"]: "clk", d_pin: f"d_{tag}", fl["out"]: f"n1_{tag}"}
        conn.update({p: ("vpwr" if v else "vgnd") for p, v in tied.items()})
        lines.append(_instance(lib, ports_of, fl["cell"], conn, f"{fl['inst']}_{tag}", f"fl_{tag}"))
        # D takes the old value at the first clock edge, the new one halfway to the second
        v0, v1 = (0.0, 1.0) if d_new else (1.0, 0.0)
        lines.append(f"vd_{tag} d_{tag} 0 pulse({{{v0}*vdd}} {{{v1}*vdd}} {T1 + PER / 2:g}n {slew_full}n {slew_full}n 100n 200n)")
        rest, node = stages[1:], f"n1_{tag}"
        caps[node] = fl["cap"]
        src = None
    else:
        first = stages[0]
        node = f"n0_{tag}"
        src = f"vs_{tag}"
        v0, v1 = (0.0, 1.0) if first["in_edge"] == "r" else (1.0, 0.0)
        lines.append(f"{src} {node} 0 pulse({{{v0}*vdd}} {{{v1}*vdd}} {T1 + PER - HI:g}n {slew_full}n {slew_full}n 100n 200n)")
        rest = stages
    for i, s in enumerate(rest):
        info = cells[s["cell"]]
        func = info["pins"][s["out"]]["function"]
        others = [p for p, v in info["pins"].items() if v["dir"] == "input" and p != s["in"]]
        if not func:
            raise BenchError(f"{s['cell']}/{s['out']} has no Liberty function")
        tied = sensitise(func, s["in"], others, s["in_edge"], s["out_edge"])
        out = f"n{i + 2}_{tag}"
        conn = {s["in"]: node, s["out"]: out}
        conn.update({p: ("vpwr" if v else "vgnd") for p, v in tied.items()})
        lines.append(_instance(lib, ports_of, s["cell"], conn, f"{s['inst']}_{tag}", f"c{i}_{tag}"))
        caps[node] = caps.get(node, 0.0) - info["pins"][s["in"]]["cap"]   # its pin is in the deck
        caps[out] = caps.get(out, 0.0) + s["cap"]
        node = out
    res = {"out": node, "src": src, "q": None, "q_new": None}
    if kind == "setup":
        end = pts[-1]
        inst, d_pin = end["pin"].split("/")
        info = lib_cell(lib, end["cell"])
        clk_pin = info["ff"]["clocked_on"] if info["ff"] else None
        q_pin = next((p for p, v in info["pins"].items()
                      if v["dir"] == "output" and v["function"] == (info["ff"] or {}).get("state", [None])[0]), None)
        if not clk_pin or not q_pin:
            raise BenchError(f"the path ends on {end['cell']}, not a flop's D")
        tied, _ = _flop_pins(info, clk_pin, d_pin, None)
        conn = {clk_pin: "clk", d_pin: node, q_pin: f"q_{tag}"}
        conn.update({p: ("vpwr" if v else "vgnd") for p, v in tied.items()})
        lines.append(_instance(lib, ports_of, end["cell"], conn, f"{inst}_{tag}", f"ff_{tag}"))
        caps[node] = caps.get(node, 0.0) - info["pins"][d_pin]["cap"]
        caps[f"q_{tag}"] = load
        d_final = end["edge"] == "r"
        vals = {d_pin: d_final, **tied}
        res["q"], res["q_new"] = f"q_{tag}", int(evaluate(info["ff"]["next_state"], vals))
    for n, c in caps.items():
        if c > 0:
            lines.append(f"c_{n} {n} 0 {c:.6g}p")
    res["lines"] = lines
    return res


def cell_netlist(cells, run_dir: Path, source: str) -> Path:
    """The cells' transistor-level netlist: 'schematic', the kit's cell SPICE as it lies (no
    S/D areas, no wiring: the kit's netlists carry neither); 'extracted', Magic's extraction of
    the kit's cell layouts (libs.ref .../mag) with S/D geometry and wiring capacitance, the
    kind of netlist a Liberty is characterised from (written under run_dir)."""
    if source == "schematic":
        return kit.kit_file(CELL_SPICE)
    if source != "extracted":
        raise BenchError(f"cell netlist source {source!r}: 'extracted' or 'schematic'")
    from flow import magic
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    body = [f"extract path {run_dir}"]
    for c in sorted(set(cells)):
        mag = kit.kit_file(f"{MAG}/{c}.mag")
        (run_dir / f"{c}.spice").unlink(missing_ok=True)
        body += [f"load {mag}", "select top cell", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                 f"ext2spice -p {run_dir} -o {run_dir / (c + '.spice')}"]
    try:
        magic.run(run_dir, "\n".join(body), "extract")
    except magic.MagicError as e:
        raise BenchError(" ".join(str(e).split())[:200]) from None
    text = []
    for c in sorted(set(cells)):
        f = run_dir / f"{c}.spice"
        if not f.is_file() or not ngspice.subckt_ports(f.read_text(), c):
            raise BenchError(f"Magic extracted no .subckt {c}")
        text.append(f.read_text())
    out = run_dir / "cells.spice"
    out.write_text("\n".join(text))
    return out


def path_cells(paths: dict) -> list[str]:
    return sorted({p["cell"] for v in paths.values() for p in v["path"]["points"] if p["cell"].startswith("sky130_")})


def deck(spec, e: str, paths: dict, cells_sp: Path, corner: str = "tt") -> tuple[str, dict]:
    """One deck per edge e: the clock-to-output copy and the setup copy, the bisection in the
    control block (all steps in one process: the library loads once)."""
    lib = synth.liberty(spec, corner)
    m = re.search(r"_(n?)(\d+)C_(\d)v(\d+)$", lib.stem)
    if not m:
        raise BenchError(f"{lib.stem}: no temperature/voltage in the Liberty corner's name")
    temp = (-1 if m.group(1) else 1) * float(m.group(2))
    vdd = float(f"{m.group(3)}.{m.group(4)}")
    sp_text = Path(cells_sp).read_text()

    def ports_of(cell):
        p = ngspice.subckt_ports(sp_text, cell)
        if not p:
            raise BenchError(f"{Path(cells_sp).name} has no .subckt {cell}")
        return p
    load = float(spec.raw["digital"]["sdc"]["load"]["value"])
    full = slew(spec) / 0.6                 # 20-80 % -> 0-100 % of a linear ramp
    ck = build_copy("ck", "ckq", paths[f"ckq_{e}_max"]["path"], lib, ports_of, load, full)
    su = build_copy("su", "setup", paths[f"setup_{e}"]["path"], lib, ports_of, load, full)
    # the output pin's own load is on the last net already (STA's cap there includes set_load)
    per, t1 = PER, T1
    tck = t1 + per
    sgn = 1 if su["q_new"] else -1
    lines = [f"* dactrim_digital pins at {lib.stem}, edge {e} (blocks/digital/pintime.py)",
             f".lib {kit.spice_lib()} {spec.lib(corner)}", f".include {cells_sp}",
             f".temp {temp:g}", f".param vdd={vdd:g}",
             "vdd vpwr 0 {vdd}", "vss vgnd 0 0",
             f"vclk clk 0 pulse(0 {{vdd}} {t1 - full / 2:.6g}n {full:.6g}n {full:.6g}n {per / 2 - full:.6g}n {per:g}n)"]
    lines += ck["lines"] + su["lines"]
    out_edge = paths[f"ckq_{e}_max"]["path"]["points"][-1]["edge"]
    cross = "rise" if out_edge == "r" else "fall"

    a0, a1 = (0.0, vdd) if paths[f"setup_{e}"]["path"]["points"][0]["edge"] == "r" else (vdd, 0.0)
    half = f"{vdd / 2:g}"

    def alter_to(var):
        return f"alter @{su['src']}[pulse] = [ {a0:g} {a1:g} $&{var} {full:.6g}n {full:.6g}n 100n 200n ]"
    ctl = [".control", "set num_threads=1",
           f"let lo = {LO:g}e-9", f"let hi = {HI:g}e-9", f"let sgn = {sgn}",
           # the bracket's ends first: hi must capture, lo must not
           f"let td = {tck:g}e-9 - hi - {full / 2:.6g}e-9", alter_to("td"),
           f"tran {TSTEP:g}n {tck + SETTLE + 0.5:g}n",
           f"meas tran ckq trig v(clk) val={half} rise=2 targ v({ck['out']}) val={half} td={tck - 1:g}n {cross}=1",
           f"meas tran qhi find v({su['q']}) at={tck + SETTLE:g}n",
           "echo RESULT ckq $&ckq", "echo RESULT qhi $&qhi", "destroy all",
           f"let td = {tck:g}e-9 - lo - {full / 2:.6g}e-9", alter_to("td"),
           f"tran {TSTEP:g}n {tck + SETTLE + 0.5:g}n",
           f"meas tran qlo find v({su['q']}) at={tck + SETTLE:g}n", "echo RESULT qlo $&qlo", "destroy all",
           "let k = 0", f"while k < {STEPS}",
           "  let mid = (lo + hi) / 2", f"  let td = {tck:g}e-9 - mid - {full / 2:.6g}e-9", "  " + alter_to("td"),
           f"  tran {TSTEP:g}n {tck + SETTLE + 0.5:g}n", f"  meas tran qv find v({su['q']}) at={tck + SETTLE:g}n",
           f"  if (qv - {half}) * sgn > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
           "  destroy all", "  let k = k + 1", "end",
           "echo RESULT setup_lo $&lo", "echo RESULT setup_hi $&hi", "echo RESULT steps $&k", ".endc", ".end"]
    meta = {"q_new": su["q_new"], "vdd": vdd, "temp": temp, "edge": e, "out_edge": out_edge}
    return "\n".join(lines + ctl) + "\n", meta


def _results(log: str) -> dict:
    out = {}
    for k, v in re.findall(r"^RESULT\s+(\S+)\s+(\S+)", log, re.M):
        try:
            out[k] = float(v)
        except ValueError:
            raise BenchError(f"ngspice gave no {k} ({v})") from None
    return out


def simulate(spec, paths: dict, out: Path, jobs: int = 2, corner: str = "tt", source: str = "extracted") -> dict:
    """ngspice per edge: {'ckq_r', 'ckq_f', 'setup_r', 'setup_f'} in ns, plus the steps run."""
    out = Path(out)
    cells_sp = cell_netlist(path_cells(paths), out / "cells", source)
    decks = {e: deck(spec, e, paths, cells_sp, corner) for e in ("r", "f")}
    runs = ngspice.run_many([(d, out / f"edge_{e}", "pins") for e, (d, _) in decks.items()], jobs)
    res = {}
    for (e, (_, meta)), r in zip(decks.items(), runs):
        if "error" in r:
            raise BenchError(r["error"])
        v = _results(r["log"])
        need = ("ckq", "qhi", "qlo", "setup_lo", "setup_hi", "steps")
        if any(k not in v for k in need):
            raise BenchError(f"ngspice (edge {e}) printed no {[k for k in need if k not in v][0]}")
        half = meta["vdd"] / 2
        passes = (lambda q: q > half) if meta["q_new"] else (lambda q: q < half)
        if not passes(v["qhi"]) or passes(v["qlo"]):
            raise BenchError(f"edge {e}: the flop does not capture at {HI:g} ns before the clock "
                             f"or still does {-LO:g} ns after it")
        res[f"ckq_{e}"] = v["ckq"] * 1e9
        res[f"setup_{e}"] = v["setup_hi"] * 1e9            # the smallest offset that captured
        res[f"steps_{e}"] = int(v["steps"])
        res[f"resolution_{e}"] = (v["setup_hi"] - v["setup_lo"]) * 1e9
    return res


# ------------------------------------------------------------------ comparison
def ratio_table(sta: dict, spice: dict) -> dict:
    """STA / ngspice for each quantity; 'worst' is the ratio farthest from 1 (in log; a ratio
    that is not positive is worst of all)."""
    rows = []
    for q in QUANTITIES:
        s, n = float(sta[q]), float(spice[q])
        r = s / n if n > 0 else float("nan")
        rows.append({"quantity": q, "sta": s, "ngspice": n, "ratio": r})

    def badness(r):     # NaN (a side that could not be read) is the worst of all
        return abs(math.log(r)) if r > 0 else (math.inf if r == r else math.nan)
    worst = worst_by(rows, lambda x: badness(x["ratio"]))
    return {"rows": rows, "worst": worst["ratio"], "worst_quantity": worst["quantity"]}


def sta_values(paths: dict) -> dict:
    """The STA side of the table: max clock-to-output per output edge, setup per data edge."""
    return {"ckq_r": paths["ckq_r_max"]["value"], "ckq_f": paths["ckq_f_max"]["value"],
            "setup_r": paths["setup_r"]["value"], "setup_f": paths["setup_f"]["value"]}


def sta_values_from(res: dict) -> dict:
    """sta_values() of a run()'s result."""
    s = res["sta"]
    return {"ckq_r": s["ckq_r_max"], "ckq_f": s["ckq_f_max"], "setup_r": s["setup_r"], "setup_f": s["setup_f"]}


def pick_data(spec, edges: dict) -> str:
    """The data input whose setup differs most between its edges (so that a swapped edge
    moves the ratio furthest). Every input's setup must lie in (0, period): with an ideal
    clock it is a path delay plus the flop's setup, and one outside says the SDC's clock or
    input delay is not the spec's (setup_by_edge reads them from the spec). BenchError then:
    never a quiet fall back to another input."""
    if not edges:
        raise BenchError("no data input has a setup path to a flop")
    per = synth.period_ns(spec)
    bad = {p: e for p, e in edges.items() if not all(0.0 < x < per for x in e.values())}
    if bad:
        p = sorted(bad)[0]
        raise BenchError(f"{len(bad)} data inputs' STA setup times lie outside (0, {per:g}) ns ({p}: rise "
                         f"{bad[p]['r']:.4g}, fall {bad[p]['f']:.4g}): the SDC's clock or input delay is not the spec's")
    return worst_by(sorted(edges), lambda p: abs(math.log(edges[p]["f"] / edges[p]["r"])))


def run(spec, netlist: Path, out: Path, jobs: int = 2, output: str = OUTPUT, data: str = DATA,
        corner: str = "tt", sources=("extracted", "schematic"), sdc: Path | None = None) -> dict:
    """STA and ngspice on the pins' paths at `corner`, ngspice on the cell netlists of each
    source; the row's figure is the first source's. sdc: the SDC the job's STA read (None:
    one written here). {'table', 'worst', 'worst_quantity', 'sta' (every STA value, min and
    hold too), 'spice' {source: values}, 'tables' {source: rows}, 'paths' (pins on each
    path), 'sdc'}. A data input that is not the intended one, or cannot be found, is a
    BenchError (one line), never a quiet substitute."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sdc = Path(sdc) if sdc is not None else timing.write_sdc(spec, netlist, out / "pins.sdc")
    ins, outs = timing.ports(Path(netlist).read_text())
    if output not in outs:
        raise BenchError(f"pin timing: the netlist has no output {output!r}")
    edges = timing.setup_by_edge(spec, netlist, sdc, out / "sta", corner)
    if data is None:
        data = pick_data(spec, edges)
    elif data not in edges:
        raise BenchError(f"pin timing: the data input {data!r} has no setup path to a flop at both edges"
                         + ("" if data in ins else " (no such input)"))
    else:
        pick_data(spec, {data: edges[data]})        # the same range check on the one asked for
    paths = timing.pin_paths(spec, netlist, sdc, out / "sta", output, data, corner)
    sta = sta_values(paths)
    spice, tables = {}, {}
    for src in sources:
        try:
            spice[src] = simulate(spec, paths, out / f"ngspice_{src}", jobs, corner, src)
            tables[src] = ratio_table(sta, spice[src])
        except BenchError as e:
            if src == sources[0]:
                raise
            tables[src] = {"error": str(e)}
    tab = tables[sources[0]]
    return {"table": tab["rows"], "worst": tab["worst"], "worst_quantity": tab["worst_quantity"],
            "source": sources[0], "tables": tables, "sta": {k: v["value"] for k, v in paths.items()}, "sdc": str(sdc),
            "spice": spice, "output": output, "data": data, "slew": slew(spec),
            "paths": {k: [p["pin"] + f" ({p['cell']})" for p in v["path"]["points"]]
                      for k, v in paths.items() if k in ("ckq_r_max", "ckq_f_max", "setup_r", "setup_f")}}
