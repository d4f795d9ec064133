"""The trim path (blocks/trim/bench.py): every code through the ladder and the mux into the
row's cells, and the p-well's settling. The rows at every condition come from the main job
(the `signoff` fixture runs the trim block); the planted faults (damage to copies of the path
deck: two taps shorted, a select bit stuck) run short forms here."""
import re
from pathlib import Path

import numpy as np
import pytest

import plants
import sides
from conftest import block, need_kit, run_dir, spec_with
from blocks.trim import bench
from blocks.trim import netlist as trim_netlist
from flow import figures, gates, kit, netlist, ngspice

ROWS = ("trim_step_min", "trim_step_max", "model_code_err", "trim_range", "pw_leak", "model_pw_leak_ratio",
        "mux_settle", "model_settle_ratio")


@pytest.mark.parametrize("rid", ROWS)
def test_trim_rows_met_at_every_condition(signoff, spec, rid):
    v = {x["id"]: x for x in signoff["verdicts"]}[rid]
    assert v["status"] == "met", v
    want = {figures.cond_key(c, t) for c in spec.rows[rid].corners for t in spec.rows[rid].temps}
    assert want <= set(signoff["figs"][rid]["values"]), (rid, want - set(signoff["figs"][rid]["values"]))


def test_every_code_reaches_its_cell(signoff, spec):
    """Codes 0..15 put each p-well on its tap (the mux's drop is pA x kohm), the current
    rises code by code, and the reference code is 16 I_LSB within the replica's error."""
    path = block(signoff, "trim").details["path"]
    win = bench.cell_bench.window(spec)
    for (corner, temp), r in path.items():
        for k in range(spec.cells()):
            assert np.allclose(r[f"vb{k}"], r["taps"], atol=1e-5), (corner, temp, k)
            assert np.all(np.diff(r[f"i{k}"]) > 0)
            assert r[f"i{k}"][win["ref_tap"]] == pytest.approx(16 * spec.const("i_lsb"), rel=0.01)


def _sides(ratio) -> tuple[float, float]:
    """(down, up): how far a cell's current reaches below and above its reference code, read
    at the window's ends (the curve rises code by code: test_every_code_reaches_its_cell)."""
    return 1.0 - float(ratio[0]), float(ratio[-1]) - 1.0


def test_row3_is_the_weaker_side_of_the_least_cell(signoff, spec):
    """Row 3 from the main job's own readings, reduced here: each cell's weaker side (its
    current at codes 0 and 15 against the reference code), the least cell, over the spine's
    Monte Carlo sigma. The cells' two sides differ by more than 5 %, so a row taken on the
    stronger side cannot pass. (The path's cells are nominal, alike: the least cell against
    the greatest is held on unequal cells by tests/sides/trim.py.)"""
    path = block(signoff, "trim").details["path"]
    cell = block(signoff, "unary_cell").details["det"]
    ref = bench.cell_bench.window(spec)["ref_tap"]
    row = spec.rows["trim_range"]
    apart = []
    for (corner, temp), r in path.items():
        if corner not in row.corners or temp not in row.temps:
            continue
        key = figures.cond_key(corner, temp)
        sides = [_sides(np.asarray(r[f"i{k}"]) / r[f"i{k}"][ref]) for k in range(spec.cells())]
        weaker = sorted(sorted(s)[0] for s in sides)
        want = weaker[0] / cell["mc"][key]["sigma"]
        assert signoff["figs"]["trim_range"]["values"][key] == pytest.approx(want, rel=1e-9), key
        apart.append(sorted(abs(u / d - 1.0) for d, u in sides)[0])
    assert apart and sorted(apart)[0] > 0.05, apart


