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
    found = noise.sensitivity(t, v, LEVEL, windows, 2.0, 2e-12)
    expected = np.array([isf(phase) for phase in found[:, 0]])
    assert found[:, 1] == pytest.approx(expected, abs=20.0)


@pytest.mark.parametrize("after_edge", [0.3e-12, 0.9e-12])
def test_sensitivity_leaves_out_an_edge_that_the_kick_reached(after_edge):
    # a 2 ps kick centred just after an edge has begun before it and moved it
    # by its whole 0.2 ps, so the moved edge still falls before the kick's
    # centre: the line before the kick ends where its current starts
    instant = 40 * PERIOD + after_edge
    edges = np.arange(80) * PERIOD
    edges[edges > instant - 1e-12] += 0.2e-12
    t, v = square_wave(edges, edges[-1])
    found = noise.sensitivity(t, v, LEVEL, [(instant, 0.2e-15, instant + 6 * PERIOD)], 2.0, 2e-12)
    assert found[0, 1] == pytest.approx(1000.0, rel=0.02)
    assert found[0, 0] == pytest.approx(after_edge / PERIOD, abs=0.01)


@pytest.mark.parametrize("before_next", [0.1e-12, 0.9e-12])
def test_sensitivity_leaves_out_an_edge_that_the_next_kick_reached(before_next):
    # the next kick is centred just after an edge and has moved it; the line
    # after this kick ends where the next kick's current starts
    instant = 40.3 * PERIOD
    following = 46 * PERIOD + before_next
    edges = np.arange(80) * PERIOD
    edges[edges > instant] += 0.2e-12
    edges[edges > following - 1e-12] -= 0.5e-12
    t, v = square_wave(edges, edges[-1])
    found = noise.sensitivity(t, v, LEVEL, [(instant, 0.2e-15, following)], 1.5, 2e-12)
    assert found[0, 1] == pytest.approx(1000.0, rel=0.02)


def test_sensitivity_fails_without_edges_after_a_kick():
    edges = np.arange(60) * PERIOD
    t, v = square_wave(edges, edges[-1])
    with pytest.raises(ValueError):
        noise.sensitivity(t, v, LEVEL, [(edges[-2] + 0.1 * PERIOD, 1e-15, edges[-1])], 2.0, 2e-12)


def paired_kicks(count):
    """Kicks in pairs of opposite sign six periods apart, 1/12 period on per pair."""
    return [(2e-9 + k * 6 * PERIOD + (k // 2) * PERIOD / 12, 0.5e-15 * (-1) ** k) for k in range(count)]


def kicked_ring_files(tmp_path, gain_positive, gain_negative, kicks=None, shape=None):
    """Files of a one-node kicked ring whose kicks move edges by gain x sin."""
    kicks = paired_kicks(24) if kicks is None else kicks
    shape = (lambda phase: math.sin(2 * math.pi * phase)) if shape is None else shape
    gains = {True: gain_positive, False: gain_negative}
    moves = [(instant, charge * gains[charge > 0]) for instant, charge in kicks]
    edges = shifted_edges(moves, 200, shape)
    t, v = square_wave(edges, edges[-1])
    np.savetxt(tmp_path / "wave.dat", np.column_stack((t, v)))
    (tmp_path / "columns.txt").write_text("o1\n")
    (tmp_path / "kicks.txt").write_text("".join(f"o1 {instant:.12g} {charge:.6g}\n" for instant, charge in kicks))
    return ["isf", "--wave", str(tmp_path / "wave.dat"), "--columns", str(tmp_path / "columns.txt"),
            "--kicks", str(tmp_path / "kicks.txt"), f"--kicks-end={kicks[-1][0] + 6 * PERIOD:.12g}",
            "--level", str(LEVEL), "--out", str(tmp_path / "isf.dat"), "--bias", str(tmp_path / "bias.dat"),
            "--kick-width=2e-12"]


def test_isf_reads_linear_kicks(tmp_path, capsys):
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 1000.0)) == 0
    assert "isf_sign_spread_pct" in capsys.readouterr().out


def test_isf_fails_on_kicks_that_differ_by_sign(tmp_path, capsys):
    # a ring that answers a negative kick at half the gain of a positive one
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 500.0)) == 1
    assert "not linear" in capsys.readouterr().err


