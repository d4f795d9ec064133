"""The handed-over case c-cmp-load-tc: the comparator's output load at -40, 27 and 85 C, and
the resistances every comparator bench simulates held against the kit's body TC.

ngspice makes the kit's res_xhigh_po body a voltage-dependent resistor and drops its TC
(models_resistors.spice `resbody`); the heads' TC (`reshead`) it applies. The comparator's
benches therefore include a copy of the netlist per temperature with the bodies scaled
(blocks/comparator/bench.nets_for, netlist.write_copy). The case
(tests/fixtures/cases/c-cmp-load-tc/README.md, a byte copy of the shared one) gives the output
load as the netlist draws it, tt, 0.1 V across it, and its resistance at -40 / 27 / 85 C with
the body TC applied by hand and as ngspice runs the kit's model. Held here:

- the case's table, from this file's own decks: one operating point per temperature on the
  kit's model as written (the second column), and the same run with the body's share of the
  resistance (the voltage across the model's own body nodes over the current) times the
  kit's body factor, read by the suite's own kit reader (tests/kitres.py; the first column);
  the reference netlist draws the case's load (XRLP, XRLN);
- every deck the comparator's plan names in the main job's run (noise, speed, each decide
  kind, at every condition): its temperature, its section and the netlist it includes; each
  res_xhigh_po of that netlist simulated at the deck's temperature, 0.1 V across it, within
  TOL of the independent figure for the same instance of the reference netlist (the body TC
  by hand, as above), and the load within the case's 0.5 % of its table at -40 and 85 C;
- the same check on copies of the product's bench and netlist code that drop or invert the
  body TC (DELIBERATE TEST BUGs planted in copies): each must fail it, by the resistance where
  the bench's own refusal of a wrong copy (bench._base) is bypassed, by the decks the bench
  refused to render where it is not; the code as it is passes;
- the check's own gates: a copy one body a hair past TOL on either side at one temperature
  (the others right) fails, one a hair inside passes; a deck missing, garbled, including no
  netlist or a netlist without its resistors, fails.

The resistances are measured at tt only: every nominal section the comparator's rows name
reads tt's resistor files, and the sheet resistance there is `2000.0+corner_factor*0.0` (both
read here); the mismatch sections' draws are the Monte Carlo's business, not the TC's.
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

import kitres
import sides
from conftest import ROOT, block, need_kit, run_dir, shared_case_is_copied
from flow import kit, ngspice
from flow.figures import tag

CASE = "c-cmp-load-tc"
FIXTURE = ROOT / "tests" / "fixtures" / "cases" / CASE
README = (FIXTURE / "README.md").read_text()
CELL = "dactrim_comparator"
TEMPS = (-40.0, 27.0, 85.0)
# the benches' resistances against the independent figures: the two ways of putting the body
# TC back (the body's share scaled by hand here, the body's length scaled in the product's
# copies) agree within 2e-5 on every instance; a body TC dropped at 27 C is 0.49 %
TOL = 1e-3
ROUND = 0.06     # ohm: the case's table is given to 0.1 ohm


class Unmeasured(RuntimeError):
    """The check could not run: a deck or netlist unread, an operating point not printed."""


# ---- the case, read from its README -------------------------------------------------------

def case_input() -> dict:
    m = re.search(r"one `(sky130_fd_pr__res_xhigh_po_\w+)`, L = ([\d.]+) um", README)
    v = re.search(r"([\d.]+) V across it", README)
    s = re.search(r"section (\w+)\s+of `libs\.tech/combined/sky130\.lib\.spice`", README)
    assert m and v and s, "the case's input does not parse"
    return {"model": m.group(1), "l": float(m.group(2)), "v": float(v.group(1)), "section": s.group(1)}


def case_table() -> dict:
    """{temp: (with the body TC, as ngspice runs it)} in ohm."""
    rows = re.findall(r"^\| (-?\d+) C \| ([\d.]+) \| ([\d.]+) \|$", README, re.M)
    assert len(rows) == 3, f"the case's table does not parse ({len(rows)} rows)"
    return {float(t): (float(a), float(b)) for t, a, b in rows}


# ---- this file's own decks ------------------------------------------------------------------

def measure(jobs: dict, d: Path, v: float = 0.1) -> dict:
    """{temp: {key: {'r': ohm, 'body': ohm}}} for jobs {temp: {key: (model, L um)}}: each item
    alone, tt, v across it (r0 at v, r1 and the substrate at 0), one ngspice process with an
    operating point per temperature (`option temp`): the whole resistance, and the body's
    share (the drop across the model's own body nodes t1, t2 over the current)."""
    flat = [(t, key, it) for t, items in jobs.items() for key, it in items.items()]
    lines = ["* res_xhigh_po instances alone", f'.lib "{kit.spice_lib()}" tt', ".temp 27"]
    for k, (_, _, (model, length)) in enumerate(flat):
        lines += [f"V{k} a{k} 0 {v}", f"X{k} a{k} 0 0 {model} L={length}"]
    lines += [".control", "set num_threads=1"]
    for t in jobs:
        lines += [f"option temp={t:g}", "op"]
        for k, (tk, _, _) in enumerate(flat):
            if tk == t:
                lines += [f"let r{k} = {v} / (-i(v{k}))", f"let b{k} = (v(x{k}.x0.t1) - v(x{k}.x0.t2)) / (-i(v{k}))",
                          f"echo RES {k} $&r{k} $&b{k}"]
    lines += ["quit", ".endc", ".end"]
    try:
        res = ngspice.run("\n".join(lines) + "\n", d, "res")
    except ngspice.SimError as e:
        raise Unmeasured(f"the resistance deck: {e}") from None
    got = {}
    for k, r, b in re.findall(r"^RES (\d+) (\S+) (\S+)\s*$", res["log"], re.M):
        try:
            got[int(k)] = (float(r), float(b))
        except ValueError:
            raise Unmeasured(f"the resistance deck printed {r!r} {b!r}") from None
    out = {}
    for k, (t, key, _) in enumerate(flat):
        r, b = got.get(k, (math.nan, math.nan))
        if not (0 < b < r < math.inf):
            raise Unmeasured(f"the resistance deck gave no resistance and body for {key} at {t:g} C")
        out.setdefault(t, {})[key] = {"r": r, "body": b}
    return out


def with_body_tc(measured: dict) -> dict:
    """{temp: {key: ohm}} from measure(): each item as the kit means it, the model as ngspice
    runs it with its body's share times the kit's body factor (tests/kitres.py)."""
    tc = kitres.res_xhigh()["body"]
    return {t: {k: m["r"] + (kitres.factor(tc, t) - 1.0) * m["body"] for k, m in items.items()}
            for t, items in measured.items()}


# ---- what the comparator's benches include --------------------------------------------------

_RES = re.compile(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_xhigh_po_\w+)\s+L=(\S+)\s*$", re.M)


def resistors(text: str) -> dict:
    """{instance: (model, L um)} of the res_xhigh_po in .subckt dactrim_comparator."""
    m = re.search(rf"^\.subckt {CELL} .*?^\.ends {CELL}\b", text, re.M | re.S)
    if not m:
        raise Unmeasured(f"no .subckt {CELL} in the netlist")
    out = {}
    for inst, model, length in _RES.findall(m.group(0)):
        try:
            out[inst] = (model, float(length))
        except ValueError:
            raise Unmeasured(f"{inst}: L={length} does not parse") from None
    if not out:
        raise Unmeasured(f"no res_xhigh_po in .subckt {CELL}")
    return out


def deck_facts(path: Path) -> dict:
    """{'temp', 'section', 'netlist'} of one bench deck: exactly one of each line."""
    if not path.is_file():
        raise Unmeasured(f"{path.parent.name}: the bench rendered no deck")
    text = path.read_text()
    temp = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    sec = re.findall(r'^\.lib\s+"[^"]+"\s+(\S+)\s*$', text, re.M)
    inc = re.findall(r'^\.include\s+"([^"]+)"\s*$', text, re.M)
    if len(temp) != 1 or len(sec) != 1 or len(inc) != 1:
        raise Unmeasured(f"{path.parent.name}: {len(temp)} .temp, {len(sec)} .lib, {len(inc)} .include lines, "
                         "not one each")
    try:
        t = float(temp[0])
    except ValueError:
        raise Unmeasured(f"{path.parent.name}: .temp {temp[0]!r} does not parse") from None
    net = Path(inc[0])
    if not net.is_file():
        raise Unmeasured(f"{path.parent.name}: its netlist {net.name} is not there")
    return {"temp": t, "section": sec[0], "netlist": net}


def plan_decks(spec) -> list[str]:
    """The decks (relative to the block's run folder) the comparator's plan names: one noise
    deck per noise condition, one speed deck per speed condition, one decide deck per kind and
    condition (blocks/comparator/bench.run's folders)."""
    from blocks.comparator import bench
    p = bench.plan(spec)
    return ([f"noise/noise_{tag(c, t)}/noise.cir" for c, t in p["noise"]]
            + [f"speed/speed_{tag(c, t)}/speed.cir" for c, t in p["speed"]]
            + [f"decide/decide_{k}_{tag(c, t)}/decide.cir" for k, c, t in p["decide"]])


def verdict(out: Path, decks: list[str], ref: dict, d: Path) -> tuple[list[str], dict]:
    """(misses, simulated): every deck in `decks` under `out` read; each resistor of the netlist
    it includes simulated at its temperature against the independent figure of the same
    instance of the reference `ref` ({instance: (model, L)}); the case's load against the
    case's table. simulated: {temp: {instance: ohm}}. A deck or netlist that cannot be read, or
    a deck that cannot be measured, is a miss."""
    misses, groups = [], {}
    for rel in decks:
        try:
            f = deck_facts(Path(out) / rel)
            items = resistors(f["netlist"].read_text())
        except Unmeasured as e:
            misses.append(f"{rel}: {e}")
            continue
        if set(items) != set(ref):
            misses.append(f"{rel}: resistors {sorted(items)}, the reference has {sorted(ref)}")
            continue
        groups.setdefault((f["temp"], str(f["netlist"])), (items, []))[1].append(rel)
    case, table = case_input(), case_table()
    simulated = {}
    if not groups:
        return misses, simulated
    order = sorted(groups)
    jobs = {}
    for n, (temp, net) in enumerate(order):
        jobs.setdefault(temp, {}).update({("sim", n, i): it for i, it in groups[(temp, net)][0].items()})
        jobs[temp].update({("ref", i): it for i, it in ref.items()})
    try:
        got = measure(jobs, d)
    except Unmeasured as e:
        return misses + [f"the benches' resistors: {e}"], simulated
    want = with_body_tc(got)
    for n, (temp, net) in enumerate(order):
        rels = groups[(temp, net)][1]
        where = f"{Path(net).name} at {temp:g} C ({len(rels)} deck(s), e.g. {rels[0]})"
        for inst, (model, length) in sorted(ref.items()):
            r, w = got[temp][("sim", n, inst)]["r"], want[temp][("ref", inst)]
            simulated.setdefault(temp, {})[inst] = r
            if abs(r / w - 1) > TOL:
                misses.append(f"{inst} in {where}: {r:.1f} ohm, the kit's body TC gives {w:.1f} ({(r / w - 1) * 100:+.2f} %)")
            if (model, length) == (case["model"], case["l"]) and temp in table and temp != 27.0:
                c = table[temp][0]
                if abs(r / c - 1) > 0.005:
                    misses.append(f"{inst} in {where}: {r:.1f} ohm, the case gives {c} ({(r / c - 1) * 100:+.2f} %)")
    return misses, simulated


# ---- the case itself ------------------------------------------------------------------------

def test_fixture_is_the_shared_case():
    shared_case_is_copied(CASE)


def test_case_table_from_this_files_own_decks():
    """Both columns of the case's table within its rounding, at every temperature."""
    need_kit("ngspice")
    case, d = case_input(), run_dir("cmp_load_tc_case")
    assert case["section"] == "tt" and case["v"] == 0.1
    item = {"load": (case["model"], case["l"])}
    table = case_table()
    got = measure({t: item for t in table}, d, case["v"])
    tc = with_body_tc(got)
    for t, (with_tc, as_run) in table.items():
        assert got[t]["load"]["r"] == pytest.approx(as_run, abs=ROUND), t
        assert tc[t]["load"] == pytest.approx(with_tc, abs=ROUND), t



def test_the_benches_sections_take_tts_resistors(spec):
    """Why the resistances are measured at tt only: every nominal section the comparator's
    rows name reads the same resistor files as tt, and the sheet resistance there does not
    move with the corner."""
    need_kit()
    lib = kit.spice_lib().read_text()

    def res_files(section):
        m = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", lib, re.M | re.S)
        assert m, f"no section {section} in the kit's library"
        return sorted(x for x in re.findall(r"^\.include\s+(\S+)", m.group(1), re.M) if "res" in x)
    corners = {c for c, _ in spec.conditions(tuple(r for r in spec.rows if r.startswith("cmp_")))}
    assert corners >= {"tt", "ss", "ff"} and res_files("tt")
    for c in corners:
        assert res_files(spec.lib(c)) == res_files("tt"), c
    rs = (kit.pdk_dir() / "libs.tech/combined/continuous/parameters_res_nom.spice").read_text()
    assert "continuous/parameters_res_nom.spice" in res_files("tt")
    assert re.search(r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0\+corner_factor\*0\.0\}", rs, re.M)


def test_the_reference_draws_the_case_load(spec):
    from blocks.comparator import netlist
    case = case_input()
    ref = resistors(netlist.comparator_netlist(spec)[0])
    assert ref["XRLP"] == ref["XRLN"] == (case["model"], case["l"]), ref


# ---- the main job's benches -----------------------------------------------------------------

def test_job_benches_simulate_the_kit_tc(signoff, spec):
    """Every deck the plan names, as the main job ran it: each resistor at the kit's TC."""
    need_kit("ngspice")
    res = block(signoff, "comparator").details
    out = Path(res["netlist"]).parent
    ref = resistors(Path(res["netlist"]).read_text())
    decks = plan_decks(spec)
    misses, sim = verdict(out, decks, ref, run_dir("cmp_load_tc_job"))
    assert not misses, misses[:8]
    assert set(sim) == {t for _, t in spec.conditions(tuple(r for r in spec.rows if r.startswith("cmp_")))}, sorted(sim)
    table = case_table()
    for t in (-40.0, 85.0):
        assert sim[t]["XRLP"] == pytest.approx(table[t][0], rel=0.005), (t, sim[t]["XRLP"])


# ---- the product's code with the body TC dropped or inverted ---------------------------------

BENCH, NETLIST = "blocks/comparator/bench.py", "blocks/comparator/netlist.py"
_F = "        f = km.res_xhigh_body_factor(kit_dir, t)\n"
_GUARD = ('    net = fnet.copy_at(nets, temp, km.res_xhigh_body_factor(str(kit.pdk_dir()), float(temp)), '
          '"the comparator netlist")\n')
_BODY = 'area.res_body_length(float(v["l"]), body_scale)'
# name: (module, swaps, what it plants, how the check must see it: 'resistance' or 'refused')
FAULTS = {
    "bench_tc_dropped_off_27": (BENCH, [(_F, "        f = km.res_xhigh_body_factor(kit_dir, t) if t == 27.0 else 1.0\n")],
                                "the -40 and 85 C copies' bodies unscaled", "refused"),
    "bench_tc_inverted": (BENCH, [(_F, "        f = 1.0 / km.res_xhigh_body_factor(kit_dir, t)\n")],
                          "every copy's bodies scaled by the inverse factor", "refused"),
    "bench_tc_dropped_unguarded": (BENCH, [(_F, "        f = km.res_xhigh_body_factor(kit_dir, t) if t == 27.0 else 1.0\n"),
                                           (_GUARD, "    net = Path(nets[float(temp)])\n")],
                                   "the -40 and 85 C copies' bodies unscaled, the copies' first line no longer read",
                                   "resistance"),
    "bench_one_copy": (BENCH, [(_GUARD, _GUARD.replace("copy_at(nets, temp,", "copy_at(nets, 27.0,")
                                .replace("float(temp))", "27.0)"))],
                       "every bench given the 27 C copy", "resistance"),
    "netlist_tc_dropped": (NETLIST, [(_BODY, 'float(v["l"])')], "the copies' bodies unscaled, their first line kept",
                           "resistance"),
    "netlist_tc_inverted": (NETLIST, [(_BODY, 'area.res_body_length(float(v["l"]), 1.0 / body_scale)')],
                            "the copies' bodies scaled by the inverse factor", "resistance"),
}


def render_decks(spec, out: Path) -> dict:
    """Every deck of the comparator's plan rendered by the product as the main job does, none
    simulated: bench.run with ngspice's runner writing each deck and failing it unrun (so the
    noise and speed decks, and the offset decide decks), then each decide deck through
    bench.decide_deck on the copies bench.run made (the noisy kinds need a .noise figure, here
    any). Returns bench.run's result."""
    from blocks.comparator import bench
    from flow import report

    def capture(deck, run_dir, name="deck", *a, **kw):
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / f"{name}.cir").write_text(deck)
        raise ngspice.SimError("not simulated: the deck is only read")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(ngspice, "run", capture)
        res = bench.run(spec, out, 2, str(kit.pdk_dir()), report.Steps(), count=2)
    nets = {float(t): Path(p) for t, p in res["nets"].items()}
    for k, c, t in bench.plan(spec)["decide"]:
        try:
            text = bench.decide_deck(spec, k, c, t, nets, res["cell"], None if k == "offset" else 0.05, count=2)
        except bench.BenchError:
            continue
        p = out / "decide" / f"decide_{k}_{tag(c, t)}" / "decide.cir"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return res


