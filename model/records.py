"""kapa model records for the datasheet."""

import csv
import json
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kapa_model as km  # noqa: E402

RANGES = ("hi", "lo")
SPREAD_PCT = np.arange(-40, 61, 2)


def stage(sweep):
    amplitude, real, imag = (np.asarray(part, dtype=float) for part in sweep)
    return km.Stage(amplitude, real + 1j * imag)


def load(run):
    """The model of each range and its fitted data, from a run folder of the model bench."""
    try:
        fitted = json.loads((run / "model.json").read_text())
        chains = {suffix: km.Chain(stage(fitted[suffix]["driver"]), stage(fitted[suffix]["output"]),
                                   skrf.Network(str(run / ("kapa_%s.s2p" % suffix))))
                  for suffix in RANGES}
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise km.ModelError("cannot read the model from %s: %s" % (run, error))
    return chains, fitted


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        out.writerows([["%.6g" % value for value in row] for row in rows])
    print("records: wrote %s" % path)


def main(run, folder):
    chains, fitted = load(run)
    folder.mkdir(parents=True, exist_ok=True)

    # AM-AM and AM-PM at 28 GHz, 30 dB below to 3 dB beyond compression
    for suffix, chain in chains.items():
        top = chain.p1db_in_dbm()
        last = min(top + 3, km.available_dbm(chain.driver.amplitude[-1]) - 0.01)
        pin = np.linspace(top - 30, last, 133)
        write(folder / ("am_am_pm_%s.csv" % suffix), ["pin_dbm", "pout_dbm", "gain_db", "am_pm_deg"],
              zip(pin, chain.pout_dbm(pin), chain.am_am(pin), chain.am_pm(pin)))

    # gain against frequency, small-signal and at compression
    for suffix, chain in chains.items():
        network, top = chain.network, chain.p1db_in_dbm()
        db = 20 * np.log10(np.maximum(np.abs(network.s), 1e-12))
        write(folder / ("gain_freq_%s.csv" % suffix), ["f_ghz", "s11_db", "s21_db", "s12_db", "s22_db", "gain_p1db_db"],
              zip(network.f / 1e9, db[:, 0, 0], db[:, 1, 0], db[:, 0, 1], db[:, 1, 1], chain.gain_db(network.f, top)))

    # calibration code against the spread of the replica current, and the search's steps
    sweeps = {suffix: (fitted[suffix]["codes"], fitted[suffix]["replica_a"], fitted[suffix]["target_a"]) for suffix in RANGES}
    write(folder / "cal_code_spread.csv", ["spread_pct", "code_hi", "code_lo"],
          ([spread] + [km.calibration_code(spread / 100, *sweeps[suffix]) for suffix in RANGES] for spread in SPREAD_PCT))
    steps = [km.calibration_steps(0.0, *sweeps[suffix]) for suffix in RANGES]
    write(folder / "cal_code_steps.csv", ["decision", "code_hi", "code_lo"],
          ([index + 1, high, low] for index, (high, low) in enumerate(zip(*steps))))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: records.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except km.ModelError as error:
        print("records: %s" % error, file=sys.stderr)
        sys.exit(1)
