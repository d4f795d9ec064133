"""The main job holds what its tests hold (issue 15): three faults that once passed the main
job green each fail a named row of it. Every Monte Carlo deck's seed is read back from
ngspice's own log and held against the spec (cell_mc_seed, ladder_mc_seed); the SDC the job
wrote is read back and held against the spec entry by entry (dig_sdc), and the pin timing
fails loudly instead of taking another input; the decoder runs every din on the gate
netlist against a reference computed in Python (dig_decoder), not the RTL's own printout.
Planted cases: tests/cases/signoff_checks.yaml, each the test's damage to a copy (tests/plants):
a Monte Carlo deck's text replaced before ngspice reads it, the SDC's clock period rewritten
as it is rendered, an RTL copy with a wrong decoder."""
from pathlib import Path

import pytest
import yaml

import plants
from conftest import CASES, need_kit, run_dir, spec_with
from flow import gates, netlist, ngspice
from flow.figures import BenchError, Figures
from flow.report import Steps


def _cases(kind):
    """One list of tests/cases/signoff_checks.yaml."""
    return yaml.safe_load((CASES / "signoff_checks.yaml").read_text())[kind]


def verdict(spec, figs, row):
    """The main job's verdict of one row (flow/gates.judge) from a block's figures."""
    return {v["id"]: v for v in gates.judge(spec, {row: figs[row]})}[row]


def _fmt(pairs, seed, other):
    return tuple((a.format(seed=seed, other=other), b.format(seed=seed, other=other)) for a, b in pairs)


# ---------------------------------------------------------------- the seed read back (no kit)
LOG = """
Note: No compatibility mode selected!

Seed value for random number generator is set to {a}

Circuit: * bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
{after}
"""


def test_seed_is_what_ngspice_reported_before_the_circuit():
    assert ngspice.seeds(LOG.format(a=1, after="")) == (1, [])
    # a re-seed after the circuit is built (setseed in the control block) comes too late for
    # the netlist's draws: it is not the seed they were drawn with
    no = LOG.replace("Seed value for random number generator is set to {a}\n", "")
    assert ngspice.seeds(no.format(after="Seed value for random number generator is set to 1")) == (None, [1])
    assert ngspice.seeds(no.format(after=""))[0] is None
    assert ngspice.ran(".option seed=1\n", no.format(after=""))["seed"] is None   # the deck's text is not read
    assert ngspice.seeds("Note: Seed value for random number generator is set to 7\nCircuit: x\n") == (7, [])


def test_spine_seed_figure_counts_each_deck(spec):
    """One deck of three without a seed read back: that condition 1, the others 0, the row
    fails where it is, with the reason; a deck that failed after reporting its seed still
    counts its seed; one that left no log fails by name."""
    need_kit("ngspice")
    from blocks.unary_cell import bench
    want = int(spec.mc["seed"])
    ran = {"lib": "tt_mm", "temps": [27.0], "seed": want, "reseeds": [], "num_threads": 1}
    mc = {("tt", 27.0): {"error": "mc bench: x", "ran": ran},
          ("ss", 27.0): {"error": "mc bench: x", "ran": dict(ran, seed=None)},
          ("ff", 27.0): {"error": "mc bench: x", "ran": dict(ran, seed=want + 1)}}
    figs, det = bench.figures(spec, {}, mc)
    assert figs["cell_mc_seed"]["values"] == {"tt 27C": 0.0, "ss 27C": 1.0, "ff 27C": 1.0}
    v = verdict(spec, figs, "cell_mc_seed")
    assert v["status"] == "miss" and v["value"] == 1.0
    assert "ss 27C: mc deck: ngspice reported no seed" in v["reason"]
    assert f"drew with seed {want + 1}" in v["reason"] and "\n" not in v["reason"]
    figs, _ = bench.figures(spec, {}, {("tt", 27.0): {"error": "mc bench: ngspice x.cir: exit code 1"}})
    v = verdict(spec, figs, "cell_mc_seed")
    assert v["status"] == "miss" and "no ngspice log" in v["reason"]


# ---------------------------------------------------------------- the seed, in ngspice
@pytest.fixture(scope="module")
def row4(spec):
    """The row's Monte Carlo at four instances (the seed is the spec's): schematic and spec."""
    need_kit("ngspice")
    sp = spec_with({"montecarlo": {"count": 4}}, "checks_mc4")
    d = run_dir("checks_mc")
    return {"spec": sp, "sch": netlist.write_row(sp, d / "row.spice"), "dir": d}


