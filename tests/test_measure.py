# ----------------------------------------------------------------------------
# test_measure.py  waveform measurements on synthetic inputs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mazclk import measure

F_REF = 250e6
T_REF = 1 / F_REF
N     = 30


def sine(frequency=1e9, cycles=5, points=4000, offset=0.0):
    time = np.linspace(0, cycles / frequency, points)
    return time, offset + np.sin(2 * np.pi * frequency * time)


def output_edges(beta, periods=40, n=N, phase=0.3, f_mod=F_REF, skew=0.0):
    """Edges of a clock at n f_ref whose phase carries beta sin(2 pi f_mod t)."""
    period = T_REF / n
    ideal = skew + np.arange(periods * n + 1) * period
    return ideal + beta / (2 * np.pi) * period * np.sin(2 * np.pi * f_mod * ideal + phase)


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

def test_edges_rise_of_sine():
    time, volts = sine()
    found = measure.edges(time, volts, 0.0, "rise")
    np.testing.assert_allclose(found[:4], [1e-9, 2e-9, 3e-9, 4e-9], atol=1e-14)


def test_edges_fall_is_half_a_period_later():
    time, volts = sine()
    found = measure.edges(time, volts, 0.0, "fall")
    np.testing.assert_allclose(found, np.arange(5) * 1e-9 + 0.5e-9, atol=1e-14)


def test_edges_level_above_midpoint():
    time, volts = sine(offset=0.2)
    expected = math.asin(0.3) / (2 * np.pi * 1e9)
    found = measure.edges(time, volts, 0.5, "rise")
    assert found[0] == pytest.approx(expected, abs=2e-14)
    assert found.size == 5


def test_edges_rejects_bad_direction():
    time, volts = sine()
    with pytest.raises(ValueError, match="direction"):
        measure.edges(time, volts, 0.0, "up")


@pytest.mark.parametrize("case", ["length", "short", "nan", "inf", "order", "flat"])
def test_edges_rejects_garbage(case):
    time, volts = sine()
    if case == "length":
        volts = volts[:-1]
    elif case == "short":
        time, volts = time[:3], volts[:3]
    elif case == "nan":
        volts[100] = np.nan
    elif case == "inf":
        time[100] = np.inf
    elif case == "order":
        time[[100, 101]] = time[[101, 100]]
    elif case == "flat":
        volts = np.full_like(time, 0.1)
    with pytest.raises(ValueError):
        measure.edges(time, volts, 0.0)


# ----------------------------------------------------------------------------
# phase error
# ----------------------------------------------------------------------------

def test_phase_error_lag_is_positive():
    ref = 1e-9 + np.arange(40) * T_REF
    fb = ref + 12e-12
    times, errors = measure.phase_error(ref, fb)
    np.testing.assert_allclose(errors, 12e-12, rtol=1e-9)
    np.testing.assert_allclose(times, ref)


def test_phase_error_lead_is_negative():
    ref = 1e-9 + np.arange(40) * T_REF
    _, errors = measure.phase_error(ref, ref - 7e-12)
    np.testing.assert_allclose(errors, -7e-12, rtol=1e-9)


def test_phase_error_starts_at_first_feedback_edge():
    ref = np.arange(40) * T_REF
    fb = ref[5:] + 3e-12 * np.arange(35)
    times, errors = measure.phase_error(ref, fb)
    np.testing.assert_allclose(times, ref[5:])
    np.testing.assert_allclose(errors, 3e-12 * np.arange(35), atol=1e-18)


def test_phase_error_drops_feedback_outside_reference_record():
    ref = 10e-9 + np.arange(20) * T_REF
    fb = np.concatenate(([2e-9], ref + 5e-12, [ref[-1] + 3.5e-9]))
    _, errors = measure.phase_error(ref, fb)
    assert errors.size == 20


def test_phase_error_rejects_missing_cycle():
    ref = np.arange(40) * T_REF
    fb = np.delete(ref + 5e-12, 17)
    with pytest.raises(ValueError, match="half a period"):
        measure.phase_error(ref, fb)


