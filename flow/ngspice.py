"""Batch ngspice: one process, one thread, one run folder per deck.

The deck's control block writes its results with wrdata (vector names on);
what the run actually used (library section, temperature, seed) is read back
from the deck and from ngspice's own log, not from the caller's arguments.
The seed is ngspice's own report: a deck that fixes it writes `.option seed=N` and
`.option seedinfo`, and ngspice prints the seed it set while reading the netlist, before
it builds the circuit (and draws its mismatch). `set rndseed` in a control block, or no
seed at all, prints nothing there: the draw is not repeatable and the seed reads back None.
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit


class SimError(RuntimeError):
    pass


def run(deck: str, run_dir: Path, name: str = "deck", timeout_steps: int | None = None) -> dict:
    """Write deck into run_dir/name.cir, run ngspice -b, return {'log', 'ran', 'dir'}."""
    ng = kit.tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    log = run_dir / f"{name}.log"
    with open(log, "w") as fh:
        proc = subprocess.run([ng, "-b", cir.name], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=kit.tool_env(run_dir))
    text = log.read_text(errors="replace")
    fatal = [l for l in text.splitlines()
             if re.search(r"(?i)\b(error|fatal)\b", l) and "warning" not in l.lower()
             and "no error" not in l.lower()]
    if proc.returncode != 0 or fatal:
        msg = fatal[0] if fatal else f"exit code {proc.returncode}"
        raise SimError(f"ngspice {cir}: {msg.strip()}")
    return {"log": text, "dir": run_dir, "ran": ran(deck, text)}


_SEED = re.compile(r"^\s*(?:Note:\s*)?Seed value for random number generator is set to (-?\d+)", re.M)
_CIRCUIT = re.compile(r"^Circuit: ", re.M)


def seeds(log: str) -> tuple[int | None, list[int]]:
    """(the seed ngspice reported setting before it built the circuit, the seeds it reported
    after: setseed / set rndseed re-seeds, which come too late for the netlist's draws)."""
    m = _CIRCUIT.search(log)
    cut = m.start() if m else len(log)
    before = [int(x) for x in _SEED.findall(log[:cut])]
    return (before[-1] if before else None), [int(x) for x in _SEED.findall(log[cut:])]


def ran(deck: str, log: str) -> dict:
    """The conditions a run really used: .lib section, temperatures (ngspice's log), seed
    (ngspice's own report, seeds()), threads."""
    lib = re.findall(r"^\.lib\s+\S+\s+(\S+)", deck, re.M)
    temps = sorted({float(t) for t in re.findall(r"Doing analysis at TEMP = ([-\d.eE+]+)", log)})
    threads = re.findall(r"^\s*set\s+num_threads\s*=\s*(\d+)", deck, re.M)
    seed, reseeds = seeds(log)
    return {"lib": lib[0] if lib else None, "temps": temps, "seed": seed, "reseeds": reseeds,
            "num_threads": int(threads[0]) if threads else None}


def read_wrdata(path: Path) -> dict:
    """Parse a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()], dtype=float)
    data = data.reshape(-1, len(names))
    return {n: data[:, i] for i, n in enumerate(names)}


def run_many(jobs: list[tuple[str, Path, str]], workers: int) -> list[dict]:
    """Run independent decks, at most `workers` ngspice processes at once. A deck that
    fails gives {'error': one line, 'dir': its run folder} in its place: one broken
    condition never stops the others."""
    def one(job):
        try:
            return run(*job)
        except SimError as e:
            out = {"error": str(e).splitlines()[0], "dir": Path(job[1])}
            log = Path(job[1]) / f"{job[2] if len(job) > 2 else 'deck'}.log"
            if log.is_file():    # what the failed run did use (its seed) is still known
                out["ran"] = ran(job[0], log.read_text(errors="replace"))
            return out
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(one, jobs))


def subckt_ports(netlist: str, name: str) -> list[str]:
    """Port list of .subckt `name` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SimError(f"no .subckt {name} in netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def _subckts(netlist: str) -> dict:
    """{name: (ports, [instance token lists])} of every .subckt in the text."""
    text = re.sub(r"\n\+", " ", netlist)
    out, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            out[cur] = ([p for p in tok[2:] if "=" not in p], [])
        elif key == ".ends":
            cur = None
        elif cur and key[0] == "x":
            out[cur][1].append(tok)
    return out


def leaf_devices(netlist: str, top: str, model: str) -> list[tuple[str, list[str]]]:
    """Flatten `top` down to instances of kit subckt `model`.

    Returns (ngspice device path, [top-level net of each terminal]) per device,
    e.g. ('@m.xdut.x0.xu0.msky130_fd_pr__nfet_01v8', ['x0.NS', 'VBIAS', 'VSS', 'B0'])
    with the DUT instantiated as XDUT. Ports keep their top-level names.
    """
    subs = _subckts(netlist)
    found = []

    def walk(name, path, nets):
        ports, insts = subs[name]
        local = dict(zip(ports, nets))
        for tok in insts:
            args = [t for t in tok[1:] if "=" not in t]
            cell, conns = args[-1], args[:-1]
            mapped = [local.get(n, f"{'.'.join(path[1:] + [n])}") for n in conns]
            if cell in subs:
                walk(cell, path + [tok[0].lower()], mapped)
            elif cell == model:
                dev = ".".join(path + [tok[0].lower()])
                found.append((f"@m.{dev}.m{model}", mapped))

    walk(top, ["xdut"], subs[top][0])
    return found


_MAGIC_SUBNODE = re.compile(r"\.[tn]\d+$")   # extresist's split nodes: <net>.t3, <net>.n12


def rc_nets(netlist: str, name: str) -> dict:
    """{node: net} for subckt `name` of a resistive extraction (Magic extresist splits each
    net into <net>.t<k> / <net>.n<k> joined by bare R elements). A node whose resistors reach
    a port maps to that port; a network that reaches none (an internal net) maps to its common
    base name. Nodes on no resistor are absent. Kit resistors are X instances, not followed."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+[^\n]*\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise SimError(f"no .subckt {name} in netlist")
    ports = set(subckt_ports(netlist, name))
    parent: dict = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for line in m.group(1).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Rr" and len(tok) >= 3:
            parent[find(tok[1])] = find(tok[2])
    groups: dict = {}
    for n in parent:
        groups.setdefault(find(n), []).append(n)
    out = {}
    for nodes in groups.values():
        hit = sorted(set(nodes) & ports)
        if len(hit) > 1:    # e.g. a gap in the n-well ring: the p-well runs on into the
            # substrate, B1 reaches VSUB through resistors and no one net owns its devices
            raise SimError(f"{name}: ports {' and '.join(hit)} joined by parasitic resistors")
        bases = {_MAGIC_SUBNODE.sub("", n) for n in nodes}
        net = hit[0] if hit else (bases.pop() if len(bases) == 1 else min(nodes))
        out.update({n: net for n in nodes})
    return out


def leaf_devices_rc(netlist: str, top: str, model: str) -> list[tuple[str, list[str]]]:
    """leaf_devices with every terminal resolved through parasitic resistors (rc_nets, in
    each subckt) to the net it belongs to: on a Magic RC extraction a unit device's body
    reads 'B0', not 'B0.t3'. Without R elements this is leaf_devices."""
    text = re.sub(r"\n\+", " ", netlist)
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    maps = {n: rc_nets(text, n) for n in names}
    out, cur = [], None
    for line in text.splitlines():
        tok = line.split()
        key = tok[0].lower() if tok else ""
        if key == ".subckt":
            cur = maps.get(tok[1], {})
        elif key == ".ends":
            cur = None
        elif cur and key[:1] == "r":
            continue        # the resistors are folded into the node names
        elif cur and key[:1] == "x":
            line = " ".join(tok[:1] + [cur.get(t, t) for t in tok[1:]])
        out.append(line)
    return leaf_devices("\n".join(out), top, model)
