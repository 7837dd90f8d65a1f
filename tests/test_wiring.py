import json

import pytest

from gougeline import spice
from gougeline.engine import wiring


def netlist(scale=1.0, skip=None):
    """Two capacitors on every net the wiring reads, the second to a neighbour."""
    lines = [".subckt tdc_comparator clk vdd vss"]
    names = [wiring.node_a(line, index) for line in wiring.LINES for index in range(1, wiring.STAGES + 1)]
    names += [wiring.tap(line, index) for line in wiring.LINES for index in range(1, wiring.STAGES + 1)]
    names += list(dict.fromkeys(wiring.FIXED_PATH.values()))
    for number, name in enumerate(names):
        if name == skip:
            continue
        lines.append(f"Cw{2 * number} {name}__piece1 vss {scale * (number + 1)}f")
        lines.append(f"Cw{2 * number + 1} {name} clk 0.5f")
    return "\n".join(lines + [".ends"])


def test_measure_sums_every_piece_and_coupling():
    found = wiring.measure(netlist())
    assert found["node_a_f"]["p"][0] == pytest.approx(1.5e-15)
    assert found["node_a_f"]["n"][6] == pytest.approx(14.5e-15)
    assert found["tap_f"]["p"][0] == pytest.approx(15.5e-15)
    # the extracted comparator names the p multiplexer's node m xlinep_xmux_m
    names = list(dict.fromkeys(wiring.FIXED_PATH.values()))
    number = 4 * wiring.STAGES + names.index("xlinep_xmux_m")
    assert found["fixed_path_f"]["xmuxp_m"] == pytest.approx((number + 1.5) * 1e-15)
    means = wiring.means(found)
    assert means["node_a_f"] == pytest.approx(8e-15)


def test_net_missing_from_the_netlist_fails():
    with pytest.raises(spice.SimulationError, match="no extracted capacitance on net xlinep_xmux_mb"):
        wiring.measure(netlist(skip="xlinep_xmux_mb"))


def written(tmp_path, change=None):
    data = {"generator": wiring.GENERATOR, "mean": {"node_a_f": 13e-15, "tap_f": 35e-15, "line_f": 18e-15},
            "fixed_path_f": {net: 5e-15 for net in wiring.FIXED_PATH}}
    if change:
        change(data)
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps(data))
    return path


def test_load_reads_the_means_and_the_fixed_path(tmp_path):
    found = wiring.load(written(tmp_path))
    assert found["tap_f"] == pytest.approx(35e-15)
    assert found["fixed_path_f"]["xpd_qp"] == pytest.approx(5e-15)


@pytest.mark.parametrize("value", [-1e-15, 1e-12, "13f", None, True])
def test_load_refuses_a_mean_that_is_no_capacitance(tmp_path, value):
    def change(data):
        data["mean"]["node_a_f"] = value
    with pytest.raises(spice.SimulationError, match="node_a_f"):
        wiring.load(written(tmp_path, change))


def test_load_refuses_a_fixed_path_without_a_net(tmp_path):
    def change(data):
        del data["fixed_path_f"]["xpd_qn"]
    with pytest.raises(spice.SimulationError, match="does not name exactly its nets"):
        wiring.load(written(tmp_path, change))


def test_load_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="unreadable"):
        wiring.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"mean": ')
    with pytest.raises(spice.SimulationError, match="not JSON"):
        wiring.load(garbled)


def test_committed_wiring_names_the_layout_it_was_measured_on():
    data = json.loads((wiring.Path(__file__).resolve().parents[1] / "design/wiring.json").read_text())
    assert data["generator"] == wiring.GENERATOR
    assert set(data["delay_stage"]) == {"mpu", "mnin", "men", "mst", "mkp", "mp2", "mn2", "mcl"}
    assert 5e-15 < data["mean"]["node_a_f"] < 30e-15
