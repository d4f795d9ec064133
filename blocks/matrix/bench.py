"""Benches of the full matrix: render decks from the spec, run them, read the raw results.

Every bench reads its corners, temperatures, seeds and counts from the spec. A broken design
never raises out of here: a deck that fails or writes nothing gives {"error": one line} for its
condition (figures.py turns it into a failing row with the reason).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from blocks.unary_cell import bench as cell_bench
from blocks.trim import netlist as trim_netlist
from flow import kit, ngspice
from flow import netlist as fnet
from flow.figures import BenchError, tag
from flow.figures import prn_table as table

from . import netlist

TOP = netlist.CELL
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def elements(spec) -> list[str]:
    """The device paths whose drain current is an element's: each cell's, each bit's and C's
    cascode (cells 0..14, bits 0..3, C)."""
    n, nb = netlist.n_cells(spec), int(spec.const("bits_lsb"))
    return ([f"xdut.xu{k}.xc" for k in range(n)] + [f"xdut.xb{b}.xc" for b in range(nb)] + ["xdut.xcal.xc"])


def element_names(spec) -> list[str]:
    n, nb = netlist.n_cells(spec), int(spec.const("bits_lsb"))
    return [f"cell {k}" for k in range(n)] + [f"bit {b}" for b in range(nb)] + ["C"]


def headroom_devices(spec) -> list[tuple[str, str, str]]:
    """(name, device path, model) of every unit source, cascode and line copy the headroom row
    holds: each cell's first unit (its 16 share drain and gate) and cascode, each bit's, C's,
    the two replicas' and the pfet copies feeding them."""
    n, nb = netlist.n_cells(spec), int(spec.const("bits_lsb"))
    out = []
    for k in range(n):
        out += [(f"cell {k} unit", f"xdut.xu{k}.xu0", NFET), (f"cell {k} cascode", f"xdut.xu{k}.xc", NFET)]
    for b in range(nb):
        out += [(f"bit {b} unit", f"xdut.xb{b}.xu0", NFET), (f"bit {b} cascode", f"xdut.xb{b}.xc", NFET)]
    out += [("C unit", "xdut.xcal.xu", NFET), ("C cascode", "xdut.xcal.xc", NFET),
            ("unary replica", "xdut.xbias.xru", NFET), ("unary replica cascode", "xdut.xbias.xruc", NFET),
            ("binary replica", "xdut.xbias.xrb", NFET), ("binary replica cascode", "xdut.xbias.xrbc", NFET),
            ("unary line pfet", "xdut.xbias.xpu", PFET), ("binary line pfet", "xdut.xbias.xpb", PFET)]
    return out


def params(spec, corner, temp, netlist_path, mc=False, count=1, seed=None, sweep=False, path=None) -> dict:
    """The benches' view of the spec at one condition. path: the trim path's netlist (the
    ladder and the muxes: its bench copy for `temp`) to put on the p-wells instead of ideal
    sources."""
    win = cell_bench.window(spec)
    m = spec.raw["matrix"]
    text = Path(netlist_path).read_text()
    return {
        "corner": corner, "section": spec.lib(corner, mc=mc), "lib": str(kit.spice_lib()), "temp": temp,
        "seed": spec.raw["matrix"]["mc"]["seed"] if seed is None else seed,
        "netlist": str(Path(netlist_path).resolve()), "includes": [str(Path(path).resolve())] if path else [],
        "path": bool(path), "taps": spec.taps(), "ref_code": int(win["ref_tap"]),
        "ports": ngspice.subckt_ports(text, TOP), "top": TOP,
        "cells": netlist.n_cells(spec), "cells_bits": int(spec.const("bits_msb")), "bits": int(spec.const("bits_lsb")),
        "vdd": spec.const("vdd"), "vdnw": spec.value("bias", "vdnw"), "iref": float(spec.raw["refbias"]["iref"]["value"]),
        "vout": spec.value("bias", "vout"), "vref": win["vref"], "vmin": win["vmin"], "vmax": win["vmax"],
        "vlo": float(m["compliance"]["lo"]), "vhi": float(m["compliance"]["hi"]),
        "elements": elements(spec), "headroom": [(p, mod) for _, p, mod in headroom_devices(spec)],
        # a Monte Carlo deck draws its dies one after another from setseed (mc.cir.j2), however few
        "count": count, "sweep": sweep, "setseed": bool(mc),
    }


def env():
    return fnet.env("matrix")


# ---------------------------------------------------------------- readers
def read_dc(d: Path, b: dict) -> dict:
    ne = len(b["elements"])
    sc = table(d / "dc.prn", ("sc",))["sc"]
    if len(sc) != 6:
        raise BenchError("dc.prn: not the six currents")
    out = dict(zip(("fs_p", "fs_n", "idd", "z_p", "z_n", "c_p"), (float(x) for x in sc)))
    el = table(d / "el.prn", ("el_fs", "el_lo", "el_hi"))
    if b["path"]:   # no window check on the real path (its p-wells follow the muxes)
        el["el_lo"] = el["el_hi"] = np.full(ne, np.nan)
    hr = table(d / "hr.prn", ("hv_lo", "hs_lo", "hv_hi", "hs_hi"))
    if len(el["el_fs"]) != ne or len(hr["hv_lo"]) != len(b["headroom"]):
        raise BenchError("el.prn / hr.prn: not one row per element / device")
    out.update(el=el, hr=hr)
    if b["sweep"]:
        out["tr"] = table(d / "tr.prn", ("tr",))["tr"]
        if len(out["tr"]) != 2 ** (b["cells_bits"] + b["bits"]):
            raise BenchError("tr.prn: not one current per code")
    return out


