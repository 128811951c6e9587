"""Tests of the return-loss and stability figures of the sparams bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rfmeasure as rf  # noqa: E402
import sparams_post as post  # noqa: E402

FREQ = np.arange(1e9, 60.5e9, 0.5e9)


def record(path, freq, s11, s21, s12, s22):
    """A record as ngspice's wrdata writes four complex vectors: frequency, real, imaginary."""
    columns = []
    for s in (s11, s21, s12, s22):
        s = np.broadcast_to(np.asarray(s, dtype=complex), freq.shape)
        columns += [freq, s.real, s.imag]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_series_resistor_between_the_ports(tmp_path):
    # 50 ohm in series between two 50 ohm ports: S11 = S22 = 1/3, S21 = S12 = 2/3
    path = record(tmp_path / "r.txt", FREQ, 1 / 3, 2 / 3, 2 / 3, 1 / 3)
    figures = post.figures(*post.load(path))
    assert figures["rl_in_min_{r}_db"] == pytest.approx(20 * np.log10(3), abs=1e-6)
    assert figures["rl_out28_{r}_db"] == pytest.approx(20 * np.log10(3), abs=1e-6)
    # a passive reciprocal two-port of this kind sits on the stability boundary
    assert figures["mu_min_{r}"] == pytest.approx(1.0, abs=1e-9)
    assert figures["delta_max_{r}"] == pytest.approx(1 / 3, abs=1e-9)


def test_unilateral_amplifier_mu_is_one_over_s22(tmp_path):
    # S12 = 0: Delta = S11 S22 and mu = 1/|S22|, whatever the phase of S11
    path = record(tmp_path / "u.txt", FREQ, 0.5j, 10.0, 0.0, -0.5)
    figures = post.figures(*post.load(path))
    assert figures["mu_min_{r}"] == pytest.approx(2.0, rel=1e-9)
    assert figures["delta_max_{r}"] == pytest.approx(0.25, rel=1e-9)
    assert figures["rl_in28_{r}_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("worst_ghz", [26.0, 30.0, 27.5])
def test_return_loss_is_the_least_inside_the_band_only(tmp_path, worst_ghz):
    # -20 dB in the band, -12 dB at one frequency inside it, -3 dB just outside on both sides
    s11 = np.full(FREQ.shape, 0.1, dtype=complex)
    s11[(FREQ < 26e9) | (FREQ > 30e9)] = 10 ** (-3 / 20)
    s11[np.argmin(np.abs(FREQ - worst_ghz * 1e9))] = -10 ** (-12 / 20)
    path = record(tmp_path / "b.txt", FREQ, s11, 5.0, 0.01, 0.3)
    figures = post.figures(*post.load(path))
    assert figures["rl_in_min_{r}_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["rl_in_min_{r}_ghz"] == pytest.approx(worst_ghz)


def test_stability_span_leaves_out_the_lowest_frequencies(tmp_path):
    # mu falls to 1/0.99 below 5 GHz only, where the DC blocks leave S21 near zero
    s22 = np.where(FREQ < 5e9, 0.99, 0.5)
    path = record(tmp_path / "s.txt", FREQ, 0.01, 10.0, 0.0, s22)
    figures = post.figures(*post.load(path))
    assert figures["mu_min_{r}"] == pytest.approx(2.0)
    # mu is 2 everywhere from 5 GHz on, so its first frequency there is the least
    assert figures["mu_min_{r}_ghz"] == pytest.approx(5.0)


def test_main_prints_both_ranges(tmp_path, monkeypatch, capsys):
    record(tmp_path / "sparams_hi.txt", FREQ, 1 / 3, 2 / 3, 2 / 3, 1 / 3)
    record(tmp_path / "sparams_lo.txt", FREQ, 0.1, 2.0, 0.0, 0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rl_in_min_hi_db"]) == pytest.approx(9.542, abs=1e-3)
    assert float(printed["rl_in_min_lo_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(printed["mu_min_lo"]) == pytest.approx(5.0, rel=1e-4)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(rf.MeasureError):
        post.load(tmp_path / "none.txt")
    good = record(tmp_path / "g.txt", FREQ, 0.1, 2.0, 0.0, 0.2)
    data = np.loadtxt(good)
    np.savetxt(tmp_path / "eleven.txt", data[:, :11])
    with pytest.raises(rf.MeasureError):
        post.load(tmp_path / "eleven.txt")
    data_nan = data.copy()
    data_nan[5, 4] = np.nan
    np.savetxt(tmp_path / "nan.txt", data_nan)
    with pytest.raises(rf.MeasureError):
        post.load(tmp_path / "nan.txt")
    (tmp_path / "text.txt").write_text("0 garbled\n")
    with pytest.raises(rf.MeasureError):
        post.load(tmp_path / "text.txt")
    short = record(tmp_path / "short.txt", FREQ[FREQ < 29e9], 0.1, 2.0, 0.0, 0.2)
    with pytest.raises(rf.MeasureError):
        post.figures(*post.load(short))
