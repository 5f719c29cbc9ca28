#!/usr/bin/env python3
"""Sizing sweeps for the registers, decoders, wordline drivers, column select and output latches."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# targets at tt
DFF_CLK_TO_Q = 155e-12
SETUP_LIMIT = 0.3e-9
HOLD_LIMIT = 0.2e-9
PREDECODE_DELAY = 190e-12
WL_DELAY = 200e-12
WL_EDGE = 100e-12
SELECT_DELAY = 230e-12
LATCH_EDGE = 130e-12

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
    """First input nearest the output, last at the bottom of the stack."""
    lines = [fet(f"{name}P{k}", y, a, "VDD", "p", wp) for k, a in enumerate(inputs)]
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
    lines = []
    lines += inverter("M1", "CLK", "clkn", size["clk_n"], size["clk_p"])
    lines += inverter("M2", "clkn", "clkp", size["clk_n"], size["clk_p"])
    lines += transmission("M3", "D", "m1", "clkn", "clkp", size["tg_n"], size["tg_p"])
    lines += inverter("M4", "m1", "m2", size["master_n"], size["master_p"])
    lines += tristate("M5", "m2", "m1", "clkp", "clkn", size["keep_n"], size["keep_p"])
    lines += transmission("M6", "m2", "s1", "clkp", "clkn", size["tg_n"], size["tg_p"])
    lines += inverter("M7", "s1", "Q", size["drive_n"], size["drive_p"])
    lines += tristate("M8", "Q", "s1", "clkn", "clkp", size["keep_n"], size["keep_p"])
    lines += inverter("M9", "Q", "QB", size["out_n"], size["out_p"])
    return lines


def wl_driver_lines(size):
    lines = nand("M1", ["WLEN", "P1", "P0"], "wlb", size["nand_n"], size["nand_p"])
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
    lines = []
    for bit in (0, 1):
        lines += inverter(f"MI{bit}", f"A{bit}", f"A{bit}B", size["inv_n"], size["inv_p"])
    for k in range(4):
        a = "A0" if k & 1 else "A0B"
        b = "A1" if k & 2 else "A1B"
        lines += nand(f"MG{k}", [a, b], f"sel{k}n", size["nand_n"], size["nand_p"])
        lines += inverter(f"MS{k}", f"sel{k}n", f"SEL{k}", size["sel_n"], size["sel_p"])
        lines += inverter(f"MB{k}", f"SEL{k}", f"SELB{k}", size["selb_n"], size["selb_p"])
    return lines


def out_latch_lines(size):
    lines = nand("M1", ["OUTP", "QLAT"], "setb", size["gate_n"], size["gate_p"])
    lines += nand("M3", ["OUTN", "QLAT"], "resetb", size["gate_n"], size["gate_p"])
    lines += nand("M5", ["setb", "qbi"], "qi", size["hold_n"], size["hold_p"])
    lines += nand("M7", ["resetb", "qi"], "qbi", size["hold_n"], size["hold_p"])
    lines += inverter("M9", "qbi", "Q", size["drive_n"], size["drive_p"])
    return lines


# size sets

def scaled(base, factor):
    return round(base * factor / 0.01) * 0.01


def dff_size(core, drive):
    return {"clk_n": scaled(0.42, core), "clk_p": scaled(0.84, core), "tg_n": 0.84, "tg_p": 0.84,
            "master_n": scaled(0.42, core), "master_p": scaled(0.84, core), "keep_n": 0.42, "keep_p": 0.42,
            "drive_n": scaled(0.42, drive), "drive_p": scaled(0.84, drive), "out_n": 0.42, "out_p": 0.84}


def wl_size(drive_n, ratio, nand_n):
    return {"nand_n": nand_n, "nand_p": scaled(nand_n, 1.5), "drive_n": drive_n, "drive_p": scaled(drive_n, ratio)}


def predecoder_size(front, drive):
    return {"inv_n": scaled(0.42, front), "inv_p": scaled(0.84, front), "nand_n": scaled(0.84, front),
            "nand_p": scaled(0.84, front), "drive_n": scaled(0.42, drive), "drive_p": scaled(0.84, drive)}


def col_select_size(front, drive):
    return {"inv_n": scaled(0.42, front), "inv_p": scaled(0.84, front), "nand_n": scaled(0.84, front),
            "nand_p": scaled(0.84, front), "sel_n": scaled(0.42, drive), "sel_p": scaled(0.84, drive),
            "selb_n": scaled(0.42, 1.5 * drive), "selb_p": scaled(0.84, 1.5 * drive)}


def out_latch_size(factor):
    return {"gate_n": 0.84, "gate_p": 0.42, "hold_n": 0.84, "hold_p": 0.84, "drive_n": scaled(0.42, factor),
            "drive_p": scaled(0.84, factor)}


# loads and decks

def wl_load(net, name):
    lines = [fet(f"{name}A{k}", "VSS", net, "VSS", "n", 0.42, 1.0) for k in range(32)]
    lines.append(f"Cwire_est_{name} {net} VSS {WIRE_WL * 1e15:g}f")
    return lines


def gate_load(net, name, count=3):
    lines = []
    for k in range(count):
        lines += inverter(f"{name}L{k}", net, f"{name}_y{k}", 0.42, 0.84)
    return lines


def source(name, node, values, resistance=100):
    points = " ".join(f"{time:.4g} {value:.4g}" for time, value in values)
    return [f"V{name} {name}_src VSS pwl({points})", f"R{name} {name}_src {node} {resistance}"]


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


# register

def dff_delay(corner, sizes):
    """Clock to Q of each candidate register, Q rising and falling, into a predecoder-like load."""
    vdd = kit.CORNERS[corner]["vdd"]
    body, control = [], ["tran 5p 6n"]
    for index, size in enumerate(sizes):
        name = f"dff_c{index}"
        body.append(subckt(name, ["D", "CLK", "Q", "QB", "VDD", "VSS"], dff_lines(size)))
        body += source(f"clk{index}", f"clk{index}", pulses(vdd, [(0.5e-9, 1e-9), (2.5e-9, 1e-9), (4.5e-9, 1e-9)]))
        body += source(f"d{index}", f"d{index}", pulse(vdd, 1.5e-9, 2e-9))
        body += [f"X{name} d{index} clk{index} q{index} qb{index} VDD VSS {name}"]
        body += gate_load(f"q{index}", f"ld{index}")
        body += [f"Cwire_est_q{index} q{index} VSS 5f"]
        control += measure_delay(f"rise{index}", f"v(clk{index})", f"v(q{index})", vdd / 2, "rise", "rise", 2e-9)
        control += measure_delay(f"fall{index}", f"v(clk{index})", f"v(q{index})", vdd / 2, "rise", "fall", 4e-9)
        control += [f'echo "dff_rise_{index} = $&rise{index}"', f'echo "dff_fall_{index} = $&fall{index}"']
    figures, _ = kit.run(deck("register clock to q", corner, body, control))
    return [(need(figures, f"dff_rise_{k}"), need(figures, f"dff_fall_{k}")) for k in range(len(sizes))]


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
    steps = [(core, drive) for core in (1, 2, 3) for drive in (1, 2, 3)]
    steps.sort(key=lambda pair: (3 * pair[0] + pair[1], pair[0]))
    candidates = [dff_size(core, drive) for core, drive in steps]
    delays = {corner: dff_delay(corner, candidates) for corner in ("tt", "fs")}
    chosen = pick_first(range(len(steps)), lambda k: worst(delays["tt"][k]) <= DFF_CLK_TO_Q)
    size = candidates[chosen]
    print("dff")
    for k, (core, drive) in enumerate(steps):
        print(f"  clock and master x{core}, q driver x{drive}: clock to q tt {worst(delays['tt'][k]) * 1e12:.0f} ps, "
              f"fs {worst(delays['fs'][k]) * 1e12:.0f} ps")
    reasons = {
        "clk_n": "local clock inverters, smallest step of the sweep meeting clock to q",
        "clk_p": "local clock inverters, pmos twice nmos",
        "tg_n": "pass gates twice minimum, to charge the next inverter quickly",
        "tg_p": "pass gates equal to the nmos",
        "master_n": "master inverter drives the slave pass gate and the q driver, sized with the clock inverters",
        "master_p": "master inverter pmos twice nmos",
        "keep_n": "keepers minimum so the pass gates overwrite them",
        "keep_p": "keepers minimum so the pass gates overwrite them",
        "drive_n": f"q driver, smallest step with clock to q under {DFF_CLK_TO_Q * 1e12:.0f} ps at tt",
        "drive_p": "q driver pmos twice nmos", "out_n": "qb inverter minimum", "out_p": "qb inverter pmos twice nmos"}
    report(size, reasons)
    for corner in corners:
        setup, hold = dff_windows(corner, size)
        print(f"  {corner}: clock to q {worst(dff_delay(corner, [size])[0]) * 1e12:.0f} ps, "
              f"setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")
        if setup > SETUP_LIMIT or hold > HOLD_LIMIT:
            raise SystemExit(f"register window too wide at {corner}")
    return size


# wordline driver

def wl_delay(corner, sizes):
    """WLEN to WL delay and WL edges for each candidate driver, with P0 and P1 already high."""
    vdd = kit.CORNERS[corner]["vdd"]
    body, control = [], ["tran 5p 4n"]
    for index, size in enumerate(sizes):
        name = f"wl_c{index}"
        body.append(subckt(name, ["P0", "P1", "WLEN", "WL", "VDD", "VSS"], wl_driver_lines(size)))
        body += source(f"en{index}", f"en{index}", pulse(vdd, 1e-9, 1.5e-9))
        body += [f"X{name} VDD VDD en{index} wl{index} VDD VSS {name}"]
        body += wl_load(f"wl{index}", f"row{index}")
        control += measure_delay(f"on{index}", f"v(en{index})", f"v(wl{index})", vdd / 2, "rise", "rise")
        control += measure_delay(f"off{index}", f"v(en{index})", f"v(wl{index})", vdd / 2, "fall", "fall")
        control += measure_edge(f"up{index}", f"v(wl{index})", vdd, True)
        control += measure_edge(f"down{index}", f"v(wl{index})", vdd, False)
        for key in ("on", "off", "up", "down"):
            control.append(f'echo "wl_{key}_{index} = $&{key}{index}"')
    figures, _ = kit.run(deck("wordline driver", corner, body, control))
    return [{key: need(figures, f"wl_{key}_{k}") for key in ("on", "off", "up", "down")} for k in range(len(sizes))]


def size_wl_driver():
    steps = [(d, r, n) for d in (4.0, 5.0) for r in (3.5, 4.5) for n in (3.5, 5.0)]
    steps.sort(key=lambda step: step[0] * (1 + step[1]) + 3 * step[2] * 2.5)
    sizes = [wl_size(*step) for step in steps]
    results = {corner: wl_delay(corner, sizes) for corner in ("tt", "fs")}

    def passes(k):
        tt = results["tt"][k]
        return worst([tt["on"], tt["off"]]) <= WL_DELAY and worst([tt["up"], tt["down"]]) <= WL_EDGE

    chosen = pick_first(range(len(sizes)), passes)
    size = sizes[chosen]
    print("wl_driver")
    for corner in ("tt", "fs"):
        r = results[corner][chosen]
        print(f"  {corner}: wlen to wl {worst([r['on'], r['off']]) * 1e12:.0f} ps "
              f"(rise {r['on'] * 1e12:.0f}, fall {r['off'] * 1e12:.0f}), "
              f"edges up {r['up'] * 1e12:.0f} ps, down {r['down'] * 1e12:.0f} ps")
    reasons = {
        "nand_n": "nand3 stack, smallest of the sweep meeting delay and edges at tt, wlen nearest the output",
        "nand_p": "nand3 pmos 1.5 times the stack so wlen falling turns the wordline off quickly",
        "drive_n": f"wordline inverter, smallest meeting {WL_DELAY * 1e12:.0f} ps and "
                   f"{WL_EDGE * 1e12:.0f} ps edges into 32 access gates and wire at tt",
        "drive_p": "wordline inverter pmos skewed up because the rising edge is the slow one"}
    report(size, reasons)
    return size


# predecoder and column select

def predecode_delay(corner, sizes, load_size):
    """A to P delay of each candidate predecoder into four NAND3 inputs and the line wire."""
    vdd = kit.CORNERS[corner]["vdd"]
    body, control = [], ["tran 5p 4n"]
    ports = ["A2", "A3", "A4", "A5"] + [f"P{g}_{k}" for g in (0, 1) for k in range(4)] + ["VDD", "VSS"]
    for index, size in enumerate(sizes):
        name = f"pre_c{index}"
        lines = predecoder_lines(size) + [f"Cwire_est_p{g}{k} P{g}_{k} VSS {WIRE_P * 1e15:g}f"
                                          for g in (0, 1) for k in range(4)]
        body.append(subckt(name, ports, lines))
        body += source(f"a{index}", f"a{index}", pulse(vdd, 1e-9, 1.5e-9))
        outputs = " ".join(f"p{index}_{g}{k}" for g in (0, 1) for k in range(4))
        body += [f"X{name} a{index} VSS VSS VSS {outputs} VDD VSS {name}"]
        for g in (0, 1):
            for k in range(4):
                for row in range(4):
                    body += [fet(f"L{index}{g}{k}{row}N", "VSS", f"p{index}_{g}{k}", "VSS", "n",
                                 load_size["nand_n"]),
                             fet(f"L{index}{g}{k}{row}P", "VDD", f"p{index}_{g}{k}", "VDD", "p",
                                 load_size["nand_p"])]
        # A2 high selects P0_1 and drops P0_0
        control += measure_delay(f"up{index}", f"v(a{index})", f"v(p{index}_01)", vdd / 2, "rise", "rise")
        control += measure_delay(f"dn{index}", f"v(a{index})", f"v(p{index}_00)", vdd / 2, "rise", "fall")
        control += measure_delay(f"up2{index}", f"v(a{index})", f"v(p{index}_00)", vdd / 2, "fall", "rise")
        control += measure_delay(f"dn2{index}", f"v(a{index})", f"v(p{index}_01)", vdd / 2, "fall", "fall")
        for key in ("up", "dn", "up2", "dn2"):
            control.append(f'echo "pre_{key}_{index} = $&{key}{index}"')
    figures, _ = kit.run(deck("row predecoder", corner, body, control))
    return [worst(need(figures, f"pre_{key}_{k}") for key in ("up", "dn", "up2", "dn2")) for k in range(len(sizes))]


def size_predecoder(load_size):
    steps = [(front, drive) for front in (1, 2, 3) for drive in (3, 4, 6)]
    steps.sort(key=lambda step: 32 * step[0] + 10 * step[1])
    sizes = [predecoder_size(*step) for step in steps]
    delays = {corner: predecode_delay(corner, sizes, load_size) for corner in ("tt", "fs")}
    chosen = pick_first(range(len(sizes)), lambda k: delays["tt"][k] <= PREDECODE_DELAY)
    size = sizes[chosen]
    print("row_predecoder")
    for k, (front, drive) in enumerate(steps):
        print(f"  front x{front}, driver x{drive}: a to p tt {delays['tt'][k] * 1e12:.0f} ps, "
              f"fs {delays['fs'][k] * 1e12:.0f} ps")
    reasons = {
        "inv_n": "complement inverters, front stage step of the sweep, two nand inputs each",
        "inv_p": "pmos twice nmos",
        "nand_n": "nand2 stack twice the front inverter nmos",
        "nand_p": "nand2 pmos equal to the front inverter pmos",
        "drive_n": f"line driver, cheapest step under {PREDECODE_DELAY * 1e12:.0f} ps at tt into four nand3 "
                   "inputs and wire",
        "drive_p": "line driver pmos twice nmos"}
    report(size, reasons)
    return size


def select_delay(corner, sizes):
    """A0 to SEL and SELB delay of each candidate into the column mux gates and wire."""
    vdd = kit.CORNERS[corner]["vdd"]
    body, control = [], ["tran 5p 4n"]
    ports = ["A0", "A1"] + [f"SEL{k}" for k in range(4)] + [f"SELB{k}" for k in range(4)] + ["VDD", "VSS"]
    for index, size in enumerate(sizes):
        name = f"sel_c{index}"
        lines = col_select_lines(size)
        lines += [f"Cwire_est_sel{k} SEL{k} VSS {WIRE_SEL * 1e15:g}f" for k in range(4)]
        lines += [f"Cwire_est_selb{k} SELB{k} VSS {WIRE_SEL * 1e15:g}f" for k in range(4)]
        body.append(subckt(name, ports, lines))
        body += source(f"a{index}", f"a{index}", pulse(vdd, 1e-9, 1.5e-9))
        sel = " ".join(f"s{index}_{k}" for k in range(4))
        selb = " ".join(f"sb{index}_{k}" for k in range(4))
        body += [f"X{name} a{index} VSS {sel} {selb} VDD VSS {name}"]
        for k in range(4):
            for column in range(4):
                body += [fet(f"W{index}{k}{column}", "VSS", f"s{index}_{k}", "VSS", "n", 1.0),
                         fet(f"R{index}{k}{column}", "VDD", f"sb{index}_{k}", "VDD", "p", 2.0)]
        pairs = [("s_up", "s{}_1", "rise", "rise"), ("s_dn", "s{}_0", "rise", "fall"),
                 ("b_up", "sb{}_0", "rise", "rise"), ("b_dn", "sb{}_1", "rise", "fall"),
                 ("s_up2", "s{}_0", "fall", "rise"), ("s_dn2", "s{}_1", "fall", "fall"),
                 ("b_up2", "sb{}_1", "fall", "rise"), ("b_dn2", "sb{}_0", "fall", "fall")]
        for key, node, trigger_edge, target_edge in pairs:
            control += measure_delay(f"{key}{index}", f"v(a{index})", f"v({node.format(index)})", vdd / 2,
                                     trigger_edge, target_edge)
            control.append(f'echo "sel_{key}_{index} = $&{key}{index}"')
    figures, _ = kit.run(deck("column select", corner, body, control))
    keys = ("s_up", "s_dn", "b_up", "b_dn", "s_up2", "s_dn2", "b_up2", "b_dn2")
    return [worst(need(figures, f"sel_{key}_{k}") for key in keys) for k in range(len(sizes))]


def size_col_select():
    steps = [(front, drive) for front in (1, 2) for drive in (2, 3, 4)]
    steps.sort(key=lambda step: 16 * step[0] + 12.6 * step[1])
    sizes = [col_select_size(*step) for step in steps]
    delays = {corner: select_delay(corner, sizes) for corner in ("tt", "fs")}
    chosen = pick_first(range(len(sizes)), lambda k: delays["tt"][k] <= SELECT_DELAY)
    size = sizes[chosen]
    print("col_select")
    for k, (front, drive) in enumerate(steps):
        print(f"  front x{front}, driver x{drive}: a to sel and selb tt {delays['tt'][k] * 1e12:.0f} ps, "
              f"fs {delays['fs'][k] * 1e12:.0f} ps")
    reasons = {
        "inv_n": "complement inverters, front stage step of the sweep", "inv_p": "pmos twice nmos",
        "nand_n": "nand2 stack twice the front inverter nmos", "nand_p": "nand2 pmos equal to the front inverter pmos",
        "sel_n": f"sel driver, cheapest step under {SELECT_DELAY * 1e12:.0f} ps at tt into four write gates, "
                 "the selb inverter and wire",
        "sel_p": "sel driver pmos twice nmos",
        "selb_n": "selb driver 1.5 times the sel driver for the wider read gates",
        "selb_p": "selb driver pmos twice nmos"}
    report(size, reasons)
    return size


# output latch

def latch_delay(corner, sizes):
    """QLAT to Q delay and Q edges of each candidate latch, Q set then reset, into 20 fF and an inverter."""
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    body, control = [], ["tran 5p 8n"]
    rails = [(0, 0), (0.5e-9, 0), (0.6e-9, half), (0.9e-9, half), (1.0e-9, vdd), (2.0e-9, vdd), (2.1e-9, half), (4.9e-9, half), (5.0e-9, 0),
             (6.0e-9, 0), (6.1e-9, half)]
    for index, size in enumerate(sizes):
        name = f"latch_c{index}"
        body.append(subckt(name, ["OUTP", "OUTN", "QLAT", "Q", "VDD", "VSS"], out_latch_lines(size)))
        body += source(f"p{index}", f"op{index}", rails, 1000)
        body += source(f"n{index}", f"on{index}", [(t, vdd - v) for t, v in rails], 1000)
        body += source(f"g{index}", f"g{index}", pulses(vdd, [(0.3e-9, 0.2e-9), (1.3e-9, 0.2e-9), (5.3e-9, 0.2e-9)]))
        body += [f"X{name} op{index} on{index} g{index} q{index} VDD VSS {name}", f"Cq{index} q{index} VSS 20f"]
        body += inverter(f"MQ{index}", f"q{index}", f"qy{index}", 0.42, 0.84)
        control += measure_delay(f"set{index}", f"v(g{index})", f"v(q{index})", half, "rise", "rise", 1e-9)
        control += measure_delay(f"rst{index}", f"v(g{index})", f"v(q{index})", half, "rise", "fall", 4e-9)
        control += measure_edge(f"up{index}", f"v(q{index})", vdd, True, 1e-9)
        control += measure_edge(f"dn{index}", f"v(q{index})", vdd, False, 4e-9)
        for key in ("set", "rst", "up", "dn"):
            control.append(f'echo "latch_{key}_{index} = $&{key}{index}"')
    figures, _ = kit.run(deck("output latch", corner, body, control))
    return [{key: need(figures, f"latch_{key}_{k}") for key in ("set", "rst", "up", "dn")} for k in range(len(sizes))]


def size_out_latch():
    factors = [2.0, 3.0, 4.0]
    sizes = [out_latch_size(f) for f in factors]
    results = {corner: latch_delay(corner, sizes) for corner in ("tt", "fs")}
    chosen = pick_first(range(len(sizes)), lambda k: worst([results["tt"][k]["up"], results["tt"][k]["dn"]])
                        <= LATCH_EDGE)
    size = sizes[chosen]
    print("out_latch")
    for corner in ("tt", "fs"):
        r = results[corner][chosen]
        print(f"  {corner}: qlat to q set {r['set'] * 1e12:.0f} ps, reset {r['rst'] * 1e12:.0f} ps, "
              f"edges up {r['up'] * 1e12:.0f} ps, down {r['dn'] * 1e12:.0f} ps")
    reasons = {
        "gate_n": "set and reset nand stacks twice minimum, qlat at the bottom",
        "gate_p": "set and reset pmos minimum, they only restore the high level",
        "hold_n": "cross-coupled nand stacks twice minimum",
        "hold_p": "cross-coupled nand pmos matching the stack",
        "drive_n": f"q driver, smallest step with edges under {LATCH_EDGE * 1e12:.0f} ps at tt into 20 fF "
                   "and an inverter",
        "drive_p": "q driver pmos twice nmos"}
    report(size, reasons)
    return size


def report(size, reasons):
    for key, value in size.items():
        print(f"    {key:10s} w={value:.4g}  {reasons[key]}")


# functional bench

def run_bench(corner):
    text = (ROOT / "bench" / "periphery.sp").read_text()
    title, rest = text.split("\n", 1)
    cells = "".join((ROOT / "netlist" / f"{cell}.sp").read_text()
                    for cell in ("dff", "row_predecoder", "wl_driver", "col_select", "out_latch"))
    figures, _ = kit.run(title + "\n" + kit.header(corner) + cells + rest)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), help="run the functional bench at this corner")
    parser.add_argument("--size", action="store_true", help="run the sizing sweeps")
    args = parser.parse_args()
    if args.corner and not args.size:
        figures = run_bench(args.corner)
        for name in ("clk_to_q_ps", "wl_delay_ps", "wl_rise_ps", "wl_fall_ps", "sel_delay_ps", "q_delay_ps",
                     "q_edge_ps", "errors"):
            print(f"{name} = {need(figures, name):g}")
        return
    size_dff(sorted(kit.CORNERS))
    wl = size_wl_driver()
    size_predecoder(wl)
    size_col_select()
    size_out_latch()


if __name__ == "__main__":
    main()
