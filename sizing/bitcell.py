#!/usr/bin/env python3
"""Sizing of the 6T bitcell from ngspice runs at the locked corners."""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "bitcell.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIN_W = 0.42
MIN_L = 0.15

# targets
FLIP_LIMIT = 1e-9
FLIP_TARGET = 0.8e-9
RSNM_TARGET = 0.150
# the design floor plus about three lobe sigmas of local mismatch at sf
RSNM_DESIGN = 0.175
WRITE_RESISTANCE = 2e3
ROWS = 16
# wordline charge per cell and kick on a 40 fF bitline that the access length may cost
WORDLINE_CAP_MAX = 3.2e-15
KICK_MAX = 0.020
KICK_LOAD = 40e-15

ACCESS_LENGTHS = (1.0, 1.2, 1.4)
DOWN_LENGTHS = (1.4, 1.6, 1.8, 2.0, 2.2)
UP_LENGTHS = (0.4, 0.6, 0.9)


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    access_w: float = MIN_W
    access_l: float = 1.2
    down_w: float = MIN_W
    down_l: float = 1.8
    up_w: float = MIN_W
    up_l: float = 0.4


def subckt(sizes, reasons=None):
    reasons = reasons or {}
    devices = [
        ("access", "XA1", "BL WL Q VSS", NFET, sizes.access_w, sizes.access_l),
        (None, "XA2", "BLB WL QB VSS", NFET, sizes.access_w, sizes.access_l),
        ("down", "XD1", "Q QB VSS VSS", NFET, sizes.down_w, sizes.down_l),
        (None, "XD2", "QB Q VSS VSS", NFET, sizes.down_w, sizes.down_l),
        ("up", "XP1", "Q QB VDD VDD", PFET, sizes.up_w, sizes.up_l),
        (None, "XP2", "QB Q VDD VDD", PFET, sizes.up_w, sizes.up_l),
    ]
    lines = [".subckt bitcell BL BLB WL VDD VSS"]
    for role, name, nodes, model, width, length in devices:
        if role and role in reasons:
            lines.append(f"* {reasons[role]}")
        lines.append(f"{name} {nodes} {model} w={width:g} l={length:g} {kit.junctions(width)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_netlist(path=NETLIST):
    """Sizes of the access, pull-down and pull-up devices in a bitcell netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(X[ADP])1\s.*\bw=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)", line.strip(), re.I)
        if match:
            found[match.group(1).upper()] = (float(match.group(2)), float(match.group(3)))
    if set(found) != {"XA", "XD", "XP"}:
        raise ValueError(f"{path}: access, pull-down or pull-up device missing")
    return Sizes(*found["XA"], *found["XD"], *found["XP"])


def _deck(title, corner, cell, body):
    return f"{title}\n{kit.header(corner)}{cell}{body}\n.end\n"


def _vdd(corner):
    return kit.CORNERS[corner]["vdd"]


def read_current(corner, cell):
    """Cell current out of a bitline at VDD, wordline at VDD, reading the side that stores 0 (A)."""
    vdd = _vdd(corner)
    body = f"""X1 bl blb wl vdd 0 bitcell
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
.nodeset v(x1.q)=0 v(x1.qb)={vdd}
.control
op
let current = -i(Vbl)
let low = v(x1.q)
echo "read_current = $&current"
echo "read_low = $&low"
.endc"""
    figures, _ = kit.run(_deck("read current", corner, cell, body))
    if figures.get("read_low", 1) > vdd / 2:
        raise kit.SpiceError(f"cell flipped on read at {corner}")
    return figures["read_current"]


def leakage(corner, cell):
    """Bitline current of one cell with its wordline at 0, storing 0 on the bitline side (A)."""
    vdd = _vdd(corner)
    body = f"""X1 bl blb 0 vdd 0 bitcell
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
.nodeset v(x1.q)=0 v(x1.qb)={vdd}
.control
op
let current = -i(Vbl)
echo "leakage = $&current"
.endc"""
    figures, _ = kit.run(_deck("bitline leakage", corner, cell, body))
    return figures["leakage"]


def _charge(corner, cell, driven, title):
    vdd = _vdd(corner)
    nodes = {"wl": "bl blb wlx vdd 0", "bl": "blx vdd 0 vdd 0"}[driven]
    if driven == "wl":
        source = f"Vwl wlx 0 pwl(0 0 0.1n 0 0.2n {vdd})\nVbl bl 0 {vdd}\nVblb blb 0 {vdd}"
        swing = vdd
    else:
        # a 200 mV step down from VDD, as a read moves the bitline
        source = f"Vbl blx 0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - 0.2})"
        swing = 0.2
    body = f"""X1 {nodes} bitcell
Vdd vdd 0 {vdd}
{source}
.ic v(x1.q)=0 v(x1.qb)={vdd}
.control
tran 1p 1.2n uic
meas tran charge integ i(V{driven}) from=0.05n to=1.2n
echo "charge = $&charge"
.endc"""
    figures, _ = kit.run(_deck(title, corner, cell, body))
    return abs(figures["charge"]) / swing


def wordline_cap(corner, cell):
    """Charge drawn by one cell's wordline over a full swing, divided by VDD (F)."""
    return _charge(corner, cell, "wl", "wordline load")


def bitline_cap(corner, cell):
    """Charge drawn by one unselected cell on its bitline over a 200 mV step below VDD (F)."""
    return _charge(corner, cell, "bl", "bitline load")


def kick(corner, cell, load=KICK_LOAD):
    """Rise of a floating bitline at VDD on the side that stores 0, as the wordline rises (V)."""
    vdd = _vdd(corner)
    body = f"""X1 bl blb wl vdd 0 bitcell
Vdd vdd 0 {vdd}
Cbl bl 0 {load:g}
Cblb blb 0 {load:g}
Vwl wl 0 pwl(0 0 0.1n 0 0.2n {vdd})
.ic v(x1.q)=0 v(x1.qb)={vdd} v(bl)={vdd} v(blb)={vdd}
.control
tran 1p 0.6n uic
meas tran top max v(bl)
let rise = top - {vdd}
echo "kick = $&rise"
.endc"""
    figures, _ = kit.run(_deck("wordline kick", corner, cell, body))
    return figures["kick"]


def _wrdata(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if parts:
            values = [float(part) for part in parts]
            rows.append([values[0]] + values[1::2])
    return rows


def flip_time(corner, cell, resistance=WRITE_RESISTANCE, stop=5e-9):
    """Time from the wordline at 50% to the storage nodes crossing, in a write of 0 over a stored 1 (s).

    Returns None when the cell has not flipped by the end, or flips back after the wordline falls."""
    vdd = _vdd(corner)
    with tempfile.TemporaryDirectory() as folder:
        body = f"""X1 bl blb wl vdd 0 bitcell
Vdd vdd 0 {vdd}
Rwrite bl 0 {resistance:g}
Vblb blb 0 {vdd}
Vwl wl 0 pwl(0 0 0.1n 0 0.2n {vdd} {stop * 1e9 - 1:g}n {vdd} {stop * 1e9 - 0.9:g}n 0)
.ic v(x1.q)={vdd} v(x1.qb)=0 v(bl)=0
.control
tran 2p {stop * 1e9:g}n uic
wrdata {folder}/flip.txt v(wl) v(x1.q) v(x1.qb)
.endc"""
        kit.run(_deck("write flip", corner, cell, body))
        rows = _wrdata(f"{folder}/flip.txt")
    start = _crossing([(row[0], row[1]) for row in rows], vdd / 2)
    cross = _crossing([(row[0], row[3] - row[2]) for row in rows], 0.0)
    final = rows[-1]
    if start is None or cross is None or final[3] - final[2] < vdd / 2:
        return None
    return cross - start


def _crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return None


def butterfly(corner, cell, step=0.005):
    """Read butterfly in the (Q, QB) plane: QB against forced Q, and Q against forced QB."""
    vdd = _vdd(corner)
    with tempfile.TemporaryDirectory() as folder:
        body = f"""X1 vdd vdd vdd vdd 0 bitcell
X2 vdd vdd vdd vdd 0 bitcell
Vdd vdd 0 {vdd}
Vforce1 x1.q 0 0
Vforce2 x2.qb 0 0
.control
dc Vforce1 0 {vdd} {step}
wrdata {folder}/first.txt v(x1.qb)
dc Vforce2 0 {vdd} {step}
wrdata {folder}/second.txt v(x2.q)
.endc"""
        kit.run(_deck("read butterfly", corner, cell, body))
        first = [(row[0], row[1]) for row in _wrdata(f"{folder}/first.txt")]
        second = [(row[1], row[0]) for row in _wrdata(f"{folder}/second.txt")]
    return first, second


def _diagonal_form(curve, name):
    if len(curve) < 3:
        raise SnmError(f"{name}: fewer than three points")
    points = []
    for point in curve:
        if len(point) != 2:
            raise SnmError(f"{name}: a point is not an (x, y) pair")
        x, y = float(point[0]), float(point[1])
        if not (math.isfinite(x) and math.isfinite(y)):
            raise SnmError(f"{name}: a point is not finite")
        points.append((y - x, x))
    steps = [b[0] - a[0] for a, b in zip(points, points[1:])]
    if not (all(s > 0 for s in steps) or all(s < 0 for s in steps)):
        raise SnmError(f"{name}: not a falling transfer curve")
    return sorted(points)


def _along(points, offset):
    for (c0, t0), (c1, t1) in zip(points, points[1:]):
        if c0 <= offset <= c1:
            return t0 + (offset - c0) / (c1 - c0) * (t1 - t0)
    raise SnmError(f"offset {offset:g} outside the curve")


def butterfly_snm(first, second):
    """Static noise margin of a butterfly, the side of the largest square in the smaller lobe.

    first holds points (x, y) of y = f(x), second points (x, y) of x = g(y), both in the same plane.
    Returns (snm, upper, lower): upper is the lobe above the diagonal (x low, y high)."""
    # the square's corners on the two curves lie on one line of slope 1, so walk the lines y = x + c
    a = _diagonal_form(first, "first curve")
    b = _diagonal_form(second, "second curve")
    low, high = max(a[0][0], b[0][0]), min(a[-1][0], b[-1][0])
    if low >= high:
        raise SnmError("the curves share no diagonal")
    offsets = sorted({c for c, _ in a + b if low <= c <= high} | {low, high})
    gaps = [_along(a, c) - _along(b, c) for c in offsets]

    # Beyond each stable point the curves part again with the opposite sign. A gap counts for the upper lobe
    # only above a gap of the lower lobe and the reverse, so these tails and a monostable cell give nothing.
    upper = lower = pending = 0.0
    below = False
    for gap in gaps:
        if gap < 0:
            below = True
            pending = max(pending, -gap)
        elif gap > 0:
            lower = max(lower, pending)
            if below:
                upper = max(upper, gap)
    return min(upper, lower), upper, lower


def read_snm(corner, cell):
    snm, _, _ = butterfly_snm(*butterfly(corner, cell))
    return snm


def _strength(corner, model, width, length):
    vdd = _vdd(corner)
    if model == PFET:
        device = f"X1 0 0 vdd vdd {PFET} w={width:g} l={length:g} {kit.junctions(width)}"
    else:
        device = f"X1 vdd vdd 0 0 {NFET} w={width:g} l={length:g} {kit.junctions(width)}"
    body = f"""{device}
Vdd vdd 0 {vdd}
.control
op
let current = abs(i(Vdd))
echo "saturation = $&current"
.endc"""
    figures, _ = kit.run(_deck("saturation current", corner, "", body))
    return figures["saturation"]


def search(log=print):
    """Access, pull-down and pull-up lengths of the cell, from the write at fs and the read margin at sf.

    The read current flows through the access and pull-down devices in series, while a write sets the access
    device against the pull-up, so a long pull-down weakens the read without slowing the write much. For each
    access length the pull-up and pull-down are the pair with the least read current at sf (the fastest cell)
    whose read margin at sf (the worst corner) and flip time at fs (the hardest write) meet their targets; the
    access length is then the shortest whose wordline charge and kick stay inside their budget, since a longer
    one costs wordline energy and kick for little less current."""
    log("access l_um  down l_um  up l_um  read_sf_uA  rsnm_sf_mV  flip_fs_ns  wl_fF  kick_mV")
    choices = {}
    for access_l in ACCESS_LENGTHS:
        best = None
        for down_l in DOWN_LENGTHS:
            for up_l in UP_LENGTHS:
                sizes = Sizes(access_l=access_l, down_l=down_l, up_l=up_l)
                cell = subckt(sizes)
                snm = read_snm("sf", cell)
                if snm < RSNM_DESIGN:
                    continue
                flip = flip_time("fs", cell)
                if flip is None or flip > FLIP_TARGET:
                    continue
                current = read_current("sf", cell)
                if best is None or current < best[1]:
                    best = (sizes, current, snm, flip)
        if best is None:
            log(f"{access_l:12g}  no pull-down and pull-up meet the read margin and the write")
            continue
        sizes, current, snm, flip = best
        charge = wordline_cap("tt", subckt(sizes))
        rise = kick("tt", subckt(sizes))
        choices[access_l] = (sizes, current, snm, flip, charge, rise)
        log(f"{access_l:12g}  {sizes.down_l:9g}  {sizes.up_l:7g}  {current * 1e6:10.1f}  {snm * 1e3:10.0f}  "
            f"{flip * 1e9:10.3f}  {charge * 1e15:5.2f}  {rise * 1e3:7.1f}")

    affordable = {access_l: row for access_l, row in choices.items()
                  if row[4] <= WORDLINE_CAP_MAX and row[5] <= KICK_MAX}
    if not affordable:
        raise RuntimeError("no access length meets the read margin, the write, the wordline charge and the kick")
    access_l = min(affordable, key=lambda length: affordable[length][1])
    chosen, current, snm, flip, charge, rise = affordable[access_l]
    down_strength = _strength("tt", NFET, chosen.down_w, chosen.down_l)
    access_strength = _strength("tt", NFET, chosen.access_w, chosen.access_l)
    ratio = down_strength / access_strength
    if ratio < 1.0:
        log(f"note: the pull-down's saturation current is {ratio:.2f} times the access device's; the read margin "
            "holds because the access device is long, which the margin search checks")
    log(f"note: the read margin target is {RSNM_DESIGN * 1e3:g} mV, the {RSNM_TARGET * 1e3:g} mV design floor plus "
        "room for local mismatch (30 fixed-seed samples of the snm bench at sf spread each lobe with about 7 mV sigma)")
    reasons = {
        "access": (f"access {chosen.access_w:g}/{chosen.access_l:g}: least read current at sf ({current * 1e6:.1f} ua) "
                   f"with {charge * 1e15:.2f} ff of wordline and {rise * 1e3:.0f} mv of kick per cell"),
        "down": (f"pull-down {chosen.down_w:g}/{chosen.down_l:g}: longest that keeps {snm * 1e3:.0f} mv read snm at "
                 f"sf, so it limits the read current in series with the access device"),
        "up": (f"pull-up {chosen.up_w:g}/{chosen.up_l:g}: flips in {flip * 1e9:.2f} ns at fs with this pull-down"),
    }
    return chosen, reasons, choices


def report(cell, log=print):
    figures = {}
    log(f"corner  read_uA  rsnm_mV  flip_ns  kick_mV (on {KICK_LOAD * 1e15:g} fF)")
    for corner in kit.CORNERS:
        figures[f"read_{corner}"] = read_current(corner, cell)
        figures[f"rsnm_{corner}"] = read_snm(corner, cell)
        figures[f"flip_{corner}"] = flip = flip_time(corner, cell)
        figures[f"kick_{corner}"] = kick(corner, cell)
        shown = f"{flip * 1e9:7.3f}" if flip else "   none"
        log(f"{corner:6}  {figures[f'read_{corner}'] * 1e6:7.2f}  {figures[f'rsnm_{corner}'] * 1e3:7.1f}  {shown}  "
            f"{figures[f'kick_{corner}'] * 1e3:7.1f}")
    worst = min(kit.CORNERS, key=lambda corner: figures[f"rsnm_{corner}"])
    log(f"worst read snm at {worst}: {figures[f'rsnm_{worst}'] * 1e3:.1f} mV, design target {RSNM_TARGET * 1e3:g} mV")
    flip = figures["flip_fs"]
    log("flip at fs: " + (f"{flip * 1e9:.3f} ns" if flip else "none")
        + f", limit {FLIP_LIMIT * 1e9:g} ns, wordline at 50% to the storage nodes crossing")

    wordline = wordline_cap("tt", cell)
    log(f"wordline load per cell at tt: {wordline * 1e15:.2f} fF")

    # the read load is the column's, measured by the column step with the data line and its read load
    import column
    junction = bitline_cap("tt", cell)
    total = column.bitline_load("tt")
    slew = figures["read_tt"] / total
    log(f"bitline at tt: {ROWS} cells x {junction * 1e15:.2f} fF of junction, {total * 1e15:.1f} fF of read load "
        f"with the data line, slew {slew * 1e3 / 1e12:.3f} mV/ps")

    leak = leakage("ff", cell)
    ratio = (ROWS - 1) * leak / figures["read_ff"]
    log(f"bitline leakage per cell at ff: {leak * 1e12:.1f} pA, {ROWS - 1} cells {(ROWS - 1) * leak * 1e12:.0f} pA, "
        f"{ratio:.1e} of the ff read current")
    figures.update(wordline=wordline, bitline=total, leakage=leak)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS),
                        help="print read current and read snm at this corner only")
    parser.add_argument("--report", action="store_true",
                        help="skip the search and report the cell in the netlist")
    options = parser.parse_args()

    if options.corner:
        cell = subckt(read_netlist())
        print(f"{options.corner}: read {read_current(options.corner, cell) * 1e6:.2f} uA, "
              f"rsnm {read_snm(options.corner, cell) * 1e3:.1f} mV")
        return

    if not options.report:
        chosen, reasons, _ = search()
        print()
        for reason in reasons.values():
            print(reason)
        print()
        if NETLIST.exists() and read_netlist() != chosen:
            print(f"note: {NETLIST.relative_to(ROOT)} differs from these sizes")
    print(f"figures of {NETLIST.relative_to(ROOT)}")
    report(NETLIST.read_text())


if __name__ == "__main__":
    main()
