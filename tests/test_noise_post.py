import os

import numpy as np
import pytest

import noise_post
from noise_cases import raw_from_table, sweep, write_levels, write_raw
from waveforms import MeasurementError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
K_T = 1.380649e-23 * 300.15


def test_white_spectrum_integrates_over_the_band_only():
    # 20 nV/sqrt(Hz) from 10 Hz to 10 MHz: 2.827 uV in 20 Hz to 20 kHz, 63 uV over the sweep
    frequency = sweep()
    power = noise_post.band_power(frequency, np.full(len(frequency), 20e-9))
    assert 1e6 * np.sqrt(power) == pytest.approx(20e-3 * np.sqrt(19980), rel=1e-9)
    assert 1e6 * np.sqrt(power) == pytest.approx(2.8270, abs=1e-4)


def test_flicker_spectrum_is_exact():
    # density squared K/f gives K ln(1000) in the band, also on a coarse grid
    frequency = sweep(per_decade=3)
    power = noise_post.band_power(frequency, np.sqrt(1e-12 / frequency))
    assert power == pytest.approx(1e-12 * np.log(1000), rel=1e-9)


def test_resistor_thermal_noise():
    # 4kTR of 1.6 kOhm, the check that rppd makes in .noise
    density = np.sqrt(4 * K_T * 1600.0)
    assert density == pytest.approx(5.149e-9, rel=1e-3)
    power = noise_post.band_power(sweep(), np.full(121, density))
    assert 1e6 * np.sqrt(power) == pytest.approx(0.7278, rel=1e-3)


def test_noise_outside_the_band_is_left_out():
    frequency = sweep()
    density = np.where(frequency > 30e3, 1e-6, 0.0)
    assert noise_post.band_power(frequency, density) == 0.0


def test_sweep_that_misses_the_band_fails():
    with pytest.raises(MeasurementError):
        noise_post.band_power(sweep(start=100.0), np.full(101, 1e-9))
    with pytest.raises(MeasurementError):
        noise_post.band_power(sweep(stop=10e3), np.full(61, 1e-9))


def test_devices_and_generators(tmp_path):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    write_raw(path, frequency, {"n.xtia.xota.xm1.nsg13_lv_pmos": 30e-9, "n.xtia.xrfp.nr1": 40e-9})
    _, total, devices = noise_post.device_spectra(*noise_post.read_raw(str(path)))
    assert sorted(devices) == ["xtia.xota.xm1.nsg13_lv_pmos", "xtia.xrfp.nr1"]
    assert total[0] == pytest.approx(50e-9)


def test_devices_that_miss_the_total_fail(tmp_path):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    write_raw(path, frequency, {"n.xtia.xrfp.nr1": 40e-9}, total=np.full(len(frequency), 50e-9))
    with pytest.raises(MeasurementError):
        noise_post.device_spectra(*noise_post.read_raw(str(path)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.read_raw(str(tmp_path / "none.raw"))


def test_garbled_files_fail(tmp_path):
    frequency = sweep()
    path = tmp_path / "noise.raw"
    write_raw(path, frequency, {"n.xtia.xrfp.nr1": 40e-9})
    content = path.read_bytes()

    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:-8])
    text = tmp_path / "text.raw"
    text.write_text("Title: * noise\nPlotname: Noise Spectral Density Curves\nValues:\n0 1 2\n")
    totals = tmp_path / "totals.raw"
    write_raw(totals, frequency, {"n.xtia.xrfp.nr1": 40e-9}, plotname="Integrated Noise")
    nan = tmp_path / "nan.raw"
    write_raw(nan, frequency, {"n.xtia.xrfp.nr1": np.where(frequency > 1e3, np.nan, 40e-9)})
    for bad in (cut, text, totals, nan):
        with pytest.raises(MeasurementError):
            noise_post.read_raw(str(bad))


def results_for(mid, low, high):
    """Results of three codes, each given as {group: uV}."""
    def powers(groups):
        full = dict.fromkeys(noise_post.GROUPS, 0.0)
        full.update({group: (1e-6 * value) ** 2 for group, value in groups.items()})
        return sum(full.values()), full
    return {"101010": powers(mid), "000000": powers(low), "111111": powers(high)}


def test_full_scale_snr_takes_the_worse_code_in_both_orders():
    base = {"input pair and tail": 20.0}
    for low, high in [(30.0, 40.0), (40.0, 30.0)]:
        results = results_for(base, {**base, "iref": low}, {**base, "iref": high})
        out = noise_post.figures(results, 0.05)
        assert out["snr_fs_db"] == pytest.approx(20 * np.log10(0.283 / (1e-6 * np.hypot(20, 40))))


