"""Hold measured figures against the spec rows, and keep the unmet list honest.

A figure is {"values": {condition: value}, "reasons": {condition: why}}; a row is
met when every value meets its limits. The reported value is the worst one for the
row's side(s). A value that could not be computed is NaN with a one-line reason and
never meets a limit.
"""
from __future__ import annotations

import math
from pathlib import Path

import yaml

from . import ROOT

UNMET = ROOT / "spec" / "unmet.yaml"


def worst(row, values: dict):
    """(condition, value) nearest to failing, or furthest past a limit."""
    if not values:
        return None, None

    def margin(v):
        if v is None or v != v:
            return -math.inf
        m = []
        scale = lambda lim: abs(lim) if lim else 1.0
        if row.min is not None:
            m.append((v - row.min) / scale(row.min))
        if row.max is not None:
            m.append((row.max - v) / scale(row.max))
        return min(m)

    cond = min(values, key=lambda c: margin(values[c]))
    return cond, values[cond]


def judge(spec, figures: dict) -> list[dict]:
    """One verdict per spec row: met, miss, or unmeasured."""
    out = []
    for row in spec.rows.values():
        fig = figures.get(row.id)
        if not fig or not fig.get("values"):
            out.append({"id": row.id, "kind": row.kind, "status": "unmeasured",
                        "limit": row.limit_text(), "value": None, "where": None})
            continue
        ok = all(row.judge(v) for v in fig["values"].values())
        where, value = worst(row, fig["values"])
        reasons = fig.get("reasons") or {}
        out.append({"id": row.id, "kind": row.kind, "status": "met" if ok else "miss",
                    "limit": row.limit_text(), "value": value, "where": where,
                    "unit": row.unit,
                    # why a figure could not be computed (one line per condition)
                    "reason": "; ".join(f"{k}: {w}" for k, w in reasons.items()) or None})
    return out


def load_unmet(path: Path | str = UNMET) -> dict:
    """{row id: reason} from the unmet list."""
    raw = yaml.safe_load(Path(path).read_text()) or {}
    rows = raw.get("unmet", [])
    return {r["id"]: r["reason"] for r in rows}


def unmet_problems(spec, verdicts: list[dict], unmet: dict) -> list[str]:
    """What is wrong with the unmet list, given measured verdicts.

    Every binding or design-target row not measured met must be listed; a listed row that a
    test measured met must leave the list; listed ids must exist in the spec.
    """
    problems = []
    status = {v["id"]: v["status"] for v in verdicts}
    for rid in unmet:
        if rid not in spec.rows:
            problems.append(f"unmet list names '{rid}', which is not a spec row")
        elif status.get(rid) == "met":
            problems.append(f"'{rid}' is measured met: take it off the unmet list")
    for rid, row in spec.rows.items():
        if row.kind in ("binding", "target") and status.get(rid) != "met" and rid not in unmet:
            problems.append(f"{row.kind} row '{rid}' is not met ({status.get(rid)}) and not on the unmet list")
    return problems


def format_unmet(spec, unmet: dict) -> str:
    lines = [f"UNMET ({len(unmet)} rows; no release while this list holds a row):"]
    for rid, reason in unmet.items():
        row = spec.rows.get(rid)
        lim = row.limit_text() if row else "?"
        lines.append(f"  - {rid} [{lim}]: {reason}")
    return "\n".join(lines)
