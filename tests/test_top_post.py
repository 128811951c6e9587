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


def write_record(path, out_peak, source_peak, drive_ns=22.0, lead_ns=2.0, points=50):
    # Uneven steps, as ngspice writes them, with a dc offset and a second harmonic on the output;
    # the drive starts after a quiet lead-in
    periods = int(round((drive_ns + lead_ns) * 1e-9 * F0))
    base = np.linspace(0, periods / F0, periods * points + 1)
    t = base + 0.2 * (base[1] - base[0]) * np.sin(np.arange(base.size)) * (np.arange(base.size) % (base.size - 1) != 0)
    drive = t >= t[-1] - drive_ns * 1e-9
    out = 0.3 + drive * (out_peak * np.sin(2 * np.pi * F0 * t) + 0.1 * out_peak * np.cos(4 * np.pi * F0 * t))
    source = drive * source_peak * np.sin(2 * np.pi * F0 * t)
    np.savetxt(path, np.column_stack([t, out, t, source]))


def test_known_power(tmp_path):
    print("top_post: 1 V peak into 50 ohm is 10 dBm; 0.4 V open circuit behind 50 ohm is -3.98 dBm")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4)
    pout, pin = top_post.measure(str(path))
    assert pout == pytest.approx(10.0, abs=0.02)
    assert pin == pytest.approx(10 * np.log10(0.2 ** 2 / 100 / 1e-3), abs=0.02)


def test_steady_record_has_no_drift(tmp_path):
    print("top_post: a steady drive reads no drift")
    path = tmp_path / "top_rf.txt"
    write_record(path, 1.0, 0.4)
    assert top_post.drift(str(path)) == pytest.approx(0.0, abs=0.01)


def test_falling_output_reads_negative_drift(tmp_path):
    print("top_post: an output falling 0.3 dB/ns reads -0.3 dB/ns")
    t = np.linspace(0, 22e-9, 22 * 28 * 50 + 1)
    out = 10 ** (-0.3e9 * t / 20) * np.sin(2 * np.pi * F0 * t)
    source = 0.4 * np.sin(2 * np.pi * F0 * t)
    path = tmp_path / "top_rf.txt"
    np.savetxt(path, np.column_stack([t, out, t, source]))
    assert top_post.drift(str(path)) == pytest.approx(-0.3, abs=0.02)


def test_script_withholds_a_moving_output(tmp_path):
    print("top_post: the script prints the drift and no output power while the output falls 0.3 dB/ns")
    t = np.linspace(0, 22e-9, 22 * 28 * 50 + 1)
    out = 10 ** (-0.3e9 * t / 20) * np.sin(2 * np.pi * F0 * t)
    source = 0.4 * np.sin(2 * np.pi * F0 * t)
    np.savetxt(tmp_path / "top_rf.txt", np.column_stack([t, out, t, source]))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "top_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0
    assert "pout_drift_db_ns = -0.3" in result.stdout
    assert "pout_dbm" not in result.stdout


def test_twice_the_amplitude_is_6_db(tmp_path):
    print("top_post: doubling the output amplitude adds 6.02 dB")
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    write_record(first, 0.5, 0.4)
    write_record(second, 1.0, 0.4)
    assert top_post.measure(str(second))[0] - top_post.measure(str(first))[0] == pytest.approx(6.02, abs=0.02)


def test_missing_and_garbled_records_fail(tmp_path):
    print("top_post: a missing file, a garbled file and a short record raise")
    with pytest.raises(rf.MeasureError):
        top_post.measure(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-12 nan-ish 1e-12 2\n")
    with pytest.raises(rf.MeasureError):
        top_post.measure(str(garbled))
    short = tmp_path / "short.txt"
    write_record(short, 1.0, 0.4, drive_ns=0.15, lead_ns=0.0)
    with pytest.raises(rf.MeasureError):
        top_post.measure(str(short))


def test_drive_shorter_than_settling_fails(tmp_path):
    print("top_post: a drive of 5 ns, read before the bias settles, raises; 20.5 ns passes")
    early = tmp_path / "early.txt"
    write_record(early, 1.0, 0.4, drive_ns=5.0)
    with pytest.raises(rf.MeasureError, match="drive lasted"):
        top_post.measure(str(early))
    settled = tmp_path / "settled.txt"
    write_record(settled, 1.0, 0.4, drive_ns=20.5)
    assert top_post.measure(str(settled))[0] == pytest.approx(10.0, abs=0.02)


def test_script_exits_non_zero_without_record(tmp_path):
    print("top_post: the script fails when the run folder holds no record")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "top_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "pout_dbm" not in result.stdout
