import pytest

from gougeline import parasitics

NETLIST = """* top, extracted by Magic
.subckt top a b vdd vss
X0 a__p1 b vss__p2 vss sg13_lv_nmos w=1u l=0.13u
Rw0 a a__p1 12.5
Rw1 a__p1 a__p2 45
Rw2 vss vss__p2 0.5
Cw0 a__p1 a__p2 2f
Cw1 a a__p1 1f
Cw2 a__p2 vss 3e-15
.ends top
"""


def test_small_resistors_are_shorted_and_their_pieces_take_the_port_name():
    result = parasitics.reduce(NETLIST, "top", 30.0)
    body = result.text.splitlines()
    assert "X0 a b vss vss sg13_lv_nmos w=1u l=0.13u" in body
    assert "Rw1 a a__p2 45" in body
    assert not any(line.startswith(("Rw0", "Rw2")) for line in body)
    assert result.resistors == (3, 1)


def test_capacitance_inside_one_node_is_dropped_and_counted():
    result = parasitics.reduce(NETLIST, "top", 30.0)
    assert result.capacitance_f == pytest.approx((6e-15, 5e-15))
    assert "Cw1" not in result.text
    assert "Cw0 a a__p2 2f" in result.text


def test_a_resistor_just_under_the_bound_is_shorted_and_one_at_it_is_kept():
    assert "Rw1" not in parasitics.reduce(NETLIST, "top", 45.001).text
    assert "Rw1 a a__p2 45" in parasitics.reduce(NETLIST, "top", 45.0).text


def test_nothing_is_shorted_under_a_zero_bound():
    result = parasitics.reduce(NETLIST, "top", 0.0)
    assert result.resistors == (3, 3)
    assert result.nodes == result.pieces


def test_two_ports_joined_fail():
    text = NETLIST.replace("Rw2 vss vss__p2 0.5", "Rw2 vss b 0.5")
    with pytest.raises(parasitics.ParasiticsError, match="ports"):
        parasitics.reduce(text, "top", 30.0)


def test_a_missing_cell_and_a_garbled_value_fail():
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt"):
        parasitics.reduce(NETLIST, "nokit", 30.0)
    with pytest.raises(parasitics.ParasiticsError, match="not a value"):
        parasitics.reduce(NETLIST.replace("45", "x45"), "top", 30.0)
    with pytest.raises(parasitics.ParasiticsError, match="no .ends"):
        parasitics.reduce(NETLIST.replace(".ends top", ""), "top", 30.0)


def test_an_unexpected_element_fails():
    with pytest.raises(parasitics.ParasiticsError, match="kind V"):
        parasitics.reduce(NETLIST.replace("Cw2", "V1"), "top", 30.0)


def test_values_with_units():
    assert parasitics.value_of("2.5k", "x") == pytest.approx(2500)
    assert parasitics.value_of("1.2meg", "x") == pytest.approx(1.2e6)
    assert parasitics.value_of("3e-15", "x") == pytest.approx(3e-15)


def test_main_fails_on_a_missing_netlist(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "top.spice"
    source.write_text(NETLIST)
    assert parasitics.main([str(source), str(tmp_path / "out.spice"), "--cell", "top"]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* top, reduced by")
