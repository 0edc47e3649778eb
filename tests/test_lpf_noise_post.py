import numpy as np
import pytest

import lpf_noise_post
import noise_post
from noise_cases import sweep, write_raw
from waveforms import MeasurementError


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    status = lpf_noise_post.main()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}


def test_stage_and_rest_in_both_sizes(tmp_path, monkeypatch, capsys):
    # white densities: 20 nV in the stage, 30 nV in the tia, over 19,980 Hz
    for stage, rest in [(20e-9, 30e-9), (30e-9, 20e-9)]:
        write_raw(tmp_path / "lpf_noise.raw", sweep(),
                  {"n.xlpf.xm1.nsg13_lv_pmos": stage, "n.xtia.xota.xm1.nsg13_lv_pmos": rest})
        status, figures = run_main(tmp_path, monkeypatch, capsys)
        assert status == 0
        band = np.sqrt(19980)
        assert figures["stage_uv"] == pytest.approx(1e6 * stage * band, rel=1e-6)
        assert figures["rest_uv"] == pytest.approx(1e6 * rest * band, rel=1e-6)
        total = np.hypot(stage, rest) * band
        assert figures["total_uv"] == pytest.approx(1e6 * total, rel=1e-6)
        assert figures["dr_db"] == pytest.approx(20 * np.log10(0.283 / total), abs=1e-3)


def test_no_stage_device_fails(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "lpf_noise.raw", sweep(), {"n.xtia.xota.xm1.nsg13_lv_pmos": 30e-9})
    status, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_or_truncated_record_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    path = tmp_path / "lpf_noise.raw"
    write_raw(path, sweep(), {"n.xlpf.xm1.nsg13_lv_pmos": 20e-9})
    path.write_bytes(path.read_bytes()[:-16])
    status, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_other_solver_fails(tmp_path):
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        noise_post.check_solver(str(tmp_path / "run.log"))
