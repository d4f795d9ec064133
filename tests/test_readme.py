"""READMEs quote only what the main job measured: each README's generated section is what
signoff/readme.py renders from the session's main-job results, and the figures kept in
prose are held to those results (tests/cases/readme_figures.yaml). A figure moved by 2 %
fails either; a bad results file is one line and exit 2, with no README touched."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT
from signoff import readme

FIGURES = CASES / "readme_figures.yaml"


def _flat(text: str) -> str:
    return re.sub(r"\s+", " ", text)


def cond(key: str) -> str:
    """'ss 85C' (a results key) -> 'ss 85 C' (as the READMEs print it)."""
    return re.sub(r"(-?\d+)C\b", r"\1 C", key)


def key(printed: str) -> str:
    return re.sub(r"(-?\d+) C\b", r"\1C", printed)


def entries() -> list[dict]:
    """The cases with `each` expanded, <k> replaced."""
    out = []
    for e in yaml.safe_load(FIGURES.read_text())["figures"]:
        for k in e.get("each", [None]):
            sub = (lambda s: s) if k is None else (lambda s, k=k: s.replace("<k>", str(k)))
            out.append({"file": e["file"], "text": sub(e["text"]), "report": sub(e["report"]) if e.get("report") else None,
                        "values": [sub(v) for v in e["values"]]})
    return out


def held(printed: str, value, bound: bool = False) -> bool:
    """One printed figure against its value: a string equal, a bound not passed, a number
    within 1 % or its printed precision."""
    if isinstance(value, str):
        return " ".join(printed.split()) == " ".join(value.split())
    if bound:
        return value == value and value <= float(printed) + readme.REL * abs(float(printed))
    return readme.close(printed, value)


def prose_problems(res: dict, report: str, texts: dict, cases: list[dict]) -> list[str]:
    """Every prose figure of `cases` in `texts` {file: README text} against results `res` and
    the report's text; one line per figure that does not hold."""
    F = {rid: f.get("values") or {} for rid, f in res["figures"].items()}
    V = {v["id"]: v["value"] for v in res["verdicts"]}
    W = {v["id"]: v["where"] for v in res["verdicts"]}
    ns = {"R": res, "U": res["blocks"]["unary_cell"]["details"], "T": res["blocks"]["trim"]["details"],
          "F": F, "V": V, "W": W, "cond": cond, "key": key}
    safe = {"__builtins__": {}, "min": min, "max": max, "abs": abs, "len": len, "sum": sum, "zip": zip,
            "float": float}
    rep = _flat(report)
    out = []
    for c in cases:
        where = f"{c['file']}: /{c['text'][:50]}/"
        found = re.findall(c["text"], _flat(texts[c["file"]]))
        if len(found) != 1:
            out.append(f"{where}: {len(found)} matches in the README (one expected)")
            continue
        printed = found[0] if isinstance(found[0], tuple) else (found[0],)
        P = ()
        if c["report"]:
            got = re.findall(c["report"], rep)
            if len(got) != 1:
                out.append(f"{where}: {len(got)} matches of /{c['report'][:40]}/ in the report (one expected)")
                continue
            P = got[0] if isinstance(got[0], tuple) else (got[0],)
        if len(printed) != len(c["values"]):
            out.append(f"{where}: {len(printed)} figures, {len(c['values'])} values")
            continue
        for p, expr in zip(printed, c["values"]):
            bound = expr.startswith("<=")
            try:
                v = eval(expr.lstrip("<= "), dict(safe, **ns, P=P))   # globals: generators see them
            except (KeyError, IndexError, TypeError, ValueError, ZeroDivisionError) as e:
                out.append(f"{where}: {expr}: {type(e).__name__}: {e}")
                continue
            if not held(p, v, bound):
                out.append(f"{where}: prints {p}, the results say {'at most ' if bound else ''}{v!r} ({expr})")
    return out


# ---- (a) each README's generated section is the main job's --------------------------------

@pytest.fixture(scope="module")
def results(signoff):
    return json.loads((Path(signoff["report"]).parent / "results.json").read_text())


