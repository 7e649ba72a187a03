#!/usr/bin/env python3
"""Block runs that give the real-number model its parameters, at one corner and mismatch sample.

Three ngspice decks: a small one with the trim replica of benches/trim.inc, the bias start for the
ready delay and the quantizer's noise; the block deck with the modulator's analog blocks as
spice/okaloop.spice instantiates them, nets between blocks rewired to bench sources, ammeters and
DC feedback, for the resistors, capacitors, op-amps, DAC units and input noise; and a clocked deck
with the quantizer alone for its thresholds and the registers for their delay. The logic and the
registers are left out of the block deck, so devices after them draw other mismatch than in the
transistor benches: a mismatch sample here is a sample of the same spread, not the same devices.
The script writes $SIGNOFF_DIR/model.params and runs the model on it.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_run  # noqa: E402

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.8

# mode: clock period (s), signal band (Hz), half pin level (fraction of vdd)
MODES = {"40": (25e-9, 1.25e6, 0), "20": (50e-9, 625e3, 1)}

# design values per side in the 40 MHz mode (Loop coefficients, Component values at 40 MHz)
DESIGN = {"r_in": 20.0e3, "r_12": 28.57e3, "r_z": 14.8e3, "dac1_unit": 2.857e-6, "dac2_unit": 2.707e-6}

# Sane ranges: outside them a figure is taken as a failed measurement. Resistors
# may move 40% from the design value (the kit spreads poly resistors by about 15% and the
# temperature range adds a few percent); the others are wide physical bounds.
RELATIVE_RANGE = 0.4
# DAC unit currents may lie from a quarter to four times their design value: a unit wired to the
# wrong bias line (twice its current) is a real circuit's figure for the model to show, not a failed
# measurement
UNIT_RANGE = (0.25, 4.0)
# The R_in resistors' thermal noise against 4kT R_in: near 0 where the kit's poly noise is missing,
# a little under 1 otherwise, since the bank's switches carry a small part of R_in.
NOISE_RATIO_RANGE = (0.7, 1.3)
RANGES = {
    "c1": (0.6e-12, 2.5e-12),
    "c2": (0.6e-12, 2.5e-12),
    "register_delay": (0.05e-9, 5e-9),
    "ready_delay": (10e-9, 2e-6),
    "opamp_gain": (30.0, 1e5),
    "opamp_gbw": (5e6, 5e9),
    "opamp1_offset": (-0.05, 0.05),
    "noise_input": (1e-17, 1e-13),
    "noise_quantizer": (1e-5, 2e-2),
}

# threshold search: successive approximation on every comparator at once, in mV; the bracket ends
# 1 mV wide anywhere within the sum of the steps (+-127 mV) of the nominal threshold
SEARCH_STEPS_MV = [64, 32, 16, 8, 4, 2, 1, 0]

# inductance of the DC feedback across each integrating capacitor: a short at DC, open above 1 kHz
FEEDBACK_HENRY = 1e6

# noise: points over the band, and the quantizer's sweep (the sum nodes' pole is near 1 GHz)
NOISE_POINTS = 10
QUANTIZER_NOISE_SWEEP = "dec 10 1meg 100g"

# frequencies: resistors and capacitors from AC at 100 kHz, op-amp DC gain at 1 kHz, and the
# single-pole fit of each op-amp from fs/16 to fs
PASSIVE_HZ = 1e5
GAIN_HZ = 1e3


class BlockError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# netlist variants

def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(path, name):
    """The logical lines of subcircuit name in path, .subckt and .ends included."""
    lines = logical_lines(Path(path).read_text())
    start = next((i for i, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1] == name), None)
    if start is None:
        raise BlockError(f"{path}: no subcircuit {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BlockError(f"{path}: subcircuit {name} has no .ends")
    return lines[start:end + 1]


def rename_nodes(line, renames, where):
    """Rename nodes of one instance line; each name to rename must be there."""
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field][:-1]
    for old in renames:
        if old not in nodes:
            raise BlockError(f"{where}: instance {fields[0]} has no node {old}")
    count = len(nodes)
    for index in range(1, count + 1):
        if fields[index] in renames:
            fields[index] = renames[fields[index]]
    return " ".join(fields)


QUANTIZER_INPUTS = [f"x2{side}_{k}" for k in range(7) for side in "pn"]


ARM_DEVICE = re.compile(r"X[RS][PN][IR]\d+")


def comparator_arms(path):
    """The comparator's averaging arms alone (resistors and their switches), same ports."""
    lines = subckt_lines(path, "comparator")
    head = lines[0].split()
    arms = [line for line in lines[1:-1] if ARM_DEVICE.fullmatch(line.split()[0])]
    if len(arms) < 8:
        raise BlockError(f"{path}: found {len(arms)} arm devices in the comparator")
    return [" ".join([".subckt", "comparator_arms"] + head[2:])] + arms + [".ends comparator_arms"]


def quantizer_variant(path, copies=False):
    """The quantizer with each comparator's inputs on ports of their own, devices unchanged.

    With copies, the seven comparators' averaging arms stay on x2p and x2n at their common mode,
    so that they load the reference ladder's taps as in the modulator at any x2 (the taps' arm
    currents then depend on x2's common mode only), and seven whole comparators, each on its own
    inputs, read the taps through ideal copies that their own arms cannot pull."""
    lines = subckt_lines(path, "quantizer")
    head = lines[0].split()
    out = [" ".join([".subckt", "quantizer_split"] + QUANTIZER_INPUTS + head[2:])]
    seen = set()
    tested = []
    for line in lines[1:]:
        name = line.split()[0]
        match = re.fullmatch(r"Xcomparator(\d)", name)
        if match:
            k = match.group(1)
            seen.add(int(k))
            if copies:
                fields = line.split()
                tested.append((k, fields[3], fields[4]))
                line = " ".join(rename_nodes(line, {f"q{k}": f"idle{k}"}, path).split()[:-1]
                                + ["comparator_arms"])
            else:
                line = rename_nodes(line, {"x2p": f"x2p_{k}", "x2n": f"x2n_{k}"}, path)
        out.append(line)
    if seen != set(range(7)):
        raise BlockError(f"{path}: expected comparators 0 to 6, found {sorted(seen)}")
    if copies:
        ends = out.pop()
        references = sorted({node for _, a, b in tested for node in (a, b)})
        out += [f"Ecopy_{node} copy_{node} vss {node} vss 1" for node in references]
        out += [f"Xtest{k} x2p_{k} x2n_{k} copy_{a} copy_{b} clklatch q{k} half_b pd vdd vss comparator"
                for k, a, b in tested]
        out.append(ends)
        out = comparator_arms(Path(path).parent / "comparator.spice") + out
    return out


BITS = [f"bit{k}" for k in range(7)] + [f"bit{k}_b" for k in range(7)]
FORCED = [f"b{k}" for k in range(7)] + [f"b{k}_b" for k in range(7)]
COMPARATOR_NODES = [f"c{k}{side}" for k in range(7) for side in "pn"]
DECISIONS = [f"q{k}" for k in range(7)]
EXTRA_PORTS = (["hold", "hold_b", "run_registers", "ready", "vcm", "x1p", "x1n", "vg1p", "vg1n",
                "i2p", "i2n", "x2p", "x2n", "vg2p", "vg2n", "dac1p", "dac1n", "dac2p", "dac2n",
                "qpd", "qpd_b"] + BITS + FORCED + COMPARATOR_NODES + DECISIONS)

