import json
import math
from dataclasses import dataclass, replace

import numpy as np

from .modulator import FULL_SCALE

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CLOCK_HZ = 32768.0
CURVE_SPAN = 0.4            # V, each side of zero, that a measured OTA curve must cover
SPAN_ROUNDING = 1e-6        # V, a simulator's sweep end may stop this short of its nominal value
SMALLEST_ERROR = 1e-9       # V, bottom of the settling table
LARGEST_ERROR = 20.0        # V, top of the settling table, far beyond any swing
TABLE_POINTS = 2501
TIE = 1e-12                 # V, rounding about the threshold that still counts as a tie, which decides 1


class ParameterError(Exception):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Curve:                # short-circuit current out of outp against inp - inn
    input: tuple
    tail: tuple
    output_current: tuple


@dataclass(frozen=True)
class Ota:
    dc_gain: float
    output_resistance: float        # ohm, per side
    transconductance: float         # S, i_outp / (inp - inn), outn taking the opposite
    input_capacitance: float        # F, per side
    output_capacitance: float       # F, per side
    quiescent_tail: float
    swing: float                    # V, differential output magnitude
    input_noise_density: float      # V/rtHz, differential, referred to the OTA input
    flicker_noise_at_1hz: float     # V/rtHz
    boost: Curve                    # p2, boost allowed
    hold: Curve                     # p1, boost held off


@dataclass(frozen=True)
class Capacitors:           # F, per side
    cs1: float
    ci1: float
    cl1: float
    cs2: float
    ci2: float
    cl2: float


@dataclass(frozen=True)
class Comparator:
    offset: float                       # V, differential, on x2
    regeneration_time_constant: float   # s
    decision_time: float                # s, from the clock edge until the decision must be valid


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temperature: float      # C
    capacitors: Capacitors
    ota1: Ota
    ota2: Ota
    comparator: Comparator


def _entry(data, key, path):
    if not isinstance(data, dict):
        raise ParameterError(f"{path or 'the parameter file'} must be a JSON object")
    if key not in data:
        raise ParameterError(f"missing key {path + '.' if path else ''}{key}")
    return data[key]


def _number(data, key, path, low=None, above=False):
    name = f"{path + '.' if path else ''}{key}"
    value = _entry(data, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is {value}, not a finite number")
    if low is not None and (value < low or (above and value == low)):
        raise ParameterError(f"{name} = {value:g} must be {'above' if above else 'at least'} {low:g}")
    return value


def _series(data, key, path):
    name = f"{path}.{key}"
    values = _entry(data, key, path)
    if not isinstance(values, list) or len(values) < 3:
        raise ParameterError(f"{name} must be a list of three numbers or more")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name}[{index}] is {value!r}, not a finite number")
    return tuple(float(value) for value in values)


def _curve(data, path):
    inputs = _series(data, "input", path)
    tail = _series(data, "tail", path)
    current = _series(data, "output_current", path)
    for key, values in (("tail", tail), ("output_current", current)):
        if len(values) != len(inputs):
            raise ParameterError(f"{path}.{key} has {len(values)} points and {path}.input has {len(inputs)}")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ParameterError(f"{path}.input must be strictly ascending")
    if inputs[0] > -CURVE_SPAN + SPAN_ROUNDING or inputs[-1] < CURVE_SPAN - SPAN_ROUNDING:
        raise ParameterError(f"{path}.input spans {inputs[0]:g} to {inputs[-1]:g} V and must cover "
                             f"-{CURVE_SPAN:g} to {CURVE_SPAN:g} V")
    if min(tail) <= 0:
        raise ParameterError(f"{path}.tail must be positive")
    curve = Curve(inputs, tail, current)
    if _odd_current(curve, np.array([CURVE_SPAN]))[0] <= 0:
        raise ParameterError(f"{path}.output_current gives no current that moves the output at {CURVE_SPAN:g} V")
    return curve


def _ota(data, path):
    block = _entry(data, path, "")
    values = {key: _number(block, key, path, low=0.0, above=True)
              for key in ("dc_gain", "output_resistance", "transconductance", "quiescent_tail", "swing")}
    values.update({key: _number(block, key, path, low=0.0)
                   for key in ("input_capacitance", "output_capacitance", "input_noise_density",
                               "flicker_noise_at_1hz")})
    return Ota(**values, boost=_curve(_entry(block, "boost", path), f"{path}.boost"),
               hold=_curve(_entry(block, "hold", path), f"{path}.hold"))


