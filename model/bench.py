"""kapa model bench."""

import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import kapa_model as km  # noqa: E402
import rfmeasure as rf  # noqa: E402
from power28_post import plateaus  # noqa: E402

F0 = 28e9
PERIODS = 20
HOLD_NS = 2.0
EDGE_NS = 0.02
RNORTON = 1e3

# Drive levels (available dBm) that the stages are fitted on, and the steps below the model's
# 1 dB compression point at which the chain is simulated and the model judged.
FIT_DBM = [-40, -30, -25, -21, -18, -15.5, -13.5, -11.5, -9.5, -7.5]
JUDGED_BELOW_DB = [21, 18, 15, 12, 9, 6, 3, 0]

CELLS = ["pa_driver", "pa_out", "cas_bias", "bias_dac", "bias_mirror", "cal_comp"]
NGSPICE_FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|is not a valid|undefined parameter|unable to open")


class BenchError(RuntimeError):
    pass


def say(text):
    print("model: " + text, file=sys.stderr, flush=True)


def envelope(levels_dbm):
    """PWL text of a stepped envelope, each level held HOLD_NS, and the run's stop time."""
    amplitude = km.emf_of(levels_dbm)
    points = ["0n %.6g" % amplitude[0]]
    for index in range(1, len(amplitude)):
        edge = index * HOLD_NS
        points += ["%gn %.6g" % (edge, amplitude[index - 1]), "%gn %.6g" % (edge + EDGE_NS, amplitude[index])]
    stop = len(amplitude) * HOLD_NS
    points.append("%gn %.6g" % (stop, amplitude[-1]))
    return " ".join(points), "%gn" % stop


def deck(name, header, netlist, **fill):
    """A deck from benches/model: its title, the corner's header and the cells, then its body."""
    title, body = (ROOT / "benches" / "model" / (name + ".sp")).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for key, value in fill.items():
        if key not in body:
            raise BenchError("the deck %s has no %s to fill" % (name, key))
        body = body.replace(key, str(value))
    return "%s\n.include \"%s\"\n.include \"%s\"\n%s" % (title, header, netlist, body)


def simulate(name, text, folder):
    """Run one deck in its own ngspice process and return its log."""
    (folder / (name + ".sp")).write_text(text)
    say("simulating %s" % name)
    done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(log)
    fault = NGSPICE_FAULT.search(log)
    if done.returncode != 0 or fault:
        raise BenchError("ngspice failed on %s (%s); see %s" % (name, fault[0].strip() if fault else "exit %d" % done.returncode,
                                                                   folder / (name + ".log")))
    say("%s done" % name)
    return log


def logged(log, pattern, name):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise BenchError("the log of %s holds no %s" % (name, pattern))
    return found


