#!/usr/bin/env python3
"""DWA bench: compiles and runs benches/dwa_bench.sv around the model in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/okaloop.sv", "rtl/modulator_logic.sv", "rtl/dwa.sv", "benches/dwa_bench.sv"]
MATCHED = "tests/cases/model_nominal.params"
SPREAD = "tests/cases/model_dac_spread.params"


def main():
    sources = [str(ROOT / source) for source in SOURCES]
    work = ROOT / "build" / "dwa_bench"
    work.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("dwa_bench: iverilog and vvp are needed", file=sys.stderr)
        return 1

    executable = work / "dwa_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print("dwa_bench: iverilog failed\n" + compiled.stdout + compiled.stderr, file=sys.stderr)
        return 1

    result = subprocess.run(["vvp", "-n", str(executable), f"+params_matched={ROOT / MATCHED}",
                             f"+params_spread={ROOT / SPREAD}", "+noise=0"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, end="")
    counts = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if result.returncode != 0 or len(counts) != 1 or "FATAL" in output:
        print("dwa_bench: the simulation did not finish with one failure count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
