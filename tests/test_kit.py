import pytest

from gougeline import kit as kits


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit'.*ihp-sg13g2"):
        kits.load("nokit")


@pytest.mark.parametrize("name", [None, 5, ["ihp-sg13g2"], {"name": "ihp-sg13g2"}])
def test_kit_name_of_wrong_type_is_refused(name):
    with pytest.raises(kits.KitError, match="unknown kit"):
        kits.load(name)


def test_layers_and_purposes(kit):
    assert kit.layer("metal1") == (8, 0)
    assert kit.pin_layer("metal2") == (10, 2)
    assert kit.label_layer("metal3") == (30, 25)
    with pytest.raises(kits.KitError, match="no layer 'metal9'"):
        kit.layer("metal9")
    with pytest.raises(kits.KitError, match="no rule 'Xyz.a'"):
        kit.rule("Xyz.a")


@pytest.mark.parametrize("value, dbu", [(0.13, 130), (1.005, 1005), (2, 2000)])
def test_on_grid_values_convert(kit, value, dbu):
    assert kit.to_dbu(value) == dbu


@pytest.mark.parametrize("value", [1.0025, 0.001, float("nan"), float("inf"), "1.0", True])
def test_off_grid_values_are_refused(kit, value):
    with pytest.raises(kits.GridError):
        kit.to_dbu(value, "width")


@pytest.mark.parametrize("command", ["schematics", "layout"])
def test_command_refuses_unknown_kit(gougeline, design_file, nothing_written, tmp_path, command):
    path = design_file(lambda sizing: sizing.update(kit="nokit"))
    out = tmp_path / "out"
    done = gougeline(command, "--design", path, "--out", out)

    assert done.returncode != 0
    assert "Traceback" not in done.stderr, done.stderr
    assert done.stderr.startswith("gougeline: unknown kit 'nokit'"), done.stderr
    nothing_written(out)