# Per instance of okaloop: nets that the block runs take over. The start sequence keeps its own
# nets, so hold, hold_b and run_registers come from the bench; the second integrator's inputs pass
# ammeters; the DACs' outputs pass ammeters and their bit inputs pass forcing sources; the
# quantizer's comparators each get their own inputs and the quantizer its own power-down.
OKALOOP_RENAMES = {
    "Xstart1": {"run_registers": "start_run"},
    "Xdivide1_next": {"hold_b": "start_hold_b"},
    "Xdivide2_next": {"hold_b": "start_hold_b"},
    "Xstart2": {"run_registers": "start_run"},
    "Xstart4": {"hold_b": "start_hold_b"},
    "Xhold": {"hold_b": "start_hold_b", "hold": "start_hold"},
    "Xint2": {"x1p": "i2p", "x1n": "i2n"},
    "Xquant": {"pd": "qpd", "pd_b": "qpd_b"},
    "Xdac1": dict({"vg1n": "dac1p", "vg1p": "dac1n"}, **dict(zip(BITS, FORCED))),
    "Xdac2": dict({"vg2n": "dac2p", "vg2p": "dac2n"}, **dict(zip(BITS, FORCED))),
}


def okaloop_variant(path):
    """okaloop with the same instances in the same order, the nets between blocks on ports."""
    lines = subckt_lines(path, "okaloop")
    head = lines[0].split()
    out = [" ".join([".subckt", "okaloop_blocks"] + head[2:] + EXTRA_PORTS)]
    seen = set()
    for line in lines[1:]:
        name = line.split()[0]
        # the logic and the registers act only in clocked runs; the DAC bits are forced here, and
        # the nets they drove are held by 1 GOhm so that no node floats
        if name in ("Xlogic", "Xretime"):
            continue
        if name in OKALOOP_RENAMES:
            line = rename_nodes(line, OKALOOP_RENAMES[name], path)
            seen.add(name)
        if name == "Xquant":
            fields = line.split()
            if fields[-1] != "quantizer":
                raise BlockError(f"{path}: Xquant is not a quantizer")
            fields = [fields[0]] + COMPARATOR_NODES + fields[1:-1] + ["quantizer_split"]
            line = " ".join(fields)
        out.append(line)
    missing = set(OKALOOP_RENAMES) - seen
    if missing:
        raise BlockError(f"{path}: instances not found: {', '.join(sorted(missing))}")
    held = [f"d{k}" for k in range(7)] + BITS
    out[-1:-1] = [f"Rheld_{net} {net} vss 1e9" for net in held]
    return out


# ---------------------------------------------------------------------------------------------
# decks

def supply_volts(header_text):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text, re.M)
    if not match:
        raise BlockError("the header sets no .param vdd")
    return float(match.group(1))


def trim_netlist():
    """The replica of benches/trim.inc and its search, without the reload that sets the code."""
    text = (ROOT / "benches" / "trim.inc").read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < 0:
        raise BlockError("benches/trim.inc has no control section")
    control = [line for line in text[start:end].splitlines()
               if not line.strip().startswith(("alterparam", "reset"))]
    if len(control) != len(text[start:end].splitlines()) - 2:
        raise BlockError("benches/trim.inc: expected one alterparam and one reset")
    return text[:start], "\n".join(control[1:])


def includes(header, netlist, names):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in names]
    return lines


# The small deck: the trim replica as the first instances of the deck, so its mismatch draws are
# those of the modulator benches, then a quantizer for its noise (its draws need not match).
SMALL_FIXTURE = """
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.5
Vhalf half 0 0
Vhalf_b half_b 0 {vdd}
Vclk clk 0 0
Vpd pd 0 {vdd}
Vpd_b pd_b 0 0
Iquant vdd quantbias 10u
* x2 from an ideal, noiseless source at 0.8 V
Vcommon common 0 0.8
Vx2 x2 0 dc 0 ac 1
Ex2p x2p common x2 0 0.5
Ex2n x2n common x2 0 -0.5
Xq x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 quantbias half half_b pd pd_b vdd 0 quantizer

* the bias block after power-down release, every output loaded as in the start-up bench
Vbias_pd bias_pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_end} 0)
Vbias_pd_b bias_pd_b 0 pwl(0 0 {pd_fall} 0 {pd_end} {vdd})
Xbias vrefp vrefn vcm op1 op2 quant dac1 dac2 ready gate gate bias_pd bias_pd_b vdd 0 bias
XLop1 op1 op1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2 op2 op2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq quant quant 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cop1 op1 0 0.5p
Cop2 op2 0 0.5p
Cq quant 0 0.2p
XLd1 dac1 pa1 na1 pb1 nb1 pc1 nc1 half half_b bias_pd bias_pd_b vdd 0 dac_bias
XLd2 dac2 pa2 na2 pb2 nb2 pc2 nc2 half half_b bias_pd bias_pd_b vdd 0 dac_bias
"""


