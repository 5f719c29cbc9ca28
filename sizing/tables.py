#!/usr/bin/env python3
"""gm/ID and inverter delay tables of nfet_01v8 and pfet_01v8, made by ngspice at the locked corners."""

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE_FILE = ROOT / "build" / "sizing" / "tables.json"

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = (0.15, 0.5, 1.0, 2.0)
SWEEP_STEP = 0.01
FANOUTS = (1, 4, 16)

# inverter of the delay table, minimum length
INVERTER_WN = 0.84
INVERTER_WP = 1.68
INVERTER_L = 0.15

# constant-current threshold: VGS where ID = 100 nA x W/L
VT_CURRENT = 1e-7
CURRENT_FLOOR = 1e-9


class TableError(ValueError):
    pass


def _length_key(l):
    return f"{l:g}"


def _gmid_deck(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    lines = ["gm/id sweep", kit.header(corner).rstrip()]
    lines += ["Vgn gn 0 0", f"Vdn dn 0 {vdd / 2:g}", f"Vsp sp 0 {vdd:g}", "Vgp sp gp 0", f"Vdp dp 0 {vdd / 2:g}"]
    for index, l in enumerate(LENGTHS):
        junction = kit.junctions(1.0)
        lines.append(f"Vmn{index} dn dn{index} 0")
        lines.append(f"XN{index} dn{index} gn 0 0 {DEVICES['nfet']} w=1 l={l:g} {junction}")
        lines.append(f"Vmp{index} dp{index} dp 0")
        lines.append(f"XP{index} dp{index} gp sp sp {DEVICES['pfet']} w=1 l={l:g} {junction}")
    lines.append(".control")
    lines.append(f"dc Vgn 0 {vdd:g} {SWEEP_STEP:g}")
    saved = " ".join(f"i(Vmn{index})" for index in range(len(LENGTHS)))
    lines.append(f"wrdata {{folder}}/nfet.txt {saved}")
    lines.append(f"dc Vgp 0 {vdd:g} {SWEEP_STEP:g}")
    saved = " ".join(f"i(Vmp{index})" for index in range(len(LENGTHS)))
    lines.append(f"wrdata {{folder}}/pfet.txt {saved}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read_wrdata(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        values = [float(part) for part in parts]
        # wrdata repeats the scale before every vector
        rows.append((values[0], [values[2 * k + 1] for k in range(columns)]))
    return rows


def _gradient(x, y):
    result = []
    for k in range(len(x)):
        low, high = max(k - 1, 0), min(k + 1, len(x) - 1)
        result.append((y[high] - y[low]) / (x[high] - x[low]))
    return result


def _threshold(vgs, id_w, l):
    target = VT_CURRENT / l
    for k in range(1, len(vgs)):
        if id_w[k - 1] < target <= id_w[k]:
            fraction = (math.log(target) - math.log(id_w[k - 1])) / (math.log(id_w[k]) - math.log(id_w[k - 1]))
            return vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1])
    raise TableError(f"no threshold crossing for l={l}")


def make_gmid(corner):
    with tempfile.TemporaryDirectory() as folder:
        deck = _gmid_deck(corner).replace("{folder}", folder)
        kit.run(deck)
        result = {}
        for device in DEVICES:
            rows = _read_wrdata(os.path.join(folder, f"{device}.txt"), len(LENGTHS))
            vgs = [row[0] for row in rows]
            per_length = {}
            for index, l in enumerate(LENGTHS):
                id_w = [max(abs(row[1][index]), 1e-18) for row in rows]
                gm = _gradient(vgs, id_w)
                gm_id = [g / i for g, i in zip(gm, id_w)]
                per_length[_length_key(l)] = {
                    "vgs": [round(v, 6) for v in vgs],
                    "id_w": id_w,
                    "gm_id": gm_id,
                    "vt": _threshold(vgs, id_w, l),
                }
            result[device] = per_length
        return result


def _inverter(name, node_in, node_out):
    wn, wp, l = INVERTER_WN, INVERTER_WP, INVERTER_L
    return [f"X{name}n {node_out} {node_in} 0 0 {DEVICES['nfet']} w={wn:g} l={l:g} {kit.junctions(wn)}",
            f"X{name}p {node_out} {node_in} vdd vdd {DEVICES['pfet']} w={wp:g} l={l:g} {kit.junctions(wp)}"]


