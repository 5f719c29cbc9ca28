import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import energy  # noqa: E402
import waves  # noqa: E402

TOP = """* a small top level
.subckt gulch_ram CLK A0 Q0 VDD VSS
XRA0 A0 CLK AR0 AR0B VDD VSS dff
XPC0 BL0 BLB0 PREB VDD precharge
XWL0 P0 P1 WLEN WL0 VDD VSS wl_driver
XWLR VDD VDD WLEN WLR VDD VSS wl_driver
Cwire_est_wlr WLR VSS 100f
XARR BL0 BLB0
+ WL0 VDD VSS array
.ends
"""


def test_split_feeds_each_instance_from_its_own_source():
    text, instances = energy.split_top(TOP)
    assert [(name, row) for name, _, row, _ in instances] == [
        ("XRA0", "input registers"), ("XPC0", "precharge"), ("XWL0", "wordline drivers and wordlines"),
        ("XWLR", "wordline copy"), ("XARR", "array")]
    assert "vsupply_xra0 VDD vdd_xra0 0" in text
    assert "XRA0 A0 CLK AR0 AR0B vdd_xra0 VSS dff" in text
    # every supply pin of the copy moves, gate inputs tied to the supply too
    assert "XWLR vdd_xwlr vdd_xwlr WLEN WLR vdd_xwlr VSS wl_driver" in text
    assert "XARR BL0 BLB0 WL0 vdd_xarr VSS array" in text
    assert "Cwire_est_wlr WLR VSS 100f" in text
    assert text.startswith(".subckt gulch_ram CLK A0 Q0 VDD VSS\n")
    assert text.rstrip().endswith(".ends")


def test_split_of_the_committed_top_level():
    text, instances = energy.split_top(energy.TOP.read_text())
    rows = {row for _, _, row, _ in instances}
    assert rows <= set(energy.ROWS)
    assert {"input registers", "array", "precharge", "wordline drivers and wordlines"} <= rows
    assert all(source for _, _, _, source in instances)
    body = [line for line in text.splitlines()[1:-1] if line.strip() and not line.startswith("*")]
    assert not any(" VDD " in f" {line} " for line in body if not line.startswith("vsupply_"))


def test_split_refuses_an_instance_in_no_row():
    with pytest.raises(energy.SplitError, match="XTAP"):
        energy.split_top(TOP.replace("XPC0 BL0 BLB0 PREB VDD precharge",
                                     "XTAP T0 T1 TAP VDD VSS tap_mux"))


def test_split_refuses_garbled_and_missing_parts():
    with pytest.raises(energy.SplitError):
        energy.split_top(TOP.replace(".subckt gulch_ram", ".subckt other"))
    with pytest.raises(energy.SplitError):
        energy.split_top(TOP.replace(".ends", ""))
    with pytest.raises(energy.SplitError):
        energy.split_top(TOP.replace("Q0 VDD VSS", "Q0 VPWR VSS"))
    with pytest.raises(energy.SplitError, match="outside any block"):
        energy.split_top(TOP.replace("Cwire_est_wlr WLR VSS 100f", "Cdecap VDD VSS 1p"))
    with pytest.raises(energy.SplitError):
        energy.split_top(TOP.replace("XARR BL0 BLB0\n+ WL0 VDD VSS array\n", ""))
    with pytest.raises(energy.SplitError):
        energy.split_top("")


def synthetic(write_current, read_current, undivided_scale=1.0):
    """Two cycles of 5 ns after a dummy one: a write, then a read; one block draws a 2 ns pulse in each."""
    time = np.linspace(0, 17e-9, 1701)
    block = np.zeros_like(time)
    block[(time >= 7.5e-9) & (time < 9.5e-9)] = write_current
    block[(time >= 12.5e-9) & (time < 14.5e-9)] = read_current
    other = np.full_like(time, 1e-6)
    data = {"time": time, "i(v.xdut.vsupply_xra0)": block, "i(v.xdut.vsupply_xpc0)": other,
            "i(vdut)": -(block + other) * undivided_scale}
    instances = [("XRA0", "dff", "input registers", "vsupply_xra0"), ("XPC0", "precharge", "precharge", "vsupply_xpc0")]
    accesses = [(True, 0, 0), (False, 0, 0)]
    return data, instances, accesses


