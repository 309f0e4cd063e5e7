#!/usr/bin/env python3
"""Compile and run the mode logic's Icarus testbench and print its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the testbench first, so that the logic takes its timescale
SOURCES = [ROOT / "benches" / "logic" / "hurpi_mode_tb.sv", ROOT / "rtl" / "hurpi_mode.sv"]
FIGURES = ("checks", "failures", "reset_checks", "unknown_outputs")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
MESSAGE = re.compile(r"^(fail|unknown) at [\d.]+ ns in [\w.\[\]]+: ")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not on PATH")
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "hurpi_mode_tb.vvp"

    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                                  *map(str, SOURCES)], capture_output=True, text=True)
    sys.stderr.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        sys.exit("logic: iverilog failed")
    if compile_run.stdout.strip() or compile_run.stderr.strip():
        sys.exit("logic: iverilog warned")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        sys.exit(f"logic: vvp failed with status {run.returncode}")

    figures = {}
    finished = False
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES and match.group(1) not in figures:
            figures[match.group(1)] = int(match.group(2))
        elif MESSAGE.match(line):
            print(line)
        elif FINISH.match(line):
            finished = True
        else:
            sys.exit(f"logic: unreadable line from the testbench: {line!r}")

    missing = [name for name in FIGURES if name not in figures]
    if missing or not finished:
        sys.exit(f"logic: the testbench stopped early, without {' '.join(missing) or '$finish'}")
    if figures["checks"] == 0 or figures["reset_checks"] == 0:
        sys.exit("logic: the testbench ran no checks")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
