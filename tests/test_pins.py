"""The LEF reading behind the datasheet's pin table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import pins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_size_and_pins_of_a_known_abstract():
    width, height, found = pins.lef_pins((CASES / "two_pins.lef").read_text())
    assert (width, height) == (40.0, 25.5)
    assert found["vin"] == ("input", "analog", [("met3", 10.0, 0.0, 10.4, 0.5)])
    direction, use, shapes = found["vdd"]
    assert (direction, use) == ("inout", "power")
    assert shapes == [("met1", 0.0, 23.5, 40.0, 25.5), ("met2", 39.5, 5.0, 40.0, 6.0)]


def test_edges_are_told_apart():
    assert pins.edge_of(40.0, 25.5, 10.0, 0.0, 10.4, 0.5) == "bottom"
    assert pins.edge_of(40.0, 25.5, 0.0, 23.5, 40.0, 25.5) == "left, right, top"
    assert pins.edge_of(40.0, 25.5, 39.5, 5.0, 40.0, 6.0) == "right"
    assert pins.edge_of(40.0, 25.5, 5.0, 5.0, 6.0, 6.0) == "inside"


def test_an_abstract_without_its_size_is_refused():
    text = (CASES / "two_pins.lef").read_text().replace("SIZE 40.000 BY 25.500 ;", "")
    with pytest.raises(ValueError, match="no macro SIZE"):
        pins.lef_pins(text)


def test_a_pin_without_a_rectangle_is_refused():
    text = (CASES / "two_pins.lef").read_text().replace("        RECT 10.000 0.000 10.400 0.500 ;\n", "")
    with pytest.raises(ValueError, match="pin vin has no rectangle"):
        pins.lef_pins(text)


def test_a_garbled_rectangle_is_refused():
    text = (CASES / "two_pins.lef").read_text().replace("RECT 10.000 0.000 10.400 0.500", "RECT 10.000 0.000")
    with pytest.raises(ValueError, match="does not read"):
        pins.lef_pins(text)


def test_a_missing_file_fails(tmp_path, capsys):
    assert pins.print_lef(tmp_path / "absent.lef") == 1
    assert "absent.lef" in capsys.readouterr().err


def test_obstructions_of_a_known_abstract():
    text = (CASES / "two_pins.lef").read_text()
    assert pins.lef_obstructions(text) == {"met1": [(0.0, 0.0, 40.0, 25.5)]}
    assert pins.uncovered(40.0, 25.5, [(0.0, 0.0, 40.0, 25.5)]) == 0.0
    # two boxes that overlap leave a known hole: 40 x 25.5 less 20 x 25.5 and 30 x 10 in the other half
    assert pins.uncovered(40.0, 25.5, [(0.0, 0.0, 20.0, 25.5), (10.0, 0.0, 40.0, 10.0)]) == pytest.approx(20.0 * 15.5)
    assert pins.uncovered(40.0, 25.5, []) == pytest.approx(40.0 * 25.5)


def test_an_abstract_without_obstructions_is_refused():
    text = (CASES / "two_pins.lef").read_text()
    with pytest.raises(ValueError, match="no OBS section"):
        pins.lef_obstructions(text[:text.index("  OBS")] + "END sample\nEND LIBRARY\n")


def test_the_ip_obstructs_every_metal_over_its_outline():
    # The abstract that make lef writes: obstructions and pins together must cover the whole outline on
    # every metal, so that no chip wire passes over the IP. Magic cuts the obstruction back from each pin
    # by about a spacing, to leave the pin reachable, so a pin counts with a margin of 0.5 um around it.
    path = Path(__file__).resolve().parent.parent / "build" / "layout" / "wurtrim.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lef first")
    text = path.read_text()
    width, height, found = pins.lef_pins(text)
    blocked = pins.lef_obstructions(text)
    margin = 0.5
    for metal in ("met1", "met2", "met3", "met4", "met5"):
        reach = [(x1 - margin, y1 - margin, x2 + margin, y2 + margin) for _, _, shapes in found.values()
                 for layer, x1, y1, x2, y2 in shapes if layer == metal]
        assert pins.uncovered(width, height, blocked.get(metal, []) + reach) == pytest.approx(0.0, abs=1e-6), metal
    # and without the obstructions, the pins alone leave the outline open
    assert pins.uncovered(width, height, []) == pytest.approx(width * height)
