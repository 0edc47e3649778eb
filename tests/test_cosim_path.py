import os
import re
import shutil
import subprocess
import time

import pytest

import model_bench
from model_bench import SimulationError

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# a few clocks of the logic alone: reset released at 120 ns, then cmp_en
# must rise on the first clock edge
DECK = """* the logic in d_cosim from a folder with capitals
.param vdd=1.2
vclk clk_in 0 pulse(0 1.2 0 0.1n 0.1n 25n 50n)
vrst rst_n 0 pwl(0 0 120n 0 120.1n 1.2)
vdin din 0 0
vcmp cmp 0 0
{logic}
aout [cmp_en_l] [cmp_en] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high=1.2)
rcmp_en cmp_en 0 1k
.control
tran 0.1n 300n
let last = length(time) - 1
print v(cmp_en)[last]
.endc
.end
"""


def compile_logic(root):
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    build = root / model_bench.LOGIC_BUILD
    build.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "dac_logic_cosim",
                    "-l", os.path.join(cells, "sg13g2_udp.v"), "-l", os.path.join(cells, "sg13g2_stdcell.v"),
                    os.path.join(ROOT, "rtl", "dac_logic.sv"), os.path.join(ROOT, "benches", "dac_logic_cosim.sv")],
                   check=True, capture_output=True)


def logic_lines(harness):
    """The harness's input bridge, the logic and their models, continuation lines kept."""
    start = harness.index("alogic_in ")
    stop = harness.index("\n", harness.index(".model logic d_cosim"))
    return harness[start:stop]


def test_logic_runs_from_a_clone_under_capitals(tmp_path):
    root = tmp_path / "Clone"
    (root / "benches").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "benches", "whole_circuit.inc"), root / "benches")
    compile_logic(root)
    folder = root / "Run"
    folder.mkdir()

    model_bench.write_harness(str(folder), root=str(root))
    harness = (folder / "whole_circuit.inc").read_text()
    model = re.search(r'sim_args=\["([^"]+)"\]', harness).group(1)
    assert model == model.lower()
    (folder / "cosim.sp").write_text(DECK.format(logic=logic_lines(harness)))

    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert time.monotonic() - began < 20
    assert "Unable to open" not in result.stdout + result.stderr
    level = re.search(r"v\(cmp_en\)\[last\] = (\S+)", result.stdout)
    assert level and float(level.group(1)) > 1.0, result.stdout[-2000:]


def test_harness_without_a_built_logic_fails_at_once(tmp_path):
    root = tmp_path / "Clone"
    (root / "benches").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "benches", "whole_circuit.inc"), root / "benches")
    with pytest.raises(SimulationError, match="make logic"):
        model_bench.write_harness(str(tmp_path), root=str(root))


def test_harness_that_names_another_build_fails(tmp_path):
    root = tmp_path / "Clone"
    (root / "benches").mkdir(parents=True)
    compile_logic(root)
    text = open(os.path.join(ROOT, "benches", "whole_circuit.inc")).read()
    (root / "benches" / "whole_circuit.inc").write_text(text.replace("dac_logic_cosim.vvp", "Logic.vvp"))
    with pytest.raises(SimulationError, match="exactly once"):
        model_bench.write_harness(str(tmp_path), root=str(root))
