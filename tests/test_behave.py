# ----------------------------------------------------------------------------
# test_behave.py  cold lock, relock and step figures on synthetic runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mazclk import behave, loop, sampled
from synthetic import levels

PERIOD = 4e-9
GRID = 20e-12


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------


def make_run(errors, locks=(), fail=False, start=1e-9):
    """Run with reference edges a period apart and fdiv edges errors later."""
    errors = np.asarray(errors, dtype=float)
    ref = start + PERIOD * np.arange(errors.size)
    time = np.arange(0, ref[-1] + PERIOD, GRID)
    run = {name: np.zeros_like(time) for name in behave.COLUMNS}
    run["time"] = time
    run["ref"] = levels(time, ref, PERIOD / 2)
    run["fdiv"] = levels(time, ref + errors, 1.7e-9)
    for begin, end in locks:
        run["lock"][(time >= begin) & (time < end)] = 1.0
    if fail:
        run["cal_fail"][-10:] = 1.0
    return run, ref


def write_run(path, run):
    table = np.column_stack([run[name] for name in behave.COLUMNS])
    np.savetxt(path, table, fmt="%.12e")


# ----------------------------------------------------------------------------
# Cycle errors and settling
# ----------------------------------------------------------------------------

def test_cycle_errors_known_signs():
    ref = PERIOD * np.arange(6)
    fb = ref + np.array([30e-12, -20e-12, 5e-12, 0.0, -1e-12, 2e-12])
    assert np.allclose(behave.cycle_errors(ref, fb) * 1e12, [30, -20, 5, 0, -1, 2])


def test_cycle_errors_marks_missing_and_extra_edges():
    ref = PERIOD * np.arange(6)
    fb = np.delete(ref + 10e-12, 2)
    fb = np.sort(np.append(fb, ref[4] + 1e-9))
    errors = behave.cycle_errors(ref, fb)
    assert np.isnan(errors[2]) and np.isnan(errors[4])
    assert np.allclose(errors[[0, 1, 3, 5]] * 1e12, 10)


def test_settle_known_answer():
    # 100 ps decaying by 0.8 a cycle falls within 10 ps from cycle 11 on
    errors = 100e-12 * 0.8 ** np.arange(60)
    ref = PERIOD * np.arange(60)
    seconds, held = behave.settle(ref, ref + errors, 0.0, 1.0)
    assert seconds == pytest.approx(11 * PERIOD, abs=1e-15)
    assert held.size == 49


def test_settle_sign_does_not_matter():
    errors = -100e-12 * 0.8 ** np.arange(60)
    ref = PERIOD * np.arange(60)
    seconds, _ = behave.settle(ref, ref + errors, 0.0, 1.0)
    assert seconds == pytest.approx(11 * PERIOD, abs=1e-15)


def test_settle_restarts_after_a_late_excursion():
    errors = np.zeros(80)
    errors[:5] = 50e-12
    errors[30] = -15e-12
    ref = PERIOD * np.arange(80)
    seconds, _ = behave.settle(ref, ref + errors, 0.0, 1.0)
    assert seconds == pytest.approx(31 * PERIOD, abs=1e-15)


def test_settle_counts_from_the_window_start():
    errors = np.zeros(80)
    errors[40:45] = 30e-12
    ref = PERIOD * np.arange(80)
    seconds, _ = behave.settle(ref, ref + errors, ref[40], 1.0)
    assert seconds == pytest.approx(5 * PERIOD, abs=1e-15)


def test_settle_fails_when_never_within_limit():
    ref = PERIOD * np.arange(60)
    with pytest.raises(ValueError, match="only the last 0"):
        behave.settle(ref, ref + 20e-12, 0.0, 1.0)


def test_settle_fails_on_a_short_hold():
    errors = np.full(60, 30e-12)
    errors[-10:] = 0.0
    ref = PERIOD * np.arange(60)
    with pytest.raises(ValueError, match="10 of 60"):
        behave.settle(ref, ref + errors, 0.0, 1.0)


def test_settle_fails_on_a_slip_in_the_tail():
    ref = PERIOD * np.arange(60)
    fb = np.delete(ref, 50)
    with pytest.raises(ValueError):
        behave.settle(ref, fb, 0.0, 1.0)


# ----------------------------------------------------------------------------
# Lock figures from waveforms
# ----------------------------------------------------------------------------

def stretch(cycles, slow):
    """Errors of one stretch: 200 ps decaying by `slow` a cycle."""
    return 200e-12 * slow ** np.arange(cycles)


@pytest.mark.parametrize("first, second", [(0.8, 0.9), (0.9, 0.8)])
def test_relock_is_the_worse_of_both_orders(first, second):
    errors = np.concatenate([stretch(100, 0.7), stretch(100, first), stretch(100, second)])
    run, ref = make_run(errors, locks=[(ref_time, ref_time + 300e-9) for ref_time in (0.3e-6, 0.7e-6, 1.1e-6)])
    result = behave.lock_figures(run, ref[0], [ref[100], ref[200]], ref[-1] + PERIOD)

    # 200 ps falls within 10 ps after 9 cycles at 0.7, 14 at 0.8, 29 at 0.9
    assert result["coldlock_s"] == pytest.approx(9 * PERIOD, abs=1e-12)
    slow_cycles = {0.8: 14, 0.9: 29}
    assert result["relock1_s"] == pytest.approx(slow_cycles[first] * PERIOD, abs=1e-12)
    assert result["relock2_s"] == pytest.approx(slow_cycles[second] * PERIOD, abs=1e-12)
    assert result["relock_s"] == pytest.approx(29 * PERIOD, abs=1e-12)


