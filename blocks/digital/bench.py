"""The digital block against the calibration model: a fixed-seed die of the M1 model
(dacmodel/calmodel.py) gives every cell's current at every code, the reference R, the
comparator's offset and its noise per decision; the model's own SAR gives the 15 codes the
FSM must store. The RTL testbench (tests/tb_dactrim_digital.v) and the ngspice co-simulation
read the same case as integers (1e-6 LSB)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from flow import kit
from dacmodel import budget, calmodel as cm

SCALE = 1e6          # fixed point: currents in 1e-6 LSB (16 LSB = 1.6e7 < 2^31)


def model_case(spec, seed: int, corner: str = "tt", temp: float = 27.0) -> dict:
    """One die: table (cells, taps) of cell currents in LSB, r (LSB), offset (LSB), noise
    (decisions, cells) in LSB in the order the model draws it (bit-major: all cells' MSB
    decision first), the model's codes."""
    phys = cm.Physics(str(kit.pdk_dir()))
    d = budget.design(spec, phys)
    if d.search != "sar":
        raise ValueError(f"the RTL implements SAR; the spec's search is {d.search!r}")
    dies = cm.Dies(1, seed, d, phys)
    st = cm.state(dies, corner, temp)
    nbits = int(round(np.log2(d.taps)))
    rng = np.random.default_rng(seed + 1)
    z = rng.standard_normal((nbits, 1, d.cells))
    res = cm.calibrate(st, noise=z)
    codes = np.arange(d.taps)
    table = np.stack([st.cell(np.full((1, d.cells), c))[0] for c in codes], axis=1)   # (cells, taps)
    return {"table": table, "r": float(res["r"][0]), "offset": float(dies.draws["cmp_offset"][0]),
            "noise": z[:, 0, :] * d.cmp_noise, "codes": res["codes"][0].astype(int).tolist(),
            "cells": d.cells, "taps": d.taps}


def decisions_in_rtl_order(case: dict) -> list[int]:
    """The noise (fixed point) in the order the FSM decides: cell-major, MSB first."""
    nbits = case["noise"].shape[0]
    return [int(round(case["noise"][b, c] * SCALE)) for c in range(case["cells"]) for b in range(nbits)]