def small_deck(header, netlist, vdd, search):
    netlist_part, control_part = trim_netlist()
    lines = ["okaloop trim search and quantizer noise (deck written by tools/model_bench.py)"]
    lines += includes(header, netlist, ["bias", "quantizer"])
    fixture = SMALL_FIXTURE.replace("{pd_fall}", f"{PD_FALL:g}").replace("{pd_end}", f"{PD_FALL + 1e-9:g}")
    lines += [".param trim=6", netlist_part, fixture, ".control", "set num_threads=1",
              "set filetype=ascii"]
    if search:
        lines.append(control_part.replace(".control", ""))
    lines += [f"tran 1n {READY_STOP:g}", "write ready.raw v(bias_pd) v(ready)"]
    for mode, (period, band, half) in MODES.items():
        lines += [
            f"alter vhalf dc = {half * vdd}",
            f"alter vhalf_b dc = {(1 - half) * vdd}",
            f"noise v(xq.xcomparator3.sump,xq.xcomparator3.sumn) vx2 {QUANTIZER_NOISE_SWEEP} 1",
            f"write quantizer_noise{mode}_totals.raw",
            "setplot previous",
            f"write quantizer_noise{mode}.raw inoise_spectrum onoise_spectrum",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


READY_STOP = 1.6e-6
PD_FALL = 10e-9

# clocked runs: first rising edge, release of the latches and registers, decision windows
FIRST_EDGE = 5e-9
RELEASE = 2e-9
SAMPLE_WINDOW = 1e-9
PROBE_BEFORE_FALL = 0.2e-9
LEVEL_DELAY = 2e-9
LEVEL_RAMP = 0.5e-9
DC_FEEDBACK_OHM = 100e3


def big_deck(header, netlist, vdd, trim_code, measure_register, noise=True):
    spice = ROOT / "spice"
    netlist_part, _ = trim_netlist()
    lines = ["okaloop block runs for the real-number model (deck written by tools/model_bench.py)"]
    lines += includes(header, netlist, ["bias", "opamp", "integrator2", "quantizer", "dac", "retiming",
                                      "modulator_logic"])
    lines += quantizer_variant(spice / "quantizer.spice")
    lines += okaloop_variant(spice / "okaloop.spice")
    # instances in the order of benches/modulator.inc: trim replica, clock, modulator
    lines += [f".param trim={trim_code}", netlist_part, big_fixture(vdd),
              big_control(vdd, measure_register, noise), ".end"]
    return "\n".join(lines) + "\n"


# supplies, references, clock through the kit inverters of the modulator fixture
SUPPLIES = """
Vdd vdd 0 {vdd}
Vfixture fixture 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.5
Vclock clock_source 0 pulse(0 0 1u 100p 100p 12.4n 25n)
Xclock1 clock_source 0 0 fixture fixture clock_b sky130_fd_sc_hd__clkinv_2
Xclock2 clock_b 0 0 fixture fixture clk sky130_fd_sc_hd__clkinv_2
"""

BIG_FIXTURE = SUPPLIES + """
* static pins: mode and trim code
Vhalf half 0 0
Vtrim0 trim0 0 {vdd*floor(trim-2*floor(trim/2))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vpd pd 0 pwl(0 0 1 0)

* differential input around 0.8 V, noiseless
Vcommon common 0 0.8
Vin vin 0 dc 0 ac 1
Einp inp common vin 0 0.5
Einn inn common vin 0 -0.5

Xdut inp inn clk half pd trim0 trim1 trim2 trim3 vrefp vrefn d0 d1 d2 d3 d4 d5 d6 vdd 0
+ hold hold_b run_registers ready vcm x1p x1n vg1p vg1n i2p i2n x2p x2n vg2p vg2n
+ dac1p dac1n dac2p dac2n qpd qpd_b
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b
+ b0 b1 b2 b3 b4 b5 b6 b0_b b1_b b2_b b3_b b4_b b5_b b6_b
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n q0 q1 q2 q3 q4 q5 q6 okaloop_blocks

* control nets that the start sequence drives in the modulator
Vhold hold 0 0
Vhold_b hold_b 0 {vdd}
Vrun run_registers 0 pwl(0 0 1 0)
Vqpd qpd 0 pwl(0 {vdd} 1 {vdd})
Vqpd_b qpd_b 0 pwl(0 0 1 0)

* DAC outputs through ammeters (the current each takes from its side) to the virtual grounds,
* or for the unit runs to a fixed voltage
Vam1p a1p dac1n 0
Vam1n a1n dac1p 0
Rc1p a1p vg1p 1
Rc1n a1n vg1n 1
Rx1p a1p fix1 1e12
Rx1n a1n fix1 1e12
Vfix1 fix1 0 0.8
Vam2p a2p dac2n 0
Vam2n a2n dac2p 0
Rc2p a2p vg2p 1
Rc2n a2n vg2n 1
Rx2p a2p fix2 1e12
Rx2n a2n fix2 1e12
Vfix2 fix2 0 0.8
* R_12's currents
Vr12p x1p i2p 0
Vr12n x1n i2n 0

* DC feedback across C1 and across Rz with C2, open above a few Hz: the operating point
Rl1p x1n m1p {dc_ohm} noisy=0
Lf1p m1p vg1p {feedback}
Rl1n x1p m1n {dc_ohm} noisy=0
Lf1n m1n vg1n {feedback}
Rl2p x2n m2p {dc_ohm} noisy=0
Lf2p m2p vg2p {feedback}
Rl2n x2p m2n {dc_ohm} noisy=0
Lf2n m2n vg2n {feedback}

* DAC bits: the registers' drivers, or with force at 1 unit sel-1 alone high (sel 0: all low) and
* at sel 8 units 0 to 2 high, 3 to 5 low and 6 at mid-rail, a code that leaves no DC current
Vforce force 0 pwl(0 1 1 1)
Vsel sel 0 pwl(0 8 1 8)
{bit_forcing}

* each comparator at x2 plus its own level: a static part, a step common to all, and the
* successive approximation, which holds each decision and moves the level after the falling edge
Vstep step 0 pwl(0 0 1 0)
Vsar sar 0 0
Vperiod period 0 25n
{comparator_drive}
"""


def tri(x):
    return f"(uramp({x}+1)-2*uramp({x})+uramp({x}-1))"


def big_fixture(vdd):
    bits = []
    for k in range(7):
        # sel 8 and sel 9: two balanced codes, each with one unit at mid-rail (6, then 0)
        balanced = {0: 1, 1: 1, 2: 1, 6: 0.5}.get(k, 0)
        other = {0: 0.5, 4: 1, 5: 1, 6: 1}.get(k, 0)
        high = (f"{vdd}*({tri(f'v(sel)-{k + 1}')}+{balanced}*u(v(sel)-7.5)*u(8.5-v(sel))"
                f"+{other}*u(v(sel)-8.5))")
        bits.append(f"Bb{k} b{k} 0 V = {high}")
        bits.append(f"Bb{k}_b b{k}_b 0 V = {vdd} - {high}")
    drive = []
    steps = [step / 1000 for step in SEARCH_STEPS_MV if step]
    for k in range(7):
        terms = []
        for j, step in enumerate(steps):
            edge = f"({FIRST_EDGE:g}+{j}*v(period))"
            probe = f"({edge}+v(period)/2-{100e-12 + PROBE_BEFORE_FALL:g})"
            move = f"({edge}+v(period)/2+{LEVEL_DELAY:g})"
            drive.append(f"Bh{k}_{j} 0 h{k}_{j} I = v(sar)*10m*(v(q{k})-v(h{k}_{j}))"
                         f"*u(time-{probe}+{SAMPLE_WINDOW:g})*u({probe}-time)")
            drive.append(f"Ch{k}_{j} h{k}_{j} 0 1p")
            drive.append(f"Rh{k}_{j} h{k}_{j} 0 1e9")
            terms.append(f"{step:g}*(1-2*u(v(h{k}_{j})-{vdd / 2:g}))"
                         f"*(uramp(time-{move})-uramp(time-{move}-{LEVEL_RAMP:g}))/{LEVEL_RAMP:g}")
        drive.append(f"Vlevel{k} middle{k} step 0")
        drive.append(f"Bsar{k} level{k} middle{k} V = v(sar)*(" + " + ".join(terms) + ")")
        drive.append(f"Ec{k}p c{k}p x2p level{k} 0 0.5")
        drive.append(f"Ec{k}n c{k}n x2n level{k} 0 -0.5")
    return (BIG_FIXTURE.replace("{feedback}", f"{FEEDBACK_HENRY:g}")
            .replace("{dc_ohm}", f"{DC_FEEDBACK_OHM:g}")
            .replace("{bit_forcing}", "\n".join(bits))
            .replace("{comparator_drive}", "\n".join(drive)))


OP_VECTORS = ("v(inp) v(inn) v(vg1p) v(vg1n) v(x1p) v(x1n) v(vg2p) v(vg2n) v(x2p) v(x2n) "
              "v(xdut.xint2.zerop) v(xdut.xint2.zeron) v(vcm) v(ready) v(vdd) "
              "einp#branch einn#branch vam1p#branch vam1n#branch vam2p#branch vam2n#branch "
              "vr12p#branch vr12n#branch lf1p#branch lf1n#branch lf2p#branch lf2n#branch")
LEVEL_VECTORS = " ".join(f"v(c{k}p) v(c{k}n)" for k in range(7))
DECISION_VECTORS = " ".join(f"v(q{k})" for k in range(7))
CLOCKED_VECTORS = (f"v(clk) v(sel) {DECISION_VECTORS} {LEVEL_VECTORS} "
                   "vam1p#branch vam1n#branch vam2p#branch vam2n#branch")

# clocked run: DAC codes 0 to 7 (unit k alone high at code k+1), each held CODE_HOLD, while
# the thresholds are searched; then in the 40 MHz mode three edges through the registers
CODE_HOLD = 20e-9
CODE_RAMP = 1e-9
REGISTER_START = 168e-9
STEP_VOLTS = 0.3


def connect_dacs(fixed):
    on, off = ("1e12", "1") if fixed else ("1", "1e12")
    lines = []
    for dac in "12":
        for side in "pn":
            lines += [f"alter rc{dac}{side} = {on}", f"alter rx{dac}{side} = {off}"]
    return lines


def run_mode(vdd, half):
    return [
        f"alter vhalf dc = {half * vdd}",
        "alter vhold dc = 0",
        f"alter vhold_b dc = {vdd}",
        "alter @vforce[pwl] = [ 0 1 1 1 ]",
        "alter @vsel[pwl] = [ 0 8 1 8 ]",
        "alter vsel dc = 8",
    ]


def big_control(vdd, measure_register, noise=True):
    lines = [".control", "set num_threads=1", "set filetype=ascii",
             "* Every operating point here fails the plain Newton iteration and converges by gmin",
             "* stepping, so skip the first. Some mismatch samples need more than 100 iterations for",
             "* the noise analysis's own operating point; without them ngspice falls back to a transient",
             "* that leaves op-amp 1 in another state, where x1 follows vin with a gain of 8, not 44.",
             "option noopiter itl1=1000"]
    for mode, (period, band, half) in MODES.items():
        lines += [f"* {mode} MHz mode: operating point, small-signal response and input noise"]
        lines += run_mode(vdd, half)
        lines += [
            "op",
            f"write op{mode}.raw {OP_VECTORS}",
            "let common1 = (v(vg1p) + v(vg1n))/2",
            "let common2 = (v(vg2p) + v(vg2n))/2",
            f"set common1_{mode} = \"$&common1\"",
            f"set common2_{mode} = \"$&common2\"",
        ] + unit_lines(mode, range(6)) + [
            # unit 6 sits at mid-rail in that code; the AC analysis runs at the other code
            "alter vsel dc = 9",
            "ac dec 5 1k 1g",
        ] + unit_lines(mode, [6]) + [
            "alter vsel dc = 8",
            f"write ac{mode}.raw {OP_VECTORS}",
        ]
        if noise:
            lines += [
                f"noise v(x1p,x1n) vin lin {NOISE_POINTS} {band / NOISE_POINTS:g} {band:g} 1",
                # plots are numbered across analyses: the totals are current, the spectra before them
                f"write noise{mode}_totals.raw",
                "setplot previous",
                f"write noise{mode}.raw inoise_spectrum onoise_spectrum",
            ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def unit_lines(mode, units=range(7)):
    """Each DAC unit's per-side current from its cells at the operating point: half the sum of its
    source and sink cells, which a switch hands to one side or the other. A unit whose bit sits at
    mid-rail reads about 5% low, so unit 6 is read at a second balanced code."""
    lines = []
    for dac in "12":
        for k in units:
            cells = [f"abs(@m.xdut.xdac{dac}.xu{k}.x{cell}.msky130_fd_pr__{kind}[id])"
                     for cell, kind in (("pa1", "pfet_01v8"), ("pa2", "pfet_01v8"),
                                        ("pb1", "pfet_01v8"), ("pb2", "pfet_01v8"),
                                        ("na1", "nfet_01v8"), ("na2", "nfet_01v8"),
                                        ("nb1", "nfet_01v8"), ("nb2", "nfet_01v8"))]
            lines.append(f"let unit = ({' + '.join(cells)}) / 2")
            lines.append(f'echo "dac{dac}_unit{k}_{mode} = $&unit"')
    return lines


def code_points():
    # from the run mode's code (sel 8), so the operating point and the first instant agree
    points = ["0", "8", "0.5n", "8", "1.5n", "0"]
    for code in range(1, 8):
        start = code * CODE_HOLD
        points += [f"{start:g}", f"{code - 1}", f"{start + CODE_RAMP:g}", f"{code}"]
    return " ".join(points)


def clocked_run(mode, vdd, period, half, register):
    """One transient: the threshold search, the DAC units and, in the 40 MHz mode, the registers."""
    high = period / 2 - 100e-12
    edges = len(SEARCH_STEPS_MV)
    stop = FIRST_EDGE + (edges - 1) * period + high
    lines = [f"* {mode} MHz mode: thresholds by successive approximation (reltol 1e-4 here only),",
             "* DAC units one at a time into fixed voltages at the virtual grounds' common mode"]
    lines += run_mode(vdd, half)
    lines += [
        f"alter vperiod dc = {period:g}",
        f"alter vhold dc = {vdd}",
        "alter vhold_b dc = 0",
        f"alter @vclock[pulse] = [ 0 {vdd} {FIRST_EDGE:g} 100p 100p {high:g} {period:g} ]",
        f"alter @vqpd[pwl] = [ 0 {vdd} {RELEASE:g} {vdd} {RELEASE + 0.1e-9:g} 0 ]",
        f"alter @vqpd_b[pwl] = [ 0 0 {RELEASE:g} 0 {RELEASE + 0.1e-9:g} {vdd} ]",
        f"alter vfix1 dc = $common1_{mode}",
        f"alter vfix2 dc = $common2_{mode}",
        f"alter @vsel[pwl] = [ {code_points()} ]",
        "alter vsar dc = 1",
    ] + [f"alter vlevel{k} dc = {0.2 * (k - 3):g}" for k in range(7)] + connect_dacs(True)
    if register:
        # after the search: registers released and the bits handed back to them, then every
        # comparator low, high and low on three more rising edges
        edge = [FIRST_EDGE + (edges + k) * period for k in range(3)]
        fall = [value + high for value in edge]
        start, up, down = REGISTER_START, fall[0] + LEVEL_DELAY, fall[1] + LEVEL_DELAY
        lines += [
            f"alter @vforce[pwl] = [ 0 1 {start:g} 1 {start + 1e-9:g} 0 ]",
            f"alter @vrun[pwl] = [ 0 0 {start:g} 0 {start + 0.1e-9:g} {vdd} ]",
            f"alter @vstep[pwl] = [ 0 0 {start:g} 0 {start + 0.1e-9:g} {-STEP_VOLTS} {up:g} "
            f"{-STEP_VOLTS} {up + 0.1e-9:g} {STEP_VOLTS} {down:g} {STEP_VOLTS} {down + 0.1e-9:g} "
            f"{-STEP_VOLTS} ]",
        ]
        stop = fall[2] + 0.45 * period
    lines += [
        "option reltol=1e-4",
        f"tran 1n {stop:g}",
        f"write clocked{mode}.raw {CLOCKED_VECTORS}",
        "option reltol=1e-3",
        "alter vsar dc = 0",
        "alter @vclock[pulse] = [ 0 0 1u 100p 100p 12.4n 25n ]",
        f"alter @vqpd[pwl] = [ 0 {vdd} 1 {vdd} ]",
        "alter @vqpd_b[pwl] = [ 0 0 1 0 ]",
        "alter @vrun[pwl] = [ 0 0 1 0 ]",
        "alter @vstep[pwl] = [ 0 0 1 0 ]",
    ] + [f"alter vlevel{k} dc = 0" for k in range(7)] + connect_dacs(False)
    return lines



# The clocked deck: the quantizer alone, each comparator at x2's common mode from the block deck
# plus its own successive-approximation level, and the retiming registers with their bit-line
# loads for the register delay. The comparators draw their own mismatch here, not the modulator
# benches' (the draws follow the order of instantiation), which is a sample of the same spread.
CLOCKED_FIXTURE = SUPPLIES + """Vhalf half 0 0
Vhalf_b half_b 0 {vdd}
Vqpd qpd 0 pwl(0 {vdd} 1 {vdd})
Vqpd_b qpd_b 0 pwl(0 0 1 0)
Iquant vdd quantbias 10u
Vx2p x2p 0 0.8
Vx2n x2n 0 0.8
Xq c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n x2p x2n vrefp vrefn clk
+ q0 q1 q2 q3 q4 q5 q6 quantbias half half_b qpd qpd_b vdd 0 quantizer_split
* each decision drives a register input, as the logic's inputs load it in the modulator
Xload0 clk q0 qpd_b 0 0 vdd vdd state0 sky130_fd_sc_hd__dfrtn_1
Xload1 clk q1 qpd_b 0 0 vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
Xload2 clk q2 qpd_b 0 0 vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
Xload3 clk q3 qpd_b 0 0 vdd vdd state3 sky130_fd_sc_hd__dfrtn_1
Xload4 clk q4 qpd_b 0 0 vdd vdd state4 sky130_fd_sc_hd__dfrtn_1
Xload5 clk q5 qpd_b 0 0 vdd vdd state5 sky130_fd_sc_hd__dfrtn_1
Xload6 clk q6 qpd_b 0 0 vdd vdd state6 sky130_fd_sc_hd__dfrtn_1

* registers and drivers: units 3 and 4 rise after edges 1 and 2 and fall after edges 3 and 4,
* each bit line loaded by the switch gates of two DACs
Vrun run 0 pwl(0 0 1 0)
Vu3 u3 0 pwl(0 0 {u_on1} 0 {u_on1r} {vdd} {u_off1} {vdd} {u_off1r} 0)
Vu4 u4 0 pwl(0 0 {u_on2} 0 {u_on2r} {vdd} {u_off2} {vdd} {u_off2r} 0)
Xret 0 0 0 u3 u4 0 0 clk run bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b vdd 0 retiming
Cb0 bit0 0 20f
Cb1 bit1 0 20f
Cb2 bit2 0 20f
Cb3 bit3 0 20f
Cb4 bit4 0 20f
Cb5 bit5 0 20f
Cb6 bit6 0 20f
Cc0 bit0_b 0 20f
Cc1 bit1_b 0 20f
Cc2 bit2_b 0 20f
Cc3 bit3_b 0 20f
Cc4 bit4_b 0 20f
Cc5 bit5_b 0 20f
Cc6 bit6_b 0 20f

Vperiod period 0 25n
Vsar sar 0 1
Vstep step 0 0
{comparator_drive}
"""


def clocked_fixture(vdd):
    text = big_fixture(vdd)
    drive = text[text.index("Bh0_0"):].rstrip()
    period = MODES["40"][0]
    edge = lambda j: FIRST_EDGE + j * period + LEVEL_DELAY
    values = {"u_on1": edge(1), "u_on1r": edge(1) + 0.1e-9, "u_off1": edge(3), "u_off1r": edge(3) + 0.1e-9,
              "u_on2": edge(2), "u_on2r": edge(2) + 0.1e-9, "u_off2": edge(4), "u_off2r": edge(4) + 0.1e-9}
    fixture = CLOCKED_FIXTURE.replace("{comparator_drive}", drive)
    for key, value in values.items():
        fixture = fixture.replace("{" + key + "}", f"{value:g}")
    return fixture.replace("{vdd}", f"{vdd:g}")


CLOCKED_SAVE = (f"v(clk) {DECISION_VECTORS} {LEVEL_VECTORS} v(bit3) v(bit4)")


def clocked_deck(header, netlist, vdd, commons):
    """Threshold searches in both modes and, in the 40 MHz mode, the register delay."""
    lines = ["okaloop quantizer thresholds and register delay (deck written by tools/model_bench.py)"]
    lines += includes(header, netlist, ["quantizer", "retiming"])
    lines += quantizer_variant(ROOT / "spice" / "quantizer.spice", copies=True)
    lines += [clocked_fixture(vdd), ".control", "set num_threads=1", "set filetype=ascii",
              "option klu", "option bypass=1",
              "* the latch input nodes need reltol 1e-4 to resolve a 1 mV overdrive",
              "option reltol=1e-4", f"save {CLOCKED_SAVE}"]
    for mode, (period, band, half) in MODES.items():
        high = period / 2 - 100e-12
        edges = len(SEARCH_STEPS_MV)
        stop = FIRST_EDGE + (edges - 1) * period + high
        lines += [
            f"* {mode} MHz mode",
            f"alter vhalf dc = {half * vdd:g}",
            f"alter vhalf_b dc = {(1 - half) * vdd:g}",
            f"alter vx2p dc = {commons[mode]:.6f}",
            f"alter vx2n dc = {commons[mode]:.6f}",
            f"alter vperiod dc = {period:g}",
            f"alter @vclock[pulse] = [ 0 {vdd:g} {FIRST_EDGE:g} 100p 100p {high:g} {period:g} ]",
            f"alter @vqpd[pwl] = [ 0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 0.1e-9:g} 0 ]",
            f"alter @vqpd_b[pwl] = [ 0 0 {RELEASE:g} 0 {RELEASE + 0.1e-9:g} {vdd:g} ]",
            f"alter @vrun[pwl] = [ 0 0 {RELEASE:g} 0 {RELEASE + 0.1e-9:g} {vdd:g} ]",
        ] + [f"alter vlevel{k} dc = {0.2 * (k - 3):g}" for k in range(7)] + [
            f"tran 1n {stop:g}",
            f"write clocked{mode}.raw {CLOCKED_SAVE}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def register_delay_bits(clocked, vdd):
    """Falling clk to the DAC bit lines' crossings, units 3 and 4 rising and falling."""
    where = "clocked40"
    period = MODES["40"][0]
    high = period / 2 - 100e-12
    time = np.real(vector(clocked, "time", where))
    clock = np.real(vector(clocked, "v(clk)", where))
    delays = []
    for name, on, off in (("v(bit3)", 1, 3), ("v(bit4)", 2, 4)):
        bit = np.real(vector(clocked, name, where))
        for edge, rising in ((on, True), (off, False)):
            nominal = FIRST_EDGE + edge * period + high
            fall = crossing(time, clock, vdd / 2, nominal - 1e-9, False)
            if fall is None or fall > nominal + 1e-9:
                raise BlockError(f"{where}: no falling clock edge near {nominal:g} s")
            cross = crossing(time, bit, vdd / 2, fall, rising)
            if cross is None or cross - fall > period / 2:
                raise BlockError(f"{where}: {name} does not follow its register after {fall:g} s")
            delays.append(cross - fall)
    return float(np.mean(delays)), delays

# ---------------------------------------------------------------------------------------------
# running ngspice

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def run_ngspice(work, name, text):
    """Write deck name.sp into work, run ngspice there; its log text and CPU seconds."""
    work = Path(work)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / f"{name}.sp").write_text(text)
    log_path = work / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {name}.sp; see {log_path}")
    problem = log_problem(log_text)
    if problem:
        raise BlockError(f"{name}.sp: {problem}; see {log_path}")
    return log_text, cpu


def log_problem(log_text):
    """The first line of an ngspice log that makes its results unusable, or None."""
    for line in log_text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
            return line.strip()
        # Newton, gmin and source stepping all failed: the transient that ngspice then runs in
        # place of the operating point can settle in another state
        if "transient op started" in low:
            return "an operating point was not found, and ngspice fell back to a transient"
    return None


# ---------------------------------------------------------------------------------------------
# reading ngspice output

def parse_raw(text):
    """An ASCII raw file: {vector name: numpy array}, complex where the plot is."""
    lines = text.splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1]
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BlockError("raw file: header incomplete") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BlockError(f"raw file: bad variable line '{line}'")
        names.append(raw_name(fields[1].lower()))
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1) or points < 1:
        raise BlockError(f"raw file: expected {points} points of {count} values, found {len(tokens)} fields")
    complex_values = "complex" in flags
    data = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise BlockError(f"raw file: point {point} is out of order")
        for index, token in enumerate(row[1:]):
            try:
                if complex_values:
                    real, imaginary = token.split(",")
                    data[point, index] = complex(float(real), float(imaginary))
                else:
                    data[point, index] = float(token)
            except ValueError:
                raise BlockError(f"raw file: garbled value '{token}'") from None
    if not np.all(np.isfinite(data)):
        raise BlockError("raw file: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def raw_name(name):
    """Names as the control section writes them: branch currents as NAME#branch, noise vectors bare."""
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        return f"{match.group(1)}#branch"
    match = re.fullmatch(r"v\(((?:in|on)oise.*)\)", name)
    if match:
        return match.group(1)
    return name


def read_raw(path):
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path.name} was not written: its analysis failed")
    try:
        return parse_raw(path.read_text())
    except BlockError as error:
        raise BlockError(f"{path.name}: {error}") from None


