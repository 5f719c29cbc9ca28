#!/usr/bin/env python3
"""Energy of a read and a write at one corner, with the macro's supply split by block."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "bench"))

import macro  # noqa: E402
import waves  # noqa: E402

TOP = ROOT / "netlist" / "gulch_ram.sp"
MISMATCH_LIMIT = 0.005

ROWS = [
    "input registers",
    "control",
    "wordline copy",
    "replica column",
    "delay chain and tap mux",
    "predecoder and column select",
    "wordline drivers and wordlines",
    "precharge",
    "sense row",
    "data-line read load",
    "write drivers",
    "output latches",
    "array",
]

CELLS = {
    "dff": "input registers",
    "control": "control",
    "replica_column": "replica column",
    "delay_chain": "delay chain and tap mux",
    "row_predecoder": "predecoder and column select",
    "col_select": "predecoder and column select",
    "wl_driver": "wordline drivers and wordlines",
    "precharge": "precharge",
    "sense_row": "sense row",
    "write_driver": "write drivers",
    "out_latch": "output latches",
    "read_load": "data-line read load",
    "array": "array",
}


class SplitError(ValueError):
    pass


# netlist rewrite

def logical_lines(text):
    """Lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SplitError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    """Name, nodes and subcircuit of an X line; parameters after the subcircuit are dropped."""
    fields = line.split()
    plain = [field for field in fields if "=" not in field]
    if len(plain) < 3:
        raise SplitError(f"unreadable instance line: {line.strip()}")
    return plain[0], plain[1:-1], plain[-1]


