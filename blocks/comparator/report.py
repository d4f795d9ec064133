"""Report sections and datasheet predictions of the comparator, from bench.run's results."""
from __future__ import annotations

from flow import report
from flow.figures import cond_key, greatest

fmt = report.fmt


def predicted(spec, res: dict) -> dict:
    """Row 4 and the target as the block's model predicts them (worst condition)."""
    errs = [d.get("model_error") for d in res["details"]["decide"].get("mc", {}).values()]
    if not errs:
        return {}
    # a condition the model could not compute leaves the worst unknown (NaN), not the rest's
    how = "the comparator's numpy model, worst condition"
    return {"cmp_error": (greatest(errs), how), "cmp_target": (greatest(errs), how)}


def sections(spec, res: dict) -> list[tuple[str, str]]:
    det, models = res["details"], res["models"]
    c = spec.raw["comparator"]
    tm, cur = det["timing"], det["currents"]
    i_lsb = spec.const("i_lsb")
    s = []
    nz = det["noise"]
    ref = nz.get(cond_key("tt", 27.0)) or (next(iter(nz.values())) if nz else {})
    s.append(("Comparator: the circuit", (
        f"`{res['cell']}` ({res['netlist']}). Loads res_xhigh_po W = {c['resistors']['load']['w']} um, "
        f"L = {c['resistors']['load']['l']} um behind a pfet enable: {fmt(ref.get('r_side'))} ohm per side at tt 27 C "
        f"with the enable; the DAC carries {cur['side'] * 1e6:.0f} uA per side during calibration "
        f"({cur['park'] * 1e6:.0f} uA parked, {cur['iref'] * 1e6:.0f} uA cell or reference), "
        f"{cur['heavy'] * 1e6:.0f} uA on the heavier side. One LSB of dI is {fmt(ref.get('lsb_v'))} V of two-phase "
        f"difference at the pins. Ci {c['devices']['ci']} um (cap_mim_m3_1), Co {c['devices']['co']} um, Cb "
        f"{c['devices']['cb']} um; gains from the pins (.ac, deciding configuration): stage 1 "
        f"{fmt((ref.get('gains') or {}).get('g1'))}, stage 2 {fmt((ref.get('gains') or {}).get('g2'))}, latch input "
        f"{fmt((ref.get('gains') or {}).get('gl'))}; VREF {fmt(ref.get('vref'))} V. Timeline (the FSM's): PHI1 "
        f"{tm['t_phi1'] * 1e6:g} .. {tm['t_phi1_off'] * 1e6:g} us, swap at {tm['t_swap'] * 1e6:g} us, strobe "
        f"{tm['t_latch'] * 1e6:g} .. {tm['t_latch_off'] * 1e6:g} us, decision read at {tm['t_read'] * 1e6:.2f} us; "
        f"t_cds = {tm['t_cds'] * 1e6:g} us.")))
    lines = ["| condition | sigma_B uV (pins) | decision noise sigma_n LSB | model LSB | trnoise NA A / NT s | "
             "R per side ohm | lowest output V | model V |", "|---|---|---|---|---|---|---|---|"]
    for key, d in nz.items():
        m = models.get(key, {})
        tn = det["trnoise"].get(key, {})
        lines.append(f"| {key} | {d['sigma_b'] * 1e6:.1f} | {d['sigma_n']:.4f} | "
                     f"{fmt((m.get('noise') or {}).get('sigma_n_lsb'))} | {fmt(tn.get('na'))} / {fmt(tn.get('nt'))} | "
                     f"{d['r_side']:.0f} | {d['vout_min']:.3f} | {fmt(m.get('vout_min_v'))} |")
    terms = (models.get(cond_key("tt", 27.0)) or {}).get("noise", {}).get("terms", {})
    s.append(("Comparator: noise (.noise) and the trnoise sized from it", (
        "sigma_B: .noise of the latch input in the deciding configuration (PHI1 open, swapped), integrated from "
        "1 / (2 pi t_cds) to comparator.noise.fmax, over the gain from the pins; the decision is the difference of two "
        "such draws (PHI1's fall, the strobe's rise): sigma_n = sqrt(2) sigma_B, over the pins' volts per LSB. trnoise: "
        "one current source on each output, NA = sigma_n x I_LSB, a new draw every t_cds, both sampling instants on "
        "draws: the two-phase difference of the two outputs carries sigma_n exactly.\n\n" + "\n".join(lines)
        + ("\n\nModel terms at tt 27 C (V rms at the pins): " + ", ".join(f"{k} {fmt(v)}" for k, v in terms.items())
           if terms else ""))))
    dd = det["decide"]
    rows = ["| deck | condition | instances | mean LSB | sigma LSB | abs(mean) + 3 sigma LSB | model | wrong sense | note |",
            "|---|---|---|---|---|---|---|---|---|"]
    names = {"mc": "mismatch + trnoise", "offset": "mismatch, no noise", "noise": "trnoise, no mismatch",
             "raw": "one phase (raw), mismatch + trnoise"}
    for kind in ("mc", "offset", "noise", "raw"):
        for key, d in dd.get(kind, {}).items():
            mod = d.get("model_error", d.get("model_sigma"))
            rows.append(f"| {names[kind]} | {key} | {d['count']} | {d['mean']:+.4f} | {d['sigma']:.4f} | {d['error']:.4f} | "
                        f"{fmt(mod)} | {d['wrong_sense']} | {d.get('edge') or '-'} |")
    s.append(("Comparator: decision thresholds", (
        f"Bisection over dI of {c['search']['steps']} decisions in +-{c['search']['span']} LSB "
        f"(raw: {c['search']['raw_steps']} in +-{c['search']['raw_span']} LSB), after one decision at -/+"
        f"{c['search']['sense']} LSB (the sense check), {c['mc']['count']} fixed-seed instances (setseed "
        f"{c['mc']['seed']}, mc_source) per deck. Row 4: abs(mean) + 3 sigma against {spec.rows['cmp_error'].max} LSB "
        f"(the user's) and {spec.rows['cmp_target'].max} LSB (the budget's target). The model column: the model's "
        "decision error (mc) or the sigma its bisection gives (the others).\n\n" + "\n".join(rows))))
    sp = det["speed"]
    t = ["| condition | decision time ns (rise / fall) | model ns | supply uA | model uA |", "|---|---|---|---|---|"]
    for key, d in sp.items():
        m = models.get(key, {})
        t.append(f"| {key} | {d['time'] * 1e9:.2f} ({d['trise'] * 1e9:.2f} / {d['tfall'] * 1e9:.2f}) | "
                 f"{fmt((m.get('time_s') or float('nan')) * 1e9)} | {d['supply'] * 1e6:.2f} | "
                 f"{fmt((m.get('supply_a') or float('nan')) * 1e6)} |")
    s.append(("Comparator: decision time and supply current", (
        f"Strobe rise to the last crossing of VDD/2 by CMP, overdrive {spec.rows['cmp_target'].max} LSB; the supply: "
        f"VDD's average over a decision less the DAC's current through the loads (IBIAS "
        f"{float(c['ibias']['value']) * 1e6:g} uA included).\n\n" + "\n".join(t))))
    return s
