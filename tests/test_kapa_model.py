"""Tests of the kapa baseband model and its bench's parsers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import kapa_model as km  # noqa: E402

LEVELS = np.logspace(-4, 0, 41)


def rapp(gain, saturation, smoothness):
    """Memoryless amplifier of small-signal gain `gain` that saturates at `saturation`."""
    def amplifier(x):
        x = np.asarray(x, dtype=complex)
        ratio = gain * np.abs(x) / saturation
        return gain * x / (1 + ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return amplifier


def flat_network(s21, s12=0.01, f=(1e9, 60e9)):
    freq = np.linspace(*f, 60)
    ones = np.ones_like(freq)
    return km.network_from_columns(freq, 0.1 * ones, s21 * ones, s12 * ones, 0.2 * ones)


def linear(gain):
    return km.Stage(LEVELS, np.full(LEVELS.shape, gain, dtype=complex))


def test_linear_stage_keeps_gain_and_phase():
    gain = 10 * np.exp(1j * np.radians(30))
    stage = km.Stage.from_sweep(LEVELS, gain * LEVELS)
    y = stage(0.01 * np.exp(1j * 0.5))
    assert abs(y / (0.01 * np.exp(1j * 0.5)) - gain) < 1e-9


def test_stage_sorts_its_sweep():
    forward = km.Stage.from_sweep(LEVELS, 3 * LEVELS)
    backward = km.Stage.from_sweep(LEVELS[::-1], 3 * LEVELS[::-1])
    assert np.allclose(forward.gain, backward.gain)


def test_compression_point_of_a_known_amplifier():
    gain, saturation, smoothness = 10.0, 1.0, 2.0
    amplifier = rapp(gain, saturation, smoothness)
    output = km.Stage.from_sweep(LEVELS, amplifier(LEVELS))
    chain = km.Chain(linear(1.0), output, flat_network(10.0))
    # 1 dB down where (1 + r^2p)^(1/2p) = 10^(1/20), r = gain*|x|/saturation
    ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    expected = km.available_dbm(ratio * saturation / gain)
    assert chain.p1db_in_dbm() == pytest.approx(expected, abs=0.05)
    assert chain.am_am(expected) == pytest.approx(chain.am_am(expected - 40) - 1.0, abs=0.02)


def test_cascade_multiplies_the_stage_gains():
    chain = km.Chain(linear(2.0), linear(5.0j), flat_network(10.0))
    # transducer gain y/(emf/2) of 2 * 5 into a matched load
    assert abs(chain.small_signal_gain() - 20j) < 1e-9
    assert chain.pout_dbm(-30.0) == pytest.approx(-30.0 + 20 * np.log10(20.0), abs=1e-6)


def test_am_pm_sign_follows_the_phase():
    phase = np.radians(np.linspace(0, 8, LEVELS.size))
    rising = km.Stage(LEVELS, np.exp(1j * phase))
    chain = km.Chain(linear(1.0), rising, flat_network(1.0))
    top = km.available_dbm(LEVELS[-1])
    assert chain.am_pm(top) == pytest.approx(8.0, abs=0.01)
    falling = km.Chain(linear(1.0), km.Stage(LEVELS, np.exp(-1j * phase)), flat_network(1.0))
    assert falling.am_pm(top) == pytest.approx(-8.0, abs=0.01)


def test_gain_against_frequency_reads_s21():
    freq = np.linspace(1e9, 60e9, 60)
    s21 = 1 + freq / 60e9
    network = km.network_from_columns(freq, 0 * freq, s21, 0.5 * np.ones_like(freq), 0 * freq)
    chain = km.Chain(linear(1.0), linear(1.0), network)
    assert chain.gain_db(30e9) == pytest.approx(20 * np.log10(1.5), abs=1e-3)
    assert chain.gain_db(np.array([1e9, 60e9])) == pytest.approx(20 * np.log10([1 + 1 / 60, 2]), abs=1e-3)


def test_gain_at_drive_adds_the_compression():
    amplifier = rapp(10.0, 1.0, 2.0)
    chain = km.Chain(linear(1.0), km.Stage.from_sweep(LEVELS, amplifier(LEVELS)), flat_network(10.0))
    p1db = chain.p1db_in_dbm()
    assert chain.gain_db(20e9, p1db) == pytest.approx(20.0 - 1.0, abs=0.02)


def test_drive_beyond_the_sweep_fails():
    with pytest.raises(km.ModelError):
        linear(1.0)(2.0)


def test_no_compression_within_the_sweep_fails():
    chain = km.Chain(linear(1.0), linear(1.0), flat_network(1.0))
    with pytest.raises(km.ModelError):
        chain.p1db_in_dbm()


@pytest.mark.parametrize("amplitude, gain", [
    ([1e-3, 1e-2], [1, 1]),
    ([1e-3, 1e-2, np.nan], [1, 1, 1]),
    ([1e-3, 1e-2, 1e-1], [1, 0, 1]),
    ([1e-3, 1e-2, 1e-2], [1, 1, 1]),
    ([1e-3, 1e-2, 1e-1], [1, 1]),
])
def test_garbled_stage_fails(amplitude, gain):
    with pytest.raises(km.ModelError):
        km.Stage(np.array(amplitude), np.array(gain, dtype=complex))


def test_garbled_network_fails():
    freq = np.linspace(1e9, 60e9, 10)
    with pytest.raises(km.ModelError):
        km.network_from_columns(freq, freq[:5], freq, freq, freq)
    with pytest.raises(km.ModelError):
        km.network_from_columns(freq[::-1], freq, freq, freq, freq)
    with pytest.raises(km.ModelError):
        km.Chain(linear(1.0), linear(1.0), flat_network(1.0, f=(1e9, 20e9)))


def test_calibration_code_follows_the_spread():
    codes = np.arange(64.0)
    current = 1e-6 * codes
    assert km.calibration_code(0.0, codes, current, 31.5e-6) == 31
    assert km.calibration_code(0.1, codes, current, 31.5e-6) == 28
    assert km.calibration_code(-0.1, codes, current, 31.5e-6) == 34
    with pytest.raises(km.ModelError):
        km.calibration_code(0.0, codes[::-1], current, 31.5e-6)


def test_power_conversions():
    assert km.available_dbm(km.emf_of(-13.0)) == pytest.approx(-13.0)
    # 1 V peak into 50 ohm is 10 mW
    assert km.load_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    # 2 V of EMF behind 50 ohm makes 10 mW available
    assert km.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_envelope_steps_every_level():
    text, stop = bench.envelope([-30.0, -20.0])
    values = [float(word) for word in text.replace("n", "").split()]
    # -30 dBm is held 2.5 ns and -20 dBm 5 ns
    assert stop == "7.5n"
    assert values[1] == pytest.approx(0.02, rel=1e-4)
    assert values[2] == pytest.approx(2.5)
    assert values[4] == pytest.approx(2.5 + bench.EDGE_NS)
    assert values[-1] == pytest.approx(0.06325, rel=1e-3)
    assert values[-2] == pytest.approx(7.5)


def test_holds_lengthen_with_the_drive():
    assert bench.hold_ns(-40) == 2.5
    assert bench.hold_ns(-27) == 2.5
    assert bench.hold_ns(-21.5) == 5.0
    assert bench.hold_ns(-10) == 5.0


def test_judged_levels_lie_between_fit_levels_up_to_compression():
    judged = bench.judged_levels([-40, -30, -24, -20, -16, -10], -21.0)
    assert judged == pytest.approx([-35.0, -27.0, -22.0])
    # unsorted fit levels give the same
    assert bench.judged_levels([-10, -20, -40, -16, -30, -24], -21.0) == pytest.approx(judged)
    for level in bench.judged_levels(bench.FIT_DBM, -20.4):
        assert min(abs(level - fit) for fit in bench.FIT_DBM) >= 1.0
    with pytest.raises(bench.BenchError):
        bench.judged_levels([-40, -30, -24], -21.0)


def test_settled_refuses_a_moving_step():
    assert bench.settled("case", [-30, -20], np.array([0.001, -0.004])) == pytest.approx(0.004)
    with pytest.raises(bench.BenchError):
        bench.settled("case", [-30, -20], np.array([0.001, -0.006]))
    with pytest.raises(bench.BenchError):
        bench.settled("case", [-30, -20], np.array([0.006, 0.001]))


def test_drift_of_a_known_settling(tmp_path):
    # a 28 GHz tone whose amplitude rises as 1 - 0.5 exp(-t/2 ns) in one 6 ns step
    t = np.arange(0, 6e-9, 0.25e-12)
    amplitude = 1 - 0.5 * np.exp(-t / 2e-9)
    signal = amplitude * np.cos(2 * np.pi * bench.F0 * t)
    drift = bench.drifts(t, np.ones_like(t), signal)
    # d/dt of 20 log10(a) at t near 5.5 ns: 20/ln10 * (0.25 exp(-t/2)) / a per ns
    near = 5.5e-9 - 0.5 * 20 / bench.F0
    a = 1 - 0.5 * np.exp(-near / 2e-9)
    expected = 20 / np.log(10) * 0.25 * np.exp(-near / 2e-9) / a
    assert drift[0] == pytest.approx(expected, rel=0.1)
    # a falling settling reads the other sign
    assert bench.drifts(t, np.ones_like(t), (2 - amplitude) * np.cos(2 * np.pi * bench.F0 * t))[0] < 0


def test_code_sweep_finds_the_target():
    log = "\n".join("sweep 1 %d %.6e %.6e" % (code, 1e-6 * code, 0.01 * (30.5 - code)) for code in range(0, 64, 4))
    codes, current, target = bench.code_sweep(log + "\nsweep 0 0 1e-6 0.1\n", 1)
    assert codes.size == 16
    assert target == pytest.approx(30.5e-6, rel=1e-6)


def test_code_sweep_refuses_two_crossings_or_none():
    twice = "\n".join("sweep 1 %d %.6e %.6e" % (code, 1e-6 * code, np.cos(code / 10)) for code in range(0, 64, 4))
    with pytest.raises(bench.BenchError):
        bench.code_sweep(twice, 1)
    with pytest.raises(bench.BenchError):
        bench.code_sweep("sweep 1 0 garbled 0.1\n", 1)
    with pytest.raises(bench.BenchError):
        bench.code_sweep("", 1)


def test_sources_name_each_view(tmp_path):
    case = ROOT / "tests" / "cases" / "model_cells.spice"
    views = bench.sources(case)
    assert views["pa_driver"] == views["pa_out"] == views["bias_dac"] == "extracted"
    assert views["bias_mirror"] == views["cas_bias"] == views["cal_comp"] == "schematic"
    cut = tmp_path / "cut.spice"
    cut.write_text(case.read_text().replace(".subckt cal_comp", "* cal_comp left out"))
    with pytest.raises(bench.BenchError):
        bench.sources(cut)


def test_calibration_steps_decide_from_the_top_bit():
    codes = np.arange(64.0)
    assert km.calibration_steps(0.0, codes, 1e-6 * codes, 40.5e-6) == [32, 32, 40, 40, 40, 40]


def write_run(folder, gain=10.0):
    """A model bench's run folder for a linear driver and a known compressing output stage."""
    import json
    amplifier = rapp(gain, 1.0, 2.0)
    output = km.Stage.from_sweep(LEVELS, amplifier(LEVELS))
    sweep = {"codes": list(range(0, 64, 4)) + [63], "target_a": 30.5e-6}
    sweep["replica_a"] = [1e-6 * code for code in sweep["codes"]]
    fitted = {}
    for suffix in ("hi", "lo"):
        fitted[suffix] = dict(sweep, driver=[LEVELS.tolist(), [1.0] * LEVELS.size, [0.0] * LEVELS.size],
                              output=[output.amplitude.tolist(), output.gain.real.tolist(), output.gain.imag.tolist()])
        flat_network(gain).write_touchstone(str(folder / ("kapa_" + suffix)))
    (folder / "model.json").write_text(json.dumps(fitted))


