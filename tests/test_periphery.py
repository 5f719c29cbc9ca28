import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import periphery  # noqa: E402


def test_need_returns_figure():
    assert periphery.need({"wl_delay_ps": 161.8}, "wl_delay_ps") == 161.8


def test_need_refuses_missing_and_garbled():
    with pytest.raises(KeyError):
        periphery.need({"wl_rise_ps": 90.0}, "wl_delay_ps")
    with pytest.raises(ValueError):
        periphery.need({"wl_delay_ps": math.nan}, "wl_delay_ps")
    with pytest.raises(ValueError):
        periphery.need({"wl_delay_ps": "fast"}, "wl_delay_ps")


def test_worst_in_both_orders():
    assert periphery.worst([125e-12, 157e-12]) == 157e-12
    assert periphery.worst([157e-12, 125e-12]) == 157e-12


def test_worst_refuses_empty_and_garbled():
    with pytest.raises(ValueError):
        periphery.worst([])
    with pytest.raises(ValueError):
        periphery.worst([1e-12, None])
    with pytest.raises(ValueError):
        periphery.worst([math.inf, 1e-12])


def test_pick_first_takes_smallest_passing():
    assert periphery.pick_first([1, 2, 3, 4], lambda k: k >= 3) == 3
    assert periphery.pick_first([4, 3, 2, 1], lambda k: k >= 3) == 4


def test_pick_first_with_nothing_passing_raises():
    with pytest.raises(ValueError):
        periphery.pick_first([1, 2], lambda k: k > 5)
    with pytest.raises(ValueError):
        periphery.pick_first([], lambda k: True)


def test_captured_uses_ten_percent_pushout():
    assert periphery.captured(109e-12, 100e-12)
    assert not periphery.captured(111e-12, 100e-12)
    assert not periphery.captured(-1.0, 100e-12)
    with pytest.raises(ValueError):
        periphery.captured(None, 100e-12)
    with pytest.raises(ValueError):
        periphery.captured(100e-12, 0.0)


def test_bisect_windows_finds_each_group_threshold():
    thresholds = {"setup": 123e-12, "hold": -47e-12}

    def evaluate(middles):
        return {group: offset >= thresholds[group] for group, offset in middles.items()}

    windows = periphery.bisect_windows(evaluate, ["setup", "hold"], -0.2e-9, 0.4e-9, 10)
    step = 0.6e-9 / 2 ** 10
    for group, threshold in thresholds.items():
        assert threshold <= windows[group] <= threshold + step


def test_bisect_windows_errs_on_the_passing_side():
    windows = periphery.bisect_windows(lambda m: {g: True for g in m}, ["a"], 0.0, 1.0, 3)
    assert windows["a"] == pytest.approx(0.125)
    windows = periphery.bisect_windows(lambda m: {g: False for g in m}, ["a"], 0.0, 1.0, 3)
    assert windows["a"] == pytest.approx(1.0)


def test_bisect_windows_refuses_bad_input():
    with pytest.raises(ValueError):
        periphery.bisect_windows(lambda m: {}, ["a"], 0.0, 1.0, 2)
    with pytest.raises(ValueError):
        periphery.bisect_windows(lambda m: m, ["a"], 1.0, 0.0, 2)
    with pytest.raises(ValueError):
        periphery.bisect_windows(lambda m: m, [], 0.0, 1.0, 2)


def test_netlist_sizes_reads_devices():
    text = "\n".join([
        ".subckt inv A Y VDD VSS",
        "* pmos twice nmos",
        "XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3",
        "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4",
        "Cwire_est_y Y VSS 2f",
        ".ends inv"])
    assert periphery.netlist_sizes(text) == {"XMP": (0.84, 0.15), "XMN": (0.42, 1.0)}


def test_netlist_sizes_refuses_garbled():
    with pytest.raises(ValueError):
        periphery.netlist_sizes("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    with pytest.raises(ValueError):
        periphery.netlist_sizes("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 ad=1 as=1 pd=1 ps=1")
    with pytest.raises(ValueError):
        periphery.netlist_sizes(".subckt empty A\n.ends empty")


def test_netlists_match_the_sizing_step():
    root = Path(__file__).resolve().parent.parent / "netlist"
    makers = {"dff": periphery.dff_lines, "wl_driver": periphery.wl_driver_lines,
              "row_predecoder": periphery.predecoder_lines, "col_select": periphery.col_select_lines,
              "out_latch": periphery.out_latch_lines, "write_driver": periphery.write_driver_lines}
    counts = {"dff": 18, "wl_driver": 8, "row_predecoder": 56, "col_select": 52, "out_latch": 18,
              "write_driver": 11}
    for cell, make in makers.items():
        drawn = periphery.netlist_sizes((root / f"{cell}.sp").read_text())
        assert drawn == periphery.netlist_sizes("\n".join(make(periphery.PICKS[cell]))), cell
        assert len(drawn) == counts[cell], cell


def test_cheapest_takes_least_energy_that_passes_in_both_orders():
    results = [{"energy": 3.0, "delay": 1.0}, {"energy": 1.0, "delay": 5.0}, {"energy": 2.0, "delay": 2.0}]
    assert periphery.cheapest([0, 1, 2], results, lambda r: r["delay"] <= 2.0) == 2
    assert periphery.cheapest([0, 1, 2], results[::-1], lambda r: r["delay"] <= 2.0) == 0
    with pytest.raises(ValueError):
        periphery.cheapest([0, 1, 2], results, lambda r: r["delay"] <= 0.5)


def test_nand_pmos_widths_per_input():
    lines = periphery.nand("M1", ["WLEN", "P1", "P0"], "wlb", 0.84, [1.68, 0.42, 0.42])
    sizes = periphery.netlist_sizes("\n".join(lines))
    assert sizes["XM1P0"] == (1.68, 0.15) and sizes["XM1P1"] == (0.42, 0.15) and sizes["XM1P2"] == (0.42, 0.15)
    assert all(sizes[f"XM1N{k}"] == (0.84, 0.15) for k in range(3))
    assert "XM1N2 M1_s1 P0 VSS VSS" in lines[-1]


def test_wl_size_sets_the_wlen_pmos_from_its_ratio():
    assert periphery.wl_size(3.0, 4.5, 0.84, 1.5)["nand_p"] == pytest.approx(1.26)
    assert periphery.wl_size(3.0, 4.5, 0.84)["nand_p"] == pytest.approx(1.68)
    lines = periphery.wl_driver_lines(periphery.wl_size(3.0, 4.5, 0.84, 1.5))
    sizes = periphery.netlist_sizes("\n".join(lines))
    assert sizes["XM1P0"] == (1.26, 0.15) and sizes["XM1P1"] == (0.42, 0.15)