def test_idle_estimate_weights_the_bias_lines():
    # 20 uV of the amplifier, vbp at 30 and 40 uV at the two full-scale codes,
    # idle mean square 0.25: 20^2 + 0.25 (30^2 + 40^2) / 2 = 712.5 uV^2
    mid = {"input pair and tail": 20.0}
    results = results_for(mid, {**mid, "bias replica and vbp": 30.0}, {**mid, "bias replica and vbp": 40.0})
    out = noise_post.figures(results, 0.25)
    assert out["noise_idle_uv"] == pytest.approx(np.sqrt(712.5))
    assert out["dr_db"] == pytest.approx(20 * np.log10(0.283 / (1e-6 * np.sqrt(712.5))))
    assert out["dr_static_db"] == pytest.approx(20 * np.log10(0.283 / 20e-6))
    assert out["vbp_111111_uv"] == pytest.approx(40.0)


def test_a_missing_code_fails():
    results = results_for({"Rf": 1.0}, {"Rf": 1.0}, {"Rf": 1.0})
    del results["111111"]
    with pytest.raises(MeasurementError):
        noise_post.figures(results, 0.05)


def test_groups_largest_first_in_both_orders():
    for rf, pair in [(3.0, 4.0), (4.0, 3.0)]:
        groups = dict.fromkeys(noise_post.GROUPS, 0.0)
        groups["Rf"], groups["input pair and tail"] = (1e-6 * rf) ** 2, (1e-6 * pair) ** 2
        table = noise_post.contributor_table("101010", sum(groups.values()), groups,
                                             {"xtia.xrfp.nr1": groups["Rf"]})
        lines = table.splitlines()
        first = "Rf" if rf > pair else "input pair and tail"
        assert lines[1].split("  ")[1].strip() == first
        assert "5.000 uV" in lines[0]


def test_groups_of_paths():
    amplifier = {"xm1": "input pair and tail", "xmsp": "folding and CMFB"}
    assert noise_post.group_of("xtia.xota.xm1.nsg13_lv_pmos", amplifier) == "input pair and tail"
    assert noise_post.group_of("xtia.xrfn.nr1", amplifier) == "Rf"
    assert noise_post.group_of("xtap3.xmain.nsg13_lv_pmos", amplifier) == "taps"
    assert noise_post.group_of("xbias.xmp.nsg13_lv_pmos", amplifier) == "bias replica and vbp"
    assert noise_post.group_of("xbias.xmpc.nsg13_lv_pmos", amplifier) == "bias replica and vbp"
    assert noise_post.group_of("xbias.xmn.nsg13_lv_nmos", amplifier) == "iref"
    assert noise_post.group_of("xbias.xmcasn1.nsg13_lv_nmos", amplifier) == "other"
    with pytest.raises(MeasurementError):
        noise_post.group_of("xtia.xota.xm9.nsg13_lv_pmos", amplifier)


def test_net_rules_agree_with_the_schematic_table():
    with open(os.path.join(ROOT, "circuits", "ota.sp")) as handle:
        instances = noise_post.read_subcircuit(handle.read(), "ota")
    table = noise_post.table_groups(noise_post.AMPLIFIER)
    assert set(table) == set(instances)
    assert table["xmsp"] == table["xmgn"] == table["xmcd"] == "folding and CMFB"
    assert table["xm1"] == table["xmt"] == "input pair and tail"
    assert table["xmop"] == table["xmln"] == "output stage"
    assert table["xmkp"] == table["xmkcn"] == "input common-mode sinks"
    for name, (nodes, model) in instances.items():
        assert noise_post.group_by_nets(nodes, model) == table[name], name


