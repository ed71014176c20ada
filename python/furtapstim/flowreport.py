"""Figures of the routed fts_stim from the OpenROAD flow's and OpenSTA's reports."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

SETUP_LIBRARIES = ("ss_100C_1v60", "ss_n40C_1v60")
HOLD_LIBRARIES = ("ff_n40C_1v95", "ff_100C_1v95")
LIMIT_CHECKS = ("max_slew", "max_capacitance", "max_fanout")

NUMBER = r"[-+]?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


@dataclass
class TimingPath:
    library: str
    check: str
    slack_ns: float
    startpoint: str
    endpoint: str


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def sections(text, source="report"):
    """Split a report of ours into its '== name' sections."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)\s*", line)
        if marker:
            name = marker.group(1)
            if name in found:
                raise ReportError(f"{source}: section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(found, name, source="report"):
    if name not in found:
        raise ReportError(f"{source}: no section {name}")
    return found[name]


# PATH REPORT
def timing_paths(text, library, check, source="report"):
    """Every path of an OpenSTA report_checks, one a path group."""
    path_type = {"setup": "max", "hold": "min"}[check]
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError(f"{source}: no {check} path")
    paths = []
    for block in blocks:
        startpoint = re.search(r"^Startpoint: (\S+)", block, re.M)
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (\S+)", block, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if not (endpoint and kind and slack):
            raise ReportError(f"{source}: incomplete {check} path from {startpoint.group(1)}")
        if kind.group(1) != path_type:
            raise ReportError(f"{source}: path type {kind.group(1)} where {path_type} was asked")
        if not re.fullmatch(NUMBER, slack.group(1)):
            raise ReportError(f"{source}: slack '{slack.group(1)}' is not a number")

        # The verdict is printed apart from the number, so a sign lost on the way shows.
        value = float(slack.group(1))
        if slack.group(1).startswith("-") != (slack.group(2) == "VIOLATED"):
            raise ReportError(f"{source}: slack {value} disagrees with {slack.group(2)}")
        paths.append(TimingPath(library, check, value, startpoint.group(1), endpoint.group(1)))
    return paths


def worst_of(paths):
    if not paths:
        raise ReportError("no timing paths")
    return min(paths, key=lambda path: path.slack_ns)


# LIMIT COUNTS
def limit_violations(text, source="report"):
    """Counts written by flow/sta.tcl as 'check = count', one line for each limit."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match.group(1) not in LIMIT_CHECKS:
            raise ReportError(f"{source}: cannot read '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    missing = [check for check in LIMIT_CHECKS if check not in counts]
    if missing:
        raise ReportError(f"{source}: no count of {', '.join(missing)}")
    return counts


# ROUTER AND ANTENNA REPORTS
def drc_count(text, source="report"):
    """Violations in the detailed router's last DRC report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"\s*violation type: .+", line):
            count += 1
        elif not (count and line[0].isspace()):
            raise ReportError(f"{source}: cannot read '{line.strip()}'")
    return count


def antenna_count(text, source="report"):
    """Nets that break the antenna rule, from check_antennas in the STA log."""
    match = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(match) != 1:
        raise ReportError(f"{source}: expected one ANT-0002 line, found {len(match)}")
    return int(match[0])


# WHOLE RUN
def figures(work):
    """Read a finished run in the folder work and return its figures in print order."""
    work = Path(work)
    reports = work / "reports" / "sky130hd" / "fts_stim" / "base"
    sta_dir = work / "sta"

    drc_report = reports / "5_route_drc.rpt"
    drc = drc_count(read_report(drc_report), str(drc_report))
    sta_log = sta_dir / "sta.log"
    antennas = antenna_count(read_report(sta_log), str(sta_log))

    paths = []
    limits = 0
    for check, libraries in (("setup", SETUP_LIBRARIES), ("hold", HOLD_LIBRARIES)):
        for library in libraries:
            report = sta_dir / f"{library}.rpt"
            found = sections(read_report(report), str(report))
            group_paths = timing_paths(section(found, check, str(report)), library, check, str(report))
            paths.append(worst_of(group_paths))
            limits += sum(limit_violations(section(found, "limits", str(report)), str(report)).values())

    # Violations are the router's DRC markers, the nets that break the antenna
    # rule, and the pins over a slew, capacitance or fanout limit at each of the
    # four libraries, so a pin over its fanout counts four times.
    setup = worst_of([path for path in paths if path.check == "setup"])
    hold = worst_of([path for path in paths if path.check == "hold"])
    result = {
        "violations": drc + antennas + limits,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "limit_violations": limits,
        "setup_slack_ns": setup.slack_ns,
        "hold_slack_ns": hold.slack_ns,
    }
    for path in paths:
        result[f"{path.check}_slack_{path.library}_ns"] = path.slack_ns
    return result, paths


def print_figures(result, paths, stream=sys.stdout):
    for path in paths:
        print(f"{path.check} at {path.library}: {path.slack_ns:.3f} ns, "
              f"{path.startpoint} to {path.endpoint}", file=stream)
    for name, value in result.items():
        text = f"{value:.3f}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}", file=stream)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m furtapstim.flowreport WORK_DIR", file=sys.stderr)
        return 2
    try:
        result, paths = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result, paths)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