def test_phase_error_rejects_extra_edge():
    ref = np.arange(40) * T_REF
    fb = np.sort(np.append(ref + 5e-12, ref[20] + 1.7e-9))
    with pytest.raises(ValueError):
        measure.phase_error(ref, fb)


def test_phase_error_rejects_unsorted_and_empty():
    ref = np.arange(40) * T_REF
    fb = ref + 5e-12
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_error(ref[::-1], fb)
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_error(ref, fb[[0, 2, 1, 3]])
    with pytest.raises(ValueError):
        measure.phase_error([], fb)
    with pytest.raises(ValueError):
        measure.phase_error(ref, [])


# ----------------------------------------------------------------------------
# static phase error and lock error
# ----------------------------------------------------------------------------

def ripple_errors(offset, amplitude, cycles=60):
    # A ripple of five cycles sums to zero over any 25 of them.
    k = np.arange(cycles)
    return offset + amplitude * np.sin(2 * np.pi * k / 5 + 0.4)


def test_static_phase_error_is_offset_of_rippled_sequence():
    errors = ripple_errors(-3e-12, 2e-12)
    assert measure.static_phase_error(errors) == pytest.approx(-3e-12, rel=1e-9)


def test_static_phase_error_uses_only_last_cycles():
    errors = np.concatenate((np.full(30, 40e-12), np.full(25, 1e-12)))
    assert measure.static_phase_error(errors) == pytest.approx(1e-12)
    assert measure.static_phase_error(errors, last=30) == pytest.approx(
        (5 * 40e-12 + 25 * 1e-12) / 30)


def test_lock_error_of_rippled_sequence():
    errors = ripple_errors(-3e-12, 2e-12)
    expected = np.max(np.abs(errors[-25:]))
    assert measure.lock_error(errors) == pytest.approx(expected)
    assert 4.5e-12 < expected <= 5e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_error_picks_worst_in_both_orders(sign):
    errors = np.full(30, 1e-12)
    errors[-10] = sign * 3e-12
    errors[-5] = -sign * 7e-12
    assert measure.lock_error(errors) == pytest.approx(7e-12)
    errors[-10], errors[-5] = errors[-5], errors[-10]
    assert measure.lock_error(errors) == pytest.approx(7e-12)


@pytest.mark.parametrize("function", [measure.static_phase_error, measure.lock_error])
def test_truncated_error_sequence_fails(function):
    with pytest.raises(ValueError, match="25"):
        function(np.full(24, 1e-12))
    with pytest.raises(ValueError):
        function(np.concatenate((np.full(30, 1e-12), [np.nan])))


# ----------------------------------------------------------------------------
# reference spur
# ----------------------------------------------------------------------------

def test_spur_of_known_phase_modulation():
    # beta = 0.02 rad gives sidebands of beta/2, -40 dBc
    assert measure.spur_dbc(output_edges(0.02), F_REF) == pytest.approx(-40.0, abs=0.05)


def test_spur_tracks_amplitude():
    # twice the modulation is 6 dB more
    low = measure.spur_dbc(output_edges(0.01, phase=1.1), F_REF)
    high = measure.spur_dbc(output_edges(0.02, phase=1.1), F_REF)
    assert low == pytest.approx(-46.02, abs=0.05)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_frequency_offset_and_other_tones():
    edges = output_edges(0.02, f_mod=2 * F_REF, skew=1.3e-9)
    assert measure.spur_dbc(edges, F_REF) < -100
    stretched = output_edges(0.02) * (1 + 1e-4)
    assert measure.spur_dbc(stretched, F_REF) == pytest.approx(-40.0, abs=0.1)


def test_spur_with_record_not_a_whole_number_of_periods():
    edges = output_edges(0.02, periods=40)[:-17]
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("case", ["short", "missing", "unsorted", "nan", "fref"])
def test_spur_rejects_bad_input(case):
    edges = output_edges(0.02)
    f_ref = F_REF
    if case == "short":
        edges = edges[:3 * N]
    elif case == "missing":
        edges = np.delete(edges, 200)
    elif case == "unsorted":
        edges[[200, 201]] = edges[[201, 200]]
    elif case == "nan":
        edges[200] = np.nan
    elif case == "fref":
        f_ref = 0.0
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref)


