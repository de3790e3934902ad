"""Behavioural model of the Lecmono loop, solved exactly between the events of each clock."""

import dataclasses
import json
import math
import numbers
from dataclasses import dataclass

import numpy as np

from model import measure

PERIOD = 1.953125e-6
FULL_SCALE = 0.8
DAC_LEVEL = 0.6

# loop coefficients in units of 1/T for the pulse from T/2 to 3T/4, and the state scaling
K1 = 4.0
K2 = 6.5
SCALE1 = 0.2
SCALE2 = 0.06

# Jitter may move an edge this many standard deviations before a pulse leaves its slot in the clock.
JITTER_MARGIN = 6.0

EITHER_SIGN = {"comparator_offset"}
NON_NEGATIVE = {"comparator_delay", "noise1_white", "noise1_flicker", "noise2_white", "noise2_flicker",
                "width_jitter", "delay_jitter", "sum_cap1", "sum_cap2"}
# an ideal OTA has infinite gain and bandwidth, which a JSON file can't hold
MAY_BE_INFINITE = {"gain1", "gain2", "bandwidth1", "bandwidth2"}


@dataclass(frozen=True, eq=False)
class StateSpace:
    """x' = a x + b_input vin + b_dac d(t) + the noise columns, with the comparator on x[-1].

    outputs holds the indices of V1 and V2 in x (all states when None). The current through Rdac1, from the
    summing node into the DAC, is charge x + dac_charge d.
    """

    a: np.ndarray
    b_input: np.ndarray
    b_dac: np.ndarray
    noise: tuple = ()  # (column, white, flicker) for each noise source
    outputs: tuple = None
    charge: np.ndarray = None
    dac_charge: float = 0.0


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{key} is not a number: {value!r}")
    return float(value)


def _check(loop):
    """Raise ValueError, naming the key, for a value that no circuit can have."""
    values = {field.name: _number(field.name, getattr(loop, field.name)) for field in dataclasses.fields(loop)}
    for key, value in values.items():
        if math.isnan(value) or (math.isinf(value) and key not in MAY_BE_INFINITE):
            raise ValueError(f"{key} is not finite: {value}")
        if key in NON_NEGATIVE and value < 0:
            raise ValueError(f"{key} is negative: {value}")
        if key not in NON_NEGATIVE and key not in EITHER_SIGN and value <= 0:
            raise ValueError(f"{key} must be positive: {value}")

    period = values["period"]
    start = values["pulse_start"]
    width = values["pulse_width"]
    decision = values.get("comparator_delay", 0.0)
    width_jitter = values["width_jitter"]
    delay_jitter = values["delay_jitter"]
    if start + width > period:
        raise ValueError(f"pulse_start + pulse_width ({start + width:.4g} s) is past the period ({period:.4g} s)")
    if decision > start / 2:
        raise ValueError(f"comparator_delay ({decision:.4g} s) is not well inside "
                         f"pulse_start ({start:.4g} s): at most half of it")
    if JITTER_MARGIN * width_jitter >= width:
        raise ValueError(f"width_jitter ({width_jitter:.4g} s) is too large for pulse_width ({width:.4g} s)")
    if start - JITTER_MARGIN * delay_jitter <= decision:
        raise ValueError(f"delay_jitter ({delay_jitter:.4g} s) can move the pulse ahead of the decision")
    if start + width + JITTER_MARGIN * (delay_jitter + width_jitter) > period:
        raise ValueError(f"delay_jitter and width_jitter ({delay_jitter:.4g}, {width_jitter:.4g} s) "
                         f"can move the pulse past the next sampling edge")


