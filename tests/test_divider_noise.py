import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit  # noqa: E402
import sense_amp  # noqa: E402

BOLTZMANN = 1.380649e-23


def divider_noise(corner):
    """Resistance and output noise density at 1 MHz of the row's keeper divider, from ngspice's .noise."""
    vdd = kit.CORNERS[corner]["vdd"]
    temperature = kit.CORNERS[corner]["temp"] + 273.15
    # .noise needs the default solver, since KLU breaks it
    deck = f"""* keeper divider noise
{sense_amp.header(corner)}Vsupply vdd 0 {vdd} ac 0
{sense_amp.keeper()}.control
set num_threads=1
op
let r_total = v(vdd) / (-i(vsupply))
echo "r_total = $&r_total"
noise v(vmid) vsupply lin 1 1e6 1e6
setplot noise1
let density = onoise_spectrum
echo "density = $&density"
.endc
.end
"""
    figures, _ = kit.run(deck)
    for name in ("r_total", "density"):
        if name not in figures:
            raise kit.SpiceError(f"the noise deck gave no {name}")
    return figures["r_total"], figures["density"], temperature


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_poly_divider_makes_thermal_noise(corner):
    r_total, density, temperature = divider_noise(corner)
    # two equal halves seen in parallel from vmid
    expected = math.sqrt(4 * BOLTZMANN * temperature * r_total / 4)
    assert density == pytest.approx(expected, rel=0.2)


def test_divider_draws_under_two_microamps_at_ff():
    r_total, _, _ = divider_noise("ff")
    assert kit.CORNERS["ff"]["vdd"] / r_total < 2e-6
