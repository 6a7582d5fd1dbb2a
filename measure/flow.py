"""Figures of the logic's OpenROAD flow, read from its reports, its logs and OpenSTA's output."""

import re
from dataclasses import dataclass

from measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the only lines of a detailed router's violation report
DRC_LINE = re.compile(r"violation type: .+|\tsrcs:.*|\tbbox = \(.*\) - \(.*\) on Layer \S+")


def drc_violations(report, log):
    """Violations that the detailed router left, from its final report, checked against the last count in its log."""
    lines = [line for line in report.split("\n") if line.strip()]
    garbled = [line for line in lines if not DRC_LINE.fullmatch(line)]
    if garbled:
        raise MeasureError(f"unread line in the violation report: {garbled[0][:80]!r}")
    listed = sum(line.startswith("violation type:") for line in lines)

    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise MeasureError("the detailed router did not finish")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasureError("the router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise MeasureError(f"the router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule in the last check_antennas of a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise MeasureError("the log holds no check_antennas summary")
    return int(nets[-1])


@dataclass(frozen=True)
class Path:
    corner: str
    check: str
    clock: str
    start: str
    end: str
    slack_ns: float


PATH = re.compile(
    r"Startpoint: (?P<start>\S+)\s+\((?P<start_about>[^)]*)\)\s*\n"
    r"Endpoint: (?P<end>\S+)\s+\((?P<end_about>[^)]*)\)\s*\n"
    r"Path Group: (?P<group>\S+)\s*\n"
    r"Path Type: (?P<type>max|min)\s*\n"
    r".*?\n\s*(?P<slack>" + NUMBER + r")\s+slack \((?P<verdict>MET|VIOLATED)\)", re.S)


def corner_paths(text, clocks=("ref2", "fb2")):
    """The worst paths of each path group that one OpenSTA session printed, after its line 'corner NAME'.

    Recovery counts as a setup check and removal as a hold check. Every clock must show both.
    """
    corners = re.findall(r"(?m)^corner (\S+)\s*$", text)
    if len(corners) != 1:
        raise MeasureError(f"{len(corners)} corner lines where one was expected")
    corner = corners[0]
    if "No paths found" in text:
        raise MeasureError(f"OpenSTA found no paths at {corner}")

    blocks = text.split("Startpoint: ")[1:]
    found = []
    for block in blocks:
        match = PATH.match("Startpoint: " + block)
        if not match:
            raise MeasureError(f"unread path at {corner}: {block.splitlines()[0][:80]!r}")
        slack = float(match["slack"])
        if (slack < 0) != (match["verdict"] == "VIOLATED"):
            raise MeasureError(f"slack {slack} at {corner} is marked {match['verdict']}")
        clock = re.search(r"clock(?:ed by)? (\S+)$", match["end_about"])
        if not clock:
            raise MeasureError(f"no clock at the endpoint {match['end']} at {corner}")
        check = {"max": "setup", "min": "hold"}[match["type"]]
        for special in ("recovery", "removal"):
            if match["end_about"].startswith(special):
                check = special
        found.append(Path(corner, check, clock[1], match["start"], match["end"], slack))

    for clock in clocks:
        for side in (("setup", "recovery"), ("hold", "removal")):
            if not any(path.clock == clock and path.check in side for path in found):
                raise MeasureError(f"no {side[0]} path of clock {clock} at {corner}")
    return found


def worst(paths, side):
    """The path of least slack among the setup (and recovery) or the hold (and removal) checks."""
    checks = {"setup": ("setup", "recovery"), "hold": ("hold", "removal")}[side]
    chosen = [path for path in paths if path.check in checks]
    if not chosen:
        raise MeasureError(f"no {side} path to pick the worst from")
    return min(chosen, key=lambda path: path.slack_ns)


def annotation(text):
    """Drivers that OpenSTA left without parasitics, and those only partly annotated; the latter must be none."""
    whole = re.search(r"Found (\d+) unannotated drivers\.", text)
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", text)
    if not whole or not partial:
        raise MeasureError("no parasitic annotation report")
    if int(partial[1]):
        raise MeasureError(f"{partial[1]} drivers have part of their parasitics")
    return int(whole[1])


def power_mw(text):
    """Total power of report_power, in mW."""
    if not re.search(r"Power \(Watts\)", text):
        raise MeasureError("no power report in watts")
    total = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", text)
    if not total:
        raise MeasureError("no total power line")
    return float(total[4]) * 1e3


def design(text):
    """Cell area, cell count, core and die area from the lines that the timing script prints."""
    found = {}
    for key, pattern in (("area_um2", rf"cell area ({NUMBER}) um2"), ("cells", r"cells (\d+)"),
                         ("core_area_um2", rf"core area ({NUMBER}) um2"), ("die_area_um2", rf"die area ({NUMBER}) um2")):
        values = re.findall(rf"(?m)^{pattern}\s*$", text)
        if len(values) != 1:
            raise MeasureError(f"{len(values)} lines give {key}, one expected")
        found[key] = float(values[0])
    if not 0 < found["area_um2"] <= found["core_area_um2"] <= found["die_area_um2"]:
        raise MeasureError("cell, core and die areas are not in order")
    return found
