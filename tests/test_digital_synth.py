"""The digital block synthesised (Yosys to sky130_fd_sc_hd at the spec's tt Liberty) and the
RTL testbench on the gate netlist with the kit's cell models (row dig_gate_equiv): the
netlist maps to kit cells only, its area is the Liberty's, the parameters are the spec's,
the gate-level run prints what the RTL prints, and a planted inverted cell or a removed flop
is caught."""
import re

import pytest

from conftest import need_kit, run_dir, spec_with
from flow.figures import BenchError, Figures
from flow.report import Steps

from blocks.digital import bench, gatesim, synth


@pytest.fixture(scope="module")
def syn(spec):
    need_kit("yosys", "iverilog", "sta", "ngspice")
    return synth.synthesise(spec, run_dir("dig_synth"))


@pytest.fixture(scope="module")
def case(spec):
    need_kit("iverilog")
    return bench.model_case(spec, int(spec.raw["digital"]["cosim"]["seed"]))


INST = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)


def instances(text):
    """[(cell, name, {pin: net}, (start, end))] of a Yosys netlist."""
    out = []
    for m in INST.finditer(text):
        pins = dict(re.findall(r"\.(\w+)\(\s*([^)]*?)\s*\)", m.group(3)))
        out.append((m.group(1), m.group(2), pins, m.span()))
    return out


def lib_areas(path, cells):
    text = path.read_text()
    areas = {}
    for c in cells:
        m = re.search(rf'cell \("{c}"\)\s*\{{', text)
        a = re.search(r"\barea\s*:\s*([\d.]+)", text[m.end():m.end() + 4000])
        areas[c] = float(a.group(1))
    return areas


# ---- synthesis -------------------------------------------------------------------------
def test_netlist_is_kit_cells_only(syn):
    text = syn["netlist"].read_text()
    cells = {c for c, *_ in instances(text)}
    assert cells == set(syn["cells"])
    assert all(c.startswith("sky130_fd_sc_hd__") for c in cells)
    assert not [c for c in cells if "lpflow" in c or c.endswith("_0")]     # dont_use held
    assert "assign" not in text                                           # insbuf: cells only
    assert sum(syn["cells"].values()) == syn["count"] == len(instances(text))


def test_area_is_the_liberty_sum(spec, syn):
    """stat -liberty against the Liberty's own areas, cell by cell."""
    areas = lib_areas(synth.liberty(spec, "tt"), syn["cells"])
    total = sum(n * areas[c] for c, n in syn["cells"].items())
    assert syn["area"] == pytest.approx(total, rel=1e-6)
    flops = {c: n for c, n in syn["cells"].items() if re.search(r"__df|__sdf|__dl", c)}
    assert syn["seq_area"] == pytest.approx(sum(n * areas[c] for c, n in flops.items()), rel=1e-6)
    # the 60 trim bits, the outputs (sel, sw, bsw, phases: 40) and the FSM's state at least
    assert sum(flops.values()) >= 100


def test_parameters_are_the_spec(spec, tmp_path):
    text = synth.script(spec, tmp_path)
    p = synth.params(spec)
    assert p == {"SETTLE_CYC": spec.raw["digital"]["settle_cycles"],
                 "PHASE_CYC": spec.raw["digital"]["phase_cycles"], "REPEAT": spec.raw["digital"]["repeat"]}
    assert f"chparam -set SETTLE_CYC {p['SETTLE_CYC']} -set PHASE_CYC {p['PHASE_CYC']} -set REPEAT {p['REPEAT']}" in text
    other = spec_with({"digital": {"repeat": 3, "settle_cycles": 5}}, "dig_params")
    assert "-set SETTLE_CYC 5 -set PHASE_CYC 2 -set REPEAT 3" in synth.script(other, tmp_path)


def test_script_follows_the_kit_facts(spec, tmp_path):
    text = synth.script(spec, tmp_path)
    lines = [l for l in text.splitlines() if l and not l.startswith("#")]
    assert lines[0].startswith("read_liberty -lib ") and lines[0].endswith(
        spec.raw["digital"]["liberty"]["tt"] + ".lib")
    for step in ("dfflibmap", "abc "):
        l = next(x for x in lines if x.startswith(step))
        assert "-dont_use *lpflow*" in l and "-dont_use *_0" in l
    assert any("hilomap" in l and "sky130_fd_sc_hd__conb_1" in l for l in lines)
    i_purge = max(i for i, l in enumerate(lines) if l.startswith("opt_clean -purge"))
    assert lines.index(next(l for l in lines if l.startswith("insbuf"))) > i_purge
    # ABC's load is the spec's output load, in fF
    assert (tmp_path / "abc.constr").read_text().split("set_load ")[1].strip() == \
        f"{float(spec.raw['digital']['sdc']['load']['value']) * 1e3:g}"


def test_broken_rtl_is_one_line(spec):
    need_kit("yosys")
    d = run_dir("dig_synth_broken")
    bad = d / "broken.v"
    bad.write_text("module dactrim_digital(input clk); wire x = ; endmodule\n")
    with pytest.raises(BenchError) as e:
        synth.synthesise(spec, d / "out", rtl=bad)
    assert "\n" not in str(e.value) and str(e.value).startswith("yosys:")


