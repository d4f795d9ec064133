"""Which side a worst, least or greatest value takes: the checks, and the swaps they must catch.

A check is a plain function that feeds product code unequal inputs, in both orders, and
asserts the side the spec's row (or the report's column) names: a cell 7 % down and 10 % up
and one 10 % down and 7 % up must both give 7 %. Each check says which product modules it
holds (`holds`). tests/test_sides.py runs every check on the product, then, for each
reduction it finds in the modules that take, judge or report figures (an AST scan: min/max,
greatest/least, farthest, worst_by, numpy's min/max/minimum/maximum/argmin/argmax, a sort by
a key), makes a
copy of that module with the one reduction turned to the other side (a deliberate test bug,
written to a file under the test's own folder, never into the tree), loads the copy in place
of the module, and requires one of the checks that hold that module to fail by an assertion
(or the row's own one-line verdict, BenchError), not by a crash of the copy. A reduction that
takes no worst, least or greatest of measured, judged or reported items (a worker count, a
cap on a sample count, a floor against a division by 0) stands in its check file's
EQUIVALENT, saying what it is and what its swap does.
"""
from __future__ import annotations

import ast
import importlib
import importlib.util
import sys
import types
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

CHECKS: list = []


def holds(*modules: str):
    """Register a check for the product modules (repository paths) whose reductions it holds."""
    def deco(fn):
        fn.holds = tuple(modules)
        CHECKS.append(fn)
        return fn
    return deco


def spec():
    from flow import spec as speclib
    if not hasattr(spec, "_s"):
        spec._s = speclib.load()
    return spec._s


# ---- the reductions and their swaps ----------------------------------------------------------

def figure_modules() -> list[Path]:
    """Modules that take, judge or report figures."""
    r = ROOT
    return sorted({*r.glob("blocks/*/bench.py"), *r.glob("blocks/*/figures.py"), *r.glob("blocks/*/report.py"),
                   *r.glob("blocks/*/signoff.py"), *r.glob("blocks/*/block.py"), r / "blocks/trim/parts.py",
                   *(r / "blocks/digital" / f for f in ("cosim.py", "pintime.py", "timing.py", "synth.py")),
                   r / "dacmodel/budget.py", r / "flow/gates.py", r / "flow/figures.py", r / "flow/report.py",
                   *r.glob("signoff/*.py")})


def scope() -> list[Path]:
    """Those modules and the models whose outputs are judged: where reductions are swapped."""
    return sorted({*figure_modules(), *ROOT.glob("blocks/*/model.py"), ROOT / "dacmodel/calmodel.py"})


# The other side of each: the builtins swap with each other; flow.figures' reductions with the
# copy's own names, defined in FOOTER, so a module that imports one of them but not the other
# (or calls them under another name) still runs: the swap is caught for its side, not a NameError.
NAME_SWAP = {"min": "max", "max": "min", "greatest": "_side_least", "least": "_side_greatest",
             "farthest": "_side_nearest"}
FIGURE_NAMES = ("greatest", "least", "farthest", "worst_by")
ATTR_SWAP = {"min": "max", "max": "min", "minimum": "maximum", "maximum": "minimum", "argmin": "argmax",
             "argmax": "argmin", "nanmin": "nanmax", "nanmax": "nanmin", "amin": "amax", "amax": "amin",
             "nanargmin": "nanargmax", "nanargmax": "nanargmin"}
# worst_by's side is its badness: the swap takes the item of least badness instead
NEGATE = "(lambda _f: (lambda *_a: -_f(*_a)))("

FOOTER = b'''

# ---- the test bug's other sides (tests/sides): defined last, so a copy of flow/figures.py
# imports its own, whole. _side_nearest is farthest's other side: the ratio nearest 1 in log
# terms, called as farthest is (values[, what]) or as a wrapper of it (ratio, ratio, ...).
from flow.figures import greatest as _side_greatest, least as _side_least, number as _side_number


def _side_nearest(*args, **kw):
    import math as _m
    if len(args) >= 2 and not isinstance(args[1], (str, type(None))):
        vals = list(args)
    else:
        vals = list(args[0].values()) if isinstance(args[0], dict) else list(args[0])
    vals = [_side_number(v) for v in vals]
    return sorted(vals, key=lambda v: abs(_m.log(v)) if v > 0 else _m.inf)[0]
'''


@dataclass(frozen=True)
class Site:
    path: str          # repository path
    line: int
    call: str          # the call's source text
    nth: int           # which of the identical calls in the file (0 first)
    name: str          # the function or attribute called

    @property
    def key(self) -> tuple:
        return (self.path, self.call, self.nth)

    @property
    def id(self) -> str:
        return f"{self.path}:{self.line}:{self.call.split(chr(10))[0][:60]}"


def _offset(lines_b: list[bytes], line: int, col: int) -> int:
    return sum(len(x) for x in lines_b[:line - 1]) + col