def test_records_hold_the_known_gain_and_codes(tmp_path):
    import records
    write_run(tmp_path)
    records.main(tmp_path, tmp_path / "out")
    rows = (tmp_path / "out" / "am_am_pm_hi.csv").read_text().splitlines()
    first = [float(value) for value in rows[1].split(",")]
    # output gain 10 on the source EMF is a transducer gain of 2 * 10
    assert first[2] == pytest.approx(20 * np.log10(20.0), abs=0.01)
    spread = {line.split(",")[0]: line.split(",")[1:] for line in (tmp_path / "out" / "cal_code_spread.csv").read_text().splitlines()[1:]}
    assert spread["0"] == ["30", "30"]
    assert spread["10"] == ["27", "27"]


def test_records_refuse_a_garbled_run(tmp_path):
    import records
    write_run(tmp_path)
    (tmp_path / "model.json").write_text('{"hi": {"driver": [[1, 2], [1], []]}}')
    with pytest.raises(km.ModelError):
        records.main(tmp_path, tmp_path / "out")


def wrdata(path, t, *vectors):
    """A record as ngspice's wrdata writes it: each vector's abscissa, then its value."""
    path.write_text("\n".join(" ".join("%.12e %.12e" % (t[i], vector[i]) for vector in vectors)
                              for i in range(len(t))) + "\n")