def split_top(text, name="gulch_ram"):
    """The top-level subcircuit with every instance on its own supply net behind a zero-volt source.

    Returns the new subcircuit text and a list of (instance, cell, row, source) in netlist order, where
    source is None for an instance that has no supply pin."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SplitError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")]
    if not ends:
        raise SplitError(f".subckt {name} has no .ends")
    end = ends[0]
    ports = lines[start].split()[2:]
    supply = [port for port in ports if port.lower() == "vdd"]
    if len(supply) != 1:
        raise SplitError(f"{name} has no VDD port")
    supply = supply[0]

    instances = []
    body = []
    for line in lines[start + 1:end]:
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            body.append(line)
            continue
        if stripped[0] not in "Xx":
            if any(field.lower() == supply.lower() for field in stripped.split()[1:]):
                raise SplitError(f"element on the supply outside any block: {stripped}")
            body.append(line)
            continue
        instance, nodes, cell = instance_fields(stripped)
        row = CELLS.get(cell.lower())
        if row is None:
            raise SplitError(f"instance {instance} of {cell} falls in no row of the energy table")
        powered = [node.lower() == supply.lower() for node in nodes]
        source = None
        if any(powered):
            net = f"vdd_{instance.lower()}"
            source = f"vsupply_{instance.lower()}"
            nodes = [net if on else node for node, on in zip(nodes, powered)]
            body.append(f"{source} {supply} {net} 0")
        params = [field for field in stripped.split()[1:] if "=" in field]
        body.append(" ".join([instance] + nodes + [cell] + params))
        instances.append((instance, cell.lower(), row, source))
    if not instances:
        raise SplitError(f"{name} has no instances")

    rows = {row for _, _, row, _ in instances}
    copies = wordline_copies(instances, lines[start + 1:end])
    instances = [(instance, cell, "wordline copy" if instance in copies else row, source)
                 for instance, cell, row, source in instances]
    if "array" not in rows:
        raise SplitError(f"{name} has no array instance")
    text = "\n".join([lines[start]] + body + [lines[end]]) + "\n"
    return text, instances


def wordline_copies(instances, lines):
    """Wordline drivers that drive no net of the array: copies that only time other blocks."""
    nodes = {}
    for line in lines:
        stripped = line.strip()
        if stripped[:1] in ("X", "x"):
            instance, found, _ = instance_fields(stripped)
            nodes[instance] = {node.lower() for node in found}
    array = set()
    for instance, cell, _, _ in instances:
        if cell == "array":
            array |= nodes[instance]
    array -= {"vdd", "vss"}
    return {instance for instance, cell, _, _ in instances
            if cell == "wl_driver" and not (nodes[instance] - {"vdd", "vss"}) & array}


# measurement

def vector(source):
    return f"i(v.xdut.{source})"


def drawn(time, current, vdd, start, stop):
    """Energy delivered through a zero-volt source whose current flows from the supply into its block."""
    return -waves.energy(time, current, vdd, start, stop)


def block_energy(data, instances, accesses, period_ns, start_ns, vdd):
    """Mean energy of a read and of a write for each row, and for the undivided supply, in joules."""
    time = data["time"]
    needed = ["i(vdut)"] + [vector(source) for _, _, _, source in instances if source]
    missing = [name for name in needed if name not in data]
    if missing:
        raise waves.WaveError(f"the waveforms lack {missing[0]}")
    if not accesses:
        raise ValueError("no accesses")
    period, begin = period_ns * 1e-9, start_ns * 1e-9
    sums = {row: {True: 0.0, False: 0.0} for row in ROWS + ["undivided"]}
    counts = {True: 0, False: 0}
    for index, (write, _, _) in enumerate(accesses, start=1):
        edge = begin + index * period
        following = edge + period
        if following > time[-1]:
            raise waves.WaveError(f"the waveforms end before cycle {index} does")
        counts[write] += 1
        sums["undivided"][write] += waves.energy(time, data["i(vdut)"], vdd, edge, following)
        for _, _, row, source in instances:
            if source:
                sums[row][write] += drawn(time, data[vector(source)], vdd, edge, following)
    if not counts[True] or not counts[False]:
        raise ValueError("the pattern needs at least one read and one write")
    return {row: (values[False] / counts[False], values[True] / counts[True]) for row, values in sums.items()}


def check_sum(energies, limit=MISMATCH_LIMIT):
    """Sum of the rows against the undivided supply, for a read and a write; a difference beyond limit raises."""
    totals = []
    for kind in (0, 1):
        total = sum(energies[row][kind] for row in ROWS)
        whole = energies["undivided"][kind]
        if not whole > 0:
            raise ValueError(f"undivided supply gives {whole!r} J")
        if abs(total - whole) > limit * whole:
            name = "write" if kind else "read"
            raise ValueError(f"blocks sum to {total * 1e12:.4f} pJ a {name} but the supply gives "
                             f"{whole * 1e12:.4f} pJ")
        totals.append(total)
    return totals


def unselected_wordline(data, accesses, period_ns, start_ns):
    """Highest level that a wordline other than the addressed one reaches in any access."""
    time = data["time"]
    period, begin = period_ns * 1e-9, start_ns * 1e-9
    highest = -1.0
    for index, (_, word, _) in enumerate(accesses, start=1):
        edge = begin + index * period
        inside = (time >= edge) & (time <= edge + period)
        for row in range(16):
            if row == word >> 2:
                continue
            name = f"v(xdut.wl{row})"
            if name not in data:
                raise waves.WaveError(f"the waveforms lack {name}")
            highest = max(highest, float(data[name][inside].max()))
    return highest


# deck

def split_deck(text, split_path, sources):
    """The macro deck with the top level taken from split_path and the block currents saved."""
    lines = text.splitlines()
    includes = [k for k, line in enumerate(lines) if line.startswith(".include") and line.endswith("gulch_ram.sp")]
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata ")]
    if len(includes) != 1 or len(saves) != 1 or len(writes) != 1:
        raise SplitError("the macro deck no longer has one top-level include, one save and one wrdata")
    extra = " " + " ".join([vector(source) for source in sources] + [f"v(xdut.wl{row})" for row in range(16)])
    lines[includes[0]] = f".include {split_path}"
    lines[saves[0]] += extra
    lines[writes[0]] += extra
    return "\n".join(lines) + "\n"


def table(energies, totals):
    lines = [f"{'block':34s} {'read (pJ)':>10s} {'write (pJ)':>10s}"]
    for row in ROWS:
        read, write = energies[row]
        lines.append(f"{row:34s} {read * 1e12:10.3f} {write * 1e12:10.3f}")
    lines.append(f"{'sum of blocks':34s} {totals[0] * 1e12:10.3f} {totals[1] * 1e12:10.3f}")
    read, write = energies["undivided"]
    lines.append(f"{'undivided supply':34s} {read * 1e12:10.3f} {write * 1e12:10.3f}")
    return "\n".join(lines)


def main():
    parser = macro.arguments("Whole-macro pattern with the supply split by block.")
    options = parser.parse_args()
    if not TOP.exists():
        sys.exit(f"{TOP} is missing")
    try:
        split_text, instances = split_top(TOP.read_text())
    except SplitError as error:
        sys.exit(f"cannot split the supply: {error}")

    folder, header, netlist, vdd, seed = macro.setting(options, "energy")
    import trim
    code = trim.FIXED_CODE
    accesses = macro.pattern()
    wave_path = folder / "energy.data"
    split_path = folder / "gulch_ram_split.sp"
    split_path.write_text(split_text)
    text, start = macro.deck(header, netlist, accesses, options.tclk, vdd, [code] * len(accesses), seed, wave_path,
                             options.step)
    try:
        text = split_deck(text, split_path, [source for _, _, _, source in instances if source])
    except SplitError as error:
        sys.exit(f"cannot split the supply: {error}")
    cpu, memory = macro.simulate(folder, text, wave_path)

    try:
        data = waves.read(wave_path)
        energies = block_energy(data, instances, accesses, options.tclk, macro.START_NS, vdd)
        totals = check_sum(energies)
        highest = unselected_wordline(data, accesses, options.tclk, macro.START_NS)
        figures = dict(waves.judge(wave_path, accesses, options.tclk, macro.START_NS, vdd))
    except (waves.WaveError, ValueError) as error:
        sys.exit(f"energy bench failed: {error}")

    print(f"# {options.corner}, control started {start}, trim code {code}, {options.tclk} ns clock, "
          f"ngspice cpu {cpu:.0f} s, peak memory {memory:.0f} MB")
    print(f"# {len(instances)} top-level instances in {len({row for _, _, row, _ in instances})} rows")
    print(table(energies, totals))
    print(f"bit_errors = {figures['bit_errors']:g}")
    print(f"read_energy_pj = {energies['undivided'][0] * 1e12:.6g}")
    print(f"write_energy_pj = {energies['undivided'][1] * 1e12:.6g}")
    print(f"unselected_wl_max_v = {highest:.6g}")
    for row in ROWS:
        key = re.sub(r"\W+", "_", row)
        print(f"read_{key}_pj = {energies[row][0] * 1e12:.6g}")
        print(f"write_{key}_pj = {energies[row][1] * 1e12:.6g}")


if __name__ == "__main__":
    main()
