"""Shared fixtures. A test whose kit, tool or shared folder is missing fails with the one-line
reason ('nokit: ...' for the kit and tools): a check that cannot run is never a pass or a skip,
and any skip, however raised, is reported as a failure (pytest_runtest_makereport)."""
from __future__ import annotations

import copy
import os
import shutil
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import BUILD, kit, netlist, spec as speclib  # noqa: E402

CASES = ROOT / "tests" / "cases"
# one run folder per worker: DACTRIM_TEST_BUILD moves the whole suite's output elsewhere
TBUILD = Path(os.environ.get("DACTRIM_TEST_BUILD", BUILD / "tests")).resolve()


def cannot_run(why) -> None:
    """Fail the test with `why` alone (the kit's one-line 'nokit: ...' error, or a missing
    folder's): no traceback, no chained exception."""
    raise pytest.fail.Exception(str(why), pytrace=False) from None


def need_kit(*tools):
    """Fail (one line, 'nokit: ...') unless the kit and the named tools are installed."""
    try:
        kit.spice_lib()
        for t in tools:
            kit.tool(t)
    except kit.KitMissing as e:
        cannot_run(e)


def shared_case_is_copied(case: str, names=("README.md",)) -> None:
    """A handed-over case's files in tests/fixtures/cases/<case>/ are byte copies of the
    shared folder's beside the repository (fails when no shared folder is there: .ci/run runs
    with it beside the clone)."""
    shared = ROOT.parent / "shared" / "cases" / case
    if not (ROOT.parent / "shared").exists():
        cannot_run(f"no {ROOT.parent / 'shared'} beside the repository")
    ours = ROOT / "tests" / "fixtures" / "cases" / case
    for name in names:
        assert (shared / name).is_file(), f"{shared / name} is gone from the shared folder"
        assert (ours / name).read_bytes() == (shared / name).read_bytes(), f"{ours / name} differs: copy it"


def run_dir(name: str) -> Path:
    d = TBUILD / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def deep_merge(base: dict, over: dict) -> dict:
    out = copy.deepcopy(base)
    for k, v in over.items():
        out[k] = deep_merge(out[k], v) if isinstance(v, dict) and isinstance(out.get(k), dict) else v
    return out


def spec_with(overrides: dict | None, name: str):
    """The spec with a case's overrides, written and re-validated like any spec file."""
    if not overrides:
        return speclib.load()
    raw = yaml.safe_load(speclib.SPEC.read_text())
    path = TBUILD / "specs" / f"{name}.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump(deep_merge(raw, overrides), sort_keys=False))
    return speclib.load(path)


def bad_spec_keeps_output(main, args, tmp_path, capsys):
    """A job's main() on a malformed spec: exit 2, one line on stderr naming the file,
    and the report already in its output folder left as it was."""
    out = tmp_path / "out"
    out.mkdir()
    (out / "report.md").write_text("earlier report\n")
    bad = tmp_path / "bad.yaml"
    bad.write_text("name: x\n")
    assert main(["--spec", str(bad), "--out", str(out)] + list(args)) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and str(bad) in err
    assert (out / "report.md").read_text() == "earlier report\n"


def load_cases(fname: str) -> list[dict]:
    return yaml.safe_load((CASES / fname).read_text())["cases"]


@pytest.fixture(scope="session")
def spec():
    return speclib.load()


@pytest.fixture(scope="session")
def signoff(spec):
    """The main job itself (make signoff), run once: its raw results feed the bench tests."""
    need_kit("ngspice", "magic", "netgen", "klayout")
    from signoff import job
    return job.run(run_dir("signoff"), jobs=2)


@pytest.fixture(scope="session")
def sch(signoff):
    """Schematic DC benches at every condition the rows name, and the Monte Carlo."""
    d = block(signoff, "unary_cell").details
    return {"dc": d["dc"], "mc": d["mc"], "figs": signoff["figs"], "det": d["det"], "netlist": d["sch"]}


def assert_measured(signoff, spec, rid: str, gating=("block", "binding", "target")):
    """Row `rid` holds a figure at every condition it names in the main job's run, and is met
    when its kind is one of `gating`."""
    from flow import figures
    r = spec.rows[rid]
    want = {figures.cond_key(c, t) for c in r.corners for t in r.temps}
    got = signoff["figs"].get(rid, {}).get("values", {})
    assert want <= set(got), (rid, want - set(got))
    if r.kind in gating:
        v = {x["id"]: x for x in signoff["verdicts"]}[rid]
        assert v["status"] == "met", v


def block(signoff, name: str):
    """One block's Result (flow/blockapi.py) from the main job's run."""
    return signoff["blocks"][name]


# ---- this session's test outcomes: the inventory's test proofs are judged on them --------------
OUTCOMES: dict = {}   # {node id from the repository root: passed | failed} (a skip is failed)


def pytest_configure(config):
    config.addinivalue_line("markers", "run_last: runs after every other test (it judges their outcomes)")


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    # the item (not only its report) gives the file's path, so node ids do not depend on the rootdir
    rep = yield
    # nothing may be skipped: a skip (pytest.skip, a skip mark, an importorskip) is a check
    # that did not run, so it fails with its reason; a strict xfail is left to pytest
    if rep.skipped and not hasattr(rep, "wasxfail"):
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome, rep.longrepr = "failed", f"a skip is not a pass: {why}"
    try:
        node = item.path.resolve().relative_to(ROOT).as_posix() + "::" + item.nodeid.split("::", 1)[1]
    except (ValueError, IndexError):
        node = item.nodeid
    if rep.failed:
        OUTCOMES[node] = "failed"
    elif OUTCOMES.get(node) != "failed" and (rep.when == "call" or rep.skipped):
        OUTCOMES[node] = rep.outcome
    return rep


def pytest_collection_modifyitems(config, items):
    last = [i for i in items if i.get_closest_marker("run_last")]
    items[:] = [i for i in items if not i.get_closest_marker("run_last")] + last


@pytest.fixture
def outcomes():
    """Outcomes of the tests run so far this session (see run_last)."""
    return OUTCOMES