@dataclass(frozen=True)
class Loop:
    """The second-order loop as built: per-side elements of the two active-RC integrators, in SI units.

    V1' = Vin/(Rin1 C1) - d dac_level/(Rdac1 C1) - leak1 V1
    V2' = V1/(Rin2 C2) - d dac_level/(Rdac2 C2) - leak2 V2

    These hold for ideal OTAs. An OTA of finite bandwidth adds its summing node as a state (state_space).
    """

    period: float
    full_scale: float
    dac_level: float
    rin1: float
    rdac1: float
    c1: float
    rin2: float
    rdac2: float
    c2: float
    pulse_start: float
    pulse_width: float
    gain1: float
    gain2: float
    bandwidth1: float
    bandwidth2: float
    sum_cap1: float
    sum_cap2: float
    comparator_offset: float
    comparator_delay: float
    noise1_white: float
    noise1_flicker: float
    noise2_white: float
    noise2_flicker: float
    width_jitter: float
    delay_jitter: float

    def __post_init__(self):
        _check(self)

    @classmethod
    def nominal(cls):
        """The design values: ideal OTAs, no noise, no jitter, no offset."""
        rin1 = 400e3
        c1 = PERIOD / (SCALE1 * rin1)
        rin2 = 500e3
        c2 = SCALE1 * PERIOD / (SCALE2 * rin2)
        return cls(period=PERIOD, full_scale=FULL_SCALE, dac_level=DAC_LEVEL,
                   rin1=rin1, rdac1=DAC_LEVEL * PERIOD / (SCALE1 * FULL_SCALE * K1 * c1), c1=c1,
                   rin2=rin2, rdac2=DAC_LEVEL * PERIOD / (SCALE2 * FULL_SCALE * K2 * c2), c2=c2,
                   pulse_start=PERIOD / 2, pulse_width=PERIOD / 4,
                   gain1=math.inf, gain2=math.inf, bandwidth1=math.inf, bandwidth2=math.inf,
                   sum_cap1=0.0, sum_cap2=0.0, comparator_offset=0.0, comparator_delay=0.0,
                   noise1_white=0.0, noise1_flicker=0.0, noise2_white=0.0, noise2_flicker=0.0,
                   width_jitter=0.0, delay_jitter=0.0)

    @classmethod
    def from_dict(cls, values):
        """A loop from a mapping holding exactly the field names, every value a finite number."""
        if not isinstance(values, dict):
            raise ValueError("loop parameters must be a JSON object of names and values")
        names = [field.name for field in dataclasses.fields(cls)]
        for key in names:
            if key not in values:
                raise ValueError(f"{key} is missing")
        for key in values:
            if key not in names:
                raise ValueError(f"{key} is not a loop parameter")
        for key in names:
            if not math.isfinite(_number(key, values[key])):
                raise ValueError(f"{key} is not finite: {values[key]}")
        return cls(**{key: float(values[key]) for key in names})

    @classmethod
    def from_json(cls, path):
        with open(path) as stream:
            try:
                values = json.load(stream)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path} is not valid JSON: {error}") from None
        return cls.from_dict(values)

    def to_dict(self):
        return dataclasses.asdict(self)

    def replace(self, **changes):
        """A copy with some values changed, checked like a new loop."""
        return dataclasses.replace(self, **changes)

    @property
    def leak1(self):
        return (1 / self.rin1 + 1 / self.rdac1) / (self.gain1 * self.c1)

    @property
    def leak2(self):
        return (1 / self.rin2 + 1 / self.rdac2) / (self.gain2 * self.c2)

    def state_space(self):
        """V1 and V2, each after its own summing node e where its OTA has a finite bandwidth.

        With i the current into a summing node from its input and DAC resistors, an ideal OTA gives
        V' = i/C - leak V. A single-pole OTA (unity-gain angular frequency wu = gm1/Cc, DC gain A) drives
        its output as V' = wu e - (wu/A) V, and the summing node, which holds sum_cap besides C, follows
        (C + sum_cap) e' = i - C V'. Integrator 1 takes the input and the DAC, integrator 2 V1 and the DAC.
        """
        stages = [(self.rin1, self.rdac1, self.c1, self.gain1, self.bandwidth1, self.sum_cap1),
                  (self.rin2, self.rdac2, self.c2, self.gain2, self.bandwidth2, self.sum_cap2)]
        size = sum(2 if math.isfinite(stage[4]) else 1 for stage in stages)
        a = np.zeros((size, size))
        b_input = np.zeros(size)
        b_dac = np.zeros(size)
        noise2 = np.zeros(size)
        charge = np.zeros(size)
        outputs = []
        index = 0
        for number, (rin, rdac, c, gain, bandwidth, sum_cap) in enumerate(stages):
            into = 1 / rin
            feedback = 1 / rdac
            if math.isfinite(bandwidth):
                node, output = index, index + 1
                node_cap = c + sum_cap
                a[node, node] = -(into + feedback + c * bandwidth) / node_cap
                a[node, output] = c * bandwidth / (gain * node_cap)
                a[output, node] = bandwidth
                a[output, output] = -bandwidth / gain
                # the input and DAC currents enter at the summing node
                entry, scale = node, 1 / node_cap
                summing = np.eye(size)[node]
            else:
                output = index
                a[output, output] = -(into + feedback) / (gain * c)
                entry, scale = output, 1 / c
                # the summing node sits at V/A
                summing = np.eye(size)[output] / gain
            index = output + 1
            b_dac[entry] = -self.dac_level * feedback * scale
            if number == 0:
                b_input[entry] = into * scale
                charge = feedback * summing
            else:
                a[entry, outputs[0]] += into * scale
                noise2[entry] = into * scale
            outputs.append(output)

        # noise 1 is referred to the input, noise 2 adds to V1 on its way through Rin2
        noise = ((b_input, self.noise1_white, self.noise1_flicker),
                 (noise2, self.noise2_white, self.noise2_flicker))
        return StateSpace(a, b_input, b_dac, noise, outputs=tuple(outputs), charge=charge,
                          dac_charge=self.dac_level / self.rdac1)


