# ----------------------------------------------------------------------------
# test_calib.py  controller counts, band search and trim law
# ----------------------------------------------------------------------------

import pytest

from mazclk import calib, loop

F_REF = 250e6


def linear_counts(top, step):
    """32-cycle counts of a band plan that falls by `step` a code."""
    return {code: top - step * code for code in range(16)}


def run_search(table):
    """Band search that asks for one code at a time, as the bench does."""
    seen = {}
    while (code := calib.band_trials(seen)) is not None:
        seen[code] = table[code]
    return calib.band_search(seen), sorted(seen)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_count_at_target_is_the_target():
    for n in range(28, 33):
        assert calib.count(n * F_REF, n, 32) == calib.SEARCH_TARGET
        assert calib.count(n * F_REF, n, 128) == calib.TRIM_TARGET


def test_count_floors():
    assert calib.count(30 * F_REF * (1 - 1e-6), 30, 32) == 111
    assert calib.count(7.2e9, 30, 128) == 430      # 430.08


def test_count_rejects_garbled_input():
    for frequency in ("7.5e9", float("nan"), -7.5e9, 0.0, None, True):
        with pytest.raises(ValueError):
            calib.count(frequency, 30, 32)
    for n in (27, 33, 30.0, "30"):
        with pytest.raises(ValueError):
            calib.count(7.5e9, n, 32)
    with pytest.raises(ValueError):
        calib.count(7.5e9, 30, 0)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def test_search_path_and_neighbour_nearer():
    # 8: 110 no, 4: 130, 6: 120, 7: 115, then 8 again is nearer (2 against 3)
    code, visited = run_search(linear_counts(150, 5))
    assert visited == [4, 6, 7, 8]
    assert code == 8


def test_search_keeps_searched_code_when_nearer():
    # 7: 113 against 8: 107
    table = linear_counts(155, 6)
    code, _ = run_search(table)
    assert (table[7], table[8]) == (113, 107)
    assert code == 7


def test_search_tie_keeps_searched_code():
    table = {code: 0 for code in range(16)}
    table.update({8: 114, 12: 111, 10: 111, 9: 110})
    code, _ = run_search(table)
    assert code == 8


def test_search_ends_of_the_plan():
    # every code reaches: code 15 has no neighbour
    code, visited = run_search(linear_counts(300, 1))
    assert code == 15 and visited == [8, 12, 14, 15]

    # no code reaches: code 0 is counted before the neighbour is judged
    code, visited = run_search(linear_counts(100, 1))
    assert visited == [0, 1, 2, 4, 8]
    assert code == 0


def test_search_needs_every_count():
    with pytest.raises(ValueError):
        calib.band_search({8: 120, 12: 100})
    with pytest.raises(ValueError):
        calib.band_search({16: 120})
    with pytest.raises(ValueError):
        calib.band_search({8: 120.5, 12: 100, 10: 110, 9: 111})


# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------

def test_trim_known_answer():
    result = calib.trim(480, 420)
    assert result["delta"] == 60
    assert result["code"] == 5                    # round(17.42) - 12
    assert (result["reach_lo"], result["reach_hi"]) == (400, 500)
    assert result["ok"]


def test_trim_rounds_half_up():
    # 1045 / 418 = 2.5, which rounds to 3 and not to the even 2
    assert calib.trim(900, 482)["code_raw"] == 3 - 12
    # 1045 / 38 = 27.5
    assert calib.trim(486, 448)["code"] == 16


def test_trim_constant_matches_loop_model():
    assert calib.TRIM_M == loop.TRIM_M == 1045
    assert calib.trim(480, 420)["code"] == calib.trim(480, 420, m=1045)["code"]


def test_trim_clamps_and_fails_outside_codes():
    high = calib.trim(458, 438)                   # 52.25 -> 40
    assert high["code_raw"] == 40 and high["code"] == 31 and not high["ok"]
    low = calib.trim(600, 300)                    # 3.48 -> -9
    assert low["code_raw"] == -9 and low["code"] == 0 and not low["ok"]


def test_trim_range_check_both_sides():
    # reach 340 to 440 misses 448 above, 456 to 556 misses it below
    assert not calib.trim(420, 360)["in_reach"]
    assert not calib.trim(536, 476)["in_reach"]
    assert calib.trim(470, 410)["in_reach"]
    # the third of the difference is floored
    result = calib.trim(440, 378)
    assert result["reach_hi"] == 460 and result["in_reach"]


def test_trim_counts_in_both_orders():
    right = calib.trim(480, 420)
    swapped = calib.trim(420, 480)
    assert right["ok"] and not swapped["ok"]
    assert swapped["delta"] == -60 and swapped["code_raw"] is None
    assert not calib.trim(450, 450)["ok"]


def test_trim_from_frequencies():
    # band 7 at tt: 7.92 and 7.20 GHz at 0.25 and 0.40 V, N = 30
    result = calib.trim_from_frequencies(7.92e9, 7.20e9, 30)
    assert (result["count_lo"], result["count_hi"]) == (473, 430)
    assert result["delta"] == 43 and result["code"] == 12
    swapped = calib.trim_from_frequencies(7.20e9, 7.92e9, 30)
    assert not swapped["ok"]


def test_trim_rejects_garbled_counts():
    for value in (480.0, "480", None, -1, True):
        with pytest.raises(ValueError):
            calib.trim(value, 420)
        with pytest.raises(ValueError):
            calib.trim(480, value)


# ----------------------------------------------------------------------------
# Channel write
# ----------------------------------------------------------------------------