def vector(plot, name, where):
    if name not in plot:
        raise BlockError(f"{where}: no vector {name}")
    return plot[name]


def log_value(log_text, name):
    """A 'name = number' line that a deck echoed; exactly one."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise BlockError(f"the log gives {len(found)} lines '{name} = ...' where one is expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name}: '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name}: not finite")
    return value


# ---------------------------------------------------------------------------------------------
# measurements

def at_frequency(plot, frequency, where):
    scale = np.real(vector(plot, "frequency", where))
    index = int(np.argmin(np.abs(np.log(scale / frequency))))
    if abs(scale[index] / frequency - 1) > 1e-6:
        raise BlockError(f"{where}: no point at {frequency:g} Hz")
    return index


def single_pole(frequency, gain, low, high):
    """DC gain at the first point and the unity-gain frequency of a single-pole fit over
    low..high: the geometric mean of f / sqrt(1/|A|^2 - 1/A0^2) over those points."""
    magnitude = np.abs(gain)
    dc = magnitude[0]
    chosen = (frequency >= low) & (frequency <= high)
    if not np.any(chosen):
        raise BlockError("no points in the single-pole fit's range")
    excess = 1 / magnitude[chosen] ** 2 - 1 / dc ** 2
    if np.any(excess <= 0):
        raise BlockError("the gain does not fall within the fit's range")
    estimates = frequency[chosen] / np.sqrt(excess)
    return dc, float(np.exp(np.mean(np.log(estimates))))


def small_signal(ac, op, mode):
    """R_in, R_12, Rz, C1, C2 per side, op-amp gains and unity-gain frequencies, offset."""
    where = f"ac{mode}"
    frequency = np.real(vector(ac, "frequency", where))
    v = lambda name: vector(ac, f"v({name})", where)
    i = lambda name: vector(ac, f"{name}#branch", where)
    k = at_frequency(ac, PASSIVE_HZ, where)
    omega = 2 * math.pi * frequency[k]

    input_p, input_n = -i("einp"), -i("einn")
    results = {}
    results["r_in_sides"] = [np.real((v("inp") - v("vg1p")) / input_p)[k],
                             np.real((v("inn") - v("vg1n")) / input_n)[k]]
    results["r_12_sides"] = [np.real((v("x1p") - v("vg2p")) / i("vr12p"))[k],
                             np.real((v("x1n") - v("vg2n")) / i("vr12n"))[k]]
    # currents through C1 and through Rz with C2, from the other branches at the virtual grounds
    c1p = i("vam1p") - input_p - i("lf1p")
    c1n = i("vam1n") - input_n - i("lf1n")
    c2p = i("vam2p") - i("vr12p") - i("lf2p")
    c2n = i("vam2n") - i("vr12n") - i("lf2n")
    results["c1_sides"] = [np.imag(c1p / (v("x1n") - v("vg1p")))[k] / omega,
                           np.imag(c1n / (v("x1p") - v("vg1n")))[k] / omega]
    results["c2_sides"] = [np.imag(c2p / (v("x2n") - v("xdut.xint2.zerop")))[k] / omega,
                           np.imag(c2n / (v("x2p") - v("xdut.xint2.zeron")))[k] / omega]
    results["r_z_sides"] = [np.real((v("xdut.xint2.zerop") - v("vg2p")) / c2p)[k],
                            np.real((v("xdut.xint2.zeron") - v("vg2n")) / c2n)[k]]

    period = MODES[mode][0]
    gain1 = (v("x1p") - v("x1n")) / (v("vg1p") - v("vg1n"))
    gain2 = (v("x2p") - v("x2n")) / (v("vg2p") - v("vg2n"))
    if abs(frequency[0] / GAIN_HZ - 1) > 1e-6:
        raise BlockError(f"{where}: the sweep does not start at {GAIN_HZ:g} Hz")
    for name, gain in (("opamp1", gain1), ("opamp2", gain2)):
        if np.real(gain[0]) <= 0:
            raise BlockError(f"{where}: {name}'s low-frequency gain is not positive: {gain[0]}")
        results[f"{name}_gain"], results[f"{name}_gbw"] = single_pole(
            frequency, gain, 1 / (16 * period), 1 / period)

    # offset: x1 = A (vg1 - offset), from the operating point
    vd = float(np.real(vector(op, "v(vg1p)", f"op{mode}")[0] - vector(op, "v(vg1n)", f"op{mode}")[0]))
    x1 = float(np.real(vector(op, "v(x1p)", f"op{mode}")[0] - vector(op, "v(x1n)", f"op{mode}")[0]))
    results["opamp1_offset"] = vd - x1 / results["opamp1_gain"]
    results["x1_dc"] = x1
    return results


NOISE_GROUPS = {
    "R_in resistors": r"^onoise_total_r\.xdut\.xint1\..*\.(rbody|rhead)$",
    "first integrator's transistors": r"^onoise_total\.m\.xdut\.xint1\..*\.msky130_fd_pr__[np]fet_01v8(_lvt)?$",
    "DAC1 and its bias": r"^onoise_total\.m\.xdut\.xdac1\..*\.msky130_fd_pr__[np]fet_01v8(_lvt)?$",
    "bias block": r"^onoise_total[._][mr]\.xdut\.xbias\..*\.(msky130_fd_pr__[np]fet_01v8(_lvt)?|rbody|rhead)$",
}
THERMAL = r"^onoise_total_r\.xdut\.xint1\..*\.(rbody|rhead)_thermal$"


def power_law_integral(frequency, density):
    """Integral of a density over the sweep, a power law between neighbouring points."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BlockError("a noise integral needs rising frequencies and positive densities")
    total = 0.0
    for k in range(1, len(frequency)):
        step = math.log(frequency[k] / frequency[k - 1])
        exponent = math.log(density[k] / density[k - 1]) / step
        if abs(exponent + 1) < 1e-9:
            total += density[k - 1] * frequency[k - 1] * step
        else:
            total += (density[k] * frequency[k] - density[k - 1] * frequency[k - 1]) / (exponent + 1)
    return total


