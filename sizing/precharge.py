#!/usr/bin/env python3
"""Sizing step of the bitline precharge and equalizer, and the netlist helpers of the column and timing steps."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIN_W = 0.42
ROWS = 16
TOLERANCE = 0.25

# bitline wire estimate, the same as netlist/gen_array.py writes
BITLINE_WIRE_FF = 7

# a write's wordline falls about 2.2 ns after the clock at tt, so at 250 MHz and the slow corners about
# 1.2 ns is left to restore a full swing before the next wordline rises
RESTORE_TIME = 1.2e-9
RESTORE_CORNERS = ("fs", "ss")
RESTORE_WINDOW = 0.020
EQUAL_WINDOW = 0.005
PULLUP_WIDTHS = (0.42, 0.6, 0.84, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
EQUALIZER_WIDTHS = (0.42, 0.6, 0.84, 1.2, 1.68)

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)
SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


# netlist text

def device_sizes(text):
    """Width and length (um) of every MOSFET in a subcircuit text, by instance name.

    A device line without a number for any of w, l, ad, as, pd and ps is an error."""
    sizes = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*.+":
            continue
        if "fet_01v8" not in line:
            continue
        match = DEVICE.match(line)
        if not match:
            raise NetlistError(f"unreadable device line: {line}")
        values = {}
        for key in SIZE_KEYS:
            found = re.search(rf"(?:^|\s){key}=(\S+)", match.group(7))
            if not found:
                raise NetlistError(f"{match.group(1)}: no {key}=")
            try:
                values[key] = float(found.group(1))
            except ValueError:
                raise NetlistError(f"{match.group(1)}: {key}={found.group(1)} is not a number") from None
            if not math.isfinite(values[key]) or values[key] <= 0:
                raise NetlistError(f"{match.group(1)}: {key}={found.group(1)} is not a positive size")
        sizes[match.group(1).upper()] = (values["w"], values["l"])
    if not sizes:
        raise NetlistError("no MOSFET found")
    return sizes


def read_cell(name):
    path = NETLIST / f"{name}.sp"
    if not path.exists():
        raise FileNotFoundError(f"netlist/{name}.sp missing")
    return path.read_text()


def cells(*names):
    return "".join(read_cell(name) for name in names)


def resized(text, name, widths):
    """The subcircuit in text renamed to name, with the listed devices at new widths and their junctions."""
    lines = []
    found = set()
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            fields = stripped.split()
            line = " ".join([fields[0], name] + fields[2:])
        elif stripped.lower().startswith(".ends"):
            line = ".ends"
        else:
            match = DEVICE.match(stripped)
            if match and match.group(1).upper() in widths:
                width = widths[match.group(1).upper()]
                found.add(match.group(1).upper())
                length = re.search(r"(?:^|\s)l=(\S+)", match.group(7)).group(1)
                nodes = " ".join(match.group(i) for i in range(1, 7))
                line = f"{nodes} w={width:.4g} l={length} {kit.junctions(width)}"
        lines.append(line)
    missing = set(widths) - found
    if missing:
        raise NetlistError(f"devices not in the subcircuit: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def group_width(sizes, names):
    """The common width of a device group; a group whose members differ is an error."""
    widths = {sizes[name][0] for name in names}
    if len(widths) != 1:
        raise NetlistError(f"group {names} has unequal widths {sorted(widths)}")
    return widths.pop()


# reporting

def differs(computed, present, tolerance=TOLERANCE):
    for value in (computed, present):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"not a positive size: {value!r}")
    return abs(computed - present) > tolerance * present


def size_line(group, computed, present, reason):
    flag = "MISMATCH" if differs(computed, present) else "ok"
    return f"{group:28s} {computed:8.3g} {present:8.3g}  {flag:8s}  {reason}"


def size_table(rows):
    print(f"{'group':28s} {'computed':>8s} {'netlist':>8s}  {'':8s}  reason")
    for row in rows:
        print(size_line(*row))


def worst_corner(values, larger_is_worse=True):
    """The corner whose value is worst, as (corner, value); every value must be a finite number."""
    if not values:
        raise ValueError("no corner values")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{corner}: not a number: {value!r}")
    pick = max if larger_is_worse else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


def smallest_passing(candidates, results, passes):
    """First candidate, smallest first, whose result passes; none passing is an error."""
    for candidate in sorted(candidates):
        if passes(results[candidate]):
            return candidate
    raise ValueError("no candidate meets the target")


# bench pieces

def need(figures, name):
    if name not in figures:
        raise kit.SpiceError(f"figure {name} not measured")
    value = figures[name]
    if not math.isfinite(value):
        raise kit.SpiceError(f"figure {name} is not a number")
    return value


def source(name, node, points, resistance=100):
    """A PWL source behind a resistance; points are (time, volts)."""
    wave = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)
    return [f"V{name} {node}_src 0 pwl({wave})", f"R{name} {node}_src {node} {resistance}"]


def edge(vdd, at, rising, length=100e-12):
    """Points of one 100 ps edge whose middle is at the given time."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (at - length / 2, low), (at + length / 2, high)]


