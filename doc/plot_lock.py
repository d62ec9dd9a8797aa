#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import plots  # noqa: E402
from datasheet import extracted_cells  # noqa: E402

WIDTH = 900
LEFT, PANEL_WIDTH, PANEL_HEIGHT, GAP, TOP = 120, 620, 130, 40, 110
COLOUR = (31, 119, 180)
LOCK_COLOUR = (214, 39, 40)
LOOP_REFERENCE_HZ = 125e6


def model_run():
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def slowest_start(folder):
    """The cold start of the model bench that locks last, its name and its lock time in us."""
    runner = model_run()
    paths = sorted(Path(folder).glob("model/lock_*/model_log.txt"))
    if not paths:
        raise plots.PlotError(f"missing input {Path(folder) / 'model' / 'lock_*' / 'model_log.txt'}")
    starts = []
    for path in paths:
        try:
            log = runner.read_log(path)
        except (OSError, ValueError) as error:
            raise plots.PlotError(str(error)) from None
        lock = runner.lock_time_us(log, runner.LOCK_LIMIT)
        if lock is None:
            raise plots.PlotError(f"{path}: the run never locked")
        starts.append((lock, path.parent.name, log))
    return max(starts, key=lambda start: start[0])


def loop_errors(folder):
    """Phase error (ps) at each reference edge of the whole transistor loop's closed-loop run."""
    path = Path(folder) / "loop.raw"
    try:
        wave = measure.read_raw(path)
        vdd = float(np.max(wave["v(clk_ref)"]))
        reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
        feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
        return measure.phase_errors(reference, feedback) * 1e12
    except (measure.MeasureError, KeyError) as error:
        raise plots.PlotError(f"{path}: {error}") from None


def origin(folder):
    names = extracted_cells(folder)
    if names is None:
        raise plots.PlotError(f"missing input {Path(folder) / 'cells.spice'}")
    return f"schematic, {', '.join(names)} extracted" if names else "schematic"


def draw(start, corner, run, model_origin, loop, path):
    lock_us, name, log = start
    time = (log["time_ps"] - log["release_ps"]) / 1e6
    shown = time <= lock_us * 1.15
    time = time[shown]
    panels = [("BAND", log["band"][shown], True), ("FINE CODE", log["thermometer"][shown], True),
              ("ERROR (PS)", log["error_ps"][shown], None)]
    count = len(panels) + (loop is not None)
    height = TOP + count * (PANEL_HEIGHT + GAP) + 40
    canvas = plots.new_canvas(WIDTH, height)
    phase = name.removeprefix("lock_")
    title = (f"MODEL COLD START AT {corner}, REFERENCE PHASE {phase} OF 16, LOCK AT {lock_us:.1f} US. "
             f"BENCH MODEL, {run}, PARAMETERS FROM THE {model_origin}")
    for index, line in enumerate(plots.wrap(title, 64)):
        canvas.text(LEFT, 16 + 20 * index, line)
    x_range = (0.0, float(time[-1]))
    top = TOP
    for index, (title, values, held) in enumerate(panels):
        panel = plots.Panel(canvas, (LEFT, top, PANEL_WIDTH, PANEL_HEIGHT), x_range, plots.padded(values))
        last = index == len(panels) - 1
        panel.axes("TIME FROM RESET RELEASE (US)" if last else "", title, x_labels=True)
        panel.curve(time, values, COLOUR, None, 1 if held is None else 2, held is not None)
        panel.curve([lock_us, lock_us], panel.y_range, LOCK_COLOUR, (4, 4), 1)
        top += PANEL_HEIGHT + GAP + (20 if last else 0)
    if loop is not None:
        cycles = np.arange(loop.size)
        panel = plots.Panel(canvas, (LEFT, top, PANEL_WIDTH, PANEL_HEIGHT), (0, max(loop.size - 1, 1)),
                            plots.padded(loop))
        panel.axes("REFERENCE CYCLE", "ERROR (PS)")
        panel.curve(cycles, loop, (44, 160, 44), None, 2)
        canvas.text(LEFT + 10, top + 8, "WHOLE TRANSISTOR LOOP AT TYPICAL, BENCH LOOP")
    canvas.text(LEFT + PANEL_WIDTH + 20, TOP, "LOCK", LOCK_COLOUR)
    plots.save(canvas, path)


def main(argv=None):
    arguments = plots.arguments("lock transient from the model bench's run folder", "spec",
                                "the run's spec folder, holding model/CORNER and, if run, loop/typical",
                                argv, [("--corner", "typical")])
    out = arguments.out
    spec = Path(arguments.spec)
    model = spec / "model" / arguments.corner
    loop_folder = spec / "loop" / "typical"
    try:
        start = slowest_start(model)
        loop = loop_errors(loop_folder) if loop_folder.is_dir() else None
        draw(start, arguments.corner, arguments.run, origin(model), loop, out)
    except plots.PlotError as error:
        print(f"plot_lock: {out.name} not drawn: {error}", file=sys.stderr)
        return 1
    shown = "the model's cold start" + (" and the whole transistor loop" if loop is not None else
                                         "; the run holds no loop bench, so the transistor loop is not shown")
    print(f"plot_lock: {out} drawn from the {arguments.run}: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
