#!/usr/bin/env python3
"""Print a drawn cell's ports as a table, from its GDS labels or from its LEF abstract."""

import argparse
import re
import sys

# sky130 label and drawing layers of the metals that carry ports
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL, DRAWING = 5, 20


def ports(path):
    """(name, metal, x, y, edge) of every port label of the top cell, and the cell's outline."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    outline = top.dbbox()
    found = []
    for number, metal in METALS.items():
        labels = layout.find_layer(number, LABEL)
        drawing = layout.find_layer(number, DRAWING)
        if labels is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(drawing)) if drawing is not None else db.Region()
        for shape in top.shapes(labels).each():
            if not shape.is_text():
                continue
            x, y = shape.dtext.x, shape.dtext.y
            spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if (metal_region & db.Region(spot)).is_empty():
                raise SystemExit(f"pins: the label {shape.dtext.string} at ({x}, {y}) has no {metal} under it")
            # a label is a point, so it counts as on an edge within 1.5 um of it
            left, bottom = x - outline.left, y - outline.bottom
            edge = edge_of(outline.width(), outline.height(), left, bottom, left, bottom, within=1.5)
            found.append((shape.dtext.string, metal, x, y, edge))
    return outline, sorted(found)


def lef_pins(text):
    """The macro's size and each pin's direction, use and rectangles from a LEF abstract.

    Returns (width, height, {pin: (direction, use, [(layer, x1, y1, x2, y2), ...])}); a LEF with no
    macro size, a pin with no rectangle or a rectangle outside any layer is refused."""
    size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", text, re.M)
    if not size:
        raise ValueError("the LEF has no macro SIZE")
    found = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match[1], match[2]
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        shapes = rectangles(body, f"pin {name}")
        if not shapes:
            raise ValueError(f"pin {name} has no rectangle")
        found[name] = (direction[1].lower() if direction else "", use[1].lower() if use else "", shapes)
    if not found:
        raise ValueError("the LEF has no pin")
    return float(size[1]), float(size[2]), found


def lef_obstructions(text):
    """{layer: [(x1, y1, x2, y2), ...]} of the macro's OBS section; a LEF without one is refused."""
    section = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.M | re.S)
    if not section:
        raise ValueError("the LEF has no OBS section")
    found = {}
    for layer, *box in rectangles(section[1], "an obstruction"):
        found.setdefault(layer, []).append(tuple(box))
    return found


def rectangles(body, owner):
    """[(layer, x1, y1, x2, y2), ...] of the LAYER and RECT lines of a LEF section; owner names it in an error."""
    shapes, layer = [], None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None or len(words) != 5:
                raise ValueError(f"{owner} has a rectangle that does not read: {line.strip()}")
            shapes.append((layer, *(float(word) for word in words[1:])))
    return shapes


def uncovered(width, height, boxes):
    """The area of the width x height outline that no box covers, on the grid of the boxes' own edges."""
    xs = sorted({0.0, width, *(min(max(value, 0.0), width) for box in boxes for value in (box[0], box[2]))})
    ys = sorted({0.0, height, *(min(max(value, 0.0), height) for box in boxes for value in (box[1], box[3]))})
    area = 0.0
    for left, right in zip(xs, xs[1:]):
        middle_x = (left + right) / 2
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= middle_x <= box[2])
        covered, reach = 0.0, 0.0
        for low, high in spans:
            low, high = max(low, reach), min(high, height)
            if high > low:
                covered += high - low
                reach = high
        area += (right - left) * (height - covered)
    return area


def edge_of(width, height, x1, y1, x2, y2, within=0.01):
    """The edges of a width x height cell that a rectangle, in the cell's own coordinates, lies within reach of."""
    edges = [name for name, distance in (("left", x1), ("right", width - x2), ("bottom", y1), ("top", height - y2))
             if distance < within]
    return ", ".join(edges) or "inside"


def print_lef(path):
    try:
        with open(path) as handle:
            width, height, found = lef_pins(handle.read())
    except (OSError, ValueError) as error:
        print(f"pins: {path}: {error}", file=sys.stderr)
        return 1
    print(f"macro {width:.3f} um x {height:.3f} um ({width * height:.0f} um^2), origin at its lower left corner")
    print("| Pin | Direction | Use | Layer | Rectangle x1, y1, x2, y2 (um) | Edge |")
    print("|---|---|---|---|---|---|")
    for name, (direction, use, shapes) in found.items():
        for layer, *box in shapes:
            print(f"| {name} | {direction} | {use} | {layer} | {', '.join(f'{value:.2f}' for value in box)} | "
                  f"{edge_of(width, height, *box)} |")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/wurtrim_core.gds")
    parser.add_argument("--lef", help="read this LEF abstract instead of the GDS")
    args = parser.parse_args()
    if args.lef:
        return print_lef(args.lef)
    outline, found = ports(args.gds)
    if not found:
        print(f"pins: {args.gds} has no labelled port", file=sys.stderr)
        return 1
    print(f"cell {outline.width():.3f} um x {outline.height():.3f} um, origin at its lower left corner")
    print("| Pin | Layer | Label at x, y (um) | Edge |")
    print("|---|---|---|---|")
    for name, metal, x, y, edge in found:
        print(f"| {name} | {metal} | {x:.2f}, {y:.2f} | {edge} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
