"""Inductance models of the drawn core's long RF conductors.

Writes top/kapa_wiring.sp from the drawn geometry of layout/pa_out.tcl and
layout/pa_driver.tcl. Run it again after either script changes:

    python3 scripts/wiring.py [top/kapa_wiring.sp]
"""

import math
import sys

MU0 = 4e-7 * math.pi
C0 = 299792458.0
ETA0 = MU0 * C0
F0 = 28e9
EPS_OXIDE = 4.1

# metal stack, bottom height above the substrate and thickness (um), sheet resistance (ohm/sq)
# From the kit's EM cross-section and its process specification (sections "Layer Thickness
# Values" and "Resistances, Line Width Deltas, Temperature Coefficients").
STACK = {
    "Metal1": (1.04, 0.42, 0.110),
    "Metal2": (2.00, 0.49, 0.088),
    "Metal3": (3.03, 0.49, 0.088),
    "Metal4": (4.06, 0.49, 0.088),
    "Metal5": (5.09, 0.49, 0.088),
    "TopMetal1": (6.43, 2.00, 0.018),
    "TopMetal2": (11.23, 3.00, 0.011),
}

# return plane: a ground sheet at the top of Metal1, or the substrate surface for Metal1 itself
RETURN_TOP = STACK["Metal1"][0] + STACK["Metal1"][1]


def height(layer):
    bottom = STACK[layer][0]
    return bottom if layer == "Metal1" else bottom - RETURN_TOP


def air_impedance(u):
    """Z0 of a microstrip in air at w/h = u (Hammerstad and Jensen, equation for Z01)."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def effective_permittivity(u, eps):
    """Effective permittivity of a zero-thickness strip (Hammerstad and Jensen)."""
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((eps - 0.9) / (eps + 3)) ** 0.053
    return (eps + 1) / 2 + (eps - 1) / 2 * (1 + 10 / u) ** (-a * b)


def thick_width(u, t, eps):
    """Widths w/h corrected for the strip's thickness t/h, for air and for the dielectric."""
    if t <= 0:
        return u, u
    coth = 1 / math.tanh(math.sqrt(6.517 * u))
    du_air = t / math.pi * math.log(1 + 4 * math.e / (t * coth ** 2))
    du_eps = 0.5 * (1 + 1 / math.cosh(math.sqrt(eps - 1))) * du_air
    return u + du_air, u + du_eps


def microstrip(width, h, t, eps=EPS_OXIDE):
    """Z0 (ohm) and effective permittivity of a strip of width, height h and thickness t (um).

    "Accurate Models for Microstrip Computer-Aided Design" (E. Hammerstad and O. Jensen), the
    sections on the static impedance, the effective permittivity and the strip thickness.
    """
    if width <= 0 or h <= 0 or t < 0:
        raise ValueError("a strip needs a positive width and height: w=%s h=%s t=%s" % (width, h, t))
    u1, ur = thick_width(width / h, t / h, eps)
    e_r = effective_permittivity(ur, eps)
    z0 = air_impedance(ur) / math.sqrt(e_r)
    e_eff = e_r * (air_impedance(u1) / air_impedance(ur)) ** 2
    return z0, e_eff


def per_length(layer, width):
    """Series inductance (H/um) and resistance at 28 GHz (ohm/um) of a strip over the return.

    The inductance per length is Z0*sqrt(e_eff)/c, which is the air line's impedance over c.
    The resistance takes the current in one skin depth on the strip's bottom face and both
    edges, or through the whole strip where it is thinner than that; the return's own loss
    is left out.
    """
    bottom, thick, sheet = STACK[layer]
    z0, e_eff = microstrip(width, height(layer), thick)
    inductance = z0 * math.sqrt(e_eff) / C0 * 1e-6
    rho = sheet * thick * 1e-6
    depth = math.sqrt(rho / (math.pi * F0 * MU0)) * 1e6
    if thick <= depth:
        resistance = sheet / width
    else:
        resistance = rho * 1e6 / (depth * (width + 2 * thick))
    return inductance, resistance


def conductor(segments):
    """Inductance (H) and resistance at 28 GHz (ohm) of a conductor seen from its feed.

    segments: (layer, width, length, share) from the feed outwards, share being the part of
    the feed current that the segment carries. Where a conductor feeds equal taps along its
    length, each segment carries the share of the taps beyond it, and the lumped equivalent
    that stores the same energy is the sum of L'*length*share^2 (the same for R).
    """
    inductance = resistance = 0.0
    for layer, width, length, share in segments:
        if length < 0 or not 0 <= share <= 1:
            raise ValueError("bad segment %s" % ((layer, width, length, share),))
        l_per, r_per = per_length(layer, width)
        inductance += l_per * length * share ** 2
        resistance += r_per * length * share ** 2
    return inductance, resistance


