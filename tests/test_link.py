# ------------------------------------------------------------------------------
# test_link.py    known answers for the driver-to-slicer bench
# ------------------------------------------------------------------------------

import importlib.util
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from lustrel import prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("link_bench", ROOT / "benches" / "link.py")
link = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(link)

UI        = link.UI
START     = link.POWERUP + 2 * link.CLOCK
LANE      = {"code": 39, "trim0": 16, "trim1": 17}
AMPLITUDE = 0.080                 # V, each side of zero
RAMP      = 0.2                   # UI, linear edge centred on each boundary


class ModelInputs(NamedTuple):
    instant: tuple                # s, each slicer's sampling instant after its clock edge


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
    return link.Result(0.1, 0.4e-9, (5e-9, 55e-9), np.zeros(link.BITS, dtype=np.uint8), wave)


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
        assert (offset, amplitude, frequency) == (0.0, pytest.approx(0.025), pytest.approx(link.TONES["125m"]))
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
    body, _, start = link.link_deck({"vdd": 1.2}, link.CASES["ripple_1g"], "ripple_1g", LANE)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines[".tran"].split()[-1] == "uic"
    assert ".nodeset" not in body
    for name in ("Vsup", "Vterm_a0", "Vterm_a2", "Vterm_c", "Vterm_v"):
        assert pwl_start(lines[name])[:3] == [0.0, 0.0, pytest.approx(1e-9)], name
    for name in ("Vck1g", "Vck1gb"):
        assert float(lines[name].split("PULSE(")[1].split()[2]) == pytest.approx(link.POWERUP)
    assert start == pytest.approx(link.POWERUP + 2 * link.CLOCK)


@pytest.mark.parametrize("tone, nominal", [("125m", 125e6), ("1g", 1e9)])
def test_each_tone_slides_one_clock_period_over_the_compared_bits(tone, nominal):
    # phase gained on the nominal tone, in its own periods, then in time
    cycles = (link.TONES[tone] - nominal) * link.BITS * UI
    assert cycles / nominal == pytest.approx(link.CLOCK, rel=1e-9)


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


def test_slicer_outputs_feed_the_first_flip_flops_out_of_reset():
    found = instances(link.receiver(LANE))
    slicer = found["Xslc"]
    assert slicer[-1] == "rx_slicer"
    cks, cksb, d0, d1 = slicer[4], slicer[5], slicer[-5], slicer[-4]
    flops = [fields for fields in found.values() if fields[-1] == "des_dff"]
    assert sorted(tuple(fields[1:3]) for fields in flops) == sorted([(d0, cks), (d1, cksb)])
    for fields in flops:
        assert found[f"Xtie_{fields[3]}"][-1] == "sg13g2_tiehi"
    assert not any(fields[-1] in ("des8", "lane_rx") for fields in found.values())


def tie_levels(found, pins):
    return [1 if found[f"Xtie_{pin}"][-1] == "sg13g2_tiehi" else 0 for pin in pins]


def test_trained_codes_reach_the_delay_line_and_trims_lsb_first():
    lane = {"code": 0b1000110, "trim0": 0b10011, "trim1": 0b00110}
    found = instances(link.receiver(lane))
    assert tie_levels(found, found["Xdly"][3:10]) == [0, 1, 1, 0, 0, 0, 1]
    trims = found["Xslc"][6:16]
    assert tie_levels(found, trims[:5]) == [1, 1, 0, 0, 1]
    assert tie_levels(found, trims[5:]) == [0, 1, 1, 0, 0]
    assert tie_levels(found, [found["Xslc"][16]]) == [0]
    with pytest.raises(link.BenchError):
        link.receiver({**lane, "code": 128})


def test_probed_clocks_and_decisions_are_the_slicer_and_flip_flop_pins():
    body, _, _ = link.link_deck({"vdd": 1.2}, link.CASES["switching"], "switching", LANE)
    found = instances(body)
    slicer = found["Xslc"]
    assert f"let cks = v({slicer[4]}) - middle" in body
    assert f"let cksb = v({slicer[5]}) - middle" in body
    assert f"let q0 = v({found['Xin_a'][4]}) - middle" in body
    assert f"let q1 = v({found['Xin_b1'][4]}) - middle" in body


