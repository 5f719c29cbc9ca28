import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import table  # noqa: E402
import waves  # noqa: E402


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_crossing_rising_and_falling():
    time = np.linspace(0, 1e-9, 101)
    ramp = time * 1.8e9
    assert waves.crossing(time, ramp, 0.9, 0, 1e-9, True) == pytest.approx(0.5e-9)
    assert waves.crossing(time, ramp, 0.9, 0, 1e-9, False) is None
    assert waves.crossing(time, 1.8 - ramp, 0.9, 0, 1e-9, False) == pytest.approx(0.5e-9)


def test_crossing_respects_window():
    time = np.linspace(0, 2e-9, 201)
    pulse = np.where((time > 0.3e-9) & (time < 0.6e-9), 1.8, 0.0)
    assert waves.crossing(time, pulse, 0.9, 0.7e-9, 2e-9, True) is None
    assert waves.crossing(time, pulse, 0.9, 0, 2e-9, True) == pytest.approx(0.305e-9, abs=0.01e-9)


def test_energy_known_answer_and_sign():
    # 1 mA drawn for 2 ns from 1.8 V is 3.6 pJ; ngspice gives the source current as negative
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time >= 1e-9) & (time <= 3e-9), -1e-3, 0.0)
    assert waves.energy(time, current, 1.8, 0, 4e-9) == pytest.approx(3.6e-12, rel=0.02)
    assert waves.energy(time, -current, 1.8, 0, 4e-9) == pytest.approx(-3.6e-12, rel=0.02)
    assert waves.energy(time, current, 1.8, 0, 2e-9) == pytest.approx(1.8e-12, rel=0.02)


def test_column_of_each_bit():
    assert [waves.column(0, bit) for bit in range(4)] == [0, 4, 8, 12]
    assert [waves.column(7, bit) for bit in range(4)] == [3, 7, 11, 15]