def _delay_deck(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    lines = ["inverter delay", kit.header(corner).rstrip(), f"Vdd vdd 0 {vdd:g}",
             f"Vin in 0 pulse(0 {vdd:g} 0.2n 0.1n 0.1n 1.9n 4n)"]

    # every stage of a chain drives the same fanout, so the device under test sees a realistic edge
    for fanout in FANOUTS:
        lines += _inverter(f"a{fanout}", "in", f"a{fanout}")
        for copy in range(fanout - 1):
            lines += _inverter(f"la{fanout}_{copy}", f"a{fanout}", f"za{fanout}_{copy}")
        lines += _inverter(f"b{fanout}", f"a{fanout}", f"b{fanout}")
        for copy in range(fanout - 1):
            lines += _inverter(f"lb{fanout}_{copy}", f"b{fanout}", f"zb{fanout}_{copy}")
        lines += _inverter(f"d{fanout}", f"b{fanout}", f"d{fanout}")
        for copy in range(fanout):
            lines += _inverter(f"ld{fanout}_{copy}", f"d{fanout}", f"zd{fanout}_{copy}")

    # input charge of one inverter loaded by four, Miller charge included
    lines.append("Vcin in cin 0")
    lines += _inverter("c", "cin", "c")
    for copy in range(4):
        lines += _inverter(f"lc{copy}", "c", f"zc{copy}")

    half = vdd / 2
    lines.append(".control")
    lines.append("tran 2p 4n")
    for fanout in FANOUTS:
        lines.append(f"meas tran fall{fanout} trig v(b{fanout}) val={half:g} rise=1 "
                     f"targ v(d{fanout}) val={half:g} fall=1")
        lines.append(f"meas tran rise{fanout} trig v(b{fanout}) val={half:g} fall=1 "
                     f"targ v(d{fanout}) val={half:g} rise=1")
        lines.append(f'echo "fall{fanout} = $&fall{fanout}"')
        lines.append(f'echo "rise{fanout} = $&rise{fanout}"')
    lines.append("meas tran qin integ i(Vcin) from=0.15n to=2.0n")
    lines.append('echo "qin = $&qin"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def make_delay(corner):
    figures, _ = kit.run(_delay_deck(corner))
    vdd = kit.CORNERS[corner]["vdd"]
    fanout = {}
    for count in FANOUTS:
        rise, fall = figures.get(f"rise{count}"), figures.get(f"fall{count}")
        if rise is None or fall is None or rise <= 0 or fall <= 0:
            raise kit.SpiceError(f"inverter delay not measured at fanout {count}, corner {corner}")
        fanout[str(count)] = {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12}
    charge = figures.get("qin")
    if charge is None or charge <= 0:
        raise kit.SpiceError(f"inverter input charge not measured, corner {corner}")
    cin = charge / vdd
    return {"wn": INVERTER_WN, "wp": INVERTER_WP, "l": INVERTER_L, "fanout": fanout,
            "cin_ff_per_um": cin * 1e15 / (INVERTER_WN + INVERTER_WP)}


def make(corner):
    if corner not in kit.CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    setting = kit.CORNERS[corner]
    return {"vdd": setting["vdd"], "temp": setting["temp"], "vt_method": "constant current, 100 nA x W/L",
            "gmid": make_gmid(corner), "inverter": make_delay(corner)}


def _check_number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TableError(f"{where}: not a finite number")


def validate(table):
    if not isinstance(table, dict) or not table:
        raise TableError("table holds no corner")
    for corner, entry in table.items():
        try:
            for device in DEVICES:
                lengths = entry["gmid"][device]
                if not lengths:
                    raise TableError(f"{corner} {device}: no length")
                for key, curve in lengths.items():
                    where = f"{corner} {device} l={key}"
                    float(key)
                    vgs, id_w, gm_id = curve["vgs"], curve["id_w"], curve["gm_id"]
                    if not (len(vgs) == len(id_w) == len(gm_id)) or len(vgs) < 3:
                        raise TableError(f"{where}: columns differ in length")
                    for column in (vgs, id_w, gm_id):
                        for value in column:
                            _check_number(value, where)
                    if any(b <= a for a, b in zip(vgs, vgs[1:])):
                        raise TableError(f"{where}: vgs not ascending")
                    if any(value <= 0 for value in id_w):
                        raise TableError(f"{where}: id_w not positive")
                    _check_number(curve["vt"], where)
            inverter = entry["inverter"]
            _check_number(inverter["cin_ff_per_um"], f"{corner} cin")
            if not inverter["fanout"]:
                raise TableError(f"{corner}: no fanout")
            for count, delay in inverter["fanout"].items():
                int(count)
                _check_number(delay["rise_ps"], f"{corner} fanout {count}")
                _check_number(delay["fall_ps"], f"{corner} fanout {count}")
        except (KeyError, TypeError, AttributeError) as problem:
            raise TableError(f"{corner}: malformed entry ({problem!r})") from problem
        except ValueError as problem:
            if isinstance(problem, TableError):
                raise
            raise TableError(f"{corner}: malformed key ({problem})") from problem
    return table


def load(path=None):
    path = Path(path) if path else TABLE_FILE
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise TableError(f"{path}: not JSON ({problem})") from problem
    return validate(table)


def ensure(corner, path=None):
    path = Path(path) if path else TABLE_FILE
    table = {}
    if path.exists():
        table = load(path)
    if corner not in table:
        table[corner] = make(corner)
        validate(table)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(table, indent=1))
    return table


def _entry(corner, table):
    if table is None:
        table = ensure(corner)
    if corner not in table:
        raise TableError(f"corner {corner!r} not in the table")
    return table[corner]


def _interpolate(x, xs, ys):
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise TableError(f"{x:g} outside the table ({pairs[0][0]:g} to {pairs[-1][0]:g})")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    return pairs[-1][1]


def _by_length(device, corner, l, table, value):
    if device not in DEVICES:
        raise KeyError(f"unknown device {device!r}")
    curves = _entry(corner, table)["gmid"][device]
    lengths = sorted(float(key) for key in curves)
    values = [value(curves[_length_key(length)]) for length in lengths]
    return _interpolate(l, lengths, values)


def _id_per_w_one(curve, gm_id):
    # strong-inversion branch only, from the gm/ID peak upward in VGS, where gm/ID falls monotonically.
    # Points below CURRENT_FLOOR are left out because gmin and leakage make their gm/ID meaningless.
    ratios, currents = curve["gm_id"], curve["id_w"]
    usable = [k for k in range(len(ratios)) if currents[k] >= CURRENT_FLOOR]
    if not usable:
        raise TableError("no point above the current floor")
    peak = max(usable, key=lambda k: ratios[k])
    branch = [(ratios[k], math.log(currents[k])) for k in range(peak, len(ratios))]
    kept = [branch[0]]
    for point in branch[1:]:
        if point[0] < kept[-1][0]:
            kept.append(point)
    xs, ys = zip(*kept)
    return math.exp(_interpolate(gm_id, xs, ys))


def id_per_w(device, corner, l, gm_id, table=None):
    """Drain current per um of width (A/um) at a gm/ID (1/V), VDS = VDD/2."""
    return math.exp(_by_length(device, corner, l, table, lambda curve: math.log(_id_per_w_one(curve, gm_id))))


def vt(device, corner, l, table=None):
    """Constant-current threshold (V), magnitude, VDS = VDD/2."""
    return _by_length(device, corner, l, table, lambda curve: curve["vt"])


def inverter_delay(corner, fanout, edge="mean", table=None):
    """Propagation delay (ps) of the table's inverter at a fanout, interpolated linearly in fanout."""
    if edge not in ("rise", "fall", "mean"):
        raise KeyError(f"unknown edge {edge!r}")
    delays = _entry(corner, table)["inverter"]["fanout"]
    counts = [float(count) for count in delays]

    def pick(delay):
        if edge == "mean":
            return (delay["rise_ps"] + delay["fall_ps"]) / 2
        return delay[f"{edge}_ps"]

    return _interpolate(float(fanout), counts, [pick(delay) for delay in delays.values()])


def inverter_cin(corner, table=None):
    """Input capacitance of the table's inverter per um of total gate width (fF/um)."""
    return _entry(corner, table)["inverter"]["cin_ff_per_um"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS),
                        help="corner to make (default: all five)")
    parser.add_argument("--fresh", action="store_true", help="remake the corners even if present")
    options = parser.parse_args()
    corners = options.corner or list(kit.CORNERS)

    if options.fresh and TABLE_FILE.exists():
        table = load()
        for corner in corners:
            table.pop(corner, None)
        if table:
            TABLE_FILE.write_text(json.dumps(table, indent=1))
        else:
            TABLE_FILE.unlink()
    for corner in corners:
        table = ensure(corner)

    print(f"{TABLE_FILE.relative_to(ROOT)}, threshold by {table[corners[0]]['vt_method']}")
    print()
    print("corner  device  l_um   vt_mV  id/w at gm/id 10, 15 (uA/um)")
    for corner in corners:
        for device in DEVICES:
            for l in LENGTHS:
                currents = []
                for ratio in (10, 15):
                    try:
                        currents.append(f"{id_per_w(device, corner, l, ratio, table) * 1e6:8.2f}")
                    except TableError:
                        currents.append("       -")
                print(f"{corner:6}  {device:6}  {l:4.2f}  {vt(device, corner, l, table) * 1e3:6.0f}  "
                      + " ".join(currents))
    print()
    print(f"inverter wn/wp = {INVERTER_WN:g}/{INVERTER_WP:g} um, l = {INVERTER_L:g} um")
    print("corner  fo1_ps  fo4_ps  fo16_ps  (rise/fall)        cin_fF/um")
    for corner in corners:
        parts = []
        for count in FANOUTS:
            rise = inverter_delay(corner, count, "rise", table)
            fall = inverter_delay(corner, count, "fall", table)
            parts.append(f"{rise:5.1f}/{fall:5.1f}")
        print(f"{corner:6}  " + "  ".join(parts) + f"  {inverter_cin(corner, table):6.3f}")


if __name__ == "__main__":
    main()
