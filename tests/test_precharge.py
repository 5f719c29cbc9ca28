import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import precharge  # noqa: E402


def subckt_ports(name):
    text = (ROOT / "netlist" / f"{name}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    return match.group(1).split()


def test_read_path_gives_the_amplifier_every_port():
    lines = precharge.read_path("k0_", "bl", "blb")
    amplifier = [line for line in lines if line.split()[-1] == "sense_amp"]
    assert len(amplifier) == 1
    assert len(amplifier[0].split()) - 2 == len(subckt_ports("sense_amp"))


def test_read_path_feeds_vmid_from_its_own_divider():
    lines = precharge.read_path("k0_", "bl", "blb")
    divider = [line for line in lines if "res_high_po" in line]
    assert len(divider) == 2
    assert all("k0_vmid" in line for line in divider)


def test_slowest_corner_sets_the_pullup_in_both_orders():
    fast = {0.42: (0.7e-9, 0), 0.6: (0.6e-9, 0)}
    slow = {0.42: (1.3e-9, 0), 0.6: (1.1e-9, 0)}
    assert precharge.slowest_passing({"fs": fast, "ss": slow}, 1.2e-9) == (0.6, "ss", 1.1e-9)
    assert precharge.slowest_passing({"ss": slow, "fs": fast}, 1.2e-9) == (0.6, "ss", 1.1e-9)
    assert precharge.slowest_passing({"ss": slow, "fs": fast}, 1.4e-9) == (0.42, "ss", 1.3e-9)


def test_a_restore_that_never_completes_fails():
    results = {"fs": {0.42: (math.inf, 0), 0.6: (0.5e-9, 0)}, "ss": {0.42: (0.9e-9, 0), 0.6: (0.8e-9, 0)}}
    assert precharge.slowest_passing(results, 1.2e-9)[0] == 0.6
    with pytest.raises(ValueError):
        precharge.slowest_passing({"fs": {0.42: (math.inf, 0)}}, 1.2e-9)


@pytest.mark.parametrize("results", [
    {},
    {"fs": {}},
    {"fs": {0.42: (0.5e-9, 0)}, "ss": {0.6: (0.5e-9, 0)}},
    {"fs": {0.42: (None, 0)}},
    {"fs": {0.42: (math.nan, 0)}},
    {"fs": {0.42: (-1e-10, 0)}},
])
def test_slowest_passing_refuses_missing_and_garbled_results(results):
    with pytest.raises(ValueError):
        precharge.slowest_passing(results, 1.2e-9)
