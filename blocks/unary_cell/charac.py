"""Unit-size characterisation for M1 (issue 6): one nfet_01v8 unit at I_LSB, every size of
spec `characterisation`, written as four small tables in blocks/unary_cell/char/.

    python3 -m blocks.unary_cell.charac [--out build/char] [--jobs N] [--tables DIR]

Working point: a high-gain loop (bench-only VCVS) sets the gate so that a unit sinks
exactly I_LSB with its drain at `characterisation.vd`; a copy of the unit with that gate
and its drain exactly at VD is measured (VGS, gm/Id, its current as a check) and its body
swept for the trim curve. The Monte Carlo deck shares one such reference among `count`
units, each with its own mismatch draw. The body-current deck holds one whole cell of units
with the drawn S/D geometry (flow.netlist.unit_junctions).

Decks: unit_char and unit_leak one per corner (every size in one deck), unit_mc one per
size and corner (a seed's draws follow the instance order, so a one-size re-run reproduces
its rows exactly). A failing deck costs only its own rows: its one-line reason is printed,
the other rows are written, and the job exits 1. Bad input (spec, kit) exits 2.
"""
from __future__ import annotations

import argparse
import datetime as dt
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from flow import BUILD, ROOT, kit, netlist, ngspice, report, spec as speclib
from dacmodel.calmodel import parse_table as read_table   # one reader for the tables

from flow.figures import BenchError, vectors

from .bench import ZERO_SPREAD

TABLES = Path(__file__).resolve().parent / "char"
MC_TEMP = 27.0        # the Monte Carlo rows of the spec sit at 27 C
LOOP_GAIN = 1e5       # VCVS gain of the bias loop: the drain sits < 10 uV off VD
DIGITS = 4            # W, L, Vb are written to 0.1 nm / 0.1 mV

COLUMNS = {
    "unit": ("w", "l", "corner", "temp", "vgs", "gm_id", "id_vd", "sens"),
    "sigma": ("w", "l", "corner", "temp", "count", "seed", "sigma_rel", "mean_a"),
    "trim": ("w", "l", "corner", "temp", "vb", "ratio"),
    "leak": ("w", "l", "corner", "temp", "vb", "i_body"),
}
UNITS = {
    "unit": "w, l um; corner lib section; temp C; vgs V (gate for I_LSB at VD); gm_id 1/V; "
            "id_vd A (measured unit's drain current at VD: = I_LSB when the loop held); sens 1/V "
            "d ln I / d Vb at Vb = 0 (a 3-point DC analysis at +-10 mV of its own, not the trim sweep)",
    "sigma": "w, l um; corner (mismatch section); temp C; count units; seed; sigma_rel std/mean "
             "(ddof=1) of the unit current; mean_a A",
    "trim": "w, l um; corner; temp C; vb V (body - source); ratio I(vb)/I(0), gate held at the "
            "vb = 0 VGS, drain at VD",
    "leak": "w, l um; corner; temp C; vb V; i_body A: junction current of one cell of units "
            "(drawn S/D), body into source and drain",
}
FORMATS = {"w": "{:.4g}", "l": "{:.4g}", "corner": "{}", "temp": "{:g}", "vgs": "{:.7f}",
           "gm_id": "{:.5f}", "sens": "{:.5f}", "id_vd": "{:.6e}", "count": "{:d}", "seed": "{:d}",
           "sigma_rel": "{:.6f}", "mean_a": "{:.6e}", "vb": "{:.4f}", "ratio": "{:.6f}",
           "i_body": "{:.5e}"}


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


def sweep(node: dict) -> dict:
    """A spec sweep (vmin, vmax, points) as ngspice's start/stop/step and the expected grid."""
    lo, hi, n = float(node["vmin"]), float(node["vmax"]), int(node["points"])
    return {"vmin": lo, "vmax": hi, "step": (hi - lo) / (n - 1), "grid": np.linspace(lo, hi, n)}


def _grid(v: np.ndarray, want: np.ndarray, what: str) -> None:
    if v.shape != want.shape or not np.allclose(v, want, atol=1e-9):
        raise BenchError(f"{what}: ngspice swept {v.size} points, the spec asks for {want.size}")


