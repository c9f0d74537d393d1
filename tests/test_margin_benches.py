"""The overload, full-scale settling and loop-margin benches' arithmetic, on stand-ins with known answers."""

import math
from pathlib import Path

import pytest

from wurtrim import kit
from wurtrim.kit import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = kit.ROOT / "benches"
TOP_LINE = ".include ../netlist/wurtrim.spice"
PROBE_LINE = ".include loop_probe.inc"


def run_bench(folder, bench, stand_in):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert TOP_LINE in text
    text = text.replace(TOP_LINE, f".include {stand_in}").replace(PROBE_LINE, f".include {BENCHES / 'loop_probe.inc'}")
    return kit.values(kit.run(text, folder, bench))


def test_overload_recovery_of_a_known_pole(tmp_path):
    found = run_bench(tmp_path, "overload", CASES / "overload_known_recovery.spice")
    # 0.85 V back to 0.65 V through 10 ns reaches 0.5 mV after 10 ns ln(0.85 / 0.5e-3) = 74.4 ns, counted
    # from the middle of the input's 1 ns edge (0.63 ns after 400 ns, where the clipped drive starts falling)
    assert found["t_recover_ns"] == [pytest.approx(0.63 + 10 * math.log(0.85 / 0.5e-3), abs=0.3)]
    assert found["output_overloaded_v"] == [pytest.approx(1.5, abs=1e-6)]
    assert found["output_final_v"] == [pytest.approx(0.65, abs=1e-6)]
    assert found["vbp_kick_mv"] == [pytest.approx(0, abs=1e-6)]


def test_overload_recovery_counts_a_slow_creep(tmp_path):
    found = run_bench(tmp_path, "overload", CASES / "overload_slow_tail.spice")
    # a 2 us pole never comes within 0.5 mV of the value 1.1 us later until near its end
    assert found["t_recover_ns"][0] > 900


def test_overload_without_top_level_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, "overload", CASES / "psrr_no_top.spice")


def test_loop_margins_of_three_equal_poles(tmp_path):
    found = run_bench(tmp_path, "stability", CASES / "loop_three_poles.spice")
    # T = 2 / (1 + j x)^3: |T| = 1 at x = sqrt(2^(2/3) - 1), and the phase reaches -180 degrees at
    # x = tan 60 degrees, where |T| = 2 / 8
    x = math.sqrt(2 ** (2 / 3) - 1)
    phase_margin = 180 - 3 * math.degrees(math.atan(x))
    assert found["pm_deg"] == [pytest.approx(phase_margin, abs=0.1)] * 2
    assert found["gain_margin_db"] == [pytest.approx(20 * math.log10(4), abs=0.05)] * 2
    assert found["crossover_mhz"] == [pytest.approx(10 * x, rel=0.01)] * 2
    assert found["phase_crossover_mhz"] == [pytest.approx(10 * math.sqrt(3), rel=0.01)] * 2


def test_full_scale_settling_moves_the_input_by_each_code_offset(tmp_path):
    found = run_bench(tmp_path, "settling_trim", CASES / "trim_code_offsets.spice")
    # the shift is what the code's own offset asks of the input, of its own sign for each code
    assert found["input_shift_sign0_mv"] == [pytest.approx(5.0, abs=1e-3)]
    assert found["input_shift_sign1_mv"] == [pytest.approx(-6.0, abs=1e-3)]
    for sign in (0, 1):
        assert found[f"output_low_sign{sign}_v"] == [pytest.approx(0.4, abs=1e-6)]
        assert found[f"output_high_sign{sign}_v"] == [pytest.approx(0.9, abs=1e-6)]
    # 0.5 V through 10 ns reaches 0.5 mV after 10 ns ln(1000) = 69.1 ns, from the middle of the 1 ns edge
    expected = 0.5 + 10 * math.log(1000)
    assert found["t_settle_ns"] == [pytest.approx(expected, abs=0.3)] * 4


BENCH_WINDOWS = [("settling", "t_settle_ns", 300), ("settling_trim", "t_settle_ns", 300), ("overload", "t_recover_ns", 1100)]


@pytest.mark.parametrize("bench, name, window", BENCH_WINDOWS)
def test_an_output_that_barely_moves_reads_the_whole_window(tmp_path, bench, name, window):
    found = run_bench(tmp_path, bench, CASES / "stuck_output.spice")
    assert found[name] and all(value == pytest.approx(window) for value in found[name])


@pytest.mark.parametrize("bench, name, window", BENCH_WINDOWS)
def test_an_output_that_never_moves_fails_the_run(tmp_path, bench, name, window):
    # no exit from the band to find, so the measure fails and with it the run
    with pytest.raises(SimulationError):
        run_bench(tmp_path, bench, CASES / "still_output.spice")


def test_settling_of_a_known_pole(tmp_path):
    found = run_bench(tmp_path, "settling", CASES / "trim_code_offsets.spice")
    # code 0 takes the stand-in's 5 mV offset, so the output sits 10 mV low: within the 50 mV window
    assert found["step_reached"] == [1]
    assert found["t_settle_ns"] == [pytest.approx(0.5 + 10 * math.log(1000), abs=0.3)] * 2
