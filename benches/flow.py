#!/usr/bin/env python3
"""Sequencer flow figures."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import flow  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "hutin_sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=pathlib.Path, help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    reports = arguments.work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = arguments.work / "logs" / PLATFORM / DESIGN / VARIANT

    # Read every report before printing any figure
    try:
        violations = flow.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        print(f"flow: read {reports / '5_route_drc.rpt'}")
        slacks, setup, hold = flow.timing(reports / "6_finish_corners.rpt", reports / "6_finish.rpt", CORNERS)
        print(f"flow: read {reports / '6_finish_corners.rpt'} and {reports / '6_finish.rpt'}")
    except flow.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the figures
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"flow: {corner} corner setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
