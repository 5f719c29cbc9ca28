#!/usr/bin/env python3
"""Bitline split at sense enable for each of the eight trim codes, from one short whole-macro run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import waves  # noqa: E402

# two words of opposite data in different rows and column groups, so Q toggles on every read
LOW_WORD, HIGH_WORD = 0, 5

# the tap mux output, which falls to end the wordline of a read, and the wordlines of the two rows read
TAP = "v(xdut.tapb)"
REPLICA_WORDLINE = "v(xdut.rwl)"


def wordline(word):
    return f"v(xdut.wl{word >> 2})"


def accesses():
    cycles = [(True, LOW_WORD, 0), (True, HIGH_WORD, 15)]
    codes = [0, 0]
    for code in range(8):
        word = HIGH_WORD if code % 2 else LOW_WORD
        cycles.append((False, word, 15 if word == HIGH_WORD else 0))
        codes.append(code)
    return cycles, codes


def splits(path, cycles, codes, period_ns, vdd, lines="bitline"):
    """Smallest split over the four bits at the rising SAE of each read, by code, on the bitlines or data lines."""
    data = waves.read(path)
    time, half = data["time"], vdd / 2
    found = {}
    for index, ((write, word, value), code) in enumerate(zip(cycles, codes), start=1):
        if write:
            continue
        edge = (macro.START_NS + index * period_ns) * 1e-9
        sense = waves.crossing(time, data["v(xdut.sae)"], half, edge, edge + period_ns * 1e-9, True)
        if sense is None:
            raise waves.WaveError(f"no sense enable in the read at code {code}")
        found[code] = min(waves.split(data, sense, word, value, bit, lines) for bit in range(4))
    return found


def untracked(split_mv, rise, tap, fall):
    """Split that the logic from the selected tap to the wordline's fall adds, in mV.

    The slew is the split over the wordline's pulse (rise to fall at half swing), so the share is the split
    times the fraction of the pulse that follows the tap."""
    for name, value in (("rise", rise), ("tap", tap), ("fall", fall)):
        if value is None:
            raise waves.WaveError(f"no wordline {name}" if name != "tap" else "no tap edge")
    if not rise < tap < fall:
        raise waves.WaveError(f"tap at {tap * 1e9:.3f} ns is not inside the wordline pulse "
                              f"{rise * 1e9:.3f} to {fall * 1e9:.3f} ns")
    return split_mv * (fall - tap) / (fall - rise)


def untracked_shares(path, cycles, codes, period_ns, vdd, found):
    """Untracked share of each read, by code, from the split already found at that code."""
    data = waves.read(path)
    time, half = data["time"], vdd / 2
    for name in [TAP] + sorted({wordline(word) for _, word, _ in cycles}):
        if name not in data:
            raise waves.WaveError(f"the waveforms lack {name}")
    shares = {}
    for index, ((write, word, value), code) in enumerate(zip(cycles, codes), start=1):
        if write:
            continue
        edge = (macro.START_NS + index * period_ns) * 1e-9
        stop = edge + period_ns * 1e-9
        line = data[wordline(word)]
        rise = waves.crossing(time, line, half, edge, stop, True)
        tap = waves.crossing(time, data[TAP], half, edge, stop, False)
        fall = waves.crossing(time, line, half, rise or edge, stop, False)
        shares[code] = untracked(found[code], rise, tap, fall)
    return shares


def replica_lags(path, cycles, period_ns, vdd):
    """Time by which the replica wordline's rise trails the real wordline's in each access, at half swing (s)."""
    data = waves.read(path)
    time, half = data["time"], vdd / 2
    for name in [REPLICA_WORDLINE] + sorted({wordline(word) for _, word, _ in cycles}):
        if name not in data:
            raise waves.WaveError(f"the waveforms lack {name}")
    lags = []
    for index, (_, word, _) in enumerate(cycles, start=1):
        edge = (macro.START_NS + index * period_ns) * 1e-9
        stop = edge + period_ns * 1e-9
        real = waves.crossing(time, data[wordline(word)], half, edge, stop, True)
        replica = waves.crossing(time, data[REPLICA_WORDLINE], half, edge, stop, True)
        if real is None or replica is None:
            raise waves.WaveError(f"no {'wordline' if real is None else 'replica wordline'} rise in access {index}")
        lags.append(replica - real)
    return lags


def main():
    parser = macro.arguments(__doc__)
    # a read at code 7 at ss and fs outlasts a 5 ns cycle; the split does not depend on the period, since the access is
    # self-timed, so the sweep runs slower than the macro bench
    parser.set_defaults(tclk=10.0)
    options = parser.parse_args()
    folder, header, netlist, vdd, seed = macro.setting(options, "trim_sweep")
    cycles, codes = accesses()
    wave_path = folder / "macro.data"
    extra = [TAP, "v(xdut.det)", REPLICA_WORDLINE] + sorted({wordline(word) for _, word, _ in cycles})
    text, _ = macro.deck(header, netlist, cycles, options.tclk, vdd, codes, seed, wave_path, options.step, extra)
    cpu, memory = macro.simulate(folder, text, wave_path)
    found = splits(wave_path, cycles, codes, options.tclk, vdd)
    settled = splits(wave_path, cycles, codes, options.tclk, vdd, "data")
    shares = untracked_shares(wave_path, cycles, codes, options.tclk, vdd, found)
    lags = replica_lags(wave_path, cycles, options.tclk, vdd)
    print(f"# corner {options.corner}, ngspice cpu {cpu:.1f} s, peak memory {memory:.0f} MB")
    for code in range(8):
        print(f"split{code}_mv = {found[code]:.4g}")
        print(f"dl_split{code}_mv = {settled[code]:.4g}")
    ratios = [settled[code] / found[code] if found[code] > 0 else 0.0 for code in range(8)]
    print(f"dl_ratio_min = {min(ratios):.4g}")
    steps = [found[code + 1] - found[code] for code in range(7)]
    print(f"step_min_mv = {min(steps):.4g}")
    print(f"step_max_mv = {max(steps):.4g}")
    # the share at code 1, the code that the macro bench applies
    print(f"untracked_mv = {shares[1]:.4g}")
    # negative when the replica wordline rises before the real one
    print(f"rwl_lag_min_ps = {min(lags) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"trim sweep failed: {error}")
