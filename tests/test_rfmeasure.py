"""Known-answer tests of the RF measurements and the power28 post script."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf  # noqa: E402
import power28_post  # noqa: E402

F0 = 28e9


def record(periods=30, points=64):
    return np.linspace(0, periods / F0, periods * points + 1)


def test_harmonic_amplitude_and_phase():
    print("harmonic: 0.7 V at f0 with 30 degrees lag, 0.2 V at 2f0")
    t = record()
    v = 0.5 + 0.7 * np.cos(2 * np.pi * F0 * t - np.radians(30)) + 0.2 * np.sin(2 * np.pi * 2 * F0 * t)
    first = rf.harmonic(t, v, F0, t[-1], 20)
    second = rf.harmonic(t, v, F0, t[-1], 20, n=2)
    assert abs(first) == pytest.approx(0.7, rel=1e-3)
    assert np.degrees(np.angle(first)) == pytest.approx(-30, abs=0.1)
    assert abs(second) == pytest.approx(0.2, rel=1e-3)


def test_power_and_available_power():
    print("power: 1 V peak into 50 ohm is 10 dBm; 2 V open circuit behind 50 ohm is available 10 dBm")
    assert rf.power_dbm(1.0) == pytest.approx(10.0, abs=1e-6)
    assert rf.available_dbm(2.0) == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(rf.MeasureError):
        rf.power_dbm(0.0)


def test_pae():
    print("PAE: 10 mW out, 1 mW in, 30 mW DC is 30 %")
    assert rf.pae_pct(10.0, 0.0, 30e-3) == pytest.approx(30.0, rel=1e-6)
    with pytest.raises(rf.MeasureError):
        rf.pae_pct(10.0, 0.0, 0.0)


def test_rollett_known_answers():
    print("Rollett K and mu: attenuator, unstable amplifier, complex S11 that needs the conjugate")
    k, mu = rf.rollett(0, 0.5, 0.5, 0)
    assert k[0] == pytest.approx(2.125) and mu[0] == pytest.approx(4.0)
    k, mu = rf.rollett(0.9, 0.1, 5.0, 0.9)
    assert k[0] == pytest.approx(-0.5239, abs=1e-4)
    assert mu[0] == pytest.approx(0.19 / 1.121, rel=1e-4)
    k, mu = rf.rollett(0.5j, 0.1, 0.1, 0.5j)
    assert k[0] == pytest.approx(28.38, rel=1e-4)
    assert mu[0] == pytest.approx(0.75 / 0.38, rel=1e-4)


def test_rollett_rejects_bad_input():
    with pytest.raises(rf.MeasureError):
        rf.rollett([0.1, 0.2], [0.1], [1.0], [0.1])
    with pytest.raises(rf.MeasureError):
        rf.rollett(0.1, 0.0, 1.0, 0.1)


def test_compression_interpolates():
    print("compression: gain 20 dB falling 0, 0, 0.5, 1.5, 3 dB")
    pin = np.array([-30.0, -20.0, -15.0, -10.0, -5.0])
    pout = pin + 20 - np.array([0, 0, 0.5, 1.5, 3.0])
    p_in, p_out = rf.compression(pin, pout, 1.0)
    assert p_in == pytest.approx(-12.5)
    assert p_out == pytest.approx(-12.5 + 19.0)
    with pytest.raises(rf.MeasureError):
        rf.compression(pin, pout, 5.0)
    with pytest.raises(rf.MeasureError):
        rf.compression(pin[::-1], pout[::-1], 1.0)


def test_ampm_picks_largest_change_either_sign():
    print("AM-PM: the largest change wins in both orders, levels past the limit are left out")
    pin = [-30, -20, -15, -10]
    assert rf.ampm_deg([10, 12, 4, 40], pin, -15) == pytest.approx(6)
    assert rf.ampm_deg([10, 4, 12, 40], pin, -15) == pytest.approx(6)
    assert rf.ampm_deg([179, -178, 178, 0], pin, -15) == pytest.approx(3)


ZLOAD = 30 + 20j


VT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def write_sweep(path, levels, gain_db=20.0, step=2.4e-9, drift_db_ns=0.0, settle_db=0.0, tau_ns=1.0, whole=1.0):
    """A synthetic power28.txt: each drive compresses by 0.5 dB per dB over -20 dBm, and the
    output power moves by drift_db_ns within each step and settles from settle_db above its
    final value with a time constant of tau_ns. whole is the deck's flag of a whole sweep."""
    t = np.arange(0, len(levels) * step, 1 / (F0 * 64))
    index = np.minimum((t // step).astype(int), len(levels) - 1)
    pin = np.array(levels)[index]
    source = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    pout = pin + gain_db - 0.5 * np.maximum(pin + 20, 0) + drift_db_ns * 1e9 * (t - index * step - step)
    pout = pout + settle_db * np.exp(-1e9 * (t - index * step) / tau_ns)
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (pout / 10))
    carrier = 2 * np.pi * F0 * t
    zload = ZLOAD
    columns = [out * np.cos(carrier - 1.0), source * np.cos(carrier), source,
               0.02 + 0.0 * t, 0.003 + 0.0 * t, 0.005 + 0.0 * t,
               0.5 + 0.0 * t, 2.0 + 0.5 * (pin > -16), 1.6 + 0.0 * t,
               1.5 + np.cos(carrier), -np.cos(carrier - np.angle(zload)) / abs(zload),
               0.8 + VT27 * np.log(np.maximum(1e-6, np.cos(carrier - np.pi / 2))), 1.6e-3 + 0.0 * t, 2.1e-3 + 0.0 * t,
               whole + 0.0 * t]
    data = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(path, data)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.5", SIGNOFF_VBIAS="2.5", SIGNOFF_VDIG="1.2", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "power28_post.py")],
                          env=env, capture_output=True, text=True)


