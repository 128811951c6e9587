"""Return losses, mu and |Delta| from the S-parameters that sparams.sp writes for each range."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402

# the band of the return-loss rows, and the span of the stability figures
BAND_HZ = (26e9, 30e9)
STABILITY_HZ = (5e9, 60e9)
F0 = 28e9


def load(path):
    """Frequency and the four complex S-parameters (S11, S21, S12, S22) from a wrdata record:
    for each vector its frequency, real and imaginary columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise rf.MeasureError("cannot read %s: %s" % (path, error))
    if data.shape[1] != 12 or data.shape[0] < 2:
        raise rf.MeasureError("%s has %d columns and %d rows, expected 12 columns" % (path, data.shape[1], data.shape[0]))
    freq = data[:, 0]
    if np.any(data[:, [3, 6, 9]] != freq[:, None]) or np.any(np.diff(freq) <= 0):
        raise rf.MeasureError("%s: the four vectors do not share one rising frequency column" % path)
    if not np.all(np.isfinite(data)):
        raise rf.MeasureError("%s holds a non-finite value" % path)
    s11, s21, s12, s22 = (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4))
    return freq, s11, s21, s12, s22


def within(freq, span, what):
    inside = (freq >= span[0] * (1 - 1e-9)) & (freq <= span[1] * (1 + 1e-9))
    if freq[0] > span[0] * (1 + 1e-9) or freq[-1] < span[1] * (1 - 1e-9) or np.count_nonzero(inside) < 2:
        raise rf.MeasureError("the record does not cover %s (%.3g to %.3g GHz)" % (what, span[0] / 1e9, span[1] / 1e9))
    return inside


def return_loss_db(s):
    return -20 * np.log10(np.abs(s))


def figures(freq, s11, s21, s12, s22):
    """Least input and output return loss in the band, both at 28 GHz, and the least mu and the
    largest |Delta| over the stability span. mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|)
    is the distance from the centre of the Smith chart to the nearest unstable load: mu > 1 alone
    is the condition for unconditional stability."""
    band = within(freq, BAND_HZ, "the return-loss band")
    span = within(freq, STABILITY_HZ, "the stability span")
    if not freq[0] <= F0 <= freq[-1]:
        raise rf.MeasureError("the record does not reach 28 GHz")
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    rl_in, rl_out = return_loss_db(s11), return_loss_db(s22)
    at28 = int(np.argmin(np.abs(freq - F0)))
    worst_in = np.flatnonzero(band)[np.argmin(rl_in[band])]
    worst_mu = np.flatnonzero(span)[np.argmin(mu[span])]
    # names with {r} for the range
    return {
        "rl_in_min_{r}_db": rl_in[band].min(),
        "rl_in_min_{r}_ghz": freq[worst_in] / 1e9,
        "rl_in28_{r}_db": rl_in[at28],
        "rl_out_min_{r}_db": rl_out[band].min(),
        "rl_out28_{r}_db": rl_out[at28],
        "mu_min_{r}": mu[span].min(),
        "mu_min_{r}_ghz": freq[worst_mu] / 1e9,
        "delta_max_{r}": np.abs(delta[span]).max(),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for suffix in ("hi", "lo"):
        path = os.path.join(folder, "sparams_%s.txt" % suffix)
        for name, value in figures(*load(path)).items():
            print("%s = %.5g" % (name.format(r=suffix), value))


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        print("sparams_post: %s" % error, file=sys.stderr)
        sys.exit(1)
