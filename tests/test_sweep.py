# ----------------------------------------------------------------------------
# test_sweep.py  channel and band sweeps on synthetic runs and tables
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from mazclk import behave, sweep
from synthetic import levels

PERIOD = 4e-9
GRID = 20e-12
LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "mazclk.limits.toml")


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------


def make_run(errors, lock_from=None, fail_at=None, band=7, trim=3, vctrl=0.305):
    """Run from reset whose fdiv edges follow the reference edges by errors."""
    errors = np.asarray(errors, dtype=float)
    ref = 1e-9 + PERIOD * np.arange(errors.size)
    time = np.arange(0, ref[-1] + PERIOD, GRID)
    run = {name: np.zeros_like(time) for name in behave.COLUMNS}
    run["time"] = time
    run["ref"] = levels(time, ref, PERIOD / 2)
    run["fdiv"] = levels(time, ref + errors, 1.7e-9)
    run["band"][:] = band
    run["trim"][:] = trim
    run["vctrl"][:] = vctrl
    run["cal_done"][time > 20e-9] = 1.0
    if lock_from is not None:
        run["lock"][time >= lock_from] = 1.0
    if fail_at is not None:
        run["cal_fail"][time >= fail_at] = 1.0
    return run, ref


def settling(cycles, settled_from, before=60e-12, after=2e-12):
    errors = np.full(cycles, after)
    errors[:settled_from] = before
    return errors


# ----------------------------------------------------------------------------
# Cold lock of one channel
# ----------------------------------------------------------------------------

def test_channel_lock_reads_the_settling_edge():
    run, ref = make_run(settling(100, 40), lock_from=200e-9)
    result = sweep.channel_lock(run, 0.5e-9, float(run["time"][-1]))
    assert result["coldlock_s"] == pytest.approx(ref[40] - 0.5e-9, abs=1e-12)
    assert (result["band"], result["trim"], result["cal_fail"], result["note"]) == (7, 3, 0, "")
    assert result["vctrl"] == pytest.approx(0.305)


def test_channel_lock_later_settling_reads_later():
    early, _ = make_run(settling(100, 20), lock_from=200e-9)
    late, _ = make_run(settling(100, 60), lock_from=200e-9)
    stop = float(early["time"][-1])
    difference = (sweep.channel_lock(late, 0.5e-9, stop)["coldlock_s"]
                  - sweep.channel_lock(early, 0.5e-9, stop)["coldlock_s"])
    assert difference == pytest.approx(40 * PERIOD, abs=1e-12)


def test_channel_lock_cal_fail_gives_no_cold_lock():
    run, _ = make_run(settling(100, 40), lock_from=200e-9, fail_at=300e-9, band=15, trim=31)
    result = sweep.channel_lock(run, 0.5e-9, float(run["time"][-1]))
    assert result["coldlock_s"] is None
    assert result["cal_fail"] == 1
    assert "cal_fail raised at 0.3" in result["note"]
    assert (result["band"], result["trim"]) == (15, 31)


def test_channel_lock_that_never_settles_says_why():
    run, _ = make_run(settling(100, 90), lock_from=200e-9)
    result = sweep.channel_lock(run, 0.5e-9, float(run["time"][-1]))
    assert result["coldlock_s"] is None
    assert result["note"].startswith("no cold lock: the phase error stays within")


def test_channel_lock_without_the_lock_flag_says_why():
    run, _ = make_run(settling(100, 40))
    result = sweep.channel_lock(run, 0.5e-9, float(run["time"][-1]))
    assert result["coldlock_s"] is None
    assert "never asserted lock" in result["note"]


def test_channel_lock_rejects_an_empty_window():
    run, _ = make_run(settling(100, 40), lock_from=200e-9)
    with pytest.raises(ValueError):
        sweep.channel_lock(run, 300e-9, 100e-9)


def test_lock_command_prints_figures_and_note(tmp_path, capsys):
    run, _ = make_run(settling(100, 90), lock_from=200e-9, band=6, trim=4)
    path = tmp_path / "run.dat"
    np.savetxt(path, np.column_stack([run[name] for name in behave.COLUMNS]), fmt="%.12e")
    assert sweep.main(["lock", str(path), "--release", "0.5e-9", "--stop", str(run["time"][-1])]) == 0
    out, err = capsys.readouterr()
    assert "band = 6\n" in out and "trim = 4\n" in out and "coldlock_ok = 0\n" in out
    assert "coldlock_us" not in out
    assert err.startswith("note: no cold lock")


