#!/usr/bin/env python3
"""Draws the sense row: four sense amplifiers with their column muxes and the shared keeper divider."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# mux sizes, width and length, as in netlist/col_mux.sp
MUX_READ = (3.0, 0.15)
MUX_ISOLATION = (3.0, 0.15)
MUX_WRITE = (1.0, 0.15)
MUX_PRECHARGE = (2.0, 0.15)
MUX_EQUALIZE = (1.0, 0.15)

# amplifier sizes of one finger, as in netlist/sense_amp.sp (the pair, tails and hold fingers share one width)
PAIR_FINGER = (4.0, 0.25)
TAIL_FINGER = (4.0, 0.15)
HOLD_FINGER = (4.0, 0.25)
HOLD_RESET = (0.5, 0.15)
LATCH_INPUT = (1.5, 0.3)
LATCH_CROSS = (1.4, 0.25)
LATCH_TAIL = (2.25, 0.15)
LATCH_CAPACITOR = (0.42, 0.25)
GATE_NMOS = (2.0, 0.15)
GATE_PMOS = (0.42, 0.15)
KEEPER = (0.42, 0.15)
LATCH_PMOS = (4.0, 0.15)
HEADER = (5.0, 0.15)
HEADER_RESET = (0.42, 0.15)
RESET = (1.0, 0.15)
RESET_SWITCH = (2.0, 0.15)
INVERTER = (1.0, 0.15)
NOR_NMOS = (0.42, 0.15)
NOR_PULLDOWN = (1.0, 0.15)
NOR_PMOS = (2.0, 0.15)
HEADER_DRIVER_N = (3.0, 0.15)
HEADER_DRIVER_P = (2.0, 0.15)

# divider, as in netlist/sense_row.sp: eight segments each side of vmid
DIVIDER_SEGMENTS = 16
DIVIDER_WIDTH = 0.35
DIVIDER_SEGMENT_LENGTH = 87.5

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

SLICE = 24.0          # four columns of 6 um
GRID = 0.4            # contact and gate pitch
TRACK = 0.48          # met1 track pitch
BITS = 4
PAIRED = {"FN": "FP", "FP": "FN", "OUTP": "OUTN", "OUTN": "OUTP", "DL": "DLB", "DLB": "DL"}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=kind))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        layer, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=kind))

    def via1(self, x, y):
        self.box("met1", x, y, 0.26, 0.32)
        self.box("via", x, y, 0.15, 0.15)
        self.box("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.box("met2", x, y, 0.37, 0.28)
        self.box("via2", x, y, 0.20, 0.20)
        self.box("met3", x, y, 0.33, 0.33)

    def mcon(self, x, y):
        self.box("li", x, y, 0.17, 0.33)
        self.box("mcon", x, y, 0.17, 0.17)
        self.box("met1", x, y, 0.26, 0.32)


class Row:
    """One row of devices of one kind: diffusion islands on the contact grid, their poly pads and pins.

    Each island is (first column, width, [net, (gate, length), net, ...]) with nets on the even columns
    and gates on the odd ones; a gate given as (gate, length, width) narrows its own finger. Source and
    drain pins face sd_side and gate pins gate_side (+1 up, -1 down). A diffusion on the rail reaches the
    tap strip in local interconnect. jogs moves a pin one column aside, {column: new column}."""

    def __init__(self, drawing, kind, x0, y_edge, islands, sd_side, gate_side, tap_y, rail, jogs=None,
                 local=()):
        self.d, self.kind, self.x0, self.rail = drawing, kind, x0, rail
        self.islands, self.sd_side, self.gate_side, self.tap_y = islands, sd_side, gate_side, tap_y
        self.jogs, self.local = jogs or {}, set(local)
        widest = tallest(islands)
        # islands line up on the edge away from the pins, so every pad row clears every island
        if sd_side < 0 and gate_side < 0:
            self.bottom, self.top = y_edge - widest, y_edge
        else:
            self.bottom, self.top = y_edge, y_edge + widest
        self.pins = []

    def column_x(self, column):
        return self.x0 + GRID * column

    def finger_bottom(self, width):
        if self.sd_side < 0 and self.gate_side < 0:
            return self.top - width
        return self.bottom

    def draw(self):
        d = self.d
        gate_pad = self.top + 0.32 if self.gate_side > 0 else self.bottom - 0.32
        sd_pin = self.top + 0.32 if self.sd_side > 0 else self.bottom - 0.32
        if self.sd_side == self.gate_side:
            gate_pin = gate_pad + 0.5 * self.gate_side
        else:
            gate_pin = gate_pad + 0.35 * self.gate_side
        self.gate_pin_y, self.sd_pin_y = gate_pin, sd_pin
        implant = "nsdm" if self.kind == "n" else "psdm"
        first = min(start for start, width, columns in self.islands)
        last = max(start + len(columns) - 1 for start, width, columns in self.islands)
        x_left, x_right = self.column_x(first) - 0.145, self.column_x(last) + 0.145
        d.rect(implant, x_left - 0.125, self.bottom - 0.125, x_right + 0.125, self.top + 0.125)
        d.rect("npc", x_left, gate_pad - 0.19, x_right, gate_pad + 0.19)
        for start, width, columns in self.islands:
            widths = [item[2] if isinstance(item, tuple) and len(item) > 2 else width
                      for item in columns]
            for index, item in enumerate(columns):
                x = self.column_x(start + index)
                if isinstance(item, tuple):
                    finger = widths[index]
                    y0 = self.finger_bottom(finger)
                    y1 = y0 + finger
                    d.rect("diff", x - 0.545, y0, x + 0.545, y1)
                    gate, length = item[0], item[1]
                    if self.gate_side > 0:
                        d.rect("poly", x - length / 2, y0 - 0.15, x + length / 2, gate_pad)
                    else:
                        d.rect("poly", x - length / 2, gate_pad, x + length / 2, y1 + 0.15)
                    d.box("poly", x, gate_pad, 0.27, 0.33)
                    d.box("licon", x, gate_pad, 0.17, 0.17)
                    d.rect("li", x - 0.085, min(gate_pad, gate_pin) - 0.165, x + 0.085,
                           max(gate_pad, gate_pin) + 0.165)
                    d.mcon(x, gate_pin)
                    self.pins.append((x, gate_pin, gate, self.gate_side))
                    continue
                net = item
                beside = [widths[k] for k in (index - 1, index + 1) if 0 <= k < len(columns)]
                height = max(beside)
                y0 = self.finger_bottom(height)
                count = max(1, int((height - 0.12 - 0.17) / 0.34) + 1)
                span = (count - 1) * 0.34
                centre = y0 + height / 2
                for k in range(count):
                    d.box("licon", x, centre - span / 2 + k * 0.34, 0.17, 0.17)
                lowest, highest = centre - span / 2 - 0.165, centre + span / 2 + 0.165
                if net == self.rail:
                    d.rect("li", x - 0.085, min(lowest, self.tap_y), x + 0.085, max(highest, self.tap_y))
                    continue
                if net in self.local:
                    d.rect("li", x - 0.085, lowest, x + 0.085, highest)
                    continue
                d.rect("li", x - 0.085, min(lowest, sd_pin - 0.165), x + 0.085, max(highest, sd_pin + 0.165))
                d.mcon(x, sd_pin)
                column = start + index
                if column in self.jogs:
                    x_to = self.column_x(self.jogs[column])
                    d.rect("met1", min(x, x_to) - 0.13, sd_pin - 0.16, max(x, x_to) + 0.13, sd_pin + 0.16)
                    x = x_to
                self.pins.append((x, sd_pin, net, self.sd_side))
        return self.pins


def tallest(islands):
    """Widest finger of a list of islands, narrowed fingers included."""
    return max(max([width] + [item[2] for item in columns if isinstance(item, tuple) and len(item) > 2])
               for start, width, columns in islands)


def tap_strip(d, kind, x0, x1, y, rail_x0, rail_x1):
    """Substrate or well tie along a row, with its first-metal rail."""
    implant = "psdm" if kind == "n" else "nsdm"
    d.rect("tap", x0, y - 0.205, x1, y + 0.205)
    d.rect(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    d.rect("li", x0, y - 0.125, x1, y + 0.125)
    x = x0 + 0.3
    while x < x1 - 0.3:
        d.box("licon", x, y, 0.17, 0.17)
        d.box("mcon", x, y, 0.17, 0.17)
        x += 0.5
    d.rect("met1", rail_x0, y - 0.17, rail_x1, y + 0.17)


class Channel:
    """First-metal tracks between rows; each pin reaches its net's track by a second-metal stub.

    A net named on two levels gets two tracks, and its stubs run through both, so that a pair of twins
    can have the same neighbours on either side."""

    def __init__(self, drawing, y0, order, whole=()):
        self.d = drawing
        self.whole = set(whole)
        self.levels = {}
        for level, names in enumerate(order):
            for net in names.split("/"):
                self.levels.setdefault(net, []).append(y0 + TRACK * level)
        self.y = {net: levels[0] for net, levels in self.levels.items()}
        self.top = y0 + TRACK * (len(order) - 1)
        self.bottom = y0
        self.stubs = []      # (x, y_low, y_high, net)
        self.spans = {}      # (net, slice) -> (x_low, x_high)
        self.points = {}     # (net, slice) -> [(x, landed)]

    def reach(self, net, x, landed=False):
        key = (net, int(x // SLICE))
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))
        self.points.setdefault(key, []).append((x, landed))

    def pieces(self, key):
        """A slice's track of one net, split at gaps over 4 um when each piece has a landing of its own."""
        points = sorted(self.points[key])
        if key[0].rstrip("0123456789") in self.whole:
            return [self.spans[key]]
        groups = [[points[0]]]
        for point in points[1:]:
            if point[0] - groups[-1][-1][0] > 4.0:
                groups.append([point])
            else:
                groups[-1].append(point)
        if len(groups) > 1 and all(any(landed for x, landed in group) for group in groups):
            return [(group[0][0], group[-1][0]) for group in groups]
        return [self.spans[key]]

    def connect(self, pins):
        for x, y, net, side in pins:
            if net not in self.levels:
                raise KeyError(f"no track for {net} in the channel at {self.bottom:.2f}")
            levels = self.levels[net]
            target = min(levels) if side < 0 else max(levels)
            if (target - y) * side < 0:
                raise ValueError(f"the {net} pin at {x:.2f} faces away from its track")
            low, high = min(y, target), max(y, target)
            self.d.rect("met2", x - 0.07, low, x + 0.07, high)
            self.d.via1(x, y)
            for level in levels:
                self.d.via1(x, level)
            self.stubs.append((x, low, high, net))
            self.reach(net, x)

    def land(self, net, x):
        """A third-metal link lands on the track here, bridged to a stub of its own net beside it."""
        level = self.y[net]
        for sx, low, high, other in self.stubs:
            dx = abs(sx - x)
            if dx < 0.2:
                if other != net and low - 0.3 < level < high + 0.3:
                    raise ValueError(f"the {net} landing at {x:.2f} meets the {other} stub")
            elif dx < 0.45:
                for end in (low, high):
                    if abs(end - level) < 0.45:
                        if other != net:
                            raise ValueError(f"the {net} landing at {x:.2f} meets the {other} stub pad")
                        self.d.rect("met2", min(sx, x) - 0.13, level - 0.14, max(sx, x) + 0.13, level + 0.14)
        self.d.via1(x, level)
        self.d.via2(x, level)
        self.reach(net, x, landed=True)

    def draw(self, extent=None):
        """Tracks span their pins within each slice; a net given an extent runs as one row-long track."""
        extent = extent or {}
        spans = []
        for net in [net for net in extent if net in self.levels]:
            low, high = extent[net]
            for (other, piece), (a, b) in self.spans.items():
                if other == net:
                    low, high = min(low, a), max(high, b)
            spans.append((net, low, high))
        for key in self.spans:
            if key[0] not in extent:
                spans += [(key[0], low, high) for low, high in self.pieces(key)]
        for net, low, high in spans:
            for level in self.levels[net]:
                self.d.rect("met1", low - 0.2, level - 0.13, high + 0.2, level + 0.13)

    def nets(self):
        return {net for net, piece in self.spans}