# ----------------------------------------------------------------------------
# pump mismatch
# ----------------------------------------------------------------------------

def pump_sweep(worst_at=0.30, worst=0.015, outside=0.10):
    vctrl = np.linspace(0.0, 0.7, 141)
    i_up = np.full_like(vctrl, 50e-6)
    excess = worst * np.exp(-((vctrl - worst_at) / 0.02) ** 2)
    excess[(vctrl < 0.15) | (vctrl > 0.5)] = outside
    return vctrl, i_up, i_up * (1 + excess)


def expected_mismatch(ratio):
    return abs(1 - ratio) / ((1 + ratio) / 2) * 100


def test_pump_mismatch_down_larger():
    vctrl, i_up, i_dn = pump_sweep()
    assert measure.pump_mismatch(vctrl, i_up, i_dn) == pytest.approx(
        expected_mismatch(1.015), rel=1e-9)


def test_pump_mismatch_up_larger():
    vctrl, i_up, i_dn = pump_sweep()
    assert measure.pump_mismatch(vctrl, i_dn, i_up) == pytest.approx(
        expected_mismatch(1.015), rel=1e-9)


def test_pump_mismatch_takes_worst_of_two_bumps_in_both_orders():
    # up is larger at the small bump and down at the large one, then the reverse
    vctrl, nominal, first = pump_sweep(worst_at=0.25, worst=0.012)
    _, _, second = pump_sweep(worst_at=0.40, worst=0.018)
    bumped = first + second - nominal
    current_a = np.where(vctrl < 0.33, bumped, nominal)
    current_b = np.where(vctrl < 0.33, nominal, bumped)
    assert measure.pump_mismatch(vctrl, current_a, current_b) == pytest.approx(
        expected_mismatch(1.018), rel=1e-6)
    assert measure.pump_mismatch(vctrl, current_b, current_a) == pytest.approx(
        expected_mismatch(1.018), rel=1e-6)


def test_pump_mismatch_interpolates_range_ends():
    vctrl = np.array([0.1, 0.3, 0.5])
    i_up = np.array([50e-6, 50e-6, 50e-6])
    i_dn = np.array([60e-6, 50e-6, 50e-6])
    # at 0.20 V the down current is 55 uA by interpolation
    assert measure.pump_mismatch(vctrl, i_up, i_dn) == pytest.approx(
        expected_mismatch(1.1), rel=1e-9)


def test_pump_mismatch_accepts_negative_convention_and_reverse_sweep():
    vctrl, i_up, i_dn = pump_sweep()
    assert measure.pump_mismatch(vctrl[::-1], -i_up[::-1], -i_dn[::-1]) == pytest.approx(
        expected_mismatch(1.015), rel=1e-9)


@pytest.mark.parametrize("case", ["sign", "low", "high", "length", "nan", "zero"])
def test_pump_mismatch_rejects_bad_sweep(case):
    vctrl, i_up, i_dn = pump_sweep()
    if case == "sign":
        i_dn = -i_dn
    elif case == "low":
        keep = vctrl >= 0.25
        vctrl, i_up, i_dn = vctrl[keep], i_up[keep], i_dn[keep]
    elif case == "high":
        keep = vctrl <= 0.40
        vctrl, i_up, i_dn = vctrl[keep], i_up[keep], i_dn[keep]
    elif case == "length":
        i_dn = i_dn[:-1]
    elif case == "nan":
        i_up[60] = np.nan
    elif case == "zero":
        i_up[60] = 0.0
    with pytest.raises(ValueError):
        measure.pump_mismatch(vctrl, i_up, i_dn)


# ----------------------------------------------------------------------------
# band overlap
# ----------------------------------------------------------------------------