def stage_ring_files(tmp_path, o2_gain, extra=()):
    """Files of a ring kicked on o1 through the cycle and on o2 by one pair,
    whose o2 answers as o1 delayed by 2/3 of a cycle, times o2_gain."""
    def o1(phase):
        return math.sin(2 * math.pi * phase) + 0.3 * math.cos(4 * math.pi * phase)

    kicks = paired_kicks(24)
    at = kicks[-1][0] + 6 * PERIOD + 0.37 * PERIOD
    o2_kicks = [(at, 0.5e-15), (at + 6 * PERIOD, -0.5e-15)]
    schedule = [("o1", instant, charge) for instant, charge in kicks] + [("o2", i, q) for i, q in o2_kicks]

    # shifted_edges takes the kicks in time order, so each call is the next kick's
    nodes = iter(node for node, _, _ in schedule)

    def isf(phase):
        return 1000.0 * (o1(phase) if next(nodes) == "o1" else o2_gain * o1(phase - 2 / 3))

    edges = shifted_edges(kicks + o2_kicks, 200, isf)
    t, v = square_wave(edges, edges[-1])
    np.savetxt(tmp_path / "wave.dat", np.column_stack((t, v)))
    (tmp_path / "columns.txt").write_text("o1\n")
    (tmp_path / "kicks.txt").write_text("".join(f"{node} {instant:.12g} {charge:.6g}\n"
                                                for node, instant, charge in schedule))
    return ["isf", "--wave", str(tmp_path / "wave.dat"), "--columns", str(tmp_path / "columns.txt"),
            "--kicks", str(tmp_path / "kicks.txt"), f"--kicks-end={o2_kicks[-1][0] + 6 * PERIOD:.12g}",
            "--level", str(LEVEL), "--out", str(tmp_path / "isf.dat"), "--bias", str(tmp_path / "bias.dat"),
            "--kick-width=2e-12", "--phases=60", *extra]


def test_isf_copies_a_stage_and_checks_it(tmp_path, capsys):
    assert noise.main(stage_ring_files(tmp_path, 1.0, ["--copy", "o2", "o1", str(2 / 3)])) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["isf_copy_spread_pct"]) < 2.0
    table = np.loadtxt(tmp_path / "isf.dat")
    grid = table[:, 0]
    expected = 1000.0 * (np.sin(2 * np.pi * (grid - 2 / 3)) + 0.3 * np.cos(4 * np.pi * (grid - 2 / 3)))
    assert table[:, 2] == pytest.approx(expected, abs=30.0)


def test_isf_fails_on_a_stage_unlike_its_copy(tmp_path, capsys):
    # o2 answers at half the gain that the copy of o1 gives it
    assert noise.main(stage_ring_files(tmp_path, 0.5, ["--copy", "o2", "o1", str(2 / 3)])) == 1
    assert "not alike" in capsys.readouterr().err


def test_isf_fails_on_a_copy_of_a_node_without_kicks(tmp_path, capsys):
    assert noise.main(stage_ring_files(tmp_path, 1.0, ["--copy", "o2", "o3", "0.5"])) == 1
    assert "no kicks of its own" in capsys.readouterr().err


def test_isf_fails_on_a_copy_without_kicks_to_check_it(tmp_path, capsys):
    args = stage_ring_files(tmp_path, 1.0, ["--copy", "o2", "o1", str(2 / 3), "--copy", "o3", "o1", str(1 / 3)])
    assert noise.main(args) == 1
    assert "no kicks to check it" in capsys.readouterr().err