def latch_rows():
    """Islands of the latch band (nmos) and the latch header band (pmos), facing one shared channel.

    Columns run 0 to 60 across the slice, so column k and 60 - k are mirror images. Paired islands are
    drawn on the left and mirrored; the cross-coupled pair with the latch capacitor between its halves
    and the preamplifier reset sit on column 30."""
    n_paired = [
        (16, LATCH_TAIL[0], ["VSS", ("SAE", LATCH_TAIL[1]), "LT"]),
        (20, LATCH_INPUT[0], ["LT", ("FN", LATCH_INPUT[1]), "OUTP", ("FN", LATCH_INPUT[1]), "LT"]),
    ]
    capacitor = ("VDD", LATCH_CAPACITOR[1], LATCH_CAPACITOR[0])
    n_single = [(4, HEADER_RESET[0], ["VSS", ("EQ", HEADER_RESET[1]), "HD"]),
                (26, LATCH_CROSS[0], ["OUTP", ("OUTN", LATCH_CROSS[1]), "LT", capacitor, "LT", capacitor, "LT",
                                      ("OUTP", LATCH_CROSS[1]), "OUTN"])]
    p_paired = [
        (18, LATCH_PMOS[0], ["VDD", ("HB", HEADER[1], HEADER[0]), "HD", ("OUTN", LATCH_PMOS[1]), "OUTP",
                             ("OUTN", LATCH_PMOS[1]), "HD"]),
    ]
    p_single = [(28, RESET[0], ["FN", ("SAE", RESET[1]), "RV", ("SAE", RESET[1]), "FP"])]
    return n_paired + mirror(n_paired) + n_single, p_paired + mirror(p_paired) + p_single


