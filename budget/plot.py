#!/usr/bin/env python3
import argparse
import json
import math
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

WIDTH, HEIGHT = 900, 560
LEFT, RIGHT, TOP, BOTTOM = 90, 250, 50, 70
Y_RANGE = (-180.0, -80.0)
SCALE = 2                       # font pixels a glyph dot
COLOURS = {"dco_core": (31, 119, 180), "dco_tail": (214, 39, 40), "refbuf": (44, 160, 44),
           "bbpd": (148, 103, 189), "total": (0, 0, 0)}
NAMES = {"dco_core": "DCO CORE", "dco_tail": "DCO TAIL", "refbuf": "REFBUF", "bbpd": "BBPD", "total": "TOTAL"}
DASHES = {"typical": None, "slow": (10, 6), "fast": (3, 4)}

# 5 by 7 GLYPHS, ONE STRING A ROW
GLYPHS = {
    " ": ["00000"] * 7,
    "0": ["01110", "10001", "10011", "10101", "11001", "10001", "01110"],
    "1": ["00100", "01100", "00100", "00100", "00100", "00100", "01110"],
    "2": ["01110", "10001", "00001", "00010", "00100", "01000", "11111"],
    "3": ["11110", "00001", "00001", "01110", "00001", "00001", "11110"],
    "4": ["00010", "00110", "01010", "10010", "11111", "00010", "00010"],
    "5": ["11111", "10000", "11110", "00001", "00001", "10001", "01110"],
    "6": ["00110", "01000", "10000", "11110", "10001", "10001", "01110"],
    "7": ["11111", "00001", "00010", "00100", "01000", "01000", "01000"],
    "8": ["01110", "10001", "10001", "01110", "10001", "10001", "01110"],
    "9": ["01110", "10001", "10001", "01111", "00001", "00010", "01100"],
    "A": ["01110", "10001", "10001", "11111", "10001", "10001", "10001"],
    "B": ["11110", "10001", "10001", "11110", "10001", "10001", "11110"],
    "C": ["01110", "10001", "10000", "10000", "10000", "10001", "01110"],
    "D": ["11110", "10001", "10001", "10001", "10001", "10001", "11110"],
    "E": ["11111", "10000", "10000", "11110", "10000", "10000", "11111"],
    "F": ["11111", "10000", "10000", "11110", "10000", "10000", "10000"],
    "G": ["01110", "10001", "10000", "10111", "10001", "10001", "01111"],
    "H": ["10001", "10001", "10001", "11111", "10001", "10001", "10001"],
    "I": ["01110", "00100", "00100", "00100", "00100", "00100", "01110"],
    "J": ["00111", "00010", "00010", "00010", "00010", "10010", "01100"],
    "K": ["10001", "10010", "10100", "11000", "10100", "10010", "10001"],
    "L": ["10000", "10000", "10000", "10000", "10000", "10000", "11111"],
    "M": ["10001", "11011", "10101", "10101", "10001", "10001", "10001"],
    "N": ["10001", "11001", "10101", "10011", "10001", "10001", "10001"],
    "O": ["01110", "10001", "10001", "10001", "10001", "10001", "01110"],
    "P": ["11110", "10001", "10001", "11110", "10000", "10000", "10000"],
    "Q": ["01110", "10001", "10001", "10001", "10101", "10010", "01101"],
    "R": ["11110", "10001", "10001", "11110", "10100", "10010", "10001"],
    "S": ["01111", "10000", "10000", "01110", "00001", "00001", "11110"],
    "T": ["11111", "00100", "00100", "00100", "00100", "00100", "00100"],
    "U": ["10001", "10001", "10001", "10001", "10001", "10001", "01110"],
    "V": ["10001", "10001", "10001", "10001", "10001", "01010", "00100"],
    "W": ["10001", "10001", "10001", "10101", "10101", "10101", "01010"],
    "X": ["10001", "10001", "01010", "00100", "01010", "10001", "10001"],
    "Y": ["10001", "10001", "01010", "00100", "00100", "00100", "00100"],
    "Z": ["11111", "00001", "00010", "00100", "01000", "10000", "11111"],
    "-": ["00000", "00000", "00000", "11111", "00000", "00000", "00000"],
    ".": ["00000", "00000", "00000", "00000", "00000", "01100", "01100"],
    ",": ["00000", "00000", "00000", "00000", "01100", "00100", "01000"],
    "/": ["00001", "00010", "00010", "00100", "01000", "01000", "10000"],
    "(": ["00010", "00100", "01000", "01000", "01000", "00100", "00010"],
    ")": ["01000", "00100", "00010", "00010", "00010", "00100", "01000"],
    ":": ["00000", "01100", "01100", "00000", "01100", "01100", "00000"],
    "=": ["00000", "00000", "11111", "00000", "11111", "00000", "00000"],
}


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour, size=1):
        height, width, _ = self.pixels.shape
        x, y = int(round(x)), int(round(y))
        low = -(size // 2)
        for dx in range(low, low + size):
            for dy in range(low, low + size):
                if 0 <= x + dx < width and 0 <= y + dy < height:
                    self.pixels[y + dy, x + dx] = colour

    def line(self, points, colour, size=2, dash=None):
        travelled = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            length = math.hypot(x1 - x0, y1 - y0)
            steps = max(int(length * 2), 1)
            for step in range(steps + 1):
                if dash is None or (travelled + length * step / steps) % sum(dash) < dash[0]:
                    self.dot(x0 + (x1 - x0) * step / steps, y0 + (y1 - y0) * step / steps, colour, size)
            travelled += length

    def text(self, x, y, words, colour=(0, 0, 0), vertical=False):
        for index, letter in enumerate(words.upper()):
            rows = GLYPHS.get(letter, GLYPHS[" "])
            for row, bits in enumerate(rows):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        for dx in range(SCALE):
                            for dy in range(SCALE):
                                offset = index * 6 * SCALE
                                if vertical:
                                    self.dot(x + row * SCALE + dy, y - offset - column * SCALE - dx, colour)
                                else:
                                    self.dot(x + offset + column * SCALE + dx, y + row * SCALE + dy, colour)

    def png(self, path):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)
        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                               + chunk(b"IEND", b""))


