"""The digital block co-simulated in ngspice: the calibration FSM as XSPICE digital (d_cosim
with Icarus: the RTL, or the synthesised netlist on the kit's cell models, compiled by
iverilog to a .vvp), beside an analog bench of stand-ins for the 15 cells, the reference and
the comparator (benches/cosim.cir.j2, ideal elements, bench only). The case is a fixed-seed
die of the M1 model (bench.model_case at spec digital.cosim.seed): the FSM must store the
model's SAR codes, decision for decision. One ngspice process per run (d_cosim loads one
Icarus instance per process, and no second tran), one thread, a fixed step, stopped a few
cycles after the FSM's cycle count for a calibration (bench.cycles).
Rows: dig_cosim_codes, cal_time (stretch), at tt 27 C."""
from __future__ import annotations

import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from flow import kit, netlist as nl, ngspice
from flow.figures import BenchError, Figures, cond_key, greatest, least, vectors

from . import bench

HERE = Path(__file__).resolve().parent
RTL = HERE / "dactrim_digital.v"
TOP = "dactrim_digital"
CELLS, BITS = 15, 4  # the RTL's: 15 unary cells, 4-bit trim codes
ILSB = 1e-6          # bench scale: 1 LSB = 1 uA into 1 kohm, 1 mV per LSB
RL = 1e3
CHOLD = 1e-9         # the comparator stand-in's hold: with its 1e15 ohm DC path, tau = 1e6 s
MARGIN_CYCLES = 4    # simulated past the expected done
CORNER, TEMP = "tt", 27.0


def clock(spec) -> float:
    """The spec's clock period (s)."""
    return float(spec.raw["digital"]["clock"]["value"])


def compile_vvp(spec, folder: Path, netlist: str = "rtl", source: Path | None = None) -> Path:
    """iverilog the block into folder/dactrim.vvp. 'rtl': `source` (default dactrim_digital.v)
    with the spec's FSM parameters. 'gate': the synthesised netlist `source` on the kit's
    sky130_fd_sc_hd functional models with unit delays (its parameters are the ones it was
    synthesised with)."""
    dg = spec.raw["digital"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "dactrim.vvp"
    cmd = [kit.tool("iverilog"), "-g2012", "-o", str(vvp), "-s", TOP]
    if netlist == "rtl":
        cmd += [f"-P{TOP}.SETTLE_CYC={int(dg['settle_cycles'])}", f"-P{TOP}.PHASE_CYC={int(dg['phase_cycles'])}",
                f"-P{TOP}.REPEAT={int(dg['repeat'])}", str(Path(source or RTL).resolve())]
    elif netlist == "gate":
        if source is None or not Path(source).is_file():
            raise ValueError(f"netlist='gate': no synthesised netlist at {source}")
        lib = "libs.ref/sky130_fd_sc_hd/verilog"
        # a netlist from Yosys has no `timescale: without one the FSM never advances in d_cosim
        ts = folder / "timescale.v"
        ts.write_text("`timescale 1ns / 1ps\n")
        cmd += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(ts), str(kit.kit_file(f"{lib}/primitives.v")),
                str(kit.kit_file(f"{lib}/sky130_fd_sc_hd.v")), str(Path(source).resolve())]
    else:
        raise ValueError(f"netlist must be 'rtl' or 'gate', got {netlist!r}")
    p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, env=kit.tool_env(folder),
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not vvp.is_file():
        first = (p.stderr or p.stdout).strip().splitlines()
        raise ngspice.SimError(f"iverilog ({netlist}): {first[0] if first else f'exit code {p.returncode}'}")
    return vvp


