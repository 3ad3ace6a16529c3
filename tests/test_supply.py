# ----------------------------------------------------------------------------
# test_supply.py  supply figures of every path on synthetic inputs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mazclk import loop, noise, supply

F = np.logspace(4, 8, 2001)
FREQUENCY = np.logspace(3, 9, 121)
FILTER = (1.72e3, 73e-12, 1.5e-12, 1.5e3, 450e-15)
LPF = loop.Filter(*FILTER)


def gain(f):
    return loop.open_loop(2j * np.pi * f, 140e-6, 5.8e9, 30, LPF, 250e6)


def transfer_file(path, idle=1e-4, pump_node=0.0, c1_node=0.0):
    """An .ac table of flat transfers: vctrl idle, then the two held currents."""
    ones = np.ones_like(FREQUENCY)
    columns = [FREQUENCY]
    for value in (idle, pump_node, c1_node):
        columns += [value * ones, 0 * ones]
    np.savetxt(path, np.column_stack(columns))
    return path


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

def test_flat_sensitivity_gives_one_ripple_and_the_band_noise():
    tau = np.full_like(F, 0.05e-12 / 1e-3)
    found = supply.tolerance(F, tau, tau[0], 0.7e-12)
    assert found["ripple_band"] == pytest.approx(math.sqrt(2) * 0.7e-12 / 0.05e-9)
    assert found["ripple_fref"] == pytest.approx(found["ripple_band"])
    assert found["noise"] == pytest.approx(0.7e-12 / (0.05e-9 * math.sqrt(F[-1] - F[0])), rel=1e-6)


def test_ripple_is_least_where_the_sensitivity_peaks():
    tau = 1e-10 / (1 + ((F - 3e6) / 1e6) ** 2)
    found = supply.tolerance(F, tau, 1e-12, 0.5e-12)
    assert found["ripple_band_at"] == pytest.approx(3e6, rel=0.01)
    assert found["ripple_band"] == pytest.approx(math.sqrt(2) * 0.5e-12 / 1e-10, rel=1e-3)


@pytest.mark.parametrize("tau", [np.zeros_like(F), np.full_like(F, np.nan), -np.ones_like(F)])
def test_tolerance_fails_on_a_path_that_measured_nothing(tau):
    with pytest.raises(ValueError):
        supply.tolerance(F, tau, 1e-12, 0.5e-12)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def test_divider_edge_passes_the_loop_low_pass():
    tau = supply.edge_tau(F, -0.2e-9, gain(F))
    assert tau[0] == pytest.approx(0.2e-9, rel=1e-3)
    assert tau[-1] < 0.2 * 0.2e-9
    assert np.all(supply.edge_tau(F, -0.05e-9) == pytest.approx(0.05e-9))


def test_vctrl_disturbance_weights_the_reset_pulse(tmp_path):
    idle_only = supply.read_transfer(transfer_file(tmp_path / "idle.dat", idle=2e-4))
    assert supply.vctrl_disturbance(F, idle_only, 0.02, FILTER) == pytest.approx(0.98 * 2e-4)

    pulse_only = supply.read_transfer(transfer_file(tmp_path / "both.dat", idle=0.0, pump_node=1e-7))
    to_vctrl, _, _ = noise.filter_nodes(2j * np.pi * F, *FILTER)
    expected = 0.02 * 1e-7 * to_vctrl
    assert supply.vctrl_disturbance(F, pulse_only, 0.02, FILTER) == pytest.approx(expected)
    assert supply.sampled_current(pulse_only, 0.02, 250e6) == pytest.approx(2e-9)


def test_vctrl_disturbance_reaches_the_output_as_the_ring_gain_times_the_high_pass():
    disturbance = np.full(F.size, 1e-4, dtype=complex)
    tau = supply.vctrl_tau(F, disturbance, -5.8e9, 7.5e9, gain(F))
    assert tau[-1] == pytest.approx(5.8e9 * 1e-4 / (2 * np.pi * F[-1] * 7.5e9), rel=0.05)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_read_transfer_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        supply.read_transfer(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", ["1e3 1 0 1 0 1\n2e3 1 0 1 0 1\n",
                                  "1e3 1 0 1 0 1 0\n2e3 1 0 x 0 1 0\n",
                                  "2e3 1 0 1 0 1 0\n1e3 1 0 1 0 1 0\n",
                                  "1e3 1 0 1 0 1 0\n2e3 nan 0 1 0 1 0\n"])