def test_isf_folds_a_node_kicked_over_a_third(tmp_path, capsys):
    # 12 pairs a 36th of a period apart, over the first third of a sensitivity
    # that repeats three times a cycle
    kicks = [(2e-9 + k * 6 * PERIOD + (k // 2) * PERIOD / 36, 0.5e-15 * (-1) ** k) for k in range(24)]
    args = kicked_ring_files(tmp_path, 1000.0, 1000.0, kicks, lambda phase: math.sin(6 * math.pi * phase))
    assert noise.main(args + ["--phases=60", "--fold", "o1", "3"]) == 0
    table = np.loadtxt(tmp_path / "isf.dat")
    assert table[:, 1] == pytest.approx(1000.0 * np.sin(6 * np.pi * table[:, 0]), abs=30.0)


def test_isf_fails_on_a_fold_of_a_node_without_kicks(tmp_path, capsys):
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 1000.0) + ["--fold", "vring", "3"]) == 1
    assert "needs kicks of its own" in capsys.readouterr().err


def test_isf_fails_on_kicks_not_paired_in_phase(tmp_path, capsys):
    # alternate signs stepping 0.1 period a kick: no negative kick meets a
    # positive one's phase
    kicks = [(2e-9 + k * 5.1 * PERIOD, 0.5e-15 * (-1) ** k) for k in range(24)]
    assert noise.main(kicked_ring_files(tmp_path, 1000.0, 1000.0, kicks)) == 1
    assert "not paired in phase" in capsys.readouterr().err


def test_sign_pairs_takes_out_the_phase_step_within_a_pair():
    # the second kick of a pair lands 1% of a period later on a steep linear
    # response, and the pairs step 0.0369 of a period, so the last ones pass
    # the first: no spread
    up = (np.arange(30) * 0.0369) % 1.0
    phases = np.column_stack((up, up + 0.01)).ravel()
    values = 1000 * np.sin(2 * np.pi * phases)
    charges = np.tile([1e-15, -1e-15], 30)
    at, mean, spread = noise.sign_pairs("o1", phases, values, charges)
    assert spread < 0.01 * np.max(np.abs(mean))


def test_sign_pairs_fails_on_a_kick_without_its_own_partner():
    # every negative kick half a period from the positive one before it
    up = np.arange(30) / 30
    phases = np.column_stack((up, (up + 0.5) % 1.0)).ravel()
    charges = np.tile([1e-15, -1e-15], 30)
    with pytest.raises(ValueError, match="not paired in phase"):
        noise.sign_pairs("o1", phases, np.ones(60), charges)


def test_sign_pairs_fails_on_a_pair_of_one_sign():
    phases = np.repeat(np.arange(30) / 30, 2)
    charges = np.tile([1e-15, -1e-15], 30)
    charges[5] = 1e-15
    with pytest.raises(ValueError, match="not of opposite sign"):
        noise.sign_pairs("o1", phases, np.ones(60), charges)


def test_sign_pairs_reads_a_steep_peak_alike_for_both_signs():
    # a narrow peak that only one sign would sample if the signs alternated
    # along the cycle gives no spread when both signs meet each phase
    phases = np.repeat(np.arange(30) / 30, 2)
    values = 100 + 300 * np.exp(-((phases - 0.5) / 0.02) ** 2)
    charges = np.tile([1e-15, -1e-15], 30)
    at, mean, spread = noise.sign_pairs("o1", phases, values, charges)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert np.max(mean) == pytest.approx(400.0)
    assert at.size == 30


def test_periodic_spline_recovers_a_smooth_curve():
    phases = (np.arange(15) + 0.5) / 15
    curve = noise.periodic_spline(phases, np.sin(2 * np.pi * phases))
    grid = (np.arange(60) + 0.5) / 60
    assert curve(grid) == pytest.approx(np.sin(2 * np.pi * grid), abs=0.01)
    assert curve(np.array([1.25, -0.75])) == pytest.approx([1.0, 1.0], abs=0.01)


def test_periodic_spline_repeats_over_the_cycle():
    # points within the first third of a curve that repeats three times a cycle
    phases = (np.arange(10) + 0.5) / 30
    curve = noise.periodic_spline(phases, np.cos(6 * np.pi * phases), 3)
    grid = (np.arange(60) + 0.5) / 60
    assert curve(grid) == pytest.approx(np.cos(6 * np.pi * grid), abs=0.01)


def test_periodic_spline_fails_on_two_points_at_one_phase():
    with pytest.raises(ValueError, match="one phase"):
        noise.periodic_spline([0.1, 0.3, 0.5, 0.7, 1.1], np.arange(5.0))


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


# ----------------------------------------------------------------------------
# Worst lock point
# ----------------------------------------------------------------------------

FILTER_ARGS = ["--r1", "1.72e3", "--c1", "73e-12", "--c2", "1.5e-12", "--r3", "1.5e3",
               "--c3", "450e-15", "--temp", "105", "--edge-jitter", "0.3e-12", "--reset", "50e-12"]
SPECTRUM = np.logspace(3, 11, 9)


def ring_files(tmp_path, name, white):
    """A ring of one device from vring to a rail, with a flat sensitivity."""
    isf = tmp_path / f"{name}_isf.dat"
    np.savetxt(isf, np.column_stack(((np.arange(4) + 0.5) / 4, np.full(4, 500.0))), header="phase vring")
    devices = tmp_path / f"{name}_devices.txt"
    devices.write_text("n1 rail vring\n")
    spectra = tmp_path / f"{name}_spectra.dat"
    density = white * (1 + 1e5 / SPECTRUM)
    np.savetxt(spectra, np.column_stack((np.tile(SPECTRUM, 4), np.tile(density, 4))))
    return [str(isf), str(devices), str(spectra)]


def worst_args(tmp_path, lines):
    points = tmp_path / "points.txt"
    points.write_text("".join(line + "\n" for line in lines))
    pump = tmp_path / "pump.dat"
    rows = 2 * len(lines)
    np.savetxt(pump, np.column_stack((np.tile(SPECTRUM, rows), np.full(rows * SPECTRUM.size, 1e-24))))
    return (["worst", "--points-file", str(points), "--ring", *ring_files(tmp_path, "low", 1e-22),
             "--ring", *ring_files(tmp_path, "high", 4e-22), "--points", str(SPECTRUM.size),
             "--pump", str(pump), "--pump-points", str(SPECTRUM.size)] + FILTER_ARGS)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# two points with unequal gains and divide ratios
STEEP = "2 0 20 28 200e-6 -5.7e9 0.30"
GENTLE = "7 4 12 32 200e-6 -3.0e9 0.33"


def test_worst_point_is_the_larger_in_either_order(tmp_path, capsys):
    alone = {}
    for line in (STEEP, GENTLE):
        assert noise.main(worst_args(tmp_path, [line])) == 0
        alone[line.split()[0]] = float(printed(capsys)["jitter_worst_ps"])
    assert alone["2"] != pytest.approx(alone["7"], rel=1e-3)
    larger = max(alone, key=alone.get)
    for order in ((STEEP, GENTLE), (GENTLE, STEEP)):
        assert noise.main(worst_args(tmp_path, list(order))) == 0
        found = printed(capsys)
        assert found["worst_band"] == larger
        assert float(found["jitter_worst_ps"]) == pytest.approx(alone[larger], rel=1e-9)
        assert found["worst_points"] == "2"


def test_worst_point_takes_the_noisier_ring(tmp_path, capsys):
    assert noise.main(worst_args(tmp_path, [STEEP])) == 0
    found = printed(capsys)
    args = worst_args(tmp_path, [STEEP])
    quiet = args.index("--ring", args.index("--ring") + 1)
    del args[quiet:quiet + 4]
    assert noise.main(args) == 0
    alone = printed(capsys)
    assert float(found["worst_ring_ps"]) > float(alone["worst_ring_ps"])


def test_worst_point_names_its_ring_reading_and_line_in_either_order(tmp_path, capsys):
    assert noise.main(worst_args(tmp_path, [STEEP, GENTLE])) == 0
    found = printed(capsys)
    assert found["worst_ring_reading"] == "1"
    assert found["worst_index"] == ("0" if found["worst_band"] == "2" else "1")

    args = worst_args(tmp_path, [GENTLE, STEEP])
    first = args.index("--ring")
    second = args.index("--ring", first + 1)
    args[first:second + 4] = args[second:second + 4] + args[first:second]
    assert noise.main(args) == 0
    swapped = printed(capsys)
    assert swapped["worst_ring_reading"] == "0"
    assert swapped["worst_index"] == ("1" if swapped["worst_band"] == "2" else "0")
    assert float(swapped["jitter_worst_ps"]) == pytest.approx(float(found["jitter_worst_ps"]), rel=1e-9)


def test_worst_point_selection():
    assert noise.worst_point([0.7e-12, 0.9e-12]) == 1
    assert noise.worst_point([0.9e-12, 0.7e-12]) == 0
    with pytest.raises(ValueError):
        noise.worst_point([0.7e-12, float("nan")])
    with pytest.raises(ValueError):
        noise.worst_point([])


@pytest.mark.parametrize("line", ["2 0 20 28 200e-6 -5.7e9", "2 0 20 28 200e-6 -5.7e9 0.30 9",
                                  "2 0 x 28 200e-6 -5.7e9 0.30", "2 0 20 28 0 -5.7e9 0.30"])
def test_worst_fails_on_a_garbled_point(tmp_path, capsys, line):
    assert noise.main(worst_args(tmp_path, [STEEP, line])) == 1
    assert "error" in capsys.readouterr().err


def test_worst_fails_on_a_missing_input(tmp_path, capsys):
    args = worst_args(tmp_path, [STEEP, GENTLE])
    (tmp_path / "pump.dat").unlink()
    assert noise.main(args) == 1
    assert "error" in capsys.readouterr().err


def test_worst_fails_when_pump_spectra_are_short(tmp_path, capsys):
    args = worst_args(tmp_path, [STEEP, GENTLE])
    np.savetxt(tmp_path / "pump.dat", np.column_stack((np.tile(SPECTRUM, 3), np.full(3 * SPECTRUM.size, 1e-24))))
    assert noise.main(args) == 1


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def test_added_jitter_lifts_the_total_by_the_rise():
    added = noise.added_jitter(0.8e-12, 0.5e-12)
    assert math.hypot(0.8e-12, added) == pytest.approx(1.3e-12)
    assert noise.added_jitter(0.0, 0.5e-12) == pytest.approx(0.5e-12)


def test_added_jitter_fails_on_a_negative_input():
    with pytest.raises(ValueError):
        noise.added_jitter(-1e-12, 0.5e-12)