@dataclass(frozen=True)
class FirstOrderLoop:
    """A first-order loop on the first integrator alone, ideal OTA: V1' = Vin/(Rin C) - d dac_level/(Rdac C)."""

    period: float
    full_scale: float
    dac_level: float
    rin: float
    rdac: float
    c: float
    pulse_start: float
    pulse_width: float
    comparator_offset: float
    width_jitter: float
    delay_jitter: float

    def __post_init__(self):
        _check(self)

    @classmethod
    def nominal(cls):
        loop = Loop.nominal()
        return cls(period=loop.period, full_scale=loop.full_scale, dac_level=loop.dac_level,
                   rin=loop.rin1, rdac=loop.rdac1, c=loop.c1,
                   pulse_start=loop.pulse_start, pulse_width=loop.pulse_width,
                   comparator_offset=0.0, width_jitter=0.0, delay_jitter=0.0)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def state_space(self):
        return StateSpace(a=np.zeros((1, 1)),
                          b_input=np.array([1 / (self.rin * self.c)]),
                          b_dac=np.array([-self.dac_level / (self.rdac * self.c)]))


def expm(matrices):
    """Matrix exponential of one matrix or a stack, by scaling and squaring of a Taylor series."""
    matrices = np.asarray(matrices, dtype=float)
    size = matrices.shape[-1]
    norm = np.abs(matrices).sum(axis=-1).max() if matrices.size else 0.0
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrices / 2.0 ** squarings

    # at a norm of 1/4 the 14th-order series is exact to rounding (next term below 1e-20)
    result = np.broadcast_to(np.eye(size), matrices.shape).copy()
    term = result.copy()
    for order in range(1, 15):
        term = np.einsum("...ij,...jk->...ik", term, scaled) / order
        result += term
    for _ in range(squarings):
        result = np.einsum("...ij,...jk->...ik", result, result)
    return result


def propagators(a, durations):
    """exp(a h) and the integral of exp(a s) from 0 to h, for every duration h."""
    size = len(a)
    durations = np.asarray(durations, dtype=float)
    augmented = np.zeros((size * 2, size * 2))
    augmented[:size, :size] = a
    augmented[:size, size:] = np.eye(size)
    blocks = expm(durations[..., None, None] * augmented)
    return blocks[..., :size, :size], blocks[..., :size, size:]


def evolve(matrix, durations, vectors):
    """exp(matrix h) v for one duration h, or for each duration with its own row v of vectors.

    Durations that differ, as jitter leaves them, take one exponential at their mean and a Taylor series of
    exp(matrix delta) v for each one's distance delta from it, which costs far less than an exponential
    each. Distances too long for a short series fall back to an exponential each.
    """
    durations = np.asarray(durations, dtype=float)
    vectors = np.asarray(vectors, dtype=float)
    if durations.ndim == 0:
        return vectors @ expm(durations * matrix).T
    vectors = np.broadcast_to(vectors, durations.shape + matrix.shape[:1])
    centre = float(durations.mean())
    distance = durations - centre
    reach = np.abs(matrix).sum(axis=-1).max() * np.abs(distance).max()
    if reach > 0.5:
        return np.einsum("...ij,...j->...i", expm(durations[..., None, None] * matrix), vectors)

    # the next term is at most reach^order/order! of the vector
    term = vectors.copy()
    total = vectors.copy()
    order = 0
    while reach ** (order + 1) / math.factorial(order + 1) > 1e-17:
        order += 1
        term = (term @ matrix.T) * (distance[..., None] / order)
        total += term
    return total @ expm(centre * matrix).T


def pulse_effect(system, period, start, end):
    """Change of the state at the next sampling edge from a pulse (d = +1) on [start, end] after an edge."""
    # the integral of exp(a s) b_dac from 0 to h is exp([[a, b_dac], [0, 0]] h) applied to the last unit vector
    size = len(system.a)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = system.a
    augmented[:size, size] = system.b_dac
    unit = np.eye(size + 1)[size]
    return (evolve(augmented, period - start, unit) - evolve(augmented, period - end, unit))[..., :size]


