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
import sparams_post  # noqa: E402

F0 = 28e9
PERIODS = 20
EDGE_NS = 0.02
RNORTON = 1e3

# Each drive level is held until the output moves by less than SETTLED_DB_NS, the bar of
# power28, read over the last DRIFT_NS of the step; a sweep that moves more is withheld. Up to
# -27 dBm the stages' bias and temperature do not move with the drive, so 2.5 ns are enough;
# above it the devices' self-heating needs 4 to 5 ns at tt. Every step above -27 dBm is held
# 5 ns, because the low range's driver output at -21.5 dBm wanders within about 0.012 dB with no
# trend, and a 4 ns hold read it as a drift of 0.0063 dB/ns (doc/notes/model-step-wander.md).
SETTLED_DB_NS = 0.005
DRIFT_NS = 1.0


def hold_ns(level_dbm):
    return 2.5 if level_dbm <= -27 else 5.0


# Drive levels (available dBm) that the stages are fitted on, to 3 dB beyond the 1 dB
# compression point (about -20 dBm at tt in both ranges) and a little more. The chain is judged
# halfway (in dB) between neighbouring fit levels, from the lowest up to the compression point,
# so no judged level lies within 1 dB of a fit level.
FIT_DBM = [-48, -43, -38, -34, -30, -27, -24, -21.5, -19.5, -17, -14, -11]
# the error bands of the cascade against the chain's own S21
CASCADE_HZ = (22e9, 30e9)
RANGES = ((1, "hi"), (0, "lo"))

CELLS = ["pa_driver", "pa_out", "cas_bias", "bias_dac", "bias_mirror", "cal_comp"]
NGSPICE_FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|is not a valid|undefined parameter|unable to open")


class BenchError(RuntimeError):
    pass


def say(text):
    print("model: " + text, file=sys.stderr, flush=True)


def envelope(levels_dbm):
    """PWL text of a stepped envelope, each level held for hold_ns(level), and the run's stop time."""
    amplitude = km.emf_of(levels_dbm)
    points = ["0n %.6g" % amplitude[0]]
    edge = 0.0
    for index in range(1, len(amplitude)):
        edge += hold_ns(levels_dbm[index - 1])
        points += ["%gn %.6g" % (edge, amplitude[index - 1]), "%gn %.6g" % (edge + EDGE_NS, amplitude[index])]
    stop = edge + hold_ns(levels_dbm[-1])
    points.append("%gn %.6g" % (stop, amplitude[-1]))
    return " ".join(points), "%gn" % stop


def judged_levels(fit_dbm, p1db_in_dbm):
    """The levels halfway between neighbouring fit levels, up to the 1 dB compression point."""
    fit = np.sort(np.asarray(fit_dbm, dtype=float))
    middle = (fit[:-1] + fit[1:]) / 2
    judged = middle[middle <= p1db_in_dbm + 0.5]
    if judged.size < 3:
        raise BenchError("only %d judged levels lie below the 1 dB compression point (%.2f dBm)" % (judged.size, p1db_in_dbm))
    return judged.tolist()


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


def drifts(t, envelope_record, signal):
    """The drift of the signal's 28 GHz power over the last DRIFT_NS of every drive step, in dB/ns."""
    ends = plateaus(t, envelope_record)
    starts = np.concatenate([[t[0]], ends[:-1]])
    found = []
    for start, end in zip(starts, ends):
        if end - 10e-12 - DRIFT_NS * 1e-9 - PERIODS / F0 < start:
            raise BenchError("a drive step of %.2f ns is too short to read its drift" % (1e9 * (end - start)))
        found.append(rf.settling(t, signal, F0, end - 10e-12, PERIODS, DRIFT_NS * 1e-9)[0])
    return np.array(found)


def settled(name, levels, drift):
    """Refuse a sweep whose output still moves at some step: its readings would not be settled."""
    say("%s: drift at the end of each step (dB/ns): %s" % (name, " ".join("%+.4f" % value for value in drift)))
    moving = np.flatnonzero(np.abs(drift) > SETTLED_DB_NS)
    if moving.size:
        raise BenchError("%s: withheld, the output still moves by %s dB/ns at %s dBm (bar %g)"
                         % (name, ", ".join("%+.4f" % drift[k] for k in moving),
                            ", ".join("%.1f" % levels[k] for k in moving), SETTLED_DB_NS))
    return float(np.max(np.abs(drift)))


