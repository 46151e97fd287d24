#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_run.py             logic bench and reset test in Icarus
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = {
    "logic_bench": ("benches/logic_bench.sv", "model/fold_model.sv", "rtl/fold_logic.sv"),
    "logic_reset": ("benches/logic_reset.sv", "rtl/fold_logic.sv"),
}
SUMMARY = {
    "logic_bench": ("failures", "FAIL "),
    "logic_reset": ("unknown_outputs", "UNKNOWN "),
}
CHECKS = {"logic_bench": "bench_checks", "logic_reset": "reset_checks"}


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def parse_summary(text, figure, mark):
    """checks and the figure from a simulation's output. Each must appear
    exactly once as a whole number, at least one check must have run, and
    the report lines that start with mark must agree with the figure."""
    values = {}
    for name in ("checks", figure):
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise RunError(f"{len(lines)} lines of {name}, not 1")
        match = re.fullmatch(r"\s*" + name + r"\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise RunError(f"unreadable line: {lines[0]!r}")
        values[name] = int(match.group(1))
    if values["checks"] == 0:
        raise RunError("no checks ran")
    reports = sum(line.startswith(mark) for line in text.splitlines())
    if (reports > 0) != (values[figure] > 0):
        raise RunError(f"{figure} = {values[figure]} with {reports} lines of {mark.strip()}")
    return values


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def tool(command, log):
    """Run one tool, keep what it printed in log, and fail on an error."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, sources, directory, plusargs=()):
    """Compile with Icarus into directory, run, and return what vvp
    printed. The compile and run logs are kept there."""
    image = os.path.join(directory, f"{top}.vvp")
    tool(["iverilog", "-g2012", "-o", image, "-s", top] + list(sources),
         os.path.join(directory, f"{top}.compile.log"))
    return tool(["vvp", "-n", image] + list(plusargs), os.path.join(directory, f"{top}.log"))


def run_checks(directory):
    figures = {}
    for top, sources in SOURCES.items():
        figure, mark = SUMMARY[top]
        output = simulate(top, [os.path.join(ROOT, path) for path in sources], directory)
        values = parse_summary(output, figure, mark)
        # Report lines are echoed for the log, with no '=' that could read
        # as a figure.
        for line in output.splitlines():
            if line.startswith(mark):
                print(line.replace("=", ":"))
        figures[figure] = values[figure]
        figures[CHECKS[top]] = values["checks"]
    return figures


def write_activity(directory, vcd):
    """The bench's sine record as a VCD of fold_logic, for routed power."""
    top = "logic_bench"
    vcd = os.path.abspath(vcd)
    if os.path.exists(vcd):
        os.remove(vcd)
    output = simulate(top, [os.path.join(ROOT, path) for path in SOURCES[top]], directory,
                      [f"+vcd={vcd}"])
    if "FAIL " in output:
        raise RunError(f"the activity run failed its checks, see {directory}/{top}.log")
    if not os.path.exists(vcd) or os.path.getsize(vcd) == 0:
        raise RunError(f"no activity written to {vcd}")


def main():
    parser = argparse.ArgumentParser(description="fold_logic bench and reset test in Icarus")
    parser.add_argument("--vcd", help="write the sine record's activity here and run nothing else")
    arguments = parser.parse_args()

    directory = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic", "sim"))
    os.makedirs(directory, exist_ok=True)
    try:
        if arguments.vcd:
            write_activity(directory, arguments.vcd)
            print(f"activity written to {arguments.vcd}")
            return
        figures = run_checks(directory)
    except RunError as error:
        sys.exit(f"logic_run: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
