# ------------------------------------------------------------------------------
# runs.py    ngspice runs and clock measurements for command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lustrel import eye, rate

ROOT     = Path(__file__).resolve().parent.parent
CLOCK    = rate.CLOCK
STEP     = "5p"            # output grid of the written waveforms
MAX_STEP = "20p"           # largest transient step; edges are resolved by the error control
RAMP     = 1e-9            # supply rise from zero in a powered-up deck


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def slicer_nodeset(d0, d1):
    """Starting guess for the slicer outputs.

    The output latch and keepers behind each slicer are bistable with their
    slicer in reset, so the operating point can land between the two states
    or fail to converge at slow_cold. A guess of both outputs low picks one."""
    return f".nodeset v({d0})=0 v({d1})=0"


def ramped(vdd, *points):
    """PWL of a supply that rises from zero over RAMP, then follows (time, volts) points.

    Decks with many bistable nodes (latches, keepers, self-biased inverters)
    start under uic from all nodes at zero, so their state after power-up is
    set by the circuit and not by where Newton happens to land."""
    pairs = [(0.0, 0.0), (RAMP, vdd), *points]
    return "PWL(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in pairs) + ")"


def environment():
    """The run folder, header, netlist, corner and supply that signoff hands over."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through "
                        "'signoff sim signoff/lustrel.toml BENCH --corner CORNER'")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names {found[name]}, which is not a file")
    try:
        vdd = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {found['SIGNOFF_VDD']!r}, not a number") from None
    return {"header": Path(found["SIGNOFF_HEADER"]), "netlist": Path(found["SIGNOFF_NETLIST"]),
            "folder": Path(found["SIGNOFF_DIR"]), "corner": found["SIGNOFF_CORNER"], "vdd": vdd}


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|could not find|unknown subckt|too (few|many) parameters",
                   re.IGNORECASE | re.MULTILINE)


def spice(run, name, body):
    """Run one deck in the run folder and return its log; any ngspice error stops the bench."""
    deck = run["folder"] / f"{name}.sp"
    log = run["folder"] / f"{name}.log"
    # A run dict with a temperature holds the corner's process and supply at
    # that temperature instead, and the last .temp card is the one ngspice takes.
    other = f".temp {run['temp']}\n" if run.get("temp") is not None else ""
    deck.write_text(f"* lustrel {name} at {run['corner']}\n"
                    f".include {run['header']}\n.include {run['netlist']}\n{body}\n{other}.end\n")
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run["folder"], stdout=out,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if child.returncode or bad:
        why = bad.group(0).strip() if bad else f"exit code {child.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {why}; see {log}")

    # this deck's own child, so decks run side by side are not counted twice
    run.setdefault("cpu", {})[name] = usage.ru_utime + usage.ru_stime
    return text


def values(text):
    """The 'name = number' lines of a log, as floats."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)", text):
        found[name.lower()] = float(number)
    return found


def table(path, names):
    """Vectors of an ngspice wrdata file, by the names written to it."""
    time, vectors = eye.read_waveform(path)
    if len(vectors) != len(names):
        raise BenchError(f"{path} holds {len(vectors)} vectors, {len(names)} expected")
    return {"time": time, **dict(zip(names, vectors))}


def rising_edges(time, value, level=0.0):
    times, directions = eye.crossings(time, value, level)
    return times[directions > 0]


def circular_mean(offsets, period):
    angles = 2 * np.pi * np.asarray(offsets) / period
    return (np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * period) % period


def bench_main(name, main):
    """Run a command bench; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
