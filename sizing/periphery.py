#!/usr/bin/env python3
"""Sizing sweeps for the registers, decoders, wordline drivers, column select, output latches and write drivers."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import precharge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

MIN_N = 0.42

# targets at tt; the decode lands 30 ps ahead of the first cut, whose WLEN followed it by about 70 ps
DFF_CLK_TO_Q = 175e-12
SETUP_LIMIT = 0.3e-9
HOLD_LIMIT = 0.2e-9
# the p lines must settle ahead of wlen, which the control block raises about 400 ps after the clock at tt
CLOCK_TO_P = 320e-12
# sel must rise ahead of wren, which the control block raises about 500 ps after the clock at tt
CLOCK_TO_SELB = 480e-12
CLOCK_TO_SEL = 510e-12
WL_RISE_DELAY = 230e-12
WL_RISE_EDGE = 220e-12
WL_FALL_DELAY = 160e-12
WL_FALL_EDGE = 100e-12
LATCH_DELAY = 270e-12
LATCH_EDGE = 180e-12

# write through the column at fs
WRITE_TIME = 0.4e-9
WRITE_HOLD_LEVEL = 0.9
WRITE_PULSE = 2.0e-9

# a row of 16 cells and its wire, measured at tt
ROW_LOAD = 88e-15

# estimated wire loads
WIRE_P = 10e-15
WIRE_SEL = 15e-15
WIRE_WL = 10e-15


# measurement and picking

def need(figures, name):
    """Return one figure, refusing a missing or non-finite value."""
    if name not in figures:
        raise KeyError(f"figure {name!r} missing from the ngspice output")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name!r} is not a number: {value!r}")
    return float(value)


def worst(values):
    """Largest of several delays or edges; every value must be a finite number."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    return max(values)


def pick_first(candidates, passes):
    """First candidate, in the given order (smallest first), that passes; none passing is an error."""
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no candidates")
    for candidate in candidates:
        if passes(candidate):
            return candidate
    raise ValueError("no candidate meets the target")


def captured(delay, nominal, tolerance=0.1):
    """A capture counts when clock to Q is no more than tolerance above its nominal value."""
    for value in (delay, nominal):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a number: {value!r}")
    if nominal <= 0:
        raise ValueError(f"bad nominal delay: {nominal!r}")
    return 0 <= delay <= nominal * (1 + tolerance)


def bisect_windows(evaluate, groups, low, high, steps):
    """Smallest passing data-to-clock offset of each group, low assumed failing and high passing.

    evaluate takes {group: offset} and returns {group: passed}, so that all groups share one run a step.
    The answer is the passing end of the final interval, which errs on the safe side.
    """
    if not groups or steps < 1 or not low < high:
        raise ValueError("need groups, at least one step and low below high")
    intervals = {group: (low, high) for group in groups}
    for _ in range(steps):
        middles = {group: (a + b) / 2 for group, (a, b) in intervals.items()}
        passed = evaluate(middles)
        if set(passed) != set(groups):
            raise ValueError("evaluation missed a group")
        for group, middle in middles.items():
            a, b = intervals[group]
            intervals[group] = (a, middle) if passed[group] else (middle, b)
    return {group: b for group, (a, b) in intervals.items()}


def netlist_sizes(text):
    """Width and length of every MOSFET in a subcircuit text, by instance name."""
    sizes = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if not line[0] in "Xx":
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5] not in (NFET, PFET):
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        length = re.search(r"\bl=([0-9.eE+-]+)", line)
        if not width or not length:
            raise ValueError(f"device without w or l: {line}")
        for key in ("ad=", "as=", "pd=", "ps="):
            if key not in line:
                raise ValueError(f"device without {key[:-1]}: {line}")
        sizes[fields[0]] = (float(width.group(1)), float(length.group(1)))
    if not sizes:
        raise ValueError("no MOSFETs found")
    return sizes


# netlist text

def fet(name, drain, gate, source, kind, width, length=0.15):
    model, bulk = (PFET, "VDD") if kind == "p" else (NFET, "VSS")
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={width:.4g} l={length:.4g} {kit.junctions(width)}"


def inverter(name, a, y, wn, wp):
    return [fet(f"{name}P", y, a, "VDD", "p", wp), fet(f"{name}N", y, a, "VSS", "n", wn)]


def nand(name, inputs, y, wn, wp):
    """First input nearest the output, last at the bottom of the stack; wp is one width or one per input."""
    widths = list(wp) if isinstance(wp, (list, tuple)) else [wp] * len(inputs)
    lines = [fet(f"{name}P{k}", y, a, "VDD", "p", widths[k]) for k, a in enumerate(inputs)]
    node = y
    for k, a in enumerate(inputs):
        below = "VSS" if k == len(inputs) - 1 else f"{name}_s{k}"
        lines.append(fet(f"{name}N{k}", node, a, below, "n", wn))
        node = below
    return lines


def transmission(name, a, y, on, off, wn, wp):
    return [fet(f"{name}N", a, on, y, "n", wn), fet(f"{name}P", a, off, y, "p", wp)]


def tristate(name, a, y, on, off, wn, wp):
    return [fet(f"{name}P0", f"{name}_p", a, "VDD", "p", wp), fet(f"{name}P1", y, off, f"{name}_p", "p", wp),
            fet(f"{name}N1", y, on, f"{name}_n", "n", wn), fet(f"{name}N0", f"{name}_n", a, "VSS", "n", wn)]


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"]) + "\n"


def dff_lines(size):
    """One local clock inverter; the pin itself is the other phase, and QB is the slave's own node."""
    lines = []
    lines += inverter("M1", "CLK", "clkn", size["clk_n"], size["clk_p"])
    lines += transmission("M3", "D", "m1", "clkn", "CLK", size["tg_n"], size["tg_p"])
    lines += inverter("M4", "m1", "m2", size["master_n"], size["master_p"])
    lines += tristate("M5", "m2", "m1", "CLK", "clkn", size["keep_n"], size["keep_p"])
    lines += transmission("M6", "m2", "QB", "CLK", "clkn", size["tg_n"], size["tg_p"])
    lines += inverter("M7", "QB", "Q", size["drive_n"], size["drive_p"])
    lines += tristate("M8", "Q", "QB", "clkn", "CLK", size["keep_n"], size["keep_p"])
    return lines


def wl_driver_lines(size):
    lines = nand("M1", ["WLEN", "P1", "P0"], "wlb", size["nand_n"],
                 [size["nand_p"], size["select_p"], size["select_p"]])
    lines += inverter("M4", "wlb", "WL", size["drive_n"], size["drive_p"])
    return lines