def test_unfixed_seed_in_one_deck_fails_cell_mc_seed(row4, monkeypatch):
    """Every Monte Carlo deck of the row at once; the ss deck sets `set rndseed` in its control
    block instead of `.option seed`: only ss counts, cell_mc_seed fails there by name; tt and
    ff, drawn with the spec's seed, read it back and pass."""
    from blocks.unary_cell import bench
    sp = row4["spec"]
    case = _cases("mc_seed")[0]
    seed = int(sp.mc["seed"])
    ss = row4["dir"] / "rndseed_ss" / f"mc_{bench.tag('ss', 27.0)}"     # the ss 27 C deck's run folder
    hit = plants.on_decks(monkeypatch, lambda deck: plants.replace_lines(deck, _fmt(case["replace"], seed, seed + 1)),
                          where=lambda d, name: d == ss and name == "mc")
    mc = bench.run_mc(sp, row4["sch"], row4["dir"] / "rndseed_ss", workers=2)
    assert hit == [(ss, "mc")], hit
    assert list(mc) == sp.grid("mc") and all("cells" in m for m in mc.values())
    assert {c: m["ran"]["seed"] for c, m in mc.items()} == {("tt", 27.0): seed, ("ss", 27.0): None, ("ff", 27.0): seed}
    figs, det = bench.figures(sp, {}, mc)
    assert figs["cell_mc_seed"]["values"] == {"tt 27C": 0.0, "ss 27C": 1.0, "ff 27C": 0.0}
    v = verdict(sp, figs, "cell_mc_seed")
    assert v["status"] == "miss" and v["where"] == "ss 27C" and case["why"] in v["reason"]
    # the other figures still come: the fault is only the seed's
    assert figs["cell_trim_ratio"]["values"]["ss 27C"] > 0
    assert det["mc_seed"] == {"tt 27C": seed, "ss 27C": None, "ff 27C": seed}
    deck = (row4["dir"] / "rndseed_ss" / "mc_ss_27C" / "mc.cir").read_text()
    assert f"set rndseed={seed}" in deck and f".option seed={seed}\n" not in deck


def test_right_seed_passes(row4):
    """The deck as written: ngspice reports the spec's seed, cell_mc_seed 0 (that the draw
    then repeats bit for bit: tests/test_benches.py)."""
    from blocks.unary_cell import bench
    sp = row4["spec"]
    one = bench.run_mc(sp, row4["sch"], row4["dir"] / "right", conditions=[("tt", 27.0)], workers=1)
    figs, _ = bench.figures(sp, {}, one)
    assert figs["cell_mc_seed"]["values"] == {"tt 27C": 0.0}
    assert verdict(sp, figs, "cell_mc_seed")["status"] == "met"


def test_planted_replacement_must_apply(row4, monkeypatch):
    """A deck damage whose text is not in the deck fails the test before ngspice runs: a
    fault that does not apply never passes unseen."""
    from blocks.unary_cell import bench
    plants.on_decks(monkeypatch, lambda deck: plants.replace_lines(deck, (("no such line", "x"),)))
    with pytest.raises(plants.PlantError, match="not in the text"):
        bench.run_mc(row4["spec"], row4["sch"], row4["dir"] / "noapply", conditions=[("tt", 27.0)])


@pytest.fixture(scope="module")
def ladder(spec):
    need_kit("ngspice")
    from blocks.trim import netlist as trim_netlist
    from dacmodel import budget
    d = run_dir("checks_ladder")
    win = budget.window(spec)
    return {"dir": d, "win": win, "net": trim_netlist.bench_copies(spec, win, d / "tc", [27.0])}


def _ladder_figs(spec, ladder, mc):
    from blocks.trim import parts
    F = Figures(spec)
    det = parts.figures(spec, {}, mc, {}, F, ladder["win"])
    return F.figs, det


def test_ladder_seed_read_back_passes(spec, ladder):
    from blocks.trim import parts
    mc = parts.run_ladder_mc(spec, ladder["net"], ladder["dir"] / "right", workers=1)
    assert mc["ran"]["seed"] == spec.raw["trim"]["mc"]["seed"]
    figs, det = _ladder_figs(spec, ladder, mc)
    assert figs["ladder_mc_seed"]["values"] == {"tt 27C": 0.0}
    assert verdict(spec, figs, "ladder_mc_seed")["status"] == "met"
    assert det["mc_seed"] == spec.raw["trim"]["mc"]["seed"]
    figs, _ = _ladder_figs(spec, ladder, {"error": "ladder mc bench: ngspice mc.cir: exit code 1"})
    v = verdict(spec, figs, "ladder_mc_seed")
    assert v["status"] == "miss" and "no ngspice log" in v["reason"] and "exit code 1" in v["reason"]


