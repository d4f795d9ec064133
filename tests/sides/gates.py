"""Sides of the verdict (flow/gates.py: the condition each row reports, the datasheet's
worst column) and of flow/figures.farthest: values on both sides of a limit, in both orders."""
from __future__ import annotations

import math

from flow.figures import cond_key

from . import holds, spec


def _judge(row, values: dict) -> dict:
    from flow import gates
    return {v["id"]: v for v in gates.judge(spec(), {row: {"values": values, "reasons": {}}})}[row]


@holds("flow/gates.py")
def worst_condition_is_nearest_failing_on_each_side():
    """A max row reports its greatest value, a min row its least, a two-sided row the value
    nearest either limit (relative to it), in both orders of the conditions."""
    for row, vals, where in (("pw_leak", (1e-11, 3e-11), 1), ("trim_range", (4.5, 3.9), 1),
                             ("model_leak_ratio", (1.04, 0.97), 0), ("model_leak_ratio", (1.01, 0.955), 1),
                             ("ref_line_sys_model", (1.45, 0.69), 1), ("ref_line_sys_model", (1.2, 0.69), 1),
                             ("ref_line_sys_model", (1.48, 0.69), 0)):
        keys = ("tt 27C", "ss 27C")
        for order in ((0, 1), (1, 0)):
            values = {keys[i]: vals[i] for i in order}
            v = _judge(row, values)
            assert v["where"] == keys[where] and v["value"] == vals[where], (row, values, v)


@holds("flow/gates.py")
def worst_condition_past_a_limit_is_the_farthest_past():
    """Two values past a max limit: the datasheet reports the one farther past it."""
    lim = spec().rows["pw_leak"].max
    for order in ((1.5, 3.0), (3.0, 1.5)):
        v = _judge("pw_leak", {cond_key("tt", 85.0): order[0] * lim, cond_key("ff", 85.0): order[1] * lim})
        assert v["status"] == "miss" and math.isclose(v["value"], 3.0 * lim), v


@holds("flow/figures.py")
def farthest_takes_the_ratio_farthest_from_one():
    from flow.figures import farthest
    for vals, want in (((1.2, 0.7), 0.7), ((0.7, 1.2), 0.7), ((1.5, 0.9), 1.5), ((0.9, 1.5), 1.5),
                       ((1.1, 1.3, 0.95), 1.3), ((0.95, 1.3, 1.1), 1.3)):
        assert farthest(vals) == want, (vals, farthest(vals))
