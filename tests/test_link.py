# ------------------------------------------------------------------------------
# test_link.py    known answers for the driver-to-slicer bench
# ------------------------------------------------------------------------------

import importlib.util
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lustrel import prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("link_bench", ROOT / "benches" / "link.py")
link = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(link)

UI        = link.UI
START     = link.POWERUP + 2 * link.CLOCK
AMPLITUDE = 0.080                 # V, each side of zero
RAMP      = 0.2                   # UI, linear edge centred on each boundary


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def sent_bits():
    return link.streams(link.LEAD + link.BITS + link.TAIL)["v"]


def data_wave(sent, latency, levels=None):
    """Differential NRZ of the bits sent, arriving latency after the bench start."""
    if levels is None:
        levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    time = np.arange(0.0, START + (len(sent) + 2) * UI, 2e-12)
    position = (time - START - latency) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(sent) - 1)
    fraction = position - np.floor(position)
    current = levels[index]
    previous = levels[np.clip(index - 1, 0, len(sent) - 1)]
    following = levels[np.clip(index + 1, 0, len(sent) - 1)]
    data = current.copy()
    rising = fraction < RAMP / 2
    data[rising] = (previous + (current - previous) * (0.5 + fraction / RAMP))[rising]
    falling = fraction > 1 - RAMP / 2
    data[falling] = (current + (following - current) * ((fraction - 1 + RAMP / 2) / RAMP))[falling]
    return {"time": time, "data": data}


