"""Figures of the trim register's flow from its STA, router and DRC reports."""
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports an infinite slack where no path was timed.
NO_PATH_NS = 1e6

_SLACK = re.compile(r"^worst_slack corner=(\S+) check=(\S+) ns=(\S+)$")
_ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.$")


def _count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"garbled {what} count: {text!r}") from None
    if value < 0:
        raise ValueError(f"negative {what} count: {value}")
    return value


def read_slacks(text):
    """Worst slack in ns for each corner and check, from the STA script's lines."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst_slack"):
            continue
        match = _SLACK.match(line)
        if not match:
            raise ValueError(f"garbled slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"unknown corner or check: {line!r}")
        if (corner, check) in slacks:
            raise ValueError(f"slack given twice: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"garbled slack value: {line!r}") from None
        if not abs(slack) < NO_PATH_NS:
            raise ValueError(f"no timed path: {line!r}")
        slacks[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, corner):
    """Worse of setup and hold at one corner."""
    return min(slacks[corner, check] for check in CHECKS)


def _last(pattern, text, what):
    found = [match.group(1) for line in text.splitlines()
             if (match := pattern.search(line.strip()))]
    if not found:
        raise ValueError(f"no {what} count in the log")
    return _count(found[-1], what)


def route_violations(route_log):
    """Violations left by the detailed router, from its last report."""
    return _last(_ROUTE, route_log, "routing violation")


def antenna_violations(route_log):
    """Nets that break the antenna rule at the router's last check."""
    return _last(_ANTENNA, route_log, "antenna violation")


def drc_markers(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ValueError(f"garbled DRC report: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError("DRC report has no item list")
    return len(root.find("items").findall("item"))


_SUMMARY = re.compile(r"\|\s*(Status|Errors)\s*\|\s*(\S+)\s*\|")


def lvs_errors(lvs_log):
    """Errors of the kit's LVS run, from its summary table; a failed compare counts at least one."""
    fields = {}
    for line in lvs_log.splitlines():
        match = _SUMMARY.search(line)
        if match:
            fields[match.group(1)] = match.group(2)
    if set(fields) != {"Status", "Errors"}:
        raise ValueError("no LVS summary with its status and error count")
    errors = _count(fields["Errors"], "LVS error")
    if fields["Status"] == "PASS" and errors == 0:
        return 0
    if fields["Status"] == "FAIL":
        return max(errors, 1)
    raise ValueError(f"LVS status {fields['Status']} with {errors} errors")