def test_post_script_on_synthetic_sweep(tmp_path):
    print("power28_post: synthetic sweep, 20 dB gain compressing 0.5 dB per dB above -20 dBm")
    levels = [-30, -26, -22, -20, -18, -16, -14, -12, -10]
    write_sweep(tmp_path / "power28.txt", levels)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["p1db_dbm"] == pytest.approx(-18 + 20 - 1, abs=0.05)
    assert figures["psat_dbm"] == pytest.approx(-10 + 20 - 5, abs=0.05)
    assert figures["psat_drift_db_ns"] == pytest.approx(0.0, abs=0.01)
    pout_w = 1e-3 * 10 ** ((-10 + 20 - 5) / 10)
    pin_w = 1e-3 * 10 ** (-10 / 10)
    assert figures["pae_max_pct"] == pytest.approx(100 * (pout_w - pin_w) / (1.5 * 0.02), rel=1e-3)
    assert figures["pae_all_max_pct"] == pytest.approx(
        100 * (pout_w - pin_w) / (1.5 * 0.02 + 2.5 * 1.6e-3 + 1.2 * 2.1e-3), rel=1e-3)
    assert figures["vcb_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vcb_sweep_max_v"] == pytest.approx(2.5, abs=1e-6)
    assert figures["vcoll_peak_rel"] == pytest.approx(2.5 / 1.5, rel=1e-3)
    # the current rises through 10 % a period where the collector is still near its top
    assert figures["vcoll_on_v"] == pytest.approx(1.5 + np.cos(np.pi / 2 - np.arccos(0.1)), abs=0.01)
    assert figures["zload_re_ohm"] == pytest.approx(ZLOAD.real, rel=1e-3)
    assert figures["zload_im_ohm"] == pytest.approx(ZLOAD.imag, rel=1e-3)
    pcoll_w = 0.5 * ZLOAD.real / abs(ZLOAD) ** 2
    assert figures["net_eff_pct"] == pytest.approx(100 * pout_w / pcoll_w, rel=1e-3)
    assert figures["ampm_max_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["idrv_p1db_pct"] == pytest.approx(0.0, abs=1e-6)


def test_post_script_reads_a_cut_sweep_up_to_compression(tmp_path):
    print("power28_post: a sweep cut one step past 1 dB compression gives P1dB and its figures, no psat or PAE")
    write_sweep(tmp_path / "power28.txt", [-30, -24, -20, -18, -16], whole=0.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert sorted(figures) == ["ampm_max_deg", "gain_ss_db", "idrv_p1db_pct", "p1db_dbm", "sweep_drift_db_ns",
                               "sweep_drift_pin_dbm", "vcb_max_v"]
    assert figures["p1db_dbm"] == pytest.approx(-18 + 20 - 1, abs=0.05)
    assert figures["vcb_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert "cut this sweep" in result.stderr


def test_post_script_fails_a_cut_sweep_that_ends_before_compression(tmp_path):
    print("power28_post: a cut sweep that ends before 1 dB compression, or a garbled sweep flag, exits non-zero")
    levels = [-30, -29, -28, -27, -26, -25, -24, -23]
    write_sweep(tmp_path / "power28.txt", levels, whole=0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not reach 1 dB compression" in result.stderr
    assert "p1db_dbm" not in result.stdout and "vcb_max_v" not in result.stdout
    write_sweep(tmp_path / "power28.txt", levels + [-20, -16, -12], whole=0.5)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "whole_sweep" in result.stderr


def test_post_script_withholds_power_figures_while_the_output_moves(tmp_path):
    print("power28_post: an output falling 0.2 dB/ns, rising 0.1 dB/ns or falling 0.008 dB/ns gives no psat or PAE")
    levels = [-30, -26, -22, -20, -18, -16, -14, -12, -10, -8]
    for drift in (-0.2, 0.1, -0.008):
        write_sweep(tmp_path / "power28.txt", levels, drift_db_ns=drift)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
        assert figures["psat_drift_db_ns"] == pytest.approx(drift, rel=0.05, abs=1e-4)
        assert "psat_dbm" not in figures and "pae_max_pct" not in figures
        assert "still moves" in result.stderr
        # every step moves alike here, so the small-signal gain is withheld too
        assert "gain_ss_db" not in figures and "p1db_dbm" not in figures
    write_sweep(tmp_path / "power28.txt", levels, drift_db_ns=-0.003)
    figures = dict(line.split(" = ") for line in run_post(tmp_path).stdout.splitlines())
    assert float(figures["psat_dbm"]) == pytest.approx(-8 + 20 - 6, abs=0.05)


def test_post_script_reads_the_settling_time_constant(tmp_path):
    print("power28_post: a step settling from 0.5 dB high with tau 0.5 ns reads tau 0.5 ns; with tau 1 ns it is withheld")
    levels = [-30, -26, -22, -20, -18, -16, -14, -12, -10, -8]
    write_sweep(tmp_path / "power28.txt", levels, step=8e-9, settle_db=0.5, tau_ns=0.5)
    result = run_post(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["psat_drift_db_ns"] == pytest.approx(-0.5 / 0.5 * np.exp(-7.25 / 0.5) * 2, rel=0.5, abs=1e-5)
    assert "psat_dbm" in figures
    write_sweep(tmp_path / "power28.txt", levels, step=4e-9, settle_db=0.5, tau_ns=1.0)
    result = run_post(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["psat_tau_ns"] == pytest.approx(1.0, rel=0.05)
    assert figures["psat_drift_db_ns"] < -0.005
    assert "psat_dbm" not in figures and "pae_max_pct" not in figures


def test_turn_on_voltage_takes_the_rising_edge():
    print("rfmeasure: collector voltage where the current turns on, rising edge only")
    t = np.arange(0, 10 / F0, 1 / (F0 * 200))
    carrier = 2 * np.pi * F0 * t
    v = 1.5 + np.cos(carrier)
    i = np.maximum(0, np.cos(carrier - np.pi / 2))
    assert rf.turn_on_voltage(t, v, i, F0, t[-1], 8) == pytest.approx(2.495, abs=0.01)
    # the same current reversed in time turns on where the collector is near its bottom
    assert rf.turn_on_voltage(t, v, i[::-1], F0, t[-1], 8) == pytest.approx(0.505, abs=0.05)
    with pytest.raises(rf.MeasureError):
        rf.turn_on_voltage(t, v, 0 * t, F0, t[-1], 8)


def test_diode_current_shape():
    print("rfmeasure: ideal junction current over its peak, 2.3 Vt under the peak is a tenth")
    vt27 = 0.025865
    shape = rf.diode_current_shape([0.80, 0.80 - vt27 * np.log(10), 0.75], 27)
    assert shape[0] == pytest.approx(1.0)
    assert shape[1] == pytest.approx(0.1, rel=2e-3)
    assert shape[2] == pytest.approx(np.exp(-0.05 / vt27), rel=2e-3)
    # hotter, the same step below the peak is a larger share
    vt85 = vt27 * 358.15 / 300.15
    assert rf.diode_current_shape([0.8, 0.8 - vt27 * np.log(10)], 85)[1] == pytest.approx(10 ** -(vt27 / vt85), rel=2e-3)
    with pytest.raises(rf.MeasureError):
        rf.diode_current_shape([0.8, np.nan], 27)
    with pytest.raises(rf.MeasureError):
        rf.diode_current_shape([0.8, 0.7], -300)


def test_load_impedance_and_power_sign():
    print("rfmeasure: load impedance and delivered power from complex amplitudes")
    assert rf.load_impedance(2 + 0j, 0.1 + 0j) == pytest.approx(20)
    assert rf.load_impedance(1j, 0.1) == pytest.approx(10j)
    assert rf.delivered_w(1.0, 0.1) == pytest.approx(0.05)
    assert rf.delivered_w(1.0, -0.1) == pytest.approx(-0.05)
    with pytest.raises(rf.MeasureError):
        rf.load_impedance(1.0, 0)


def test_post_script_fails_on_missing_or_garbled_input(tmp_path):
    print("power28_post: a missing, garbled or too short record exits non-zero")
    assert run_post(tmp_path).returncode != 0
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    with open(os.path.join(HERE, "cases", "power28_garbled.txt")) as source:
        (garbled / "power28.txt").write_text(source.read())
    assert run_post(garbled).returncode != 0
    short = tmp_path / "short"
    short.mkdir()
    write_sweep(short / "power28.txt", [-30, -20, -10])
    assert run_post(short).returncode != 0


@pytest.mark.parametrize("tau", [0.02e-12, 8e-12, 20e-12])
def test_plateaus_take_each_edge_once_however_smooth(tau):
    # three levels, the edges centred at 3 and 6 ns as tanh steps of time constant tau
    t = np.arange(0, 9e-9, 0.5e-12)
    envelope = 0.02 + 0.01 * (1 + np.tanh((t - 3e-9) / tau)) + 0.02 * (1 + np.tanh((t - 6e-9) / tau))
    ends = power28_post.plateaus(t, envelope)
    assert ends.size == 3
    assert ends[0] == pytest.approx(3e-9, abs=0.2e-9)
    assert ends[1] == pytest.approx(6e-9, abs=0.2e-9)
    assert ends[0] < 3e-9 < ends[1] and ends[1] < 6e-9
    assert ends[2] == pytest.approx(t[-1])