def parameters_from_dict(data):
    corner = _entry(data, "corner", "")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner must be a name, not {corner!r}")
    block = _entry(data, "capacitors", "")
    capacitors = Capacitors(**{key: _number(block, key, "capacitors", low=0.0, above=key[:2] in ("cs", "ci"))
                               for key in ("cs1", "ci1", "cl1", "cs2", "ci2", "cl2")})
    block = _entry(data, "comparator", "")
    comparator = Comparator(offset=_number(block, "offset", "comparator"),
                            regeneration_time_constant=_number(block, "regeneration_time_constant", "comparator",
                                                               low=0.0, above=True),
                            decision_time=_number(block, "decision_time", "comparator", low=0.0, above=True))
    return Parameters(corner=corner, vdd=_number(data, "vdd", "", low=0.0, above=True),
                      temperature=_number(data, "temp", "", low=-ZERO_CELSIUS, above=True),
                      capacitors=capacitors, ota1=_ota(data, "ota1"), ota2=_ota(data, "ota2"), comparator=comparator)


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: unreadable parameter file ({error})") from None
    try:
        return parameters_from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def ideal_parameters():
    """Infinite gain and speed, no noise and no offset, with the nominal capacitors of the integrators."""
    linear = Curve((-1.0, 0.0, 1.0), (1.0, 1.0, 1.0), (-1.0, 0.0, 1.0))
    ota = Ota(dc_gain=math.inf, output_resistance=math.inf, transconductance=math.inf, input_capacitance=0.0,
              output_capacitance=0.0, quiescent_tail=1.0, swing=math.inf, input_noise_density=0.0,
              flicker_noise_at_1hz=0.0, boost=linear, hold=linear)
    # Absolute zero removes kT/C, so noise=True still gives a noiseless run
    return Parameters(corner="ideal", vdd=1.8, temperature=-ZERO_CELSIUS,
                      capacitors=Capacitors(cs1=0.5e-12, ci1=1.0e-12, cl1=1.0e-12, cs2=0.1e-12, ci2=0.2e-12,
                                            cl2=0.2e-12),
                      ota1=ota, ota2=ota, comparator=Comparator(offset=0.0, regeneration_time_constant=1e-12,
                                                                decision_time=1e-6))


# SETTLING

def _odd_current(curve, error):
    """Current that pulls the output towards its final value, the mean of both signs so an OTA offset drops out."""
    inputs, current = np.asarray(curve.input), np.asarray(curve.output_current)
    return np.abs(np.interp(error, inputs, current) - np.interp(-error, inputs, current)) / 2


def _tail(curve, error):
    inputs, tail = np.asarray(curve.input), np.asarray(curve.tail)
    return (np.interp(error, inputs, tail) + np.interp(-error, inputs, tail)) / 2


def settling_table(rate, duration, smallest=SMALLEST_ERROR, largest=LARGEST_ERROR, points=TABLE_POINTS):
    """Fraction of an output error left after duration, for d|error|/dt = -rate(|error|).

    rate takes an array of error magnitudes. The equation is autonomous, so one trajectory from the largest error
    passes through every smaller one. Returns the errors, on a grid even in log, and the fractions left.
    """
    errors = np.geomspace(smallest, largest, points)
    speeds = np.asarray(rate(errors), dtype=float)
    if np.any(~np.isfinite(speeds)) or np.any(speeds <= 0):
        raise ParameterError("the settling rate must be positive and finite at every error")

    # time to fall from the largest error to each error, integrated in log of the error
    stretch = errors / speeds
    steps = (stretch[1:] + stretch[:-1]) / 2 * np.diff(np.log(errors))
    reached = np.concatenate([np.cumsum(steps[::-1])[::-1], [0.0]])

    # below the grid the error decays at the linear rate of the smallest error
    ends = reached + duration
    logs = np.interp(ends, reached[::-1], np.log(errors)[::-1])
    beyond = ends > reached[0]
    logs[beyond] = math.log(smallest) - (ends[beyond] - reached[0]) * speeds[0] / smallest
    return errors, np.exp(logs) / errors