def clock_wave(time, rising):
    """Single-ended clock about mid-rail with 20 ps edges, high for half a period."""
    points = []
    for edge in rising:
        points += [(edge - 10e-12, -0.6), (edge + 10e-12, 0.6),
                   (edge + link.CLOCK / 2 - 10e-12, 0.6), (edge + link.CLOCK / 2 + 10e-12, -0.6)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def clock_result(cks, cksb):
    time = np.arange(0.0, 60e-9, 2e-12)
    wave = {"time": time, "cks": clock_wave(time, cks), "cksb": clock_wave(time, cksb)}
    return link.Result(0.1, 0.4e-9, (5e-9, 55e-9), wave)


# ------------------------------------------------------------------------------
# Eye over the compared bits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("latency", [0.3 * UI, 3.3 * UI])
def test_eye_of_clean_nrz(latency):
    result = link.received_eye(data_wave(sent_bits(), latency), sent_bits(), START)
    assert result.height == pytest.approx(2 * AMPLITUDE, abs=1e-4)
    assert result.width / UI == pytest.approx(1.0, abs=0.02)
    assert result.window[1] - result.window[0] == pytest.approx(link.BITS * UI)


def test_weak_isolated_one_sets_height_and_width():
    sent = sent_bits()
    levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    weak = next(index for index in range(link.LEAD + 10, link.LEAD + 100)
                if list(sent[index - 1:index + 2]) == [0, 1, 0])
    levels[weak] = 0.030
    result = link.received_eye(data_wave(sent, 1.3 * UI, levels), sent, START)
    assert result.height == pytest.approx(0.030 + AMPLITUDE, abs=1e-4)
    # Near a boundary the weak one rises from -25 mV at 0.55 V/UI while the
    # highest zero falls from 0 V at 0.8 V/UI, so the eye opens 0.0185 UI in.
    assert result.width / UI == pytest.approx(1 - 2 * 0.025 / 1.35, abs=0.005)


def test_inverted_victim_fails():
    sent = sent_bits()
    wave = data_wave(sent, 1.3 * UI)
    wave["data"] = -wave["data"]
    with pytest.raises(link.BenchError):
        link.received_eye(wave, sent, START)


def test_flat_victim_fails():
    sent = sent_bits()
    wave = data_wave(sent, 1.3 * UI)
    wave["data"] = np.full_like(wave["data"], 0.05)
    with pytest.raises(link.BenchError):
        link.received_eye(wave, sent, START)


def test_short_run_fails():
    sent = sent_bits()
    wave = data_wave(sent, 1.3 * UI)
    keep = wave["time"] < START + (link.LEAD + link.BITS // 2) * UI
    with pytest.raises(link.BenchError):
        link.received_eye({name: value[keep] for name, value in wave.items()}, sent, START)


# ------------------------------------------------------------------------------
# Sampling clock shift
# ------------------------------------------------------------------------------

EDGES = 0.4e-9 + link.CLOCK * np.arange(58)


@pytest.mark.parametrize("cks_swing, cksb_swing", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_clock_shift_takes_the_worse_slicer(cks_swing, cksb_swing):
    wobble = np.sin(2 * np.pi * np.arange(58) / 8)
    reference = clock_result(EDGES, EDGES + link.CLOCK / 2)
    rippled = clock_result(EDGES + 40e-12 + cks_swing / 2 * wobble,
                           EDGES + link.CLOCK / 2 + cksb_swing / 2 * wobble)
    assert link.clock_shift(rippled, reference) == pytest.approx(30e-12, abs=1e-12)


def test_clock_shift_of_a_steady_delay_is_zero():
    reference = clock_result(EDGES, EDGES + link.CLOCK / 2)
    delayed = clock_result(EDGES + 70e-12, EDGES + link.CLOCK / 2 + 70e-12)
    assert link.clock_shift(delayed, reference) == pytest.approx(0.0, abs=1e-13)


def test_clock_without_edges_fails():
    reference = clock_result(EDGES, EDGES + link.CLOCK / 2)
    stopped = clock_result(EDGES[:3], EDGES[:3] + link.CLOCK / 2)
    with pytest.raises(link.BenchError):
        link.clock_shift(stopped, reference)


# ------------------------------------------------------------------------------
# Bench set-up
# ------------------------------------------------------------------------------

def test_ripple_sits_between_decap_node_and_rail():
    for die, lanes in (("tx", link.LANES_TX), ("rx", link.LANES_RX)):
        lines = {line.split()[0]: line.split() for line in link.supply(die, lanes, "125m").splitlines()}
        source = lines[f"Vripple_{die}"]
        assert source[1:3] == [f"vdd_{die}", f"{die}_vdd_c"]
        offset, amplitude, frequency, delay = (float(field) for field in " ".join(source[3:])[4:-1].split())
        assert (offset, amplitude, frequency) == (0.0, pytest.approx(0.025), pytest.approx(125e6))
        assert delay == pytest.approx(link.POWERUP)
        assert lines[f"Xdcap_{die}"][2] == f"{die}_vdd_c"
        assert lines[f"L{die}p"][2] == f"{die}_vdd_c"
        quiet = {line.split()[0]: line.split() for line in link.supply(die, lanes, None).splitlines()}
        assert quiet[f"Vripple_{die}"][3:] == ["0"]


def test_bump_network_scaled_to_the_lanes():
    lines = {line.split()[0]: line.split() for line in link.supply("tx", 3, None).splitlines()}
    assert float(lines["Rtxp"][3]) == pytest.approx(0.11 * 16 / 3, rel=1e-3)
    assert float(lines["Ltxp"][3]) == pytest.approx(0.21e-9 * 16 / 3, rel=1e-3)
    units = int(lines["Xdcap_tx"][-1].split("=")[1])
    assert units * link.DECAP_UNIT == pytest.approx(1.6e-9 * 3 / 16, rel=0.01)


def pwl_start(line):
    """First two (time, volts) points of a PWL source line."""
    fields = [float(field) for field in line.split("PWL(")[1].rstrip(")").split()]
    return fields[:4]


def test_deck_powers_up_before_its_stimuli():
    body, _, start = link.link_deck({"vdd": 1.2}, link.CASES["ripple_1g"], "ripple_1g")
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines[".tran"].split()[-1] == "uic"
    assert ".nodeset" not in body
    for name in ("Vsup", "Vterm_a0", "Vterm_a2", "Vterm_c", "Vterm_v"):
        assert pwl_start(lines[name])[:3] == [0.0, 0.0, pytest.approx(1e-9)], name
    for name in ("Vck1g", "Vck1gb"):
        assert float(lines[name].split("PULSE(")[1].split()[2]) == pytest.approx(link.POWERUP)
    assert start == pytest.approx(link.POWERUP + 2 * link.CLOCK)


def test_one_gigahertz_tone_slips_one_cycle_over_the_compared_bits():
    cycles = (link.TONES["1g"] - 1e9) * link.BITS * UI
    assert cycles == pytest.approx(1.0, abs=1e-9)


def test_aggressors_send_their_own_phases():
    found = link.streams(200)
    for name, shift in zip(("a0", "a2"), link.AGGRESSOR_PHASES):
        assert list(found[name][:50]) == list(prbs.prbs7(shift + 50, link.VICTIM_SEED)[shift:])
        assert np.count_nonzero(found[name] != found["v"]) > 50


def test_every_row_corner_runs_the_cases_it_needs():
    limits = tomllib.loads((ROOT / "signoff" / "lustrel.limits.toml").read_text())
    needs = {"eye_height_mv": {"switching"}, "eye_width_ui": {"switching"},
             "xtalk_loss_pct": {"quiet", "switching"},
             "ripple_loss_125m_pct": {"switching", "ripple_125m"},
             "ripple_loss_1g_pct": {"switching", "ripple_1g"},
             "twist_gain_pct": {"quiet", "switching", "flat_quiet", "flat_switching"}}
    rows = [row for row in limits["spec"] if row["figure"].startswith("link.")]
    assert rows
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        for corner in row["corners"]:
            assert needs[figure] <= set(link.CORNER_CASES[corner]), (row["name"], corner)


def netlist(folder, cells):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in cells))
    return path


def test_netlist_with_every_leaf_cell_passes(tmp_path):
    link.check_netlist(netlist(tmp_path, [cell.upper() for cell in link.LEAF_CELLS] + ["tx_div"]))


def test_netlist_missing_a_cell_fails(tmp_path):
    with pytest.raises(link.BenchError, match="dly_sc"):
        link.check_netlist(netlist(tmp_path, [cell for cell in link.LEAF_CELLS if cell != "dly_sc"]))
    with pytest.raises(OSError):
        link.check_netlist(tmp_path / "absent.spice")


def test_corner_without_rows_prints_no_eye(monkeypatch, capsys, tmp_path):
    path = netlist(tmp_path, link.LEAF_CELLS)
    monkeypatch.setattr(link, "environment", lambda: {"corner": "fast", "vdd": 1.26, "netlist": path})
    monkeypatch.setattr(link, "spice", lambda *arguments: pytest.fail("no deck may run at fast"))
    link.main()
    printed = capsys.readouterr().out.split("\n")
    names = [line.split("=")[0].strip() for line in printed if "=" in line]
    assert names == ["cases_run", "cpu_s"]


# ------------------------------------------------------------------------------
# Receiver loads
# ------------------------------------------------------------------------------

def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.strip() and line[0] in "XxVv"}


