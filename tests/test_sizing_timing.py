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


def test_replica_count_meets_its_target():
    # C_RBL = 20 fF + N x 1 fF, 0.6 V of swing, 80 fF bitline: 20 cells give 15 mV
    count = timing.replica_count(1.8, 1.2, 20e-15, 1e-15, 80e-15, 0.015)
    assert count == pytest.approx(20.0, rel=1e-9)
    assert timing.s_replica(1.8, 1.2, 20e-15 + count * 1e-15, count, 80e-15) == pytest.approx(0.015, rel=1e-9)


def test_replica_count_out_of_reach():
    assert timing.replica_count(1.8, 0.9, 20e-15, 1e-15, 40e-15, 0.015) is None


def test_step_known_answer():
    # 0.25 mV/ps for 100 ps is 25 mV
    assert timing.split_step(0.25e9, 100e-12) == pytest.approx(0.025, rel=1e-9)


def test_step_negative_delay_raises():
    with pytest.raises(ValueError):
        timing.split_step(0.25e9, -100e-12)


def test_stacks_nearest_target():
    assert timing.stacks_for_step({1: 0.050, 2: 0.027, 3: 0.020}, 0.025) == 2
    assert timing.stacks_for_step({3: 0.020, 2: 0.027, 1: 0.050}, 0.025) == 2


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


# replica copy with its precharge off

REPLICA = (".subckt replica_column START RWL DET VDD VSS\n"
           "X1 RBL RWL VDD VSS replica_cell\n"
           "XPRE RBL RBLB RWLD VDD precharge\n"
           "Cwire_est_rbl RBL VSS 5f\n"
           ".ends\n")


def test_replica_open_ties_the_precharge_gate():
    text = timing.replica_open(REPLICA)
    lines = text.splitlines()
    assert lines[0] == ".subckt replica_column_open START RWL DET VDD VSS"
    assert "XPRE RBL RBLB VDD VDD precharge" in lines
    assert "RWLD" not in text
    assert "X1 RBL RWL VDD VSS replica_cell" in lines
    assert timing.count_instances(text, "replica_cell") == 1


def test_replica_open_of_the_committed_netlist():
    text = timing.replica_open()
    assert text.startswith(".subckt replica_column_open START RWL DET VDD VSS")
    gates = [line.split()[3] for line in text.splitlines() if line.split() and line.split()[-1] == "precharge"]
    assert gates == ["VDD"]


@pytest.mark.parametrize("garbled", [
    REPLICA.replace("XPRE RBL RBLB RWLD VDD precharge\n", ""),
    REPLICA.replace("XPRE RBL RBLB RWLD VDD precharge", "XPRE RBL RWLD VDD precharge"),
    REPLICA.replace(".subckt replica_column ", ".subckt replica_row "),
    REPLICA.replace(".subckt replica_column START RWL DET VDD VSS\n", ""),
    "",
])
def test_replica_open_garbled_raises(garbled):
    with pytest.raises(precharge.NetlistError):
        timing.replica_open(garbled)
