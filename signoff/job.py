"""The main job: every block the spec lists, walked through one interface, one report.

    python3 -m signoff [--out build/signoff] [--jobs N] [--spec FILE]

The spec's `signoff.blocks` names the blocks in order; each is blocks/<name>/block.py
(flow/blockapi.py says what it declares and returns). A block gets its own run folder
(out/<name>) and the inputs it declared from the blocks before it; a light block marked
BESIDE runs in a thread beside the ones after it. Then every figure is held against the
spec, and a report and a datasheet, stamped with the commit, are written. Nothing here
knows any block.

A broken design is a failing row, never a traceback: a block that cannot run (or whose
input is missing) fails its rows with a one-line reason, the report and results are still
written, and the job exits 1. Exit 0 only when every spine, block and model row is met;
2 for bad input (spec, kit, a block list that does not resolve).
"""
from __future__ import annotations

import argparse
import importlib
import os
import resource
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from flow import BUILD, gates, inventory, kit, report, spec as speclib
from flow.blockapi import Context, Result, failed
from flow.figures import TOOL_ERRORS, one_line

# what each block module must declare (flow/blockapi.py)
API = ("NAME", "TITLE", "BENCHES", "NEEDS", "BESIDE", "SHORT", "run")
# how a block module is found (a test may hand the job blocks of its own through it)
IMPORT = importlib.import_module
# row kinds whose miss fails the job (binding and target rows stand on the unmet list)
GATING = ("spine", "block", "model")


def blocks(spec) -> list:
    """The block modules of signoff.blocks, in order, each checked against the interface and
    its needs against the blocks before it. SpecError (one line) when they do not resolve."""
    names = list(spec.raw["signoff"]["blocks"])
    mods = []
    for name in names:
        try:
            mod = IMPORT(f"blocks.{name}.block")
        except ModuleNotFoundError as e:
            raise speclib.SpecError(f"{spec.path}: signoff.blocks: no block '{name}' "
                                    f"(blocks/{name}/block.py): {e}") from None
        missing = [a for a in API if not hasattr(mod, a)]
        if missing or mod.NAME != name:
            raise speclib.SpecError(f"{spec.path}: signoff.blocks: blocks/{name}/block.py does not give "
                                    f"the block interface (missing {missing or 'NAME = ' + repr(name)})")
        for need, src in mod.NEEDS.items():
            if src not in names[:names.index(name)]:
                raise speclib.SpecError(f"{spec.path}: signoff.blocks: '{name}' takes '{need}' from '{src}', "
                                        "which does not come before it")
        mods.append(mod)
    return mods


def _inputs(mod, done: dict) -> tuple[dict, str | None]:
    """The inputs `mod` declared, from the results of the blocks before it; the reason when
    one cannot be had (its block failed, or does not provide it)."""
    got = {}
    for need, src in mod.NEEDS.items():
        r = done.get(src)
        if isinstance(r, Future):
            r = done[src] = r.result()
        if r is None:
            return got, f"{mod.NAME}: needs {need} from {src}, which did not run"
        if need not in r.provides:
            return got, f"{mod.NAME}: needs {need} from {src}: " + (r.error or "not provided")
        got[need] = r.provides[need]
    return got, None


def _run_one(mod, ctx: Context) -> Result:
    """One block; a block that raises a tool error fails its own rows with the reason."""
    ctx.out.mkdir(parents=True, exist_ok=True)
    try:
        res = mod.run(ctx)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        res = failed(ctx.spec, mod.BENCHES, f"{mod.NAME}: {one_line(e)}", ctx.out)
    res.out = res.out or ctx.out
    return res


def run(out: Path, jobs: int, spec_path=None, *, conditions=None) -> dict:
    """The whole job. Returns rc (0 when every gating row is met), the report path, the
    figures, the verdicts, the steps, and each block's Result under "blocks".

    conditions: run only these (corner, temp) pairs of each bench's grid (a short form); a
    short form runs only the blocks that take them (SHORT), and fails only on measured misses."""
    spec = speclib.load(spec_path)
    mods = blocks(spec)
    kit_dir = str(kit.pdk_dir())
    short = conditions is not None
    mods = [m for m in mods if m.SHORT or not short]
    for m in mods:                      # fail before touching any output
        for tool in getattr(m, "TOOLS", ()):
            kit.tool(tool)
    conditions = None if conditions is None else [(c, float(t)) for c, t in conditions]
    steps = report.Steps()
    t0 = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    done: dict = {}
    with ThreadPoolExecutor(max_workers=max(1, sum(m.BESIDE for m in mods))) as beside:
        for mod in mods:
            inputs, why = _inputs(mod, done)
            ctx = Context(spec=spec, out=out / mod.NAME, jobs=max(1, jobs), steps=steps, kit_dir=kit_dir,
                          inputs=inputs, conditions=conditions)
            if why:
                done[mod.NAME] = failed(spec, mod.BENCHES, why, ctx.out)
            elif mod.BESIDE:
                done[mod.NAME] = beside.submit(_run_one, mod, ctx)
            else:
                done[mod.NAME] = _run_one(mod, ctx)
        done = {k: (v.result() if isinstance(v, Future) else v) for k, v in done.items()}
    figs = {}
    for m in mods:
        figs.update({rid: f for rid, f in done[m.NAME].figures.items() if f.get("values")})
    verdicts = gates.judge(spec, figs)
    steps.wall = round(time.monotonic() - t0, 1)
    steps.peak_mb = {"job (Python)": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
                     "largest tool process": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024}
    results = {"figures": figs, "blocks": {m.NAME: dict(done[m.NAME].results, error=done[m.NAME].error,
                                                        out=str(done[m.NAME].out)) for m in mods},
               "conditions": None if conditions is None else [list(c) for c in conditions]}
    secs = []
    for head, want in (("Figures that could not be computed", False), ("Reasons beside the measured misses", True)):
        lines = [f"- {v['id']}: {v['reason']}" for v in verdicts
                 if v.get("reason") and report.computed(v["value"]) == want]
        if lines:
            secs.append((head, "\n".join(lines)))
    for m in mods:
        secs += done[m.NAME].sections
    title = "twinwell-dactrim sign-off: " + ", ".join(m.TITLE for m in mods)
    path = report.write(out, title, verdicts, secs, steps, results)
    predicted = {}
    for m in mods:
        predicted.update(done[m.NAME].datasheet.get("predicted", {}))
    groups = [(m.TITLE, [r.id for r in spec.rows.values() if r.bench in m.BENCHES]) for m in mods]
    report.datasheet(out, spec, verdicts, predicted, groups)
    failed_rows = [v for v in verdicts if v["kind"] in GATING and v["status"] != "met"
                   and (not short or v["status"] == "miss")]
    return {"rc": 1 if failed_rows else 0, "report": path, "figs": figs, "verdicts": verdicts,
            "steps": steps, "blocks": done}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "signoff"))
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 2))
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    try:
        res = run(Path(a.out), a.jobs, a.spec)
        rc, path = res["rc"], res["report"]
    except (speclib.SpecError, kit.KitMissing) as e:
        print(f"signoff: {e}", file=sys.stderr)
        return 2
    print(Path(path).read_text())
    print(inventory.format_unmet(speclib.load(a.spec), inventory.load_unmet()))
    return rc


if __name__ == "__main__":
    sys.exit(main())
