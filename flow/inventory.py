"""The inventory of the brief (spec/inventory.yaml) and the unmet list derived from it.

Every item the mission asks for (its binding and stretch rows, its five blocks and their
views, the full matrix, the milestones' proofs, the planted faults, the next release) has
an entry naming what proves it built: a spec row, a test (node id), or a repository file.
The unmet list (spec/unmet.yaml) is derived, never written by hand:

    python -m flow.inventory --write --results build/signoff/results.json

An item is unmet when it has no proof, when its `missing` says part of it is not built,
when a row it names is not met, or when a test it names failed in this pytest session.
Every spec row not met is listed too, whatever its kind, with its worst figure. A proof
naming something that does not exist is an error, as is malformed input (one line naming
file and key).
"""
from __future__ import annotations

import argparse
import ast
import json
import math
import re
import sys
from pathlib import Path

import yaml

from . import ROOT

INVENTORY = ROOT / "spec" / "inventory.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"
MISSION = ROOT.parent / "shared" / "mission.md"

KINDS = ("row", "block", "view", "matrix", "milestone", "fault", "next_release")
# the views every block must have (mission: M3's layout, M4's symbol, LEF and behavioural model)
VIEWS = ("schematic", "benches", "layout", "symbol", "lef", "model")
PROOF_KEYS = ("row", "test", "file")
ITEM_KEYS = {"id", "kind", "mission", "proof", "missing", "block", "view"}
ENTRY_KEYS = {"id", "kind", "reason", "value", "where"}
# how CI prints the list: (heading, kinds); the full matrix sits with the blocks
GROUPS = (("rows", ("row",)), ("blocks", ("block", "matrix")), ("views", ("view",)),
          ("faults", ("fault",)), ("milestones", ("milestone",)), ("next release", ("next_release",)))
# mission.md's lists -> the inventory kind that quotes each item
LIST_KIND = {"binding": "row", "stretch": "row", "blocks": "block", "matrix": "matrix",
             "milestones": "milestone", "faults": "fault", "next_release": "next_release"}
TEST_RE = re.compile(r"^(tests/[\w/]+\.py)::(\w+)(?:::(\w+))?(?:\[(.+)\])?$")


class InventoryError(ValueError):
    """Malformed inventory or unmet list, or a proof naming what does not exist (one line)."""


def _fail(path, key, msg):
    raise InventoryError(f"{path}: {key}: {msg}")


def _read_yaml(path: Path):
    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise InventoryError(f"{path}: file not found") from None
    except yaml.YAMLError as e:
        line = getattr(getattr(e, "problem_mark", None), "line", -1) + 1
        raise InventoryError(f"{path}: line {line}: not valid YAML") from None


# ---- the inventory -------------------------------------------------------------------------
def _proofs(path, key, p) -> list[dict]:
    """A proof, a list of them, or null (not built) -> a list of {kind: name}."""
    if p is None:
        return []
    items = p if isinstance(p, list) else [p]
    if not items:
        _fail(path, key, "an empty list: write null for an item not built")
    out = []
    for i, q in enumerate(items):
        k = f"{key}[{i}]" if isinstance(p, list) else key
        if not isinstance(q, dict) or len(q) != 1 or next(iter(q)) not in PROOF_KEYS:
            _fail(path, k, f"expected one of {{row: id}}, {{test: node id}}, {{file: path}}, got {q!r}")
        kind, name = next(iter(q.items()))
        if not isinstance(name, str) or not name.strip():
            _fail(path, f"{k}.{kind}", "expected a non-empty string")
        if kind == "test" and not TEST_RE.match(name):
            _fail(path, f"{k}.test", f"'{name}' is not a node id tests/<file>.py::<test>[<param>]")
        if kind == "file" and (name.startswith("/") or ".." in Path(name).parts or name.startswith("build/")):
            _fail(path, f"{k}.file", f"'{name}' is not a path inside the repository (generated files prove nothing in a fresh clone)")
        out.append({kind: name})
    return out