def equalizer_rows():
    """The transmission gate with the keeper switches on either side, and the enables beside them."""
    n = [
        (21, INVERTER[0], ["VSS", ("HB", INVERTER[1]), "LEN", ("HB", INVERTER[1]), "VSS"]),
        (27, KEEPER[0], ["VMID", ("EQ", KEEPER[1]), "OUTP", ("EQ", GATE_NMOS[1], GATE_NMOS[0]), "OUTN",
                         ("EQ", KEEPER[1]), "VMID"]),
        (36, NOR_NMOS[0], ["EQ", ("SAE", NOR_NMOS[1], NOR_PULLDOWN[0]), "VSS", ("LEN", NOR_NMOS[1]), "EQ"]),
        (50, HEADER_DRIVER_N[0], ["HB", ("SAE", HEADER_DRIVER_N[1]), "VSS", ("SAE", HEADER_DRIVER_N[1]), "HB"]),
    ]
    p = [
        (17, RESET_SWITCH[0], ["VDD", ("LEN", RESET_SWITCH[1]), "RV"]),
        (21, INVERTER[0], ["VDD", ("HB", INVERTER[1]), "LEN", ("HB", INVERTER[1]), "VDD"]),
        (27, KEEPER[0], ["VMID", ("LEN", KEEPER[1]), "OUTP", ("LEN", GATE_PMOS[1], GATE_PMOS[0]), "OUTN",
                         ("LEN", KEEPER[1]), "VMID"]),
        (36, NOR_PMOS[0], ["VDD", ("SAE", NOR_PMOS[1]), "EQM", ("LEN", NOR_PMOS[1]), "EQ"]),
        (52, HEADER_DRIVER_P[0], ["HB", ("SAE", HEADER_DRIVER_P[1]), "VDD", ("SAE", HEADER_DRIVER_P[1]), "HB"]),
    ]
    return n, p


