# ----------------------------------------------------------------------------
# test_relock.py  relock after a channel write, and the worst pair
# ----------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from mazclk import loop, relock, sampled

# scaled core: filter, pump current times detector gain, a band of about
# 5 GHz/V falling with vctrl
LPF   = loop.Filter(1.72e3, 73e-12, 1.5e-12, 1.5e3, 0.45e-12)
ICP   = 210e-6 * 0.86
FREF  = 250e6
VOLTS = [0.05, 0.20, 0.30, 0.40, 0.55]
HERTZ = [8.35e9, 7.70e9, 7.25e9, 6.80e9, 6.20e9]


def tuning():
    return sampled.Tuning(VOLTS, HERTZ)


# ============================================================================
# Worst pair
# ============================================================================

def test_the_longest_relock_is_chosen_in_either_order():
    assert relock.worst({0: 310.0, 1: 540.0}) == (1, 540.0)
    assert relock.worst({1: 540.0, 0: 310.0}) == (1, 540.0)
    assert relock.worst({4: 120.0, 2: 980.5, 7: 980.0}) == (2, 980.5)


def test_a_tie_goes_to_the_lowest_identifier():
    assert relock.worst({3: 400.0, 1: 400.0, 2: 100.0}) == (1, 400.0)


@pytest.mark.parametrize("figures, message", [
    ({}, "no pair"),
    ({0: float("nan")}, "not a finite time"),
    ({0: -1.0}, "not a finite time"),
    ({0: "300"}, "not a finite time"),
    ({"a": 300.0}, "not a whole number"),
    ({True: 300.0}, "not a whole number"),
])
def test_a_missing_or_garbled_figure_fails(figures, message):
    with pytest.raises(ValueError, match=message):
        relock.worst(figures)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mazclk.relock", *arguments],
                          capture_output=True, text=True)


def test_the_command_names_the_worst_pair():
    done = run("worst", "0:310", "1:540.5", "2:75")
    assert done.returncode == 0
    assert "worst = 1" in done.stdout
    assert "relock_ns = 540.5" in done.stdout


@pytest.mark.parametrize("arguments", [
    [],
    ["0:310", "0:320"],
    ["0:310", "1:fast"],
    ["0:310", "x:300"],
    ["0:310", "1"],
    ["0:310", "1:-5"],
])
def test_the_command_fails_on_missing_or_garbled_input(arguments):
    done = run("worst", *arguments)
    assert done.returncode != 0
    assert "worst =" not in done.stdout


# ============================================================================
# Tuning table
# ============================================================================

def test_the_table_is_read_both_ways():
    table = tuning()
    assert table.frequency(0.25) == pytest.approx(7.475e9)
    assert table.vctrl(7.475e9) == pytest.approx(0.25)
    assert table.slope(0.25) == pytest.approx(-4.5e9)
    assert table.slope(0.60) == 0.0


@pytest.mark.parametrize("volts, hertz", [
    ([0.1], [7e9]),
    ([0.1, 0.2], [7e9]),
    ([0.2, 0.1], [7e9, 6e9]),
    ([0.1, 0.2], [6e9, 7e9]),
    ([0.1, float("nan")], [7e9, 6e9]),
])
def test_a_garbled_table_fails(volts, hertz):
    with pytest.raises(ValueError):
        sampled.Tuning(volts, hertz)


def test_a_frequency_outside_the_band_fails():
    with pytest.raises(ValueError, match="outside the band"):
        tuning().vctrl(9e9)


# ============================================================================
# Relock of one write
# ============================================================================

def test_the_loop_stays_locked_without_a_write():
    ref, fb, written = sampled.write_edges(tuning(), 30, 30, ICP, ICP, LPF, FREF, 40, 40, 21)
    assert written == pytest.approx(40 / FREF)
    assert np.max(np.abs(fb - ref)) < 0.01e-12


def test_a_write_moves_vctrl_to_the_new_lock_point():
    result = relock.write_relock(tuning(), 30, 31, ICP, ICP, LPF, FREF, 5e-9, 21, 3e-6)
    assert result["vlock_from"] == pytest.approx(tuning().vctrl(30 * FREF))
    assert result["vlock_to"] == pytest.approx(tuning().vctrl(31 * FREF))
    assert 0 < result["relock_s"] < 3e-6


def test_a_write_up_and_down_are_both_read():
    up = relock.write_relock(tuning(), 29, 30, ICP, ICP, LPF, FREF, 5e-9, 21, 3e-6)
    down = relock.write_relock(tuning(), 30, 29, ICP, ICP, LPF, FREF, 5e-9, 21, 3e-6)
    assert up["peak_s"] * down["peak_s"] < 0
    assert up["relock_s"] > 0 and down["relock_s"] > 0


def test_the_new_pump_current_counts_from_the_trim_code_on():
    late = dict(lead=5e-9, trim_delay=2000, window=2e-6)
    same = relock.write_relock(tuning(), 30, 31, ICP, ICP, LPF, FREF, **late)
    weak = relock.write_relock(tuning(), 30, 31, ICP, ICP / 2, LPF, FREF, **late)
    assert weak["relock_s"] == same["relock_s"]
    early = relock.write_relock(tuning(), 30, 31, ICP, ICP / 2, LPF, FREF, 5e-9, 21, 2e-6)
    assert early["relock_s"] != same["relock_s"]


@pytest.mark.parametrize("arguments, message", [
    (dict(lead=float("nan")), "lead"),
    (dict(lead=-1e-9), "lead"),
    (dict(window=10e-9), "shorter than"),
])
def test_a_garbled_relock_request_fails(arguments, message):
    values = dict(lead=5e-9, window=3e-6)
    values.update(arguments)
    with pytest.raises(ValueError, match=message):
        relock.write_relock(tuning(), 30, 31, ICP, ICP, LPF, FREF, values["lead"], 21, values["window"])


def test_a_write_outside_the_band_fails():
    with pytest.raises(ValueError, match="outside the band"):
        relock.write_relock(tuning(), 30, 36, ICP, ICP, LPF, FREF, 5e-9, 21, 3e-6)


def test_the_command_fails_on_a_garbled_table():
    done = run("sampled", "--tuning", "0.1:7e9,0.2", "--n-from", "30", "--n-to", "31",
               "--icp-from", "1.8e-4", "--icp-to", "1.8e-4", "--fref", "250e6", "--lead", "5e-9",
               "--trim-delay", "21", "--window", "3e-6", "--offset-charge=0",
               "--r1", "1720", "--c1", "73e-12", "--c2", "1.5e-12", "--r3", "1500", "--c3", "0.45e-12")
    assert done.returncode != 0
    assert "relock_ns" not in done.stdout
