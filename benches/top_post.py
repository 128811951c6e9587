"""Output power of the whole macro from the record that top.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402

F0 = 28e9
PERIODS = 10
DRIVE_NS = 20
SETTLED_DB_NS = 0.05


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise rf.MeasureError("cannot read %s: %s" % (path, error))
    if data.shape[1] != 4:
        raise rf.MeasureError("%s has %d columns, expected 4" % (path, data.shape[1]))
    return data[:, 0], data[:, 1], data[:, 3]


def measure(path):
    """Output power and available input power over the last whole periods of the record.

    The drive must have lasted DRIVE_NS before the reading, because the output stage's bias
    settles under drive.
    """
    t, out, source = load(path)
    end = t[-1]
    on = np.nonzero(np.abs(source) > 0.1 * np.max(np.abs(source)))[0]
    if on.size == 0:
        raise rf.MeasureError("the record holds no drive")
    if end - t[on[0]] < DRIVE_NS * 1e-9 - 2 / F0:
        raise rf.MeasureError("the drive lasted %.2f ns, less than %d ns" % (1e9 * (end - t[on[0]]), DRIVE_NS))
    pout = rf.power_dbm(rf.harmonic(t, out, F0, end, PERIODS))
    pin = rf.available_dbm(rf.harmonic(t, source, F0, end, PERIODS))
    return pout, pin


def drift(path):
    """Change of the output power over the last nanosecond of the record, in dB/ns."""
    t, out, _ = load(path)
    end = t[-1]
    return rf.power_dbm(rf.harmonic(t, out, F0, end, PERIODS)) - rf.power_dbm(rf.harmonic(t, out, F0, end - 1e-9, PERIODS))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("top_post: reading %s" % folder, file=sys.stderr)
    try:
        pout, pin = measure(os.path.join(folder, "top_rf.txt"))
        moving = drift(os.path.join(folder, "top_rf.txt"))
    except rf.MeasureError as error:
        print("top_post: %s" % error, file=sys.stderr)
        return 1
    print("pout_drift_db_ns = %.3f" % moving)
    print("pin_dbm = %.3f" % pin)
    if abs(moving) > SETTLED_DB_NS:
        print("top_post: no output power: after %d ns of drive it still moves by %+.3f dB/ns, more than %g"
              % (DRIVE_NS, moving, SETTLED_DB_NS), file=sys.stderr)
        return 0
    print("pout_dbm = %.3f" % pout)
    print("gain_large_db = %.3f" % (pout - pin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
