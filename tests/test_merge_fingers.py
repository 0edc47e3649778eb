import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402


def devices(lines):
    """Name-free view of the MOS lines: terminals, model and parameters."""
    result = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(field.split("=") for field in fields[6:])
            result.append((tuple(fields[1:6]), params))
    return result


def test_fingers_with_swapped_drain_and_source_merge():
    # adjacent fingers share a strip, so the second lists its drain as source
    lines = [
        ".subckt flat a b",
        "X0 out in mid vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u",
        "X1 mid in out vss sg13_lv_nmos ad=5p pd=10u as=1p ps=4u w=4u l=1u",
        "C0 out vss 2.5f",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    [(terminals, params)] = devices(merged)
    assert terminals == ("mid", "in", "out", "vss", "sg13_lv_nmos")
    # drain mid: 3p and 5p; source out: 1p and 1p
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["as"]) == pytest.approx(1e-12)
    assert float(params["pd"]) == pytest.approx(9e-6)
    assert float(params["ps"]) == pytest.approx(4e-6)
    assert params["m"] == "2"
    assert params["pre_layout"] == "0"
    assert "C0 out vss 2.5f" in merged


def test_unequal_fingers_stay_apart():
    lines = [
        "X0 d g s b sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=1u",
        "X1 d g s b sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u",
        "X2 d g s b sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.5u",
        "X3 d g s2 b sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=1u",
        "X4 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=1u",
    ]
    assert len(devices(merge_fingers.merge(lines))) == 5


def test_multipliers_add_and_areas_are_weighted():
    lines = [
        "X0 d g s b sg13_lv_nmos ad=2p pd=1u as=2p ps=1u w=4u l=1u M=3",
        "X1 d g s b sg13_lv_nmos ad=6p pd=1u as=10p ps=1u w=4u l=1u",
    ]
    [(_, params)] = devices(merge_fingers.merge(lines))
    assert params["m"] == "4"
    # 3 x 2p + 6p over 4, and 3 x 2p + 10p over 4
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(4e-12)


def test_passives_and_continuations_pass_through():
    lines = [
        ".subckt flat a b",
        "+ c d",
        "X7 a b vss rppd l=38u w=0.5u",
        "X8 a b cap_cmim l=8u w=8u",
        ".ends",
    ]
    assert merge_fingers.merge(lines) == [".subckt flat a b c d", "X7 a b vss rppd l=38u w=0.5u",
                                          "X8 a b cap_cmim l=8u w=8u", ".ends"]


def test_numbers_with_suffixes():
    assert merge_fingers.value("0.30726m") == pytest.approx(3.0726e-4)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    assert merge_fingers.value("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(NetlistError):
        merge_fingers.value("1.2x")


def test_missing_or_garbled_areas_fail():
    for line in ["X0 d g s b sg13_lv_nmos pd=1u as=1p ps=1u w=4u l=1u",
                 "X0 d g s b sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=4u l=1u",
                 "X0 d g s b sg13_lv_nmos ad pd=1u as=1p ps=1u w=4u l=1u"]:
        with pytest.raises(NetlistError):
            merge_fingers.merge([line])


def test_main_names_the_subcircuit(tmp_path):
    source = tmp_path / "fingers.spice"
    source.write_text(".subckt ota_flat vdd vss\n"
                      "X0 vdd vss vdd vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends\n")
    target = tmp_path / "ota.spice"
    assert merge_fingers.main(str(source), str(target), "ota") == 0
    assert ".subckt ota vdd vss" in target.read_text()

    source.write_text(".subckt one a\n.ends\n.subckt two b\n.ends\n")
    assert merge_fingers.main(str(source), str(target), "ota") == 1


def test_capacitors_on_floating_bodies_are_dropped():
    lines = [
        ".subckt ota a b",
        "X1 a body_end b rppd l=38u w=0.5u",
        "XM0 a g b b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=1",
        "C0 a b 1f",
        "C1 body vss 5f",
        "C2 a body 0.1f",
        "C3 g b 2f",
        ".ends",
    ]
    kept = merge_fingers.without_floating(lines)
    assert [line.split()[0] for line in kept if line.startswith("C")] == ["C0", "C3"]


def test_any_order_of_the_extraction_gives_one_netlist(tmp_path):
    devices = [
        "X0 out in mid vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=1u",
        "X1 mid in out vss sg13_lv_nmos ad=5p pd=10u as=1p ps=4u w=4u l=1u",
        "X2 a b vss rppd l=38u w=0.5u",
        "X3 out b cap_cmim l=8u w=8u",
        "C0 out vss 2.5f",
        "C1 b a 0.1f $ **FLOATING",
    ]
    texts = []
    for order in [devices, devices[::-1], devices[2:] + devices[:2]]:
        source = tmp_path / "fingers.spice"
        source.write_text("\n".join([".subckt flat a b out vss"] + order + [".ends"]) + "\n")
        target = tmp_path / "ota.spice"
        assert merge_fingers.main(str(source), str(target), "ota") == 0
        texts.append(target.read_text())
    assert texts[0] == texts[1] == texts[2]
    assert "C0 a b 0.1f" in texts[0]


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge_fingers.canonical([".subckt ota a", "C0 a vss 1f"])
