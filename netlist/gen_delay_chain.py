#!/usr/bin/env python3
"""Writes netlist/delay_chain.sp: the trim decode, the stage reset, the tapped chain and its tap mux, and the write end."""

import sys
from pathlib import Path

TAPS = 8
# tracked stages between the replica trip and the end of a write
WRITE_STAGES = 1
MUX_WIDTH = 1.5
FOOT_WIDTH = 3


def junctions(width):
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def nmos(name, drain, gate, source, width, length=0.15):
    return f"X{name} {drain} {gate} {source} VSS sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} {junctions(width)}"


def pmos(name, drain, gate, source, width, length=0.15):
    return f"X{name} {drain} {gate} {source} VDD sky130_fd_pr__pfet_01v8 w={width:g} l={length:g} {junctions(width)}"


def inverter(name, out, gate):
    return [nmos(f"{name}N", out, gate, "VSS", 0.42), pmos(f"{name}P", out, gate, "VDD", 0.84)]


def nand(name, out, gates):
    lines = [pmos(f"{name}P{k}", out, gate, "VDD", 0.42) for k, gate in enumerate(gates)]
    nodes = [out] + [f"{name}_{k}" for k in range(1, len(gates))] + ["VSS"]
    lines += [nmos(f"{name}N{k}", nodes[k], gate, nodes[k + 1], 0.42) for k, gate in enumerate(gates)]
    return lines


def nor(name, out, gates):
    lines = [nmos(f"{name}N{k}", out, gate, "VSS", 0.42) for k, gate in enumerate(gates)]
    nodes = ["VDD"] + [f"{name}_{k}" for k in range(1, len(gates))] + [out]
    lines += [pmos(f"{name}P{k}", nodes[k + 1], gate, nodes[k], 0.84) for k, gate in enumerate(gates)]
    return lines


def aoi21(name, out, first, second, alone):
    """out = not(first and second or alone)."""
    return [nmos(f"{name}N0", out, first, f"{name}_n", 0.42), nmos(f"{name}N1", f"{name}_n", second, "VSS", 0.42),
            nmos(f"{name}N2", out, alone, "VSS", 0.42),
            pmos(f"{name}P0", f"{name}_p", alone, "VDD", 0.84), pmos(f"{name}P1", out, first, f"{name}_p", 0.84),
            pmos(f"{name}P2", out, second, f"{name}_p", 0.84)]


def oai21(name, out, first, second, alone):
    """out = not((first or second) and alone)."""
    return [nmos(f"{name}N0", out, alone, f"{name}_n", 0.42), nmos(f"{name}N1", f"{name}_n", first, "VSS", 0.42),
            nmos(f"{name}N2", f"{name}_n", second, "VSS", 0.42),
            pmos(f"{name}P0", out, alone, "VDD", 0.42), pmos(f"{name}P1", f"{name}_p", first, "VDD", 0.84),
            pmos(f"{name}P2", out, second, f"{name}_p", 0.84)]


def decode():
    """Thermometer enables: ENk is high when the code is k or more, ENBk its complement."""
    lines = ["* trim decode, static", *nor("D1", "ENB1", ["TRIM0", "TRIM1", "TRIM2"]),
             *nor("D2", "ENB2", ["TRIM1", "TRIM2"]), *aoi21("D3", "ENB3", "TRIM1", "TRIM0", "TRIM2"),
             *inverter("D4", "ENB4", "TRIM2"), *oai21("D5", "ENB5", "TRIM1", "TRIM0", "TRIM2"),
             *nand("D6", "ENB6", ["TRIM2", "TRIM1"]), *nand("D7", "ENB7", ["TRIM2", "TRIM1", "TRIM0"])]
    for k in range(1, TAPS):
        if k != 4:
            lines += inverter(f"E{k}", f"EN{k}", f"ENB{k}")
    return lines


def enable(k):
    return "TRIM2" if k == 4 else f"EN{k}"


def reset():
    """RST follows ACT through two inverters, so ACT carries one small gate for the whole chain."""
    return ["* stage reset", "* every stage restores at once when the access ends, so the code adds no time to the reset",
            nmos("R1N", "ACTI", "ACT", "VSS", 0.42), pmos("R1P", "ACTI", "ACT", "VDD", 0.84),
            nmos("R2N", "RST", "ACTI", "VSS", 0.84), pmos("R2P", "RST", "ACTI", "VDD", 1.68)]


def chain():
    lines = ["* tapped chain", "* stage k runs only when the code is k or more, so the chain stops at the selected tap"]
    taps = ["DET"] + [f"T{k}" for k in range(1, TAPS)]
    lines += [f"XS{k} {taps[k - 1]} {enable(k)} {taps[k]} RST VDD VSS delay_stage" for k in range(1, TAPS)]
    return lines, taps


def mux(taps):
    lines = ["* tap mux",
             "* tap k pulls TAPB low when stage k has fired and stage k+1 is off, every tap through the same three devices;",
             "* WERB heads the stacks so that a write never ends its wordline here",
             pmos("MPR", "TAPB", "ACT", "VDD", 0.84),
             nmos("MF", "TAPB", "WERB", "MX", FOOT_WIDTH)]
    for k, tap in enumerate(taps):
        stop = f"ENB{k + 1}" if k + 1 < TAPS else "VDD"
        lines += [nmos(f"MT{k}", "MX", tap, f"MS{k}", MUX_WIDTH), nmos(f"MS{k}", f"MS{k}", stop, "VSS", MUX_WIDTH)]
    lines += ["* keeper, holds TAPB high through a write and sets it high when the control starts active",
              *inverter("K", "TAP", "TAPB"), pmos("MK", "TAPB", "TAP", "VDD", 0.42, 0.5),
              *inverter("W", "WERB", "WER")]
    return lines


def write_end():
    lines = ["* write end, the replica trip of a write delayed by a fixed number of tracked stages"]
    nodes = ["DET"] + [f"W{k}" for k in range(1, WRITE_STAGES + 1)]
    lines += [f"XW{k} {nodes[k - 1]} WER {nodes[k]} RST VDD VSS delay_stage" for k in range(1, WRITE_STAGES + 1)]
    lines += inverter("WE", "WENDN", nodes[-1])
    return lines


def netlist():
    taps_lines, taps = chain()
    lines = ["* generated by netlist/gen_delay_chain.py; edit the script, not this file",
             ".subckt delay_chain DET WER ACT TRIM0 TRIM1 TRIM2 TAPB WENDN VDD VSS", ""]
    for block in (decode(), reset(), taps_lines, mux(taps), write_end()):
        lines += block + [""]
    lines[-1] = ".ends"
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("delay_chain.sp")
    target.write_text(netlist())