def test_read_transfer_fails_on_a_garbled_table(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        supply.read_transfer(path)


def test_transfer_must_cover_the_band(tmp_path):
    path = tmp_path / "short.dat"
    np.savetxt(path, np.column_stack((np.logspace(5, 9, 9),) + (np.ones(9),) * 6))
    with pytest.raises(ValueError, match="does not cover"):
        supply.vctrl_disturbance(F, supply.read_transfer(path), 0.02, FILTER)


# ----------------------------------------------------------------------------
# Share and total
# ----------------------------------------------------------------------------

def test_total_adds_the_own_share_in_root_sum_square():
    assert supply.OWN == pytest.approx(0.5e-12)
    assert supply.total_jitter(1.2e-12) == pytest.approx(1.3e-12)
    assert supply.total_jitter(0.0) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("jitter", [-0.1e-12, float("nan")])
def test_total_fails_on_a_garbled_jitter(jitter):
    with pytest.raises(ValueError):
        supply.total_jitter(jitter)


def test_figure_has_its_own_half_picosecond_whatever_the_loop():
    # a flat 0.05 ps/mV: 0.5 ps rms needs sqrt(2) * 0.5 / 0.05 = 14.1 mV of amplitude
    tau = np.full_like(F, 0.05e-12 / 1e-3)
    found = supply.tolerance(F, tau, tau[0])
    assert found["ripple_band"] == pytest.approx(14.142e-3, rel=1e-4)
    own = found["ripple_band"] * tau[0] / math.sqrt(2)
    assert own == pytest.approx(0.5e-12)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

DELAYS = {"div": "-0.2e-9", "pfd": "-0.008e-9", "refbuf": "-0.04e-9", "outbuf": "-0.05e-9",
          "qclk": "0.02e-9", "qdiv": "-0.03e-9"}


def command_args(tmp_path, suffix="", **delays):
    values = dict(DELAYS, **delays)
    args = ["--suffix", suffix, "--jitter", "1.2e-12", "--icp", "140e-6", "--kvco=-5.8e9", "--n", "30",
            "--reset", "60e-12", "--r1", "1.72e3", "--c1", "73e-12", "--c2", "1.5e-12", "--r3", "1.5e3",
            "--c3", "450e-15", "--pushing-vddr=17e9", "--pushing-ring=-2e9",
            "--supply-pump", str(transfer_file(tmp_path / "pump_ac.dat", 2e-4, 1e-7, 1e-12)),
            "--supply-ladder", str(transfer_file(tmp_path / "ladder_ac.dat", 1e-5, 1e-9, 0.0))]
    for name, value in values.items():
        args.append(f"--{name}-delay={value}")
    return args


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_command_prints_every_path_with_its_suffix(tmp_path, capsys):
    assert supply.main(command_args(tmp_path, "_worst")) == 0
    found = printed(capsys)
    for name, _, _ in supply.PATHS + (("all", "", ""),):
        for figure in ("ripple_fref_mv", "ripple_band_mv", "ripple_band_at_mhz", "noise_nv_rthz"):
            assert float(found[f"{supply.prefix(name)}_{figure}_worst"]) > 0
    assert float(found["supply_total_ps_worst"]) == pytest.approx(1.3)
    assert float(found["vdd_div_delay_ps_per_mv_worst"]) == pytest.approx(-0.2)
    assert float(found["vdd_ring_pushing_mhz_per_mv_worst"]) == pytest.approx(-2.0)
    assert not any(name.endswith("_mv") for name in found)


def test_edge_paths_in_and_past_the_loop(tmp_path, capsys):
    assert supply.main(command_args(tmp_path)) == 0
    found = {name: float(value) for name, value in printed(capsys).items()}

    # past the loop: the same ripple at every frequency, 0.5 ps of its own
    assert found["vdd_outbuf_ripple_band_mv"] == pytest.approx(math.sqrt(2) * 0.5e-12 / 0.05e-9 * 1e3, rel=1e-5)
    assert found["vdd_outbuf_ripple_fref_mv"] == pytest.approx(found["vdd_outbuf_ripple_band_mv"])
    assert found["vdd_qclk_ripple_band_mv"] == pytest.approx(2.5 * found["vdd_outbuf_ripple_band_mv"], rel=1e-5)

    # at the detector: the loop's peaking makes the least ripple smaller than past the loop
    assert found["vdd_div_ripple_band_mv"] < math.sqrt(2) * 0.5e-12 / 0.2e-9 * 1e3
    assert found["vdd_div_ripple_fref_mv"] == pytest.approx(found["vdd_div_ripple_band_mv"])
    assert found["vdd_pfd_ripple_band_mv"] == pytest.approx(25 * found["vdd_div_ripple_band_mv"], rel=1e-5)

    # every vdd path at once allows less than the tightest alone
    tightest = min(found[f"vdd_{name}_ripple_band_mv"] for name, _, _ in supply.PATHS if name != "vddr")
    assert found["vdd_all_ripple_band_mv"] < tightest
    assert found["vdd_ladder_ripple_band_mv"] > found["vdd_pump_ripple_band_mv"]


def test_vddr_figure_halves_the_one_picosecond_figure(tmp_path, capsys):
    assert supply.main(command_args(tmp_path)) == 0
    found = {name: float(value) for name, value in printed(capsys).items()}
    f0 = 30 * 250e6
    lpf = loop.Filter(*FILTER)
    gain = loop.open_loop(2j * np.pi * F, 140e-6, 5.8e9, 30, lpf, 250e6)
    amplitude = math.sqrt(2) * 0.5e-12 * 2 * np.pi * F * f0 / (17e9 * np.abs(1 / (1 + gain)))
    assert found["vddr_ripple_band_mv"] == pytest.approx(np.min(amplitude) * 1e3, rel=1e-4)
    ring = found["vdd_ring_ripple_band_mv"] / found["vddr_ripple_band_mv"]
    assert ring == pytest.approx(17 / 2, rel=1e-5)


@pytest.mark.parametrize("missing", ["--supply-ladder", "--qdiv-delay", "--jitter", "--pushing-ring"])
def test_command_fails_on_a_missing_input(tmp_path, capsys, missing):
    args = [arg for arg in command_args(tmp_path) if not arg.startswith(missing + "=")]
    if missing in args:
        at = args.index(missing)
        del args[at:at + 2]
    assert supply.main(args) != 0


def test_command_fails_on_a_missing_transfer(tmp_path, capsys):
    args = command_args(tmp_path)
    (tmp_path / "pump_ac.dat").unlink()
    assert supply.main(args) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("name, value", [("div", "0"), ("qclk", "nan"), ("pfd", "x")])
def test_command_fails_on_a_zero_or_garbled_delay(tmp_path, capsys, name, value):
    assert supply.main(command_args(tmp_path, **{name: value})) != 0
