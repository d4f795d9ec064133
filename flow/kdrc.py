"""KLayout DRC of a block with the kit's sky130A_mr.drc deck, in batch.

    run(gds, top_cell, run_dir) -> dict(count=int, by_rule={rule: n}, sections=[...], report=path, ...)

The deck exits 0 whatever happens (no rules enabled, unreadable input, report not
written), so the result is read from the report database (.lyrdb XML) only. A
missing or unparsable report raises KdrcError: a count of 0 is never assumed.

Every run runs the deck's three rule sections, and only them; there is no argument that
turns one off (sign-off means the kit's full deck). Deck variables set (see the head of
sky130A_mr.drc):
  feol=1 beol=1   front- and back-end rules (without them the deck runs no rule and reports 0)
  offgrid=1       5 nm manufacturing grid and 45-degree angle checks
  seal=0          seal-ring variants only matter for a chip's seal ring, not a block
  floating_met=0  "met not touching a via" is a finished-chip check; a block's
                  pins are met1/li shapes that connect one level up
  thr=N           KLayout worker threads (deck default 4)

Which sections ran is read from what ran, never from the variables passed: the deck's own
text names the rule categories each section writes (`deck_sections`), and the report lists
every category that was written, with or without items. A section ran when all of its
categories are in the report; a required section that is absent, or only partly there,
raises KdrcError. A report written by another deck than the one read raises too.

The mr deck has no density/fill rules (those sit in met_min_ca_density.lydrc, not run:
this is not a finished tile). It also has no n-well-over-DNW-edge rule (Magic nwell.5a):
flow/ringcheck.py covers the isolated-p-well ring geometry.
"""
from __future__ import annotations

import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import kit

# the deck's sections sign-off requires, by the deck's own names (its `if FEOL` ... blocks),
# with the words the report uses
SECTIONS = {"FEOL": "feol", "BEOL": "beol", "OFFGRID": "offgrid"}


class KdrcError(RuntimeError):
    """KLayout DRC did not produce a readable report, or did not run the whole deck."""


def deck() -> Path:
    return kit.kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def command(gds: Path, top_cell: str, report: Path, *, threads=4) -> list:
    """The klayout batch command line (absolute paths everywhere): all three sections."""
    return [
        kit.tool("klayout"), "-b", "-r", str(deck()),
        "-rd", f"input={Path(gds).resolve()}",
        "-rd", f"top_cell={top_cell}",
        "-rd", f"report={Path(report).resolve()}",
        "-rd", "feol=1",
        "-rd", "beol=1",
        "-rd", "offgrid=1",
        "-rd", "seal=0",
        "-rd", "floating_met=0",
        "-rd", f"thr={int(threads)}",
    ]


def _strip(name: str) -> str:
    name = (name or "").strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "'\"":
        name = name[1:-1]
    return name


# ---- the deck's sections, read from its text -------------------------------------------------

_OPENS = re.compile(r"^\s*(if|unless|while|until|case|def|begin|for|class|module)\b")
_DO = re.compile(r"\bdo\s*(\|[^|]*\|)?\s*$")
_END = re.compile(r"^\s*end\b")
_SECTION = re.compile(r"^if\s+([A-Z_]+)\s*$")
_OUTPUT = re.compile(r"""\.output\(\s*(["'])([^"'#]+)\1""")


def _code(line: str) -> str:
    """The line without its Ruby comment (a # outside quotes)."""
    quote = None
    for i, ch in enumerate(line):
        if quote:
            if ch == "\\":
                continue
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
        elif ch == "#":
            return line[:i]
    return line


