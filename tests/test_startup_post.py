import numpy as np
import pytest

import startup_post
from startup_post import check_levels, startup_time
from synthetic import write_table
from waveforms import MeasurementError

# final levels of a tt run
LEVELS = {"vbp": 0.715, "vbpc": 0.468, "vbn": 0.299, "vbnc": 0.432, "vbtail": 0.717, "vbcasp": 0.336,
          "vbcasn": 0.538, "vbout": 0.307, "vbload": 0.31, "vbcmp": 0.738, "vr": 0.4, "vcm": 0.5,
          "outcm": 0.5, "stagecm": 0.5, "sumcm": 0.4}
PMOS_GATES = ["vbp", "vbpc", "vbtail", "vbcasp", "vbcmp"]
NMOS_GATES = ["vbn", "vbnc", "vbcasn", "vbout", "vbload"]


def ramp(taus, finals, length=10e-6):
    time = np.arange(0, length, 1e-9)
    supply = 1.2 * np.clip(time / 1e-6, 0, 1)
    table = {"time": time, "supply": supply}
    for name, tau in taus.items():
        table[name] = finals[name] * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    return table


def healthy(tau=0.3e-6):
    return ramp({name: tau for name in LEVELS}, LEVELS)


def dead_bias():
    """PMOS gates and the output common mode on the supply, NMOS gates at 0 V."""
    table = healthy()
    for name in PMOS_GATES + ["outcm", "stagecm"]:
        table[name] = table["supply"].copy()
    for name in NMOS_GATES:
        table[name] = np.zeros_like(table["time"])
    # the divider still gives vr, and vcm and the summing nodes sit on it
    for name in ["vr", "vcm", "sumcm"]:
        table[name] = table["supply"] / 3
    return table


def run_main(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return startup_post.main()


def test_slowest_line_in_both_orders():
    finals = {"a": 0.4, "b": 0.75}
    for taus, slowest in [({"a": 0.5e-6, "b": 0.25e-6}, "a"), ({"a": 0.25e-6, "b": 0.5e-6}, "b")]:
        worst, name = startup_time(ramp(taus, finals), lines=["a", "b"])
        # 90% of the supply at 0.9 us; 1% reached at 1 us + tau ln 100
        assert worst == pytest.approx(0.1e-6 + 0.5e-6 * np.log(100), rel=0.01)
        assert name == slowest


def test_unsettled_line_reads_as_the_whole_record():
    table = ramp({"a": 5e-6, "b": 0.2e-6}, {"a": 0.4, "b": 0.75})
    worst, name = startup_time(table, lines=["b", "a"])
    assert worst == pytest.approx(table["time"][-1] - 0.9e-6, rel=1e-3)
    assert name == "a"


def test_supply_that_never_rises_fails():
    table = ramp({"a": 0.2e-6}, {"a": 0.4})
    table["supply"] = np.zeros_like(table["supply"])
    with pytest.raises(MeasurementError):
        startup_time(table, lines=["a"])


def test_healthy_record_from_file(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "startup.dat", healthy(tau=0.4e-6))
    assert run_main(tmp_path, monkeypatch) == 0
    figure = float(capsys.readouterr().out.split("startup_us =")[1])
    assert figure == pytest.approx(0.1 + 0.4 * np.log(100), rel=0.01)


def test_dead_bias_fails(tmp_path, monkeypatch):
    table = dead_bias()
    # every line stops moving with the supply, so the time alone would pass
    assert startup_time(table)[0] == pytest.approx(0.09e-6, abs=0.01e-6)
    with pytest.raises(MeasurementError, match="vbn ends at 0.000 V, within 0.2 V of ground"):
        check_levels(table)
    write_table(tmp_path / "startup.dat", table)
    assert run_main(tmp_path, monkeypatch) == 1


@pytest.mark.parametrize("name, low, high", [("vbn", 0.15, 1.15), ("vbload", 0.15, 1.15), ("vbp", 0.05, 1.05),
                                             ("vbcasp", 0.05, 1.05), ("vbcasn", 0.15, 1.15), ("vr", 0.15, 1.05)])
def test_line_near_a_rail_fails(name, low, high):
    for level in [low, high]:
        table = healthy()
        table[name] = np.full_like(table["time"], level)
        with pytest.raises(MeasurementError, match=name):
            check_levels(table)


def test_cascode_gates_near_their_on_rail_pass():
    # the PMOS cascode gate at 0.16 V, as at ss_hot, and an NMOS gate 0.15 V below the supply
    table = healthy()
    table["vbcasp"] = np.full_like(table["time"], 0.16)
    table["vbcasn"] = np.full_like(table["time"], 1.05)
    check_levels(table)


@pytest.mark.parametrize("name, reference, window", [("outcm", "vcm", 0.02), ("sumcm", "vr", 0.05)])
def test_common_mode_window(name, reference, window):
    for offset in [window - 0.005, -window + 0.005]:
        table = healthy()
        table[name] = table[name] + offset
        check_levels(table)
    for offset in [window + 0.005, -window - 0.005]:
        table = healthy()
        table[name] = table[name] + offset
        with pytest.raises(MeasurementError, match=f"{name} ends {1e3 * offset:.1f} mV from {reference}"):
            check_levels(table)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "no waveform file" in capsys.readouterr().out


def test_record_cut_in_a_line_fails(tmp_path, monkeypatch):
    path = tmp_path / "startup.dat"
    write_table(path, healthy())
    text = path.read_text()
    path.write_text(text[:len(text) - 40])
    assert run_main(tmp_path, monkeypatch) == 1


def test_record_cut_short_fails(tmp_path, monkeypatch, capsys):
    # settled by 3 us, but the run stopped at 4 us
    table = healthy()
    keep = table["time"] < 4e-6
    write_table(tmp_path / "startup.dat", {name: value[keep] for name, value in table.items()})
    assert run_main(tmp_path, monkeypatch) == 1
    assert "record ends" in capsys.readouterr().out
