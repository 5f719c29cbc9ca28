import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import rest_trace  # noqa: E402
import waves  # noqa: E402


def cycle(rest_mv, dip_mv, vdd=1.8):
    # one read at 5 ns: sae rises from 6.0 ns over 200 ps, and the outputs dip together from 6.03 ns
    time = np.linspace(0, 12e-9, 12001)
    sae = np.clip((time - 6e-9) / 0.2e-9, 0, 1) * vdd
    dip = np.clip((time - 6.03e-9) / 0.05e-9, 0, 1) * dip_mv * 1e-3
    level = vdd / 2 + rest_mv * 1e-3 - dip
    return {"time": time, "v(xdut.sae)": sae, "v(xdut.outp0)": level + 0.4, "v(xdut.outn0)": level - 0.4,
            "v(xdut.xsr.vmid)": np.full_like(time, 0.91)}


def test_levels_before_and_on_the_edge():
    (row,) = rest_trace.trace(cycle(20, 150), [(False, 5, 15)], 5.0, 0.0, 1.8)
    index, word, before, start, middle, rise, vmid = row
    assert (index, word) == (1, 5)
    assert before == pytest.approx(20, abs=0.1)
    # sae passes 0.18 V at 6.02 ns, before the dip
    assert start == pytest.approx(20, abs=0.1)
    # at 6.1 ns the dip is complete
    assert middle == pytest.approx(-130, abs=0.1)
    assert rise == pytest.approx(80, abs=0.5)
    assert vmid == pytest.approx(0.91)


def test_sign_of_a_low_rest():
    (row,) = rest_trace.trace(cycle(-40, 0), [(False, 0, 0)], 5.0, 0.0, 1.8)
    assert row[3] == pytest.approx(-40, abs=0.1)
    assert row[4] == pytest.approx(-40, abs=0.1)


def test_writes_are_skipped_and_a_missing_edge_fails():
    with pytest.raises(waves.WaveError):
        rest_trace.trace(cycle(0, 0), [(True, 0, 0)], 5.0, 0.0, 1.8)
    flat = cycle(0, 0)
    flat["v(xdut.sae)"] = np.zeros_like(flat["time"])
    with pytest.raises(waves.WaveError):
        rest_trace.trace(flat, [(False, 0, 0)], 5.0, 0.0, 1.8)


def test_missing_net_and_short_run_fail():
    data = cycle(0, 0)
    del data["v(xdut.xsr.vmid)"]
    with pytest.raises(waves.WaveError):
        rest_trace.trace(data, [(False, 0, 0)], 5.0, 0.0, 1.8)
    with pytest.raises(waves.WaveError):
        rest_trace.trace(cycle(0, 0), [(False, 0, 0), (False, 0, 0), (False, 0, 0)], 5.0, 0.0, 1.8)
