#!/usr/bin/env python3
"""Sizing step of the replica column, detector, delay chain and control, with the split budget per corner."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column  # noqa: E402
import kit  # noqa: E402
from precharge import (NETLIST, NetlistError, cells, deck, device_sizes, edge, need, read_cell,  # noqa: E402
                       size_table, source, worst_corner)

CORNERS = ("tt", "ss", "ff", "sf", "fs")
REPLICA_TARGET = 0.015
STEP_TARGET = 0.025
STAGES = 7
STACK_COUNTS = (1, 2, 3, 4, 6, 8)
SENSE_INPUT = 0.050
RESOLVED = 0.8
WORKERS = 2

# estimated wire of SAE and SAEB along the sense row, four groups of four columns
SAE_WIRE_FF = 10


# split formulas

def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def s_replica(vdd, trip, replica_load, cells_count, bitline_load):
    """Split on a read bitline when the detector trips (V): (VDD - V_trip) C_RBL / (N C_BL)."""
    _positive(vdd=vdd, replica_load=replica_load, cells_count=cells_count, bitline_load=bitline_load)
    if not 0 < trip < vdd:
        raise ValueError(f"trip level {trip!r} outside 0 to {vdd}")
    return (vdd - trip) * replica_load / (cells_count * bitline_load)


def replica_count(vdd, trip, fixed_load, cell_load, bitline_load, target=REPLICA_TARGET):
    """Replica cells that give the target split, C_RBL = fixed_load + N cell_load; None if out of reach."""
    _positive(vdd=vdd, fixed_load=fixed_load, cell_load=cell_load, bitline_load=bitline_load, target=target)
    room = target * bitline_load - (vdd - trip) * cell_load
    if room <= 0:
        return None
    return (vdd - trip) * fixed_load / room


def split_step(slew, delay):
    """Bitline split added while the bitline slews for a delay (V)."""
    _positive(slew=slew, delay=delay)
    return slew * delay


def stacks_for_step(steps, target=STEP_TARGET):
    """Stack count whose step is nearest the target, from {count: step}."""
    if not steps:
        raise ValueError("no stack counts")
    for count, value in steps.items():
        _positive(count=count, step=value)
    return min(steps, key=lambda count: (abs(steps[count] - target), count))


def count_instances(text, subckt):
    """Instances of a subcircuit in a netlist text; a line that names it without the ports is an error."""
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1] == subckt:
            if len(fields) < 3:
                raise NetlistError(f"instance without ports: {line}")
            count += 1
    return count


# netlist variants

def replica_open(text=None):
    """replica_column renamed replica_column_open, with the gate of every precharge tied to its own supply.

    The replica precharge is gated inside the cell by the delayed replica wordline, so a bench that forces
    RBL from a source would fight it. This copy is made from the committed netlist at run time, with the
    precharge off, to read the detector trip and the RBL load."""
    text = read_cell("replica_column") if text is None else text
    lines, renamed, tied = [], False, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2 or fields[1] != "replica_column":
                raise NetlistError(f"not the replica_column subcircuit: {line}")
            line = " ".join([fields[0], "replica_column_open"] + fields[2:])
            renamed = True
        elif fields and fields[0][0] in "Xx" and fields[-1] == "precharge":
            if len(fields) != 6:
                raise NetlistError(f"precharge instance without its four ports: {line}")
            fields[3] = fields[4]
            line = " ".join(fields)
            tied += 1
        lines.append(line)
    if not renamed:
        raise NetlistError("no .subckt replica_column line")
    if not tied:
        raise NetlistError("replica_column has no precharge instance")
    return "\n".join(lines) + "\n"


def stage_with_stacks(count):
    """delay_stage with a given number of parallel cell stacks, named delay_stage_s<count>."""
    text = read_cell("delay_stage")
    kept, access, driver = [], None, None
    for line in text.splitlines():
        name = line.split()[0].upper() if line.strip() else ""
        if re.fullmatch(r"XA\d+", name):
            access = access or line
            continue
        if re.fullmatch(r"XD\d+", name):
            driver = driver or line
            continue
        if line.strip().lower().startswith(".subckt"):
            line = line.replace("delay_stage", f"delay_stage_s{count}", 1)
        kept.append(line)
    if access is None or driver is None:
        raise NetlistError("delay_stage has no cell stack")
    stacks = []
    for k in range(1, count + 1):
        stacks.append(re.sub(r"\bZ1\b", f"Z{k}", re.sub(r"^XA\d+", f"XA{k}", access)))
        stacks.append(re.sub(r"\bZ1\b", f"Z{k}", re.sub(r"^XD\d+", f"XD{k}", driver)))
    return "\n".join(kept[:1] + stacks + kept[1:]) + "\n"


def chain_with_stacks(count):
    text = read_cell("delay_chain").replace(".subckt delay_chain", f".subckt delay_chain_s{count}", 1)
    lines = [re.sub(r"\bdelay_stage$", f"delay_stage_s{count}", line) for line in text.splitlines()]
    return stage_with_stacks(count) + "\n".join(lines) + "\n"


# replica column

def replica_statics(corner):
    """Detector trip level (V) and the read current of one replica cell (A)."""
    vdd = kit.CORNERS[corner]["vdd"]
    body = [cells("replica_cell", "precharge"), replica_open(),
            "Xtrip 0 trwl dtrip VDD 0 replica_column_open", "Vtrip xtrip.rbl 0 0",
            "Xone rone VDD VDD 0 replica_cell", f"Vone rone 0 {vdd:g}"]
    control = ["op", "let current = -i(Vone)", 'echo "replica_current = $&current"',
               f"dc Vtrip 0 {vdd:g} 0.002", f"meas dc trip when v(dtrip)={vdd / 2:.4g} cross=1",
               'echo "trip = $&trip"']
    figures, _ = kit.run(deck("detector trip and replica current", corner, body, control))
    return need(figures, "trip"), need(figures, "replica_current")


def timing_bench(corner, trip):
    """Replica load, chain stage delays, shared delay and the control's pulses at one corner."""
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    swing = vdd - trip
    step = f"pwl(0 {vdd:g} 0.2n {vdd:g} 0.3n {trip:.4g})"
    body = [cells("replica_cell", "precharge", "replica_column", "delay_stage", "delay_chain", "control",
                  "wl_driver", "col_mux", "sense_amp", "sense_row"), replica_open()]

    # replica bitline load and one replica cell, forced from VDD to the trip level
    body += ["Xload 0 lrwl dload VDD 0 replica_column_open", f"Vload xload.rbl 0 {step}",
             "Xcell rcell 0 VDD 0 replica_cell", f"Vcell rcell 0 {step}"]

    # access latch to SAE through the replica, the tap mux at code 0 and the SAE driver, wired as in the macro
    body += source("clk", "clk", edge(vdd, 0.4e-9, True))
    body += ["Xctl clk VDD 0 tap tap7 wlr preb wlen wren sae saeb qlat act VDD 0 control",
             f".ic v(act)=0 v(xctl.actb)={vdd:g}",
             "Xwlr VDD VDD wlen wlr VDD 0 wl_driver", "Cwire_est_wlr wlr 0 100f",
             "Xrun act rwl det VDD 0 replica_column", "Xchain det 0 0 0 tap tap7 VDD 0 delay_chain"]
    body += sense_load("a", "sae", "saeb", "preb", vdd, vdd)

    # QLAT after SAE and the amplifier decision, SAE from a tap edge at 1.5 ns
    body += source("qtap", "qtap", edge(vdd, 1.5e-9, True)) + source("qclk", "qclk", edge(vdd, 0.4e-9, True))
    body += ["Xq qclk VDD 0 qtap 0 0 qpreb qwlen qwren qsae qsaeb qqlat qact VDD 0 control",
             f".ic v(qact)=0 v(xq.actb)={vdd:g}"]
    body += sense_load("b", "qsae", "qsaeb", "qpreb", vdd, vdd - SENSE_INPUT)
    if (NETLIST / "out_latch.sp").exists():
        body.append(read_cell("out_latch"))
        body += [f"Xlatch{k} boutp{k} boutn{k} qqlat q{k} VDD 0 out_latch" for k in range(4)]
        body += [f"Cq{k} q{k} 0 20f" for k in range(4)]

    control = ["tran 5p 4n",
               "meas tran qload integ i(Vload) from=0.1n to=1.5n", "meas tran qcell integ i(Vcell) from=0.1n to=1.5n"]
    control += [f"meas tran ttrip when v(xrun.rbl)={trip:.4g} fall=1",
                f"meas tran twl when v(rwl)={half:.4g} rise=1",
                "meas tran before find v(sae) at=$&ttrip",
                f"meas tran tsae when v(sae)={half:.4g} cross=1 td=$&ttrip",
                f"meas tran qsaeup when v(qsae)={half:.4g} rise=1 td=1.2n",
                f"meas tran qlatup when v(qqlat)={half:.4g} rise=1 td=1.2n",
                "let spread = abs(v(boutp0) - v(boutn0))",
                f"meas tran resolved when spread={RESOLVED * vdd:.4g} rise=1 td=1.2n",
                "let decide = v(boutp0) - v(boutn0)",
                "meas tran decided find decide at=3.9n",
                f"meas tran setlow when v(xq.sb)={half:.4g} fall=1",
                f"meas tran sethigh when v(xq.sb)={half:.4g} rise=1 td=0.4n",
                "meas tran actset find v(qact) at=1.2n"]
    names = (["qload", "qcell", "ttrip", "twl", "before", "tsae", "qsaeup", "qlatup", "resolved", "decided", "setlow",
              "sethigh", "actset"])
    control += [f'echo "{name} = $&{name}"' for name in names]
    figures, _ = kit.run(deck("replica, chain and control timing", corner, body, control))

    result = {"replica_load": abs(need(figures, "qload")) / swing, "cell_load": abs(need(figures, "qcell")) / swing}
    result["trip_time"] = need(figures, "ttrip") - need(figures, "twl")
    result["shared"] = need(figures, "tsae") - need(figures, "ttrip")
    result["sae_before_trip"] = need(figures, "before") / vdd
    result["qlat_delay"] = need(figures, "qlatup") - need(figures, "qsaeup")
    result["resolve"] = need(figures, "resolved") - need(figures, "qsaeup")
    result["decision_right"] = need(figures, "decided") > 0
    result["set_pulse"] = need(figures, "sethigh") - need(figures, "setlow")
    result["act_set"] = need(figures, "actset") / vdd
    return result


