#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# main_job.py              the converter's sine at typical, with progress
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import threading
import time

ROW = re.compile(r"^row (\w+), missed\b")
PENDING_KEY = re.compile(r"^(\S+):spec:(\w+)\s+(.*)$")


def pending_rows(path, design):
    """Reasons of the pending spec rows of one design, by row name."""
    rows = {}
    with open(path) as handle:
        for line in handle:
            match = PENDING_KEY.match(line.strip())
            if match and match.group(1) == design:
                rows[match.group(2)] = match.group(3).strip()
    return rows


def progress(out, started):
    """Minutes so far and the newest ngspice time point of the run."""
    minutes = (time.monotonic() - started) / 60
    newest, logs = None, []
    for folder, _, files in os.walk(out):
        logs += [os.path.join(folder, name) for name in files if name.endswith(".log")]
    if logs:
        newest = max(logs, key=os.path.getmtime)
    return f"sine: {minutes:.0f} min" + (f", writing {os.path.relpath(newest, out)}" if newest else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args()

    design = os.path.splitext(os.path.basename(arguments.config))[0]
    command = ["signoff", "sim", arguments.config, arguments.bench, "--corner", arguments.corner,
               "--out", arguments.out]
    print("$ " + " ".join(command), flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # signoff prints only when the bench ends, so a line a minute shows it runs
    output = []
    reader = threading.Thread(target=lambda: output.extend(line.rstrip("\n") for line in process.stdout))
    reader.start()
    while reader.is_alive():
        reader.join(60)
        if reader.is_alive():
            print(progress(arguments.out, started), flush=True)
    process.wait()
    print("\n".join(output), flush=True)

    # a missing figure is a failed run, whatever signoff's status
    printed = set(re.findall(r"(\w+)=", "\n".join(line for line in output if line.startswith(f"{arguments.bench} "))))
    missing = [name for name in arguments.figures if name not in printed]
    if missing:
        sys.exit(f"main_job: the {arguments.bench} bench printed no {', '.join(missing)}")

    pending = pending_rows(arguments.pending, design)
    missed = [match.group(1) for match in map(ROW.match, output) if match]
    unlisted = [row for row in missed if row not in pending]
    for row in missed:
        if row in pending:
            print(f"pending {row}: {pending[row]}")
    if unlisted:
        sys.exit(f"main_job: missed and not pending: {', '.join(unlisted)}")
    if process.returncode != 0 and not missed:
        sys.exit(f"main_job: signoff exited with {process.returncode}")
    print(f"main_job: {arguments.bench} at {arguments.corner} done in "
          f"{(time.monotonic() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