@pytest.fixture(scope="module")
def reference(spec):
    from blocks.comparator import netlist
    return resistors(netlist.comparator_netlist(spec)[0])


@pytest.mark.parametrize("name", ["none"] + list(FAULTS))
def test_planted_tc_fault_fails_the_check(spec, reference, name, monkeypatch):
    need_kit("ngspice")
    d = run_dir(f"cmp_load_tc_fault_{name}")
    if name != "none":
        rel, swaps, why, _ = FAULTS[name]
        sides.load_planted(rel, swaps, why, "tests/test_case_cmp_load_tc.py", d / "planted", monkeypatch)
    res = render_decks(spec, d / "out")
    misses, sim = verdict(d / "out", plan_decks(spec), reference, d / "check")
    if name == "none":
        assert not misses, misses[:8]
        assert set(sim) == set(TEMPS)
        return
    kind = FAULTS[name][3]
    assert misses, name
    if kind == "resistance":
        # the load itself is off at both ends of the range, by the resistance
        for t in ("-40", "85"):
            assert any(m.startswith(f"XRLP in ") and f" at {t} C " in m and "the kit's body TC gives" in m
                       for m in misses), (name, t, misses[:6])
    else:
        # the bench refused the copies it was handed, so the decks at -40 and 85 C were never made
        assert any("the bench rendered no deck" in m for m in misses), misses[:6]
        refused = [v["error"] for v in res["noise"].values() if "not the kit's" in v.get("error", "")]
        assert refused, res["noise"]
        assert all(m.endswith("the bench rendered no deck") for m in misses), misses[:6]
        # and the rows there fail by name, with the bench's reason (every condition fails here,
        # none was simulated; the refusal is what names the TC)
        figs = res["figures"]
        for rid in ("cmp_vout_min", "cmp_drop_model", "cmp_time", "cmp_supply", "cmp_error_temp"):
            why = figs[rid]["reasons"]
            for key in ("tt -40C", "tt 85C"):
                assert "not the kit's x" in why[key] and math.isnan(figs[rid]["values"][key]), (rid, key, why.get(key))


