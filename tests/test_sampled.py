# ----------------------------------------------------------------------------
# test_sampled.py  pulse-by-pulse loop against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mazclk import loop, measure, sampled

LPF  = loop.Filter(8.6e3, 14.6e-12, 0.30e-12, 15e3, 60.15e-15)
ICP  = 35.76e-6
KVCO = 4.8e9


def test_slow_loop_matches_the_linear_model():
    # with the reference ten times faster the sampling no longer matters
    fref = 2.5e9
    errors = sampled.phase_step_errors(ICP, KVCO, 30, LPF, fref, 4e-12, 600)
    times = np.arange(600) / fref
    model = loop.phase_step_response(ICP, KVCO, 30, LPF, fref, 4e-12, times)
    assert measure.model_error_pct(times, model, times, errors) < 3


def test_a_factor_of_two_in_the_current_is_seen():
    fref = 2.5e9
    errors = sampled.phase_step_errors(2 * ICP, KVCO, 30, LPF, fref, 4e-12, 600)
    times = np.arange(600) / fref
    model = loop.phase_step_response(ICP, KVCO, 30, LPF, fref, 4e-12, times)
    assert measure.model_error_pct(times, model, times, errors) > 30


@pytest.mark.parametrize("step", [40e-12, -40e-12])
def test_the_loop_pulls_the_error_in(step):
    errors = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, step, 40)
    assert errors[0] == pytest.approx(step, abs=0.1e-12)
    assert abs(errors[5]) < 0.5 * abs(step)
    assert np.sign(errors[5]) == np.sign(step)


def test_steps_of_either_sign_mirror_each_other():
    up = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 20e-12, 60)
    down = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, -20e-12, 60)
    assert np.allclose(up, -down, atol=0.05e-12)


def test_a_step_beyond_half_a_period_fails():
    with pytest.raises(ValueError, match="half a reference period"):
        sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 2.5e-9, 10)


def test_a_negative_current_fails():
    with pytest.raises(ValueError, match="positive"):
        sampled.phase_step_errors(-ICP, KVCO, 30, LPF, 250e6, 40e-12, 10)


def test_offset_matches_the_linear_model_on_a_fast_reference():
    fref = 2.5e9
    errors = sampled.phase_step_errors(ICP, KVCO, 30, LPF, fref, 0.0, 600, offset=2e-3)
    times = np.arange(600) / fref
    model = loop.offset_response(ICP, KVCO, 30, LPF, fref, 0.0, 2e-3, times)
    assert measure.model_error_pct(times, model, times, errors) < 5


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_a_fast_ring_pulls_the_feedback_early(offset):
    errors = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 0.0, 20, offset=offset)
    assert errors[0] == pytest.approx(0.0, abs=1e-15)
    assert np.sign(errors[1]) == -np.sign(offset)
    assert abs(errors[1]) == pytest.approx(abs(offset) * 4e-9, rel=0.2)


def test_a_wild_offset_fails():
    with pytest.raises(ValueError, match="offset"):
        sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 0.0, 10, offset=0.2)


@pytest.mark.parametrize("charge", [30e-18, -30e-18])
def test_offset_charge_sets_where_the_loop_settles(charge):
    # the pulses cancel the charge at an error of charge / icp, of its sign
    errors = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 400, offset_charge=charge)
    assert errors[-1] == pytest.approx(charge / ICP, rel=0.05)
    assert np.sign(errors[-1]) == np.sign(charge)


def test_offset_charge_leaves_the_first_edge_alone():
    plain = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 5)
    charged = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 5, offset_charge=30e-18)
    assert charged[0] == pytest.approx(plain[0], abs=1e-16)
    assert charged[2] != pytest.approx(plain[2], abs=1e-14)


@pytest.mark.parametrize("charge", [float("nan"), 1e-13])
def test_a_garbled_offset_charge_fails(charge):
    with pytest.raises(ValueError, match="offset charge"):
        sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 10, offset_charge=charge)


def _line(current, charge=0.0):
    return [(x * 1e-12, charge - current * x * 1e-12) for x in (-40, -20, 0, 20, 40)]


def test_a_straight_charge_curve_is_the_linear_pump():
    plain = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 60, offset_charge=20e-18)
    curved = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 60, charge_curve=_line(ICP, 20e-18))
    assert np.allclose(plain, curved, atol=0.05e-12)


def test_a_steeper_charge_curve_is_seen():
    plain = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 60)
    steep = sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 60, charge_curve=_line(1.5 * ICP))
    times = np.arange(60) * 4e-9
    assert measure.model_error_pct(times, steep, times, plain) > 15


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_the_equivalent_current_of_a_straight_curve_is_its_slope(factor):
    current = sampled.equivalent_current(_line(factor * ICP), ICP, KVCO, 30, LPF, 250e6, 40e-12, 50)
    assert current == pytest.approx(factor * ICP, rel=0.01)


@pytest.mark.parametrize("curve, message", [
    ([(-40e-12, 1e-15), (40e-12, -1e-15)], "three"),
    ([(-40e-12, 1e-15), (0.0, 0.0), (-20e-12, -1e-15)], "rise"),
    ([(10e-12, 1e-15), (20e-12, 0.0), (40e-12, -1e-15)], "both signs"),
    ([(-40e-12, -1e-15), (0.0, 0.0), (40e-12, 1e-15)], "slope"),
    ([(-40e-12, float("nan")), (0.0, 0.0), (40e-12, -1e-15)], "finite"),
])
def test_a_garbled_charge_curve_fails(curve, message):
    with pytest.raises(ValueError, match=message):
        sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 10, charge_curve=curve)


def test_a_curve_and_an_offset_charge_together_fail():
    with pytest.raises(ValueError, match="already holds"):
        sampled.phase_step_errors(ICP, KVCO, 30, LPF, 250e6, 40e-12, 10, offset_charge=1e-17,
                                  charge_curve=_line(ICP))
