# ----------------------------------------------------------------------------
# test_lockrun.py  lock-run figures on synthetic waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mazclk import lockrun, loop

VDD = 0.7
F_REF = 250e6
T_REF = 1 / F_REF
N = 30
EDGE = 5e-12


def pulse_knots(rise_times, width):
    """Knots of a trapezoid clock whose rising edges cross VDD/2 at rise_times."""
    times, volts = [], []
    for rise in rise_times:
        fall = rise + width
        times += [rise - EDGE, rise + EDGE, fall - EDGE, fall + EDGE]
        volts += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(volts)


def synthetic_run(fb_offset=10e-12, beta=0.01, current=-1e-3, cycles=60):
    ref_rises = 1e-9 + T_REF * np.arange(cycles)
    fb_rises = ref_rises + fb_offset
    t_out = T_REF / N
    count = cycles * N
    ideal = 1e-9 + t_out * np.arange(count)
    out_rises = ideal + beta / (2 * math.pi) * t_out * np.sin(2 * math.pi * F_REF * ideal)

    signals = {
        "ref": pulse_knots(ref_rises, T_REF / 2),
        "fdiv": pulse_knots(fb_rises, T_REF / 4),
        "clk_out": pulse_knots(out_rises, t_out / 2),
    }
    grid = np.unique(np.concatenate([[0.0, ref_rises[-1] + T_REF]] + [knots for knots, _ in signals.values()]))
    run = {"time": grid}
    for name, (knots, volts) in signals.items():
        run[name] = np.interp(grid, knots, volts, left=0.0, right=0.0)
    run["vctrl"] = np.full(grid.size, 0.325)
    run["isupply"] = np.full(grid.size, current)
    return run


def run_figures(run):
    return lockrun.figures(run, VDD, F_REF, 250e-6, 3.5e9, N, loop.DESIGN_FILTER)[0]


def test_known_offset_ripple_and_power():
    result = run_figures(synthetic_run(fb_offset=10e-12, beta=0.01, current=-1e-3))
    assert result["spe_ps"] == pytest.approx(10.0, abs=0.05)
    assert result["spe_signed_ps"] == pytest.approx(10.0, abs=0.05)
    assert result["lock_error_ps"] == pytest.approx(10.0, abs=0.05)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.5)
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_sign_of_offset():
    result = run_figures(synthetic_run(fb_offset=-7e-12))
    assert result["spe_signed_ps"] == pytest.approx(-7.0, abs=0.05)
    assert result["spe_ps"] == pytest.approx(7.0, abs=0.05)


def test_spur_scales_with_modulation():
    small = run_figures(synthetic_run(beta=0.005))["spur_dbc"]
    large = run_figures(synthetic_run(beta=0.01))["spur_dbc"]
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.3)


