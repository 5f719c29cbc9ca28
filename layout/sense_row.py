#!/usr/bin/env python3
"""Draws the sense row: four amplifiers with their 4:1 column muxes and the shared keeper divider."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# mux sizes, as in netlist/col_mux.sp
MUX_READ = (2.0, 0.15)
MUX_ISOLATION = (2.0, 0.15)
MUX_WRITE = (1.0, 0.15)
MUX_PRECHARGE = (0.84, 0.15)
MUX_EQUALIZE = (0.42, 0.15)

# divider, as in netlist/sense_row.sp: eight segments each side of vmid
DIVIDER_SEGMENTS = 16
DIVIDER_WIDTH = 0.35
DIVIDER_SEGMENT_LENGTH = 87.5

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

SLICE = 24.0          # four columns of 6 um
SLOT = 0.40           # pin pitch of the device rows
SLOTS = 60            # per slice
TRACK = 0.48          # channel track pitch
UNIT_W = 2.5          # widest single diffusion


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


# device units: (name, kind, width, length, source, gate, drain); dummies are tied to the rail
def amplifier_units(net):
    n, p = "n", "p"

    def split(name, kind, width, length, source, gate, drain, parts):
        return [(f"{name}{chr(97 + k)}", kind, width / parts, length, source, gate, drain) for k in range(parts)]

    pair_left = split("M3", n, 10, 0.5, net("CS"), net("DL"), net("FN"), 4)
    pair_right = split("M4", n, 10, 0.5, net("CS"), net("DLB"), net("FP"), 4)
    clocked = split("M5", n, 10, 0.15, net("TAIL"), net("SAE"), net("CS"), 4)
    third = split("M6", n, 10, 0.15, net("HOLD"), net("VDD"), net("TAIL"), 4)
    dummy = ("dummy", n, UNIT_W, 0.5, net("VSS"), net("VSS"), net("VSS"))
    units = {
        "M3": pair_left, "M4": pair_right, "M5": clocked, "M6": third, "dummy": dummy,
        "M7": [("M7", n, 0.42, 0.15, net("VSS"), net("SAEB"), net("HOLD"))],
        "M8": split("M8", n, 5, 0.5, net("HOLD"), net("VDD"), net("HOLD"), 2),
        "M9": [("M9", n, 2, 0.3, net("LT"), net("FP"), net("OUTN"))],
        "M10": [("M10", n, 2, 0.3, net("LT"), net("FN"), net("OUTP"))],
        "M11": [("M11", n, 0.7, 0.25, net("LT"), net("OUTP"), net("OUTN"))],
        "M12": [("M12", n, 0.7, 0.25, net("LT"), net("OUTN"), net("OUTP"))],
        "M13": split("M13", n, 1.5, 0.15, net("VSS"), net("SAE"), net("LT"), 2),
        "M20": [("M20", n, 0.58, 0.5, net("LT"), net("VDD"), net("LT"))],
        "M14N": split("M14N", n, 3, 0.15, net("OUTN"), net("EQ"), net("OUTP"), 2),
        "M31": [("M31", n, 0.42, 0.15, net("VMID"), net("EQ"), net("OUTP"))],
        "M33": [("M33", n, 0.42, 0.15, net("VMID"), net("EQ"), net("OUTN"))],
        "M22": [("M22", n, 0.42, 0.15, net("VSS"), net("SAEB"), net("LEN"))],
        "M27": [("M27", n, 0.42, 0.15, net("VSS"), net("SAE"), net("EQ"))],
        "M28": [("M28", n, 0.42, 0.15, net("VSS"), net("LEN"), net("EQ"))],
        "M1": [("M1", p, 0.42, 0.15, net("RV"), net("SAE"), net("FN"))],
        "M2": [("M2", p, 0.42, 0.15, net("RV"), net("SAE"), net("FP"))],
        "M0": [("M0", p, 0.84, 0.15, net("VDD"), net("LEN"), net("RV"))],
        "M15": split("M15", p, 3, 0.2, net("HD"), net("OUTP"), net("OUTN"), 2),
        "M16": split("M16", p, 3, 0.2, net("HD"), net("OUTN"), net("OUTP"), 2),
        "M17": split("M17", p, 4, 0.15, net("VDD"), net("SAEB"), net("HD"), 2),
        "M14P": split("M14P", p, 3, 0.15, net("OUTN"), net("LEN"), net("OUTP"), 2),
        "M32": [("M32", p, 0.42, 0.15, net("VMID"), net("LEN"), net("OUTP"))],
        "M34": [("M34", p, 0.42, 0.15, net("VMID"), net("LEN"), net("OUTN"))],
        "M21": [("M21", p, 0.42, 0.15, net("VDD"), net("SAEB"), net("LEN"))],
        "M25": [("M25", p, 0.84, 0.15, net("VDD"), net("SAE"), net("EQM"))],
        "M26": [("M26", p, 0.84, 0.15, net("EQM"), net("LEN"), net("EQ"))],
    }
    return units


def mux_units(net, bit):
    n, p = "n", "p"
    units = {}
    for column in range(4):
        bitline, complement = f"BL{4 * bit + column}", f"BLB{4 * bit + column}"
        units[f"R{column}"] = [(f"R{column}", p, *MUX_READ, bitline, f"SELB{column}", net("RD"))]
        units[f"RB{column}"] = [(f"RB{column}", p, *MUX_READ, complement, f"SELB{column}", net("RDB"))]
        units[f"W{column}"] = [(f"W{column}", n, *MUX_WRITE, bitline, f"SEL{column}", net("DL"))]
        units[f"WB{column}"] = [(f"WB{column}", n, *MUX_WRITE, complement, f"SEL{column}", net("DLB"))]
    units["I"] = [("I", p, *MUX_ISOLATION, net("RD"), net("SAE"), net("DL"))]
    units["IB"] = [("IB", p, *MUX_ISOLATION, net("RDB"), net("SAE"), net("DLB"))]
    units["P"] = [("P", p, *MUX_PRECHARGE, net("VDD"), net("PREB"), net("DL"))]
    units["PB"] = [("PB", p, *MUX_PRECHARGE, net("VDD"), net("PREB"), net("DLB"))]
    units["E"] = [("E", p, *MUX_EQUALIZE, net("DL"), net("PREB"), net("DLB"))]
    return units


def band_rows(bit):
    """Placement of one slice, band by band, as mirror pairs from the slice edges inwards and one centre unit.

    The right unit of a pair is the mirror image of the left one: its nets are the complements (fn and fp,
    outp and outn, dl and dlb), so both sides of the amplifier see the same wiring. The input pair is
    common-centroid over bands 2 and 3 (m3 on the diagonal from band 2 left to band 3 right), its tails sit
    symmetrically in both bands, and dummies close both ends."""
    shared = {"VDD", "VSS", "SAE", "SAEB", "VMID", "PREB"} | {f"SEL{c}" for c in range(4)} | {f"SELB{c}" for c in range(4)}

    def net(name):
        return name if name in shared else f"{name}{bit}"

    amp = amplifier_units(net)
    mux = mux_units(net, bit)
    d = amp["dummy"]
    m3, m4, m5, m6 = amp["M3"], amp["M4"], amp["M5"], amp["M6"]
    one = {key: units[0] for key, units in {**amp, **mux}.items() if isinstance(units, list) and len(units) == 1}
    rows = [
        ("n", [(one["M9"], one["M10"]), (one["M11"], one["M12"]), tuple(amp["M13"]), tuple(amp["M14N"]),
               (one["M31"], one["M33"]), (one["M27"], one["M28"])], one["M22"]),
        ("p", [tuple(amp["M15"][:1] + amp["M16"][:1]), tuple(amp["M15"][1:] + amp["M16"][1:]), tuple(amp["M17"]),
               tuple(amp["M14P"]), (one["M32"], one["M34"]), (one["M1"], one["M2"]), (one["M0"], one["M21"])], None),
        ("n", [tuple(amp["M8"]), (d, d), (m5[0], m5[1]), (m6[0], m6[1]), (m3[0], m4[0]), (m3[1], m4[1])], one["M7"]),
        ("n", [(d, d), (m6[2], m6[3]), (m5[2], m5[3]), (m4[2], m3[2]), (m4[3], m3[3])], one["M20"]),
        ("p", [(one["R0"], one["RB0"]), (one["R1"], one["RB1"]), (one["R2"], one["RB2"]), (one["R3"], one["RB3"]),
               (one["I"], one["IB"]), (one["P"], one["PB"]), (one["M25"], one["M26"])], one["E"]),
        ("n", [(one["W0"], one["WB0"]), (one["W1"], one["WB1"]), (one["W2"], one["WB2"]), (one["W3"], one["WB3"])],
         None),
    ]
    return rows


def slots_for(length):
    # source to gate pin distance, in slots, so the contact clears the gate by the licon rule
    return 1 if length / 2 + 0.085 + 0.06 <= SLOT else 2


class Row:
    """One band: tap strip, device row with pins up, and a channel of met1 tracks above it."""

    def __init__(self, kind, base, units_by_slice):
        self.kind = kind
        self.track_of = {}
        self.height_top = base
        self.base = base
        self.tap_y = base + 0.6
        self.diff_y = self.tap_y + 0.205 + 0.5
        widths = [unit[2] for pairs, centre in units_by_slice for pair in pairs for unit in pair]
        self.top = self.diff_y + max(widths)
        self.poly_pad_y = self.top + 0.32
        self.sd_pin_y = self.poly_pad_y
        self.gate_pin_y = self.sd_pin_y + 0.5
        self.channel_y = self.gate_pin_y + 0.6
        self.pins = []       # (x, slot index, net, pin y)
        self.devices = []
        for index, (pairs, centre) in enumerate(units_by_slice):
            placed = []
            for k, (left_unit, right_unit) in enumerate(pairs):
                placed.append((left_unit, 4 * k, False))
                placed.append((right_unit, SLOTS - 4 - 4 * k, True))
            if centre is not None:
                placed.append((centre, 28, False))
            if len(pairs) > 7:
                raise ValueError(f"band at {base:.2f} holds more than seven pairs")
            for unit, slot, mirrored in placed:
                if slots_for(unit[3]) != 1:
                    raise ValueError(f"{unit[0]} is too long for one slot")
                name, kind, width, length, source, gate, drain = unit
                if mirrored:
                    source, drain = drain, source
                xs = index * SLICE + 0.2 + slot * SLOT
                self.devices.append(((name, kind, width, length, source, gate, drain), xs, xs + SLOT, xs + 2 * SLOT))
                for offset, pin_net, y in ((0, source, self.sd_pin_y), (1, gate, self.gate_pin_y),
                                           (2, drain, self.sd_pin_y)):
                    if y == self.sd_pin_y and pin_net == self.rail():
                        continue
                    self.pins.append((xs + offset * SLOT, index * SLOTS + slot + offset, pin_net, y))

    def rail(self):
        return "VSS" if self.kind == "n" else "VDD"


def slice_of(x):
    return int(x // SLICE)


def build(name="sense_row"):
    drawing = Drawing(name)
    width = 4 * SLICE
    left, right = -4.0, width + 0.6

    # divider band at the bottom
    pitch = 0.8
    res_y0 = 1.0
    res_x0 = (width - DIVIDER_SEGMENT_LENGTH) / 2
    res_x1 = res_x0 + DIVIDER_SEGMENT_LENGTH
    segment_y = {}
    for k in range(DIVIDER_SEGMENTS):
        y = res_y0 + k * pitch
        yc = y + DIVIDER_WIDTH / 2
        drawing.rect("poly", res_x0 - 2.16, y, res_x1 + 2.16, y + DIVIDER_WIDTH)
        drawing.rect("polyres", res_x0, y, res_x1, y + DIVIDER_WIDTH)
        for x_head in (res_x0 - 2.08, res_x1 + 0.08):
            drawing.rect("licon", x_head, yc - 0.095, x_head + 2.0, yc + 0.095)
            drawing.rect("li", x_head - 0.08, yc - 0.095, x_head + 2.08, yc + 0.095)
        segment_y[k] = yc
    res_top = res_y0 + (DIVIDER_SEGMENTS - 1) * pitch + DIVIDER_WIDTH
    for layer in ("rpm", "psdm", "npc"):
        drawing.rect(layer, res_x0 - 2.16 - 0.3, res_y0 - 0.3, res_x1 + 2.16 + 0.3, res_top + 0.3)
    # serpentine: segment k joins k + 1 on the right when k is even, on the left when k is odd
    for k in range(DIVIDER_SEGMENTS - 1):
        if k == DIVIDER_SEGMENTS // 2 - 1:
            continue
        x = res_x1 + 0.08 if k % 2 == 0 else res_x0 - 2.08
        drawing.rect("li", x, segment_y[k] - 0.095, x + 2.0, segment_y[k + 1] + 0.095)
    # segments 0 to 7 run from vss up to vmid, which joins 7 and 8 on the left; 8 to 15 run on to vdd
    middle = DIVIDER_SEGMENTS // 2
    drawing.rect("li", res_x0 - 2.08, segment_y[middle - 1] - 0.095, res_x0 - 0.08, segment_y[middle] + 0.095)
    divider_pins = {"VSS": segment_y[0], "VMID": (segment_y[middle - 1] + segment_y[middle]) / 2,
                    "VDD": segment_y[DIVIDER_SEGMENTS - 1]}

    # device bands
    slices = [band_rows(bit) for bit in range(4)]
    rows = [Row(kind, 0.0, [slices[bit][band][1:] for bit in range(4)]) for band, (kind, *_) in enumerate(slices[0])]

    # nets joined between bands or brought to an edge get a met3 link
    bands_of = {"VMID": set()}
    for band, row in enumerate(rows):
        for x, slot, net, y in row.pins:
            bands_of.setdefault(net, set()).add(band)
    edge_top = {f"BL{c}" for c in range(16)} | {f"BLB{c}" for c in range(16)}
    edge_bottom = {f"{name}{b}" for name in ("DL", "DLB", "OUTP", "OUTN") for b in range(4)}
    supplies = {"VDD", "VSS"}
    globals_ = supplies | {"SAE", "SAEB", "VMID", "PREB"} | {f"SEL{c}" for c in range(4)} | \
        {f"SELB{c}" for c in range(4)}
    linked = {net for net, bands in bands_of.items()
              if len(bands) > 1 or net in edge_top or net in edge_bottom or net == "VMID"}
    bands_of["VMID"].add(-1)

    # one x for each link: a landing must not sit beside a pin whose line rises past it, so every pin
    # beside a landing gets a lower track; the x are kept where these orders stay acyclic
    def band_span(net):
        bands = bands_of[net]
        low, high = min(bands), max(bands)
        if net in edge_top:
            high = len(rows)
        if net in edge_bottom:
            low = -1
        return low, high

    below = [dict() for _ in rows]

    def acyclic(graph):
        state = {}

        def visit(node):
            state[node] = 1
            for after in graph.get(node, ()):
                if state.get(after) == 1 or (after not in state and not visit(after)):
                    return False
            state[node] = 2
            return True
        return all(state.get(node) == 2 or visit(node) for node in list(graph))

    def constraints(net, x):
        added = []
        for band, row in enumerate(rows):
            if net not in bands_of or band not in bands_of[net]:
                continue
            for px, slot, pnet, py in row.pins:
                if pnet != net and pnet in linked and abs(px - x) < 0.75:
                    added.append((band, pnet, net))
        return added

    def partner(net):
        stem = net.rstrip("0123456789")
        swap = {"FN": "FP", "FP": "FN", "OUTP": "OUTN", "OUTN": "OUTP", "DL": "DLB", "DLB": "DL",
                "RD": "RDB", "RDB": "RD", "BL": "BLB", "BLB": "BL"}
        return swap[stem] + net[len(stem):] if stem in swap else None

    def mirror(x):
        centre = slice_of(x) * SLICE + 0.2 + (SLOTS - 2) / 2 * SLOT
        return snap(2 * centre - x)

    link_x, placed = {}, []
    for net in sorted(linked - supplies, key=lambda net: (net not in globals_, band_span(net)[0] - band_span(net)[1],
                                                          net)):
        if net in link_x:
            continue
        low, high = band_span(net)
        xs = [px for row in rows for px, slot, pnet, py in row.pins if pnet == net]
        twin = partner(net)
        if net == "VMID":
            candidates = [0.2 + SLOT * k for k in range(1, 10)]
        elif net in globals_:
            home = {"SAE": 1.5, "SAEB": 2.5}.get(net, 3.5) * SLICE
            candidates = sorted((0.2 + SLOT * k / 2 for k in range(2, 8 * SLOTS - 3)), key=lambda x: abs(x - home))
        else:
            first = slice_of(min(xs)) * SLICE
            center = sum(xs) / len(xs)
            candidates = sorted((first + 0.2 + SLOT * k / 2 for k in range(2, 2 * SLOTS - 3)), key=lambda x: abs(x - center))
        candidates = sorted(candidates, key=lambda x: len(constraints(net, snap(x))))
        for x in candidates:
            choice = [(net, snap(x))]
            if twin is not None:
                if abs(mirror(snap(x)) - snap(x)) < 0.75:
                    continue
                choice.append((twin, mirror(snap(x))))
            trial = [{k: set(v) for k, v in graph.items()} for graph in below]
            taken = list(placed)
            fits = True
            for name, at in choice:
                a, b = band_span(name)
                if any(abs(ux - at) < 0.75 and not (b < ulow or a > uhigh) for ux, ulow, uhigh in taken):
                    fits = False
                    break
                for band, lower, upper in constraints(name, at):
                    trial[band].setdefault(lower, set()).add(upper)
                taken.append((at, a, b))
            if fits and all(acyclic(graph) for graph in trial):
                below = trial
                placed = taken
                for name, at in choice:
                    link_x[name] = at
                break
        else:
            raise RuntimeError(f"no room for the link of {net}")

    # track order per band: local nets and single-band globals at the bottom, the linked nets above them
    # in an order that honours the landings
    for band, row in enumerate(rows):
        nets = {}
        for x, slot, net, y in row.pins:
            nets.setdefault(net, []).append(x)
        if "VMID" in bands_of and band in bands_of["VMID"]:
            nets.setdefault("VMID", [])
        local = [net for net in nets if net not in linked and net not in globals_]
        single = sorted(net for net in nets if net in globals_ and net not in linked)
        ends, order = [], {}
        for net in sorted(local, key=lambda net: min(nets[net])):
            start = min(nets[net])
            for index, end in enumerate(ends):
                if end + 0.8 < start:
                    ends[index] = max(nets[net])
                    order[net] = index
                    break
            else:
                order[net] = len(ends)
                ends.append(max(nets[net]))
        count = len(ends)
        for net in single:
            order[net] = count
            count += 1
        graph = below[band]
        spans = {}
        for net in nets:
            if net in linked:
                xs = list(nets[net]) + ([link_x[net]] if net in link_x else [])
                spans[net] = (min(xs) - 0.2, max(xs) + 0.2)

        # twins share one track when their spans are apart, and take two neighbouring tracks otherwise,
        # higher first in alternate bands, so that their wiring stays alike
        groups, seen = [], set()
        for net in sorted(spans):
            if net in seen:
                continue
            twin = partner(net)
            if twin in spans and twin not in seen:
                apart = spans[net][1] + 0.6 < spans[twin][0] or spans[twin][1] + 0.6 < spans[net][0]
                pair = [net, twin] if band % 2 == 0 else [twin, net]
                groups.append(("same" if apart else "stack", pair))
                seen.update(pair)
            else:
                groups.append(("one", [net]))
                seen.add(net)
        member = {net: index for index, (kind, names) in enumerate(groups) for net in names}
        after = {}
        for lower, uppers in graph.items():
            for upper in uppers:
                if lower in member and upper in member and member[lower] != member[upper]:
                    after.setdefault(member[lower], set()).add(member[upper])
        remaining = list(range(len(groups)))
        occupied = []
        while remaining:
            ready = [g for g in remaining if not any(g in after.get(other, ()) for other in remaining if other != g)]
            group = ready[0]
            remaining.remove(group)
            kind, names = groups[group]
            floor = max([order[name] + 1 for other in after if group in after[other] for name in groups[other][1]
                         if name in order] + [count])
            height = 2 if kind == "stack" else 1

            def clashes(index):
                for offset, name in enumerate(names):
                    level = index + (offset if kind == "stack" else 0)
                    a, b = spans[name]
                    if any(track == level and not (b + 0.6 < lo or a > hi + 0.6) for track, lo, hi in occupied):
                        return True
                return False
            index = floor
            while clashes(index):
                index += 1
            for offset, name in enumerate(names):
                order[name] = index + (offset if kind == "stack" else 0)
                occupied.append((order[name], *spans[name]))
        count = max([count] + [track + 1 for track, a, b in occupied])
        row.track_of = dict(order)
        row.tracks = count

    # stack the bands
    base = res_top + 2.0
    for row in rows:
        move(row, base - row.base)
        row.track_of = {net: row.channel_y + 0.3 + TRACK * index for net, index in row.track_of.items()}
        row.height_top = row.channel_y + 0.3 + TRACK * max(row.tracks, 1) + 0.6
        base = row.height_top
    top = base

    def extent(net):
        levels = [row.track_of[net] for row in rows if net in row.track_of]
        low, high = min(levels), max(levels)
        if net in edge_top:
            high = top
        if net in edge_bottom:
            low = 0.0
        if net == "VMID":
            low = divider_pins["VMID"]
        return low, high

    # draw the bands
    for band, row in enumerate(rows):
        draw_row(drawing, row, left, right)
        for net, level in row.track_of.items():
            xs = [px for px, slot, pnet, py in row.pins if pnet == net]
            if net in link_x:
                xs.append(link_x[net])
            if net in supplies:
                x0, x1 = left + 0.2, right - 0.2
            elif net in globals_:
                x0, x1 = 0.0, right - 0.2
            elif xs:
                x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            else:
                continue
            drawing.rect("met1", x0, level - 0.13, x1, level + 0.13)
        for px, slot, pnet, py in row.pins:
            level = row.track_of[pnet]
            drawing.rect("met2", px - 0.07, py, px + 0.07, level)
            drawing.via1(px, py)
            drawing.via1(px, level)

    # links between bands and to the edges
    for net, x in link_x.items():
        levels = [row.track_of[net] for row in rows if net in row.track_of]
        low, high = extent(net)
        drawing.rect("met3", x - 0.15, low, x + 0.15, high)
        for level in levels:
            drawing.via1(x, level)
            drawing.via2(x, level)
            # a pin of the same net beside the landing is bridged, so the two pads leave no notch
            for row in rows:
                for px, slot, pnet, py in row.pins:
                    if pnet == net and abs(row.track_of[pnet] - level) < 0.01 and 0.01 < abs(px - x) < 0.8:
                        drawing.rect("met2", min(px, x), level - 0.16, max(px, x), level + 0.16)
        if net in edge_top:
            drawing.label("met3", net, x, high - 0.2)
        if net in edge_bottom:
            drawing.label("met3", net, x, low + 0.2)
        if net == "VMID":
            drawing.via2(x, divider_pins["VMID"])
            drawing.via1(x, divider_pins["VMID"])
            drawing.mcon(x, divider_pins["VMID"])
            drawing.rect("li", x - 0.2, segment_y[middle - 1] - 0.095, res_x0 - 0.08, segment_y[middle] + 0.095)

    # supply straps on the left edge, for the rails, the supply tracks and the divider ends
    straps = {"VSS": left + 0.6, "VDD": left + 1.6}
    for net, x in straps.items():
        drawing.rect("met3", x - 0.2, 0.0, x + 0.2, top)
        drawing.label("met3", net, x, top - 0.3)
    for row in rows:
        rail = row.rail()
        drawing.via1(straps[rail], row.tap_y)
        drawing.via2(straps[rail], row.tap_y)
        for net in ("VDD", "VSS"):
            if net in row.track_of:
                drawing.via1(straps[net], row.track_of[net])
                drawing.via2(straps[net], row.track_of[net])
    for net in ("VDD", "VSS"):
        y = divider_pins[net]
        drawing.rect("li", straps[net] - 0.2, y - 0.095, res_x0 - 0.08, y + 0.095)
        drawing.mcon(straps[net], y)
        drawing.via1(straps[net], y)
        drawing.via2(straps[net], y)

    # labels of the global inputs on their tracks
    for net in sorted(globals_ - {"VDD", "VSS", "VMID"}):
        for row in rows:
            if net in row.track_of:
                drawing.label("met1", net, right - 0.4, row.track_of[net])
                break
    return drawing.cell, (left, 0.0, right, top)


def move(row, shift):
    row.base += shift
    row.tap_y += shift
    row.diff_y += shift
    row.top += shift
    row.poly_pad_y += shift
    row.sd_pin_y += shift
    row.gate_pin_y += shift
    row.channel_y += shift
    row.pins = [(x, slot, net, y + shift) for x, slot, net, y in row.pins]


def draw_row(drawing, row, left, right):
    implant = "nsdm" if row.kind == "n" else "psdm"
    tap_implant = "psdm" if row.kind == "n" else "nsdm"
    x0, x1 = 0.0, 4 * SLICE

    # tap strip and rail
    drawing.rect("tap", x0, row.tap_y - 0.205, x1, row.tap_y + 0.205)
    drawing.rect(tap_implant, x0 - 0.125, row.tap_y - 0.33, x1 + 0.125, row.tap_y + 0.455)
    drawing.rect("li", x0, row.tap_y - 0.125, x1, row.tap_y + 0.125)
    x = x0 + 0.3
    while x < x1 - 0.3:
        drawing.box("licon", x, row.tap_y, 0.17, 0.17)
        drawing.box("mcon", x, row.tap_y, 0.17, 0.17)
        x += 0.5
    drawing.rect("met1", left + 0.2, row.tap_y - 0.17, x1, row.tap_y + 0.17)
    drawing.rect(implant, x0 - 0.125, row.tap_y + 0.455, x1 + 0.125, row.top + 0.125)
    if row.kind == "p":
        drawing.rect("nwell", x0 - 0.5, row.tap_y - 0.5, x1 + 0.5, row.top + 0.4)

    # poly contact strip
    drawing.rect("npc", x0, row.poly_pad_y - 0.19, x1, row.poly_pad_y + 0.19)

    for unit, xs, xg, xd in row.devices:
        name, kind, width, length, source, gate, drain = unit
        y0, y1 = row.diff_y, row.diff_y + width
        drawing.rect("diff", xs - 0.145, y0, xd + 0.145, y1)
        drawing.rect("poly", xg - length / 2, y0 - 0.15, xg + length / 2, row.poly_pad_y)
        drawing.box("poly", xg, row.poly_pad_y, 0.27, 0.33)
        drawing.box("licon", xg, row.poly_pad_y, 0.17, 0.17)
        drawing.rect("li", xg - 0.085, row.poly_pad_y - 0.165, xg + 0.085, row.gate_pin_y + 0.165)
        drawing.mcon(xg, row.gate_pin_y)
        count = max(1, int((width - 0.12 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        for x, net in ((xs, source), (xd, drain)):
            first = y0 + width / 2 - span / 2
            for k in range(count):
                drawing.box("licon", x, first + k * 0.34, 0.17, 0.17)
            bottom = first - 0.085 - 0.08
            if net == row.rail():
                bottom = row.tap_y
            drawing.rect("li", x - 0.085, bottom, x + 0.085, row.sd_pin_y + 0.165)
            drawing.mcon(x, row.sd_pin_y)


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
    print(f"wrote {out}: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")


if __name__ == "__main__":
    main()
