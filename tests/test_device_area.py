import os

import pytest

import device_area
from device_area import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def cells():
    return device_area.read_subcircuits([os.path.join(CASES, "area_cells.sp")])


def test_known_areas():
    subcircuits = cells()
    # a finger of 1.4 x 0.4 um takes 2 x 1 um with its margins, the resistor 10 um2
    assert 1e12 * device_area.area(subcircuits, "leg") == pytest.approx(1 * 2.0 + 10)
    assert 1e12 * device_area.area(subcircuits, "leg", {"units": 4}) == pytest.approx(2 * 2.0 + 10)
    # 12 + 14 for the two legs, 100 for the two capacitor plates
    assert 1e12 * device_area.area(subcircuits, "top") == pytest.approx(126)


def test_instances_of_the_top():
    rows = device_area.blocks(cells(), top="top")
    assert [(name, model) for name, model, _ in rows] == [("xleg1", "leg"), ("xleg2", "leg"), ("xc", "cap_cmim")]
    assert [value for _, _, value in rows] == pytest.approx([14, 12, 100])


def test_suffixes():
    assert device_area.evaluate("{0.16u*units/2}", {"units": 16}) == pytest.approx(1.28e-6)
    assert device_area.evaluate("3meg", {}) == pytest.approx(3e6)
    assert device_area.evaluate("2m", {}) == pytest.approx(2e-3)


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        device_area.area(cells(), "nothing")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        device_area.read_subcircuits([str(tmp_path / "absent.sp")])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_text(".subckt bad a b\nxn a b b b sg13_lv_nmos w=1u l=\n.ends bad\n")
    with pytest.raises(NetlistError):
        device_area.area(device_area.read_subcircuits([str(path)]), "bad")


def test_device_without_length_fails(tmp_path):
    path = tmp_path / "short.sp"
    path.write_text(".subckt bad a b\nxn a b b b sg13_lv_nmos w=1u\n.ends bad\n")
    with pytest.raises(NetlistError):
        device_area.area(device_area.read_subcircuits([str(path)]), "bad")