class Settling:
    __slots__ = ("log_smallest", "inverse_step", "fractions", "largest", "moved", "complete")

    def __init__(self, errors=None, fractions=None):
        self.complete = errors is None
        if self.complete:
            return
        self.log_smallest = math.log(errors[0])
        self.inverse_step = (len(errors) - 1) / (math.log(errors[-1]) - self.log_smallest)
        self.fractions = [float(value) for value in fractions]
        self.largest = float(errors[-1])
        self.moved = self.largest * (1 - self.fractions[-1])

    def left(self, error):
        """Error at the end of the phase for an error at its start."""
        if self.complete or error == 0.0:
            return 0.0
        size = abs(error)
        if size >= self.largest:
            return math.copysign(size - self.moved, error)
        position = (math.log(size) - self.log_smallest) * self.inverse_step
        if position <= 0:
            return error * self.fractions[0]
        index = int(position)
        fraction = self.fractions[index] + (self.fractions[index + 1] - self.fractions[index]) * (position - index)
        return error * fraction


@dataclass(frozen=True)
class Connection:           # one OTA in one phase, per side
    beta: float             # feedback factor to the summing node
    load: float             # F, total at the output
    tau: float              # s, linear time constant at the quiescent tail


def _time_constant(ota, beta, load):
    if math.isinf(ota.transconductance):
        return 0.0
    # Both outputs move, so the differential rate is 2 gm. The OTA's own output conductance, 2 gm / A, adds to
    # the feedback's 2 gm beta.
    return load / (2 * ota.transconductance * (beta + 1 / ota.dc_gain))


def transfer_connection(ota, sampling, integrating, fixed_load):
    parasitic = ota.input_capacitance
    beta = integrating / (integrating + sampling + parasitic)
    load = fixed_load + ota.output_capacitance + integrating * (sampling + parasitic) / (integrating + sampling + parasitic)
    return Connection(beta, load, _time_constant(ota, beta, load))


def hold_connection(ota, integrating, fixed_load):
    parasitic = ota.input_capacitance
    beta = integrating / (integrating + parasitic)
    load = fixed_load + ota.output_capacitance + integrating * parasitic / (integrating + parasitic)
    return Connection(beta, load, _time_constant(ota, beta, load))


def phase_settling(ota, connection, curve, duration, slew_scale=1.0):
    """Settling of one phase: the output slews at SR(e), or settles at the linear rate where that is slower.

    e = beta (final - output) is the summing-node error. SR(e) = 2 I(e) / C from the measured curve, as both outputs
    move. The linear time constant shrinks as the tail grows, because gm follows the tail in weak inversion, so
    the boost speeds up the linear part as well as the slewing.
    """
    if math.isinf(ota.transconductance):
        return Settling()
    zero_tail = float(_tail(curve, np.array([0.0]))[0])

    def rate(error):
        summing = connection.beta * error
        slewing = slew_scale * 2 * _odd_current(curve, summing) / connection.load
        linear = error / connection.tau * _tail(curve, summing) / zero_tail
        return np.minimum(slewing, linear)

    return Settling(*settling_table(rate, duration))


# NOISE

def flicker_noise(density_at_1hz, samples, clock_hz, generator):
    """Samples of noise with a one-sided density of density_at_1hz² / f, shaped in frequency."""
    bins = samples // 2 + 1
    frequency = np.arange(bins) * clock_hz / samples
    power = np.zeros(bins)
    power[1:] = density_at_1hz ** 2 / frequency[1:] * clock_hz * samples / 2
    spectrum = np.sqrt(power / 2) * (generator.standard_normal(bins) + 1j * generator.standard_normal(bins))
    spectrum[-1] = 0.0
    return np.fft.irfft(spectrum, n=samples)


def _input_noise(parameters, cycles, clock_hz, generator, sampling, ota, transfer):
    """Noise at one integrator's input, at weight one: kT/C in each phase, sampled white and in-band flicker."""
    kt = BOLTZMANN * (parameters.temperature + ZERO_CELSIUS)
    sampled = generator.normal(0.0, math.sqrt(2 * kt / sampling), cycles)
    moved = generator.normal(0.0, math.sqrt(2 * kt / sampling), cycles)
    if ota.input_noise_density > 0 and transfer.tau > 0:
        moved += generator.normal(0.0, ota.input_noise_density / math.sqrt(4 * transfer.tau), cycles)
    if ota.flicker_noise_at_1hz > 0:
        moved += flicker_noise(ota.flicker_noise_at_1hz, cycles, clock_hz, generator)
    return sampled.tolist(), moved.tolist()


