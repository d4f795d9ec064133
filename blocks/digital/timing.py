"""Static timing of the synthesised netlist: an SDC generated from the spec (digital.clock,
digital.sdc), OpenSTA in batch at each process corner's Liberty (digital.liberty): worst
setup and hold slack with the critical paths' endpoints (rows dig_setup_slack,
dig_hold_slack), and the pins' timing (clock-to-output, input setup and hold) for pintime.py.
Times in ns, capacitances in pF (the kit's Liberty units)."""
from __future__ import annotations

import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flow import kit
from flow.figures import BenchError, worst_by

from . import synth

CLOCK = "clk"


def ports(netlist_text: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the top module, one name per bit (din[0] ..), in declaration order."""
    ins, outs = [], []
    for d, rng, names in re.findall(r"^\s*(input|output)\s+(?:wire\s+|reg\s+)?(\[\d+:\d+\]\s*)?([^;]+);",
                                    netlist_text, re.M):
        for n in (x.strip() for x in names.split(",")):
            if rng:
                a, b = (int(x) for x in re.findall(r"\d+", rng))
                bits = [f"{n}[{i}]" for i in range(min(a, b), max(a, b) + 1)]
            else:
                bits = [n]
            (ins if d == "input" else outs).extend(bits)
    if CLOCK not in ins or not outs:
        raise BenchError(f"the netlist's ports hold no clock {CLOCK!r} or no output")
    return ins, outs


def sdc_values(spec) -> dict:
    """The SDC's values from the spec: ns and pF."""
    d = spec.raw["digital"]
    s = d["sdc"]
    per = synth.period_ns(spec)
    return {"period": per, "input_delay": float(s["input_delay"]["value"]) * per,
            "output_delay": float(s["output_delay"]["value"]) * per, "load": float(s["load"]["value"]),
            "derate_early": float(s["derate_early"]), "derate_late": float(s["derate_late"]),
            "max_transition": float(s["max_transition"]["value"]),
            "max_capacitance": float(s["max_capacitance"]["value"]),
            "clock_uncertainty": float(s["clock_uncertainty"]["value"]),
            "clock_transition": float(s["clock_transition"]["value"]),
            "input_transition": float(s["input_transition"]["value"])}


def sdc_text(spec, inputs, outputs, period: float | None = None) -> str:
    """SDC of the block. `period` (ns) overrides the clock only: the input/output delays stay
    the spec's fractions of the spec's period (the surrounding blocks' budget, not the
    clock's), so a shorter clock moves every path's slack by the same amount."""
    v = sdc_values(spec)
    per = v["period"] if period is None else float(period)
    data_in = [p for p in inputs if p != CLOCK]

    def plist(ps):
        return "[get_ports {" + " ".join(ps) + "}]"
    g = "{:.9g}".format
    return "\n".join([
        "# generated from spec/dactrim.yaml digital: by blocks/digital/timing.py (ns, pF)",
        f"create_clock -name {CLOCK} -period {g(per)} [get_ports {CLOCK}]",
        f"set_clock_uncertainty {g(v['clock_uncertainty'])} [get_clocks {CLOCK}]",
        f"set_clock_transition {g(v['clock_transition'])} [get_clocks {CLOCK}]",
        f"set_input_transition {g(v['input_transition'])} {plist(data_in)}",
        f"set_input_delay {g(v['input_delay'])} -clock {CLOCK} {plist(data_in)}",
        f"set_output_delay {g(v['output_delay'])} -clock {CLOCK} {plist(outputs)}",
        f"set_load {g(v['load'])} {plist(outputs)}",
        f"set_timing_derate -early {g(v['derate_early'])} -cell_delay",
        f"set_timing_derate -late {g(v['derate_late'])} -cell_delay",
        f"set_max_transition {g(v['max_transition'])} [current_design]",
        f"set_max_capacitance {g(v['max_capacitance'])} [current_design]",
    ]) + "\n"


def write_sdc(spec, netlist: Path, path: Path, period: float | None = None) -> Path:
    ins, outs = ports(Path(netlist).read_text())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sdc_text(spec, ins, outs, period))
    return path


def _sta(tcl: str, run_dir: Path, name: str) -> str:
    """OpenSTA in batch on a Tcl script; its output, or BenchError with the first error line."""
    exe = kit.tool("sta")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.tcl").write_text(tcl)
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=run_dir,
                       capture_output=True, text=True, env=kit.tool_env(run_dir), stdin=subprocess.DEVNULL)
    text = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(text)
    # a cell the Liberty lacks becomes a black box with no arcs: its paths vanish unseen
    err = [l for l in text.splitlines() if l.startswith("Error") or "Creating black box" in l]
    if p.returncode != 0 or err:
        raise BenchError(f"sta {run_dir.name}/{name}.tcl: {(err or ['exit code %d' % p.returncode])[0].strip()}")
    return text