def test_network_keeps_the_sign_of_each_imaginary_part(tmp_path):
    freq = np.linspace(20e9, 36e9, 5)
    s = {"s11": 0.1 - 0.3j, "s21": 2.0 + 5.0j, "s12": 0.01 - 0.02j, "s22": -0.2 + 0.4j}
    path = tmp_path / "sparams.txt"
    path.write_text("\n".join(" ".join("%.6e %.6e %.6e" % (f, value.real, value.imag) for value in s.values())
                              for f in freq) + "\n")
    network = bench.network(path, "known")
    assert network.s[2, 1, 0] == pytest.approx(s["s21"])
    assert network.s[2, 0, 0] == pytest.approx(s["s11"])
    assert network.s[2, 0, 1] == pytest.approx(s["s12"])
    assert network.s[2, 1, 1] == pytest.approx(s["s22"])
    # a conjugated S21 lies 2 * 68.2 degrees away
    assert np.degrees(np.angle(network.s[0, 1, 0])) == pytest.approx(68.2, abs=0.1)


def test_stage_sweeps_take_each_emf_from_its_own_column(tmp_path):
    # three drive steps of 2.5 ns: the driver's gain is 10 at +30 degrees, the output's 4
    f0, steps = bench.F0, [0.01, 0.03, 0.1]
    t = np.arange(0, 7.5e-9, 0.25e-12)
    level = np.array(steps)[np.minimum((t / 2.5e-9).astype(int), 2)]
    carrier = np.exp(2j * np.pi * f0 * t)
    driver, output = 10 * np.exp(1j * np.radians(30)), 4.0
    source = level * carrier
    emf1 = driver * source
    emf2 = 0.5 * emf1
    out = output * emf2
    path = tmp_path / "stages.txt"
    wrdata(path, t, level, source.real, emf1.real, emf2.real, out.real)
    first, second, drift = bench.stage_sweeps(path)
    assert np.allclose(first.gain, driver, rtol=2e-3)
    assert np.allclose(second.gain, output, rtol=2e-3)
    assert first.amplitude == pytest.approx(steps, rel=2e-3)
    # steady tones do not drift
    assert np.max(np.abs(drift)) < 1e-3