# LOOP

@dataclass(frozen=True)
class Run:
    bits: np.ndarray        # 1 where the DAC subtracts full scale
    x1: np.ndarray          # full-scale units, at each decision
    x2: np.ndarray


def _final_value(gain, sampling, integrating, parasitic):
    """Weights of the held state and of the sampled input in the finite-gain final value.

    Charge conservation at the summing node with gain A (thesis Appendix A, A.14), with the OTA input
    capacitance added to the node.
    """
    inverse = 0.0 if math.isinf(gain) else 1 / gain
    denominator = sampling * inverse + parasitic * inverse + integrating * (1 + inverse)
    return (integrating * (1 + inverse) + parasitic * inverse) / denominator, sampling / denominator


def simulate(parameters, inputs_fs, *, seed=1, noise=True, x1=0.0, x2=0.0, clock_hz=CLOCK_HZ, constant_tail=False,
             slew_scale=1.0, gain=None, cycles=None):
    inputs = np.asarray(inputs_fs, dtype=float)
    if inputs.ndim == 0:
        if cycles is None:
            raise ValueError("a single input needs a cycle count")
        inputs = np.full(int(cycles), float(inputs))
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be finite, one a cycle")
    if not (clock_hz > 0 and math.isfinite(clock_hz)):
        raise ValueError(f"clock {clock_hz} Hz must be positive")
    if not (slew_scale > 0 and math.isfinite(slew_scale)):
        raise ValueError(f"slew scale {slew_scale} must be positive")
    if gain is not None:
        if not gain > 0:
            raise ValueError(f"gain {gain} must be positive")
        parameters = replace(parameters, ota1=_with_gain(parameters.ota1, gain), ota2=_with_gain(parameters.ota2, gain))
    count = inputs.size
    phase = 0.5 / clock_hz
    caps = parameters.capacitors
    ota1, ota2 = parameters.ota1, parameters.ota2

    # CONNECTIONS AND SETTLING TABLES
    transfer1 = transfer_connection(ota1, caps.cs1, caps.ci1, caps.cl1)
    transfer2 = transfer_connection(ota2, caps.cs2, caps.ci2, caps.cl2)
    hold1 = hold_connection(ota1, caps.ci1, caps.cl1 + caps.cs2)
    hold2 = hold_connection(ota2, caps.ci2, caps.cl2)
    settle_transfer1 = phase_settling(ota1, transfer1, ota1.hold if constant_tail else ota1.boost, phase, slew_scale)
    settle_transfer2 = phase_settling(ota2, transfer2, ota2.hold if constant_tail else ota2.boost, phase, slew_scale)
    settle_hold1 = phase_settling(ota1, hold1, ota1.hold, phase, slew_scale)
    settle_hold2 = phase_settling(ota2, hold2, ota2.hold, phase, slew_scale)

    # CHARGE SHARING
    leak1, weight1 = _final_value(ota1.dc_gain, caps.cs1, caps.ci1, ota1.input_capacitance)
    leak2, weight2 = _final_value(ota2.dc_gain, caps.cs2, caps.ci2, ota2.input_capacitance)
    feedthrough1 = _feedthrough(ota1, caps.cs1, caps.ci1, caps.cl1)
    feedthrough2 = _feedthrough(ota2, caps.cs2, caps.ci2, caps.cl2)
    kept1 = _kept(ota1, caps.cs1, caps.ci1)
    kept2 = _kept(ota2, caps.cs2, caps.ci2)
    node1 = caps.cl1 + ota1.output_capacitance + _series_capacitance(caps.ci1, ota1.input_capacitance)
    kick = caps.cs2 / (node1 + caps.cs2)
    limit1, limit2 = ota1.swing, ota2.swing

    # NOISE AND COMPARATOR DRAWS
    streams = np.random.SeedSequence(seed).spawn(3)
    if noise:
        sampled1, moved1 = _input_noise(parameters, count, clock_hz, np.random.default_rng(streams[0]), caps.cs1, ota1,
                                        transfer1)
        sampled2, moved2 = _input_noise(parameters, count, clock_hz, np.random.default_rng(streams[1]), caps.cs2, ota2,
                                        transfer2)
    else:
        sampled1 = moved1 = sampled2 = moved2 = [0.0] * count
    comparator = parameters.comparator
    undecided = parameters.vdd * math.exp(-comparator.decision_time / comparator.regeneration_time_constant)
    coin = (np.random.default_rng(streams[2]).random(count) < 0.5).tolist()

    bits = [0] * count
    states1 = [0.0] * count
    states2 = [0.0] * count
    u = (inputs * FULL_SCALE).tolist()
    state1 = output1 = x1 * FULL_SCALE
    state2 = output2 = x2 * FULL_SCALE
    previous = output1      # start as if Cs2 already held x1, so the first cycle has no kick
    for cycle in range(count):
        states1[cycle] = output1
        states2[cycle] = output2

        # P1: DECISION, SAMPLING, HOLD
        margin = output2 - comparator.offset
        bit = coin[cycle] if abs(margin) < undecided else margin >= -TIE
        bits[cycle] = int(bit)
        level = FULL_SCALE if bit else -FULL_SCALE
        output1, output2 = _sample_phase(state1, output1, state2, output2, previous, kick, settle_hold1, settle_hold2,
                                         limit1, limit2)
        sample1 = output1 + sampled2[cycle]
        signal = u[cycle] + sampled1[cycle]

        # P2: TRANSFER
        state1, output1 = _transfer_phase(state1, output1, signal + moved1[cycle], u[cycle], level, leak1, weight1,
                                          feedthrough1, kept1, settle_transfer1, limit1)
        state2, output2 = _transfer_phase(state2, output2, sample1 + moved2[cycle], sample1, level, leak2, weight2,
                                          feedthrough2, kept2, settle_transfer2, limit2)
        previous = level

    return Run(bits=np.array(bits, dtype=int), x1=np.array(states1) / FULL_SCALE, x2=np.array(states2) / FULL_SCALE)


