"""The full 4+4 matrix (blocks/matrix): its rows at every condition they name, the netlist as
the LVS reference with every unary cell's p-well its own net, the untrimmed transfer against
the M1 model over 30 dies and die by die (a bit swapped, a factor of 2 or a sense flipped
fails), and the planted faults (tests/cases/matrix_faults.yaml) caught by their rows, each
naming the one cell while the rest pass."""
import contextlib
import re

import numpy as np
import pytest

import plants
from conftest import assert_measured, block, load_cases, need_kit, run_dir
from blocks.matrix import bench, figures as mfig, model, netlist
from blocks.matrix import run as runner
from flow import figures, gates, kit
from flow import netlist as flow_netlist
from flow import spec as speclib

ROWS = [r for r in speclib.load().rows if r.startswith("mat_")] + ["fs_accuracy"]
CASES = load_cases("matrix_faults.yaml")


class _Steps:
    def step(self, name):
        return contextlib.nullcontext()


@pytest.fixture(scope="module")
def mat(signoff):
    return block(signoff, "matrix").details


@pytest.mark.parametrize("rid", ROWS)
def test_rows_measured_at_every_condition(signoff, spec, rid):
    """Every matrix row holds a figure at each condition it names; the gating ones are met."""
    assert_measured(signoff, spec, rid)


def test_netlist_is_the_lvs_reference(spec):
    """Only the kit's devices and own subckts; 15 unary cells, each on its own body pin B<k>;
    the binary units, the replicas and C on PREF; the bits 1, 2, 4, 8 units of dac.binary."""
    text = netlist.matrix_netlist(spec)
    top = text.split(f".subckt {netlist.CELL} ")[1]
    assert top.splitlines()[0].split() == netlist.ports(spec)
    body = top[:top.index(f".ends {netlist.CELL}")].splitlines()[1:]
    cells = [l.split() for l in body if re.match(r"XU\d+ ", l)]
    assert [c[7] for c in cells] == [f"B{k}" for k in range(15)]
    assert len({c[7] for c in cells}) == 15
    for sub in re.findall(r"^\.subckt (\S+)", text, re.M):
        part = text.split(f".subckt {sub} ")[1]
        for line in part[:part.index(f".ends {sub}")].splitlines()[1:]:
            if line.strip() and not line.startswith("*"):
                assert line[0] == "X", line
    for b in range(4):
        part = text.split(f".subckt dactrim_binary_bit{2 ** b} ")[1]
        part = part[:part.index(".ends")]
        units = [l for l in part.splitlines() if l.startswith("XU")]
        assert len(units) == 2 ** b and all(l.split()[4] == "PREF" and "L=3.0 W=3.0" in l for l in units)


def test_untrimmed_against_the_model(mat, spec):
    """30 dies from the spec's seeds: their mean max |INL| / |DNL| against the model's 10000,
    and die by die the model's transfer of the measured elements against the 256-code sweep."""
    d = mat["details"]["mc"]["tt 27C"]
    assert d["dies"] == spec.raw["matrix"]["mc"]["count"] >= 30
    assert d["die_err"] <= spec.rows["mat_die_err"].max
    assert np.allclose(d["inl"], d["inl_numpy"], atol=spec.rows["mat_die_err"].max)


@pytest.mark.parametrize("plant", ["swap_bits_1_2", "bit3_x2", "cell7_sense"])
def test_die_check_catches_a_swap_a_factor_of_2_and_a_sense(mat, spec, plant):
    """The per-die check on the main job's dies with one element planted wrong on the numpy
    side (two bits swapped, bit 3 doubled, cell 7 counted on the other output): past its limit."""
    raw = mat["mc"][("tt", 27.0)]
    el = raw["el"].copy()
    if plant == "swap_bits_1_2":
        el[:, [16, 17]] = el[:, [17, 16]]
    elif plant == "bit3_x2":
        el[:, 18] *= 2
    else:
        el[:, 7] *= -1
    e = mfig.split(spec, el)
    inl_n, dnl_n = model.die_inl_dnl(e["cells"], e["bits"])
    from dacmodel.calmodel import inl_dnl
    inl_s, dnl_s = inl_dnl(raw["tr"])
    err = max(np.abs(inl_n - inl_s).max(), np.abs(dnl_n - dnl_s).max())
    assert err > spec.rows["mat_die_err"].max, (plant, err)