def deck_sections(text: str, where: str = "deck") -> dict:
    """{section: sorted categories} for each of SECTIONS: the categories a section writes
    unconditionally (an output(...) with a literal name at the section's own level; one
    under a further if, such as the seal-ring or floating-metal variants, is left out, since
    whether it is written depends on more than the section). Raises KdrcError when the
    deck's blocks do not balance or a required section writes no category."""
    stack: list[str] = []
    found: dict = {s: set() for s in SECTIONS}
    for n, line in enumerate(text.splitlines(), 1):
        code = _code(line).rstrip()
        if _END.match(code):
            if not stack:
                raise KdrcError(f"kdrc: {where} line {n}: an `end` with no block open")
            stack.pop()
            continue
        if len(stack) == 1 and stack[0] in SECTIONS:
            for m in _OUTPUT.finditer(code):
                found[stack[0]].add(m.group(2))
        sec = _SECTION.match(code)
        if sec and not stack and sec.group(1) in SECTIONS:
            stack.append(sec.group(1))
        elif _OPENS.match(code) or _DO.search(code):
            stack.append(f"line {n}")
    if stack:
        raise KdrcError(f"kdrc: {where}: blocks left open at its end ({', '.join(stack)})")
    empty = [SECTIONS[s] for s, cats in found.items() if not cats]
    if empty:
        raise KdrcError(f"kdrc: {where}: no rule category found for section(s) {', '.join(empty)}")
    return {SECTIONS[s]: sorted(cats) for s, cats in found.items()}


def sections_run(categories, by_section: dict) -> dict:
    """{section: (categories of it in the report, categories it writes)}."""
    have = set(categories)
    return {s: (len(have & set(cats)), len(cats)) for s, cats in by_section.items()}


def check_sections(categories, by_section: dict, report="report") -> list:
    """The sections that ran, in the deck's order; raises KdrcError unless every section
    ran in full (a section partly in the report is a run cut short or a report garbled)."""
    counts = sections_run(categories, by_section)
    missing = [f"{s} ({k} of its {n} rule categories in the report)" for s, (k, n) in counts.items() if k != n]
    if missing:
        raise KdrcError(f"kdrc: {report}: deck section(s) not run: {'; '.join(missing)}")
    return [s for s in by_section]


# ---- the report ------------------------------------------------------------------------------

def parse_report(report: Path, where_max: int = 5) -> dict:
    """Count the items of a .lyrdb per rule (category), and list the categories it declares
    and the script that wrote it. Raises KdrcError when the report is missing or is not a
    KLayout report database."""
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
    cats = root.find("categories")
    if cats is None:
        raise KdrcError(f"kdrc: {report} has no <categories> section")
    categories = [_strip(c.findtext("name", "")) for c in cats.findall("category")]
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
    unknown = sorted(set(by_rule) - set(categories))
    if unknown:
        raise KdrcError(f"kdrc: {report}: items of undeclared categories {unknown[:5]}")
    return {"count": sum(by_rule.values()), "by_rule": dict(sorted(by_rule.items())),
            "where": where, "categories": categories,
            "generator": (root.findtext("generator") or "").strip()}


def check_script(result: dict, deck_path, report="report") -> None:
    """The report must name the deck whose sections were read as the script that wrote it."""
    m = re.search(r"script='([^']*)'", result.get("generator") or "")
    script = m.group(1) if m else ""
    if not script or Path(script).resolve() != Path(deck_path).resolve():
        raise KdrcError(f"kdrc: {report} was written by {script or 'an unnamed script'}, not {deck_path}")


def run(gds, top_cell: str, run_dir, *, threads=4) -> dict:
    """Run the kit's KLayout DRC deck, all of it, on gds/top_cell inside run_dir.

    Returns dict(count, by_rule, sections, categories, report, where, log). Raises
    kit.KitMissing when the kit or klayout is absent, KdrcError when no readable report came
    out, the report is another deck's, or a section of the deck did not run in full."""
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
    cmd = command(gds, top_cell, report, threads=threads)
    by_section = deck_sections(Path(cmd[3]).read_text(), where=cmd[3])
    log = run_dir / "kdrc.log"
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                              stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise KdrcError(f"kdrc: klayout exited {proc.returncode}; see {log}")
    result = parse_report(report)
    check_script(result, cmd[3], report)
    result["sections"] = check_sections(result["categories"], by_section, report)
    result["report"] = str(report)
    result["log"] = str(log)
    return result


if __name__ == "__main__":  # python -m flow.kdrc GDS TOP RUN_DIR
    import json
    import sys

    res = run(sys.argv[1], sys.argv[2], sys.argv[3])
    print(json.dumps({k: v for k, v in res.items() if k != "categories"}, indent=1))