def test_lock_command_fails_on_a_truncated_run(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0 0 0.3 7 3 0 0 0 0 0\n1e-9 0 0 0.3 7")
    assert sweep.main(["lock", str(path), "--release", "0", "--stop", "1e-9"]) == 1


# ----------------------------------------------------------------------------
# Target of a band
# ----------------------------------------------------------------------------

def test_band_target_takes_the_nearest_carried_channel():
    # 7.30 GHz lies 50 MHz above channel 1 (7.25) and 200 MHz below channel 2
    for carried in ([1, 2], [2, 1]):
        assert sweep.band_target(7.30e9, 7.31e9, carried) == (1, 29, 7.25e9)
    assert sweep.band_target(7.45e9, 7.46e9, [1, 2]) == (2, 30, 7.5e9)


def test_band_target_tie_keeps_the_lower_channel():
    assert sweep.band_target(7.375e9, 7.4e9, [2, 1])[0] == 1


def test_band_target_of_a_band_with_no_channel():
    assert sweep.band_target(5.2e9, 5.1e9, []) == (None, 30, 5.1e9)


@pytest.mark.parametrize("f_325, f_mid, carried", [
    (0.0, 7e9, [1]), (7e9, float("nan"), [1]), (7e9, 7e9, [5]), (7e9, 7e9, [-1])])
def test_band_target_rejects_bad_input(f_325, f_mid, carried):
    with pytest.raises(ValueError):
        sweep.band_target(f_325, f_mid, carried)


# ----------------------------------------------------------------------------
# Tables and report
# ----------------------------------------------------------------------------

def channel_row(channel, coldlock, margin, note="-", cal_fail=0, band=7, band_fit=7):
    values = [channel, 28 + channel, band_fit, 3, band, 3, cal_fail, coldlock, 0.305, -5.5, 32.0, 8.1,
              margin, note]
    return "\t".join(str(value) for value in values)


def write_channels(folder, corner, rows, log="cpu_s = 1200\n"):
    path = folder / corner
    path.mkdir(parents=True)
    header = "\t".join(sweep.CHANNEL_COLUMNS)
    text = f"# corner = {corner}\n# vdd = 0.7\n# temp = 25\n# rscale = 1\n# cscale = 1\n{header}\n"
    (path / "sweep_channels.tsv").write_text(text + "".join(row + "\n" for row in rows))
    (path / "command.log").write_text(log)


def five(coldlocks, margins):
    return [channel_row(channel, coldlocks[channel], margins[channel]) for channel in range(5)]


def test_read_table_reads_rows_and_conditions(tmp_path):
    write_channels(tmp_path, "tt", five([2.5] * 5, [62.0] * 5))
    conditions, rows = sweep.read_table(tmp_path / "tt" / "sweep_channels.tsv", sweep.CHANNEL_COLUMNS)
    assert conditions["vdd"] == "0.7" and len(rows) == 5
    assert sweep.number(rows[3], "n") == 31.0


@pytest.mark.parametrize("text", [
    "channel\tband\n0\t7\n",
    "\t".join(sweep.CHANNEL_COLUMNS) + "\n" + channel_row(0, 2.5, 62.0)[:-4],
    "\t".join(sweep.CHANNEL_COLUMNS) + "\n" + channel_row(0, "fast", 62.0) + "\n",
    "\t".join(sweep.CHANNEL_COLUMNS) + "\n" + channel_row(0, "nan", 62.0) + "\n",
    "# corner\n",
    ""])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "sweep_channels.tsv"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_table(path, sweep.CHANNEL_COLUMNS)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep.read_table(tmp_path / "none.tsv", sweep.CHANNEL_COLUMNS)


def test_report_picks_the_worst_in_either_order(tmp_path):
    write_channels(tmp_path, "tt", five([2.1, 2.9, 2.5, 2.4, 2.3], [63.0, 61.0, 64.0, 57.5, 62.0]))
    write_channels(tmp_path, "ss", five([2.3, 2.4, 2.5, 2.9, 2.1], [57.5, 62.0, 64.0, 61.0, 63.0]))
    write_channels(tmp_path, "ff", five([2.0] * 5, [60.0] * 5))
    text, every_ran = sweep.report("channels", [str(tmp_path)], "make sweep-channels", LIMITS)
    assert every_ran
    assert text.startswith("Generated by `python -m mazclk.sweep report channels` from the runs of "
                           "`make sweep-channels`")
    assert "| tt | 2.900 | 1 | 57.5 | 3 | 0 | 0 | 20.0 | ran |" in text
    assert "| ss | 2.900 | 3 | 57.5 | 0 | 0 | 0 | 20.0 | ran |" in text


def test_report_keeps_failures_and_judges_the_limits(tmp_path):
    rows = five([2.5] * 5, [62.0] * 5)
    rows[1] = channel_row(1, "-", "-", note="cal_fail raised at 2.05 us", cal_fail=1)
    rows[4] = channel_row(4, 3.2, 54.0, band=13, band_fit=12)
    write_channels(tmp_path, "tt", rows)
    write_channels(tmp_path, "ss", five([2.5] * 5, [62.0] * 5))
    write_channels(tmp_path, "ff", five([2.5] * 5, [62.0] * 5))
    text, every_ran = sweep.report("channels", [str(tmp_path)], "make sweep-channels", LIMITS)
    assert every_ran
    assert "| tt | 3.200 | 4 | 54.0 | 4 | 1 | 1 |" in text
    assert "cal_fail raised at 2.05 us |" in text
    assert "| 4 | 32 | 13 (12) | 3 (3) | 0 | 3.200 |" in text
    assert "cold lock above 3 us; margin below 55 deg |" in text


def test_report_of_a_corner_that_did_not_run_fails(tmp_path):
    write_channels(tmp_path, "tt", five([2.5] * 5, [62.0] * 5))
    write_channels(tmp_path, "ff", five([2.5] * 5, [62.0] * 5))
    text, every_ran = sweep.report("channels", [str(tmp_path)], "make sweep-channels", LIMITS)
    assert not every_ran
    assert "The run at ss has a failure: the bench did not run at this corner." in text


def test_report_of_a_bench_that_stopped_keeps_its_rows(tmp_path):
    rows = five([2.5] * 5, [62.0] * 5)[:2]
    log = "Error: ngspice coldlock_ch2 failed (child process exited abnormally)\n    while executing\n"
    write_channels(tmp_path, "tt", rows, log=log)
    write_channels(tmp_path, "ss", five([2.5] * 5, [62.0] * 5))
    write_channels(tmp_path, "ff", five([2.5] * 5, [62.0] * 5))
    text, every_ran = sweep.report("channels", [str(tmp_path)], "make sweep-channels", LIMITS)
    assert every_ran
    assert "the bench stopped: Error: ngspice coldlock_ch2 failed" in text
    assert "| tt | 2.500 | 0 | 62.0 | 0 | 0 | 3 |" in text


def test_report_command_writes_the_file_and_fails_on_a_missing_corner(tmp_path):
    write_channels(tmp_path / "runs", "tt", five([2.5] * 5, [62.0] * 5))
    out = tmp_path / "doc" / "channels.md"
    status = sweep.main(["report", "channels", "--runs", str(tmp_path / "runs"), "--out", str(out),
                         "--command", "make sweep-channels", "--limits", LIMITS])
    assert status == 1
    assert out.read_text().startswith("Generated by")


def test_report_of_bands_marks_clamped_trim_and_free_bands(tmp_path):
    header = "\t".join(sweep.BAND_COLUMNS)
    for corner in sweep.CORNERS:
        rows = []
        for band in range(16):
            carries, channel, n, margin, ok = "-", "-", 30, 63.0, 1
            if band == 7:
                carries, channel, n, margin = "1 2", 2, 30, 61.5
            if band == 15:
                margin, ok = 58.0, 0
            rows.append("\t".join(str(v) for v in [
                band, 12.0 - band * 0.5, 11.5 - band * 0.5, 10.5 - band * 0.5, -5.0, carries, channel, n,
                7.5, 464, 410, 3, ok, 0.305, -5.6, 32.0, 8.0, margin, "-"]))
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "sweep_bands.tsv").write_text(f"# vdd = 0.7\n{header}\n" + "\n".join(rows) + "\n")
        (folder / "command.log").write_text("cpu_s = 600\n")
    text, every_ran = sweep.report("bands", [str(tmp_path)], "make sweep-bands", LIMITS)
    assert every_ran
    assert "| tt | 58.0 | 15 | 61.5 | 7 | 15 | 0 | 10.0 | ran |" in text
    assert "| 7 | 8.500 | 8.000 | 7.000 | -5.000 | 1 2 | channel 2 | 30 |" in text
    assert "| 15 | 4.500 | 4.000 | 3.000 | -5.000 | none | vcal_mid | 30 |" in text


def test_limits_come_from_the_locked_rows():
    assert sweep.limits(LIMITS) == (3.0, 55.0)
