# pa_out bus EM check

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import warnings

import numpy as np

GDS = "build/gds/pa_out.gds"
CELL = "pa_out"
TOPMETAL2 = (134, 0)
WORK = "build/em"
FIT = "em/pa_out_bus_fit.sp"
RECORD = "em/pa_out_bus.json"
LOG = "em/pa_out_bus.log"
COMMAND = "make em (python3 scripts/em_bus.py)"

# stack heights and thicknesses (um)
# From the kit's EM cross-section for the KLayout xsection tool (steps "METAL1 and VIA1",
# "TopMetal2" and "Passivation"). The passivation is deposited conformally, 1.5 um and 0.4 um
# on top and 0.6 um and 0.4 um on the side walls.
METAL1_BOTTOM = 1.04
METAL1_THICK = 0.42
TOPMETAL2_BOTTOM = 11.23
TOPMETAL2_THICK = 3.0
PASSIVATION_TOP = 1.5 + 0.4
PASSIVATION_SIDE = 0.6 + 0.4

# permittivities
# SG13G2 Process Specification, section 1.1 "Main Processing Sequence and Cross-Section
# Schematic", Fig. 1.1.1: eR 4.1 for the inter-metal oxide and 6.6 for the passivation.
EPS_OXIDE = 4.1
EPS_PASSIVATION = 6.6

# conductivities (S/m) from the typical sheet resistances
# SG13G2 Process Specification, section 2.13 "Resistances, Line Width Deltas, Temperature
# Coefficients": TopMetal2 11 mohm/sq at 3.0 um, Metal1 110 mohm/sq at 0.42 um.
SIGMA_TOPMETAL2 = 1 / (0.011 * TOPMETAL2_THICK * 1e-6)
SIGMA_METAL1 = 1 / (0.110 * METAL1_THICK * 1e-6)

# model extent and mesh sizes (um)
MARGIN_END = 20.0
MARGIN_SIDE = 50.0
AIR_ABOVE = 45.0
SIZE_LINE = 1.0
SIZE_FAR = 12.0

F0 = 28.0
RANKS = 2
LOG_FILE = None


def log(message):
    text = "em_bus: " + message
    print(text, flush=True)
    if LOG_FILE:
        LOG_FILE.write(text + "\n")
        LOG_FILE.flush()


