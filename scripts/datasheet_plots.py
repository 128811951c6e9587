"""kapa datasheet plots."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power28_post  # noqa: E402
import rfmeasure as rf  # noqa: E402

F0 = 28e9
# vdd, vbias, vdig and temperature of the tt corner
TYPICAL = (1.5, 2.5, 1.2, 27.0)
RANGE_NAMES = {"hi": "high range", "lo": "low range"}


def table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SystemExit("datasheet_plots: cannot read %s: %s" % (path, error))
    if len(rows) < 3:
        raise SystemExit("datasheet_plots: %s holds no records" % path)
    return {name: np.array([float(row[index]) for row in rows[1:]]) for index, name in enumerate(rows[0])}


def save(figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("datasheet_plots: wrote %s" % path.relative_to(ROOT))


def sparams(records):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, suffix in zip(axes, ("hi", "lo")):
        data = table(records / ("gain_freq_%s.csv" % suffix))
        for name, label in (("s21_db", "S21"), ("s11_db", "S11"), ("s22_db", "S22")):
            axis.plot(data["f_ghz"], data[name], label=label)
        axis.axvspan(22, 30, color="0.92")
        axis.set_title(RANGE_NAMES[suffix])
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("dB")
    axes[0].legend(loc="lower right")
    save(figure, "plot_sparams.png", "S-parameters at tt: the model's cascade of the driver's, interstage's and output stage's networks (model bench)")


def power(run):
    t, v = power28_post.load(run / "power28.txt")
    rows = power28_post.measure(run / "power28.txt", *TYPICAL)
    pin = np.array([row["pin"] for row in rows])
    figure, left = plt.subplots(figsize=(5.6, 3.6))
    left.plot(pin, [row["pout"] for row in rows], "o-", label="output power (dBm)")
    left.plot(pin, [row["pout"] - row["pin"] for row in rows], "s-", label="gain (dB)")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm), gain (dB)")
    left.grid(True, alpha=0.4)
    right = left.twinx()
    right.plot(pin, [row["pae"] for row in rows], "^-", color="C2", label="PAE (%)")
    right.set_ylabel("PAE (%)")
    # a step whose output still moves is withheld by power28's rows: ring it in red
    moving = [row for row in rows if row["drift"] is None or abs(row["drift"]) > power28_post.SETTLED_DB_NS]
    if moving:
        left.plot([row["pin"] for row in moving], [row["pout"] for row in moving], "o", markersize=12,
                  markerfacecolor="none", color="red", label="withheld: drift above %g dB/ns" % power28_post.SETTLED_DB_NS)
    lines = left.get_lines() + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize=8)
    state = ("%d of %d steps still moving, ringed" % (len(moving), len(rows)) if moving
             else "every step settled within %g dB/ns" % power28_post.SETTLED_DB_NS)
    save(figure, "plot_power.png", "28 GHz, high range, tt: power28 bench on the extracted core, " + state)
    return t, v, rows


def ampm(records, rows):
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for suffix in ("hi", "lo"):
        data = table(records / ("am_am_pm_%s.csv" % suffix))
        axis.plot(data["pin_dbm"], data["am_pm_deg"], label="model, " + RANGE_NAMES[suffix])
    pin = np.array([row["pin"] for row in rows])
    phase = np.array([row["phase"] for row in rows])
    axis.plot(pin, phase - phase[0], "o", label="power28 bench, high range")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("AM-PM (deg)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    save(figure, "plot_ampm.png", "28 GHz, tt: model from its stage runs; points from the power28 bench, extracted core")


def collector(t, v, rows):
    top = max(rows, key=lambda row: row["pout"])
    window = (t >= top["end"] - 3 / F0) & (t <= top["end"])
    figure, left = plt.subplots(figsize=(5.6, 3.4))
    time_ps = 1e12 * (t[window] - t[window][0])
    left.plot(time_ps, v["vcoll"][window], label="collector voltage (V)")
    left.set_xlabel("time (ps)")
    left.set_ylabel("V")
    left.grid(True, alpha=0.4)
    right = left.twinx()
    right.plot(time_ps, 1e3 * v["icoll"][window], color="C1", label="current into the network (mA)")
    right.set_ylabel("mA")
    lines = left.get_lines() + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], loc="upper right", fontsize=8)
    save(figure, "plot_collector.png", "CB collector at the drive of largest output power, tt, power28 bench, extracted core")


def calibration(records):
    data = table(records / "cal_code_steps.csv")
    spread = table(records / "cal_code_spread.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for suffix in ("hi", "lo"):
        left.step(np.concatenate([[0], data["decision"]]), np.concatenate([[0], data["code_" + suffix]]),
                  where="post", label=RANGE_NAMES[suffix])
        right.plot(spread["spread_pct"], spread["code_" + suffix], ".-", label=RANGE_NAMES[suffix])
    left.set_xlabel("search decision (one comparator clock each)")
    left.set_ylabel("DAC code")
    right.set_xlabel("replica current spread (%)")
    right.set_ylabel("settled DAC code")
    for axis in (left, right):
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=8)
    save(figure, "plot_calibration.png", "tt: the model's search over the replica current that the model bench simulated at every fourth code")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py SIGNOFF_SPEC_FOLDER RECORDS_FOLDER")
    spec, records = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        sparams(records)
        t, v, rows = power(spec / "power28" / "tt")
        ampm(records, rows)
        collector(t, v, rows)
        calibration(records)
    except rf.MeasureError as error:
        raise SystemExit("datasheet_plots: %s" % error)


if __name__ == "__main__":
    main()
