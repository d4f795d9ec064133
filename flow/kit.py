"""Where the kit and the tools are. A missing one is a one-line error (KitMissing),
whose text starts with 'nokit'; the tests fail on it with that line alone."""
import os
import shutil
from pathlib import Path


class KitMissing(RuntimeError):
    """The process kit or an EDA tool is not installed."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    if not root or not (Path(root) / pdk / "libs.tech").is_dir():
        raise KitMissing(f"nokit: PDK_ROOT={root or '(unset)'} holds no {pdk}/libs.tech")
    return Path(root)


def pdk_dir() -> Path:
    return pdk_root() / os.environ.get("PDK", "sky130A")


def kit_file(rel: str) -> Path:
    """A file of the kit, read where it lies (never copied into the repository)."""
    path = pdk_dir() / rel
    if not path.is_file():
        raise KitMissing(f"nokit: no {path}")
    return path


def spice_lib() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitMissing(f"nokit: '{name}' is not on PATH")
    return path


def tool_env(run_dir: Path) -> dict:
    """Environment for a tool run: HOME-like state goes into the run folder."""
    env = dict(os.environ)
    run_dir = Path(run_dir)
    env["KLAYOUT_HOME"] = str(run_dir / ".klayout")
    # Yosys keeps its command history in $XDG_STATE_HOME (default ~/.local/state): nothing
    # a tool keeps between runs may land in HOME
    for k in ("XDG_STATE_HOME", "XDG_CACHE_HOME", "XDG_CONFIG_HOME", "XDG_DATA_HOME"):
        env[k] = str(run_dir / ".xdg" / k.split("_")[1].lower())
    env["TMPDIR"] = env.get("TMPDIR", "/tmp") if len(env.get("TMPDIR", "/tmp")) < 40 else "/tmp"
    env["OMP_NUM_THREADS"] = "1"
    return env
