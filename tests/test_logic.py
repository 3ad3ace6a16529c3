# ----------------------------------------------------------------------------
# test_logic.py  law predictions and run readings of the logic bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mazclk import behave, logic

F_REF = 250e6
PERIOD = 1 / F_REF


def frequency(count, n, cycles):
    """Ring frequency whose exact count over `cycles` reference cycles is `count`."""
    return count * 2 * n * F_REF / (7 * cycles)


def table(mid_counts, lo_counts=None, hi_counts=None, n=30):
    """Frequencies at vcal_lo, vcal_mid and vcal_hi of 16 bands from exact counts."""
    rows = []
    for band, mid in enumerate(mid_counts):
        lo = lo_counts[band] if lo_counts else 4 * mid + 30
        hi = hi_counts[band] if hi_counts else 4 * mid - 25
        rows.append([frequency(lo, n, 128), frequency(mid, n, 32), frequency(hi, n, 128)])
    return rows


def lines_of(lines, kind):
    return [line.split()[1:] for line in lines if line.split()[0] == kind]


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_spread_known_answers():
    # cal_clk edges of N = 29 to 32 are off even spacing by 3/29, 1/6, 6/31, 3/16 of a period
    expected = {28: 0.0, 29: 3 / 29, 30: 1 / 6, 31: 6 / 31, 32: 3 / 16}
    for n, value in expected.items():
        assert logic.spread(n) == pytest.approx(value, abs=1e-9)


def test_spread_rejects_a_ratio_outside_the_channels():
    with pytest.raises(ValueError):
        logic.spread(27)


def test_candidates_known_answers():
    assert logic.candidates(112.0, 28) == [111, 112, 113]
    assert logic.candidates(112.5, 28) == [112, 113]
    assert logic.candidates(470.5, 30) == [470, 471]
    assert logic.candidates(470.9, 31) == [470, 471, 472]


def test_candidates_rejects_garbled_counts():
    for value in (math.nan, math.inf, -1.0):
        with pytest.raises(ValueError):
            logic.candidates(value, 30)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_predict_keeps_the_searched_band_when_it_is_nearer():
    # band 6 counts 112.5, band 7 counts 109.5: the search ends on 6 and keeps it
    mids = [130.5 - 3 * b for b in range(16)]
    lines = logic.predict(F_REF, 30, 0, table(mids))
    assert lines_of(lines, "band") == [["6"]]
    assert lines_of(lines, "bands") == [["6"]]


def test_predict_takes_the_neighbour_when_it_is_nearer():
    # band 6 counts 115.5 and band 7 counts 111.5: 7 is nearer the 112 target
    mids = [133.5 - 3 * b for b in range(16)]
    mids[7] = 111.5
    lines = logic.predict(F_REF, 30, 0, table(mids))
    assert lines_of(lines, "band") == [["7"]]
    assert lines_of(lines, "bands") == [["7"]]


def test_predict_trim_known_answer():
    # counts 470 and 415 differ by 55: round(1045 / 55) - 12 = 7, and the
    # window phase allows 469 to 472 and 414 to 417
    mids = [130.5 - 3 * b for b in range(16)]
    lo = [470.5] * 16
    hi = [415.5] * 16
    lines = logic.predict(F_REF, 30, 0, table(mids, lo, hi))
    trims = {int(row[0]): row[1:] for row in lines_of(lines, "trim")}
    assert sorted(trims) == list(range(16))
    code, ok, codes, oks = trims[6]
    assert (code, ok, oks) == ("7", "1", "1")
    assert codes == "7"


def test_predict_rescale_flags_a_target_outside_the_reach():
    mids = [130.5 - 3 * b for b in range(16)]
    lo = [470.5] * 16
    hi = [415.5] * 16
    inside = lines_of(logic.predict(F_REF, 30, 31, table(mids, lo, hi)), "rescale")
    outside = lines_of(logic.predict(F_REF, 28, 32, table(mids, lo, hi, n=28), ), "rescale")
    assert inside and all(row[3] == "0" and row[5] == "0" for row in inside)
    assert outside and all(row[3] == "1" and row[5] == "1" for row in outside)


def test_predict_rescale_known_answers():
    # counts 470 to 471 and 415 to 416 at N = 30 scale once to 455 to 456 and
    # 402 to 403 at N = 31 (codes 7 and 8), and to 504 to 505 and 445 to 446
    # at N = 28 (codes 5 and 6), all inside the reach
    mids = [130.5 - 3 * b for b in range(16)]
    lo = [470.5] * 16
    hi = [415.5] * 16
    for n_new, kept in ((31, "7,8"), (28, "5,6")):
        rows = [row for row in lines_of(logic.predict(F_REF, 30, n_new, table(mids, lo, hi)), "rescale")
                if row[0] == "6"]
        assert len(rows) == 1
        _, before, _, restart, codes, restarts = rows[0]
        assert (before, restart, codes, restarts) == ("7", "0", kept, "0")


