"""The tester procedure on the whole circuit, with offsets whose size is known."""

import re
from pathlib import Path

import pytest

from wurtrim import kit, trim

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = kit.ROOT / "netlist" / "wurtrim.spice"


def injected(folder, millivolts):
    path = Path(folder) / f"injected_{millivolts:+g}.spice"
    path.write_text(f"* Wurtrim with {millivolts:+g} mV at its input\n"
                    f".include {CASES / 'wurtrim_injected_offset.spice'}\n.param injected_mv={millivolts}\n")
    return path


def trimmed(folder, netlist):
    header = Path(folder) / "header.spice"
    header.write_text(kit.header(kit.corner("tt")))
    bench = trim.Bench(netlist, header, Path(folder) / Path(netlist).stem)
    found = trim.search(bench.read)
    bench.close()
    return found


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("injected")
    return {millivolts: trimmed(folder, injected(folder, millivolts)) for millivolts in (0, 4, -4)}


@pytest.mark.parametrize("millivolts", [4, -4])
def test_reading_moves_by_the_injected_offset(searches, millivolts):
    moved = searches[millivolts].untrimmed_mv - searches[0].untrimmed_mv
    assert moved == pytest.approx(millivolts, abs=0.05)


@pytest.mark.parametrize("millivolts", [4, -4])
def test_injected_offset_of_either_sign_is_trimmed(searches, millivolts):
    found = searches[millivolts]
    sign, magnitude = trim.split(found.code)
    assert sign == trim.sign_for(found.untrimmed_mv)
    # an LSB is about 0.63 mV at tt, so 4 mV and more needs at least 5 steps
    assert magnitude >= 5
    assert abs(found.trimmed_mv) < 0.45


def run(arguments, capsys):
    status = trim.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def per_sample(text):
    blocks = re.split(r"(?m)^sample \d+ \(seed (\d+)\):$", text)[1:]
    return {int(seed): body.split("worst_sample")[0].strip() for seed, body in zip(blocks[::2], blocks[1::2])}


def test_two_unequal_samples_in_both_orders(tmp_path, capsys):
    first = run(["--netlist", str(BLOCKS), "--seed", "3", "--seed", "8", "--out", str(tmp_path / "a")], capsys)
    second = run(["--netlist", str(BLOCKS), "--seed", "8", "--seed", "3", "--out", str(tmp_path / "b")], capsys)
    assert first[0] == second[0] == 0
    forward, backward = per_sample(first[1]), per_sample(second[1])
    assert forward == backward
    assert forward[3] != forward[8]
    worst = [float(re.search(r"worst_offset_after_mv = (\S+)", out)[1]) for out in (first[1], second[1])]
    assert worst[0] == worst[1]


def test_make_trim_writes_code_and_both_offsets(tmp_path, capsys):
    status, out, _ = run(["--netlist", str(BLOCKS), "--out", str(tmp_path)], capsys)
    assert status == 0
    for name in ("code", "offset_before_mv", "offset_after_mv"):
        assert re.search(rf"(?m)^{name} = -?\d", out)
    result = (tmp_path / "trim_result.txt").read_text()
    assert "verdict: pass" in result and "rejected = 0" in result
    assert float(re.search(r"feedback_ratio = (\S+)", result)[1]) == pytest.approx(0.5, abs=0.002)


def test_offset_beyond_the_range_is_rejected(tmp_path, capsys):
    status, _, err = run(["--netlist", str(injected(tmp_path, 25)), "--out", str(tmp_path / "out")], capsys)
    assert status == trim.REJECT_STATUS
    assert "rejected" in err
    result = (tmp_path / "out" / "trim_result.txt").read_text()
    assert "verdict: reject" in result and "rejected = 1" in result
    assert re.search(r"(?m)^code_magnitude = 31$", result)
    assert "full scale" in result and "screening limit" in result
    assert "feedback ratio" not in result


def test_open_divider_leg_is_rejected_on_its_feedback_ratio(tmp_path, capsys):
    status, _, _ = run(["--netlist", str(CASES / "wurtrim_open_divider.spice"), "--out", str(tmp_path)], capsys)
    assert status == trim.REJECT_STATUS
    result = (tmp_path / "trim_result.txt").read_text()
    assert float(re.search(r"feedback_ratio = (\S+)", result)[1]) == pytest.approx(1.0, abs=0.01)
    assert re.search(r"(?m)^reject: the feedback ratio", result)


def test_sign_off_bench_exits_zero_on_a_rejected_part(tmp_path, capsys):
    status, out, _ = run(["--netlist", str(injected(tmp_path, 25)), "--out", str(tmp_path / "out"), "--no-reject-exit"],
                         capsys)
    assert status == 0
    assert "rejected = 1" in out


def test_broken_netlist_fails(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt wurtrim vdd vss vin vout trim5 trim4 trim3 trim2 trim1 trim0\nxnothing vdd vss missing_block\n.ends\n")
    status, _, err = run(["--netlist", str(broken), "--out", str(tmp_path / "out")], capsys)
    assert status != 0
    assert "trim: error" in err


def test_wiring_alone_names_the_missing_blocks(tmp_path, capsys):
    status, _, err = run(["--netlist", str(CASES / "wurtrim_wiring_only.spice"), "--out", str(tmp_path)], capsys)
    assert status == 1
    assert "does not define wurtrim_bias, wurtrim_core, wurtrim_divider" in err
    assert "netlist/wurtrim.spice includes them all" in err


def test_one_missing_block_is_named(tmp_path, capsys):
    partial = tmp_path / "partial.spice"
    partial.write_text(f".include {kit.ROOT / 'netlist' / 'wurtrim_bias.spice'}\n"
                       f".include {kit.ROOT / 'netlist' / 'wurtrim_core.spice'}\n")
    status, _, err = run(["--netlist", str(partial), "--out", str(tmp_path / "out")], capsys)
    assert status == 1
    assert "does not define wurtrim_divider;" in err


def test_failed_trim_removes_an_earlier_result(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "trim_result.txt").write_text("code = 37\n")
    status, _, _ = run(["--netlist", str(CASES / "wurtrim_wiring_only.spice"), "--out", str(out)], capsys)
    assert status == 1
    assert not (out / "trim_result.txt").exists()
