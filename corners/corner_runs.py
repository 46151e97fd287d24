#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corner_runs.py           runs a list of benches at corners, with CPU time
# ---------------------------------------------------------------------------

import argparse
import os
import shlex
import subprocess
import sys
import threading


def read_runs(path):
    runs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = shlex.split(line, comments=True)
            if not words:
                continue
            if len(words) < 3:
                sys.exit(f"{path}:{number}: want NAME BENCH CORNER [OPTIONS]")
            runs.append({"name": words[0], "bench": words[1], "corner": words[2], "options": words[3:]})
    names = [run["name"] for run in runs]
    if len(set(names)) != len(names):
        sys.exit(f"{path}: run names repeat")
    return runs


def start(run, config, out):
    command = ["signoff", "sim", config, run["bench"], "--corner", run["corner"], *run["options"],
               "-j", "1", "--out", os.path.join(out, run["name"])]
    log = open(os.path.join(out, run["name"] + ".log"), "w")
    log.write("$ " + shlex.join(command) + "\n")
    log.flush()
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def wait(process):
    """Exit status and CPU seconds of one signoff process and everything it
    waited for, ngspice and post scripts included."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def figures(log_path):
    """The lines that signoff prints for each run, minus its closing note."""
    lines = []
    with open(log_path) as handle:
        for line in handle.read().splitlines()[1:]:
            if line.strip() and not line.startswith("Not a sign-off"):
                lines.append(line.strip())
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("out")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    runs = read_runs(arguments.runs)
    os.makedirs(arguments.out, exist_ok=True)

    # two runs at a time, each reaped by its own pid so its CPU time is its own
    pending = list(runs)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                run = pending.pop(0)
            process, log = start(run, arguments.config, arguments.out)
            run["status"], run["cpu_s"] = wait(process)
            log.close()

    threads = [threading.Thread(target=worker) for _ in range(max(1, arguments.jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # summary
    rows = ["| Run | Bench | Corner | Options | Status | CPU minutes | Printed |",
            "|---|---|---|---|---|---|---|"]
    failed = []
    for run in runs:
        status = "ok" if run["status"] == 0 else f"failed ({run['status']})"
        if run["status"] != 0:
            failed.append(run["name"])
        printed = "<br>".join(figures(os.path.join(arguments.out, run["name"] + ".log")))
        rows.append(f"| {run['name']} | {run['bench']} | {run['corner']} | {' '.join(run['options'])} "
                    f"| {status} | {run['cpu_s'] / 60:.2f} | {printed} |")
    summary = "\n".join(rows) + "\n"
    with open(os.path.join(arguments.out, "summary.md"), "w") as handle:
        handle.write(summary)
    print(summary)
    total = sum(run["cpu_s"] for run in runs) / 60
    print(f"{len(runs)} runs, {len(failed)} failed, {total:.1f} CPU minutes")
    if failed:
        sys.exit("failed: " + " ".join(failed))


if __name__ == "__main__":
    main()