def sites(path: Path) -> list[tuple[Site, list[tuple[int, int, bytes]]]]:
    """Every reduction in one module with its swaps: (site, [(start, end, replacement)]),
    byte offsets into the file (the AST's columns are UTF-8 bytes)."""
    text = path.read_text()
    raw = text.encode()
    lines_b = raw.splitlines(keepends=True)
    out, seen = [], {}
    tree = ast.parse(text)
    # flow.figures' reductions under another name (`from flow.figures import farthest as f`)
    alias = {n: n for n in NAME_SWAP}
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and (node.module or "").endswith("figures"):
            for a in node.names:
                if a.name in FIGURE_NAMES and a.asname:
                    alias[a.asname] = a.name
    nodes = sorted((n for n in ast.walk(tree) if isinstance(n, ast.Call)),
                   key=lambda n: (n.lineno, n.col_offset))
    for n in nodes:
        f, swaps = n.func, []
        if isinstance(f, ast.Name) and alias.get(f.id) in NAME_SWAP:
            a, b = _offset(lines_b, f.lineno, f.col_offset), _offset(lines_b, f.end_lineno, f.end_col_offset)
            name = alias[f.id]
            swaps = [(a, b, NAME_SWAP[name].encode())]
        elif isinstance(f, ast.Name) and alias.get(f.id, f.id) == "worst_by" and len(n.args) >= 2:
            g = n.args[1]
            a, b = _offset(lines_b, g.lineno, g.col_offset), _offset(lines_b, g.end_lineno, g.end_col_offset)
            swaps = [(a, b, NEGATE.encode() + raw[a:b] + b")")]
            name = f.id
        elif isinstance(f, ast.Name) and f.id == "sorted" and any(k.arg == "key" for k in n.keywords):
            # a keyed sort is a least-first pick or table: the swap sorts the other way
            rev = [k for k in n.keywords if k.arg == "reverse"]
            if rev:
                g = rev[0].value
                a, b = _offset(lines_b, g.lineno, g.col_offset), _offset(lines_b, g.end_lineno, g.end_col_offset)
                swaps = [(a, b, b"not (" + raw[a:b] + b")")]
            else:
                b = _offset(lines_b, n.end_lineno, n.end_col_offset) - 1       # the closing parenthesis
                swaps = [(b, b, b", reverse=True")]
            name = "sorted"
        elif isinstance(f, ast.Attribute) and f.attr in ATTR_SWAP:
            b = _offset(lines_b, f.end_lineno, f.end_col_offset)
            swaps = [(b - len(f.attr), b, ATTR_SWAP[f.attr].encode())]
            name = f.attr
        if not swaps:
            continue
        call = ast.get_source_segment(text, n)
        k = seen[call] = seen.get(call, -1) + 1
        out.append((Site(str(path.relative_to(ROOT)), n.lineno, call, k, name), swaps))
    return out


def all_sites() -> list:
    return [s for p in scope() if p.is_file() for s in sites(p)]


def mutate(path: Path, swap: tuple[int, int, bytes]) -> str:
    raw = path.read_bytes()
    a, b, rep = swap
    head = (b"# A DELIBERATE TEST BUG (tests/test_sides.py): one reduction turned to the other side.\n"
            b"# This copy is never part of the product.\n")
    # the copy's line numbers are the product's plus the two of the header
    return (head + raw[:a] + rep + raw[b:] + FOOTER).decode()


def module_name(rel: str) -> str:
    return rel[:-3].replace("/", ".")


def load_planted(rel: str, swap, why: str, test: str, folder: Path, monkeypatch) -> types.ModuleType:
    """load_copy of the product module `rel` with text swapped (swap: (old, new), or a list of
    such pairs, each old found exactly once; None: the module unchanged), its first lines
    saying it is a deliberate test bug of `test` and what it plants (`why`)."""
    src = (ROOT / rel).read_text()
    if swap is not None:
        pairs = [swap] if isinstance(swap, tuple) else list(swap)
        assert pairs, "no swap"
        for a, b in pairs:
            assert src.count(a) == 1, a
            src = src.replace(a, b)
        src = (f"# A DELIBERATE TEST BUG ({test}): {why}.\n"
               "# This copy is never part of the product.\n" + src)
    return load_copy(rel, src, folder, monkeypatch)


def load_copy(rel: str, source: str, folder: Path, monkeypatch) -> types.ModuleType:
    """Load `source` as module `rel` in place of the product's (every loaded module that
    holds the original, or a function or class of it, is pointed at the copy); the
    monkeypatch undoes it all."""
    name = module_name(rel)
    orig = importlib.import_module(name)
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / Path(rel).name
    f.write_text(source)
    spec_ = importlib.util.spec_from_file_location(name, f, submodule_search_locations=None)
    mod = importlib.util.module_from_spec(spec_)
    mod.__package__ = orig.__package__
    monkeypatch.setitem(sys.modules, name, mod)
    spec_.loader.exec_module(mod)
    own = {id(v): k for k, v in vars(orig).items()
           if callable(v) and getattr(v, "__module__", None) == name and k in vars(mod)}
    for m in list(sys.modules.values()):
        if m is None or m is mod or not hasattr(m, "__dict__"):
            continue
        for k, v in list(vars(m).items()):
            if v is orig:
                monkeypatch.setattr(m, k, mod)
            elif id(v) in own and v is getattr(orig, own[id(v)], None):
                monkeypatch.setattr(m, k, getattr(mod, own[id(v)]))
    return mod