@pytest.mark.parametrize("case", _cases("mc_seed"), ids=lambda c: c["name"])
def test_ladder_seed_faults_fail_ladder_mc_seed(spec, ladder, case, monkeypatch):
    """Each planted seed fault in the ladder's Monte Carlo deck fails ladder_mc_seed by name;
    its sigma rows are still computed from the (unrepeatable) draw."""
    from blocks.trim import parts
    seed = int(spec.raw["trim"]["mc"]["seed"])
    deck_dir = ladder["dir"] / case["name"] / "ladder_mc"       # where run_ladder_mc runs its one deck
    hit = plants.on_decks(monkeypatch, lambda deck: plants.replace_lines(deck, _fmt(case["replace"], seed, seed + 1)),
                          where=lambda d, name: d == deck_dir and name == "mc")
    mc = parts.run_ladder_mc(spec, ladder["net"], ladder["dir"] / case["name"], 1)
    assert hit == [(deck_dir, "mc")], hit
    assert "taps" in mc, mc.get("error")
    figs, _ = _ladder_figs(spec, ladder, mc)
    v = verdict(spec, figs, "ladder_mc_seed")
    assert v["status"] == "miss" and v["value"] == 1.0, v
    assert case["why"].format(other=seed + 1) in v["reason"]
    assert figs["ladder_mc_ratio"]["values"]["tt 27C"] == figs["ladder_mc_ratio"]["values"]["tt 27C"]   # not NaN


# ---------------------------------------------------------------- the digital block
# (the SDC read back on the job as it is, and one entry off at a time: tests/test_digital_sta.py)
def doubled_clock(text: str, period: float) -> str:
    """SDC text with its create_clock period (the spec's, `period` ns) doubled; the line
    must be there with that period."""
    old = f"-period {period:.9g} "
    line = [l for l in text.splitlines() if l.startswith("create_clock ")]
    if len(line) != 1 or old not in line[0]:
        raise plants.PlantError(f"no create_clock line with {old.strip()!r} in the SDC")
    return text.replace(line[0], line[0].replace(old, f"-period {2 * period:.9g} "))


def test_doubled_period_fails_the_main_job(spec, monkeypatch):
    """The SDC written with twice the spec's period (more slack for every path): the job's
    dig_sdc names the clock; the pin timing, its setup times read against the spec's clock,
    fails loudly by name instead of timing another input. The damage is to the SDC text as
    it is rendered (timing.sdc_text), before it is written."""
    need_kit("yosys", "iverilog", "sta", "ngspice", "magic")
    from blocks.digital import synth, timing
    hit = plants.on_render(monkeypatch, timing, "sdc_text", lambda t: doubled_clock(t, synth.period_ns(spec)))
    F = Figures(spec)
    d = run_dir("checks_dig_double")
    det = synth.run(spec, d, Steps(), F, jobs=2)
    assert hit, "the SDC was never rendered"
    assert f"-period {2 * synth.period_ns(spec):.9g} " in Path(det["sdc"]).read_text()
    v = verdict(spec, F.figs, "dig_sdc")
    assert v["status"] == "miss" and v["value"] == 1.0 and "clock (period" in v["reason"], v
    t = verdict(spec, F.figs, "dig_timing_ratio")
    assert t["status"] == "miss" and "setup times lie outside" in t["reason"], t
    assert det["pins"] is None
    # the slack rows alone pass it: the reason dig_sdc exists
    assert verdict(spec, F.figs, "dig_setup_slack")["status"] == "met"


def test_pin_timing_never_takes_another_input(spec):
    """No kit: the input choice refuses setup times outside (0, period) and an input with no
    setup path, instead of falling back to the first in order."""
    from blocks.digital import pintime, synth
    per = synth.period_ns(spec)
    good = {"din[4]": {"r": 0.5, "f": 0.3}, "cmp_out": {"r": 0.4, "f": 0.39}}
    assert pintime.pick_data(spec, good) == "din[4]"
    with pytest.raises(BenchError, match="outside"):
        pintime.pick_data(spec, {**good, "scan_in": {"r": 0.5 - per, "f": 0.4 - per}})
    with pytest.raises(BenchError, match="no data input"):
        pintime.pick_data(spec, {})


# ---------------------------------------------------------------- the decoder
def _prints(dec_fn):
    """Synthetic testbench prints of a decoder given as din -> (PRE outputs, POST outputs)."""
    from blocks.digital import decoder
    lines, prev = [], 0
    for k in decoder.order():
        pre, post = dec_fn(k, prev)
        for tag, o in (("PRE", pre), ("POST", post)):
            lines.append(f"{tag} {k} {o['sw']:015b} {o['bsw']:04b} {o['sel']:015b} {o['cal_on']:b}")
        prev = k
    return "\n".join(lines) + "\nEND 256\n"


