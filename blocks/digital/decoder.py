"""The decoder, exhaustively, on the gate netlist (row dig_decoder): every 8-bit din through
the registered thermometer decoder (4 MSBs -> 15 lines sw) and the binary bits (4 LSBs ->
bsw) in normal mode, by Icarus with the kit's cell models (benches/tb_decoder.v), held
against a reference computed here from the decoder's definition, not from the RTL: the RTL
testbench's own decoder count (dig_gate_equiv) compares the gate netlist with whatever the
RTL printed, so a fault in the RTL's decoder passes it."""
from __future__ import annotations

import re
from pathlib import Path


from . import synth

TB = Path(__file__).resolve().parent / "benches" / "tb_decoder.v"
CODES = 256
LINES = 15


def order() -> list[int]:
    """The order the testbench applies din (tb_decoder.v): an odd step mod 256."""
    return [(i * 167 + 13) % CODES for i in range(CODES)]


def reference(code: int) -> dict:
    """What the registered decoder holds one clock after din = code, in normal mode: the
    MSB nibble m turns on thermometer lines 0 .. m-1 (cells 0 .. m-1 steered to OUTP), the
    LSB nibble is the binary segment's bits as they are; no cell selected, calibration off."""
    if not 0 <= code < CODES:
        raise ValueError(f"din {code} is not an 8-bit code")
    m = code >> 4
    return {"sw": (1 << m) - 1, "bsw": code & 0xF, "sel": 0, "cal_on": 0}


def _bits(s: str, width: int) -> int | None:
    """An unsigned %b print; None when it holds x or z (or is not that wide)."""
    return int(s, 2) if len(s) == width and set(s) <= {"0", "1"} else None


def parse(stdout: str) -> dict:
    """{('PRE'|'POST', din): {'sw', 'bsw', 'sel', 'cal_on'} (None: x/z)} and the ERROR lines."""
    out, errors = {}, []
    for l in stdout.splitlines():
        t = l.split()
        if t and t[0] == "ERROR":
            errors.append(l.strip())
        if len(t) == 6 and t[0] in ("PRE", "POST") and t[1].isdigit():
            out[(t[0], int(t[1]))] = {"sw": _bits(t[2], LINES), "bsw": _bits(t[3], 4),
                                      "sel": _bits(t[4], LINES), "cal_on": _bits(t[5], 1)}
    return {"rows": out, "errors": errors, "end": bool(re.search(r"^END 256$", stdout, re.M))}


def _diff(got: dict | None, want: dict) -> list[str]:
    """What differs, in words: the thermometer lines and binary bits by index."""
    if got is None:
        return ["not printed"]
    why = []
    for k, width in (("sw", LINES), ("bsw", 4), ("sel", LINES), ("cal_on", 1)):
        g, w = got[k], want[k]
        if g is None:
            why.append(f"{k} x/z")
        elif g != w:
            idx = [i for i in range(width) if (g ^ w) >> i & 1]
            why.append(f"{k}[{','.join(map(str, idx))}]")
    return why


def compare(res: dict) -> dict:
    """Each din against the reference, both prints: POST (one clock after din = k) against
    reference(k); PRE (din = k applied, its clock edge not yet come) against what the outputs
    held before (the previous POST; the reset state, reference(0), for the first): a decoder
    that is not registered fails PRE, one registered twice fails POST. A wrong code counts
    once (its own POST), not again at the next code's PRE.
    {'differing': count of codes, 'codes': [din, ...], 'why': {din: 'PRE/POST ...'}}."""
    held, why = reference(0), {}      # din = 0 through the reset and before the first code
    for k in order():
        post = res["rows"].get(("POST", k))
        bad = [f"POST {w}" for w in _diff(post, reference(k))]
        bad += [f"PRE {w}" for w in _diff(res["rows"].get(("PRE", k)), held)]
        if bad:
            why[k] = "; ".join(bad)
        held = post if post is not None and None not in post.values() else reference(k)
    codes = sorted(why)
    return {"differing": len(codes), "codes": codes, "why": why}


def _spans(codes: list[int]) -> str:
    """96..111, 200 for a sorted list."""
    out, i = [], 0
    while i < len(codes):
        j = i
        while j + 1 < len(codes) and codes[j + 1] == codes[j] + 1:
            j += 1
        out.append(f"{codes[i]}..{codes[j]}" if j > i else str(codes[i]))
        i = j + 1
    return ", ".join(out)


def summary(chk: dict) -> str:
    """One line naming the differing codes and the first's outputs."""
    if not chk["differing"]:
        return "every din decodes as the reference"
    k = chk["codes"][0]
    return f"{chk['differing']} din codes differ from the reference: {_spans(chk['codes'])} (din {k}: {chk['why'][k]})"[:300]


def run(spec, netlist: Path | None, out: Path, built: dict | None = None, rtl: Path = synth.RTL) -> dict:
    """tb_decoder.v on the gate netlist with the kit's cell models (netlist None: on the RTL
    `rtl`, the reference's own check); compare() of what it printed, plus 'summary',
    'errors', 'complete'. built: the parameters the netlist was synthesised with (default the
    spec's). BenchError (one line) when Icarus refuses the sources."""
    from . import bench, gatesim
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        sources, defines = [Path(rtl)], ()
    else:
        text = Path(netlist).read_text()
        sim = out / f"{synth.TOP}.sim.v"
        sim.write_text(gatesim.sim_netlist(text, built or synth.params(spec)))
        sources, defines = [sim] + gatesim.cell_models(), gatesim.DEFINES
    dg = spec.raw["digital"]
    p = synth.params(spec)
    params = {"SETTLE_CYC": p["SETTLE_CYC"], "PHASE_CYC": p["PHASE_CYC"], "REPEAT": p["REPEAT"],
              "PERIOD": float(dg["clock"]["value"]) * 1e9}
    stdout = bench.icarus(out, TB, "tb_decoder", params, sources, defines)
    res = parse(stdout)
    chk = compare(res)
    chk["errors"] = res["errors"]
    chk["summary"] = (res["errors"][0][:200] + "; " if res["errors"] else "") + summary(chk)
    chk["complete"] = res["end"]
    return chk
