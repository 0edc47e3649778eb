import pytest

import oppoint_post
from synthetic import write_points
from waveforms import MeasurementError


def row(code, out_p=0.7, out_n=0.3, tail=0.8, drive=0.1, load=0.12, tail_vdsat=0.15):
    return {"code": code, "supply": 1.2, "out_p": out_p, "out_n": out_n, "tail": tail,
            "drive_vdsat_p": -drive, "load_vdsat_p": load, "drive_vdsat_n": -drive, "load_vdsat_n": load,
            "tail_vdsat": -tail_vdsat}


def measure(tmp_path, rows):
    path = tmp_path / "oppoint.dat"
    write_points(path, rows)
    return oppoint_post.measure(str(path))


def test_known_margins(tmp_path):
    figures = measure(tmp_path, [row(0), row(63, out_p=0.3, out_n=0.7)])
    # outputs 0.3 V from ground; the load has 0.3 - 0.12 V, the driver 0.5 - 0.1 V
    assert figures["out_margin_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["sat_margin_mv"] == pytest.approx(180, abs=1e-6)
    assert figures["tail_margin_mv"] == pytest.approx(1e3 * (1.2 - 0.8 - 0.15), abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_code_in_both_orders(tmp_path, order):
    rows = [row(0, out_p=0.95, tail=0.9, drive=0.15), row(63, out_n=0.2, tail=0.85)]
    if order:
        rows.reverse()
    figures = measure(tmp_path, rows)
    assert figures["out_margin_v"] == pytest.approx(0.2, abs=1e-9)
    # the driver at 0.95 V has 0.25 - 0.15 V, below the load at 0.2 V with 0.2 - 0.12 V
    assert figures["sat_margin_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["tail_margin_mv"] == pytest.approx(150, abs=1e-6)


def test_one_code_only_fails(tmp_path):
    with pytest.raises(MeasurementError, match="1 rows"):
        measure(tmp_path, [row(0)])


def test_wrong_codes_fail(tmp_path):
    with pytest.raises(MeasurementError, match="instead of 0 and 63"):
        measure(tmp_path, [row(0), row(0)])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "oppoint.dat"
    write_points(path, [row(0), row(63)])
    path.write_text(path.read_text().replace("1.200000000e+00", "1.2.0", 1))
    with pytest.raises(MeasurementError):
        oppoint_post.measure(str(path))
