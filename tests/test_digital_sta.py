"""Static timing of the synthesised digital block (rows dig_setup_slack, dig_hold_slack) and
the pins' timing against ngspice (row dig_timing_ratio): the SDC read back against the spec,
the corner -> Liberty pairs, a clock 1 % too fast for the worst setup path and an uncertainty
1 % past the worst hold slack, and the pin table's sensitivity to a doubled value, the other
edge's value and the min (hold) value."""
import math
import re
from pathlib import Path

import pytest

from conftest import need_kit, run_dir, spec_with
from flow import gates, kit
from flow.figures import BenchError, Figures, cond_key
from flow.report import Steps

from blocks.digital import pintime, synth, timing

# process corner -> Liberty corner, typed here so the spec cannot drift unseen
LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80", "ss": "sky130_fd_sc_hd__ss_100C_1v60",
           "ff": "sky130_fd_sc_hd__ff_n40C_1v95"}


@pytest.fixture(scope="module")
def job(spec):
    """The block's part of the main job, run once: synthesis, gate-level check, STA at every
    corner, the pins against ngspice."""
    need_kit("yosys", "iverilog", "sta", "ngspice", "magic")
    F = Figures(spec)
    steps = Steps()
    det = synth.run(spec, run_dir("dig_job"), steps, F, jobs=2)
    return {"det": det, "F": F, "steps": steps, "netlist": Path(det["synth"]["netlist"])}


# ---- the rows --------------------------------------------------------------------------
def test_rows_are_filled_and_met(spec, job):
    F, det = job["F"], job["det"]
    assert not det["reasons"], det["reasons"]
    verdicts = {v["id"]: v for v in gates.judge(spec, {r: F.figs[r] for r in synth.ROWS})}
    for r in synth.ROWS:
        row = spec.rows[r]
        keys = {cond_key(c, t) for c in row.corners for t in row.temps}
        assert set(F.figs[r]["values"]) == keys, r
        assert verdicts[r]["status"] == "met", verdicts[r]
    for c in LIBERTY:
        s = det["sta"][c]
        assert F.figs["dig_setup_slack"]["values"][cond_key(c, 27)] == s["setup"]["slack"]
        assert s["setup"]["path"]["from"] and s["setup"]["path"]["to"]          # the critical path
        assert s["hold"]["path"]["slack"] == pytest.approx(s["hold"]["slack"], abs=1e-3)
    assert set(job["steps"].times) >= {"digital: synthesis", "digital: static timing"}


# ---- the SDC against the spec ----------------------------------------------------------
def _ports(netlist_text):
    """Every port bit of the module, from its declarations (independent of timing.ports)."""
    ins, outs = set(), set()
    for kind, msb, lsb, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;",
                                           netlist_text, re.M):
        bits = [name] if not msb else [f"{name}[{i}]" for i in range(int(lsb), int(msb) + 1)]
        (ins if kind == "input" else outs).update(bits)
    return ins, outs


