import re
from collections import Counter

import klayout.db as db
import pytest

from gougeline import cells, connectivity, design, layout, schematic
from gougeline.__main__ import main
from gougeline.cells import gates, mode_decoder
from gougeline.layout import primitives as pr
from gougeline.layout import rows

LABELS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3"}


@pytest.fixture
def loaded(root):
    return design.load(root / "design" / "comparator.json")


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.MULTILINE)


def spice_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def flatten_netlist(text, top):
    """Kit devices of a hierarchical xschem netlist, as (kind, d, g, s, b, w, l, ng) counts."""
    subckts, name = {}, None
    for line in spice_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name = fields[1]
            subckts[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            subckts[name][1].append(fields)

    found = Counter()

    def visit(cell, nets):
        ports, body = subckts[cell]
        for fields in body:
            params = dict(field.split("=") for field in fields if "=" in field)
            words = [field for field in fields if "=" not in field]
            if words[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                d, g, s, b = (nets.get(net, net) for net in words[1:5])
                found[(words[-1], d, g, s, b, params["w"], params["l"], params["ng"])] += 1
            else:
                child = words[-1]
                inner = dict(zip(subckts[child][0], (nets.get(net, net) for net in words[1:-1])))
                prefix = f"{words[0]}_"
                for net in {n for f in subckts[child][1] for n in f[1:] if "=" not in n}:
                    inner.setdefault(net, prefix + net)
                visit(child, inner)

    visit(top, {port: port for port in subckts[top][0]})
    return found


def description_counts(cell):
    return Counter((device.model, device.drain, device.gate, device.source, device.bulk,
                    f"{device.w:g}u", f"{device.l:g}u", str(device.ng)) for device in cell.flat())


# schematics and symbols

def test_views_hold_every_own_cell_below(loaded):
    files = schematic.views(cells.build("tap_mux", loaded), "test")
    assert sorted(files) == ["tap_mux.sch", "tap_mux.sym", "tgate.sch", "tgate.sym"]


@pytest.mark.parametrize("name", ["tap_mux", "mode_decoder", "delay_stage"])
def test_symbol_pins_follow_the_port_order(loaded, name):
    cell = cells.build(name, loaded)
    assert symbol_pins(schematic.render_symbol(cell, "test")) == cell.ports


def test_parent_schematic_places_each_instance_with_its_nets(loaded):
    text = schematic.render(cells.build("tap_mux", loaded), "test")
    assert text.count("C {tgate.sym}") == 7
    assert "{name=l_xtg3_a sig_type=std_logic lab=tap3}" in text
    assert "{name=l_xtg3_enb sig_type=std_logic lab=selb3}" in text


@pytest.mark.parametrize("name", ["delay_stage", "tap_mux", "mode_decoder"])
def test_xschem_netlist_holds_the_described_devices(loaded, root, name):
    # make test builds the netlists with xschem before the tests run
    path = root / "build" / "netlist" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make first"
    found = flatten_netlist(path.read_text(), name)
    assert found == description_counts(cells.build(name, loaded))


def test_flattener_sees_a_swapped_net(loaded, root):
    text = (root / "build" / "netlist" / "mode_decoder.spice").read_text()
    swapped = text.replace("xd3 ctlb3 ctl3 ", "xd3 ctlb3 ctl5 ").replace("xd5 ctlb5 ctl5 ", "xd5 ctlb5 ctl3 ")
    assert swapped != text
    assert flatten_netlist(swapped, "mode_decoder") != description_counts(cells.build("mode_decoder", loaded))


# commands refuse a bad port map and write nothing

def bad_decoder(sizing):
    cell = mode_decoder.build(sizing)
    inverter = gates.inverter("inv", sizing["logic"]["devices"]["n"], sizing["logic"]["devices"]["p"])
    cell.add_instance("xbad", inverter, a="set0", y="spare", vdd="vdd")
    return cell


@pytest.mark.parametrize("command", ["schematics", "layout"])
def test_command_refuses_a_bad_port_map(monkeypatch, capsys, nothing_written, tmp_path, root, command):
    monkeypatch.setitem(cells.BUILDERS, "mode_decoder", bad_decoder)
    monkeypatch.setitem(layout.DRAWERS, "mode_decoder",
                        lambda drawing, sizing, kit: rows.draw(drawing, kit, bad_decoder(sizing),
                                                               bad_decoder(sizing).flat_groups()))
    out = tmp_path / "out"
    code = main([command, "--design", str(root / "design" / "comparator.json"), "--out", str(out)])
    assert code == 1
    message = capsys.readouterr().err
    assert message.startswith("gougeline: ")
    assert "mode_decoder: instance xbad leaves port vss of inv unconnected" in message
    nothing_written(out)


# layouts

def labels(drawing):
    top = drawing.top_cell()
    found = Counter()
    for (number, purpose), metal in LABELS.items():
        index = drawing.find_layer(number, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[(shape.text.string, metal)] += 1
    return found


@pytest.mark.parametrize("name", ["tap_mux", "mode_decoder", "phase_detector"])
def test_every_port_is_labelled_once_in_the_top_cell(loaded, name):
    cell = cells.build(name, loaded)
    found = labels(layout.build(name, loaded))
    assert sorted(port for port, _ in found) == sorted(cell.ports)
    assert set(found.values()) == {1}
    assert found[("vdd", "metal1")] == found[("vss", "metal1")] == 1


def test_pins_move_with_the_description(loaded, monkeypatch):
    def places(drawing):
        index = drawing.find_layer(10, 25)
        return {shape.text.string: (shape.text.x, shape.text.y)
                for shape in drawing.top_cell().shapes(index).each() if shape.is_text()}

    plain = places(layout.build("mode_decoder", loaded))

    original = mode_decoder.build

    def swapped(sizing):
        cell = original(sizing)
        for index, item in enumerate(cell.instances):
            if item.name in ("xd3", "xd5"):
                pins = dict(item.pins, y="ctl5" if item.name == "xd3" else "ctl3")
                cell.instances[index] = connectivity.Instance(item.name, item.cell, pins)
        return cell

    monkeypatch.setattr(mode_decoder, "build", swapped)
    moved = places(layout.build("mode_decoder", loaded))
    assert moved["ctl3"] != plain["ctl3"] and moved["ctl5"] != plain["ctl5"]
    assert moved["set0"] == plain["set0"]


# the cross-coupling and the clk join on Metal2 and Metal3 are left out
MIRRORED = ("activ", "gatpoly", "cont", "psd", "metal1", "via1", "nwell")


def test_detector_halves_are_mirror_images(loaded, kit):
    drawing = layout.build("phase_detector", loaded)
    top = drawing.top_cell()
    axis = top.bbox().center().x
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    for name in MIRRORED:
        region = db.Region(top.begin_shapes_rec(drawing.layer(*kit.layers[name])))
        assert not region.is_empty(), name
        assert (region ^ region.transformed(mirror)).is_empty(), f"{name} differs from its mirror image"


LINE_LAYERS = ("activ", "gatpoly", "cont", "psd", "nwell", "via1")


def test_comparator_lines_are_mirror_images_about_the_axis(loaded, kit):
    from gougeline.layout import tdc_comparator

    drawing = layout.build("tdc_comparator", loaded)
    top = drawing.top_cell()
    scratch = db.Layout()
    scratch.dbu = kit.dbu
    _, _, _, ring = tdc_comparator.line_parts(scratch, loaded, kit)
    lines = db.Box(ring.outer.left, top.bbox().bottom, ring.outer.right, top.bbox().top)
    mirror = db.Trans(db.Trans.M0, 0, 0)
    for name in LINE_LAYERS:
        region = db.Region(top.begin_shapes_rec(drawing.layer(*kit.layers[name]))) & db.Region(lines)
        assert not region.is_empty(), name
        assert (region ^ region.transformed(mirror)).is_empty(), f"{name} of the lines differs from its mirror image"


def test_comparator_labels_its_ports_lines_and_taps_once(loaded):
    cell = cells.build("tdc_comparator", loaded)
    found = labels(layout.build("tdc_comparator", loaded))
    inner = ["linep", "linen"] + [f"tap{side}{i}" for side in "pn" for i in range(1, 8)]
    assert sorted(port for port, _ in found) == sorted(cell.ports + inner)
    assert set(found.values()) == {1}


def small_cell(change=None):
    size = {"w": 0.5, "l": 0.13}
    cell = connectivity.Cell("small", ["a", "y", "vdd", "vss"],
                             {"a": "input", "y": "output", "vdd": "inout", "vss": "inout"})
    cell.add_device("pmos", "mp", "y", "a", "vdd", "vdd", size)
    cell.add_device("nmos", "mn", "y", "a", "vss", "vss", size)
    if change:
        change(cell)
    return cell


def draw_small(kit, cell):
    drawing = db.Layout()
    drawing.dbu = kit.dbu
    rows.draw(drawing, kit, cell, cell.flat_groups())
    return drawing


def test_small_cell_draws_one_link_per_shared_net(kit):
    drawing = draw_small(kit, small_cell())
    top = drawing.top_cell()
    via2 = drawing.find_layer(29, 0)
    # a and y each join the nmos and the pmos row: two cuts per link
    assert top.shapes(via2).size() == 4


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell.devices.__setitem__(1, connectivity.Device("mn", "nmos", "y", "a", "vss", "vdd", 0.5, 0.13)),
     "bulk on vdd"),
    (lambda cell: cell.add_device("nmos", "mt", "y", "vdd", "vss", "vss", {"w": 0.5, "l": 0.13}), "gate on vdd"),
    (lambda cell: cell.add_device("nmos", "mf", "vdd", "a", "y", "vss", {"w": 0.5, "l": 0.13}), "diffusion on vdd"),
])
def test_rows_refuse_what_they_cannot_route(kit, change, words):
    with pytest.raises(pr.LayoutError, match=words):
        draw_small(kit, small_cell(change))