def test_read_missing_and_garbled(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.data")
    bad = tmp_path / "bad.data"
    bad.write_text("time v(a)\n0 0.1\n1e-9 x\n2e-9 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.read(bad)
    short = tmp_path / "short.data"
    short.write_text("time v(a) v(b)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.read(short)
    backwards = tmp_path / "backwards.data"
    backwards.write_text("time v(a)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(waves.WaveError):
        waves.read(backwards)


def test_judge_needs_its_nets(tmp_path):
    path = tmp_path / "w.data"
    time = np.linspace(0, 10e-9, 11)
    write(path, ["time", "v(clk)"], [time, time * 0])
    with pytest.raises(waves.WaveError):
        waves.judge(path, [(False, 0, 0)], 5.0, 0.0, 1.8)


def test_table_picks_worst_in_both_orders():
    base = {"bit_errors": [0], "read_energy_pj": [1.0], "write_energy_pj": [2.0], "qlat_preb_margin_ns": [0.3, 0.1],
            "code": [1]}
    for access, split in (([1.0, 2.0], [70.0, 90.0]), ([2.0, 1.0], [90.0, 70.0])):
        rows = dict((name, value) for name, value, _ in table.rows(base | {"access_ns": access, "split_mv": split}))
        assert rows["read access, worst (ns)"] == "2.000"
        assert rows["bitline split at SAE, least (mV)"] == "70.0"
        assert rows["bitline split at SAE, most (mV)"] == "90.0"
        assert rows["QLAT to PREB margin, least (ns)"] == "0.100"


def test_table_missing_figure_fails():
    with pytest.raises(ValueError):
        table.rows({"bit_errors": [0]})
    assert table.figures("access_ns = 1.5\nnoise\nsplit_mv = 7e1\n") == {"access_ns": [1.5], "split_mv": [70.0]}


def test_split_sign_follows_the_stored_bit():
    time = np.array([0.0, 1e-9])
    data = {"time": time, "v(xdut.bl4)": np.array([1.8, 1.7]), "v(xdut.blb4)": np.array([1.8, 1.8])}
    # word 0, bit 1 sits in column 4; a stored 0 pulls BL down
    assert waves.split(data, 1e-9, 0, 0b0000, 1) == pytest.approx(100.0)
    assert waves.split(data, 1e-9, 0, 0b0010, 1) == pytest.approx(-100.0)
    assert waves.split(data, 0.5e-9, 0, 0b0000, 1) == pytest.approx(50.0)


def test_data_line_split_and_missing_lines():
    time = np.array([0.0, 1e-9])
    data = {"time": time, "v(xdut.dl1)": np.array([1.8, 1.8]), "v(xdut.dlb1)": np.array([1.8, 1.6])}
    # a stored 1 pulls BLB, and so DLB, down
    assert waves.split(data, 1e-9, 0, 0b0010, 1, "data") == pytest.approx(200.0)
    assert waves.split(data, 1e-9, 0, 0b0000, 1, "data") == pytest.approx(-200.0)
    with pytest.raises(waves.WaveError):
        waves.split(data, 1e-9, 0, 0b0010, 2, "data")
    with pytest.raises(ValueError):
        waves.split(data, 1e-9, 0, 0b0010, 1, "word")


def test_kick_is_the_highest_bitline_above_the_supply():
    time = np.linspace(0, 2e-9, 5)
    data = {"time": time, "v(xdut.bl0)": np.array([1.8, 1.9, 1.8, 1.8, 1.8]),
            "v(xdut.blb3)": np.array([1.8, 1.8, 1.8, 2.1, 1.8]), "v(xdut.dl0)": np.full(5, 2.5)}
    assert waves.kick(data, 0, 2e-9, 1.8) == pytest.approx(300.0)
    assert waves.kick(data, 0, 0.6e-9, 1.8) == pytest.approx(100.0)
    with pytest.raises(waves.WaveError):
        waves.kick({"time": time, "v(xdut.dl0)": np.full(5, 1.8)}, 0, 2e-9, 1.8)
    with pytest.raises(waves.WaveError):
        waves.kick(data, 3e-9, 4e-9, 1.8)


def rest_waves(outp_rest, outn_rest):
    # sae rises from 1 ns over 200 ps, and the outputs dip together from 1.04 ns as the tail fires
    time = np.linspace(0, 3e-9, 3001)
    sae = np.clip((time - 1e-9) / 0.2e-9, 0, 1) * 1.8
    dip = np.clip((time - 1.04e-9) / 0.1e-9, 0, 1) * 0.3
    return {"time": time, "v(xdut.sae)": sae,
            "v(xdut.outp0)": outp_rest - dip, "v(xdut.outn0)": outn_rest - dip}


def test_rest_is_taken_where_sae_starts_to_rise():
    level, difference = waves.rest(rest_waves(1.0, 0.9), 0, 0, 3e-9, 1.8)
    # sae passes 0.18 V at 1.02 ns, before the dip starts at 1.04 ns
    assert level == pytest.approx(0.95, abs=1e-4)
    assert difference == pytest.approx(0.1, abs=1e-4)
    level, difference = waves.rest(rest_waves(0.9, 1.0), 0, 0, 3e-9, 1.8)
    assert level == pytest.approx(0.95, abs=1e-4)
    assert difference == pytest.approx(0.1, abs=1e-4)


def test_rest_ignores_a_falling_sae_and_needs_its_nets():
    falling = rest_waves(1.0, 1.0)
    falling["v(xdut.sae)"] = 1.8 - falling["v(xdut.sae)"]
    with pytest.raises(waves.WaveError):
        waves.rest(falling, 0, 0, 3e-9, 1.8)
    with pytest.raises(waves.WaveError):
        waves.rest(rest_waves(1.0, 1.0), 0, 1.5e-9, 3e-9, 1.8)
    missing = rest_waves(1.0, 1.0)
    del missing["v(xdut.outn0)"]
    with pytest.raises(waves.WaveError):
        waves.rest(missing, 0, 0, 3e-9, 1.8)
