"""Sides of the digital block's figures (blocks/digital): the co-simulation's smallest
decision margin and worst margin error (cosim.run, printed in the digital report), the pins'
worst STA / ngspice ratio (row dig_timing_ratio) and the data input it times, the critical
path of least slack OpenSTA's json names, and the bits of a bus the SDC's port lists take.
No tool runs here: each function gets inputs shaped as the tools' outputs are parsed, with
the worse item first, then last."""
from __future__ import annotations

import json
import math
import re
import types
from unittest import mock

import numpy as np

from conftest import TBUILD
from flow.figures import Figures, cond_key
from flow.report import Steps

from . import holds, spec

COSIM = "blocks/digital/cosim.py"
PINTIME = "blocks/digital/pintime.py"
TIMING = "blocks/digital/timing.py"

EQUIVALENT = {
    (TIMING, "max(1, jobs)", 0):
        "the thread count of sta_corners' pool: one worker runs the same corners, the same figures",
}


# ---- the co-simulation ---------------------------------------------------------------------

def _case(cosim, tiny_at: int) -> dict:
    """A hand-made die for the 15 x 16 RTL: cell currents a little apart from cell to cell,
    and one decision (tiny_at, in the FSM's order) brought to 0.004 LSB of R by its noise,
    its sign kept (so the SAR's path is the noiseless one)."""
    c = np.arange(cosim.CELLS)[:, None]
    table = np.arange(2 ** cosim.BITS)[None, :] + 0.5 + 0.0137 * c + 0.003 * c ** 2
    case = {"table": table, "r": 7.81, "offset": 0.02, "noise": np.zeros((cosim.BITS, cosim.CELLS)),
            "cells": cosim.CELLS, "taps": 2 ** cosim.BITS, "codes": [0] * cosim.CELLS}
    m = cosim.model_margins(case)[tiny_at]
    cell, k = divmod(tiny_at, cosim.BITS)       # noise_lsb reads noise[b, c] cell-major, b ascending
    case["noise"][k, cell] = math.copysign(0.004, m) - m
    return case


def _cosim_run(cosim, case, errors):
    """cosim.run on `case` with the ngspice run's parsed results stood in: the decision
    inputs the strobes read are the model's margins plus `errors` (LSB)."""
    period = cosim.clock(spec())

    def model_case(spec_, seed, corner, temp):
        return dict(case)

    def run_case(spec_, case_, out, netlist="rtl", source=None, period_=None):
        mm = cosim.model_margins(case_)
        n = 601
        return {"t_busy": 4.5 * period, "t_done": (4.5 + n - 1) * period, "codes": list(case_["codes"]),
                "decisions": len(mm), "vd_lsb": [m + e for m, e in zip(mm, errors)], "cycles": n,
                "dir": out, "wall": 0.0, "period": period, "netlist": netlist, "cycles_expected": n, "ran": None}
    F = Figures(spec())
    with mock.patch.multiple(cosim, bench=types.SimpleNamespace(model_case=model_case), run_case=run_case):
        res = cosim.run(spec(), TBUILD / "sides_checks" / "cosim", Steps(), F)
    return res, F


@holds(COSIM)
def cosim_reports_the_smallest_margin_and_the_worst_margin_error():
    """min_margin: the decision nearest its threshold (least |margin|); margin_err: the
    strobe farthest from the model's margin (greatest |error|). The nearest decision first
    (decision 0) and last (decision 59), the largest error first and last; both read back
    from the digital report's co-simulation paragraph as printed."""
    from blocks.digital import cosim, report
    n = cosim.CELLS * cosim.BITS
    small = [0.001 * ((7 * k) % 5) for k in range(n)]
    for tiny_at, big_at, big in ((0, n - 1, 0.25), (n - 1, 0, -0.3)):
        case = _case(cosim, tiny_at)
        errors = list(small)
        errors[big_at] = big
        res, F = _cosim_run(cosim, case, errors)
        assert "error" not in res, res
        mm = cosim.model_margins(case)
        want_min = sorted(abs(m) for m in mm)[0]
        want_err = sorted(abs(e) for e in errors)[-1]
        assert abs(mm[tiny_at]) == want_min < sorted(abs(m) for m in mm)[1], (tiny_at, mm[:3], mm[-3:])
        assert abs(res["min_margin"] - want_min) < 1e-12, (res["min_margin"], want_min)
        assert abs(res["margin_err"] - want_err) < 1e-12, (res["margin_err"], want_err)
        assert F.figs["dig_cosim_codes"]["values"][cond_key("tt", 27.0)] == 0
        text = "\n".join(body for _, body in report.sections(spec(), {"cosim": res}))
        got_min = float(re.search(r"Smallest decision margin (\S+) LSB", text).group(1))
        got_err = float(re.search(r"against the model's margin, worst (\S+) LSB", text).group(1))
        assert abs(got_min - want_min) <= 5e-4 * want_min, (got_min, want_min)
        assert abs(got_err - want_err) <= 5e-4 * want_err, (got_err, want_err)


# ---- the pins' timing ----------------------------------------------------------------------

