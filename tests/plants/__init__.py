"""Planted faults: deliberate test bugs that a test applies to a copy, never a switch in the product.

The product (flow/, dacmodel/, blocks/, signoff/) takes no fault argument. A test plants a
fault in one of three ways, each on a copy in the test's own run folder:

- a patch: tests/plants/<name>.patch, a unified diff against the tree whose first lines say
  that it is a deliberate test bug and what it plants. `load` copies the files it names into
  the test's folder, applies it there with `git apply` (a hunk that does not apply fails the
  test: a fault that cannot be planted is never a pass), and loads each patched module in place
  of the product's for the test's duration (tests/sides load_copy: every loaded module that
  holds the original, or a function of it, is pointed at the copy; the monkeypatch undoes it).
  `@KEY@` in a patch's lines takes the case's value (`subs`), so one patch plants a fault of
  any size: a gap, a cell, a pair of nets.
- damage to a rendered deck: `on_decks` wraps flow.ngspice.run, the one place every bench
  hands a deck to ngspice, so that the decks a test names are damaged (lines left out, text
  replaced) before they are written; the .cir in the run folder is the damaged copy.
- damage to a rendered netlist or SDC: the functions below (`drop_lines`, `replace_lines`,
  `scale_device`, ...) edit text the product rendered, and the test writes the copy.
"""
from __future__ import annotations

import contextlib
import os
import re
import subprocess
import types
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
HEADER = "DELIBERATE TEST BUG"


class PlantError(AssertionError):
    """A fault that cannot be planted (the patch does not apply, the text is not there):
    an assertion, so the test that asked for it fails."""


# ---- patches ---------------------------------------------------------------------------------

def patch_text(name: str, **subs) -> str:
    """tests/plants/<name>.patch with each @KEY@ replaced by subs[KEY]; its first lines must
    say it is a deliberate test bug, and every placeholder must be given."""
    path = HERE / f"{name}.patch"
    if not path.is_file():
        raise PlantError(f"no planted patch {path}")
    text = path.read_text()
    head = text.split("\n--- ", 1)[0]
    if HEADER not in "\n".join(head.splitlines()[:3]):
        raise PlantError(f"{path}: its first lines must say it is a {HEADER}")
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text)))
    if left:
        raise PlantError(f"{path}: no value for {left}")
    return text


def patched_files(text: str) -> list[str]:
    """The repository paths a patch changes (its +++ b/<path> lines)."""
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.M)


