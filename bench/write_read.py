#!/usr/bin/env python3
"""Reads right after a write, for each written and read column group and each data value."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import trim  # noqa: E402
import waves  # noqa: E402

# writes go to row 13; the reads take a 0x5 word in row 3 and a 0xA word in row 2, set at power-up, so
# that each read holds both data values
WRITE_ROW = 13
READ_ROWS = {0x5: 3, 0xA: 2}


def accesses():
    """A write and then a read for each written and read group, the read word's data alternating, each
    read after a write of its inverse."""
    cycles = []
    for written in range(4):
        for group in range(4):
            data = list(READ_ROWS)[(written + group) % 2]
            cycles.append((True, 4 * WRITE_ROW + written, 15 - data))
            cycles.append((False, 4 * READ_ROWS[data] + group, data))
    return cycles


def stored():
    return {4 * row + group: data for data, row in READ_ROWS.items() for group in range(4)}


def main():
    parser = macro.arguments(__doc__)
    parser.add_argument("--code", type=int, default=int(os.environ.get("SIGNOFF_TRIM_CODE") or trim.FIXED_CODE))
    # at the macro bench's 100 ps the wordline's fall at sf wandered by up to 50 ps from one read to the
    # next, and the split at SAE with it by up to 10 mV
    parser.set_defaults(step=25.0)
    options = parser.parse_args()
    folder, header, netlist, vdd, seed = macro.setting(options, "write_read")
    cycles = accesses()
    wave_path = folder / "macro.data"
    text, start = macro.deck(header, netlist, cycles, options.tclk, vdd, [options.code] * len(cycles), seed,
                             wave_path, options.step, stored=stored())
    cpu, memory = macro.simulate(folder, text, wave_path)
    print(f"# control started {start}; trim code {options.code}")
    print(f"# ngspice cpu {cpu:.1f} s and peak memory {memory:.0f} MB at {options.tclk} ns, largest step {options.step} ps")

    figures = waves.judge(wave_path, cycles, options.tclk, macro.START_NS, vdd)
    splits = [value for name, value in figures if name == "split_mv"]
    reads = [(cycles[index - 1], cycles[index]) for index in range(1, len(cycles), 2)]
    if len(splits) != 4 * len(reads):
        raise waves.WaveError(f"{len(splits)} bit splits for {len(reads)} reads")
    print("# written group, read word, read group, data, split of bits 0 to 3 (mV)")
    for number, ((_, written, _), (_, word, data)) in enumerate(reads):
        bits = " ".join(f"{value:6.1f}" for value in splits[4 * number:4 * number + 4])
        print(f"# {written & 3} {word:2d} {word & 3} 0x{data:X} {bits}")

    for name, value in figures:
        if name in ("bit_errors", "split_mv"):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"write-read bench failed: {error}")
