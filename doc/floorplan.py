"""Writes doc/floorplan.png from the drawn tdc_comparator: `python doc/floorplan.py` after `make`."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer: fill colour, and whether it is hatched
SHOWN = {
    (1, 0): (0x00a000, True),    # Activ
    (5, 0): (0xd00000, True),    # GatPoly
    (8, 0): (0x0000ff, True),    # Metal1
    (10, 0): (0xff8000, True),   # Metal2
    (30, 0): (0x00c0c0, True),   # Metal3
    (31, 0): (0xc0c000, True),   # NWell
}


def main(gds=ROOT / "build/gds/tdc_comparator.gds", png=ROOT / "doc/floorplan.png"):
    if not Path(gds).is_file():
        sys.exit(f"floorplan: no {gds}; run make first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if key in SHOWN:
            colour, hatched = SHOWN[key]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 5 if hatched else 0
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), 1600, 440)


if __name__ == "__main__":
    main()
