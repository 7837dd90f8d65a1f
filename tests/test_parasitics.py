import pytest

from gougeline import parasitics

# a wire a -> a__w -> b__t between a port and a gate, a decoder net in two pieces, and a
# bulk on a piece of vss
NETLIST = """* top, extracted by Magic
.subckt top a b ctl1 vdd vss
X0 b__t ctl1__p1 vss__s vss__b sg13_lv_nmos w=1u l=0.13u
X1 b__t a vdd vdd sg13_lv_pmos w=1u l=0.13u
Rw0 a a__w 20
Rw1 a__w b__t 30
Rw2 ctl1 ctl1__p1 40
Rw3 vss vss__s 2
Rw4 vss__s vss__b 5
Rw5 b b__t 10
Cw0 a__w vss 3f
Cw1 ctl1__p1 b__t 1f
Cw2 ctl1 ctl1__p1 0.5f
Rfloat0 a__w 0 1e15
.ends top
"""


def resistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("R"):
            found[frozenset(words[1:3])] = float(words[3])
    return found


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[frozenset(words[1:3])] = float(words[3])
    return found


def test_a_still_net_becomes_one_node_and_a_bulk_goes_to_its_port():
    text = parasitics.reduce(NETLIST, "top", merged="ctl\\d", bulk="vss").text
    assert "X0 b__t ctl1 vss__s vss sg13_lv_nmos w=1u l=0.13u" in text
    assert frozenset(("ctl1", "ctl1__p1")) not in resistors(text)
    assert capacitors(text)[frozenset(("ctl1", "b__t"))] == pytest.approx(1e-15)


def test_a_wire_node_is_eliminated_into_a_series_resistor_with_its_capacitance_shared():
    netlist = NETLIST.replace("Rfloat0 a__w 0 1e15\n", "")
    result = parasitics.reduce(netlist, "top", merged="", bulk="vss")
    found = resistors(result.text)
    assert found[frozenset(("a", "b__t"))] == pytest.approx(50.0)
    shared = capacitors(result.text)
    # 3 fF on a__w goes 30/50 to a and 20/50 to b__t
    assert shared[frozenset(("a", "vss"))] == pytest.approx(1.8e-15)
    assert shared[frozenset(("b__t", "vss"))] == pytest.approx(1.2e-15)
    assert result.capacitance_f[1] == pytest.approx(result.capacitance_f[0])


def test_a_node_held_by_a_floating_tie_a_device_or_its_own_name_stays():
    result = parasitics.reduce(NETLIST, "top", merged="", bulk="")
    found = resistors(result.text)
    assert frozenset(("a", "a__w")) in found
    assert frozenset(("vss__s", "vss__b")) in found
    assert frozenset(("b", "b__t")) in found
    assert "Rfloat0 a__w 0 1e15" in result.text


def test_a_slow_node_is_kept():
    netlist = NETLIST.replace("Rfloat0 a__w 0 1e15\n", "").replace("Cw0 a__w vss 3f", "Cw0 a__w vss 3p")
    # 3 pF behind 12 ohm is 36 ps, over a bound of 0.1 ps and under one of 40 ps
    assert frozenset(("a", "a__w")) in resistors(parasitics.reduce(netlist, "top", tau_s=0.1e-12).text)
    assert frozenset(("a", "a__w")) not in resistors(parasitics.reduce(netlist, "top", tau_s=40e-12).text)


def test_a_node_whose_elimination_would_add_more_resistors_than_allowed_is_kept():
    star = "\n".join(f"Rs{index} hub__c n{index}__t 10" for index in range(5))
    devices = "\n".join(f"X{index + 10} n{index}__t a vss vss sg13_lv_nmos w=1u l=0.13u" for index in range(5))
    netlist = NETLIST.replace("Rfloat0 a__w 0 1e15", star + "\n" + devices)
    # five neighbours make ten resistors
    assert any("hub__c" in key for key in resistors(parasitics.reduce(netlist, "top", max_fill=9).text))
    assert not any("hub__c" in key for key in resistors(parasitics.reduce(netlist, "top", max_fill=10).text))


def test_parallel_paths_add_as_conductances():
    netlist = NETLIST.replace("Rw5 b b__t 10", "Rw5 b b__t 10\nRw6 b b__t 10")
    assert resistors(parasitics.reduce(netlist, "top").text)[frozenset(("b", "b__t"))] == pytest.approx(5.0)


def test_a_missing_cell_a_garbled_value_and_a_missing_end_fail():
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt"):
        parasitics.reduce(NETLIST, "nokit")
    with pytest.raises(parasitics.ParasiticsError, match="not a value"):
        parasitics.reduce(NETLIST.replace("Rw1 a__w b__t 30", "Rw1 a__w b__t x30"), "top")
    with pytest.raises(parasitics.ParasiticsError, match="no .ends"):
        parasitics.reduce(NETLIST.replace(".ends top", ""), "top")
    with pytest.raises(parasitics.ParasiticsError, match="not positive"):
        parasitics.reduce(NETLIST.replace("Rw1 a__w b__t 30", "Rw1 a__w b__t 0"), "top")


def test_an_unexpected_element_fails():
    with pytest.raises(parasitics.ParasiticsError, match="kind V"):
        parasitics.reduce(NETLIST.replace("Cw2", "V1"), "top")


def test_values_with_units():
    assert parasitics.value_of("2.5k", "x") == pytest.approx(2500)
    assert parasitics.value_of("1.2meg", "x") == pytest.approx(1.2e6)
    assert parasitics.value_of("3e-15", "x") == pytest.approx(3e-15)


def test_main_fails_on_a_missing_netlist_and_writes_a_reduced_one(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "top.spice"
    source.write_text(NETLIST)
    assert parasitics.main([str(source), str(tmp_path / "out.spice"), "--cell", "top"]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* top, reduced by")


def test_a_bench_simulates_the_reduction_in_its_folder_unless_told_to_keep_the_extraction(tmp_path, monkeypatch):
    source = tmp_path / "top.spice"
    source.write_text("* top, extracted by the project\n" + NETLIST.split("\n", 1)[1])
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.delenv("GOUGELINE_NETLIST", raising=False)
    found = parasitics.prepare(source, folder, cell="top")
    text = (folder / "reduced.spice").read_text()
    assert found == str((folder / "reduced.spice").resolve())
    assert text.startswith("* top, extracted by the project\n* top, reduced by")
    assert text.rstrip().endswith(".ends top")
    monkeypatch.setenv("GOUGELINE_NETLIST", "full")
    assert parasitics.prepare(source, folder, cell="top") == str(source)


def test_a_bench_given_a_missing_or_foreign_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("GOUGELINE_NETLIST", raising=False)
    with pytest.raises(parasitics.ParasiticsError, match="unreadable"):
        parasitics.prepare(tmp_path / "none.spice", tmp_path)
    source = tmp_path / "other.spice"
    source.write_text(NETLIST)
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt"):
        parasitics.prepare(source, tmp_path)
