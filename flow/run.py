#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    flow bench: both logic tops, slack and violations
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW     = Path(__file__).resolve().parent
ROOT     = FLOW.parent
TOPS     = ("lustrel_tx", "lustrel_rx")
SHORT    = {"lustrel_tx": "tx", "lustrel_rx": "rx"}

# blocks hardened in a top's work folder before the top, and their copies
BLOCKS   = {"lustrel_rx": {"rx_lane": 16}}
CONFIGS  = {"lustrel_tx": FLOW / "lustrel_tx" / "config.mk",
            "lustrel_rx": FLOW / "lustrel_rx" / "config.mk",
            "rx_lane":    FLOW / "lustrel_rx" / "rx_lane" / "config.mk"}
PLATFORM = "ihp-sg13g2"
CORNERS  = ("slow", "fast")
CHECKS   = {"max": "setup", "min": "hold"}
SLACKS   = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS.values()]

# design rule counts of the final report: figure, section, line and the
# heading of the same check in the list of violators
DESIGN_RULES = (("slew_violations",   "max_slew_violation_count",   "max slew violation count",
                 "max slew"),
                ("cap_violations",    "max_cap_violation_count",    "max cap violation count",
                 "max capacitance"),
                ("fanout_violations", "max_fanout_violation_count", "max fanout violation count",
                 "max fanout"))
VIOLATORS = "finish report_check_types -max_slew -max_cap -max_fanout -violators"
COUNTS    = ["route_violations", *(rule[0] for rule in DESIGN_RULES), "antenna_violations"]

# rounding of the two-digit figures that the reports print
TOLERANCE_NS = 0.011

