# ------------------------------------------------------------------------------
# test_model.py    known answers of the peak-distortion model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lustrel import model, prbs

UI   = model.UI
GRID = 5e-12
LEAD = 0.5e-9
RAMP = 50e-12
MAIN = 0.200
POST = 0.030


def ramp_pulse(main=MAIN, post=POST, length=3e-9):
    """A one-UI pulse with 50 ps ramps centred on the UI edges and one post-cursor.

    Its 1010 pattern crosses exactly at the launch, so the eye of bit 0 is
    main - |post| from 25 ps to 475 ps after the crossing."""
    time = np.arange(0.0, length, GRID) - LEAD
    points = ([-RAMP / 2, RAMP / 2, UI - RAMP / 2, UI + RAMP / 2, 2 * UI - RAMP / 2, 2 * UI + RAMP / 2],
              [0.0, main, main, post, post, 0.0])
    return np.interp(time, *points, left=0.0, right=0.0)


def single_cursor(value, cursor, length=3e-9):
    """Crosstalk that is value through one UI after the launch, with 10 ps ramps, zero elsewhere."""
    time = np.arange(0.0, length, GRID) - LEAD
    start = cursor * UI
    return np.interp(time, [start, start + 10e-12, start + UI - 10e-12, start + UI],
                     [0.0, value, value, 0.0], left=0.0, right=0.0)


def weights(base, unit):
    return {code: base + (code * unit if code else 0.0) for code in [0] + [1 << bit for bit in range(7)]}


def inputs(**changes):
    quiet = np.zeros_like(ramp_pulse())
    pulses = {parity: {"victim": ramp_pulse(), "left": quiet.copy(), "right": quiet.copy()}
              for parity in ("odd", "even")}
    fields = dict(grid=GRID, lead=LEAD, pulses=pulses, current=np.zeros(200), eye_per_rail=0.0,
                  clock_per_rail=0.0, skew=(100e-12, 100e-12), weights=(weights(1.5e-9, 10e-12),
                                                                         weights(1.5e-9, 10e-12)),
                  thresholds=(0.0, 0.0), offset=0.0, trim_step=2e-3, resolution=0.0, noise=0.0, jitter=0.0)
    fields.update(changes)
    return model.Inputs(**fields)


def eye_of(record, parity="odd", sides=("left", "right")):
    return model.lane_eye(record, parity, list(sides))


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_pulse_eye_is_main_less_post_cursor():
    result = eye_of(inputs())
    assert result.height == pytest.approx(MAIN - POST, abs=1e-6)
    assert 25e-12 <= result.phase <= 475e-12


def test_crossing_opens_the_launched_bit():
    record = inputs()
    assert model.crossing(record, record.pulses["odd"]["victim"]) == pytest.approx(0.0, abs=2e-12)


def test_width_from_both_edges():
    # Left edge where (2 main - post) u / 50 ps reaches main, right edge at one UI.
    left = RAMP * MAIN / (2 * MAIN - POST) - RAMP / 2
    assert eye_of(inputs()).width == pytest.approx(UI - left, abs=2e-12)


def test_post_cursor_sign_does_not_matter():
    record = inputs()
    flipped = {"victim": ramp_pulse(post=-POST), "left": record.pulses["odd"]["left"],
               "right": record.pulses["odd"]["right"]}
    result = eye_of(record._replace(pulses={**record.pulses, "odd": flipped}))
    assert result.height == pytest.approx(MAIN - POST, abs=1e-6)


def test_crosstalk_counts_every_cursor_by_magnitude():
    crosstalk = single_cursor(0.005, 0) + single_cursor(-0.003, 1)
    record = inputs()
    pulses = {"victim": ramp_pulse(), "left": crosstalk, "right": np.zeros_like(crosstalk)}
    record = record._replace(pulses={**record.pulses, "odd": pulses})
    assert eye_of(record).height == pytest.approx(MAIN - POST - 0.008, abs=1e-6)
    assert eye_of(record, sides=("right",)).height == pytest.approx(MAIN - POST, abs=1e-6)


def test_peak_distortion_formula():
    assert model.peak_distortion(0.2, np.array([0.01, -0.02]), [np.array([0.003, -0.001])]) \
        == pytest.approx(0.166)


# ------------------------------------------------------------------------------
# Offset, resolution, noise and jitter
# ------------------------------------------------------------------------------

def test_offset_closes_both_edges():
    clean = eye_of(inputs()).height
    assert eye_of(inputs(offset=0.012)).height == pytest.approx(clean - 0.024, abs=1e-6)


def test_resolution_closes_both_edges():
    clean = eye_of(inputs()).height
    assert eye_of(inputs(resolution=0.003)).height == pytest.approx(clean - 0.006, abs=1e-6)


