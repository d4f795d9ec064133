"""The bias block's report sections, generated from its results."""
from __future__ import annotations


def sections(spec, res) -> list:
    det = res["details"]
    rows = ["| condition | unary line copy (model) | binary line copy (model) | VBU (model) | VBB (model) | VCAS (model) "
            "| C, I_LSB (model) | supply (model) |",
            "|---|---|---|---|---|---|---|---|"]
    for k, d in det["nominal"].items():
        rows.append(f"| {k} | {d['unary_err_pct']:+.3f} % ({d['unary_model_pct']:+.3f}) | {d['binary_err_pct']:+.3f} % "
                    f"({d['binary_model_pct']:+.3f}) | {d['vbu']:.3f} V ({d['vbu_model']:.3f}) | {d['vbb']:.3f} V ({d['vbb_model']:.3f}) "
                    f"| {d['vcas']:.3f} V ({d['vcas_model']:.3f}) | {d['cal_lsb']:.4f} ({d['cal_model']:.4f}) "
                    f"| {d['supply'] * 1e6:.1f} uA ({d['supply_model'] * 1e6:.1f}) |")
    mc = ["| condition | instances | lines' ratio as the cells see it: sigma (model) | pfet copies alone: sigma (model) "
          "| replicas, model: unary / binary | mirrors' allowance (sqrt 2 x mirror_sigma) | mean ratio - 1 "
          "| worst |ratio - 1| | window's reach (smaller side) |",
          "|---|---|---|---|---|---|---|---|---|"]
    pct = lambda d, k, f="{:.3f} %": f.format(100 * d[k]) if d.get(k) is not None else "not computed"
    for k, d in det["mc"].items():
        m = d["model_terms"]
        mc.append(f"| {k} | {d['count']} | {pct(d, 'sigma_ratio')} ({100 * d['model']:.3f} %) | {pct(d, 'sigma_copies')} "
                  f"({100 * m['copies']:.3f} %) | {100 * m['unary_replica']:.3f} % / {100 * m['binary_replica']:.3f} % "
                  f"| {100 * d['budget']:.3f} % | {pct(d, 'mean_ratio', '{:+.3f} %')} | {pct(d, 'worst_ratio')} "
                  f"| {100 * d['reach']:.2f} % |")
    mc.append("")
    mc.append("The lines' ratio as the cells see it: each instance's VBU, VBB and VCAS on a nominal unary cell and a "
              "nominal bit-8 element (loads bench), the cell's current per unit over the element's, over the nominal "
              "bias block's same ratio. The pfet copies alone: the copies' drain currents (lines bench). The model's "
              "terms add in root sum of squares (model.py).")
    return [("Gate lines, cascode bias, calibration unit (nominal devices)", "\n".join(rows)),
            ("Gate lines over the Monte Carlo", "\n".join(mc))]
