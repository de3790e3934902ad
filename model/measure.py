"""Measurements that the benches take from simulated waveforms."""

import numpy as np


def _waveform(time, value):
    """Time and value as float arrays of one matching length, two points or more."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("a waveform needs matching time and value arrays of two or more points")
    return time, value


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    time, value = _waveform(time, value)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not increase")
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, value, level):
    """Width of each whole high pulse: a rising crossing paired with the next falling one."""
    rises = crossings(time, value, level, 1)
    falls = crossings(time, value, level, -1)
    widths, starts = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            starts.append(rise)
            widths.append(later[0] - rise)
    return np.array(starts), np.array(widths)


def sinc2_weights(length):
    """Triangular weights of a sinc-squared filter spanning length samples, summing to one."""
    if length < 2 or length % 2:
        raise ValueError("a sinc-squared span is an even number of samples, two or more")
    half = length // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    return weights / weights.sum()


def sinc2_mean(bits, length=256):
    """Sinc-squared mean of the last length-1 decisions of a bitstream of 0 and 1, as -1 to +1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    weights = sinc2_weights(length)
    if len(bits) < len(weights):
        raise ValueError(f"the bitstream has {len(bits)} decisions, and the filter needs {len(weights)}")
    return float(np.dot(weights, 2.0 * bits[-len(weights):] - 1.0))


def sample_bits(time, value, level, edges):
    """The logic level of a waveform just before each sampling time, 1 above level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) and (edges.min() < time[0] or edges.max() > time[-1]):
        raise ValueError("a sampling time lies outside the waveform")
    return (np.interp(edges, time, value) > level).astype(int)


def ripple(time, value, start):
    """Peak-to-peak excursion of a waveform from start to its end."""
    time, value = _waveform(time, value)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    later = time >= start
    if np.count_nonzero(later) < 2:
        raise ValueError("the ripple is asked for past the waveform's end")
    return float(np.ptp(value[later]))


BOLTZMANN = 1.380649e-23


def slope_at(time, value, when, half_span=2e-9):
    """Slope of a waveform at one time, as a central difference over +/- half_span, in units per second."""
    time = np.asarray(time, dtype=float)
    if when - half_span < time[0] or when + half_span > time[-1]:
        raise ValueError("the slope is asked for outside the waveform")
    ahead, behind = np.interp([when + half_span, when - half_span], time, value)
    return (ahead - behind) / (2 * half_span)


def change(time, value, before, after):
    """How far a waveform moves from one time to a later one, both inside the waveform."""
    time, value = _waveform(time, value)
    if not before < after:
        raise ValueError("the change is read forward in time")
    if before < time[0] or after > time[-1]:
        raise ValueError("the change is asked for outside the waveform")
    first, last = np.interp([before, after], time, value)
    return float(last - first)


def ktc_noise(capacitance, temperature_c):
    """rms kT/C noise in volts of a capacitor at a temperature in Celsius."""
    if not capacitance > 0:
        raise ValueError("a kT/C figure needs a positive capacitance")
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def jitter(noise_parts, slope):
    """rms time jitter from independent rms voltage noises at a crossing of the given slope."""
    if not slope > 0 or not len(noise_parts) or min(noise_parts) < 0:
        raise ValueError("jitter needs a rising slope and non-negative noise parts")
    return float(np.sqrt(np.sum(np.square(noise_parts))) / slope)


def band_noise(frequency, density, low, high):
    """In-band rms noise and its white and 1/f parts from a noise density in V/rtHz.

    The rms is the integral of the density squared from low to high. The spectrum is fitted as
    S(f) = W + K/f, weighted by 1/S so that every point counts alike, which gives
    white = sqrt(W (high - low)) and flicker = sqrt(K ln(high/low)).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 4:
        raise ValueError("a noise spectrum needs matching frequency and density arrays of four or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the noise spectrum's frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("a noise density must be positive")
    if not 0 < low < high:
        raise ValueError("the band needs 0 < low < high")
    span = 1e-9 * high
    if frequency[0] > low + span or frequency[-1] < high - span:
        raise ValueError("the noise spectrum does not cover the band")

    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, density ** 2)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[edges[0]], density[inside] ** 2, [edges[1]]])
    rms = np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2))

    design = np.column_stack([np.ones_like(points), 1 / points]) / power[:, None]
    (white_power, flicker_power), *_ = np.linalg.lstsq(design, np.ones_like(points), rcond=None)
    if white_power < 0 or flicker_power < 0:
        raise ValueError("the spectrum does not fit W + K/f with both parts non-negative")
    return {"rms": float(rms),
            "white": float(np.sqrt(white_power * (high - low))),
            "flicker": float(np.sqrt(flicker_power * np.log(high / low)))}


def integrals(time, value, starts, ends):
    """Integral of a waveform, linear between its points, from each start to its end, all inside it."""
    time, value = _waveform(time, value)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not increase")
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.ndim != 1 or starts.shape != ends.shape:
        raise ValueError("the integrals need as many ends as starts")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))):
        raise ValueError("an integral's bound is not finite")
    if np.any(ends < starts):
        raise ValueError("an integral ends before it starts")
    if len(starts) and (starts.min() < time[0] or ends.max() > time[-1]):
        raise ValueError("an integral reaches outside the waveform")

    # running integral at the points, then the exact part of the interval that holds each bound
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])

    def up_to(bound):
        index = np.clip(np.searchsorted(time, bound, side="right") - 1, 0, len(time) - 2)
        step = bound - time[index]
        slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
        return running[index] + step * (value[index] + slope * step / 2)

    return up_to(ends) - up_to(starts)


def charge_fraction(charges, ideal):
    """Total charge over the total ideal charge, both signed; the ideal may not nearly cancel."""
    charges = np.asarray(charges, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if charges.ndim != 1 or charges.shape != ideal.shape or not len(ideal):
        raise ValueError("a charge fraction needs matching charge and ideal arrays")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(ideal))):
        raise ValueError("a charge or its ideal value is not finite")
    # The ratio of the sums is what the decimated mean sees. Pulses of both signs that nearly cancel, as at
    # a zero input, leave it undefined.
    if abs(ideal.sum()) < 0.05 * np.abs(ideal).sum():
        raise ValueError("the ideal charges of the pulses nearly cancel, so the fraction is undefined")
    return float(charges.sum() / ideal.sum())