def test_noise_at_1e15():
    clean = eye_of(inputs()).height
    assert eye_of(inputs(noise=0.001)).height == pytest.approx(clean - 2 * 7.94e-3, abs=1e-6)


def test_jitter_narrows_the_eye_by_both_tails():
    clean = eye_of(inputs()).width
    assert eye_of(inputs(jitter=2e-12)).width == pytest.approx(clean - 2 * 7.94 * 2e-12, abs=2.5e-12)


def test_shrink_takes_the_worse_side_in_either_order():
    phases = np.arange(5) * 1.0
    early = np.array([5.0, 1.0, 4.0, 4.0, 4.0])
    late = early[::-1].copy()
    assert model.shrink(phases, early, 1.0)[2] == 1.0
    assert model.shrink(phases, late, 1.0)[2] == 1.0
    assert model.shrink(phases, early, 1.0)[3] == 4.0
    assert model.shrink(phases, late, 1.0)[1] == 4.0


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_rail_settles_at_both_bump_resistances():
    current = np.full(int(40e-9 / GRID), 1e-3)
    rail = model.rail_pulse(current, GRID)
    settled = rail[int(35e-9 / GRID):int(40e-9 / GRID)]
    assert np.mean(settled) == pytest.approx(2 * model.BUMP_R * 1e-3, rel=0.02)


def test_supply_terms_scale_with_sixteen_lanes():
    current = np.zeros(400)
    current[100] = 1e-3
    record = inputs(current=current, eye_per_rail=0.2, clock_per_rail=1e-9)
    loss, shift, noise = model.supply_terms(record)
    one_lane = model.rail_noise(record._replace(current=current)) / model.LANES
    assert noise == pytest.approx(16 * one_lane)
    assert loss == pytest.approx(0.2 * noise / 2)
    assert shift == pytest.approx(1e-9 * noise)


def test_supply_reduces_the_eye():
    current = np.zeros(400)
    current[100:110] = 1e-3
    clean = eye_of(inputs()).height
    record = inputs(current=current, eye_per_rail=-0.2)
    loss, _, _ = model.supply_terms(record)
    assert loss > 0
    assert eye_of(record).height == pytest.approx(clean - loss, abs=1e-6)


# ------------------------------------------------------------------------------
# Worst lane, slicer and code
# ------------------------------------------------------------------------------

def with_victims(odd, even):
    record = inputs()
    crosstalk = single_cursor(0.002, 0)
    pulses = {"odd": {"victim": ramp_pulse(main=odd), "left": crosstalk, "right": crosstalk},
              "even": {"victim": ramp_pulse(main=even), "left": crosstalk, "right": crosstalk}}
    return record._replace(pulses=pulses)


def test_worst_lane_even():
    worst = model.worst_lane(model.lanes(with_victims(0.20, 0.18)))
    assert worst["lane"] == 2
    assert worst["eye"].height == pytest.approx(0.18 - POST - 0.004, abs=1e-6)


def test_worst_lane_odd():
    worst = model.worst_lane(model.lanes(with_victims(0.18, 0.20)))
    assert worst["lane"] == 1


def test_end_lanes_have_one_aggressor():
    results = model.lanes(with_victims(0.20, 0.20))
    assert results[0]["eye"].height - results[2]["eye"].height == pytest.approx(0.002, abs=1e-6)
    assert results[15]["aggressors"] == 1 and results[7]["aggressors"] == 2


def test_worst_keeps_the_first_on_a_tie():
    assert model.worst([3, 1, 1, 2], lambda value: value) == 1
    assert model.worst([(1, "a"), (1, "b")], lambda item: item[0]) == (1, "a")


def test_code_phases_use_each_slicer_own_edge():
    record = inputs(skew=(100e-12, 120e-12), weights=(weights(1.5e-9, 10e-12), weights(1.6e-9, 11e-12)))
    table = model.code_phases(record)
    assert table[0][3] == pytest.approx(130e-12)
    assert table[1][3] == pytest.approx(153e-12)
    assert table[0][64] == pytest.approx((100e-12 + 640e-12) % UI)


def test_trained_code_centres_both_slicers():
    record = inputs(skew=(100e-12, 100e-12))
    code = model.trained_code(record)
    result = model.worst_lane(model.lanes(record))["eye"]
    centre = (result.start + result.width / 2) % UI
    assert abs(model.code_phases(record)[0][code] - centre) <= 5e-12


def test_worst_slicer_in_either_order():
    near = inputs(skew=(100e-12, 490e-12))
    far = inputs(skew=(490e-12, 100e-12))
    first = model.slicer_margins(near, 0)
    second = model.slicer_margins(far, 0)
    assert first[1] < first[0] and second[0] < second[1]
    assert first[1] == pytest.approx(second[0])


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_model_error_below_transistors():
    magnitude, signed = model.model_error(0.150, 0.161)
    assert magnitude == pytest.approx(6.832, abs=1e-3)
    assert signed == pytest.approx(-6.832, abs=1e-3)