def read_line(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(CELL)
    if cell is None:
        raise SystemExit("em_bus: %s holds no cell %s" % (path, CELL))
    layer = layout.find_layer(*TOPMETAL2)
    if layer is None:
        raise SystemExit("em_bus: %s has no TopMetal2 (%d/%d)" % (path, *TOPMETAL2))
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    polygons = list(region.each())
    if len(polygons) != 1:
        raise SystemExit("em_bus: TopMetal2 of %s merges into %d polygons, expected one line" % (CELL, len(polygons)))

    polygon = polygons[0]
    if polygon.holes():
        raise SystemExit("em_bus: the TopMetal2 line has holes")
    dbu = layout.dbu
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    x1, y1, x2, y2 = box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu
    length = x2 - x1
    area = polygon.area() * dbu * dbu
    width = area / length
    rectangle = polygon.is_box()

    # find the vertical edges at both ends for the ports
    ends = []
    for x in (x2, x1):
        spans = [(min(a[1], b[1]), max(a[1], b[1]))
                 for a, b in zip(points, points[1:] + points[:1])
                 if abs(a[0] - x) < 1e-6 and abs(b[0] - x) < 1e-6]
        if len(spans) != 1:
            raise SystemExit("em_bus: the line has no single straight edge at x = %.3f um" % x)
        ends.append((x, spans[0]))

    return {
        "points": points,
        "box": (x1, y1, x2, y2),
        "length": length,
        "width": width,
        "rectangle": rectangle,
        "ends": ends,
        "shapes": db.Region(cell.begin_shapes_rec(layer)).count(),
    }


def grown(points, distance):
    import klayout.db as db

    polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
    region = db.Region(polygon.to_itype(0.001)).sized(int(round(distance / 0.001)))
    hull = list(region.each())[0]
    return [(point.x * 0.001, point.y * 0.001) for point in hull.each_point_hull()]


def prism(occ, points, z, height):
    tags = [occ.addPoint(x, y, z) for x, y in points]
    lines = [occ.addLine(a, b) for a, b in zip(tags, tags[1:] + tags[:1])]
    face = occ.addPlaneSurface([occ.addCurveLoop(lines)])
    extruded = occ.extrude([(2, face)], 0, 0, height)
    return [tag for dim, tag in extruded if dim == 3][0]


def build_mesh(line, path, threads):
    import gmsh

    x1, y1, x2, y2 = line["box"]
    metal1_top = METAL1_BOTTOM + METAL1_THICK
    line_top = TOPMETAL2_BOTTOM + TOPMETAL2_THICK
    field_top = TOPMETAL2_BOTTOM + PASSIVATION_TOP
    cap_top = line_top + PASSIVATION_TOP
    domain = (x1 - MARGIN_END, y1 - MARGIN_SIDE, 0.0, x2 + MARGIN_END, y2 + MARGIN_SIDE, cap_top + AIR_ABOVE)

    gmsh.initialize()
    gmsh.option.setNumber("General.Terminal", 0)
    gmsh.model.add("bus")
    occ = gmsh.model.occ

    # draw the dielectrics and the metals
    dx, dy = domain[3] - domain[0], domain[4] - domain[1]
    oxide = occ.addBox(domain[0], domain[1], 0.0, dx, dy, TOPMETAL2_BOTTOM)
    field = occ.addBox(domain[0], domain[1], TOPMETAL2_BOTTOM, dx, dy, PASSIVATION_TOP)
    cap = prism(occ, grown(line["points"], PASSIVATION_SIDE), TOPMETAL2_BOTTOM, cap_top - TOPMETAL2_BOTTOM)
    passivation = occ.fuse([(3, field)], [(3, cap)])[0]
    air = occ.addBox(domain[0], domain[1], field_top, dx, dy, domain[5] - field_top)
    air = occ.cut([(3, air)], passivation, removeTool=False)[0]
    metal = prism(occ, line["points"], TOPMETAL2_BOTTOM, TOPMETAL2_THICK)
    passivation = occ.cut(passivation, [(3, metal)])[0]
    sheet = occ.addBox(domain[0], domain[1], METAL1_BOTTOM, dx, dy, METAL1_THICK)
    oxide = occ.cut([(3, oxide)], [(3, sheet)])[0]

    # draw one port at each end, from the sheet up to the line
    ports = []
    for x, (ya, yb) in line["ends"]:
        corners = [occ.addPoint(x, ya, metal1_top), occ.addPoint(x, yb, metal1_top),
                   occ.addPoint(x, yb, TOPMETAL2_BOTTOM), occ.addPoint(x, ya, TOPMETAL2_BOTTOM)]
        edges = [occ.addLine(a, b) for a, b in zip(corners, corners[1:] + corners[:1])]
        ports.append(occ.addPlaneSurface([occ.addCurveLoop(edges)]))

    # join everything into one conformal model
    volumes = oxide + passivation + air
    _, children = occ.fragment(volumes, [(2, tag) for tag in ports])
    occ.synchronize()
    kinds = ["oxide"] * len(oxide) + ["passivation"] * len(passivation) + ["air"] * len(air)
    groups = {"oxide": [], "passivation": [], "air": []}
    for kind, parts in zip(kinds, children[:len(volumes)]):
        groups[kind] += [tag for dim, tag in parts if dim == 3]
    port_faces = [[tag for dim, tag in parts if dim == 2] for parts in children[len(volumes):]]

    # sort the faces by where they lie
    tolerance = 1e-3

    def inside(box, limits):
        return all(limits[i] - tolerance <= box[i] and box[i + 3] <= limits[i + 3] + tolerance for i in range(3))

    line_limits = (x1, y1, TOPMETAL2_BOTTOM, x2, y2, line_top)
    sheet_limits = (domain[0], domain[1], METAL1_BOTTOM, domain[3], domain[4], metal1_top)
    taken = {tag for faces in port_faces for tag in faces}
    outer, line_faces, sheet_faces = [], [], []
    for dim, tag in gmsh.model.getEntities(2):
        if tag in taken:
            continue
        box = gmsh.model.getBoundingBox(dim, tag)
        on_outer = any(abs(box[i] - domain[i]) < tolerance and abs(box[i + 3] - domain[i]) < tolerance for i in range(3)) or \
            any(abs(box[i] - domain[i + 3]) < tolerance and abs(box[i + 3] - domain[i + 3]) < tolerance for i in range(3))
        if on_outer:
            outer.append(tag)
        elif inside(box, line_limits):
            line_faces.append(tag)
        elif inside(box, sheet_limits):
            sheet_faces.append(tag)

    attributes = {}
    for number, (name, dim, tags) in enumerate([
            ("oxide", 3, groups["oxide"]), ("passivation", 3, groups["passivation"]), ("air", 3, groups["air"]),
            ("outer", 2, outer), ("line", 2, line_faces), ("sheet", 2, sheet_faces),
            ("port_out", 2, port_faces[0]), ("port_far", 2, port_faces[1])], start=1):
        if not tags:
            raise SystemExit("em_bus: the model has no %s entities" % name)
        gmsh.model.addPhysicalGroup(dim, tags, number, name)
        attributes[name] = number

    # grade the mesh away from the line
    distance_line = gmsh.model.mesh.field.add("Distance")
    gmsh.model.mesh.field.setNumbers(distance_line, "SurfacesList", line_faces + [t for f in port_faces for t in f])
    gmsh.model.mesh.field.setNumber(distance_line, "Sampling", 200)
    near_line = gmsh.model.mesh.field.add("Threshold")
    gmsh.model.mesh.field.setNumber(near_line, "InField", distance_line)
    gmsh.model.mesh.field.setNumber(near_line, "SizeMin", SIZE_LINE)
    gmsh.model.mesh.field.setNumber(near_line, "SizeMax", SIZE_FAR)
    gmsh.model.mesh.field.setNumber(near_line, "DistMin", 1.0)
    gmsh.model.mesh.field.setNumber(near_line, "DistMax", 40.0)
    gmsh.model.mesh.field.setAsBackgroundMesh(near_line)
    gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
    gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
    gmsh.option.setNumber("Mesh.Algorithm3D", 10)
    gmsh.option.setNumber("General.NumThreads", threads)

    # mesh and write in the format Palace reads
    gmsh.model.mesh.generate(3)
    gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
    gmsh.option.setNumber("Mesh.Binary", 1)
    gmsh.write(path)
    tetrahedra = sum(len(tags[0]) for _, tags, _ in [gmsh.model.mesh.getElements(3, v) for _, v in gmsh.model.getEntities(3)])
    gmsh.finalize()
    return attributes, tetrahedra


def write_config(attributes, mesh, output, path, minimum, maximum, step):
    config = {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": output},
        "Model": {"Mesh": mesh, "L0": 1e-6},
        "Domains": {
            "Materials": [
                {"Attributes": [attributes["oxide"]], "Permittivity": EPS_OXIDE},
                {"Attributes": [attributes["passivation"]], "Permittivity": EPS_PASSIVATION},
                {"Attributes": [attributes["air"]], "Permittivity": 1.0},
            ]
        },
        "Boundaries": {
            "Absorbing": {"Attributes": [attributes["outer"]], "Order": 1},
            # Both metals are meshed as holes, so every face is a one-sided slab of the whole
            # thickness (External). Metal1 is thinner than a skin depth, and its top face, which
            # carries nearly all of the return current, then sees about its sheet resistance.
            "Conductivity": [
                {"Attributes": [attributes["line"]], "Conductivity": SIGMA_TOPMETAL2, "Thickness": TOPMETAL2_THICK,
                 "External": True},
                {"Attributes": [attributes["sheet"]], "Conductivity": SIGMA_METAL1, "Thickness": METAL1_THICK,
                 "External": True},
            ],
            "LumpedPort": [
                {"Index": 1, "R": 50.0, "Excitation": 1, "Attributes": [attributes["port_out"]], "Direction": "+Z"},
                {"Index": 2, "R": 50.0, "Excitation": 2, "Attributes": [attributes["port_far"]], "Direction": "+Z"},
            ],
        },
        "Solver": {
            "Order": 2,
            "Device": "CPU",
            "Driven": {
                "Samples": [{"Type": "Linear", "MinFreq": minimum, "MaxFreq": maximum, "FreqStep": step}],
                "AdaptiveTol": 1e-3,
            },
            "Linear": {"Type": "Default", "KSPType": "GMRES", "Tol": 1e-6, "MaxIts": 400},
        },
    }
    with open(path, "w") as handle:
        json.dump(config, handle, indent=2)


def read_sparameters(path):
    if not os.path.exists(path):
        raise SystemExit("em_bus: palace wrote no %s" % path)
    with open(path) as handle:
        header = [name.strip() for name in handle.readline().split(",")]
    data = np.atleast_2d(np.loadtxt(path, delimiter=",", skiprows=1))
    if not header[0].startswith("f (GHz)"):
        raise SystemExit("em_bus: %s starts with column %r, expected f (GHz)" % (path, header[0]))
    frequency = data[:, 0] * 1e9
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    found = set()
    for column, name in enumerate(header):
        match = re.match(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)$", name)
        if not match:
            continue
        i, j = int(match.group(1)) - 1, int(match.group(2)) - 1
        phase_name = "arg(S[%d][%d]) (deg.)" % (i + 1, j + 1)
        if phase_name not in header:
            raise SystemExit("em_bus: %s has %s but no %s" % (path, name, phase_name))
        phase = np.radians(data[:, header.index(phase_name)])
        s[:, i, j] = 10 ** (data[:, column] / 20) * np.exp(1j * phase)
        found.add((i, j))
    if found != {(0, 0), (0, 1), (1, 0), (1, 1)}:
        raise SystemExit("em_bus: %s holds S%s, expected all four of a two-port" % (
            path, sorted((i + 1, j + 1) for i, j in found)))
    return frequency, s


def series(y, frequency):
    omega = 2 * math.pi * frequency
    z = -1 / y[1, 0]
    return {"L": float(z.imag / omega), "R": float(z.real), "Q": float(z.imag / z.real)}


def formula(length):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import wiring

    inductance, resistance = wiring.per_length("TopMetal2", 2.0)
    total = {"L": inductance * length, "R": resistance * length}
    total["Q"] = 2 * math.pi * wiring.F0 * total["L"] / total["R"]
    return total


def read_wiring(path="top/kapa_wiring.sp"):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"\.subckt wire_out_bus a b\s*\n\s*xl a b coil l=([0-9.]+)p q=([0-9.]+)", text)
    if not match:
        raise SystemExit("em_bus: no wire_out_bus coil in %s" % path)
    return float(match.group(1)) * 1e-12, float(match.group(2))


