import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from model import loop, measure, spectrum
from model.loop import FirstOrderLoop, Loop

CASES = Path(__file__).parent / "cases"
CLOCKS = 2 ** 16
PERIOD = loop.PERIOD
QUARTER = PERIOD / 4
OSR = 128
# 61 cycles in 2^16 clocks, so the 2nd to 4th harmonics fall in the band
TONE = spectrum.coherent_tone(CLOCKS, PERIOD)
HALF_SCALE = 0.5


def analyse(model, seed=0, tone=TONE, level=HALF_SCALE):
    bits = loop.run(model, level, CLOCKS, tone_hz=tone, seed=seed)
    return spectrum.sndr(bits, PERIOD, tone)


def in_band(result):
    """Noise and distortion power in the band, DC and tone bins left out."""
    return result.noise_rms ** 2 + result.distortion_rms ** 2


@pytest.fixture(scope="module")
def nominal():
    return Loop.nominal()


@pytest.fixture(scope="module")
def ideal(nominal):
    return analyse(nominal)


# jitter

def jitter_snr(model, seeds=4, **jitter):
    """Signal against the noise density that jitter adds, over the whole band; four seeds averaged."""
    clean = analyse(model).noise_density ** 2
    jittered = [analyse(model.replace(**jitter), seed) for seed in range(seeds)]
    added = np.mean([result.noise_density ** 2 for result in jittered]) - clean
    signal = np.mean([result.signal_rms ** 2 for result in jittered])
    return 10 * np.log10(signal / (added * spectrum.BAND))


def width_jitter_formula(relative):
    # "Jitter effects in continuous-time sigma-delta modulators with delayed return-to-zero feedback",
    # section 3.1, equation 7, and "Sampling jitter in audio A/D converters", section 3.2
    return 10 * np.log10(HALF_SCALE ** 2 * OSR / (2 * relative ** 2))


def test_first_order_width_jitter_matches_the_formula():
    model = FirstOrderLoop.nominal()
    # 5 % of the width puts the jitter noise about 16 dB above the loop's own quantisation noise
    snr = jitter_snr(model, width_jitter=0.05 * model.pulse_width)
    assert snr == pytest.approx(width_jitter_formula(0.05), abs=1.0)


def test_second_order_width_jitter_is_white_too(nominal):
    # width jitter reaches the output unshaped ("Jitter effects ...", section 3.2)
    snr = jitter_snr(nominal, width_jitter=0.02 * QUARTER)
    assert snr == pytest.approx(width_jitter_formula(0.02), abs=1.0)


def test_first_order_loop_ignores_delay_jitter():
    # the sampled first-order state sees only the pulse's area ("Jitter effects ...", section 2.1)
    model = FirstOrderLoop.nominal()
    clean = loop.run(model, HALF_SCALE, 4096, tone_hz=TONE)
    late = loop.run(model.replace(delay_jitter=0.1 * QUARTER), HALF_SCALE, 4096, tone_hz=TONE, seed=3)
    assert np.array_equal(clean, late)


def test_second_order_delay_jitter_is_first_order_shaped(nominal, ideal):
    # A start moved by dt puts d dt/T into x2, which is (1 - z^-1) dt/T at the input, so the band holds
    # (dt/T)^2 (pi/OSR)^3 / (3 pi) of FS^2. 15 % of the width is about 7 dB above the quantisation noise.
    relative = 0.15 * QUARTER / PERIOD
    expected = relative ** 2 * (np.pi / OSR) ** 3 / (3 * np.pi) * nominal.full_scale ** 2
    jittered = [analyse(nominal.replace(delay_jitter=0.15 * QUARTER), seed) for seed in range(4)]
    added = np.mean([in_band(result) for result in jittered]) - in_band(ideal)
    assert 10 * np.log10(added / expected) == pytest.approx(0.0, abs=1.0)


# coefficients

def dt_loop_response(clocks):
    """Impulse response of 1/NTF - 1 for NTF = (1 - z^-1)^2, that is (2 z^-1 - z^-2) / (1 - z^-1)^2."""
    numerator = [0.0, 2.0, -1.0] + [0.0] * clocks
    response = np.zeros(clocks + 1)
    for n in range(clocks + 1):
        response[n] = numerator[n] + (2 * response[n - 1] if n >= 1 else 0) - (response[n - 2] if n >= 2 else 0)
    return response[1:]


