# ----------------------------------------------------------------------------
# test_loop.py  linear loop model against closed forms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from mazclk import loop

F_REF  = 250e6
ICP    = 250e-6
KVCO   = 3.5e9
N      = 30
DESIGN = loop.DESIGN_FILTER


def second_order(r1=1.72e3, c1=73e-12):
    return loop.Filter(r1=r1, c1=c1, c2=0.0, r3=15e3, c3=0.0)


def type_two_figures(icp, kvco, n, r1, c1):
    """Crossover and phase margin of K (1 + s tau) / s^2."""
    gain = icp * kvco / (n * c1)
    tau = r1 * c1
    omega_squared = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    omega = math.sqrt(omega_squared)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_low_frequency_is_total_capacitance():
    s = 2j * math.pi * 1e3
    total = DESIGN.c1 + DESIGN.c2 + DESIGN.c3
    z = DESIGN.impedance(s)
    assert z.imag == pytest.approx((1 / (s * total)).imag, rel=1e-6)
    assert z.real == pytest.approx(DESIGN.r1 * (DESIGN.c1 / total) ** 2, rel=1e-3)


def test_filter_third_pole():
    pole = 1 / (2 * math.pi * DESIGN.r3 * DESIGN.c3)
    assert abs(DESIGN.transfer(2j * math.pi * pole)) == pytest.approx(1 / math.sqrt(2))
    assert abs(DESIGN.transfer(0j)) == 1


def test_filter_corner_scaling():
    slow = loop.Filter(8.6e3, 14.6e-12, 0.30e-12, 15e3, 60e-15, rscale=1.2, cscale=0.8)
    scaled = loop.Filter(8.6e3 * 1.2, 14.6e-12 * 0.8, 0.30e-12 * 0.8, 15e3 * 1.2, 60e-15 * 0.8)
    s = 2j * math.pi * np.logspace(5, 9, 9)
    np.testing.assert_allclose(slow.impedance(s), scaled.impedance(s), rtol=1e-12)
    np.testing.assert_allclose(slow.transfer(s), scaled.transfer(s), rtol=1e-12)


# ----------------------------------------------------------------------------
# Crossover and phase margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r1, c1", [(8.6e3, 14.6e-12), (3e3, 10e-12), (20e3, 30e-12)])
def test_type_two_loop_matches_closed_form(r1, c1):
    lpf = second_order(r1, c1)
    fc, pm = type_two_figures(ICP, KVCO, N, r1, c1)
    assert loop.crossover_hz(ICP, KVCO, N, lpf, F_REF) == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin_deg(ICP, KVCO, N, lpf, F_REF, delay=False) == pytest.approx(
        pm, abs=1e-4)


def test_delay_lowers_margin_by_half_a_reference_period():
    for lpf in (second_order(), DESIGN):
        fc = loop.crossover_hz(ICP, KVCO, N, lpf, F_REF)
        plain = loop.phase_margin_deg(ICP, KVCO, N, lpf, F_REF, delay=False)
        delayed = loop.phase_margin_deg(ICP, KVCO, N, lpf, F_REF)
        assert plain - delayed == pytest.approx(360 * fc / (2 * F_REF), abs=1e-3)


def test_sign_of_kvco_does_not_change_the_loop():
    assert loop.crossover_hz(ICP, -KVCO, N, DESIGN, F_REF) == pytest.approx(
        loop.crossover_hz(ICP, KVCO, N, DESIGN, F_REF))
    assert loop.phase_margin_deg(ICP, -KVCO, N, DESIGN, F_REF) == pytest.approx(
        loop.phase_margin_deg(ICP, KVCO, N, DESIGN, F_REF))


def test_margin_agrees_with_angle_of_open_loop():
    fc = loop.crossover_hz(ICP, KVCO, N, DESIGN, F_REF)
    gain = loop.open_loop(2j * math.pi * fc, ICP, KVCO, N, DESIGN, F_REF)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert loop.phase_margin_deg(ICP, KVCO, N, DESIGN, F_REF) == pytest.approx(
        180 + math.degrees(np.angle(gain)), abs=1e-9)