def test_predict_rejects_a_short_table():
    with pytest.raises(ValueError):
        logic.predict(F_REF, 30, 0, table([112.5] * 16)[:15])


# ----------------------------------------------------------------------------
# Readings of a run
# ----------------------------------------------------------------------------

def synthetic_run(errors, vctrl=None, force=None, step=20e-12):
    """A recorded run: reference edges every period from 1 ns, fdiv edges
    errors[k] later, 100 ps ramps at half duty, and the given vctrl and force."""
    count = len(errors)
    time = np.arange(0, 1e-9 + (count + 1) * PERIOD, step)
    edges = 1e-9 + np.arange(count) * PERIOD

    def wave(starts):
        level = np.zeros_like(time)
        for start in starts:
            level = np.maximum(level, np.clip((time - start) / 100e-12, 0, 1)
                               * (time < start + PERIOD / 2 + 100e-12)
                               * np.clip((start + PERIOD / 2 + 100e-12 - time) / 100e-12, 0, 1))
        return level

    run = {name: np.zeros_like(time) for name in behave.COLUMNS}
    run["time"] = time
    run["ref"] = wave(edges)
    run["fdiv"] = wave(edges + np.asarray(errors))
    run["vctrl"] = vctrl(time) if vctrl else np.full_like(time, 0.3)
    run["force"] = force(time) if force else np.zeros_like(time)
    return run, edges


def test_analyse_worst_phase_error_in_either_order():
    for worst_first in (True, False):
        errors = [2e-12] * 40
        errors[10 if worst_first else 29] = -7.5e-12
        run, edges = synthetic_run(errors)
        at = edges[30] + 0.5e-9
        marks = lines_of(logic.analyse(run, 0.08, [at], 25), "mark")
        assert len(marks) == 1
        _, cycle, phase, vmean, _, _ = marks[0]
        # edge 30 is the 31st reference edge; the 25 before the mark are 6 to 30
        assert int(cycle) == 31
        assert float(phase) == pytest.approx(7.5, abs=0.01)
        assert float(vmean) == pytest.approx(0.3)


def test_analyse_fdiv_late_or_early_reads_the_same_size():
    for sign in (1, -1):
        run, edges = synthetic_run([sign * 4e-12] * 40)
        _, _, phase, _, _, _ = lines_of(logic.analyse(run, 0.08, [edges[35]], 25), "mark")[0]
        assert float(phase) == pytest.approx(4.0, abs=0.01)


def test_analyse_lowest_vctrl_up_to_the_nearest_force_change():
    # vctrl falls through the clamp at 60 ns and recovers; force changes at
    # 80 ns and 120 ns close the window at 80 ns whatever their order
    def vctrl(time):
        return 0.3 - 0.3 * np.clip(time / 100e-9, 0, 1) + 0.5 * np.clip((time - 100e-9) / 100e-9, 0, 1)

    def force(time):
        return np.where(time < 80e-9, 2, np.where(time < 120e-9, 0, 1)).astype(float)

    run, _ = synthetic_run([0.0] * 40, vctrl, force)
    lines = logic.analyse(run, 0.12, [40e-9], 25)
    _, _, _, _, vmin, reached = lines_of(lines, "mark")[0]
    assert float(vmin) == pytest.approx(0.3 - 0.3 * 0.8, abs=1e-3)
    assert float(reached) == pytest.approx(60e-9, abs=0.1e-9)
    assert logic.mark(run, np.zeros(40), run["time"][::100], 40e-9, [120e-9, 80e-9], 0.12, 1)[2] \
        == logic.mark(run, np.zeros(40), run["time"][::100], 40e-9, [80e-9, 120e-9], 0.12, 1)[2]
    changes = lines_of(lines, "change")
    assert ["force", f"{0.0:.9e}", "0", "2"] in changes
    assert [row[3] for row in changes if row[0] == "force"] == ["2", "0", "1"]


def write_table(path, columns):
    """A wrdata table, one row a time point."""
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns)))


def test_words_give_the_changes_of_qen_s_and_bias_en(tmp_path):
    # qen rises at 20 ns and falls at 60 ns, s steps from 2 to 3 at 40 ns,
    # bias_en stays high, and a one-sample glitch of qen at 80 ns is skipped
    run, _ = synthetic_run([0.0] * 40)
    time = run["time"]
    qen = ((time >= 20e-9) & (time < 60e-9)).astype(float)
    qen[np.searchsorted(time, 80e-9)] = 1.0
    s = np.where(time < 40e-9, 2.0, 3.0)
    path = tmp_path / "run.words.dat"
    write_table(path, [time, qen, s, np.ones_like(time)])
    logic.load_words(str(path), run)
    changes = [line.split()[1:] for line in logic.analyse(run, 0.08, [], 25) if line.startswith("change")]
    assert [(row[1], row[3]) for row in changes if row[0] == "qen"] == \
        [(f"{time[0]:.9e}", "0"), (f"{time[np.searchsorted(time, 20e-9)]:.9e}", "1"),
         (f"{time[np.searchsorted(time, 60e-9)]:.9e}", "0")]
    assert [row[3] for row in changes if row[0] == "s"] == ["2", "3"]
    assert [row[3] for row in changes if row[0] == "bias_en"] == ["1"]


