"""The suite's own reading of the kit's res_xhigh_po (no product reader): the body's TC
(models_resistors.spice `.model resbody`, tc1 at the nominal sheet resistance of
parameters_res_nom.spice), the heads' TC (`.model reshead`) and the length the body loses
(`leff = {l-dl}`). ngspice applies the heads' TC and drops the body's, so tests that hold a
bench's resistance over temperature put the body's back by hand from this reading."""
from __future__ import annotations

import re

from flow import kit

_NUM = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"


def res_xhigh() -> dict:
    """{'body': (tc1, tc2, tnom), 'head': (tc1, tc2, tnom), 'dl': um, 'rs': ohm/sq}."""
    txt = (kit.pdk_dir() / "libs.tech/combined/continuous/models_resistors.spice").read_text()
    txt = txt[txt.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    txt = txt[:txt.index(".ends")]
    rs = float(re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{?([\d.]+)",
                         (kit.pdk_dir() / "libs.tech/combined/continuous/parameters_res_nom.spice").read_text()).group(1))
    b = re.search(rf"\.model resbody r tc1 = \{{({_NUM})-({_NUM})\*\S+\}} tc2 = ({_NUM}) tnom = ({_NUM})", txt)
    h = re.search(r"\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)", txt)
    dl = float(re.search(r"leff = \{l-([\d.]+)\}", txt).group(1))
    return {"body": (float(b.group(1)) - float(b.group(2)) * rs, float(b.group(3)), float(b.group(4))),
            "head": tuple(float(x) for x in h.groups()), "dl": dl, "rs": rs}


def factor(tc: tuple, t: float) -> float:
    """1 + tc1 (t - tnom) + tc2 (t - tnom)^2 for tc = (tc1, tc2, tnom)."""
    return 1.0 + tc[0] * (t - tc[2]) + tc[1] * (t - tc[2]) ** 2