def pulse_response(system, period, start, width, clocks):
    """States at edges 1 to clocks after one pulse (d = +1) that follows edge 0, with no input."""
    transition, _ = propagators(system.a, period)
    state = pulse_effect(system, period, start, start + width)
    states = [state]
    for _ in range(clocks - 1):
        state = transition @ state
        states.append(state)
    return np.array(states)


def tone_drive(system, amplitude, omega, duration):
    """Map from (sin, cos) of the tone's phase at the start of an interval to the state change it drives."""
    size = len(system.a)
    augmented = np.zeros((size + 2, size + 2))
    augmented[:size, :size] = system.a
    augmented[:size, size] = amplitude * system.b_input
    augmented[size, size + 1] = omega
    augmented[size + 1, size] = -omega
    return expm(duration * augmented)[:size, size:]


def held_noise(rng, count, period, white, flicker):
    """Noise held over each clock, one-sided density white^2 + flicker^2/f, shaped in the FFT of the record."""
    frequency = np.fft.rfftfreq(count, period)
    density = white ** 2 + flicker ** 2 / np.where(frequency > 0, frequency, np.inf)
    spectrum = np.fft.rfft(rng.standard_normal(count)) * np.sqrt(density / (2 * period))
    return np.fft.irfft(spectrum, count)


def run(loop, level_fs, clocks, tone_hz=None, seed=0, release=0.0, noise=True, states=False):
    """Decisions (0 or 1) at the first `clocks` sampling edges after the integrators are released.

    The input is level_fs * full_scale, DC or the amplitude of a sine at tone_hz (phase zero at the
    sampling edge before the release). The states are zero at release seconds after that edge. With
    states=True V1 and V2 at the edges (volts, one row an edge) come back as well.
    """
    record = _simulate(loop, level_fs, clocks, tone_hz, seed, release, noise)
    if not states:
        return record.decisions
    outputs = record.system.outputs
    return record.decisions, record.states if outputs is None else record.states[:, list(outputs)]


@dataclass(frozen=True, eq=False)
class Charges:
    """Charge through Rdac1, from the summing node into the DAC, for the clock of each pulse (coulombs).

    window runs from the pulse's start to its end, clock from the edge that decided it to the next edge,
    and ideal is d dac_level width / Rdac1, what an ideal OTA's summing node would pass.
    """

    decisions: np.ndarray
    window: np.ndarray
    clock: np.ndarray
    ideal: np.ndarray

    def window_fraction(self):
        return measure.charge_fraction(self.window, self.ideal)

    def clock_fraction(self):
        return measure.charge_fraction(self.clock, self.ideal)


def rdac1_charges(loop, level_fs, clocks, tone_hz=None, seed=0, release=0.0, noise=True):
    """The run that run() makes with these arguments, and the charge through Rdac1 in each clock with a pulse.

    Each clock after edges 1 to clocks - 1 is solved again in three pieces, up to its pulse, the pulse and
    the rest, with the charge, the input and d carried as extra states of one exact system.
    """
    record = _simulate(loop, level_fs, clocks, tone_hz, seed, release, noise)
    if clocks < 2:
        raise ValueError(f"the charges need two clocks or more: {clocks}")
    system = record.system
    size = len(system.a)
    charge, sine, cosine, constant = range(size, size + 4)
    sources = list(range(size + 4, size + 4 + len(system.noise)))
    feedback = size + 4 + len(system.noise)
    matrix = np.zeros((feedback + 1, feedback + 1))
    matrix[:size, :size] = system.a
    matrix[:size, sine] = record.amplitude * system.b_input
    matrix[:size, constant] = system.b_input
    for index, (column, _, _) in zip(sources, system.noise):
        matrix[:size, index] = column
    matrix[:size, feedback] = system.b_dac
    matrix[charge, :size] = system.charge
    matrix[charge, feedback] = system.dac_charge
    matrix[sine, cosine] = record.omega
    matrix[cosine, sine] = -record.omega

    # the clock after each edge from 1 to clocks - 1, from its edge state with the input's phase and noise
    edges = np.arange(1, clocks)
    d = 2.0 * record.decisions[:-1] - 1.0
    start = record.pulse_start[edges]
    end = record.pulse_end[edges]
    state = np.zeros((len(edges), feedback + 1))
    state[:, :size] = record.states[:-1]
    if record.omega:
        state[:, sine] = np.sin(record.omega * edges * loop.period)
        state[:, cosine] = np.cos(record.omega * edges * loop.period)
    else:
        state[:, constant] = record.amplitude
    for index, values in zip(sources, record.held):
        state[:, index] = values[edges]

    # up to the pulse, the pulse, the rest of the clock
    pieces = [start, end - start, loop.period - end]
    if not record.jittered:
        pieces = [piece[0] for piece in pieces]
    before = evolve(matrix, pieces[0], state)
    before[:, feedback] = d
    during = evolve(matrix, pieces[1], before)
    during[:, feedback] = 0.0
    after = evolve(matrix, pieces[2], during)
    return Charges(decisions=record.decisions, window=during[:, charge] - before[:, charge],
                   clock=after[:, charge], ideal=d * system.dac_charge * (end - start))


