#!/usr/bin/env python3
"""Whole-macro transient: writes and reads the checkerboard pattern and prints the macro's figures."""

import argparse
import math
import os
import random
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "bench"))

import kit  # noqa: E402
import waves  # noqa: E402

# levels above the leaf cells, included by the deck itself
LEVELS = ["array", "replica_column", "delay_chain", "read_load", "gulch_ram"]
# leaf cells, as signoff lists them; the drawn sense row is one, and its extracted netlist stands in
LEAVES = ["bitcell", "precharge", "sense_row", "write_driver", "dff", "row_predecoder", "wl_driver",
          "col_select", "out_latch", "control", "replica_cell", "delay_stage"]
EXTRACTED = {"sense_row": ROOT / "build" / "extracted" / "sense_row.spice"}

INPUTS = ["CLK", "CE", "WE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3",
          "TRIM0", "TRIM1", "TRIM2"]
START_NS = 2.0
EDGE_NS = 0.1


def pattern():
    """The access list: (write, word, data) for each cycle after the dummy one, with its expected read value."""
    def checker(word):
        row, group = word >> 2, word & 3
        return 15 if (row + group) % 2 else 0

    reads = []
    for group, rows in enumerate([(0, 1, 2, 3), (5, 4, 7, 6), (8, 9, 10, 11), (13, 12, 15, 14)]):
        reads += [row * 4 + group for row in rows]
    # the inverse block starts on a 0 word, the opposite of the last read before it
    inverse = [reads[i] for i in (1, 0, 5, 4, 9, 8, 13, 12)]

    accesses = [(True, word, checker(word)) for word in range(64)]
    accesses += [(False, word, checker(word)) for word in reads]
    accesses += [(True, word, 15 - checker(word)) for word in inverse]
    accesses += [(False, word, 15 - checker(word)) for word in inverse]
    return accesses


def sources(accesses, period, vdd, codes):
    """PWL sources with 100 ps edges; inputs change at the falling clock edge, half a period before they are taken.

    An access is (write, word, data), or None for an idle cycle."""
    cycles = [(False, 0, 0)] + accesses
    codes = [codes[0]] + list(codes)
    levels = {name: [] for name in INPUTS}
    for index, (access, code) in enumerate(zip(cycles, codes)):
        # an idle cycle (None) takes CE low and holds the other inputs
        values = {"CE": 0}
        if access is not None:
            write, word, data = access
            values = {"CE": 1, "WE": int(write)}
            values.update({f"A{bit}": (word >> bit) & 1 for bit in range(6)})
            values.update({f"D{bit}": (data >> bit) & 1 for bit in range(4)})
        values.update({f"TRIM{bit}": (code >> bit) & 1 for bit in range(3)})
        change = START_NS + index * period - period / 2
        for name, value in values.items():
            levels[name].append((max(change, 0.0), value))

    lines = []
    stop = START_NS + len(cycles) * period + 1.0
    clock = f"PULSE(0 {vdd} {START_NS - EDGE_NS / 2:.4f}n {EDGE_NS}n {EDGE_NS}n {period / 2 - EDGE_NS:.4f}n {period}n)"
    lines.append(f"VCLK in_clk 0 {clock}")
    for name in INPUTS[1:]:
        points = [(0.0, levels[name][0][1])]
        for moment, value in levels[name][1:]:
            if value != points[-1][1]:
                points.append((moment, points[-1][1]))
                points.append((moment + EDGE_NS, value))
        text = " ".join(f"{moment:.4f}n {value * vdd:.4g}" for moment, value in points)
        lines.append(f"V{name} in_{name.lower()} 0 PWL({text} {stop:.4f}n {points[-1][1] * vdd:.4g})")
    return lines, stop


def buffer(name, source, pin):
    """Two-inverter input buffer on the bench's own supply."""
    return [
        f"X{name}n1 {name}_m {source} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 {kit.junctions(0.84)}",
        f"X{name}p1 {name}_m {source} vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 {kit.junctions(1.68)}",
        f"X{name}n2 {pin} {name}_m 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 {kit.junctions(1.68)}",
        f"X{name}p2 {pin} {name}_m vbench vbench sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 {kit.junctions(3.36)}",
    ]


