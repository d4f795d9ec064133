"""The trim ladder over temperature (blocks/trim/netlist.bench_copies, dacmodel/sizing.py).

ngspice turns res_xhigh_po's body into a voltage-dependent expression and drops the kit's
body TC (models_resistors.spice `resbody`); the heads' TC (`reshead`) it applies. The
ladder's taps are ratios of segments (heads a few % of each) against RTOP (almost all
body), so without the body TC a bench sees a ladder that hardly moves with temperature.
Held here:

- the bench copies: each carries the kit's body factor at its temperature in its bodies
  and its first line, the LVS reference none; a bench refuses a copy for another
  temperature, the reference, or none;
- the taps the main job judged against an independent deck written here (the reference
  netlist, its bodies scaled by the suite's own reading of the kit's TC (tests/kitres.py), one operating
  point per temperature), to a few uV; copies of the product's netlist module with the TC
  dropped or inverted (DELIBERATE TEST BUGs) must disagree with it;
- a ladder at the budget's segment length (no temperature rule) on the same benches: tap
  15 at the independent figures (65.314 / 66.017 / 66.310 mV at -40 / 27 / 85 C) and
  model_tap_err missed at -40 C (0.17 of a spacing);
- the sizing rule: the least mean length on its grid whose drift is within half the
  row's limit, its worst temperature taken in both orders, its ladder within the 200 kohm
  the m1_leak limit assumes.
"""
import math
import re

import numpy as np
import pytest

import kitres
import plants
import sides
from conftest import block, need_kit, run_dir
from blocks.trim import netlist as trim_netlist
from blocks.trim import parts
from dacmodel import area, budget, sizing
from flow import figures, kit, ngspice
from flow.figures import BenchError

TEMPS = (-40.0, 27.0, 85.0)
# the independent figures for the ladder at the budget's segment length (tt, T15, mV)
T15_BUDGET_L = {-40.0: 65.314, 27.0: 66.017, 85.0: 66.310}


# ---- the reference scaled by the suite's own reading of the kit (tests/kitres.py) -------------
def _scaled(text: str, f: float, dl: float) -> str:
    """The reference netlist with every res_xhigh_po body (rs (L - dl) / weff) times f."""
    def one(m):
        return f"{m.group(1)}L={dl + f * (float(m.group(2)) - dl):.9f}"
    return re.sub(r"(sky130_fd_pr__res_xhigh_po_\w+ )L=([\d.]+)", one, text)


def _independent_taps(ref_text: str, d, temps=TEMPS) -> dict:
    """{temp: taps (0 .. 15), V}: the ladder alone from 1.8 V, tt, one op per temperature,
    on the reference netlist scaled here."""
    tc = kitres.res_xhigh()
    d.mkdir(parents=True, exist_ok=True)
    out = {}
    for t in temps:
        net = d / f"ladder_{t:g}.spice"
        net.write_text(_scaled(ref_text, kitres.factor(tc["body"], t), tc["dl"]))
        deck = (f"* independent ladder, {t:g} C\n.lib \"{kit.spice_lib()}\" tt\n.include \"{net}\"\n.temp {t}\n"
                "VDD VDD 0 1.8\nVSS VSS 0 0\nVSUB VSUB 0 0\n"
                "X1 VDD " + " ".join(f"T{k}" for k in range(1, 16)) + " VSS VSUB dactrim_ladder\n"
                ".control\nset num_threads=1\nset numdgt=12\nop\n"
                + "".join(f"let x{k} = v(t{k})\necho TAP{k} $&x{k}\n" for k in range(1, 16)) + "quit\n.endc\n.end\n")
        res = ngspice.run(deck, d / f"run_{t:g}", "ind")
        log = (res["dir"] / "ind.log").read_text()
        got = {int(k): float(v) for k, v in re.findall(r"^TAP(\d+) (\S+)", log, re.M)}
        assert sorted(got) == list(range(1, 16)), log[-2000:]
        out[t] = np.array([0.0] + [got[k] for k in range(1, 16)])
    return out


def _agree(a: dict, b: dict, tol=3e-6) -> bool:
    return set(a) == set(b) and all(np.max(np.abs(np.asarray(a[t]) - np.asarray(b[t]))) < tol for t in a)


@pytest.fixture(scope="module")
def ref(spec):
    need_kit("ngspice")
    d = run_dir("trim_tc")
    win = budget.window(spec)
    return {"dir": d, "win": win, "net": trim_netlist.write_trim(spec, win, d / "trim.spice")}


@pytest.fixture(scope="module")
def independent(ref):
    return _independent_taps(ref["net"].read_text(), ref["dir"] / "independent")


# ---- the bench copies ------------------------------------------------------------------------
def _lengths(text: str) -> list:
    return [float(x) for x in re.findall(r"sky130_fd_pr__res_xhigh_po_\w+ L=([\d.]+)", text)]


