"""Small SVG line plots for the reports (no plotting package: the report is markdown, the
picture a file beside it). A series is (label, xs, ys, colour, width); the axes take the data's
range, ticks at 1-2-5 steps."""
from __future__ import annotations

import math
from pathlib import Path

W, H, L, R, T, B = 640, 300, 60, 150, 30, 40


def _ticks(lo: float, hi: float, n: int = 5) -> list[float]:
    span = (hi - lo) or abs(hi) or 1.0
    step = 10 ** math.floor(math.log10(span / n))
    step *= next(m for m in (1, 2, 5, 10) if span / (step * m) <= n)
    start = math.ceil(lo / step) * step
    return [start + i * step for i in range(int((hi - start) / step + 1e-9) + 1)]


def lines(path: Path, series: list, title: str, xlabel: str, ylabel: str) -> Path:
    """Write the plot of `series` to `path` (SVG) and return it."""
    xs = [x for s in series for x in s[1]]
    ys = [y for s in series for y in s[2]]
    x0, x1 = min(xs), max(xs)
    y0, y1 = min(ys), max(ys)
    if y1 == y0:
        y0, y1 = y0 - 1, y1 + 1
    pad = 0.05 * (y1 - y0)
    y0, y1 = y0 - pad, y1 + pad

    def px(x):
        return L + (x - x0) / ((x1 - x0) or 1) * (W - L - R)

    def py(y):
        return H - B - (y - y0) / (y1 - y0) * (H - T - B)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="11">',
           f'<rect width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2}" y="18" text-anchor="middle" font-size="13">{title}</text>',
           f'<rect x="{L}" y="{T}" width="{W - L - R}" height="{H - T - B}" fill="none" stroke="#444"/>']
    for t in _ticks(x0, x1):
        out.append(f'<text x="{px(t):.1f}" y="{H - B + 14}" text-anchor="middle">{t:g}</text>')
    for t in _ticks(y0, y1):
        out += [f'<line x1="{L}" x2="{W - R}" y1="{py(t):.1f}" y2="{py(t):.1f}" stroke="#ddd"/>',
                f'<text x="{L - 4}" y="{py(t) + 4:.1f}" text-anchor="end">{t:g}</text>']
    out += [f'<text x="{(L + W - R) / 2}" y="{H - 6}" text-anchor="middle">{xlabel}</text>',
            f'<text x="14" y="{(T + H - B) / 2}" text-anchor="middle" transform="rotate(-90 14 {(T + H - B) / 2})">{ylabel}</text>']
    for i, (label, sx, sy, colour, width) in enumerate(series):
        pts = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(sx, sy))
        out.append(f'<polyline points="{pts}" fill="none" stroke="{colour}" stroke-width="{width}"/>')
        if label:
            yl = T + 14 + 16 * sum(1 for s in series[:i] if s[0])
            out += [f'<line x1="{W - R + 8}" x2="{W - R + 28}" y1="{yl - 4}" y2="{yl - 4}" stroke="{colour}" stroke-width="2"/>',
                    f'<text x="{W - R + 32}" y="{yl}">{label}</text>']
    out.append("</svg>")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def cdf(values) -> tuple[list, list]:
    """The empirical distribution of `values`: (sorted values, fractions)."""
    v = sorted(float(x) for x in values)
    n = len(v)
    return v, [(i + 1) / n for i in range(n)]
