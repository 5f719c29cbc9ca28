import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "sizing"))
import macro  # noqa: E402
import trim_sweep  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
PERIOD_NS = 5.0


def test_untracked_known_answer():
    # 100 mV over a 0.5 ns pulse, tapped 0.2 ns before the fall: 40 mV
    assert trim_sweep.untracked(100.0, 1.0e-9, 1.3e-9, 1.5e-9) == pytest.approx(40.0, rel=1e-9)
    # a tap at the rise leaves the whole split untracked, one just before the fall almost none
    assert trim_sweep.untracked(100.0, 1.0e-9, 1.0001e-9, 1.5e-9) == pytest.approx(100.0, rel=1e-3)
    assert trim_sweep.untracked(100.0, 1.0e-9, 1.4999e-9, 1.5e-9) == pytest.approx(0.0, abs=0.1)


def test_untracked_refuses_edges_out_of_order():
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked(100.0, 1.3e-9, 1.0e-9, 1.5e-9)
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked(100.0, 1.0e-9, 1.6e-9, 1.5e-9)
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked(100.0, 1.5e-9, 1.3e-9, 1.0e-9)


@pytest.mark.parametrize("missing", ["rise", "tap", "fall"])
def test_untracked_refuses_a_missing_edge(missing):
    edges = {"rise": 1.0e-9, "tap": 1.3e-9, "fall": 1.5e-9}
    edges[missing] = None
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked(100.0, edges["rise"], edges["tap"], edges["fall"])


def pulse(time, start, stop):
    """A 50 ps edge up at start and down at stop, in volts."""
    rise = np.clip((time - start) / 50e-12 + 0.5, 0, 1)
    fall = np.clip((time - stop) / 50e-12 + 0.5, 0, 1)
    return VDD * (rise - fall)


def sweep_waves(path, tap_at, drop=None, replica_at=0.5e-9):
    """Waveforms of the sweep's cycles: each read's wordline is up from 0.5 to 1.5 ns after its edge."""
    cycles, codes = trim_sweep.accesses()
    time = np.arange(0, (macro.START_NS + (len(cycles) + 2) * PERIOD_NS) * 1e-9, 10e-12)
    columns = {"time": time, trim_sweep.TAP: np.full_like(time, VDD),
               trim_sweep.REPLICA_WORDLINE: np.zeros_like(time)}
    for word in {word for _, word, _ in cycles}:
        columns[trim_sweep.wordline(word)] = np.zeros_like(time)
    for index, (write, word, _) in enumerate(cycles, start=1):
        edge = (macro.START_NS + index * PERIOD_NS) * 1e-9
        columns[trim_sweep.wordline(word)] += pulse(time, edge + 0.5e-9, edge + 1.5e-9)
        lead = replica_at(index) if callable(replica_at) else replica_at
        columns[trim_sweep.REPLICA_WORDLINE] += pulse(time, edge + lead, edge + 1.6e-9)
        if tap_at is not None:
            columns[trim_sweep.TAP] -= pulse(time, edge + tap_at, edge + 3e-9)
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return cycles, codes


def test_untracked_shares_of_a_known_sweep(tmp_path):
    path = tmp_path / "sweep.data"
    cycles, codes = sweep_waves(path, 1.25e-9)
    found = {code: 80.0 + 10 * code for code in range(8)}
    shares = trim_sweep.untracked_shares(path, cycles, codes, PERIOD_NS, VDD, found)
    # the tap falls a quarter of the pulse before the wordline does
    assert sorted(shares) == list(range(8))
    for code in range(8):
        assert shares[code] == pytest.approx(found[code] / 4, rel=0.02)


def test_untracked_shares_without_a_tap_fails(tmp_path):
    path = tmp_path / "sweep.data"
    cycles, codes = sweep_waves(path, None)
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked_shares(path, cycles, codes, PERIOD_NS, VDD, {code: 80.0 for code in range(8)})


def test_untracked_shares_with_a_tap_after_the_wordline_fails(tmp_path):
    path = tmp_path / "sweep.data"
    cycles, codes = sweep_waves(path, 2.0e-9)
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked_shares(path, cycles, codes, PERIOD_NS, VDD, {code: 80.0 for code in range(8)})


@pytest.mark.parametrize("drop", [trim_sweep.TAP, "v(xdut.wl1)"])
def test_untracked_shares_without_a_net_fails(tmp_path, drop):
    path = tmp_path / "sweep.data"
    cycles, codes = sweep_waves(path, 1.25e-9, drop)
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked_shares(path, cycles, codes, PERIOD_NS, VDD, {code: 80.0 for code in range(8)})


def test_untracked_shares_of_a_missing_file_fails(tmp_path):
    cycles, codes = trim_sweep.accesses()
    with pytest.raises(waves.WaveError):
        trim_sweep.untracked_shares(tmp_path / "none.data", cycles, codes, PERIOD_NS, VDD, {})


def test_replica_lags_of_a_known_sweep(tmp_path):
    path = tmp_path / "sweep.data"
    # the replica wordline rises 30 ps after the real one, except 20 ps before it in the fourth access
    cycles, _ = sweep_waves(path, 1.25e-9, replica_at=lambda index: 0.48e-9 if index == 4 else 0.53e-9)
    lags = trim_sweep.replica_lags(path, cycles, PERIOD_NS, VDD)
    assert len(lags) == len(cycles)
    assert min(lags) == pytest.approx(-20e-12, abs=2e-12)
    assert lags[3] == min(lags) and lags[0] == pytest.approx(30e-12, abs=2e-12)


def test_replica_lags_without_the_replica_wordline_fails(tmp_path):
    path = tmp_path / "sweep.data"
    cycles, _ = sweep_waves(path, 1.25e-9, trim_sweep.REPLICA_WORDLINE)
    with pytest.raises(waves.WaveError):
        trim_sweep.replica_lags(path, cycles, PERIOD_NS, VDD)


def test_replica_lags_without_a_rise_fails(tmp_path):
    path = tmp_path / "sweep.data"
    cycles, _ = sweep_waves(path, 1.25e-9, replica_at=9e-9)
    with pytest.raises(waves.WaveError):
        trim_sweep.replica_lags(path, cycles, PERIOD_NS, VDD)
