#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# route_violations.py      violations left after detailed routing
# ---------------------------------------------------------------------------

import json
import sys

METRIC = "detailedroute__route__drc_errors"
ENTRY = "violation type:"


class RouteError(Exception):
    pass


def report_count(path):
    """Entries in the router's DRC report, which is empty when it is clean."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RouteError(f"no DRC report: {error}") from error
    count = sum(1 for line in lines if line.startswith(ENTRY))
    if lines and count == 0:
        raise RouteError(f"{path} holds no '{ENTRY}' entry but is not empty")
    return count


def metric_count(path):
    """The router's own count in the flow's metrics of the routing step."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise RouteError(f"no routing metrics: {error}") from error
    value = metrics.get(METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise RouteError(f"{path} has no count under {METRIC}")
    return value


def route_violations(report, metrics):
    from_report = report_count(report)
    from_metrics = metric_count(metrics)
    if from_report != from_metrics:
        raise RouteError(f"the DRC report lists {from_report} violations, the metrics {from_metrics}")
    return from_report


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: route_violations.py DRC_REPORT ROUTE_METRICS_JSON")
    try:
        count = route_violations(argv[1], argv[2])
    except RouteError as error:
        sys.exit(f"route_violations: {error}")
    print(f"route_violations = {count}")


if __name__ == "__main__":
    main(sys.argv)