def apply(name: str, folder: Path, **subs) -> Path:
    """Copies of the files patch `name` changes, under folder/tree/, with the patch applied;
    returns folder/tree. git apply runs outside any repository (its discovery stops at the
    folder), so the copy, never the tree, is changed."""
    text = patch_text(name, **subs)
    files = patched_files(text)
    if not files:
        raise PlantError(f"{name}.patch changes no file")
    tree = Path(folder) / "tree"
    for rel in files:
        dst = tree / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_bytes((ROOT / rel).read_bytes())
    (tree / f"{name}.patch").write_text(text)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.parent))
    p = subprocess.run(["git", "apply", "--verbose", f"{name}.patch"], cwd=tree, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise PlantError(f"{name}.patch does not apply: {(p.stderr or p.stdout).strip().splitlines()[-1]}")
    return tree


def load(name: str, folder: Path, monkeypatch, **subs) -> dict[str, types.ModuleType]:
    """Apply patch `name` to copies (apply) and load each patched Python module in place of
    the product's: {repository path: module}. Modules are loaded in the patch's order, so a
    patch that changes flow/layout.py before blocks/unary_cell/layout.py gives the second the
    first's copy."""
    from sides import load_copy
    import_product()
    tree = apply(name, folder, **subs)
    mods = {}
    for rel in patched_files(patch_text(name, **subs)):
        if rel.endswith(".py"):
            mods[rel] = load_copy(rel, (tree / rel).read_text(), Path(folder) / "modules" / rel.replace("/", "_"),
                                  monkeypatch)
    return mods


def import_product() -> None:
    """Import every product module before a copy takes a module's place: a module imported
    for the first time while the copy stands would bind the copy for good (`from . import
    layout`), and the patch would outlive its test. signoff/__main__ (the job's command
    line) is left out."""
    import importlib
    for top in ("flow", "dacmodel", "blocks", "signoff"):
        for f in sorted((ROOT / top).rglob("*.py")):
            rel = f.relative_to(ROOT).with_suffix("")
            if rel.name == "__main__":
                continue
            parts = rel.parts[:-1] if rel.name == "__init__" else rel.parts
            importlib.import_module(".".join(parts))


def templates(name: str, folder: Path, monkeypatch, **subs) -> Path:
    """Apply patch `name` (bench or netlist templates under blocks/) to copies and point the
    product's template loader at them first: flow.netlist.env finds the copy before the
    product's file. Returns the copy's tree."""
    from flow import netlist
    tree = apply(name, folder, **subs)
    orig = netlist.env

    def env(block: str):
        e = orig(block)
        e.loader.searchpath[:0] = [str(tree / "blocks" / block), str(tree / "blocks" / block / "benches")]
        return e
    monkeypatch.setattr(netlist, "env", env)
    return tree


# ---- damage to rendered text -------------------------------------------------------------------

def drop_lines(text: str, drop) -> str:
    """The text without the lines that contain any of `drop`; each must be found (a damage
    that does not apply would pass unseen)."""
    drop = tuple(drop)
    for s in drop:
        if s not in text:
            raise PlantError(f"planted drop: {s!r} is not in the text")
    return "\n".join(l for l in text.splitlines() if not any(s in l for s in drop)) + "\n"


def replace_lines(text: str, pairs) -> str:
    """The text with each (old, new) substring replaced; each must occur."""
    for old, new in pairs or ():
        if old not in text:
            raise PlantError(f"planted replacement: {old!r} is not in the text")
        text = text.replace(old, new)
    return text


def on_decks(monkeypatch, damage, where=None) -> list:
    """Damage the decks handed to ngspice: flow.ngspice.run(deck, run_dir, name) is wrapped so
    that damage(deck) is run instead of deck wherever where(run_dir, name) holds (None: every
    deck). Returns the list of (run_dir, name) damaged, so the test can hold that the damage
    reached a deck at all."""
    from flow import ngspice
    orig = ngspice.run
    hit = []

    def run(deck, run_dir, name="deck", *a, **kw):
        if where is None or where(Path(run_dir), name):
            deck = damage(deck)
            hit.append((Path(run_dir), name))
        return orig(deck, run_dir, name, *a, **kw)
    monkeypatch.setattr(ngspice, "run", run)
    return hit


def on_render(monkeypatch, module, fn: str, damage) -> list:
    """Damage what `module.fn` renders: the wrapped function's text result (or the text of a
    (text, ...) tuple) goes through damage(text). Returns the list of calls damaged."""
    orig = getattr(module, fn)
    hit = []

    def wrapped(*a, **kw):
        out = orig(*a, **kw)
        hit.append(fn)
        if isinstance(out, tuple):
            return (damage(out[0]),) + tuple(out[1:])
        return damage(out)
    monkeypatch.setattr(module, fn, wrapped)
    return hit


# ---- netlists ----------------------------------------------------------------------------------

def _subckt(text: str, name: str) -> tuple[int, int]:
    """(start, end) character span of .subckt name ... .ends (end after the .ends line)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S)
    if not m:
        raise PlantError(f"no .subckt {name} in the netlist")
    return m.start(), m.end()


def _param(line: str, key: str) -> float | None:
    m = re.search(rf"\b{key}=([-+\d.eE]+)", line, re.I)
    return float(m.group(1)) if m else None


def _set(line: str, key: str, value) -> str:
    v = repr(round(value, 6)) if isinstance(value, float) else str(value)
    if re.search(rf"\b{key}=", line):
        return re.sub(rf"\b{key}=[-+\d.eE]+", f"{key}={v}", line)
    return f"{line} {key}={v}"


def scale_line(line: str, w: float = 1.0, l: float = 1.0, m: int | None = None) -> str:
    """One MOSFET instance line with W and L scaled (6 decimals, as a drawn size is written)
    and, with m, a multiplier; its S/D areas scale with W and its perimeters follow W as the
    template writes them (p = 2 (w + ext) share, a = ext w share)."""
    w0, l0 = _param(line, "W"), _param(line, "L")
    if w0 is None or l0 is None:
        raise PlantError(f"no W= and L= on {line!r}")
    w1 = round(w0 * w, 6)
    out = _set(_set(line, "W", w1), "L", round(l0 * l, 6))
    if w != 1.0:
        for a, p in (("ad", "pd"), ("as", "ps")):
            av, pv = _param(line, a), _param(line, p)
            if av is None or pv is None:
                continue
            share = (pv - 2 * av / w0) / (2 * w0)
            out = _set(_set(out, a, round(av * w1 / w0, 6)), p, round(pv + 2 * share * (w1 - w0), 6))
    if m is not None and m != 1:
        out = _set(out, "m", int(m))
    return out


def clone_cell(text: str, top: str, inst: str, cell: str, edit, suffix: str = "_planted") -> str:
    """The netlist with instance `inst` of subckt `top` pointed at a copy of subckt `cell`
    (named cell + suffix, written after the original) whose lines went through edit(line):
    one cell of a row damaged while the others stay the design."""
    a, b = _subckt(text, cell)
    body = text[a:b]
    new = cell + suffix
    lines = body.splitlines()
    lines[0] = re.sub(rf"^\.subckt\s+{re.escape(cell)}\b", f".subckt {new}", lines[0])
    lines[-1] = re.sub(rf"^\.ends\s+{re.escape(cell)}\b", f".ends {new}", lines[-1])
    copy = "\n".join([lines[0]] + [edit(l) for l in lines[1:-1]] + [lines[-1]]) + "\n"
    if copy.splitlines()[1:-1] == body.splitlines()[1:-1]:
        raise PlantError(f"the damage changed no line of {cell}")
    text = text[:b] + copy + text[b:]
    ta, tb = _subckt(text, top)
    tbody = text[ta:tb]
    pat = re.compile(rf"^({re.escape(inst)}\s.*\s){re.escape(cell)}(\s*)$", re.M)
    if len(pat.findall(tbody)) != 1:
        raise PlantError(f"no single instance {inst} of {cell} in {top}")
    return text[:ta] + pat.sub(rf"\g<1>{new}\g<2>", tbody) + text[tb:]


def scale_devices(devices, w: float = 1.0, l: float = 1.0, m: int | None = None):
    """An edit for clone_cell: the instance lines whose name matches `devices` (a regex on
    the instance name, e.g. r'XU\\d+' for every unit, 'XC' for the cascode) scaled."""
    pat = re.compile(rf"^(?:{devices})\s")
    return lambda line: scale_line(line, w, l, m) if pat.match(line) else line


# ---- models a comparison takes -------------------------------------------------------------

# blocks/trim/parts.figures compares the benches with these module functions: a test that
# plants a wrong model (or feeds a check unequal model values) replaces them for its duration
TRIM_MODELS = {"taps": "tap_model", "sigma": "tap_sigma_model", "budget": "budget_tap_sigma", "ron": "ron_model"}


@contextlib.contextmanager
def trim_models(parts, models: dict | None):
    """blocks/trim/parts (or a loaded copy of it) with its models replaced while the block
    runs: 'taps', 'sigma', 'budget' (arrays the model returns instead) and 'ron' (a callable
    like ron_model). Unknown keys fail."""
    models = dict(models or {})
    bad = sorted(set(models) - set(TRIM_MODELS))
    if bad:
        raise PlantError(f"trim_models: no model {bad} ({sorted(TRIM_MODELS)})")
    with pytest.MonkeyPatch.context() as mp:
        for k, v in models.items():
            mp.setattr(parts, TRIM_MODELS[k], v if k == "ron" else (lambda *a, _v=v, **kw: _v))
        yield parts


DAMAGE_KEYS = {"cell", "device", "w", "l", "m"}


def cell_damage(entry: dict, n: int, top: str, cell: str, inst: str = "X{k}"):
    """text -> text: a case's damage entry {cell: index or list, device: regex on the instance
    name, w, l (factors, default 1), m} on a rendered netlist whose subckt `top` holds n
    instances (named inst.format(k=k)) of subckt `cell`: each listed cell is pointed at its own
    copy (clone_cell, suffix _planted<k>) with those devices scaled (scale_devices). An
    unknown key, a cell not in 0..n-1 or a device not in the cell is refused (PlantError)."""
    unknown = set(entry) - DAMAGE_KEYS
    if unknown or "cell" not in entry or "device" not in entry:
        raise PlantError(f"damage {entry}: keys are {sorted(DAMAGE_KEYS)} (cell and device required)")
    cells = entry["cell"] if isinstance(entry["cell"], list) else [entry["cell"]]
    for k in cells:
        if not isinstance(k, int) or isinstance(k, bool) or k not in range(n):
            raise PlantError(f"damage {entry}: cell {k!r} not in 0..{n - 1}")
    edit = scale_devices(entry["device"], float(entry.get("w", 1.0)), float(entry.get("l", 1.0)), entry.get("m"))

    def apply(text: str) -> str:
        out = text
        for k in cells:
            out = clone_cell(out, top, inst.format(k=k), cell, edit, suffix=f"_planted{k}")
        return out
    return apply


def short_taps(deck: str, a: str, b: str) -> str:
    """Damage to a rendered deck: a 0 V source between ladder nets a and b, written after the
    dactrim_ladder instance whose ports hold both (two taps shorted)."""
    lad = [m for m in re.finditer(r"^X\S*\s.*\sdactrim_ladder[ \t]*$", deck, re.M)
           if {a, b} <= set(m.group(0).split()[1:-1])]
    if len(lad) != 1:
        raise PlantError(f"no single dactrim_ladder instance on {a} and {b} in the deck")
    end = lad[0].end()
    return deck[:end] + f"\nVPLANT_SHORT {a} {b} 0" + deck[end:]
