# ============================================================================
# picture.py  PNG of the drawn Ustra core
# ============================================================================

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/ustra_core.gds"
PNG = ROOT / "doc/layout_core.png"

# ----------------------------------------------------------------------------
# Layers shown, bottom to top: (layer, datatype), colour, hatched
# ----------------------------------------------------------------------------

LAYERS = [
    ((64, 20), 0xe8e0a0, False),   # nwell
    ((65, 20), 0x3fa34d, False),   # diffusion and taps
    ((66, 20), 0xc0392b, False),   # poly
    ((67, 20), 0x8e7cc3, True),    # li
    ((68, 20), 0x2e6fd8, True),    # met1
    ((69, 20), 0xd63bd6, True),    # met2
    ((70, 20), 0x1aa6a6, True),    # met3
    ((89, 44), 0xe69500, False),   # MIM cap
    ((71, 20), 0x9c5a1e, True),    # met4
    ((72, 20), 0xb0b0b0, True),    # met5
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    for (layer, datatype), colour, hatched in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if hatched else 0
        node.transparent = hatched
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    width = 1800
    view.save_image(str(PNG), width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main()