def predecoder_lines(size):
    lines = []
    for bit in (2, 3, 4, 5):
        lines += inverter(f"MI{bit}", f"A{bit}", f"A{bit}B", size["inv_n"], size["inv_p"])
    for group, (low, high) in enumerate(((2, 3), (4, 5))):
        for k in range(4):
            a = f"A{low}" if k & 1 else f"A{low}B"
            b = f"A{high}" if k & 2 else f"A{high}B"
            lines += nand(f"MG{group}{k}", [a, b], f"p{group}{k}b", size["nand_n"], size["nand_p"])
            lines += inverter(f"MD{group}{k}", f"p{group}{k}b", f"P{group}_{k}", size["drive_n"], size["drive_p"])
    return lines


def col_select_lines(size):
    """SELB is the decode nand itself; SEL is gated by WE, so that a read leaves the write passes alone."""
    lines = []
    for bit in (0, 1):
        lines += inverter(f"MI{bit}", f"A{bit}", f"A{bit}B", size["inv_n"], size["inv_p"])
    for k in range(4):
        a = "A0" if k & 1 else "A0B"
        b = "A1" if k & 2 else "A1B"
        lines += nand(f"MB{k}", [a, b], f"SELB{k}", size["selb_n"], size["selb_p"])
        lines += nand(f"MG{k}", ["WE", a, b], f"sel{k}n", size["gate_n"], size["gate_p"])
        lines += inverter(f"MS{k}", f"sel{k}n", f"SEL{k}", size["sel_n"], size["sel_p"])
    return lines


def out_latch_lines(size):
    lines = nand("M1", ["OUTP", "QLAT"], "setb", size["gate_n"], size["gate_p"])
    lines += nand("M3", ["OUTN", "QLAT"], "resetb", size["gate_n"], size["gate_p"])
    lines += nand("M5", ["setb", "qbi"], "qi", size["hold_n"], size["hold_p"])
    lines += nand("M7", ["resetb", "qi"], "qbi", size["hold_n"], size["hold_p"])
    lines += inverter("M9", "qbi", "Q", size["drive_n"], size["drive_p"])
    return lines


def write_driver_lines(size):
    lines = inverter("D", "D", "DB", MIN_N, 2 * MIN_N)
    lines += inverter("W", "WREN", "WRENB", MIN_N, 2 * MIN_N)
    lines += [fet("N1", "DL", "WREN", "N1", "n", size["stack"]), fet("N2", "N1", "DB", "VSS", "n", size["stack"]),
              fet("N3", "DLB", "WREN", "N3", "n", size["stack"]), fet("N4", "N3", "D", "VSS", "n", size["stack"])]
    lines += [fet("H", "H", "WRENB", "VDD", "p", size["hold"]), fet("P1", "DL", "DLB", "H", "p", size["hold"]),
              fet("P2", "DLB", "DL", "H", "p", size["hold"])]
    return lines


# size sets

def dff_size(tg_p, master_p, drive):
    return {"clk_n": MIN_N, "clk_p": 2 * MIN_N, "tg_n": MIN_N, "tg_p": tg_p, "master_n": MIN_N,
            "master_p": master_p, "keep_n": MIN_N, "keep_p": MIN_N, "drive_n": drive, "drive_p": 2 * drive}


def wl_size(drive_n, drive_p, nand_n, enable_ratio=2.0):
    return {"nand_n": nand_n, "nand_p": round(enable_ratio * nand_n, 2), "select_p": MIN_N, "drive_n": drive_n,
            "drive_p": drive_p}


def predecoder_size(nand_n, nand_p, drive_n, drive_p):
    return {"inv_n": MIN_N, "inv_p": 2 * MIN_N, "nand_n": nand_n, "nand_p": nand_p, "drive_n": drive_n,
            "drive_p": drive_p}


def col_select_size(inv_n, selb_n, selb_p, gate_n, sel_n):
    return {"inv_n": inv_n, "inv_p": 2 * inv_n, "selb_n": selb_n, "selb_p": selb_p, "gate_n": gate_n,
            "gate_p": MIN_N, "sel_n": sel_n, "sel_p": 2 * sel_n}


def out_latch_size(gate_n, hold_n, drive_n):
    return {"gate_n": gate_n, "gate_p": MIN_N, "hold_n": hold_n, "hold_p": hold_n, "drive_n": drive_n,
            "drive_p": 2 * drive_n}


def write_driver_size(stack, hold):
    return {"stack": stack, "hold": hold}


# sizes in the netlists, as the sweeps below pick them
PICKS = {
    "dff": dff_size(0.42, 1.26, 0.42),
    "wl_driver": wl_size(3.0, 4.5, 0.84, 1.5),
    "row_predecoder": predecoder_size(0.84, 0.84, 0.84, 1.68),
    # twice the sweep's pick of 0.84, 0.84 and 1.26 in the complements and the selb nand: the sweep loaded selb
    # with estimated wire and judged it at tt, and on the drawn sense row (21 to 29 fF of select wire) selb
    # settled after the wordline rose at fs, so a column's first read lost a third of its split
    "col_select": col_select_size(1.68, 1.68, 2.52, 0.42, 0.84),
    "out_latch": out_latch_size(0.42, 0.42, 0.84),
    "write_driver": write_driver_size(2.0, 0.5),
}


# loads, sources and decks

def gate_load(net, name, count=3):
    lines = []
    for k in range(count):
        lines += inverter(f"{name}L{k}", net, f"{name}_y{k}", MIN_N, 2 * MIN_N)
    return lines


def source(name, node, values, resistance=100):
    points = " ".join(f"{time:.4g} {value:.4g}" for time, value in values)
    return [f"V{name} {name}_src VSS pwl({points})", f"R{name} {name}_src {node} {resistance}"]


def supplied(name):
    """A zero-volt source in front of one candidate's supply pin, so that its energy can be measured."""
    return f"Vs_{name} VDD vdd_{name} 0"


def step(vdd, start, rising, edge=100e-12):
    low, high = (0, vdd) if rising else (vdd, 0)
    return [(0, low), (start - edge / 2, low), (start + edge / 2, high)]


def pulse(vdd, start, width, edge=100e-12, high=True):
    return pulses(vdd, [(start, width)], edge, high)


def pulses(vdd, windows, edge=100e-12, high=True):
    """Piecewise-linear points for pulses given as (start, width), times at the 50 percent level."""
    rest, active = (0, vdd) if high else (vdd, 0)
    points = [(0, rest)]
    for start, width in windows:
        points += [(start - edge / 2, rest), (start + edge / 2, active), (start + width - edge / 2, active),
                   (start + width + edge / 2, rest)]
    return points