def load(path: Path | str = INVENTORY) -> dict:
    """{"items": [item], "row_notes": {row: why}}, validated; InventoryError (one line) else.

    An item: id, kind, mission (verbatim list item of mission.md; views take block and view
    instead), proof (list of {row|test|file: name}; empty = not built) and missing (what
    of it is not built: required without a proof, and makes the item unmet with one)."""
    path = Path(path)
    raw = _read_yaml(path)
    if not isinstance(raw, dict):
        _fail(path, "(top)", "expected a mapping with items and row_notes")
    for k in raw:
        if k not in ("items", "row_notes"):
            _fail(path, k, "unknown key")
    if not isinstance(raw.get("items"), list) or not raw["items"]:
        _fail(path, "items", "expected a non-empty list")
    notes = raw.get("row_notes") or {}
    if not isinstance(notes, dict) or not all(isinstance(v, str) and v.strip() for v in notes.values()):
        _fail(path, "row_notes", "expected {row id: why it is not met}")
    items, seen = [], set()
    for i, it in enumerate(raw["items"]):
        if not isinstance(it, dict) or not isinstance(it.get("id"), str):
            _fail(path, f"items[{i}]", "an item needs an id")
        key = f"items.{it['id']}"
        if not re.fullmatch(r"[a-z0-9_.]+", it["id"]):
            _fail(path, f"{key}.id", "lower case letters, digits, '_' and '.' only")
        if it["id"] in seen:
            _fail(path, key, "duplicate id")
        seen.add(it["id"])
        for k in it:
            if k not in ITEM_KEYS:
                _fail(path, f"{key}.{k}", "unknown key")
        for k in ("kind", "proof"):
            if k not in it:
                _fail(path, f"{key}.{k}", "missing (proof: null for an item not built)")
        kind = it["kind"]
        if kind not in KINDS:
            _fail(path, f"{key}.kind", f"unknown kind '{kind}' ({', '.join(KINDS)})")
        if kind == "view":
            if "mission" in it:
                _fail(path, f"{key}.mission", "a view names its block and view, not a mission quote")
            if it.get("view") not in VIEWS:
                _fail(path, f"{key}.view", f"unknown view {it.get('view')!r} ({', '.join(VIEWS)})")
            if not isinstance(it.get("block"), str):
                _fail(path, f"{key}.block", "missing: the block item this view belongs to")
            if it["id"] != f"{it['block']}.{it['view']}":
                _fail(path, f"{key}.id", f"a view's id is <block>.<view>: '{it['block']}.{it['view']}'")
        else:
            for k in ("block", "view"):
                if k in it:
                    _fail(path, f"{key}.{k}", "only a view names a block and a view")
            if not isinstance(it.get("mission"), str) or not it["mission"].strip():
                _fail(path, f"{key}.mission", "missing: the verbatim item of mission.md's list")
        proofs = _proofs(path, f"{key}.proof", it["proof"])
        missing = it.get("missing")
        if missing is not None and (not isinstance(missing, str) or not missing.strip()):
            _fail(path, f"{key}.missing", "expected a one-line reason")
        if not proofs and missing is None:
            _fail(path, f"{key}.missing", "an item without a proof needs `missing`: why it is not built")
        if kind == "row" and (len(proofs) != 1 or proofs[0] != {"row": it["id"]}):
            _fail(path, f"{key}.proof", f"a row item is proved by its own spec row: {{row: {it['id']}}}")
        items.append({"id": it["id"], "kind": kind, "mission": it.get("mission"), "proof": proofs,
                      "missing": " ".join(missing.split()) if missing else None,
                      "block": it.get("block"), "view": it.get("view")})
    blocks = {x["id"] for x in items if x["kind"] == "block"}
    for x in items:
        if x["kind"] == "view" and x["block"] not in blocks:
            _fail(path, f"items.{x['id']}.block", f"'{x['block']}' is not a block item")
    return {"path": path, "items": items, "row_notes": {k: " ".join(v.split()) for k, v in notes.items()}}