def test_copies_scale_the_bodies_and_say_so(spec, ref):
    tc = kitres.res_xhigh()
    nets = trim_netlist.bench_copies(spec, ref["win"], ref["dir"] / "copies", TEMPS)
    base = _lengths(ref["net"].read_text())
    assert len(base) == spec.taps() and "bench copy" not in ref["net"].read_text()
    for t in TEMPS:
        text = nets[t].read_text()
        assert text.startswith("* bench copy: res_xhigh_po bodies x")
        f = kitres.factor(tc["body"], t)
        for a, b in zip(base, _lengths(text)):
            assert (b - tc["dl"]) / (a - tc["dl"]) == pytest.approx(f, abs=1e-5), (t, a, b)
        assert trim_netlist.copy_at(nets, t) == nets[t]
    # the reference itself is what the ladder was before (sizes only)
    assert trim_netlist.trim_netlist(spec, ref["win"]) == ref["net"].read_text()


def test_a_bench_refuses_a_wrong_copy(spec, ref):
    nets = trim_netlist.bench_copies(spec, ref["win"], ref["dir"] / "wrong", (-40.0, 27.0))
    with pytest.raises(BenchError, match="no bench copy of the trim netlist at 85 C"):
        trim_netlist.copy_at(nets, 85.0)
    with pytest.raises(BenchError, match="not the kit's"):
        trim_netlist.copy_at({85.0: nets[-40.0]}, 85.0)
    with pytest.raises(BenchError, match="not a bench copy"):
        trim_netlist.copy_at({27.0: ref["net"]}, 27.0)
    # through a bench: the condition fails by name, the others run
    got = parts.run_taps(spec, {27.0: nets[27.0], 85.0: nets[-40.0]}, ref["dir"] / "wrong_taps",
                         [("tt", 27.0), ("tt", 85.0)])
    assert "taps" in got[("tt", 27.0)] and "not the kit's" in got[("tt", 85.0)]["error"]


# ---- the taps the main job judged, against the independent deck -----------------------------
def test_job_taps_are_the_independent_decks(signoff, independent):
    """Every corner's taps at each temperature (the resistor models are the same in tt, ss
    and ff) within 3 uV of the independent deck's."""
    taps = block(signoff, "trim").details["details"]["parts"]["taps"]
    for t in TEMPS:
        for c in ("tt", "ss", "ff"):
            sim = np.asarray(taps[f"{c} {t:g}C"]["sim"])
            assert np.max(np.abs(sim - independent[t])) < 3e-6, (c, t, sim[-1], independent[t][-1])


# copies of the product's netlist module, each a deliberate test bug, that the comparison must see
TC_FAULTS = {
    "no_tc": ("trim_netlist(spec, win, body_scale=f, lad=lad)", "trim_netlist(spec, win, body_scale=1.0, lad=lad)"),
    "inverted": ("trim_netlist(spec, win, body_scale=f, lad=lad)", "trim_netlist(spec, win, body_scale=1.0 / f, lad=lad)"),
}


@pytest.mark.parametrize("name", ["none"] + list(TC_FAULTS))
def test_dropped_tc_disagrees_with_the_independent_deck(spec, ref, independent, name, monkeypatch):
    mod = sides.load_planted("blocks/trim/netlist.py", TC_FAULTS.get(name),
                             f"the bench copies' body TC planted wrong ({name})", "tests/test_trim_tc.py",
                             run_dir(f"trim_tc_fault_{name}"), monkeypatch)
    d = ref["dir"] / f"fault_{name}"
    nets = mod.bench_copies(spec, ref["win"], d / "tc", TEMPS)
    got = parts.run_taps(spec, nets, d / "taps", [("tt", t) for t in TEMPS])
    assert _agree({t: got[("tt", t)]["taps"] for t in TEMPS}, independent) == (name == "none")


# ---- the ladder at the budget's length: the miss the rule removes ----------------------------
def test_budget_length_ladder_misses_model_tap_err_cold(spec, ref):
    """At the budget's 1.41 um segments (no drift target) the benches read tap 15 where the
    independent figures put it, and model_tap_err misses at -40 C by the hand figure
    (0.166 of a spacing, sizing's own equations: within 3 %); at 27 C it is met."""
    cfg = sizing.config(spec)
    lad = sizing.ladder_for(dict(cfg, drift=math.inf), ref["win"]["taps"])
    assert lad["mean_l"] == spec.raw["dac"]["ladder"]["l_seg"]
    d = ref["dir"] / "budget_length"
    nets = trim_netlist.bench_copies(spec, ref["win"], d / "tc", TEMPS, lad=lad)
    taps = parts.run_taps(spec, nets, d / "taps", [("tt", t) for t in TEMPS])
    for t in TEMPS:
        assert taps[("tt", t)]["taps"][-1] * 1e3 == pytest.approx(T15_BUDGET_L[t], abs=0.003), t
    F = figures.Figures(spec)
    with plants.trim_models(parts, {"taps": np.asarray(lad["taps"])}):
        parts.figures(spec, taps, {"error": "not run here"}, {}, F, ref["win"])
    v = F.figs["model_tap_err"]["values"]
    row = spec.rows["model_tap_err"]
    assert not row.judge(v["tt -40C"]) and row.judge(v["tt 27C"]), v
    assert v["tt -40C"] == pytest.approx(sizing.drift(lad, cfg)[0], rel=0.03)
    assert sizing.drift(lad, cfg)[1] == -40.0


