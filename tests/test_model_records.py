"""The model records' own readings: the settling time of one step and the fitted card of a run."""

import math

import numpy as np
import pytest

from wurtrim import records
from wurtrim.kit import SimulationError


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 300e-9, 30001)
    # 0.5 V step with a 6 ns time constant: |error| falls through 0.5 mV at 6 ns * ln(1000)
    value = 0.9 - 0.5 * np.exp(-time / 6e-9)
    assert records.settle_time(time, value, 0.0, 295e-9) == pytest.approx(6e-9 * math.log(1000), rel=1e-3)


def test_settle_time_counts_the_last_exit_of_a_ring():
    time = np.linspace(0, 300e-9, 30001)
    # a ring that crosses the band edge many times before it stays inside
    value = 0.9 + 0.01 * np.exp(-time / 20e-9) * np.cos(2 * math.pi * time / 10e-9)
    last = time[np.nonzero(np.abs(value - value[-1]) > records.BAND)[0][-1]]
    assert records.settle_time(time, value, 0.0, 300e-9) == pytest.approx(last)


def test_settle_time_of_a_step_already_inside_the_band():
    time = np.linspace(0, 100e-9, 101)
    assert records.settle_time(time, np.full(time.size, 0.6), 0.0, 100e-9) == 0.0


def test_card_of_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        records.card_of(tmp_path)
    (tmp_path / "model_result.txt").write_text("settle_error_pct = 3\n.model wurtrim_core_fit wurtrim_core_va a0=4000 gbw=oops\n")
    with pytest.raises(SimulationError, match="does not read"):
        records.card_of(tmp_path)
    (tmp_path / "model_result.txt").write_text("settle_error_pct = 3\n")
    with pytest.raises(SimulationError, match="0 model cards"):
        records.card_of(tmp_path)
