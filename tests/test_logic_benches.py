import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "dac_logic.sv")
MODEL = os.path.join(ROOT, "model", "dac_model.sv")


def cell_models():
    """The kit's cell models as Icarus library files, for the controller's clock gate."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the clock gate has no model"
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return ["-l", os.path.join(folder, "sg13g2_udp.v"), "-l", os.path.join(folder, "sg13g2_stdcell.v")]


def run_bench(folder, top, rtl, *extra):
    binary = os.path.join(folder, f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", top, *cell_models(), rtl, *extra,
                    os.path.join(ROOT, "benches", f"{top}.sv")], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout


def patched_rtl(folder, fault):
    shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(folder, "rtl"))
    with open(os.path.join(ROOT, "tests", "faults", fault)) as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=folder, check=True)
    return os.path.join(folder, "rtl", "dac_logic.sv")


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def changed_rtl(folder, old, new):
    text = open(RTL).read()
    assert text.count(old) == 1
    path = os.path.join(folder, "dac_logic.sv")
    open(path, "w").write(text.replace(old, new))
    return path


def test_controller_bench_passes_on_the_rtl(tmp_path):
    output = run_bench(str(tmp_path), "logic_tb", RTL, MODEL)
    assert figure(output, "failures") == 0
    assert figure(output, "checks") > 30000


def test_controller_bench_catches_an_inverted_comparison(tmp_path):
    rtl = changed_rtl(str(tmp_path), "if (cmp) code[tap][bit_index]", "if (!cmp) code[tap][bit_index]")
    assert figure(run_bench(str(tmp_path), "logic_tb", rtl, MODEL), "failures") > 0


def test_controller_bench_catches_done_a_tap_early(tmp_path):
    rtl = changed_rtl(str(tmp_path), "end else if (position != 3'd5) begin", "end else if (position != 3'd4) begin")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert "done rose on edge 53 after release, expected 63" in output
    assert figure(output, "failures") > 0


def test_controller_bench_catches_the_planted_fault(tmp_path):
    rtl = patched_rtl(str(tmp_path), "order_repeats_tap.patch")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert "tap 4 expected" in output
    assert figure(output, "failures") > 0


def test_controller_clock_runs_until_done(tmp_path):
    output = run_bench(str(tmp_path), "logic_tb", RTL, MODEL)
    assert "controller's clock" not in output
    assert figure(output, "failures") == 0


def test_controller_bench_catches_a_clock_gate_left_open(tmp_path):
    # The calibration is right, so the clock check alone fails, once a run:
    # two edges a clock for the 149 clocks after the one that turns the branches off.
    rtl = patched_rtl(str(tmp_path), "clock_gate_open.patch")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    failed = re.findall(r"^FAIL .*$", output, re.M)
    assert len(failed) == 50
    assert all(line.endswith("controller's clock: 298 edges in the 149 clocks after done, none expected")
               for line in failed)
    assert figure(output, "failures") == 50


def test_reset_test_passes_with_a_clock_gate_left_open(tmp_path):
    # the outputs don't show the gate, so the reset test can't stand in for the clock check
    rtl = patched_rtl(str(tmp_path), "clock_gate_open.patch")
    assert figure(run_bench(str(tmp_path), "reset_tb", rtl), "unknown_outputs") == 0


def test_reset_test_finds_no_unknown_on_the_rtl(tmp_path):
    output = run_bench(str(tmp_path), "reset_tb", RTL)
    assert figure(output, "unknown_outputs") == 0
    assert figure(output, "samples") == 480


def test_reset_test_counts_a_register_left_out_of_reset(tmp_path):
    rtl = changed_rtl(str(tmp_path), "if (!rst_n) ref_en <= REF_PARK;", "if (!rst_n) ref_en <= ref_en;")
    output = run_bench(str(tmp_path), "reset_tb", rtl)
    assert "(ref_en[0]) = x at 26.0 ns, reset held, clock X" in output
    assert "(ref_en[2]) = x" in output and "(int_rst) = x" not in output
    # The register holds its X while reset is held, so three bits are counted at
    # each of the 82 samples up to the first falling edge after release.
    assert figure(output, "unknown_outputs") == 3 * 82


def test_controller_bench_catches_a_last_bit_never_decided(tmp_path):
    # bit 0 keeps its trial value whatever the comparator says
    rtl = changed_rtl(str(tmp_path), "if (cmp) code[tap][bit_index]", "if (cmp && bit_index != 0) code[tap][bit_index]")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert re.search(r"^FAIL run \d+ at [\d.]+ ns: tap \d: code \d+, search gives \d+$", output, re.M)
    assert figure(output, "failures") > 0


def test_controller_bench_catches_branches_reset_to_off(tmp_path):
    rtl = changed_rtl(str(tmp_path), "if (!rst_n) ref_en <= REF_PARK;", "if (!rst_n) ref_en <= 3'b000;")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert "reset from power-up, at once: ref_en 000, every branch must be parked" in output
    assert figure(output, "failures") > 0


def test_controller_bench_catches_branches_off_after_the_first_falling_edge(tmp_path):
    rtl = changed_rtl(str(tmp_path), "            ref_next  <= REF_PARK;\n            for",
                      "            ref_next  <= 3'b000;\n            for")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert "edge 2 after release: trim 21084210 cal 000000 d 000000 ref_en 000, reset values expected" in output
    assert figure(output, "failures") > 0


def test_controller_bench_catches_data_left_in_reset(tmp_path):
    rtl = changed_rtl(str(tmp_path), "if (!rst_n)     d <= '0;", "if (!rst_n)     d <= 6'b100000;")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert "reset from power-up, at once: d 100000, must be clear" in output
    assert figure(output, "failures") > 0


def test_controller_bench_catches_data_shifted_while_held(tmp_path):
    rtl = changed_rtl(str(tmp_path), "else if (!held) d <= {d[4:0], din};", "else d <= {d[4:0], din};")
    output = run_bench(str(tmp_path), "logic_tb", rtl, MODEL)
    assert re.search(r"^FAIL run \d+ at [\d.]+ ns: edge [12] after release: .* d 0000[01]1 ", output, re.M)
    assert figure(output, "failures") > 0


def test_reset_test_prints_the_figure_it_is_given(tmp_path):
    binary = os.path.join(str(tmp_path), "reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "reset_tb", *cell_models(), RTL,
                    os.path.join(ROOT, "benches", "reset_tb.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", binary, "+figure=gate_unknown_outputs"], check=True,
                            capture_output=True, text=True).stdout
    assert figure(output, "gate_unknown_outputs") == 0
    assert "unknown_outputs = " not in output.replace("gate_unknown_outputs = ", "")