# ---- proofs exist ----------------------------------------------------------------------------
def _test_names(file: Path) -> tuple[set, set]:
    """(test names as 'func' or 'Class::func', string constants) of a test module, from its
    AST: no import, so it holds when only a subset of the suite runs."""
    tree = ast.parse(file.read_text(), str(file))
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            names.add(node.name)
        elif isinstance(node, ast.ClassDef):
            names |= {f"{node.name}::{n.name}" for n in node.body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
    consts = {n.value for n in ast.walk(tree) if isinstance(n, ast.Constant) and isinstance(n.value, str)}
    return names, consts


def _param_exists(root: Path, param: str, consts: set) -> bool:
    """A parameter id is a string of the module, or a case name of a tests/cases file it reads."""
    if param in consts:
        return True
    for c in consts:
        f = root / "tests" / "cases" / c
        if c.endswith(".yaml") and "/" not in c and f.is_file():
            cases = (yaml.safe_load(f.read_text()) or {}).get("cases") or []
            if any(isinstance(x, dict) and x.get("name") == param for x in cases):
                return True
    return False


def proof_problems(inv: dict, spec, root: Path = ROOT) -> list[str]:
    """Each proof that names what does not exist: a row not in the spec, a test function not
    in its file (or a parameter id nowhere in it or its cases), a file not in the repository;
    and row notes for rows the spec does not have."""
    out, cache = [], {}
    for it in inv["items"]:
        for p in it["proof"]:
            kind, name = next(iter(p.items()))
            where = f"{inv['path']}: items.{it['id']}.proof"
            if kind == "row" and name not in spec.rows:
                out.append(f"{where}: row '{name}' is not a row of {spec.path}")
            elif kind == "file" and not (root / name).is_file():
                out.append(f"{where}: file '{name}' does not exist")
            elif kind == "test":
                file, first, second, param = TEST_RE.match(name).groups()
                test = first if second is None else f"{first}::{second}"   # func, or Class::func
                f = root / file
                if not f.is_file():
                    out.append(f"{where}: test file '{file}' does not exist")
                    continue
                if file not in cache:
                    try:
                        cache[file] = _test_names(f)
                    except SyntaxError as e:
                        cache[file] = (set(), set())
                        out.append(f"{where}: '{file}' does not parse (line {e.lineno})")
                names, consts = cache[file]
                if test not in names:
                    out.append(f"{where}: '{file}' has no test '{test}'")
                elif param is not None and not _param_exists(root, param, consts):
                    out.append(f"{where}: '{name}': no parameter '{param}' in '{file}' or its tests/cases files")
    for rid in inv["row_notes"]:
        if rid not in spec.rows:
            out.append(f"{inv['path']}: row_notes.{rid}: not a row of {spec.path}")
    return out


# ---- the derivation --------------------------------------------------------------------------
def test_outcome(node: str, outcomes: dict | None) -> str | None:
    """'failed' when the test (any of its parameters, for a bare name) failed this session,
    'passed' when it ran and passed; None when unknown (not run, or skipped)."""
    if not outcomes:
        return None
    got = [v for k, v in outcomes.items() if k == node or ("[" not in node and k.startswith(node + "["))]
    if "failed" in got:
        return "failed"
    return "passed" if "passed" in got else None


def _num(v):
    return None if v is None or (isinstance(v, float) and math.isnan(v)) else float(v)


def _row_reason(spec, v: dict | None, rid: str) -> str:
    row = spec.rows[rid]
    status = (v or {}).get("status", "unmeasured")
    if status == "unmeasured":
        return f"row {rid} ({row.kind}) not measured"
    why = f"row {rid} ({row.kind}) misses {row.limit_text()}"
    if _num((v or {}).get("value")) is None:
        why += ": no figure" + (f" ({v['reason']})" if v.get("reason") else "")
    return why


def derive(spec, inv: dict, verdicts: list[dict], outcomes: dict | None = None, root: Path = ROOT) -> list[dict]:
    """The unmet list: [{id, kind, reason[, value, where]}], inventory order, then every other
    spec row not met in spec order. verdicts: what flow.gates.judge returns; outcomes:
    {test node id: passed|failed|skipped} of this session (None: tests judged on existence)."""
    problems = proof_problems(inv, spec, root)
    if problems:
        raise InventoryError("; ".join(problems))
    status = {v["id"]: v for v in verdicts}
    out, listed = [], set()

    def entry(id_, kind, reason, rid=None):
        e = {"id": id_, "kind": kind, "reason": reason}
        v = status.get(rid) if rid else None
        if v and v.get("status") == "miss" and _num(v.get("value")) is not None:
            e["value"], e["where"] = float(v["value"]), v.get("where")
        out.append(e)
        listed.add(id_)

    for it in inv["items"]:
        reasons, first_row = [], None
        if it["missing"]:
            reasons.append(it["missing"])
        for p in it["proof"]:
            kind, name = next(iter(p.items()))
            if kind == "row" and status.get(name, {}).get("status") != "met":
                reasons.append(_row_reason(spec, status.get(name), name))
                first_row = first_row or name
            elif kind == "test" and test_outcome(name, outcomes) == "failed":
                reasons.append(f"test {name} failed in this session")
        if reasons:
            entry(it["id"], it["kind"], "; ".join(reasons), first_row)
    for rid, row in spec.rows.items():
        if rid in listed or status.get(rid, {}).get("status") == "met":
            continue
        why = _row_reason(spec, status.get(rid), rid)
        note = inv["row_notes"].get(rid)
        entry(rid, "row", f"{note}; {why}" if note else why, rid)
    return out


def stale_notes(spec, inv: dict, verdicts: list[dict]) -> list[str]:
    """What the inventory still says is missing although it is measured met: `missing` on a
    row item whose row is met, a row note for a met row. Such text must leave the inventory."""
    status = {v["id"]: v.get("status") for v in verdicts}
    out = [f"{inv['path']}: items.{it['id']}.missing: row {it['id']} is measured met: drop `missing`"
           for it in inv["items"] if it["kind"] == "row" and it["missing"] and status.get(it["id"]) == "met"]
    out += [f"{inv['path']}: row_notes.{rid}: the row is measured met: drop the note"
            for rid in inv["row_notes"] if status.get(rid) == "met"]
    return out


def verdicts_of(spec, unmet: list[dict]) -> list[dict]:
    """The verdicts a committed unmet list stands for: each row it lists unmeasured, or a
    miss at its value; every other spec row met. Lets the list be re-derived after an
    inventory edit without the main job."""
    rows = {e["id"]: e for e in unmet if e["kind"] == "row"}
    out = []
    for rid, row in spec.rows.items():
        e = rows.get(rid)
        st = "met" if e is None else ("miss" if "value" in e or "misses" in e["reason"] else "unmeasured")
        out.append({"id": rid, "kind": row.kind, "status": st, "value": (e or {}).get("value"),
                    "where": (e or {}).get("where"), "limit": row.limit_text(), "unit": row.unit})
    return out


def compare(committed: list[dict], derived: list[dict], rel: float = 0.01) -> list[str]:
    """Where the committed unmet list differs from the derived one: ids (order too), kinds
    and reasons exactly, a row's value within `rel`."""
    a, b = {e["id"]: e for e in committed}, {e["id"]: e for e in derived}
    out = [f"'{i}' is not met but missing from the unmet list: {b[i]['reason']}" for i in b if i not in a]
    out += [f"'{i}' is on the unmet list but the derivation does not list it" for i in a if i not in b]
    for i in (x for x in b if x in a):
        x, y = a[i], b[i]
        if x["kind"] != y["kind"]:
            out.append(f"'{i}': kind {x['kind']} on the list, {y['kind']} derived")
        if x["reason"] != y["reason"]:
            out.append(f"'{i}': reason on the list {x['reason']!r}, derived {y['reason']!r}")
        if ("value" in x) != ("value" in y):
            out.append(f"'{i}': value {x.get('value')} on the list, {y.get('value')} derived")
        elif "value" in x and not math.isclose(x["value"], y["value"], rel_tol=rel):
            out.append(f"'{i}': value {x['value']:.4g} on the list, {y['value']:.4g} derived (more than {rel:.0%} apart)")
    if not out and [e["id"] for e in committed] != [e["id"] for e in derived]:
        out.append("the unmet list's order differs from the derivation's")
    return out


# ---- the unmet list file ---------------------------------------------------------------------
HEADER = """\
# The one unmet list: every figure not met and every item of the mission not yet built.
# DERIVED from spec/inventory.yaml and the main job's verdicts by flow/inventory.py; do not
# edit by hand. Regenerate with
#   python -m flow.inventory --write --results build/signoff/results.json
# (without --results the rows keep the statuses this file gives them). CI prints it on every
# run (make unmet); no release is cut while it holds an entry. tests/test_inventory.py holds
# it against the derivation.
"""


def load_unmet(path: Path | str = UNMET) -> list[dict]:
    """The committed unmet list, validated: [{id, kind, reason[, value, where]}]."""
    path = Path(path)
    raw = _read_yaml(path)
    if not isinstance(raw, dict) or set(raw) != {"unmet"} or not isinstance(raw["unmet"], list):
        _fail(path, "(top)", "expected a mapping with the one key unmet: a list")
    out, seen = [], set()
    for i, e in enumerate(raw["unmet"]):
        if not isinstance(e, dict) or not isinstance(e.get("id"), str):
            _fail(path, f"unmet[{i}]", "an entry needs an id")
        key = f"unmet.{e['id']}"
        for k in e:
            if k not in ENTRY_KEYS:
                _fail(path, f"{key}.{k}", "unknown key")
        if e["id"] in seen:
            _fail(path, key, "duplicate id")
        seen.add(e["id"])
        if e.get("kind") not in KINDS:
            _fail(path, f"{key}.kind", f"unknown kind {e.get('kind')!r} ({', '.join(KINDS)})")
        if not isinstance(e.get("reason"), str) or not e["reason"].strip():
            _fail(path, f"{key}.reason", "missing")
        if "value" in e and (isinstance(e["value"], bool) or not isinstance(e["value"], (int, float))):
            _fail(path, f"{key}.value", f"expected a number, got {e['value']!r}")
        out.append(dict(e, value=float(e["value"])) if "value" in e else dict(e))
    return out


def dump_unmet(entries: list[dict]) -> str:
    return HEADER + yaml.safe_dump({"unmet": entries}, sort_keys=False, width=100, allow_unicode=True)


def format_unmet(spec, unmet: list[dict]) -> str:
    """The list grouped by kind with a count per group and a total (what CI prints)."""
    lines = [f"UNMET: {len(unmet)} items (no release while this list holds one)"]
    for head, kinds in GROUPS:
        group = [e for e in unmet if e["kind"] in kinds]
        lines.append(f"{head} ({len(group)}):")
        for e in group:
            row = spec.rows.get(e["id"]) if e["kind"] == "row" else None
            tag = f" [{row.kind} {row.limit_text()}]" if row else ""
            fig = ""
            if "value" in e:
                fig = f" best figure {e['value']:.4g}{' ' + row.unit if row else ''}" + (f" at {e['where']}" if e.get("where") else "") + ";"
            lines.append(f"  - {e['id']}{tag}:{fig} {e['reason']}")
    counts = ", ".join(f"{h} {sum(e['kind'] in k for e in unmet)}" for h, k in GROUPS)
    lines.append(f"total {len(unmet)}: {counts}")
    return "\n".join(lines)


# ---- mission.md's lists -----------------------------------------------------------------------
# (list, heading line that opens it or None, count); the mission's own words, parsed so that
# the inventory is held to them: a list that changes size or form stops the test
MISSION_LISTS = {"binding": 6, "stretch": 3, "blocks": 5, "matrix": 1, "milestones": 4, "faults": 5,
                 "next_release": 3}


def _norm(s: str) -> str:
    return " ".join(s.split()).rstrip(";.").strip()


def _bullets(lines: list[str], opener: str, pattern: str) -> list[str]:
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip() == opener)
    except StopIteration:
        return []
    out = []
    for ln in lines[i + 1:]:
        m = re.match(pattern, ln.strip())
        if not m:
            break
        out.append(_norm(m.group(1)))
    return out