def tapped(layer, feed, taps, width_at):
    """Segments of a straight line fed at x = feed, with one equal tap at each x in taps.

    width_at(x1, x2) returns the (width, length) pieces of the line between x1 and x2. Taps on
    both sides of the feed split its current between the two sides by their count.
    """
    segments = []
    for side in ([x for x in taps if x < feed], [x for x in taps if x >= feed]):
        order = sorted(side, key=lambda x: abs(x - feed))
        position = feed
        for index, x in enumerate(order):
            share = (len(order) - index) / len(taps)
            for width, length in width_at(position, x):
                segments.append((layer, width, length, share))
            position = x
    return segments


# ---- pa_out, as layout/pa_out.tcl draws it

PITCH = 10.15
MAP = "oorooooroooorooooroo"
RIGHT = (len(MAP) - 1) * PITCH
OUTPUT_COLUMNS = [i for i, kind in enumerate(MAP) if kind == "o"]

# out bus: TopMetal2 from x = -1 to the out port, whose label spans the last 2 um
BUS_WIDTH = 2.0
BUS_EXIT = RIGHT + 4.0
BUS_FEED = BUS_EXIT - 1.0

# in strap: the input cmims' TopMetal1 plates, joined along each row, 2 um over a replica, and
# a bar at the left end that joins both rows at the in port (x = -9.5, y = 0)
CE_Y = 13.29
CIN_Y = 18.05
STRAP_WIDTH = 22.1
STRAP_NARROW = 2.0
STRAP_FEED_X = -9.5
BAR_WIDTH = 5.0

# vcas bus: Metal3 5.7 um wide along each row at y 4.8 to 10.5, joined across the channel by a
# Metal3 bar 2 um wide at the vcas port
VCAS_WIDTH = 5.7
VCAS_Y = 7.65
VCAS_FEED = RIGHT + 5.6

# a unit's emitter line: Metal3 1 um wide from the CE to its TopVia1 island, then a TopMetal1
# tab 1.64 um wide onto the bypass plate
ISLAND = CIN_Y + 13.55
BYPASS_PLATE = ISLAND + 19.95 - 19.25
EMITTER_WIDTH = 1.0
ISLAND_WIDTH = 1.64
TIE_Y = 17.0
SPINE_WIDTH = 1.0


def strap_pieces(x1, x2):
    """Width pieces of one row's in strap between x1 and x2, narrow over each replica column."""
    narrow = [(i * PITCH - PITCH / 2, i * PITCH + PITCH / 2) for i, kind in enumerate(MAP) if kind == "r"]
    low, high = min(x1, x2), max(x1, x2)
    cuts = sorted({low, high, *[edge for band in narrow for edge in band if low < edge < high]})
    out = []
    for a, b in zip(cuts, cuts[1:]):
        middle = (a + b) / 2
        inside = any(start <= middle <= end for start, end in narrow)
        out.append((STRAP_NARROW if inside else STRAP_WIDTH, b - a))
    return out


def out_bus():
    def pieces(x1, x2):
        return [(BUS_WIDTH, abs(x2 - x1))]

    return tapped("TopMetal2", BUS_FEED, [i * PITCH for i in OUTPUT_COLUMNS], pieces)


def in_strap():
    """Both rows' straps from the in port: the bar up to each row, then the row's taps.

    The port sits at the bar's middle, so each row carries half of the current.
    """
    segments = []
    for row in range(2):
        segments.append(("TopMetal1", BAR_WIDTH, CIN_Y, 0.5))
        for layer, width, length, share in tapped("TopMetal1", STRAP_FEED_X, [i * PITCH for i in OUTPUT_COLUMNS], strap_pieces):
            segments.append((layer, width, length, share * 0.5))
    return segments


def vcas_bus():
    """Both rows' CB base buses from the vcas port, each fed by the join bar and tapped by the
    output units' CB bases (the replicas' bases carry no 28 GHz current)."""
    def pieces(x1, x2):
        return [(VCAS_WIDTH, abs(x2 - x1))]

    segments = []
    for row in range(2):
        segments.append(("Metal3", 2.0, VCAS_Y, 0.5))
        for layer, width, length, share in tapped("Metal3", VCAS_FEED, [i * PITCH for i in OUTPUT_COLUMNS], pieces):
            segments.append((layer, width, length, share * 0.5))
    return segments


def emitter_line():
    """A unit's emitter line, Metal3 from the CE to its island, then TopMetal1 to the bypass."""
    return [
        ("Metal3", EMITTER_WIDTH, ISLAND - CE_Y, 1.0),
        ("TopMetal1", ISLAND_WIDTH, (BYPASS_PLATE + 1.3) - (ISLAND - 0.82), 1.0),
    ]


def base_lead():
    """A unit's Metal2 spine from its input cmim's tie down to the CE base."""
    return [("Metal2", SPINE_WIDTH, TIE_Y - (CE_Y + 1.45), 1.0)]


