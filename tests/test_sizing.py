"""The sizing script's arithmetic, on numbers whose answer is known."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "gmid"))
import size  # noqa: E402


def test_diffusion_of_one_finger():
    assert size.diffusion(4, 1) == pytest.approx((1.16, 1.16, 8.58, 8.58))


def test_diffusion_shares_inner_strips():
    # five fingers of 4 um: six strips, three drains and three sources
    assert size.diffusion(20, 5) == pytest.approx((3.48, 3.48, 25.74, 25.74))
    # four fingers: two drains inside, three sources with both ends
    ad, as_, pd, ps = size.diffusion(16, 4)
    assert (ad, as_) == pytest.approx((2 * 1.16, 3 * 1.16))


def test_gains_with_the_divider_in_the_load():
    devices = {"xm2": {"gm": 1e-3, "gds": 1e-5}, "xm4": {"gm": 2e-3, "gds": 1e-5},
               "xm6": {"gm": 4e-3, "gds": 2e-5}, "xm8": {"gm": 3e-3, "gds": 3e-5},
               "xm7": {"gm": 1e-3, "gds": 2e-5}}
    first, second = size.gains(devices, 1 / 16e3)
    assert first == pytest.approx(20 * math.log10(50))
    # ro6 + ro8 + gm8 ro8 ro6 = 50k + 33.3k + 5M
    cascoded = 1 / (1 / 2e-5 + 1 / 3e-5 + 3e-3 / (3e-5 * 2e-5))
    assert second == pytest.approx(20 * math.log10(4e-3 / (cascoded + 2e-5 + 1 / 16e3)))


def test_cascode_lifts_the_second_stage():
    devices = {"xm2": {"gm": 1e-3, "gds": 1e-5}, "xm4": {"gm": 2e-3, "gds": 1e-5},
               "xm6": {"gm": 4e-3, "gds": 2e-5}, "xm8": {"gm": 3e-3, "gds": 3e-5},
               "xm7": {"gm": 1e-3, "gds": 2e-5}}
    _, cascoded = size.gains(devices, 0)
    devices["xm8"] = {"gm": 1e-9, "gds": 1e3}
    _, plain = size.gains(devices, 0)
    # without the cascode the load is ro6 || ro7, 25 kOhm; with it, about ro7 alone
    assert plain == pytest.approx(20 * math.log10(4e-3 / 4e-5), abs=0.01)
    assert cascoded > plain + 5


def write_table(folder, rows):
    path = Path(folder) / "nfet_01v8_tt.csv"
    lines = ["length_um,vgs,gm_id,id_w,gm_gds,ft_hz,vdsat,vth"]
    lines += [f"1,{vgs},{gm_id},{id_w},100,1e9,0.1,0.5" for vgs, gm_id, id_w in rows]
    path.write_text("\n".join(lines) + "\n")


def test_width_from_current_density(tmp_path):
    write_table(tmp_path, [(0.5, 25, 1e-7), (0.6, 20, 1e-6), (0.7, 10, 4e-6), (0.8, 5, 1e-5)])
    device = size.Device("xm9", "nfet_01v8", "test", 15, 1.0, 25e-6, 5)
    point = size.chosen(tmp_path, device)
    # halfway between gm/ID 20 and 10: 2.5 uA/um, so 25 uA needs 10 um
    assert point["id_w"] == pytest.approx(2.5e-6)
    assert point["width"] == pytest.approx(10.0)


def test_missing_table_fails(tmp_path):
    device = size.Device("xm9", "nfet_01v8", "test", 15, 1.0, 25e-6, 5)
    with pytest.raises(SystemExit):
        size.chosen(tmp_path, device)


def test_gm_id_outside_the_table_fails(tmp_path):
    write_table(tmp_path, [(0.6, 20, 1e-6), (0.7, 10, 4e-6)])
    device = size.Device("xm9", "nfet_01v8", "test", 40, 1.0, 25e-6, 5)
    with pytest.raises(SystemExit):
        size.chosen(tmp_path, device)
