"""Every worst, least or greatest value that is judged or reported takes its side: held on
unequal inputs, in both orders, and a swap of any one reduction to the other side fails.

The checks (tests/sides/*.py) feed the product's figure, report and model code inputs whose
sides differ (a cell 7 % down and 10 % up, and one 10 % down and 7 % up) and assert the side
the spec's row or the report's column names. Then each reduction in the modules that take,
judge or report figures is turned to the other side in a copy (min for max, least for
greatest, farthest for either, worst_by's badness negated, numpy's argmin for argmax ...),
the copy is loaded in place of the module, and one of the checks that hold that module must
fail by an assertion (or the row's own one-line verdict), not by a crash of the copy. A
reduction that takes no worst, least or greatest of measured, judged or reported items (a
worker count, a cap on a sample count, a floor against a division by 0) stands in its check
file's EQUIVALENT, saying what it is and what its swap does.
"""
from __future__ import annotations

import importlib
import pkgutil
import warnings

import numpy as np
import pytest

import sides
from conftest import ROOT, TBUILD

AREAS = [importlib.import_module(f"sides.{m.name}") for m in pkgutil.iter_modules(sides.__path__)]
CHECKS = list(sides.CHECKS)

# Reductions that take no worst, least or greatest of measured, judged or reported items, each
# check module's own: {(path, call, nth): what it is and what its swap does}.
EQUIVALENT = {k: why for a in AREAS for k, why in getattr(a, "EQUIVALENT", {}).items()}


def check_id(fn) -> str:
    return f"{fn.__module__.split('.')[-1]}.{fn.__name__}"


@pytest.mark.parametrize("check", CHECKS, ids=check_id)
def test_check_holds_on_the_product(check):
    check()


SITES = sides.all_sites()
JUDGED = [(s, sw) for s, sw in SITES if s.key not in EQUIVALENT]
_product_ok: dict = {}


def _run(checks) -> list[str]:
    failed = []
    for c in checks:
        try:
            # a swapped copy may divide by 0 on its way to the wrong side: the check decides
            with np.errstate(all="ignore"), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                c()
        except Exception as e:      # noqa: BLE001 - any failure of a check catches the swap
            failed.append(f"{check_id(c)}: {type(e).__name__}: {str(e).splitlines()[0][:120] if str(e) else ''}")
    return failed


@pytest.mark.parametrize("site,swaps", JUDGED, ids=[s.id for s, _ in JUDGED])
def test_every_swap_is_caught(site, swaps, monkeypatch):
    checks = [c for c in CHECKS if site.path in c.holds]
    assert checks, f"no check holds {site.path} (its reduction {site.call!r} at line {site.line})"
    if site.path not in _product_ok:
        _product_ok[site.path] = _run(checks)
    assert not _product_ok[site.path], f"checks fail on the product itself: {_product_ok[site.path]}"
    missed = []
    for j, sw in enumerate(swaps):
        folder = TBUILD / "sides" / site.path.replace("/", "_") / f"{site.line}_{j}"
        with monkeypatch.context() as mp:
            sides.load_copy(site.path, sides.mutate(ROOT / site.path, sw), folder, mp)
            failed = _run(checks)
        # caught by a check's assertion on the side, or by the product's own one-line verdict
        # that a figure cannot be computed (BenchError), not by a crash of the copy on the way
        if not [f for f in failed if ": AssertionError:" in f or ": BenchError:" in f]:
            missed.append(f"{sw[2].decode()[:60]} ({'; '.join(failed) or 'no check failed'})")
    assert not missed, (f"{site.path} line {site.line}: {site.call!r} turned to the other side "
                        f"({', '.join(missed)}) passes every check that holds the module")


@pytest.mark.parametrize("path", sorted({c for ch in CHECKS for c in ch.holds}))
def test_an_unchanged_copy_passes(path, monkeypatch):
    """The copy mechanism alone (the module loaded from a copy with the test-bug header and
    no swap) fails no check: a swap that is caught is caught for its side."""
    src = sides.mutate(ROOT / path, (0, 0, b""))
    sides.load_copy(path, src, TBUILD / "sides" / path.replace("/", "_") / "unchanged", monkeypatch)
    checks = [c for c in CHECKS if path in c.holds]
    assert not _run(checks)


def test_equivalent_list_is_current():
    keys = {s.key for s, _ in SITES}
    assert not set(EQUIVALENT) - keys, f"equivalent reductions that are gone: {sorted(set(EQUIVALENT) - keys)}"
    assert all(isinstance(w, str) and len(w) > 10 for w in EQUIVALENT.values()), "each equivalent says why"


def test_the_issue_case_is_a_site():
    """The trim path's per-cell range (the weaker side of each cell's reach) is one of the
    swapped reductions: row 3 read on the stronger side must fail a check."""
    calls = {(s.path, s.call) for s, _ in JUDGED}
    assert ("blocks/trim/bench.py", 'np.min([ratio.max() - 1.0, 1.0 - ratio.min()])') in calls


def test_the_scan_and_the_swap(tmp_path, monkeypatch):
    p = tmp_path / "m.py"
    p.write_text("import numpy as np\nfrom flow.figures import least, worst_by\n"
                 "from flow.figures import farthest as ff\n"
                 "def f(c):\n    u = \"é\"; return least([c.max() - 1.0, 1.0 - np.min(c)])\n"
                 "def g(xs):\n    return worst_by(xs, lambda x: abs(x))\n"
                 "def h(a, b):\n    return ff([a, b], 'ratio')\n")
    monkeypatch.setattr(sides, "ROOT", tmp_path)
    got = sides.sites(p)
    assert [s.name for s, _ in got] == ["least", "max", "min", "worst_by", "farthest"]
    src = sides.mutate(p, got[0][1][0])
    assert src.splitlines()[0].startswith("# A DELIBERATE TEST BUG") and "return _side_greatest([c.max()" in src
    assert "1.0 - np.max(c)" in sides.mutate(p, got[2][1][0])
    assert "worst_by(xs, (lambda _f: (lambda *_a: -_f(*_a)))(lambda x: abs(x)))" in sides.mutate(p, got[3][1][0])
    # each copy runs: the other side's names are its own, whatever the module imported
    for site, swaps in got:
        ns: dict = {}
        exec(compile(sides.mutate(p, swaps[0]), str(p), "exec"), ns)
        assert ns["f"](np.array([0.93, 1.0, 1.10])) == pytest.approx(0.10 if site.name == "least" else
                                                                      -0.07 if site.name == "max" else
                                                                      -0.10 if site.name == "min" else 0.07)
        assert ns["h"](1.2, 0.7) == (1.2 if site.name == "farthest" else 0.7)