def text_width(words):
    return len(words) * 6 * SCALE


def draw(records, path):
    canvas = Canvas(WIDTH, HEIGHT)
    offsets = np.asarray(records[0]["offset_hz"])
    low, high = math.log10(offsets[0]), math.log10(offsets[-1])
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def place(offset, level):
        x = LEFT + (math.log10(offset) - low) / (high - low) * plot_width
        level = min(max(level, Y_RANGE[0]), Y_RANGE[1])
        return x, TOP + (Y_RANGE[1] - level) / (Y_RANGE[1] - Y_RANGE[0]) * plot_height

    # AXES AND GRID
    grey = (215, 215, 215)
    for decade in range(math.ceil(low), math.floor(high) + 1):
        x, _ = place(10 ** decade, 0)
        canvas.line([(x, TOP), (x, TOP + plot_height)], grey, 1)
        label = {4: "10K", 5: "100K", 6: "1M", 7: "10M"}.get(decade, f"1E{decade}")
        canvas.text(x - text_width(label) / 2, TOP + plot_height + 8, label)
    for level in range(int(Y_RANGE[0]), int(Y_RANGE[1]) + 1, 20):
        _, y = place(offsets[0], level)
        canvas.line([(LEFT, y), (LEFT + plot_width, y)], grey, 1)
        canvas.text(LEFT - text_width(str(level)) - 8, y - 7, str(level))
    canvas.line([(LEFT, TOP), (LEFT, TOP + plot_height), (LEFT + plot_width, TOP + plot_height),
                 (LEFT + plot_width, TOP), (LEFT, TOP)], (0, 0, 0), 2)
    canvas.text(LEFT + plot_width / 2 - text_width("OFFSET (HZ)") / 2, HEIGHT - 30, "OFFSET (HZ)")
    canvas.text(22, TOP + plot_height / 2 + text_width("DBC/HZ") / 2, "DBC/HZ", vertical=True)
    canvas.text(LEFT, 16, "LOCKED PHASE NOISE AT 4 GHZ BY SOURCE, TRACKING GEAR (ESTIMATE)")

    # CURVES
    for record in records:
        dash = DASHES.get(record["corner"], (2, 8))
        total = sum(10 ** (np.asarray(values) / 10) for values in record["locked_dbc"].values())
        curves = dict(record["locked_dbc"], total=10 * np.log10(total))
        for name, values in curves.items():
            canvas.line([place(f, v) for f, v in zip(offsets, values)][::4], COLOURS[name], 2, dash)

    # LEGEND
    x, y = WIDTH - RIGHT + 20, TOP
    for name in COLOURS:
        canvas.line([(x, y + 7), (x + 30, y + 7)], COLOURS[name], 3)
        canvas.text(x + 40, y, NAMES[name])
        y += 24
    y += 12
    for record in records:
        canvas.line([(x, y + 7), (x + 30, y + 7)], (0, 0, 0), 2, DASHES.get(record["corner"], (2, 8)))
        canvas.text(x + 40, y, record["corner"])
        y += 24
    y += 12
    for record in records:
        value = record["figures"]["model.rj_rms_ps"]
        canvas.text(x, y, f"RJ {record['corner']} {value:.2f} PS")
        y += 24
    canvas.png(path)


def main():
    parser = argparse.ArgumentParser(description="phase noise by source from the budget's run folders")
    parser.add_argument("records", nargs="+", help="budget.json of each corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args()
    records = []
    for path in arguments.records:
        try:
            records.append(json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            print(f"plot: {path}: {error}", file=sys.stderr)
            return 1
    draw(records, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
