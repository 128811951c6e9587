"""Run each block's shortest bench at the crossing corners and record what signoff printed."""

import os
import subprocess
import sys
import time

CORNERS = ["x_slow_cold_high", "x_fast_hot_low", "x_ff_wcs", "x_ss_bcs", "x_low_vcc_high_vbias"]
RUNS = [
    ("crossings/kapa.toml", "sparams", "pa_out and the RF chain"),
    ("crossings/kapa.toml", "casbias", "cas_bias"),
    ("crossings/kapa.toml", "comp", "cal_comp"),
    ("crossings/kapa.toml", "cal_drive", "rep_switch's driver mute, with the chain and the bias core"),
    ("crossings/kapa.toml", "cal", "bias_dac, bias_mirror, cal_comp and the search together"),
    ("crossings/pa_driver.toml", "pa_driver", "pa_driver"),
    ("crossings/bias_dac.toml", "dac_codes", "bias_dac", "dac_dnl_mc"),
    ("crossings/bias_mirror.toml", "bias_mirror", "bias_mirror"),
    ("crossings/pa_out.toml", "pa_out", "pa_out", "replica_ratio"),
]
ONE_CORNER_AT_A_TIME = ["dac_codes"]
OUT = "doc/crossings.md"
WIRING = "crossings/wiring-sensitivity.md"


def sim(config, bench, corners, cores, folder):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", folder]
    print("crossings: %s" % " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith((bench + " ", "row "))]
    if done.returncode != 0 and not lines:
        message = (done.stderr.strip() or done.stdout.strip())[-300:]
        lines = ["signoff exited with %d: %s" % (done.returncode, message)]
    return lines


def run(config, bench, cores):
    folder = os.path.join("build", "crossings", "%s_%s" % (os.path.basename(config)[:-5], bench))
    start = time.time()

    # run a bench that has no vcc one corner at a time
    # signoff refuses corners that differ in vdd for a deck that never uses it.
    if bench in ONE_CORNER_AT_A_TIME:
        lines = []
        for corner in CORNERS:
            lines += sim(config, bench, [corner], cores, os.path.join(folder, corner))
    else:
        lines = sim(config, bench, CORNERS, cores, folder)
    return lines, time.time() - start


def main():
    cores = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    text = ["# Crossings", "",
            "This page is written by scripts/crossings.py (`make crossings`), which runs each block's",
            "shortest bench once at the corners of crossings/corners.toml on the netlists that",
            "signoff/kapa.toml and the blocks' own configurations name (extracted where a block is",
            "drawn), and copies what signoff printed. These runs are not part of CI.", ""]
    missing = 0
    for config, bench, blocks, *sampled in RUNS:
        if not os.path.exists(config):
            print("crossings: %s is missing" % config, file=sys.stderr)
            text += ["## %s" % bench, "", "Blocks: %s. Not run, because %s is missing." % (blocks, config), ""]
            missing += 1
            continue
        lines, seconds = run(config, bench, cores)
        text += ["## %s" % bench, "", "Blocks: %s. Run: `signoff sim %s %s`, %.0f s." % (blocks, config, bench, seconds), "",
                 "```"] + lines + ["```", ""]
        if sampled:
            text += ["The block's row, %s, is taken over mismatch samples, which these nominal runs leave out," % sampled[0],
                     "so signoff judges no row here and the figures above are the nominal ones.", ""]

    # copy the wiring sensitivity run, which is recorded by hand
    with open(WIRING) as record:
        text += [record.read()]
    with open(OUT, "w") as page:
        page.write("\n".join(text))
    print("crossings: wrote %s" % OUT)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