# ---- pa_driver, as layout/pa_driver.tcl draws it

DRIVER_EMITTERS = 10
DRIVER_PITCH = 1.85


def driver_base():
    """The Metal1 base plate, fed at its left end (the in port at x = 0) by ten emitters' bases."""
    def pieces(x1, x2):
        return [(1.38, abs(x2 - x1))]

    return tapped("Metal1", 0.0, [i * DRIVER_PITCH for i in range(DRIVER_EMITTERS)], pieces)


def driver_collector():
    """The collector plate, fed at the out port near its middle (x = 8.5)."""
    def pieces(x1, x2):
        return [(4.98, abs(x2 - x1))]

    return tapped("Metal1", 8.5, [i * DRIVER_PITCH for i in range(DRIVER_EMITTERS)], pieces)


# ---- netlist

MODELLED = 20.0


def length(segments):
    return sum(segment[2] for segment in segments)


def subckt(name, segments, note):
    inductance, resistance = conductor(segments)
    q = 2 * math.pi * F0 * inductance / resistance
    return [
        "* %s" % note,
        "* %.1f um drawn, %.1f pH and %.3f ohm at 28 GHz as seen from its feed" % (length(segments), inductance * 1e12, resistance),
        ".subckt %s a b" % name,
        "xl a b coil l=%.2fp q=%.2f" % (inductance * 1e12, q),
        ".ends %s" % name,
        "",
    ]


def netlist():
    lines = [
        "* kapa core wiring",
        "",
        "* Generated by scripts/wiring.py from the geometry that layout/pa_out.tcl and",
        "* layout/pa_driver.tcl draw; edit those and run the script again, not this file.",
        "*",
        "* The extraction of the drawn blocks gives capacitance only, so each conductor that carries",
        "* RF current over more than about 20 um is a series coil here, from its drawn length, width",
        "* and layer over a ground sheet at the top of Metal1 (the substrate surface for Metal1",
        "* itself). The inductance per length is that of a microstrip (Hammerstad and Jensen,",
        "* \"Accurate Models for Microstrip Computer-Aided Design\", static impedance, effective",
        "* permittivity and strip thickness) and the loss that of one skin depth on the strip's lower",
        "* face and edges. A conductor that feeds equal taps along its length is the lumped coil that",
        "* stores the same energy. The conductors' capacitance stays in the extraction, so no line",
        "* here carries a shunt capacitance of its own.",
        "",
        "* ---- pa_out, at its ports (instanced by the chain's sections)",
        "",
    ]
    lines += subckt("wire_out_bus", out_bus(),
                    "collector bus and exit, TopMetal2 %.1f um wide, fed at out by %d columns" % (BUS_WIDTH, len(OUTPUT_COLUMNS)))
    lines += subckt("wire_out_strap", in_strap(),
                    "in strap, the TopMetal1 bar and the input cmims' plates of both rows, fed at in")
    lines += subckt("wire_out_vcas", vcas_bus(),
                    "CB base bus, Metal3 %.1f um wide along both rows, fed at vcas by %d CB bases" % (VCAS_WIDTH, len(OUTPUT_COLUMNS) * 2))
    emitter = conductor(emitter_line())
    base = conductor(base_lead())
    lines += [
        "* ---- pa_out, inside the block: not modelled",
        "",
        "* Each unit's emitter line runs %.1f um from its CE to its bypass cmim, about %.0f pH with" % (length(emitter_line()), emitter[0] * 1e12),
        "* %.1f ohm at 28 GHz, and its base lead %.1f um (%.1f pH). The bypass plates reach the" % (emitter[1], length(base_lead()), base[0] * 1e12),
        "* Metal4 gnd bus on a 16 um Metal4 strap in each column, and the gnd buses run the rows'",
        "* length to the gnd port at the left end and to a join at the right end. These lie inside",
        "* the block, where an extracted netlist holds kit devices, resistors and capacitors only,",
        "* so no bench sees them; signoff/pending lists them.",
        "",
        "* ---- pa_driver, at its ports",
        "",
    ]
    lines += subckt("wire_drv_base", driver_base(), "base plate, Metal1, fed at in by ten emitters' bases")
    coll, _ = conductor(driver_collector())
    lines += [
        "* The collector plate is fed at out near its middle, so it stores what %.1f pH would;" % (coll * 1e12),
        "* the emitter strap runs 12 um on TopMetal1, 18.5 um wide, to its bypass. Neither gets a model.",
        "",
    ]
    return "\n".join(lines)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "top/kapa_wiring.sp"
    text = netlist()
    with open(target, "w") as handle:
        handle.write(text)
    print("wiring: wrote %s" % target)
    summary = ""
    for line in text.splitlines():
        if " um drawn, " in line:
            summary = line[2:]
        if line.startswith(".subckt"):
            print("wiring: %s: %s" % (line.split()[1], summary))


if __name__ == "__main__":
    main()