def test_block_energy_known_answer_and_sign():
    # 1 mA for 2 ns at 1.8 V is 3.6 pJ, and 1 uA over a 5 ns cycle is 9 fJ
    data, instances, accesses = synthetic(1e-3, 0.5e-3)
    energies = energy.block_energy(data, instances, accesses, 5.0, 2.0, 1.8)
    read, write = energies["input registers"]
    assert write == pytest.approx(3.6e-12, rel=0.02)
    assert read == pytest.approx(1.8e-12, rel=0.02)
    assert energies["precharge"][0] == pytest.approx(9e-15, rel=0.02)
    assert energies["undivided"][1] == pytest.approx(3.609e-12, rel=0.02)
    assert energies["array"] == (0.0, 0.0)
    read_total, write_total = energy.check_sum(energies)
    assert write_total == pytest.approx(energies["undivided"][1], rel=1e-9)
    assert read_total == pytest.approx(energies["undivided"][0], rel=1e-9)


def test_check_sum_fails_beyond_half_a_percent():
    data, instances, accesses = synthetic(1e-3, 0.5e-3, undivided_scale=1.01)
    energies = energy.block_energy(data, instances, accesses, 5.0, 2.0, 1.8)
    with pytest.raises(ValueError, match="sum"):
        energy.check_sum(energies)
    data, instances, accesses = synthetic(1e-3, 0.5e-3, undivided_scale=1.003)
    energy.check_sum(energy.block_energy(data, instances, accesses, 5.0, 2.0, 1.8))


def test_block_energy_refuses_missing_vectors_and_short_runs():
    data, instances, accesses = synthetic(1e-3, 0.5e-3)
    del data["i(v.xdut.vsupply_xpc0)"]
    with pytest.raises(waves.WaveError):
        energy.block_energy(data, instances, accesses, 5.0, 2.0, 1.8)
    data, instances, accesses = synthetic(1e-3, 0.5e-3)
    with pytest.raises(waves.WaveError):
        energy.block_energy(data, instances, accesses + [(False, 0, 0)], 5.0, 2.0, 1.8)
    with pytest.raises(ValueError):
        energy.block_energy(data, instances, accesses[:1], 5.0, 2.0, 1.8)


def test_unselected_wordline_in_both_orders():
    time = np.linspace(0, 17e-9, 1701)
    data = {"time": time}
    for row in range(16):
        data[f"v(xdut.wl{row})"] = np.zeros_like(time)
    data["v(xdut.wl0)"][(time > 8e-9) & (time < 9e-9)] = 1.8
    data["v(xdut.wl0)"][(time > 13e-9) & (time < 14e-9)] = 0.3
    data["v(xdut.wl4)"][(time > 13e-9) & (time < 14e-9)] = 1.8
    data["v(xdut.wl4)"][(time > 8e-9) & (time < 9e-9)] = 0.2
    # word 0 is row 0 in the first access and word 16 is row 4 in the second
    assert energy.unselected_wordline(data, [(True, 0, 0), (False, 16, 0)], 5.0, 2.0) == pytest.approx(0.3)
    data["v(xdut.wl0)"][(time > 13e-9) & (time < 14e-9)] = 0.1
    assert energy.unselected_wordline(data, [(True, 0, 0), (False, 16, 0)], 5.0, 2.0) == pytest.approx(0.2)
    del data["v(xdut.wl7)"]
    with pytest.raises(waves.WaveError):
        energy.unselected_wordline(data, [(True, 0, 0), (False, 16, 0)], 5.0, 2.0)


def test_split_deck_needs_one_include_save_and_wrdata():
    deck = "\n".join(["title", ".include /x/netlist/gulch_ram.sp", "save v(clk)", "wrdata out v(clk)", ".end"])
    text = energy.split_deck(deck, "/y/split.sp", ["vsupply_xra0"])
    assert ".include /y/split.sp" in text
    assert "save v(clk) i(v.xdut.vsupply_xra0)" in text
    assert "wrdata out v(clk) i(v.xdut.vsupply_xra0)" in text
    with pytest.raises(energy.SplitError):
        energy.split_deck(deck.replace("save v(clk)\n", ""), "/y/split.sp", ["vsupply_xra0"])


def test_bench_stops_on_an_unknown_corner():
    import subprocess
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "energy.py"), "--corner", "nokit"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "unknown corner" in result.stderr
    assert "pJ" not in result.stdout
    assert not (ROOT / "build" / "energy" / "nokit").exists()