def read_mc(d: Path, b: dict) -> dict:
    ne, nc, n = len(b["elements"]), 2 ** (b["cells_bits"] + b["bits"]), b["count"]
    el = table(d / "el.prn", ("el",))["el"]
    tr = table(d / "tr.prn", ("tr",))["tr"]
    ln = table(d / "lines.prn", ("pu", "pb", "p0"))
    if len(el) != n * ne or len(tr) != n * nc or len(ln["pu"]) != n:
        raise BenchError(f"the Monte Carlo wrote {len(tr) // nc} of {n} dies")
    return {"el": el.reshape(n, ne), "tr": tr.reshape(n, nc), "lines": {k: np.abs(v) for k, v in ln.items()}}


# ---------------------------------------------------------------- runs
# Every deck of a run is planned first (its ngspice job and how to read it) so that one pool
# runs them all, the longest first: the Monte Carlo decks, the real path and the DC decks
# share the workers instead of waiting for each other.
def plan_dc(spec, netlist_path, run_dir, conditions, sweep_at=(("tt", 27.0),), path=None, name="dc") -> list:
    """[(job, reader)] of the DC deck at each condition; reader(res) -> raw results | {'error'}.
    path: the trim netlist's bench copies ({temp: path}, blocks/trim/netlist.bench_copies);
    a condition without its copy gets no deck and its one-line error (job None)."""
    tpl = env().get_template("dc.cir.j2")
    sweep = [(c, float(t)) for c, t in sweep_at]
    out = []
    for corner, temp in conditions:
        try:
            tn = trim_netlist.copy_at(path, temp) if path else None
        except BenchError as e:
            out.append((None, lambda res, e=e: {"error": f"{name} bench: {e}"}))
            continue
        b = params(spec, corner, temp, netlist_path, sweep=(corner, float(temp)) in sweep, path=tn)
        out.append(((tpl.render(b=b), Path(run_dir) / f"{name}_{tag(corner, temp)}", "dc"),
                    lambda res, b=b: _read_dc_run(res, b, name)))
    return out


def _read_dc_run(res: dict, b: dict, name: str) -> dict:
    if "error" in res:
        return {"error": f"{name} bench: {res['error']}"}
    try:
        r = read_dc(res["dir"], b)
    except BenchError as e:
        r = {"error": f"{name} bench: {e}"}
    r["ran"] = res.get("ran")
    return r


def plan_mc(spec, netlist_path, run_dir, count=None, corner="tt", temp=27.0, per_deck=None) -> tuple[list, object]:
    """count dies (matrix.mc.count) at one condition, drawn `per_deck` at a time in decks of
    their own (deck j from seed matrix.mc.seed + j, so the dies do not depend on how many run
    at once). Returns ([(job, reader)], combine): combine([read decks]) -> {'el', 'tr',
    'lines', 'decks': [(seed, {'ran'})], 'count'} | {'error', 'decks'}."""
    mcs = spec.raw["matrix"]["mc"]
    count = int(count or mcs["count"])
    per_deck = int(per_deck or mcs["per_deck"])
    sizes = [min(per_deck, count - s) for s in range(0, count, per_deck)]
    tpl = env().get_template("mc.cir.j2")
    decks = []
    for j, n in enumerate(sizes):
        b = params(spec, corner, temp, netlist_path, mc=True, count=n, seed=int(mcs["seed"]) + j)
        decks.append(((tpl.render(b=b), Path(run_dir) / f"mc_{tag(corner, temp)}_{j}", "mc"),
                      lambda res, b=b, j=j: _read_mc_run(res, b, j)))

    def combine(parts: list) -> dict:
        seeds = [p["deck"] for p in parts]
        bad = [p["error"] for p in parts if "error" in p]
        if bad:
            return {"error": "matrix Monte Carlo: " + bad[0], "decks": seeds}
        return {"el": np.concatenate([p["el"] for p in parts]), "tr": np.concatenate([p["tr"] for p in parts]),
                "lines": {k: np.concatenate([p["lines"][k] for p in parts]) for k in ("pu", "pb", "p0")},
                "decks": seeds, "count": count}
    return decks, combine


def _read_mc_run(res: dict, b: dict, j: int) -> dict:
    ran = res.get("ran")
    if ran is not None:     # setseed reports after the circuit is read: its first re-seed
        ran = dict(ran, seed=(ran.get("reseeds") or [None])[0])
    out = {"deck": (b["seed"], {"ran": ran})}
    if "error" in res:
        return dict(out, error=f"deck {j}: {res['error']}")
    try:
        return dict(out, **read_mc(res["dir"], b))
    except BenchError as e:
        return dict(out, error=f"deck {j}: {e}")


def run_planned(decks: list, workers: int) -> list:
    """Run planned decks in one pool; each deck's reader applied to its result, in order (a
    deck planned without a job: its reader on {})."""
    res = iter(ngspice.run_many([job for job, _ in decks if job is not None], workers))
    return [read(next(res) if job is not None else {}) for job, read in decks]


def run_dc(spec, netlist_path, run_dir, conditions, workers=2, sweep_at=(("tt", 27.0),), path=None, name="dc") -> dict:
    """The DC deck at each condition: {(corner, temp): raw results | {'error'}}."""
    got = run_planned(plan_dc(spec, netlist_path, run_dir, conditions, sweep_at, path, name), workers)
    return dict(zip(conditions, got))


def run_mc(spec, netlist_path, run_dir, count=None, workers=1, corner="tt", temp=27.0, per_deck=None) -> dict:
    decks, combine = plan_mc(spec, netlist_path, run_dir, count, corner, temp, per_deck)
    return combine(run_planned(decks, workers))