def _isnum(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def parse_sdc(text):
    """{command: [{'value' (first bare number), 'flags' {-flag: number, name or True},
    'ports' (names in [get_ports/get_clocks ...])}]} of a flat SDC."""
    out = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        ports = set()
        obj = r"\[(?:get_ports|get_clocks|current_design)(?: \{([^}]*)\}| ([^\]\s]+))?\]"
        for a, b in re.findall(obj, line):
            ports.update((a or b).split())
        toks = re.sub(obj, "", line).split()
        flags, nums, i = {}, [], 1
        while i < len(toks):
            t = toks[i]
            if t.startswith("-") and not _isnum(t):
                nxt = toks[i + 1] if i + 1 < len(toks) else None
                if nxt is not None and not (nxt.startswith("-") and not _isnum(nxt)):
                    flags[t] = float(nxt) if _isnum(nxt) else nxt
                    i += 2
                else:
                    flags[t] = True
                    i += 1
            else:
                nums.append(float(t))
                i += 1
        out.setdefault(toks[0], []).append({"value": nums[0] if nums else None, "flags": flags, "ports": ports})
    return out


def sdc_problems(text, spec, netlist_text):
    """Every SDC value against the spec's digital section (ns, pF), every port covered."""
    d = spec.raw["digital"]
    s = d["sdc"]
    per = float(d["clock"]["value"]) * 1e9
    ins, outs = _ports(netlist_text)
    data_in = ins - {"clk"}
    p = parse_sdc(text)
    bad = []

    def one(cmd):
        got = p.get(cmd, [])
        if len(got) != 1:
            bad.append(f"{cmd}: {len(got)} commands")
            return {"value": None, "flags": {}, "ports": set()}
        return got[0]

    def same(what, got, want):
        if got is None or not math.isclose(got, want, rel_tol=1e-6):
            bad.append(f"{what}: {got} != {want}")
    c = one("create_clock")
    same("period", c["flags"].get("-period"), per)
    if c["ports"] != {"clk"}:
        bad.append(f"clock on {c['ports']}")
    same("uncertainty", one("set_clock_uncertainty")["value"], float(s["clock_uncertainty"]["value"]))
    same("clock transition", one("set_clock_transition")["value"], float(s["clock_transition"]["value"]))
    it = one("set_input_transition")
    same("input transition", it["value"], float(s["input_transition"]["value"]))
    if it["ports"] != data_in:
        bad.append("input transition ports")
    i = one("set_input_delay")
    same("input delay", i["value"], float(s["input_delay"]["value"]) * per)
    if i["ports"] != data_in:
        bad.append(f"input delay on {sorted(i['ports'] ^ data_in)[:3]} wrong")
    o = one("set_output_delay")
    same("output delay", o["value"], float(s["output_delay"]["value"]) * per)
    if o["ports"] != outs:
        bad.append("output delay ports")
    ld = one("set_load")
    same("load", ld["value"], float(s["load"]["value"]))
    if ld["ports"] != outs:
        bad.append("load ports")
    der = {("-early" if "-early" in x["flags"] else "-late"): x for x in p.get("set_timing_derate", [])}
    if len(der) != 2 or not all(x["flags"].get("-cell_delay") for x in der.values()):
        bad.append("derates: one -early and one -late on -cell_delay")
    else:
        same("derate early", der["-early"]["flags"]["-early"], float(s["derate_early"]))
        same("derate late", der["-late"]["flags"]["-late"], float(s["derate_late"]))
    same("max transition", one("set_max_transition")["value"], float(s["max_transition"]["value"]))
    same("max capacitance", one("set_max_capacitance")["value"], float(s["max_capacitance"]["value"]))
    return bad


def test_sdc_is_the_spec(spec, job):
    text = Path(job["det"]["sdc"]).read_text()
    assert sdc_problems(text, spec, job["netlist"].read_text()) == []


def _numbers(text):
    return [(m.start(), m.end()) for m in re.finditer(r"(?<![\w\[])\d+(?:\.\d+)?(?:e-?\d+)?(?![\w\]])", text)]


def test_sdc_check_fails_one_value_1pct_off(spec, job):
    """Each number in the SDC in turn 1 % off (and a port left out): the check fails."""
    text = Path(job["det"]["sdc"]).read_text()
    net = job["netlist"].read_text()
    nums = [(a, b) for a, b in _numbers(text) if not text[:a].rstrip().endswith("#")]
    body = [(a, b) for a, b in nums if text.count("\n", 0, a) > 0]          # past the comment line
    assert len(body) == 11             # period, uncertainty, 2 transitions, 2 delays, load, 2 derates, 2 limits
    for a, b in body:
        off = text[:a] + f"{float(text[a:b]) * 1.01:.9g}" + text[b:]
        assert sdc_problems(off, spec, net), text[a - 30:b]
    assert sdc_problems(text.replace(" din[4]", "", 1), spec, net)
    assert sdc_problems(text.replace("set_load", "# set_load"), spec, net)


def _ran_liberty(run):
    """The Liberty a corner's STA read: the path in its Tcl and the library's own name."""
    tcl = (run / "sta.tcl").read_text()
    path = Path(re.search(r"^read_liberty (\S+)", tcl, re.M).group(1))
    name = re.search(r'^library \("?([^")]+)"?\)', path.read_text()[:2000], re.M).group(1)
    return path.stem, name


def liberty_problems(spec_pairs, ran):
    return [f"{c}: ran {r}, spec {spec_pairs.get(c)}" for c, r in ran.items()
            if r != (spec_pairs.get(c), spec_pairs.get(c))] + \
           [f"{c} not run" for c in spec_pairs if c not in ran]


def test_each_corner_ran_its_liberty(spec, job):
    pairs = dict(spec.raw["digital"]["liberty"])
    assert pairs == LIBERTY
    for c, name in pairs.items():
        assert c in name.split("__")[1].split("_")[0]             # the process letter pair
    ran = {c: _ran_liberty(run_dir_of(job, c)) for c in pairs}
    assert liberty_problems(pairs, ran) == []
    swapped = dict(pairs, ss=pairs["ff"], ff=pairs["ss"])
    assert len(liberty_problems(swapped, ran)) == 2
    assert liberty_problems(dict(pairs, tt="sky130_fd_sc_hd__tt_100C_1v80"), ran)


def run_dir_of(job, corner):
    return Path(job["det"]["sdc"]).parent / corner


# ---- the slack rows past their limits ----------------------------------------------------
def test_clock_1pct_too_fast_fails_setup(spec, job):
    """period_min = period - worst setup slack at ss; at 0.99 x period_min the setup slack
    is negative (-1 % of it: the I/O delays stay, every path moves with the clock), at
    1.01 x it is positive."""
    ss = job["det"]["sta"]["ss"]["setup"]["slack"]
    pmin = synth.period_ns(spec) - ss
    d = run_dir("dig_sta_fast")
    for k, sign in ((0.99, -1), (1.01, 1)):
        sdc = timing.write_sdc(spec, job["netlist"], d / f"x{k}.sdc", period=k * pmin)
        r = timing.sta_corner(spec, job["netlist"], sdc, "ss", d / f"x{k}")
        assert "error" not in r, r
        assert r["setup"]["slack"] * sign > 0, (k, r["setup"])
        assert r["setup"]["slack"] == pytest.approx((k - 1) * pmin, abs=2e-3)
        assert spec.rows["dig_setup_slack"].judge(r["setup"]["slack"]) == (sign > 0)


def test_uncertainty_past_the_hold_slack_fails_hold(spec, job):
    """The clock uncertainty raised by 1.01 x the worst hold slack (ff) gives a negative hold
    slack; by 0.99 x, a positive one."""
    hold = job["det"]["sta"]["ff"]["hold"]["slack"]
    unc = float(spec.raw["digital"]["sdc"]["clock_uncertainty"]["value"])
    d = run_dir("dig_sta_hold")
    for k, sign in ((1.01, -1), (0.99, 1)):
        sp = spec_with({"digital": {"sdc": {"clock_uncertainty": {"value": unc + k * hold, "unit": "ns"}}}},
                       f"dig_hold_{k}")
        sdc = timing.write_sdc(sp, job["netlist"], d / f"x{k}.sdc")
        r = timing.sta_corner(sp, job["netlist"], sdc, "ff", d / f"x{k}")
        assert r["hold"]["slack"] * sign > 0, (k, r["hold"])
        assert spec.rows["dig_hold_slack"].judge(r["hold"]["slack"]) == (sign > 0)


def test_broken_netlist_is_a_one_line_error(spec, job):
    d = run_dir("dig_sta_broken")
    bad = d / "bad.v"
    bad.write_text(job["netlist"].read_text().replace("sky130_fd_sc_hd__dfrtp_1 ", "sky130_fd_sc_hd__nosuch_1 ", 1))
    sdc = timing.write_sdc(spec, bad, d / "bad.sdc")
    r = timing.sta_corner(spec, bad, sdc, "tt", d)
    assert set(r) == {"error"} and "\n" not in r["error"] and r["error"]


# ---- the pins: STA against ngspice -------------------------------------------------------
def _row_fails(spec, sta, spice):
    return not spec.rows["dig_timing_ratio"].judge(pintime.ratio_table(sta, spice)["worst"])


def test_pin_table_is_inside_the_band(spec, job):
    p = job["det"]["pins"]
    assert p["source"] == "extracted" and p["output"] == pintime.OUTPUT
    assert [r["quantity"] for r in p["table"]] == list(pintime.QUANTITIES)
    for r in p["table"]:
        assert spec.rows["dig_timing_ratio"].judge(r["ratio"]), r
    worst = max(p["table"], key=lambda r: abs(math.log(r["ratio"])))
    assert p["worst"] == worst["ratio"]
    sp = p["spice"]["extracted"]
    for e in "rf":                                           # the bisection: a count of steps
        assert sp[f"steps_{e}"] == pintime.STEPS
        assert sp[f"resolution_{e}"] == pytest.approx((pintime.HI - pintime.LO) / 2 ** pintime.STEPS, rel=0.01)


def test_doubled_or_halved_sta_fails(spec, job):
    p = job["det"]["pins"]
    sta = pintime.sta_values_from(p)
    spice = p["spice"]["extracted"]
    assert not _row_fails(spec, sta, spice)
    for q in pintime.QUANTITIES:
        for k in (2.0, 0.5):
            assert _row_fails(spec, dict(sta, **{q: k * sta[q]}), spice), (q, k)


def test_other_edge_fails_the_setup(spec, job):
    """The data input is the one whose edges differ most: the other edge's setup time in
    either entry, or both swapped, fails the band."""
    p = job["det"]["pins"]
    sta, spice = pintime.sta_values_from(p), p["spice"]["extracted"]
    assert _row_fails(spec, dict(sta, setup_r=sta["setup_f"]), spice)
    assert _row_fails(spec, dict(sta, setup_f=sta["setup_r"]), spice)
    assert _row_fails(spec, dict(sta, setup_r=sta["setup_f"], setup_f=sta["setup_r"]), spice)


def test_hold_for_setup_fails(spec, job):
    """The min path's check at the data pin (its hold time) in place of the setup time."""
    p = job["det"]["pins"]
    sta, spice = pintime.sta_values_from(p), p["spice"]["extracted"]
    for e in "rf":
        assert _row_fails(spec, dict(sta, **{f"setup_{e}": p["sta"][f"hold_{e}"]}), spice), e


def test_clock_to_output_edges_and_min_are_told_apart(spec, job):
    """Clock to output: the flop's edges differ by ~5 % and the min path by the OCV derates
    only (early/late), so no band that holds a model error can fail them; the table still
    tells them apart: the right edge and the max path lie nearest ngspice."""
    p = job["det"]["pins"]
    st, sp = p["sta"], p["spice"]["extracted"]

    def err(s, n):
        return abs(math.log(s / n))
    straight = err(st["ckq_r_max"], sp["ckq_r"]) + err(st["ckq_f_max"], sp["ckq_f"])
    crossed = err(st["ckq_f_max"], sp["ckq_r"]) + err(st["ckq_r_max"], sp["ckq_f"])
    assert straight < crossed
    d = spec.raw["digital"]["sdc"]
    for e in "rf":
        assert st[f"ckq_{e}_min"] / st[f"ckq_{e}_max"] == pytest.approx(d["derate_early"] / d["derate_late"], rel=1e-3)
        assert err(st[f"ckq_{e}_max"], sp[f"ckq_{e}"]) < err(st[f"ckq_{e}_min"], sp[f"ckq_{e}"])


def test_kit_schematic_netlists_run_fast(spec, job):
    """The kit's cell SPICE (no S/D areas, no wiring) against the extracted cells: every
    path faster, STA/ngspice up by a third or more: the reason the row uses the extraction."""
    t = job["det"]["pins"]["tables"]
    ext = {r["quantity"]: r["ratio"] for r in t["extracted"]["rows"]}
    sch = {r["quantity"]: r["ratio"] for r in t["schematic"]["rows"]}
    assert all(sch[q] > 1.3 * ext[q] for q in pintime.QUANTITIES), (ext, sch)


def test_decks_use_the_kit_pin_order(spec, job):
    """The extracted cells' .subckt pins are the kit's (inputs, VGND, VNB, VPB, VPWR,
    outputs), and the deck connects the flop by them."""
    from flow import ngspice
    base = run_dir_of(job, "tt").parent.parent / "pins" / "ngspice_extracted"
    ext = (base / "cells" / "cells.spice").read_text()
    kit_sp = kit.kit_file(pintime.CELL_SPICE).read_text()
    cells = re.findall(r"^\.subckt (\S+)", ext, re.M)
    assert cells
    for c in cells:
        ports = ngspice.subckt_ports(kit_sp, c)
        assert ngspice.subckt_ports(ext, c) == ports
        pw = ports.index("VGND")
        assert ports[pw:pw + 4] == ["VGND", "VNB", "VPB", "VPWR"]
    deck = (base / "edge_r" / "pins.cir").read_text()
    line = next(l for l in deck.splitlines() if re.match(r"x\S+_ck\s.*\ssky130_fd_sc_hd__dfrtp_1$", l))
    nodes = dict(zip(ngspice.subckt_ports(kit_sp, "sky130_fd_sc_hd__dfrtp_1"), line.split()[1:-1]))
    assert nodes == {"CLK": "clk", "D": "d_ck", "RESET_B": "vpwr", "VGND": "vgnd", "VNB": "vgnd",
                     "VPB": "vpwr", "VPWR": "vpwr", "Q": "n1_ck"}


# ---- the Liberty function reader (no kit) ------------------------------------------------
def test_liberty_functions():
    ev = pintime.evaluate
    f = "(!A1&!B1) | (!A2&!B1)"                       # a21oi
    assert ev(f, {"A1": 1, "A2": 1, "B1": 0}) is False and ev(f, {"A1": 0, "A2": 1, "B1": 0}) is True
    assert ev("A B + C'", {"A": 1, "B": 1, "C": 1}) is True and ev("A B + C'", {"A": 0, "B": 1, "C": 1}) is False
    assert ev("A^B", {"A": 1, "B": 1}) is False
    assert pintime.sensitise(f, "A1", ["A2", "B1"], "r", "f") == {"A2": 1, "B1": 0}
    assert pintime.sensitise("A^B", "A", ["B"], "r", "f") == {"B": 1}
    with pytest.raises(BenchError):
        pintime.sensitise(f, "A1", ["A2", "B1"], "r", "r")          # a21oi never passes it up
    with pytest.raises(BenchError):
        ev("(A&B", {"A": 1, "B": 1})


# ---- the SDC the job wrote, read back by the job itself (row dig_sdc) ------------------------
def _checks_cases(kind):
    import yaml
    from conftest import CASES
    return yaml.safe_load((CASES / "signoff_checks.yaml").read_text())[kind]


def _dig_verdict(spec, figs, row):
    return {v["id"]: v for v in gates.judge(spec, {row: figs[row]})}[row]


def test_job_reads_back_its_sdc(spec, job):
    """dig_sdc 0 on the SDC as written, and this module's own parser agrees; the pin timing
    read the same SDC file as STA; the decoder row met with every code printed."""
    F, det = job["F"], job["det"]
    for row in ("dig_sdc", "dig_decoder"):
        assert F.figs[row]["values"] == {"tt 27C": 0.0}, F.figs[row]
        assert _dig_verdict(spec, F.figs, row)["status"] == "met"
    (chk,) = det["sdc_check"]
    assert chk["path"] == det["sdc"] == det["pins"]["sdc"] and chk["entries"] == {}
    assert sdc_problems(Path(chk["path"]).read_text(), spec, job["netlist"].read_text()) == []
    assert det["decoder"]["complete"] and det["decoder"]["codes"] == [] and not det["decoder"]["errors"]


def _planted_sdc(text, case):
    """The SDC with the case's one entry changed (tests/cases/signoff_checks.yaml `sdc`)."""
    lines = text.splitlines()
    if "append" in case:
        return text + case["append"] + "\n"
    hit = [i for i, l in enumerate(lines) if l.startswith(case["line"] + " ")]
    assert len(hit) == 1, case
    i = hit[0]
    if case.get("delete"):
        del lines[i]
    elif "drop_port" in case:
        port = re.escape(case["drop_port"])
        new = re.sub(rf"(?<=[{{ ]){port}(?=[ }}])\s?", "", lines[i], count=1)
        assert new != lines[i], case
        lines[i] = new
    else:
        n = len(case["line"])
        m = re.search(r"(?<![\w\[.-])(\d+(?:\.\d+)?(?:e-?\d+)?)(?![\w\]])", lines[i][n:])
        a, b = m.start(1) + n, m.end(1) + n
        lines[i] = lines[i][:a] + f"{float(lines[i][a:b]) * case['scale']:.9g}" + lines[i][b:]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", _checks_cases("sdc"), ids=lambda c: c["name"])
def test_one_sdc_entry_off_fails_dig_sdc(spec, job, case):
    """One entry of the SDC the job wrote changed: that entry alone differs (the rest match),
    dig_sdc as synth.run fills it fails, and this module's parser flags it too."""
    text = Path(job["det"]["sdc"]).read_text()
    bad = run_dir(f"dig_sdc_{case['name']}") / "planted.sdc"
    bad.write_text(_planted_sdc(text, case))
    assert bad.read_text() != text
    chk = timing.sdc_check(spec, bad, job["netlist"].read_text())
    assert chk["differing"] == 1 and list(chk["entries"])[0].startswith(case["entry"]), chk["entries"]
    F = Figures(spec)
    F.count("dig_sdc", "tt", 27.0, chk["differing"], str(chk["entries"]))
    assert _dig_verdict(spec, F.figs, "dig_sdc")["status"] == "miss"
    if "append" not in case:         # this module's check knows the spec's commands only
        assert sdc_problems(bad.read_text(), spec, job["netlist"].read_text())


def test_sdc_that_is_no_command_list_is_one_line(spec, job):
    d = run_dir("dig_sdc_garbage")
    (d / "x.sdc").write_text("create_clock -period {1000 [get_ports clk]\n")
    with pytest.raises(BenchError) as e:
        timing.sdc_check(spec, d / "x.sdc", job["netlist"].read_text())
    assert "\n" not in str(e.value) and "line 1" in str(e.value)
    with pytest.raises(BenchError, match="wrote no SDC"):
        timing.sdc_check(spec, d / "none.sdc", job["netlist"].read_text())