def test_words_without_their_table_are_not_read():
    run, _ = synthetic_run([0.0] * 40)
    columns = {line.split()[1] for line in logic.analyse(run, 0.08, [], 25) if line.startswith("change")}
    assert columns == {"band", "trim", "force", "lock", "lol", "cal_done", "cal_fail"}


def test_words_on_other_time_points_or_garbled_fail(tmp_path):
    run, _ = synthetic_run([0.0] * 40)
    time = run["time"]
    ones = np.ones_like(time)
    shifted = tmp_path / "shifted.dat"
    write_table(shifted, [time + 1e-12, ones, ones, ones])
    short = tmp_path / "short.dat"
    write_table(short, [time[:-1], ones[:-1], ones[:-1], ones[:-1]])
    narrow = tmp_path / "narrow.dat"
    write_table(narrow, [time, ones, ones])
    for path in (shifted, short, narrow, tmp_path / "none.dat"):
        with pytest.raises(ValueError):
            logic.load_words(str(path), dict(run))


def test_analyse_job_takes_the_words_table_in_its_third_field(tmp_path):
    run, _ = synthetic_run([0.0] * 40)
    time = run["time"]
    ones = np.ones_like(time)
    loop_table = tmp_path / "run.dat"
    write_table(loop_table, [run[name] for name in behave.COLUMNS])
    words = tmp_path / "run.words.dat"
    write_table(words, [time, ones, 3 * ones, ones])
    fields = ["run", str(loop_table), str(words), "-", "title", "0.08", "-", "-"]
    name, lines = logic.analyse_job("\t".join(fields), 25)
    assert name == "run"
    assert [line.split()[1] for line in lines if line.startswith("change")][-3:] == ["qen", "s", "bias_en"]
    fields[2] = "-"
    _, lines = logic.analyse_job("\t".join(fields), 25)
    assert not any(line.split()[1] in ("qen", "s", "bias_en") for line in lines if line.startswith("change"))
    with pytest.raises(ValueError):
        logic.analyse_job("\t".join(fields[:2] + fields[3:]), 25)


def test_analyse_without_enough_cycles_reads_infinite():
    run, edges = synthetic_run([1e-12] * 40)
    _, _, phase, vmean, _, _ = lines_of(logic.analyse(run, 0.08, [edges[10]], 25), "mark")[0]
    assert math.isinf(float(phase)) and math.isinf(float(vmean))


# ----------------------------------------------------------------------------
# Jobs and the command line
# ----------------------------------------------------------------------------

def test_predict_job_needs_every_field():
    rows = table([130.5 - 3 * b for b in range(16)])
    numbers = " ".join(f"{f:.9g}" for row in rows for f in row)
    key, lines = logic.predict_job(f"typical/30/0 250e6 30 0 {numbers}")
    assert key == "typical/30/0" and lines_of(lines, "band") == [["6"]]
    with pytest.raises(ValueError):
        logic.predict_job(f"typical/30/0 250e6 30 0 {numbers.rsplit(' ', 1)[0]}")
    with pytest.raises(ValueError):
        logic.predict_job(f"typical/30/0 250e6 30 0 {numbers.replace(numbers.split()[5], 'abc', 1)}")
    with pytest.raises(ValueError):
        logic.predict_job(f"typical/30/0 250e6 thirty 0 {numbers}")


def test_main_fails_on_missing_and_garbled_input(tmp_path, capsys):
    assert logic.main(["predict", str(tmp_path / "none.jobs")]) == 1
    garbled = tmp_path / "garbled.jobs"
    garbled.write_text("typical/30/0 250e6 30 0 1 2 3\n")
    assert logic.main(["predict", str(garbled)]) == 1
    empty = tmp_path / "empty.jobs"
    empty.write_text("\n")
    assert logic.main(["predict", str(empty)]) == 1
    job = tmp_path / "analyse.jobs"
    job.write_text("\t".join(["cold", str(tmp_path / "none.dat"), "-", "-", "title", "0.08", "-", "-"]) + "\n")
    assert logic.main(["analyse", str(job)]) == 1
    job.write_text("cold only three\n")
    assert logic.main(["analyse", str(job)]) == 1
    assert "Error:" in capsys.readouterr().err


def test_main_prints_keyed_lines(tmp_path, capsys):
    rows = table([130.5 - 3 * b for b in range(16)])
    numbers = " ".join(f"{f:.9g}" for row in rows for f in row)
    jobs = tmp_path / "predict.jobs"
    jobs.write_text(f"a 250e6 30 0 {numbers}\nb 250e6 30 0 {numbers}\n")
    assert logic.main(["predict", str(jobs)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "a band 6" in out and "b band 6" in out
    assert sum(line.startswith("a trim ") for line in out) == 16
