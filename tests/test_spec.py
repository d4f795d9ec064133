"""The spec loads through one validator; malformed specs give one-line errors
naming the file and the key; the binding rows are the user's table."""
import pytest
import yaml

from conftest import CASES, TBUILD, deep_merge
from flow import spec as speclib

# The user's table (mission.md), typed here so the spec cannot drift unseen:
# a limit may change once, at M1, by a factor of 2 at most.
MISSION = {
    "inl": ("max", 0.5, "LSB"),
    "dnl": ("max", 0.5, "LSB"),
    "trim_range": ("min", 3.0, "ratio"),
    "cmp_error": ("max", 0.25, "LSB"),
    "pw_leak": ("max", 0.01 * 2e-6, "A"),
    "area": ("max", 0.03, "mm2"),
}


def test_spec_loads(spec):
    assert spec.rows and spec.mc["count"] >= 1
    vmin, vmax, points = spec.window()
    # from VSS up (no node below VSS), the DAC's window, one size in every view
    assert vmin == 0.0 < vmax == spec.raw["dac"]["window"]["vtop"] and points >= 3
    assert [spec.design["unit"]["w"], spec.design["unit"]["l"]] == spec.raw["dac"]["unary"]
    assert spec.bodies() == tuple(f"B{i}" for i in range(spec.design["tile"]["cells"]))


def test_binding_rows_are_the_mission_table(spec):
    binding = {r.id: r for r in spec.rows.values() if r.kind == "binding"}
    assert set(binding) == set(MISSION)
    for rid, (side, brief, unit) in MISSION.items():
        r = binding[rid]
        lim = getattr(r, side)
        assert lim is not None and r.unit == unit, rid
        assert brief / 2 <= lim <= brief * 2, f"{rid}: {lim} is more than 2x from the brief's {brief}"
    # the frozen values, the user's figures beside them and the reasons: tests/test_frozen.py
    assert binding["pw_leak"].temps == (85.0,)
    assert set(binding["inl"].corners) >= {"tt", "ss", "ff"}


def test_every_gating_row_has_extreme_corners(spec):
    """Typical plus at least two extremes wherever a circuit figure is judged."""
    for r in spec.rows.values():
        if r.bench in ("dc", "mc", "dac") and r.kind != "stretch" and r.id != "area":
            assert {"tt", "ss", "ff"} <= set(r.corners), r.id


@pytest.mark.parametrize("case", yaml.safe_load((CASES / "spec_bad.yaml").read_text())["cases"],
                         ids=lambda c: c["name"])
def test_malformed_spec_one_line_error(case):
    raw = yaml.safe_load(speclib.SPEC.read_text())
    if "raw_text" in case:
        text = case["raw_text"]
    else:
        doc = deep_merge(raw, case.get("merge", {}))
        for path in case.get("delete", []):
            node = doc
            *head, last = path
            for k in head:
                node = node[k]
            del node[last]
        for path, value in case.get("set", []):
            node = doc
            *head, last = path
            for k in head:
                node = node[k]
            node[last] = value
        text = yaml.safe_dump(doc, sort_keys=False)
    p = TBUILD / "spec_bad" / f"{case['name']}.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    with pytest.raises(speclib.SpecError) as e:
        speclib.load(p)
    msg = str(e.value)
    assert "\n" not in msg and str(p) in msg and case["key"] in msg, msg


def test_missing_spec_file():
    with pytest.raises(speclib.SpecError, match="file not found"):
        speclib.load(TBUILD / "no_such_spec.yaml")


def test_unknown_corner_is_refused(spec):
    with pytest.raises(speclib.SpecError, match="unknown corner 'sf'"):
        spec.lib("sf")
