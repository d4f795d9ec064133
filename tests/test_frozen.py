"""The binding table is frozen after M1 (issue 6): each limit equals the frozen value typed
here, the user's figure (mission.md) stays beside it, and no revision passes 2x."""
import pytest
import yaml

from conftest import spec_with
from flow import spec as speclib

from test_spec import MISSION   # the user's table, typed once

# row: the frozen limit after M1, typed here so the spec cannot drift unseen
FROZEN = {"inl": 0.5, "dnl": 0.5, "trim_range": 3.0, "cmp_error": 0.25, "pw_leak": 2.0e-8, "area": 0.015}


def test_binding_rows_are_the_frozen_table(spec):
    binding = {r["id"]: r for r in spec.raw["rows"] if r["kind"] == "binding"}
    assert set(binding) == set(FROZEN)
    for rid, frozen in FROZEN.items():
        side, user, _ = MISSION[rid]
        r = binding[rid]
        assert r["user"] == pytest.approx(user), rid
        assert side in r and r[side] == frozen, rid
        assert ({"min", "max"} - {side}).isdisjoint(r), rid
        assert 0.5 <= frozen / user <= 2.0, rid
        assert r["freeze"].startswith("confirmed" if frozen == user else f"revised x{frozen / user:g}"), rid


def test_tighter_comparator_is_a_target_row_not_a_loosening(spec):
    t = spec.rows["cmp_target"]
    assert t.kind == "target" and t.unit == "LSB" and t.max < spec.rows["cmp_error"].max
    d = spec.raw["dac"]["comparator"]
    assert t.max == pytest.approx(3 * (d["noise_lsb"] ** 2 + d["offset_lsb"] ** 2) ** 0.5, rel=0.05)
    assert 3 * (d["noise_lsb"] ** 2 + d["offset_lsb"] ** 2) ** 0.5 <= t.max   # the budget's design meets it


@pytest.mark.parametrize("rid,factor,ok", [
    ("inl", 2.0, True), ("inl", 2.01, False), ("inl", 0.5, True), ("inl", 0.495, False),
    ("trim_range", 2.01, False), ("area", 1 / 0.5 * 1.0, True)])
def test_spec_rejects_a_revision_past_2x(rid, factor, ok):
    raw = yaml.safe_load(speclib.SPEC.read_text())
    rows = []
    for r in raw["rows"]:
        if r["id"] == rid:
            side = "max" if "max" in r else "min"
            r = dict(r, **{side: r["user"] * factor})
        rows.append(r)
    name = f"frozen_{rid}_{factor}"
    if ok:
        spec_with({"rows": rows}, name)
    else:
        with pytest.raises(speclib.SpecError, match="revised past 2x"):
            spec_with({"rows": rows}, name)


@pytest.mark.parametrize("drop", ["user", "freeze"])
def test_binding_row_without_user_or_reason_is_an_error(drop):
    raw = yaml.safe_load(speclib.SPEC.read_text())
    rows = [({k: v for k, v in r.items() if k != drop} if r["id"] == "inl" else r) for r in raw["rows"]]
    with pytest.raises(speclib.SpecError, match="needs `user`"):
        spec_with({"rows": rows}, f"frozen_no_{drop}")


def test_a_limit_off_the_frozen_value_fails_the_table(spec):
    """A binding limit moved within 2x still differs from the frozen table: caught here."""
    raw = yaml.safe_load(speclib.SPEC.read_text())
    rows = [dict(r, max=0.51) if r["id"] == "inl" else r for r in raw["rows"]]
    moved = spec_with({"rows": rows}, "frozen_moved")
    with pytest.raises(AssertionError):
        test_binding_rows_are_the_frozen_table(moved)