def _head(spec, netlist, sdc, corner) -> str:
    return "\n".join([f"read_liberty {synth.liberty(spec, corner)}", f"read_verilog {Path(netlist).resolve()}",
                      f"link_design {synth.TOP}", f"read_sdc {Path(sdc).resolve()}", ""])


def _worst(text: str, kind: str) -> float:
    m = re.search(rf"^worst slack {kind}\s+(\S+)", text, re.M)
    if not m:
        raise BenchError(f"OpenSTA printed no worst {kind} slack")
    try:
        return float(m.group(1))
    except ValueError:
        raise BenchError(f"OpenSTA's worst {kind} slack is {m.group(1)!r} (no constrained path)") from None


def registers(netlist_text: str) -> dict:
    """{instance: the net on its Q}: Yosys names flops _NNNN_, their Q nets after the RTL's regs."""
    out = {}
    for m in re.finditer(r"sky130_fd_sc_hd__\w+\s+(\S+)\s*\(([^;]*?)\);", netlist_text, re.S):
        q = re.search(r"\.Q\(\s*([^)]*?)\s*\)", m.group(2))
        if q:
            out[m.group(1)] = q.group(1).lstrip("\\").strip()
    return out


def _critical(path: Path, regs: dict) -> dict | None:
    """The path of least slack in an OpenSTA json report: start, end (a flop's pin with the
    register it holds), group, slack (ns)."""
    if not path.is_file():
        return None
    checks = json.loads(path.read_text() or "{}").get("checks", [])
    if not checks:
        return None
    c = worst_by(checks, lambda c: -float(c["slack"]))    # least slack; one that is not a number first

    def name(p):
        inst = p.split("/")[0]
        return f"{p} ({regs[inst]})" if "/" in p and inst in regs else p
    return {"from": name(c["startpoint"]), "to": name(c["endpoint"]), "group": c["path_group"],
            "slack": c["slack"] * 1e9}


def _violators(text: str) -> dict:
    """Pins past max transition / max capacitance / max fanout (report_check_types -violators)."""
    out, cur = {}, None
    for l in text.splitlines():
        m = re.match(r"^max (slew|capacitance|fanout)\s*$", l.strip())
        if m:
            cur = m.group(1)
            continue
        if cur and "(VIOLATED)" in l:
            out.setdefault(cur, []).append(l.split()[0])
    return out


def sta_corner(spec, netlist, sdc, corner: str, out: Path) -> dict:
    """Worst setup (max) and hold (min) slack at one process corner's Liberty, in ns, with
    the critical paths; design-rule violators. {'error': one line} when OpenSTA fails."""
    out = Path(out) / corner
    try:
        tcl = _head(spec, netlist, sdc, corner) + "\n".join([
            "check_setup -verbose",
            "report_checks -path_delay max -group_path_count 1 -format json -digits 6 > setup.json",
            "report_checks -path_delay min -group_path_count 1 -format json -digits 6 > hold.json",
            "report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > setup.rpt",
            "report_checks -path_delay min -fields {slew cap input_pins} -digits 4 > hold.rpt",
            "report_worst_slack -max -digits 6", "report_worst_slack -min -digits 6",
            "report_check_types -max_slew -max_capacitance -max_fanout -violators", ""])
        for f in ("setup.json", "hold.json"):
            (out / f).unlink(missing_ok=True)
        text = _sta(tcl, out, "sta")
        regs = registers(Path(netlist).read_text())
        res = {"liberty": synth.liberty(spec, corner).stem, "violators": _violators(text)}
        for k, kind, f in (("setup", "max", "setup.json"), ("hold", "min", "hold.json")):
            res[k] = {"slack": _worst(text, kind), "path": _critical(out / f, regs)}
        return res
    except (BenchError, OSError, ValueError, KeyError) as e:
        return {"error": " ".join(str(e).split())[:250]}


def sta_corners(spec, netlist, sdc, out: Path, corners, jobs: int = 2) -> dict:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(lambda c: sta_corner(spec, netlist, sdc, c, out), corners))
    return dict(zip(corners, res))


# ------------------------------------------------------------------ the pins' timing
_NUM = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