def _sentence_list(lines: list[str], prefix: str) -> list[str]:
    """'Prefix a, b, and c.' -> [a, b, c]."""
    ln = next((x.strip() for x in lines if x.strip().startswith(prefix)), None)
    if ln is None:
        return []
    body = _norm(ln[len(prefix):].split(". ")[0])
    parts = [p.strip() for p in re.split(r",\s*", body)]
    return [re.sub(r"^and\s+", "", p) for p in parts if p]


def mission_items(text: str, path="mission.md") -> dict:
    """{list: [item]} of mission.md: the binding table, the stretch rows, the five blocks, the
    segmentation sentence (the full matrix), the milestones, the planted faults and the next
    release. InventoryError when a list is not found at its size."""
    lines = text.splitlines()
    seg = re.search(r"The segmentation is [^.]*\.", text)
    got = {
        "binding": _bullets(lines, "Specification (binding):", r"^\d+\.\s+(.+)$"),
        "stretch": _sentence_list(lines, "Stretch:"),
        "blocks": _bullets(lines, "The subsystem has five blocks:", r"^-\s+(.+)$"),
        "matrix": [_norm(seg.group(0))] if seg else [],
        "milestones": _bullets(lines, "Milestones, each shippable:", r"^-\s+(M\d:.+)$"),
        "faults": _bullets(lines, "Planted faults that must fail:", r"^-\s+(.+)$"),
        "next_release": _sentence_list(lines, "Next release adds"),
    }
    for k, n in MISSION_LISTS.items():
        if len(got[k]) != n:
            raise InventoryError(f"{path}: {k}: found {len(got[k])} items, the mission's list has {n}")
    return got


