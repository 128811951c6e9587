"""kapa complex-baseband model."""

from dataclasses import dataclass

import numpy as np
import skrf
from scipy.interpolate import PchipInterpolator

F0 = 28e9
R0 = 50.0


class ModelError(ValueError):
    pass


def available_dbm(emf, r=R0):
    """Available power of a source of complex EMF amplitude behind r, in dBm."""
    return 10 * np.log10(np.abs(emf) ** 2 / (8 * r) / 1e-3)


def emf_of(pin_dbm, r=R0):
    """Source EMF amplitude that makes pin_dbm available into r."""
    return np.sqrt(8 * r * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def load_dbm(amplitude, r=R0):
    """Power of a sine of complex peak amplitude into r, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * r) / 1e-3)


@dataclass
class Stage:
    """A memoryless stage: its complex gain y/x against the input amplitude |x|.

    Between the swept amplitudes the gain's magnitude in dB and its phase follow monotone cubic
    pieces (PCHIP) in the input level in dB, which neither overshoot nor bend where the sweep
    does not. Below the first amplitude the stage is linear at the
    first gain. Above the last it is not known, and the model refuses to guess.
    """

    amplitude: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        amplitude = np.asarray(self.amplitude, dtype=float)
        gain = np.asarray(self.gain, dtype=complex)
        if amplitude.ndim != 1 or amplitude.size < 3 or gain.shape != amplitude.shape:
            raise ModelError("a stage needs at least three drive levels with one gain each")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))):
            raise ModelError("a stage's sweep holds a non-finite value")
        if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
            raise ModelError("a stage's drive amplitudes must be positive and rising")
        if np.any(gain == 0):
            raise ModelError("a stage's gain is zero at some drive")
        self.amplitude, self.gain = amplitude, gain
        level = 20 * np.log10(amplitude)
        self._first = level[0]
        self._gain_db = PchipInterpolator(level, 20 * np.log10(np.abs(gain)))
        self._phase = PchipInterpolator(level, np.unwrap(np.angle(gain)))

    @classmethod
    def from_sweep(cls, x, y):
        """The stage that maps the complex amplitudes x to y, one pair a drive level."""
        x, y = np.asarray(x, dtype=complex), np.asarray(y, dtype=complex)
        if x.shape != y.shape:
            raise ModelError("a stage's input and output sweeps differ in length")
        order = np.argsort(np.abs(x))
        return cls(np.abs(x)[order], (y / x)[order])

    def gain_at(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.amplitude[-1] * (1 + 1e-9)):
            raise ModelError("drive of %.4g beyond the stage's sweep (%.4g)" % (np.max(amplitude), self.amplitude[-1]))
        level = np.maximum(20 * np.log10(np.maximum(amplitude, 1e-30)), self._first)
        gain_db = self._gain_db(level)
        phase = self._phase(level)
        return 10 ** (gain_db / 20) * np.exp(1j * phase)

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        return self.gain_at(np.abs(x)) * x


@dataclass
class Chain:
    """The two stages in cascade at 28 GHz, and the chain's S-parameters for the band.

    The driver maps the source EMF to the Norton EMF at the driver's collector, the output stage
    maps that EMF to the voltage across the 50 ohm load. Away from 28 GHz the output is the
    drive's compression at 28 GHz times the small-signal S21 at that frequency.
    """

    driver: Stage
    output: Stage
    network: skrf.Network

    def __post_init__(self):
        if self.network.nports != 2:
            raise ModelError("the chain's network needs two ports")
        if not self.network.f[0] <= F0 <= self.network.f[-1]:
            raise ModelError("the chain's S-parameters do not reach 28 GHz")

    def output_amplitude(self, emf):
        """Complex output voltage for the source EMF emf at 28 GHz."""
        return self.output(self.driver(emf))

    def small_signal_gain(self):
        """Transducer gain y/(emf/2) at the least swept drive, complex."""
        emf = self.driver.amplitude[0] / 10
        return self.output_amplitude(emf) / (emf / 2)

    def pout_dbm(self, pin_dbm):
        return load_dbm(self.output_amplitude(emf_of(pin_dbm)))

    def am_am(self, pin_dbm):
        """Gain in dB against available input power."""
        pin_dbm = np.asarray(pin_dbm, dtype=float)
        return self.pout_dbm(pin_dbm) - pin_dbm

    def am_pm(self, pin_dbm):
        """Phase of the output against the small-signal phase, in degrees."""
        emf = emf_of(pin_dbm)
        phase = np.angle(self.output_amplitude(emf) / emf / self.small_signal_gain())
        return np.degrees(phase)

    def p1db_in_dbm(self, start_dbm=-60.0, step_db=0.01):
        """Available input power at which the gain has fallen 1 dB below its small-signal value."""
        top = available_dbm(self.driver.amplitude[-1])
        levels = np.arange(start_dbm, top, step_db)
        if levels.size < 2:
            raise ModelError("the driver's sweep ends below %.1f dBm" % start_dbm)
        drop = 20 * np.log10(np.abs(self.small_signal_gain())) - self.am_am(levels)
        beyond = np.nonzero(drop >= 1.0)[0]
        if beyond.size == 0:
            raise ModelError("the gain never falls by 1 dB within the swept drive (up to %.1f dBm)" % top)
        index = beyond[0]
        if index == 0:
            raise ModelError("the gain is already 1 dB down at the least drive")
        return float(np.interp(1.0, drop[index - 1:index + 1], levels[index - 1:index + 1]))

    def gain_db(self, freq, pin_dbm=None):
        """Gain in dB at the frequencies freq, small-signal or at the drive pin_dbm."""
        s21 = self.network.s[:, 1, 0]
        gain = 20 * np.log10(np.abs(np.interp(freq, self.network.f, s21.real) + 1j * np.interp(freq, self.network.f, s21.imag)))
        if pin_dbm is None:
            return gain
        return gain + self.am_am(pin_dbm) - 20 * np.log10(np.abs(self.small_signal_gain()))


def network_from_columns(freq, s11, s21, s12, s22, name=""):
    """A two-port skrf.Network from complex S-parameter columns against frequency in Hz."""
    freq = np.asarray(freq, dtype=float)
    columns = [np.asarray(column, dtype=complex) for column in (s11, s21, s12, s22)]
    if freq.ndim != 1 or freq.size < 2 or any(column.shape != freq.shape for column in columns):
        raise ModelError("S-parameter columns missing or of unequal length")
    if not (np.all(np.isfinite(freq)) and all(np.all(np.isfinite(column)) for column in columns)):
        raise ModelError("S-parameters hold a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise ModelError("S-parameter frequencies must rise")
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = columns
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=R0, name=name)


def calibration_steps(spread, codes, current, target, bits=6):
    """Codes that the successive-approximation search holds after each of its decisions, when
    the replica current at every code is (1 + spread) times the simulated one. A bit stays set
    while the replica current is still below the target."""
    codes, current = np.asarray(codes, dtype=float), np.asarray(current, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or current.shape != codes.shape or np.any(np.diff(codes) <= 0):
        raise ModelError("the code sweep needs rising codes with one current each")
    if not (np.all(np.isfinite(current)) and np.isfinite(target)):
        raise ModelError("the code sweep holds a non-finite value")
    code, steps = 0, []
    for weight in 2 ** np.arange(bits - 1, -1, -1):
        trial = code + int(weight)
        if np.interp(trial, codes, current) * (1 + spread) < target:
            code = trial
        steps.append(code)
    return steps


def calibration_code(spread, codes, current, target, bits=6):
    """Code that the search settles at (see calibration_steps)."""
    return calibration_steps(spread, codes, current, target, bits)[-1]
