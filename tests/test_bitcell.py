import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import bitcell  # noqa: E402

STEP = 0.001


def _samples(top):
    count = round(top / STEP)
    return [k * STEP for k in range(count + 1)]


def step_inverter(top, threshold):
    return lambda x: top if x < threshold else 0.0


def linear_inverter(top, gain):
    return lambda x: min(top, max(0.0, top / 2 - gain * (x - top / 2)))


def butterfly(top, first, second):
    """Curves of y = first(x) and x = second(y), as the bench forms them."""
    return ([(x, first(x)) for x in _samples(top)], [(second(y), y) for y in _samples(top)])


def test_ideal_inverters_give_half_the_supply():
    snm, upper, lower = bitcell.butterfly_snm(*butterfly(1.8, step_inverter(1.8, 0.9), step_inverter(1.8, 0.9)))
    assert upper == pytest.approx(0.9, abs=3 * STEP)
    assert lower == pytest.approx(0.9, abs=3 * STEP)
    assert snm == pytest.approx(0.9, abs=3 * STEP)


def test_finite_gain_inverters_known_square():
    # clamped linear inverters of gain g give a square of side (VDD/2)(1 - 1/g)
    inverter = linear_inverter(1.8, 4.0)
    snm, upper, lower = bitcell.butterfly_snm(*butterfly(1.8, inverter, inverter))
    assert snm == pytest.approx(0.675, abs=3 * STEP)
    assert upper == pytest.approx(lower, abs=3 * STEP)


def test_smaller_upper_lobe_is_picked():
    # thresholds 0.3 and 0.5 of a 1 V supply: upper lobe 0.3, lower lobe 0.5
    snm, upper, lower = bitcell.butterfly_snm(*butterfly(1.0, step_inverter(1.0, 0.3), step_inverter(1.0, 0.5)))
    assert upper == pytest.approx(0.3, abs=3 * STEP)
    assert lower == pytest.approx(0.5, abs=3 * STEP)
    assert snm == pytest.approx(0.3, abs=3 * STEP)


def test_smaller_lower_lobe_is_picked():
    snm, upper, lower = bitcell.butterfly_snm(*butterfly(1.0, step_inverter(1.0, 0.7), step_inverter(1.0, 0.5)))
    assert upper == pytest.approx(0.5, abs=3 * STEP)
    assert lower == pytest.approx(0.3, abs=3 * STEP)
    assert snm == pytest.approx(0.3, abs=3 * STEP)


def test_curves_given_in_either_sweep_direction():
    first, second = butterfly(1.0, step_inverter(1.0, 0.3), step_inverter(1.0, 0.5))
    assert bitcell.butterfly_snm(first[::-1], second[::-1]) == pytest.approx(bitcell.butterfly_snm(first, second))


def test_monostable_cell_has_no_margin():
    # both halves skewed the same way cross once, so one lobe is gone
    first, second = butterfly(1.0, linear_inverter(1.0, 0.5), linear_inverter(1.0, 0.5))
    snm, _, _ = bitcell.butterfly_snm(first, second)
    assert snm == pytest.approx(0.0, abs=3 * STEP)


def test_garbled_curves_raise():
    first, second = butterfly(1.0, step_inverter(1.0, 0.5), step_inverter(1.0, 0.5))
    rising = [(x, x) for x, _ in first]
    with pytest.raises(bitcell.SnmError):
        bitcell.butterfly_snm(rising, second)
    with pytest.raises(bitcell.SnmError):
        bitcell.butterfly_snm(first, second[:2])
    with pytest.raises(bitcell.SnmError):
        bitcell.butterfly_snm(first[:500] + [(0.5, float("nan"))] + first[501:], second)
    with pytest.raises(bitcell.SnmError):
        bitcell.butterfly_snm(first, [(x, y, 0.0) for x, y in second])
    with pytest.raises(bitcell.SnmError):
        bitcell.butterfly_snm([(x + 5.0, y) for x, y in first], second)
    with pytest.raises((bitcell.SnmError, ValueError, TypeError)):
        bitcell.butterfly_snm(first, [("low", y) for _, y in second])


def test_netlist_devices_have_junctions():
    text = (ROOT / "netlist" / "bitcell.sp").read_text()
    devices = [line for line in text.splitlines() if line.upper().startswith("X")]
    assert len(devices) == 6
    for line in devices:
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=", line), line
    assert text.splitlines()[0].split() == [".subckt", "bitcell", "BL", "BLB", "WL", "VDD", "VSS"]


def test_read_netlist_round_trip(tmp_path):
    sizes = bitcell.Sizes(access_w=0.42, access_l=2.5, down_w=0.5, down_l=0.15, up_w=0.42, up_l=1.2)
    path = tmp_path / "bitcell.sp"
    path.write_text(bitcell.subckt(sizes))
    assert bitcell.read_netlist(path) == sizes


def test_read_netlist_without_a_pull_up_raises(tmp_path):
    path = tmp_path / "bitcell.sp"
    text = bitcell.subckt(bitcell.Sizes())
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XP1")))
    with pytest.raises(ValueError):
        bitcell.read_netlist(path)


# the bench's own margin search, run on stand-in cells whose halves are clamped linear inverters
STAND_IN = """.subckt bitcell BL BLB WL VDD VSS
Bq nq 0 V = max(0, min({vdd}, {vdd} / 2 - {gain} * (v(QB) - {second})))
Rq nq Q 1
Bqb nqb 0 V = max(0, min({vdd}, {vdd} / 2 - {gain} * (v(Q) - {first})))
Rqb nqb QB 1
.ends
"""


def bench_figures(first, second, gain, vdd=1.8):
    title, rest = (ROOT / "bench" / "snm.sp").read_text().split("\n", 1)
    cell = STAND_IN.format(vdd=vdd, gain=gain, first=first, second=second)
    figures, _ = bitcell.kit.run(f"{title}\n.param vdd={vdd}\n{cell}{rest}")
    return figures


def test_bench_known_square():
    figures = bench_figures(0.9, 0.9, 4.0)
    assert figures["rsnm_mv"] == pytest.approx(675, abs=5)


def test_bench_picks_the_smaller_lobe_in_both_orders():
    figures = bench_figures(0.54, 0.9, 200.0)
    assert figures["lobe_upper_mv"] == pytest.approx(540, abs=10)
    assert figures["lobe_lower_mv"] == pytest.approx(900, abs=10)
    assert figures["rsnm_mv"] == pytest.approx(540, abs=10)
    figures = bench_figures(1.26, 0.9, 200.0)
    assert figures["lobe_upper_mv"] == pytest.approx(900, abs=10)
    assert figures["lobe_lower_mv"] == pytest.approx(540, abs=10)
    assert figures["rsnm_mv"] == pytest.approx(540, abs=10)


def test_bench_gives_a_monostable_cell_no_margin():
    assert bench_figures(0.9, 0.9, 0.5)["rsnm_mv"] == pytest.approx(0, abs=2)
