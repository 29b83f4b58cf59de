#!/usr/bin/env python3
"""Render build/gds/sakbb_ota.gds to a small PNG of its metals, poly and diffusion."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer, colour; drawn bottom first
LAYERS = [
    ((64, 20), 0xd0d0ff), ((65, 20), 0x30a030), ((65, 44), 0x70c070), ((66, 20), 0xd03030),
    ((67, 20), 0x8080ff), ((68, 20), 0x4060ff), ((69, 20), 0xff60ff), ((70, 20), 0x40c0c0),
    ((89, 44), 0xffa040), ((71, 20), 0xc0c040),
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "sakbb_ota.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "sakbb_ota_layout.png"
    render(gds, png)
