#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sine_run.py              transistor sine, model sine and their gap
# ---------------------------------------------------------------------------
"""Command bench sine: the converter's 128-sample sine at 61/128 of the clock
on transistors, then the block simulations and the model on the same input.

Prints sndr_db, power_mw and the other figures of benches/converter_post.py
for the transistor record, model_sndr_db, and sndr_gap_db (model minus
transistors).
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sine.sp")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "python"))

import fold_measure as fm  # noqa: E402
import model_bench  # noqa: E402

# the same start-up settings as signoff's own ngspice runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Transistor record
# ---------------------------------------------------------------------------

def inline(path, seen=()):
    """Deck text with the project's own .include files written in place."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                target = os.path.join(ROOT, match.group(1).strip("'\""))
                if not os.path.isfile(target):
                    raise BenchError(f"{path}: no file {match.group(1)}")
                lines.append(inline(target, seen + (path,)))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def compose(header, netlist):
    """The sine deck under the corner's models and the cells of this run."""
    body = inline(DECK)
    title, _, rest = body.partition("\n")
    rest = rest.replace("$ROOT", ROOT)
    leftover = sorted(set(re.findall(r"\$\w+", rest)))
    if leftover:
        raise BenchError(f"unresolved variables in the deck: {' '.join(leftover)}")
    return "\n".join([title, f".include {header}", f".include {netlist}", rest, ""])


def run_transistors(directory, header, netlist):
    with open(os.path.join(directory, "sine.sp"), "w") as handle:
        handle.write(compose(header, netlist))
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=directory)
    with open(os.path.join(directory, "sine.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=directory, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(directory, "sine.log")) as log:
        text = log.read()
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE) or "simulation interrupted" in text:
        raise BenchError(f"ngspice failed on the sine deck (exit {status}), see {directory}/sine.log")

    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "converter_post.py"), "sine"],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=directory),
                          capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"converter_post failed: {post.stderr.strip() or post.stdout.strip()}")
    figures = {}
    for line in post.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"converter_post printed an unparsed line: {line!r}")
        figures[name.strip()] = float(value)
    if "sndr_db" not in figures or "power_mw" not in figures:
        raise BenchError("converter_post printed no sndr_db or power_mw")
    return figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    directory, header, netlist = model_bench.command_paths("sine_run")
    try:
        figures = run_transistors(directory, header, netlist)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

        # the model from block simulations at this corner, same input
        model = model_bench.model_sine_gap(os.path.join(directory, "model"), header, netlist)
    except (BenchError, model_bench.BenchError, fm.MeasureError) as error:
        sys.exit(f"sine_run: {error}")
    print(f"model_sndr_db = {model:.6g}")
    print(f"sndr_gap_db = {model - figures['sndr_db']:.6g}")


if __name__ == "__main__":
    main()
