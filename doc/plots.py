import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budget.plot import Canvas, text_width  # noqa: E402

BLACK = (0, 0, 0)
GREY = (215, 215, 215)
CORNER_COLOURS = {"typical": (31, 119, 180), "slow": (214, 39, 40), "fast": (44, 160, 44)}


class PlotError(Exception):
    pass


def ticks(low, high, count=5):
    """Round tick values between low and high, about count of them."""
    if not high > low:
        raise PlotError(f"empty axis range {low} to {high}")
    raw = (high - low) / count
    step = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if raw <= factor * step:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9)
    return [k * step for k in range(first, math.floor(high / step + 1e-9) + 1)]


def label(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def padded(values, share=0.05):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise PlotError("no finite values to plot")
    low, high = float(values.min()), float(values.max())
    if high - low < 1e-12 * max(1.0, abs(high)):
        low, high = low - 1, high + 1
    margin = (high - low) * share
    return low - margin, high + margin


class Panel:
    def __init__(self, canvas, box, x_range, y_range):
        self.canvas = canvas
        self.left, self.top, self.width, self.height = box
        self.x_range, self.y_range = x_range, y_range

    def place(self, x, y):
        (x0, x1), (y0, y1) = self.x_range, self.y_range
        y = min(max(y, y0), y1)
        return (self.left + (x - x0) / (x1 - x0) * self.width,
                self.top + (y1 - y) / (y1 - y0) * self.height)

    def axes(self, x_title, y_title, x_labels=True):
        canvas = self.canvas
        for value in ticks(*self.x_range):
            x, _ = self.place(value, self.y_range[0])
            canvas.line([(x, self.top), (x, self.top + self.height)], GREY, 1)
            if x_labels:
                canvas.text(x - text_width(label(value)) / 2, self.top + self.height + 8, label(value))
        for value in ticks(*self.y_range, count=5):
            _, y = self.place(self.x_range[0], value)
            canvas.line([(self.left, y), (self.left + self.width, y)], GREY, 1)
            canvas.text(self.left - text_width(label(value)) - 8, y - 7, label(value))
        right, bottom = self.left + self.width, self.top + self.height
        canvas.line([(self.left, self.top), (self.left, bottom), (right, bottom), (right, self.top),
                     (self.left, self.top)], BLACK, 2)
        if x_title:
            canvas.text(self.left + self.width / 2 - text_width(x_title) / 2, bottom + 30, x_title)
        canvas.text(self.left - 100, self.top + self.height / 2 + text_width(y_title) / 2, y_title, vertical=True)

    def curve(self, xs, ys, colour, dash=None, size=2, held=False):
        pairs = [(x, y) for x, y in zip(xs, ys) if math.isfinite(x) and math.isfinite(y)]
        if held:
            # a code holds its value until the next sample
            pairs = [point for (x, y), (following, _) in zip(pairs, pairs[1:] + pairs[-1:])
                     for point in ((x, y), (following, y))]
        points = [self.place(x, y) for x, y in pairs]
        if len(points) > 2 * self.width:
            points = envelope(points)
        if len(points) >= 2:
            self.canvas.line(points, colour, size, dash)


def envelope(points):
    """Each pixel column's first, lowest, highest and last point, so that a long curve draws
    quickly and keeps its extremes."""
    result = []
    columns = {}
    for x, y in points:
        columns.setdefault(int(round(x)), []).append(y)
    for x in sorted(columns):
        ys = columns[x]
        result += [(x, ys[0]), (x, min(ys)), (x, max(ys)), (x, ys[-1])]
    return result


def wrap(words, width):
    """Lines of at most width characters, broken at spaces."""
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def new_canvas(width, height):
    return Canvas(width, height)


def save(canvas, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.png(path)


def arguments(description, source, source_help, argv, options=()):
    """A plot script's command line: its source folder, its own options as (flag, default) pairs,
    --run and --out. The old PNG is removed first, so that a plot that fails leaves none behind."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(source, help=source_help)
    for flag, default in options:
        parser.add_argument(flag, default=default)
    parser.add_argument("--run", required=True, help="label of the run")
    parser.add_argument("--out", required=True, help="PNG to write")
    parsed = parser.parse_args(argv)
    parsed.out = Path(parsed.out)
    parsed.out.unlink(missing_ok=True)
    return parsed
