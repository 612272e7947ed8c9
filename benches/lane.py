#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py    model and lane benches, one script
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from lustrel.runs import bench_main  # noqa: E402

USAGE = "usage: lane.py model|lane|drift"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane", "drift"):
        sys.exit(USAGE)
    if sys.argv[1] == "model":
        import modelbench
        bench_main("model", modelbench.main)
    else:
        import lanebench
        bench_main("lane", lambda: lanebench.main(drift=sys.argv[1] == "drift"))


if __name__ == "__main__":
    main()
