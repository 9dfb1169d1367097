"""Slack table of the unplaced timing report written by flow/unplaced.tcl."""

import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"-?[0-9]+\.[0-9]+")
CLOCKS = ("ck250", "ck125", "clk_cfg")

# The routed flow adds about 1.1 to 1.3 ns of wire and skew to the unplaced
# worst path, so a row below this is marked although it passes here.
AIM_NS = 1.3

# Registers that feed themselves, by register name: the instance name without
# its bit index and cell suffix, with shell wildcards. Every pattern must match
# a timed register, so that a renamed register cannot drop out of its row.
RECURRENCES = {
    "filter code state": ["filter.pid_therm", "filter.pid_sign", "filter.rising"],
    "filter fraction and deferred step": ["filter.fraction", "filter.pending*", "filter.*_if_*"],
    "fine accumulator slices": ["filter.fine*", "filter.carry_top", "filter.sign_top"],
    "integral (multicycle)": ["filter.integ*", "filter.history"],
    "batch and density": ["filter.slot", "filter.vote_sum", "filter.batch_*", "filter.word_transitions"],
    "code counter": ["filter.code", "filter.moved_*", "filter.crossed", "filter.loaded*"],
    "mean code": ["filter.block_*", "filter.offset", "filter.sum_*", "filter.mean_code"],
    "lock run length": ["lock_detect.run_length", "lock_detect.run_carry", "lock_detect.run_full",
                        "lock_detect.at_limit", "lock_detect.over"],
    "lock window position": ["lock_detect.left*", "lock_detect.borrow_*", "lock_detect.upper_zero", "lock_detect.last",
                             "lock_detect.reload", "lock_detect.ongoing", "lock_detect.done"],
    "lock window sums": ["lock_detect.*_sum", "lock_detect.transitions_carry", "lock_detect.bad_carry",
                         "lock_detect.early_carry", "lock_detect.late_carry", "lock_detect.exceeded"],
    "lock totals": ["lock_detect.*_groups", "lock_detect.grouped*", "lock_detect.enough_*", "lock_detect.few_bad_edges",
                    "lock_detect.run_ok", "lock_detect.signed_up", "lock_detect.passed", "lock_detect.judged",
                    "lock_detect.lock"],
    "lock longest runs": ["lock_detect.run_*_longest", "lock_detect.holds_*", "lock_detect.synced_*",
                          "lock_detect.meets_*", "lock_detect.*_is_one"],
    "PRBS count": ["prbs_check.count_*", "prbs_check.carry", "prbs_check.held", "prbs_check.*full"],
    "PRBS word sum": ["prbs_check.halves"],
    "offset calibration counts": ["offset_cal.balance_*", "offset_cal.left_*", "offset_cal.last_word",
                                  "offset_cal.borrow"],
    "offset calibration search": ["offset_cal.state", "offset_cal.step*", "offset_cal.up", "offset_cal.trim_*",
                                  "offset_cal.write_*"],
    "sequencer timer": ["seq.timer", "seq.quiet"],
}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    corner: str
    delay: str
    role: str
    clock: str
    slack: float
    start: str
    end: str


def register(pin):
    """Register name of an endpoint pin, or None for a port."""
    if "/" not in pin:
        return None
    instance = pin.rsplit("/", 1)[0]
    return re.sub(r"(\[\d+\])+$", "", instance.split("$", 1)[0])


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    paths, corners, counted = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if counted is not None:
                raise ValueError("text after the path count")
            if fields[0] == "cells" and len(fields) == 2:
                int(fields[1])
            elif fields[0] == "corner" and len(fields) == 3 and fields[1] in CORNERS:
                corners.append(fields[1])
            elif (fields[0] == "path" and len(fields) == 8 and fields[1] in corners and fields[2] in ("max", "min")
                  and SLACK.fullmatch(fields[5])):
                paths.append(TimedPath(fields[1], fields[2], fields[3], fields[4], float(fields[5]),
                                       fields[6], fields[7]))
            elif fields[0] == "paths" and len(fields) == 2:
                counted = int(fields[1])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: cannot read {line!r}") from None
    if counted is None:
        raise ReportError(f"{path} ends without its path count")
    if counted != len(paths):
        raise ReportError(f"{path} holds {len(paths)} paths against a count of {counted}")
    for corner in CORNERS:
        for delay in ("max", "min"):
            if not any(p.corner == corner and p.delay == delay for p in paths):
                raise ReportError(f"{path} has no {delay} path at the {corner} corner")
    return paths


def worst(paths):
    return min(paths, key=lambda p: p.slack)


def recurrence_rows(paths, recurrences=RECURRENCES):
    setup = [p for p in paths if p.corner == "slow" and p.delay == "max" and p.role == "setup"]
    rows = []
    for name, patterns in recurrences.items():
        matched = []
        for pattern in patterns:
            found = [p for p in setup if register(p.end) and fnmatch.fnmatchcase(register(p.end), pattern)]
            if not found:
                raise ReportError(f"'{pattern}' of recurrence '{name}' matches no register")
            matched += found
        rows.append((name, worst(matched)))
    return rows


def clock_rows(paths, clocks=CLOCKS):
    rows = []
    for clock in clocks:
        for corner in CORNERS:
            for delay, check in (("max", "setup"), ("min", "hold")):
                matched = [p for p in paths if p.clock == clock and p.corner == corner and p.delay == delay]
                if not matched:
                    raise ReportError(f"no {check} path of {clock} at the {corner} corner")
                rows.append((clock, corner, check, worst(matched)))
    return rows


def table(paths, recurrences=RECURRENCES):
    """Lines of the table and whether every slack in it is positive or zero."""
    rows = recurrence_rows(paths, recurrences)
    clocks = clock_rows(paths)
    width = max(len(name) for name, _ in rows)
    lines = ["Setup slack of each recurrence at ss_100C_1v60, unplaced (ns)", ""]
    for name, p in rows:
        note = f"  under the {AIM_NS} ns aim" if p.slack < AIM_NS else ""
        lines.append(f"{name:<{width}}  {p.clock:<7} {p.slack:8.3f}  {p.start} -> {p.end}{note}")
    lines += ["", "Worst slack of each clock, unplaced (ns)", ""]
    for clock, corner, check, p in clocks:
        lines.append(f"{clock:<7} {corner:<4} {check:<5} {p.slack:8.3f}  {p.start} -> {p.end} ({p.role})")
    passed = all(p.slack >= 0 for _, p in rows) and all(p.slack >= 0 for *_, p in clocks)
    return lines, passed


def main(argv):
    if len(argv) != 1:
        print("usage: unplaced.py REPORT")
        return 2
    try:
        lines, passed = table(parse(argv[0]), RECURRENCES)
    except ReportError as error:
        print(f"unplaced: {error}")
        return 1
    print("\n".join(lines))
    print("\nunplaced timing: " + ("pass" if passed else "negative slack"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
