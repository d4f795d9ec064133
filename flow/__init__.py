"""twinwell-dactrim flow: spec loading, netlist rendering, tool runners and checks.

Every tool runs in its own run folder under build/; nothing here writes into HOME.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SPEC = ROOT / "spec" / "dactrim.yaml"
