"""The comparator's cells, each built from the design file by its own module."""

from gougeline.cells import delay_stage, mode_decoder, phase_detector, tap_mux, tdc_comparator

BUILDERS = {
    "delay_stage": delay_stage.build,
    "tap_mux": tap_mux.build,
    "mode_decoder": mode_decoder.build,
    "phase_detector": phase_detector.build,
    "tdc_comparator": tdc_comparator.build,
}

NAMES = tuple(BUILDERS)


def build(name, sizing):
    try:
        builder = BUILDERS[name]
    except KeyError:
        raise KeyError(f"no cell named {name}; the cells are {', '.join(NAMES)}") from None
    return builder(sizing)
