#!/usr/bin/env python3
"""Sizing step of the charge-holding double-tail sense amplifier."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "sense_amp.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# name: (drain, gate, source, body, type, width um, length um, reason)
DEVICES = {
    "M1": ("FN", "SAE", "VDD", "VDD", "p", 1.0, 0.15,
           "reset load, restores fn to vdd well inside the 2 ns reset at ss"),
    "M2": ("FP", "SAE", "VDD", "VDD", "p", 1.0, 0.15,
           "reset load, same as m1"),
    "M3": ("FN", "DL", "CS", "VSS", "n", 8.0, 0.5,
           "input pair, 8/0.5 for 1.8 mV of threshold sigma and more gm per unit of current"),
    "M4": ("FP", "DLB", "CS", "VSS", "n", 8.0, 0.5,
           "input pair, same as m3"),
    "M5": ("CS", "SAE", "TAIL", "VSS", "n", 4.0, 0.15,
           "clocked preamplifier tail, wide so fn and fp split before the latch fires at fs"),
    "M6": ("TAIL", "VDD", "HOLD", "VSS", "n", 4.0, 0.15,
           "third tail, always on, same width as m5 so it adds no drop"),
    "M7": ("HOLD", "SAEB", "VSS", "VSS", "n", 1.0, 0.15,
           "resets the held-charge node to ground while sae is low"),
    "M8": ("HOLD", "VDD", "HOLD", "VSS", "n", 1.0, 0.5,
           "mos capacitor in inversion, sized at ss so the preamplifier stops with its outputs held"),
    "M9": ("OUTN", "FP", "LT", "VSS", "n", 2.0, 0.3,
           "latch input, 0.3 long halves its threshold sigma for little load on fp"),
    "M10": ("OUTP", "FN", "LT", "VSS", "n", 2.0, 0.3,
            "latch input, same as m9"),
    "M11": ("OUTN", "OUTP", "LT", "VSS", "n", 1.0, 0.3,
            "cross-coupled nmos, 0.3 long because a 1/0.15 device has 23 mV of threshold sigma"),
    "M12": ("OUTP", "OUTN", "LT", "VSS", "n", 1.0, 0.3,
            "cross-coupled nmos, same as m11"),
    "M13": ("LT", "LEN", "VSS", "VSS", "n", 4.0, 0.15,
            "latch tail, sets t1 from the rest level, fired one stage after sae"),
    "M15": ("OUTN", "OUTP", "HD", "VDD", "p", 6.0, 0.15,
            "cross-coupled pmos, wide for matching and for the regeneration at fs"),
    "M16": ("OUTP", "OUTN", "HD", "VDD", "p", 6.0, 0.15,
            "cross-coupled pmos, same as m15"),
    "M17": ("HD", "LENB", "VDD", "VDD", "p", 8.0, 0.15,
            "clocked header, fired after the latch tail so the pmos pair regenerates last"),
    "M14N": ("OUTP", "SAEB", "OUTN", "VSS", "n", 5.0, 0.15,
             "transmission gate nmos, wide for a low threshold at ss with vdd/2 source bias"),
    "M14P": ("OUTP", "SAE", "OUTN", "VDD", "p", 1.0, 0.15,
             "transmission gate pmos, equalizes the first part of the swing"),
    "M18": ("FN", "OUTP", "LT", "VSS", "n", 0.42, 1.0,
            "releases fn once outp wins, long so it barely loads fn while the outputs sit at mid-rail"),
    "M19": ("FP", "OUTN", "LT", "VSS", "n", 0.42, 1.0,
            "releases fp once outn wins, same as m18"),
    "M21": ("LEN", "SAEB", "VDD", "VDD", "p", 1.0, 0.15,
            "latch enable, one inverter from saeb so the preamplifier leads the latch tail"),
    "M22": ("LEN", "SAEB", "VSS", "VSS", "n", 0.42, 0.15,
            "latch enable pull-down, turns the latch tail off as sae falls"),
    "M23": ("LENB", "LEN", "VDD", "VDD", "p", 1.0, 0.15,
            "header enable pull-up, turns the header off as sae falls"),
    "M24": ("LENB", "LEN", "VSS", "VSS", "n", 1.0, 0.15,
            "header enable, one stage after the latch tail"),
}

PORTS = "DL DLB SAE SAEB OUTP OUTN VDD VSS"


def device_line(name, spec):
    drain, gate, source, body, kind, width, length, _ = spec
    model = NFET if kind == "n" else PFET
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"{kit.junctions(width)}")


def subcircuit(devices=None):
    devices = DEVICES if devices is None else devices
    lines = [f".subckt sense_amp {PORTS}"]
    for name, spec in devices.items():
        lines.append(f"* {spec[7]}")
        lines.append(device_line(name, spec))
    lines.append(".ends sense_amp")
    return "\n".join(lines) + "\n"


def t1(c_load, v_rest, v_on, i_tail):
    """First delay term of the latch, Eq. 16 of the seed paper started from the measured rest level.

    c_load is the capacitance that the latch tail discharges (both outputs while they move together),
    in farads; the result is in seconds."""
    values = {"c_load": c_load, "v_rest": v_rest, "v_on": v_on, "i_tail": i_tail}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if c_load <= 0:
        raise ValueError("c_load must be positive")
    if i_tail <= 0:
        raise ValueError("i_tail must be positive")
    if v_rest <= v_on:
        raise ValueError("v_rest must lie above v_on")
    return c_load * (v_rest - v_on) / i_tail


def with_sizes(changes):
    """Copy of the device table with some widths or lengths replaced, for sweeps and tests."""
    devices = dict(DEVICES)
    for name, (width, length) in changes.items():
        spec = list(devices[name])
        spec[5], spec[6] = width, length
        devices[name] = tuple(spec)
    return devices


def latch_bench(corner, reset_ns=4.0, tail_width=None, split=0.05, devices=None):
    """Deck for one opposite decision, a reset of reset_ns and a decision of +split, with an ammeter on m13."""
    devices = DEVICES if devices is None else devices
    if tail_width is not None:
        devices = dict(devices)
        spec = list(devices["M13"])
        spec[5] = tail_width
        devices["M13"] = tuple(spec)
    cell = subcircuit(devices)
    tail = device_line("M13", devices["M13"])
    cell = cell.replace(tail, tail.replace(" LT LEN ", " LTI LEN ", 1) + "\nVTAIL LT LTI 0")
    vdd = kit.CORNERS[corner]["vdd"]
    first = 0.3
    second = first + 1.0 + reset_ns
    stop = second + 0.8
    common = vdd - 0.06

    def enable(high, low):
        points = [(0, low), (first, low), (first + 0.1, high), (first + 1.0, high), (first + 1.1, low),
                  (second, low), (second + 0.1, high)]
        return " ".join(f"{t:g}n {v:g}" for t, v in points)

    def line(sign):
        points = [(0, common - sign * 0.05), (first + 1.2, common - sign * 0.05),
                  (first + 1.3, common + sign * split / 2)]
        return " ".join(f"{t:g}n {v:g}" for t, v in points)

    return f"""* latch first delay term
{kit.header(corner)}{cell}
Vsupply vdd 0 {vdd}
Vsae saesrc 0 PWL({enable(vdd, 0)})
Vsaeb saebsrc 0 PWL({enable(0, vdd)})
Rsae saesrc sae 200
Rsaeb saebsrc saeb 200
Vdl dlsrc 0 PWL({line(1)})
Vdlb dlbsrc 0 PWL({line(-1)})
Rdl dlsrc dl 2k
Rdlb dlbsrc dlb 2k
Cdl dl 0 15f
Cdlb dlb 0 15f
XDUT dl dlb sae saeb outp outn vdd 0 sense_amp
* output latch input and estimated wire load
Cload_p outp 0 3f
Cload_n outn 0 3f
Cwire_est_outp outp 0 2f
Cwire_est_outn outn 0 2f
.control
set num_threads=1
tran 2p {stop:g}n
let half = 0.5 * v(vdd)[0]
let tenth = 0.1 * v(vdd)[0]
* the latch tail fires on len, one stage after sae, so t1 is timed from len
meas tran start when v(xdut.len)=$&tenth rise=2
meas tran edge when v(xdut.len)=$&half rise=2
let common = 0.5 * (v(outp) + v(outn))
meas tran rest find common at=$&start
let until = edge + 0.5e-9
meas tran lowest min v(outp) from=$&edge to=$&until
meas tran lowest_at min_at v(outp) from=$&edge to=$&until
meas tran tail avg i(v.xdut.vtail) from=$&edge to=$&lowest_at
let t_measured = lowest_at - edge
echo "v_rest = $&rest"
echo "v_on = $&lowest"
echo "i_tail = $&tail"
echo "t_measured = $&t_measured"
.endc
.end
"""


def output_capacitance(corner, devices=None):
    """Capacitance of both outputs joined by the gate at the rest level, from a 1 GHz admittance."""
    devices = DEVICES if devices is None else devices
    vdd = kit.CORNERS[corner]["vdd"]
    deck = f"""* output capacitance
{kit.header(corner)}{subcircuit(devices)}
Vsupply vdd 0 {vdd}
Vsae sae 0 0
Vsaeb saeb 0 {vdd}
Vdl dl 0 {vdd - 0.06}
Vdlb dlb 0 {vdd - 0.06}
XDUT dl dlb sae saeb outp outn vdd 0 sense_amp
Cload_p outp 0 3f
Cload_n outn 0 3f
Cwire_est_outp outp 0 2f
Cwire_est_outn outn 0 2f
* rest level held by a large resistor so the ac probe sees only capacitance
Vrest rest 0 {vdd / 2}
Rrest rest outp 1e9
Iprobe 0 outp dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e9 1e9
let c_load = imag(1 / v(outp)) / (2 * pi * 1e9)
echo "c_load = $&c_load"
.endc
.end
"""
    figures, _ = kit.run(deck)
    return figures["c_load"]


def latch_first_term(corner, reset_ns=4.0, tail_width=None):
    """Measured and predicted t1 for one corner, reset length and latch tail width."""
    devices = DEVICES
    if tail_width is not None:
        devices = with_sizes({"M13": (tail_width, DEVICES["M13"][6])})
    figures, _ = kit.run(latch_bench(corner, reset_ns, devices=devices))
    for name in ("v_rest", "v_on", "i_tail", "t_measured"):
        if name not in figures:
            raise kit.SpiceError(f"latch bench gave no {name}")
    c_load = output_capacitance(corner, devices)
    predicted = t1(c_load, figures["v_rest"], figures["v_on"], figures["i_tail"])
    return {"c_load": c_load, "v_rest": figures["v_rest"], "v_on": figures["v_on"],
            "i_tail": figures["i_tail"], "t1": predicted, "t_measured": figures["t_measured"]}


def threshold(corner, kind, width, length, source_bias):
    """Threshold of one device from the model at a source bias, with the drain at the supply."""
    vdd = kit.CORNERS[corner]["vdd"]
    model = NFET if kind == "n" else PFET
    if kind == "n":
        bias = f"VD d 0 {vdd}\nVG g 0 0\nVS s 0 {source_bias}\nVB b 0 0\n"
    else:
        bias = f"VD d 0 0\nVG g 0 {vdd}\nVS s 0 {vdd - source_bias}\nVB b 0 {vdd}\n"
    deck = f"""* threshold
{kit.header(corner)}XM d g s b {model} w={width:g} l={length:g} {kit.junctions(width)}
{bias}.control
op
let vth = abs(@m.xm.m{model}[vth])
echo "vth = $&vth"
.endc
.end
"""
    figures, _ = kit.run(deck)
    return figures["vth"]


def hold_level(corner, devices=None):
    """Held-charge node and preamplifier outputs once the preamplifier has stopped, latch held off."""
    devices = DEVICES if devices is None else devices
    vdd = kit.CORNERS[corner]["vdd"]
    deck = f"""* held charge
{kit.header(corner)}{subcircuit(devices)}
Vsupply vdd 0 {vdd}
Vsae sae 0 PWL(0 0 0.3n 0 0.4n {vdd})
Vsaeb saeb 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
Vdl dl 0 {vdd - 0.05}
Vdlb dlb 0 {vdd - 0.10}
XDUT dl dlb sae saeb outp outn vdd 0 sense_amp
* outputs pinned at the rest level so the latch does not release the preamplifier
Vout outp 0 {vdd / 2}
Rjoin outp outn 1
.control
set num_threads=1
tran 2p 0.8n
meas tran hold find v(xdut.hold) at=0.79n
meas tran fn find v(xdut.fn) at=0.79n
meas tran fp find v(xdut.fp) at=0.79n
echo "hold_level = $&hold"
echo "fn_level = $&fn"
echo "fp_level = $&fp"
.endc
.end
"""
    figures, _ = kit.run(deck)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--write", action="store_true", help="write netlist/sense_amp.sp")
    arguments = parser.parse_args()

    print("sizes")
    for name, spec in DEVICES.items():
        kind = "nfet" if spec[4] == "n" else "pfet"
        print(f"  {name:5s} {kind} w={spec[5]:<5g} l={spec[6]:<5g} {spec[7]}")

    # transmission gate nmos at ss, -40 C with vdd/2 of source bias
    half = kit.CORNERS["ss"]["vdd"] / 2
    print(f"transmission gate nmos threshold at ss, source bias {half:.2f} V")
    for width in (0.42, 1.0, 2.0, 5.0, 7.0):
        print(f"  w={width:<5g} vth={threshold('ss', 'n', width, 0.15, half):.3f} V")
    print("  the threshold falls as the width grows, so a wide device conducts at the rest level")

    # held-charge node at ss, where the common source can rise least
    held = hold_level("ss")
    print(f"held charge at ss: hold {held['hold_level']:.3f} V, fn {held['fn_level']:.3f} V, "
          f"fp {held['fp_level']:.3f} V")

    result = latch_first_term(arguments.corner)
    print(f"t1 at {arguments.corner}: c_load {result['c_load'] * 1e15:.1f} fF, "
          f"v_rest {result['v_rest']:.3f} V, v_on {result['v_on']:.3f} V, "
          f"i_tail {result['i_tail'] * 1e6:.0f} uA, t1 {result['t1'] * 1e12:.1f} ps, "
          f"transient {result['t_measured'] * 1e12:.1f} ps")

    if arguments.write:
        NETLIST.write_text(subcircuit())
        print(f"wrote {NETLIST.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
