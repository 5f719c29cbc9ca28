import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
import gen_delay_chain  # noqa: E402

COMMITTED = ROOT / "netlist" / "delay_chain.sp"


def devices(text):
    """(name, drain, gate, source, kind) of every kit MOSFET in the text."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and "fet_01v8" in fields[5]:
            found.append((fields[0], fields[1], fields[2], fields[3], "n" if "nfet" in fields[5] else "p"))
    return found


def settle(text, inputs):
    """Static levels of every gate output, by switch-level evaluation of the pull-down networks."""
    nets = {device[1] for device in devices(text)} | {device[3] for device in devices(text)}
    levels = dict(inputs, VDD=1, VSS=0)
    outputs = {device[1] for device in devices(text) if device[4] == "p" and device[3] == "VDD"}
    outputs |= {device[1] for device in devices(text) if device[4] == "p" and device[1].startswith(("ENB", "EN"))}
    for _ in range(10):
        for out in sorted(outputs):
            # low when an nmos path of conducting devices reaches VSS
            reached, frontier = {out}, [out]
            while frontier:
                node = frontier.pop()
                for name, drain, gate, source, kind in devices(text):
                    if kind != "n" or levels.get(gate) != 1:
                        continue
                    for here, there in ((drain, source), (source, drain)):
                        if here == node and there not in reached:
                            reached.add(there)
                            frontier.append(there)
            levels[out] = 0 if "VSS" in reached else 1
    assert nets
    return levels


def decode_only(text):
    lines = text.splitlines()
    start = lines.index("* trim decode, static")
    stop = lines.index("* tapped chain")
    return "\n".join(lines[start:stop])


def test_committed_netlist_is_the_generated_one():
    assert COMMITTED.read_text() == gen_delay_chain.netlist()


@pytest.mark.parametrize("code", range(8))
def test_thermometer_enables(code):
    trims = {f"TRIM{bit}": (code >> bit) & 1 for bit in range(3)}
    levels = settle(decode_only(gen_delay_chain.netlist()), trims)
    for k in range(1, gen_delay_chain.TAPS):
        enable = trims["TRIM2"] if k == 4 else levels[f"EN{k}"]
        assert enable == int(code >= k), f"EN{k} at code {code}"
        assert levels[f"ENB{k}"] == int(code < k), f"ENB{k} at code {code}"


def test_every_tap_reaches_the_mux_output_through_three_devices():
    found = devices(gen_delay_chain.netlist())
    by_name = {device[0]: device for device in found}
    foot = by_name["XMF"]
    assert foot[1] == "TAPB" and foot[2] == "WERB"
    taps = ["DET"] + [f"T{k}" for k in range(1, gen_delay_chain.TAPS)]
    for k, tap in enumerate(taps):
        upper, lower = by_name[f"XMT{k}"], by_name[f"XMS{k}"]
        assert upper[1] == foot[3] and upper[2] == tap
        assert lower[1] == upper[3] and lower[3] == "VSS"
        assert lower[2] == (f"ENB{k + 1}" if k + 1 < gen_delay_chain.TAPS else "VDD")
    # no other device pulls the mux output down
    assert [device[0] for device in found if device[4] == "n" and "TAPB" in (device[1], device[3])] == ["XMF"]


def test_chain_stages_follow_each_other():
    stages = [line.split() for line in gen_delay_chain.netlist().splitlines() if line.startswith("XS")]
    assert len(stages) == gen_delay_chain.TAPS - 1
    for k, fields in enumerate(stages, start=1):
        assert fields[1] == ("DET" if k == 1 else f"T{k - 1}") and fields[3] == f"T{k}"
        assert fields[-1] == "delay_stage"
