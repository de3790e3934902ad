import numpy as np
import pytest

from model import measure

PERIOD = 1.953125e-6
QUARTER = PERIOD / 4


def pulse_train(width, periods=6, edge=1e-9, step=0.2e-9, start=PERIOD / 2):
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time - start, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return time, 1.2 * (rise - fall)


def test_width_known():
    time, value = pulse_train(QUARTER)
    _, widths = measure.pulse_widths(time, value, 0.6)
    assert len(widths) >= 5
    assert widths == pytest.approx(QUARTER, abs=0.05e-9)


def test_width_double():
    time, value = pulse_train(2 * QUARTER)
    _, widths = measure.pulse_widths(time, value, 0.6)
    assert widths == pytest.approx(2 * QUARTER, abs=0.05e-9)


def test_inverted_signal_gives_the_low_time():
    time, value = pulse_train(QUARTER)
    _, widths = measure.pulse_widths(time, 1.2 - value, 0.6)
    assert widths == pytest.approx(PERIOD - QUARTER, abs=0.05e-9)


def test_edges_have_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, 1) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, -1) == pytest.approx([2.5])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
])
def test_bad_waveform_fails(time, value):
    with pytest.raises(ValueError):
        measure.pulse_widths(time, value, 0.5)


def test_sinc2_known_mean():
    # five ones in every eight decisions is +0.25, exact as 8 divides the filter's halves
    bits = np.tile([1, 1, 0, 1, 0, 1, 1, 0], 40)
    assert measure.sinc2_mean(bits) == pytest.approx(0.25, abs=1e-12)
    assert measure.sinc2_mean(1 - bits) == pytest.approx(-0.25, abs=1e-12)


def test_sinc2_weights_are_a_triangle():
    weights = measure.sinc2_weights(256)
    assert len(weights) == 255
    assert weights.sum() == pytest.approx(1.0)
    assert weights.argmax() == 127
    assert weights[0] == pytest.approx(weights[-1])


def test_sinc2_uses_the_last_decisions():
    bits = np.concatenate([np.zeros(300, dtype=int), np.ones(255, dtype=int)])
    assert measure.sinc2_mean(bits) == pytest.approx(1.0)


@pytest.mark.parametrize("bits", [np.ones(200, dtype=int), np.full(300, 2), np.array([[1, 0]] * 200)])
def test_bad_bitstream_fails(bits):
    with pytest.raises(ValueError):
        measure.sinc2_mean(bits)


def test_sample_bits():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.2, 1.2, 0.0])
    assert list(measure.sample_bits(time, value, 0.6, [0.9, 2.0, 2.9])) == [1, 1, 0]
    with pytest.raises(ValueError):
        measure.sample_bits(time, value, 0.6, [4.0])


def test_slope_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.slope_at(time, 0.9e6 * time, 0.5e-6) == pytest.approx(0.9e6)
    assert measure.slope_at(time, -0.9e6 * time, 0.5e-6) == pytest.approx(-0.9e6)


def test_slope_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.slope_at(time, time, 1e-6)


def test_ktc_of_one_picofarad():
    # 64.4 uV at 300 K
    assert measure.ktc_noise(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)
    assert measure.ktc_noise(4e-12, 26.85) == pytest.approx(32.18e-6, rel=1e-3)
    with pytest.raises(ValueError):
        measure.ktc_noise(0.0, 27)


def test_jitter_adds_in_quadrature():
    # 30 and 40 uV at 0.5 mV/ns are 100 ps
    assert measure.jitter([30e-6, 40e-6], 0.5e6) == pytest.approx(100e-12)
    assert measure.jitter([40e-6, 30e-6], 0.5e6) == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        measure.jitter([30e-6], -0.5e6)


LOW_HZ = 7.8125
HIGH_HZ = 2e3


def synthetic_spectrum(white, flicker, points_per_decade=50):
    frequency = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), int(points_per_decade * 2.41) + 1)
    return frequency, np.sqrt(white + flicker / frequency)


def test_band_noise_known_parts():
    # 1e-14 V2/Hz white and 4e-11 V2 of 1/f: 4.46 uV white, 14.9 uV of 1/f
    white, flicker = 1e-14, 4e-11
    frequency, density = synthetic_spectrum(white, flicker)
    parts = measure.band_noise(frequency, density, LOW_HZ, HIGH_HZ)
    expected_white = np.sqrt(white * (HIGH_HZ - LOW_HZ))
    expected_flicker = np.sqrt(flicker * np.log(HIGH_HZ / LOW_HZ))
    assert parts["white"] == pytest.approx(expected_white, rel=1e-3)
    assert parts["flicker"] == pytest.approx(expected_flicker, rel=1e-3)
    assert parts["rms"] == pytest.approx(np.hypot(expected_white, expected_flicker), rel=1e-3)


def test_band_noise_parts_are_not_swapped():
    # mostly white: 4.46 uV white against 1.49 uV of 1/f
    frequency, density = synthetic_spectrum(1e-14, 4e-13)
    parts = measure.band_noise(frequency, density, LOW_HZ, HIGH_HZ)
    assert parts["white"] == pytest.approx(4.462e-6, rel=1e-3)
    assert parts["flicker"] == pytest.approx(1.489e-6, rel=1e-3)


