"""The one block interface the main job walks (signoff/job.py).

Each block folder holds `block.py` with:

    NAME      the block's name (its folder)
    TITLE     one line for the report and the datasheet
    BENCHES   the spec row `bench` values whose rows this block measures (a block that cannot
              run fails exactly these rows, with the reason)
    NEEDS     {input name: providing block}: what it takes from other blocks (the row's
              schematic, the extracted row, the Monte Carlo sigma, ...)
    BESIDE    True for a light one-thread block the job may run beside the next ones
    SHORT     True when the block takes a short form's `conditions` (a subset of each
              bench's grid); a short-form run runs only such blocks
    run(ctx: Context) -> Result

The job gives each block its own run folder (ctx.out) and the inputs it declared; a block
returns its figures, details, report sections, datasheet rows and what it provides to the
blocks after it. Nothing here knows any block.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Context:
    spec: object
    out: Path                    # the block's run folder
    jobs: int
    steps: object                # flow.report.Steps: wall time of each step
    kit_dir: str
    inputs: dict = field(default_factory=dict)   # {need: value} from the providing blocks
    conditions: list | None = None   # short forms only: (corner, temp) pairs to run


@dataclass
class Result:
    figures: dict                # {row id: {"values": {cond: v}, "reasons": {cond: why}}}
    details: dict = field(default_factory=dict)   # the block's raw results (tests read them)
    sections: list = field(default_factory=list)  # [(heading, markdown)] for the report
    datasheet: dict = field(default_factory=dict)  # {"predicted": {row: (value, how)}}
    provides: dict = field(default_factory=dict)   # {name: value} for the blocks after it
    results: dict = field(default_factory=dict)    # JSON-able summary for results.json
    out: Path | None = None      # its run folder
    error: str | None = None     # why the block could not run (its rows then carry it)


def failed(spec, benches, why: str, out: Path | None = None) -> Result:
    """The rows of `benches` NaN with one reason: a block that could not run."""
    figs = {r.id: {"values": {"tt 27C": float("nan")}, "reasons": {"tt 27C": why}}
            for r in spec.rows.values() if r.bench in benches}
    return Result(figures=figs, error=why, out=out, sections=[("Could not run", why)])
