"""The main job: sign-off of every block on the installed kit, one report.

    python3 -m flow.signoff [--out build/signoff] [--jobs N] [--spec FILE]

The spine (blocks/unary_cell: schematic DC and Monte Carlo, the layout chain, the
post-layout sweep, the M1 cell model), the trim path (blocks/trim), the digital block
(blocks/digital) and the M1 budget (flow/budget.py, without its search); then every
figure against the spec, a report and a datasheet stamped with the commit.

A broken design is a failing row, never a traceback: a step that fails leaves its rows
NaN with a one-line reason, the report and results are still written, and the job exits
1. Exit 0 only when every spine, block and model row is met; 2 for bad input (spec, kit).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.unary_cell import bench, signoff as spine
from . import BUILD, gates, kit, netlist, report, spec as speclib
from .figures import TOOL_ERRORS, one_line

TOP = spine.TOP


def _only(grid, conditions):
    return [c for c in grid if conditions is None or c in conditions]


def run(out: Path, jobs: int, spec_path=None, *, conditions=None, faults=None, drop=None) -> dict:
    """The whole job. Returns rc (0 when every spine row is met), the report path and
    the raw bench results (dc, mc, post), figures, details, layout results, verdicts.

    conditions: run only these (corner, temp) pairs of each bench's grid (a short form);
    faults: layout generator fault knobs; drop: {'dc'|'mc': [deck lines to leave out]}.
    Planted-fault hooks only: the design's sign-off uses none of them."""
    spec = speclib.load(spec_path)
    kit_dir = str(kit.pdk_dir())
    for tool in ("ngspice", "magic", "netgen", "klayout"):   # fail before touching any output
        kit.tool(tool)
    conditions = None if conditions is None else [(c, float(t)) for c, t in conditions]
    drop = drop or {}
    steps = report.Steps()
    t0 = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sch = netlist.write_row(spec, out / "sch" / f"{TOP}.spice")
    grid_dc = _only(spec.grid("dc"), conditions)
    workers = max(1, jobs)

    # the layout chain (single-threaded tools, ~10 s) and the M1 budget model (numpy, one
    # thread) run beside the schematic benches; the Monte Carlo decks dominate the job
    with ThreadPoolExecutor(max_workers=3) as ex:
        lay_f = ex.submit(spine.layout_chain, spec, out, steps, faults)
        model_f = ex.submit(m1_model, spec, out, steps) if conditions is None else None
        with steps.step("DC benches (schematic)"):
            dc = bench.run_dc(spec, sch, out / "dc", conditions=grid_dc, workers=workers,
                              drop=tuple(drop.get("dc", ())))
        with steps.step("Monte Carlo (schematic)"):
            mc = bench.run_mc(spec, sch, out / "mc", conditions=_only(spec.grid("mc"), conditions),
                              workers=workers, drop=tuple(drop.get("mc", ())))
        lay = lay_f.result()
        m1 = model_f.result() if model_f else None
    post = {}
    grid_post = _only(spec.grid("post_layout"), conditions)
    with steps.step("post-layout DC bench (RC)"):
        ext = lay.get("post_ext")
        if ext is None:
            why = lay["errors"].get("post_ext") or lay["errors"].get("built") or "no extracted netlist"
            post = {c: {"error": f"no extracted netlist: {why}"} for c in grid_post}
        else:
            try:
                post = bench.run_dc(spec, ext["spice"], out / "post", conditions=grid_post, workers=jobs,
                                    tie_sub=bench.sub_merged(ext["shorted"]))
            except TOOL_ERRORS as e:   # an extracted netlist the bench cannot even read
                post = {c: {"error": f"post-layout bench: {one_line(e)}"} for c in grid_post}
    with steps.step("numpy model and figures"):
        figs, det = bench.figures(spec, dc, mc, post=post, kit_dir=kit_dir, layout=lay["figures"])
        if m1 is not None:
            figs.update(m1["figures"])
    trim = None
    if conditions is None:   # the short forms (planted-fault runs) leave the trim block to its tests
        trim = trim_block(spec, out / "trim", jobs, sch, lay, kit_dir,
                          {c: m["sigma"] for c, m in det["mc"].items()}, steps)
        figs.update({rid: f for rid, f in trim["figures"].items() if f["values"]})
    digital = None
    if conditions is None:
        digital = digital_block(spec, out / "digital", jobs, steps)
        figs.update({rid: f for rid, f in digital["figures"].items() if f["values"]})
    verdicts = gates.judge(spec, figs)
    steps.wall = round(time.monotonic() - t0, 1)
    steps.peak_mb = {"job (Python)": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
                     "largest tool process": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024}
    ran = {name: {bench.cond_key(*k): v.get("ran") for k, v in res.items()}
           for name, res in (("dc", dc), ("mc", mc), ("post", post))}
    results = {"figures": figs, "details": det,
               "layout": spine.layout_results(lay), "ran": ran,
               "conditions": None if conditions is None else [list(c) for c in conditions],
               "faults": faults or {}, "drop": drop}
    secs = spine.sections(spec, det, lay, verdicts, figs)
    if trim is not None:
        from blocks.trim import bench as trim_bench
        secs += trim_bench.sections(spec, trim, figs)
    if digital is not None:
        from blocks.digital import report as dig_report
        secs += dig_report.sections(spec, digital["details"])
    if m1 is not None:
        secs.append(("M1 budget (numpy model)", _m1_text(m1)))
    path = report.write(out, f"twinwell-dactrim sign-off: the unary cell row tile ({TOP}), the trim path, the digital block",
                        verdicts, secs, steps, results)
    report.datasheet(out, spec, verdicts, _m1_predictions(m1))
    failed = [v for v in verdicts if v["kind"] in ("spine", "block", "model") and v["status"] != "met"
              and (conditions is None or v["status"] == "miss")]
    return {"rc": 1 if failed else 0, "report": path, "dc": dc, "mc": mc, "post": post, "trim": trim, "digital": digital,
            "figs": figs, "det": det, "layout": lay, "verdicts": verdicts, "steps": steps, "model": m1}


