"""Reading and checking design/comparator.json."""

import json
import math
from pathlib import Path

from gougeline.kit import GRID_UM


class DesignError(Exception):
    pass


def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check_device(cell, role, size):
    if not isinstance(size, dict):
        raise DesignError(f"{cell}.{role}: size must be a table, got {size!r}")
    for key in ("w", "l"):
        value = size.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{cell}.{role}: {key} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{cell}.{role}: {key} = {value} is not a positive size")
    ng = size.get("ng", 1)
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise DesignError(f"{cell}.{role}: ng must be a positive integer, got {ng!r}")
    if not on_grid(size["l"]):
        raise DesignError(f"{cell}.{role}: l = {size['l']} um is off the {GRID_UM} um grid")
    if not on_grid(size["w"] / ng):
        raise DesignError(
            f"{cell}.{role}: finger width {size['w']}/{ng} um is off the {GRID_UM} um grid")


def check(sizing):
    if not isinstance(sizing, dict):
        raise DesignError("design file must hold a JSON object")
    if sizing.get("kit") is None:
        raise DesignError("design file names no kit")
    vdd = sizing.get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise DesignError(f"design file has no usable vdd ({vdd!r})")
    cells = [key for key, value in sizing.items()
             if isinstance(value, dict) and "devices" in value]
    if not cells:
        raise DesignError("design file sizes no cell")
    for cell in cells:
        devices = sizing[cell]["devices"]
        if not isinstance(devices, dict) or not devices:
            raise DesignError(f"{cell}: devices must be a non-empty table")
        for role, size in devices.items():
            _check_device(cell, role, size)
    return sizing


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    try:
        sizing = json.loads(text)
    except json.JSONDecodeError as err:
        raise DesignError(f"{path}: not valid JSON ({err})") from None
    try:
        return check(sizing)
    except DesignError as err:
        raise DesignError(f"{path}: {err}") from None