def deck(header_path, netlist_path, accesses, period, vdd, codes, seed, wave_path, step_ps, extra=(), stored=None):
    """stored gives the starting data of some words, {word: data}; every other cell starts at random."""
    lines = ["gulch_ram whole macro", f".include {header_path}", f".include {netlist_path}"]
    lines += [f".include {ROOT / 'netlist' / (level + '.sp')}" for level in LEVELS]
    lines += ["Vdut vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    driven, stop = sources(accesses, period, vdd, codes)
    lines += driven
    for name in INPUTS:
        lines += buffer(f"b{name.lower()}", f"in_{name.lower()}", name.lower())
    pins = " ".join(name.lower() for name in INPUTS)
    lines.append(f"XDUT {pins} q0 q1 q2 q3 vdd 0 gulch_ram")
    for bit in range(4):
        lines.append(f"Cq{bit} q{bit} 0 20f")
        lines.append(f"Xqn{bit} qo{bit} q{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {kit.junctions(0.42)}")
        lines.append(f"Xqp{bit} qo{bit} q{bit} vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {kit.junctions(0.84)}")

    # power-up start, with no operating point
    # an operating point cost up to 450 s at sf, since ngspice passes over the whole matrix for each .ic
    # node in every iteration. The run starts from these states with every other node at 0 V, and the
    # dummy cycle settles the logic. The keeper divider and the amplifier outputs start at VDD/2, since
    # they settle over microseconds
    chance = random.Random(seed)
    active = chance.random() < 0.5
    # ACT is a port of control, so its node is named at the top level
    states = [f"v(xdut.act)={vdd if active else 0}", f"v(xdut.xctl.actb)={0 if active else vdd}"]
    stored = stored or {}
    for row in range(16):
        for column in range(16):
            bit = chance.random() < 0.5
            word = 4 * row + column % 4
            if word in stored:
                bit = bool((stored[word] >> (column // 4)) & 1)
            states.append(f"v(xdut.xarr.x{row}_{column}.q)={vdd if bit else 0}")
            states.append(f"v(xdut.xarr.x{row}_{column}.qb)={0 if bit else vdd}")
    states += [f"v(xdut.{node}{bit})={vdd / 2:g}" for node in ("outp", "outn") for bit in range(4)]
    states.append(f"v(xdut.xsr.vmid)={vdd / 2:g}")
    for start in range(0, len(states), 8):
        lines.append(".ic " + " ".join(states[start:start + 8]))

    probes = ["v(clk)", "v(xdut.qlat)", "v(xdut.preb)", "v(xdut.sae)"]
    probes += [f"v(q{bit})" for bit in range(4)]
    probes += [f"v(xdut.bl{column})" for column in range(16)] + [f"v(xdut.blb{column})" for column in range(16)]
    probes += [f"v(xdut.dl{bit})" for bit in range(4)] + [f"v(xdut.dlb{bit})" for bit in range(4)]
    probes += [f"v(xdut.outp{bit})" for bit in range(4)] + [f"v(xdut.outn{bit})" for bit in range(4)]
    probes += list(extra) + ["i(vdut)"]
    lines += [
        f".tran {step_ps}p {stop:.4f}n 0 {step_ps}p uic",
        # KLU halves the CPU time of this 13,000-unknown matrix against the default sparse solver
        ".option klu",
        ".control",
        "save " + " ".join(probes),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {wave_path} " + " ".join(probes),
        "rusage totiter traniter tranpoints trancuriters time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "active" if active else "idle"


def known_corner(corner):
    """Stops the bench on a corner that the kit's table does not have."""
    if corner not in kit.CORNERS:
        sys.exit(f"unknown corner '{corner}'; the corners are {', '.join(kit.CORNERS)}")


def standalone(corner, folder):
    """Header and leaf netlist for a run outside signoff: the committed netlists, and the drawn row's extraction."""
    missing = [str(path) for path in EXTRACTED.values() if not path.exists()]
    if missing:
        sys.exit(f"no extracted netlist {missing[0]}; run make extract")
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(EXTRACTED.get(leaf, ROOT / "netlist" / f"{leaf}.sp").read_text() for leaf in LEAVES))
    return header, netlist


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--tclk", type=float, default=float(os.environ.get("SIGNOFF_TCLK_NS", 5.0)),
                        help="clock period in ns")
    parser.add_argument("--step", type=float, default=100.0, help="largest time step in ps")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells", help="leaf netlist to use in place of the committed one")
    return parser


def setting(options, name):
    """Run folder, model header, leaf netlist, supply and seed, from signoff's environment or the options."""
    inside = bool(os.environ.get("SIGNOFF_HEADER"))
    if not inside:
        known_corner(options.corner)
    folder = Path(options.folder or f"build/{name}/{options.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if inside:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist = standalone(options.corner, folder)
        if options.cells:
            netlist = Path(options.cells).resolve()
        vdd = kit.CORNERS[options.corner]["vdd"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return folder, header, netlist, vdd, seed


def simulate(folder, text, wave_path):
    """Runs the deck on one thread and returns ngspice's CPU time in seconds and its peak memory in MB."""
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    # a waveform file left by an earlier run must not pass for this one's
    wave_path.unlink(missing_ok=True)
    (folder / "memory.txt").unlink(missing_ok=True)
    before = os.times()
    # ngspice runs under GNU time, so its own peak resident memory is read, not the largest child's so far
    result = subprocess.run(["/usr/bin/time", "-f", "peak_kb %M", "-o", "memory.txt", "ngspice", "-b", "run.sp"],
                            cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or not wave_path.exists():
        sys.exit(f"ngspice failed with code {result.returncode}; see {folder / 'run.log'}")
    # ngspice only warns when an .ic names no node, and the start state is then silently half set
    dropped = [line.strip() for line in log.splitlines() if "non-existent node" in line]
    if dropped:
        sys.exit(f"initial condition on a missing node ({dropped[0]}); see {folder / 'run.log'}")
    memory = (folder / "memory.txt").read_text().split()
    if len(memory) < 2 or memory[-2] != "peak_kb":
        sys.exit(f"no peak memory in {folder / 'memory.txt'}")
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return cpu, int(memory[-1]) / 1024


def main():
    parser = arguments("Whole-macro pattern at one corner.")
    parser.add_argument("--code", type=int, default=None, help="trim code; default: the fixed code of trim.py")
    options = parser.parse_args()
    folder, header, netlist, vdd, seed = setting(options, "macro")
    code = options.code
    if code is None:
        import trim
        code = trim.FIXED_CODE

    accesses = pattern()
    wave_path = folder / "macro.data"
    text, start = deck(header, netlist, accesses, options.tclk, vdd, [code] * len(accesses), seed, wave_path,
                       options.step)
    cpu, memory = simulate(folder, text, wave_path)
    print(f"# control started {start}; trim code {code}, fixed at every corner, since the trim search is not built yet")
    print(f"# ngspice cpu {cpu:.1f} s and peak memory {memory:.0f} MB at {options.tclk} ns, largest step {options.step} ps")
    for name, value in waves.judge(wave_path, accesses, options.tclk, START_NS, vdd):
        print(f"{name} = {value:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