# ---- the check's own gates ------------------------------------------------------------------

@pytest.fixture(scope="module")
def rendered(spec):
    """The product's decks at every condition of the plan, rendered once (none simulated)."""
    need_kit("ngspice")
    d = run_dir("cmp_load_tc_rendered")
    render_decks(spec, d / "out")
    return d / "out"


def _copy(rendered: Path, name: str) -> Path:
    d = run_dir(f"cmp_load_tc_gate_{name}")
    shutil.copytree(rendered, d / "out")
    # the decks include their copies by absolute path: point them at this folder's
    for deck in (d / "out").rglob("*.cir"):
        deck.write_text(deck.read_text().replace(str(rendered.resolve()), str((d / "out").resolve())))
    return d


def _scale_load(net: Path, k: float) -> None:
    """One damage to a copy of a rendered netlist: XRLP's body k times what it is."""
    dl = kitres.res_xhigh()["dl"]
    text = net.read_text()
    new, n = re.subn(r"^(XRLP .* L=)(\S+)$", lambda m: f"{m.group(1)}{dl + k * (float(m.group(2)) - dl):.9f}",
                     text, count=1, flags=re.M)
    assert n == 1
    net.write_text(new)


@pytest.mark.parametrize("k,fails", [(1.0012, True), (1.0008, False), (0.9988, True), (0.9992, False)])
def test_one_load_just_past_the_tolerance_at_one_temperature(spec, reference, rendered, k, fails):
    """XRLP's body scaled by k in the 85 C copy only: 0.12 % off fails (on either side) while
    every other instance and temperature passes; 0.08 % off passes."""
    d = _copy(rendered, f"k{k}")
    _scale_load(next((d / "out").glob("dactrim_comparator_tc_85C.spice")), k)
    misses, _ = verdict(d / "out", plan_decks(spec), reference, d / "check")
    assert bool(misses) == fails, misses
    if fails:
        assert all(m.startswith("XRLP in dactrim_comparator_tc_85C.spice at 85 C") for m in misses), misses


