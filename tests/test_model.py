# ------------------------------------------------------------------------------
# test_model.py    known answers of the peak-distortion model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lustrel import model, prbs
from lustrel.runs import BenchError

UI   = model.UI
GRID = 5e-12
LEAD = 0.5e-9
RAMP = 50e-12
MAIN = 0.200
POST = 0.030


def ramp_step(main=MAIN, post=POST, length=3e-9, delay=0.0):
    """A rising step with 50 ps ramps centred on the first two UI edges, to main and then to main + post.

    A one of these edges is a pulse of main and then post, whose 1010 pattern
    crosses exactly at the launch, so the eye of bit 0 is main - |post| from
    25 ps to 475 ps after the crossing. delay moves the whole step later."""
    time = np.arange(0.0, length, GRID) - LEAD - delay
    return np.interp(time, [-RAMP / 2, RAMP / 2, UI - RAMP / 2, UI + RAMP / 2],
                     [0.0, main, main, main + post])


def exponential(tau, delay=0.0, swing=MAIN, length=3e-9):
    """A first-order rising step of time constant tau from delay after the launch."""
    time = np.arange(0.0, length, GRID) - LEAD
    return swing * (1 - np.exp(-np.clip(time - delay, 0.0, None) / tau))


def mirrored(rise):
    return {"rise": rise, "fall": -rise}


def single_cursor(value, cursor, length=3e-9):
    """Crosstalk of a rising aggressor edge that is value through one UI from cursor UIs after it, 10 ps ramps."""
    time = np.arange(0.0, length, GRID) - LEAD
    start = cursor * UI
    return np.interp(time, [start, start + 10e-12, start + UI - 10e-12, start + UI],
                     [0.0, value, value, 0.0], left=0.0, right=0.0)


def quiet():
    return mirrored(np.zeros_like(ramp_step()))


def weights(base, unit):
    return {code: base + code * unit for code in [0] + [1 << bit for bit in range(7)] + [127]}


def inputs(**changes):
    steps = {parity: {"victim": mirrored(ramp_step()), "left": quiet(), "right": quiet()}
             for parity in ("odd", "even")}
    fields = dict(grid=GRID, lead=LEAD, steps=steps, currents=mirrored(np.zeros(200)), eye_per_rail=0.0,
                  clock_per_rail=0.0, skew=(100e-12, 100e-12), instant=(0.0, 0.0),
                  weights=(weights(1.5e-9, 10e-12), weights(1.5e-9, 10e-12)),
                  thresholds=(0.0, 0.0), offset=0.0, trim_step=2e-3, resolution=0.0, noise=0.0, jitter=0.0)
    fields.update(changes)
    return model.Inputs(**fields)


def eye_of(record, parity="odd", sides=("left", "right")):
    return model.lane_eye(record, parity, list(sides))


def with_steps(record, parity="odd", **edges):
    return record._replace(steps={**record.steps, parity: {**record.steps[parity], **edges}})


def linear_eye(rise, fall):
    """Width and height of the linear model on the one pulse that these edges make, as the model once took them.

    The pulse is the rising step and the falling step one UI later. Its 1010
    pattern opens bit 0 at its last rising crossing before the pulse peak,
    and every other cursor closes the eye by its magnitude."""
    time = np.arange(len(rise)) * GRID - LEAD
    pulse = rise + np.interp(time - UI, time, fall, left=0.0)
    count = int(np.ceil(len(pulse) * GRID / UI)) + 2
    cursors = np.arange(-count, count + 1)

    def sample(at):
        return np.interp(at, time, pulse, left=0.0, right=0.0)

    peak = time[np.argmax(pulse)]
    span = np.arange(peak - 2 * UI, peak, GRID / 4)
    pattern = sum((-1) ** abs(k) * sample(span - k * UI) for k in cursors)
    rising = span[1:][(pattern[1:] >= 0) & (pattern[:-1] < 0)]
    phases = np.arange(-UI / 2, 3 * UI / 2, model.PHASE_STEP)
    heights = []
    for phase in phases:
        values = sample(rising[-1] + phase + cursors * UI)
        heights.append(values[cursors == 0][0] - np.abs(values[cursors != 0]).sum())
    return model.open_span(phases, np.array(heights))[2], max(heights)


