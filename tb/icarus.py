# ------------------------------------------------------------------------------
# icarus.py    build and run the logic testbench tops in Icarus
# ------------------------------------------------------------------------------

import re
import resource
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
RTL   = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = [ROOT / "tb" / name for name in ("lane_model.sv", "harness.sv")]

TOPS = {
    "lustrel_tb": RTL + BENCH + [ROOT / "tb" / "lustrel_tb.sv"],
    "train_tb":   RTL + BENCH + [ROOT / "tb" / "train_tb.sv"],
    "frame_tb":   RTL + [ROOT / "tb" / "frame_tb.sv"],
}

TRAIN_LINE = re.compile(r"^lane (\d+) code (\d+) trim0 (\d+) trim1 (\d+) fail (\d+)$")
TRAINED    = re.compile(r"^trained lanes (\d+)$")
FRAME_LINE = re.compile(r"^(slip|words_checked|errors) (\d+)$")
TABLE_UI   = re.compile(r"^ui_ps (\S+)$", re.MULTILINE)


class IcarusError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(top, folder):
    """Compile one top with iverilog -g2012 into folder; return the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in TOPS[top] if not path.is_file()]
    if missing:
        raise IcarusError(f"missing sources for {top}: {', '.join(missing)}")
    output = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(output)]
                          + [str(path) for path in TOPS[top]],
                          capture_output=True, text=True)
    if done.returncode or not output.is_file():
        raise IcarusError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return output


def simulate(vvp, arguments, log):
    """Run a compiled top; return its output lines. Any error or fatal stops the run."""
    vvp = Path(vvp).resolve()
    done = subprocess.run(["vvp", "-n", str(vvp)] + list(arguments),
                          capture_output=True, text=True, cwd=Path(vvp).parent)
    Path(log).write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode or re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise IcarusError(f"vvp {Path(vvp).name} {' '.join(arguments)} failed; see {log}")
    return done.stdout.splitlines()


# ------------------------------------------------------------------------------
# Training and framing tops
# ------------------------------------------------------------------------------

def train(table, folder):
    """Train sixteen lanes on a lane table.

    Returns {'lanes': [{'lane', 'code', 'trim0', 'trim1', 'fail'} x 16], 'trained': N}.
    fail is 1 for a calibration fail, 2 for a lane that did not lock, 3 for both.
    """
    table = Path(table).resolve()
    if not table.is_file():
        raise IcarusError(f"no lane table {table}")
    # the harness clocks run at the table's own UI
    found = TABLE_UI.search(table.read_text())
    if not found:
        raise IcarusError(f"lane table {table} gives no ui_ps")
    vvp = build("train_tb", folder)
    lines = simulate(vvp, [f"+table={table}", f"+ui_ps={found.group(1)}"], Path(folder) / "train.log")
    lanes = [dict(zip(("lane", "code", "trim0", "trim1", "fail"), map(int, match.groups())))
             for match in map(TRAIN_LINE.match, lines) if match]
    trained = [int(match.group(1)) for match in map(TRAINED.match, lines) if match]
    if [lane["lane"] for lane in lanes] != list(range(16)) or len(trained) != 1:
        raise IcarusError(f"train_tb printed {len(lanes)} lane lines and {len(trained)} totals")
    return {"lanes": lanes, "trained": trained[0]}


def frame(words, folder):
    """Frame a file of des8 words on lane 0; return {'slip', 'words_checked', 'errors'}."""
    words = Path(words).resolve()
    if not words.is_file():
        raise IcarusError(f"no word file {words}")
    vvp = build("frame_tb", folder)
    lines = simulate(vvp, [f"+words={words}"], Path(folder) / "frame.log")
    if "no marker found" in lines:
        raise IcarusError(f"no marker in {words}")
    found = {match.group(1): int(match.group(2)) for match in map(FRAME_LINE.match, lines) if match}
    if sorted(found) != ["errors", "slip", "words_checked"]:
        raise IcarusError(f"frame_tb printed {sorted(found)}")
    if found["words_checked"] == 0:
        raise IcarusError(f"no word of {words} was checked after the marker")
    return found
