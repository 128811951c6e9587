"""Figures of the 28 GHz drive sweep from the vectors that power28.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf  # noqa: E402

F0 = 28e9
PERIODS = 20
DRIFT_NS = 1.0
SETTLED_DB_NS = 0.005
COLUMNS = ["rf_out", "source", "envelope", "ivcc", "irep", "idrv", "vcb_ce", "vcb_cb", "vcb_drv",
           "vcoll", "icoll", "vbe_ce", "ivbias", "ivdig", "whole_sweep"]


def load(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise rf.MeasureError("cannot read %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise rf.MeasureError("%s has %s columns, expected %d" % (path, data.shape[1:] or "no", 2 * len(COLUMNS)))
    t = data[:, 0]
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def plateaus(t, envelope):
    """End time of each drive step, from the stepped envelope: the start of each edge, where an
    edge is a run of moving points with no gap over 50 ps, however long the edge lasts."""
    moving = np.nonzero(np.abs(np.diff(envelope)) > 1e-6 * np.max(np.abs(envelope)))[0]
    ends = []
    previous = None
    for index in moving:
        if previous is None or t[index] - t[previous] > 50e-12:
            ends.append(t[index])
        previous = index
    ends.append(t[-1])
    ends = np.array(ends)
    if np.any(np.diff(np.concatenate([[t[0]], ends])) < (PERIODS + 2) / F0):
        raise rf.MeasureError("a drive step is shorter than the measuring window")
    return ends


def whole_sweep(v):
    """Whether the deck ran every drive step, or cut the sweep after its step past 1 dB compression."""
    flag = np.unique(v["whole_sweep"])
    if flag.size != 1 or flag[0] not in (0.0, 1.0):
        raise rf.MeasureError("the whole_sweep column holds %s, not one value of 0 or 1" % flag[:4])
    return bool(flag[0])


def measure(path, vdd, vbias, vdig, temp_c):
    """One row a drive step, read from the record of a whole sweep at path."""
    return measure_record(*load(path), vdd, vbias, vdig, temp_c)


def measure_record(t, v, vdd, vbias, vdig, temp_c, least_steps=8):
    """One row a drive step: powers, efficiencies, phase and the collector's waveform figures.

    PAE counts every current that the macro draws from vcc, the replica's and the reference's
    included; the all-supply efficiency counts vcc, vbias and vdig whole.
    The CE current that marks the turn-on is the first unit's ideal junction current,
    exp(vbe/Vt), from its base voltage: the bench cannot name the device itself on both views.
    It neglects base resistance and high injection, so the turn-on voltage is an estimate.
    """
    ice = rf.diode_current_shape(v["vbe_ce"], temp_c)
    ends = plateaus(t, v["envelope"])
    if ends.size < least_steps:
        raise rf.MeasureError("only %d drive levels in the record" % ends.size)
    rows = []
    for end in ends:
        window_end = end - 10e-12
        start = window_end - PERIODS / F0
        out = rf.harmonic(t, v["rf_out"], F0, window_end, PERIODS)
        source = rf.harmonic(t, v["source"], F0, window_end, PERIODS)
        vcoll = rf.harmonic(t, v["vcoll"], F0, window_end, PERIODS)
        inet = -rf.harmonic(t, v["icoll"], F0, window_end, PERIODS)
        pin = rf.available_dbm(source)
        pout = rf.power_dbm(out)
        drift = tau = None
        if window_end - DRIFT_NS * 1e-9 - PERIODS / F0 >= (rows[-1]["end"] if rows else t[0]):
            drift, tau = rf.settling(t, v["rf_out"], F0, window_end, PERIODS, DRIFT_NS * 1e-9)
        ivcc = rf.average(t, v["ivcc"], start, window_end)
        every = (vdd * ivcc
                 + vbias * rf.average(t, v["ivbias"], start, window_end)
                 + vdig * rf.average(t, v["ivdig"], start, window_end))
        window = (t >= start) & (t <= window_end)
        rows.append(dict(
            pin=pin, pout=pout,
            phase=np.degrees(np.angle(out / source)),
            pae=rf.pae_pct(pout, pin, vdd * ivcc),
            pae_all=rf.pae_pct(pout, pin, every),
            idrv=rf.average(t, v["idrv"], start, window_end),
            irep=rf.average(t, v["irep"], start, window_end),
            zload=rf.load_impedance(vcoll, inet),
            pcoll=rf.delivered_w(vcoll, inet),
            vpeak=np.max(v["vcoll"][window]),
            von=rf.turn_on_voltage(t, v["vcoll"], ice, F0, window_end, PERIODS),
            vcb=max(np.max(v[name][window]) for name in ("vcb_ce", "vcb_cb", "vcb_drv")),
            drift=drift, tau=tau, start=start, end=window_end))
    return rows


def settled(rows, what):
    """Whether the output power had stopped moving at every step that a figure is read from."""
    moving = [row for row in rows if row["drift"] is None or abs(row["drift"]) > SETTLED_DB_NS]
    for row in moving:
        drift = "unknown" if row["drift"] is None else "%+.4f dB/ns" % row["drift"]
        print("power28_post: no figure for %s: at %.1f dBm of drive the output still moves (%s, more than %g)"
              % (what, row["pin"], drift, SETTLED_DB_NS), file=sys.stderr)
    return not moving


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd, vbias, vdig, temp_c = (float(os.environ[name])
                                    for name in ("SIGNOFF_VDD", "SIGNOFF_VBIAS", "SIGNOFF_VDIG", "SIGNOFF_TEMP"))
    except (KeyError, ValueError) as error:
        raise rf.MeasureError("supply voltages or temperature not given: %s" % error)
    print("power28_post: reading %s at vdd %.3f V, vbias %.3f V, vdig %.3f V" % (folder, vdd, vbias, vdig),
          file=sys.stderr)
    t, v = load(os.path.join(folder, "power28.txt"))
    whole = whole_sweep(v)
    rows = measure_record(t, v, vdd, vbias, vdig, temp_c, 8 if whole else 2)
    pin = np.array([row["pin"] for row in rows])
    pout = np.array([row["pout"] for row in rows])
    for row in rows:
        drift = "%+.4f" % row["drift"] if row["drift"] is not None else "   -   "
        tau = "%4.1f" % row["tau"] if row["tau"] is not None else "  - "
        print("power28_post: pin %6.1f dBm  pout %6.2f dBm (drift %s dB/ns, tau %s ns)  pae %5.1f %%"
              "  all supplies %5.1f %%  phase %7.2f deg  idrv %.3f mA  vcb %.3f V  zload %5.1f%+5.1fj ohm"
              % (row["pin"], row["pout"], drift, tau, row["pae"], row["pae_all"], row["phase"], 1e3 * row["idrv"],
                 row["vcb"], row["zload"].real, row["zload"].imag), file=sys.stderr)
    if not whole:
        print("power28_post: the deck cut this sweep after its step past 1 dB compression, so nothing past that"
              " step is read", file=sys.stderr)

    p1db_in, p1db_out = rf.compression(pin, pout, 1.0)
    at_p1db = next(row for row in rows if row["pin"] >= p1db_in)
    to_p1db = [row for row in rows if row["pin"] <= at_p1db["pin"]]
    at_psat = rows[int(np.argmax(pout))]
    if whole:
        rf.compression(pin, pout, 5.0)
        if at_psat["drift"] is None:
            raise rf.MeasureError("the step of saturated power is too short to read its drift")
    at_pae = max(rows, key=lambda row: row["pae"])
    worst = max((row for row in rows if row["drift"] is not None), key=lambda row: abs(row["drift"]))

    # report the settling before the figures that rest on it
    if whole:
        print("psat_drift_db_ns = %.4g" % at_psat["drift"])
        if at_psat["tau"] is not None:
            print("psat_tau_ns = %.4g" % at_psat["tau"])
    print("sweep_drift_db_ns = %.4g" % worst["drift"])
    print("sweep_drift_pin_dbm = %.4g" % worst["pin"])

    # withhold every figure read at a step that still moves
    if settled(rows[:1], "small-signal gain"):
        print("gain_ss_db = %.4g" % (pout[0] - pin[0]))
    if whole and settled(rows, "saturated power and peak PAE"):
        print("psat_dbm = %.4g" % pout.max())
        print("pae_max_pct = %.4g" % at_pae["pae"])
        print("pae_max_pin_dbm = %.4g" % at_pae["pin"])
        print("pae_all_max_pct = %.4g" % max(row["pae_all"] for row in rows))
        print("vcb_sweep_max_v = %.4g" % max(row["vcb"] for row in rows))
    if settled(to_p1db, "figures up to 1 dB compression"):
        idrv_q = rows[0]["idrv"]
        idrv_p1db = np.interp(p1db_in, pin, [row["idrv"] for row in rows])
        print("p1db_dbm = %.4g" % p1db_out)
        print("vcb_max_v = %.4g" % at_p1db["vcb"])
        print("ampm_max_deg = %.4g" % rf.ampm_deg([row["phase"] for row in rows], pin, p1db_in))
        print("idrv_p1db_pct = %.4g" % (100 * (idrv_p1db - idrv_q) / idrv_q))
    if not whole:
        return
    print("irep_psat_ma = %.4g" % (1e3 * at_psat["irep"]))
    if settled([at_psat], "class figures at saturated power"):
        print("vcoll_peak_rel = %.4g" % (at_psat["vpeak"] / vdd))
        print("vcoll_on_v = %.4g" % at_psat["von"])
        print("zload_re_ohm = %.4g" % at_psat["zload"].real)
        print("zload_im_ohm = %.4g" % at_psat["zload"].imag)
        print("net_eff_pct = %.4g" % (100 * 1e-3 * 10 ** (at_psat["pout"] / 10) / at_psat["pcoll"]))

if __name__ == "__main__":
    try:
        main()
    except (rf.MeasureError, StopIteration) as error:
        print("power28_post: %s" % error, file=sys.stderr)
        sys.exit(1)