def linear_wave(record, rise, fall, bits):
    """The same bits as model.sequence_wave, each adding half the pulse of these edges with its sign."""
    time, _, start, compared, kept = model.sequence_wave(record, "odd", bits, {})
    axis = np.arange(len(rise)) * GRID - LEAD
    pulse = rise + np.interp(axis - UI, axis, fall, left=0.0)
    wave = sum((1 if bit else -1) * np.interp(time - index * UI, axis, pulse, left=0.0, right=0.0) / 2
               for index, bit in enumerate(bits))
    return time, wave, start, compared, kept


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_eye_is_main_less_post_cursor():
    result = eye_of(inputs())
    assert result.height == pytest.approx(MAIN - POST, abs=1e-6)
    assert 25e-12 <= result.phase <= 475e-12


def test_crossing_opens_the_launched_bit():
    record = inputs()
    assert model.crossing(record, record.steps["odd"]["victim"]) == pytest.approx(0.0, abs=2e-12)


def test_crossing_follows_the_rising_edge():
    late, prompt = ramp_step(post=0.0, delay=60e-12), ramp_step(post=0.0)
    record = inputs()
    assert model.crossing(record, {"rise": prompt, "fall": -late}) == pytest.approx(0.0, abs=2e-12)
    assert model.crossing(record, {"rise": late, "fall": -prompt}) == pytest.approx(60e-12, abs=2e-12)


def test_edge_skew_of_a_late_fall():
    late, prompt = ramp_step(post=0.0, delay=60e-12), ramp_step(post=0.0)
    record = inputs()
    assert model.edge_skew(record, {"rise": prompt, "fall": -late}) == pytest.approx(60e-12, abs=1e-12)
    assert model.edge_skew(record, {"rise": late, "fall": -prompt}) == pytest.approx(-60e-12, abs=1e-12)


def test_width_from_both_edges():
    # Left edge where (2 main - post) u / 50 ps reaches main, right edge at one UI.
    left = RAMP * MAIN / (2 * MAIN - POST) - RAMP / 2
    assert eye_of(inputs()).width == pytest.approx(UI - left, abs=2e-12)


def test_post_cursor_sign_does_not_matter():
    record = with_steps(inputs(), victim=mirrored(ramp_step(post=-POST)))
    assert eye_of(record).height == pytest.approx(MAIN - POST, abs=1e-6)


def test_crosstalk_takes_both_edges_of_every_cursor():
    # A rising edge one UI back puts -3 mV on bit 0 and a falling one +3 mV,
    # so with the cursor of bit 0's own edge the spread is 2 (5 + 3) mV.
    crosstalk = single_cursor(0.005, 0) + single_cursor(-0.003, 1)
    record = with_steps(inputs(), left=mirrored(crosstalk))
    assert eye_of(record).height == pytest.approx(MAIN - POST - 0.016, abs=1e-6)
    assert eye_of(record, sides=("right",)).height == pytest.approx(MAIN - POST, abs=1e-6)


def test_mirrored_edges_give_the_linear_pulse():
    rise = exponential(100e-12)
    result = eye_of(with_steps(inputs(), victim=mirrored(rise)))
    width, height = linear_eye(rise, -rise)
    assert result.width == pytest.approx(width, abs=1.5e-12)
    assert result.height == pytest.approx(height, abs=1e-5)


