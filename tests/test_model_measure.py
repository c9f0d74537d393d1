"""The model fit's measurements, each on a signal whose answer is known."""

import math

import numpy as np
import pytest

from wurtrim import measure, model
from wurtrim.kit import SimulationError

FREQUENCY = np.logspace(3, 10, 281)


def single_pole(dc, pole, frequency=FREQUENCY):
    return dc / (1 + 1j * frequency / pole)


def test_wrdata_real_and_complex_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency  v(a)  v(a)  v(b)\n 1.0e3 1.0 -2.0 3.0\n 2.0e3 0.5 -1.0 4.0\n")
    data = measure.read_wrdata(path)
    assert data["frequency"].tolist() == [1e3, 2e3]
    assert data["v(a)"].tolist() == [1 - 2j, 0.5 - 1j]
    assert data["v(b)"].tolist() == [3.0, 4.0]


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 1e-9 0.4\n 2e-9 zero\n", " time v(out)\n 1 2 3\n 4 5 6\n"])
def test_wrdata_refuses_empty_garbled_or_ragged(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        measure.read_wrdata(path)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_falling_crossing_of_a_single_pole():
    # 1000 with its pole at 1 kHz falls through 1 at sqrt(1000^2 - 1) kHz
    assert measure.falling_crossing(FREQUENCY, single_pole(1000, 1e3), 1.0) == pytest.approx(1e6, rel=2e-3)


def test_falling_crossing_that_never_happens():
    with pytest.raises(SimulationError, match="never falls"):
        measure.falling_crossing(FREQUENCY, np.full(FREQUENCY.size, 0.5), 1.0)


def test_at_refuses_a_point_outside_the_sweep():
    with pytest.raises(SimulationError, match="outside"):
        measure.at(FREQUENCY, single_pole(10, 1e6), 1.0)


def test_tian_loop_gain_of_an_ideal_loop():
    # an input that takes no current: the injected current all flows on through the probe
    loop = 50 / (1 + 1j * FREQUENCY / 1e6)
    inn = 1 / (1 + loop)
    fb = -loop / (1 + loop)
    assert np.allclose(measure.tian_loop_gain(inn, fb, np.ones(FREQUENCY.size)), loop)


@pytest.mark.parametrize("poles", [(1e5, 3e7), (3e7, 1e5)])
def test_phase_margin_of_two_poles_in_either_order(poles):
    loop = 1000 / ((1 + 1j * FREQUENCY / poles[0]) * (1 + 1j * FREQUENCY / poles[1]))
    crossover, margin = measure.phase_margin(FREQUENCY, loop)
    # |T| = 1 where f^2 (1 + (f/p2)^2) = (1000 p1)^2 with p1 = 1e5 and p2 = 3e7
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * (1e8 / 3e7) ** 2)) / 2) * 3e7
    assert crossover == pytest.approx(expected, rel=5e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e5) + math.atan(expected / 3e7)), abs=0.3)


def test_two_port_recovers_gain_and_impedance():
    gain, impedance = 3000 / (1 + 1j * FREQUENCY / 1e4), 400 + 1j * FREQUENCY * 1e-6
    vd_a, current_a = np.full(FREQUENCY.size, 1e-3), np.full(FREQUENCY.size, 2e-4)
    vd_b, current_b = np.full(FREQUENCY.size, -2e-4), np.full(FREQUENCY.size, 1.0)
    found_gain, found_impedance = measure.two_port(vd_a, current_a, gain * vd_a - impedance * current_a,
                                                   vd_b, current_b, gain * vd_b - impedance * current_b)
    assert np.allclose(found_gain, gain) and np.allclose(found_impedance, impedance)


def test_two_port_refuses_dependent_excitations():
    ones = np.ones(4)
    with pytest.raises(SimulationError, match="independent"):
        measure.two_port(ones, ones, ones, 2 * ones, 2 * ones, 2 * ones)


def test_capacitance_of_an_admittance():
    assert measure.capacitance(FREQUENCY, 1e-6 + 2j * math.pi * FREQUENCY * 450e-15, 2e7) == pytest.approx(450e-15, rel=1e-6)


def test_dc_gain_from_a_point_past_the_pole():
    frequency = np.logspace(3, 9, 100)
    assert measure.dc_gain(frequency, single_pole(4000, 800, frequency)) == pytest.approx(4000, rel=1e-9)


def test_dc_gain_refuses_a_response_already_two_poles_down():
    frequency = np.logspace(6, 9, 50)
    with pytest.raises(SimulationError, match="past one pole"):
        measure.dc_gain(frequency, single_pole(4000, 1e3, frequency) / (1 + 1j * frequency / 1e5))


def test_gain_bandwidth_of_a_single_pole():
    assert measure.gain_bandwidth(FREQUENCY, single_pole(4000, 1e4), 4000) == pytest.approx(4e7, rel=1e-3)


def test_closed_loop_fit_finds_the_parameters_that_made_it():
    a0, rout, truth = 4000, 400, dict(gbw=45e6, f2=100e6, q2=1.2, fz=70e6)
    load = 1 / 16e3 + 2j * math.pi * FREQUENCY * 2e-12
    beta = 0.5 / (1 + 1j * FREQUENCY / 70e6)
    gain = measure.open_loop(FREQUENCY, a0, truth["gbw"], truth["f2"], truth["q2"], truth["fz"], rout, load)
    closed = gain / (1 + gain * beta)
    crossover = measure.phase_margin(FREQUENCY, gain * beta)[0]
    gbw, f2, q2, fz, residual = measure.fit_closed_loop(FREQUENCY, closed, beta, load, a0, 40e6, rout, crossover)
    assert gbw == pytest.approx(truth["gbw"], rel=0.05)
    assert f2 == pytest.approx(truth["f2"], rel=0.1)
    assert q2 == pytest.approx(truth["q2"], rel=0.15)
    assert fz == pytest.approx(truth["fz"], rel=0.15)
    assert residual < 1e-2


