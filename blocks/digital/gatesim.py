"""The RTL testbench on the synthesised netlist (Icarus, the kit's cell models with
-DFUNCTIONAL -DUNIT_DELAY=#1) against the same testbench on the RTL: the number of printed
result lines that differ is row dig_gate_equiv."""
from __future__ import annotations

import re
from pathlib import Path

from flow import kit
from flow.figures import BenchError

from . import bench, synth

KEYS = ("DECODER_ERRORS", "CYCLES", "DECISIONS", "CODES", "SCAN_CODES", "AFTER_SCAN")
VERILOG = "libs.ref/sky130_fd_sc_hd/verilog"
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def cell_models() -> list[Path]:
    return [kit.kit_file(f"{VERILOG}/primitives.v"), kit.kit_file(f"{VERILOG}/sky130_fd_sc_hd.v")]


def sim_netlist(text: str, params: dict) -> str:
    """The gate netlist as the testbench instantiates it: the synthesised module has no
    parameters, so the ones it was built with are declared, and a testbench that asks for
    other values stops with an ERROR line (its lines then differ)."""
    m = re.search(rf"module\s+{synth.TOP}\s*\([^;]*\);", text)
    if not m:
        raise BenchError(f"the gate netlist holds no module {synth.TOP}")
    decl = "".join(f"\n  parameter integer {k} = {v};" for k, v in params.items())
    cond = " || ".join(f"{k} != {v}" for k, v in params.items())
    guard = (f"\n  initial if ({cond}) begin $display(\"ERROR gate netlist built with other "
             f"parameters\"); $finish; end\n")
    return text[:m.end()] + decl + guard + text[m.end():]


def result_lines(res: dict) -> dict:
    """{key: line} of a testbench run; ERROR lines under their own keys."""
    out = {}
    for i, l in enumerate(res.get("lines", [])):
        k = l.split()[0]
        if k in KEYS:
            out.setdefault(k, " ".join(l.split()))
        elif k == "ERROR":
            out[f"ERROR{i}"] = l
    return out


def differing(ref: dict, got: dict) -> int:
    """Result lines that differ: each key's line (a missing one differs), plus every ERROR
    line the reference did not print."""
    n = sum(ref.get(k) != got.get(k) for k in KEYS)
    return n + sum(1 for k, v in got.items() if k.startswith("ERROR") and v not in ref.values())


def _tb(spec, case, out, sources=None) -> dict:
    """The testbench on the RTL, or on `sources` (gate netlist and cell models, with the
    kit models' defines): bench.run_rtl, the one runner."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return bench.run_rtl(spec, case, out, sources=sources, defines=DEFINES if sources is not None else ())


def equivalence(spec, case: dict, netlist: Path, out: Path, built: dict | None = None) -> dict:
    """RTL and gate-level runs of the testbench on one case; {'differing', 'rtl', 'gate',
    'lines': [(key, rtl line, gate line) that differ]}. netlist: the gate netlist file;
    built: the parameters it was synthesised with (default: the spec's)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ref = result_lines(_tb(spec, case, out / "rtl"))
    missing = [k for k in KEYS if k not in ref]
    if missing or any(k.startswith("ERROR") for k in ref):
        raise BenchError(f"the RTL run is no reference: missing {missing or ''} "
                         f"{[v for k, v in ref.items() if k.startswith('ERROR')][:1] or ''}".strip())
    text = Path(netlist).read_text()
    sim = out / "gate" / f"{synth.TOP}.sim.v"
    sim.parent.mkdir(parents=True, exist_ok=True)
    sim.write_text(sim_netlist(text, built or synth.params(spec)))
    got = result_lines(_tb(spec, case, out / "gate", sources=[sim] + cell_models()))
    keys = list(KEYS) + [k for k in got if k.startswith("ERROR")]
    diff = [(k, ref.get(k), got.get(k)) for k in keys if ref.get(k) != got.get(k)]
    return {"differing": differing(ref, got), "rtl": ref, "gate": got, "lines": diff}