def bench_params(spec, case: dict, vvp: Path, period: float, netlist: str = "rtl") -> dict:
    """What the deck needs."""
    dg = spec.raw["digital"]
    tstep = float(dg["cosim"]["tstep"])
    if int(dg["repeat"]) != 1:
        raise ValueError(f"co-simulation: the model's decisions are one per bit (repeat 1), spec has {dg['repeat']}")
    if case["cells"] != CELLS or case["taps"] != 2 ** BITS:
        raise ValueError(f"co-simulation: the RTL trims {CELLS} cells x {2 ** BITS} codes, the case has "
                         f"{case['cells']} x {case['taps']}")
    if not period > 0 or period / 2 < 5 * tstep:
        raise ValueError(f"co-simulation: half the clock period ({period / 2:g} s) under 5 steps of {tstep:g} s")
    n_cyc = bench.cycles(spec)
    ndec = CELLS * BITS
    cbits = math.ceil(math.log2(ndec + 1))      # the decision counter, one spare count
    noise = noise_lsb(case)
    pad = 2 ** cbits - ndec                      # decisions past the model's: a broken FSM
    t_sample = 4.5 * period                      # the rising edge that samples start
    return {
        "netlist": netlist, "seed": case.get("seed"), "period": period, "tstep": tstep,
        "tedge": tstep, "cycles": n_cyc, "ndec": ndec, "t_rst": 2 * period, "t_start": 4 * period,
        "tstop": t_sample + (n_cyc - 1 + MARGIN_CYCLES) * period,
        "t_read": t_sample + (n_cyc - 1 + MARGIN_CYCLES - 0.5) * period,
        "vvp": Path(vvp).name, "ilsb": ILSB, "rl": RL, "chold": CHOLD,
        # tracking time constant half a step: trapezoidal integration removes the error in one step
        "gtrack": CHOLD / (tstep / 2),
        "taps": case["taps"], "table": [[float(x) for x in row] for row in case["table"]],
        "cal": float(case["r"]) - 15.0, "offset": float(case["offset"]),
        "noise": noise + [0.0] * pad,
        "cbits": cbits,
    }


def render(b: dict) -> str:
    return nl.env("digital").get_template("cosim.cir.j2").render(b=b)


def noise_lsb(case: dict) -> list[float]:
    """The comparator noise (LSB) per decision in the FSM's order, cell-major, MSB first:
    bench.decisions_in_rtl_order without its fixed-point rounding (the model's own floats)."""
    nz = case["noise"]
    return [float(nz[b, c]) for c in range(case["cells"]) for b in range(nz.shape[0])]


def model_margins(case: dict) -> list[float]:
    """cell + offset + noise - R (LSB) of each decision of the model's SAR, in the FSM's
    order: negative is "weaker". What the comparator stand-in must see at each strobe."""
    noise = noise_lsb(case)
    out, k = [], 0
    for c in range(case["cells"]):
        code = 0
        for b in reversed(range(BITS)):
            trial = code | (1 << b)
            m = float(case["table"][c, trial]) + case["offset"] + noise[k] - case["r"]
            out.append(m)
            if m < 0:                    # weaker: the FSM keeps the bit
                code = trial
            k += 1
    return out


_EV = re.compile(r"^\s*([-+0-9.eE]+)\s+(\S+)\s+(\S+)\s*$")
_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)


def strobes(run_dir: Path) -> list[float]:
    """The comparator stand-in's decision input (LSB) at each latch strobe's rising edge
    (strobe.txt, 15 digits): negative is "weaker"."""
    v = vectors(run_dir, "strobe.txt", ("v(vd)", "v(alatch)"))
    hi = v["v(alatch)"] > 0.5
    rise = np.flatnonzero(hi[1:] & ~hi[:-1]) + 1
    return [float(x) / (ILSB * RL) for x in v["v(vd)"][rise]]


def parse(log: str, b: dict, run_dir: Path) -> dict:
    """done/busy events, the codes, the decision count and the strobes' decision inputs
    from the ngspice log. BenchError (one line) when the calibration did not complete."""
    ev = []
    for line in log.split("Time or Step", 1)[-1].split("**** Messages", 1)[0].splitlines():
        m = _EV.match(line)
        if m:
            try:
                ev.append((float(m.group(1)), m.group(2)[0], m.group(3)[0]))
            except ValueError:
                continue
    meas = {k: float(v) for k, v in _MEAS.findall(log)}
    t_busy = next((t for t, _, busy in ev if busy == "1"), None)
    t_done = next((t for t, done, _ in ev if done == "1"), None)
    res = {"t_busy": t_busy, "t_done": t_done}
    if t_busy is None:
        raise BenchError("busy never rose: the FSM did not take start")
    if t_done is None:
        raise BenchError(f"done never rose within {b['cycles'] + MARGIN_CYCLES} cycles (the FSM's count "
                         f"{b['cycles']} + {MARGIN_CYCLES})")
    codes = [meas.get(f"code{i}") for i in range(CELLS)]
    if any(c is None or abs(c - round(c)) > 1e-6 for c in codes):
        raise BenchError(f"trim codes unreadable at the end of the run: {codes}")
    res["codes"] = [int(round(c)) for c in codes]
    res["decisions"] = int(round(meas["ndec"])) if "ndec" in meas else None
    res["vd_lsb"] = strobes(run_dir)
    span = (t_done - t_busy) / b["period"]
    if abs(span - round(span)) > 0.01:
        raise BenchError(f"done and busy are {span:.3f} clock periods apart, not whole cycles")
    res["cycles"] = int(round(span)) + 1
    return res