def test_sections_are_the_main_jobs(spec, results):
    bodies = readme.render_all(spec, results)
    assert set(bodies) == {ROOT / "README.md"} | {ROOT / "blocks" / b / "README.md" for b in spec.raw["signoff"]["blocks"]}
    for path, body in bodies.items():
        diffs = readme.compare(body, readme.section(path.read_text(), path))
        assert not diffs, f"{path.relative_to(ROOT)} (run make signoff, then make readme): " + "; ".join(diffs)


# ---- (b) the comparison: a moved figure fails, another machine's rounding passes -----------

def _fake_results(spec) -> dict:
    """A full job's results with a distinct 4-digit value on every row (no job run)."""
    ver = [{"id": r.id, "kind": r.kind, "status": "met", "limit": r.limit_text(), "value": 0.1234 * (i + 1),
            "where": "ss 85C", "unit": r.unit, "reason": None} for i, r in enumerate(spec.rows.values())]
    return {"commit": "0123456789ab", "verdicts": ver, "figures": {}, "conditions": None,
            "blocks": {b: {"error": None} for b in spec.raw["signoff"]["blocks"]}}


def _moved(text: str, nth: int, factor: float) -> str:
    m = list(readme.NUM.finditer(text))[nth]
    return text[:m.start()] + f"{float(m.group()) * factor:.4g}" + text[m.end():]


def test_every_figure_moved_2pct_fails(spec):
    """Each number of each rendered section, alone moved by 2 % (where its printed digits can
    show 2 %), fails the comparison; moved by 0.5 % it passes (another machine's rounding)."""
    res = _fake_results(spec)
    tried = 0
    for body in readme.render_all(spec, res).values():
        body = readme.COMMIT.sub("commit `*`", body)        # the stamp is not a figure
        assert readme.compare(body, body) == []
        for i, m in enumerate(readme.NUM.finditer(body)):
            x = float(m.group())
            if x == 0 or readme.ulp(m.group()) >= 0.02 * abs(x):
                continue
            assert readme.compare(body, _moved(body, i, 1.02)), m.group()
            assert readme.compare(body, _moved(body, i, 0.98)), m.group()
            assert readme.compare(body, _moved(body, i, 1.005)) == [], m.group()
            tried += 1
    assert tried > 100


def test_comparison_reads_words_counts_and_the_stamp():
    row = "| lvs | spine | 0 | <= 0 count | tt 27C layout | met |"
    head = "This block's rows (benches layout) from the main job (`make signoff`) at commit `4f917b3b713a`;\n"
    body = head + row
    assert readme.compare(body, body.replace("4f917b3b713a", "0fedcba98765+dirty")) == []    # stamp not compared
    assert readme.compare(body, body.replace("| 0 |", "| 1 |"))                               # a count is exact
    assert readme.compare(body, body.replace("met |", "MISS |"))
    assert readme.compare(body, body.replace("tt 27C", "ss 27C"))
    assert readme.compare(body, body.replace("27C", "85C"))
    assert readme.compare(body, head)                                                         # a row gone
    assert readme.compare("| x | 0.9856 |", "| x | 1.005 |")                                  # +2 %: fails
    assert readme.compare("| x | 0.9856 |", "| x | 0.9905 |") == []                           # +0.5 %: passes
    assert readme.compare("| x | 1.082e-11 |", "| x | 1.104e-11 |")
    assert readme.compare("| x | 0.98 |", "| x | 0.99 |") == []                               # printed precision


def test_sections_are_rewritten_in_place_and_only_there(spec, tmp_path):
    res = _fake_results(spec)
    (tmp_path / "res.json").write_text(json.dumps(res))
    root = _copy_readmes(spec, tmp_path)
    before = {p: p.read_text() for p in root.rglob("README.md")}
    assert readme.main(["--results", str(tmp_path / "res.json"), "--root", str(root)]) == 0
    for p, old in before.items():
        new = p.read_text()
        a, b = readme._span(old, p)
        assert new.startswith(old[:a]) and new.endswith(old[b:]), p          # prose untouched
        assert "0123456789ab" in readme.section(new, p)
    assert readme.main(["--results", str(tmp_path / "res.json"), "--root", str(root), "--check"]) == 0
    res["verdicts"][2]["value"] *= 1.02
    (tmp_path / "res.json").write_text(json.dumps(res))
    assert readme.main(["--results", str(tmp_path / "res.json"), "--root", str(root), "--check"]) == 1