def test_design_point():
    # 8 MHz and 64 degrees are the figures of the loop budget
    fc = loop.crossover_hz(ICP, KVCO, N, DESIGN, F_REF)
    pm = loop.phase_margin_deg(ICP, KVCO, N, DESIGN, F_REF)
    assert fc == pytest.approx(8e6, abs=0.5e6)
    assert pm == pytest.approx(64.0, abs=1.0)


def test_margin_falls_with_loop_gain():
    # above the optimum, more gain moves crossover towards the poles and delay
    nominal = loop.phase_margin_deg(ICP, KVCO, N, DESIGN, F_REF)
    high = loop.phase_margin_deg(1.2 * ICP, KVCO, N, DESIGN, F_REF)
    assert high < nominal


def test_zero_gain_is_refused():
    with pytest.raises(ValueError):
        loop.crossover_hz(0.0, KVCO, N, DESIGN, F_REF)
    with pytest.raises(ValueError):
        loop.crossover_hz(ICP, 0.0, N, DESIGN, F_REF)


# ----------------------------------------------------------------------------
# Phase-step response
# ----------------------------------------------------------------------------

def test_step_response_starts_at_step_and_settles():
    t = np.arange(400) / F_REF
    error = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t)
    assert error[0] == pytest.approx(40e-12, rel=1e-6)
    assert error[1] > 30e-12
    assert abs(error[-1]) < 1e-15
    assert np.max(np.abs(error[200:])) < 0.01e-12


def test_step_response_follows_sign_of_step():
    t = np.arange(100) / F_REF
    positive = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t)
    negative = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, -40e-12, t)
    np.testing.assert_allclose(negative, -positive, atol=1e-24)
    assert np.all(positive[:3] > 0)


def test_step_response_of_type_two_loop():
    # underdamped type II: e(t) = exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    r1, c1 = 0.6e3, 73e-12
    wn = math.sqrt(ICP * KVCO / (N * c1))
    zeta = r1 * c1 * wn / 2
    wd = wn * math.sqrt(1 - zeta ** 2)
    assert zeta < 0.7
    t = np.linspace(0, 1e-6, 501)
    expected = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2)
                                         * np.sin(wd * t))
    error = loop.phase_step_response(ICP, KVCO, N, second_order(r1, c1), F_REF, 1.0, t,
                                     delay=False)
    np.testing.assert_allclose(error, expected, atol=2e-3)


def test_pade_order_has_converged():
    t = np.arange(300) / F_REF
    sixth = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t)
    tenth = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t, pade_order=10)
    assert np.max(np.abs(sixth - tenth)) < 0.01e-12


def delayed_loop_simulation(lpf, periods, steps=100):
    """Error after a unit step, with the rational loop discretised and an exact delay line."""
    r1, c1, c2, r3, c3 = lpf.values()
    lead, lag3 = np.array([r1 * c1, 1.0]), np.array([r3 * c3, 1.0])
    d = np.polyadd(np.polyadd(c2 * np.polymul(lead, lag3), c1 * lag3), c3 * lead)
    system = signal.tf2ss(ICP * KVCO / N * lead, np.polymul([1.0, 0.0, 0.0], d))
    a, b, c, dd, _ = signal.cont2discrete(system, 1 / (F_REF * steps), method="bilinear")

    state = np.zeros((a.shape[0], 1))
    delay = steps // 2
    error = np.zeros(periods * steps)
    for k in range(error.size):
        drive = error[k - delay] if k >= delay else 0.0
        error[k] = 1.0 - ((c @ state).item() + dd.item() * drive)
        state = a @ state + b * drive
    return error[::steps]


def test_pade_delay_matches_exact_delay_line():
    exact = delayed_loop_simulation(DESIGN, 200)
    t = np.arange(200) / F_REF
    error = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 1.0, t)
    assert np.max(np.abs(error - exact)) < 2e-3


def test_delay_slows_the_response():
    t = np.arange(300) / F_REF
    delayed = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t)
    plain = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t, delay=False)
    assert delayed[2] > plain[2]


