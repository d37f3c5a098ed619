"""Figures of the routed DWA"""
import json
import math
import re
import sys

from measure import MeasureError

SLACK = re.compile(r"^slack (\w+) setup (\S+) hold (\S+)$", re.MULTILINE)
FALLING_EDGE = re.compile(r"7\.656\s+clock clk_cmp \(fall edge\)")
DRC_KEY = "detailedroute__route__drc_errors"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def slacks(text):
    """Worst setup and hold slack over the slow and fast corners of the timing log."""
    rows = SLACK.findall(text)
    if sorted(corner for corner, _, _ in rows) != ["fast", "slow"]:
        raise MeasureError("the timing log has no slack line for each of the slow and fast corners")
    setup = min(number(value, f"setup slack at {corner}") for corner, value, _ in rows)
    hold = min(number(value, f"hold slack at {corner}") for corner, _, value in rows)

    # check that the thermometer-to-sel path ends at the falling edge
    paths = [path for path in text.split("Startpoint: ")[1:] if path.startswith("thermo[")]
    if not paths or not FALLING_EDGE.search(paths[0]):
        raise MeasureError("the thermometer-to-sel path is not judged at the 7.656 ns falling edge")
    return setup, hold


def drc_violations(metrics):
    if DRC_KEY not in metrics:
        raise MeasureError("the detailed route wrote no DRC count")
    count = number(str(metrics[DRC_KEY]), "the DRC count")
    if count != int(count) or count < 0:
        raise MeasureError(f"the DRC count is not a whole number: {metrics[DRC_KEY]!r}")
    return int(count)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.dwa_flow STA_LOG ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        setup, hold = slacks(read(arguments[0]))
        try:
            metrics = json.loads(read(arguments[1]))
        except json.JSONDecodeError as error:
            raise MeasureError(f"{arguments[1]}: not JSON ({error.msg})") from None
        violations = drc_violations(metrics)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