def test_slicer_outputs_load_the_first_flip_flops_in_reset():
    found = instances(link.receiver())
    slicer = found["Xslc"]
    assert slicer[-1] == "rx_slicer"
    cks, cksb, d0, d1 = slicer[4], slicer[5], slicer[-5], slicer[-4]
    flops = [fields for fields in found.values() if fields[-1] == "des_dff"]
    assert sorted(tuple(fields[1:3]) for fields in flops) == sorted([(d0, cks), (d1, cksb)])
    for fields in flops:
        assert found[f"Xtie_{fields[3]}"][-1] == "sg13g2_tielo"
    assert not any(fields[-1] in ("des8", "lane_rx") for fields in found.values())


def test_probed_clocks_are_the_slicer_clock_pins():
    body, _, _ = link.link_deck({"vdd": 1.2}, link.CASES["switching"], "switching")
    slicer = instances(body)["Xslc"]
    assert f"let cks = v({slicer[4]}) - middle" in body
    assert f"let cksb = v({slicer[5]}) - middle" in body


# ------------------------------------------------------------------------------
# Failed case
# ------------------------------------------------------------------------------

def test_failed_case_drops_the_queued_ones(monkeypatch, tmp_path):
    path = netlist(tmp_path, link.LEAF_CELLS)
    started = []

    def run_case(run, name):
        started.append(name)
        if name == "quiet":
            raise link.BenchError("operating point failed")
        time.sleep(0.2)
        return None

    monkeypatch.setattr(link, "WORKERS", 1)
    monkeypatch.setattr(link, "environment", lambda: {"corner": "typical", "vdd": 1.2, "netlist": path})
    monkeypatch.setattr(link, "run_case", run_case)
    with pytest.raises(link.BenchError, match="operating point"):
        link.main()
    assert started[0] == "quiet"
    assert len(started) <= 2
