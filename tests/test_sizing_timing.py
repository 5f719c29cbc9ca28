import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import precharge  # noqa: E402
import timing  # noqa: E402

DEVICE = "XM1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"


# split formulas

def test_s_replica_known_answer():
    # 0.9 V of swing on 40 fF over 20 cells against a 30 fF bitline is 60 mV
    assert timing.s_replica(1.8, 0.9, 40e-15, 20, 30e-15) == pytest.approx(0.060, rel=1e-9)


def test_s_replica_scales_with_swing_and_cells():
    base = timing.s_replica(1.8, 1.2, 40e-15, 20, 40e-15)
    assert timing.s_replica(1.8, 0.6, 40e-15, 20, 40e-15) == pytest.approx(2 * base, rel=1e-9)
    assert timing.s_replica(1.8, 1.2, 40e-15, 40, 40e-15) == pytest.approx(base / 2, rel=1e-9)


def test_s_replica_trip_above_supply_raises():
    with pytest.raises(ValueError):
        timing.s_replica(1.8, 1.9, 40e-15, 20, 30e-15)


def test_s_replica_missing_load_raises():
    with pytest.raises(ValueError):
        timing.s_replica(1.8, 0.9, None, 20, 30e-15)


def test_read_load_known_answer():
    # 30 uA for 200 ps is 6 fC; 60 mV needs 100 fF, of which the column holds 40 fF
    assert timing.read_load(30e-6, 200e-12, 0.060, 40e-15) == pytest.approx(60e-15, rel=1e-9)
    # twice the tail needs twice the read load
    assert timing.read_load(30e-6, 400e-12, 0.060, 40e-15) == pytest.approx(160e-15, rel=1e-9)


def test_read_load_is_zero_when_the_column_suffices():
    assert timing.read_load(30e-6, 200e-12, 0.060, 150e-15) == 0.0


@pytest.mark.parametrize("bad", [dict(current=-30e-6), dict(tail=0.0), dict(target=None), dict(column_load=float("nan"))])
def test_read_load_refuses_a_bad_input(bad):
    values = dict(current=30e-6, tail=200e-12, target=0.060, column_load=40e-15)
    values.update(bad)
    with pytest.raises(ValueError):
        timing.read_load(**values)


def test_mim_edge_known_answer():
    # 50 fF at 2 fF/um^2 is 25 um^2, a 5 um square
    assert timing.mim_edge(50e-15) == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(ValueError):
        timing.mim_edge(0.0)


def test_mim_in_reads_the_committed_netlists():
    # the read load's plates, each with its w and l
    assert timing.mim_in(precharge.read_cell("read_load"), "XCDL0") > 50e-15
    assert timing.mim_in(precharge.read_cell("read_load"), "XCDLB3") > 50e-15


@pytest.mark.parametrize("text", [
    "XCDL0 DL0 YDL0 sky130_fd_pr__cap_mim_m3_1 w=6.9\n",
    "XCDL0 DL0 YDL0 sky130_fd_pr__nfet_01v8 w=6.9 l=6.9\n",
    "XCDL0 DL0 YDL0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9\nXCDL0 DL0 Y sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n",
    "",
])
def test_mim_in_refuses_a_garbled_capacitor(text):
    with pytest.raises(precharge.NetlistError):
        timing.mim_in(text, "XCDL0")


def test_step_known_answer():
    # 0.25 mV/ps for 100 ps is 25 mV
    assert timing.split_step(0.25e9, 100e-12) == pytest.approx(0.025, rel=1e-9)


def test_step_negative_delay_raises():
    with pytest.raises(ValueError):
        timing.split_step(0.25e9, -100e-12)


# worst corner

def test_worst_corner_largest_in_both_orders():
    assert precharge.worst_corner({"tt": 0.4e-9, "fs": 0.6e-9}) == ("fs", 0.6e-9)
    assert precharge.worst_corner({"fs": 0.6e-9, "tt": 0.4e-9}) == ("fs", 0.6e-9)