# ------------------------------------------------------------------------------
# Failed case
# ------------------------------------------------------------------------------

def test_failed_case_drops_the_queued_ones(monkeypatch, tmp_path):
    path = netlist(tmp_path, link.LEAF_CELLS)
    started = []

    def run_case(run, name, lane):
        started.append(name)
        if name == "quiet":
            raise link.BenchError("operating point failed")
        time.sleep(0.2)
        return None

    monkeypatch.setattr(link, "WORKERS", 1)
    monkeypatch.setattr(link, "environment", lambda: {"corner": "typical", "vdd": 1.2, "netlist": path})
    monkeypatch.setattr(link.blocks, "measure", lambda run: (ModelInputs((INSTANT, INSTANT)), {}))
    monkeypatch.setattr(link.lanebench, "train", lambda run, inputs: (LANE, 16, inputs, [LANE["code"]]))
    monkeypatch.setattr(link, "run_case", run_case)
    with pytest.raises(link.BenchError, match="operating point"):
        link.main()
    assert started[0] == "quiet"
    assert len(started) <= 2


# ------------------------------------------------------------------------------
# Eye and decisions at the sampling instants
# ------------------------------------------------------------------------------

LATENCY = 1.3 * UI
INSTANT = 150e-12
HIGH    = 0.6                     # V, flip-flop output about mid-rail
CLOCK_TO_Q = 80e-12


def boundaries(count):
    return START + LATENCY + UI * np.arange(count)


def slicer_edges(count, phase, wander=None, in_phase=False):
    """Rising edges of CKS and CKSB that put each slicer's instant phase after the bits it takes.

    in_phase puts CKSB on CKS, so both slicers take the even bits."""
    bounds = boundaries(count)
    edges = [bounds[0 if in_phase else slicer::2] + phase - INSTANT for slicer in range(2)]
    if wander is not None:
        edges = [times + wander(times) for times in edges]
    return edges