@pytest.mark.parametrize("damage", ["deck_gone", "no_temp", "two_includes", "netlist_gone", "no_resistors",
                                    "one_resistor_gone", "temp_garbled"])
def test_the_check_fails_on_missing_or_garbled_input(spec, reference, rendered, damage):
    d = _copy(rendered, damage)
    out = d / "out"
    deck = out / "noise" / "noise_tt_m40C" / "noise.cir"
    net = out / "dactrim_comparator_tc_m40C.spice"
    text = deck.read_text()
    if damage == "deck_gone":
        deck.unlink()
    elif damage == "no_temp":
        deck.write_text(re.sub(r"^\.temp .*\n", "", text, flags=re.M))
    elif damage == "temp_garbled":
        deck.write_text(re.sub(r"^\.temp .*$", ".temp cold", text, flags=re.M))
    elif damage == "two_includes":
        deck.write_text(re.sub(r"^(\.include .*)$", r"\1\n\1", text, flags=re.M))
    elif damage == "netlist_gone":
        net.unlink()
    elif damage == "no_resistors":
        net.write_text(re.sub(r"^X\S+ .*sky130_fd_pr__res_xhigh_po_.*\n", "", net.read_text(), flags=re.M))
    elif damage == "one_resistor_gone":
        net.write_text(re.sub(r"^XRQM .*\n", "", net.read_text(), flags=re.M))
    misses, _ = verdict(out, plan_decks(spec), reference, d / "check")
    assert misses, damage


def test_an_unprinted_operating_point_is_no_pass(tmp_path):
    """A resistance deck that prints nothing (a model the kit lacks) raises, never a pass."""
    need_kit("ngspice")
    with pytest.raises(Unmeasured):
        measure({27.0: {"x": ("sky130_fd_pr__res_xhigh_po_nokit", 7.2)}}, tmp_path / "nokit")
