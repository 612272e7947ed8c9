#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    logic bench: every case, the reset test and framing
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import icarus                                   # noqa: E402
from lustrel.prbs import prbs7                  # noqa: E402

TABLES = icarus.ROOT / "tests" / "cases" / "logic"

# case name and the lane table it runs on
CASES = [
    ("reset",    "typical"),
    ("offsets",  "typical"),
    ("phase",    "typical"),
    ("typical",  "typical"),
    ("fast_end", "fast_end"),
    ("late_eye", "late_eye"),
    ("drift",    "drift"),
    ("cal_fail", "cal_fail"),
    ("slip",      "typical"),
    ("tx_phase",  "typical"),
    ("lock_fail", "typical"),
]

CHECK   = re.compile(r"^check (pass|FAIL) (\S+) (.*)$")
VERDICT = re.compile(r"^verdict (\S+) checks (\d+) failures (\d+)$")
UNKNOWN = re.compile(r"^reset_unknowns (\d+)$")

MARKER_PERIOD = 64
FRAME_SLIP    = 5


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Case output
# ------------------------------------------------------------------------------

def judge(name, lines):
    """Checks and failures of one case; a missing or garbled verdict raises."""
    checks, failures, verdicts, unknowns = 0, 0, [], []
    for line in lines:
        if line.startswith("check"):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"{name}: cannot parse {line!r}")
            checks += 1
            failures += match.group(1) == "FAIL"
        elif line.startswith("verdict"):
            match = VERDICT.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: cannot parse {line!r}")
            verdicts.append((int(match.group(2)), int(match.group(3))))
        elif line.startswith("reset_unknowns"):
            match = UNKNOWN.match(line)
            if not match:
                raise BenchError(f"{name}: cannot parse {line!r}")
            unknowns.append(int(match.group(1)))
    if verdicts != [(checks, failures)]:
        raise BenchError(f"{name}: verdict {verdicts} does not match {checks} checks, {failures} failures")
    if name == "reset" and len(unknowns) != 1:
        raise BenchError("reset: no reset_unknowns line")
    return checks, failures, unknowns[0] if unknowns else None


# ------------------------------------------------------------------------------
# Framing of a known word file
# ------------------------------------------------------------------------------

def training_words(start_bit, count):
    """des8 words of the training pattern from a bit position, bit 0 first."""
    words, state = [], 0x7F
    bits = []
    for slot in range(2 * MARKER_PERIOD):
        if slot % MARKER_PERIOD == MARKER_PERIOD - 1:
            bits += [1] * 8 + [0] * 8
        else:
            chunk = prbs7(16, seed=state)
            bits += list(chunk)
            state = 0
            for bit in chunk[-7:]:
                state = (state << 1) | int(bit)
    bits = bits[start_bit:start_bit + 8 * count]
    for index in range(count):
        words.append(sum(bit << position for position, bit in enumerate(bits[8 * index:8 * index + 8])))
    return words


def frame_check(folder, flip):
    """Frame a generated word file with its marker at a known slip; True when the answer holds."""
    marker_bit = 16 * (MARKER_PERIOD - 1)
    start = marker_bit - 16 * 3 - FRAME_SLIP
    words = training_words(start, 46)
    if flip:
        words[20] ^= 0x10
    path = Path(folder) / f"frame_words_{int(flip)}.txt"
    path.write_text("# training pattern words for the frame check\n"
                    + "".join(f"{word:02x}\n" for word in words))
    found = icarus.frame(path, folder)
    expected_errors = 1 if flip else 0
    good = found["slip"] == FRAME_SLIP and found["errors"] == expected_errors and found["words_checked"] >= 12
    name = "frame_flipped_bit" if flip else "frame_words"
    print(f"check {'pass' if good else 'FAIL'} {name} slip {found['slip']} "
          f"words_checked {found['words_checked']} errors {found['errors']}")
    return good


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "logic")) / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    before = icarus.cpu_seconds()

    vvp = icarus.build("lustrel_tb", folder)
    icarus.build("train_tb", folder)

    total_checks, total_failures, unknowns = 0, 0, None
    for name, table in CASES:
        path = TABLES / f"{table}.txt"
        if not path.is_file():
            raise BenchError(f"no lane table {path}")
        lines = icarus.simulate(vvp, [f"+case={name}", f"+table={path}"], folder / f"{name}.log")
        for line in lines:
            if line.startswith(("check", "verdict", "reset_unknowns", "lane ")):
                print(line)
        checks, failures, found = judge(name, lines)
        total_checks += checks
        total_failures += failures
        if found is not None:
            unknowns = found

    for flip in (False, True):
        total_checks += 1
        total_failures += not frame_check(folder, flip)

    print(f"checks = {total_checks}")
    print(f"failures = {total_failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {icarus.cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.IcarusError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