def trim_block(spec, out: Path, jobs, sch, lay, kit_dir, sigma, steps) -> dict:
    """The trim path (blocks/trim): its benches on the schematic row, its settling on the
    extracted row (the C view). A block that cannot run fails its rows with the reason."""
    from blocks.trim import bench as trim_bench
    pex = (lay.get("pex") or {}).get("spice")
    try:
        return trim_bench.run(spec, out, jobs, sch, pex, kit_dir, sigma, steps)
    except TOOL_ERRORS as e:
        why = f"trim block: {one_line(e)}"
        return {"figures": {r.id: {"values": {"tt 27C": float("nan")}, "reasons": {"tt 27C": why}}
                            for r in spec.rows.values() if r.bench == "trim"}, "details": {}, "error": why}


def digital_block(spec, out: Path, jobs, steps) -> dict:
    """The digital block (blocks/digital): synthesis, gate-level check, timing at three
    corners, pin timing against ngspice, then the co-simulation of a calibration with the
    synthesised netlist (the RTL when synthesis failed). Each step fails its own rows."""
    from flow.figures import Figures
    from blocks.digital import cosim, synth
    F = Figures(spec)
    det = {}
    try:
        det["synth"] = synth.run(spec, out, steps, F, jobs=jobs)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["synth"] = {"error": f"digital synthesis: {one_line(e)}"}
        synth._fail_all(F, synth.ROWS, list(spec.raw["digital"]["liberty"]), det["synth"]["error"])
    net = ((det["synth"] or {}).get("synth") or {}).get("netlist")
    try:
        det["cosim"] = cosim.run(spec, out / "cosim", steps, F, netlist="gate" if net else "rtl", source=net)
    except (TOOL_ERRORS + (kit.KitMissing,)) as e:
        det["cosim"] = {"error": f"digital co-simulation: {one_line(e)}"}
        cosim.figures(spec, det["cosim"], F)
    return {"figures": F.figs, "details": det}


def _m1_predictions(m1: dict | None) -> dict:
    """The binding rows as the M1 model predicts them (worst corner and temperature)."""
    if not m1 or "error" in m1:
        return {}
    ev, d = m1["eval"], m1["design"]
    return {"inl": (max(e["inl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "dnl": (max(e["dnl_p99"] for e in ev.values()), "p99 of dies, worst condition"),
            "trim_range": (min(r["ratio"] for r in m1["range"].values()), "window reach / sigma, worst"),
            "cmp_error": (3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5, "the budget's target"),
            "pw_leak": (max([m1["leak"]["model"]] + list(m1["leak"]["ngspice"].values())), "at the window top"),
            "area": (m1["area"]["trimmed_shared"]["total"] * 1e-6, "area model")}


def _m1_text(m1: dict) -> str:
    if "error" in m1:
        return m1["error"]
    d, a = m1["design"], m1["area"]
    return (f"Full report: `model/report.md` (the candidate search runs in `make model`). Chosen: unary "
            f"W = L = {d.unary[0]:g} um, binary {d.binary[0]:g} um, window 0 .. {d.vtop * 1e3:.1f} mV "
            f"(reference tap {d.ref_tap}), comparator 3 sigma "
            f"{3 * (d.cmp_noise ** 2 + d.cmp_offset ** 2) ** 0.5:.3f} LSB. Matrix plus trim "
            f"{a['trimmed_shared']['total']:.0f} um2 against {a['untrimmed']['total']:.0f} um2 untrimmed at "
            f"W = L = {m1['intrinsic']:.2f} um: ratio {a['ratio']:.2f} at 8 bits, "
            f"{m1['ten_bit']['area']['ratio']:.2f} at 10 bits.")


def m1_model(spec, out: Path, steps) -> dict:
    """The M1 budget (flow/budget.py) at the spec's die count, without the candidate search
    (make model runs that): its own report in out/model, its rows in this job's table. A
    model that cannot run (a missing table, a size it has no row for) fails its rows with
    the one-line reason."""
    from flow import budget, calmodel
    with steps.step("M1 budget model (numpy, no search)"):
        try:
            res = budget.run(spec, out / "model", jobs=1, do_search=False)
        except (calmodel.CharError, kit.KitMissing, ValueError) as e:
            why = f"M1 model: {one_line(e)}"
            return {"figures": {r.id: {"values": {"tt 27C": float("nan")}, "reasons": {"tt 27C": why}}
                                for r in spec.rows.values() if r.bench == "model"}, "error": why}
    res["figures"] = budget.figures(spec, res)
    return res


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
    print(gates.format_unmet(speclib.load(a.spec), gates.load_unmet()))
    return rc


if __name__ == "__main__":
    sys.exit(main())