@holds(PINTIME)
def timing_ratio_takes_the_ratio_farthest_from_one():
    """dig_timing_ratio: the STA / ngspice ratio farthest from 1 in log, either side of 1:
    a clock-to-output 0.6x (first) beside 1.3x, 1.1x, 0.9x; a setup 1.8x (last) beside
    0.7x, 1.05x, 0.95x."""
    from blocks.digital import pintime
    q = pintime.QUANTITIES
    for ratios in ((0.6, 1.3, 1.1, 0.9), (0.7, 1.05, 0.95, 1.8)):
        spice = {k: 0.5 + 0.25 * i for i, k in enumerate(q)}
        sta = {k: spice[k] * r for k, r in zip(q, ratios)}
        t = pintime.ratio_table(sta, spice)
        far = sorted(zip(ratios, q), key=lambda p: abs(math.log(p[0])))[-1]
        assert abs(t["worst"] - far[0]) < 1e-12 and t["worst_quantity"] == far[1], (t["worst"], far)
        assert [round(r["ratio"], 12) for r in t["rows"]] == [round(r, 12) for r in ratios]


@holds(PINTIME)
def pins_time_the_data_input_whose_edges_differ_most():
    """pick_data: the data input whose STA setup differs most between its rise and fall
    (greatest |ln(f / r)|): the one that sorts first, then the one that sorts last."""
    from blocks.digital import pintime
    for edges in ({"din[0]": {"r": 200.0, "f": 260.0}, "din[7]": {"r": 200.0, "f": 201.0},
                   "scan_in": {"r": 200.0, "f": 190.0}},
                  {"din[0]": {"r": 200.0, "f": 203.0}, "din[7]": {"r": 200.0, "f": 195.0},
                   "scan_in": {"r": 250.0, "f": 190.0}}):
        want = sorted(edges, key=lambda p: abs(math.log(edges[p]["f"] / edges[p]["r"])))[-1]
        assert pintime.pick_data(spec(), edges) == want, (edges, want)


# ---- static timing -------------------------------------------------------------------------

@holds(TIMING)
def critical_path_is_the_one_of_least_slack():
    """The critical path read from OpenSTA's json (report_checks -format json, slack in s):
    the check of least slack, a negative one among positives, first and then last."""
    from blocks.digital import timing
    folder = TBUILD / "sides_checks" / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    regs = {"_0412_": "state[1]", "_0413_": "code[3]", "_0414_": "done"}
    checks = [{"startpoint": "din[2]", "endpoint": "_0412_/D", "path_group": "clk", "slack": 2.5e-9},
              {"startpoint": "_0414_/CLK", "endpoint": "_0413_/D", "path_group": "clk", "slack": -0.2e-9},
              {"startpoint": "start", "endpoint": "_0414_/D", "path_group": "clk", "slack": 1.1e-9}]
    for order in (checks[1:2] + checks[0:1] + checks[2:], checks[0:1] + checks[2:] + checks[1:2]):
        p = folder / "setup.json"
        p.write_text(json.dumps({"checks": order}))
        c = timing._critical(p, regs)
        least = sorted(order, key=lambda x: x["slack"])[0]
        assert abs(c["slack"] - least["slack"] * 1e9) < 1e-9, (c, least)
        assert c["to"] == "_0413_/D (code[3])" and c["from"] == "_0414_/CLK (done)", c


@holds(TIMING)
def ports_take_every_bit_of_a_bus_either_way_declared():
    """A bus declared [3:0] or [0:2]: every bit from the least index to the greatest, so the
    SDC's port lists name each one."""
    from blocks.digital import timing
    text = ("module dactrim_digital(clk, din, x, sw, done);\n  input clk;\n  input [3:0] din;\n"
            "  input [0:2] x;\n  output [1:0] sw;\n  output done;\nendmodule\n")
    ins, outs = timing.ports(text)

    def bits(name, a, b):
        lo, hi = sorted((a, b))
        return [f"{name}[{i}]" for i in range(lo, hi + 1)]
    assert ins == ["clk"] + bits("din", 3, 0) + bits("x", 0, 2), ins
    assert outs == bits("sw", 1, 0) + ["done"], outs


@holds("blocks/digital/report.py")
def report_names_the_most_used_cells_first():
    """The report's "Most used" list: the eight cells of greatest count, greatest first,
    whatever order synthesis listed them in."""
    from blocks.digital import report
    counts = {f"sky130_fd_sc_hd__c{k}_1": n for k, n in enumerate((3, 41, 7, 19, 2, 28, 11, 5, 33, 1))}
    want = [f"c{k}_1 {n}" for k, n in sorted(((k, n) for k, n in enumerate(counts.values())),
                                            key=lambda kn: kn[1])[::-1][:8]]
    for items in (list(counts.items()), list(counts.items())[::-1]):
        det = {"synth": {"synth": {"cells": dict(items), "count": 150, "area": 1.0, "seq_area": 0.5}}}
        text = "\n".join(body for _, body in report.sections(spec(), det))
        m = re.search(r"Most used: (.*?)\.\n", text)
        assert m and m.group(1).split(", ") == want, (m and m.group(1), want)
