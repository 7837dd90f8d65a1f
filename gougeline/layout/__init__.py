"""Layouts of the comparator's cells, each drawn by the module of the cell's name."""

from pathlib import Path

import klayout.db as db

from gougeline import kit as kits
from gougeline.layout import delay_stage, mode_decoder, phase_detector, tap_mux, tdc_comparator

DRAWERS = {
    "delay_stage": delay_stage.draw,
    "tap_mux": tap_mux.draw,
    "mode_decoder": mode_decoder.draw,
    "phase_detector": phase_detector.draw,
    "tdc_comparator": tdc_comparator.draw,
}


def build(name, sizing, kit_name=None):
    """A klayout.db Layout holding the named cell as its top cell."""
    kit = kits.load(kit_name or sizing["kit"])
    layout = db.Layout()
    layout.dbu = kit.dbu
    DRAWERS[name](layout, sizing, kit)
    return layout


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
