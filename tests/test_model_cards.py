"""The committed model cards: the library's generator, and the instantiation example run on them."""

import re

import pytest

from wurtrim import cards, kit, model
from wurtrim.kit import SimulationError


def card_text(vos0):
    stage = {name: 1.0 for name in model.STAGE_FIELDS}
    return model.Parameters(stage, vos0=vos0, lsb_lower=6e-4, lsb_raise=6e-4, iq=4.5e-4).card() + "\n"


def test_library_holds_one_card_for_each_corner_with_its_own_values(tmp_path):
    for number, corner in enumerate(kit.corners()):
        (tmp_path / corner.name).mkdir()
        (tmp_path / corner.name / "model_result.txt").write_text(f"settle_error_pct = 3\n{card_text(number * 1e-4)}")
    text = cards.library(tmp_path, "abc1234")
    assert "commit abc1234" in text
    for number, corner in enumerate(kit.corners()):
        assert f".model wurtrim_core_{corner.name} wurtrim_core_va\n" in text
    # each card's values follow on continuation lines, the last corner's offset among them
    assert re.search(r"\bvos0=0\.0004(\s|$)", text) and all(line.startswith(("*", ".model", "+ ")) for line in text.split("\n") if line)


def test_library_refuses_a_corner_without_its_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_result.txt").write_text(card_text(0.0))
    with pytest.raises(SimulationError, match="does not exist"):
        cards.library(tmp_path, "abc1234")


def test_example_settles_the_step_on_the_committed_cards():
    # the model needs make model first, as CI does before the tests
    if not (kit.ROOT / "build" / "model" / "wurtrim_core.osdi").is_file():
        pytest.fail("build/model/wurtrim_core.osdi is missing: run make model first")
    assert 20 < cards.example() < 80


def test_example_defines_the_core_only_as_the_model():
    # an included netlist that also defines wurtrim_core would put the transistors back in its place
    from wurtrim import trim

    example = kit.ROOT / "model" / "example.sp"
    text = example.read_text()
    included = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    netlists = [example.parent / name for name in included if name.startswith("../netlist/")]
    assert netlists, "the example includes no block netlist"
    for path in netlists:
        assert "wurtrim_core" not in trim.subcircuits(path), f"{path.name} defines wurtrim_core"
    assert text.lower().count(".subckt wurtrim_core ") == 1
