"""Known-answer tests of the wiring models."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import wiring  # noqa: E402


def test_microstrip_known_lines():
    print("microstrip: a thin strip in air at w/h = 1 is about 126 ohm; on alumina at w/h = 0.95, 50 ohm")
    z0, e_eff = wiring.microstrip(1.0, 1.0, 0.0, eps=1.0)
    assert z0 == pytest.approx(126.5, abs=0.5)
    assert e_eff == pytest.approx(1.0, abs=1e-9)
    z0, e_eff = wiring.microstrip(0.95, 1.0, 0.0, eps=9.8)
    assert z0 == pytest.approx(50.0, abs=1.0)
    assert e_eff == pytest.approx(6.55, abs=0.1)


def test_microstrip_trends_and_bad_input():
    print("microstrip: wider, thicker or lower strips have less impedance; a zero width fails")
    narrow, _ = wiring.microstrip(2.0, 10.0, 0.0)
    wide, _ = wiring.microstrip(6.0, 10.0, 0.0)
    thick, _ = wiring.microstrip(2.0, 10.0, 3.0)
    low, _ = wiring.microstrip(2.0, 5.0, 0.0)
    assert wide < narrow and thick < narrow and low < narrow
    for bad in ((0.0, 1.0, 0.1), (1.0, 0.0, 0.1), (1.0, 1.0, -0.1)):
        with pytest.raises(ValueError):
            wiring.microstrip(*bad)


def test_inductance_per_length_is_air_impedance_over_c():
    print("per length: a TopMetal2 strip 2 um wide, about 0.55 pH/um, the same whatever the oxide")
    inductance, resistance = wiring.per_length("TopMetal2", 2.0)
    assert inductance * 1e12 == pytest.approx(0.549, abs=0.01)
    z0, e_eff = wiring.microstrip(2.0, wiring.height("TopMetal2"), 3.0, eps=1.0)
    assert inductance == pytest.approx(z0 / wiring.C0 * 1e-6, rel=0.02)
    print("per length: Metal3 thinner than its skin depth takes its sheet resistance, 88 mohm a square")
    _, resistance = wiring.per_length("Metal3", 1.0)
    assert resistance == pytest.approx(0.088, rel=1e-6)


def test_tapped_line_stores_a_third():
    print("taps: one tap at the far end is the whole line; many equal taps store about a third")
    line = lambda x1, x2: [(2.0, abs(x2 - x1))]
    whole, _ = wiring.conductor(wiring.tapped("TopMetal2", 0.0, [100.0], line))
    per_um, _ = wiring.per_length("TopMetal2", 2.0)
    assert whole == pytest.approx(100 * per_um, rel=1e-9)
    taps = [100.0 * (i + 1) / 1000 for i in range(1000)]
    spread, _ = wiring.conductor(wiring.tapped("TopMetal2", 0.0, taps, line))
    assert spread == pytest.approx(whole / 3, rel=0.01)
    print("taps: a feed in the middle of equal taps stores a quarter of an end feed's")
    middle = [x - 50.0 for x in taps]
    centred, _ = wiring.conductor(wiring.tapped("TopMetal2", 0.0, middle, line))
    assert centred == pytest.approx(spread / 4, rel=0.02)


def test_tapped_shares_both_orders():
    print("taps: the order in which taps are given does not matter, and a share above one fails")
    line = lambda x1, x2: [(2.0, abs(x2 - x1))]
    forward = wiring.conductor(wiring.tapped("TopMetal2", 0.0, [10.0, 30.0, 70.0], line))
    backward = wiring.conductor(wiring.tapped("TopMetal2", 0.0, [70.0, 30.0, 10.0], line))
    assert forward == pytest.approx(backward)
    with pytest.raises(ValueError):
        wiring.conductor([("TopMetal2", 2.0, 10.0, 1.5)])


def test_netlist_names_each_port_model():
    print("netlist: the chain's four port models are defined, each a coil with a positive Q")
    text = wiring.netlist()
    for name in ("wire_out_bus", "wire_out_strap", "wire_out_vcas", "wire_drv_base"):
        assert ".subckt %s a b" % name in text
    for line in text.splitlines():
        if line.startswith("xl "):
            q = float(line.split("q=")[1])
            assert q > 0 and math.isfinite(q)


def test_committed_netlist_is_current():
    print("netlist: top/kapa_wiring.sp is what scripts/wiring.py writes today")
    with open(os.path.join(os.path.dirname(HERE), "top", "kapa_wiring.sp")) as handle:
        assert handle.read() == wiring.netlist()