RULE      = re.compile(r"^={20,}$")
DASHES    = re.compile(r"^-{20,}$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
PATH_END  = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST     = re.compile(r"^worst slack max (-?\d+\.\d+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
CPU_TIME  = re.compile(r"CPU time: user (\d+\.?\d*) sys (\d+\.?\d*)")
ANTENNA   = {"nets": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
             "pins": re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")}
STEPS     = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"),
             ("grt", "5_1_"), ("route", "5_2_"), ("fill", "5_3_"), ("final", "6_"),
             ("abstract", "generate_abstract"))


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report text
# ------------------------------------------------------------------------------

def sections(text):
    """Body lines of each titled section, as the flow writes them between rules."""
    lines = text.splitlines()
    found, title = {}, None
    index = 0
    while index < len(lines):
        line = lines[index]
        if RULE.match(line.strip()):
            if index + 2 >= len(lines) or not DASHES.match(lines[index + 2].strip()):
                raise FlowError(f"section rule without a title at line {index + 1}")
            title = lines[index + 1].strip()
            if title in found:
                raise FlowError(f"section {title!r} appears twice")
            found[title] = []
            index += 3
            continue
        if title is not None:
            found[title].append(line)
        index += 1
    return found


def section(parts, title):
    if title not in parts:
        raise FlowError(f"section {title!r} is missing")
    return parts[title]


def group_slack(lines, title):
    """Worst slack of a slack_only table, over every path group in it."""
    rows, inside = [], False
    for line in lines:
        text = line.strip()
        if not inside:
            if text.split() == ["Group", "Slack"]:
                inside = True
            elif text:
                raise FlowError(f"{title}: cannot parse {text!r}")
            continue
        if DASHES.match(text):
            continue
        if not text:
            if rows:
                break
            continue
        match = GROUP_ROW.match(text)
        if not match:
            raise FlowError(f"{title}: cannot parse {text!r}")
        rows.append(float(match.group(2)))
    if not rows:
        raise FlowError(f"{title}: no path group")
    return min(rows)


def corner_slacks(text):
    """Setup and hold slack of each corner from 6_corner_slack.rpt."""
    parts = sections(text)
    slacks = {}
    for corner in CORNERS:
        for delay, check in CHECKS.items():
            title = f"finish {corner} report_checks -path_delay {delay}"
            slacks[check, corner] = group_slack(section(parts, title), title)
    return slacks


def finish_slacks(text):
    """Worst setup and hold slack over both corners from 6_finish.rpt."""
    parts = sections(text)

    title = "finish report_worst_slack"
    values = [WORST.match(line.strip()) for line in section(parts, title) if line.strip()]
    if len(values) != 1 or values[0] is None:
        raise FlowError(f"{title}: cannot parse")
    setup = float(values[0].group(1))

    title = "finish report_checks -path_delay min"
    holds = []
    for line in section(parts, title):
        if "slack (" not in line:
            continue
        match = PATH_END.match(line)
        if not match:
            raise FlowError(f"{title}: cannot parse {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{title}: slack {value} marked {match.group(2)}")
        holds.append(value)
    if not holds:
        raise FlowError(f"{title}: no path")
    return {"setup": setup, "hold": min(holds)}


def route_violations(metrics_text, drc_text):
    """Detailed-route violations, counted by the router and in its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: violation count {count!r}")
    listed = sum(bool(VIOLATION.match(line)) for line in drc_text.splitlines())
    if listed != count:
        raise FlowError(f"route report lists {listed} violations, the router counted {count}")
    return count


def design_rules(text):
    """Slew, capacitance and fanout violation counts from 6_finish.rpt."""
    parts = sections(text)
    counts = {}
    for figure, title, label, _ in DESIGN_RULES:
        lines = [line.strip() for line in section(parts, f"finish {title}") if line.strip()]
        match = re.fullmatch(re.escape(label) + r" (\d+)", lines[0]) if len(lines) == 1 else None
        if match is None:
            raise FlowError(f"finish {title}: cannot parse")
        counts[figure] = int(match.group(1))

    # The list of violators must name exactly the checks that count some.
    listed = {line.strip() for line in section(parts, VIOLATORS)}
    for figure, title, _, heading in DESIGN_RULES:
        if (heading in listed) != (counts[figure] > 0):
            raise FlowError(f"{VIOLATORS}: {heading!r} against a count of {counts[figure]}")
    return counts


def antenna_violations(log_text, metrics_text, report_present):
    """Antenna violations after routing, from the last check in the route log."""
    found = {}
    for line in log_text.splitlines():
        for kind, pattern in ANTENNA.items():
            match = pattern.match(line.strip())
            if match:
                found[kind] = int(match.group(1))
    if set(found) != set(ANTENNA):
        raise FlowError("route log: no antenna check after routing")
    if (found["nets"] > 0) != (found["pins"] > 0):
        raise FlowError(f"route log: {found['nets']} antenna nets with {found['pins']} pins")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    counted = metrics.get("detailedroute__antenna__violating__nets")
    if counted != found["nets"]:
        raise FlowError(f"route metrics count {counted!r} antenna nets, the route log {found['nets']}")
    if not report_present:
        raise FlowError("antenna report after routing is missing")
    return found["nets"]


# ------------------------------------------------------------------------------
# One top
# ------------------------------------------------------------------------------

def folders(work, top):
    reports = work / "reports" / PLATFORM / top / "base"
    logs = work / "logs" / PLATFORM / top / "base"
    return reports, logs


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_top(work, top):
    """Figures of one finished top; any missing or garbled report raises."""
    reports, logs = folders(work, top)

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    overall = finish_slacks(read(reports / "6_finish.rpt"))
    for check in CHECKS.values():
        worst = min(slacks[check, corner] for corner in CORNERS)
        if abs(worst - overall[check]) > TOLERANCE_NS:
            raise FlowError(f"{top}: worst {check} slack {worst} by corner, "
                            f"{overall[check]} in the final report")

    figures = {f"{check}_slack_{corner}_ns": value for (check, corner), value in slacks.items()}
    route_metrics = read(logs / "5_2_route.json")
    figures["route_violations"] = route_violations(route_metrics, read(reports / "5_route_drc.rpt"))
    figures.update(design_rules(read(reports / "6_finish.rpt")))
    figures["antenna_violations"] = antenna_violations(read(logs / "5_2_route.log"), route_metrics,
                                                       (reports / "drt_antennas.log").is_file())

    try:
        final = json.loads(read(logs / "6_report.json"))
        figures["cells"] = int(final["finish__design__instance__count__stdcell"])
        figures["area_um2"] = float(final["finish__design__instance__area__stdcell"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{top}: final metrics: {error!r}") from None
    return figures


def read_design(work, top, parts=None):
    """Figures of a top with its hardened blocks: least slack, all violations.

    Each block's own figures go into parts when it is given."""
    figures = read_top(work, top)
    for block, copies in BLOCKS.get(top, {}).items():
        part = read_top(work, block)
        if parts is not None:
            parts[block] = part
        for name in SLACKS:
            figures[name] = min(figures[name], part[name])
        for name in COUNTS:
            figures[name] += part[name]
        figures["cells"] += copies * part["cells"]
        figures["area_um2"] += copies * part["area_um2"]
    return figures


def step_cpu(text_by_log):
    """CPU seconds by flow step from the logs' closing time lines."""
    seconds = {}
    for name, text in sorted(text_by_log.items()):
        step = next((label for label, prefix in STEPS if name.startswith(prefix)), None)
        if step is None:
            continue
        for match in CPU_TIME.finditer(text):
            seconds[step] = seconds.get(step, 0.0) + float(match.group(1)) + float(match.group(2))
    return seconds


def worst(tops):
    """Worst of each figure over the tops: least slack, most violations."""
    if not tops:
        raise FlowError("no top")
    combined = {name: min(top[name] for top in tops) for name in SLACKS}
    for name in COUNTS:
        combined[name] = max(top[name] for top in tops)
    return combined


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def make(design, work, cores, targets):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIGS[design]}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "a") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    return result.returncode == 0