@pytest.mark.parametrize("error, worst", [([0.1, -0.5, 0.2], 1), ([0.2, -0.5, 0.1], 1),
                                          ([-0.02, 0.01, 0.3], 2), ([0.3, 0.01, -0.02], 0)])
def test_judged_error_is_the_largest_in_magnitude(error, worst):
    pin = np.array([-20.0, -15.0, -10.0])
    chain = np.array([5.0, 9.0, 12.0])
    figures = bench.judged_figures(pin, chain, chain + np.array(error))
    assert figures["pout_err_db"] == pytest.approx(abs(error[worst]))
    assert figures["pout_err_pin_dbm"] == pin[worst]
    # gain 25 dB at -20 dBm and 22 dB at -10 dBm
    assert figures["chain_comp_top_db"] == pytest.approx(3.0)


def test_judged_figures_refuse_a_missing_or_garbled_power():
    with pytest.raises(bench.BenchError):
        bench.judged_figures([], [], [])
    with pytest.raises(bench.BenchError):
        bench.judged_figures([-20.0, -10.0], [5.0, np.nan], [5.0, 12.0])
    with pytest.raises(bench.BenchError):
        bench.judged_figures([-20.0, -10.0], [5.0, 12.0], [5.0])


def test_blocks_cascade_in_their_order(tmp_path):
    # three matched blocks of S21 2, 0.5j and 3 cascade to 3j; each block's S12 marks it
    freq = np.linspace(1e9, 60e9, 7)
    blocks = [(0.0, 2.0, 0.01, 0.0), (0.0, 0.5j, 0.02, 0.0), (0.0, 3.0, 0.03, 0.0)]
    columns = []
    for block in blocks:
        for value in block:
            columns += [freq, np.full(freq.shape, complex(value).real), np.full(freq.shape, complex(value).imag)]
    path = tmp_path / "blocks.txt"
    np.savetxt(path, np.column_stack(columns))
    first, between, last = bench.block_networks(path)
    assert first.s[0, 0, 1] == pytest.approx(0.01)
    assert between.s[0, 1, 0] == pytest.approx(0.5j)
    assert last.s[0, 0, 1] == pytest.approx(0.03)
    cascade = first ** between ** last
    assert cascade.s[3, 1, 0] == pytest.approx(3j)
    np.savetxt(tmp_path / "short.txt", np.column_stack(columns[:33]))
    with pytest.raises(bench.BenchError):
        bench.block_networks(tmp_path / "short.txt")