@pytest.mark.parametrize("rid", ("mat_fs_model", "mat_ns_model", "mat_headroom_model", "mat_supply_model",
                                 "mat_inl_model", "mat_dnl_model"))
def test_model_rows_catch_a_factor_of_2(signoff, spec, rid):
    r = spec.rows[rid]
    for v in signoff["figs"][rid]["values"].values():
        assert not r.judge(v * 2) and not r.judge(v / 2), (rid, v)


def test_real_trim_path_at_the_reference_code(mat, spec):
    """The p-wells driven through blocks/trim's ladder and the 15 muxes at the reference code:
    every cell where the ideal tap puts it."""
    d = mat["details"]["path"]["tt 27C"]
    assert len(d["err_pct"]) == 15 and max(d["err_pct"]) <= spec.rows["mat_path_err"].max


def damage(entry: dict, n: int):
    """A case's `damage` on the rendered matrix: unary cell `cell` is its instance XU<cell> in
    dactrim_matrix (plants.cell_damage)."""
    return plants.cell_damage(entry, n, netlist.CELL, flow_netlist.CELL, inst="XU{k}")


def test_damage_points_one_cell_at_a_damaged_copy(spec):
    """Each case's damage on the rendered matrix: one instance line and the copy's device
    lines change, nothing else; a cell or device not there is refused."""
    text = netlist.matrix_netlist(spec)
    n = netlist.n_cells(spec)
    for case in CASES:
        out = damage(case["damage"], n)(text)
        k = case["damage"]["cell"]
        copy = f"{flow_netlist.CELL}_planted{k}"
        assert out != text and re.search(rf"^XU{k} .* {copy}$", out, re.M)
        assert len(re.findall(rf"^X\S+ .* {copy}$", out, re.M)) == 1
        assert [ln for ln in text.splitlines() if ln not in out.splitlines()] == re.findall(
            rf"^XU{k} .* {flow_netlist.CELL}$", text, re.M), case["name"]
    for bad in ({"cell": n, "device": "XC", "l": 8.0}, {"cell": 3, "device": "XQ", "l": 8.0},
                {"cell": 3, "device": "XC"}, {"cell": 3, "device": "XC", "nf": 2}):
        with pytest.raises(plants.PlantError):
            damage(bad, n)(text)


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_planted_fault(spec, case, monkeypatch):
    """The fault's short form (the DC bench at the case's conditions, the 256 codes at tt 27 C)
    on a damaged copy of the rendered matrix (the renderer the run calls is wrapped): each
    named row fails at every condition, naming the cell; the cells not planted pass."""
    need_kit("ngspice")
    conds = [(c, float(t)) for c, t in case["conditions"]]
    hit = plants.on_render(monkeypatch, netlist, "matrix_netlist", damage(case["damage"], netlist.n_cells(spec)))
    res = runner.run(spec, run_dir(f"matrix_{case['name']}"), 2, str(kit.pdk_dir()), _Steps(),
                     conditions=conds, mc_count=0, path_at=())
    assert hit, "the damage reached no rendered matrix"
    assert f"{flow_netlist.CELL}_planted" in res["netlist"].read_text()
    verdicts = {v["id"]: v for v in gates.judge(spec, res["figures"])}
    for rid, name in case["fail"].items():
        v = verdicts[rid]
        assert v["status"] == "miss", (rid, v)
        if name:
            reasons = res["figures"][rid]["reasons"]
            assert reasons and all(name in reasons[figures.cond_key(c, t)] for c, t in conds), (rid, reasons)
        print(f"planted {case['name']}: {rid} {v['status']} at {v['where']}: {v.get('reason')}")
    for k, d in res["details"]["nominal"].items():
        if case["name"] == "unit_source_x1p5":
            assert d["window_out"] == [6], k
        else:
            hr = res["dc"][tuple(_key(k))]["hr"]
            names = [n for n, _, _ in bench.headroom_devices(spec)]
            m = np.minimum(hr["hv_lo"] - hr["hs_lo"], hr["hv_hi"] - hr["hs_hi"])
            bad = [names[i] for i in np.nonzero(m < spec.rows["mat_headroom"].min)[0]]
            assert bad and all(n.startswith("cell 3 ") for n in bad), (k, bad)