# ---- (c) the figures kept in prose ---------------------------------------------------------

def _texts() -> dict:
    return {c["file"]: (ROOT / c["file"]).read_text() for c in entries()}


def test_prose_figures_hold_to_the_results(signoff, results):
    problems = prose_problems(results, Path(signoff["report"]).read_text(), _texts(), entries())
    assert not problems, "\n".join(problems)


def test_prose_figure_moved_2pct_fails():
    """The issue-15 drift and a 2 % move fail; the figure as measured passes."""
    res = {"figures": {}, "verdicts": [], "blocks": {"unary_cell": {"details": {"trim": {"tt 27C": {"cells": [
        {"down": 0.08820, "up": 0.10148}]}}}}, "trim": {"details": {}}}}
    case = [{"file": "u", "text": r"from (-\d+\.\d+) % to \+(\d+\.\d+) % of its nominal", "report": None,
             "values": ["-100 * max(c['down'] for c in U['trim']['tt 27C']['cells'])",
                        "100 * max(c['up'] for c in U['trim']['tt 27C']['cells'])"]}]

    def check(text):
        return prose_problems(res, "", {"u": text}, case)
    assert check("takes a cell from -8.8 % to +10.15 % of its\n  nominal") == []
    assert check("takes a cell from -9.1 % to +10.2 % of its nominal")              # the drift issue 15 found
    assert check("takes a cell from -8.8 % to +10.35 % of its nominal")             # +2 %
    assert check("takes a cell from -8.98 % to +10.15 % of its nominal")            # -2 %
    assert check("the window takes a cell somewhere")                               # the sentence gone
    assert held("0.1", 0.0915, bound=True) and not held("0.1", 0.103, bound=True)
    assert held("ss 85 C", cond("ss 85C")) and not held("ss 85 C", cond("ff 85C"))


def test_prose_cases_name_readmes_and_parse(spec):
    files = {"README.md"} | {f"blocks/{b}/README.md" for b in spec.raw["signoff"]["blocks"]}
    for c in entries():
        assert c["file"] in files, c["file"]
        assert re.compile(c["text"]).groups == len(c["values"]), c["text"]
        if c["report"]:
            re.compile(c["report"])


# ---- (d) bad input: one line, exit 2, no README touched ------------------------------------

def _copy_readmes(spec, tmp_path) -> Path:
    root = tmp_path / "repo"
    for rel in ["README.md"] + [f"blocks/{b}/README.md" for b in spec.raw["signoff"]["blocks"]]:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    return root


@pytest.mark.parametrize("content", [None, "", "{not json", "[1, 2]", '{"commit": "x", "blocks": {}}',
                                     '{"commit": "x", "blocks": {}, "verdicts": [{"id": "inl"}]}',
                                     '{"commit": "x", "blocks": {}, "verdicts": [], "conditions": [["tt", 27]]}'],
                         ids=["missing", "empty", "not-json", "not-object", "no-verdicts", "bad-verdict", "short-form"])
def test_bad_results_are_one_line_and_touch_nothing(spec, tmp_path, capsys, content):
    root = _copy_readmes(spec, tmp_path)
    before = {p: p.read_bytes() for p in root.rglob("README.md")}
    path = tmp_path / "results.json"
    if content is not None:
        path.write_text(content)
    assert readme.main(["--results", str(path), "--root", str(root)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("readme: ") and str(path) in err and "\n" not in err, err
    assert {p: p.read_bytes() for p in root.rglob("README.md")} == before


def test_readme_without_markers_is_one_line_and_touches_nothing(spec, tmp_path, capsys):
    root = _copy_readmes(spec, tmp_path)
    (tmp_path / "res.json").write_text(json.dumps(_fake_results(spec)))
    trim = root / "blocks" / "trim" / "README.md"
    trim.write_text(trim.read_text().replace(readme.END, ""))
    before = {p: p.read_bytes() for p in root.rglob("README.md")}
    assert readme.main(["--results", str(tmp_path / "res.json"), "--root", str(root)]) == 2
    err = capsys.readouterr().err.strip()
    assert str(trim) in err and "\n" not in err, err
    assert {p: p.read_bytes() for p in root.rglob("README.md")} == before
