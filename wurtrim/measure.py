"""Measurements that the model fit takes from ngspice's waveforms: each is small and has its own tests."""

import math
from pathlib import Path

import numpy as np

from .kit import SimulationError


def read_wrdata(path):
    """{vector: array} from a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    A complex vector has two columns under its name (real, imaginary) and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise SimulationError(f"{path} has no header of vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path} has {rows.shape} values under {len(names)} names")
    data, column = {names[0]: rows[:, 0]}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            data[name] = rows[:, column]
            column += 1
    return data


def _increasing(x, name="scale"):
    x = np.asarray(x, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise SimulationError(f"the {name} must rise through at least two points")
    return x


def falling_crossing(frequency, magnitude, level):
    """The first frequency at which magnitude falls through level, interpolated on log scales."""
    frequency = _increasing(frequency, "frequency")
    magnitude = np.abs(np.asarray(magnitude))
    for index in range(len(frequency) - 1):
        high, low = magnitude[index], magnitude[index + 1]
        if high >= level > low:
            fraction = math.log(high / level) / math.log(high / low)
            return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
    raise SimulationError(f"the magnitude never falls through {level:g}")


def at(frequency, values, point):
    """A complex response at one frequency, interpolated on a log frequency scale."""
    frequency = _increasing(frequency, "frequency")
    if not frequency[0] <= point <= frequency[-1]:
        raise SimulationError(f"{point:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = np.asarray(values)
    where = np.log(frequency)
    real = np.interp(math.log(point), where, values.real)
    imaginary = np.interp(math.log(point), where, np.imag(values))
    return complex(real, imaginary)


def tian_loop_gain(inn_v, fb_v, probe_i):
    """Tian's loop gain from the voltage-injection copy's inn and fb and the current copy's probe current."""
    inn_v, fb_v, probe_i = (np.asarray(vector) for vector in (inn_v, fb_v, probe_i))
    return (probe_i * (inn_v - fb_v) - inn_v) / ((2 - probe_i) * inn_v - (1 - probe_i) * fb_v)


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin (degrees) of a loop gain that starts large and positive."""
    crossover = falling_crossing(frequency, loop_gain, 1.0)
    phase = np.interp(math.log(crossover), np.log(frequency), np.unwrap(np.angle(loop_gain)))
    return crossover, 180.0 + math.degrees(phase)


def admittances(data, nets, path):
    """The admittance matrix Y[f, i, j] of held nets from the AC copies of benches/model_stages.sp.

    data is the AC run's vectors as read_wrdata reads them from path. Copy xa_J drives net J with 1 V of
    AC and holds the others; the current that the holding source of net I pushes into the core is Y[I, J].
    ngspice reports a source's current flowing into its positive node, so it is negated.
    """
    frequency = _increasing(data["frequency"].real, "frequency")
    matrix = np.zeros((frequency.size, len(nets), len(nets)), dtype=complex)
    for column, driven in enumerate(nets):
        for row, net in enumerate(nets):
            name = f"i(v.xa_{driven}.v{net})"
            if name not in data:
                raise SimulationError(f"{path} lacks the vector {name}")
            matrix[:, row, column] = -data[name]
    return frequency, matrix


def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def ekv(v, i_s, vth, nu):
    """Drain current of the model's EKV-style law, is ln(1 + exp((v - vth) / 2 nu))^2."""
    return i_s * softplus((np.asarray(v, dtype=float) - vth) / (2 * nu)) ** 2


def ekv_through(v0, i0, gm, nu):
    """is and vth of the law through current i0 with slope gm at v0, for a given nu; None where no law can.

    The law's gm/I is sigmoid(x) / (nu softplus(x)), which falls from 1/nu in weak inversion towards zero.
    """
    ratio = gm * nu / i0
    if not 0 < ratio < 1:
        return None
    low, high = -60.0, 400.0
    for _ in range(100):
        middle = (low + high) / 2
        if 1 / (1 + math.exp(-middle)) / float(softplus(middle)) > ratio:
            low = middle
        else:
            high = middle
    x = (low + high) / 2
    return i0 / float(softplus(x)) ** 2, v0 - 2 * nu * x


def fit_ekv(v, current, v0, i0, gm, ceiling):
    """(is, vth, nu) of the law through (v0, i0) with slope gm that best follows a swept current.

    Only the points from zero to ceiling times i0 count, the range a stage covers in a step. nu is searched
    on a log grid from 10 mV to 200 mV.
    """
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    inside = (current > 0) & (current < ceiling * i0)
    if inside.sum() < 5:
        raise SimulationError(f"fewer than five swept points between 0 and {ceiling * i0:g} A")
    best = None
    for nu in np.exp(np.linspace(math.log(0.01), math.log(0.2), 300)):
        law = ekv_through(v0, i0, gm, nu)
        if law is None:
            continue
        error = float(np.sum((ekv(v[inside], *law, nu) - current[inside]) ** 2))
        if best is None or error < best[0]:
            best = (error, *law, float(nu))
    if best is None:
        raise SimulationError(f"no law has gm/I = {gm / i0:.3g} per volt")
    return best[1:]


def max_slope(time, value, start, stop, rising):
    """The steepest slope of a waveform between two times: most positive if rising, else most negative, as a magnitude."""
    time = _increasing(time, "time")
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise SimulationError(f"fewer than three points between {start:g} and {stop:g} s")
    slope = np.diff(value[inside]) / np.diff(time[inside])
    steepest = slope.max() if rising else -slope.min()
    if steepest <= 0:
        raise SimulationError(f"the waveform never {'rises' if rising else 'falls'} between {start:g} and {stop:g} s")
    return steepest


def settle_error_pct(t_model, t_transistor):
    """|t_model - t_transistor| / t_transistor, in percent."""
    if not t_transistor > 0 or not t_model > 0:
        raise SimulationError(f"settling times must be positive: model {t_model}, transistors {t_transistor}")
    return abs(t_model - t_transistor) / t_transistor * 100.0


def worst(errors):
    """The larger of the settling errors, with its edge's name."""
    if not errors:
        raise SimulationError("no settling error to compare")
    return max(errors.items(), key=lambda item: item[1])