def write_case(case: dict, folder: Path) -> Path:
    """The case as $readmemh files: table.hex (cells x taps), noise.hex (decisions),
    params.hex (r, offset)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def hx(v: int) -> str:
        return f"{v & 0xFFFFFFFF:08x}"
    t = [hx(int(round(x * SCALE))) for x in case["table"].ravel()]
    (folder / "table.hex").write_text("\n".join(t) + "\n")
    (folder / "noise.hex").write_text("\n".join(hx(v) for v in decisions_in_rtl_order(case)) + "\n")
    p = [int(round(case["r"] * SCALE)), int(round(case["offset"] * SCALE))]
    (folder / "params.hex").write_text("\n".join(hx(v) for v in p) + "\n")
    return folder


# ---------------------------------------------------------------- the RTL testbench
RTL = Path(__file__).resolve().parent / "dactrim_digital.v"
TB = Path(__file__).resolve().parent / "benches" / "tb_dactrim_digital.v"


def cycles(spec, repeat: int | None = None) -> int:
    """Clock cycles of a calibration, from start to done, as the FSM sequences it: per bit
    the settling, then per comparison two phases, two gaps, the latch and the decision;
    15 cells x 4 bits; plus the start cycle."""
    dg = spec.raw["digital"]
    r = dg["repeat"] if repeat is None else repeat
    per_bit = dg["settle_cycles"] + r * (2 * dg["phase_cycles"] + 4)
    return 1 + (2 ** int(spec.const("bits_msb")) - 1) * int(spec.const("bits_lsb")) * per_bit


def sar_reference(case: dict, repeat: int, noise: list[int]) -> list[int]:
    """The search as the RTL sequences it (cell by cell, MSB first, `repeat` comparisons per
    bit, majority), in fixed point: an independent check of the RTL for repeat > 1, where
    the M1 model has no majority. noise: fixed point, one per comparison, in that order."""
    r, off = int(round(case["r"] * SCALE)), int(round(case["offset"] * SCALE))
    table = np.rint(case["table"] * SCALE).astype(np.int64)
    nbits = int(round(np.log2(case["taps"])))
    codes, k = [], 0
    for c in range(case["cells"]):
        code = 0
        for b in reversed(range(nbits)):
            trial = code | (1 << b)
            votes = 0
            for _ in range(repeat):
                votes += int(table[c, trial] + off + noise[k] < r)      # weaker: a vote for the bit
                k += 1
            if 2 * votes > repeat:
                code = trial
        codes.append(code)
    return codes


def icarus(out: Path, tb: Path, top: str, params: dict, sources, defines=(), plusargs=()) -> str:
    """Compile testbench `tb` (module `top`, its parameters) with `sources` in Icarus and run
    it in `out`; logs beside. Returns what it printed. BenchError (one line) when iverilog
    refuses the sources."""
    import subprocess
    from flow import kit as kitlib
    from flow.figures import BenchError
    iverilog, vvp = kitlib.tool("iverilog"), kitlib.tool("vvp")
    vvp_file = out / f"{top}.vvp"
    cmd = [iverilog, "-g2012", "-o", str(vvp_file), "-s", top] + [f"-P{top}.{k}={v}" for k, v in params.items()]
    cmd += [f"-D{d}" for d in defines] + [str(tb)] + [str(s) for s in sources]
    env = kitlib.tool_env(out)
    c = subprocess.run(cmd, capture_output=True, text=True, cwd=out, env=env, stdin=subprocess.DEVNULL)
    (out / "iverilog.log").write_text(c.stdout + c.stderr)
    if c.returncode:
        first = ((c.stderr or c.stdout).strip().splitlines() or [f"exit code {c.returncode}"])[0]
        raise BenchError(f"iverilog: {first}"[:250])
    r = subprocess.run([vvp, "-n", str(vvp_file)] + list(plusargs), capture_output=True, text=True, cwd=out,
                       env=env, stdin=subprocess.DEVNULL)
    (out / f"{top}.log").write_text(r.stdout + r.stderr)
    return r.stdout


def run_rtl(spec, case: dict, out: Path, repeat: int | None = None, noise: list[int] | None = None,
            sources=None, defines=()) -> dict:
    """Compile and run the testbench (Icarus) on the RTL (or `sources`: another netlist of
    the module with its cell models, `defines` for them) with the case's files. Returns the
    printed results: decoder_errors, cycles, decisions, codes (an x or z digit reads -1),
    scan_codes, after_scan, errors, and the raw result lines. BenchError (one line) when
    iverilog refuses the sources."""
    dg = spec.raw["digital"]
    rep = dg["repeat"] if repeat is None else repeat
    out = Path(out)
    folder = write_case(case, out / "case")
    if noise is not None:
        (folder / "noise.hex").write_text("\n".join(f"{v & 0xFFFFFFFF:08x}" for v in noise) + "\n")
    params = {"REPEAT": rep, "SETTLE_CYC": dg["settle_cycles"], "PHASE_CYC": dg["phase_cycles"],
              "PERIOD": float(dg["clock"]["value"]) * 1e9}
    stdout = icarus(out, TB, "tb", params, sources or [RTL], defines, [f"+case={folder}"])
    lines = [l for l in stdout.splitlines() if l.split() and l.split()[0].isupper()]
    res = {"lines": lines}
    for l in lines:
        t = l.split()
        if t[0] == "ERROR":
            res.setdefault("errors", []).append(l)
        elif t[0] in ("DECODER_ERRORS", "CYCLES", "DECISIONS"):
            res[t[0].lower()] = int(t[1]) if t[1:] and t[1].isdigit() else -1
        elif t[0] in ("CODES", "SCAN_CODES", "AFTER_SCAN"):
            res[t[0].lower()] = [int(x) if x.isdigit() else -1 for x in t[1:]]
    return res