def test_step_response_refuses_bad_times():
    with pytest.raises(ValueError):
        loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, [-1e-9, 0.0])
    with pytest.raises(ValueError):
        loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, [])
    with pytest.raises(ValueError):
        loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, [0.0], pade_order=2)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def test_icp_for_gain_holds_gain():
    target = ICP * KVCO / N
    assert loop.icp_for_gain(KVCO, N, target) == pytest.approx(ICP)
    assert loop.icp_for_gain(-6e9, 28, target) == pytest.approx(target * 28 / 6e9)


def test_trim_code_at_design_point():
    # 250 uA is 33.3 units of 7.5 uA
    assert loop.trim_code(KVCO, N) == (21, False)
    assert loop.trim_code(KVCO, N, unit=10e-6) == (13, False)


def test_trim_code_clamps_both_ends():
    assert loop.trim_code(40e9, 28) == (0, True)
    assert loop.trim_code(1e9, 32) == (31, True)
    assert loop.trim_code(6e9, 28) == (6, False)
    assert loop.trim_code(3.1e9, 32) == (28, False)


def test_trim_refuses_zero_gain():
    with pytest.raises(ValueError):
        loop.icp_for_gain(0.0, N, 1.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_pm_at_slow_corner(capsys):
    from mazclk import cli
    assert cli.main(["pm", "--icp", "250e-6", "--kvco=-3.5e9", "--n", "28",
                     "--rscale", "1.2", "--cscale", "1.2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    slow = loop.Filter(DESIGN.r1, DESIGN.c1, DESIGN.c2, DESIGN.r3, DESIGN.c3, rscale=1.2, cscale=1.2)
    assert float(lines["crossover_hz"]) == pytest.approx(
        loop.crossover_hz(ICP, KVCO, 28, slow, F_REF), rel=1e-5)
    assert float(lines["pm_deg"]) == pytest.approx(
        loop.phase_margin_deg(ICP, KVCO, 28, slow, F_REF), abs=1e-3)


# ----------------------------------------------------------------------------
# Phase step with the ring off frequency
# ----------------------------------------------------------------------------

def test_offset_response_without_offset_is_the_step_response():
    t = np.linspace(0, 200e-9, 101)
    step = loop.phase_step_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, t)
    both = loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 40e-12, 0.0, t)
    assert np.allclose(both, step, rtol=0, atol=1e-18)


def test_offset_ramps_before_the_loop_answers():
    # the Tref/2 delay holds the loop off for 2 ns, so the error is a pure ramp
    t = np.array([0.0, 1.0e-9, 1.5e-9])
    fast = loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 0.0, 1e-3, t)
    assert fast == pytest.approx([0.0, -1.0e-12, -1.5e-12], abs=0.02e-12)
    slow = loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 0.0, -1e-3, t)
    assert slow == pytest.approx([0.0, 1.0e-12, 1.5e-12], abs=0.02e-12)


def test_offset_is_tracked_out_by_a_type_two_loop():
    t = np.linspace(0, 3e-6, 301)
    error = loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 0.0, 3e-3, t)
    assert np.min(error) < -20e-12
    assert abs(error[-1]) < 0.5e-12


def test_offset_response_refuses_bad_input():
    with pytest.raises(ValueError):
        loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 0.0, float("nan"), np.array([0.0, 1e-9]))
    with pytest.raises(ValueError):
        loop.offset_response(ICP, KVCO, N, DESIGN, F_REF, 0.0, 1e-3, np.array([-1e-9, 1e-9]))


def test_cli_equivalent_of_a_straight_curve(capsys):
    from mazclk import cli
    curve = ",".join(f"{x}:{-40e-6 * x * 1e-12:.6g}" for x in (-40, -20, -10, 0, 10, 20, 40))
    assert cli.main(["equivalent", "--icp", "35e-6", "--kvco=-4.8e9", "--n", "30", "--step-ps", "40",
                     f"--charge-curve={curve}"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["icp_equivalent"]) == pytest.approx(40e-6, rel=0.01)


@pytest.mark.parametrize("text", ["-40:1e-15,0", "-40:1e-15,0:x,40:-1e-15", ""])
def test_cli_garbled_charge_curve_fails(text):
    from mazclk import cli
    with pytest.raises(SystemExit):
        cli.main(["equivalent", "--icp", "35e-6", "--kvco=-4.8e9", "--n", "30", "--step-ps", "40",
                  f"--charge-curve={text}"])