def coverage_problems(inv: dict, mission: dict) -> list[str]:
    """The inventory against the mission's lists: each list item quoted (verbatim, the whole
    item) by exactly one entry of its kind; every quote an item of the mission; every block
    with exactly one entry per view. A renamed, reworded, missing or extra entry fails."""
    out = []
    items = [(lst, LIST_KIND[lst], m) for lst, ms in mission.items() for m in ms]
    quotes = {}
    for it in inv["items"]:
        if it["mission"] is not None:
            quotes.setdefault(_norm(it["mission"]), []).append(it)
    for lst, kind, m in items:
        who = quotes.get(m, [])
        if not who:
            out.append(f"mission {lst} item has no inventory entry: {m!r}")
        elif len(who) > 1:
            out.append(f"mission {lst} item is quoted by {len(who)} entries ({', '.join(x['id'] for x in who)}): {m!r}")
        elif who[0]["kind"] != kind:
            out.append(f"items.{who[0]['id']}: kind {who[0]['kind']}, but it quotes a {lst} item (kind {kind})")
    known = {m for _, _, m in items}
    for q, its in quotes.items():
        if q not in known:
            out += [f"items.{x['id']}.mission: not an item of the mission's lists: {x['mission']!r}" for x in its]
    blocks = [x["id"] for x in inv["items"] if x["kind"] == "block"]
    for b in blocks:
        for v in VIEWS:
            n = sum(1 for x in inv["items"] if x["kind"] == "view" and x["block"] == b and x["view"] == v)
            if n != 1:
                out.append(f"block {b}: {n} entries for view {v} (one needed)")
    return out


