#!/usr/bin/env python3
"""The DWA logic's transistor netlist at tt against its RTL in Icarus, over 15 falling edges."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 25.0
RELEASE_NS = 14.0
LEVEL_DELAY_NS = 2.0
# ones in level for cycles 1 to 15: every count, pointer wraps of one to seven places
COUNTS = [3, 5, 7, 0, 6, 2, 4, 1, 3, 6, 5, 7, 2, 4, 0]
UNITS_READ_NS = 12.0   # after the rising edge: just ahead of the falling edge
CODE_READ_NS = 20.0    # after the rising edge: 7.5 ns after the falling edge

REFERENCE = """`timescale 1ns / 1ps
module reference;
    logic clk = 1'b1, reset_n = 1'b0;
    logic [6:0] level = 7'd0, units, code;
    int counts [15] = '{COUNTS};
    modulator_logic dut (.clk, .reset_n, .level, .units, .code);
    always #(PERIOD / 2) clk = ~clk;
    initial begin
        #RELEASE reset_n = 1'b1;
        for (int k = 1; k <= 15; k++) begin
            #(k * PERIOD + LEVEL_DELAY - $realtime) level = 7'((1 << counts[k - 1]) - 1);
            #(k * PERIOD + UNITS_READ - $realtime) $display("units %0d %b", k, units);
            #(k * PERIOD + CODE_READ - $realtime) $display("code %0d %b", k, code);
        end
        $finish;
    end
endmodule
"""


def fail(message):
    print(f"logic_transistor_check: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=1800)
    (cwd / f"{Path(command[0]).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} failed, see {cwd}")
    return result.stdout


def reference(work):
    source = (REFERENCE.replace("COUNTS", ", ".join(map(str, COUNTS)))
              .replace("PERIOD", str(PERIOD_NS)).replace("RELEASE", str(RELEASE_NS))
              .replace("LEVEL_DELAY", str(LEVEL_DELAY_NS)).replace("UNITS_READ", str(UNITS_READ_NS))
              .replace("CODE_READ", str(CODE_READ_NS)))
    (work / "reference.sv").write_text(source)
    run(["iverilog", "-g2012", "-s", "reference", "-o", "reference.vvp", "reference.sv",
         str(ROOT / "rtl" / "dwa.sv"), str(ROOT / "rtl" / "modulator_logic.sv")], work)
    values = {}
    for kind, cycle, bits in re.findall(r"^(units|code) (\d+) ([01xz]{7})$",
                                        run(["vvp", "-n", "reference.vvp"], work), flags=re.M):
        values[(kind, int(cycle))] = bits
    if len(values) != 2 * len(COUNTS) or any("x" in bits or "z" in bits for bits in values.values()):
        fail("the RTL reference is incomplete or unknown")
    return values


def deck(pdk_root):
    vdd = 1.8
    lines = ["* DWA logic at tt: kit cells from the flow's netlist against the RTL",
             f'.lib "{pdk_root}/sky130A/libs.tech/ngspice/sky130.lib.spice" tt',
             f'.include "{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
             f'.include "{ROOT}/spice/modulator_logic.spice"',
             ".temp 27",
             f"Vsupply vdd 0 {vdd}",
             "Vfixture fixture 0 1.8",
             "* clock rises at every multiple of the period, real edges from two kit inverters",
             f"Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
             "Xclock1 clock_source 0 0 fixture fixture clock_b sky130_fd_sc_hd__clkinv_2",
             "Xclock2 clock_b 0 0 fixture fixture clk sky130_fd_sc_hd__clkinv_2",
             f"Vreset reset_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {vdd})"]
    # levels change 2 ns after the rising edge, through the SR latches' source resistance
    for bit in range(7):
        points = ["0 0"]
        state = 0
        for cycle, count in enumerate(COUNTS, 1):
            new = vdd if bit < count else 0
            if new != state:
                start = cycle * PERIOD_NS + LEVEL_DELAY_NS
                points += [f"{start}n {state}", f"{start + 0.1:.1f}n {new}"]
                state = new
        lines += [f"Vlevel{bit} level_source{bit} 0 pwl({' '.join(points)})",
                  f"Rlevel{bit} level_source{bit} level{bit} 2k"]
    nodes = " ".join([f"level{k}" for k in range(7)] + [f"units{k}" for k in range(7)]
                     + [f"code{k}" for k in range(7)])
    lines.append(f"Xlogic clk reset_n {nodes} vdd 0 modulator_logic")
    # loads: a DAC register on each unit, an output buffer on each code bit
    for bit in range(7):
        lines += [f"Xdac{bit} clk units{bit} reset_n 0 0 fixture fixture dac{bit} "
                  "sky130_fd_sc_hd__dfrtn_1",
                  f"Xout{bit} code{bit} 0 0 fixture fixture out{bit} sky130_fd_sc_hd__buf_1"]
    stop = (len(COUNTS) + 1) * PERIOD_NS
    lines += [".option method=gear", ".control", "set num_threads=1",
              f"tran 20p {stop}n", "rusage time"]
    for cycle in range(1, len(COUNTS) + 1):
        for kind, offset in (("units", UNITS_READ_NS), ("code", CODE_READ_NS)):
            time = cycle * PERIOD_NS + offset
            for bit in range(7):
                lines.append(f"meas tran {kind}_{cycle}_{bit} find v({kind}{bit}) at={time}n")
                lines.append(f"print {kind}_{cycle}_{bit}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    work = ROOT / "build" / "logic_tt"
    work.mkdir(parents=True, exist_ok=True)
    expected = reference(work)
    (work / "logic_tt.sp").write_text(deck(pdk_root))
    output = run(["ngspice", "-b", "logic_tt.sp"], work)
    if re.search(r"^Error|failed", output, flags=re.M | re.I):
        fail("ngspice reported an error")

    volts = {(kind, int(cycle), int(bit)): float(value) for kind, cycle, bit, value in
             re.findall(r"^(units|code)_(\d+)_(\d) = (\S+)", output, flags=re.M)}
    if len(volts) != 2 * 7 * len(COUNTS):
        fail(f"{len(volts)} of {2 * 7 * len(COUNTS)} measurements read")
    mismatches = 0
    undecided = 0
    for (kind, cycle), bits in sorted(expected.items()):
        for bit in range(7):
            volt = volts[(kind, cycle, bit)]
            if 0.2 < volt < 1.6:
                undecided += 1
            elif (volt > 0.9) != (bits[6 - bit] == "1"):
                mismatches += 1
                print(f"{kind}{bit} cycle {cycle}: {volt:.3f} V, RTL {bits[6 - bit]}")
    cpu = re.search(r"^Total (?:analysis|elapsed) time.*?([\d.]+)", output, flags=re.M)
    print(f"bits_compared = {2 * 7 * len(COUNTS)}")
    print(f"undecided_bits = {undecided}")
    print(f"mismatches = {mismatches}")
    if cpu:
        print(f"ngspice_time_s = {cpu.group(1)}")
    return 1 if mismatches or undecided else 0


if __name__ == "__main__":
    sys.exit(main())
