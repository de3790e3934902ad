import math

import numpy as np
import pytest

from model import spectrum

PERIOD = 1.953125e-6
CLOCKS = 2 ** 16
FULL_SCALE = 0.8


def square_wave(cycles, clocks=CLOCKS):
    return (np.arange(clocks) % (clocks // cycles) < clocks // cycles // 2).astype(int)


def test_square_wave_known_answer():
    # odd harmonics of 4/(k pi): the fundamental at bin 32, then bins 96, 160 and 224 inside the band
    cycles = 32
    result = spectrum.sndr(square_wave(cycles), PERIOD, cycles / (CLOCKS * PERIOD))
    harmonics = sum(1 / k ** 2 for k in (3, 5, 7))
    fundamental = 4 / math.pi * FULL_SCALE / math.sqrt(2)
    assert result.signal_rms == pytest.approx(fundamental, rel=1e-4)
    assert result.distortion_rms == pytest.approx(fundamental * math.sqrt(harmonics), rel=1e-4)
    assert result.sndr_db == pytest.approx(-10 * math.log10(harmonics), abs=1e-3)
    assert result.noise_dbfs < -200


def test_random_bits_known_answer():
    # Decisions drawn with probability (1 + a sin)/2 hold a sine of amplitude a FS over white noise
    # of variance FS^2 (1 - a^2/2), that is a one-sided density of FS^2 (1 - a^2/2) 2T.
    clocks = 2 ** 18
    tone = spectrum.coherent_tone(clocks, PERIOD)
    amplitude = 0.5
    rng = np.random.default_rng(11)
    chance = (1 + amplitude * np.sin(2 * np.pi * tone * PERIOD * np.arange(clocks))) / 2
    result = spectrum.sndr((rng.random(clocks) < chance).astype(int), PERIOD, tone)
    assert result.signal_rms == pytest.approx(amplitude * FULL_SCALE / math.sqrt(2), rel=0.01)
    density = FULL_SCALE * math.sqrt((1 - amplitude ** 2 / 2) * 2 * PERIOD)
    assert 20 * math.log10(result.noise_density / density) == pytest.approx(0, abs=0.5)


def test_bins_counted_as_noise():
    result = spectrum.sndr(square_wave(61), PERIOD, 61 / (CLOCKS * PERIOD))
    counted = set(result.noise_bins.tolist())
    excluded = set(range(0, 4)) | {bin_ + offset for bin_ in (61, 122, 183, 244) for offset in range(-3, 4)}
    assert counted == set(range(257)) - excluded
    assert result.bin_width == pytest.approx(7.8125)


@pytest.mark.parametrize("near, cycles", [(500.0, 61), (64.4 / (CLOCKS * PERIOD), 67),
                                          (63.6 / (CLOCKS * PERIOD), 61), (1000.0, 127)])
def test_coherent_tone(near, cycles):
    assert spectrum.coherent_tone(CLOCKS, PERIOD, near) * CLOCKS * PERIOD == pytest.approx(cycles)


@pytest.mark.parametrize("bits, tone, words", [
    (square_wave(61), 480.0, "not coherent"),
    (square_wave(61), 255 / (CLOCKS * PERIOD), "in the band"),
    (square_wave(61), 3 / (CLOCKS * PERIOD), "clear of DC"),
    (np.full(CLOCKS, 2), 61 / (CLOCKS * PERIOD), "only 0 and 1"),
    (square_wave(61).reshape(2, -1), 61 / (CLOCKS * PERIOD), "only 0 and 1"),
    (square_wave(61), float("nan"), "tone_hz"),
    (square_wave(61), "476", "tone_hz"),
])
def test_bad_records_fail(bits, tone, words):
    with pytest.raises(ValueError, match=words):
        spectrum.sndr(bits, PERIOD, tone)
