"""Reports are generated from results and stamped with the commit; never edited by hand."""
from __future__ import annotations

import json
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

from . import ROOT


def commit() -> str:
    try:
        sha = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return sha + ("+dirty" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted"


class Steps:
    """Wall time of each step of a job."""

    def __init__(self):
        self.times = {}
        self.wall = None   # whole job, measured; steps may overlap
        self.peak_mb = None  # {"job": MB, "largest tool process": MB}, from getrusage

    @contextmanager
    def step(self, name):
        t0 = time.monotonic()
        try:
            yield
        finally:
            self.times[name] = round(time.monotonic() - t0, 2)


def _jsonable(o):
    if hasattr(o, "tolist"):
        return o.tolist()
    if isinstance(o, (Path, tuple)):
        return str(o)
    return float(o)


def _clean(o):
    """NaN/inf -> None so results.json stays strict JSON."""
    if isinstance(o, float):
        return o if o == o and abs(o) != float("inf") else None
    if isinstance(o, dict):
        return {(k if isinstance(k, (str, int, float, bool)) or k is None else str(k)): _clean(v)
                for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_clean(v) for v in o]
    if hasattr(o, "tolist"):
        return _clean(o.tolist())
    return o


def fmt(v, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float) and v != v:
        return "NaN"
    if isinstance(v, float):
        if unit == "A" or (v != 0 and (abs(v) < 1e-3 or abs(v) >= 1e5)):
            return f"{v:.3e}"
        return f"{v:.4g}"
    return str(v)


def computed(value) -> bool:
    return isinstance(value, (int, float)) and value == value


def verdict_table(verdicts: list[dict]) -> str:
    lines = ["| row | kind | value | limit | worst at | status |", "|---|---|---|---|---|---|"]
    for v in verdicts:
        status = v["status"].upper() if v["status"] == "miss" else v["status"]
        if v.get("reason"):
            # a count that misses carries what it counted; a NaN, why it could not be computed
            status += " (see below)" if computed(v["value"]) else " (not computed: see below)"
        lines.append(f"| {v['id']} | {v['kind']} | {fmt(v['value'], v.get('unit', ''))} | {v['limit']} | "
                     f"{v['where'] or '-'} | {status} |")
    return "\n".join(lines)


def write(out_dir: Path, title: str, verdicts: list[dict], sections: list[tuple[str, str]],
          steps: Steps, results: dict) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    stamp = commit()
    results = dict(results, commit=stamp, verdicts=verdicts, step_seconds=steps.times, peak_mb=steps.peak_mb)
    (out_dir / "results.json").write_text(json.dumps(_clean(results), indent=1, default=_jsonable, allow_nan=False))
    md = [f"# {title}", "", f"Generated from results at commit `{stamp}`; do not edit.", ""]
    if verdicts:   # a report of no spec row (the untrimmed slice) has no table to show
        md += ["## Figures against the spec", "", verdict_table(verdicts), ""]
    for head, body in sections:
        md += [f"## {head}", "", body, ""]
    md += ["## Wall time per step", "", "| step | seconds |", "|---|---|"]
    md += [f"| {k} | {v:.1f} |" for k, v in steps.times.items()]
    md += [f"| sum of steps | {sum(steps.times.values()):.1f} |"]
    if steps.wall is not None:
        md += [f"| job wall time (steps overlap) | {steps.wall:.1f} |"]
    md += [""]
    if steps.peak_mb:
        md += ["Peak resident memory (MB): " + ", ".join(f"{k} {v:.0f}" for k, v in steps.peak_mb.items()), ""]
    path = out_dir / "report.md"
    path.write_text("\n".join(md))
    return path


def datasheet(out_dir: Path, spec, verdicts: list[dict], predicted: dict | None = None,
              groups: list | None = None) -> Path:
    """The block's datasheet (CACE-style, generated, stamped): every spec row with its
    conditions and limit; binding rows with the user's figure beside the frozen limit and
    the freeze reason; `predicted` {row id: (value, how)} the M1 model's figure where the
    DAC is not built yet; `groups` [(block title, [row ids])] a section per block (the
    main job's blocks); the rows no block measures follow by kind."""
    predicted = predicted or {}
    status = {v["id"]: v for v in verdicts}
    raw = {r["id"]: r for r in spec.raw["rows"]}

    def cond(r):
        return f"{' '.join(r.corners)} / {' '.join(f'{t:g}' for t in r.temps)} C" + (" / MC" if r.mc else "")

    md = [f"# {spec.raw['name']}: datasheet", "",
          f"Generated from the spec and the main job's results at commit `{commit()}`; do not edit.", "",
          "## Specification (binding; frozen at M1 with the user's figure beside it)", "",
          "| row | quantity | corners / temps | user | frozen | status | measured | M1 model prediction | why frozen so |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in spec.rows.values():
        if r.kind != "binding":
            continue
        side = "max" if r.max is not None else "min"
        v = status.get(r.id, {})
        p = predicted.get(r.id)
        md.append(f"| {r.id} | {r.quantity} | {cond(r)} | {side} {raw[r.id]['user']:g} {r.unit} | "
                  f"{r.limit_text()} | {v.get('status', 'unmeasured')} | {fmt(v.get('value'), r.unit)} | "
                  f"{fmt(p[0], r.unit) + ' (' + p[1] + ')' if p else '-'} | {raw[r.id]['freeze']} |")
    placed = {r.id for r in spec.rows.values() if r.kind == "binding"}
    sections = []
    for head, ids in groups or []:
        rows = [spec.rows[i] for i in ids if i not in placed]
        placed.update(r.id for r in rows)
        sections.append((head[:1].upper() + head[1:], rows))
    for kind, head in (("target", "Design targets set by the M1 budget (no block measures them yet)"),
                       ("stretch", "Stretch (measured, gates nothing)"), ("spine", "Spine rows"),
                       ("block", "Block rows"), ("model", "M1 model rows")):
        sections.append((head, [r for r in spec.rows.values() if r.kind == kind and r.id not in placed]))
        placed.update(r.id for r in sections[-1][1])
    for head, rows in sections:
        if not rows:
            continue
        md += ["", f"## {head}", "", "| row | quantity | corners / temps | limit | status | value | worst at |",
               "|---|---|---|---|---|---|---|"]
        for r in rows:
            v = status.get(r.id, {})
            md.append(f"| {r.id} | {r.quantity} | {cond(r)} | {r.limit_text()} | {v.get('status', 'unmeasured')} | "
                      f"{fmt(v.get('value'), r.unit)} | {v.get('where') or '-'} |")
    path = Path(out_dir) / "datasheet.md"
    path.write_text("\n".join(md) + "\n")
    return path
