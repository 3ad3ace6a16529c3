# ----------------------------------------------------------------------------
# test_supply.py  vdd figures of the other blocks on synthetic inputs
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
# Budget
# ----------------------------------------------------------------------------

SPECTRUM = np.logspace(3, 11, 9)


def budget_args(tmp_path, divider="-0.2e-9", outbuf="-0.05e-9"):
    isf = tmp_path / "isf.dat"
    np.savetxt(isf, np.column_stack(((np.arange(4) + 0.5) / 4, np.full(4, 500.0))), header="phase vring")
    devices = tmp_path / "devices.txt"
    devices.write_text("n1 rail vring\n")
    spectra = tmp_path / "spectra.dat"
    np.savetxt(spectra, np.column_stack((np.tile(SPECTRUM, 4), np.full(4 * SPECTRUM.size, 1e-22))))
    pump = tmp_path / "pump.dat"
    np.savetxt(pump, np.column_stack((np.tile(SPECTRUM, 2), np.full(2 * SPECTRUM.size, 1e-24))))
    return ["budget", "--isf", str(isf), "--devices", str(devices), "--spectra", str(spectra),
            "--points", str(SPECTRUM.size), "--pump", str(pump), "--pump-points", str(SPECTRUM.size),
            "--reset", "60e-12", "--icp", "140e-6", "--kvco", "5.8e9", "--n", "30",
            "--r1", "1.72e3", "--c1", "73e-12", "--c2", "1.5e-12", "--r3", "1.5e3", "--c3", "450e-15",
            "--temp", "27", "--edge-jitter", "0.3e-12", "--pushing", "17e12",
            "--supply-pump", str(transfer_file(tmp_path / "pump_ac.dat", 2e-4, 1e-7, 1e-12)),
            "--supply-ladder", str(transfer_file(tmp_path / "ladder_ac.dat", 1e-5, 1e-9, 0.0)),
            f"--divider-delay={divider}", f"--outbuf-delay={outbuf}"]


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_budget_prints_every_vdd_figure(tmp_path, capsys):
    assert noise.main(budget_args(tmp_path)) == 0
    found = printed(capsys)
    for block in supply.BLOCKS:
        for name in ("ripple_fref_mv", "ripple_band_mv", "ripple_band_at_mhz", "noise_nv_rthz"):
            assert float(found[f"vdd_{block}_{name}"]) > 0
    assert float(found["vdd_div_delay_ps_per_mv"]) == pytest.approx(-0.2)
    assert float(found["vdd_outbuf_ripple_fref_mv"]) == pytest.approx(float(found["vdd_outbuf_ripple_band_mv"]))
    assert float(found["vdd_div_ripple_fref_mv"]) == pytest.approx(float(found["vdd_div_ripple_band_mv"]))
    assert float(found["vdd_ladder_ripple_band_mv"]) > float(found["vdd_pump_ripple_band_mv"])

    # the buffer's ripple against the added jitter, by hand
    added = float(found["vddr_added_ps"]) * 1e-12
    assert float(found["vdd_outbuf_ripple_band_mv"]) == pytest.approx(math.sqrt(2) * added / 0.05e-9 * 1e3, rel=1e-5)


def test_budget_fails_on_half_the_vdd_inputs(tmp_path, capsys):
    args = budget_args(tmp_path)
    at = args.index("--supply-ladder")
    del args[at:at + 2]
    assert noise.main(args) == 1
    assert "together" in capsys.readouterr().err


def test_budget_fails_on_a_missing_transfer(tmp_path, capsys):
    args = budget_args(tmp_path)
    (tmp_path / "pump_ac.dat").unlink()
    assert noise.main(args) == 1
    assert "error" in capsys.readouterr().err


def test_budget_fails_on_a_zero_delay(tmp_path, capsys):
    assert noise.main(budget_args(tmp_path, divider="0")) == 1
    assert "measured nothing" in capsys.readouterr().err