def parse_path(text: str) -> dict:
    """One OpenSTA text path (report_checks -fields {slew cap input_pins}): the data path's
    points [{'pin', 'cell', 'edge' ('r'|'f'), 'cap', 'slew', 'delay', 'time'}], the arrival,
    the library setup/hold column, the slack."""
    pts, arrival, lib, slack = [], None, None, None
    for l in text.splitlines():
        m = re.match(rf"^\s*((?:{_NUM}\s+)*)({_NUM})\s+({_NUM})\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$", l)
        if m and arrival is None:
            pre = [float(x) for x in m.group(1).split()]
            cap = pre[0] if len(pre) == 2 else None
            slew = pre[-1] if pre else None
            pts.append({"pin": m.group(5), "cell": m.group(6), "edge": "r" if m.group(4) == "^" else "f",
                        "cap": cap, "slew": slew, "delay": float(m.group(2)), "time": float(m.group(3))})
            continue
        m = re.match(rf"^\s*({_NUM})\s+data arrival time", l)
        if m and arrival is None:
            arrival = float(m.group(1))
            continue
        m = re.match(rf"^\s*({_NUM})\s+({_NUM})\s+library (setup|hold) time", l)
        if m:
            lib = float(m.group(1))
            continue
        m = re.match(rf"^\s*({_NUM})\s+slack", l)
        if m:
            slack = float(m.group(1))
    if arrival is None or not pts:
        raise BenchError("OpenSTA reported no path")
    return {"points": pts, "arrival": arrival, "lib": lib, "slack": slack}


def setup_by_edge(spec, netlist, sdc, out: Path, corner: str = "tt") -> dict:
    """{input: {'r': setup, 'f': setup}} (ns) of every data input whose worst path per edge
    ends on a flop's D (the asynchronous reset's recovery paths are left out), with the
    SDC's clock and input edges."""
    v = sdc_values(spec)
    ins, _ = ports(Path(netlist).read_text())
    data = [p for p in ins if p != CLOCK]
    tcl = _head(spec, netlist, sdc, corner) + "\n".join([
        f"foreach p {{{' '.join('{' + p + '}' for p in data)}}} {{",
        "  foreach e {rise fall} {",
        "    foreach x [find_timing_paths -path_delay max -${e}_from [get_ports $p]] {",
        "      puts \"SETUP_BY_EDGE $p $e [get_property $x slack] [get_full_name [get_property $x endpoint]]\"",
        "    }", "  }", "}", ""])
    text = _sta(tcl, out, "setup_by_edge")
    res = {}
    for p, e, slack, ep in re.findall(r"^SETUP_BY_EDGE (\S+) (rise|fall) (\S+) (\S+)$", text, re.M):
        if ep.endswith("/D"):
            setup = v["period"] - v["clock_uncertainty"] - v["input_delay"] - float(slack)
            res.setdefault(p, {})[e[0]] = setup
    return {p: s for p, s in res.items() if len(s) == 2}


def pin_paths(spec, netlist, sdc, out: Path, output: str, data: str, corner: str = "tt") -> dict:
    """STA of the pins at one corner, with the SDC's clock and input edges (20-80 %, the
    Liberty's slew thresholds):
      ckq_<e>_max/min: clock to `output`, output edge e (r|f), max (setup) and min (hold) path;
      setup_<e>, hold_<e>: `data`'s setup and hold time at the pin for a data edge e, referred
      to the clock edge at the clock pin (ideal clock network).
    Each {'value' (ns), 'path' (parse_path)}."""
    v = sdc_values(spec)
    reps = {}
    for e, w in (("r", "rise"), ("f", "fall")):
        for kind in ("max", "min"):
            reps[f"ckq_{e}_{kind}"] = (f"report_checks -path_delay {kind} -{w}_to [get_ports {{{output}}}] "
                                       f"-fields {{slew cap input_pins}} -digits 6")
        reps[f"setup_{e}"] = (f"report_checks -path_delay max -{w}_from [get_ports {{{data}}}] "
                              f"-fields {{slew cap input_pins}} -digits 6")
        reps[f"hold_{e}"] = (f"report_checks -path_delay min -{w}_from [get_ports {{{data}}}] "
                             f"-fields {{slew cap input_pins}} -digits 6")
    tcl = _head(spec, netlist, sdc, corner)
    tcl += "\n".join(f"{cmd} > {k}.rpt" for k, cmd in reps.items()) + "\n"
    out = Path(out)
    for k in reps:
        (out / f"{k}.rpt").unlink(missing_ok=True)
    _sta(tcl, out, "pins")
    res = {}
    for k in reps:
        f = out / f"{k}.rpt"
        p = parse_path(f.read_text() if f.is_file() else "")
        if k.startswith("ckq"):
            val = p["arrival"]                                   # ideal clock: launched at 0
        elif p["lib"] is None:
            raise BenchError(f"{k}: OpenSTA's path to {p['points'][-1]['pin']} has no library check")
        elif k.startswith("setup"):
            val = (p["arrival"] - v["input_delay"]) - p["lib"]    # path + library setup
        else:
            val = p["lib"] - (p["arrival"] - v["input_delay"])    # library hold - path
        res[k] = {"value": val, "path": p}
    return res


