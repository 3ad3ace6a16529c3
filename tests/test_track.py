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
