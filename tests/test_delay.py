# ------------------------------------------------------------------------------
# test_delay.py    known answers for the delay bench figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from lustrel.delayline import CLOCK, CODES, REACH, EdgeDelay, LateCodes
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
                            pulse.get(code, 480e-12), energy, 2.6e-9)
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


# ------------------------------------------------------------------------------
# Schedule of the sweep
# ------------------------------------------------------------------------------

def ends(low, high):
    return {0: EdgeDelay(2e-9, 2e-9, 480e-12, 1e-12, low), CODES - 1: EdgeDelay(3e-9, 3e-9, 480e-12, 1e-12, high)}


def test_chord_through_both_ends():
    reach = delay.chord(ends(2.4e-9, 4.0e-9))
    assert reach(0) == pytest.approx(2.4e-9 + delay.GUARD)
    assert reach(CODES - 1) == pytest.approx(4.0e-9 + delay.GUARD)
    assert reach(63) == pytest.approx(2.4e-9 + 1.6e-9 * 63 / 127 + delay.GUARD, abs=1e-15)


def test_split_covers_every_code_once_in_order():
    codes = list(range(1, CODES))
    reach = delay.chord(ends(2.4e-9, 4.0e-9))
    blocks = delay.split(codes, reach, 2)
    assert len(blocks) == 2
    assert blocks[0] + blocks[1] == codes
    # the slower codes go to the shorter block
    assert len(blocks[0]) > len(blocks[1])
    held = [sum(CLOCK + reach(code) for code in block) for block in blocks]
    assert held[0] == pytest.approx(held[1], rel=0.05)


def test_late_codes_measured_again_with_full_reach(monkeypatch):
    calls = []

    def runs(run, codes, reach=REACH, name="edges", load="pair", options=""):
        calls.append((list(codes), reach, name, load, options))
        found = {code: EdgeDelay(2e-9 + code * 1e-11, 2e-9, 480e-12, 1e-12, 3e-9) for code in codes}
        if name == "codes1":
            raise LateCodes({code: found[code] for code in codes if code != 90}, [90])
        return found

    monkeypatch.setattr(delay, "edge_delays", runs)
    reach = delay.chord(ends(2.4e-9, 4.0e-9))
    found = delay.sweep({}, [[1, 2, 3], [89, 90, 91]], reach)
    assert sorted(found) == [1, 2, 3, 89, 90, 91]
    assert found[90].cko == pytest.approx(2.9e-9)
    assert calls[-1] == ([90], REACH, "late", "clock", delay.OPTIONS)
    assert {call[3:] for call in calls} == {("clock", delay.OPTIONS)}


def test_failed_run_is_not_retried(monkeypatch):
    def runs(run, codes, reach=REACH, name="edges", load="pair", options=""):
        raise BenchError("ngspice failed")

    monkeypatch.setattr(delay, "edge_delays", runs)
    with pytest.raises(BenchError):
        delay.sweep({}, [[1, 2], [3, 4]], lambda code: 3e-9)


# ------------------------------------------------------------------------------
# Operating-point sweep
# ------------------------------------------------------------------------------

def operating(monkeypatch, tmp_path, log, fails):
    def spice(run, name, body):
        (tmp_path / f"{name}.log").write_text(log)
        if fails:
            raise BenchError(f"ngspice failed on {name}.sp")
        return log

    monkeypatch.setattr(delay, "spice", spice)
    return delay.operating_points({"vdd": 1.2, "folder": tmp_path, "netlist": tmp_path / "none.spice"})


def test_sweep_without_help_counts_every_code(monkeypatch, tmp_path):
    assert operating(monkeypatch, tmp_path, "op_codes = 128\n", False) == 128


def test_sweep_after_gmin_stepping_alone_counts(monkeypatch, tmp_path):
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nop_codes = 128\n"
    assert operating(monkeypatch, tmp_path, log, False) == 128


def test_sweep_after_source_stepping_counts_no_code(monkeypatch, tmp_path):
    log = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
           "Note: Source stepping completed\nop_codes = 128\n")
    assert operating(monkeypatch, tmp_path, log, False) == 0


def test_sweep_without_any_point_counts_no_code(monkeypatch, tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n"
    assert operating(monkeypatch, tmp_path, log, True) == 0


def test_other_ngspice_failure_stops_the_bench(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        operating(monkeypatch, tmp_path, "Error: unknown subckt dly_sc\n", True)
