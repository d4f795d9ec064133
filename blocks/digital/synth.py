"""Synthesis of dactrim_digital (Yosys to sky130_fd_sc_hd at the spec's tt Liberty corner),
and run(): the block's gate-level figures for the main job: synthesis, the RTL testbench on
the gate netlist (gatesim.py), the decoder exhaustively against a Python reference
(decoder.py), OpenSTA at each process corner with the SDC read back against the spec
(timing.py) and the pins' timing against ngspice (pintime.py). A broken design never raises out of run(): a step
that fails leaves its rows NaN with a one-line reason."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import jinja2

from flow import kit
from flow.figures import BenchError, Figures, cond_key

HERE = Path(__file__).resolve().parent
RTL = HERE / "dactrim_digital.v"
TOP = "dactrim_digital"
LIBDIR = "libs.ref/sky130_fd_sc_hd/lib"
# power-gated low-leakage cells need a switched rail; _0 cells are the kit's weakest sizes
DONT_USE = ("*lpflow*", "*_0")
# ABC's drive/load assumption: OpenLane's default driver; the load is the spec's output load
DRIVER = "sky130_fd_sc_hd__inv_2"


def params(spec) -> dict:
    """The RTL's parameters from the spec's digital section."""
    d = spec.raw["digital"]
    return {"SETTLE_CYC": int(d["settle_cycles"]), "PHASE_CYC": int(d["phase_cycles"]),
            "REPEAT": int(d["repeat"])}


def liberty(spec, corner: str) -> Path:
    """The kit's Liberty file of a process corner (spec digital.liberty), where it lies."""
    names = spec.raw["digital"]["liberty"]
    if corner not in names:
        raise BenchError(f"digital.liberty names no Liberty corner for process corner {corner!r}")
    return kit.kit_file(f"{LIBDIR}/{names[corner]}.lib")


def period_ns(spec) -> float:
    return float(spec.raw["digital"]["clock"]["value"]) * 1e9


def script(spec, out: Path, rtl: Path = RTL) -> str:
    """The Yosys script, rendered from synth.ys.j2 with the spec's values."""
    out = Path(out).resolve()
    lib = liberty(spec, "tt")
    load_ff = float(spec.raw["digital"]["sdc"]["load"]["value"]) * 1e3   # pF -> fF (ABC's unit)
    (out / "abc.constr").write_text(f"set_driving_cell {DRIVER}\nset_load {load_ff:g}\n")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("synth.ys.j2").render(
        liberty=str(lib), lib_name=lib.stem, rtl=str(rtl), params=params(spec), dont_use=DONT_USE,
        period_ps=round(period_ns(spec) * 1e3), constr=str(out / "abc.constr"),
        stat_json=str(out / "stat.json"), stat_txt=str(out / "stat.txt"),
        netlist=str(out / f"{TOP}.gate.v"))


