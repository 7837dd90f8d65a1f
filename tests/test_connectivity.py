import pytest

from gougeline import cells, connectivity, design, logic
from gougeline.cells import gates, mode_decoder, tap_mux
from gougeline.connectivity import Cell, ConnectivityError

SIZE = {"w": 1.0, "l": 0.13}


def code_levels(code):
    return {f"set{bit}": (code >> bit) & 1 for bit in range(3)}


@pytest.fixture
def loaded(root):
    return design.load(root / "design" / "comparator.json")


def buffer_cell():
    inner = gates.inverter("inv", SIZE, SIZE)
    cell = Cell("buffer", ["a", "y", "vdd", "vss"],
                {"a": "input", "y": "output", "vdd": "inout", "vss": "inout"})
    cell.add_instance("x1", inner, a="a", y="mid", vdd="vdd", vss="vss")
    cell.add_instance("x2", inner, a="mid", y="y", vdd="vdd", vss="vss")
    return cell


# decoder truth table

@pytest.mark.parametrize("code", range(8))
def test_decoder_description_gives_the_architecture_table(loaded, code):
    levels = logic.evaluate(cells.build("mode_decoder", loaded), code_levels(code))
    want = mode_decoder.expected(code)
    assert {net: levels[net] for net in want} == want


def test_architecture_table_rows():
    # set = 011 and 110 from the architecture's table, as ctl[7:1] and the selected tap
    for code, ctl, selected in ((3, "0000111", 3), (6, "0111111", 6), (0, "0000000", None)):
        levels = mode_decoder.expected(code)
        assert "".join(str(levels[f"ctl{i}"]) for i in range(7, 0, -1)) == ctl
        assert [i for i in range(1, 8) if levels[f"sel{i}"]] == ([selected] if selected else [])
        assert levels["sel0"] == int(selected is None)


def test_decoder_outputs_are_all_ports(loaded):
    cell = cells.build("mode_decoder", loaded)
    assert set(mode_decoder.expected(5)) <= set(cell.ports)


# multiplexer function at switch level

def mux_inputs(selected, taps=()):
    levels = {f"tap{i}": int(i in taps) for i in range(1, 8)}
    levels.update({f"sel{i}": int(i == selected) for i in range(0, 8)})
    levels.update({f"selb{i}": int(i != selected) for i in range(1, 8)})
    return levels


@pytest.mark.parametrize("selected", range(1, 8))
def test_mux_passes_only_the_selected_tap(loaded, selected):
    cell = cells.build("tap_mux", loaded)
    others = [i for i in range(1, 8) if i != selected]
    assert logic.evaluate(cell, mux_inputs(selected, others))["out"] == 0
    assert logic.evaluate(cell, mux_inputs(selected, [selected]))["out"] == 1


def test_mux_without_select_holds_low(loaded):
    cell = cells.build("tap_mux", loaded)
    assert logic.evaluate(cell, mux_inputs(0, range(1, 8)))["out"] == 0


# port maps

def test_port_the_child_lacks_is_refused():
    inner = gates.inverter("inv", SIZE, SIZE)
    cell = Cell("top", ["a", "vdd", "vss"], {"a": "input", "vdd": "inout", "vss": "inout"})
    with pytest.raises(ConnectivityError, match="top: instance x1 connects port b, which inv does not have"):
        cell.add_instance("x1", inner, a="a", b="a", y="y", vdd="vdd", vss="vss")


def test_port_left_open_is_refused():
    inner = gates.inverter("inv", SIZE, SIZE)
    cell = Cell("top", ["a", "vdd", "vss"], {"a": "input", "vdd": "inout", "vss": "inout"})
    with pytest.raises(ConnectivityError, match="top: instance x1 leaves port vss of inv unconnected"):
        cell.add_instance("x1", inner, a="a", y="y", vdd="vdd")


@pytest.mark.parametrize("net", ["", "two words", 3, None])
def test_port_on_no_net_is_refused(net):
    inner = gates.inverter("inv", SIZE, SIZE)
    cell = Cell("top", ["a"], {"a": "input"})
    with pytest.raises(ConnectivityError, match="x1 connects port y"):
        cell.add_instance("x1", inner, a="a", y=net, vdd="vdd", vss="vss")


def test_repeated_name_is_refused():
    cell = buffer_cell()
    with pytest.raises(ConnectivityError, match="two devices or instances are named x1"):
        cell.add_device("nmos", "x1", "y", "a", "vss", "vss", SIZE)