# ------------------------------------------------------------------ the SDC read back (row dig_sdc)
# flags that take a value; every other flag is a switch (set_timing_derate -early 0.95: the
# derate is the command's positional value, -early a switch)
_VALUE_FLAGS = {"-name", "-period", "-clock", "-waveform", "-reference_pin"}
_OBJ = re.compile(r"^\[\s*(get_ports|get_clocks|get_pins|get_nets|current_design)\s*(.*?)\s*\]$", re.S)
SDC_KEYS = ("clock", "clock_uncertainty", "clock_transition", "input_transition", "input_delay",
            "output_delay", "load", "derate_early", "derate_late", "max_transition", "max_capacitance")


def _tcl_words(line: str, n: int) -> list[str]:
    """Words of one Tcl command line: a [...] or {...} group (nested, bus bits din[0]
    inside braces) is one word."""
    words, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
            if depth < 0:
                raise BenchError(f"SDC line {n}: unbalanced {ch!r}")
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if depth:
        raise BenchError(f"SDC line {n}: unbalanced brackets")
    return words + ([cur] if cur else [])


def read_sdc(text: str) -> list[dict]:
    """The commands of a flat SDC as written: [{'cmd', 'flags' {flag: value | True}, 'nums'
    (positional numbers), 'objects' {'ports'|'clocks'|'pins'|'nets': set, 'design': bool},
    'words' (other positional words), 'line'}]. Comments and blank lines dropped, backslash
    continuations joined. BenchError (one line) for text that is not a command list."""
    text = re.sub(r"\\\n", " ", text)
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        toks = _tcl_words(line, n)
        if toks[0].startswith(("[", "{", "-")) or not re.fullmatch(r"[a-z_]+", toks[0]):
            raise BenchError(f"SDC line {n} is not a command: {line[:60]!r}")
        e = {"cmd": toks[0], "flags": {}, "nums": [], "words": [], "line": n,
             "objects": {"ports": set(), "clocks": set(), "pins": set(), "nets": set(), "design": False}}
        i = 1
        while i < len(toks):
            t = toks[i]
            m = _OBJ.match(t)
            if m:
                if m.group(1) == "current_design":
                    e["objects"]["design"] = True
                else:
                    e["objects"][m.group(1)[4:]].update(m.group(2).strip("{}").split())   # get_ports -> ports
            elif t.startswith("-") and not re.fullmatch(r"-[\d.]+(e-?\d+)?", t):
                if t in _VALUE_FLAGS and i + 1 < len(toks):
                    i += 1
                    e["flags"][t] = toks[i].strip("{}")
                else:
                    e["flags"][t] = True
            else:
                try:
                    e["nums"].append(float(t))
                except ValueError:
                    e["words"].append(t)
            i += 1
        out.append(e)
    return out


def _lib_units(spec) -> None:
    """The SDC's units are the Liberty's: the spec's ns and pF hold only if the Liberty's are."""
    head = Path(synth.liberty(spec, "tt")).read_text()[:20000]
    t = re.search(r'time_unit\s*:\s*"([^"]+)"', head)
    c = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if not t or t.group(1) != "1ns" or not c or float(c.group(1)) != 1.0 or c.group(2).lower() != "pf":
        raise BenchError(f"the Liberty's units are {t and t.group(1)}, {c and c.group(0)}: the SDC check reads ns and pF")


def sdc_expected(spec) -> dict:
    """What the SDC must say, from the spec's digital section as written (not sdc_values):
    ns and pF, the delays the spec's ratio of the spec's period."""
    d = spec.raw["digital"]
    s = d["sdc"]
    to_ns = {"s": 1e9, "ns": 1.0}
    to_pf = {"pF": 1.0}
    clk = d["clock"]
    per = float(clk["value"]) * to_ns[clk["unit"]]

    def q(key):
        node = s[key]
        u, v = node["unit"], float(node["value"])
        if u == "ratio":
            return v * per
        for table in (to_ns, to_pf):
            if u in table:
                return v * table[u]
        raise BenchError(f"digital.sdc.{key}: unit {u!r} has no SDC form (ns, s, pF, ratio)")
    out = {k: q(k) for k in SDC_KEYS if k in s and isinstance(s[k], dict)}
    out.update(clock=per, derate_early=float(s["derate_early"]), derate_late=float(s["derate_late"]))
    return out