def run(top, work, cores):
    """One top through the stock flow up to its final report, blocks first."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The final report is the last target: no figure reads the merged GDS.
    for block in BLOCKS.get(top, {}):
        final_report = folders(work, block)[1] / "6_report.log"
        if not make(block, work, cores, [str(final_report)]):
            return False
        if not make(block, work, cores, ["do-generate_abstract"]):
            return False
    final_report = folders(work, top)[1] / "6_report.log"
    return make(top, work, cores, [str(final_report)])


def cpu_by_step(work, top):
    texts = {}
    for design in (*BLOCKS.get(top, {}), top):
        logs = folders(work, design)[1]
        for path in sorted(logs.glob("*.log")):
            texts[f"{path.name}:{design}"] = path.read_text(errors="replace")
    return step_cpu(texts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", action="store_true",
                        help="judge the finished runs in the folder without running")
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow" / "run")))
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    cores = os.environ.get("NUM_CORES") or str(os.cpu_count() or 1)

    began = time.monotonic()
    # The tops run one after the other, so the flow never holds more threads
    # than NUM_CORES.
    if not options.read:
        failed = [top for top in TOPS if not run(top, folder / top, cores)]
        if failed:
            raise FlowError(f"the flow failed on {', '.join(failed)} (see {folder}/TOP/flow.log)")

    tops = {}
    for top in TOPS:
        parts = {}
        tops[top] = read_design(folder / top, top, parts)
        figures = tops[top]
        print(f"{top}: setup slow {figures['setup_slack_slow_ns']:.2f} fast "
              f"{figures['setup_slack_fast_ns']:.2f} ns, hold slow {figures['hold_slack_slow_ns']:.2f} "
              f"fast {figures['hold_slack_fast_ns']:.2f} ns, {figures['route_violations']} violations")
        for design, part in ((top, figures), *parts.items()):
            name = SHORT.get(design, design)
            print(f"{design} violations" + (" with its blocks" if design == top and parts else "")
                  + ": " + ", ".join(f"{count.removesuffix('_violations')} {part[count]}"
                                     for count in COUNTS))
            for count in COUNTS[1:]:
                print(f"{name}_{count} = {part[count]}")
        print(f"{SHORT[top]}_cells = {figures['cells']}")
        print(f"{SHORT[top]}_area_um2 = {figures['area_um2']:.0f}")
        steps = cpu_by_step(folder / top, top)
        print(f"{top} CPU by step: " + ", ".join(f"{step} {seconds:.0f} s"
                                                 for step, seconds in steps.items()))
        print(f"{SHORT[top]}_cpu_s = {sum(steps.values()):.0f}")

    for name, value in worst(list(tops.values())).items():
        print(f"{name} = {value}")

    if not options.read:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"wall_s = {time.monotonic() - began:.0f}")
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
