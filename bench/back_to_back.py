#!/usr/bin/env python3
"""Back-to-back reads after an idle cycle at trim code 2, with the end of each access timed against the next edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import waves  # noqa: E402

# a 0x0 word (row 3, column group 1) and a 0xF word (row 12, column group 3)
WORDS = {13: 0, 51: 15}
# the search keeps code 1 or 2 at every corner and crossing on this design; code 2 has the longer access
# and the longer reset, and the macro bench reads at code 1
CODES = (2,)
READS = 4
KEPT = ("bit_errors", "access_ns", "split_mv", "qlat_preb_margin_ns")


def accesses():
    """Both words written, then for each code an idle cycle and alternating reads."""
    cycles = [(True, word, data) for word, data in WORDS.items()]
    codes = [CODES[0]] * len(cycles)
    words = list(WORDS)
    for code in CODES:
        cycles.append(None)
        codes.append(code)
        for index in range(READS):
            word = words[index % 2]
            cycles.append((False, word, WORDS[word]))
            codes.append(code)
    return cycles, codes


def end_margins(path, cycles, period_ns, vdd):
    """Time from each read's falling SAE to the next rising clock edge, in ns; negative when SAE falls after it."""
    data = waves.read(path)
    time, half = data["time"], vdd / 2
    margins = []
    for index, access in enumerate(cycles, start=1):
        if access is None or access[0]:
            continue
        edge = (macro.START_NS + index * period_ns) * 1e-9
        rise = waves.crossing(time, data["v(xdut.sae)"], half, edge, edge + period_ns * 1e-9, True)
        if rise is None:
            margins.append(-period_ns)
            continue
        fall = waves.crossing(time, data["v(xdut.sae)"], half, rise, edge + 2 * period_ns * 1e-9, False)
        if fall is None:
            raise waves.WaveError(f"SAE does not fall after the read of cycle {index}")
        margins.append((edge + period_ns * 1e-9 - fall) * 1e9)
    return margins


def main():
    options = macro.arguments(__doc__).parse_args()
    folder, header, netlist, vdd, seed = macro.setting(options, "back_to_back")
    cycles, codes = accesses()
    wave_path = folder / "macro.data"
    text, start = macro.deck(header, netlist, cycles, options.tclk, vdd, codes, seed, wave_path, options.step)
    cpu, memory = macro.simulate(folder, text, wave_path)
    print(f"# control started {start}; {READS} reads after an idle cycle at code {', '.join(map(str, CODES))}")
    print(f"# ngspice cpu {cpu:.1f} s and peak memory {memory:.0f} MB at {options.tclk} ns, largest step {options.step} ps")
    for name, value in waves.judge(wave_path, cycles, options.tclk, macro.START_NS, vdd):
        if name in KEPT:
            print(f"{name} = {value:.6g}")
    for margin in end_margins(wave_path, cycles, options.tclk, vdd):
        print(f"sae_end_margin_ns = {margin:.6g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"back-to-back bench failed: {error}")
