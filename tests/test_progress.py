# ----------------------------------------------------------------------------
# test_progress.py  the main job's progress line on a stand-in bench
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "progress.tcl"

# A stand-in for the loop bench: it writes the lock deck and its log as the
# bench does, with ngspice's progress lines, and ends with its own status.
BENCH = """
import sys, time
from pathlib import Path
folder = Path(sys.argv[1])
folder.mkdir(exist_ok=True)
print("calibration done", flush=True)
time.sleep(0.6)
(folder / "lock.sp").write_text("* mazclk block run lock\\n.control\\ntran 1p 2e-07 0 2.5p\\n.endc\\n")
(folder / "lock.log").write_text(" Reference value :  2.9e-08\\r Reference value :  5.8e-08\\r")
time.sleep(0.6)
with open(folder / "lock.log", "a") as log:
    log.write(" Reference value :  1.5e-07\\r")
time.sleep(0.6)
with open(folder / "lock.log", "a") as log:
    log.write("@ deck_complete = 1\\n")
time.sleep(0.6)
sys.exit(int(sys.argv[2]))
"""


def run(tmp_path, status):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on the path")
    bench = tmp_path / "bench.py"
    bench.write_text(BENCH)
    folder = tmp_path / "run"
    command = ["tclsh", str(SCRIPT), str(folder), "0.2", "--",
               sys.executable, str(bench), str(folder), str(status)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_progress_reads_the_deck_and_passes_the_output(tmp_path):
    result = run(tmp_path, 0)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "calibration done" in lines
    assert any("lock deck not started" in line for line in lines), result.stdout
    assert any("lock deck at 58.0 of 200 ns (29%)" in line for line in lines), result.stdout
    assert any("lock deck at 150.0 of 200 ns (75%)" in line for line in lines), result.stdout
    assert any("lock deck ended at 200 of 200 ns" in line for line in lines), result.stdout


# A stand-in for the loop bench under signoff's start-up file, whose ngspice
# prints no simulated time: a process named ngspice runs the deck.
SILENT = """
import os, subprocess, sys, time
from pathlib import Path
folder = Path(sys.argv[1])
folder.mkdir(exist_ok=True)
deck = folder / "lock.sp"
deck.write_text("* mazclk block run lock\\n.control\\ntran 1p 2e-07 0 2.5p\\n.endc\\n")
(folder / "lock.log").write_text("Circuit: * mazclk block run lock\\n")
ngspice = folder / "ngspice"
os.symlink(sys.executable, ngspice)
subprocess.run([str(ngspice), "-c", "import time; time.sleep(1.5)", str(deck)])
time.sleep(0.6)
"""


def test_progress_without_simulated_time_gives_the_deck_cpu(tmp_path):
    bench = tmp_path / "bench.py"
    bench.write_text(SILENT)
    folder = tmp_path / "run"
    command = ["tclsh", str(SCRIPT), str(folder), "0.2", "--", sys.executable, str(bench), str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert any("lock deck of 200 ns running" in line and "min of CPU so far" in line
               for line in result.stdout.splitlines()), result.stdout
    assert any("no ngspice process running it" in line for line in result.stdout.splitlines()), result.stdout


def test_progress_keeps_the_command_status(tmp_path):
    result = run(tmp_path, 3)
    assert result.returncode == 3, result.stdout + result.stderr


def test_progress_refuses_a_garbled_period(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), str(tmp_path), "soon", "--", "true"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "not a positive number" in result.stderr


def test_progress_refuses_a_missing_command(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), str(tmp_path), "1"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "usage" in result.stderr