def test_worst_corner_smallest_in_both_orders():
    assert precharge.worst_corner({"sf": 0.030, "ss": 0.020}, larger_is_worse=False) == ("ss", 0.020)
    assert precharge.worst_corner({"ss": 0.020, "sf": 0.030}, larger_is_worse=False) == ("ss", 0.020)


def test_worst_corner_refuses_a_missing_value():
    with pytest.raises(ValueError):
        precharge.worst_corner({"tt": 0.4e-9, "fs": None})
    with pytest.raises(ValueError):
        precharge.worst_corner({})


# netlist reading

def test_device_sizes_reads_width_and_length():
    text = ".subckt precharge BL BLB PREB VDD\n* pull-up\n" + DEVICE + "\n.ends\n"
    assert precharge.device_sizes(text) == {"XM1": (1.0, 0.15)}


@pytest.mark.parametrize("garbled", [
    DEVICE.replace("w=1 ", "w=1u0 "),
    DEVICE.replace("w=1 ", ""),
    DEVICE.replace(" ad=0.29", ""),
    DEVICE.replace("l=0.15", "l=-0.15"),
    "XM1 BL PREB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
])
def test_garbled_device_line_raises(garbled):
    with pytest.raises(precharge.NetlistError):
        precharge.device_sizes(".subckt precharge BL BLB PREB VDD\n" + garbled + "\n.ends\n")


def test_empty_netlist_raises():
    with pytest.raises(precharge.NetlistError):
        precharge.device_sizes(".subckt empty A B\n.ends\n")


def test_unequal_group_raises():
    sizes = {"XM1": (1.0, 0.15), "XM2": (2.0, 0.15)}
    with pytest.raises(precharge.NetlistError):
        precharge.group_width(sizes, ["XM1", "XM2"])


def test_resized_changes_width_and_junctions():
    text = ".subckt precharge BL BLB PREB VDD\n" + DEVICE + "\n.ends\n"
    changed = precharge.resized(text, "precharge_0", {"XM1": 2.0})
    assert changed.startswith(".subckt precharge_0 BL BLB PREB VDD")
    assert precharge.device_sizes(changed) == {"XM1": (2.0, 0.15)}
    assert "ad=0.58" in changed
    with pytest.raises(precharge.NetlistError):
        precharge.resized(text, "precharge_1", {"XM9": 2.0})


def test_mismatch_flag_at_a_quarter():
    assert precharge.differs(1.3, 1.0)
    assert precharge.differs(0.7, 1.0)
    assert not precharge.differs(1.2, 1.0)
    assert "MISMATCH" in precharge.size_line("pull-up", 0.6, 1.0, "reason")
    assert "MISMATCH" not in precharge.size_line("pull-up", 1.1, 1.0, "reason")


def test_count_instances():
    text = "X1 RBL RWL VDD VSS replica_cell\nX2 RBL RWL VDD VSS replica_cell\nXG1 VSS RWL VSS VSS nfet\n"
    assert timing.count_instances(text, "replica_cell") == 2
    with pytest.raises(precharge.NetlistError):
        timing.count_instances("X1 replica_cell\n", "replica_cell")


# replica column

def test_committed_replica_has_no_trim():
    text = precharge.read_cell("replica_column")
    assert timing.count_instances(text, "replica_cell") >= 1
    ports = text.splitlines()[0].split()[2:]
    assert not [port for port in ports if port.startswith("TRIM")]


def test_write_stage_count():
    text = ("XS1 DET EN1 T1 VDD VSS delay_stage\nXW1 DET WER W1 VDD VSS delay_stage\n"
            "XW2 W1 WER W2 VDD VSS delay_stage\n")
    assert timing.write_stage_count(text) == 2
    with pytest.raises(precharge.NetlistError):
        timing.write_stage_count("XS1 DET EN1 T1 VDD VSS delay_stage\n")