@pytest.mark.parametrize("slow, fast", [(300e-12, 150e-12), (150e-12, 300e-12)], ids=["slow-rise", "slow-fall"])
def test_unequal_edges_close_the_eye_by_their_own_transitions(slow, fast):
    # A slow rise after a fast fall: the linear pulse puts a fall and a rise
    # on every pair of ones, which hides how low a one sits after a zero. The
    # same edges swapped give the same eye by symmetry.
    rise, fall = exponential(slow), -exponential(fast)
    result = eye_of(with_steps(inputs(), victim={"rise": rise, "fall": fall}))
    mirror = eye_of(with_steps(inputs(), victim={"rise": exponential(fast), "fall": -exponential(slow)}))
    assert result.width == pytest.approx(mirror.width, abs=1e-12)
    assert result.height == pytest.approx(mirror.height, abs=5e-5)
    width, _ = linear_eye(rise, fall)
    if slow > fast:
        assert result.width < width - 20e-12
    else:
        assert result.width > width + 20e-12


def test_chain_against_every_sequence():
    generator = np.random.default_rng(11)
    rise, fall = generator.normal(size=(2, 6, 3))
    high = 0.7
    every = []
    for code in range(1 << 7):
        bits = [code >> index & 1 for index in range(7)]
        level = np.full(3, high * bits[0])
        for row in range(6):
            step = bits[row + 1] - bits[row]
            level = level + (rise[row] if step > 0 else fall[row] if step < 0 else 0.0)
        every.append((bits, level))
    levels = np.array([level for _, level in every])
    assert np.allclose(model.chain(rise, fall, high, np.minimum), levels.min(axis=0))
    assert np.allclose(model.chain(rise, fall, high, np.maximum), levels.max(axis=0))
    ones = np.array([level for bits, level in every if bits[4]])
    zeros = np.array([level for bits, level in every if not bits[4]])
    assert np.allclose(model.chain(rise, fall, high, np.minimum, (3, 1)), ones.min(axis=0))
    assert np.allclose(model.chain(rise, fall, high, np.maximum, (3, 0)), zeros.max(axis=0))


def test_chain_never_takes_two_rises_in_a_row():
    rise = np.array([[0.005], [0.003]])
    assert model.chain(rise, -rise, 0.0, np.maximum)[0] == pytest.approx(0.005)
    assert model.chain(rise, rise, 0.0, np.maximum)[0] == pytest.approx(0.008)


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
    record = inputs(currents=mirrored(current), eye_per_rail=0.2, clock_per_rail=1e-9)
    loss, shift, noise = model.supply_terms(record)
    one_lane = model.rail_noise(record) / model.LANES
    assert noise == pytest.approx(16 * one_lane)
    assert loss == pytest.approx(0.2 * noise / 2)
    assert shift == pytest.approx(1e-9 * noise)


def test_supply_reduces_the_eye():
    current = np.zeros(400)
    current[100:110] = 1e-3
    clean = eye_of(inputs()).height
    record = inputs(currents=mirrored(current), eye_per_rail=-0.2)
    loss, _, _ = model.supply_terms(record)
    assert loss > 0
    assert eye_of(record).height == pytest.approx(clean - loss, abs=1e-6)


def test_mirrored_edge_currents_give_the_linear_rail_noise():
    # A fall that returns exactly the rise's charge makes the rail linear in
    # the bits, so the spread is the sum of the pulse's cursors by magnitude.
    per_ui = int(round(UI / GRID))
    current = np.zeros(400)
    current[100:110] = 1e-3
    pulse = np.concatenate([current, np.zeros(per_ui)]) - np.concatenate([np.zeros(per_ui), current])
    response = model.rail_pulse(pulse, GRID)
    linear = max(np.abs(response[phase::per_ui]).sum() for phase in range(per_ui))
    noise = model.rail_noise(inputs(currents=mirrored(current)))
    assert noise == pytest.approx(model.LANES * linear, rel=1e-4)
    assert model.rail_noise(inputs(currents={"rise": current, "fall": current})) != pytest.approx(noise, rel=0.01)


# ------------------------------------------------------------------------------
# Worst lane, slicer and code
# ------------------------------------------------------------------------------

