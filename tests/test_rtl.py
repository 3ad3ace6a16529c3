# ----------------------------------------------------------------------------
# test_rtl.py  controller bench, reset test, synthesis and trim constant
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mazclk import loop

ROOT    = Path(__file__).resolve().parents[1]
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
TOP     = ROOT / "rtl" / "mazclk_ctrl.sv"
TIMEOUT = 600

# Trim windows: 128 reference cycles, vcal_hi - vcal_lo = 0.15 V, cal_clk = fvco 7/(2N)
TRIM_CYCLES    = 128
TRIM_SPAN_V    = 0.15
CAL_PER_OUTPUT = 3.5


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(map(str, command))} exited {result.returncode}\n"
                    f"{result.stdout}\n{result.stderr}")
    return result.stdout


def simulate(bench, tmp_path):
    if not RTL:
        pytest.fail("no RTL in rtl/")
    image = tmp_path / (bench.stem + ".vvp")
    run([tool("iverilog"), "-g2012", "-o", image, bench, *RTL], tmp_path)
    return run([tool("vvp"), "-n", image], tmp_path)


def rtl_trim_m():
    found = re.search(r"parameter\s+int\s+TRIM_M\s*=\s*(\d+)", TOP.read_text())
    if found is None:
        pytest.fail(f"no TRIM_M parameter in {TOP.name}")
    return int(found.group(1))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_controller_bench(tmp_path):
    output = simulate(ROOT / "tb" / "ctrl_tb.sv", tmp_path)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert len(summary) == 1, f"no single summary line in the bench output\n{output}"
    passed, failed = map(int, summary[0])
    failures = [line for line in output.splitlines() if " FAIL " in line]
    assert failed == 0 and not failures, "\n".join(failures) or output
    assert passed >= 20, f"only {passed} cases ran\n{output}"


def test_trim_law_and_scaling(tmp_path):
    output = simulate(ROOT / "tb" / "datapath_test.sv", tmp_path)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert len(summary) == 1, f"no single summary line in the bench output\n{output}"
    passed, failed = map(int, summary[0])
    assert failed == 0 and passed > 30000, output


def test_reset_leaves_outputs_known_and_qen_low(tmp_path):
    output = simulate(ROOT / "tb" / "reset_test.sv", tmp_path)
    for name in ("reset_unknowns", "reset_values_wrong"):
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        assert len(found) == 1, f"no single {name} line\n{output}"
        assert int(found[0]) == 0, output


def test_cosim_wrapper_compiles(tmp_path):
    image = tmp_path / "mazclk_ctrl_cosim"
    run([tool("iverilog"), "-g2012", "-s", "mazclk_ctrl_cosim", "-o", image,
         ROOT / "tb" / "mazclk_ctrl_cosim.sv", *RTL], tmp_path)
    assert image.is_file()


def test_cosim_wrapper_matches_the_loop_deck(tmp_path):
    # the d_cosim instance of bench/behave.tcl lists one node a bit of each vector
    wrapper = (ROOT / "tb" / "mazclk_ctrl_cosim.sv").read_text()
    widths = {name: int(top) + 1 for top, name in
              re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]\s+(in|out)\b", wrapper)}
    assert sorted(widths) == ["in", "out"], f"no single in and out vector in the wrapper: {widths}"
    script = tmp_path / "nodes.tcl"
    script.write_text(f"source {ROOT / 'bench' / 'behave.tcl'}\n"
                      "puts \"in [llength [behave::input_nodes]]\"\n"
                      "puts \"out [llength [behave::word_nodes]]\"\n")
    output = run([tool("tclsh"), script], tmp_path)
    nodes = dict(line.split() for line in output.splitlines())
    assert {name: int(count) for name, count in nodes.items()} == widths, output


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def test_synthesis_has_no_latch(tmp_path):
    script = "read_slang {} --top mazclk_ctrl; synth -top mazclk_ctrl; check -assert; stat".format(
        " ".join(str(path) for path in RTL))
    output = run([tool("yosys"), "-q", "-p", script, "-l", tmp_path / "yosys.log"], tmp_path)
    log = (tmp_path / "yosys.log").read_text()
    assert re.search(r"Found and reported 0 problems", log), log[-2000:]
    assert not re.search(r"\$_DLATCH|\$dlatch", log), "latch in the netlist"
    assert "cells" in log, output


# ----------------------------------------------------------------------------
# Trim constant shared with the model
# ----------------------------------------------------------------------------

def test_trim_m_follows_the_gain_target():
    gain = loop.ICP * loop.KVCO / loop.N
    delta_per_kvco_over_n = TRIM_SPAN_V * CAL_PER_OUTPUT * TRIM_CYCLES / loop.F_REF
    derived = gain / loop.TRIM_UNIT * delta_per_kvco_over_n
    assert rtl_trim_m() == round(derived), f"derived M = {derived:.1f}"


def test_trim_m_matches_the_model():
    if not hasattr(loop, "TRIM_M"):
        pytest.fail("model/mazclk/loop.py has no TRIM_M to compare with the RTL")
    assert rtl_trim_m() == loop.TRIM_M
