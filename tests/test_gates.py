"""Every gate fails just past its limit, on each side it has, and passes just inside."""
import pytest

from flow import gates
from flow import spec as speclib

SPEC = speclib.load()
# the smallest step that is "past" a limit of 0, per unit
RESOLUTION = {"count": 1, "%": 0.01}


def _step(limit, unit):
    return RESOLUTION.get(unit, 0.01) if limit == 0 else 0.01 * abs(limit)


def _edge_cases():
    for r in SPEC.rows.values():
        if r.min is not None:
            s = _step(r.min, r.unit)
            yield pytest.param(r.id, r.min - s, "miss", id=f"{r.id}-below-min")
            yield pytest.param(r.id, r.min, "met", id=f"{r.id}-at-min")
        if r.max is not None:
            s = _step(r.max, r.unit)
            yield pytest.param(r.id, r.max + s, "miss", id=f"{r.id}-above-max")
            yield pytest.param(r.id, r.max, "met", id=f"{r.id}-at-max")


@pytest.mark.parametrize("rid,value,expect", list(_edge_cases()))
def test_gate_edges(rid, value, expect):
    v = {x["id"]: x for x in gates.judge(SPEC, {rid: {"values": {"tt 27C": value}}})}[rid]
    assert v["status"] == expect, (rid, value, v)


def test_one_bad_condition_fails_the_row():
    r = SPEC.rows["cell_leak"]
    vals = {"tt 85C": r.max / 10, "ss 85C": r.max * 1.01, "ff 85C": r.max / 2}
    v = {x["id"]: x for x in gates.judge(SPEC, {"cell_leak": {"values": vals}})}["cell_leak"]
    assert v["status"] == "miss" and v["where"] == "ss 85C"


def test_worst_is_min_for_min_rows_and_max_for_max_rows():
    lo = SPEC.rows["cell_trim_ratio"]
    assert gates.worst(lo, {"a": 5.0, "b": 4.0, "c": 9.0}) == ("b", 4.0)
    hi = SPEC.rows["cell_leak"]
    assert gates.worst(hi, {"a": 1e-9, "b": 4e-9, "c": 2e-9}) == ("b", 4e-9)
    both = SPEC.rows["model_sigma_ratio"]
    assert gates.worst(both, {"a": 1.0, "b": 0.72, "c": 1.3}) == ("b", 0.72)


@pytest.mark.parametrize("bad", [float("nan"), None])
def test_no_number_never_meets(bad):
    v = {x["id"]: x for x in gates.judge(SPEC, {"lvs": {"values": {"tt 27C": bad}}})}["lvs"]
    assert v["status"] == "miss"


def test_unmeasured_rows_are_reported():
    v = {x["id"]: x for x in gates.judge(SPEC, {})}
    assert all(x["status"] == "unmeasured" for x in v.values())


def test_uncomputable_figure_fails_with_its_reason():
    figs = {"cell_leak": {"values": {"tt 85C": float("nan"), "ss 85C": 1e-10},
                          "reasons": {"tt 85C": "dc bench: the bench wrote no trim.txt"}}}
    v = {x["id"]: x for x in gates.judge(SPEC, figs)}["cell_leak"]
    assert v["status"] == "miss" and v["where"] == "tt 85C"
    assert v["reason"] == "tt 85C: dc bench: the bench wrote no trim.txt"