# the gate and keeper island's first and last gate columns in a slice (the island starts on column 27)
LVT_FIRST_GATE, LVT_LAST_GATE = 28, 32


def mirror(islands):
    """Mirror images about column 30, with the paired nets swapped."""
    result = []
    for start, width, columns in islands:
        swapped = []
        for item in reversed(columns):
            if isinstance(item, tuple):
                swapped.append((PAIRED.get(item[0], item[0]),) + tuple(item[1:]))
            else:
                swapped.append(PAIRED.get(item, item))
        result.append((60 - (start + len(columns) - 1), width, swapped))
    return result


def preamp_rows():
    """The input pair with its tails and hold fingers: two rows of one diffusion each, gates outside.

    Row one carries the units a a b b and row two b b a a, so the pair is common-centroid about the slice
    centre and both tails and the hold capacitor sit symmetrically about it. The hold fingers close each
    row as its dummies; the hold reset islands stand beside them."""
    a, b = ("DL", PAIR_FINGER[1]), ("DLB", PAIR_FINGER[1])
    tail, third = ("SAE", TAIL_FINGER[1]), ("VDD", TAIL_FINGER[1])
    hold = ("VDD", HOLD_FINGER[1])

    def row(first, second, left, right):
        return [(20, PAIR_FINGER[0], ["HOLD", hold, "HOLD", third, "TAIL", tail, "CS", first, left, first, "CS",
                                      second, right, second, "CS", tail, "TAIL", third, "HOLD", hold, "HOLD"]),
                (16, HOLD_RESET[0], ["VSS", ("SAEB", HOLD_RESET[1]), "HOLD"]),
                (42, HOLD_RESET[0], ["HOLD", ("SAEB", HOLD_RESET[1]), "VSS"])]
    return row(a, b, "FN", "FP"), row(b, a, "FP", "FN")