def band_noise(noise, totals, mode, r_in_sides, kelvin):
    """Input-referred density averaged over the band, its main contributors, and the R_in
    resistors' thermal noise against 4kT(R_in,p + R_in,n).

    A contributor's output total is referred to the input through the band integral of the
    squared gain. ngspice's own per-device input totals are not used: they take the power law of
    the output density between two points, so behind an integrator they read high by the mean
    ratio of neighbouring frequencies (1.31 for ten linear points from a tenth of the band)."""
    where = f"noise{mode}"
    frequency = np.real(vector(noise, "frequency", where))
    density = np.real(vector(noise, "inoise_spectrum", where))
    output = np.real(vector(noise, "onoise_spectrum", where))
    if density.size < 2 or output.size != density.size or np.any(density <= 0):
        raise BlockError(f"{where}: fewer than two points or a density that is not positive")
    average = float(np.mean(density ** 2))
    gain_power = power_law_integral(frequency, (output / density) ** 2)
    groups = {name: 0.0 for name in NOISE_GROUPS}
    thermal = None
    for name, values in totals.items():
        power = float(np.real(values[0])) ** 2 / gain_power
        for group, pattern in NOISE_GROUPS.items():
            if re.match(pattern, name):
                groups[group] += power
        if re.match(THERMAL, name):
            thermal = (thermal or 0.0) + power
    if thermal is None:
        raise BlockError(f"{where}: the totals hold no thermal noise of the R_in resistors")
    expected = 4 * BOLTZMANN * kelvin * sum(r_in_sides)
    return average, groups, thermal / expected


