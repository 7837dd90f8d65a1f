import math
from pathlib import Path

import pytest

from conftest import extract
from gougeline import design, spice, waveform
from gougeline.characterise import decoder, mux, stage

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("tap_mux", "mode_decoder")

# a logic level must lie within a tenth of vdd of its rail
RAIL = 0.1
# a factor of 2 either way leaves this band
DELAY_BAND = (1 / math.sqrt(2), math.sqrt(2))


@pytest.fixture(scope="module")
def netlists():
    return extract(*CELLS)


@pytest.fixture(scope="module")
def corners():
    table = {corner.name: corner for corner in spice.corners(ROOT / "signoff/comparator.limits.toml")}
    return {name: table[name] for name in CORNERS}


@pytest.fixture(scope="module")
def decoder_runs(netlists, corners, tmp_path_factory):
    runs = tmp_path_factory.mktemp("decoder")
    found = {name: decoder.transient(netlists["mode_decoder"], corner, runs / name, tstep="50p")
             for name, corner in corners.items()}
    print(f"\nmode_decoder, netlist {netlists['mode_decoder']}")
    print("\n".join(decoder.report_rows(found.values(), RAIL)))
    return found


@pytest.fixture(scope="module")
def mux_results(netlists, corners, tmp_path_factory):
    sizing = design.load(ROOT / "design/comparator.json")
    runs = tmp_path_factory.mktemp("mux")
    found = {name: mux.transient(sizing, netlists["tap_mux"], corner, runs / name)
             for name, corner in corners.items()}
    hand = mux.hand_estimate(sizing, netlists["tap_mux"], corners["tt"], runs / "hand")
    print(f"\ntap_mux, netlist {netlists['tap_mux']}")
    print("\n".join(mux.report_rows(found.values(), hand)))
    print(f"tt hand estimate: R_on {hand.r_on_ohm('rise') / 1e3:.2f} kohm rising, "
          f"{hand.r_on_ohm('fall') / 1e3:.2f} kohm falling, C_m {hand.c_m_f * 1e15:.2f} fF, "
          f"C_mb {hand.c_mb_f * 1e15:.2f} fF, C_out {hand.c_out_f * 1e15:.2f} fF "
          f"(wiring {', '.join(f'{net} {value * 1e15:.2f} fF' for net, value in hand.wiring_f.items())}), "
          f"ngspice CPU {hand.cpu_s:.2f} s")
    for edge in ("rise", "fall"):
        terms = hand.terms_s(edge)
        print(f"tt {edge}: " + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in terms.items())
              + f", step sum {hand.step_delay_s(edge) * 1e12:.1f} ps")
    return found, hand


@pytest.mark.parametrize("corner", CORNERS)
def test_decoder_follows_its_table(decoder_runs, corner):
    misses = decoder_runs[corner].misses(RAIL)
    assert not misses, "\n".join(f"{corner} code {code}: {output} at {volts:.3f} V, expected {level}"
                                 for code, output, volts, level in misses)


@pytest.mark.parametrize("corner", CORNERS)
def test_unselected_taps_leave_out_low(mux_results, corner):
    run = mux_results[0][corner]
    for tap, peak in run.unselected_peak_v.items():
        assert waveform.near_rail(peak, 0.0, run.vdd, RAIL), \
            f"{corner}: out reaches {peak:.3f} V while the taps other than tap{tap} switch"


@pytest.mark.parametrize("corner", CORNERS)
def test_selected_tap_drives_out(mux_results, corner):
    run = mux_results[0][corner]
    for tap in run.rising_s:
        assert waveform.near_rail(run.settled_high_v[tap], run.vdd, run.vdd, RAIL), \
            f"{corner}: out settles at {run.settled_high_v[tap]:.3f} V after tap{tap} rises"
        assert waveform.near_rail(run.settled_low_v[tap], 0.0, run.vdd, RAIL), \
            f"{corner}: out settles at {run.settled_low_v[tap]:.3f} V after tap{tap} falls"
        assert run.rising_s[tap] > 0 and run.falling_s[tap] > 0, corner


@pytest.mark.parametrize("corner", CORNERS)
def test_no_select_holds_out_low(mux_results, corner):
    run = mux_results[0][corner]
    assert waveform.near_rail(run.before_hold_v, run.vdd, run.vdd, RAIL), \
        f"{corner}: out is at {run.before_hold_v:.3f} V, not high, as the selects drop"
    assert waveform.near_rail(run.held_v, 0.0, run.vdd, RAIL), \
        f"{corner}: out stays at {run.held_v:.3f} V after the selects drop with tap7 high"
    assert waveform.near_rail(run.noselect_peak_v, 0.0, run.vdd, RAIL), \
        f"{corner}: out reaches {run.noselect_peak_v:.3f} V as every tap rises with no select"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_mux_delay_matches_hand_estimate_at_tt(mux_results, edge):
    run, hand = mux_results[0]["tt"], mux_results[1]
    simulated = {"rise": run.t_rise_s, "fall": run.t_fall_s}[edge]
    predicted = hand.delay_s(edge)
    ratio, inside = stage.ratio_within(simulated, predicted, *DELAY_BAND)
    assert inside, (f"tt {edge}: simulated {simulated * 1e12:.1f} ps against the hand estimate "
                    f"{predicted * 1e12:.1f} ps (ratio {ratio:.2f})")