def column(tag, bl, blb, wordlines, precharge="precharge", stored=None, vdd=1.8):
    """One array column of ROWS cells on bl and blb with its wire estimate and precharge on <tag>preb.

    wordlines maps row to its node (others at 0). stored maps row to the level of the BL-side node;
    every other cell stores 0 on the BL side, which leaks the most onto bl."""
    stored = stored or {}
    lines = []
    for row in range(ROWS):
        lines.append(f"X{tag}c{row} {bl} {blb} {wordlines.get(row, '0')} VDD 0 bitcell")
    lines.append(f"Cwire_est_{tag}bl {bl} 0 {BITLINE_WIRE_FF}f")
    lines.append(f"Cwire_est_{tag}blb {blb} 0 {BITLINE_WIRE_FF}f")
    lines.append(f"X{tag}pc {bl} {blb} {tag}preb VDD {precharge}")
    nodes = []
    for row in range(ROWS):
        high = stored.get(row, 0) > 0
        nodes.append(f"v(x{tag}c{row}.q)={vdd if high else 0:g} v(x{tag}c{row}.qb)={0 if high else vdd:g}")
    lines.append(".ic " + " ".join(nodes))
    return lines


def read_path(tag, bl, blb, mux="col_mux", driver="write_driver"):
    """Selected mux leg 0 of bl and blb, data lines, amplifier input and write driver; other legs at VDD.

    Each copy has its own <tag>preb and <tag>wren, so that copies never share an edge, and its own copy of
    the sense row's keeper divider on <tag>vmid."""
    return [f"X{tag}mx {bl} VDD VDD VDD {blb} VDD VDD VDD SEL0 0 0 0 SELB0 VDD VDD VDD SAE {tag}preb "
            f"{tag}dl {tag}dlb VDD 0 {mux}",
            f"X{tag}sa {tag}dl {tag}dlb SAE SAEB {tag}op {tag}on {tag}vmid VDD 0 sense_amp",
            f"X{tag}rt VDD {tag}vmid 0 sky130_fd_pr__res_high_po w=0.35 l=700",
            f"X{tag}rb {tag}vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=700",
            f"X{tag}wd D {tag}wren {tag}dl {tag}dlb VDD 0 {driver}"]


def deck(title, corner, body, control):
    vdd = kit.CORNERS[corner]["vdd"]
    lines = [title, kit.header(corner).rstrip(), f"Vsupply VDD 0 {vdd:g}"] + body
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# restore after a write

def restore_bench(corner, pullups, equalizer=None):
    """Restore of BL from 0 V after a write of 0, one copy for each pull-up width.

    WREN and PREB fall together at 0.3 ns. Returns {width: (restore time from PREB at 50 percent,
    |BL - BLB| at the time limit)}."""
    vdd = kit.CORNERS[corner]["vdd"]
    text = read_cell("precharge")
    sizes = device_sizes(text)
    start = 0.3e-9
    body = [cells("bitcell", "col_mux", "sense_amp", "write_driver")]
    body += ["Vd D 0 0", f"Vsel SEL0 0 {vdd:g}", "Vselb SELB0 0 0", "Vsae SAE 0 0", f"Vsaeb SAEB 0 {vdd:g}"]
    # twice the restore budget, so that a slow candidate still crosses and reads as too slow
    control = [f"tran 2p {start + 2 * RESTORE_TIME:.4g}"]
    for index, width in enumerate(pullups):
        widths = {"XM1": width, "XM2": width}
        widths["XM3"] = equalizer if equalizer else sizes["XM3"][0]
        body.append(resized(text, f"precharge_{index}", widths))
        tag = f"k{index}_"
        body += source(f"{tag}preb", f"{tag}preb", edge(vdd, start, False))
        body += source(f"{tag}wren", f"{tag}wren", edge(vdd, start, False))
        body += column(tag, f"{tag}bl", f"{tag}blb", {}, f"precharge_{index}", vdd=vdd)
        body += read_path(tag, f"{tag}bl", f"{tag}blb")
        control += [f"meas tran on{index} when v({tag}preb)={vdd / 2:.4g} fall=1",
                    f"meas tran up{index} when v({tag}bl)={vdd - RESTORE_WINDOW:.4g} rise=1",
                    f"let pair{index} = v({tag}blb) - v({tag}bl)",
                    f"meas tran gap{index} find pair{index} at={start + RESTORE_TIME:.4g}",
                    f"meas tran low{index} find v({tag}bl) at={start - 0.1e-9:.4g}",
                    f'echo "up{index} = $&up{index}"', f'echo "gap{index} = $&gap{index}"',
                    f'echo "low{index} = $&low{index}"', f'echo "on{index} = $&on{index}"']
    figures, _ = kit.run(deck("bitline restore after a write", corner, body, control))
    results = {}
    for index, width in enumerate(pullups):
        if need(figures, f"low{index}") > 0.1 * vdd:
            raise kit.SpiceError(f"bitline not written low before the restore at {corner}")
        up, on = figures.get(f"up{index}"), need(figures, f"on{index}")
        restore = up - on if up is not None and up > on else math.inf
        results[width] = (restore, abs(need(figures, f"gap{index}")))
    return results


