#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco_post  # noqa: E402
import plots  # noqa: E402
from datasheet import extracted_cells  # noqa: E402

WIDTH, HEIGHT = 900, 600
BOX = (110, 80, 560, 420)
TARGET_GHZ = 4.0
FINE_DASH = {0: None, 1: (10, 6)}   # every fine line low, every fine line high


def tuning(folder):
    """f[band, end] in GHz from the range run of one corner's dco bench folder."""
    path = Path(folder) / "dco_wave.txt"
    if not path.is_file():
        raise plots.PlotError(f"missing input {path}")
    try:
        data = dco_post.load(path)
        return dco_post.band_table(dco_post.segments(data, dco_post.WINDOW)) / 1e9
    except dco_post.MeasureError as error:
        raise plots.PlotError(str(error)) from None


def source(folders):
    extracted = {tuple(extracted_cells(folder) or []) for folder in folders}
    if len(extracted) != 1:
        raise plots.PlotError("the corners' cells.spice disagree on which cells are extracted")
    names = extracted.pop()
    return f"schematic, {', '.join(names)} extracted" if names else "schematic"


def draw(tables, run, origin, path):
    canvas = plots.new_canvas(WIDTH, HEIGHT)
    bands = np.arange(dco_post.BANDS)
    low, high = plots.padded(np.concatenate([table.ravel() for table in tables.values()] + [[TARGET_GHZ]]))
    panel = plots.Panel(canvas, BOX, (0, dco_post.BANDS - 1), (low, high))
    panel.axes("BAND", "FREQUENCY (GHZ)")
    panel.curve([0, dco_post.BANDS - 1], [TARGET_GHZ, TARGET_GHZ], (120, 120, 120), (4, 4), 1)
    for corner, table in tables.items():
        for end, dash in FINE_DASH.items():
            panel.curve(bands, table[:, end], plots.CORNER_COLOURS.get(corner, plots.BLACK), dash)
    canvas.text(BOX[0], 16, "DCO FREQUENCY AGAINST BAND AT BOTH FINE-CODE ENDS")
    for index, line in enumerate(plots.wrap(f"BENCH DCO, {run}, {origin}", 62)):
        canvas.text(BOX[0], 40 + 20 * index, line)

    x, y = BOX[0] + BOX[2] + 30, BOX[1]
    for corner in tables:
        canvas.line([(x, y + 7), (x + 30, y + 7)], plots.CORNER_COLOURS.get(corner, plots.BLACK), 3)
        canvas.text(x + 40, y, corner)
        y += 24
    y += 12
    for end, words in ((0, "FINE 0"), (1, "FINE 64")):
        canvas.line([(x, y + 7), (x + 30, y + 7)], plots.BLACK, 2, FINE_DASH[end])
        canvas.text(x + 40, y, words)
        y += 24
    canvas.line([(x, y + 7), (x + 30, y + 7)], (120, 120, 120), 1, (4, 4))
    canvas.text(x + 40, y, "4.0 GHZ")
    plots.save(canvas, path)


def main(argv=None):
    arguments = plots.arguments("DCO tuning curves from the dco bench's run folders", "bench",
                                "the dco bench's folder of the run (spec/dco), one folder a corner",
                                argv, [("--corners", "typical,slow,fast")])
    out = arguments.out
    corners = [name for name in arguments.corners.split(",") if name]
    folders = [Path(arguments.bench) / corner for corner in corners]
    try:
        tables = {corner: tuning(folder) for corner, folder in zip(corners, folders)}
        draw(tables, arguments.run, source(folders), out)
    except plots.PlotError as error:
        print(f"plot_tuning: {out.name} not drawn: {error}", file=sys.stderr)
        return 1
    print(f"plot_tuning: {out} drawn from the {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