def test_port_on_no_device_is_refused(kit):
    cell = connectivity.Cell("small", ["a", "b", "y", "vdd", "vss"],
                             {"a": "input", "b": "input", "y": "output", "vdd": "inout", "vss": "inout"})
    cell.add_device("pmos", "mp", "y", "a", "vdd", "vdd", {"w": 0.5, "l": 0.13})
    cell.add_device("nmos", "mn", "y", "a", "vss", "vss", {"w": 0.5, "l": 0.13})
    with pytest.raises(pr.LayoutError, match="port b touches no device"):
        draw_small(kit, cell)


def test_line_taps_run_their_length_on_the_nmos_channel_only(loaded, kit):
    from gougeline.layout import tdc_comparator

    scratch = db.Layout()
    scratch.dbu = kit.dbu
    _, body, _, _ = tdc_comparator.line_parts(scratch, loaded, kit)
    for i in range(1, 8):
        assert ("p", f"tap{i}") not in body.tracks
        pieces = sorted(box for (channel, net), box in body.tracks.items()
                        if channel == "p" and net.startswith(f"tap{i}~"))
        # the stage's drain, the next stage's gate and the multiplexer, or the first two together
        assert len(pieces) in (2, 3), f"tap{i} has {len(pieces)} pmos-channel pieces"
        whole = body.tracks["n", f"tap{i}"]
        assert sum(piece.width() for piece in pieces) < whole.width() / 2
        assert all(piece.width() < 10000 for piece in pieces)