def test_rescale_known_answer():
    # band 3 at ss, kept from N = 28 and written to N = 29
    result = calib.rescale(465, 423, 28, 29)
    assert (result["count_lo"], result["count_hi"]) == (449, 408)   # 449.4, 408.9
    assert result["delta"] == 41 and result["code"] == 13
    assert (result["reach_lo"], result["reach_hi"]) == (395, 462)
    assert result["kept"]


def test_rescale_rounds_half_up():
    # 435 * 29 / 30 = 420.5, which rounds to 421 and not to the even 420
    assert calib.scale(435, 29, 30) == 421
    # with N = 29 below, a remainder of 14 rounds down and 15 rounds up
    assert calib.scale(44, 28, 29) == 42          # 42.48
    assert calib.scale(43, 28, 29) == 42          # 41.52
    assert calib.scale(480, 30, 30) == 480


def test_rescale_out_of_reach_restarts():
    # scaled reach 351 to 437 misses 448
    result = calib.rescale(480, 420, 28, 32)
    assert (result["count_lo"], result["count_hi"]) == (420, 368)
    assert not result["in_reach"] and not result["kept"]


def test_rescale_keeps_a_clamped_code():
    # 473 and 453 after the write: the law gives 40, clamped to 31, in reach
    result = calib.rescale(458, 438, 31, 30)
    assert result["code_raw"] == 40 and result["code"] == 31
    assert result["kept"] and not result["ok"]


def test_rescale_rejects_garbled_input():
    for value in (465.0, "465", None, -1, True):
        with pytest.raises(ValueError):
            calib.rescale(value, 423, 28, 29)
        with pytest.raises(ValueError):
            calib.rescale(465, value, 28, 29)
    for n in (27, 33, 29.0, "29", True):
        with pytest.raises(ValueError):
            calib.rescale(465, 423, n, 29)
        with pytest.raises(ValueError):
            calib.rescale(465, 423, 28, n)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_command_line_trim(capsys):
    assert calib.main(["trim", "30:7.92e9:7.2e9", "28:7.2e9:7.92e9"]) == 0
    lines = printed(capsys)
    assert lines["code_30"] == "12" and lines["trim_ok_30"] == "1"
    assert lines["count_lo_30"] == "473" and lines["count_hi_30"] == "430"
    assert lines["trim_ok_28"] == "0" and "code_raw_28" not in lines


def test_command_line_rescale(capsys):
    assert calib.main(["rescale", "28:29:465:423", "28:32:480:420", "31:30:458:438"]) == 0
    lines = printed(capsys)
    assert lines["count_lo_0"] == "449" and lines["count_hi_0"] == "408"
    assert lines["code_0"] == "13" and lines["kept_0"] == "1"
    assert lines["kept_1"] == "0"
    assert lines["code_2"] == "31" and lines["code_raw_2"] == "40" and lines["kept_2"] == "1"


def test_command_line_rescale_fails_on_garbled_input(capsys):
    for argv in (["rescale"],
                 ["rescale", "28:29:465"],
                 ["rescale", "28:29:465:423:1"],
                 ["rescale", "28:29:465.0:423"],
                 ["rescale", "28:29:465:x"]):
        with pytest.raises(SystemExit) as stop:
            calib.main(argv)
        assert stop.value.code != 0
    assert calib.main(["rescale", "28:33:465:423"]) == 1
    assert calib.main(["rescale", "27:29:465:423"]) == 1
    assert calib.main(["rescale", "28:29:-465:423"]) == 1
    assert "Error" in capsys.readouterr().err


def test_command_line_counts(capsys):
    assert calib.main(["count", "--n", "28", "--cycles", "32", "7e9", "6.9e9"]) == 0
    assert capsys.readouterr().out.splitlines() == ["count_0 = 112", "count_1 = 110"]


def test_command_line_search(capsys):
    # ring of 12 GHz at code 0 falling 0.4 GHz a code; N = 30 targets 7.5 GHz
    plan = {code: 12e9 - 0.4e9 * code for code in range(16)}
    points, visited = [], []
    while True:
        assert calib.main(["search", "--n", "30"] + points) == 0
        lines = printed(capsys)
        if "next_30" not in lines:
            break
        code = int(lines["next_30"])
        visited.append(code)
        points.append(f"{code}:{plan[code]}")
    # 11 counts 113 and 12 counts 107
    assert visited == [8, 12, 10, 11]
    assert lines["band_30"] == "11"
    assert lines["count_30_11"] == "113" and lines["count_30_12"] == "107"


def test_command_line_fails_on_garbled_or_truncated_input(capsys):
    for argv in (["trim", "30:7.9e9x:7.2e9"],
                 ["trim", "30:7.9e9"],
                 ["trim"],
                 ["count", "--n", "30", "--cycles", "32"],
                 ["count", "--n", "30", "--cycles", "32", "nan"],
                 ["search", "--n", "30", "8"],
                 ["search", "8:7.5e9"]):
        with pytest.raises(SystemExit) as stop:
            calib.main(argv)
        assert stop.value.code != 0
    assert calib.main(["count", "--n", "33", "--cycles", "32", "7e9"]) == 1
    assert calib.main(["trim", "30:-7.9e9:7.2e9"]) == 1
    assert calib.main(["trim", "30:7.9e9:7.2e9", "30:7.9e9:7.2e9"]) == 1
    assert calib.main(["search", "--n", "30", "8:7.5e9", "8:7.4e9"]) == 1
    assert calib.main(["search", "--n", "30", "16:7.5e9"]) == 1