def test_cascade_error_reads_gain_and_phase_in_band():
    freq = np.linspace(20e9, 32e9, 25)
    s21 = np.full(freq.shape, 10.0 + 0j)
    chain = km.network_from_columns(freq, 0 * freq, s21, 0.01 + 0 * freq, 0 * freq)
    off = s21 * 10 ** (0.2 / 20) * np.exp(1j * np.radians(-5))
    # outside 22 to 30 GHz the cascade is far off, which the band leaves out
    off[freq < 21.9e9] *= 3
    off[freq > 30.1e9] *= 3
    cascade = km.network_from_columns(freq, 0 * freq, off, 0.01 + 0 * freq, 0 * freq)
    error_db, error_deg = bench.cascade_error(cascade, chain)
    assert error_db == pytest.approx(0.2, abs=1e-9)
    assert error_deg == pytest.approx(5.0, abs=1e-9)


def test_judged_phase_error_is_against_the_first_level():
    pin = np.array([-40.0, -30.0, -20.0])
    power = np.array([-15.0, -5.0, 4.0])
    # the chain turns by 2 degrees at the top, the model by 5: the model errs by 3
    figures = bench.judged_figures(pin, power, power, [100.0, 100.5, 102.0], [-60.0, -59.0, -55.0])
    assert figures["ampm_err_deg"] == pytest.approx(3.0)
    # across the +-180 degree seam
    figures = bench.judged_figures(pin, power, power, [179.0, 179.5, -179.0], [0.0, 0.5, 2.0])
    assert figures["ampm_err_deg"] == pytest.approx(0.0, abs=1e-9)