def mux_rows(bit):
    """Read and write legs under their bitlines, and the isolation, precharge and equalize devices."""
    read, write, isolation = [], [], []
    for column in range(4):
        line, complement = f"BL{4 * bit + column}", f"BLB{4 * bit + column}"
        base = 15 * column
        read.append((base + 3, MUX_READ[0], ["RD", (f"SELB{column}", MUX_READ[1]), line]))
        read.append((base + 10, MUX_READ[0], [complement, (f"SELB{column}", MUX_READ[1]), "RDB"]))
        write.append((base + 3, MUX_WRITE[0], ["DL", (f"SEL{column}", MUX_WRITE[1]), line]))
        write.append((base + 10, MUX_WRITE[0], [complement, (f"SEL{column}", MUX_WRITE[1]), "DLB"]))
    isolation = [
        (21, MUX_PRECHARGE[0], ["VDD", ("PREB", MUX_PRECHARGE[1]), "DL"]),
        (25, MUX_ISOLATION[0], ["RD", ("ISO", MUX_ISOLATION[1]), "DL"]),
        (29, MUX_EQUALIZE[0], ["DL", ("PREB", MUX_EQUALIZE[1]), "DLB"]),
        (33, MUX_ISOLATION[0], ["DLB", ("ISO", MUX_ISOLATION[1]), "RDB"]),
        (37, MUX_PRECHARGE[0], ["DLB", ("PREB", MUX_PRECHARGE[1]), "VDD"]),
    ]
    return read, write, isolation


SHARED = {"VDD", "VSS", "SAE", "SAEB", "ISO", "VMID", "PREB"} | {f"SEL{c}" for c in range(4)} | \
    {f"SELB{c}" for c in range(4)}


def placed(islands, bit):
    """Islands of one slice moved to its place in the row, with its own nets named by bit."""
    def name(net):
        if net in SHARED or net.startswith("BL"):
            return net
        return f"{net}{bit}"
    result = []
    for start, width, columns in islands:
        renamed = [(name(item[0]),) + tuple(item[1:]) if isinstance(item, tuple) else name(item)
                   for item in columns]
        result.append((60 * bit + start, width, renamed))
    return result


# third-metal links of each slice: column, and the channels that they land in
LINKS = {
    "EQ": (2, ["equalizer", "shared"]),
    "RV": (10, ["equalizer", "shared"]),
    "DL": (13, ["mux", "preamp_high", "preamp_low"]),
    "FN": (16, ["shared", "preamp_middle"]),
    "SAEB": (20, ["preamp_low", "preamp_high"]),
    "SAEB ": (40, ["preamp_low", "preamp_high"]),
    "OUTP": (26, ["equalizer", "shared"]),
    "RD": (24, ["mux", "preamp_high"]),
    "SAE": (30, ["equalizer", "shared", "preamp_low", "preamp_high"]),
    "OUTN": (34, ["equalizer", "shared"]),
    "RDB": (36, ["mux", "preamp_high"]),
    "HB": (54, ["equalizer", "shared"]),
    "HB ": (6, ["equalizer", "shared"]),
    "FP": (44, ["shared", "preamp_middle"]),
    "DLB": (47, ["mux", "preamp_high", "preamp_low"]),
}
BOTTOM_PORTS = ("OUTP", "OUTN")
TOP_PORTS = ("DL", "DLB")
VMID_COLUMN = 0


