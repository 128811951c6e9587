"""Known-answer tests of the cal bench's code margin, run in ngspice on the bench's own lines."""

import os
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FIRST = "* least distance of either trimmed code from code 0 or 63"
LAST = "let code_margin = vecmin(margins)"


def margin_lines(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == FIRST]
    ends = [i for i, line in enumerate(lines) if line.strip() == LAST]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise ValueError("the code-margin block is missing from the cal bench")
    return [line.strip() for line in lines[starts[0] + 1:ends[0] + 1]]


def margins(cases, tmp_path):
    # Run the bench's lines once a case in one ngspice deck, and read each printed margin
    with open(os.path.join(ROOT, "benches", "cal.sp")) as bench:
        block = margin_lines(bench.read())
    control = ["op"]
    for code_hi, code_lo in cases:
        control += [f"let code_hi = {code_hi}", f"let code_lo = {code_lo}", *block,
                    'echo "margin = $&code_margin"']
    deck = tmp_path / "margin.sp"
    deck.write_text("code margin\nr1 a 0 1\nv1 a 0 1\n.control\n" + "\n".join(control)
                    + "\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("margin =")]
    assert len(found) == len(cases), run.stdout
    return found


def test_known_margins(tmp_path):
    print("cal margin: eight cases in ngspice")
    cases = [(59, 59), (60, 62), (62, 60), (13, 16), (16, 13), (0, 30), (30, 63), (31, 32)]
    assert margins(cases, tmp_path) == [4, 1, 1, 13, 13, 0, 0, 31]


def test_missing_block_fails():
    with pytest.raises(ValueError):
        margin_lines("* cal bench without the margin\nlet code_hi = 3\n")


def test_garbled_block_fails():
    with pytest.raises(ValueError):
        margin_lines(LAST + "\n" + FIRST + "\n")