def sdc_check(spec, sdc_path, netlist_text: str) -> dict:
    """The SDC file as written, read back (read_sdc) and held entry by entry against the spec
    (sdc_expected) and the netlist's ports: the clock (name, period, port), its uncertainty and
    transition, the data inputs' transition and delay (every input but the clock), the outputs'
    delay and load (every output), the early and late cell derates, the max transition and
    capacitance on the design; any other command is an entry the spec does not hold.
    Returns {'differing': count, 'entries': {entry: why}, 'checked': count, 'path'}."""
    path = Path(sdc_path)
    if not path.is_file():
        raise BenchError(f"the job wrote no SDC at {path}")
    _lib_units(spec)
    want = sdc_expected(spec)
    ins, outs = ports(netlist_text)
    data_in, outs = set(ins) - {CLOCK}, set(outs)
    cmds = read_sdc(path.read_text())
    bad = {}
    used = set()

    def close(a, b):
        return a is not None and math.isclose(float(a), float(b), rel_tol=1e-6, abs_tol=1e-12)

    def one(entry, cmd, pick=lambda e: True):
        hits = [i for i, e in enumerate(cmds) if e["cmd"] == cmd and pick(e)]
        used.update(hits)
        if len(hits) != 1:
            bad[entry] = f"{len(hits)} {cmd} commands, the spec has one"
            return None
        return cmds[hits[0]]

    def value(entry, e, got, key, objs=None, kind="ports"):
        why = []
        if not close(got, want[key]):
            why.append(f"{got} != {want[key]:.9g}")
        if objs is not None and e["objects"][kind] != objs:
            miss, extra = sorted(objs - e["objects"][kind]), sorted(e["objects"][kind] - objs)
            why.append(f"{kind} missing {miss[:3]} extra {extra[:3]}")
        if why:
            bad[entry] = "; ".join(why)

    e = one("clock", "create_clock")
    if e:
        why = []
        if e["flags"].get("-name") != CLOCK:
            why.append(f"name {e['flags'].get('-name')!r}")
        if e["objects"]["ports"] != {CLOCK}:
            why.append(f"on {sorted(e['objects']['ports'])}")
        p = e["flags"].get("-period")
        try:
            p = float(p)
        except (TypeError, ValueError):
            p = None
        if not close(p, want["clock"]):
            why.append(f"period {p} != {want['clock']:.9g} ns")
        if why:
            bad["clock"] = "; ".join(why)
    for entry, cmd in (("clock_uncertainty", "set_clock_uncertainty"), ("clock_transition", "set_clock_transition")):
        e = one(entry, cmd)
        if e:
            value(entry, e, (e["nums"] or [None])[0], entry, {CLOCK}, "clocks")
    e = one("input_transition", "set_input_transition")
    if e:
        value("input_transition", e, (e["nums"] or [None])[0], "input_transition", data_in)
    for entry, cmd, objs in (("input_delay", "set_input_delay", data_in), ("output_delay", "set_output_delay", outs)):
        e = one(entry, cmd)
        if e:
            value(entry, e, (e["nums"] or [None])[0], entry, objs)
            if e["flags"].get("-clock") != CLOCK:
                bad[entry] = (bad.get(entry, "") + f"; clock {e['flags'].get('-clock')!r}").lstrip("; ")
    e = one("load", "set_load")
    if e:
        value("load", e, (e["nums"] or [None])[0], "load", outs)
    for entry, side in (("derate_early", "-early"), ("derate_late", "-late")):
        e = one(entry, "set_timing_derate", lambda x, side=side: side in x["flags"])
        if e:
            value(entry, e, (e["nums"] or [None])[0], entry)
            if set(e["flags"]) != {side, "-cell_delay"}:
                bad[entry] = (bad.get(entry, "") + f"; flags {sorted(e['flags'])}, not {side} -cell_delay").lstrip("; ")
    for entry, cmd in (("max_transition", "set_max_transition"), ("max_capacitance", "set_max_capacitance")):
        e = one(entry, cmd)
        if e:
            value(entry, e, (e["nums"] or [None])[0], entry)
            if not e["objects"]["design"]:
                bad[entry] = (bad.get(entry, "") + "; not on the design").lstrip("; ")
    for i, e in enumerate(cmds):
        if i not in used:
            bad[f"line {e['line']}"] = f"{e['cmd']}: a command the spec does not hold"
    return {"differing": len(bad), "entries": bad, "checked": len(SDC_KEYS), "path": str(path)}