def recovered_coefficients(alpha, beta, clocks=6):
    """k1 and k2 (units of 1/T) whose sampled CT response to one pulse equals the DT loop filter's."""
    integrators = np.array([[0.0, 0.0], [1.0, 0.0]])
    columns = []
    for feedback in ([1.0, 0.0], [0.0, 1.0]):
        system = loop.StateSpace(a=integrators, b_input=np.zeros(2), b_dac=np.array(feedback))
        columns.append(loop.pulse_response(system, 1.0, alpha, beta - alpha, clocks)[:, 1])
    target = dt_loop_response(clocks)
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    assert np.column_stack(columns) @ coefficients == pytest.approx(target, abs=1e-9)
    return coefficients


def test_dt_loop_response_is_n_plus_one():
    assert dt_loop_response(5) == pytest.approx([2, 3, 4, 5, 6])


@pytest.mark.parametrize("alpha, beta, k1, k2", [
    (0.0, 1.0, 1.0, 1.5),   # Candy's NRZ loop
    (0.5, 0.75, 4.0, 6.5),  # ours
    (0.5, 0.9, 2.5, 4.25),  # "Jitter effects ...", section 3
])
def test_coefficients_from_the_pulse_response(alpha, beta, k1, k2):
    assert recovered_coefficients(alpha, beta) == pytest.approx([k1, k2], abs=1e-9)


def test_nominal_elements_realise_the_coefficients(nominal):
    response = loop.pulse_response(nominal.state_space(), PERIOD, nominal.pulse_start, nominal.pulse_width, 5)
    x1 = response[:, 0] / (loop.SCALE1 * nominal.full_scale)
    x2 = response[:, 1] / (loop.SCALE2 * nominal.full_scale)
    assert x1 == pytest.approx([-1.0] * 5, abs=1e-12)
    assert x2 == pytest.approx(-dt_loop_response(5), abs=1e-12)


# known answers of the ideal loop

