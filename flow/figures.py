"""What every block's benches share: a figure that cannot be computed is a one-line
reason, never a traceback (BenchError); figures per spec row and condition (Figures);
run-folder tags; reading wrdata vectors."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import ngspice


class BenchError(ValueError):
    """A figure cannot be computed from what a bench produced (one-line reason)."""


# errors a tool runner raises for a design it cannot process (never a bug of ours)
TOOL_ERRORS = (RuntimeError, OSError, ValueError)


def one_line(e: Exception) -> str:
    return " ".join(f"{type(e).__name__}: {e}".split())[:300]


def tag(corner, temp):
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}C"


def take_seed(F: "Figures", row: str, corner: str, temp: float, res: dict, want: int, what: str):
    """Row `row` (a count) at this condition from one Monte Carlo run `res`: 0 when ngspice
    reported drawing with seed `want` (flow/ngspice.seeds), 1 with the reason when it reported
    another or none (`set rndseed`, no `.option seed=N` with `.option seedinfo`: the draw is
    not repeatable), NaN with the reason when the deck left no log. Returns the seed read back."""
    ran = res.get("ran")
    if ran is None:
        if F.wants(row, corner, temp):
            F.fail(row, cond_key(corner, temp),
                   f"{what}: no ngspice log to read the seed from ({res.get('error', 'the deck did not run')})")
        return None
    got = ran.get("seed")
    why = (None if got == want else
           f"{what}: ngspice reported no seed (spec {want}): the draw is not fixed (no .option seed=N with "
           ".option seedinfo)" if got is None else f"{what}: ngspice drew with seed {got}, the spec's is {want}")
    F.count(row, corner, temp, int(got != want), why)
    return got


def vectors(run_dir: Path, fname: str, names: tuple) -> dict:
    """Vectors `names` of a wrdata file; BenchError (one line) when the file or a vector is missing."""
    path = Path(run_dir) / fname
    if not path.is_file():
        raise BenchError(f"the bench wrote no {fname}")
    try:
        v = ngspice.read_wrdata(path)
    except (ValueError, IndexError) as e:
        raise BenchError(f"{fname} is unreadable: {e}") from None
    missing = [n for n in names if n not in v]
    if missing:
        raise BenchError(f"{fname} holds no vector {', '.join(missing)}")
    return v


def prn_table(path: Path, names: tuple) -> dict:
    """Columns of a `print a b c > file` table (Index a b c, pages repeated) as arrays; vectors
    of one value are printed as `a = 1.0` lines instead, and read as arrays of one."""
    if not path.is_file():
        raise BenchError(f"the bench wrote no {path.name}")
    text = path.read_text()
    one = {m.group(1): m.group(2) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M)}
    if all(n in one for n in names):
        try:
            return {n: np.array([float(one[n])]) for n in names}
        except ValueError:
            pass
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == len(names) + 1 and parts[0].isdigit():
            try:
                rows[int(parts[0])] = [float(x) for x in parts[1:]]
            except ValueError:
                continue
    if not rows or sorted(rows) != list(range(len(rows))):
        raise BenchError(f"{path.name} holds no table of {', '.join(names)}")
    a = np.array([rows[i] for i in range(len(rows))])
    return {n: a[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------- worst values
# Python's max()/min() compare with `>`/`<`, which are False against NaN: over a list that
# holds one, they return a finite item that depends on where the NaN sits (max([nan, 1]) is
# nan, max([1, nan]) is 1). Every worst, least or greatest value a figure or a report takes
# over cells, codes, conditions or terms goes through these instead. A NaN (or a reading that
# is no number at all) is the worst of all, as in flow/gates.worst: with `what`, it raises
# BenchError naming the item (inside Figures.take: the row's one-line reason, the row not
# met); without, the result is NaN (a report prints it).

def _items(values) -> list:
    return list(values.items()) if isinstance(values, dict) else list(enumerate(values))


def number(x) -> float:
    """x as a float; NaN when it is no number at all (None, a garbled text)."""
    try:
        return float(x)
    except (TypeError, ValueError):
        return math.nan


def _extreme(values, what, sign: float):
    items = _items(values)
    if not items:
        raise BenchError(f"no {what or 'values'} to take the worst of")
    best = None
    for label, x in items:
        v = number(x)
        if math.isnan(v):
            if what:
                raise BenchError(f"{what} {label} is not a number ({x!r})")
            return math.nan
        if best is None or sign * v > sign * best:
            best = v
    return best


def greatest(values, what: str | None = None) -> float:
    """The greatest of `values` (a sequence, or a dict by label); NaN is the worst of all
    (BenchError naming it with `what`, else NaN)."""
    return _extreme(values, what, 1.0)


def least(values, what: str | None = None) -> float:
    """The least of `values` (a sequence, or a dict by label); NaN is the worst of all
    (BenchError naming it with `what`, else NaN)."""
    return _extreme(values, what, -1.0)


def worst_by(items, badness, what: str | None = None):
    """The item of greatest badness(item) (ties: the first); an item whose badness is NaN is
    the worst of all (BenchError naming it with `what`, else that item)."""
    pairs = _items(items)
    if not pairs:
        raise BenchError(f"no {what or 'values'} to take the worst of")
    pick, worst = None, None
    for label, x in pairs:
        b = number(badness(x))
        if math.isnan(b):
            if what:
                raise BenchError(f"{what} {label} is not a number ({x!r})")
            return x
        if worst is None or b > worst:
            pick, worst = x, b
    return pick


def farthest(values, what: str | None = None) -> float:
    """The ratio farthest from 1 in log terms; one of the wrong sign (or 0) before any other,
    NaN the worst of all (BenchError naming it with `what`, else NaN)."""
    def badness(x):
        v = number(x)
        return abs(math.log(v)) if v > 0 else (math.inf if v == v else math.nan)
    return number(worst_by(values, badness, what))


def finite(x, what):
    x = float(x)
    if not math.isfinite(x):
        raise BenchError(f"{what} is not a number ({x})")
    return x


def cond_key(corner, temp, view="sch"):
    return f"{corner} {temp:g}C" + ("" if view == "sch" else f" {view}")


class Figures:
    """Figures per spec row: {row: {'values': {condition: value}, 'reasons': {condition: why}}}.
    A figure that cannot be computed is NaN with its one-line reason."""

    def __init__(self, spec):
        self.rows = spec.rows
        self.figs = {r: {"values": {}, "reasons": {}} for r in spec.rows}

    def wants(self, row, corner, temp) -> bool:
        r = self.rows[row]
        return corner in r.corners and temp in r.temps

    def take(self, row, corner, temp, fn, view="sch"):
        """Record fn() for the row at this condition; an error is NaN with a reason."""
        if not self.wants(row, corner, temp):
            return None
        key = cond_key(corner, temp, view)
        try:
            v = finite(fn(), row)
        except (BenchError, ArithmeticError, ValueError) as e:   # not KeyError/TypeError: bugs raise
            self.fail(row, key, f"{type(e).__name__}: {e}" if not isinstance(e, BenchError) else str(e))
            return None
        self.figs[row]["values"][key] = v
        self.figs[row]["reasons"].pop(key, None)
        return v

    def count(self, row, corner, temp, n: int, why: str | None = None):
        """A count figure; its reason (what was counted) beside it when it is not 0."""
        v = self.take(row, corner, temp, lambda: n)
        if v and why:
            self.figs[row]["reasons"][cond_key(corner, temp)] = " ".join(why.split())[:300]
        return v

    def fail(self, row, key, why):
        self.figs[row]["values"][key] = float("nan")
        self.figs[row]["reasons"][key] = " ".join(str(why).split())[:300]