def test_port_without_direction_is_refused():
    with pytest.raises(ConnectivityError, match="port b has no direction"):
        Cell("top", ["a", "b"], {"a": "input"})


def test_two_cells_of_one_name_are_refused():
    cell = Cell("top", ["a", "y", "vdd", "vss"], {"a": "input", "y": "output", "vdd": "inout", "vss": "inout"})
    cell.add_instance("x1", gates.inverter("inv", SIZE, SIZE), a="a", y="m", vdd="vdd", vss="vss")
    cell.add_instance("x2", gates.inverter("inv", {"w": 2.0, "l": 0.13}, SIZE), a="m", y="y", vdd="vdd", vss="vss")
    with pytest.raises(ConnectivityError, match="two different cells are named inv"):
        cell.children()


# flattening

def test_flat_names_follow_the_extracted_netlists():
    flat = {device.name: device for device in buffer_cell().flat()}
    assert sorted(flat) == ["x1_mn", "x1_mp", "x2_mn", "x2_mp"]
    assert (flat["x1_mn"].drain, flat["x1_mn"].gate) == ("mid", "a")
    assert (flat["x2_mp"].drain, flat["x2_mp"].gate, flat["x2_mp"].source) == ("y", "mid", "vdd")


def test_inner_nets_of_nested_instances_take_both_prefixes():
    outer = Cell("outer", ["a", "y", "vdd", "vss"],
                 {"a": "input", "y": "output", "vdd": "inout", "vss": "inout"})
    outer.add_instance("xb", buffer_cell(), a="a", y="y", vdd="vdd", vss="vss")
    nand = gates.nand("nand2", ["a", "b"], SIZE, SIZE)
    outer.add_instance("xn", nand, a="a", b="y", y="z", vdd="vdd", vss="vss")
    flat = {device.name: device for device in outer.flat()}
    assert flat["xb_x1_mn"].drain == "xb_mid"
    assert flat["xn_mna"].source == "xn_n1"
    assert flat["xn_mna"].drain == "z"


def test_flat_groups_hold_every_device_once(loaded):
    cell = cells.build("mode_decoder", loaded)
    grouped = [device for _, members in cell.flat_groups() for device in members]
    assert sorted(device.name for device in grouped) == sorted(device.name for device in cell.flat())


# switch-level evaluation

def test_floating_and_fighting_nets_are_not_levels():
    cell = Cell("t", ["a", "b", "vdd", "vss"], {"a": "input", "b": "input", "vdd": "inout", "vss": "inout"})
    cell.add_device("nmos", "m1", "y", "a", "vss", "vss", SIZE)
    cell.add_device("pmos", "m2", "y", "b", "vdd", "vdd", SIZE)
    assert logic.evaluate(cell, {"a": 0, "b": 1})["y"] is None
    assert logic.evaluate(cell, {"a": 1, "b": 0})["y"] == "x"
    assert logic.evaluate(cell, {"a": 1, "b": 1})["y"] == 0


def test_missing_or_bad_input_level_is_refused():
    cell = buffer_cell()
    with pytest.raises(ConnectivityError, match="no level given for inputs"):
        logic.evaluate(cell, {})
    with pytest.raises(ConnectivityError, match="0 or 1"):
        logic.evaluate(cell, {"a": 2})
    with pytest.raises(ConnectivityError, match="no input port"):
        logic.evaluate(cell, {"a": 1, "y": 0})


def test_ring_oscillator_has_no_levels():
    inv = gates.inverter("inv", SIZE, SIZE)
    cell = Cell("ring", ["en", "vdd", "vss"], {"en": "input", "vdd": "inout", "vss": "inout"})
    cell.add_instance("x1", gates.nand("nand2", ["a", "b"], SIZE, SIZE), a="en", b="n3", y="n1", vdd="vdd", vss="vss")
    cell.add_instance("x2", inv, a="n1", y="n2", vdd="vdd", vss="vss")
    cell.add_instance("x3", inv, a="n2", y="n3", vdd="vdd", vss="vss")
    levels = logic.evaluate(cell, {"en": 1})
    assert [levels[net] for net in ("n1", "n2", "n3")] == [None, None, None]


# sizes

def test_sizes_refuse_missing_and_unknown_roles(loaded):
    loaded["tap_mux"]["devices"].pop("hold")
    with pytest.raises(design.DesignError, match="tap_mux: device hold has no size"):
        tap_mux.build(loaded)
    loaded["tap_mux"]["devices"]["hold"] = SIZE
    loaded["tap_mux"]["devices"]["extra"] = SIZE
    with pytest.raises(design.DesignError, match=r"tap_mux: unknown devices \['extra'\]"):
        tap_mux.build(loaded)