def stage_delays(corner):
    """Stage delay of the delay chain at trim code 0, for a rising and a falling edge at its input."""
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    body = [cells("delay_stage", "delay_chain")]
    body += source("det", "sdet", [(0, 0), (0.45e-9, 0), (0.55e-9, vdd), (5.45e-9, vdd), (5.55e-9, 0)])
    body += ["Xstage sdet 0 0 0 stap stap7 VDD 0 delay_chain",
             "Xstap VDD stap 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"]
    control = ["tran 5p 10n"]
    for k in range(1, STAGES + 1):
        node = "stap7" if k == STAGES else f"xstage.t{k}"
        control += [f"meas tran up{k} when v({node})={half:.4g} rise=1 td=0.4n",
                    f"meas tran dn{k} when v({node})={half:.4g} fall=1 td=5.4n",
                    f'echo "up{k} = $&up{k}"', f'echo "dn{k} = $&dn{k}"']
    figures, _ = kit.run(deck("delay chain stages", corner, body, control))
    rise = (need(figures, f"up{STAGES}") - need(figures, "up1")) / (STAGES - 1)
    fall = (need(figures, f"dn{STAGES}") - need(figures, "dn1")) / (STAGES - 1)
    return rise, fall


def sense_load(tag, sae, saeb, preb, bl, blb):
    """The sense row on SAE and SAEB, four amplifiers and eight isolation gates, leg 0 selected.

    Bit 0 reads bl against blb through 1 kohm; every other bitline sits at VDD."""
    bitlines = " ".join(f"{tag}bl{k}" if k == 0 else "VDD" for k in range(16))
    complements = " ".join(f"{tag}blb{k}" if k == 0 else "VDD" for k in range(16))
    outputs = " ".join(f"{tag}outp{k}" for k in range(4)) + " " + " ".join(f"{tag}outn{k}" for k in range(4))
    datalines = " ".join(f"{tag}dl{k}" for k in range(4)) + " " + " ".join(f"{tag}dlb{k}" for k in range(4))
    return [f"V{tag}bl {tag}blsrc 0 {bl:.4g}", f"R{tag}bl {tag}blsrc {tag}bl0 1k",
            f"V{tag}blb {tag}blbsrc 0 {blb:.4g}", f"R{tag}blb {tag}blbsrc {tag}blb0 1k",
            f"X{tag}row {bitlines} {complements} VDD 0 0 0 0 VDD VDD VDD {sae} {saeb} {preb} {datalines} "
            f"{outputs} VDD 0 sense_row",
            f"Cwire_est_{tag}sae {sae} 0 {SAE_WIRE_FF}f", f"Cwire_est_{tag}saeb {saeb} 0 {SAE_WIRE_FF}f"]