def plan(spec, out_dir: Path, sizes=None, corners=None, temps=None, mc_count=None) -> list[dict]:
    """The decks of a run: [{'kind', 'corner', 'sizes', 'deck', 'dir', ...}]. Bad input raises
    SpecError / KitMissing (one line)."""
    ch = spec.char
    sizes = [(float(w), float(l)) for w, l in (sizes or spec.char_sizes())]
    corners = list(corners or ch["corners"])
    temps = [float(t) for t in (temps if temps is not None else ch["temps"])]
    for c in corners:
        spec.lib(c), spec.lib(c, mc=True)           # unknown corner: SpecError
    for w, l in sizes:
        if min(w, l) < 0.42:
            raise speclib.SpecError(f"{spec.path}: characterisation.sizes: W={w:g} L={l:g} below 0.42 um")
    lib = str(kit.spice_lib())
    kit.tool("ngspice")
    tpl = netlist.env("unary_cell")
    i_lsb, vd = spec.const("i_lsb"), float(ch["vd"]["value"])
    count = int(spec.design["unit"]["count"])
    tv, lv = sweep(ch["trim_vb"]), sweep(ch["leak_vb"])
    out, out_dir = [], Path(out_dir)
    common = {"lib": lib, "i_lsb": i_lsb, "vd": vd, "gain": LOOP_GAIN}
    for c in corners:
        size_list = [{"w": w, "l": l} for w, l in sizes]
        b = dict(common, corner=c, section=spec.lib(c), sizes=size_list, temps=[f"{t:g}" for t in temps],
                 vb=tv)
        out.append({"kind": "char", "corner": c, "sizes": sizes, "temps": temps, "grid": tv["grid"],
                    "deck": tpl.get_template("unit_char.cir.j2").render(b=b), "dir": out_dir / f"char_{c}"})
        lt = float(ch["leak_temp"])
        rows = int(spec.design["unit"]["rows"])
        leak_sizes = [dict(s, junctions=netlist.unit_junctions(s["w"], count, rows)) for s in size_list]
        b = dict(common, corner=c, section=spec.lib(c), sizes=leak_sizes, count=count, temp=f"{lt:g}", vb=lv)
        out.append({"kind": "leak", "corner": c, "sizes": sizes, "temp": lt, "grid": lv["grid"],
                    "deck": tpl.get_template("unit_leak.cir.j2").render(b=b), "dir": out_dir / f"leak_{c}"})
    n = int(mc_count or ch["mc"]["count"])
    for c in corners:
        for w, l in sizes:
            b = dict(common, corner=c, section=spec.lib(c, mc=True), w=w, l=l, count=n,
                     seed=int(ch["mc"]["seed"]), temp=f"{MC_TEMP:g}", ref_mult=count, i_ref=count * i_lsb)
            out.append({"kind": "mc", "corner": c, "sizes": [(w, l)], "count": n, "seed": b["seed"],
                        "deck": tpl.get_template("unit_mc.cir.j2").render(b=b),
                        "dir": out_dir / f"mc_{c}_w{_tag(w)}_l{_tag(l)}"})
    return out


def _read(job: dict, d: Path, i_lsb: float) -> dict:
    """Rows of one finished deck (BenchError with one line when something is missing)."""
    rows = {k: [] for k in COLUMNS}
    c = job["corner"]
    if job["kind"] == "char":
        for t in job["temps"]:
            names = tuple(f"{p}{k}" for k in range(len(job["sizes"])) for p in ("vg", "gmid", "id"))
            op = vectors(d, f"op_{t:g}.txt", names)
            op.update(vectors(d, f"sens_{t:g}.txt", tuple(f"sens{k}" for k in range(len(job["sizes"])))))
            tr = vectors(d, f"trim_{t:g}.txt", ("v-sweep",) + tuple(f"i{k}" for k in range(len(job["sizes"]))))
            _grid(tr["v-sweep"], job["grid"], f"trim sweep at {t:g} C")
            for k, (w, l) in enumerate(job["sizes"]):
                i0 = float(op[f"id{k}"][0])
                if not abs(i0 / i_lsb - 1.0) < 1e-3:     # the loop did not hold the unit at I_LSB
                    raise BenchError(f"W={w:g} L={l:g} {t:g} C: unit carries {i0:.4g} A at VD, not I_LSB")
                rows["unit"].append({"w": w, "l": l, "corner": c, "temp": t, "vgs": float(op[f"vg{k}"][0]),
                                     "gm_id": float(op[f"gmid{k}"][0]), "id_vd": i0,
                                     "sens": float(op[f"sens{k}"][0])})
                for vb, i in zip(job["grid"], tr[f"i{k}"]):
                    rows["trim"].append({"w": w, "l": l, "corner": c, "temp": t, "vb": float(vb),
                                         "ratio": float(i) / i0})
    elif job["kind"] == "leak":
        v = vectors(d, "leak.txt", ("v-sweep",) + tuple(f"ib{k}" for k in range(len(job["sizes"]))))
        _grid(v["v-sweep"], job["grid"], "body-current sweep")
        for k, (w, l) in enumerate(job["sizes"]):
            for vb, ib in zip(job["grid"], v[f"ib{k}"]):
                rows["leak"].append({"w": w, "l": l, "corner": c, "temp": job["temp"], "vb": float(vb),
                                     "i_body": float(ib)})
    else:
        v = vectors(d, "mc.txt", tuple(f"c{k}" for k in range(job["count"])))
        i = np.array([v[f"c{k}"][0] for k in range(job["count"])])
        if not np.all(np.isfinite(i)) or np.any(i <= 0):
            raise BenchError("a unit sinks no current")
        s = float(np.std(i, ddof=1) / np.mean(i))
        if not s > ZERO_SPREAD:
            raise BenchError(f"spread {s:.3g}: no mismatch was drawn")
        w, l = job["sizes"][0]
        rows["sigma"].append({"w": w, "l": l, "corner": c, "temp": MC_TEMP, "count": job["count"],
                              "seed": job["seed"], "sigma_rel": s, "mean_a": float(np.mean(i))})
    return rows


