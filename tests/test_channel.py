# ------------------------------------------------------------------------------
# test_channel.py    interposer channel model and its netlists
# ------------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel import channel  # noqa: E402

CHANNEL = ROOT / "channel"
CLOCK = {0: (channel.CLOCK_TWIST,)}


@pytest.fixture(scope="module")
def pair():
    return channel.pair_line()


@pytest.fixture(scope="module")
def bundle(pair):
    return channel.make_line(channel.BUNDLE_WIRES, pair.r_dc)


@pytest.fixture(scope="module")
def twists():
    return channel.read_twists(CHANNEL / "twists.txt")


@pytest.fixture(scope="module")
def pair_pulse():
    with tempfile.TemporaryDirectory() as folder:
        return channel.spice_pulse(CHANNEL / "pair.sp", "pair", channel.PAIR_PORTS, 0, [0], folder)


# ------------------------------------------------------------------------------
# Loss fit
# ------------------------------------------------------------------------------

def test_fitted_loss(pair):
    loss = channel.insertion_loss([channel.LOSS_FREQ], pair)[0]
    assert loss == pytest.approx(3.0, abs=0.05)


def test_ladder_tracks_distributed_line(pair):
    freq = np.logspace(7, np.log10(5e9), 60)
    ladder = channel.insertion_loss(freq, pair)
    distributed = channel.insertion_loss(freq, pair, distributed=True)
    assert np.max(np.abs(ladder - distributed)) < 0.05


def test_dc_loss_follows_resistance(pair):
    # 100 ohm ports around 2 R_dc of series resistance
    expected = -20 * np.log10(100 / (100 + pair.r_dc * channel.LENGTH))
    assert channel.insertion_loss([1e3], pair)[0] == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Netlists against the model
# ------------------------------------------------------------------------------

def test_netlists_are_current(pair, bundle, twists):
    expected = {
        "bundle.sp": channel.netlist(bundle, twists, "bundle", channel.bundle_ports(),
                                     "4 mm bundle of three twisted pairs", channel.BUNDLE_PAIR_NAMES),
        "bundle_flat.sp": channel.netlist(bundle, {}, "bundle_flat", channel.bundle_ports(),
                                          "4 mm bundle of three pairs, untwisted",
                                          channel.BUNDLE_PAIR_NAMES),
        "pair.sp": channel.netlist(pair, CLOCK, "pair", channel.PAIR_PORTS,
                                   "4 mm clock pair, one twist", {0: "pair"}),
    }
    for name, text in expected.items():
        assert (CHANNEL / name).read_text() == text, f"{name} is stale, rebuild the channel"


def test_pair_pulse_matches_model(pair, pair_pulse):
    time, measured = pair_pulse
    model_time, model = channel.model_pulse(pair, CLOCK, 0, [0])
    error = channel.compare_pulse(time, measured[0], model_time, model[0])
    assert error < channel.CHECK_LIMIT

    # the through pulse of a 100 ohm pair reaches about half the source step
    assert 0.3 < channel.peak_magnitude(measured[0]) < 0.4


def test_comparison_catches_scale_sign_and_shift(pair, pair_pulse):
    time, measured = pair_pulse
    model_time, model = channel.model_pulse(pair, CLOCK, 0, [0])
    wave = measured[0]
    late = np.interp(time - channel.UI, time, wave, left=0.0)
    for wrong in (2 * wave, 0.5 * wave, -wave, late):
        with pytest.raises(channel.ChannelError):
            channel.compare_pulse(time, wrong, model_time, model[0])


def test_bundle_pulses_match_model(bundle, twists):
    ports = channel.bundle_ports()
    errors = channel.check_netlist(CHANNEL / "bundle.sp", "bundle", ports, bundle, twists, 1, [1])
    errors.update(channel.check_netlist(CHANNEL / "bundle.sp", "bundle", ports, bundle, twists, 0, [0, 1]))
    flat = channel.check_netlist(CHANNEL / "bundle_flat.sp", "bundle_flat", ports, bundle, {}, 2, [1])
    assert max(errors.values()) < channel.CHECK_LIMIT
    assert flat[1] < channel.CHECK_LIMIT


# ------------------------------------------------------------------------------
# Twists
# ------------------------------------------------------------------------------

def test_twists_lower_crosstalk(bundle, twists):
    twisted = channel.crosstalk_peak(bundle, twists)
    flat = channel.crosstalk_peak(bundle, {})
    assert twisted < 0.5 * flat


def test_twists_in_netlist_header(bundle, twists):
    header = (CHANNEL / "bundle.sp").read_text().splitlines()[:8]
    text = channel.twist_text(bundle, twists, channel.BUNDLE_PAIR_NAMES)
    assert f"* Twists: {text}" in header


def test_victim_twists_swap_back(bundle, twists):
    _, position = channel.ladder_chain(channel.section_chain([1e9], bundle), twists, bundle.sections)
    assert position[2] == 2 and position[3] == 3
    assert position[0] == 1 and position[1] == 0


def test_best_candidate_in_both_orders():
    assert channel.best_candidate([(2.0, "a"), (1.0, "b")]) == (1.0, "b")
    assert channel.best_candidate([(1.0, "b"), (2.0, "a")]) == (1.0, "b")
    with pytest.raises(channel.ChannelError):
        channel.best_candidate([])
    with pytest.raises(channel.ChannelError):
        channel.best_candidate([(np.nan, "a")])


def test_peak_magnitude_takes_either_sign():
    assert channel.peak_magnitude([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert channel.peak_magnitude([-0.1, 0.3, -0.2]) == pytest.approx(0.3)
    with pytest.raises(channel.ChannelError):
        channel.peak_magnitude([])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(pair, tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.check_netlist(tmp_path / "pair.sp", "pair", channel.PAIR_PORTS, pair, CLOCK, 0, [0])


def test_garbled_netlist_fails(pair, tmp_path):
    text = (CHANNEL / "pair.sp").read_text()
    lines = text.splitlines()
    garbled = {
        "truncated": "\n".join(lines[: len(lines) // 2]) + "\n",
        "scrambled": text.replace("e-11", "q-1!").replace("e+00", "e+0x"),
        "dropped": "\n".join(line for line in lines if not line.startswith("RP_")) + "\n",
    }
    for name, body in garbled.items():
        path = tmp_path / f"{name}.sp"
        path.write_text(body)
        with pytest.raises(channel.ChannelError):
            channel.check_netlist(path, "pair", channel.PAIR_PORTS, pair, CLOCK, 0, [0])


def test_twists_file_checked(tmp_path):
    path = tmp_path / "twists.txt"
    path.write_text("0  1.00\n1  0.50  3.10\n2  2.00\n")
    with pytest.raises(channel.ChannelError):
        channel.read_twists(path)
    path.write_text("0  1.00\n2  2.00\n")
    with pytest.raises(channel.ChannelError):
        channel.read_twists(path)