def with_victims(odd, even):
    record = inputs()
    crosstalk = mirrored(single_cursor(0.001, 0))
    steps = {"odd": {"victim": mirrored(ramp_step(main=odd)), "left": crosstalk, "right": crosstalk},
             "even": {"victim": mirrored(ramp_step(main=even)), "left": crosstalk, "right": crosstalk}}
    return record._replace(steps=steps)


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


def test_measured_edge_moves_the_model_onto_it():
    # 10 ps a code from 100 ps; code 40 measured 30 ps later, folded
    record = inputs(skew=(100e-12, 100e-12), measured=({40: (530e-12) % UI}, {}))
    table = model.edge_phases(record, folded=False)
    assert table[0][40] == pytest.approx(530e-12)
    assert table[0][0] == pytest.approx(130e-12)
    assert table[0][127] == pytest.approx(100e-12 + 1270e-12 + 30e-12)
    assert table[1][40] == pytest.approx(500e-12)


def test_measured_edges_interpolate_between_them():
    record = inputs(measured=({20: 310e-12, 60: 670e-12 % UI}, {60: 670e-12 % UI, 20: 310e-12}))
    table = model.edge_phases(record, folded=False)
    assert table[0][20] == pytest.approx(310e-12)
    assert table[0][60] == pytest.approx(670e-12)
    assert table[0][40] == pytest.approx(100e-12 + 400e-12 - 10e-12)
    assert table[1][40] == pytest.approx(table[0][40])
    assert table[0][10] == pytest.approx(210e-12)
    assert table[0][100] == pytest.approx(1100e-12 - 30e-12)


@pytest.mark.parametrize("measured", [{40: float("nan")}, {200: 1e-10}, {-1: 1e-10}, {40: "late"}])
def test_measured_edge_garbled_fails(measured):
    with pytest.raises((model.ModelError, BenchError)):
        model.edge_phases(inputs(measured=(measured, {})))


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


def test_sampling_instant_follows_each_slicer_edge():
    record = inputs(skew=(100e-12, 120e-12), instant=(140e-12, 150e-12),
                    weights=(weights(1.5e-9, 10e-12), weights(1.6e-9, 11e-12)))
    edges, table = model.edge_phases(record), model.code_phases(record)
    assert edges[0][3] == pytest.approx(130e-12) and edges[1][3] == pytest.approx(153e-12)
    assert table[0][3] == pytest.approx(270e-12) and table[1][3] == pytest.approx(303e-12)
    assert table[0][64] == pytest.approx((100e-12 + 640e-12 + 140e-12) % UI)
    unfolded = model.code_phases(record, folded=False)
    assert unfolded[1][127] == pytest.approx(120e-12 + 127 * 11e-12 + 150e-12)


def test_training_centres_the_sampling_instant_not_the_edge():
    late = inputs(instant=(140e-12, 140e-12))
    code, plain = model.trained_code(late), model.trained_code(inputs())
    result = model.worst_lane(model.lanes(late))["eye"]
    centre = (result.start + result.width / 2) % UI
    assert abs(model.code_phases(late)[0][code] - centre) <= 5e-12
    assert abs((model.edge_phases(late)[0][code] - centre + UI / 2) % UI - UI / 2 + 140e-12) <= 5e-12
    assert (plain - code) % 50 == 14


def test_margins_are_taken_at_the_sampling_instant():
    edge_only = inputs(skew=(460e-12, 100e-12))
    sampled = inputs(skew=(100e-12, 100e-12), instant=(360e-12, 0.0))
    assert model.slicer_margins(sampled, 0) == pytest.approx(model.slicer_margins(edge_only, 0))


def test_inputs_without_an_instant_are_refused():
    fields = inputs()._asdict()
    del fields["instant"]
    with pytest.raises(TypeError):
        model.Inputs(**fields)


@pytest.mark.parametrize("instant", [(150e-12,), (150e-12, float("nan")), (-1e-12, 150e-12), (None, 1e-10)])
def test_bad_instant_fails(instant):
    with pytest.raises(model.ModelError):
        model.lanes(inputs(instant=instant))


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
    crosstalk = mirrored(single_cursor(0.002, 0))
    record = with_steps(inputs(), left=crosstalk, right=crosstalk)
    quiet = model.sequence_eye(record, "odd", 250e-12, bits, {})
    noisy = model.sequence_eye(record, "odd", 250e-12, bits, {"left": np.roll(bits, 37)})
    assert 0 < quiet - noisy <= 0.004 + 1e-6