@dataclass(frozen=True, eq=False)
class _Record:
    system: StateSpace
    decisions: np.ndarray
    states: np.ndarray
    amplitude: float
    omega: float
    held: list
    pulse_start: np.ndarray
    pulse_end: np.ndarray
    jittered: bool


def _simulate(loop, level_fs, clocks, tone_hz, seed, release, noise):
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ValueError(f"clocks must be a positive whole number: {clocks!r}")
    if not math.isfinite(level_fs):
        raise ValueError(f"level_fs is not finite: {level_fs}")
    period = loop.period
    if not 0 <= release < period:
        raise ValueError(f"release ({release} s) must lie within the clock period after an edge")
    if tone_hz is not None and not 0 < tone_hz < 0.5 / period:
        raise ValueError(f"tone_hz ({tone_hz} Hz) must lie between 0 and half the clock rate")

    system = loop.state_space()
    rng = np.random.default_rng(seed)
    amplitude = level_fs * loop.full_scale
    omega = 0.0 if tone_hz is None else 2 * math.pi * tone_hz

    # Clock 0 runs from the release to edge 1, clock k from edge k to edge k + 1.
    times = period * np.arange(clocks, dtype=float)
    transition, integral = propagators(system.a, period)
    first_length = period - release
    _, first_integral = propagators(system.a, first_length)

    # input
    if tone_hz is None:
        drive = np.tile(amplitude * integral @ system.b_input, (clocks, 1))
        first_drive = amplitude * first_integral @ system.b_input
    else:
        drive = (tone_drive(system, amplitude, omega, period) @ np.stack([np.sin(omega * times),
                                                                          np.cos(omega * times)])).T
        first_drive = tone_drive(system, amplitude, omega, first_length) @ [math.sin(omega * release),
                                                                     math.cos(omega * release)]

    # noise, one value a clock for each source
    held = []
    for column, white, flicker in system.noise:
        if not noise or (white == 0 and flicker == 0):
            held.append(np.zeros(clocks))
            continue
        held.append(held_noise(rng, clocks, period, white, flicker))
        drive += np.outer(held[-1], integral @ column)
        first_drive = first_drive + held[-1][0] * first_integral @ column

    # DAC pulses: each starts pulse_start after its decision and ends pulse_width later
    pulse_start = np.full(clocks, loop.pulse_start)
    pulse_end = pulse_start + loop.pulse_width
    jittered = noise and (loop.delay_jitter > 0 or loop.width_jitter > 0)
    if jittered:
        pulse_start = pulse_start + loop.delay_jitter * rng.standard_normal(clocks)
        pulse_end = pulse_start + loop.pulse_width + loop.width_jitter * rng.standard_normal(clocks)
        # Keep every pulse inside its own clock. With the checked margin of six deviations this
        # clips about two pulses in 10^9.
        pulse_start = np.clip(pulse_start, 0.0, period)
        pulse_end = np.clip(pulse_end, pulse_start, period)
        pulse = pulse_effect(system, period, pulse_start, pulse_end)
    else:
        pulse = np.tile(pulse_effect(system, period, loop.pulse_start, loop.pulse_start + loop.pulse_width),
                        (clocks, 1))

    # comparator at each edge, then one whole clock of input, noise and pulse
    state = first_drive
    decisions = np.zeros(clocks, dtype=int)
    history = np.zeros((clocks, len(state)))
    offset = loop.comparator_offset
    for edge in range(1, clocks + 1):
        d = 1.0 if state[-1] > offset else -1.0
        decisions[edge - 1] = d > 0
        history[edge - 1] = state
        if edge < clocks:
            state = transition @ state + drive[edge] + d * pulse[edge]
    return _Record(system, decisions, history, amplitude, omega, held, pulse_start, pulse_end, jittered)