def stack_sweep(corner="tt"):
    """Rising stage delay of chains built from stages with 1 to 4 parallel cell stacks."""
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    body = [chain_with_stacks(count) for count in STACK_COUNTS]
    body += source("det", "sdet", edge(vdd, 0.5e-9, True))
    control = ["tran 5p 6n"]
    for count in STACK_COUNTS:
        body.append(f"Xs{count} sdet 0 0 0 tap{count} last{count} VDD 0 delay_chain_s{count}")
        control += [f"meas tran first{count} when v(xs{count}.t1)={half:.4g} rise=1",
                    f"meas tran last{count} when v(last{count})={half:.4g} rise=1",
                    f'echo "first{count} = $&first{count}"', f'echo "last{count} = $&last{count}"']
    figures, _ = kit.run(deck("stage delay against stack count", corner, body, control))
    return {count: (need(figures, f"last{count}") - need(figures, f"first{count}")) / (STAGES - 1)
            for count in STACK_COUNTS}


# address path against WLEN

def wlen_margin(corner):
    """WLEN rise after the last predecoder line settles, from one clock edge that changes A[5:2]."""
    missing = [name for name in ("dff", "row_predecoder", "wl_driver", "replica_column")
               if not (NETLIST / f"{name}.sp").exists()]
    if missing:
        return None, "netlist/" + ", ".join(f"{name}.sp" for name in missing) + " missing"
    vdd = kit.CORNERS[corner]["vdd"]
    half = vdd / 2
    body = [cells("dff", "row_predecoder", "wl_driver", "control", "replica_cell", "precharge", "replica_column")]
    body += source("clk", "clk", [(0, 0), (0.45e-9, 0), (0.55e-9, vdd), (1.45e-9, vdd), (1.55e-9, 0),
                                  (2.45e-9, 0), (2.55e-9, vdd)])
    body += source("addr", "addr", edge(vdd, 1.6e-9, True))
    for bit in range(2, 6):
        body.append(f"Xr{bit} addr clk a{bit} a{bit}b VDD 0 dff")
    lines = " ".join(f"p{group}_{k}" for group in (0, 1) for k in range(4))
    body.append(f"Xpre a2 a3 a4 a5 {lines} VDD 0 row_predecoder")
    for row in range(16):
        body.append(f"Xw{row} p0_{row % 4} p1_{row // 4} wlen wl{row} VDD 0 wl_driver")
        body.append(f"Cwire_est_wl{row} wl{row} 0 10f")
    body += ["Xwlr VDD VDD wlen wlr VDD 0 wl_driver", "Cwire_est_wlr wlr 0 100f"]
    body += source("tap", "tap", [(0, 0), (1.55e-9, 0), (1.65e-9, vdd), (2.05e-9, vdd), (2.15e-9, 0)])
    body += ["Xctl clk VDD 0 tap 0 wlr preb wlen wren sae saeb qlat act VDD 0 control",
             f".ic v(act)=0 v(xctl.actb)={vdd:g}"]

    # the replica wordline driver loads ACT, as in the macro
    body.append("Xrep act rwl det VDD 0 replica_column")
    control = ["tran 2p 4.5n"]
    for group in (0, 1):
        for k in (0, 3):
            edge_name = "fall" if k == 0 else "rise"
            control.append(f"meas tran p{group}{k} when v(p{group}_{k})={half:.4g} {edge_name}=1 td=2.4n")
    control += [f"meas tran on when v(wlen)={half:.4g} rise=1 td=2.4n"]
    names = ["p00", "p03", "p10", "p13", "on"]
    control += [f'echo "{name} = $&{name}"' for name in names]
    figures, _ = kit.run(deck("wlen against the address path", corner, body, control))
    settled = max(need(figures, name) for name in names[:-1])
    return need(figures, "on") - settled, ""