def test_relock_fails_when_the_controller_recalibrates():
    errors = np.concatenate([stretch(100, 0.7), stretch(100, 0.8)])
    run, ref = make_run(errors, locks=[(0, 1)])
    run["force"][(run["time"] > ref[120]) & (run["time"] < ref[130])] = 2.0
    with pytest.raises(ValueError, match="recalibrated"):
        behave.lock_figures(run, ref[0], [ref[100]], ref[-1] + PERIOD)


def test_lock_fails_without_the_lock_flag():
    run, ref = make_run(stretch(100, 0.7))
    with pytest.raises(ValueError, match="never asserted lock"):
        behave.lock_figures(run, ref[0], [], ref[-1] + PERIOD)


def test_lock_fails_on_a_failed_calibration():
    run, ref = make_run(stretch(100, 0.7), locks=[(0, 1)], fail=True)
    with pytest.raises(ValueError, match="failed calibration"):
        behave.lock_figures(run, ref[0], [], ref[-1] + PERIOD)


def test_lock_fails_on_writes_out_of_order():
    run, ref = make_run(stretch(100, 0.7), locks=[(0, 1)])
    with pytest.raises(ValueError, match="not in order"):
        behave.lock_figures(run, ref[0], [ref[80], ref[40]], ref[-1] + PERIOD)


# ----------------------------------------------------------------------------
# Phase step against the linear model
# ----------------------------------------------------------------------------

def test_step_matches_itself():
    lpf = loop.DESIGN_FILTER
    times = PERIOD * np.arange(120)
    model = loop.phase_step_response(35.76e-6, 4.8e9, 30, lpf, 250e6, 40e-12, times)
    run, _ = make_run(model)
    result, _ = behave.step_figures(run, 35.76e-6, 4.8e9, 30, lpf, 250e6)
    assert result["model_error_pct"] < 0.1
    assert result["initial_error_ps"] == pytest.approx(40, abs=1e-3)


def test_step_tells_a_factor_of_two_and_a_wrong_sign():
    lpf = loop.DESIGN_FILTER
    times = PERIOD * np.arange(120)
    double = loop.phase_step_response(2 * 35.76e-6, 4.8e9, 30, lpf, 250e6, 40e-12, times)
    run, _ = make_run(double)
    result, _ = behave.step_figures(run, 35.76e-6, 4.8e9, 30, lpf, 250e6)
    assert result["model_error_pct"] > 20

    model = loop.phase_step_response(35.76e-6, 4.8e9, 30, lpf, 250e6, 40e-12, times)
    run, _ = make_run(80e-12 - model)
    result, _ = behave.step_figures(run, 35.76e-6, 4.8e9, 30, lpf, 250e6)
    assert result["model_error_pct"] > 100


def test_step_carries_the_offset_charge():
    # the behavioural filter adds the detector's charge at zero error every
    # cycle; the pulse-by-pulse loop must be given it to agree
    lpf = loop.DESIGN_FILTER
    errors = sampled.phase_step_errors(30e-6, 4.8e9, 30, lpf, 250e6, 40e-12, 120, offset_charge=50e-18)
    run, _ = make_run(errors)
    result, _ = behave.step_figures(run, 30e-6, 4.8e9, 30, lpf, 250e6, offset_charge=50e-18)
    assert result["sampled_error_pct"] < 0.5
    result, _ = behave.step_figures(run, 30e-6, 4.8e9, 30, lpf, 250e6)
    assert result["sampled_error_pct"] > 10


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def test_load_reads_a_run(tmp_path):
    run, _ = make_run(stretch(40, 0.7))
    path = tmp_path / "run.dat"
    write_run(path, run)
    loaded = behave.load(str(path))
    assert np.allclose(loaded["fdiv"], run["fdiv"])


def test_load_fails_on_a_truncated_file(tmp_path):
    run, _ = make_run(stretch(40, 0.7))
    path = tmp_path / "run.dat"
    write_run(path, run)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        behave.load(str(path))


def test_load_fails_on_a_garbled_line(tmp_path):
    run, _ = make_run(stretch(40, 0.7))
    path = tmp_path / "run.dat"
    write_run(path, run)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        behave.load(str(path))


def test_load_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0 0 0.3\n" * 10)
    with pytest.raises(ValueError, match="fields"):
        behave.load(str(path))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    status = behave.main(["lock", str(tmp_path / "none.dat"), "--release", "0", "--stop", "1e-6"])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def test_lock_ignores_an_edge_cut_off_by_the_end():
    errors = stretch(100, 0.7)
    errors[-1] = 5e-12
    run, ref = make_run(errors, locks=[(0, 1)], start=1.017e-9)
    # the record ends 3 ps after the last reference edge, before its fdiv edge
    keep = run["time"] < ref[-1] + 10e-12
    cut = {name: values[keep] for name, values in run.items()}
    result = behave.lock_figures(cut, ref[0], [], ref[-1] + PERIOD)
    assert result["coldlock_s"] == pytest.approx(9 * PERIOD, abs=1e-12)