def _sample_phase(state1, output1, state2, output2, previous, kick, settle_hold1, settle_hold2, limit1, limit2):
    """p1: Cs2 leaves the previous DAC level for x1 and kicks OTA1, which recovers at its quiescent tail.

    Returns OTA1's output, which Cs2 samples when p1 ends, and OTA2's output, which only finishes its own settling.
    """
    output1 += kick * (previous - output1)
    output1 = _clip(state1 - settle_hold1.left(state1 - output1), limit1)
    output2 = _clip(state2 - settle_hold2.left(state2 - output2), limit2)
    return output1, output2


def _transfer_phase(state, output, charge_input, bottom_input, level, leak, weight, feedthrough, kept, settle, limit):
    """p2: the integrator moves towards its finite-gain final value from where its output stood.

    The bottom plate steps from the sampled input to the DAC level and first pushes the output the wrong way. An
    error left when p2 ends splits between Cs and the island; the island's part settles out in the next hold and
    the part on Cs is lost.
    """
    final = leak * state + weight * (charge_input - level)
    output += feedthrough * (level - bottom_input)
    output = _clip(final - settle.left(final - output), limit)
    return output + kept * (final - output), output


def _clip(value, limit):
    return limit if value > limit else -limit if value < -limit else value


def _series_capacitance(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


def _feedthrough(ota, sampling, integrating, fixed_load):
    """Output step for a unit step on the bottom plate of Cs, before the OTA has moved any charge."""
    parasitic = ota.input_capacitance
    node = fixed_load + ota.output_capacitance
    return sampling * integrating / ((sampling + parasitic) * (node + integrating) + integrating * node)


def _kept(ota, sampling, integrating):
    return (integrating + ota.input_capacitance) / (integrating + sampling + ota.input_capacitance)


def _with_gain(ota, gain):
    resistance = ota.output_resistance
    if math.isfinite(ota.dc_gain) and math.isfinite(resistance):
        resistance = math.inf if math.isinf(gain) else resistance * gain / ota.dc_gain
    return replace(ota, dc_gain=float(gain), output_resistance=resistance)
