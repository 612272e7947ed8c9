# ------------------------------------------------------------------------------
# test_rate.py    line rate plumbing of the benches
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lustrel import rate
from lustrel.lanetable import CODES, trim_thresholds, write_table

ROOT = Path(__file__).resolve().parent.parent

# every rate constant that the benches import, read in a fresh interpreter
PROBE = """
import json, sys
sys.path[:0] = [{root!r}, {benches!r}]
import lanebench
from lustrel import blocks, channel, delayline, lanetable, margin, model, rate, runs
print(json.dumps({{"ui": [model.UI, margin.UI, blocks.UI, channel.UI, lanebench.UI, rate.UI],
                  "clock": [runs.CLOCK, margin.CLOCK, blocks.CLOCK, delayline.CLOCK, rate.CLOCK],
                  "word": [lanebench.WORD, rate.WORD], "ui_ps": lanetable.UI_PS,
                  "half": delayline.HALF, "setup": blocks.SETUP, "read": blocks.READ,
                  "reset_tx": lanebench.RESET_TX, "tail": lanebench.TAIL}}))
"""


def probe(name=None):
    environment = {key: value for key, value in os.environ.items() if key != rate.VARIABLE}
    if name is not None:
        environment[rate.VARIABLE] = name
    code = PROBE.format(root=str(ROOT), benches=str(ROOT / "benches"))
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=environment)


def constants(name=None):
    done = probe(name)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


# ---- Rates -------------------------------------------------------------------

def test_named_rates():
    assert rate.unit_interval("2g") == 500e-12
    assert rate.unit_interval("2g5") == 400e-12


def test_unknown_rate_fails():
    with pytest.raises(ValueError, match="3g"):
        rate.unit_interval("3g")
    done = probe("3g")
    assert done.returncode != 0
    assert "none of 2g, 2g5" in done.stderr


# ---- Modules -----------------------------------------------------------------

def test_default_is_500_ps():
    found = constants()
    assert found["ui"] == [500e-12] * 6
    assert found["clock"] == [1e-9] * 5
    assert found["word"] == [4e-9] * 2
    assert found["ui_ps"] == 500.0
    assert (found["half"], found["setup"], found["read"]) == (0.5e-9, 0.25e-9, 0.95e-9)
    assert (found["reset_tx"], found["tail"]) == (2e-9 + 3.3e-9, 0.5e-9)


def test_400_ps_gives_800_ps_clock_and_3200_ps_words():
    found = constants("2g5")
    assert found["ui"] == pytest.approx([400e-12] * 6, rel=1e-12)
    assert found["clock"] == pytest.approx([800e-12] * 5, rel=1e-12)
    assert found["word"] == pytest.approx([3.2e-9] * 2, rel=1e-12)
    assert found["ui_ps"] == 400.0
    assert found["half"] == pytest.approx(400e-12, rel=1e-12)
    assert found["setup"] == pytest.approx(200e-12, rel=1e-12)
    assert found["read"] == pytest.approx(760e-12, rel=1e-12)
    assert found["tail"] == pytest.approx(400e-12, rel=1e-12)


def test_lane_script_rejects_unknown_bench():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "lane_3g"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lane_2g5" in done.stderr


# ---- Logic at 400 ps ---------------------------------------------------------

def table_400(path):
    """Sixteen lanes on a 12 ps code step at a 400 ps UI, eye of 300 ps."""
    phases = 1200.0 + 12.0 * np.arange(CODES)
    lane = {"phase0_ps": phases, "phase1_ps": phases + 404.0, "eye_start_ps": 50.0, "eye_width_ps": 300.0,
            "threshold0_mv": trim_thresholds(4.0), "threshold1_mv": trim_thresholds(-3.0), "noise_mv": 0.5}
    write_table(path, [lane] * 16, "Sixteen ramp lanes at a 400 ps UI.", ui_ps=400.0)


def test_logic_trains_at_400_ps(tmp_path):
    sys.path.insert(0, str(ROOT / "tb"))
    import icarus
    path = tmp_path / "lanes.txt"
    table_400(path)
    assert "ui_ps 400" in path.read_text()
    trained = icarus.train(path, tmp_path / "train")
    assert trained["trained"] == 16
    for lane in trained["lanes"]:
        assert lane["fail"] == 0
        for phase in (1200.0 + 12.0 * lane["code"], 1604.0 + 12.0 * lane["code"]):
            assert (phase - 50.0) % 400.0 < 300.0