def fit(network, path, line):
    import skrf
    from skrf.vectorFitting import VectorFitting

    # fit a fixed small pole set
    # auto_fit picks out-of-band poles on a band this narrow and returns a useless model, while
    # one real pole and one complex pair, started evenly over the band, fit it to about 1e-6.
    fitting = VectorFitting(network)
    fitting.vector_fit(n_poles_real=1, n_poles_cmplx=1, init_pole_spacing="lin")

    # enforce passivity where the fit allows it
    # A fit over a few GHz can stay non-passive far out of band, so the outcome is logged and
    # written into the subcircuit's header instead of failing the run.
    if not fitting.is_passive():
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fitting.passivity_enforce()
    passive = bool(fitting.is_passive())
    error = fitting.get_rms_error()
    poles = len(fitting.poles)

    # evaluate the fitted model at the centre frequency
    frequency = np.array([F0 * 1e9])
    s = np.zeros((1, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[0, i, j] = fitting.get_model_response(i, j, frequency)[0]
    y = skrf.network.s2y(s, z0=50.0)[0]

    # write the subcircuit under its own header
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    raw = path + ".raw"
    fitting.write_spice_subcircuit_s(raw, fitted_model_name="pa_out_bus_fit")
    with open(raw) as handle:
        body = handle.read()
    os.remove(raw)
    header = [
        "* pa_out out bus, vector-fitted two-port",
        "* Generated file, do not edit: written by scripts/em_bus.py (make em) from an EM solve",
        "* (Palace) of the TopMetal2 out bus in %s over a Metal1 sheet." % GDS,
        "* Line %.2f um long, %.2f um wide. p1 is the out end, p2 the far end (x = %.2f um)," % (
            line["length"], line["width"], line["box"][0]),
        "* each against the Metal1 sheet, 50 ohm reference.",
        "* %d poles, rms error %.2e over %.2f to %.2f GHz." % (poles, error, network.f[0] / 1e9, network.f[-1] / 1e9),
        "* %s" % ("Passive at every frequency." if passive else
                  "Not passive everywhere outside the fitted band, so use it for small-signal runs near 28 GHz only."),
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(header) + body)
    return poles, error, passive, series(y, F0 * 1e9)


def main():
    parser = argparse.ArgumentParser(description="EM check of the pa_out out bus")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--fit", default=FIT)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--log", default=LOG)
    parser.add_argument("--ranks", type=int, default=RANKS)
    parser.add_argument("--fmin", type=float, default=26.0)
    parser.add_argument("--fmax", type=float, default=30.0)
    parser.add_argument("--fstep", type=float, default=0.25)
    args = parser.parse_args()
    start = time.time()
    global LOG_FILE
    os.makedirs(os.path.dirname(args.log) or ".", exist_ok=True)
    LOG_FILE = open(args.log, "w")

    # read the line and its return
    line = read_line(args.gds)
    x1, y1, x2, y2 = line["box"]
    log("%s: TopMetal2 of %s, %d shape(s) merged into one %s" % (
        args.gds, CELL, line["shapes"], "box" if line["rectangle"] else "polygon of %d points" % len(line["points"])))
    log("line x %.3f to %.3f um, y %.3f to %.3f um: length %.2f um, width %.3f um" % (
        x1, x2, y1, y2, line["length"], line["width"]))

    # mesh the model
    os.makedirs(args.work, exist_ok=True)
    mesh = os.path.join(args.work, "bus.msh")
    log("meshing: line over a Metal1 sheet that fills the model, sizes %.1f um at the line, %.1f um far out" % (SIZE_LINE, SIZE_FAR))
    attributes, tetrahedra = build_mesh(line, mesh, args.ranks)
    mesh_time = time.time() - start
    log("mesh: %d tetrahedra in %s (%.0f s)" % (tetrahedra, mesh, mesh_time))

    # solve
    config = os.path.join(args.work, "bus.json")
    output = os.path.join(args.work, "postpro")
    write_config(attributes, mesh, output, config, args.fmin, args.fmax, args.fstep)
    command = ["palace", "-np", str(args.ranks), "-nt", "1", config]
    log("palace: %s, %.2f to %.2f GHz in %.2f GHz steps (adaptive sweep)" % (
        " ".join(command), args.fmin, args.fmax, args.fstep))
    solve_start = time.time()
    with open(os.path.join(args.work, "palace.log"), "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    solve_time = time.time() - solve_start
    if status != 0:
        with open(os.path.join(args.work, "palace.log")) as handle:
            tail = handle.read().splitlines()[-20:]
        for text in tail:
            log("  " + text)
        raise SystemExit("em_bus: palace failed with status %d, see %s/palace.log" % (status, args.work))
    log("palace: done in %.0f s" % solve_time)

    # read the two-port
    import skrf

    frequency, s = read_sparameters(os.path.join(output, "port-S.csv"))
    network = skrf.Network(frequency=frequency, s=s, z0=50.0, f_unit="Hz", name="pa_out_bus")
    network.write_touchstone(os.path.join(args.work, "pa_out_bus"))
    index = int(np.argmin(abs(network.f - F0 * 1e9)))
    solved = series(network.y[index], network.f[index])

    # fit and write the subcircuit
    poles, error, passive, fitted = fit(network, args.fit, line)
    log("fit: %d poles, rms error %.2e, %s, wrote %s" % (poles, error, "passive" if passive else "not passive", args.fit))
    if error > 1e-3 or abs(fitted["L"] / solved["L"] - 1) > 0.02 or abs(fitted["R"] / solved["R"] - 1) > 0.02:
        raise SystemExit("em_bus: the fit does not follow the solve at %.2f GHz (rms error %.2e, L %.1f pH fitted against %.1f pH solved)" % (
            F0, error, fitted["L"] * 1e12, solved["L"] * 1e12))

    # compare with the formula
    # The two-port gives the whole line end to end, while the wiring model is the tapped
    # equivalent seen from the feed. Both share the per-length figures, so the ratios carry over.
    model = formula(line["length"])
    ratio_l = fitted["L"] / model["L"]
    ratio_r = fitted["R"] / model["R"]
    wiring_l, wiring_q = read_wiring()
    log("series branch -1/Y21 at %.2f GHz, far end as port 2:" % F0)
    for label, values in (("EM, fitted", fitted), ("EM, solved points", solved), ("formula", model)):
        log("  %-18s L = %6.1f pH  R = %.3f ohm  Q = %.2f" % (label, values["L"] * 1e12, values["R"], values["Q"]))
    log("  EM/formula: L %.3f, R %.3f" % (ratio_l, ratio_r))
    em_l = wiring_l * ratio_l
    em_q = wiring_q * ratio_l / ratio_r
    log("wire_out_bus: formula %.2f pH, Q %.2f; EM %.2f pH, Q %.2f (%.2fx the formula's inductance)" % (
        wiring_l * 1e12, wiring_q, em_l * 1e12, em_q, ratio_l))
    inside = bool(0.5 <= ratio_l <= 1.5)
    log("EM inductance is %s the 0.5x to 1.5x sensitivity range" % ("inside" if inside else "outside"))

    # write the record
    record = {
        "command": COMMAND,
        "palace": " ".join(command),
        "gds": args.gds,
        "line": {"box_um": line["box"], "length_um": line["length"], "width_um": line["width"]},
        "return": "Metal1 sheet filling the model",
        "ports": "lumped, 50 ohm, from the sheet up to the line at both ends; port 1 at the out end, port 2 at the far end",
        "tetrahedra": tetrahedra,
        "order": 2,
        "ranks": args.ranks,
        "band_ghz": [args.fmin, args.fmax, args.fstep],
        "mesh_s": round(mesh_time, 1),
        "solve_s": round(solve_time, 1),
        "total_s": round(time.time() - start, 1),
        "line_em_fitted": fitted,
        "line_em_solved": solved,
        "line_formula": model,
        "ratio_l": ratio_l,
        "ratio_r": ratio_r,
        "wire_out_bus": {
            "formula": {"L_pH": round(wiring_l * 1e12, 2), "Q": round(wiring_q, 2)},
            "em": {"L_pH": round(em_l * 1e12, 2), "Q": round(em_q, 2)},
            "inside_sensitivity_range": inside,
        },
        "fit": {"poles": poles, "rms_error": float(error), "passive": passive, "subcircuit": args.fit},
    }
    with open(args.record, "w") as handle:
        json.dump(record, handle, indent=2)
    log("done in %.0f s, figures in %s" % (time.time() - start, args.record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