# report

def corner_figures(corner):
    vdd = kit.CORNERS[corner]["vdd"]
    trip, replica_current = replica_statics(corner)
    slew, current, load = column.read_slew(corner)
    result = timing_bench(corner, trip)
    result["stage_rise"], result["stage_fall"] = stage_delays(corner)
    result.update(vdd=vdd, trip=trip, replica_current=replica_current, slew=slew, current=current, bitline_load=load)
    return corner, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to run (default: all five)")
    options = parser.parse_args()
    corners = options.corner or list(CORNERS)

    replica_text = read_cell("replica_column")
    replicas = count_instances(replica_text, "replica_cell")
    stage = device_sizes(read_cell("delay_stage"))
    stacks_now = sum(1 for name in stage if re.fullmatch(r"XA\d+", name))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(corner_figures, corners))
        sweep = pool.submit(stack_sweep, "tt") if "tt" in corners and stacks_now else None
        margins = {corner: pool.submit(wlen_margin, corner) for corner in ("tt", "fs") if corner in corners}
        sweep = sweep.result() if sweep else None
        margins = {corner: future.result() for corner, future in margins.items()}

    # replica column and detector
    print(f"replica column: {replicas} cells, detector trip and loads (the last column times RBL from RWL at 50 "
          "percent to the trip, as a check of the formula)")
    print("corner  vdd   trip_V  C_RBL_fF  cell_fF  C_BL_fF  I_cell_uA  I_rep/I_cell  s_replica_mV  "
          "slew x t_trip_mV")
    for corner in corners:
        r = results[corner]
        r["s_replica"] = s_replica(r["vdd"], r["trip"], r["replica_load"], replicas, r["bitline_load"])
        r["s_trip"] = r["slew"] * r["trip_time"] if r["trip_time"] > 0 else math.nan
        print(f"{corner:6}  {r['vdd']:4.2f}  {r['trip']:6.3f}  {r['replica_load'] * 1e15:8.1f}  "
              f"{r['cell_load'] * 1e15:7.2f}  {r['bitline_load'] * 1e15:7.1f}  {r['current'] * 1e6:9.1f}  "
              f"{r['replica_current'] / r['current']:12.2f}  {r['s_replica'] * 1e3:12.1f}  {r['s_trip'] * 1e3:16.1f}")
    print()

    # chain and shared delay
    print("delay chain (trim code 0) and shared delay from the detector trip to SAE")
    print("corner  slew_mV/ps  stage_rise_ps  stage_fall_ps  step_mV  t_shared_ps  SAE edge  slew x t_shared_mV")
    for corner in corners:
        r = results[corner]
        r["step"] = split_step(r["slew"], r["stage_rise"])
        r["sae_edge"] = "falls" if r["sae_before_trip"] > 0.5 else "rises"
        r["s_shared"] = split_step(r["slew"], r["shared"])
        print(f"{corner:6}  {r['slew'] * 1e-9:10.3f}  {r['stage_rise'] * 1e12:13.1f}  {r['stage_fall'] * 1e12:13.1f}  "
              f"{r['step'] * 1e3:7.1f}  {r['shared'] * 1e12:11.1f}  {r['sae_edge']:8s}  {r['s_shared'] * 1e3:18.1f}")
    print()

    falling = [corner for corner in corners if results[corner]["sae_edge"] == "falls"]
    if falling:
        print(f"SAE is high before the trip and falls at it at {', '.join(falling)}: DET should rise as RBL falls, "
              "so an edge through the tap mux or the SAE gate is inverted")
        print()

    print("split budget (mV)")
    print("corner  s_replica  slew x t_shared  split(0)  step")
    for corner in corners:
        r = results[corner]
        print(f"{corner:6}  {r['s_replica'] * 1e3:9.1f}  {r['s_shared'] * 1e3:15.1f}  "
              f"{(r['s_replica'] + r['s_shared']) * 1e3:8.1f}  {r['step'] * 1e3:4.1f}")
    corner, value = worst_corner({corner: results[corner]["s_replica"] + results[corner]["s_shared"]
                                  for corner in corners}, larger_is_worse=True)
    print(f"largest split(0) at {corner}: {value * 1e3:.1f} mV")
    corner, value = worst_corner({corner: results[corner]["step"] for corner in corners}, larger_is_worse=False)
    print(f"smallest step at {corner}: {value * 1e3:.1f} mV")
    print()

    rows = []
    if "tt" in results:
        tt = results["tt"]
        fixed = tt["replica_load"] - replicas * tt["cell_load"]
        wanted = replica_count(tt["vdd"], tt["trip"], fixed, tt["cell_load"], tt["bitline_load"])
        if wanted is None:
            print(f"no replica count gives {REPLICA_TARGET * 1e3:g} mV at tt: the cells' own load alone exceeds it")
        else:
            rows.append(("replica cells", math.ceil(wanted), replicas,
                         f"{REPLICA_TARGET * 1e3:g} mV at the detector trip at tt"))
    if not stacks_now:
        print("stack sweep skipped: delay_stage is an inverter pair with no cell stack, so there is no stack "
              "count to size")
        print("stage delay for a 25 mV step: " + ", ".join(
            f"{corner} {STEP_TARGET / results[corner]['slew'] * 1e12:.0f} ps" for corner in corners))
        print()
    if sweep:
        steps = {count: split_step(results["tt"]["slew"], delay) for count, delay in sweep.items()}
        print("stage stacks at tt  stage_rise_ps  step_mV")
        for count in STACK_COUNTS:
            print(f"{count:18d}  {sweep[count] * 1e12:13.1f}  {steps[count] * 1e3:7.1f}")
        print()
        best = stacks_for_step(steps)
        if abs(steps[best] - STEP_TARGET) > 0.25 * STEP_TARGET:
            print(f"no stack count gives {STEP_TARGET * 1e3:g} mV at tt, the stage delay levels off at "
                  f"{min(sweep.values()) * 1e12:.0f} ps against {STEP_TARGET / results['tt']['slew'] * 1e12:.0f} ps "
                  "needed at this slew")
            print()
        rows.append(("delay stage cell stacks", best, stacks_now,
                     f"step {steps[best] * 1e3:.1f} mV at tt, nearest {STEP_TARGET * 1e3:g} mV"))
    if rows:
        size_table(rows)
        print()

    # control
    print("control")
    for corner, (margin, why) in margins.items():
        if margin is None:
            print(f"  wlen margin at {corner}: not run, {why}")
        else:
            print(f"  wlen rises {margin * 1e12:.0f} ps after the last predecoder line at {corner}")
    for corner in corners:
        r = results[corner]
        print(f"  {corner}: set pulse {r['set_pulse'] * 1e12:.0f} ps, access latch at {r['act_set']:.2f} vdd, "
              f"qlat {r['qlat_delay'] * 1e12:.0f} ps after sae, amplifier resolves {SENSE_INPUT * 1e3:g} mV in "
              f"{r['resolve'] * 1e12:.0f} ps, margin {(r['qlat_delay'] - r['resolve']) * 1e12:.0f} ps"
              + ("" if r["decision_right"] else ", WRONG DECISION (outp low for dl above dlb)"))
    if "fs" in results:
        fs = results["fs"]
        print(f"  fs: set pulse {fs['set_pulse'] * 1e12:.0f} ps, qlat margin over the amplifier "
              f"{(fs['qlat_delay'] - fs['resolve']) * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