def _key(k):
    c, t = k.split()
    return c, float(t[:-1])


def test_a_deck_that_cannot_run_fails_named_rows(spec):
    """A broken design is failing rows with the reason, never a traceback: a DC deck that did
    not run at one condition fails every nominal row there and only there; a Monte Carlo that
    did not run fails its rows and its seed row."""
    conds = spec.grid("matrix", kinds=("block", "stretch"))
    dc = {c: {"error": "dc bench: ngspice x.cir: singular matrix"} for c in conds[:1]}
    mc = {("tt", 27.0): {"error": "matrix Monte Carlo: deck 0: no tr.prn", "decks": []}}
    figs, _ = mfig.figures(spec, dc, mc, {}, {})
    key = figures.cond_key(*conds[0])
    for rid in mfig.NOMINAL_ROWS:
        if key in figs[rid]["values"]:
            assert figs[rid]["values"][key] != figs[rid]["values"][key] and "singular" in figs[rid]["reasons"][key]
    verdicts = {v["id"]: v for v in gates.judge(spec, figs)}
    for rid in ("mat_inl_model", "mat_dnl_model", "mat_die_err", "mat_mc_seed"):
        assert verdicts[rid]["status"] == "miss", rid


def test_a_die_drawn_from_another_seed_fails_its_row(spec):
    """Each deck's seed read back (setseed's first re-seed) against matrix.mc.seed + j."""
    want = int(spec.raw["matrix"]["mc"]["seed"])
    mc = {("tt", 27.0): {"error": "x", "decks": [(want, {"ran": {"seed": want}}), (want + 1, {"ran": {"seed": None}})]}}
    figs, _ = mfig.figures(spec, {}, mc, {}, {})
    v = {x["id"]: x for x in gates.judge(spec, figs)}["mat_mc_seed"]
    assert v["status"] == "miss" and v["value"] == 1 and "deck 1" in v["reason"], v


def test_report_shows_the_pictures(signoff, mat):
    """The report's pictures: INL over the codes (the dies and the nominal matrix) and the
    dies' distribution against the model's, written beside the block's results."""
    pics = mat["details"]["plots"]
    assert set(pics) == {"inl_codes", "untrimmed_cdf"}
    for p in pics.values():
        text = open(p).read()
        assert text.startswith("<svg") and text.count("<polyline") >= 3
    secs = dict(block(signoff, "matrix").sections)
    assert secs["Pictures"].count("](matrix/") == len(pics)


def test_every_monte_carlo_deck_draws_from_setseed(spec, tmp_path):
    """However few dies a deck holds (a last deck of one), it draws them from setseed and
    carries no .option seed (with one, mc_source redraws the same die); the nominal decks fix
    their seed with .option seed."""
    nl = netlist.write(spec, tmp_path / "m.spice")
    tpl = bench.env()
    for n in (1, 2):
        deck = tpl.get_template("mc.cir.j2").render(b=bench.params(spec, "tt", 27.0, nl, mc=True, count=n, seed=7))
        assert "setseed 7" in deck and ".option seed=" not in deck
    deck = tpl.get_template("dc.cir.j2").render(b=bench.params(spec, "tt", 27.0, nl))
    assert f".option seed={spec.raw['matrix']['mc']['seed']}" in deck and "setseed" not in deck
