"""SNDR of a bitstream in the signal band, from a Blackman-Harris windowed spectrum."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

BAND = 2000.0
# A coherent tone (or DC) leaves the four-term window's kernel on exactly three bins either side.
GUARD = 3
FIRST_HARMONIC = 2


@dataclass(frozen=True, eq=False)
class Sndr:
    sndr_db: float
    signal_rms: float        # V at the input
    noise_rms: float         # V, in-band bins outside DC, the tone and its harmonics
    distortion_rms: float    # V, the harmonics' bins inside the band
    noise_dbfs: float        # against a full-scale sine
    distortion_dbfs: float
    noise_density: float     # V/rtHz, mean over the noise bins
    tone_bin: int
    noise_bins: np.ndarray   # indices of the bins counted as noise
    bin_width: float         # Hz


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic form, so that a coherent tone stays on seven bins."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def _decibels(ratio):
    return float(10 * np.log10(ratio)) if ratio > 0 else -math.inf


def _is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_tone(clocks, period, near=500.0):
    """Tone frequency with a prime number of cycles in the record, the one nearest near (the lower on a tie)."""
    target = near * clocks * period
    cycles = min((count for count in range(2, 2 * math.ceil(target) + 3) if _is_prime(count)),
                 key=lambda count: (abs(count - target), count))
    return cycles / (clocks * period)


def sndr(bits, period, tone_hz, band=BAND, full_scale=0.8):
    """Signal, noise and distortion in the band of a record of decisions that holds a coherent tone.

    SNDR counts every in-band bin except DC (bins 0 to 3) and the tone (its bin +/- 3) as noise and
    distortion. The distortion is the harmonics' bins (k times the tone bin +/- 3, k from 2, inside the
    band), the noise is the rest.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    count = len(bits)
    for name, value in (("period", period), ("tone_hz", tone_hz), ("band", band), ("full_scale", full_scale)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 < value < math.inf:
            raise ValueError(f"{name} must be a positive number: {value!r}")
    cycles = tone_hz * count * period
    tone_bin = round(cycles)
    if abs(cycles - tone_bin) > 1e-6:
        raise ValueError(f"the tone makes {cycles:.6f} cycles in the record, not a whole number: "
                         f"it is not coherent")
    band_bin = math.floor(band * count * period + 1e-9)
    if tone_bin - GUARD <= GUARD or tone_bin + GUARD > band_bin:
        raise ValueError(f"the tone's bins ({tone_bin} +/- {GUARD}) must lie in the band, clear of DC "
                         f"(bins 0 to {GUARD}, band up to bin {band_bin})")

    window = blackman_harris(count)
    spectrum = np.fft.rfft(window * full_scale * (2.0 * bits - 1.0))
    # one-sided, so that the bins of a component add up to its mean square
    power = 2 * np.abs(spectrum[:band_bin + 1]) ** 2 / (count * np.sum(window ** 2))

    dc = np.arange(band_bin + 1) <= GUARD
    tone = np.abs(np.arange(band_bin + 1) - tone_bin) <= GUARD
    harmonics = np.zeros(band_bin + 1, dtype=bool)
    for harmonic in range(FIRST_HARMONIC * tone_bin, band_bin + GUARD + 1, tone_bin):
        harmonics[max(harmonic - GUARD, 0):harmonic + GUARD + 1] = True
    harmonics &= ~(dc | tone)
    noise_bins = np.nonzero(~(dc | tone | harmonics))[0]

    signal = power[tone].sum()
    noise = power[noise_bins].sum()
    distortion = power[harmonics].sum()
    bin_width = 1 / (count * period)
    reference = full_scale ** 2 / 2
    return Sndr(sndr_db=_decibels(signal / (noise + distortion)),
                signal_rms=float(np.sqrt(signal)),
                noise_rms=float(np.sqrt(noise)),
                distortion_rms=float(np.sqrt(distortion)),
                noise_dbfs=_decibels(noise / reference),
                distortion_dbfs=_decibels(distortion / reference),
                noise_density=float(np.sqrt(noise / (len(noise_bins) * bin_width))),
                tone_bin=tone_bin, noise_bins=noise_bins, bin_width=bin_width)