def test_band_noise_only_in_band():
    # a spectrum that runs past the band on both sides must give the same figures
    frequency = np.logspace(0, 4, 201)
    density = np.sqrt(1e-14 + 4e-11 / frequency)
    wide = measure.band_noise(frequency, density, LOW_HZ, HIGH_HZ)
    exact = measure.band_noise(*synthetic_spectrum(1e-14, 4e-11), LOW_HZ, HIGH_HZ)
    assert wide["rms"] == pytest.approx(exact["rms"], rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([10.0, 100.0, 1000.0, 2000.0], [1e-6, 1e-6, 1e-6]),
    ([7.8125, 100.0, 1000.0, 2000.0], [1e-6, float("nan"), 1e-6, 1e-6]),
    ([7.8125, 100.0, 100.0, 2000.0], [1e-6, 1e-6, 1e-6, 1e-6]),
    ([7.8125, 100.0, 1000.0, 2000.0], [1e-6, 0.0, 1e-6, 1e-6]),
    ([100.0, 200.0, 1000.0, 2000.0], [1e-6, 1e-6, 1e-6, 1e-6]),
    ([7.8125, 100.0, 1000.0, 1500.0], [1e-6, 1e-6, 1e-6, 1e-6]),
])
def test_band_noise_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        measure.band_noise(frequency, density, LOW_HZ, HIGH_HZ)

def test_change_of_a_step():
    # the threshold node steps up by 26 mV at 1 us
    time = np.linspace(0, 2e-6, 2001)
    value = 0.672 + 0.026 * (time > 1e-6)
    assert measure.change(time, value, 0.9e-6, 1.5e-6) == pytest.approx(0.026, abs=1e-9)
    assert measure.change(time, 1.2 - value, 0.9e-6, 1.5e-6) == pytest.approx(-0.026, abs=1e-9)


@pytest.mark.parametrize("before, after", [(1.5e-6, 0.9e-6), (-1e-9, 1e-6), (1e-6, 3e-6)])
def test_change_out_of_order_or_range_fails(before, after):
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError):
        measure.change(time, time, before, after)


def test_change_of_a_garbled_waveform_fails():
    with pytest.raises(ValueError):
        measure.change([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1.5)


def test_ripple_of_a_sine_after_a_step():
    time = np.linspace(0, 10e-6, 10001)
    # a 100 mV settling step, then a 2 mV peak-to-peak sine from 2 us on
    value = 0.25 + 0.1 * (time < 1e-6) + 1e-3 * np.sin(2 * np.pi * 512e3 * time)
    assert measure.ripple(time, value, 2e-6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.ripple(time, value, 0.0) == pytest.approx(0.102, rel=1e-2)


def test_ripple_past_the_end_or_garbled_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.ripple(time, np.zeros(11), 2e-6)
    with pytest.raises(ValueError):
        measure.ripple(time, np.full(11, np.nan), 0.0)
    with pytest.raises(ValueError):
        measure.ripple(time, np.zeros(10), 0.0)

# integrals and charge

def test_integrals_of_a_triangle():
    # 0 to 2 up, 2 to 4 down, peak 1: area 2; bounds inside steps catch a rectangle or trapezoid rule
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    result = measure.integrals(time, value, [0.0, 0.5, 1.5, 3.0], [4.0, 1.5, 3.0, 3.5])
    assert result == pytest.approx([2.0, 0.5, 1.1875, 0.1875], abs=1e-12)


def test_integrals_follow_the_sign_and_order():
    time = np.linspace(0, 1e-6, 101)
    current = np.where(time < 0.5e-6, 2e-6, -1e-6)
    early, late = measure.integrals(time, current, [0.0, 0.6e-6], [0.4e-6, 1e-6])
    assert early == pytest.approx(0.8e-12, rel=1e-9)
    assert late == pytest.approx(-0.4e-12, rel=1e-9)
    assert measure.integrals(time, current, [0.6e-6, 0.0], [1e-6, 0.4e-6]) == pytest.approx([late, early])


@pytest.mark.parametrize("time, value, starts, ends", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, float("nan")], [0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.0], [1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [1.5], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.5], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [0.5, 1.0], [1.5]),
])
def test_bad_integrals_fail(time, value, starts, ends):
    with pytest.raises(ValueError):
        measure.integrals(time, value, starts, ends)


def test_charge_fraction_is_the_ratio_of_sums():
    # three pulses of +1 and one of -1, against a second run that carries 2 % less on each
    ideal = np.array([1.0, 1.0, -1.0, 1.0]) * 2.3e-12
    assert measure.charge_fraction(0.98 * ideal, ideal) == pytest.approx(0.98, abs=1e-12)
    # what a negative pulse gains, a positive one can lose: the sums hold
    moved = ideal + np.array([-0.1, 0.0, -0.1, 0.0]) * 2.3e-12
    assert measure.charge_fraction(moved, ideal) == pytest.approx((2.0 - 0.2) / 2.0, abs=1e-12)


@pytest.mark.parametrize("charges, ideal", [
    ([1.0, -1.0], [1.0, -1.0]),
    ([1.0, 1.0], [1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([], []),
])
def test_bad_charge_fraction_fails(charges, ideal):
    with pytest.raises(ValueError):
        measure.charge_fraction(charges, ideal)
