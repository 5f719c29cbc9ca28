import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "sizing"))
import back_to_back  # noqa: E402
import macro  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
PERIOD_NS = 5.0


def test_each_code_starts_after_an_idle_cycle_and_alternates_its_words():
    cycles, codes = back_to_back.accesses()
    assert len(cycles) == len(codes)
    writes = [cycle for cycle in cycles if cycle is not None and cycle[0]]
    assert {word: data for _, word, data in writes} == back_to_back.WORDS
    for code in back_to_back.CODES:
        run = [cycle for cycle, kept in zip(cycles, codes) if kept == code and (cycle is None or not cycle[0])]
        assert run[0] is None and None not in run[1:]
        words = [word for _, word, _ in run[1:]]
        assert len(words) == back_to_back.READS
        assert all(a != b for a, b in zip(words, words[1:]))
        assert all(data == back_to_back.WORDS[word] for _, word, data in run[1:])
    assert [code for code in dict.fromkeys(codes)] == list(back_to_back.CODES)


def levels(lines, name, moment):
    """Level of one bench source at a moment, from its PWL line."""
    line = next(text for text in lines if text.startswith(f"V{name} "))
    words = line.split("PWL(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    return float(np.interp(moment, times, values))


def test_an_idle_cycle_drops_only_ce():
    accesses = [(False, 13, 0), None, (True, 51, 15)]
    lines, _ = macro.sources(accesses, PERIOD_NS, VDD, [2, 2, 1])
    # cycle k is taken at START_NS + k periods; the dummy read is cycle 0
    taken = [macro.START_NS + k * PERIOD_NS for k in range(4)]
    assert levels(lines, "CE", taken[1]) == pytest.approx(VDD)
    assert levels(lines, "CE", taken[2]) == pytest.approx(0.0)
    assert levels(lines, "CE", taken[3]) == pytest.approx(VDD)
    # the idle cycle holds the address and data of the read before it
    assert levels(lines, "A0", taken[2]) == pytest.approx(VDD) and levels(lines, "A2", taken[2]) == pytest.approx(VDD)
    assert levels(lines, "WE", taken[2]) == pytest.approx(0.0) and levels(lines, "WE", taken[3]) == pytest.approx(VDD)
    assert levels(lines, "TRIM1", taken[2]) == pytest.approx(VDD) and levels(lines, "TRIM1", taken[3]) == 0.0


def sae_waves(path, falls):
    """SAE up 1 ns after each read's edge and down at the given time after it; cycle 1 is an idle one."""
    cycles = [None] + [(False, 13, 0)] * len(falls)
    time = np.arange(0, (macro.START_NS + (len(cycles) + 2) * PERIOD_NS) * 1e-9, 10e-12)
    sae = np.zeros_like(time)
    for index, fall in enumerate(falls, start=2):
        edge = (macro.START_NS + index * PERIOD_NS) * 1e-9
        if fall is not None:
            sae += VDD * ((time > edge + 1e-9) & (time < edge + fall * 1e-9))
    path.write_text("time v(xdut.sae)\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, sae)) + "\n")
    return cycles


def test_end_margin_is_the_next_edge_less_the_fall_in_both_orders(tmp_path):
    path = tmp_path / "sae.data"
    cycles = sae_waves(path, [4.0, 5.6])
    margins = back_to_back.end_margins(path, cycles, PERIOD_NS, VDD)
    assert margins == pytest.approx([1.0, -0.6], abs=0.02)
    cycles = sae_waves(path, [5.6, 4.0])
    assert back_to_back.end_margins(path, cycles, PERIOD_NS, VDD) == pytest.approx([-0.6, 1.0], abs=0.02)


def test_a_read_without_sense_enable_has_the_whole_period_against_it(tmp_path):
    path = tmp_path / "sae.data"
    cycles = sae_waves(path, [4.0, None])
    assert back_to_back.end_margins(path, cycles, PERIOD_NS, VDD)[1] == pytest.approx(-PERIOD_NS)


def test_an_sae_that_never_falls_or_a_missing_file_fails(tmp_path):
    path = tmp_path / "sae.data"
    cycles = sae_waves(path, [40.0])
    with pytest.raises(waves.WaveError):
        back_to_back.end_margins(path, cycles, PERIOD_NS, VDD)
    with pytest.raises(waves.WaveError):
        back_to_back.end_margins(tmp_path / "absent.data", cycles, PERIOD_NS, VDD)