def test_sequence_width_from_both_edges():
    left = RAMP * MAIN / (2 * MAIN - POST) - RAMP / 2
    width = model.sequence_width(inputs(), "odd", prbs.prbs7(127, 0x7F), {})
    assert width == pytest.approx(UI - left, abs=3e-12)


def test_sequence_width_of_unequal_edges_below_the_linear_pulse():
    from lustrel import eye
    bits = prbs.prbs7(127, 0x7F)
    rise, fall = exponential(300e-12), -exponential(150e-12)
    record = with_steps(inputs(), victim={"rise": rise, "fall": fall})
    width = model.sequence_width(record, "odd", bits, {})
    time, wave, start, compared, kept = linear_wave(record, rise, fall, bits)
    linear = eye.measure_eye(time, wave, UI, start, compared, kept).width
    assert width < linear - 20e-12
    assert width == pytest.approx(eye_of(record).width, abs=3e-12)


def test_sequence_width_needs_whole_bits():
    with pytest.raises(model.ModelError):
        model.sequence_width(inputs(), "odd", [0, 1, 2] * 20, {})


def test_model_error_names_its_quantity():
    magnitude, signed = model.model_error(0.480e-9, 0.500e-9, "eye width")
    assert signed == pytest.approx(-4.0)
    with pytest.raises(model.ModelError, match="transistor eye width"):
        model.model_error(0.480e-9, 0.0, "eye width")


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


def test_missing_steps_fail():
    record = inputs()
    with pytest.raises(model.ModelError):
        model.lanes(record._replace(steps={"odd": record.steps["odd"]}))


def test_missing_falling_step_fails():
    record = with_steps(inputs(), "even", left={"rise": single_cursor(0.001, 0)})
    with pytest.raises(model.ModelError, match="rise and a fall"):
        model.lanes(record)


def test_garbled_step_fails():
    broken = {"rise": np.array([0.0, np.nan, 0.0, 0.0, 0.0]), "fall": np.zeros(5)}
    with pytest.raises(model.ModelError):
        model.lanes(with_steps(inputs(), "even", left=broken))


@pytest.mark.parametrize("edges", [{"rise": -ramp_step(), "fall": ramp_step()},
                                   {"rise": ramp_step(), "fall": ramp_step()}], ids=["swapped", "no-fall"])
def test_victim_steps_that_do_not_swing_fail(edges):
    with pytest.raises(model.ModelError, match="settle"):
        model.lanes(with_steps(inputs(), victim=edges))


def test_garbled_current_fails():
    with pytest.raises(model.ModelError):
        model.lanes(inputs(currents={"rise": np.zeros(200)}))


@pytest.mark.parametrize("name, value", [("noise", float("nan")), ("offset", -1e-3), ("grid", 0.0),
                                         ("jitter", "fast")])
def test_bad_number_fails(name, value):
    with pytest.raises(model.ModelError):
        model.lanes(inputs(**{name: value}))


def test_missing_weight_fails():
    record = inputs(weights=({0: 1e-9}, weights(1.5e-9, 1e-11)))
    with pytest.raises(Exception, match="delay fit needs"):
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


def test_lane_table_holds_sampling_instants(tmp_path):
    from lustrel import lanetable
    record = inputs(skew=(100e-12, 610e-12), instant=(140e-12, 150e-12))
    path = tmp_path / "lanes.txt"
    model.lane_table(record, path, "Made by the model known-answer test.")
    lane = lanetable.read_table(path)["lanes"][5]
    assert lane["phase0_ps"][0] == pytest.approx(240.0, abs=0.01)
    assert lane["phase1_ps"][0] == pytest.approx(760.0, abs=0.01)
