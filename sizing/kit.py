"""ngspice runs on the kit's devices at the locked corners, for the sizing steps and their tests."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": -40, "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 125, "rescap": "res_low__cap_low"},
    "sf": {"process": "sf", "vdd": 1.98, "temp": -40, "rescap": "res_typical__cap_typical"},
    "fs": {"process": "fs", "vdd": 1.62, "temp": 125, "rescap": "res_typical__cap_typical"},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def header(corner, mismatch=False):
    """Model includes for one corner, loaded file by file to avoid the slow .lib call."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    process = setting["process"]
    continuous = COMBINED / "continuous"
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_nom.spice",
        f".include {continuous}/parameters_cap_nom.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{setting['rescap']}.spice",
        f".include {COMBINED}/rescap/{setting['rescap']}__lin.spice",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder=None, timeout=1800):
    """Run one ngspice deck in batch mode on one thread and return its 'name = number' figures."""
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (work / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
        output = result.stdout + result.stderr
        problems = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
        if result.returncode != 0 or problems:
            raise SpiceError(f"ngspice failed ({result.returncode}): " + "; ".join(problems[:5]))
        figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures, output


def junctions(width, diffusion=0.29):
    """ad, as, pd, ps for a single-finger device with its diffusion length beside the gate."""
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
