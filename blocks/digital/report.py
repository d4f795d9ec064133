"""Report sections of the digital block, from the details synth.run and cosim.run return."""
from __future__ import annotations

from flow import report


def sections(spec, det: dict) -> list[tuple[str, str]]:
    s = []
    sy = det.get("synth") or {}
    if "error" in sy:
        s.append(("Digital: synthesis and timing", sy["error"]))
    else:
        syn = sy.get("synth") or {}
        cells = syn.get("cells") or {}
        top = ", ".join(f"{k.replace('sky130_fd_sc_hd__', '')} {v}" for k, v in
                        sorted(cells.items(), key=lambda kv: -kv[1])[:8])
        eq = sy.get("equiv") or {}
        lines = [f"Yosys to sky130_fd_sc_hd ({spec.raw['digital']['liberty']['tt']}): {syn.get('count', '-')} cells, "
                 f"{report.fmt(syn.get('area'))} um2 ({report.fmt(syn.get('seq_area'))} um2 sequential). "
                 f"Most used: {top or '-'}.",
                 f"Gate-level netlist with the kit's cell models against the RTL, the same testbench: "
                 f"{eq.get('differing', '-')} differing output lines.", "",
                 "The decoder on the gate netlist, every din (registered: each code's outputs before and "
                 "after its clock edge) against a Python reference: "
                 f"{(sy.get('decoder') or {}).get('summary', '-')}.",
                 "The SDC the job wrote, read back against digital.clock and digital.sdc: "
                 + ("; ".join(f"`{c['path']}` {c['differing']} of {c['checked']} entries differ"
                              + "".join(f", {k}: {v}" for k, v in c["entries"].items())
                              for c in sy.get("sdc_check") or []) or "-") + ".", "",
                 f"Static timing (OpenSTA; SDC from the spec: `{sy.get('sdc', '-')}`), clock "
                 f"{spec.raw['digital']['clock']['value'] * 1e6:g} us:", "",
                 "| process corner | Liberty | worst setup slack, ns | worst hold slack, ns | design-rule violators |",
                 "|---|---|---|---|---|"]
        for c, r in (sy.get("sta") or {}).items():
            if "error" in r:
                lines.append(f"| {c} | - | {r['error']} | - | - |")
                continue
            lines.append(f"| {c} | {r.get('liberty')} | {report.fmt(r['setup']['slack'])} | "
                         f"{report.fmt(r['hold']['slack'])} | {r.get('violators') or 'none'} |")
        pins = sy.get("pins") or {}
        if pins.get("table"):
            lines += ["", "The pins' timing at tt: STA against a transistor-level ngspice run of the same paths "
                      "(the used cells extracted by Magic from the kit's layouts, read where they lie):", "", "| quantity | STA, ns | ngspice, ns | ratio |", "|---|---|---|---|"]
            for r in pins["table"]:
                lines.append(f"| {r['quantity']} | {report.fmt(r['sta'])} | {report.fmt(r['ngspice'])} | "
                             f"{report.fmt(r['ratio'])} |")
        for k, why in (sy.get("reasons") or {}).items():
            lines.append(f"- {k}: {why}")
        s.append(("Digital: synthesis, gate-level check and timing", "\n".join(lines)))
    co = det.get("cosim") or {}
    if "error" in co:
        s.append(("Digital: co-simulation", co["error"]))
    elif co:
        s.append(("Digital: co-simulation (ngspice XSPICE d_cosim + Icarus)", (
            f"The {co.get('netlist', '-')} netlist beside an analog bench (15 cell currents of the M1 model's "
            f"fixed-seed die, the reference, a comparator stand-in): done after {co.get('cycles', '-')} cycles, "
            f"{report.fmt(co.get('cal_time'))} s at the spec's clock. Codes: "
            f"{' '.join(str(x) for x in co.get('codes', []))}; the model's: "
            f"{' '.join(str(x) for x in co.get('model_codes', []))} ({len(co.get('differ', []))} differ). "
            f"Smallest decision margin {report.fmt(co.get('min_margin'))} LSB; the bench's decision input "
            f"against the model's margin, worst {report.fmt(co.get('margin_err'))} LSB. Run {co.get('wall', '-')} s.")))
    return s
