#!/usr/bin/env python3
"""Reset test of the DWA logic in Icarus, on the RTL and on the flow's synthesised gate netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dwa_reset.sv"
RTL = ("dwa.sv", "modulator_logic.sv")
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TIMEOUT_S = 600


class RunError(Exception):
    pass


def bench_figures(log):
    """samples and unknown_outputs from one Icarus log, each exactly once."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(samples|unknown_outputs) = (\d+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise RunError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    for name in ("samples", "unknown_outputs"):
        if name not in figures:
            raise RunError(f"the bench printed no {name}")
    if figures["samples"] == 0:
        raise RunError("the bench took no samples")
    return figures


def run(command, log_path, cwd=ROOT, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"{command[0]}: {error}") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command[:2])} failed, see {log_path}")
    return result.stdout


def simulate(name, sources, work, defines=()):
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", "dwa_reset_bench", "-o", str(binary),
         str(BENCH), *map(str, sources)], work / f"{name}_compile.log")
    return bench_figures(run(["vvp", "-n", str(binary)], work / f"{name}.log"))


def synthesise(rtl, work):
    """The flow's own synthesis step, with the flow's configuration."""
    env = dict(os.environ, TMPDIR="/tmp", PROJECT_ROOT=str(ROOT), RTL_DIR=str(rtl), NUM_CORES="1")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RunError("FLOW_HOME is not set")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work / 'flow'}", "synth"], work / "synth.log", env=env)
    netlist = work / "flow" / "results" / "sky130hd" / "modulator_logic" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise RunError(f"synthesis left no {netlist}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl",
                        help="folder with dwa.sv and modulator_logic.sv (default: the project's)")
    parser.add_argument("--work", type=Path, default=None)
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dwa_reset"))
    work.mkdir(parents=True, exist_ok=True)
    rtl = args.rtl.resolve()
    try:
        if "PDK_ROOT" not in os.environ:
            raise RunError("PDK_ROOT is not set")
        models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
        sources = [rtl / name for name in RTL]
        for path in sources + [models / "primitives.v", models / "sky130_fd_sc_hd.v"]:
            if not path.is_file():
                raise RunError(f"missing {path}")

        rtl_figures = simulate("rtl", sources, work)

        # The cell models need FUNCTIONAL (no timing checks) and a unit delay on their UDPs.
        netlist = synthesise(rtl, work)
        gate_figures = simulate("gates", [models / "primitives.v", models / "sky130_fd_sc_hd.v",
                                          netlist], work,
                                defines=("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))
    except RunError as error:
        print(f"dwa_reset: {error}", file=sys.stderr)
        return 1

    print(f"rtl_unknown_outputs = {rtl_figures['unknown_outputs']}")
    print(f"gate_unknown_outputs = {gate_figures['unknown_outputs']}")
    print(f"unknown_outputs = {rtl_figures['unknown_outputs'] + gate_figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