def test_model_error_above_transistors():
    magnitude, signed = model.model_error(0.170, 0.161)
    assert magnitude == pytest.approx(5.590, abs=1e-3)
    assert signed == pytest.approx(5.590, abs=1e-3)


def test_model_error_closed_transistor_eye_fails():
    with pytest.raises(model.ModelError):
        model.model_error(0.1, 0.0)


def test_sequence_eye_matches_peak_distortion():
    bits = prbs.prbs7(127, 0x7F)
    record = inputs()
    height = model.sequence_eye(record, "odd", 250e-12, bits, {})
    assert height == pytest.approx(MAIN - POST, abs=1e-4)


def test_sequence_eye_with_aggressors():
    bits = prbs.prbs7(127, 0x7F)
    crosstalk = single_cursor(0.004, 0)
    record = inputs()
    record = record._replace(pulses={**record.pulses, "odd": {"victim": ramp_pulse(), "left": crosstalk,
                                                             "right": crosstalk}})
    quiet = model.sequence_eye(record, "odd", 250e-12, bits, {})
    noisy = model.sequence_eye(record, "odd", 250e-12, bits, {"left": np.roll(bits, 37)})
    assert 0 < quiet - noisy <= 0.004 + 1e-6


# ------------------------------------------------------------------------------
# Slicer ladders
# ------------------------------------------------------------------------------

def test_bracket():
    assert model.bracket([-2, -1, 0, 1, 2], [0, 0, 0, 1, 1]) == (0, 1)


def test_bracket_outside_names_the_ladder():
    with pytest.raises(model.ModelError, match="ladder of -72 to 72 mV"):
        model.bracket(range(-72, 73, 18), [0] * 9)


def test_slicer_summary_worse_slicer():
    good = {"after_zero": (0, 1), "after_one": (-1, 0), "trimmed": (40, 48)}
    bad = {"after_zero": (3, 4), "after_one": (-4, -3), "trimmed": (56, 64)}
    for order in ([good, bad], [bad, good]):
        summary = model.slicer_summary(order, 15)
        assert summary["resolution"] == pytest.approx(4e-3)
        assert summary["trim_step"] == pytest.approx(60e-3 / 15)
        assert summary["offset"] == pytest.approx(2e-3)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels, decisions", [
    ([-1, 0, 1], [0, 1, 0]),
    ([-1, 0, 1], [1, 1, 1]),
    ([-1, 0, 1], [0, 0]),
    ([1, 0, -1], [0, 0, 1]),
    (["x", 0, 1], [0, 0, 1]),
    ([-1, 0, 1], [0, 2, 1]),
])
def test_garbled_ladder_fails(levels, decisions):
    with pytest.raises(model.ModelError):
        model.bracket(levels, decisions)


def test_missing_pulse_fails():
    record = inputs()
    with pytest.raises(model.ModelError):
        model.lanes(record._replace(pulses={"odd": record.pulses["odd"]}))


def test_garbled_pulse_fails():
    record = inputs()
    broken = dict(record.pulses["even"], left=np.array([0.0, np.nan, 0.0, 0.0, 0.0]))
    with pytest.raises(model.ModelError):
        model.lanes(record._replace(pulses={**record.pulses, "even": broken}))


@pytest.mark.parametrize("name, value", [("noise", float("nan")), ("offset", -1e-3), ("grid", 0.0),
                                         ("jitter", "fast")])
def test_bad_number_fails(name, value):
    with pytest.raises(model.ModelError):
        model.lanes(inputs(**{name: value}))


def test_missing_weight_fails():
    record = inputs(weights=({0: 1e-9}, weights(1.5e-9, 1e-11)))
    with pytest.raises(Exception, match="bit weights"):
        model.code_phases(record)


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def test_lane_table_round_trip(tmp_path):
    from lustrel import lanetable
    record = inputs(skew=(100e-12, 610e-12), thresholds=(0.004, -0.003))
    path = tmp_path / "lanes.txt"
    model.lane_table(record, path, "Made by the model known-answer test.")
    table = lanetable.read_table(path)
    assert len(table["lanes"]) == 16
    lane = table["lanes"][5]
    assert lane["phase0_ps"][0] == pytest.approx(100.0, abs=0.01)
    assert lane["phase1_ps"][0] == pytest.approx(610.0, abs=0.01)
    assert lane["phase0_ps"][127] - lane["phase0_ps"][0] == pytest.approx(1270.0, abs=0.01)
    assert lane["threshold0_mv"][16] == pytest.approx(4.0, abs=1e-3)
    assert lane["threshold1_mv"][16] == pytest.approx(-3.0, abs=1e-3)
    assert lane["eye_start_ps"] == pytest.approx(eye_of(record).start * 1e12, abs=0.01)