def run(spec, out_dir, workers, sizes=None, corners=None, temps=None, mc_count=None) -> dict:
    """Run the characterisation decks (at most `workers` ngspice processes at once).
    Returns {'unit', 'sigma', 'trim', 'leak': [row dicts], 'errors': [one line each],
    'decks': count}. Defaults: every size, corner and temperature of spec.characterisation."""
    jobs = plan(spec, out_dir, sizes, corners, temps, mc_count)
    for j in jobs:      # a stale wrdata file must never stand in for a deck that failed
        shutil.rmtree(j["dir"], ignore_errors=True)
    res = ngspice.run_many([(j["deck"], j["dir"], f"unit_{j['kind']}") for j in jobs], workers)
    out = {k: [] for k in COLUMNS}
    out.update(errors=[], decks=len(jobs))
    for j, r in zip(jobs, res):
        try:
            if "error" in r:
                raise BenchError(r["error"])
            rows = _read(j, r["dir"], spec.const("i_lsb"))
        except BenchError as e:
            out["errors"].append(f"{j['dir'].name}: {' '.join(str(e).split())}")
            continue
        for k in COLUMNS:
            out[k] += rows[k]
    order = {c: i for i, c in enumerate(spec.corners)}      # corners in spec order
    for k in COLUMNS:
        out[k].sort(key=lambda r: (r["w"], r["l"], order[r["corner"]], r["temp"], r.get("vb", 0.0)))
    return out


# ------------------------------------------------------------------ tables
def write_tables(res: dict, tables: Path, spec_path: Path) -> list[Path]:
    tables = Path(tables)
    tables.mkdir(parents=True, exist_ok=True)
    try:
        src = Path(spec_path).resolve().relative_to(ROOT)
    except ValueError:
        src = Path(spec_path)
    stamp = dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%dT%H:%MZ")
    sha = report.commit()   # once, before the first table makes the tree dirty
    paths = []
    for name, cols in COLUMNS.items():
        p = tables / f"{name}.csv"
        lines = [f"# generated by make char from {src} at commit {sha} on {stamp}; do not edit",
                 f"# units: {UNITS[name]}", ",".join(cols)]
        lines += [",".join(FORMATS[c].format(r[c]) for c in cols) for r in res[name]]
        p.write_text("\n".join(lines) + "\n")
        paths.append(p)
    return paths


def read_tables(tables: Path = TABLES) -> dict:
    return {k: read_table(Path(tables) / f"{k}.csv") for k in COLUMNS}


# ------------------------------------------------------------------ sanity gates
def _groups(rows, keys):
    out = {}
    for r in rows:
        out.setdefault(tuple(r[k] for k in keys), []).append(r)
    return out


def check_sigma(rows) -> list[str]:
    """Pelgrom: sigma_rel falls strictly with unit area, per corner and temperature."""
    bad = []
    for (c, t), g in _groups(rows, ("corner", "temp")).items():
        g = sorted(g, key=lambda r: r["w"] * r["l"])
        for a, b in zip(g, g[1:]):
            if not b["sigma_rel"] < a["sigma_rel"]:
                bad.append(f"sigma {c} {t:g}C: W={b['w']:g} L={b['l']:g} ({b['sigma_rel']:.4g}) "
                           f"not below W={a['w']:g} L={a['l']:g} ({a['sigma_rel']:.4g})")
    return bad