def columns(path, count):
    """The value columns of a wrdata file, each vector's abscissa dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read %s: %s" % (path, error))
    if data.shape[1] != count:
        raise BenchError("%s has %d columns, expected %d" % (path, data.shape[1], count))
    return data


def harmonics(t, envelope_record, *signals):
    """The 28 GHz complex amplitude of each signal at the end of every drive step."""
    ends = plateaus(t, envelope_record)
    return [np.array([rf.harmonic(t, signal, F0, end - 10e-12, PERIODS) for end in ends]) for signal in signals]


def stage_sweeps(path):
    data = columns(path, 10)
    t = data[:, 0]
    source, emf1, emf2, out = harmonics(t, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9])
    return km.Stage.from_sweep(source, emf1), km.Stage.from_sweep(emf2, out)


def chain_sweep(path):
    data = columns(path, 6)
    source, out = harmonics(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
    return source, out


def network(path, name):
    data = columns(path, 12)
    parts = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    return km.network_from_columns(data[:, 0], *parts, name=name)


def code_sweep(log, range_sel):
    number = r"([-+]?\d[\d.]*(?:e[-+]?\d+)?)"
    rows = [(int(code), float(current), float(dv)) for rsel, code, current, dv
            in logged(log, r"^sweep (\d) (\d+) %s %s\s*$" % (number, number), "linear") if int(rsel) == range_sel]
    if len(rows) < 8:
        raise BenchError("the code sweep of range %d has %d points" % (range_sel, len(rows)))
    codes, current, dv = (np.array(column) for column in zip(*rows))
    # The comparator trips where the replica side crosses the reference side.
    crossing = np.nonzero(np.diff(np.sign(dv)) != 0)[0]
    if crossing.size != 1:
        raise BenchError("the comparator's input difference crosses zero %d times over the codes" % crossing.size)
    k = crossing[0]
    target = float(np.interp(0.0, [dv[k + 1], dv[k]], [current[k + 1], current[k]]))
    return codes, current, target


def sources(netlist):
    """Which view of each cell the netlist holds, from the line that heads each extracted cell."""
    text = Path(netlist).read_text()
    views = {}
    for cell in CELLS:
        if not re.search(r"(?im)^\.subckt %s\s" % cell, text):
            raise BenchError("the netlist holds no %s" % cell)
        views[cell] = "extracted" if re.search(r"(?m)^\* %s, extracted by" % cell, text) else "schematic"
    return views


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError("not run by signoff: %s is not set" % error)
    views = sources(netlist)
    say("cells: " + ", ".join("%s %s" % item for item in views.items()))

    # stages apart in both ranges, and the small-signal runs
    fit_pwl, fit_stop = envelope(FIT_DBM)
    runs = {"linear": deck("linear", header, netlist)}
    for range_sel, suffix in ((1, "hi"), (0, "lo")):
        runs["stages_" + suffix] = deck("stages", header, netlist, ENVELOPE=fit_pwl, TSTOP=fit_stop, RANGE=range_sel,
                                        RECORD="stages_%s.txt" % suffix)
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        logs = dict(zip(runs, pool.map(lambda name: simulate(name, runs[name], folder), runs)))

    models, fitted = {}, {}
    for range_sel, suffix in ((1, "hi"), (0, "lo")):
        driver, output = stage_sweeps(folder / ("stages_%s.txt" % suffix))
        models[suffix] = km.Chain(driver, output, network(folder / ("sparams_%s.txt" % suffix), "kapa_" + suffix))
        models[suffix].network.write_touchstone(str(folder / ("kapa_" + suffix)))
        codes, current, target = code_sweep(logs["linear"], range_sel)
        fitted[suffix] = dict(
            driver=[driver.amplitude.tolist(), driver.gain.real.tolist(), driver.gain.imag.tolist()],
            output=[output.amplitude.tolist(), output.gain.real.tolist(), output.gain.imag.tolist()],
            codes=codes.tolist(), replica_a=current.tolist(), target_a=target,
            code=int(logged(logs["stages_" + suffix], r"^code = (\d+)", "stages")[0]))

    # the chain at the judged levels
    hi = models["hi"]
    p1db_in = hi.p1db_in_dbm()
    judged = [p1db_in - below for below in JUDGED_BELOW_DB]
    judged_pwl, judged_stop = envelope(judged)
    simulate("chain", deck("chain", header, netlist, ENVELOPE=judged_pwl, TSTOP=judged_stop), folder)
    source, out = chain_sweep(folder / "chain.txt")
    if source.size != len(judged):
        raise BenchError("the chain's record holds %d drive steps, not %d" % (source.size, len(judged)))
    pin = km.available_dbm(source)
    chain_dbm = km.load_dbm(out)
    model_dbm = km.load_dbm(hi.output_amplitude(source))
    error = model_dbm - chain_dbm
    for level, chain_level, model_level, miss in zip(pin, chain_dbm, model_dbm, error):
        say("pin %7.2f dBm  chain %7.3f dBm  model %7.3f dBm  error %+.3f dB" % (level, chain_level, model_level, miss))
    worst = int(np.argmax(np.abs(error)))
    fitted["judged"] = dict(pin_dbm=pin.tolist(), chain_dbm=chain_dbm.tolist(), model_dbm=model_dbm.tolist())
    fitted["views"] = views
    (folder / "model.json").write_text(json.dumps(fitted, indent=1) + "\n")

    print("model: output power of the model against the chain on transistors (%s)"
          % ", ".join("%s %s" % item for item in views.items()))
    print("pout_err_db = %.4g" % abs(error[worst]))
    print("pout_err_pin_dbm = %.4g" % pin[worst])
    print("chain_comp_top_db = %.4g" % ((chain_dbm[0] - pin[0]) - (chain_dbm[-1] - pin[-1])))
    print("model: figures of the model alone")
    print("p1db_in_dbm = %.4g" % p1db_in)
    print("p1db_dbm = %.4g" % hi.pout_dbm(p1db_in))
    for suffix, chain in models.items():
        top = chain.p1db_in_dbm()
        levels = np.linspace(top - 30, top, 121)
        print("gain28_%s_db = %.4g" % (suffix, chain.gain_db(F0)))
        print("stage_gain28_%s_db = %.4g" % (suffix, 20 * np.log10(abs(chain.small_signal_gain()))))
        print("ampm_%s_deg = %.4g" % (suffix, np.max(np.abs(chain.am_pm(levels)))))
        print("code_%s = %d" % (suffix, fitted[suffix]["code"]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, km.ModelError, rf.MeasureError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
