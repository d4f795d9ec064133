"""KLayout DRC of a block with the kit's sky130A_mr.drc deck, in batch.

    run(gds, top_cell, run_dir) -> dict(count=int, by_rule={rule: n}, report=path, ...)

The deck exits 0 whatever happens (no rules enabled, unreadable input, report not
written), so the result is read from the report database (.lyrdb XML) only. A
missing or unparsable report raises KdrcError: a count of 0 is never assumed.

Deck variables set (see the head of sky130A_mr.drc):
  feol=1 beol=1   without them the deck runs no rule at all and reports 0
  offgrid=1       5 nm manufacturing grid and 45-degree angle checks
  seal=0          seal-ring variants only matter for a chip's seal ring, not a block
  floating_met=0  "met not touching a via" is a finished-chip check; a block's
                  pins are met1/li shapes that connect one level up
  thr=N           KLayout worker threads (deck default 4)
The mr deck has no density/fill rules (those sit in met_min_ca_density.lydrc, not run:
this is not a finished tile). It also has no n-well-over-DNW-edge rule (Magic nwell.5a):
flow/ringcheck.py covers the isolated-p-well ring geometry.
"""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import kit


class KdrcError(RuntimeError):
    """KLayout DRC did not produce a readable report."""


def deck() -> Path:
    return kit.kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def _flag(value: bool) -> str:
    return "1" if value else "0"


def command(gds: Path, top_cell: str, report: Path, *, feol=True, beol=True,
            offgrid=True, seal=False, floating_met=False, threads=4) -> list:
    """The klayout batch command line (absolute paths everywhere)."""
    return [
        kit.tool("klayout"), "-b", "-r", str(deck()),
        "-rd", f"input={Path(gds).resolve()}",
        "-rd", f"top_cell={top_cell}",
        "-rd", f"report={Path(report).resolve()}",
        "-rd", f"feol={_flag(feol)}",
        "-rd", f"beol={_flag(beol)}",
        "-rd", f"offgrid={_flag(offgrid)}",
        "-rd", f"seal={_flag(seal)}",
        "-rd", f"floating_met={_flag(floating_met)}",
        "-rd", f"thr={int(threads)}",
    ]


def _strip(name: str) -> str:
    name = (name or "").strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "'\"":
        name = name[1:-1]
    return name


def parse_report(report: Path, where_max: int = 5) -> dict:
    """Count the items of a .lyrdb per rule (category). Raises KdrcError when the
    report is missing or is not a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise KdrcError(f"kdrc: no report {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise KdrcError(f"kdrc: unparsable report {report}: {e}") from e
    if root.tag != "report-database":
        raise KdrcError(f"kdrc: {report} is not a report database (root <{root.tag}>)")
    items = root.find("items")
    if items is None:
        raise KdrcError(f"kdrc: {report} has no <items> section")
    by_rule: Counter = Counter()
    where: dict = {}
    for item in items.findall("item"):
        cat = item.find("category")
        rule = _strip(cat.text if cat is not None else "") or "?"
        by_rule[rule] += 1
        vals = item.find("values")
        if vals is not None and len(where.setdefault(rule, [])) < where_max:
            texts = [(v.text or "").strip() for v in vals.findall("value")]
            where[rule].append("; ".join(t for t in texts if t))
    return {"count": sum(by_rule.values()), "by_rule": dict(sorted(by_rule.items())),
            "where": where}


def run(gds, top_cell: str, run_dir, *, feol=True, beol=True, offgrid=True,
        seal=False, floating_met=False, threads=4) -> dict:
    """Run the kit's KLayout DRC deck on gds/top_cell inside run_dir.

    Returns dict(count, by_rule, report, where, log). Raises kit.KitMissing when the
    kit or klayout is absent, KdrcError when no readable report came out."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"kdrc: no GDS {gds}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top_cell}.lyrdb"
    if report.exists():
        report.unlink()  # never read a stale report
    env = kit.tool_env(run_dir)
    Path(env["KLAYOUT_HOME"]).mkdir(parents=True, exist_ok=True)
    cmd = command(gds, top_cell, report, feol=feol, beol=beol, offgrid=offgrid,
                  seal=seal, floating_met=floating_met, threads=threads)
    log = run_dir / "kdrc.log"
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                              stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise KdrcError(f"kdrc: klayout exited {proc.returncode}; see {log}")
    result = parse_report(report)
    result["report"] = str(report)
    result["log"] = str(log)
    return result


if __name__ == "__main__":  # python -m flow.kdrc GDS TOP RUN_DIR
    import json
    import sys

    res = run(sys.argv[1], sys.argv[2], sys.argv[3])
    print(json.dumps(res, indent=1))