def test_extracted_devices_by_nets(tmp_path):
    schematic = tmp_path / "ota.sp"
    schematic.write_text(".subckt ota inp inn outp outn\nxm1 fp inp tail tail sg13_lv_pmos w=1u l=1u\n.ends ota\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt ota vdd vss inp inn outp outn\n"
        "XM0 fp fp fp tail sg13_lv_pmos l=0.25u w=14u m=2\n"
        "XM1 fp inp tail tail sg13_lv_pmos l=0.25u w=14u m=4\n"
        "XM2 kp vbn vss vss sg13_lv_nmos l=4u w=8u m=45\n"
        "XM3 outp op vdd vdd sg13_lv_pmos l=0.25u w=5u m=20\n"
        "XM4 vdd xmc.D0 xmcpp.D0 vdd sg13_lv_pmos\n+ l=0.25u w=2u m=11\n"
        "XP0 xccp1.C2 outp vss rppd l=4.5u w=1u\n"
        "XP1 cms xrsp4.R2 vss rppd l=38u w=0.5u\n"
        "C1 fp 0 1f\n"
        ".ends\n")
    groups, view = noise_post.amplifier_groups(str(cells), str(schematic))
    assert view == "extracted"
    assert groups == {
        "xm0": "input pair and tail", "xm1": "input pair and tail", "xm2": "input common-mode sinks",
        "xm3": "output stage", "xm4": "folding and CMFB", "xp0": "output stage", "xp1": "folding and CMFB",
        "c1": "folding and CMFB",
    }
    # an extracted amplifier with no output stage has lost its labels
    cells.write_text(".subckt ota inp\nXM1 fp inp tail tail sg13_lv_pmos\nXM2 kp vbn vss vss sg13_lv_nmos\n.ends\n")
    with pytest.raises(MeasurementError):
        noise_post.amplifier_groups(str(cells), str(schematic))