def check_trim(rows) -> list[str]:
    """Body sense: forward body bias raises the current (ratio > 1 for vb > 0, < 1 for vb < 0)."""
    bad = []
    for r in rows:
        if (r["vb"] > 0 and not r["ratio"] > 1.0) or (r["vb"] < 0 and not r["ratio"] < 1.0):
            bad.append(f"trim W={r['w']:g} L={r['l']:g} {r['corner']} {r['temp']:g}C: "
                       f"ratio {r['ratio']:.6g} at vb {r['vb']:+.3f} V has the wrong body sense")
    return bad


def check_leak(rows) -> list[str]:
    """Forward junction current rises strictly with body bias."""
    bad = []
    for (w, l, c, t), g in _groups(rows, ("w", "l", "corner", "temp")).items():
        g = sorted(g, key=lambda r: r["vb"])
        for a, b in zip(g, g[1:]):
            if not b["i_body"] > a["i_body"]:
                bad.append(f"leak W={w:g} L={l:g} {c} {t:g}C: {b['i_body']:.4g} A at {b['vb']:+.3f} V "
                           f"not above {a['i_body']:.4g} A at {a['vb']:+.3f} V")
    return bad


def sanity(res: dict) -> list[str]:
    return check_sigma(res["sigma"]) + check_trim(res["trim"]) + check_leak(res["leak"])


# ------------------------------------------------------------------ summary
def _at(rows, **kw):
    hit = [r for r in rows if all(abs(r[k] - v) < 1e-6 if isinstance(v, float) else r[k] == v
                                  for k, v in kw.items())]
    return hit[0] if hit else None


def summary(res: dict, spec, corner="tt", temp=27.0) -> str:
    """Per-size figures at one corner and temperature (the runner prints this)."""
    lt = float(spec.char["leak_temp"])
    head = (f"| W=L um | sigma_rel % | gm/Id 1/V | VGS V | I(+0.1)/I0 | I(-0.1)/I0 | "
            f"leak +0.2 / +0.3 / +0.4 V, {lt:g} C (A) |")
    lines = [f"unit characterisation at {corner} {temp:g} C", head, "|" + " --- |" * 7]
    for w, l in sorted({(r["w"], r["l"]) for r in res["unit"] + res["sigma"] + res["leak"]}):
        u = _at(res["unit"], w=w, l=l, corner=corner, temp=temp)
        s = _at(res["sigma"], w=w, l=l, corner=corner)
        tp = _at(res["trim"], w=w, l=l, corner=corner, temp=temp, vb=0.1)
        tn = _at(res["trim"], w=w, l=l, corner=corner, temp=temp, vb=-0.1)
        lk = [_at(res["leak"], w=w, l=l, corner=corner, vb=v) for v in (0.2, 0.3, 0.4)]
        f = lambda r, k, fmt: fmt.format(r[k]) if r else "-"      # noqa: E731
        lines.append(f"| {w:g}{'' if w == l else f' x {l:g}'} | {f(s, 'sigma_rel', '{:.3%}')[:-1]} | "
                     f"{f(u, 'gm_id', '{:.2f}')} | {f(u, 'vgs', '{:.4f}')} | {f(tp, 'ratio', '{:.4f}')} | "
                     f"{f(tn, 'ratio', '{:.4f}')} | {' / '.join(f(r, 'i_body', '{:.3g}') for r in lk)} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "char"), help="run folders, one per deck")
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 2))
    ap.add_argument("--tables", default=str(TABLES), help="where the four CSV tables go")
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        spec = speclib.load(a.spec)
        res = run(spec, Path(a.out), a.jobs)
    except (speclib.SpecError, kit.KitMissing) as e:
        print(f"char: {e}", file=sys.stderr)
        return 2
    paths = write_tables(res, Path(a.tables), spec.path)
    bad = sanity(res)
    print(summary(res, spec))
    for p in paths:
        print(f"wrote {p}")
    for e in res["errors"]:
        print(f"char: deck failed: {e}", file=sys.stderr)
    for b in bad:
        print(f"char: sanity: {b}", file=sys.stderr)
    ru_self = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    ru_kids = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"char: {res['decks']} decks on {a.jobs} workers in {time.monotonic() - t0:.1f} s wall; "
          f"peak resident memory: runner {ru_self:.0f} MB, largest ngspice process {ru_kids:.0f} MB")
    return 1 if res["errors"] or bad else 0


if __name__ == "__main__":
    sys.exit(main())