def run_case(spec, case: dict, out: Path, netlist: str = "rtl", source=None, period: float | None = None) -> dict:
    """One co-simulation of `case` in folder out. Returns the parsed results with the run's
    wall time, or {'error': one line}."""
    out = Path(out).resolve()
    period = clock(spec) if period is None else float(period)
    t0 = time.monotonic()
    try:
        vvp = compile_vvp(spec, out, netlist, source)
        b = bench_params(spec, case, vvp, period, netlist)
        r = ngspice.run(render(b), out, "cosim")
        res = parse(r["log"], b, out)
    except (ngspice.SimError, BenchError, ValueError, kit.KitMissing) as e:
        return {"error": " ".join(str(e).split()), "dir": out, "wall": round(time.monotonic() - t0, 1)}
    res.update({"dir": out, "wall": round(time.monotonic() - t0, 1), "period": period, "netlist": netlist,
                "cycles_expected": b["cycles"], "ran": r["ran"]})
    return res


def check_args(netlist: str, period) -> None:
    """Bad arguments: one-line ValueError (a broken design is not one: it fails its rows)."""
    if netlist not in ("rtl", "gate"):
        raise ValueError(f"cosim: netlist must be 'rtl' or 'gate', got {netlist!r}")
    if period is not None and not (isinstance(period, (int, float)) and period > 0):
        raise ValueError(f"cosim: period must be a time > 0 in s, got {period!r}")


def run(spec, out, steps, F: Figures, netlist: str = "rtl", source=None, period: float | None = None) -> dict:
    """The co-simulation of the spec's case (seed digital.cosim.seed) into F: dig_cosim_codes
    (cells whose stored code differs from the model's) and cal_time (the measured cycles from
    start to done at the spec's clock) at tt 27 C. netlist 'gate' with source = the
    synthesised netlist; period: the bench's clock (default the spec's). Never raises for a
    broken design: a failed run leaves both rows NaN with a one-line reason. Returns the
    details."""
    check_args(netlist, period)
    seed = int(spec.raw["digital"]["cosim"]["seed"])
    with steps.step(f"digital: co-simulation ({netlist}, ngspice d_cosim + Icarus)"):
        try:
            case = dict(bench.model_case(spec, seed, CORNER, TEMP), seed=seed)
        except (ValueError, kit.KitMissing) as e:
            res = {"error": f"model case: {' '.join(str(e).split())}"}
        else:
            res = run_case(spec, case, out, netlist, source, period)
    if "error" not in res:
        # what the comparator must see at each strobe on the model's path
        mm = model_margins(case)
        res.update(model_codes=case["codes"], model_margins=mm,
                   min_margin=least(abs(m) for m in mm) if mm else float("nan"))
        if mm and len(res["vd_lsb"]) == len(mm):
            res["margin_err"] = greatest(abs(a - m) for a, m in zip(res["vd_lsb"], mm))
    figures(spec, res, F)
    return res


def figures(spec, res: dict, F: Figures) -> None:
    """dig_cosim_codes and cal_time from a run's results (run_case, with model_codes)."""
    key = cond_key(CORNER, TEMP)
    if "error" in res:
        for row in ("dig_cosim_codes", "cal_time"):
            if F.wants(row, CORNER, TEMP):
                F.fail(row, key, f"co-simulation: {res['error']}")
        return
    res["differ"] = [i for i in range(CELLS) if res["codes"][i] != res["model_codes"][i]]
    # measured, from the edge that takes start to the one that raises done (both counted),
    # at the spec's clock (the bench's own when they are the same)
    res["cal_time"] = (res["t_done"] - res["t_busy"] + res["period"]) * clock(spec) / res["period"]
    F.take("dig_cosim_codes", CORNER, TEMP, lambda: len(res["differ"]))
    F.take("cal_time", CORNER, TEMP, lambda: res["cal_time"])