def captured(time, edges, decided):
    """Flip-flop output that takes each decision on the next edge after its own."""
    points = [(0.0, -HIGH)]
    for index in range(len(edges) - 1):
        level = HIGH if decided[index] else -HIGH
        points += [(edges[index + 1] + CLOCK_TO_Q, points[-1][1]), (edges[index + 1] + CLOCK_TO_Q + 10e-12, level)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def case(phase=0.3 * UI, levels=None, flips=(), wander=None, in_phase=False):
    """Result of a synthetic case: clean NRZ, both slicer clocks and their captured decisions.

    flips lists (slicer, edge) decisions that the flip-flop takes wrong."""
    sent = sent_bits()
    wave = data_wave(sent, LATENCY, levels)
    edges = slicer_edges(len(sent), phase, wander, in_phase)
    for slicer, (clock, output) in enumerate(link.SLICERS):
        wave[clock] = clock_wave(wave["time"], edges[slicer])
        decided = np.interp(edges[slicer] + INSTANT, wave["time"], wave["data"]) > 0
        for which, index in flips:
            if which == slicer:
                decided[index] = not decided[index]
        wave[output] = captured(wave["time"], edges[slicer], decided)
    wave["rail_tx"] = wave["rail_rx"] = np.full_like(wave["time"], 1.2)
    return link.received_eye(wave, sent, START)


def test_sampled_eye_of_clean_nrz_and_its_margins():
    taken = link.sampled_eye(case(), (INSTANT, INSTANT))
    assert taken.heights == (pytest.approx(2 * AMPLITUDE, abs=1e-4),) * 2
    # Instants 0.3 UI after each crossing may move 0.3 UI earlier and 0.7 UI later.
    assert taken.early == (pytest.approx(0.3 * UI, abs=3e-12),) * 2
    assert taken.late == (pytest.approx(0.7 * UI, abs=3e-12),) * 2
    assert taken.width / UI == pytest.approx(1.0, abs=0.01)
    assert [phase / UI for phase in taken.phases] == [pytest.approx(0.3, abs=1e-3)] * 2
    assert taken.errors == (0, 0)
    assert sum(taken.decided) in (link.BITS - 1, link.BITS, link.BITS + 1)
    assert all(abs(count - link.BITS / 2) <= 1 for count in taken.decided)


def test_instant_is_added_to_the_clock_edge():
    # Read as if the slicers sampled 1 ps after their edges, every instant
    # sits 0.3 UI - 150 ps + 1 ps = 1 ps after a crossing, where clean NRZ has
    # no eye. Exactly on the crossing neither slicer's bit is defined.
    taken = link.sampled_eye(case(), (1e-12, 1e-12))
    assert taken.height < 0.01
    later = link.sampled_eye(case(), (INSTANT + 0.2 * UI, INSTANT))
    assert later.early[0] == pytest.approx(0.5 * UI, abs=3e-12)
    assert later.early[1] == pytest.approx(0.3 * UI, abs=3e-12)


@pytest.mark.parametrize("slicer", [0, 1])
def test_weak_bit_closes_only_the_slicer_that_takes_it(slicer):
    sent = sent_bits()
    result = case()
    first_index = int(round((result.window[0] - START - LATENCY) / UI))
    levels = np.where(sent == 1, AMPLITUDE, -AMPLITUDE)
    weak = next(index for index in range(first_index + 10, first_index + 100)
                if index % 2 == slicer and sent[index] == 1)
    levels[weak] = 0.030
    taken = link.sampled_eye(case(levels=levels), (INSTANT, INSTANT))
    assert taken.heights[slicer] == pytest.approx(0.030 + AMPLITUDE, abs=1e-4)
    assert taken.heights[1 - slicer] == pytest.approx(2 * AMPLITUDE, abs=1e-4)
    assert taken.height == pytest.approx(0.030 + AMPLITUDE, abs=1e-4)


@pytest.mark.parametrize("slicer", [0, 1])
def test_wrong_capture_counts_on_its_own_slicer(slicer):
    edge = 40
    taken = link.sampled_eye(case(flips=[(slicer, edge), (slicer, edge + 5)]), (INSTANT, INSTANT))
    assert taken.errors[slicer] == 2
    assert taken.errors[1 - slicer] == 0


def test_inverted_captures_count_every_decision_wrong():
    result = case()
    result.wave["q0"] = -result.wave["q0"]
    taken = link.sampled_eye(result, (INSTANT, INSTANT))
    assert taken.errors[0] == taken.decided[0]
    assert taken.errors[1] == 0


def test_instants_that_wander_into_the_next_bit_are_judged_on_their_own():
    # A slow sine moves the edges 0.7 UI either way, so at its crests the
    # instants cross into the neighbouring bits, and those decisions are wrong.
    def wander(times):
        return 0.7 * UI * np.sin(2 * np.pi * times / 40e-9)

    taken = link.sampled_eye(case(phase=0.5 * UI, wander=wander), (INSTANT, INSTANT))
    assert max(taken.heights) < 0
    assert taken.width == 0.0
    assert min(taken.errors) > 5
    assert [phase / UI for phase in taken.phases] == [pytest.approx(0.5, abs=0.1)] * 2
    assert all(abs(count - link.BITS / 2) <= 1 for count in taken.decided)


def test_half_rate_slicers_take_every_compared_bit_once():
    result = case()
    taken = [link.slicer_instants(result, clock, INSTANT) for clock, _ in link.SLICERS]
    assert sorted(np.concatenate([slicer.index for slicer in taken]).tolist()) == list(range(link.BITS))
    assert {int(index) % 2 for index in taken[0].index} != {int(index) % 2 for index in taken[1].index}
    link.check_coverage([slicer.index for slicer in taken])
    assert sum(link.sampled_eye(result, (INSTANT, INSTANT)).decided) == link.BITS


def test_slicer_clocks_in_phase_fail():
    # Both slicers take the even bits, with full eyes and no wrong decision.
    with pytest.raises(link.BenchError, match="both slicers take the even bits, so 63 of the 127"):
        link.sampled_eye(case(in_phase=True), (INSTANT, INSTANT))


def test_bits_decided_by_neither_slicer_fail():
    even = np.arange(0, link.BITS, 2)
    odd = np.arange(1, link.BITS, 2)
    link.check_coverage([even, odd])
    with pytest.raises(link.BenchError, match="2 of the 127 compared bits"):
        link.check_coverage([even, odd[:-2]])
    with pytest.raises(link.BenchError, match="both even and odd"):
        link.check_coverage([np.arange(link.BITS), odd])


def test_lost_clock_edge_fails():
    result = case()
    time, cks = result.wave["time"], result.wave["cks"]
    hole = (time > result.window[0] + 20e-9) & (time < result.window[0] + 21.6e-9)
    cks[hole] = -0.6
    with pytest.raises(link.BenchError, match="lost or gained"):
        link.sampled_eye(result, (INSTANT, INSTANT))


def test_run_that_ends_before_the_last_capture_fails():
    result = case()
    keep = result.wave["time"] < result.window[1] + 1.2 * link.CLOCK
    short = result._replace(wave={name: value[keep] for name, value in result.wave.items()})
    with pytest.raises(link.BenchError, match="capture"):
        link.sampled_eye(short, (INSTANT, INSTANT))


def test_open_span_interpolates_both_edges():
    shifts = np.arange(-5, 6) * 1e-12
    heights = np.array([-3, -2, -1, 1, 2, 3, 3, 2, 1, -1, -2], dtype=float)
    early, late = link.open_span(shifts, heights)
    assert early == pytest.approx(2.5e-12)
    assert late == pytest.approx(3.5e-12)
    assert link.open_span(shifts, heights[::-1]) == (pytest.approx(3.5e-12), pytest.approx(2.5e-12))


def test_open_span_of_a_closed_centre_is_zero():
    shifts = np.arange(-5, 6) * 1e-12
    heights = np.array([1, 2, 3, 2, 1, -1, 1, 2, 3, 2, 1], dtype=float)
    assert link.open_span(shifts, heights) == (0.0, 0.0)
    with pytest.raises(ValueError):
        link.open_span(shifts + 0.5e-12, heights)


@pytest.mark.parametrize("worse", [0, 1])
def test_loss_takes_the_worse_slicer(worse):
    reference = link.Sampled((0.2, 0.1), (0, 0), (0, 0), (0, 0), (0, 0), (60, 60))
    heights = [0.19, 0.09]
    heights[worse] -= 0.02
    degraded = reference._replace(heights=tuple(heights))
    losses = [100 * (1 - heights[0] / 0.2), 100 * (1 - heights[1] / 0.1)]
    assert link.worst_loss(reference, degraded) == pytest.approx(max(losses))


def test_closed_reference_fails():
    reference = link.Sampled((0.2, -0.01), (0, 0), (0, 0), (0, 0), (0, 0), (60, 60))
    with pytest.raises(ValueError):
        link.worst_loss(reference, reference)


# ------------------------------------------------------------------------------
# Whole bench on synthetic cases
# ------------------------------------------------------------------------------


def bench(monkeypatch, tmp_path, corner, argv, names, in_phase=False):
    path = netlist(tmp_path, link.LEAF_CELLS)
    ran = []

    def run_case(run, name, lane):
        assert lane == LANE
        ran.append(name)
        run.setdefault("cpu", {})[f"link_{name}"] = 1.0
        return case(in_phase=in_phase)

    monkeypatch.setattr(link, "environment", lambda: {"corner": corner, "vdd": 1.2, "netlist": path})
    monkeypatch.setattr(link.blocks, "measure", lambda run: (ModelInputs((INSTANT, INSTANT)), {}))
    monkeypatch.setattr(link.lanebench, "train", lambda run, inputs: (LANE, 16, inputs, [LANE["code"]]))
    monkeypatch.setattr(link, "run_case", run_case)
    link.main(argv)
    assert sorted(ran) == sorted(names)


def printed(capsys):
    lines = capsys.readouterr().out.split("\n")
    return {line.split("=")[0].strip(): float(line.split("=")[1].split()[0]) for line in lines if "=" in line}


def test_typical_prints_every_row_figure_from_the_sampled_eye(monkeypatch, capsys, tmp_path):
    bench(monkeypatch, tmp_path, "typical", [], link.CASES)
    found = printed(capsys)
    for name in ("eye_height_mv", "eye_width_ui", "xtalk_loss_pct", "ripple_loss_125m_pct",
                 "ripple_loss_1g_pct", "twist_gain_pct", "eye_height_free_mv", "eye_width_free_ui",
                 "xtalk_loss_free_pct", "twist_gain_free_pct", "delay_code", "cpu_s"):
        assert name in found, name
    for name in link.CASES:
        assert found[f"errors_{name}"] == 0
        assert found[f"bits_{name}"] >= link.BITS - 1
    assert found["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, abs=0.1)
    assert found["delay_code"] == LANE["code"]


def test_bench_with_slicer_clocks_in_phase_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(link.BenchError, match="decided by neither"):
        bench(monkeypatch, tmp_path, "slow", [], ["switching"], in_phase=True)
    assert "errors_switching" not in printed(capsys)


def test_ripple_run_takes_its_three_cases_at_any_corner(monkeypatch, capsys, tmp_path):
    bench(monkeypatch, tmp_path, "fast", ["ripple"], link.RIPPLE_CASES)
    found = printed(capsys)
    assert {"ripple_loss_125m_pct", "ripple_loss_1g_pct", "errors_ripple_125m"} <= set(found)
    assert "xtalk_loss_pct" not in found


def test_unknown_mode_fails(monkeypatch, tmp_path):
    with pytest.raises(link.BenchError, match="usage"):
        link.main(["crossed"])


# ------------------------------------------------------------------------------
# Serialiser stage
# ------------------------------------------------------------------------------

def test_final_stage_is_the_two_to_one_stage_of_ser8():
    lines = link.final_stage().splitlines()
    assert lines[0].split()[1:] == ["ser8_final", "s2_0246", "s2_1357", "CK1G", "CK1GB", "Y", "YB", "VDD", "VSS"]
    cells = {line.split()[0]: line.split()[-1] for line in lines[1:-1]}
    assert [cells[name] for name in ("xs3_a", "xs3_m", "xs3_b")] == ["ser_latch"] * 3
    assert [cells[name] for name in ("xs3_mux", "xs3_muxb")] == ["ser_mux"] * 2
    assert not any(name.startswith(("xcap", "xs1", "xs2")) for name in cells)


def test_final_stage_fed_from_elsewhere_fails(tmp_path):
    text = (ROOT / "circuits" / "ser8.sp").read_text()
    garbled = tmp_path / "ser8.sp"
    garbled.write_text(text.replace("xs3_b            s3_m ", "xs3_b            cap0 "))
    with pytest.raises(link.BenchError, match="cap0"):
        link.final_stage(garbled)
    garbled.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xs3_muxb")))
    with pytest.raises(link.BenchError, match="2:1 stage"):
        link.final_stage(garbled)


def pwl_steps(line):
    """(time, level) after each change of a PWL bit source."""
    fields = [float(field) for field in line.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(fields[0::2], fields[1::2]))
    return [(later[0], later[1]) for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]


def test_each_half_carries_its_bits_half_a_ui_after_a_clock_edge():
    bits = link.streams(40)["v"]
    start = START
    lines = {line.split()[0]: line for line in link.driver("v", bits, start, 1.2, "p", "n").splitlines()}
    for name, first in (("Vv_e", 0), ("Vv_o", 1)):
        for when, level in pwl_steps(lines[name]):
            pair = round((when - link.EDGE - start + 1.5 * UI) / link.CLOCK)
            assert when - link.EDGE == pytest.approx(start - 1.5 * UI + pair * link.CLOCK)
            assert level == pytest.approx(1.2 * bits[2 * pair + first])
    assert lines["Xv_ser"].split()[1:3] == ["v_e", "v_o"]