def band_plan(widths, overlaps, top=11.8e9):
    """Band tops and bottoms from the width of each band and each overlap fraction."""
    f_at_020, f_at_045 = [top], [top - widths[0]]
    for k, overlap in enumerate(overlaps):
        narrow = min(widths[k], widths[k + 1])
        band_top = f_at_045[-1] + overlap * narrow
        f_at_020.append(band_top)
        f_at_045.append(band_top - widths[k + 1])
    return np.array(f_at_045), np.array(f_at_020)


def test_band_overlap_of_uniform_plan():
    widths = np.full(16, 1.0e9)
    overlaps = np.full(15, 0.40)
    overlaps[6] = 0.35
    f_at_045, f_at_020 = band_plan(widths, overlaps)
    assert measure.band_overlap(f_at_045, f_at_020) == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_band_overlap_uses_narrower_band(narrow_first):
    widths = np.full(16, 1.0e9)
    overlaps = np.full(15, 0.45)
    if narrow_first:
        widths[4] = 0.6e9
    else:
        widths[5] = 0.6e9
    f_at_045, f_at_020 = band_plan(widths, overlaps)
    shared = f_at_020[5] - f_at_045[4]
    assert shared == pytest.approx(0.45 * 0.6e9)
    assert measure.band_overlap(f_at_045, f_at_020) == pytest.approx(0.45, rel=1e-9)


def test_band_overlap_can_be_negative():
    widths = np.full(16, 1.0e9)
    overlaps = np.full(15, 0.40)
    overlaps[14] = -0.10
    f_at_045, f_at_020 = band_plan(widths, overlaps)
    assert measure.band_overlap(f_at_045, f_at_020) == pytest.approx(-0.10, rel=1e-9)


@pytest.mark.parametrize("case", ["swapped", "inverted", "length", "order", "nan"])
def test_band_overlap_rejects_bad_tables(case):
    f_at_045, f_at_020 = band_plan(np.full(16, 1.0e9), np.full(15, 0.4))
    if case == "swapped":
        f_at_045, f_at_020 = f_at_020, f_at_045
    elif case == "inverted":
        f_at_020[9] = f_at_045[9] - 1e6
    elif case == "length":
        f_at_020 = f_at_020[:-1]
    elif case == "order":
        f_at_045, f_at_020 = f_at_045[::-1], f_at_020[::-1]
    elif case == "nan":
        f_at_045[3] = np.nan
    with pytest.raises(ValueError):
        measure.band_overlap(f_at_045, f_at_020)


# ----------------------------------------------------------------------------
# count window
# ----------------------------------------------------------------------------

def test_count_window_is_half_open():
    edges = np.arange(10) * 1e-9
    assert measure.count_window(edges, 2e-9, 4.5e-9) == 3
    assert measure.count_window(edges, 0.0, 9e-9) == 9
    assert measure.count_window(edges, 2.5e-9, 5.5e-9) == 3
    assert measure.count_window(edges, 20e-9, 30e-9) == 0


