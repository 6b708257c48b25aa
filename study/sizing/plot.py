# ----------------------------------------------------------------------------
# plot.py    small log-scale SVG plots of the study
# ----------------------------------------------------------------------------

import math
from xml.sax.saxutils import escape

WIDTH, HEIGHT = 640, 360
LEFT, RIGHT, TOP, BOTTOM = 70, 230, 20, 50
COLOURS = ("#1f5fa8", "#c0392b", "#27864a", "#8e44ad")


class PlotError(ValueError):
    pass


def ticks(low, high):
    """Decade ticks of a log axis covering low to high."""
    return [10.0 ** k for k in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)]


def svg(series, x_label, y_label, title, joined=False):
    """Scatter plot with a linear x axis and a log y axis.

    series is a list of (name, [(x, y, label), ...]); every y must be positive.
    With joined set, the points of each series are joined in x order.
    """
    points = [point for _, items in series for point in items]
    if not points:
        raise PlotError("nothing to plot")
    if any(y <= 0 for _, y, _ in points):
        raise PlotError("a log axis needs positive values")
    x_low = min(x for x, _, _ in points)
    x_high = max(x for x, _, _ in points)
    span = (x_high - x_low) or 1.0
    x_low, x_high = x_low - 0.05 * span, x_high + 0.05 * span
    y_ticks = ticks(min(y for _, y, _ in points), max(y for _, y, _ in points))
    y_low, y_high = math.log10(y_ticks[0]), math.log10(y_ticks[-1])
    if y_high == y_low:
        y_high += 1

    def px(x):
        return LEFT + (x - x_low) / (x_high - x_low) * (WIDTH - LEFT - RIGHT)

    def py(y):
        return HEIGHT - BOTTOM - (math.log10(y) - y_low) / (y_high - y_low) * (
            HEIGHT - TOP - BOTTOM)

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
           f'font-family="sans-serif" font-size="11">',
           f'<title>{escape(title)}</title>',
           f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" '
           f'height="{HEIGHT - TOP - BOTTOM}" fill="none" stroke="#444"/>']
    for value in y_ticks:
        y = py(value)
        out.append(f'<line x1="{LEFT - 4}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" '
                   f'stroke="#ddd"/>')
        out.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{value:g}</text>')
    for k in range(5):
        value = x_low + (x_high - x_low) * k / 4
        out.append(f'<text x="{px(value):.1f}" y="{HEIGHT - BOTTOM + 16}" '
                   f'text-anchor="middle">{value:.0f}</text>')
    out.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2:.1f}" y="{HEIGHT - 12}" '
               f'text-anchor="middle">{escape(x_label)}</text>')
    out.append(f'<text x="16" y="{(TOP + HEIGHT - BOTTOM) / 2:.1f}" text-anchor="middle" '
               f'transform="rotate(-90 16 {(TOP + HEIGHT - BOTTOM) / 2:.1f})">'
               f'{escape(y_label)}</text>')
    for index, (name, items) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        if joined and len(items) > 1:
            path = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y, _ in sorted(items))
            out.append(f'<polyline points="{path}" fill="none" stroke="{colour}"/>')
        for x, y, label in items:
            out.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="4" fill="{colour}"/>')
            if label:
                out.append(f'<text x="{px(x) + 6:.1f}" y="{py(y) - 5:.1f}" '
                           f'fill="{colour}">{escape(label)}</text>')
        legend = TOP + 14 + 18 * index
        out.append(f'<circle cx="{WIDTH - RIGHT + 14}" cy="{legend - 4}" r="4" fill="{colour}"/>')
        out.append(f'<text x="{WIDTH - RIGHT + 24}" y="{legend}">{escape(name)}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"