def synthesise(spec, out: Path, rtl: Path = RTL) -> dict:
    """Yosys in out/: {'netlist', 'cells' {type: count}, 'count', 'area' (um2, Liberty),
    'seq_area', 'log'}. BenchError (one line) when Yosys fails."""
    yosys = kit.tool("yosys")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ys = out / "synth.ys"
    ys.write_text(script(spec, out, rtl))
    log = out / "yosys.log"
    for f in ("stat.json", f"{TOP}.gate.v"):
        (out / f).unlink(missing_ok=True)
    env = kit.tool_env(out)
    env["TMPDIR"] = "/tmp"          # ABC's scratch files; never HOME
    p = subprocess.run([yosys, "-q", "-l", str(log), str(ys)], cwd=out, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not (out / "stat.json").is_file():
        text = (log.read_text(errors="replace") if log.is_file() else "") + "\n" + p.stderr
        err = [l for l in text.splitlines() if l.startswith("ERROR")] or [f"exit code {p.returncode}"]
        raise BenchError(f"yosys: {err[0].strip()}")
    st = json.loads((out / "stat.json").read_text())
    m = st["design"] if "design" in st else next(iter(st["modules"].values()))
    cells = {k: int(v) for k, v in dict(m["num_cells_by_type"]).items()}
    bad = [c for c in cells if not c.startswith("sky130_fd_sc_hd__")]
    if bad:
        raise BenchError(f"yosys left unmapped cells: {', '.join(sorted(bad)[:3])}")
    return {"netlist": out / f"{TOP}.gate.v", "params": params(spec), "cells": cells, "count": int(m["num_cells"]),
            "area": float(m["area"]), "seq_area": float(m.get("sequential_area", 0.0)), "log": log}


# ------------------------------------------------------------------------- the main job
ROWS = ("dig_setup_slack", "dig_hold_slack", "dig_gate_equiv", "dig_timing_ratio", "dig_sdc", "dig_decoder")


def _fail_all(F: Figures, rows, corners, why):
    for r in rows:
        for c in corners:
            if F.wants(r, c, 27.0):
                F.fail(r, cond_key(c, 27.0), why)


def run(spec, out, steps, F: Figures, jobs: int = 2, seed: int | None = None, rtl: Path = RTL) -> dict:
    """Synthesis, gate-level check, the decoder exhaustively, STA per corner, the SDC read
    back, pin timing against ngspice; rows dig_setup_slack, dig_hold_slack (per corner),
    dig_gate_equiv, dig_decoder, dig_sdc, dig_timing_ratio (tt) into F. Returns the details
    for the report: synth (cells by type, count, area), equiv, decoder, sta {corner:
    setup/hold slack with the critical path, violators}, sdc (path), sdc_check, pins (the
    pin timing table), reasons. KitMissing is raised (the caller skips); nothing else is.
    rtl: the RTL to synthesise (the block's own by default)."""
    from . import bench, decoder, gatesim, pintime, timing
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corners = list(spec.raw["digital"]["liberty"])
    det = {"synth": None, "equiv": None, "decoder": None, "sta": {}, "sdc": None, "sdc_check": None,
           "pins": None, "reasons": {}}
    for t in ("yosys", "iverilog", "sta", "ngspice", "magic"):      # magic: pintime's cell extraction
        kit.tool(t)
    with steps.step("digital: synthesis"):
        try:
            syn = synthesise(spec, out / "synth", rtl)
            det["synth"] = {k: syn[k] for k in ("cells", "count", "area", "seq_area")}
            det["synth"]["netlist"] = str(syn["netlist"])
        except BenchError as e:
            _fail_all(F, ROWS, corners, f"synthesis: {e}")
            det["reasons"]["synth"] = str(e)
            return det
    net = syn["netlist"]
    with steps.step("digital: gate-level testbench"):
        s = int(spec.raw["digital"]["cosim"]["seed"]) if seed is None else seed
        try:
            case = bench.model_case(spec, s)
            eq = gatesim.equivalence(spec, case, net, out / "gate", built=syn["params"])
            det["equiv"] = eq
            F.take("dig_gate_equiv", "tt", 27.0, lambda: eq["differing"])
        except BenchError as e:
            F.fail("dig_gate_equiv", cond_key("tt", 27.0), f"gate-level check: {e}")
            det["reasons"]["equiv"] = str(e)
    with steps.step("digital: decoder, every din (gate level)"):
        try:
            dec = decoder.run(spec, net, out / "decoder", built=syn["params"])
            det["decoder"] = dec
            F.count("dig_decoder", "tt", 27.0, dec["differing"], dec["summary"])
        except BenchError as e:
            F.fail("dig_decoder", cond_key("tt", 27.0), f"decoder check: {e}")
            det["reasons"]["decoder"] = str(e)
    sdc = None
    with steps.step("digital: static timing"):
        try:
            sdc = timing.write_sdc(spec, net, out / "sta" / f"{TOP}.sdc")
            det["sdc"] = str(sdc)
            res = timing.sta_corners(spec, net, sdc, out / "sta", corners, jobs=jobs)
        except BenchError as e:
            _fail_all(F, ("dig_setup_slack", "dig_hold_slack"), corners, f"STA: {e}")
            det["reasons"]["sta"] = str(e)
            res = {}
        for c, r in res.items():
            det["sta"][c] = r
            for row, k in (("dig_setup_slack", "setup"), ("dig_hold_slack", "hold")):
                if "error" in r:
                    F.fail(row, cond_key(c, 27.0), f"STA at {c}: {r['error']}")
                else:
                    F.take(row, c, 27.0, lambda k=k, r=r: r[k]["slack"])
    with steps.step("digital: pin timing vs ngspice"):
        try:
            pins = pintime.run(spec, net, out / "pins", jobs=jobs, sdc=sdc)
            det["pins"] = pins
            F.take("dig_timing_ratio", "tt", 27.0, lambda: pins["worst"])
        except BenchError as e:
            F.fail("dig_timing_ratio", cond_key("tt", 27.0), f"pin timing: {e}")
            det["reasons"]["pins"] = str(e)
    # every SDC the job wrote (STA's, and the pins' own when STA wrote none), read back
    written = list(dict.fromkeys(str(p) for p in (sdc, (det["pins"] or {}).get("sdc")) if p is not None))
    if not written:
        F.fail("dig_sdc", cond_key("tt", 27.0), f"the job wrote no SDC (STA: {det['reasons'].get('sta', '?')})")
    else:
        try:
            checks = [timing.sdc_check(spec, p, Path(net).read_text()) for p in written]
            det["sdc_check"] = checks
            n = sum(c["differing"] for c in checks)
            why = "; ".join(f"{Path(c['path']).name}: " + ", ".join(f"{k} ({v})" for k, v in c["entries"].items())
                            for c in checks if c["differing"])
            F.count("dig_sdc", "tt", 27.0, n, f"{n} SDC entries differ from the spec: {why}")
        except BenchError as e:
            F.fail("dig_sdc", cond_key("tt", 27.0), f"SDC check: {e}")
            det["reasons"]["sdc"] = str(e)
    return det
