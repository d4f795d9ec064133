"""Full sign-off of the spine (the body-trimmed unary cell pair), on the installed kit.

    python3 -m blocks.unary_cell.signoff [--out build/signoff] [--jobs N]

Schematic benches (DC at every corner/temperature the rows name, fixed-seed
Monte Carlo), the numpy model, layout (Magic), Magic and KLayout DRC, Netgen
LVS, the isolated-p-well ring check, extraction and the post-layout trim
sweep; then every figure against the spec and a report stamped with the commit.
Exit 0 only when every spine row is met.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flow import BUILD, gates, kit, netlist, report, spec as speclib

from . import bench, layout

TOP = netlist.PAIR
BODIES = ("B0", "B1")


def layout_chain(spec, out: Path, steps: report.Steps) -> dict:
    """Layout, DRC x2, LVS, ring check and PEX extraction. Returns figures and paths."""
    from flow import kdrc, magic, netgen, ringcheck

    lay = out / "layout"
    if lay.exists():
        shutil.rmtree(lay)   # Magic's `load` would reopen and paint over an old .mag
    with steps.step("layout (Magic)"):
        built = layout.build(spec, lay)
    with steps.step("DRC Magic drc(full)"):
        n_magic, msgs = magic.drc(lay, TOP)
    with steps.step("DRC KLayout sky130A_mr"):
        kl = kdrc.run(built["gds"], TOP, out / "kdrc")
    with steps.step("LVS (Magic extract + Netgen)"):
        ext = magic.extract(lay, TOP, "lvs")
        sch = netlist.write_pair(spec, out / "lvs" / f"{TOP}.spice")
        lvs = netgen.lvs(ext["spice"], TOP, sch, TOP, out / "lvs")
    with steps.step("isolated p-well ring check"):
        ring = ringcheck.check(built["gds"], TOP, bodies=BODIES)
    with steps.step("PEX extraction"):
        pex = magic.extract(lay, TOP, "pex")
    return {"figures": {"drc_magic": n_magic, "drc_klayout": kl["count"], "lvs": lvs["count"],
                        "pwell_ring": ring["count"]},
            "drc_magic_msgs": msgs[:20], "kdrc_by_rule": kl["by_rule"], "lvs": lvs,
            "ring": ring, "pex": pex, "ext": ext, "gds": str(built["gds"])}


def run(out: Path, jobs: int, spec_path=None) -> dict:
    """The whole job. Returns rc (0 when every spine row is met), the report path and
    the raw bench results (dc, mc, post), figures, details, layout results, verdicts."""
    spec = speclib.load(spec_path)
    kit_dir = str(kit.pdk_dir())
    for tool in ("ngspice", "magic", "netgen", "klayout"):   # fail before touching any output
        kit.tool(tool)
    steps = report.Steps()
    t0 = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sch = netlist.write_pair(spec, out / "sch" / f"{TOP}.spice")

    # the layout chain is single-threaded tools: run it beside the schematic benches
    with ThreadPoolExecutor(max_workers=2) as ex:
        lay_f = ex.submit(layout_chain, spec, out, steps)
        with steps.step("DC benches (schematic)"):
            dc = bench.run_dc(spec, sch, out / "dc", workers=max(1, jobs - 1))
        with steps.step("Monte Carlo (schematic)"):
            mc = bench.run_mc(spec, sch, out / "mc", workers=max(1, jobs - 1))
        lay = lay_f.result()
    with steps.step("post-layout DC bench"):
        post = bench.run_dc(spec, lay["pex"]["spice"], out / "post", conditions=spec.grid("post_layout"),
                            workers=jobs, probe=False, tie_sub=bench.sub_merged(lay["pex"]["shorted"]))
    with steps.step("numpy model and figures"):
        figs, det = bench.figures(spec, dc, mc, post=post, kit_dir=kit_dir, layout=lay["figures"])
        verdicts = gates.judge(spec, figs)
    steps.wall = round(time.monotonic() - t0, 1)
    results = {"figures": figs, "details": det, "layout": {k: v for k, v in lay.items() if k != "figures"},
               "ran": {"dc": {bench.cond_key(*k): v["ran"] for k, v in dc.items()},
                       "mc": {bench.cond_key(*k): v["ran"] for k, v in mc.items()},
                       "post": {bench.cond_key(*k): v["ran"] for k, v in post.items()}}}
    path = report.write(out, "dactrim_unary_pair sign-off (spine)", verdicts,
                        sections(spec, det, lay, verdicts), steps, results)
    failed = [v for v in verdicts if v["kind"] == "spine" and v["status"] != "met"]
    return {"rc": 1 if failed else 0, "report": path, "dc": dc, "mc": mc, "post": post,
            "figs": figs, "det": det, "layout": lay, "verdicts": verdicts, "steps": steps}


def sections(spec, det, lay, verdicts) -> list[tuple[str, str]]:
    vmin, vmax, _ = spec.window()
    s = []
    # trim curves: I/I(0) at a few body voltages, per condition and cell
    pts = [vmin, vmin / 2, 0.0, vmax / 2, vmax]
    head = "| condition | cell | I(0) uA | " + " | ".join(f"{p:+.3f} V" for p in pts) + \
        " | dI/I per 100 mV at 0 | reach margin % |"
    lines = [head, "|" + "---|" * (len(pts) + 5)]
    for view in ("trim", "post"):
        for cond, f in det[view].items():
            for k, c in enumerate(f["cells"]):
                r = [np.interp(p, f["vb"], c["ratio"]) for p in pts]
                lines.append(f"| {cond} | {k} | {c['i0'] * 1e6:.3f} | " + " | ".join(f"{x:.4f}" for x in r) +
                             f" | {c['sens_per_100mV'] * 100:.1f} % | {c['reach_pct']:.1f} |")
    s.append(("Trim curves I(Vb)/I(0)", "\n".join(lines)))
    leak = [f"| {cond} | {max(c['leak_fwd'] for c in f['cells']):.3e} |" for cond, f in det["trim"].items()
            if cond.endswith(" 85C")]
    s.append(("Window and leakage",
              f"Body trim window {vmin:+.3f} V .. {vmax:+.3f} V (spec design.window).\n\n"
              "| condition | body current at forward end, A |\n|---|---|\n" + "\n".join(leak)))
    mcl = ["| condition | cells | sigma(dI/I) | numpy Pelgrom | worst MC-sample trim range |", "|---|---|---|---|---|"]
    for cond, m in det["mc"].items():
        mcl.append(f"| {cond} | {m['n']} | {m['sigma'] * 100:.3f} % | {m.get('model_sigma', float('nan')) * 100:.3f} % |"
                   f" {m['range_min'] * 100:.1f} % |")
    s.append((f"Monte Carlo ({spec.mc['count']} pair instances, seed {spec.mc['seed']})", "\n".join(mcl)))
    ml = ["| condition | gm/Id (1/V) | trim curve: worst error / deviation | body current at forward end: numpy, A |",
          "|---|---|---|---|"]
    ml += [f"| {c} | {m['gm_id']:.2f} | {m['err']:.4f} | {m['leak']:.3e} |" for c, m in det["model"].items()]
    s.append(("numpy model against ngspice", "\n".join(ml)))
    lv = lay["lvs"]
    s.append(("Layout sign-off",
              f"- Magic drc(full): {lay['figures']['drc_magic']} errors\n"
              f"- KLayout sky130A_mr.drc (feol, beol): {lay['figures']['drc_klayout']} items "
              f"{lay['kdrc_by_rule'] or ''}\n"
              f"- Netgen LVS: {'match' if lv['match'] else 'MISMATCH'}, {lv['count']} errors "
              f"{'; '.join(lv['errors'][:5])}\n"
              f"- isolated p-well ring check: {lay['ring']['count']} violations "
              f"{'; '.join(lay['ring']['violations'][:5])}\n"
              f"- extracted (PEX) ports: {', '.join(lay['pex'].get('ports', []))}; "
              f"shorted: {'; '.join(lay['pex'].get('shorted', [])) or 'none'}"))
    return s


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
