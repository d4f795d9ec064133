"""The matrix block's report: its sections and pictures, generated from the results."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from dacmodel import calmodel
from flow import plot
from flow.figures import greatest


def plots(det: dict, mc: dict, pred: dict, out: Path) -> dict:
    """The pictures the report shows: INL over the codes of the Monte Carlo dies and the
    nominal matrix; the dies' max |INL| and |DNL| against the model's distribution."""
    got = {}
    runs = [r for r in mc.values() if "tr" in r]
    nom = [d for d in det["nominal"].values() if "tr" in d]
    if runs or nom:
        series = []
        if runs:
            inl, _ = calmodel.inl_dnl(runs[0]["tr"])
            codes = list(range(inl.shape[1]))
            series += [("Monte Carlo dies" if i == 0 else "", codes, list(x), "#9ab", 0.6) for i, x in enumerate(inl)]
        if nom:
            inl, _ = calmodel.inl_dnl(np.asarray(nom[0]["tr"])[None, :])
            series.append(("nominal", list(range(inl.shape[1])), list(inl[0]), "#c22", 1.5))
        got["inl_codes"] = plot.lines(out / "inl_codes.svg", series, "Untrimmed INL, tt 27 C", "code", "INL (LSB)")
    mo = pred.get("untrimmed")
    if runs and mo is not None:
        series = []
        inl, dnl = calmodel.inl_dnl(runs[0]["tr"])
        dies = {"inl": np.abs(inl).max(axis=1), "dnl": np.abs(dnl).max(axis=1)}
        for name, key, colour in (("INL", "inl", "#27a"), ("DNL", "dnl", "#a72")):
            vals = dies[key]
            series.append((f"max |{name}|, model", *plot.cdf(mo[key]), colour, 1.5))
            series.append((f"max |{name}|, {len(vals)} dies", *plot.cdf(vals), colour, 0.8))
        got["untrimmed_cdf"] = plot.lines(out / "untrimmed_cdf.svg", series, "Untrimmed max |INL|, |DNL|: dies against the M1 model",
                                          "LSB", "fraction of dies")
    return {k: str(v) for k, v in got.items()}


def sections(spec, res) -> list:
    det = res["details"]
    pics = " ".join(f"![{k}]({Path(v).parent.name}/{Path(v).name})" for k, v in det.get("plots", {}).items())
    rows = ["| condition | full scale | error | lines' error | least VDS - VDSAT | cells' VDS (model) "
            "| cells' VDS - VDSAT (model) | supply (model) | outside window |",
            "|---|---|---|---|---|---|---|---|---|"]
    for k, d in det["nominal"].items():
        rows.append(f"| {k} | {d['fs'] * 1e6:.2f} uA | {d['fs_err_pct']:+.3f} % | {d['line_err_pct']:+.3f} % | "
                    f"{d['headroom'] * 1e3:.0f} mV ({d['headroom_at']}) | {d['ns']:.3f} V ({d['ns_model']:.3f}) | "
                    f"{d['margin'] * 1e3:.0f} mV ({d['margin_model'] * 1e3:.0f}) | "
                    f"{d['supply'] * 1e6:.1f} uA ({d['supply_model'] * 1e6:.1f}) | {d['window_out'] or 'none'} |")
    out = [("Full scale, lines, headroom (nominal devices)", "\n".join(rows))]
    nom = [d for d in det["nominal"].values() if "inl_nom" in d]
    if nom:
        d = nom[0]
        out.append(("Untrimmed transfer, nominal (tt 27 C)",
                    f"max |INL| {d['inl_nom']:.4f} LSB (model's transfer of the element currents "
                    f"{d['inl_nom_model']:.4f}), max |DNL| {d['dnl_nom']:.4f} LSB."))
    for k, d in det["mc"].items():
        nominal = "" if d.get("nominal_err") is None else f" (the nominal matrix's {d['nominal_err']:.2e})"
        out.append((f"Untrimmed transfer over {d['dies']} Monte Carlo dies ({k})",
                    f"max |INL| mean {np.mean(d['inl']):.3f} LSB (model {d['model_inl_mean']:.3f}; model 5/50/95 % "
                    f"{', '.join('%.2f' % x for x in d['model_inl_p'])}), max |DNL| mean {np.mean(d['dnl']):.3f} LSB "
                    f"(model {d['model_dnl_mean']:.3f}); die by die, numpy transfer of the measured elements against "
                    f"ngspice's 256 codes: worst {d['die_err']:.2e} LSB{nominal}."))
    if pics:
        out.append(("Pictures", pics))
    for k, d in det["path"].items():
        out.append((f"The real trim path at the reference code ({k})",
                    f"worst cell {greatest(d['err_pct']):.4f} % from the ideal tap; full scale {d['fs'] * 1e6:.3f} uA "
                    f"(ideal taps {d['fs_ideal'] * 1e6:.3f} uA)."))
    return out