def test_decoder_reference_and_compare():
    """No kit: the reference is the definition (m MSBs -> lines 0..m-1, LSBs as they are);
    a registered decoder passes; one not registered fails PRE, one registered twice POST;
    swapped lines fail exactly the codes that tell them apart."""
    from blocks.digital import decoder as dc
    ref = dc.reference
    assert ref(0)["sw"] == 0 and ref(0x10)["sw"] == 1 and ref(0xF0)["sw"] == 0x7FFF and ref(0x5A)["bsw"] == 0xA
    assert all(bin(ref(k)["sw"]).count("1") == k >> 4 for k in range(256))
    assert sorted(dc.order()) == list(range(256))
    ok = dc.compare(dc.parse(_prints(lambda k, p: (ref(p), ref(k)))))
    assert ok["differing"] == 0
    comb = dc.compare(dc.parse(_prints(lambda k, p: (ref(k), ref(k)))))
    assert comb["differing"] > 200 and "PRE" in comb["why"][comb["codes"][0]]
    twice = dc.compare(dc.parse(_prints(lambda k, p: (ref(p), ref(p)))))
    assert twice["differing"] > 200 and "POST" in twice["why"][twice["codes"][0]]

    def swapped(k):
        o = dict(ref(k))
        s = o["sw"]
        o["sw"] = s & ~0x60 | (s >> 5 & 1) << 6 | (s >> 6 & 1) << 5
        return o
    sw = dc.compare(dc.parse(_prints(lambda k, p: (swapped(p), swapped(k)))))
    assert sw["codes"] == list(range(96, 112)) and "sw[5,6]" in sw["why"][96]
    assert "96..111" in dc.summary(sw)
    missing = dc.compare(dc.parse(""))
    assert missing["differing"] == 256


def test_rtl_decoder_is_the_reference(spec):
    need_kit("iverilog")
    from blocks.digital import decoder
    r = decoder.run(spec, None, run_dir("checks_dec_rtl"))
    assert r["complete"] and r["differing"] == 0 and not r["errors"]


def _planted_rtl(case, folder):
    from blocks.digital import synth
    text = synth.RTL.read_text()
    assert text.count(case["old"]) == 1, case["name"]
    p = Path(folder) / "dactrim_digital.v"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text.replace(case["old"], case["new"]))
    return p


@pytest.mark.parametrize("case", _cases("decoder"), ids=lambda c: c["name"])
def test_planted_decoder_fails_on_the_gate_netlist(spec, case):
    need_kit("yosys", "iverilog")
    from blocks.digital import decoder, synth
    d = run_dir(f"checks_dec_{case['name']}")
    rtl = _planted_rtl(case, d / "rtl")
    syn = synth.synthesise(spec, d / "synth", rtl=rtl)
    r = decoder.run(spec, syn["netlist"], d / "gate", built=syn["params"])
    assert r["complete"] and r["differing"] == case["count"], r["summary"]
    if "spans" in case:
        assert case["spans"] in r["summary"]
    F = Figures(spec)
    F.count("dig_decoder", "tt", 27.0, r["differing"], r["summary"])
    v = verdict(spec, F.figs, "dig_decoder")
    assert v["status"] == "miss" and "din codes differ" in v["reason"]


def test_swapped_lines_in_the_rtl_fail_the_main_job(spec, monkeypatch):
    """The campaign's case: two thermometer lines swapped in the RTL itself. The gate-level
    check compares the gate netlist with the RTL's own (wrong) printout and passes; the
    decoder row, against its Python reference, fails naming the codes."""
    need_kit("yosys", "iverilog", "sta", "ngspice", "magic")
    from blocks.digital import bench, synth
    case = _cases("decoder")[0]
    d = run_dir("checks_dig_swapped")
    rtl = _planted_rtl(case, d / "rtl")
    monkeypatch.setattr(bench, "RTL", rtl)            # the RTL testbench's reference is the planted RTL
    F = Figures(spec)
    det = synth.run(spec, d / "out", Steps(), F, jobs=2, rtl=rtl)
    assert verdict(spec, F.figs, "dig_gate_equiv")["status"] == "met"
    assert det["equiv"]["rtl"]["DECODER_ERRORS"] == "DECODER_ERRORS 16"     # the RTL's own printout
    v = verdict(spec, F.figs, "dig_decoder")
    assert v["status"] == "miss" and v["value"] == 16 and "96..111" in v["reason"], v