def test_max_slope_keeps_each_edge_apart():
    time = np.linspace(0, 200e-9, 2001)
    # up at 50 V/us from 10 ns to 20 ns, down at 30 V/us from 100 ns to 110 ns
    value = np.interp(time, [0, 10e-9, 20e-9, 100e-9, 110e-9, 200e-9], [0.4, 0.4, 0.9, 0.9, 0.6, 0.6])
    assert measure.max_slope(time, value, 0, 95e-9, rising=True) == pytest.approx(50e6, rel=1e-6)
    assert measure.max_slope(time, value, 95e-9, 200e-9, rising=False) == pytest.approx(30e6, rel=1e-6)
    with pytest.raises(SimulationError, match="never falls"):
        measure.max_slope(time, value, 0, 95e-9, rising=False)


@pytest.mark.parametrize("t_model, t_transistor, expected", [(30.0, 40.0, 25.0), (40.0, 30.0, 100 / 3)])
def test_settle_error_in_both_orders(t_model, t_transistor, expected):
    assert measure.settle_error_pct(t_model, t_transistor) == pytest.approx(expected)


def test_settle_error_refuses_a_time_that_is_not_positive():
    with pytest.raises(SimulationError):
        measure.settle_error_pct(30.0, 0.0)


@pytest.mark.parametrize("errors, expected", [({"rise": 12.0, "fall": 3.0}, ("rise", 12.0)), ({"rise": 3.0, "fall": 12.0}, ("fall", 12.0))])
def test_worst_edge_in_both_orders(errors, expected):
    assert measure.worst(errors) == expected


def test_offset_correction_moves_each_figure_by_the_model_miss():
    start = model.Parameters(a0=4000, gbw=4e7, f2=1e8, q2=1, fz=6e7, sr_rise=5e7, sr_fall=5e7, cinp=5e-13, cinn=5e-13,
                             rout=400, vos0=1e-3, lsb_lower=0.6e-3, lsb_raise=0.6e-3, iq=4.5e-4)
    # the model read 0.1 mV low at code 0 and its full scales 0.31 mV short of the transistors' each way
    fixed = model.corrected_offsets(start, (1.0, -17.6, 19.6), (0.9, -17.39, 19.19))
    assert fixed.vos0 == pytest.approx(1.1e-3)
    assert fixed.lsb_lower == pytest.approx(0.6e-3 + 0.31e-3 / 31)
    assert fixed.lsb_raise == pytest.approx(0.6e-3 + 0.31e-3 / 31)


def test_runner_refuses_a_missing_model_and_a_netlist_with_the_top_level(tmp_path):
    header, osdi, netlist = tmp_path / "header.spice", tmp_path / "model.osdi", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0\n.ends\n")
    with pytest.raises(SimulationError, match="compiled model"):
        model.Runner(netlist, header, osdi, tmp_path)
    osdi.write_bytes(b"\0")
    with pytest.raises(SimulationError, match="top level"):
        model.Runner(netlist, header, osdi, tmp_path)


def test_model_deck_swaps_the_core_and_keeps_the_header_supply(tmp_path):
    header, osdi, netlist = tmp_path / "header.spice", tmp_path / "model.osdi", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.62\n")
    osdi.write_bytes(b"\0")
    netlist.write_text(".subckt wurtrim_core vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0\n.ends\n")
    runner = model.Runner(netlist, header, osdi, tmp_path)
    parameters = model.Parameters(a0=4000, gbw=4e7, f2=1e8, q2=1, fz=6e7, sr_rise=5e7, sr_fall=5e7, cinp=5e-13,
                                  cinn=5e-13, rout=400, vos0=0, lsb_lower=6e-4, lsb_raise=6e-4, iq=4.5e-4)
    deck = runner.deck("settling.sp", parameters)
    assert "xcore vdd vss vin fb vout vbp vbt trim5 trim4 trim3 trim2 trim1 trim0 wurtrim_core_model" in deck
    assert f"pre_osdi {osdi.resolve()}" in deck and ".param vdd=1.8" not in deck
    transistors = runner.deck("settling.sp")
    assert "wurtrim_core_model" not in transistors and "pre_osdi" not in transistors


def test_fit_reading_refuses_a_data_file_without_a_vector(tmp_path):
    # the closed loop's copy is missing from the data file
    (tmp_path / "model_fit_ac.txt").write_text(" frequency v(vin_v) v(vin_v)\n 1e3 0 0\n 2e3 0 0\n")
    found = {"offset_code0_mv": [0.5], "offset_lower_mv": [-18.0], "offset_raise_mv": [19.0], "core_supply_ma": [0.45]}
    with pytest.raises(SimulationError, match="lacks the vector"):
        model.read_fit(tmp_path, found)


def test_fit_reading_refuses_a_log_without_its_offsets(tmp_path):
    with pytest.raises(SimulationError, match="offset_code0_mv"):
        model.only({}, "offset_code0_mv")
