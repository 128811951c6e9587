"""Output power of the whole macro from the record that top.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402

F0 = 28e9
PERIODS = 10
SETTLED_DB_NS = 0.005
FILL_NS = 1.0
FIT_TAU_NS = np.geomspace(0.1, 1000.0, 401)


def load(path):
    """Time, output, source EMF and the share of the set drive time done."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise rf.MeasureError("cannot read %s: %s" % (path, error))
    if data.shape[1] != 6:
        raise rf.MeasureError("%s has %d columns, expected 6" % (path, data.shape[1]))
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def drive_start(t, source):
    on = np.nonzero(np.abs(source) > 0.1 * np.max(np.abs(source)))[0]
    if on.size == 0 or np.max(np.abs(source)) == 0:
        raise rf.MeasureError("the record holds no drive")
    return t[on[0]]


def check_drive(t, source, done):
    """Start and end of the drive; the run must have lasted the deck's set drive time."""
    start = drive_start(t, source)
    end = t[-1]
    if done[-1] < 1 - 1e-3:
        raise rf.MeasureError("the run ended %.2f ns into the drive, at %.0f %% of its set time"
                              % (1e9 * (end - start), 100 * done[-1]))
    if end - start < FILL_NS * 1e-9 + 3 * PERIODS / F0:
        raise rf.MeasureError("the drive lasted %.2f ns, too short to read" % (1e9 * (end - start)))
    return start, end


def measure(path, record=None):
    """Output power and available input power over the last whole periods of the record."""
    t, out, source, done = record or load(path)
    _, end = check_drive(t, source, done)
    pout = rf.power_dbm(rf.harmonic(t, out, F0, end, PERIODS))
    pin = rf.available_dbm(rf.harmonic(t, source, F0, end, PERIODS))
    return pout, pin


def drift(path, record=None):
    """Change of the output power over the last nanosecond of the record, in dB/ns."""
    t, out, source, done = record or load(path)
    _, end = check_drive(t, source, done)
    return rf.settling(t, out, F0, end, PERIODS)[0]


def power_track(t, out, start, end):
    """Output power over each whole period of the drive, after the networks have filled."""
    keep = t >= start - 1 / F0
    t, out = t[keep], out[keep]
    first = start + FILL_NS * 1e-9
    count = int(np.floor((end - first) * F0 * (1 + 1e-9)))
    ends = first + np.arange(1, count + 1) / F0
    ends = ends[ends <= end]
    return ends, np.array([rf.power_dbm(rf.harmonic(t, out, F0, stop, 1)) for stop in ends])


def fit_settling(times, powers):
    """Time constant in ns of p = p_end + step*exp(-t/tau), fitted by least squares over tau."""
    x = 1e9 * (times - times[0])
    best = None
    for tau in FIT_TAU_NS:
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, _, _, _ = np.linalg.lstsq(basis, powers, rcond=None)
        error = float(np.sum((basis @ coefficients - powers) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    return best[1]


def settling(path, record=None):
    """Drift over the last nanosecond in dB/ns, and the fitted time constant in ns."""
    t, out, source, done = record or load(path)
    start, end = check_drive(t, source, done)
    times, powers = power_track(t, out, start, end)
    if times.size < 3 * PERIODS:
        raise rf.MeasureError("only %d whole periods of drive to fit" % times.size)
    return rf.settling(t, out, F0, end, PERIODS)[0], fit_settling(times, powers)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "top_rf.txt")
    print("top_post: reading %s" % path, file=sys.stderr)
    try:
        record = load(path)
        pout, pin = measure(path, record)
        moving, tau = settling(path, record)
    except rf.MeasureError as error:
        print("top_post: %s" % error, file=sys.stderr)
        return 1
    print("pout_drift_db_ns = %.4f" % moving)
    print("pout_tau_ns = %.2f" % tau)
    print("pin_dbm = %.3f" % pin)
    if abs(moving) > SETTLED_DB_NS:
        print("top_post: no output power: at the end of the drive it still moves by %+.4f dB/ns, more than %g "
              "(%.3f dBm unsettled, time constant %.1f ns)" % (moving, SETTLED_DB_NS, pout, tau), file=sys.stderr)
        return 0
    print("pout_dbm = %.3f" % pout)
    print("gain_large_db = %.3f" % (pout - pin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