def test_row3_against_the_cells_own_sweep(signoff, spec):
    """The path's cells against an independent simulation of the same cells: the spine's DC
    bench (its own deck: ideal taps, no ladder, no mux). At each of row 3's conditions each
    cell's weaker side agrees within 1 %, and its stronger side lies more than 3 % beyond: a
    row read on the other side would not agree."""
    path = block(signoff, "trim").details["path"]
    spine = block(signoff, "unary_cell").details["det"]["trim"]
    ref = bench.cell_bench.window(spec)["ref_tap"]
    row = spec.rows["trim_range"]
    for (corner, temp), r in path.items():
        if corner not in row.corners or temp not in row.temps:
            continue
        key = figures.cond_key(corner, temp)
        for k in range(spec.cells()):
            d, u = _sides(np.asarray(r[f"i{k}"]) / r[f"i{k}"][ref])
            sd, su = _sides(spine[key]["cells"][k]["ratio"])
            weak, strong = (sd, su) if sd < su else (su, sd)
            assert (d if sd < su else u) == pytest.approx(weak, rel=0.01), (key, k, (d, u), (sd, su))
            assert abs(strong / weak - 1.0) > 0.03, (key, k, (sd, su))


# ---- row 5: the p-well's forward current at the window top ------------------------------------

def _row5_conditions(spec, path):
    row = spec.rows["pw_leak"]
    return [(c, t) for (c, t) in path if c in row.corners and t in row.temps]


def _forward(r, k) -> int:
    """Cell k's code where its p-well sits highest, from the job's own vectors."""
    vb = [float(x) for x in r[f"vb{k}"]]
    return vb.index(sorted(vb)[-1])


def test_row5_is_the_p_well_current_at_the_forward_end(signoff, spec):
    """Row 5 from the main job's own readings, reduced here: each cell's body current at the
    code where its p-well sits highest (the window top, code 15), the greatest cell. One code
    down reads more than 10 % less and code 0 the other sign (the drains' reverse current
    alone: the sources' junctions are at 0 V), so a row read at another code cannot equal
    it; what the window-top tap supplies differs by more than 10 % at some condition (the
    mux's junctions feed the node), and the row is not that either."""
    path = block(signoff, "trim").details["path"]
    conds = _row5_conditions(spec, path)
    assert {figures.cond_key(c, t) for c, t in conds} == set(signoff["figs"]["pw_leak"]["values"])
    apart = []
    for corner, temp in conds:
        r = path[(corner, temp)]
        top = [_forward(r, k) for k in range(spec.cells())]
        assert top == [len(r["taps"]) - 1] * spec.cells(), top
        leaks = sorted(abs(float(r[f"ib{k}"][t])) for k, t in enumerate(top))
        assert signoff["figs"]["pw_leak"]["values"][figures.cond_key(corner, temp)] == pytest.approx(leaks[-1], rel=1e-9)
        for k, t in enumerate(top):
            ib = [float(x) for x in r[f"ib{k}"]]
            assert ib[t] > 0 and ib[t - 1] < 0.9 * ib[t] and ib[0] < 0, (corner, k, ib)
            apart.append(abs(float(r[f"ia{k}"][t]) / ib[t] - 1.0))
    assert sorted(apart)[-1] > 0.1, apart


def _row_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {name}"
    return m.group(1).split()


