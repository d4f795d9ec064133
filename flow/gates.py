"""Hold measured figures against the spec rows.

A figure is {"values": {condition: value}, "reasons": {condition: why}}; a row is
met when every value meets its limits. The reported value is the worst one for the
row's side(s). A value that could not be computed is NaN with a one-line reason and
never meets a limit.
"""
from __future__ import annotations

import math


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
