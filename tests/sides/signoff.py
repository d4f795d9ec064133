"""Sides of the sign-off job's READMEs (signoff/readme.py): how close a printed figure must
lie to what it quotes. A figure held against its value passes within 1 % of the value or
half its own last printed digit, whichever is looser; two printings of one figure agree
within 1 % of the larger or the finer one's last digit, whichever is looser. Each is held
where the two bounds differ, on the side that decides, with the two figures in both orders.
The job's own reductions (signoff/job.py) are worker counts (EQUIVALENT)."""
from __future__ import annotations

from . import holds

README = "signoff/readme.py"
JOB = "signoff/job.py"

EQUIVALENT = {
    (JOB, "max(1, sum(m.BESIDE for m in mods))", 0):
        "the thread count for BESIDE blocks: with the spec's one (m1_budget) both sides give 1; no figure moves",
    (JOB, "max(1, jobs)", 0):
        "the jobs each block may run at once (ctx.jobs): one at a time gives the same figures, fixed seeds",
    (JOB, "min(4, os.cpu_count() or 2)", 0):
        "the default of --jobs, a worker count: how many tool runs at once, not what they compute",
}


def _readme():
    # imported at call time: a swapped copy loaded in place of the module is the one used
    from signoff import readme
    return readme


@holds(README)
def a_printed_figure_holds_within_the_looser_of_rel_and_half_its_digit():
    """close(): '0.41' quotes 0.4149 (within half its last digit, 0.005, though 1 % is
    0.0041) but not 0.4151; '1234' quotes 1240 (within 1 %, 12.4, though half a digit is
    0.5) but not 1247."""
    r = _readme()
    for printed, value, want in (("0.41", 0.4149, True), ("0.41", 0.4151, False),
                                 ("1234", 1240.0, True), ("1234", 1247.0, False)):
        half = r.ulp(printed) / 2
        tol = sorted([r.REL * abs(value), half])[-1]
        assert (abs(float(printed) - value) <= tol * (1 + 1e-9)) == want
        assert r.close(printed, value) is want, (printed, value, want)


@holds(README)
def two_printings_agree_within_rel_of_the_larger_or_the_finer_digit():
    """_numbers_close() and compare(), the two printings in both orders: '0.41' against
    '0.4149' differ (the finer digit, 0.0001, and 1 %, 0.0041, are both under 0.0049; the
    coarser digit 0.01 would pass it); '1000' against '1005' agree (1 % of the larger,
    10.05; two integers have no digit to spare); '100' against '101.005' agree (1 % of the
    larger, 1.01, not of the smaller, 1.0)."""
    r = _readme()
    for a, b, want in (("0.41", "0.4149", False), ("1000", "1005", True), ("100", "101.005", True),
                       ("100", "101.02", False)):
        for x, y in ((a, b), (b, a)):
            digit = sorted(0.0 if t.lstrip("+-").isdigit() else r.ulp(t) for t in (x, y))[0]
            tol = sorted([r.REL * sorted([abs(float(x)), abs(float(y))])[-1], digit])[-1]
            assert (abs(float(x) - float(y)) <= tol * (1 + 1e-9)) == want, (x, y)
            assert r._numbers_close(x, y, r.REL) is want, (x, y, want)
            diff = r.compare(f"| inl | static | {x} | <= 0.5 LSB |", f"| inl | static | {y} | <= 0.5 LSB |")
            assert (diff == []) is want, (x, y, diff)