def test_missing_logic_section_is_refused(loaded):
    del loaded["logic"]
    with pytest.raises(design.DesignError, match="no logic devices"):
        cells.build("mode_decoder", loaded)


def test_every_cell_has_a_builder():
    assert cells.NAMES == ("delay_stage", "tap_mux", "mode_decoder", "phase_detector", "tdc_comparator")
    with pytest.raises(KeyError, match="no cell named nosuch"):
        cells.build("nosuch", {})


def test_device_copy_keeps_its_size():
    device = connectivity.Device("m", "nmos", "d", "g", "s", "b", 1.5, 0.13, 3)
    copy = device.renamed("x1_m", {"d": "x", "g": "g", "s": "s", "b": "b"})
    assert (copy.name, copy.drain, copy.w, copy.l, copy.ng) == ("x1_m", "x", 1.5, 0.13, 3)


def test_detector_halves_are_one_cell_cross_coupled(loaded):
    cell = cells.build("phase_detector", loaded)
    p, n = cell.instance("xhp"), cell.instance("xhn")
    assert p.cell is n.cell
    assert (p.pins["q"], p.pins["qo"]) == ("qp", "qn")
    assert (n.pins["q"], n.pins["qo"]) == ("qn", "qp")
    assert p.pins["clk"] == n.pins["clk"] == "clk"
    # each arbiter nand takes its own input next to its output and the other side's output below
    flat = {device.name: device for device in cell.flat()}
    assert flat["xhp_xarb_mna"].gate == "inp" and flat["xhp_xarb_mna"].drain == "qp"
    assert flat["xhp_xarb_mnb"].gate == "qn"
    assert flat["xhn_xarb_mna"].gate == "inn" and flat["xhn_xarb_mnb"].gate == "qp"
    # the filter pmos of each side draws from the other side's output
    assert flat["xhp_mfp"].source == "qn" and flat["xhn_mfp"].source == "qp"


def test_missing_detector_section_is_refused(loaded):
    del loaded["phase_detector"]
    with pytest.raises(design.DesignError, match="no phase_detector devices"):
        cells.build("phase_detector", loaded)


@pytest.mark.parametrize("inp, inn", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_detector_outputs_are_low_while_clk_is_low(loaded, inp, inn):
    # with both inputs high the latch holds no level that the inputs decide, and the
    # clk gates must still hold both outputs low
    levels = logic.evaluate(cells.build("phase_detector", loaded), {"clk": 0, "inp": inp, "inn": inn})
    assert (levels["outp"], levels["outn"]) == (0, 0)


@pytest.mark.parametrize("inp, inn, outp, outn", [(1, 0, 1, 0), (0, 1, 0, 1), (0, 0, 0, 0)])
def test_detector_follows_a_lone_input_while_clk_is_high(loaded, inp, inn, outp, outn):
    levels = logic.evaluate(cells.build("phase_detector", loaded), {"clk": 1, "inp": inp, "inn": inn})
    assert (levels["outp"], levels["outn"]) == (outp, outn)


@pytest.mark.parametrize("mode", range(8))
def test_comparator_runs_the_edge_through_n_stages_in_mode_n(loaded, mode):
    # both inputs at 1 turn every starving device fully on, so the lines act as logic
    inputs = {"clk": 1, "vinp": 1, "vinn": 1, **{f"set{bit}": (mode >> bit) & 1 for bit in range(3)}}
    levels = logic.evaluate(cells.build("tdc_comparator", loaded), inputs)
    for side in "pn":
        assert [levels[f"tap{side}{i}"] for i in range(1, 8)] == [int(i <= mode) for i in range(1, 8)]
        assert levels[f"line{side}"] == int(mode > 0)


@pytest.mark.parametrize("mode", [0, 1, 7])
def test_comparator_outputs_are_low_in_reset(loaded, mode):
    inputs = {"clk": 0, "vinp": 1, "vinn": 1, **{f"set{bit}": (mode >> bit) & 1 for bit in range(3)}}
    levels = logic.evaluate(cells.build("tdc_comparator", loaded), inputs)
    assert (levels["outp"], levels["outn"]) == (0, 0)
    assert [levels[f"tapp{i}"] for i in range(1, 8)] == [0] * 7
