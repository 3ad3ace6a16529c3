# ----------------------------------------------------------------------------
# test_noise.py  noise budget pieces on synthetic inputs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mazclk import loop, noise

PERIOD = 1 / 7.5e9
LEVEL  = 0.35


def square_wave(edges, stop, step=PERIOD / 200):
    """A ring node that rises at each edge and falls half a period later."""
    t = np.arange(0, stop, step)
    phase = np.zeros_like(t)
    for index in range(len(edges) - 1):
        inside = (t >= edges[index]) & (t < edges[index + 1])
        phase[inside] = (t[inside] - edges[index]) / (edges[index + 1] - edges[index])
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


def shifted_edges(kicks, count, isf):
    """Edges of a ring whose edges move by isf(phase) * charge after each kick."""
    edges = []
    shift = 0.0
    pending = sorted(kicks)
    for index in range(count):
        edge = index * PERIOD + shift
        while pending and pending[0][0] < edge:
            instant, charge = pending.pop(0)
            last = edges[-1] if edges else 0.0
            shift += isf(((instant - last) / PERIOD) % 1.0) * charge
            edge = index * PERIOD + shift
        edges.append(edge)
    return np.array(edges)


# ----------------------------------------------------------------------------
# Edges and sensitivity
# ----------------------------------------------------------------------------

def test_rising_edges_are_interpolated():
    t = np.linspace(0, 1, 11)
    v = t - 0.55
    edges = noise.rising_edges(t, v, 0.0)
    assert edges == pytest.approx([0.55])


def test_shift_at_reads_a_step_between_two_lines():
    before = (PERIOD, 0.0, None)
    after = (PERIOD, 0.2e-12, None)
    assert noise.shift_at(before, after, 10.3 * PERIOD) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("shift", [-0.2e-12, 0.2e-12])
def test_shift_at_a_kick_just_before_an_edge(shift):
    # the kick falls 0.1 ps before the edge; an edge moved by 0.2 ps either way
    # must read as 0.2 ps, not as a period less or more
    before = (PERIOD, 0.0, None)
    after = (PERIOD, shift, None)
    for instant in (10 * PERIOD - 0.1e-12, 10 * PERIOD + 0.1e-12):
        assert noise.shift_at(before, after, instant) == pytest.approx(shift)


@pytest.mark.parametrize("sign", [1, -1])
def test_sensitivity_recovers_a_known_isf(sign):
    def isf(phase):
        return sign * 1000.0 * math.sin(2 * math.pi * phase)

    kicks = [(2e-9 + k * 5.1 * PERIOD, 0.5e-15 * (-1) ** k) for k in range(20)]
    edges = shifted_edges(kicks, 200, isf)
    t, v = square_wave(edges, edges[-1])
    windows = [(instant, charge, kicks[k + 1][0] if k + 1 < len(kicks) else instant + 5 * PERIOD)
               for k, (instant, charge) in enumerate(kicks)]
    found = noise.sensitivity(t, v, LEVEL, windows, 2.0)
    expected = np.array([isf(phase) for phase in found[:, 0]])
    assert found[:, 1] == pytest.approx(expected, abs=20.0)


def test_sensitivity_fails_without_edges_after_a_kick():
    edges = np.arange(60) * PERIOD
    t, v = square_wave(edges, edges[-1])
    with pytest.raises(ValueError):
        noise.sensitivity(t, v, LEVEL, [(edges[-2] + 0.1 * PERIOD, 1e-15, edges[-1])], 2.0)


def kicked_ring_files(tmp_path, gain_positive, gain_negative):
    """Files of a one-node kicked ring whose kicks move edges by gain x sin."""
    kicks = [(2e-9 + k * 5.1 * PERIOD, 0.5e-15 * (-1) ** k) for k in range(24)]
    gains = {True: gain_positive, False: gain_negative}
    moves = [(instant, charge * gains[charge > 0]) for instant, charge in kicks]
    edges = shifted_edges(moves, 200, lambda phase: math.sin(2 * math.pi * phase))
    t, v = square_wave(edges, edges[-1])
    np.savetxt(tmp_path / "wave.dat", np.column_stack((t, v)))
    (tmp_path / "columns.txt").write_text("o1\n")
    (tmp_path / "kicks.txt").write_text("".join(f"o1 {instant:.12g} {charge:.6g}\n" for instant, charge in kicks))
    return ["isf", "--wave", str(tmp_path / "wave.dat"), "--columns", str(tmp_path / "columns.txt"),
            "--kicks", str(tmp_path / "kicks.txt"), f"--kicks-end={kicks[-1][0] + 5 * PERIOD:.12g}",
            "--level", str(LEVEL), "--out", str(tmp_path / "isf.dat"), "--bias", str(tmp_path / "bias.dat")]


def test_isf_reads_linear_kicks(tmp_path, capsys):
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 1000.0)) == 0
    assert "isf_sign_spread_pct" in capsys.readouterr().out


def test_isf_fails_on_kicks_that_differ_by_sign(tmp_path, capsys):
    # a ring that answers a negative kick at half the gain of a positive one
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 500.0)) == 1
    assert "not linear" in capsys.readouterr().err


def test_periodic_interp_wraps():
    values = noise.periodic_interp(np.array([0.0, 0.95]), [0.1, 0.9], [1.0, 3.0])
    assert values == pytest.approx([2.0, 2.5])


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def test_flicker_white_fit():
    f = np.logspace(3, 10, 8)
    flicker, white = noise.flicker_white(f, 1e-16 / f + 1e-22)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    assert white == pytest.approx(1e-22, rel=1e-6)


def test_band_mean_of_a_flat_spectrum():
    f = np.logspace(3, 11, 41)
    assert noise.band_mean(f, np.full_like(f, 2e-23), 250e6, 15e9) == pytest.approx(2e-23)


def test_band_mean_fails_outside_the_spectrum():
    f = np.logspace(3, 10, 36)
    with pytest.raises(ValueError):
        noise.band_mean(f, np.full_like(f, 2e-23), 250e6, 15e9)


def test_read_spectra_counts_rows(tmp_path):
    path = tmp_path / "spectra.dat"
    np.savetxt(path, np.column_stack((np.tile([1e3, 1e4], 3), np.ones(6))))
    frequency, density = noise.read_spectra(path, 3, 2)
    assert frequency.shape == (3, 2)
    with pytest.raises(ValueError):
        noise.read_spectra(path, 4, 2)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_nodes_agree_with_the_loop_filter():
    lpf = loop.Filter(r1=10e3, c1=17e-12, c2=0.36e-12, r3=18e3, c3=75e-15)
    s = 2j * np.pi * np.logspace(4, 9, 11)
    to_vctrl, _, _ = noise.filter_nodes(s, *lpf.values())
    assert to_vctrl == pytest.approx(lpf.impedance(s) * lpf.transfer(s), rel=1e-9)


def test_r3_noise_at_low_frequency():
    s = np.array([2j * np.pi * 1e3])
    to_vctrl, _, from_vctrl = noise.filter_nodes(s, 10e3, 17e-12, 0.36e-12, 18e3, 75e-15)
    # a current across R3 divides between R3 and the capacitors on its two sides
    expected = 18e3 * (17e-12 + 0.36e-12) / (17e-12 + 0.36e-12 + 75e-15)
    assert abs(to_vctrl - from_vctrl)[0] == pytest.approx(expected, rel=1e-3)