def test_count_window_rejects_bad_input():
    edges = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        measure.count_window(edges, 5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.count_window(edges[::-1], 2e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.count_window(edges, 2e-9, np.nan)


# ----------------------------------------------------------------------------
# model against measurement
# ----------------------------------------------------------------------------

def step_response(times):
    return 40e-12 * np.exp(-times / 60e-9) * np.cos(2 * np.pi * times / 400e-9)


def test_model_error_of_scaled_response():
    t_meas = np.arange(100) * T_REF
    t_model = np.linspace(0, 500e-9, 5001)
    error = measure.model_error_pct(t_model, 1.1 * step_response(t_model),
                                    t_meas, step_response(t_meas))
    assert error == pytest.approx(10.0, rel=1e-3)


def test_model_error_is_zero_for_equal_responses():
    t_meas = np.arange(100) * T_REF
    assert measure.model_error_pct(t_meas, step_response(t_meas),
                                   t_meas, step_response(t_meas)) == pytest.approx(0.0)


def test_model_error_scales_by_measured_response():
    # the measured response is the denominator, so swapping the two changes the figure
    t = np.arange(100) * T_REF
    small, large = step_response(t), 2 * step_response(t)
    assert measure.model_error_pct(t, large, t, small) == pytest.approx(100.0)
    assert measure.model_error_pct(t, small, t, large) == pytest.approx(50.0)


def test_model_error_rejects_poor_overlap_and_zero():
    t_meas = np.arange(100) * T_REF
    late = t_meas + 300e-9
    with pytest.raises(ValueError, match="overlap"):
        measure.model_error_pct(late, step_response(t_meas), t_meas, step_response(t_meas))
    with pytest.raises(ValueError, match="zero"):
        measure.model_error_pct(t_meas, step_response(t_meas), t_meas, np.zeros(100))
    with pytest.raises(ValueError):
        measure.model_error_pct(t_meas, step_response(t_meas)[:-1], t_meas,
                                step_response(t_meas))


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

WRDATA = (" 0.00000000e+00  1.00000000e-01  0.00000000e+00  2.00000000e-01\n"
          " 1.00000000e-12  1.50000000e-01  1.00000000e-12  2.50000000e-01\n"
          " 2.00000000e-12  2.00000000e-01  2.00000000e-12  3.00000000e-01\n")


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA)
    table = measure.read_wrdata(str(path), 4)
    assert table.shape == (3, 4)
    assert table[1, 0] == pytest.approx(1e-12)
    assert table[2, 3] == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    WRDATA[:-20],
    WRDATA + " 3.00000000e-12  2.5",
    WRDATA + " 3.00000000e-12  2.50000000e-01\n",
    WRDATA.replace("1.50000000e-01", "1.5000000oe-01"),
    WRDATA.replace("1.50000000e-01", "nan"),
    "",
])
def test_read_wrdata_rejects_damaged_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), 4)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_wrdata(str(tmp_path / "absent.txt"), 2)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def write_clock(path, edges_at, step):
    """wrdata file of a 0.7 V clock whose rising mid-supply crossings are edges_at."""
    period = np.median(np.diff(edges_at))
    padded = np.concatenate(([edges_at[0] - period], edges_at, [edges_at[-1] + period]))
    time = np.arange(edges_at[0] - period / 2, edges_at[-1] + period / 2, step)
    cycles = np.interp(time, padded, np.arange(padded.size))
    np.savetxt(path, np.column_stack((time, 0.35 + 0.35 * np.sin(2 * np.pi * cycles))))


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines())}


def test_cli_phase(tmp_path, capsys):
    from mazclk import cli
    ref = 2e-9 + np.arange(60) * T_REF
    errors = ripple_errors(3e-12, 2e-12)
    fb = ref + errors
    write_clock(tmp_path / "ref.txt", ref, 5e-12)
    write_clock(tmp_path / "fb.txt", fb, 5e-12)
    assert cli.main(["phase", "--ref", str(tmp_path / "ref.txt"),
                     "--fb", str(tmp_path / "fb.txt"), "--level", "0.35"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["spe_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["lock_error_ps"] == pytest.approx(np.max(errors[-25:]) * 1e12, abs=0.01)


def test_cli_spur(tmp_path, capsys):
    from mazclk import cli
    write_clock(tmp_path / "out.txt", 1e-9 + output_edges(0.02, periods=12), 1e-12)
    assert cli.main(["spur", "--out", str(tmp_path / "out.txt"), "--level", "0.35"]) == 0
    assert figures(capsys.readouterr().out)["spur_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_cli_fails_on_short_record(tmp_path, capsys):
    from mazclk import cli
    ref = 2e-9 + np.arange(20) * T_REF
    write_clock(tmp_path / "ref.txt", ref, 5e-12)
    write_clock(tmp_path / "fb.txt", ref + 1e-12, 5e-12)
    assert cli.main(["phase", "--ref", str(tmp_path / "ref.txt"),
                     "--fb", str(tmp_path / "fb.txt"), "--level", "0.35"]) == 1
    assert "Error:" in capsys.readouterr().err