# ---- the sizing rule (no simulator) ----------------------------------------------------------
def test_rule_takes_the_least_length(spec):
    need_kit()
    cfg = sizing.config(spec)
    win = budget.window(spec)
    lad = sizing.ladder(spec, win)
    assert cfg["drift"] == spec.rows["model_tap_err"].max / 2 and cfg["temps"] == TEMPS
    assert lad["mean_l"] >= spec.raw["dac"]["ladder"]["l_seg"]
    assert lad["drift"] <= cfg["drift"]
    shorter = sizing._drawn(cfg, win["taps"], round(lad["mean_l"] - sizing.STEP, 3))
    assert sizing.drift(shorter, cfg)[0] > cfg["drift"]
    # the m1_leak limit's premise: no tap sees more than R_LADDER
    assert lad["r_lad"] <= area.R_LADDER


def test_rule_against_hand_equations(spec):
    """sizing.taps_at against the kit's equations written out here (this file's TC)."""
    need_kit()
    tc = kitres.res_xhigh()
    lad = sizing.ladder(spec, budget.window(spec))

    def r(length, w, t):
        we = w - 0.056 - 0.0672 * max(0.69 - w, 0.0)
        return (2 * 188.2 / (we + 1.41) * kitres.factor(tc["head"], t) + 2000.0 * (length - tc["dl"]) / we * kitres.factor(tc["body"], t))
    for t in TEMPS:
        seg = [r(x, lad["seg_w"], t) for x in lad["seg_l"]]
        top = r(lad["top_l"], lad["top_w"], t)
        hand = 1.8 * np.concatenate(([0.0], np.cumsum(seg))) / (sum(seg) + top)
        assert np.max(np.abs(sizing.taps_at(lad, 1.8, t, sizing.config(spec)["tc"]) - hand)) < 1e-12


@pytest.mark.parametrize("temps", [(-40.0, 85.0), (85.0, -40.0)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_rule_holds_the_worst_temperature_in_both_orders(spec, temps, sign):
    """The body TC as the kit's (cold end worst) and of the other sign (hot end worst), the
    temperatures in both orders: the drift is the greater move, its temperature the one
    that makes it, and the rule keeps every temperature within the target."""
    need_kit()
    cfg = sizing.config(spec)
    b = cfg["tc"]["body"]
    cfg = dict(cfg, temps=temps, tc=dict(cfg["tc"], body=(sign * b[0], b[1], b[2])))
    win = budget.window(spec)
    lad = sizing.ladder_for(cfg, win["taps"])
    v0 = np.asarray(lad["taps"])
    sp = float(np.min(np.diff(v0)))
    moves = {t: float(np.max(np.abs(sizing.taps_at(lad, cfg["vdd"], t, cfg["tc"]) - v0))) / sp for t in temps}
    assert moves[-40.0] != pytest.approx(moves[85.0], rel=0.05)
    worst = max(moves, key=moves.get)
    assert lad["drift"] == pytest.approx(moves[worst], rel=1e-12) and lad["drift_temp"] == worst
    assert all(m <= cfg["drift"] for m in moves.values())


def test_rule_gives_up_with_one_line(spec):
    need_kit()
    cfg = dict(sizing.config(spec), drift=1e-9)
    with pytest.raises(ValueError, match="no mean segment length up to"):
        sizing.ladder_for(cfg, budget.window(spec)["taps"])


# ---- the matrix's real-path deck takes the copy for its temperature --------------------------
def test_matrix_path_deck_takes_the_copy(spec, ref):
    from blocks.matrix import bench as mbench, netlist as mnet
    need_kit()
    nl = mnet.write(spec, ref["dir"] / "matrix.spice")
    nets = trim_netlist.bench_copies(spec, ref["win"], ref["dir"] / "mat", (27.0,))
    plan = mbench.plan_dc(spec, nl, ref["dir"] / "mat_run", [("tt", 27.0), ("tt", 85.0)], sweep_at=(),
                          path=nets, name="path")
    (job, _), (none, read) = plan
    assert f'.include "{nets[27.0].resolve()}"' in job[0]
    assert none is None and "no bench copy of the trim netlist at 85 C" in read({})["error"]
