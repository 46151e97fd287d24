#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py               README results tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

BEGIN = "<!-- results: written by doc/results.py from a sign-off run, not edited by hand -->"
END = "<!-- end of results -->"
CONFIGS = ("feldspar_fold", "fold_core")


class ResultsError(Exception):
    pass


def spec_table(run_folder):
    """signoff's own table of the spec rows, and the run's verdict."""
    table_path = os.path.join(run_folder, "spec", "table.md")
    report_path = os.path.join(run_folder, "report.json")
    try:
        with open(table_path) as handle:
            table = handle.read().strip()
        with open(report_path) as handle:
            verdict = json.load(handle)["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise ResultsError(f"{run_folder}: {error}") from error
    lines = table.splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ResultsError(f"{table_path}: no spec table")
    return table, verdict


def block(runs, label):
    parts = [BEGIN, ""]
    for name, folder in runs:
        table, verdict = spec_table(folder)
        parts += [f"The next table gives the rows of signoff/{name}.toml from {label}, "
                  f"where its verdict was SIGNOFF {verdict}.", "", table, ""]
    parts.append(END)
    return "\n".join(parts)


def rewrite(readme, text):
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if len(pattern.findall(readme)) != 1:
        raise ResultsError("README must hold exactly one results block")
    return pattern.sub(lambda _: text, readme)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_folder", help="build/signoff of the run")
    parser.add_argument("--label", required=True, help="the run, as the README names it")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    runs = [(name, os.path.join(arguments.signoff_folder, name)) for name in CONFIGS]
    try:
        with open(arguments.readme) as handle:
            readme = handle.read()
        readme = rewrite(readme, block(runs, arguments.label))
    except (OSError, ResultsError) as error:
        sys.exit(f"results: {error}")
    with open(arguments.readme, "w") as handle:
        handle.write(readme)


if __name__ == "__main__":
    main()
