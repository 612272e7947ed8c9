#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py    CPU time of each bench of a sign-off run
# ------------------------------------------------------------------------------

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"(?m)^\s*cpu_s\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")


def run_seconds(log):
    """A command bench's own cpu_s, else the run's span from deck to last log line (one thread a run)."""
    found = CPU.findall(log.read_text(errors="replace"))
    if found:
        return float(found[-1]), "cpu"
    deck = log.with_name("command.log.cmd" if log.name == "command.log" else "run.sp")
    start = deck.stat().st_mtime if deck.exists() else log.stat().st_ctime
    return max(0.0, log.stat().st_mtime - start), "span"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cputime.py SIGNOFF_FOLDER")
    folder = Path(sys.argv[1])
    logs = sorted(path for name in ("run.log", "command.log") for path in folder.rglob(name)
                  if path.parent.parent.name != "faults")
    if not logs:
        sys.exit(f"cputime: no run.log under {folder}")

    benches = defaultdict(lambda: [0.0, 0, set()])
    for log in logs:
        parts = log.relative_to(folder).parts
        name = "/".join(parts[:-2]) if len(parts) > 2 else parts[0]
        seconds, kind = run_seconds(log)
        entry = benches[name]
        entry[0] += seconds
        entry[1] += 1
        entry[2].add(kind)

    print(f"{'bench':<44} {'runs':>5} {'CPU min':>9}  source")
    total = 0.0
    for name, (seconds, runs, kinds) in sorted(benches.items()):
        total += seconds
        source = "cpu_s" if kinds == {"cpu"} else ("run span" if kinds == {"span"} else "cpu_s and run span")
        print(f"{name:<44} {runs:>5} {seconds / 60:>9.1f}  {source}")
    print(f"{'all benches':<44} {len(logs):>5} {total / 60:>9.1f}")


if __name__ == "__main__":
    main()