def slowest_passing(results, limit):
    """Smallest pull-up whose slowest corner restores within limit, as (width, corner, restore time).

    results maps corner to {width: (restore time, gap)}; a restore that never completes is math.inf."""
    if not results:
        raise ValueError("no corner results")
    widths = [set(values) for values in results.values()]
    if not widths[0] or any(found != widths[0] for found in widths):
        raise ValueError("the corners were swept over different widths")
    slowest = {}
    for width in widths[0]:
        times = {corner: results[corner][width][0] for corner in results}
        for corner, time in times.items():
            if not isinstance(time, (int, float)) or isinstance(time, bool) or math.isnan(time) or time <= 0:
                raise ValueError(f"{corner}: not a restore time: {time!r}")
        corner = max(times, key=times.get)
        slowest[width] = (corner, times[corner])
    width = smallest_passing(widths[0], slowest, lambda result: result[1] <= limit)
    return (width,) + slowest[width]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), action="append",
                        help="corner of the sweep, repeated for more; default fs and ss, which set the size")
    options = parser.parse_args()
    corners = options.corner or list(RESTORE_CORNERS)
    sizes = device_sizes(read_cell("precharge"))

    # pull-ups
    results = {corner: restore_bench(corner, PULLUP_WIDTHS) for corner in corners}
    print(f"restore of BL from 0 V to within {RESTORE_WINDOW * 1e3:g} mV of VDD")
    print("pull-up w_um  " + "  ".join(f"{corner} restore_ps  {corner} |bl-blb|_mV" for corner in corners))
    for width in PULLUP_WIDTHS:
        print(f"{width:12.3g}  " + "  ".join(f"{results[corner][width][0] * 1e12:13.0f}  "
                                          f"{results[corner][width][1] * 1e3:14.1f}" for corner in corners))
    pullup, corner, restore = slowest_passing(results, RESTORE_TIME)
    print()

    # equalizer at the chosen pull-up, at the slowest corner
    equal = {width: restore_bench(corner, [pullup], width)[pullup] for width in EQUALIZER_WIDTHS}
    print(f"equalizer at pull-up w={pullup:g}, |bl-blb| at {RESTORE_TIME * 1e9:g} ns at {corner}")
    print("equalizer w_um  restore_ps  |bl-blb|_mV")
    for width in EQUALIZER_WIDTHS:
        time, gap = equal[width]
        print(f"{width:14.3g}  {time * 1e12:10.0f}  {gap * 1e3:8.2f}")
    equalizer = smallest_passing(EQUALIZER_WIDTHS, equal, lambda result: result[1] <= EQUAL_WINDOW)
    print()

    size_table([
        ("pull-up XM1 XM2", pullup, group_width(sizes, ["XM1", "XM2"]),
         f"restores a write to {RESTORE_WINDOW * 1e3:g} mV in {restore * 1e12:.0f} ps at {corner}, the slowest"),
        ("equalizer XM3", equalizer, sizes["XM3"][0],
         f"pair within {equal[equalizer][1] * 1e3:.1f} mV at {RESTORE_TIME * 1e9:g} ns at {corner}"),
    ])


if __name__ == "__main__":
    main()
