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


def two_port(vd_a, current_a, out_a, vd_b, current_b, out_b):
    """Gain A and output impedance Z of out = A vd - Z i, from two excitations of the same circuit."""
    determinant = -vd_a * current_b + vd_b * current_a
    if np.any(np.abs(determinant) == 0):
        raise SimulationError("the two excitations are not independent")
    gain = (-out_a * current_b + out_b * current_a) / determinant
    impedance = (vd_a * out_b - vd_b * out_a) / determinant
    return gain, impedance


def capacitance(frequency, admittance, point):
    """The capacitance of an admittance's imaginary part at one frequency."""
    return at(frequency, admittance, point).imag / (2 * math.pi * point)


def dc_gain(frequency, gain):
    """The DC gain of a response whose lowest point may already lie past its dominant pole: |A| / cos(phase)."""
    value = at(frequency, gain, frequency[0])
    lag = -math.atan2(value.imag, value.real)
    if not 0 <= lag < math.radians(60):
        raise SimulationError(f"the response lags {math.degrees(lag):.1f} degrees at {frequency[0]:g} Hz, past one pole")
    return abs(value) / math.cos(lag)


def gain_bandwidth(frequency, gain, dc, decades=2.0):
    """|A| f at the frequency where |A| has fallen the given decades below its DC value."""
    level = dc / 10 ** decades
    return level * falling_crossing(frequency, gain, level)


def open_loop(frequency, a0, gbw, f2, q2, fz, rout, load_admittance):
    """The model's open-loop gain into its load, as model/wurtrim_core.va writes it (frequencies in Hz)."""
    s = 1j * np.asarray(frequency, dtype=float)
    behind = a0 * (1 + s / fz) / ((1 + s * a0 / gbw) * (1 + s / (q2 * f2) + (s / f2) ** 2))
    return behind / (1 + rout * np.asarray(load_admittance))


REFINEMENTS = 3


def _closed_loop_error(frequency, target, beta, load_admittance, a0, rout, gbw, f2, q2, fz):
    gain = open_loop(frequency, a0, gbw, f2, q2, fz, rout, load_admittance)
    return (np.abs(np.log(gain / (1 + gain * beta) / target)) ** 2).sum(axis=-1)


def fit_closed_loop(frequency, closed_loop, beta, load_admittance, a0, gbw, rout, crossover, span=(0.05, 1.0), points=30):
    """gbw, f2, q2 and fz whose closed loop A/(1 + A beta) best matches the transistors' over a band.

    The band runs from span[0] to span[1] times the closed loop's -3 dB frequency: settling to 0.1 %
    is made by what lies below that frequency, and the slow parts of it sit a decade or more lower.
    Least squares on the
    complex logarithm, on a coarse grid (gbw within 30 % of the open-loop reading, f2 from the crossover
    to 15 times it, q2 from 0.4 to 3, fz from half the crossover to 100 times it) and then on finer ones
    around the best point, each spanning one step of the last either side. Returns the four values and
    the residual.
    """
    bandwidth = falling_crossing(frequency, closed_loop, abs(closed_loop[0]) / math.sqrt(2))
    where = np.exp(np.linspace(math.log(bandwidth * span[0]), math.log(bandwidth * span[1]), points))
    target, beta_at, load_at = (np.array([at(frequency, values, point) for point in where])
                                for values in (closed_loop, beta, load_admittance))
    axes = [gbw * np.exp(np.linspace(-0.3, 0.3, 9)),
            crossover * np.exp(np.linspace(0, math.log(15), 24)),
            np.exp(np.linspace(math.log(0.4), math.log(3), 8)),
            crossover * np.exp(np.linspace(math.log(0.5), math.log(100), 30))]
    for _ in range(REFINEMENTS + 1):
        grids = np.meshgrid(*axes, indexing="ij")
        error = _closed_loop_error(where, target, beta_at, load_at, a0, rout, *(grid[..., None] for grid in grids))
        best = np.unravel_index(np.argmin(error), error.shape)
        # the finer grid spans one coarse step either side of the best point, on a log scale
        axes = [np.exp(np.linspace(math.log(axis[max(index - 1, 0)]), math.log(axis[min(index + 1, len(axis) - 1)]), 7))
                for axis, index in zip(axes, best)]
        values = [grid[best] for grid in grids]
    return (*values, float(error[best]))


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
