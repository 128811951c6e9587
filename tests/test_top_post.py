"""Known-answer tests of the top bench's output-power measurement."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf  # noqa: E402
import top_post  # noqa: E402

F0 = 28e9


def write_record(path, out_peak, source_peak, drive_ns=22.0, lead_ns=2.0, points=50, envelope_db=None, done=1.0):
    # Uneven steps, as ngspice writes them, with a dc offset and a second harmonic on the output;
    # the drive starts after a quiet lead-in, and envelope_db(t since the start) shapes the output
    periods = int(round((drive_ns + lead_ns) * 1e-9 * F0))
    base = np.linspace(0, periods / F0, periods * points + 1)
    t = base + 0.2 * (base[1] - base[0]) * np.sin(np.arange(base.size)) * (np.arange(base.size) % (base.size - 1) != 0)
    start = t[-1] - drive_ns * 1e-9
    drive = t >= start
    scale = np.ones_like(t) if envelope_db is None else 10 ** (envelope_db(np.maximum(t - start, 0)) / 20)
    out = 0.3 + drive * scale * out_peak * (np.sin(2 * np.pi * F0 * t) + 0.1 * np.cos(4 * np.pi * F0 * t))
    source = drive * source_peak * np.sin(2 * np.pi * F0 * t)
    share = done * (t - start) / (t[-1] - start)
    np.savetxt(path, np.column_stack([t, out, t, source, t, share]))


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "top_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_known_power(tmp_path):
    print("top_post: 1 V peak into 50 ohm is 10 dBm; 0.4 V open circuit behind 50 ohm is -3.98 dBm")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4)
    pout, pin = top_post.measure(str(path))
    assert pout == pytest.approx(10.0, abs=0.02)
    assert pin == pytest.approx(10 * np.log10(0.2 ** 2 / 100 / 1e-3), abs=0.02)


def test_twice_the_amplitude_is_6_db(tmp_path):
    print("top_post: doubling the output amplitude adds 6.02 dB")
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    write_record(first, 0.5, 0.4)
    write_record(second, 1.0, 0.4)
    assert top_post.measure(str(second))[0] - top_post.measure(str(first))[0] == pytest.approx(6.02, abs=0.02)


def test_steady_record_has_no_drift(tmp_path):
    print("top_post: a steady drive reads no drift")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4)
    assert top_post.drift(str(path)) == pytest.approx(0.0, abs=0.001)


def test_falling_output_reads_negative_drift(tmp_path):
    print("top_post: an output falling 0.3 dB/ns reads -0.3 dB/ns")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4, envelope_db=lambda x: -0.3e9 * x)
    assert top_post.drift(str(path)) == pytest.approx(-0.3, abs=0.01)


def test_exponential_settling_gives_its_time_constant(tmp_path):
    print("top_post: a fall of 1 dB with a 6 ns time constant reads 6 ns and its end slope")
    path = tmp_path / "top_rf.txt"
    tau = 6e-9
    write_record(path, 1.0, 0.4, envelope_db=lambda x: -1.0 * (1 - np.exp(-x / tau)))
    moving, fitted = top_post.settling(str(path))
    # Change over the last ns, from the envelope at 21 and 22 ns
    expected = -1.0 * (np.exp(-21e-9 / tau) - np.exp(-22e-9 / tau))
    assert fitted == pytest.approx(6.0, rel=0.05)
    assert moving == pytest.approx(expected, rel=0.1)
    assert moving < 0


def test_rising_output_reads_positive_drift(tmp_path):
    print("top_post: a rise of 0.5 dB with a 10 ns time constant reads a positive drift and 10 ns")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4, envelope_db=lambda x: 0.5 * (1 - np.exp(-x / 10e-9)))
    moving, fitted = top_post.settling(str(path))
    assert moving == pytest.approx(0.5 * (np.exp(-2.1) - np.exp(-2.2)), rel=0.1)
    assert fitted == pytest.approx(10.0, rel=0.05)


def test_script_withholds_a_moving_output(tmp_path):
    print("top_post: 0.01 dB/ns at the end withholds the output power and exits 0")
    write_record(tmp_path / "top_rf.txt", 1.0, 0.4, envelope_db=lambda x: -0.01e9 * x)
    result = run_script(tmp_path)
    assert result.returncode == 0
    printed = figures(result.stdout)
    assert printed["pout_drift_db_ns"] == pytest.approx(-0.01, abs=0.0005)
    assert printed["pin_dbm"] == pytest.approx(-3.98, abs=0.02)
    assert "pout_tau_ns" in printed
    assert "pout_dbm" not in printed
    assert "still moves" in result.stderr


def test_script_prints_a_settled_output(tmp_path):
    print("top_post: 0.002 dB/ns at the end lies inside the bar and prints the output power")
    write_record(tmp_path / "top_rf.txt", 1.0, 0.4, envelope_db=lambda x: -0.002e9 * x)
    result = run_script(tmp_path)
    assert result.returncode == 0
    printed = figures(result.stdout)
    # 10 dBm less 0.044 dB at the end of the drive and half a window's fall
    assert printed["pout_drift_db_ns"] == pytest.approx(-0.002, abs=0.0005)
    assert printed["pout_dbm"] == pytest.approx(10.0 - 0.044, abs=0.02)


def test_missing_and_garbled_records_fail(tmp_path):
    print("top_post: a missing file, a garbled file and a record of the old four columns raise")
    with pytest.raises(rf.MeasureError):
        top_post.measure(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2 0 0\n1e-12 nan-ish 1e-12 2 1e-12 0\n")
    with pytest.raises(rf.MeasureError):
        top_post.measure(str(garbled))
    old = tmp_path / "old.txt"
    write_record(old, 1.0, 0.4)
    np.savetxt(old, np.loadtxt(old)[:, :4])
    with pytest.raises(rf.MeasureError, match="columns"):
        top_post.measure(str(old))


def test_record_without_drive_fails(tmp_path):
    print("top_post: a record whose drive never started raises")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.0)
    with pytest.raises(rf.MeasureError, match="no drive"):
        top_post.measure(str(path))


def test_drive_cut_short_fails(tmp_path):
    print("top_post: a run that ended at 60 % of the set drive time raises")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4, done=0.6)
    with pytest.raises(rf.MeasureError, match="60 %"):
        top_post.measure(str(path))


def test_script_exits_non_zero_without_record(tmp_path):
    print("top_post: the script fails when the run folder holds no record")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pout_dbm" not in result.stdout
