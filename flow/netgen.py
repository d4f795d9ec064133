"""Netgen LVS in batch with the kit's setup, judged from the report AND the JSON.

Netgen exits 0 whatever the result, and "Circuits match uniquely." can come with
property errors, so: any unmatched net, device, pin or property is a failure, and
each one is counted.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from pathlib import Path

from . import kit


class NetgenError(RuntimeError):
    """Netgen did not run to the end (no report or no JSON)."""


def _setup() -> Path:
    return kit.kit_file("libs.tech/netgen/sky130A_setup.tcl")


def _pin_name(p) -> str:
    return str(p).strip().lower()


def judge(report_text: str, data: list) -> tuple[list[str], int]:
    """Errors from a Netgen report and its JSON (list of per-circuit comparisons)."""
    errors = []
    for comp in data:
        names = comp.get("name", ["?", "?"])
        where = names[0] if isinstance(names, list) and names else "?"
        if "devices" in comp:
            d1 = {c: n for c, n in comp["devices"][0]}
            d2 = {c: n for c, n in comp["devices"][1]}
            for cls in sorted(set(d1) | set(d2)):
                if d1.get(cls, 0) != d2.get(cls, 0):
                    errors.append(f"{where}: device count {cls}: layout {d1.get(cls, 0)} "
                                  f"vs schematic {d2.get(cls, 0)}")
        if "nets" in comp and comp["nets"][0] != comp["nets"][1]:
            errors.append(f"{where}: net count: layout {comp['nets'][0]} vs schematic {comp['nets'][1]}")
        for group in comp.get("badnets", []):
            errors.append(f"{where}: unmatched net group {json.dumps(group)[:300]}")
        for group in comp.get("badelements", []):
            errors.append(f"{where}: unmatched device group {json.dumps(group)[:300]}")
        for prop in comp.get("properties", []):
            errors.append(f"{where}: property error {json.dumps(prop)[:300]}")
        if "pins" in comp and "name" in comp:   # the black-box device pins (1..4) are skipped
            p1, p2 = comp["pins"][0], comp["pins"][1]
            for i in range(max(len(p1), len(p2))):
                a = p1[i] if i < len(p1) else "(none)"
                b = p2[i] if i < len(p2) else "(none)"
                if _pin_name(a) != _pin_name(b):
                    errors.append(f"{where}: pin mismatch: layout {a} vs schematic {b}")
    # the report: anything but a clean unique match is an error even if JSON missed it
    final = report_text.rsplit("Final result:", 1)[-1] if "Final result:" in report_text else ""
    text_errs = []
    if not final:
        text_errs.append("report: no 'Final result' line")
    elif not re.search(r"Circuits match uniquely\.", final):
        text_errs.append("report: final result: " + " ".join(final.split())[:200])
    if re.search(r"[Pp]roperty errors", final) or "with property errors" in report_text:
        if not any("property error" in e for e in errors):
            text_errs.append("report: property errors were found")
    if re.search(r"\*\*Mismatch\*\*", report_text) and not any("mismatch" in e for e in errors):
        text_errs.append("report: **Mismatch** in a pin or count table")
    errors += text_errs
    return errors, len(errors)


def lvs(lay_spice, lay_cell, sch_spice, sch_cell, run_dir) -> dict:
    """netgen -batch lvs; returns dict(match, errors, count, report, json, seconds)."""
    netgen = kit.tool("netgen")
    setup = _setup()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "lvs.out"
    jpath = run_dir / "lvs.json"
    for f in (report, jpath):
        f.unlink(missing_ok=True)
    t0 = time.time()
    cmd = [netgen, "-batch", "lvs", f"{Path(lay_spice).resolve()} {lay_cell}",
           f"{Path(sch_spice).resolve()} {sch_cell}", str(setup), report.name, "-json"]
    env = kit.tool_env(run_dir)
    env["HOME"] = str(run_dir)
    with open(os.devnull, "rb") as devnull:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=devnull, capture_output=True,
                              text=True, timeout=300)
    (run_dir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.is_file() or not jpath.is_file():
        raise NetgenError(f"netgen wrote no report/JSON (exit {proc.returncode}; log {run_dir / 'netgen.log'})")
    text = report.read_text()
    data = json.loads(jpath.read_text())
    errors, count = judge(text, data)
    return {"match": count == 0, "errors": errors, "count": count, "report": report,
            "json": jpath, "seconds": round(time.time() - t0, 2)}
