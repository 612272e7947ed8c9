# ------------------------------------------------------------------------------
# test_delay.py    known answers for the delay bench figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from lustrel.delayline import EdgeDelay
from lustrel.runs import BenchError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("delay_bench", ROOT / "benches" / "delay.py")
delay = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delay)


def line(cko_step=10e-12, ckob_step=9e-12, cko=None, ckob=None, pulse=None, energy=1.2e-12):
    """Delays rising linearly from 2 ns, with single codes moved where given."""
    cko, ckob, pulse = cko or {}, ckob or {}, pulse or {}
    return {code: EdgeDelay(2e-9 + cko_step * code + cko.get(code, 0.0),
                            2e-9 + ckob_step * code + ckob.get(code, 0.0),
                            pulse.get(code, 480e-12), energy)
            for code in range(128)}


def test_linear_line():
    found = delay.figures(line())
    assert found["range_ps"] == pytest.approx(127 * 9)
    assert found["max_step_ps"] == pytest.approx(10)
    assert found["monotonic"] == 1
    assert found["bitweight_error_ps"] == pytest.approx(0, abs=1e-6)
    assert found["min_pulse_ps"] == pytest.approx(480)
    assert found["energy_pj_per_bit_max"] == pytest.approx(0.6)


def test_widest_step_on_either_slicer():
    # a 30 ps extra carry step at 63 to 64, on one slicer at a time
    carry = {code: 30e-12 for code in range(64, 128)}
    assert delay.figures(line(cko=carry))["max_step_ps"] == pytest.approx(40)
    assert delay.figures(line(ckob=carry))["max_step_ps"] == pytest.approx(39)


def test_backward_step():
    # code 64 lands 25 ps before code 63
    found = delay.figures(line(cko={code: -35e-12 for code in range(64, 128)}))
    assert found["monotonic"] == 0
    assert found["least_step_ps"] == pytest.approx(-25)
    assert found["max_step_ps"] == pytest.approx(25)


def test_bit_weight_error_both_signs_and_slicers():
    assert delay.figures(line(cko={3: 5e-12}))["bitweight_error_ps"] == pytest.approx(5)
    assert delay.figures(line(ckob={100: -7e-12}))["bitweight_error_ps"] == pytest.approx(7)
    # a single-bit code moves every code that holds its bit
    assert delay.figures(line(cko={4: 6e-12}))["bitweight_error_ps"] == pytest.approx(6)


def test_narrowest_pulse_and_range_take_the_worse():
    assert delay.figures(line(pulse={77: 350e-12, 5: 420e-12}))["min_pulse_ps"] == pytest.approx(350)
    assert delay.figures(line(pulse={5: 350e-12, 77: 420e-12}))["min_pulse_ps"] == pytest.approx(350)
    assert delay.figures(line(cko_step=8e-12, ckob_step=9e-12))["range_ps"] == pytest.approx(127 * 8)


def test_missing_or_garbled_code_fails():
    delays = line()
    del delays[90]
    with pytest.raises(BenchError):
        delay.figures(delays)
    delays = line()
    delays[12] = delays[12]._replace(cko=float("nan"))
    with pytest.raises(BenchError):
        delay.figures(delays)
