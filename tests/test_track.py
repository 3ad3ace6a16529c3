# ----------------------------------------------------------------------------
# test_track.py  the tracking path's need and its worst channel
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from mazclk import track


def test_a_fall_is_restored_as_a_ratio():
    # a ring 12.2% slow needs 13.9% up, not 12.2%
    up = track.need_up({2: (7.5e9, 7.5e9 * 0.878)})
    assert up[2] == pytest.approx(100 / 0.878 - 100)
    down = track.need_down({4: (8.0e9, 8.0e9 * 1.16)})
    assert down[4] == pytest.approx(100 - 100 / 1.16)


def test_the_worst_channel_is_chosen_in_either_order():
    first = track.need_up({0: (7.0e9, 6.2e9), 3: (7.75e9, 6.6e9)})
    second = track.need_up({3: (7.75e9, 6.6e9), 0: (7.0e9, 6.2e9)})
    assert track.worst(first) == track.worst(second)
    assert track.worst(first)[0] == 3
    assert track.worst({1: 14.7, 0: 14.6}) == (1, 14.7)
    assert track.worst({0: 14.6, 1: 14.7}) == (1, 14.7)


def test_a_tie_goes_to_the_lowest_channel():
    assert track.worst({4: 15.8, 1: 15.8, 2: 3.0}) == (1, 15.8)


@pytest.mark.parametrize("entries, message", [
    ({}, "no channel"),
    ({0: (7.0e9,)}, "a target and a drifted"),
    ({0: (7.0e9, float("nan"))}, "not a positive frequency"),
    ({0: (7.0e9, -6.0e9)}, "not a positive frequency"),
    ({0: ("7e9", 6.0e9)}, "not a positive frequency"),
    ({"a": (7.0e9, 6.0e9)}, "not a whole number"),
    ({True: (7.0e9, 6.0e9)}, "not a whole number"),
])
def test_a_missing_or_garbled_input_fails(entries, message):
    with pytest.raises(ValueError, match=message):
        track.need_up(entries)
    with pytest.raises(ValueError, match=message):
        track.need_down(entries)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mazclk.track", *arguments],
                          capture_output=True, text=True)


def test_the_command_names_the_worst_channels():
    done = run("need", "--up", "0:7.0e9:6.2e9", "--up", "3:7.75e9:6.6e9",
               "--down", "1:7.25e9:8.4e9", "--down", "4:8.0e9:9.6e9")
    assert done.returncode == 0, done.stderr
    assert "need_up_channel = 3" in done.stdout
    assert "need_down_channel = 4" in done.stdout
    assert "need_up_pct = 17.4242" in done.stdout
    assert "need_down_pct = 16.6667" in done.stdout
    assert "need_up_pct_0 = 12.9032" in done.stdout


@pytest.mark.parametrize("arguments", [
    ["--up", "0:7e9:6e9"],
    ["--down", "0:7e9:8e9"],
    ["--up", "0:7e9:6e9", "--up", "0:7e9:6.1e9", "--down", "0:7e9:8e9"],
    ["--up", "0:7e9:fast", "--down", "0:7e9:8e9"],
    ["--up", "x:7e9:6e9", "--down", "0:7e9:8e9"],
    ["--up", "0:7e9", "--down", "0:7e9:8e9"],
    ["--up", "0:7e9:-6e9", "--down", "0:7e9:8e9"],
])
def test_the_command_fails_on_missing_or_garbled_input(arguments):
    done = run("need", *arguments)
    assert done.returncode != 0
    assert "need_up_pct =" not in done.stdout


# ----------------------------------------------------------------------------
# DAC steps
# ----------------------------------------------------------------------------

UNIT = 3e-6


def _equal():
    return [256 * UNIT] * 7, [2 ** bit * UNIT for bit in range(8)]


def test_equal_units_step_alike_at_every_code():
    segments, bits = _equal()
    currents = track.dac_currents(segments, bits)
    assert len(currents) == 2048
    assert currents[0] == 0.0
    assert currents[2047] == pytest.approx(2047 * UNIT)
    steps = track.dac_steps(segments, bits, lambda code: 1.0)
    assert min(step for _, step in steps) == pytest.approx(100 * UNIT)
    assert max(step for _, step in steps) == pytest.approx(100 * UNIT)


def test_a_weak_segment_steps_back_at_its_carry():
    segments, bits = _equal()
    segments[3] *= 0.99
    steps = dict(track.dac_steps(segments, bits, lambda code: 1.0))
    # segment 3 turns on from code 1023 to 1024
    assert steps[1023] < 0
    assert steps[1022] > 0
    assert steps[767] == pytest.approx(100 * UNIT)


def test_the_sensitivity_is_interpolated_and_held():
    at = track.interpolated({100: 2.0, 0: 4.0})
    assert at(0) == 4.0
    assert at(50) == pytest.approx(3.0)
    assert at(2000) == 2.0


def test_the_steps_command_names_the_smallest():
    segments, bits = _equal()
    segments[5] *= 0.98
    result = subprocess.run(
        [sys.executable, "-m", "mazclk.track", "steps", "--segments", *map(str, segments),
         "--bits", *map(str, bits), "--sensitivity", "0:100", "--sensitivity", "2047:50"],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert int(values["step_min_code"]) == 6 * 256 - 1
    assert float(values["step_min_pct"]) < 0
    assert int(values["steps_backward"]) == 1


@pytest.mark.parametrize("arguments", [
    ["--segments", "1", "1", "1", "1", "1", "1", "--bits", *["1"] * 8, "--sensitivity", "0:1", "--sensitivity", "9:1"],
    ["--segments", *["1"] * 7, "--bits", *["1"] * 8, "--sensitivity", "0:1"],
    ["--segments", *["1"] * 7, "--bits", *["1"] * 8, "--sensitivity", "0:1", "--sensitivity", "3000:1"],
    ["--segments", *["1"] * 7, "--bits", *["1"] * 8, "--sensitivity", "0:1", "--sensitivity", "5:x"],
    ["--segments", *["1"] * 7, "--bits", *["1"] * 8, "--sensitivity", "0:1", "--sensitivity", "5:-1"],
])
def test_a_short_or_garbled_steps_input_fails(arguments):
    result = subprocess.run([sys.executable, "-m", "mazclk.track", "steps", *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_min_pct" not in result.stdout
