#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py    model and lane benches, one script
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

USAGE = "usage: lane.py model|lane|drift|supply|lane_2g5"

# line rate of each bench, by the names of lustrel.rate
RATES = {"model": "2g", "lane": "2g", "drift": "2g", "supply": "2g", "lane_2g5": "2g5"}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RATES:
        sys.exit(USAGE)

    # Every lustrel module takes its UI from lustrel.rate when it is first
    # imported, so the rate is set before the first import.
    os.environ["LUSTREL_RATE"] = RATES[sys.argv[1]]
    from lustrel.runs import bench_main

    if sys.argv[1] == "model":
        import modelbench
        bench_main("model", modelbench.main)
    else:
        import lanebench
        name = "lane_2g5" if sys.argv[1] == "lane_2g5" else "lane"
        bench_main(name, lambda: lanebench.main(drift=sys.argv[1] == "drift", supply=sys.argv[1] == "supply"))


if __name__ == "__main__":
    main()