def stage_sweeps(path):
    data = columns(path, 10)
    t = data[:, 0]
    source, emf1, emf2, out = harmonics(t, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9])
    drift = np.maximum(np.abs(drifts(t, data[:, 1], data[:, 5])), np.abs(drifts(t, data[:, 1], data[:, 9])))
    return km.Stage.from_sweep(source, emf1), km.Stage.from_sweep(emf2, out), drift


def chain_sweep(path):
    data = columns(path, 6)
    source, out = harmonics(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
    return source, out, drifts(data[:, 0], data[:, 1], data[:, 5])


def network(path, name):
    """The chain's two-port from a record that linear.sp writes as sparams.sp does."""
    freq, *parts = sparams_post.load(path)
    return km.network_from_columns(freq, *parts, name=name)


def block_networks(path):
    """The driver's, the interstage's and the output stage's two-ports from the blocks deck's
    record: for each block S11, S21, S12 and S22, each as frequency, real and imaginary."""
    data = columns(path, 36)
    blocks = []
    for block, name in enumerate(("driver", "interstage", "output")):
        first = 12 * block
        if np.any(data[:, first + 3:first + 12:3] != data[:, [first]]) or np.any(data[:, first] != data[:, 0]):
            raise BenchError("%s: the vectors of the %s do not share one frequency column" % (path, name))
        parts = [data[:, first + 3 * k + 1] + 1j * data[:, first + 3 * k + 2] for k in range(4)]
        blocks.append(km.network_from_columns(data[:, 0], *parts, name=name))
    return blocks


def cascade_error(cascade, chain, band=CASCADE_HZ):
    """Largest difference of |S21| in dB and of its phase in degrees, cascade less chain, in band."""
    if not np.array_equal(cascade.f, chain.f):
        raise BenchError("the cascade and the chain are on different frequencies")
    inside = (chain.f >= band[0] * (1 - 1e-9)) & (chain.f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise BenchError("the S-parameters do not cover %.0f to %.0f GHz" % (band[0] / 1e9, band[1] / 1e9))
    ratio = cascade.s[inside, 1, 0] / chain.s[inside, 1, 0]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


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


def judged_figures(pin, chain_dbm, model_dbm, chain_deg=None, model_deg=None):
    """The model's worst output-power error against the chain, where it lies, and the chain's
    own compression from the first judged level to the last; with the phases (each against its
    own at the first judged level), the model's worst AM-PM error too."""
    pin, chain_dbm, model_dbm = (np.asarray(column, dtype=float) for column in (pin, chain_dbm, model_dbm))
    if pin.ndim != 1 or pin.size == 0 or chain_dbm.shape != pin.shape or model_dbm.shape != pin.shape:
        raise BenchError("the judged levels, the chain's powers and the model's differ in number")
    if not all(np.all(np.isfinite(column)) for column in (pin, chain_dbm, model_dbm)):
        raise BenchError("a judged power is not finite")
    error = model_dbm - chain_dbm
    worst = int(np.argmax(np.abs(error)))
    figures = {"pout_err_db": abs(error[worst]), "pout_err_pin_dbm": pin[worst],
               "chain_comp_top_db": (chain_dbm[0] - pin[0]) - (chain_dbm[-1] - pin[-1])}
    if chain_deg is not None:
        chain_deg, model_deg = np.asarray(chain_deg, dtype=float), np.asarray(model_deg, dtype=float)
        if chain_deg.shape != pin.shape or model_deg.shape != pin.shape or not np.all(np.isfinite(chain_deg - model_deg)):
            raise BenchError("the judged phases are missing or not finite")
        miss = (model_deg - model_deg[0]) - (chain_deg - chain_deg[0])
        miss = (miss + 180) % 360 - 180
        figures["ampm_err_deg"] = float(np.max(np.abs(miss)))
    return figures


def sources(netlist):
    """Which view of each cell the netlist holds, from the line that heads each extracted cell."""
    text = Path(netlist).read_text()
    views = {}
    for cell in CELLS:
        if not re.search(r"(?im)^\.subckt %s\s" % cell, text):
            raise BenchError("the netlist holds no %s" % cell)
        views[cell] = "extracted" if re.search(r"(?m)^\* %s, extracted by" % cell, text) else "schematic"
    return views


def parallel(runs, folder):
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        return dict(zip(runs, pool.map(lambda name: simulate(name, runs[name], folder), runs)))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError("not run by signoff: %s is not set" % error)
    views = sources(netlist)
    say("cells: " + ", ".join("%s %s" % item for item in views.items()))

    # stages apart in both ranges, the chain's and the blocks' small-signal runs
    fit_pwl, fit_stop = envelope(FIT_DBM)
    runs = {"linear": deck("linear", header, netlist), "blocks": deck("blocks", header, netlist)}
    for range_sel, suffix in RANGES:
        runs["stages_" + suffix] = deck("stages", header, netlist, ENVELOPE=fit_pwl, TSTOP=fit_stop, RANGE=range_sel,
                                        RECORD="stages_%s.txt" % suffix)
    logs = parallel(runs, folder)

    models, fitted, figures = {}, {}, {}
    for range_sel, suffix in RANGES:
        driver, output, drift = stage_sweeps(folder / ("stages_%s.txt" % suffix))
        figures["fit_drift_%s_db_ns" % suffix] = settled("stages_" + suffix, FIT_DBM, drift)
        chain_network = network(folder / ("sparams_%s.txt" % suffix), "chain_" + suffix)
        first, between, last = block_networks(folder / ("blocks_%s.txt" % suffix))
        cascade = first ** between ** last
        cascade.name = "kapa_" + suffix
        figures["cascade_err_%s_db" % suffix], figures["cascade_err_%s_deg" % suffix] = cascade_error(cascade, chain_network)
        models[suffix] = km.Chain(driver, output, cascade)
        cascade.write_touchstone(str(folder / ("kapa_" + suffix)))
        codes, current, target = code_sweep(logs["linear"], range_sel)
        fitted[suffix] = dict(
            driver=[driver.amplitude.tolist(), driver.gain.real.tolist(), driver.gain.imag.tolist()],
            output=[output.amplitude.tolist(), output.gain.real.tolist(), output.gain.imag.tolist()],
            codes=codes.tolist(), replica_a=current.tolist(), target_a=target,
            code=int(logged(logs["stages_" + suffix], r"^code = (\d+)", "stages")[0]))

    # the whole chain at the judged levels, both ranges
    judged, runs = {}, {}
    for range_sel, suffix in RANGES:
        judged[suffix] = judged_levels(FIT_DBM, models[suffix].p1db_in_dbm())
        say("%s range judged at %s dBm" % (suffix, ", ".join("%.2f" % level for level in judged[suffix])))
        judged_pwl, judged_stop = envelope(judged[suffix])
        runs["chain_" + suffix] = deck("chain", header, netlist, ENVELOPE=judged_pwl, TSTOP=judged_stop, RANGE=range_sel,
                                       RECORD="chain_%s.txt" % suffix)
    parallel(runs, folder)

    for range_sel, suffix in RANGES:
        source, out, drift = chain_sweep(folder / ("chain_%s.txt" % suffix))
        if source.size != len(judged[suffix]):
            raise BenchError("the %s chain's record holds %d drive steps, not %d" % (suffix, source.size, len(judged[suffix])))
        pin = km.available_dbm(source)
        figures["judged_drift_%s_db_ns" % suffix] = settled("chain_" + suffix, pin, drift)
        model_out = models[suffix].output_amplitude(source)
        chain_dbm, model_dbm = km.load_dbm(out), km.load_dbm(model_out)
        chain_deg, model_deg = np.degrees(np.angle(out / source)), np.degrees(np.angle(model_out / source))
        for level, chain_level, model_level in zip(pin, chain_dbm, model_dbm):
            say("%s pin %7.2f dBm  chain %7.3f dBm  model %7.3f dBm  error %+.3f dB"
                % (suffix, level, chain_level, model_level, model_level - chain_level))
        judgement = judged_figures(pin, chain_dbm, model_dbm, chain_deg, model_deg)
        fitted["judged_" + suffix] = dict(pin_dbm=pin.tolist(), chain_dbm=chain_dbm.tolist(), model_dbm=model_dbm.tolist(),
                                          chain_deg=chain_deg.tolist(), model_deg=model_deg.tolist())
        infix = "" if suffix == "hi" else "_lo"
        figures["pout_err%s_db" % infix] = judgement["pout_err_db"]
        figures["pout_err%s_pin_dbm" % infix] = judgement["pout_err_pin_dbm"]
        figures["chain_comp_top%s_db" % infix] = judgement["chain_comp_top_db"]
        figures["ampm_err_%s_deg" % suffix] = judgement["ampm_err_deg"]
    fitted["judged"] = fitted["judged_hi"]
    fitted["views"] = views
    (folder / "model.json").write_text(json.dumps(fitted, indent=1) + "\n")

    print("model: output power and phase of the model against the chain on transistors, both settled (%s)"
          % ", ".join("%s %s" % item for item in views.items()))
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    print("model: figures of the model alone")
    hi = models["hi"]
    p1db_in = hi.p1db_in_dbm()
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
