"""RF measurements for the kapa benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 8:
        raise MeasureError("time vector missing or too short")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time vector not finite and increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        out.append(signal)
    return t, out


def harmonic(t, v, f0, t_end, periods, n=1):
    """Complex amplitude of harmonic n of v over whole periods ending at t_end."""
    t, (v,) = _check(t, v)
    t_start = t_end - periods / f0
    if periods < 1 or t_start < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the record")
    grid = np.linspace(t_start, t_end, int(periods * 64) + 1)
    samples = np.interp(grid, t, v)
    phase = np.exp(-2j * np.pi * n * f0 * grid)
    return 2 * np.trapezoid(samples * phase, grid) / (t_end - t_start)


def average(t, v, t_start, t_end):
    t, (v,) = _check(t, v)
    if t_start < t[0] or t_end > t[-1] * (1 + 1e-12) or t_end <= t_start:
        raise MeasureError("window lies outside the record")
    grid = np.linspace(t_start, t_end, 2001)
    return np.trapezoid(np.interp(grid, t, v), grid) / (t_end - t_start)


def power_dbm(amplitude, r=50.0):
    """Power of a sine of complex peak amplitude into r, in dBm."""
    power = abs(amplitude) ** 2 / (2 * r)
    if power <= 0:
        raise MeasureError("no power at this harmonic")
    return 10 * np.log10(power / 1e-3)


def available_dbm(source_amplitude, r=50.0):
    """Available power of an open-circuit source amplitude behind r, in dBm."""
    return power_dbm(source_amplitude / 2, r)


def pae_pct(pout_dbm, pin_dbm, pdc_w):
    if pdc_w <= 0:
        raise MeasureError("DC power must be positive")
    pout = 1e-3 * 10 ** (pout_dbm / 10)
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    return 100 * (pout - pin) / pdc_w


def rollett(s11, s12, s21, s22):
    """Rollett K and the load-side mu for each frequency."""
    s11, s12, s21, s22 = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise MeasureError("S-parameter vectors differ in length or are empty")
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is zero, K is undefined")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def compression(pin_dbm, pout_dbm, db=1.0):
    """Input and output power where gain has fallen db below the smallest drive's.

    Interpolated linearly in gain between drive levels; raises when the sweep never
    compresses that far.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size < 2 or pin.shape != pout.shape:
        raise MeasureError("need at least two drive levels of equal count")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("drive levels must rise")
    drop = (pout - pin)[0] - (pout - pin)
    above = np.nonzero(drop >= db)[0]
    if above.size == 0:
        raise MeasureError("the sweep does not reach %g dB compression" % db)
    i = above[0]
    if i == 0:
        return pin[0], pout[0]
    share = (db - drop[i - 1]) / (drop[i] - drop[i - 1])
    return (pin[i - 1] + share * (pin[i] - pin[i - 1]),
            pout[i - 1] + share * (pout[i] - pout[i - 1]))


def ampm_deg(phase_deg, pin_dbm, limit_dbm):
    """Largest phase change against the smallest drive, over drives up to limit_dbm."""
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    pin = np.asarray(pin_dbm, dtype=float)
    if phase.shape != pin.shape or phase.size < 2:
        raise MeasureError("phase and drive levels differ in length")
    inside = pin <= limit_dbm + 1e-9
    return float(np.max(np.abs(np.degrees(phase[inside] - phase[0]))))


def load_impedance(v_amplitude, i_amplitude):
    """Impedance that a node sees from complex amplitudes of its voltage and the current into the load."""
    if abs(i_amplitude) == 0:
        raise MeasureError("no current at this harmonic")
    return v_amplitude / i_amplitude


def delivered_w(v_amplitude, i_amplitude):
    """Power that complex peak amplitudes of voltage and current carry into a load."""
    return 0.5 * float(np.real(v_amplitude * np.conj(i_amplitude)))


def diode_current_shape(vbe, temp_c):
    """exp((vbe - max(vbe))/Vt): a junction's ideal current over its peak, from its forward voltage."""
    vbe = np.asarray(vbe, dtype=float)
    if vbe.ndim != 1 or vbe.size < 2 or not np.all(np.isfinite(vbe)):
        raise MeasureError("base-emitter voltage missing or not finite")
    if not np.isfinite(temp_c) or temp_c <= -273.15:
        raise MeasureError("temperature %r is not a temperature in degrees C" % temp_c)
    vt = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    return np.exp((vbe - vbe.max()) / vt)


def turn_on_voltage(t, v, i, f0, t_end, periods, share=0.1):
    """Mean of v at the instants where i rises through share of its swing, one per period."""
    t, (v, i) = _check(t, v, i)
    t_start = t_end - periods / f0
    if periods < 1 or t_start < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasureError("window lies outside the record")
    grid = np.linspace(t_start, t_end, int(periods * 256) + 1)
    current = np.interp(grid, t, i)
    voltage = np.interp(grid, t, v)
    low, high = current.min(), current.max()
    if high - low <= 0:
        raise MeasureError("the current does not switch")
    level = low + share * (high - low)
    rising = np.nonzero((current[:-1] < level) & (current[1:] >= level))[0]
    if rising.size < periods - 1:
        raise MeasureError("the current turns on %d times in %d periods" % (rising.size, periods))
    share_step = (level - current[rising]) / (current[rising + 1] - current[rising])
    return float(np.mean(voltage[rising] + share_step * (voltage[rising + 1] - voltage[rising])))


def settling(t, v, f0, t_end, periods, span=1e-9):
    """Drift of the power at f0 over the span that ends at t_end, in dB/ns, and its time constant.

    The power is read over whole periods ending at t_end - span, t_end - span/2 and t_end. The
    time constant, in ns, comes from the ratio of the two half-span changes of an exponential
    settling; it is None where the changes do not shrink with one sign.
    """
    first, middle, last = (power_dbm(harmonic(t, v, f0, t_end - back, periods)) for back in (span, span / 2, 0.0))
    drift = (last - first) / (1e9 * span)
    early, late = middle - first, last - middle
    tau = None
    if early * late > 0 and abs(late) < abs(early):
        tau = 1e9 * (span / 2) / np.log(early / late)
    return drift, tau
