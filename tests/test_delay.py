# ------------------------------------------------------------------------------
# test_delay.py    known answers for the delay bench measurements
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lustrel import runs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("delay_bench", ROOT / "benches" / "delay.py")
delay = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delay)


def test_unfold_across_the_period():
    # 900 ps, then 1100 ps and 1300 ps folded into one 1 ns period
    folded = {0: 0.9e-9, 8: 0.1e-9, 16: 0.3e-9}
    relative = delay.unfold(folded)
    assert relative[8] == pytest.approx(0.2e-9)
    assert relative[16] == pytest.approx(0.4e-9)


def test_unfold_keeps_order_of_codes():
    # codes given out of order unfold in code order
    relative = delay.unfold({16: 0.5e-9, 0: 0.1e-9, 8: 0.3e-9})
    assert [relative[code] for code in (0, 8, 16)] == pytest.approx([0.0, 0.2e-9, 0.4e-9])


def test_carry_gaps_stay_under_sixteen_codes():
    assert max(later - earlier for earlier, later in zip(delay.CODES, delay.CODES[1:])) <= 16
    assert delay.CODES[0] == 0 and delay.CODES[-1] == 127


def test_narrowest_pulse_known_duty():
    # 1 GHz clock, 400 ps high and 600 ps low
    time = np.arange(0, 5e-9, 1e-12)
    high = ((time % 1e-9) < 0.4e-9).astype(float)
    low = 1.0 - high
    assert runs.narrowest_pulse(time, (high, low), 0.5) == pytest.approx(0.4e-9, abs=2e-12)


def test_narrowest_pulse_takes_the_worse_signal():
    time = np.arange(0, 5e-9, 1e-12)
    wide = ((time % 1e-9) < 0.5e-9).astype(float)
    narrow = ((time % 1e-9) < 0.3e-9).astype(float)
    assert runs.narrowest_pulse(time, (wide, narrow), 0.5) == pytest.approx(0.3e-9, abs=2e-12)
    assert runs.narrowest_pulse(time, (narrow, wide), 0.5) == pytest.approx(0.3e-9, abs=2e-12)


def test_narrowest_pulse_without_edges_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(runs.BenchError):
        runs.narrowest_pulse(time, (np.zeros_like(time),), 0.5)
