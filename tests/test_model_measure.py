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


def test_admittances_negate_the_holding_currents_and_refuse_a_missing_one(tmp_path):
    path = tmp_path / "stages_ac.txt"
    names = [f"i(v.xa_{driven}.v{net})" for driven in ("a", "b") for net in ("a", "b")]
    # holding currents at two frequencies: Y = [[1m + j w 1p, -j w 1p], [-2m, 3m]] at 1 MHz and 2 MHz
    rows = []
    for frequency in (1e6, 2e6):
        w = 2 * math.pi * frequency
        y = [[1e-3 + 1j * w * 1e-12, -1j * w * 1e-12], [-2e-3, 3e-3]]
        currents = [-y[net][driven] for driven in range(2) for net in range(2)]
        rows.append(" ".join([f"{frequency:e}"] + [f"{part:e}" for value in currents for part in (value.real, value.imag)]))
    path.write_text(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n" + "\n".join(rows) + "\n")
    frequency, matrix = measure.admittances(measure.read_wrdata(path), ("a", "b"), path)
    assert frequency.tolist() == [1e6, 2e6]
    assert matrix[1, 0, 0] == pytest.approx(1e-3 + 2j * math.pi * 2e6 * 1e-12)
    assert matrix[0, 1, 0] == pytest.approx(-2e-3) and matrix[0, 0, 1].imag < 0
    with pytest.raises(SimulationError, match=r"lacks the vector i\(v\.xa_a\.vc\)"):
        measure.admittances(measure.read_wrdata(path), ("a", "c"), path)


@pytest.mark.parametrize("gm_over_i, nu", [(20.0, 0.04), (8.0, 0.04), (25.0, 0.03)])
def test_ekv_law_through_a_point_has_its_current_and_slope(gm_over_i, nu):
    i_s, vth = measure.ekv_through(0.5, 30e-6, gm_over_i * 30e-6, nu)
    assert measure.ekv(0.5, i_s, vth, nu) == pytest.approx(30e-6, rel=1e-9)
    slope = (measure.ekv(0.5 + 1e-6, i_s, vth, nu) - measure.ekv(0.5 - 1e-6, i_s, vth, nu)) / 2e-6
    assert slope == pytest.approx(gm_over_i * 30e-6, rel=1e-5)


def test_ekv_law_refuses_a_slope_beyond_weak_inversion():
    # gm/I can't exceed 1/nu, 25 per volt at nu = 40 mV
    assert measure.ekv_through(0.5, 30e-6, 30 * 30e-6, 0.04) is None


def test_ekv_fit_finds_the_law_of_a_swept_current():
    v = np.linspace(0.0, 0.9, 451)
    current = measure.ekv(v, 2e-5, 0.45, 0.035)
    gm = (measure.ekv(0.5 + 1e-7, 2e-5, 0.45, 0.035) - measure.ekv(0.5 - 1e-7, 2e-5, 0.45, 0.035)) / 2e-7
    i_s, vth, nu = measure.fit_ekv(v, current, 0.5, float(measure.ekv(0.5, 2e-5, 0.45, 0.035)), gm, 4)
    assert nu == pytest.approx(0.035, rel=0.02)
    assert vth == pytest.approx(0.45, abs=2e-3)
    with pytest.raises(SimulationError, match="fewer than five"):
        measure.fit_ekv(v, -current, 0.5, 1e-5, 2e-4, 4)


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


def parameters(**offsets):
    values = {"vos0": 0.0, "lsb_lower": 6e-4, "lsb_raise": 6e-4, "iq": 4.5e-4} | offsets
    return model.Parameters({name: 1.0 for name in model.STAGE_FIELDS}, **values)


def test_offset_correction_moves_each_figure_by_the_model_miss():
    start = parameters(vos0=1e-3)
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
    deck = runner.deck("settling.sp", parameters())
    assert "xcore vdd vss vin fb vout vbp vbt trim5 trim4 trim3 trim2 trim1 trim0 wurtrim_core_model" in deck
    assert f"pre_osdi {osdi.resolve()}" in deck and ".param vdd=1.8" not in deck
    transistors = runner.deck("settling.sp")
    assert "wurtrim_core_model" not in transistors and "pre_osdi" not in transistors


def test_model_card_reads_back_and_refuses_a_missing_or_extra_value():
    card = parameters(vos0=2e-4).card()
    values = {key: float(value) for key, value in (word.split("=") for word in card.split()[3:])}
    assert model.Parameters.from_card(dict(values)) == parameters(vos0=2e-4)
    with pytest.raises(SimulationError, match="rz"):
        model.Parameters.from_card({key: value for key, value in values.items() if key != "rz"})
    with pytest.raises(SimulationError, match="gbw"):
        model.Parameters.from_card(values | {"gbw": 4e7})


def test_runner_renames_the_ota_nets_of_a_flat_core_and_writes_parameter_values(tmp_path):
    header, osdi = tmp_path / "header.spice", tmp_path / "model.osdi"
    header.write_text(".param vdd=1.62\n")
    osdi.write_bytes(b"\0")
    hierarchical, flat = tmp_path / "cells.spice", tmp_path / "extracted.spice"
    hierarchical.write_text(".subckt wurtrim_core vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0\n"
                            "xota vdd vss inp inn out vbp n1 n2 wurtrim_ota\n.ends\n")
    flat.write_text(".subckt wurtrim_core vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0\n"
                    "X1 out xota_vcn xota_cas vss sky130_fd_pr__nfet_01v8 w=10 l=0.5\n.ends\n")
    values = {"v_tail": "0.93", "v_cas": "0.19"}
    deck = model.Runner(hierarchical, header, osdi, tmp_path).deck("model_stages.sp", values=values)
    assert "vtail xcore.xota.tail tail 0" in deck and "xcore.xota_tail" not in deck
    deck = model.Runner(flat, header, osdi, tmp_path).deck("model_stages.sp", values=values)
    assert "vtail xcore.xota_tail tail 0" in deck and "xcore.xota.tail" not in deck
    assert " v_tail=0.93 " in deck and " v_cas=0.19" in deck and " v_n1=0.45 " in deck
    assert model.Runner(flat, header, osdi, tmp_path).vdd() == 1.62


def test_runner_refuses_a_header_without_one_supply(tmp_path):
    header, osdi, netlist = tmp_path / "header.spice", tmp_path / "model.osdi", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    osdi.write_bytes(b"\0")
    netlist.write_text(".subckt wurtrim_core vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0\n.ends\n")
    with pytest.raises(SimulationError, match="0 times"):
        model.Runner(netlist, header, osdi, tmp_path).vdd()


def test_fit_reading_refuses_a_data_file_without_a_vector(tmp_path):
    # the current copy's probe is missing from the data file
    (tmp_path / "model_fit_ac.txt").write_text(" frequency v(inn_v) v(inn_v) v(fb_v) v(fb_v)\n 1e3 0 0 0 0\n 2e3 0 0 0 0\n")
    found = {"offset_code0_mv": [0.5], "offset_lower_mv": [-18.0], "offset_raise_mv": [19.0], "core_supply_ma": [0.45]}
    with pytest.raises(SimulationError, match="lacks the vector"):
        model.read_fit(tmp_path, found)


def test_fit_reading_refuses_a_log_without_its_offsets(tmp_path):
    with pytest.raises(SimulationError, match="offset_code0_mv"):
        model.only({}, "offset_code0_mv")