def build(name="sense_row"):
    d = Drawing(name)
    width = BITS * SLICE
    left, right = -2.4, width
    straps = {"VSS": left + 0.5, "VDD": left + 1.5}
    rails = []

    def slices(make):
        return [island for bit in range(BITS) for island in placed(make(bit), bit)]

    def per_bit(order):
        names = []
        for level in order:
            names.append("/".join(net if net in SHARED else "/".join(f"{net}{bit}" for bit in range(BITS))
                                  for net in level.split("/")))
        return names

    n_latch, p_latch = latch_rows()
    n_equalizer, p_equalizer = equalizer_rows()
    first_row, second_row = preamp_rows()

    # equalizer band at the bottom: its pmos row over a well tap, its channel, and its nmos row, whose
    # substrate tap the latch band above shares
    tap_equalizer = 0.6
    rails.append(("VDD", tap_equalizer))
    equalizer_p = Row(d, "p", 0.0, tap_equalizer + 0.705, slices(lambda bit: p_equalizer), 1, 1, tap_equalizer,
                      "VDD", local=[f"EQM{bit}" for bit in range(BITS)])
    equalizer_p.draw()
    d.rect("nwell", -0.5, tap_equalizer - 0.5, width + 0.5, equalizer_p.top + 0.4)
    equalizer = Channel(d, equalizer_p.gate_pin_y + 0.5, per_bit(["LEN", "SAE", "EQ", "HB", "RV", "VMID", "OUTP/OUTN"]),
                        whole=["HB"])
    equalizer_n_islands = slices(lambda bit: n_equalizer)
    equalizer_n_top = equalizer.top + 1.32 + tallest(equalizer_n_islands)
    tap_latch = equalizer_n_top + 0.705
    equalizer_n = Row(d, "n", 0.0, equalizer_n_top, equalizer_n_islands, -1, -1, tap_latch, "VSS")
    equalizer_n.draw()
    # low-threshold implant over the gate and keeper nmos island of each slice: the island's diffusion,
    # from its first to its last gate, with 0.18 um all round
    for bit in range(BITS):
        first, last = 60 * bit + LVT_FIRST_GATE, 60 * bit + LVT_LAST_GATE
        d.rect("lvtn", equalizer_n.column_x(first) - 0.545 - 0.18, equalizer_n.top - GATE_NMOS[0] - 0.18,
               equalizer_n.column_x(last) + 0.545 + 0.18, equalizer_n.top + 0.18)
    equalizer.connect(equalizer_p.pins + equalizer_n.pins)

    # latch band and header band around their shared channel
    rails.append(("VSS", tap_latch))
    latch = Row(d, "n", 0.0, tap_latch + 0.705, slices(lambda bit: n_latch), 1, 1, tap_latch, "VSS")
    latch.draw()
    shared = Channel(d, latch.gate_pin_y + 0.5, per_bit(["LT", "FN/FP", "VDD", "OUTP", "OUTN", "VDD", "SAE", "RV",
                                                          "HD", "HB", "EQ"]))
    header_islands = slices(lambda bit: p_latch)
    header_top = shared.top + 1.32 + tallest(header_islands)
    header = Row(d, "p", 0.0, header_top, header_islands, -1, -1, header_top + 0.705, "VDD")
    header.draw()
    rails.append(("VDD", header.tap_y))
    d.rect("nwell", -0.5, header.bottom - 0.4, width + 0.5, header.tap_y + 0.5)
    shared.connect(latch.pins + header.pins)

    # preamplifier: a substrate tap, the gate channel of row two, row two, the shared source and drain
    # channel, row one, and the gate channel that row one shares with the isolation devices above
    tap_preamp = header.tap_y + 1.25
    rails.append(("VSS", tap_preamp))
    low = Channel(d, tap_preamp + 0.6, per_bit(["SAEB", "SAE", "VDD", "DL", "DLB", "VDD"]))
    second_bottom = low.top + 1.17
    jogs = {}
    for bit in range(BITS):
        jogs[60 * bit + 28] = 60 * bit + 27
        jogs[60 * bit + 32] = 60 * bit + 33
    second = Row(d, "n", 0.0, second_bottom, slices(lambda bit: second_row), 1, -1, tap_preamp, "VSS",
                 jogs=jogs)
    second.draw()
    middle = Channel(d, second.sd_pin_y + 0.5, per_bit(["HOLD", "TAIL", "CS", "FN", "FP", "CS"]))
    first = Row(d, "n", 0.0, middle.top + 0.82, slices(lambda bit: first_row), -1, 1, tap_preamp, "VSS")
    first.draw()
    low.connect([pin for pin in second.pins if pin[3] < 0])
    middle.connect([pin for pin in second.pins if pin[3] > 0] + [pin for pin in first.pins if pin[3] < 0])
    # a second substrate tap above row one, which is over 15 um from the first
    tap_first = first.gate_pin_y + 0.5
    rails.append(("VSS", tap_first))
    # PREB apart from the data lines and the read nodes, behind the still ISO track, so its rise kicks them
    # less: 0.47 fF to each data line, where beside them it had 1.3 fF
    high = Channel(d, tap_first + 0.5, per_bit(["SAEB", "SAE", "VDD", "RD/RDB", "DL/DLB", "ISO", "PREB"]))

    # mux: isolation, precharge and equalize devices facing down, a well tap, the read legs facing up,
    # the channel that they share with the write legs above, and the write legs
    read, write, isolation = [], [], []
    for bit in range(BITS):
        legs, writes, isolating = mux_rows(bit)
        read += placed(legs, bit)
        write += placed(writes, bit)
        isolation += placed(isolating, bit)
    isolate_top = high.top + 1.32 + tallest(isolation)
    isolate = Row(d, "p", 0.0, isolate_top, isolation, -1, -1, isolate_top + 0.705, "VDD")
    isolate.draw()
    high.connect([pin for pin in first.pins if pin[3] > 0] + isolate.pins)
    rails.append(("VDD", isolate.tap_y))
    legs = Row(d, "p", 0.0, isolate.tap_y + 0.705, read, 1, 1, isolate.tap_y, "VDD")
    legs.draw()
    d.rect("nwell", -0.5, isolate.bottom - 0.4, width + 0.5, legs.top + 0.4)
    # the read nodes and data lines lie between two supply tracks, apart from the selects, which switch as
    # a read starts; with write selects beside them, a read right after a write to column group 0 or 2
    # split up to 22 mV more or less than one after a write to group 1 or 3
    mux = Channel(d, legs.gate_pin_y + 0.5, ["SELB0", "SELB1", "SELB2", "SELB3", "VDD"]
                  + per_bit(["RD", "RDB", "DL", "DLB"]) + ["VSS", "SEL0", "SEL1", "SEL2", "SEL3"])
    writes_top = mux.top + 1.32 + tallest(write)
    writing = Row(d, "n", 0.0, writes_top, write, -1, -1, writes_top + 0.705, "VSS")
    writing.draw()
    rails.append(("VSS", writing.tap_y))
    bitline_pins = [pin for pin in legs.pins + writing.pins if pin[2].startswith("BL")]
    mux.connect([pin for pin in legs.pins + writing.pins if not pin[2].startswith("BL")])
    channels = {"equalizer": equalizer, "shared": shared, "preamp_low": low, "preamp_middle": middle,
                "preamp_high": high, "mux": mux}
    for net, y in rails:
        tap_strip(d, "n" if net == "VSS" else "p", 0.0, width, y, left, width)

    # divider band on top
    divider_pins, top = divider(d, writing.tap_y + 1.5, width)

    # bitlines straight up to the top edge
    for x, y, net, side in bitline_pins:
        d.via1(x, y)
        d.rect("met2", x - 0.07, y, x + 0.07, top)
    for net in sorted({pin[2] for pin in bitline_pins}):
        x = max(pin[0] for pin in bitline_pins if pin[2] == net)
        d.label("met2", net, x, top - 0.2)

    # third-metal links
    for bit in range(BITS):
        for key, (column, landings) in LINKS.items():
            stem = key.strip()
            net = stem if stem in SHARED else f"{stem}{bit}"
            x = 60 * bit * GRID + column * GRID
            levels = []
            for key in landings:
                channels[key].land(net, x)
                levels.append(channels[key].y[net])
            low_y, high_y = min(levels), max(levels)
            if stem in BOTTOM_PORTS:
                low_y = 0.0
                d.label("met3", net, x, 0.2)
            if stem in TOP_PORTS:
                d.label("met3", net, x, high_y)
            d.rect("met3", x - 0.15, low_y, x + 0.15, high_y)
    x = VMID_COLUMN * GRID
    equalizer.land("VMID", x)
    d.via2(x, divider_pins["VMID"])
    d.via1(x, divider_pins["VMID"])
    d.mcon(x, divider_pins["VMID"])
    d.rect("li", x - 0.2, divider_pins["VMID"] - 0.095, divider_pins["edge"], divider_pins["VMID"] + 0.095)
    d.rect("met3", x - 0.15, equalizer.y["VMID"], x + 0.15, divider_pins["VMID"])

    # the supplies reach the straps in every channel; each enable, select and vmid runs along the row
    # once, in its home channel, and branches off within each slice elsewhere
    home = {"equalizer": {"VMID", "SAE"}, "preamp_high": {"PREB", "ISO", "SAEB"},
            "mux": {f"SEL{c}" for c in range(4)} | {f"SELB{c}" for c in range(4)}}
    for key, channel in channels.items():
        extent = {net: (left + 0.2, width - 0.2) for net in ("VDD", "VSS")}
        extent.update({net: (0.0, width - 0.2) for net in home.get(key, ())})
        channel.draw(extent)
        for net in ("VDD", "VSS"):
            for level in channel.levels.get(net, []):
                d.via1(straps[net], level)
                d.via2(straps[net], level)
        for net in sorted(home.get(key, set()) - {"VMID"}):
            d.label("met1", net, width - 0.4, channel.y[net])

    # supply straps on the left edge
    for net, x in straps.items():
        d.rect("met3", x - 0.2, 0.0, x + 0.2, top)
        d.label("met3", net, x, top - 0.3)
    for net, y in rails:
        d.via1(straps[net], y)
        d.via2(straps[net], y)
    for net in ("VDD", "VSS"):
        y = divider_pins[net]
        d.rect("li", straps[net] - 0.2, y - 0.095, divider_pins["edge"], y + 0.095)
        d.mcon(straps[net], y)
        d.via1(straps[net], y)
        d.via2(straps[net], y)
    return d.cell, (left, 0.0, right + 0.5, top)


