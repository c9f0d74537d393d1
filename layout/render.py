#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the docs, with a scale and its blocks named (make layout-png)."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# blocks named on the picture of each top cell: the cell whose instances they gather, the instance
# names (None for the whole placed cell), and the label
BLOCKS = {
    "wurtrim_core": [
        ("wurtrim_ota", ("ota_pair", "ota_pair_dummy"), "input pair, ABBA over BAAB"),
        ("wurtrim_ota", ("ota_mirror", "ota_mirror_dummy"), "mirror load, common centroid"),
        ("wurtrim_ota", ("ota_cc",), "Cc"),
        ("wurtrim_ota", ("ota_stage",), "second stage XM6"),
        ("wurtrim_ota", ("ota_cascode",), "cascode XM8"),
        ("wurtrim_ota", ("ota_load", "ota_tail", "ota_bias_p", "ota_reference", "ota_load_dummy"),
         "XM7, tail XM5, XM9 and diode XM12 on vbp"),
        ("wurtrim_trimdac", ("trimdac_unit",), "DAC units, 6 x 10"),
        ("wurtrim_trimdac", ("trimdac_inv_n", "trimdac_inv_p", "trimdac_nsw1", "trimdac_nsw2", "trimdac_nsw4",
                             "trimdac_psw1", "trimdac_psw2", "trimdac_psw4"), "DAC switches and pin buffers"),
    ],
    "wurtrim": [
        ("wurtrim_bias", None, "bias block"),
        ("wurtrim_core", None, "core: OTA and trim DAC"),
        ("wurtrim_divider", None, "divider"),
    ],
}


def block_boxes(layout):
    """Each block's bounding box in the top cell's microns."""
    top = layout.top_cell()
    if top.name not in BLOCKS:
        raise SystemExit(f"render: no blocks are named for the cell {top.name}")
    boxes = []
    for cell_name, members, label in BLOCKS[top.name]:
        placed = [inst for inst in top.each_inst() if inst.cell.name == cell_name]
        if len(placed) != 1:
            raise SystemExit(f"render: {cell_name} is placed {len(placed)} times in {top.name}")
        if members is None:
            boxes.append((label, placed[0].dbbox()))
            continue
        box = db.DBox()
        for inst in placed[0].cell.each_inst():
            if inst.cell.name in members:
                box += inst.dbbox().transformed(placed[0].dcplx_trans)
        if box.empty():
            raise SystemExit(f"render: {cell_name} holds none of {', '.join(members)}")
        boxes.append((label, box))
    return boxes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/wurtrim_core.gds")
    parser.add_argument("--out", default="doc/wurtrim_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "layout.png"
        view.save_image(str(raw), args.width, height)
        picture = image.imread(raw)

    # the picture in microns, so that the axes are its scale
    figure, axis = plt.subplots(figsize=(9.0, 9.0 * box.height() / box.width() + 0.9), dpi=80)
    axis.imshow(picture, extent=(box.left, box.right, box.bottom, box.top))
    for label, block in block_boxes(layout):
        axis.add_patch(plt.Rectangle((block.left, block.bottom), block.width(), block.height(), fill=False,
                                     edgecolor="black", linewidth=1.2, linestyle="--"))
        axis.text(block.center().x, block.center().y, label, ha="center", va="center", fontsize=8,
                  bbox={"facecolor": "white", "alpha": 0.85, "edgecolor": "none", "pad": 1.5})
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{layout.top_cell().name}, {box.width():.1f} um x {box.height():.1f} um", fontsize=10)
    figure.text(0.99, 0.005, f"generated from {args.gds} by layout/render.py (make layout-png)", ha="right",
                va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(args.out)
    # a palette of 128 colours keeps the picture small enough to commit
    with Image.open(args.out) as picture:
        picture.convert("RGB").quantize(colors=128).save(args.out, optimize=True)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
