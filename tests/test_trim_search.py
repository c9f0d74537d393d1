"""The tester's search and report, on a DAC whose answer is known."""

import pytest

from wurtrim import trim


def linear_part(offset_mv, lsb_mv):
    """A part whose offset moves exactly one LSB a magnitude step, in the direction each sign asks."""
    codes = []

    def read(code):
        codes.append(code)
        sign, magnitude = trim.split(code)
        step = -lsb_mv if sign == trim.LOWERING_SIGN else lsb_mv
        return offset_mv + magnitude * step

    return read, codes


@pytest.mark.parametrize("offset_mv, sign", [(7.3, trim.LOWERING_SIGN), (-7.3, 1 - trim.LOWERING_SIGN)])
def test_injected_offset_of_either_sign(offset_mv, sign):
    read, codes = linear_part(offset_mv, 0.58)
    found = trim.search(read)
    # 7.3 / 0.58 is 12.59 LSB, so 13 leaves 0.24 mV and 12 leaves 0.34 mV
    assert trim.split(found.code) == (sign, 13)
    assert found.untrimmed_mv == pytest.approx(offset_mv)
    assert found.trimmed_mv == pytest.approx(-0.24 if offset_mv > 0 else 0.24, abs=1e-9)
    assert len(codes) == 1 + trim.MAGNITUDE_BITS


def test_exact_multiple_trims_to_zero():
    read, _ = linear_part(3.0, 0.5)
    found = trim.search(read)
    assert trim.split(found.code) == (trim.LOWERING_SIGN, 6)
    assert found.trimmed_mv == pytest.approx(0.0, abs=1e-12)


def test_offset_beyond_range_takes_full_scale():
    read, _ = linear_part(-25.0, 0.58)
    found = trim.search(read)
    assert trim.split(found.code) == (1 - trim.LOWERING_SIGN, trim.FULL_SCALE)
    assert found.trimmed_mv == pytest.approx(-25.0 + 31 * 0.58)


def test_search_reads_each_step_once_from_the_msb():
    read, codes = linear_part(9.0, 0.6)
    trim.search(read)
    magnitudes = [trim.split(code)[1] for code in codes]
    assert magnitudes[:2] == [0, 16]
    assert len(set(codes)) == len(codes)


def sample(trimmed_mv, untrimmed_mv=6.0, full_scale_mv=18.0):
    return trim.Sample(code=10, untrimmed_mv=untrimmed_mv, trimmed_mv=trimmed_mv * 0.5, full_scale_mv=full_scale_mv,
                       ratio=0.5, row_untrimmed_mv=untrimmed_mv, row_trimmed_mv=trimmed_mv, row_range_mv=full_scale_mv)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_unequal_samples_in_both_orders(order):
    parts = [linear_part(5.0, 0.6), linear_part(-11.1, 0.55)]
    results = [trim.search(parts[index][0]) for index in order]
    by_part = dict(zip(order, results))
    assert trim.split(by_part[0].code) == (trim.LOWERING_SIGN, 8)
    assert trim.split(by_part[1].code) == (1 - trim.LOWERING_SIGN, 20)
    samples = [sample(value) for value in (0.2, -0.9)]
    chosen = trim.worst([samples[index] for index in order])
    assert chosen.row_trimmed_mv == -0.9


def values(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if "=" in line)}


def test_negative_residual_reads_as_failing():
    printed = values(trim.report(sample(-1.8)))
    assert printed["offset_trimmed_mv"] == pytest.approx(1.8)
    assert printed["row_offset_after_mv"] == pytest.approx(-1.8)
    assert printed["offset_trimmed_mv"] > 1.5


def test_range_margin_is_range_less_offset():
    printed = values(trim.report(sample(0.1, untrimmed_mv=-21.0, full_scale_mv=18.0)))
    assert printed["range_margin_mv"] == pytest.approx(-3.0)
    assert printed["offset_untrimmed_mv"] == pytest.approx(21.0)


def test_missing_netlist_fails(tmp_path, capsys):
    status = trim.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")])
    assert status != 0
    assert "does not exist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("this is not a netlist\n")
    status = trim.main(["--netlist", str(garbled), "--out", str(tmp_path / "out")])
    assert status != 0
    assert "error" in capsys.readouterr().err


def part(trimmed_mv=0.2, untrimmed_mv=4.2, magnitude=7, feedback_ratio=0.5):
    code = trim.code_of(trim.sign_for(untrimmed_mv), magnitude)
    return trim.Sample(code, untrimmed_mv, trimmed_mv, 18.6, 0.5, feedback_ratio)


def test_a_trimmed_part_within_every_screen_passes():
    assert trim.verdict(part()) == []


@pytest.mark.parametrize("trimmed_mv, rejected", [(0.71, False), (0.73, True), (-0.73, True)])
def test_screening_limit_leaves_room_for_the_drift(trimmed_mv, rejected):
    # a 4 mV correction leaves 1.5 - 0.5 - 0.07 x 4 = 0.72 mV at trim
    sample = part(trimmed_mv=trimmed_mv, untrimmed_mv=trimmed_mv + 4.0 if trimmed_mv > 0 else trimmed_mv - 4.0)
    assert sample.screening_limit_mv == pytest.approx(0.72)
    reasons = trim.verdict(sample)
    assert bool(reasons) is rejected
    assert all("screening limit" in reason for reason in reasons)


def test_a_larger_correction_leaves_less_room():
    # 12 mV of correction leaves 0.16 mV, so the same 0.5 mV reading that passes at 4 mV is rejected
    assert trim.verdict(part(trimmed_mv=0.5, untrimmed_mv=4.5)) == []
    assert trim.verdict(part(trimmed_mv=0.5, untrimmed_mv=12.5, magnitude=20))


def test_full_scale_code_is_rejected_even_with_a_small_reading():
    reasons = trim.verdict(part(trimmed_mv=0.1, untrimmed_mv=-0.3, magnitude=trim.FULL_SCALE))
    assert len(reasons) == 1 and "full scale" in reasons[0]
    assert trim.verdict(part(magnitude=trim.FULL_SCALE - 1)) == []


@pytest.mark.parametrize("ratio, rejected", [(0.5029, False), (0.4971, False), (0.5031, True), (0.4969, True)])
def test_feedback_ratio_within_the_divider_tolerance(ratio, rejected):
    reasons = trim.verdict(part(feedback_ratio=ratio))
    assert bool(reasons) is rejected
    assert all("feedback ratio" in reason for reason in reasons)