def test_ideal_sqnr(ideal):
    # A 2^16-clock behavioural run gave about 85 dB. The figure moves by +/-1.5 dB from one tone bin
    # or start phase to another (83.5 to 86.6 dB over ten bins and two releases), so we allow 2.5 dB.
    assert ideal.sndr_db == pytest.approx(85.0, abs=2.5)
    assert ideal.signal_rms == pytest.approx(HALF_SCALE * 0.8 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("release", [0.0, 0.7e-6, 1.9e-6])
def test_ideal_dc_mean(nominal, release):
    bits = loop.run(nominal, 0.4, 512, release=release)
    assert measure.sinc2_mean(bits) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("level", [-0.7, 0.1])
def test_dc_mean_follows_the_input(nominal, level):
    assert measure.sinc2_mean(loop.run(nominal, level, 512)) == pytest.approx(level, abs=1e-3)


# effects

@pytest.mark.parametrize("ratio", [0.9, 1.1])
def test_dc_mean_scales_with_the_width(nominal, ratio):
    bits = loop.run(nominal.replace(pulse_width=ratio * QUARTER), 0.4, 1024)
    assert measure.sinc2_mean(bits) == pytest.approx(0.4 / ratio, abs=1e-3)


@pytest.mark.parametrize("offset", [-0.05, 0.02])
def test_comparator_offset_leaves_the_dc_mean(nominal, offset):
    bits = loop.run(nominal.replace(comparator_offset=offset), 0.4, 1024)
    assert measure.sinc2_mean(bits) == pytest.approx(0.4, abs=1e-3)


def ntf_noise_ratio(model):
    """In-band noise of NTF zeros at the leaky integrators' poles, against zeros at DC."""
    poles = np.exp(-np.array([model.leak1, model.leak2]) * PERIOD)
    delay = np.exp(-2j * np.pi * np.arange(1, 257) / CLOCKS)
    leaky = np.abs((1 - poles[0] * delay) * (1 - poles[1] * delay)) ** 2
    return 10 * np.log10(leaky.mean() / (np.abs(1 - delay) ** 4).mean())


def mean_sqnr(model, tones=(53, 61, 67)):
    return np.mean([analyse(model, tone=cycles / (CLOCKS * PERIOD)).sndr_db for cycles in tones])


@pytest.fixture(scope="module")
def ideal_mean(nominal):
    return mean_sqnr(nominal)


def test_leak_at_60_db_costs_little(nominal, ideal_mean):
    model = nominal.replace(gain1=1e3, gain2=1e3)
    assert ntf_noise_ratio(model) < 0.05
    assert mean_sqnr(model) == pytest.approx(ideal_mean, abs=1.0)


def test_leak_at_30_db_costs_what_the_ntf_zeros_say(nominal, ideal_mean):
    model = nominal.replace(gain1=31.6, gain2=31.6)
    loss = ideal_mean - mean_sqnr(model)
    assert ntf_noise_ratio(model) == pytest.approx(13.1, abs=0.1)
    assert loss == pytest.approx(ntf_noise_ratio(model), abs=1.5)


def added_noise(nominal, ideal, density, **noise):
    """Added in-band noise power against the power of the given density over the noise bins, in dB."""
    results = [analyse(nominal.replace(**noise), seed) for seed in range(4)]
    added = np.mean([result.noise_rms ** 2 for result in results]) - ideal.noise_rms ** 2
    frequency = ideal.noise_bins * ideal.bin_width
    expected = np.sum(density(frequency) ** 2) * ideal.bin_width
    return 10 * np.log10(added / expected)


def test_white_input_noise(nominal, ideal):
    white = 5e-6
    assert added_noise(nominal, ideal, lambda f: white + 0 * f, noise1_white=white) == pytest.approx(0, abs=1.0)


def test_flicker_input_noise(nominal, ideal):
    flicker = 50e-6
    assert added_noise(nominal, ideal, lambda f: flicker / np.sqrt(f),
                       noise1_flicker=flicker) == pytest.approx(0, abs=1.0)


def test_second_integrator_noise_is_divided_by_the_first(nominal, ideal):
    # at the input it is the noise times |2 pi f Rin1 C1| = 2 pi f T / g1
    white = 100e-6
    density = lambda f: white * 2 * np.pi * f * PERIOD / loop.SCALE1
    assert added_noise(nominal, ideal, density, noise2_white=white) == pytest.approx(0, abs=1.0)


def test_noise_off_ignores_noise_and_jitter(nominal):
    noisy = Loop.from_json(CASES / "loop_corner.json")
    quiet = noisy.replace(noise1_white=0.0, noise1_flicker=0.0, noise2_white=0.0, noise2_flicker=0.0,
                          width_jitter=0.0, delay_jitter=0.0)
    assert np.array_equal(loop.run(noisy, 0.4, 2048, noise=False, seed=5), loop.run(quiet, 0.4, 2048, seed=1))
    assert not np.array_equal(loop.run(noisy, 0.4, 2048, seed=5), loop.run(quiet, 0.4, 2048))


def test_seed_repeats():
    noisy = Loop.from_json(CASES / "loop_corner.json")
    first = loop.run(noisy, 0.5, 4096, tone_hz=TONE, seed=7)
    assert np.array_equal(first, loop.run(noisy, 0.5, 4096, tone_hz=TONE, seed=7))
    assert not np.array_equal(first, loop.run(noisy, 0.5, 4096, tone_hz=TONE, seed=8))


def test_full_run_time():
    noisy = Loop.from_json(CASES / "loop_corner.json")
    start = time.process_time()
    result = analyse(noisy, seed=1)
    assert time.process_time() - start < 20.0
    assert 70 < result.sndr_db < 90


# OTA bandwidth

@pytest.fixture(scope="module")
def poles(nominal):
    """Ideal OTAs but for the bandwidths and summing-node capacitances measured at tt."""
    corner = Loop.from_json(CASES / "loop_corner.json")
    return nominal.replace(bandwidth1=corner.bandwidth1, bandwidth2=corner.bandwidth2,
                           sum_cap1=corner.sum_cap1, sum_cap2=corner.sum_cap2)


def dc_mean(model, clocks=8192):
    """The sinc2 output at +0.4 FS averaged along the record, which takes out its steps of 2/128^2."""
    bits = loop.run(model, 0.4, clocks)
    return np.convolve(2.0 * bits - 1.0, measure.sinc2_weights(256), "valid").mean()


def held_back(model):
    """Share of the ideal pulse charge that the window misses, for a single-pole OTA1 in the loop.

    A single-pole OTA ramps its output at the rate that the summing-node current i sets only with
    e = i/(C1 wu) on its inputs; the resistors' own load makes that e = i/G with G = C1 wu + 1/Rin1 + 1/Rdac1,
    and e settles with tau = (C1 + Cs1)/G. In a window i holds the input's and the pulse's currents, and
    over a run the pulses' charge equals the input's. Summed over the windows, the pulses then lose
    (1/(Rdac1 G)) (1 - W/T - tau (1 - exp(-W/tau))/W) of their charge. Between the pulses e carries the
    input's share, and the integral of e over the run is the change of V1 over wu, so edge to edge nothing
    is lost.
    """
    conductance = model.c1 * model.bandwidth1 + 1 / model.rin1 + 1 / model.rdac1
    settling = (model.c1 + model.sum_cap1) / conductance
    width = model.pulse_width
    late = settling * (1 - math.exp(-width / settling)) / width
    return (1 - width / model.period - late) / (model.rdac1 * conductance)


def test_ota_bandwidth_leaves_the_dc_mean(nominal, poles):
    assert dc_mean(poles) == pytest.approx(dc_mean(nominal), abs=2e-4)
    # the same charge lost rather than delayed moves the mean by about 0.65 % FS
    lost = nominal.replace(rdac1=nominal.rdac1 / (1 - held_back(poles)))
    assert dc_mean(lost) - dc_mean(nominal) > 5e-3


def test_ota_bandwidth_holds_back_the_window_charge(nominal, poles):
    charges = loop.rdac1_charges(poles, 0.4, 4096, noise=False)
    assert held_back(poles) == pytest.approx(0.0161, abs=0.0005)
    assert 1 - charges.window_fraction() == pytest.approx(held_back(poles), rel=0.01)
    assert charges.clock_fraction() == pytest.approx(1.0, abs=2e-4)
    ideal = loop.rdac1_charges(nominal, 0.4, 4096, noise=False)
    assert ideal.window_fraction() == pytest.approx(1.0, abs=1e-12)
    assert ideal.clock_fraction() == pytest.approx(1.0, abs=1e-12)


def test_jittered_pulses_carry_their_own_charge(nominal):
    jittered = nominal.replace(width_jitter=0.02 * QUARTER, delay_jitter=0.02 * QUARTER)
    charges = loop.rdac1_charges(jittered, 0.4, 512, seed=3)
    assert np.array_equal(charges.decisions, loop.run(jittered, 0.4, 512, seed=3))
    widths = charges.ideal / ((2 * charges.decisions[:-1] - 1) * nominal.dac_level / nominal.rdac1)
    assert np.std(widths) == pytest.approx(0.02 * QUARTER, rel=0.15)
    assert charges.window == pytest.approx(charges.ideal, rel=1e-9)
    assert charges.clock == pytest.approx(charges.ideal, rel=1e-9)


def test_nominal_otas_are_ideal(nominal):
    assert nominal.bandwidth1 == nominal.bandwidth2 == math.inf
    assert nominal.state_space().a.shape == (2, 2)


# exact solution against a fine step

def circuit_rates(model, state, vin, dac):
    """The integrators as drawn: KCL at each summing node, (C + Cs) e' = i - C V', and each OTA V' = wu e - (wu/A) V.

    dac is the DAC's voltage, -d dac_level in a pulse. The current through Rdac1 into the DAC comes back too.
    """
    e1, v1, e2, v2 = state
    i1 = (vin - e1) / model.rin1 + (dac - e1) / model.rdac1
    i2 = (v1 - e2) / model.rin2 + (dac - e2) / model.rdac2
    rate1 = model.bandwidth1 * (e1 - v1 / model.gain1)
    rate2 = model.bandwidth2 * (e2 - v2 / model.gain2)
    rates = np.array([(i1 - model.c1 * rate1) / (model.c1 + model.sum_cap1), rate1,
                      (i2 - model.c2 * rate2) / (model.c2 + model.sum_cap2), rate2])
    return rates, (e1 - dac) / model.rdac1


def test_exact_against_a_fine_step():
    model = Loop.from_json(CASES / "loop_corner.json").replace(gain1=20.0, gain2=10.0)
    level, tone, release, clocks = 0.6, 20e3, 0.4e-6, 10
    bits, edges = loop.run(model, level, clocks, tone_hz=tone, release=release, noise=False, states=True)
    charges = loop.rdac1_charges(model, level, clocks, tone_hz=tone, release=release, noise=False)

    # The same decisions drive midpoint steps of about T/10000, which land on the pulse's edges.
    state = np.zeros(4)
    reference, window, clock = [], [], []
    for edge in range(1, clocks + 1):
        d = 0.0 if edge == 1 else 2.0 * bits[edge - 2] - 1.0
        opened = (edge - 1) * PERIOD + model.pulse_start
        closed = opened + model.pulse_width
        begin = release if edge == 1 else (edge - 1) * PERIOD
        in_window = in_clock = 0.0
        for first, last, dac in [(begin, opened, 0.0), (opened, closed, -d * model.dac_level),
                                 (closed, edge * PERIOD, 0.0)]:
            if last <= first:
                continue
            count = math.ceil((last - first) / (PERIOD / 10000))
            step = (last - first) / count
            for index in range(count):
                middle = first + (index + 0.5) * step
                vin = level * model.full_scale * math.sin(2 * math.pi * tone * middle)
                rates, _ = circuit_rates(model, state, vin, dac)
                rates, current = circuit_rates(model, state + step / 2 * rates, vin, dac)
                state = state + step * rates
                in_clock += step * current
                in_window += step * current if dac else 0.0
        reference.append(state[[1, 3]])
        if edge > 1:
            window.append(in_window)
            clock.append(in_clock)
    assert edges == pytest.approx(np.array(reference), abs=1e-8)
    assert max(abs(edges[:, 1])) > 0.05
    assert list(bits) == [int(v2 > model.comparator_offset) for _, v2 in reference]
    assert np.array_equal(charges.decisions, bits)
    pulse_charge = model.dac_level * model.pulse_width / model.rdac1
    assert charges.window == pytest.approx(np.array(window), abs=1e-8 * pulse_charge)
    assert charges.clock == pytest.approx(np.array(clock), abs=1e-8 * pulse_charge)
    assert charges.ideal == pytest.approx((2 * bits[:-1] - 1) * pulse_charge, rel=1e-12)


# parameters

def test_corner_case_loads():
    model = Loop.from_json(CASES / "loop_corner.json")
    assert model.c1 == 23.2e-12
    assert Loop.from_dict(model.to_dict()) == model
    assert model.replace(c1=24e-12).c1 == 24e-12


def test_nominal_elements(nominal):
    assert nominal.c1 == pytest.approx(24.41e-12, rel=1e-3)
    assert nominal.rdac1 == pytest.approx(75e3, rel=1e-9)
    assert nominal.c2 == pytest.approx(13.02e-12, rel=1e-3)
    assert nominal.rdac2 == pytest.approx(288.5e3, rel=1e-3)
    # DC balance: FS = dac_level (width/T) Rin1/Rdac1
    assert nominal.dac_level * nominal.pulse_width / PERIOD * nominal.rin1 / nominal.rdac1 == pytest.approx(0.8)


@pytest.mark.parametrize("name, key", [
    ("loop_missing_key.json", "c2"),
    ("loop_unknown_key.json", "c3"),
    ("loop_garbled.json", "rdac1"),
    ("loop_negative_capacitor.json", "c1"),
    ("loop_zero_width.json", "pulse_width"),
    ("loop_pulse_past_period.json", "pulse_start"),
    ("loop_comparator_late.json", "comparator_delay"),
    ("loop_nan_gain.json", "gain1"),
    ("loop_truncated.json", "not valid JSON"),
    ("loop_missing_bandwidth.json", "bandwidth2"),
    ("loop_garbled_sum_cap.json", "sum_cap1"),
    ("loop_infinite_bandwidth.json", "bandwidth1"),
])
def test_bad_parameters_fail(name, key):
    with pytest.raises(ValueError, match=key):
        Loop.from_json(CASES / name)


@pytest.mark.parametrize("key, value", [
    ("gain2", True), ("gain2", math.inf), ("rin2", 0), ("noise2_white", -1e-9), ("width_jitter", 100e-9),
    ("delay_jitter", 100e-9), ("bandwidth2", 0), ("bandwidth1", -2e7), ("sum_cap2", -1e-13), ("sum_cap1", "3p"),
])
def test_impossible_values_fail(key, value):
    values = json.loads((CASES / "loop_corner.json").read_text())
    values[key] = value
    with pytest.raises(ValueError, match=key):
        Loop.from_dict(values)


def test_replace_is_checked(nominal):
    with pytest.raises(ValueError, match="pulse_width"):
        nominal.replace(pulse_width=-1e-9)


@pytest.mark.parametrize("arguments", [
    dict(level_fs=0.4, clocks=0),
    dict(level_fs=0.4, clocks=16.0),
    dict(level_fs=float("nan"), clocks=16),
    dict(level_fs=0.4, clocks=16, release=PERIOD),
    dict(level_fs=0.4, clocks=16, release=-1e-9),
    dict(level_fs=0.4, clocks=16, tone_hz=300e3),
])
def test_bad_run_arguments_fail(nominal, arguments):
    with pytest.raises(ValueError):
        loop.run(nominal, **arguments)


def test_charges_need_two_clocks(nominal):
    with pytest.raises(ValueError, match="two clocks"):
        loop.rdac1_charges(nominal, 0.4, 1)
