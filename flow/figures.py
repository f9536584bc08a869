import re
import sys

CORNERS = ("slow", "fast")
KINDS = {"max": "setup", "min": "hold"}
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
RESOLUTION = 1e-4  # the report's -digits 4


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def worst_slacks(text):
    blocks = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not blocks:
        raise ReportError("no path in the timing report")
    worst = {}
    for block in blocks:
        kind = re.search(r"(?m)^Path Type: (\w+)\s*$", block)
        corner = re.search(r"(?m)^Corner: (\S+)\s*$", block)
        slacks = [match for match in map(SLACK.match, block.splitlines()) if match]
        if not kind or kind.group(1) not in KINDS or not corner or len(slacks) != 1:
            raise ReportError("a path in the timing report lacks its type, corner or slack")
        value = float(slacks[0].group(1))
        violated = slacks[0].group(2) == "VIOLATED"
        if (violated and value > 0) or (not violated and value < 0):
            raise ReportError(f"slack {value} disagrees with its state")
        # A miss smaller than the last digit prints as -0.0000; count it as one step below zero.
        if violated and value == 0:
            value = -RESOLUTION
        key = (KINDS[kind.group(1)], corner.group(1))
        worst[key] = min(worst.get(key, value), value)
    missing = [f"{kind} at {corner}" for kind in KINDS.values() for corner in CORNERS
               if (kind, corner) not in worst]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))
    return {kind: min(worst[(kind, corner)] for corner in CORNERS) for kind in KINDS.values()}


def routing_violations(text):
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif count and line[0].isspace():
            boxes += line.strip().startswith("bbox = ")
        else:
            raise ReportError(f"unexpected line in the DRC report: {line.strip()[:60]}")
    if boxes != count:
        raise ReportError(f"{count} violations in the DRC report but {boxes} boxes")
    return count


def antenna_violations(text):
    pins = re.findall(r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text)
    nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text)
    if len(pins) != 1 or len(nets) != 1:
        raise ReportError("the antenna check's counts are missing from its log")
    pins, nets = int(pins[0]), int(nets[0])
    if nets > pins or (pins > 0) != (nets > 0):
        raise ReportError(f"{pins} antenna pin violations on {nets} nets")
    return pins


def main(timing_path, drc_path, antenna_path):
    slacks = worst_slacks(read(timing_path))
    routing = routing_violations(read(drc_path))
    antenna = antenna_violations(read(antenna_path))
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {routing + antenna}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py TIMING_REPORT DRC_REPORT ANTENNA_LOG")
    try:
        main(*sys.argv[1:])
    except ReportError as error:
        sys.exit(f"figures.py: {error}")