def quantizer_noise(noise, totals, mode):
    """x2-referred rms noise that comparator 3's latch sees on its sum nodes."""
    where = f"quantizer noise {mode}"
    onoise = np.real(vector(noise, "onoise_spectrum", where))
    inoise = np.real(vector(noise, "inoise_spectrum", where))
    gain = onoise[0] / inoise[0]
    total = float(np.real(vector(totals, "onoise_total", where)[0]))
    return total / gain, gain


def crossing(time, values, level, start, rising):
    """First time after start where values cross level in the given direction, interpolated."""
    for index in range(max(1, int(np.searchsorted(time, start))), len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    return None


def window_mean(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise BlockError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def dac_units(clocked, mode):
    """Per-side differential current of each unit alone, against all units low."""
    where = f"clocked{mode}"
    time = np.real(vector(clocked, "time", where))
    units = {}
    for dac in "12":
        current = (np.real(vector(clocked, f"vam{dac}p#branch", where))
                   - np.real(vector(clocked, f"vam{dac}n#branch", where))) / 2
        levels = []
        for code in range(8):
            end = (code + 1) * CODE_HOLD - 0.5e-9
            settled = window_mean(time, current, end - 5e-9, end)
            earlier = window_mean(time, current, end - 10e-9, end - 5e-9)
            levels.append((settled, earlier))
        unit = []
        for code in range(1, 8):
            step = (levels[code][0] - levels[0][0]) / 2
            drift = abs(levels[code][0] - levels[code][1]) + abs(levels[0][0] - levels[0][1])
            if drift > 1e-3 * abs(step):
                raise BlockError(f"{where}: DAC{dac} unit {code - 1} not settled: "
                                 f"{drift:.3g} A between windows against {step:.3g} A")
            unit.append(step)
        units[f"dac{dac}"] = unit
    return units


def thresholds(clocked, mode, vdd):
    """Each comparator's bracket from its seven decisions at the levels it actually saw."""
    where = f"clocked{mode}"
    period = MODES[mode][0]
    high = period / 2 - 100e-12
    time = np.real(vector(clocked, "time", where))
    clock = np.real(vector(clocked, "v(clk)", where))
    results, widths = [], []
    for k in range(7):
        level = (np.real(vector(clocked, f"v(c{k}p)", where))
                 - np.real(vector(clocked, f"v(c{k}n)", where)))
        decision = np.real(vector(clocked, f"v(q{k})", where))
        below, above = [], []
        for j in range(len(SEARCH_STEPS_MV)):
            nominal_edge = FIRST_EDGE + j * period
            edge = crossing(time, clock, vdd / 2, nominal_edge - 1e-9, True)
            if edge is None or edge > nominal_edge + 1e-9:
                raise BlockError(f"{where}: no rising clock edge near {nominal_edge:g} s")
            seen = float(np.interp(edge, time, level))
            after = float(np.interp(FIRST_EDGE + j * period + high - PROBE_BEFORE_FALL, time, decision))
            if 0.2 * vdd < after < 0.8 * vdd:
                raise BlockError(f"{where}: comparator {k} undecided at edge {j} ({after:.3f} V)")
            (above if after > vdd / 2 else below).append(seen)
        if not below or not above:
            raise BlockError(f"{where}: comparator {k} not bracketed within "
                             f"+-{sum(SEARCH_STEPS_MV)} mV of {0.2 * (k - 3):.1f} V")
        low, up = max(below), min(above)
        if low >= up:
            raise BlockError(f"{where}: comparator {k} decided high at {up:.4f} V and low at {low:.4f} V")
        results.append((low + up) / 2)
        widths.append(up - low)
    return results, widths


def register_delay(clocked, vdd):
    """Falling clk to DAC1's per-side current crossing its middle, codes 0 to 7 and 7 to 0."""
    where = "clocked40"
    period = MODES["40"][0]
    high = period / 2 - 100e-12
    edges = len(SEARCH_STEPS_MV)
    time = np.real(vector(clocked, "time", where))
    clock = np.real(vector(clocked, "v(clk)", where))
    current = (np.real(vector(clocked, "vam1p#branch", where))
               - np.real(vector(clocked, "vam1n#branch", where))) / 2
    falls = []
    for k in (1, 2):
        nominal = FIRST_EDGE + (edges + k) * period + high
        fall = crossing(time, clock, vdd / 2, nominal - 1e-9, False)
        if fall is None or fall > nominal + 1e-9:
            raise BlockError(f"{where}: no falling clock edge near {nominal:g} s")
        falls.append(fall)
    zero = window_mean(time, current, falls[0] - 5e-9, falls[0])
    seven = window_mean(time, current, falls[1] - 5e-9, falls[1])
    final = window_mean(time, current, time[-1] - 3e-9, time[-1])
    if not (seven > 0 > zero and final < 0):
        raise BlockError(f"{where}: DAC1 did not step from code 0 to 7 and back "
                         f"({zero:.3g}, {seven:.3g}, {final:.3g} A)")
    rise = crossing(time, current, (zero + seven) / 2, falls[0], True)
    fall = crossing(time, current, (seven + final) / 2, falls[1], False)
    if rise is None or fall is None:
        raise BlockError(f"{where}: DAC1's current does not cross its middle after the edge")
    return (rise - falls[0] + fall - falls[1]) / 2, rise - falls[0], fall - falls[1]


def ready_delay(ready, vdd):
    time = np.real(vector(ready, "time", "ready"))
    pd = np.real(vector(ready, "v(bias_pd)", "ready"))
    signal = np.real(vector(ready, "v(ready)", "ready"))
    released = crossing(time, pd, vdd / 2, 0, False)
    if released is None:
        raise BlockError("ready: pd does not fall")
    if window_mean(time, signal, 0, released) > vdd / 2:
        raise BlockError("ready: high before pd falls")
    rises = crossing(time, signal, vdd / 2, released, True)
    if rises is None:
        raise BlockError(f"ready: does not rise within {READY_STOP:g} s")
    return rises - released


# ---------------------------------------------------------------------------------------------
# parameters

SINGLE_KEYS = ["trim_code", "c1", "c2", "register_delay", "ready_delay"]
MODE_KEYS = ["r_in", "r_12", "r_z", "opamp1_gain", "opamp1_gbw", "opamp2_gain", "opamp2_gbw",
             "opamp1_offset", "noise_input", "noise_quantizer"]
SEVEN_KEYS = ["dac1_units", "dac2_units", "thresholds"]


def parameter_order():
    keys = ["corner", "sample"] + SINGLE_KEYS
    for mode in MODES:
        keys += [f"{key}_{mode}" for key in MODE_KEYS + SEVEN_KEYS]
    return keys


def check_range(name, value, low, high):
    if not (math.isfinite(value) and low <= value <= high):
        raise BlockError(f"{name} = {value:.6g} lies outside its sane range {low:.3g} to {high:.3g}")


def check_parameters(parameters):
    """Every key there, and every figure within its sane range (the module's RANGES)."""
    for key in parameter_order():
        if key not in parameters:
            raise BlockError(f"no value for {key}")
    code = parameters["trim_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise BlockError(f"trim_code = {code} is not a whole number from 0 to 15")
    for key in ["c1", "c2", "register_delay", "ready_delay"]:
        check_range(key, parameters[key], *RANGES[key])
    for mode in MODES:
        scale = 2 if mode == "20" else 1
        for key in ["r_in", "r_12", "r_z"]:
            nominal = DESIGN[key] * scale
            check_range(f"{key}_{mode}", parameters[f"{key}_{mode}"],
                        nominal * (1 - RELATIVE_RANGE), nominal * (1 + RELATIVE_RANGE))
        for amp in ["opamp1", "opamp2"]:
            check_range(f"{amp}_gain_{mode}", parameters[f"{amp}_gain_{mode}"], *RANGES["opamp_gain"])
            check_range(f"{amp}_gbw_{mode}", parameters[f"{amp}_gbw_{mode}"], *RANGES["opamp_gbw"])
        check_range(f"opamp1_offset_{mode}", parameters[f"opamp1_offset_{mode}"], *RANGES["opamp1_offset"])
        for key in ["noise_input", "noise_quantizer"]:
            # 0 where the caller asked for no noise
            if parameters[f"{key}_{mode}"] != 0:
                check_range(f"{key}_{mode}", parameters[f"{key}_{mode}"], *RANGES[key])
        for dac in ["dac1", "dac2"]:
            values = parameters[f"{dac}_units_{mode}"]
            if len(values) != 7:
                raise BlockError(f"{dac}_units_{mode} has {len(values)} values")
            nominal = DESIGN[f"{dac}_unit"] / scale
            for k, value in enumerate(values):
                check_range(f"{dac}_units_{mode}[{k}]", value,
                            nominal * UNIT_RANGE[0], nominal * UNIT_RANGE[1])
        values = parameters[f"thresholds_{mode}"]
        if len(values) != 7:
            raise BlockError(f"thresholds_{mode} has {len(values)} values")
        limit = sum(SEARCH_STEPS_MV) / 1000
        for k, value in enumerate(values):
            nominal = 0.2 * (k - 3)
            check_range(f"thresholds_{mode}[{k}]", value, nominal - limit, nominal + limit)


def format_value(value):
    if isinstance(value, (list, tuple)):
        return " ".join(format_value(item) for item in value)
    if isinstance(value, str):
        return value
    if isinstance(value, int) or (isinstance(value, float) and value.is_integer() and abs(value) < 100):
        return str(int(value))
    return f"{value:.7g}"


def write_parameters(path, parameters, notes=()):
    """The model's parameter file, one 'name = value [value ...]' a line, keys in table order."""
    check_parameters(parameters)
    lines = ["# okaloop model parameters, written by tools/model_bench.py from its block runs"]
    lines += [f"# {note}" for note in notes]
    for key in parameter_order():
        lines.append(f"{key} = {format_value(parameters[key])}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file back with the model runner's reader, then check every figure."""
    try:
        values = model_run.parse_parameters(path)
    except model_run.ModelError as error:
        raise BlockError(str(error)) from None
    values["trim_code"] = int(values["trim_code"])
    check_parameters(values)
    return values


def temperature(header_text):
    match = re.search(r"^\.temp\s+([0-9.eE+-]+)\s*$", header_text, re.M)
    if not match:
        raise BlockError("the header sets no .temp")
    return float(match.group(1)) + 273.15


def block_parameters(directory, trim_code=None, register_delay_value=None, header=None,
                     netlist=None, corner=None, sample=None, log=None, noise=True):
    """Run the block decks in directory at the header's corner and sample; the parameters.

    header and netlist default to $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A DC bench that has
    run its transistors passes its trim code and register delay, which are then not measured,
    and asks for no noise: its model runs without noise, so both noise figures are written as 0."""
    directory = Path(directory).resolve()
    header = Path(header or os.environ.get("SIGNOFF_HEADER", directory / "header.spice")).resolve()
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", directory / "cells.spice")).resolve()
    for path in (header, netlist):
        if not path.exists():
            raise BlockError(f"{path} does not exist")
    header_text = header.read_text()
    vdd = supply_volts(header_text)
    kelvin = temperature(header_text)
    notes = []
    say = log or (lambda text: None)

    small_log, small_cpu = run_ngspice(directory, "model_small", small_deck(header, netlist, vdd, trim_code is None))
    if trim_code is None:
        trim_code = int(log_value(small_log, "trim_code"))
        notes.append(f"trim search on the replica: RC {log_value(small_log, 'trim_rc_ns'):.4g} ns at code 6")
    big_log, big_cpu = run_ngspice(directory, "model_blocks",
                                   big_deck(header, netlist, vdd, trim_code, register_delay_value is None,
                                            noise))
    commons = {}
    for mode in MODES:
        op = read_raw(directory / f"op{mode}.raw")
        commons[mode] = float(np.real(vector(op, "v(x2p)", f"op{mode}")[0]
                                      + vector(op, "v(x2n)", f"op{mode}")[0])) / 2
    clocked_log, clocked_cpu = run_ngspice(directory, "model_clocked",
                                           clocked_deck(header, netlist, vdd, commons))
    say(f"CPU: {small_cpu:.1f} s small deck, {big_cpu:.1f} s block deck, "
        f"{clocked_cpu:.1f} s clocked deck; x2 common mode {commons['40']:.4f} V (40 MHz), "
        f"{commons['20']:.4f} V (20 MHz)")

    parameters = {"corner": corner or os.environ.get("SIGNOFF_CORNER", "unknown"),
                  "sample": str(sample if sample is not None else (os.environ.get("SIGNOFF_SEED") or 0)),
                  "trim_code": trim_code}
    raw = lambda name: read_raw(directory / name)
    for mode in MODES:
        op = raw(f"op{mode}.raw")
        ready_level = float(np.real(vector(op, "v(ready)", f"op{mode}")[0]))
        if ready_level < vdd / 2:
            raise BlockError(f"op{mode}: ready is low ({ready_level:.3f} V): the bias did not start")
        figures = small_signal(raw(f"ac{mode}.raw"), op, mode)
        for key in ["r_in", "r_12", "r_z"]:
            parameters[f"{key}_{mode}"] = float(np.mean(figures[f"{key}_sides"]))
        for key in ["opamp1_gain", "opamp1_gbw", "opamp2_gain", "opamp2_gbw", "opamp1_offset"]:
            parameters[f"{key}_{mode}"] = float(figures[key])
        c1, c2 = float(np.mean(figures["c1_sides"])), float(np.mean(figures["c2_sides"]))
        if mode == "40":
            parameters["c1"], parameters["c2"] = c1, c2
        say(f"{mode} MHz: sides R_in {figures['r_in_sides']}, R_12 {figures['r_12_sides']}, "
            f"Rz {figures['r_z_sides']}, C1 {figures['c1_sides']}, C2 {figures['c2_sides']}, "
            f"x1 at DC {figures['x1_dc']:.4g} V")

        if not noise:
            parameters[f"noise_input_{mode}"] = 0.0
            parameters[f"noise_quantizer_{mode}"] = 0.0
        if noise:
            average, groups, ratio = band_noise(raw(f"noise{mode}.raw"), raw(f"noise{mode}_totals.raw"),
                                                mode, figures["r_in_sides"], kelvin)
            if not NOISE_RATIO_RANGE[0] < ratio < NOISE_RATIO_RANGE[1]:
                raise BlockError(f"noise{mode}: the R_in resistors give {ratio:.3f} of 4kT(R_in,p + R_in,n): "
                                 "poly resistor noise is missing or wrong")
            parameters[f"noise_input_{mode}"] = average
            say(f"{mode} MHz noise: {average:.4g} V^2/Hz; " + ", ".join(
                f"{group} {power:.3g}" for group, power in groups.items()) +
                f"; R_in thermal against 4kT R_in: {ratio:.3f}")

            sigma, gain = quantizer_noise(raw(f"quantizer_noise{mode}.raw"),
                                          raw(f"quantizer_noise{mode}_totals.raw"), mode)
            parameters[f"noise_quantizer_{mode}"] = sigma
            say(f"{mode} MHz quantizer noise: {sigma * 1e3:.3f} mV rms at x2 (sum-node gain {gain:.3f})")

        clocked = raw(f"clocked{mode}.raw")
        for dac in "12":
            parameters[f"dac{dac}_units_{mode}"] = [log_value(big_log, f"dac{dac}_unit{k}_{mode}")
                                                    for k in range(7)]
        levels, widths = thresholds(clocked, mode, vdd)
        parameters[f"thresholds_{mode}"] = levels
        say(f"{mode} MHz threshold brackets (mV): " + " ".join(f"{w * 1e3:.2f}" for w in widths))
        if mode == "40" and register_delay_value is None:
            delay, delays = register_delay_bits(clocked, vdd)
            parameters["register_delay"] = delay
            say("register delay, falling clk to bit lines 3 and 4 rising and falling (ns): "
                + " ".join(f"{value * 1e9:.3f}" for value in delays))
    if register_delay_value is not None:
        parameters["register_delay"] = float(register_delay_value)
        notes.append("register delay given by the caller")
    parameters["ready_delay"] = ready_delay(raw("ready.raw"), vdd)
    notes.append(f"block runs: {small_cpu:.1f} s, {big_cpu:.1f} s and {clocked_cpu:.1f} s of CPU")
    check_parameters(parameters)
    parameters["_notes"] = notes
    parameters["_cpu"] = small_cpu + big_cpu + clocked_cpu
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-model", action="store_true", help="write model.params only")
    arguments = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("model_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    messages = []
    try:
        parameters = block_parameters(directory, log=messages.append)
    except BlockError as error:
        print("\n".join(messages), file=sys.stderr)
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    path = Path(directory) / "model.params"
    write_parameters(path, parameters, parameters["_notes"])
    for message in messages:
        print(f"# {message}")
    print(f"# parameters in {path}")
    if arguments.no_model:
        return 0
    runner = ROOT / "tools" / "model_run.py"
    if not runner.exists():
        print(f"model_bench: {runner} does not exist yet; the parameters are written, no SNDR",
              file=sys.stderr)
        return 1
    # the nominal run has no seed of its own; its noise takes seed 1
    seed = (os.environ.get("SIGNOFF_SEED") or "").strip() or "1"
    result = subprocess.run([sys.executable, str(runner), "--params", str(path), "--sndr",
                             "--seed", seed, "--work", str(Path(directory) / "model")],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    figures = [line for line in result.stdout.splitlines()
               if re.match(r"^sndr(40|20)_(db|spread_db) = ", line)]
    for line in result.stdout.splitlines():
        print(line if line in figures or line.startswith("#") else f"# {line}")
    if result.returncode != 0:
        print(f"model_bench: tools/model_run.py exited with {result.returncode}", file=sys.stderr)
        return 1
    if len(figures) != 4:
        print("model_bench: tools/model_run.py printed no SNDR and spread in both modes",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
