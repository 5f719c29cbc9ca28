"""Reads the macro bench's waveforms and measures bit errors, access time, split, energy and the QLAT margin."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} has no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossing(time, value, level, start, stop, rising):
    """First time in [start, stop] at which value crosses level in the given direction, or None."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    first, last = max(inside[0] - 1, 0), inside[-1]
    t, v = time[first:last + 1], value[first:last + 1]
    above = v > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    for index in steps:
        if above[index + 1] == rising:
            share = (level - v[index]) / (v[index + 1] - v[index])
            moment = t[index] + share * (t[index + 1] - t[index])
            if start <= moment <= stop:
                return moment
    return None


def sample(time, value, moment):
    return float(np.interp(moment, time, value))


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply whose source current is given (ngspice's sign: negative when it delivers)."""
    keep = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[keep], [stop]])
    i = np.concatenate([[sample(time, current, start)], current[keep], [sample(time, current, stop)]])
    return float(-vdd * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def kick(waves, start, stop, vdd):
    """Highest level of any bitline above the supply within [start, stop], in mV."""
    time = waves["time"]
    names = [name for name in waves if name.startswith(("v(xdut.bl", "v(xdut.blb"))]
    if not names:
        raise WaveError("the waveforms hold no bitline")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise WaveError(f"no time point in [{start:.3e}, {stop:.3e}]")
    return (max(float(waves[name][inside].max()) for name in names) - vdd) * 1e3


def column(word, bit):
    return 4 * bit + (word & 3)


def split(waves, moment, word, data, bit, lines="bitline"):
    """Split of one bit of a read at a moment, in mV, positive when it points to the stored value.

    lines is "bitline" for the selected column's pair or "data" for the bit's data lines.
    """
    time = waves["time"]
    if lines == "bitline":
        c = column(word, bit)
        true, complement = f"v(xdut.bl{c})", f"v(xdut.blb{c})"
    elif lines == "data":
        true, complement = f"v(xdut.dl{bit})", f"v(xdut.dlb{bit})"
    else:
        raise ValueError(f"unknown lines {lines!r}")
    for name in (true, complement):
        if name not in waves:
            raise WaveError(f"the waveforms lack {name}")
    difference = sample(time, waves[true], moment) - sample(time, waves[complement], moment)
    return (difference if (data >> bit) & 1 else -difference) * 1e3


def sense_start(waves, start, stop, vdd):
    """The moment SAE first rises through VDD/10 in [start, stop], where the outputs' rest level is taken.

    The latch tail conducts well before SAE reaches VDD/2 at the fast corners, so the outputs are
    taken at the start of the edge, as the sense row's own rest bench takes them.
    """
    if "v(xdut.sae)" not in waves:
        raise WaveError("the waveforms lack v(xdut.sae)")
    moment = crossing(waves["time"], waves["v(xdut.sae)"], 0.1 * vdd, start, stop, True)
    if moment is None:
        raise WaveError(f"SAE does not rise in [{start:.3e}, {stop:.3e}]")
    return moment


def rest(waves, bit, start, stop, vdd):
    """Common level and difference of one amplifier's outputs at the start of the first rising SAE in [start, stop]."""
    time = waves["time"]
    for name in (f"v(xdut.outp{bit})", f"v(xdut.outn{bit})"):
        if name not in waves:
            raise WaveError(f"the waveforms lack {name}")
    moment = sense_start(waves, start, stop, vdd)
    outp = sample(time, waves[f"v(xdut.outp{bit})"], moment)
    outn = sample(time, waves[f"v(xdut.outn{bit})"], moment)
    return (outp + outn) / 2, abs(outp - outn)


def judge(path, accesses, period_ns, start_ns, vdd):
    """Figures of the whole-macro run. accesses are (write, word, data), or None for an idle cycle, from cycle 1 on;
    cycle 0 is the dummy."""
    waves = read(path)
    for name in ("time", "v(clk)", "v(xdut.qlat)", "v(xdut.preb)", "v(xdut.sae)", "i(vdut)"):
        if name not in waves:
            raise WaveError(f"{path} lacks {name}")
    time = waves["time"]
    period, begin = period_ns * 1e-9, start_ns * 1e-9
    half = vdd / 2
    figures, errors = [], 0
    read_energy, write_energy = [], []

    for index, access in enumerate(accesses, start=1):
        edge = begin + index * period
        following = edge + period
        if following > time[-1]:
            raise WaveError(f"{path} ends before cycle {index} does")
        if access is None:
            continue
        write, word, data = access
        spent = energy(time, waves["i(vdut)"], vdd, edge, following)
        (write_energy if write else read_energy).append(spent)
        if write:
            continue

        clock = crossing(time, waves["v(clk)"], half, edge - period / 4, edge + period / 4, True)
        if clock is None:
            raise WaveError(f"no clock edge near {edge * 1e9:.2f} ns")
        qlat_rise = crossing(time, waves["v(xdut.qlat)"], half, edge, following, True)
        if qlat_rise is None:
            errors += 4
            figures.append(("access_ns", period_ns))
            continue
        qlat_fall = crossing(time, waves["v(xdut.qlat)"], half, qlat_rise, following, False)
        preb_fall = crossing(time, waves["v(xdut.preb)"], half, qlat_rise, following, False)
        if qlat_fall is not None and preb_fall is not None:
            figures.append(("qlat_preb_margin_ns", (preb_fall - qlat_fall) * 1e9))
        else:
            figures.append(("qlat_preb_margin_ns", -period_ns))

        settled = following - 0.05e-9
        latest = None
        for bit in range(4):
            expected = (data >> bit) & 1
            q = waves[f"v(q{bit})"]
            level = sample(time, q, settled)
            got = int(level > half)
            if got != expected or abs(level - half) < 0.3 * vdd:
                errors += 1
                continue
            if int(sample(time, q, edge) > half) == expected:
                # Q already held this value (only the first read can, after the dummy cycle), so it has no edge to time
                continue
            moment = crossing(time, q, half, edge, following, bool(expected))
            if moment is None:
                errors += 1
                continue
            latest = moment if latest is None else max(latest, moment)
        if latest is not None:
            figures.append(("access_ns", (latest - clock) * 1e9))

        figures.append(("kick_mv", kick(waves, edge, following, vdd)))
        sense = crossing(time, waves["v(xdut.sae)"], half, edge, following, True)
        for bit in range(4):
            if sense is None:
                figures.append(("split_mv", 0.0))
                continue
            level, difference = rest(waves, bit, edge, following, vdd)
            figures.append(("rest_v", level))
            figures.append(("rest_error_mv", abs(level - half) * 1e3))
            figures.append(("rest_difference_mv", difference * 1e3))
            bitline = split(waves, sense, word, data, bit)
            dataline = split(waves, sense, word, data, bit, "data")
            figures.append(("split_mv", bitline))
            figures.append(("dl_split_mv", dataline))
            figures.append(("dl_ratio", dataline / bitline if bitline > 0 else 0.0))

    figures.insert(0, ("bit_errors", errors))
    figures.append(("energy_pj", float(np.mean(read_energy)) * 1e12))
    figures.append(("energy_pj", float(np.mean(write_energy)) * 1e12))
    figures.append(("read_energy_pj", float(np.mean(read_energy)) * 1e12))
    figures.append(("write_energy_pj", float(np.mean(write_energy)) * 1e12))
    return figures
