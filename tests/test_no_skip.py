"""Nothing may be skipped: a check that cannot run (a missing kit, tool or shared folder) fails
with its one-line reason. The suite's own conftest is loaded as a plugin into a pytest run on
small test files written here; every way of skipping must come out failed, with its reason."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent

CASES = '''
import pytest
from conftest import need_kit

def test_control_passes():
    assert True

def test_called_skip():
    pytest.skip("nokit: called skip")

@pytest.mark.skip(reason="nokit: a skip mark")
def test_skip_mark():
    pass

def test_importorskip():
    pytest.importorskip("nokit_module")

def test_unknown_tool():
    need_kit("nokit")
'''


def _run(tmp_path: Path) -> tuple[int, str]:
    (tmp_path / "test_skips.py").write_text(CASES)
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(TESTS), str(TESTS.parent)]),
           "DACTRIM_TEST_BUILD": str(tmp_path / "build")}
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-p", "conftest",
                        "-rA", "-q", "--rootdir", str(tmp_path), str(tmp_path / "test_skips.py")],
                       cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)
    return p.returncode, p.stdout + p.stderr


def test_every_skip_fails_with_its_reason(tmp_path):
    rc, out = _run(tmp_path)
    assert rc == 1, out
    # a skip mark is decided at setup, so pytest counts it as an error: a failure all the same
    assert "3 failed, 1 passed, 1 error" in out and "skipped" not in out.split("====")[-1], out
    for why in ("a skip is not a pass: Skipped: nokit: called skip",
                "a skip is not a pass: Skipped: nokit: a skip mark",
                "a skip is not a pass: Skipped: could not import 'nokit_module'",
                "nokit: 'nokit' is not on PATH"):
        assert why in out, (why, out)
    assert "PASSED test_skips.py::test_control_passes" in out, out


def test_a_missing_tool_is_one_line(tmp_path):
    """need_kit on an unknown tool: the failure is the kit's one-line error, no traceback."""
    rc, out = _run(tmp_path)
    block = out.split("_ test_unknown_tool _", 1)[1].split("=====", 1)[0]
    lines = [x for x in block.split("\n") if x.strip() and not x.startswith("_")]
    assert lines == ["nokit: 'nokit' is not on PATH"], block