def divider(d, y0, width):
    """The keeper divider: sixteen high-sheet poly segments in a serpentine, vmid at its middle."""
    pitch = 0.8
    x0 = (width - DIVIDER_SEGMENT_LENGTH) / 2
    x1 = x0 + DIVIDER_SEGMENT_LENGTH
    centres = []
    for k in range(DIVIDER_SEGMENTS):
        y = y0 + k * pitch
        yc = y + DIVIDER_WIDTH / 2
        d.rect("poly", x0 - 2.16, y, x1 + 2.16, y + DIVIDER_WIDTH)
        d.rect("polyres", x0, y, x1, y + DIVIDER_WIDTH)
        for head in (x0 - 2.08, x1 + 0.08):
            d.rect("licon", head, yc - 0.095, head + 2.0, yc + 0.095)
            d.rect("li", head - 0.08, yc - 0.095, head + 2.08, yc + 0.095)
        centres.append(yc)
    top_edge = y0 + (DIVIDER_SEGMENTS - 1) * pitch + DIVIDER_WIDTH
    for layer in ("rpm", "psdm", "npc"):
        d.rect(layer, x0 - 2.16 - 0.3, y0 - 0.3, x1 + 2.16 + 0.3, top_edge + 0.3)
    # segment k joins k + 1 on the right when k is even and on the left when k is odd; vmid joins the
    # middle two on the left
    middle = DIVIDER_SEGMENTS // 2
    for k in range(DIVIDER_SEGMENTS - 1):
        if k == middle - 1:
            continue
        x = x1 if k % 2 == 0 else x0 - 2.16
        d.rect("li", x, centres[k] - 0.095, x + 2.16, centres[k + 1] + 0.095)
    d.rect("li", x0 - 2.16, centres[middle - 1] - 0.095, x0, centres[middle] + 0.095)
    pins = {"VSS": centres[0], "VMID": (centres[middle - 1] + centres[middle]) / 2,
            "VDD": centres[DIVIDER_SEGMENTS - 1], "edge": x0 - 0.08, "vmid_edge": x1 + 0.08}
    return pins, top_edge + 1.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "sense_row.gds"))
    arguments = parser.parse_args()
    cell, bounds = build()
    library = gdstk.Library("sense_row", unit=1e-6, precision=1e-9)
    library.add(cell)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    left, bottom, right, top = bounds
    print(f"wrote {out}: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
