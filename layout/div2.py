import os
import sys

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/div2.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("div2")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

VIA = 0.19
METAL_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3"}
METAL_ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4"}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, pad=True):
    half = VIA / 2
    rect(name, x - half, y - half, x + half, y + half)
    if pad:
        rect(METAL_BELOW[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect(METAL_ABOVE[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(metal, text, x1, y1, x2, y2):
    box = db.DBox(x1, y1, x2, y2)
    top.shapes(layout.layer(*PIN_LAYERS[metal])).insert(box)
    for layers in (PIN_LAYERS, TEXT_LAYERS):
        top.shapes(layout.layer(*layers[metal])).insert(db.DText(text, db.DTrans(box.center())))


def place(pcell, x, y, **parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


# DEVICES

class Mos:
    def __init__(self, x, y, width, length, fingers):
        self.x, self.y, self.length, self.fingers = x, y, length, fingers
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.right = x + self.width
        self.center = x + self.width / 2
        place("nmos", x, y, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        self.gate_bar()

    def strip(self, index):
        return self.x + index * self.pitch + 0.15

    def finger(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2

    def gate_bar(self):
        left = self.x + 0.24
        right = self.finger(self.fingers - 1) + self.length / 2 + 0.1
        rect("GatPoly", left, self.y - 0.5, right, self.y - 0.18)
        for index in range(self.fingers):
            center = self.finger(index)
            rect("Cont", center - 0.08, self.y - 0.42, center + 0.08, self.y - 0.26)
        rect("Metal1", left, self.y - 0.45, right, self.y - 0.23)
        self.gate_y = self.y - 0.34

    def gate_line(self, x1=None, x2=None):
        for index in range(self.fingers - 1):
            via("Via1", (self.finger(index) + self.finger(index + 1)) / 2, self.gate_y, pad=False)
        x1 = self.x + 0.24 if x1 is None else x1
        x2 = self.finger(self.fingers - 1) + self.length / 2 + 0.1 if x2 is None else x2
        rect("Metal2", x1, self.gate_y - 0.15, x2, self.gate_y + 0.15)

    def bar(self, parity, level, x1=None, x2=None):
        # parity 0 takes the source strips, 1 the drain strips
        y = self.y + level
        strips = range(parity, self.fingers + 1, 2)
        for index in strips:
            x = self.strip(index)
            rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            via("Via1", x, y, pad=False)
        x1 = self.strip(strips[0]) - 0.2 if x1 is None else x1
        x2 = self.strip(strips[-1]) + 0.2 if x2 is None else x2
        rect("Metal2", x1, y - 0.2, x2, y + 0.2)
        return y


# FLOORPLAN
# Rows from the bottom: tail, clock pair, data pair, regenerative pair, loads. Each latch is
# mirrored about its own axis, with output a on the left and output b on the right.
HALF_GAP = 1.0
OUTPUT_X = 6.0
SOURCE_X = 0.5
LATCH_PITCH = 14.5
Y_TAIL, Y_CLOCK, Y_DATA, Y_REGEN, Y_LOAD = 1.6, 10.6, 20.0, 24.0, 30.2
LOAD_WIDTH, LOAD_LENGTH = 2.0, 1.9      # rppd of analog/div2.sp, 280 ohm
LOAD_TOP = Y_LOAD + LOAD_LENGTH + 0.28  # upper terminal, under the vdd strap
TRACK = 0.6
DATA_TRACKS = [Y_DATA - 1.04 - index * TRACK for index in range(4)]
CLOCK_TRACKS = [Y_CLOCK - 1.04 - index * TRACK for index in range(2)]
DATA_ORDER = ["qp", "ip", "in", "qn"]
CLOCK_ORDER = ["ckp", "ckn"]
VDD_Y = (LOAD_TOP - 0.3, LOAD_TOP + 0.3)
RING = (-8.0, 0.0, 22.5, 33.88)
BUS_X = (-OUTPUT_X - 0.2, LATCH_PITCH + OUTPUT_X + 0.2)
CLOCK_BUS_X = (-4.2, LATCH_PITCH + 4.2)


def stub(x, y_from, y_to):
    rect("Metal3", x - 0.2, min(y_from, y_to) - 0.2, x + 0.2, max(y_from, y_to) + 0.2)


def pair(axis, y, width, length, fingers):
    pitch = length + 0.38
    size = fingers * pitch + 0.3
    left = Mos(axis - HALF_GAP - size, y, width, length, fingers)
    right = Mos(axis + HALF_GAP, y, width, length, fingers)
    return left, right


def latch(axis, out_a, out_b, gate_a, gate_b, clock_t, clock_h):
    # Loads
    low, high = Y_LOAD - 0.28, LOAD_TOP
    for net_x, inward in ((axis - OUTPUT_X, 1), (axis + OUTPUT_X, -1)):
        x = net_x - 0.2 if inward > 0 else net_x - 1.8
        place("rppd", x, Y_LOAD, w=f"{LOAD_WIDTH:g}u", l=f"{LOAD_LENGTH:g}u", b=0)
        for step in (0.4, 1.0, 1.6):
            via("Via1", net_x + inward * step, low, pad=False)
            via("Via1", net_x + inward * step, high, pad=False)
        rect("Metal2", x, low - 0.2, x + 2.0, low + 0.2)
        via("Via2", net_x, low)

    # Regenerative pair
    regen_a, regen_b = pair(axis, Y_REGEN, 36, 0.13, 8)
    drain = 4.05
    regen_a.bar(1, drain, x1=axis - OUTPUT_X - 0.2)
    via("Via2", axis - OUTPUT_X, Y_REGEN + drain)
    regen_b.bar(1, drain, x2=axis + OUTPUT_X + 0.2)
    via("Via2", axis + OUTPUT_X, Y_REGEN + drain)
    regen_a.bar(0, 0.45, x2=regen_b.strip(8) + 0.2)
    regen_b.bar(0, 0.45)
    source_h = Y_REGEN + 0.45
    via("Via2", axis + SOURCE_X, source_h)

    # Cross-coupled gates
    # Each gate bar drops a Metal1 tab to the lower track, so that both sides carry the
    # same Metal1. Only side b's tab has a via.
    upper, lower = regen_a.gate_y, regen_a.gate_y - TRACK
    for device in (regen_a, regen_b):
        rect("Metal1", device.center - 0.15, lower - 0.15, device.center + 0.15, device.gate_y)
    for index in range(3):
        via("Via1", regen_a.finger(2 + index) + regen_a.pitch / 2, upper, pad=False)
    via("Via1", regen_b.center, lower, pad=False)
    rect("Metal2", regen_a.x + 0.24, upper - 0.15, axis + OUTPUT_X + 0.2, upper + 0.15)
    rect("Metal2", axis - OUTPUT_X - 0.2, lower - 0.15, regen_b.center + 0.2, lower + 0.15)
    via("Via2", axis + OUTPUT_X, upper)
    via("Via2", axis - OUTPUT_X, lower)

    # Data pair
    data_a, data_b = pair(axis, Y_DATA, 20, 0.13, 8)
    drain = 2.05
    data_a.bar(1, drain, x1=axis - OUTPUT_X - 0.2)
    via("Via2", axis - OUTPUT_X, Y_DATA + drain)
    data_b.bar(1, drain, x2=axis + OUTPUT_X + 0.2)
    via("Via2", axis + OUTPUT_X, Y_DATA + drain)
    data_a.bar(0, 0.45, x2=data_b.strip(8) + 0.2)
    data_b.bar(0, 0.45)
    source_t = Y_DATA + 0.45
    via("Via2", axis - SOURCE_X, source_t)
    for device, net in ((data_a, gate_a), (data_b, gate_b)):
        device.gate_line()
        track = DATA_TRACKS[DATA_ORDER.index(net)]
        via("Via2", device.center, device.gate_y)
        stub(device.center, device.gate_y, track)
        via("Via3", device.center, track)

    # Outputs
    # Every output runs down to the lowest track, so the four output wires are equally long.
    for net, x in ((out_a, axis - OUTPUT_X), (out_b, axis + OUTPUT_X)):
        stub(x, Y_LOAD - 0.28, DATA_TRACKS[-1])
        via("Via3", x, DATA_TRACKS[DATA_ORDER.index(net)])

    # Clock pair
    clock_a, clock_b = pair(axis, Y_CLOCK, 48, 0.3, 8)
    drain = 5.55
    clock_a.bar(1, drain, x2=axis - SOURCE_X + 0.2)
    clock_b.bar(1, drain, x1=axis + SOURCE_X - 0.2)
    clock_a.bar(0, 0.45, x2=clock_b.strip(8) + 0.2)
    clock_b.bar(0, 0.45)
    via("Via2", axis - SOURCE_X, Y_CLOCK + drain)
    via("Via2", axis + SOURCE_X, Y_CLOCK + drain)
    stub(axis - SOURCE_X, Y_CLOCK + drain, source_t)
    stub(axis + SOURCE_X, Y_CLOCK + drain, source_h)
    for device, net in ((clock_a, clock_t), (clock_b, clock_h)):
        device.gate_line()
        track = CLOCK_TRACKS[CLOCK_ORDER.index(net)]
        via("Via2", device.center, device.gate_y)
        stub(device.center, device.gate_y, track)
        via("Via3", device.center, track)

    # Tail
    tail = Mos(axis - 3.67, Y_TAIL, 56, 0.5, 8)
    tail_drain = tail.bar(1, 6.55)
    tail_source = tail.bar(0, 0.45)
    tail.gate_line(x1=tail.x - 0.1, x2=tail.right + 0.1)
    via("Via2", axis, tail_drain)
    via("Via2", axis, Y_CLOCK + 0.45)
    stub(axis, tail_drain, Y_CLOCK + 0.45)
    for offset in (-2.64, -0.88, 0.88, 2.64):
        via("Via2", axis + offset, tail_source)
        stub(axis + offset, tail_source, 0.39)
        via("Via2", axis + offset, 0.39)
        via("Via1", axis + offset, 0.39)
    return tail


# LATCHES
# Latch i tracks while ckp is high, latch q while ckn is high.
tail_i = latch(0.0, "ip", "in", "qn", "qp", "ckp", "ckn")
tail_q = latch(LATCH_PITCH, "qp", "qn", "ip", "in", "ckn", "ckp")

# CROSS-LATCH BUSES
for net, y in zip(DATA_ORDER, DATA_TRACKS):
    rect("Metal4", BUS_X[0], y - 0.15, BUS_X[1], y + 0.15)
    label("Metal4", net, BUS_X[0], y - 0.15, BUS_X[0] + 0.4, y + 0.15)
for net, y in zip(CLOCK_ORDER, CLOCK_TRACKS):
    rect("Metal4", CLOCK_BUS_X[0], y - 0.15, CLOCK_BUS_X[1], y + 0.15)
    label("Metal4", net, CLOCK_BUS_X[0], y - 0.15, CLOCK_BUS_X[0] + 0.4, y + 0.15)

vbn_y = tail_i.gate_y
rect("Metal2", tail_i.x - 0.1, vbn_y - 0.15, tail_q.right + 0.1, vbn_y + 0.15)
label("Metal2", "vbn", tail_i.x - 0.1, vbn_y - 0.15, tail_i.x + 0.3, vbn_y + 0.15)

# SUPPLY
rect("Metal2", BUS_X[0], VDD_Y[0], BUS_X[1], VDD_Y[1])
label("Metal2", "vdd", BUS_X[0], VDD_Y[0], BUS_X[0] + 0.4, VDD_Y[1])

# SUBSTRATE RING
left, bottom, right, top_y = RING
strip = 0.78
place("ptap1", left, bottom, w=f"{right - left:g}u", l=f"{strip:g}u")
place("ptap1", left, top_y - strip, w=f"{right - left:g}u", l=f"{strip:g}u")
side = top_y - 2 * strip - 0.6
place("ptap1", left, bottom + strip + 0.3, w=f"{strip:g}u", l=f"{side:g}u")
place("ptap1", right - strip, bottom + strip + 0.3, w=f"{strip:g}u", l=f"{side:g}u")
for x in (left, right - strip):
    rect("pSD", x - 0.03, bottom - 0.03, x + strip + 0.03, top_y + 0.03)
rect("Metal1", left + 0.14, bottom + 0.14, left + 0.64, top_y - 0.14)
rect("Metal1", right - 0.64, bottom + 0.14, right - 0.14, top_y - 0.14)
rect("Metal1", left + 0.14, bottom + 0.14, right - 0.14, bottom + 0.64)
rect("Metal1", left + 0.14, top_y - 0.64, right - 0.14, top_y - 0.14)
label("Metal1", "vss", left + 0.14, bottom + 0.14, left + 0.64, bottom + 0.64)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"div2: {OUTPUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