def deck(title, corner, body, control):
    vdd = kit.CORNERS[corner]["vdd"]
    text = [title, kit.header(corner), f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0"] + body
    text += [".control"] + control + [".endc", ".end"]
    return "\n".join(text) + "\n"


def measure_delay(name, trigger, target, half, trigger_edge, target_edge, start=0.0):
    return [f"meas tran {name} trig {trigger} val={half:.4g} {trigger_edge}=1 td={start:.4g} "
            f"targ {target} val={half:.4g} {target_edge}=1 td={start:.4g}"]


def measure_edge(name, node, vdd, rising, start=0.0):
    low, high = 0.1 * vdd, 0.9 * vdd
    if rising:
        return [f"meas tran {name} trig {node} val={low:.4g} rise=1 td={start:.4g} "
                f"targ {node} val={high:.4g} rise=1 td={start:.4g}"]
    return [f"meas tran {name} trig {node} val={high:.4g} fall=1 td={start:.4g} "
            f"targ {node} val={low:.4g} fall=1 td={start:.4g}"]


def measure_charge(name, supply, start, stop):
    """Charge drawn through a candidate's supply source; times the supply it is the energy."""
    return [f"meas tran {name} integ i(vs_{supply}) from={start:.4g} to={stop:.4g}"]


def echo(keys, index):
    return [f'echo "{key}_{index} = $&{key}{index}"' for key in keys]


def figures_of(figures, keys, count, scale=None):
    scale = scale or {}
    return [{key: need(figures, f"{key}_{k}") * scale.get(key, 1.0) for key in keys} for k in range(count)]


def batches(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def report(size, reasons):
    for key, value in size.items():
        print(f"    {key:10s} w={value:.4g}  {reasons[key]}")


def cheapest(candidates, results, passes, cost="energy"):
    """The passing candidate of least cost at tt; results[k] is a dict of figures."""
    order = sorted(range(len(candidates)), key=lambda k: (results[k][cost], k))
    return pick_first(order, lambda k: passes(results[k]))


# register

REGISTER_CLOCK = [(0.5e-9, 1e-9), (2.5e-9, 1e-9), (4.5e-9, 1e-9), (6.5e-9, 1e-9)]


def dff_delay(corner, sizes):
    """Clock to Q rising and falling of each candidate into a decoder-like load, and its energy per cycle.

    D toggles every cycle from 2 to 6 ns, and holds from 6 to 8 ns, where only the clock switches."""
    vdd = kit.CORNERS[corner]["vdd"]
    body, control = [], ["tran 2p 8n"]
    for index, size in enumerate(sizes):
        name = f"dff_c{index}"
        body.append(subckt(name, ["D", "CLK", "Q", "QB", "VDD", "VSS"], dff_lines(size)))
        body += source(f"clk{index}", f"clk{index}", pulses(vdd, REGISTER_CLOCK), 20)
        body += source(f"d{index}", f"d{index}", pulse(vdd, 1.5e-9, 2e-9))
        body += [supplied(name), f"X{name} d{index} clk{index} q{index} qb{index} vdd_{name} VSS {name}"]
        body += gate_load(f"q{index}", f"ld{index}")
        body += [f"Cwire_est_q{index} q{index} VSS 5f"]
        control += measure_delay(f"rise{index}", f"v(clk{index})", f"v(q{index})", vdd / 2, "rise", "rise", 2e-9)
        control += measure_delay(f"fall{index}", f"v(clk{index})", f"v(q{index})", vdd / 2, "rise", "fall", 4e-9)
        control += measure_charge(f"toggle{index}", name, 2e-9, 6e-9)
        control += measure_charge(f"clock{index}", name, 6e-9, 8e-9)
        control += echo(("rise", "fall", "toggle", "clock"), index)
    figures, _ = kit.run(deck("register clock to q", corner, body, control))
    results = figures_of(figures, ("rise", "fall", "toggle", "clock"), len(sizes),
                         {"toggle": vdd / 2, "clock": vdd / 2})
    for result in results:
        result["delay"] = max(result["rise"], result["fall"])
        result["energy"] = result["toggle"]
    return results


def dff_captures(corner, size, offsets, nominals=None):
    """Clock to Q of one register size for each (kind, value) group at its data offset around one clock edge.

    Setup offsets put the data edge before the clock, hold offsets hold the data that long after it.
    Q starts opposite to the captured value, and a Q that ends wrong counts as a failed capture.
    """
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    edge = 3.55e-9
    body = [subckt("dff_w", ["D", "CLK", "Q", "QB", "VDD", "VSS"], dff_lines(size))]
    body += source("clk", "clk", pulses(vdd, [(0.55e-9, 1.5e-9), (edge, 3e-9)]), 20)
    body += [f"Vguard guard VSS pwl(0 0 6.3n 0 6.4n {vdd})"]
    control = ["tran 5p 6.6n"]
    groups = list(offsets)
    for index, (kind, value) in enumerate(groups):
        offset = offsets[(kind, value)]
        if kind == "setup":
            wave = step(vdd, edge - offset, value == 1)
        else:
            wave = pulse(vdd, edge - 1e-9, 1e-9 + offset, high=value == 1)
        body += source(f"d{index}", f"d{index}", wave)
        body += [f"Xdff{index} d{index} clk q{index} qb{index} VDD VSS dff_w"]
        body += gate_load(f"q{index}", f"ld{index}")
        # the guard ramp makes the crossing exist even when Q never moves, so the meas cannot fail
        combined = f"v(q{index}) + v(guard)" if value == 1 else f"v(q{index}) - v(guard)"
        control += [f"let w{index} = {combined}",
                    f"meas tran t{index} when w{index}={half:.4g} {'rise' if value == 1 else 'fall'}=1 "
                    f"td={edge - 0.1e-9:.4g}",
                    f"meas tran e{index} find v(q{index}) at=6.2n",
                    f'echo "arrive_{index} = $&t{index}"', f'echo "final_{index} = $&e{index}"']
    figures, _ = kit.run(deck("register setup and hold", corner, body, control))
    delays = {}
    for index, group in enumerate(groups):
        delay = need(figures, f"arrive_{index}") - edge
        if (need(figures, f"final_{index}") > half) != (group[1] == 1):
            delay = -1.0
        delays[group] = delay
    return delays


def dff_windows(corner, size, low=-0.2e-9, high=0.4e-9, steps=6):
    """Setup and hold of one register size at one corner, worst of capturing 1 and 0."""
    groups = [(kind, value) for kind in ("setup", "hold") for value in (1, 0)]
    nominal = dff_captures(corner, size, {group: 1e-9 for group in groups})
    ends = dff_captures(corner, size, {group: high for group in groups})
    for group in groups:
        if not captured(ends[group], nominal[group]):
            raise SystemExit(f"register fails {group} at {high * 1e12:.0f} ps offset at {corner}")

    def evaluate(middles):
        delays = dff_captures(corner, size, middles)
        return {group: captured(delays[group], nominal[group]) for group in middles}

    windows = bisect_windows(evaluate, groups, low, high, steps)
    setup = worst([windows[("setup", 1)], windows[("setup", 0)]])
    hold = worst([windows[("hold", 1)], windows[("hold", 0)]])
    return setup, hold


def size_dff(corners):
    steps = [(tg_p, master_p, drive) for tg_p in (0.42, 0.84) for master_p in (0.84, 1.26)
             for drive in (0.42, 0.63, 0.84)]
    candidates = [dff_size(*step) for step in steps]
    results = {corner: dff_delay(corner, candidates) for corner in ("tt", "fs")}
    chosen = cheapest(candidates, results["tt"], lambda result: result["delay"] <= DFF_CLK_TO_Q)
    size = candidates[chosen]
    print("dff")
    for k, (tg_p, master_p, drive) in enumerate(steps):
        tt, fs = results["tt"][k], results["fs"][k]
        print(f"  pass pmos {tg_p:g}, master pmos {master_p:g}, q nmos {drive:g}: clock to q tt "
              f"{tt['delay'] * 1e12:.0f} ps, fs {fs['delay'] * 1e12:.0f} ps; tt energy a cycle "
              f"{tt['toggle'] * 1e15:.1f} fJ toggling, {tt['clock'] * 1e15:.1f} fJ clock only")
    reasons = {
        "clk_n": "one local clock inverter, minimum; the pin itself is the other phase",
        "clk_p": "clock inverter pmos twice nmos",
        "tg_n": "pass gate nmos minimum",
        "tg_p": "pass gate pmos, least energy meeting clock to q",
        "master_n": "master inverter nmos minimum",
        "master_p": "master inverter pmos, least energy meeting clock to q",
        "keep_n": "keepers minimum so the pass gates overwrite them",
        "keep_p": "keepers minimum so the pass gates overwrite them",
        "drive_n": f"q driver, least energy with clock to q under {DFF_CLK_TO_Q * 1e12:.0f} ps at tt",
        "drive_p": "q driver pmos twice nmos"}
    report(size, reasons)
    for corner in corners:
        setup, hold = dff_windows(corner, size)
        print(f"  {corner}: clock to q {dff_delay(corner, [size])[0]['delay'] * 1e12:.0f} ps, "
              f"setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")
        if setup > SETUP_LIMIT or hold > HOLD_LIMIT:
            raise SystemExit(f"register window too wide at {corner}")
    return size


# wordline driver

def wl_delay(corner, sizes):
    """WLEN to WL delays, WL edges and energy of each candidate driver into a row of 16 cells.

    P0 and P1 are high, the bitlines sit at VDD, and WLEN pulses once from 1 to 2.5 ns. The energy adds the
    charge that WLEN draws on its rising edge at every one of the rows, since the control block pays it in every
    access."""
    vdd = kit.CORNERS[corner]["vdd"]
    results = []
    for group in batches(list(enumerate(sizes)), 4):
        body, control = [precharge.cells("bitcell")], ["tran 2p 4n"]
        for index, size in group:
            name = f"wl_c{index}"
            body.append(subckt(name, ["P0", "P1", "WLEN", "WL", "VDD", "VSS"], wl_driver_lines(size)))
            body += source(f"en{index}", f"en{index}", pulse(vdd, 1e-9, 1.5e-9))
            body += [supplied(name), f"X{name} VDD VDD en{index} wl{index} vdd_{name} VSS {name}"]
            body += [f"X{name}c{column} VDD VDD wl{index} VDD VSS bitcell" for column in range(16)]
            body.append(f"Cwire_est_{name} wl{index} VSS {WIRE_WL * 1e15:g}f")
            control += measure_delay(f"on{index}", f"v(en{index})", f"v(wl{index})", vdd / 2, "rise", "rise")
            control += measure_delay(f"off{index}", f"v(en{index})", f"v(wl{index})", vdd / 2, "fall", "fall")
            control += measure_edge(f"up{index}", f"v(wl{index})", vdd, True)
            control += measure_edge(f"down{index}", f"v(wl{index})", vdd, False)
            control += measure_charge(f"charge{index}", name, 0.5e-9, 3.9e-9)
            control += [f"meas tran enable{index} integ i(ven{index}) from=0.5e-9 to=1.75e-9"]
            control += echo(("on", "off", "up", "down", "charge", "enable"), index)
        figures, _ = kit.run(deck("wordline driver", corner, body, control))
        for index, _ in group:
            result = {key: need(figures, f"{key}_{index}") for key in ("on", "off", "up", "down")}
            result["enable"] = -need(figures, f"enable_{index}") * vdd
            result["energy"] = need(figures, f"charge_{index}") * vdd + precharge.ROWS * result["enable"]
            results.append(result)
    return results


def size_wl_driver():
    steps = [(drive_n, ratio, nand_n, enable) for drive_n in (2.0, 3.0, 4.0) for ratio in (1.5, 2.0)
             for nand_n in (0.84, 1.0) for enable in (1.5, 2.0)]
    sizes = [wl_size(drive_n, round(drive_n * ratio, 2), nand_n, enable) for drive_n, ratio, nand_n, enable in steps]
    results = {corner: wl_delay(corner, sizes) for corner in ("tt", "fs")}

    def passes(result):
        return (result["off"] <= WL_FALL_DELAY and result["down"] <= WL_FALL_EDGE and result["on"] <= WL_RISE_DELAY
                and result["up"] <= WL_RISE_EDGE)

    chosen = cheapest(sizes, results["tt"], passes)
    size = sizes[chosen]
    print("wl_driver")
    for k, size_k in enumerate(sizes):
        r = results["tt"][k]
        print(f"  nand nmos {size_k['nand_n']:g}, wlen pmos {size_k['nand_p']:g}, driver "
              f"{size_k['drive_n']:g}/{size_k['drive_p']:g}: tt wlen to wl "
              f"rise {r['on'] * 1e12:.0f}, fall {r['off'] * 1e12:.0f} ps, edges up {r['up'] * 1e12:.0f}, "
              f"down {r['down'] * 1e12:.0f} ps, {r['energy'] * 1e12:.3f} pJ a pulse with "
              f"{r['enable'] * precharge.ROWS * 1e12:.3f} pJ of wlen over the rows")
    for corner in ("tt", "fs"):
        r = results[corner][chosen]
        print(f"  chosen at {corner}: wlen to wl rise {r['on'] * 1e12:.0f} ps, fall {r['off'] * 1e12:.0f} ps, "
              f"edges up {r['up'] * 1e12:.0f} ps, down {r['down'] * 1e12:.0f} ps, {r['energy'] * 1e12:.3f} pJ")
    reasons = {
        "nand_n": "nand3 stack, least energy meeting the wordline targets at tt, wlen nearest the output",
        "nand_p": "wlen pmos, it alone raises wlb when the wordline ends; least energy with wlen's own charge",
        "select_p": "p0 and p1 pmos minimum, they only switch while wlen is low",
        "drive_n": f"wordline nmos, least energy with the fall under {WL_FALL_DELAY * 1e12:.0f} ps and "
                   f"{WL_FALL_EDGE * 1e12:.0f} ps edges into 16 cells at tt",
        "drive_p": f"wordline pmos, rising edge under {WL_RISE_EDGE * 1e12:.0f} ps at tt"}
    report(size, reasons)
    return size


# predecoder and column select

def wl_inputs(net, name, wl):
    """The p0 or p1 inputs of four wordline drivers, lumped into one device of each kind."""
    return [fet(f"{name}N", "VSS", net, "VSS", "n", 4 * wl["nand_n"]),
            fet(f"{name}P", "VDD", net, "VDD", "p", 4 * wl["select_p"])]


def predecode_delay(corner, sizes, register, wl):
    """Clock to P of each candidate predecoder behind a register, into four nand3 inputs and the line wire,
    with the predecoder's energy per cycle while A2 toggles every cycle."""
    vdd = kit.CORNERS[corner]["vdd"]
    ports = ["A2", "A3", "A4", "A5"] + [f"P{g}_{k}" for g in (0, 1) for k in range(4)] + ["VDD", "VSS"]
    body = [subckt("reg", ["D", "CLK", "Q", "QB", "VDD", "VSS"], dff_lines(register))]
    body += source("clk", "clk", pulses(vdd, REGISTER_CLOCK), 20)
    body += source("d", "d", pulse(vdd, 1.5e-9, 2e-9))
    control = ["tran 2p 8n"]
    for index, size in enumerate(sizes):
        name = f"pre_c{index}"
        lines = predecoder_lines(size) + [f"Cwire_est_p{g}{k} P{g}_{k} VSS {WIRE_P * 1e15:g}f"
                                          for g in (0, 1) for k in range(4)]
        body.append(subckt(name, ports, lines))
        body += [f"Xreg{index} d clk a{index} ab{index} VDD VSS reg"]
        outputs = " ".join(f"p{index}_{g}{k}" for g in (0, 1) for k in range(4))
        body += [supplied(name), f"X{name} a{index} VSS VSS VSS {outputs} vdd_{name} VSS {name}"]
        for g in (0, 1):
            for k in range(4):
                body += wl_inputs(f"p{index}_{g}{k}", f"L{index}{g}{k}", wl)
        # A2 rising selects P0_1 and drops P0_0, and falling the reverse
        control += measure_delay(f"up{index}", "v(clk)", f"v(p{index}_01)", vdd / 2, "rise", "rise", 2e-9)
        control += measure_delay(f"dn{index}", "v(clk)", f"v(p{index}_00)", vdd / 2, "rise", "fall", 2e-9)
        control += measure_delay(f"upb{index}", "v(clk)", f"v(p{index}_00)", vdd / 2, "rise", "rise", 4e-9)
        control += measure_delay(f"dnb{index}", "v(clk)", f"v(p{index}_01)", vdd / 2, "rise", "fall", 4e-9)
        control += measure_charge(f"charge{index}", name, 2e-9, 6e-9)
        control += echo(("up", "dn", "upb", "dnb", "charge"), index)
    figures, _ = kit.run(deck("row predecoder", corner, body, control))
    results = []
    for k in range(len(sizes)):
        delays = [need(figures, f"{key}_{k}") for key in ("up", "dn", "upb", "dnb")]
        results.append({"delay": worst(delays), "fall": max(delays[1], delays[3]),
                        "energy": need(figures, f"charge_{k}") * vdd / 2})
    return results


def size_predecoder(register, wl):
    steps = [(nand_n, nand_p, drive_n, drive_p) for nand_n in (0.42, 0.84) for nand_p in (0.84, 1.26)
             for drive_n, drive_p in ((0.84, 1.26), (0.84, 1.68), (1.26, 1.68), (1.26, 2.52))]
    sizes = [predecoder_size(*step) for step in steps]
    results = {corner: predecode_delay(corner, sizes, register, wl) for corner in ("tt", "fs")}
    chosen = cheapest(sizes, results["tt"], lambda result: result["delay"] <= CLOCK_TO_P)
    size = sizes[chosen]
    print("row_predecoder")
    for k, size_k in enumerate(sizes):
        tt, fs = results["tt"][k], results["fs"][k]
        print(f"  nand {size_k['nand_n']:g}/{size_k['nand_p']:g}, driver {size_k['drive_n']:g}/{size_k['drive_p']:g}: "
              f"clock to p tt {tt['delay'] * 1e12:.0f} ps, fs {fs['delay'] * 1e12:.0f} ps, "
              f"{tt['energy'] * 1e15:.1f} fJ a cycle at tt")
    reasons = {
        "inv_n": "complement inverters minimum, two nand inputs each",
        "inv_p": "pmos twice nmos",
        "nand_n": "nand2 stack, least energy meeting clock to p",
        "nand_p": "nand2 pmos, sets the falling p line that must clear before wlen",
        "drive_n": f"line driver, least energy with clock to p under {CLOCK_TO_P * 1e12:.0f} ps at tt into four "
                   "nand3 inputs and wire",
        "drive_p": "line driver pmos"}
    report(size, reasons)
    return size


def mux_gates():
    """Write and read gate widths on one select line, read from the column mux netlist."""
    sizes = netlist_sizes((ROOT / "netlist" / "col_mux.sp").read_text())
    if "XW0" not in sizes or "XR0" not in sizes:
        raise ValueError("col_mux.sp has no XW0 or XR0")
    return sizes["XW0"][0], sizes["XR0"][0]


def select_delay(corner, sizes, register):
    """Clock to SEL and SELB of each candidate behind a register, into the gates of four column muxes and wire.

    A0 toggles every cycle. One copy reads (WE low), where only SELB moves, and one writes (WE high).
    Returns the worst delay of both copies and the energy per cycle of each."""
    vdd = kit.CORNERS[corner]["vdd"]
    write_gate, read_gate = mux_gates()
    ports = ["A0", "A1", "WE"] + [f"SEL{k}" for k in range(4)] + [f"SELB{k}" for k in range(4)] + ["VDD", "VSS"]
    body = [subckt("reg", ["D", "CLK", "Q", "QB", "VDD", "VSS"], dff_lines(register))]
    body += source("clk", "clk", pulses(vdd, REGISTER_CLOCK), 20)
    body += source("d", "d", pulse(vdd, 1.5e-9, 2e-9))
    control = ["tran 2p 8n"]
    pairs = [("sup", "s{}_1", 2e-9, "rise"), ("sdn", "s{}_0", 2e-9, "fall"),
             ("bup", "sb{}_0", 2e-9, "rise"), ("bdn", "sb{}_1", 2e-9, "fall"),
             ("supb", "s{}_0", 4e-9, "rise"), ("sdnb", "s{}_1", 4e-9, "fall"),
             ("bupb", "sb{}_1", 4e-9, "rise"), ("bdnb", "sb{}_0", 4e-9, "fall")]
    for index, size in enumerate(sizes):
        lines = col_select_lines(size)
        lines += [f"Cwire_est_sel{k} SEL{k} VSS {WIRE_SEL * 1e15:g}f" for k in range(4)]
        lines += [f"Cwire_est_selb{k} SELB{k} VSS {WIRE_SEL * 1e15:g}f" for k in range(4)]
        body.append(subckt(f"sel_c{index}", ports, lines))
        body += [f"Xreg{index} d clk a{index} ab{index} VDD VSS reg"]
        for mode, enable in (("r", "VSS"), ("w", "VDD")):
            name, tag = f"sel_{mode}{index}", f"{mode}{index}"
            sel = " ".join(f"s{tag}_{k}" for k in range(4))
            selb = " ".join(f"sb{tag}_{k}" for k in range(4))
            body += [supplied(name), f"X{name} a{index} VSS {enable} {sel} {selb} vdd_{name} VSS sel_c{index}"]
            # eight gates a line, lumped into one device of eight times the width to keep the deck small
            for k in range(4):
                body += [fet(f"W{tag}{k}", "VSS", f"s{tag}_{k}", "VSS", "n", 8 * write_gate),
                         fet(f"R{tag}{k}", "VDD", f"sb{tag}_{k}", "VDD", "p", 8 * read_gate)]
            for key, node, start, target_edge in pairs:
                if mode == "r" and key.startswith("s"):
                    continue
                control += measure_delay(f"{key}{tag}", "v(clk)", f"v({node.format(tag)})", vdd / 2, "rise",
                                         target_edge, start)
                control.append(f'echo "{key}_{tag} = $&{key}{tag}"')
            control += measure_charge(f"charge{tag}", name, 2e-9, 6e-9)
            control.append(f'echo "charge_{tag} = $&charge{tag}"')
    figures, _ = kit.run(deck("column select", corner, body, control))
    results = []
    for k in range(len(sizes)):
        delays = [need(figures, f"{key}_w{k}") for key, _, _, _ in pairs]
        delays += [need(figures, f"{key}_r{k}") for key, _, _, _ in pairs if key.startswith("b")]
        read, write = (need(figures, f"charge_{mode}{k}") * vdd / 2 for mode in ("r", "w"))
        sel = worst(need(figures, f"{key}_w{k}") for key, _, _, _ in pairs if key.startswith("s"))
        selb = worst(need(figures, f"{key}_{mode}{k}") for key, _, _, _ in pairs if key.startswith("b")
                     for mode in ("r", "w"))
        results.append({"delay": worst(delays), "sel": sel, "selb": selb, "read": read, "write": write,
                        "energy": read + write})
    return results


def size_col_select(register):
    steps = [(inv_n, 0.84, selb_p, gate_n, sel_n) for inv_n in (0.42, 0.84) for selb_p in (1.26, 1.68)
             for gate_n in (0.42, 0.84) for sel_n in (0.84, 1.26)]
    sizes = [col_select_size(*step) for step in steps]
    results = {corner: select_delay(corner, sizes, register) for corner in ("tt", "fs")}
    write_gate, read_gate = mux_gates()
    print("col_select")
    for k, size_k in enumerate(sizes):
        tt, fs = results["tt"][k], results["fs"][k]
        print(f"  inverters {size_k['inv_n']:g}, selb nand {size_k['selb_n']:g}/{size_k['selb_p']:g}, we gate "
              f"{size_k['gate_n']:g}, sel nmos {size_k['sel_n']:g}: clock to sel "
              f"tt {tt['sel'] * 1e12:.0f} ps, fs {fs['sel'] * 1e12:.0f} ps, to selb tt {tt['selb'] * 1e12:.0f} ps, "
              f"fs {fs['selb'] * 1e12:.0f} ps; tt energy a cycle "
              f"{tt['read'] * 1e15:.1f} fJ reading, {tt['write'] * 1e15:.1f} fJ writing")
    chosen = cheapest(sizes, results["tt"],
                      lambda result: result["selb"] <= CLOCK_TO_SELB and result["sel"] <= CLOCK_TO_SEL)
    size = sizes[chosen]
    reasons = {
        "inv_n": "complement inverters, each drives two selb and two we gate inputs",
        "inv_p": "pmos twice nmos",
        "selb_n": "selb nand2 stack, drives the read gates low to select",
        "selb_p": f"selb nand2 pmos into eight {read_gate:g} um read gates and wire, least energy with selb under "
                  f"{CLOCK_TO_SELB * 1e12:.0f} ps from the clock at tt",
        "gate_n": "we gate nand3 stack",
        "gate_p": "we gate nand3 pmos minimum",
        "sel_n": f"sel inverter into eight {write_gate:g} um write gates and wire, sel under "
                 f"{CLOCK_TO_SEL * 1e12:.0f} ps from the clock at tt, ahead of wren",
        "sel_p": "sel inverter pmos twice nmos"}
    report(size, reasons)
    return size


# output latch

def latch_delay(corner, sizes):
    """QLAT to Q delay, Q edges and energy of each candidate latch, Q set then reset, into 20 fF and an inverter."""
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    body, control = [], ["tran 5p 8n"]
    rails = [(0, 0), (0.5e-9, 0), (0.6e-9, half), (0.9e-9, half), (1.0e-9, vdd), (2.0e-9, vdd), (2.1e-9, half),
             (4.9e-9, half), (5.0e-9, 0), (6.0e-9, 0), (6.1e-9, half)]
    for index, size in enumerate(sizes):
        name = f"latch_c{index}"
        body.append(subckt(name, ["OUTP", "OUTN", "QLAT", "Q", "VDD", "VSS"], out_latch_lines(size)))
        body += source(f"p{index}", f"op{index}", rails, 1000)
        body += source(f"n{index}", f"on{index}", [(t, vdd - v) for t, v in rails], 1000)
        body += source(f"g{index}", f"g{index}", pulses(vdd, [(0.3e-9, 0.2e-9), (1.3e-9, 0.2e-9), (5.3e-9, 0.2e-9)]))
        body += [supplied(name), f"X{name} op{index} on{index} g{index} q{index} vdd_{name} VSS {name}",
                 f"Cq{index} q{index} VSS 20f"]
        body += inverter(f"MQ{index}", f"q{index}", f"qy{index}", MIN_N, 2 * MIN_N)
        control += measure_delay(f"set{index}", f"v(g{index})", f"v(q{index})", half, "rise", "rise", 1e-9)
        control += measure_delay(f"rst{index}", f"v(g{index})", f"v(q{index})", half, "rise", "fall", 4e-9)
        control += measure_edge(f"up{index}", f"v(q{index})", vdd, True, 1e-9)
        control += measure_edge(f"dn{index}", f"v(q{index})", vdd, False, 4e-9)
        control += measure_charge(f"charge{index}", name, 1e-9, 7e-9)
        control += echo(("set", "rst", "up", "dn", "charge"), index)
    figures, _ = kit.run(deck("output latch", corner, body, control))
    results = figures_of(figures, ("set", "rst", "up", "dn", "charge"), len(sizes))
    for result in results:
        # one set and one reset, so half of it is a read that toggles Q
        result["energy"] = result.pop("charge") * vdd / 2
        result["delay"] = max(result["set"], result["rst"])
        result["edge"] = max(result["up"], result["dn"])
    return results


def size_out_latch():
    steps = [(gate_n, hold_n, drive_n) for gate_n in (0.42, 0.84) for hold_n in (0.42, 0.84)
             for drive_n in (0.42, 0.63, 0.84)]
    sizes = [out_latch_size(*step) for step in steps]
    results = {corner: latch_delay(corner, sizes) for corner in ("tt", "fs")}
    print("out_latch")
    for k, size_k in enumerate(sizes):
        r = results["tt"][k]
        print(f"  gate {size_k['gate_n']:g}, hold {size_k['hold_n']:g}, q nmos {size_k['drive_n']:g}: tt qlat to q "
              f"{r['delay'] * 1e12:.0f} ps, edges {r['edge'] * 1e12:.0f} ps, "
              f"{r['energy'] * 1e15:.1f} fJ a toggling read")
    chosen = cheapest(sizes, results["tt"],
                      lambda result: result["delay"] <= LATCH_DELAY and result["edge"] <= LATCH_EDGE)
    size = sizes[chosen]
    for corner in ("tt", "fs"):
        r = results[corner][chosen]
        print(f"  chosen at {corner}: qlat to q set {r['set'] * 1e12:.0f} ps, reset {r['rst'] * 1e12:.0f} ps, "
              f"edges up {r['up'] * 1e12:.0f} ps, down {r['dn'] * 1e12:.0f} ps")
    reasons = {
        "gate_n": "set and reset nand stacks, qlat at the bottom, least energy meeting the targets",
        "gate_p": "set and reset pmos minimum, they only restore the high level",
        "hold_n": "cross-coupled nand stacks",
        "hold_p": "cross-coupled nand pmos matching the stack",
        "drive_n": f"q driver, least energy with qlat to q under {LATCH_DELAY * 1e12:.0f} ps and edges under "
                   f"{LATCH_EDGE * 1e12:.0f} ps at tt into 20 fF and an inverter",
        "drive_p": "q driver pmos twice nmos"}
    report(size, reasons)
    return size


# write driver

def write_flip(corner, sizes):
    """A write of 0 over a stored 1 through the mux's write pass, one copy for each candidate driver.

    WREN and the wordline rise together at 0.5 ns. Returns, for each candidate, the time from WREN at 50
    percent until the bitline and data line are below 10 percent of VDD, the time until the cell flips, and
    the lowest high side as a fraction of VDD."""
    vdd = kit.CORNERS[corner]["vdd"]
    start, width = 0.5e-9, WRITE_PULSE
    body = [precharge.cells("bitcell", "precharge", "col_mux", "sense_amp")]
    body += ["Vd D 0 0", f"Vsel SEL0 0 {vdd:g}", "Vselb SELB0 0 0", "Vsae SAE 0 0", f"Vsaeb SAEB 0 {vdd:g}"]
    wave = [(0, 0), (start - 50e-12, 0), (start + 50e-12, vdd), (start + width - 50e-12, vdd),
            (start + width + 50e-12, 0)]
    control = [f"tran 5p {start + width + 0.1e-9:.4g}"]
    for index, size in enumerate(sizes):
        tag = f"w{index}_"
        driver = f"write_driver_{index}"
        body.append(subckt(driver, ["D", "WREN", "DL", "DLB", "VDD", "VSS"], write_driver_lines(size)))
        body += precharge.source(f"{tag}wl", f"{tag}wl", wave) + precharge.source(f"{tag}wren", f"{tag}wren", wave)
        body += precharge.source(f"{tag}preb", f"{tag}preb", precharge.edge(vdd, 0.25e-9, True))
        body += precharge.column(tag, f"{tag}bl", f"{tag}blb", {0: f"{tag}wl"}, stored={0: 1}, vdd=vdd)
        body += precharge.read_path(tag, f"{tag}bl", f"{tag}blb", driver=driver)
        level = 0.1 * vdd
        control += [f"meas tran on{index} when v({tag}wren)={vdd / 2:.4g} rise=1",
                    f"meas tran bl{index} when v({tag}bl)={level:.4g} fall=1",
                    f"meas tran dl{index} when v({tag}dl)={level:.4g} fall=1",
                    f"let cell{index} = v(x{tag}c0.q) - v(x{tag}c0.qb)",
                    f"meas tran flip{index} when cell{index}=0 fall=1",
                    f"meas tran blb{index} min v({tag}blb) from={start:.4g} to={start + width:.4g}",
                    f"meas tran dlb{index} min v({tag}dlb) from={start:.4g} to={start + width:.4g}"]
        control += [f'echo "{key}{index} = $&{key}{index}"' for key in ("on", "bl", "dl", "flip", "blb", "dlb")]
    figures, _ = kit.run(precharge.deck("write through the column", corner, body, control))
    results = []
    for index in range(len(sizes)):
        on = need(figures, f"on{index}")
        pulls = [figures.get(f"{key}{index}") for key in ("bl", "dl")]
        pull = max(pulls) - on if all(value is not None for value in pulls) else math.inf
        flip = figures.get(f"flip{index}")
        flip = flip - on if flip is not None and flip > on else math.inf
        high = min(need(figures, f"blb{index}"), need(figures, f"dlb{index}")) / vdd
        results.append({"pull": pull, "flip": flip, "high": high})
    return results


def size_write_driver():
    steps = [(stack, hold) for stack in (1.0, 1.5, 2.0, 3.0) for hold in (0.5, 1.0)]
    sizes = [write_driver_size(*step) for step in steps]
    results = write_flip("fs", sizes)

    def passes(result):
        return result["pull"] <= WRITE_TIME and result["high"] >= WRITE_HOLD_LEVEL

    print("write_driver")
    for k, size_k in enumerate(sizes):
        r = results[k]
        print(f"  stack {size_k['stack']:g}, hold {size_k['hold']:g}: fs pull {r['pull'] * 1e12:.0f} ps, "
              f"cell flips {r['flip'] * 1e12:.0f} ps after wren, high side {r['high'] * 100:.1f} percent")
    order = sorted(range(len(sizes)), key=lambda k: (sizes[k]["stack"], sizes[k]["hold"], k))
    size = sizes[pick_first(order, lambda k: passes(results[k]))]
    reasons = {
        "stack": f"least gate on wren and d with bl and dl under 10 percent in {WRITE_TIME * 1e12:.0f} ps at fs",
        "hold": f"cross-coupled hold, least width keeping the high side above {WRITE_HOLD_LEVEL * 100:.0f} percent "
                f"of vdd at fs"}
    report(size, reasons)
    return size


# decode against the wordline enable

def decode_margin(corner):
    """Clock to WLEN against clock to the falling P lines of the previous row, with the control block.

    Two reads, the second moving from row 0 to row 5, so that P0_0 and P1_0 fall while WLEN rises.
    Returns (clock to WLEN, clock to the later of the two falling lines, highest level of an old row)."""
    vdd = kit.CORNERS[corner]["vdd"]
    cells = "".join((ROOT / "netlist" / f"{cell}.sp").read_text()
                    for cell in ("control", "wl_driver", "dff", "row_predecoder"))
    body = [cells]
    body += source("clk", "clk", pulses(vdd, [(1e-9, 2.5e-9), (6e-9, 2.5e-9)]), 50)
    body += source("a2", "a2", step(vdd, 3.5e-9, True)) + source("a4", "a4", step(vdd, 3.5e-9, True))
    # TAP stands in for the delay chain and ends each access, so the control's own latch closes
    body += [f"Vce ce VSS {vdd}", "Vwer wer VSS 0", "Vtap7 tap7 VSS 0",
             f"Vtap tap VSS pwl(0 0 2.5n 0 2.6n {vdd} 3.2n {vdd} 3.3n 0 7.5n 0 7.6n {vdd} 8.2n {vdd} 8.3n 0)",
             "XCTL clk ce wer tap tap7 WLR PREB WLEN WREN SAE SAEB QLAT ACT VDD VSS control",
             "XWLR VDD VDD WLEN WLR VDD VSS wl_driver", "Cwire_est_wlr WLR VSS 100f",
             "XR2 a2 clk q2 q2b VDD VSS dff", "XR3 VSS clk q3 q3b VDD VSS dff", "XR4 a4 clk q4 q4b VDD VSS dff",
             "XR5 VSS clk q5 q5b VDD VSS dff",
             "XPRE q2 q3 q4 q5 p00 p01 p02 p03 p10 p11 p12 p13 VDD VSS row_predecoder"]
    for row in range(16):
        body += [f"XW{row} p0{row % 4} p1{row // 4} WLEN wl{row} VDD VSS wl_driver",
                 f"Crow{row} wl{row} VSS {ROW_LOAD * 1e15:g}f"]
    control = ["tran 2p 10n"]
    control += measure_delay("wlen", "v(clk)", "v(wlen)", vdd / 2, "rise", "rise", 5.5e-9)
    control += measure_delay("p0", "v(clk)", "v(p00)", vdd / 2, "rise", "fall", 5.5e-9)
    control += measure_delay("p1", "v(clk)", "v(p10)", vdd / 2, "rise", "fall", 5.5e-9)
    control += [f"meas tran old{row} max v(wl{row}) from=6n to=9n" for row in (0, 1, 4)]
    control += [f'echo "{key} = $&{key}"' for key in ("wlen", "p0", "p1", "old0", "old1", "old4")]
    figures, _ = kit.run(deck("decode against wlen", corner, body, control))
    lines = worst([need(figures, "p0"), need(figures, "p1")])
    old = worst([need(figures, f"old{row}") for row in (0, 1, 4)])
    return need(figures, "wlen"), lines, old


# functional bench

BENCH_FIGURES = ("clk_to_q_ps", "wl_delay_ps", "wl_on_ps", "wl_off_ps", "wl_rise_ps", "wl_fall_ps", "sel_delay_ps",
                 "q_delay_ps", "q_edge_ps", "errors")


def run_bench(corner):
    text = (ROOT / "bench" / "periphery.sp").read_text()
    title, rest = text.split("\n", 1)
    cells = "".join((ROOT / "netlist" / f"{cell}.sp").read_text()
                    for cell in ("bitcell", "dff", "row_predecoder", "wl_driver", "col_select", "out_latch"))
    figures, _ = kit.run(title + "\n" + kit.header(corner) + cells + rest)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), help="run the functional bench at this corner")
    parser.add_argument("--step", choices=sorted(STEPS), help="run one sizing step, the others taken from PICKS")
    args = parser.parse_args()
    if args.corner:
        figures = run_bench(args.corner)
        for name in BENCH_FIGURES:
            print(f"{name} = {need(figures, name):g}")
        enable, lines, old = decode_margin(args.corner)
        print(f"clk_to_wlen_ps = {enable * 1e12:g}")
        print(f"clk_to_p_fall_ps = {lines * 1e12:g}")
        print(f"decode_margin_ps = {(enable - lines) * 1e12:g}")
        print(f"old_row_peak_mv = {old * 1e3:g}")
        return
    if args.step:
        STEPS[args.step]()
        return
    picks = {"dff": size_dff(sorted(kit.CORNERS))}
    picks["wl_driver"] = size_wl_driver()
    picks["row_predecoder"] = size_predecoder(picks["dff"], picks["wl_driver"])
    picks["col_select"] = size_col_select(picks["dff"])
    picks["out_latch"] = size_out_latch()
    picks["write_driver"] = size_write_driver()
    for cell, size in picks.items():
        if size != PICKS[cell]:
            raise SystemExit(f"{cell}: the sweep picks {size}, but the netlist holds {PICKS[cell]}")


STEPS = {
    "dff": lambda: size_dff(sorted(kit.CORNERS)),
    "wl_driver": size_wl_driver,
    "row_predecoder": lambda: size_predecoder(PICKS["dff"], PICKS["wl_driver"]),
    "col_select": lambda: size_col_select(PICKS["dff"]),
    "out_latch": size_out_latch,
    "write_driver": size_write_driver,
}


if __name__ == "__main__":
    main()