def test_power_follows_current():
    result = run_figures(synthetic_run(current=-2e-3))
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_truncated_run_fails():
    run = synthetic_run(cycles=30)
    with pytest.raises(ValueError):
        run_figures(run)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        lockrun.load(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("0 0 0 0 0.3 -1e-3\n1e-12 0 0 x 0.3 -1e-3\n")
    with pytest.raises(ValueError):
        lockrun.load(path)


# ----------------------------------------------------------------------------
# Models against the transistors
# ----------------------------------------------------------------------------

def behavioural_of(run):
    """The run as the behavioural deck records it, with logic levels of 0 and 1."""
    return {"time": run["time"], "ref": run["ref"] / VDD, "fdiv": run["fdiv"] / VDD,
            "vctrl": run["vctrl"]}


def compare(run, behavioural, offset=0.0):
    return lockrun.figures(run, VDD, F_REF, 250e-6, 3.5e9, N, loop.DESIGN_FILTER,
                           offset=offset, behavioural=behavioural)[0]


def test_identical_behavioural_run_leaves_the_linear_figure():
    run = synthetic_run(fb_offset=10e-12)
    result = compare(run, behavioural_of(run))
    assert result["model_error_behavioural_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["model_error_pct"] == pytest.approx(result["model_error_linear_pct"])


def test_worse_model_is_taken_in_both_orders():
    # a steady 10 ps against a settling linear model: the linear error is large
    run = synthetic_run(fb_offset=10e-12)
    close = compare(run, behavioural_of(synthetic_run(fb_offset=11e-12)))
    assert close["model_error_behavioural_pct"] == pytest.approx(10.0, abs=0.1)
    assert close["model_error_pct"] == close["model_error_linear_pct"] > 10.0

    # a behavioural run three times off is worse than the linear model
    far = compare(run, behavioural_of(synthetic_run(fb_offset=-30e-12)))
    assert far["model_error_behavioural_pct"] == pytest.approx(400.0, abs=1)
    assert far["model_error_pct"] == far["model_error_behavioural_pct"]


def test_offset_moves_the_linear_model():
    run = synthetic_run(fb_offset=10e-12)
    plain = compare(run, None)["model_error_linear_pct"]
    offset = compare(run, None, offset=2e-3)["model_error_linear_pct"]
    assert offset != pytest.approx(plain, rel=1e-3)


def test_truncated_behavioural_run_fails():
    run = synthetic_run()
    with pytest.raises(ValueError):
        compare(run, behavioural_of(synthetic_run(cycles=30)))


def test_charge_curve_moves_the_linear_model():
    run = synthetic_run(fb_offset=10e-12)
    plain = compare(run, None)["model_error_linear_pct"]
    steep = [(x * 1e-12, -80e-6 * x * 1e-12) for x in (-40, -20, 0, 20, 40)]
    curved = lockrun.figures(run, VDD, F_REF, 250e-6, 3.5e9, N, loop.DESIGN_FILTER,
                             charge_curve=steep)[0]["model_error_linear_pct"]
    assert curved != pytest.approx(plain, rel=1e-3)


# ----------------------------------------------------------------------------
# Quarter-rate output stepped on in lock
# ----------------------------------------------------------------------------

def with_quarter_rate(run, qen_at, toggles_early=False, current_after=-2e-3):
    """The run with qen stepped at qen_at and q0 at half the output rate after it."""
    time = run["time"]
    rises = 1e-9 + (T_REF / N) * np.arange(int((time[-1] - 1e-9) * F_REF * N))
    start = qen_at if not toggles_early else qen_at - 30e-9
    q0_rises = rises[rises > start + 0.2e-9][::2]
    knots, volts = pulse_knots(q0_rises, T_REF / N)
    grid = np.unique(np.concatenate([time, knots]))
    quarter = {name: np.interp(grid, time, values) for name, values in run.items() if name != "time"}
    quarter["time"] = grid
    quarter["q0"] = np.interp(grid, knots, volts, left=0.0, right=0.0)
    quarter["qen"] = np.where(grid >= qen_at, VDD, 0.0)
    quarter["isupply"] = np.where(grid >= qen_at, current_after, quarter["isupply"])
    return quarter


def quarter_figures(run, qen_at):
    return lockrun.figures(run, VDD, F_REF, 250e-6, 3.5e9, N, loop.DESIGN_FILTER, qen_at=qen_at)[0]


def test_quarter_rate_in_the_settled_window():
    qen_at = 1e-9 + 40 * T_REF + 1e-9
    result = quarter_figures(with_quarter_rate(synthetic_run(), qen_at), qen_at)
    assert result["quarter_ratio"] == pytest.approx(2.0, rel=1e-3)
    assert result["quarter_ghz"] == pytest.approx(F_REF * N / 2 / 1e9, rel=1e-3)
    assert result["power_half_mw"] == pytest.approx(0.7, rel=1e-2)
    assert result["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert result["spe_ps"] == pytest.approx(10.0, abs=0.05)


def test_q0_toggling_before_qen_fails():
    qen_at = 1e-9 + 40 * T_REF + 1e-9
    with pytest.raises(ValueError, match="toggles"):
        quarter_figures(with_quarter_rate(synthetic_run(), qen_at, toggles_early=True), qen_at)


def test_qen_outside_the_settled_window_fails():
    qen_at = 1e-9 + 20 * T_REF
    with pytest.raises(ValueError, match="outside the settled window"):
        quarter_figures(with_quarter_rate(synthetic_run(), qen_at), qen_at)