def test_idle_mean_square_file(tmp_path):
    assert 0 < noise_post.read_idle_mean_square() < 1
    with pytest.raises(MeasurementError):
        noise_post.read_idle_mean_square(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("idle_mean_square = half\n")
    with pytest.raises(MeasurementError):
        noise_post.read_idle_mean_square(str(garbled))
    twice = tmp_path / "twice.txt"
    twice.write_text("idle_mean_square = 0.04\nidle_mean_square = 0.05\n")
    with pytest.raises(MeasurementError):
        noise_post.read_idle_mean_square(str(twice))


def test_whole_run_folder(tmp_path, monkeypatch, capsys):
    # a schematic run: 10 uV white on the input pair, 1.1 uV on each Rf, vbp
    # only at the full-scale codes
    frequency = sweep()
    with open(os.path.join(ROOT, "circuits", "ota.sp")) as handle:
        (tmp_path / "cells.spice").write_text(handle.read())
    white = 1e-6 / np.sqrt(19980)
    for code, vbp in [("101010", 0.0), ("000000", 3 * white), ("111111", 4 * white)]:
        write_raw(tmp_path / f"noise_{code}.raw", frequency,
                  {"n.xtia.xota.xm1.nsg13_lv_pmos": 10 * white, "n.xbias.xmp.nsg13_lv_pmos": vbp,
                   "n.xtia.xrfp.nr1": 1.1 * white, "n.xtia.xrfn.nr1": 1.1 * white})
    write_levels(tmp_path / "noise_op.dat", [(101010, 1.2, 0.5, 0.5, 0.5, 1600.0, 300.15),
                                             (0, 1.2, 0.3, 0.7, 0.5, 1600.0, 300.15),
                                             (111111, 1.2, 0.7, 0.3, 0.5, 1600.0, 300.15)])
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n" * 4)
    (tmp_path / "chopped.txt").write_text("chop_hz = 0\ndevices =\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    own = np.sqrt(100 + 2 * 1.1 ** 2)
    assert float(printed["noise_101010_uv"]) == pytest.approx(own, rel=1e-5)
    assert float(printed["noise_111111_uv"]) == pytest.approx(np.hypot(own, 4.0), rel=1e-5)
    assert float(printed["dr_static_db"]) == pytest.approx(20 * np.log10(0.283 / (1e-6 * own)), abs=1e-4)
    assert (tmp_path / "noise_contributors.txt").read_text().startswith("amplifier: schematic")

    # the input pair chopped: its white noise stays as it was
    (tmp_path / "chopped.txt").write_text("chop_hz = 1e6\ndevices = xtia.xota.xm1\n")
    assert noise_post.main() == 0
    chopped = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(chopped["noise_101010_uv"]) == pytest.approx(own, rel=1e-4)

    (tmp_path / "chopped.txt").unlink()
    assert noise_post.main() == 1
    (tmp_path / "chopped.txt").write_text("chop_hz = 0\ndevices =\n")
    (tmp_path / "noise_000000.raw").unlink()
    assert noise_post.main() == 1


def test_idle_mean_square_ratio():
    import idle_stream

    # a sine that reaches the full-scale output has a mean square of half its square
    output = 0.4 * np.sin(2 * np.pi * np.arange(4000) / 40)
    assert idle_stream.mean_square_ratio(output, 0.4) == pytest.approx(0.5)
    assert idle_stream.mean_square_ratio(output, 0.8) == pytest.approx(0.125)
    with pytest.raises(MeasurementError):
        idle_stream.mean_square_ratio(output[:100], 0.4)


def test_solver_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    noise_post.check_solver(str(log))
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        noise_post.check_solver(str(log))
    log.write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(MeasurementError):
        noise_post.check_solver(str(log))
    with pytest.raises(MeasurementError):
        noise_post.check_solver(str(tmp_path / "none.log"))


def test_an_instance_in_two_groups_fails():
    with pytest.raises(MeasurementError):
        noise_post.table_groups({"Rf": "xtia.xrfp", "iref": "xbias.xmn xtia.xrfp"})


def stored_run(case, folder):
    """A run folder from a stored case, its spectra written back as the bench's raw files."""
    import shutil

    shutil.copytree(os.path.join(HERE, "cases", case), folder)
    shutil.copy(os.path.join(ROOT, "circuits", "ota.sp"), folder / "cells.spice")
    for code in noise_post.CODES:
        table = folder / f"noise_{code}.txt"
        raw_from_table(table, folder / f"noise_{code}.raw")
        table.unlink()


def run_record(tmp_path, monkeypatch, capsys, case, levels=None):
    """noise_post on a stored run, optionally with its operating-point rows edited; exit code and printout."""
    folder = tmp_path / case
    stored_run(case, folder)
    if levels is not None:
        lines = (folder / "noise_op.dat").read_text().splitlines()
        (folder / "noise_op.dat").write_text("\n".join(levels(line) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = noise_post.main()
    return code, capsys.readouterr().out


def test_rf_thermal_floor():
    # two 1.6 kOhm resistors at 300.15 K give 1.03 uV in 20 Hz to 20 kHz
    row = {"rf_ohm": 1600.0, "temp_k": 300.15}
    assert 1e6 * np.sqrt(noise_post.rf_floor(row)) == pytest.approx(1.0295, rel=1e-4)
    assert noise_post.rf_floor({"rf_ohm": 3200.0, "temp_k": 300.15}) == pytest.approx(2 * noise_post.rf_floor(row))
    assert noise_post.rf_floor({"rf_ohm": 1600.0, "temp_k": 233.15}) < 0.8 * noise_post.rf_floor(row)


def test_good_run_passes(tmp_path, monkeypatch, capsys):
    # the noise bench at tt on the extracted amplifier, Rf and the rest of each spectrum kept
    code, out = run_record(tmp_path, monkeypatch, capsys, "noise_good_tt")
    assert code == 0, out
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["dr_db"]) == pytest.approx(75.404, abs=0.002)
    assert float(printed["rf_101010_uv"]) == pytest.approx(2.222, abs=0.002)


def test_dead_amplifier_fails(tmp_path, monkeypatch, capsys):
    # the same bench with tests/faults/ota_first_stage_4x.patch on the schematic: the outputs
    # sit at 1.17 V and Rf gives 0.013 uV, and the run read 98.7 dB of dynamic range
    code, out = run_record(tmp_path, monkeypatch, capsys, "noise_dead_tt")
    assert code == 1
    assert "common mode" in out


def test_dead_amplifier_fails_on_rf_alone(tmp_path, monkeypatch, capsys):
    # the dead run's outputs moved onto vcm, so that only Rf's floor can refuse it
    def centred(line):
        fields = line.split()
        if fields[0] == "vdd":
            return line
        fields[3] = fields[4] = fields[5]
        return " ".join(fields)
    code, out = run_record(tmp_path, monkeypatch, capsys, "noise_dead_tt", centred)
    assert code == 1
    assert "thermal floor" in out


def test_outputs_off_vcm_fail(tmp_path, monkeypatch, capsys):
    # the good run with one output moved out of its window at one code, each side in turn
    # the other output mirrors it, so the common mode stays on vcm
    for column in (3, 4):
        def moved(line, column=column):
            fields = line.split()
            if fields[0] == "vdd" or float(fields[1]) != 0:
                return line
            common = float(fields[5])
            fields[column] = f"{common + 0.3:.6e}"
            fields[7 - column] = f"{common - 0.3:.6e}"
            return " ".join(fields)
        code, out = run_record(tmp_path / str(column), monkeypatch, capsys, "noise_good_tt", moved)
        assert code == 1
        assert "outside vcm" in out


def test_missing_or_short_levels_fail(tmp_path, monkeypatch, capsys):
    code, out = run_record(tmp_path / "short", monkeypatch, capsys, "noise_good_tt",
                           lambda line: "" if line.split()[1].startswith("0.") else line)
    assert code == 1
    folder = tmp_path / "none"
    stored_run("noise_good_tt", folder)
    (folder / "noise_op.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert noise_post.main() == 1