def body_deck(spec, row_net: Path, corner: str, temp: float, v_top: float) -> tuple[str, list[str]]:
    """An independent deck, written here (none of the product's templates, readers or body
    expressions): the row tile's schematic alone, every p-well on its own ideal source at
    v_top. The row puts nothing but its units' bodies on B<k>, so the current that source
    delivers is the p-well's. The spec's cascode and output bias, cell 0 steered to OUTP,
    the others to OUTN; a DC sweep of the gate line finds where cell 0 sinks 16 I_LSB (where
    the path bench's replica puts it), then one operating point there."""
    ports = _row_ports(row_net.read_text(), netlist.ROW)
    bodies = [p for p in ports if re.fullmatch(r"B\d+", p)]
    v = {"VCAS": spec.value("bias", "vcas"), "OUTP": spec.value("bias", "vout"),
         "OUTN": spec.value("bias", "vout"), "VSS": 0.0, "VSUB": 0.0, "VDNW": spec.value("bias", "vdnw"),
         "VBIAS": 0.7}
    v.update({b: v_top for b in bodies})
    for p in ports:
        m = re.fullmatch(r"SW([PN])(\d+)", p)
        if m:     # cell 0 on OUTP
            on = (m.group(1) == "P") == (m.group(2) == "0")
            v[p] = spec.value("bias", "vsw_hi") if on else spec.value("bias", "vsw_lo")
    assert set(v) == set(ports), set(ports) ^ set(v)
    lines = [f"* row 5 independent: {netlist.ROW} alone, p-wells at {v_top:.6f} V, {corner} {temp:g} C",
             f'.lib "{kit.spice_lib()}" {spec.lib(corner)}', f'.include "{row_net}"', f".temp {temp:g}",
             "* the default gmin (1e-12 S) across every junction would add ~20 % to pA body currents",
             ".option gmin=1e-15"]
    lines += [f"V{p} {p} 0 {x:.9g}" for p, x in v.items()]
    lines += [f"X1 {' '.join(ports)} {netlist.ROW}", ".control", "set num_threads=1", "set wr_vecnames",
              "set wr_singlescale", "dc VVBIAS 0.3 1.2 0.002", "let iop = -i(vOUTP)",
              f"meas dc vg16 find v(VBIAS) when iop={16 * spec.const('i_lsb'):.6e}", "alter VVBIAS dc = $&vg16",
              "op", "let iop = -i(vOUTP)"]
    lines += [f"let i{b} = -i(v{b})" for b in bodies]
    lines += [f"wrdata body.txt iop {' '.join('i' + b for b in bodies)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", bodies


def test_row5_against_an_independent_deck(signoff, spec):
    """Each cell's p-well current in the main job's path bench (through the ladder and its
    mux) against the independent deck above at the window-top voltage the job's ladder gave,
    every condition of row 5: within 1 % (they read 0.1 % apart). A reading at code 14 is ~14 %
    off, a factor of 2 or a sign far off."""
    path = block(signoff, "trim").details["path"]
    row_net = Path(block(signoff, "unary_cell").details["sch"])
    conds = _row5_conditions(spec, path)
    jobs, names = [], []
    for corner, temp in conds:
        v_top = sorted(float(x) for x in path[(corner, temp)]["taps"])[-1]
        deck, names = body_deck(spec, row_net, corner, temp, v_top)
        jobs.append((deck, run_dir(f"trim_row5_{figures.tag(corner, temp)}"), "deck"))
    assert conds and len(names) == spec.cells()
    for (corner, temp), res in zip(conds, ngspice.run_many(jobs, 2)):
        assert "error" not in res, res
        got = ngspice.read_wrdata(Path(res["dir"]) / "body.txt")
        assert got["iop"][0] == pytest.approx(16 * spec.const("i_lsb"), rel=1e-3)
        r = path[(corner, temp)]
        sim = []
        for k, b in enumerate(names):
            want = float(got["i" + b][0])
            assert want > 0
            job = float(r[f"ib{k}"][_forward(r, k)])
            assert job == pytest.approx(want, rel=0.01), (corner, temp, k, job, want)
            sim.append(want)
        key = figures.cond_key(corner, temp)
        assert signoff["figs"]["pw_leak"]["values"][key] == pytest.approx(sorted(sim)[-1], rel=0.01), key


# row 5's reading planted wrong in a copy of blocks/trim/bench.py; each must fail
# model_pw_leak_ratio on the main job's own readings (the product, unchanged, meets it)
READ = 'float(rd[f"ib{k}"][fwd])'
ROW5_FAULTS = {
    "code_0": (READ, 'float(rd[f"ib{k}"][0])'),          # the p-well on VSS, not the window top
    "code_14": (READ, 'float(rd[f"ib{k}"][fwd - 1])'),
    "sign": (READ, '-float(rd[f"ib{k}"][fwd])'),
    "half": (READ, '0.5 * float(rd[f"ib{k}"][fwd])'),
    "double": (READ, '2.0 * float(rd[f"ib{k}"][fwd])'),
    "tap_supply": (READ, 'float(rd[f"ia{k}"][fwd])'),
    "tap_supply_code_0": (READ, 'float(rd[f"ia{k}"][0])'),
    "model_at_vss": ('top = greatest(rd["taps"], "tap")', 'top = least(rd["taps"], "tap")'),
}


@pytest.mark.parametrize("name", ["none"] + list(ROW5_FAULTS))
def test_row5_reading_faults_fail_a_named_row(signoff, spec, name, monkeypatch):
    mod = sides.load_planted("blocks/trim/bench.py", ROW5_FAULTS.get(name), f"row 5's reading planted wrong ({name})",
                             "tests/test_trim_path.py", run_dir(f"trim_row5_fault_{name}"), monkeypatch)
    path = block(signoff, "trim").details["path"]
    conds = _row5_conditions(spec, path)
    F = figures.Figures(spec)
    mod.path_figures(spec, {c: path[c] for c in conds}, str(kit.pdk_dir()), {}, F)
    got = {v["id"]: v for v in gates.judge(spec, F.figs)}
    want = "met" if name == "none" else "miss"
    assert got["model_pw_leak_ratio"]["status"] == want, got["model_pw_leak_ratio"]
    assert got["pw_leak"]["status"] == "met", got["pw_leak"]      # row 5's limit is far above any of them


@pytest.fixture(scope="module")
def nets(spec):
    need_kit("ngspice")
    d = run_dir("trim_path_nets")
    win = bench.cell_bench.window(spec)
    return {"row": netlist.write_row(spec, d / "row.spice"), "trim": trim_netlist.bench_copies(spec, win, d / "tc", [27.0])}


short_taps = plants.short_taps    # the damage both trim test files plant


def stuck_bit(bit: int, level: int, vdd: float):
    """Damage to a rendered path deck: the moving muxes' select bit S<bit> (its bench source
    BS<bit>, decoded from the code) replaced by a constant level (0: VSS, 1: VDD)."""
    if level not in (0, 1):
        raise plants.PlantError(f"stuck_bit: level 0 or 1, got {level!r}")

    def damage(deck):
        out, n = re.subn(rf"^BS{bit} S{bit} 0 V = .*$", f"VPLANT_S{bit} S{bit} 0 {vdd * level}", deck, flags=re.M)
        if n != 1:
            raise plants.PlantError(f"no single select-bit source BS{bit} in the deck")
        return out
    return damage


def _short(spec, nets, name, damage=None, monkeypatch=None):
    d = run_dir(f"trim_path_{name}")
    hit = plants.on_decks(monkeypatch, damage, lambda rd, n: n == "path") if damage else None
    path = bench.run_path(spec, nets["row"], nets["trim"], d, [("tt", 27.0)], workers=2)
    if damage:
        assert len(hit) == 1, hit      # the one path deck (tt 27 C)
    F = figures.Figures(spec)
    det = bench.path_figures(spec, path, str(kit.pdk_dir()), {"tt 27C": 0.0193}, F)
    return {v["id"]: v for v in gates.judge(spec, F.figs)}, det["tt 27C"]


def test_nominal_short_form_meets_the_path_rows(spec, nets):
    got, _ = _short(spec, nets, "nominal")
    for rid in ("trim_step_min", "trim_step_max", "model_code_err", "trim_range"):
        assert got[rid]["status"] == "met", got[rid]


def test_planted_shorted_taps_fail_and_name_the_code(spec, nets, monkeypatch):
    """Taps 7 and 8 shorted (mission; a 0 V source between T7 and T8 in a copy of the path
    deck): a zero step, and the step from code 7 to 8 is the one the model's comparison names
    (every other step grows by ~1/14: the ladder lost a segment)."""
    got, d = _short(spec, nets, "short78", lambda deck: short_taps(deck, "T7", "T8"), monkeypatch)
    assert got["trim_step_min"]["status"] == "miss" and got["model_code_err"]["status"] == "miss"
    for c in d["cells"]:
        assert c["worst_step"] == 7 and c["step_err"][7] < -0.9, c["step_err"]
        assert max(abs(e) for k, e in enumerate(c["step_err"]) if k != 7) < 0.2
    assert min(min(c["steps"]) for c in d["cells"]) < 0.1 * max(max(c["steps"]) for c in d["cells"])


@pytest.mark.parametrize("bit", [0, 3])
def test_planted_stuck_select_bit_fails_the_per_code_check(spec, nets, bit, monkeypatch):
    """One select bit stuck low (its source a constant 0 V in a copy of the path deck): every
    code with that bit set reads the tap 2**bit lower, so those codes sit 2**bit model steps
    under the others (relative to the reference code)."""
    got, d = _short(spec, nets, f"stuck{bit}", stuck_bit(bit, 0, spec.const("vdd")), monkeypatch)
    assert got["model_code_err"]["status"] == "miss"
    err = np.asarray(d["cells"][0]["code_err"])
    on = np.array([(c >> bit) & 1 for c in range(len(err))], dtype=bool)
    assert err[~on].mean() - err[on].mean() == pytest.approx(2 ** bit, rel=0.2)


def test_planted_damage_refuses_what_is_not_in_the_deck():
    """The damage helpers above fail (never pass unplanted) on nets, bits or levels the deck
    does not hold: a tap past the ladder's, a fifth select bit, a level other than 0 or 1."""
    deck = ("XL VDD " + " ".join(f"T{k}" for k in range(1, 16)) + " VSS VSUB dactrim_ladder\n"
            "XM0 VSS T1 T2 T15_0 B0 S0 S1 S2 S3 VDD VSS VSUB dactrim_mux16\n"
            + "".join(f"BS{j} S{j} 0 V = 1.8 * (floor(v(code) / {2 ** j}))\n" for j in range(4)))
    assert "VPLANT_SHORT T7 T8 0" in short_taps(deck, "T7", "T8")
    assert "VPLANT_S3 S3 0 0.0" in stuck_bit(3, 0, 1.8)(deck)
    for bad in (lambda: short_taps(deck, "T15", "T16"), lambda: short_taps(deck, "T0", "T1"),
                lambda: stuck_bit(4, 0, 1.8)(deck), lambda: stuck_bit(0, 2, 1.8)):
        with pytest.raises(plants.PlantError):
            bad()


def test_settle_model_catches_a_factor_of_two(spec, signoff):
    """The settling row's band fails a model off by 2 either way; the model's time grows
    with the p-well's capacitance (more extracted C settles slower)."""
    st = block(signoff, "trim").details["details"]["settle"]
    m = st["model"]
    ratio = st["t_settle"] / m["t_settle"]
    assert ratio == pytest.approx(signoff["figs"]["model_settle_ratio"]["values"]["ss -40C"])
    r = spec.rows["model_settle_ratio"]
    assert r.judge(ratio) and not r.judge(ratio * 2.0) and not r.judge(ratio / 2.0)
    kd = str(kit.pdk_dir())
    lo = bench.settle_model(spec, kd, "ss", -40.0, 0.0, m["r_on"])
    hi = bench.settle_model(spec, kd, "ss", -40.0, 100e-15, m["r_on"])
    assert lo["t_settle"] < m["t_settle"] < hi["t_settle"]


@pytest.fixture(scope="module")
def short_settle(spec, signoff):
    """The settling bench at 600 steps (60 ns): its result and run folder."""
    short = spec_with({"trim": {"settle": {"steps": 600}}}, "trim_settle_short")
    pex = block(signoff, "unary_cell").provides["row_pex"]
    win = bench.cell_bench.window(spec)
    d = run_dir("trim_settle_short")
    nets = trim_netlist.bench_copies(spec, win, d / "tc", [float(spec.raw["trim"]["settle"]["temp"])])
    run = bench.run_settle(short, pex, nets, d / "settle", 1)
    assert "error" not in run, run
    return {"run": run, "dir": d / "settle" / "settle", "spec": short}


def test_a_run_shorter_than_the_recovery_fails_by_name(spec, signoff, short_settle):
    """The settling time is read against the new code's operating point, not the run's last
    sample. A transient of 60 ns (600 steps) ends while the reference tap's bodies are still
    recovering through the ladder (its slowest time constant ~20 ns at ss -40 C): it fails
    mux_settle by name instead of reading its own lag as settled. The job's run has a time (so
    it ended inside the band), and its tap at the operating point is the moving p-well's."""
    st = block(signoff, "trim").details["details"]["settle"]
    assert st["t_settle"] > 0 and abs(st["v_to"] - st["v_final"]) < 1e-4 * abs(st["v_to"])
    run = short_settle["run"]
    F = figures.Figures(spec)
    bench.settle_figures(spec, run, str(kit.pdk_dir()), 2e-14, F)
    got = {v["id"]: v for v in gates.judge(spec, F.figs)}
    assert got["mux_settle"]["status"] == "miss" and "off at the end of the run" in got["mux_settle"]["reason"]
    assert abs(run["vb"][spec.cells() // 2][-1] - run["v_final"]) > abs(run["v_to"] - run["v_prev"]) / 10


def _garble(text: str, what: str) -> str:
    lines = text.splitlines()
    if what == "nan":           # the first sample of v(b1), the moving p-well (column 0 is the scale)
        assert lines[0].split()[2] == "v(b1)", lines[0]
        cells = lines[1].split()
        cells[2] = "nan"
        lines[1] = " ".join(cells)
    elif what == "header_only":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("fname, what, why", [
    ("settle_final.txt", "removed", "wrote no settle_final.txt"),
    ("settle_final.txt", "nan", "not a number"),
    ("settle_final.txt", "header_only", "settle_final.txt"),
    ("settle.txt", "nan", "not a number"),
    ("settle.txt", "removed", "wrote no settle.txt"),
])
def test_settle_reader_fails_on_a_garbled_run(spec, short_settle, tmp_path, fname, what, why):
    """A copy of the run folder with one file removed or garbled: one line, never a figure (a
    NaN final level would put every sample inside the band: settled at once)."""
    import shutil
    d = tmp_path / "settle"
    shutil.copytree(short_settle["dir"], d)
    sp = short_settle["spec"]
    ok = bench.read_settle(sp, d)
    assert ok["v_final"] == short_settle["run"]["v_final"]
    if what == "removed":
        (d / fname).unlink()
    else:
        (d / fname).write_text(_garble((d / fname).read_text(), what))
    with pytest.raises(figures.BenchError, match=why) as e:
        bench.read_settle(sp, d)
    assert "\n" not in str(e.value)


def test_settling_figures_fail_by_name_without_an_extraction(spec):
    F = figures.Figures(spec)
    det = bench.settle_figures(spec, {"error": "no extracted (pex) row netlist"}, None, None, F)
    got = {v["id"]: v for v in gates.judge(spec, F.figs)}
    assert got["mux_settle"]["status"] == "miss" and "pex" in got["mux_settle"]["reason"]
    assert got["model_settle_ratio"]["status"] == "miss" and det == {}


def test_pex_body_caps_reads_magic_units():
    text = "C1 B0 VDNW 12.5f\nC2 VSS B0 3f\nC3 B1 VDNW 1e-15\nC4 a b 7f\nR1 B0 x 5\n"
    caps = bench.pex_body_caps(text, ("B0", "B1"))
    assert caps["B0"] == pytest.approx(15.5e-15) and caps["B1"] == pytest.approx(1e-15)