# ---- command line ------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Derive the unmet list from the inventory; check or --write it.")
    ap.add_argument("--results", help="the main job's results.json (its verdicts); default: the rows' "
                                      "statuses as the committed unmet list gives them")
    ap.add_argument("--write", action="store_true", help="write spec/unmet.yaml")
    ap.add_argument("--inventory", default=str(INVENTORY))
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    from . import spec as speclib
    try:
        s = speclib.load(a.spec)
        inv = load(a.inventory)
        # the committed list is read to check it, or for the rows' statuses without --results
        committed = load_unmet(a.unmet) if not (a.write and a.results) else None
        if a.results:
            try:
                verdicts = json.loads(Path(a.results).read_text())["verdicts"]
            except (OSError, ValueError, KeyError, TypeError) as e:
                raise InventoryError(f"{a.results}: verdicts: cannot read ({type(e).__name__})") from None
        else:
            verdicts = verdicts_of(s, committed)
        derived = derive(s, inv, verdicts)
    except (speclib.SpecError, InventoryError) as e:
        print(f"inventory: {e}", file=sys.stderr)
        return 2
    stale = stale_notes(s, inv, verdicts)
    for p in stale:
        print(f"inventory: stale: {p}", file=sys.stderr)
    if a.write:
        Path(a.unmet).write_text(dump_unmet(derived))
        print(format_unmet(s, derived))
        print(f"wrote {a.unmet}")
        return 1 if stale else 0
    diff = compare(committed, derived)
    for p in diff:
        print(f"inventory: {p}", file=sys.stderr)
    return 1 if diff or stale else 0


if __name__ == "__main__":
    sys.exit(main())
