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
    mc = ["| condition | instances | sigma of the lines' ratio | model | budget (sqrt 2 x mirror_sigma) | mean ratio - 1 "
          "| worst |ratio - 1| | window's reach (smaller side) |",
          "|---|---|---|---|---|---|---|---|"]
    for k, d in det["mc"].items():
        mc.append(f"| {k} | {d['count']} | {100 * d['sigma_ratio']:.3f} % | {100 * d['model']:.3f} % | "
                  f"{100 * d['budget']:.3f} % | {100 * d['mean_ratio']:+.3f} % | {100 * d['worst_ratio']:.3f} % "
                  f"| {100 * d['reach']:.2f} % |")
    return [("Gate lines, cascode bias, calibration unit (nominal devices)", "\n".join(rows)),
            ("Gate lines over the Monte Carlo", "\n".join(mc))]