def test_run_never_raises_on_a_broken_design(spec):
    """Synthesis fails: every row NaN with the one-line reason, details returned."""
    need_kit("yosys", "iverilog", "sta", "ngspice", "magic")
    d = run_dir("dig_run_broken")
    bad = d / "broken.v"
    bad.write_text("module dactrim_digital(input clk); endmodule\nmodule x(; \n")
    F = Figures(spec)
    det = synth.run(spec, d / "out", Steps(), F, rtl=bad)
    assert det["reasons"]["synth"].startswith("yosys:")
    for r in synth.ROWS:
        vals, why = F.figs[r]["values"], F.figs[r]["reasons"]
        assert vals and all(v != v for v in vals.values()), r
        assert all("synthesis" in w and "\n" not in w for w in why.values()), r


# ---- gate level against the RTL ----------------------------------------------------------
def test_gate_netlist_prints_what_the_rtl_prints(spec, syn, case):
    eq = gatesim.equivalence(spec, case, syn["netlist"], run_dir("dig_gate_nominal"))
    assert eq["differing"] == 0, eq["lines"]
    assert set(eq["gate"]) == set(gatesim.KEYS)
    assert eq["gate"]["CODES"].split()[1:] == [str(c) for c in case["codes"]]   # the model's codes


def _driver(insts, net):
    return next(i for i in insts if any(n == net for p, n in i[2].items() if p in ("X", "Y", "Q", "Q_N")))


def planted_copy(folder, text: str, what: str):
    """A damaged copy of the gate netlist in the test's folder, its first line saying so."""
    path = folder / "planted.v"
    path.write_text(f"// A DELIBERATE TEST BUG: {what}. Never part of the product.\n" + text)
    return path


def test_inverted_cell_is_caught(spec, syn, case):
    """The cell that feeds sw[0]'s flop, its output inverted (a clkinv_1 after it)."""
    text = syn["netlist"].read_text()
    insts = instances(text)
    flop = _driver(insts, "sw[0]")
    d_net = flop[2]["D"]
    cell, name, pins, (a, b) = _driver(insts, d_net)
    out_pin = next(p for p in pins if p in ("X", "Y"))
    inst = text[a:b].replace(f".{out_pin}({d_net})", f".{out_pin}(planted_n)")
    assert inst != text[a:b]
    planted = (text[:a] + "wire planted_n;\n  " + inst + "\n  sky130_fd_sc_hd__clkinv_1 planted_inv (.A(planted_n), "
               f".Y({d_net}));" + text[b:])
    d = run_dir("dig_gate_inverted")
    eq = gatesim.equivalence(spec, case, planted_copy(d, planted, "an inverter after the cell that feeds sw[0]'s flop"), d)
    assert eq["differing"] >= 1, eq
    assert "DECODER_ERRORS" in [k for k, *_ in eq["lines"]]


def test_removed_flop_is_caught(spec, syn, case):
    """The flop holding cell 3's trim bit 1 left out: its output floats."""
    text = syn["netlist"].read_text()
    cell, name, pins, (a, b) = _driver(instances(text), "t3[1]")
    assert "df" in cell
    d = run_dir("dig_gate_noflop")
    eq = gatesim.equivalence(spec, case, planted_copy(d, text[:a] + text[b:], "the flop of cell 3's trim bit 1 left out"), d)
    assert eq["differing"] >= 1, eq
    assert {"CODES", "SCAN_CODES", "AFTER_SCAN"} & {k for k, *_ in eq["lines"]}


def test_differing_counts_lines(spec):
    ref = {k: f"{k} 1" for k in gatesim.KEYS}
    assert gatesim.differing(ref, dict(ref)) == 0
    assert gatesim.differing(ref, {**ref, "CODES": "CODES 2"}) == 1
    assert gatesim.differing(ref, {k: v for k, v in ref.items() if k != "CYCLES"}) == 1
    assert gatesim.differing(ref, {**ref, "ERROR5": "ERROR phases overlap"}) == 1


def test_other_parameters_stop_the_gate_run(spec, syn, case):
    """A testbench asking for parameters the netlist was not built with differs (ERROR line)."""
    text = gatesim.sim_netlist(syn["netlist"].read_text(), synth.params(spec))
    assert "parameter integer REPEAT = %d;" % spec.raw["digital"]["repeat"] in text
    other = spec_with({"digital": {"settle_cycles": 3}}, "dig_gate_params")
    eq = gatesim.equivalence(other, case, syn["netlist"], run_dir("dig_gate_params"), built=syn["params"])
    assert any(k.startswith("ERROR") and "other parameters" in g for k, r, g in eq["lines"]), eq["lines"]
    assert eq["differing"] >= 1


def test_synthesis_writes_nothing_into_home(spec, monkeypatch, tmp_path):
    """Yosys keeps a command history in $XDG_STATE_HOME (default ~/.local/state): with HOME
    an empty folder, a synthesis leaves it empty (flow/kit.tool_env moves that state)."""
    need_kit("yosys")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    for k in ("XDG_STATE_HOME", "XDG_CACHE_HOME", "XDG_CONFIG_HOME", "XDG_DATA_HOME"):
        monkeypatch.delenv(k, raising=False)
    synth.synthesise(spec, run_dir("dig_synth_home"))
    assert list(home.iterdir()) == []
