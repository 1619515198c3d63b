# ---------------------------------------------------------------------------
#  test_coil.py   known-answer tests of the coil model generator
# ---------------------------------------------------------------------------

import functools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coil"
GEOMETRY = ROOT / "coil" / "vt_coil.toml"
GENERATOR = ROOT / "coil" / "vt_coil.py"
sys.path.insert(0, str(ROOT / "coil"))

import vt_coil  # noqa: E402

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
UM = 1e-6


@pytest.fixture(scope="module")
def stack():
    return vt_coil.read_stack(vt_coil.default_stack())


def generate(geometry, output, stack_path=None):
    arguments = [sys.executable, str(GENERATOR), str(geometry), "-o", str(output)]
    if stack_path:
        arguments += ["--stack", str(stack_path)]
    return subprocess.run(arguments, capture_output=True, text=True)


def written(geometry, folder, name="coil.spice"):
    output = folder / name
    run = generate(geometry, output)
    assert run.returncode == 0, run.stderr
    return output


def variant(folder, name, old, new):
    text = GEOMETRY.read_text()
    assert old in text
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def evaluate(text, parameters):
    """A resistance expression of the netlist: sums of products of numbers
    and parameter names."""
    total = 0.0
    for term in text.split("+"):
        product = 1.0
        for factor in term.split("*"):
            product *= parameters[factor] if factor in parameters else float(factor)
        total += product
    return total


def parse_netlist(path, **overrides):
    """Element values and couplings, with the subcircuit's parameter defaults
    or the overrides given."""
    values, couplings, parameters = {}, {}, {}
    suffix = {"f": 1e-15, "n": 1e-9}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields[:2] == [".subckt", "vt_coil"]:
            parameters = {name: float(value) for name, value in (field.split("=") for field in fields[5:])}
            parameters.update(overrides)
            continue
        if not fields or fields[0][0] not in "RCLK":
            continue
        if fields[0][0] == "K":
            couplings[(fields[1], fields[2])] = float(fields[3])
            continue
        text = fields[-1].removeprefix("r=")
        if text.startswith("{"):
            value = evaluate(text.strip("{}"), parameters)
        else:
            value = float(text[:-1]) * suffix[text[-1]] if text[-1] in suffix else float(text)
        values[fields[0]] = (fields[1], fields[2], value)
    return values, couplings


def series_inductors(values):
    """Leads and half-turns in netlist order, P to N."""
    return [name for name in values if name[0] == "L" and (name[1].isdigit() or name.startswith("Llead"))]


def mutual(values, couplings, first, second):
    for key in ((first, second), (second, first)):
        if key in couplings:
            return couplings[key] * math.sqrt(values[first][2] * values[second][2])
    return 0.0


# ---------------------------------------------------------------------------
#  Independent estimates
# ---------------------------------------------------------------------------

def polygon(sides, apothem):
    """Corners of the flat-topped polygon, counter-clockwise from the top left."""
    angles = math.pi / 2 + math.pi / sides + 2 * math.pi * np.arange(sides) / sides
    radius = apothem / math.cos(math.pi / sides)
    return [(radius * math.cos(angle), radius * math.sin(angle)) for angle in angles]


def turn_arcs(sides, apothem, top, bottom):
    """A counter-clockwise turn as open arcs, cut open by top and bottom on
    each side of the axis."""
    corners = polygon(sides, apothem)
    left, right = corners[:sides // 2], corners[sides // 2:]
    if bottom == 0:
        return [[(-top, apothem), *left, (0.0, -apothem), *right, (top, apothem)]]
    first = [(-top, apothem), *left, (-bottom, -apothem)]
    second = [(bottom, -apothem), *right, (top, apothem)]
    return [second + first[1:]] if top == 0 else [first, second]


def winding(source, stack, leads=True, gap=True, jog=True):
    """The current path from P to N as directed pieces (points, width,
    thickness), worked out from the geometry file alone: counter-clockwise
    turns, the leads on the outer turn's top side, and at each crossing a
    diagonal inward on the coil's layer and one outward on the underpass."""
    sides = {"octagon": 8, "square": 4}[source["shape"]]
    turns = source["turns"]
    width, spacing, outer = (source[key] * UM for key in ("width_um", "spacing_um", "outer_um"))
    crossing = source["underpass_length_um"] * UM
    lead_length, lead_width, lead_spacing = (source[key] * UM for key in
                                             ("lead_length_um", "lead_width_um", "lead_spacing_um"))
    metal = stack.conductors[source["layer"]]
    underpass = stack.conductors[source["underpass_layer"]]
    drop = (metal.bottom + metal.thickness / 2) - (underpass.bottom + underpass.thickness / 2)
    apothems = [outer / 2 - width / 2 - k * (width + spacing) for k in range(turns)]

    top, bottom = [0.0] * turns, [0.0] * turns
    if gap:
        top[0] = (lead_width + lead_spacing) / 2
    pieces = []
    if jog:
        for k in range(turns - 1):
            # Crossings alternate below and above, and the winding runs to +x below.
            below = k % 2 == 0
            cuts, y, x = (bottom, -1, 1) if below else (top, 1, -1)
            cuts[k] = cuts[k + 1] = crossing / 2
            inner, outer_turn = apothems[k + 1], apothems[k]
            pieces.append(([(-x * crossing / 2, y * outer_turn, 0.0), (x * crossing / 2, y * inner, 0.0)],
                           width, metal.thickness))
            pieces.append(([(-x * crossing / 2, y * inner, -drop), (x * crossing / 2, y * outer_turn, -drop)],
                           width, underpass.thickness))
    for k, apothem in enumerate(apothems):
        for arc in turn_arcs(sides, apothem, top[k], bottom[k]):
            pieces.append(([(x, y, 0.0) for x, y in arc], width, metal.thickness))
    if leads:
        x = (lead_width + lead_spacing) / 2
        far = apothems[0] + width / 2 + lead_length
        pieces.append(([(-x, far, 0.0), (-x, apothems[0], 0.0)], lead_width, metal.thickness))
        pieces.append(([(x, apothems[0], 0.0), (x, far, 0.0)], lead_width, metal.thickness))
    return [(np.array(points), width, thickness) for points, width, thickness in pieces]


def shifted(points, distance, height=0.0):
    """The path moved left of its direction in its plane, corners mitred,
    and up by height."""
    directions = np.diff(points[:, :2], axis=0)
    directions /= np.linalg.norm(directions, axis=1)[:, None]
    normals = np.column_stack([-directions[:, 1], directions[:, 0]])
    moves = [normals[0]]
    for before, after in zip(normals[:-1], normals[1:]):
        bisector = (before + after) / np.linalg.norm(before + after)
        moves.append(bisector / (bisector @ after))
    moves.append(normals[-1])
    result = points.copy()
    result[:, :2] += distance * np.array(moves)
    result[:, 2] += height
    return result


def path_neumann(first, second, order=64):
    """Double line integral of dl1.dl2/r over two open polygonal filaments."""
    nodes, weights = np.polynomial.legendre.leggauss(order)
    nodes, weights = (nodes + 1) / 2, weights / 2
    starts = second[:-1]
    steps = second[1:] - second[:-1]
    lengths = np.linalg.norm(steps, axis=1)
    units = steps / lengths[:, None]
    total = 0.0
    for a, b in zip(first[:-1], first[1:]):
        points = a + nodes[:, None] * (b - a)
        offset = points[:, None, :] - starts[None]
        along = np.einsum("nsk,sk->ns", offset, units)
        across = np.sqrt(np.maximum(np.einsum("nsk,nsk->ns", offset, offset) - along ** 2, 1e-30))
        inner = np.arcsinh((lengths[None] - along) / across) + np.arcsinh(along / across)
        total += np.einsum("n,ns,s->", weights, inner, units @ (b - a))
    return MU0 / (4 * math.pi) * total


def neumann_inductance(pieces, across=6, through=2):
    """DC inductance of the pieces in series, each split into uniform filaments."""
    filaments = []
    for points, width, thickness in pieces:
        spread = 0.2235 * (width / across + thickness / through)
        for i in range(across):
            for j in range(through):
                offset = width * ((i + 0.5) / across - 0.5)
                height = thickness * ((j + 0.5) / through - 0.5)
                filaments.append((shifted(points, offset, height), shifted(points, offset + spread, height),
                                  across * through))
    total = 0.0
    for k, (path, beside, count) in enumerate(filaments):
        total += path_neumann(path, beside) / count ** 2
        for other, _, other_count in filaments[k + 1:]:
            total += 2 * path_neumann(path, other) / (count * other_count)
    return total


def rectangle_gmd(side1, side2):
    """Geometric mean distance of a rectangle from itself, Maxwell's closed form."""
    ratio = side1 / side2
    return math.exp(0.5 * math.log(side1 ** 2 + side2 ** 2)
                    - ratio ** 2 / 12 * math.log(1 + 1 / ratio ** 2)
                    - 1 / (12 * ratio ** 2) * math.log(1 + ratio ** 2)
                    + 2 * ratio / 3 * math.atan(1 / ratio) + 2 / (3 * ratio) * math.atan(ratio) - 25 / 12)


def parallel_filaments(first, second, distance):
    """Grover's closed form: the Neumann integral over two parallel filaments
    spanning the intervals first and second of their common direction."""
    def primitive(s):
        return s * math.asinh(s / distance) - math.hypot(s, distance)
    (a1, a2), (b1, b2) = first, second
    return MU0 / (4 * math.pi) * (primitive(a2 - b1) - primitive(a1 - b1)
                                  - primitive(a2 - b2) + primitive(a1 - b2))


def elliptic(k):
    a, b, c = 1.0, math.sqrt(1 - k * k), k
    total, n = c * c / 2, 0
    while abs(c) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        n += 1
        total += 2 ** (n - 1) * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def circles_mutual(a, b):
    k = math.sqrt(4 * a * b) / (a + b)
    first, second = elliptic(k)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * first - 2 / k * second)


def impedance(netlist, frequencies, temperature=25.0):
    points, _ = vt_coil.differential_impedance(netlist, frequencies, temperature)
    return points


# ---------------------------------------------------------------------------
#  Oxide capacitance
# ---------------------------------------------------------------------------

def test_plate_capacitance_is_parallel_plate():
    plate = vt_coil.read_stack(CASES / "plate.itf")
    conductor = plate.conductors["Plate"]
    assert conductor.bottom == pytest.approx(2.0 * UM)

    area = (5000 * UM) ** 2
    expected = EPS0 * 3.9 * area / (2.0 * UM)
    column = vt_coil.column_capacitance(plate, 0.0, conductor.bottom)
    assert column * area == pytest.approx(expected, rel=1e-6)

    line = vt_coil.line_capacitance(plate, conductor, 0.0, 5000 * UM, (1.0, 1.0)) * 5000 * UM
    assert line == pytest.approx(expected, rel=0.01)
    assert line > expected


def test_kit_stack_capacitance_per_area(stack):
    metal = stack.conductors["TopMetal2"]
    assert metal.bottom == pytest.approx(11.63 * UM, abs=1e-9)

    # Sums of thickness over ER typed from the kit's stack table
    to_substrate = EPS0 / ((10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85) * UM)
    to_poly = EPS0 / (10.67 / 4.1 * UM)
    assert vt_coil.column_capacitance(stack, 0.0, metal.bottom) == pytest.approx(to_substrate, rel=0.01)
    assert to_substrate == pytest.approx(3.180e-6, rel=1e-3)
    poly = stack.conductors["GatPoly"]
    assert vt_coil.column_capacitance(stack, poly.top, metal.bottom) == pytest.approx(to_poly, rel=0.01)


# ---------------------------------------------------------------------------
#  Low-frequency inductance
# ---------------------------------------------------------------------------

@functools.cache
def reference_inductance(geometry, **items):
    stack = vt_coil.read_stack(vt_coil.default_stack())
    return neumann_inductance(winding(tomllib.loads(geometry.read_text()), stack, **items))


@pytest.mark.parametrize("geometry", [GEOMETRY, CASES / "square3.toml"], ids=["committed", "square3"])
def test_low_frequency_inductance_matches_neumann(geometry, tmp_path):
    netlist = written(geometry, tmp_path)
    (z,) = impedance(netlist, [1e8])
    simulated = z.imag / (2 * math.pi * 1e8)
    assert simulated == pytest.approx(reference_inductance(geometry), rel=0.05)


# The crossing's two diagonals pass 5.3 um apart, where the model's three
# strands are coarse, hence the wider tolerance of the jog.
@pytest.mark.parametrize("item, tolerance", [("leads", 0.02), ("gap", 0.02), ("jog", 0.10)])
def test_item_inductance_matches_neumann(item, tolerance, stack):
    # Each item's share of the low-frequency L, as the model's partial sums
    # and as the independent filament sum give it.
    geometry = vt_coil.load_geometry(GEOMETRY, stack)
    whole = vt_coil.build_model(geometry, stack).summary["inductance_dc"]
    without = vt_coil.build_model(geometry, stack, [item]).summary["inductance_dc"]
    reference = reference_inductance(GEOMETRY) - reference_inductance(GEOMETRY, **{item: False})
    assert abs(reference) > 0.003 * whole
    assert whole - without == pytest.approx(reference, rel=tolerance)


# ---------------------------------------------------------------------------
#  Leads
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def leads(tmp_path_factory):
    """The committed netlist's values, and the leads' dimensions."""
    netlist = written(GEOMETRY, tmp_path_factory.mktemp("leads"))
    source = tomllib.loads(GEOMETRY.read_text())
    size = {key: source[key] * UM for key in ("lead_length_um", "lead_width_um", "lead_spacing_um",
                                              "width_um", "outer_um")}
    size["run"] = size["lead_length_um"] + size["width_um"] / 2
    return netlist, size


def test_lead_self_inductance_is_grover(leads, stack):
    netlist, size = leads
    values, _ = parse_netlist(netlist)
    thickness = stack.conductors["TopMetal2"].thickness
    gmd = rectangle_gmd(size["lead_width_um"], thickness)
    expected = parallel_filaments((0, size["run"]), (0, size["run"]), gmd)
    assert values["Lleadp"][2] == pytest.approx(expected, rel=0.01)
    assert values["Lleadn"][2] == pytest.approx(expected, rel=0.01)


def test_lead_mutual_inductance_is_grover(leads):
    netlist, size = leads
    values, couplings = parse_netlist(netlist)
    width, pitch = size["lead_width_um"], size["lead_width_um"] + size["lead_spacing_um"]

    # Uniform current across each lead, as filaments 0.5 um apart
    offsets = width * ((np.arange(40) + 0.5) / 40 - 0.5)
    expected = np.mean([parallel_filaments((0, size["run"]), (0, size["run"]), pitch + b - a)
                        for a in offsets for b in offsets])
    # The leads carry the current in opposite directions.
    assert mutual(values, couplings, "Lleadp", "Lleadn") == pytest.approx(-expected, rel=0.01)


def test_lead_resistance_is_sheet_times_squares(leads):
    netlist, size = leads
    text = netlist.read_text()
    squares = size["run"] / size["lead_width_um"]
    for name in ("Rleadp", "Rleadn"):
        assert re.search(rf"^{name} .* r={{rsq_tm2\*{squares:g}}}", text, re.MULTILINE), name
        values, _ = parse_netlist(netlist, rsq_tm2=0.0145)
        assert values[name][2] == pytest.approx(0.0145 * squares, rel=1e-5)


def test_lead_capacitance_is_plate_and_fringe(leads):
    netlist, size = leads
    values, _ = parse_netlist(netlist)
    width, spacing, run = size["lead_width_um"], size["lead_spacing_um"], size["run"]

    # TopMetal2 over the GatPoly shield: 10.67 um of 4.1 oxide, from the kit's
    # stack table, the plate eps0 er A / t and the Meijs-Fokkema fringe at
    # each edge, the edge facing the other lead screened by s / (s + h).
    height, thickness, permittivity = 10.67 * UM, 3.0 * UM, EPS0 * 4.1
    plate = permittivity * width * run / height
    edge = permittivity * run * 0.5 * (0.77 + 1.06 * (width / height) ** 0.25
                                       + 1.06 * (thickness / height) ** 0.5)
    expected = plate + edge * (1 + spacing / (spacing + height))
    assert values["Cgp"][2] == pytest.approx(expected / 2, rel=0.01)
    assert values["Cgn"][2] == pytest.approx(expected / 2, rel=0.01)

    wall = permittivity * thickness * size["lead_length_um"] / spacing
    assert values["Cw_P_N"][2] == pytest.approx(wall / 2, rel=0.01)


def test_lead_crowding_loop_takes_the_other_leads_flux(leads):
    netlist, size = leads
    values, couplings = parse_netlist(netlist)
    width, pitch = size["lead_width_um"], size["lead_width_um"] + size["lead_spacing_um"]
    edge = size["outer_um"] / 2

    # Flux of lead N through the strip of lead P beyond the turn: the
    # Neumann integral of each filament of N with the strip's two long edges.
    strip = (edge, edge + size["lead_length_um"])
    lead = (edge - size["width_um"] / 2, edge + size["lead_length_um"])
    flux = np.mean([parallel_filaments(strip, lead, pitch + offset - width / 2)
                    - parallel_filaments(strip, lead, pitch + offset + width / 2)
                    for offset in width * ((np.arange(40) + 0.5) / 40 - 0.5)])
    assert mutual(values, couplings, "Lleadn", "Lcp") == pytest.approx(flux, rel=0.02)
    assert mutual(values, couplings, "Lleadp", "Lcn") == pytest.approx(flux, rel=0.02)
    assert values["Lcp"][2] == pytest.approx(MU0 * size["lead_length_um"] * math.log(4) / math.pi, rel=1e-5)


# ---------------------------------------------------------------------------
#  Skin loops
# ---------------------------------------------------------------------------

def bessel(order, argument, terms=60):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (argument / 2) ** (2 * m + order)
               for m in range(terms))


def filament_impedance(points, gmd, resistance, frequency):
    """Series impedance per length of a conductor split into equal parallel
    filaments at points, each of self distance gmd and resistance per
    length, with the uniform-current inductance."""
    distance = np.hypot(*(points[:, None, :] - points[None, :, :]).transpose(2, 0, 1))
    np.fill_diagonal(distance, gmd)
    inductance = -MU0 / (2 * math.pi) * np.log(distance)
    omega = 2 * math.pi * frequency
    current = np.linalg.solve(resistance * np.eye(len(points)) + 1j * omega * inductance, np.ones(len(points)))
    return 1 / current.sum(), inductance.mean()


def strip_solution(width, thickness, sheet, frequency, across=60, through=12):
    """Change of an isolated strip's R and L per length from DC, on a uniform grid."""
    x, z = np.meshgrid((np.arange(across) + 0.5) * width / across,
                       (np.arange(through) + 0.5) * thickness / through, indexing="ij")
    points = np.column_stack([x.ravel(), z.ravel()])
    cell = (width / across) * (thickness / through)
    impedance, inductance = filament_impedance(points, rectangle_gmd(width / across, thickness / through),
                                               sheet * thickness / cell, frequency)
    return impedance.real - sheet / width, impedance.imag / (2 * math.pi * frequency) - inductance


def test_filament_grid_matches_bessel_for_a_wire():
    # Round wire of radius 2 skin depths: R from the Bessel solution
    # (k a / 2) J0(k a) / J1(k a) with k = (1 - j) / delta.
    frequency, resistivity = 1e9, 1.7e-8
    delta = math.sqrt(2 * resistivity / (2 * math.pi * frequency * MU0))
    radius, count = 2 * delta, 40
    step = 2 * radius / count
    grid = (np.arange(count) + 0.5) * step - radius
    x, y = np.meshgrid(grid, grid, indexing="ij")
    inside = x ** 2 + y ** 2 < radius ** 2
    points = np.column_stack([x[inside], y[inside]])
    impedance, _ = filament_impedance(points, rectangle_gmd(step, step), resistivity / step ** 2, frequency)
    argument = (1 - 1j) / delta * radius
    exact = (argument / 2 * bessel(0, argument) / bessel(1, argument)).real
    assert impedance.real / (resistivity / (math.pi * radius ** 2)) == pytest.approx(exact, rel=0.01)
    assert exact > 1.2


@pytest.mark.parametrize("loop, conductor, width", [("Ls1a", "L1a", 12.0), ("Lsp", "Lleadp", 20.0)])
# One loop is fitted at the typical corner, so it strays at the others.
@pytest.mark.parametrize("sheet, temperature, tolerance", [(0.011, 25.0, 0.02), (0.0145, 125.0, 0.15)])
def test_skin_loop_matches_the_strip(loop, conductor, width, sheet, temperature, tolerance, tmp_path):
    netlist = written(GEOMETRY, tmp_path)
    values, couplings = parse_netlist(netlist, rsq_tm2=sheet)
    squares = float(re.search(rf"^R{conductor[1:]} .*rsq_tm2\*([0-9.]+)", netlist.read_text(), re.MULTILINE)[1])
    length = squares * width * UM
    scale = 1 + 3.8e-3 * (temperature - 27)

    frequency = 2.44e9
    omega = 2 * math.pi * frequency
    coupled = mutual(values, couplings, conductor, loop)
    resistance, inductance = values["R" + loop[1:]][2] * scale, values[loop][2]
    reflected = omega ** 2 * coupled ** 2 / (resistance + 1j * omega * inductance)
    change_r, change_l = strip_solution(width * UM, 3.0 * UM, sheet * scale, frequency)
    assert change_r > 0.05 * sheet * scale / (width * UM)
    assert reflected.real / length == pytest.approx(change_r, rel=tolerance)
    assert reflected.imag / omega / length == pytest.approx(change_l, rel=tolerance)


# ---------------------------------------------------------------------------
#  Sheet resistance parameters
# ---------------------------------------------------------------------------

def series_squares(source):
    """TopMetal2 and TopMetal1 squares from P to N, from the geometry alone."""
    sides = {"octagon": 8, "square": 4}[source["shape"]]
    turns = source["turns"]
    width, spacing, outer = (source[key] * UM for key in ("width_um", "spacing_um", "outer_um"))
    crossing = source["underpass_length_um"] * UM
    pitch = width + spacing
    perimeter = sum(2 * sides * (outer / 2 - width / 2 - k * pitch) * math.tan(math.pi / sides)
                    for k in range(turns))
    diagonal = math.hypot(crossing, pitch)
    gap = (source["lead_width_um"] + source["lead_spacing_um"]) * UM
    top = (perimeter - gap - (turns - 1) * (2 * crossing - diagonal)) / width
    lead = (source["lead_length_um"] * UM + width / 2) / (source["lead_width_um"] * UM)
    return top + 2 * lead, (turns - 1) * diagonal / width


@pytest.mark.parametrize("parameter, values", [("rsq_tm2", (0.0075, 0.0145)), ("rsq_tm1", (0.015, 0.021))])
def test_resistance_follows_sheet_parameter(parameter, values, tmp_path):
    netlist = written(GEOMETRY, tmp_path)
    temperature = 125.0
    low, high = (vt_coil.differential_impedance(netlist, [1e8], temperature,
                                                parameters={parameter: value})[0][0] for value in values)
    squares = dict(zip(("rsq_tm2", "rsq_tm1"), series_squares(tomllib.loads(GEOMETRY.read_text()))))
    expected = (values[1] - values[0]) * squares[parameter] * (1 + 3800e-6 * (temperature - 27))
    assert high.real - low.real == pytest.approx(expected, rel=0.02)


def test_unknown_parameter_fails(tmp_path):
    netlist = written(GEOMETRY, tmp_path)
    with pytest.raises(vt_coil.CoilError, match="--param: vt_coil has no parameter rsq_tm3"):
        vt_coil.differential_impedance(netlist, [1e8], parameters={"rsq_tm3": 0.01})


# ---------------------------------------------------------------------------
#  Patterned ground shield
# ---------------------------------------------------------------------------

def plate_admittance(values, k, omega, shielded):
    if shielded:
        return 1 / (1 / (1j * omega * values[f"Cg{k}"][2]) + values[f"Rg{k}"][2])
    silicon = 1 / values[f"Rb{k}"][2] + 1j * omega * values[f"Cs{k}"][2]
    return 1 / (1 / (1j * omega * values[f"Cb{k}"][2]) + 1 / silicon)


def test_shield_raises_q(tmp_path):
    frequency = 2.44e9
    omega = 2 * math.pi * frequency
    with_shield = written(GEOMETRY, tmp_path, "on.spice")
    without = written(variant(tmp_path, "off.toml", "shield               = true",
                              "shield               = false"), tmp_path, "off.spice")
    (z_on,), (z_off,) = impedance(with_shield, [frequency]), impedance(without, [frequency])
    assert z_on.imag / z_on.real > z_off.imag / z_off.real

    # The extra conductance must be the plate loss, with the node voltages
    # falling linearly in inductance from +1/2 at P to -1/2 at N.
    on, _ = parse_netlist(with_shield)
    off, _ = parse_netlist(without)
    chain = series_inductors(on)
    plates = [name[2:] for name in on if name.startswith("Cg")]
    assert len(chain) == 6 and plates == ["p", "0", "1", "2", "3", "4", "n"]
    share = np.concatenate([[0.0], np.cumsum([on[name][2] for name in chain])])
    voltage = 0.5 - share / share[-1]
    expected = sum((plate_admittance(off, k, omega, False) - plate_admittance(on, k, omega, True)).real
                   * v * v for k, v in zip(plates, voltage))
    simulated = (1 / z_off - 1 / z_on).real
    assert expected > 0
    assert simulated == pytest.approx(expected, rel=0.25)


# ---------------------------------------------------------------------------
#  Current crowding
# ---------------------------------------------------------------------------

def test_crowding_raises_resistance(tmp_path):
    netlist = written(GEOMETRY, tmp_path)
    low, high = impedance(netlist, [1e8, 5e9])
    assert high.real > 1.2 * low.real

    # Without capacitors the chain carries one current, so the rise is the
    # loop loss w^2 M^2 Rc / (Rc^2 + w^2 Lc^2) of each crowding and skin loop.
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("C")))
    values, couplings = parse_netlist(bare)
    chain = series_inductors(values)
    halves = [name for name in chain if name[1].isdigit()]
    loops = [name for name in values if name.startswith(("Lc", "Ls"))]
    assert loops[:4] == ["Lc1", "Lc2", "Lcp", "Lcn"] and len(loops) == 10

    def loop_loss(omega):
        total = 0.0
        for loop in loops:
            coupled = sum(mutual(values, couplings, conductor, loop) for conductor in chain)
            resistance, inductance = values["R" + loop[1:]][2], values[loop][2]
            total += omega ** 2 * coupled ** 2 * resistance / (resistance ** 2 + (omega * inductance) ** 2)
        return total

    bare_low, bare_high = impedance(bare, [1e8, 5e9], temperature=27.0)
    expected = loop_loss(2 * math.pi * 5e9) - loop_loss(2 * math.pi * 1e8)
    assert expected > 0.3 * bare_low.real
    assert bare_high.real - bare_low.real == pytest.approx(expected, rel=0.05)

    # Each loop's mutual against the flux of coaxial circles of equal perimeter
    source = tomllib.loads(GEOMETRY.read_text())
    width, spacing, outer = (source[key] * UM for key in ("width_um", "spacing_um", "outer_um"))
    scale = 8 * math.tan(math.pi / 8) / math.pi
    radius = [(outer / 2 - width / 2 - k * (width + spacing)) * scale for k in range(2)]
    for loop, (strip, other) in zip(loops[:2], [(0, 1), (1, 0)]):
        flux = np.mean([circles_mutual(radius[other] + offset * scale, radius[strip] + width / 2 * scale)
                        - circles_mutual(radius[other] + offset * scale, radius[strip] - width / 2 * scale)
                        for offset in width * ((np.arange(5) + 0.5) / 5 - 0.5)])
        coupled = sum(mutual(values, couplings, half, loop) for half in halves)
        assert coupled == pytest.approx(flux, rel=0.10)


# ---------------------------------------------------------------------------
#  Committed coil
# ---------------------------------------------------------------------------

def test_committed_coil_fits_the_tank(tmp_path, stack):
    netlist = written(GEOMETRY, tmp_path)
    geometry = vt_coil.load_geometry(GEOMETRY, stack)
    elements, nodes = vt_coil.netlist_counts(vt_coil.build_model(geometry, stack))
    assert elements < 120 and nodes < 36
    assert netlist.read_text().count("\nK") == 48

    frequency = 2.44e9
    (typical,), curve = vt_coil.differential_impedance(netlist, [frequency], 25.0, (1e9, 1e11, 40))
    (hot,) = impedance(netlist, [frequency], 125.0)
    assert typical.imag / (2 * math.pi * frequency) == pytest.approx(2.0e-9, rel=0.05)
    assert hot.imag / hot.real > 8.5
    assert vt_coil.self_resonance(curve) > 10e9

    # The metal's temperature coefficient, where the loops carry no current
    (cool,), (warm,) = impedance(netlist, [1e8], 25.0), impedance(netlist, [1e8], 125.0)
    assert warm.real / cool.real == pytest.approx((1 + 3.8e-3 * 98) / (1 - 3.8e-3 * 2), rel=0.02)


def test_report_prints_figures(tmp_path):
    run = subprocess.run([sys.executable, str(GENERATOR), str(GEOMETRY), "-o", str(tmp_path / "c.spice"),
                          "--report", "2.44e9", "--temp", "-40"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert all(re.fullmatch(r"coil_[a-z_]+ = -?[0-9.]+", line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    assert set(figures) >= {"coil_l_nh", "coil_q", "coil_srf_ghz"}
    assert 1.9 < float(figures["coil_l_nh"]) < 2.1
    assert float(figures["coil_q"]) > 12


def test_report_takes_corner_metal(tmp_path):
    def figures(*options):
        command = [sys.executable, str(GENERATOR), str(GEOMETRY), "-o", str(tmp_path / "c.spice"),
                   "--report", "2.44e9", "--temp", "125", *options]
        run = subprocess.run(command, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}

    typical = figures()
    worst = figures("--param", "rsq_tm2=0.0145", "--param", "rsq_tm1=0.021")
    assert worst["coil_r_ohm"] > 1.2 * typical["coil_r_ohm"]
    assert worst["coil_q"] < typical["coil_q"]
    assert worst["coil_l_nh"] == pytest.approx(typical["coil_l_nh"], rel=0.01)


@pytest.mark.parametrize("options, message", [
    (["--report", "2.44e9", "--param", "rsq_tm3=0.01"], r"--param: vt_coil has no parameter rsq_tm3"),
    (["--report", "2.44e9", "--param", "rsq_tm2=fast"], r"--param: rsq_tm2 must be a positive number"),
    (["--report", "2.44e9", "--param", "rsq_tm2=-0.01"], r"--param: rsq_tm2 must be a positive number"),
    (["--report", "2.44e9", "--param", "rsq_tm2"], r"--param: expected NAME=VALUE"),
    (["--param", "rsq_tm2=0.01"], r"--param: only the AC run of --report takes parameters"),
])
def test_bad_parameter_fails(options, message, tmp_path):
    output = tmp_path / "coil.spice"
    run = subprocess.run([sys.executable, str(GENERATOR), str(GEOMETRY), "-o", str(output), *options],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(r"^vt_coil: error: " + message, run.stderr, re.MULTILINE), run.stderr
    assert not list(tmp_path.iterdir())


# ---------------------------------------------------------------------------
#  Garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("bad_width.toml", r"width_um: must be positive, got -12"),
    ("bad_turns.toml", r"turns: 9 turns of 12 um at 8.5 um spacing need outer_um of at least 364, got 300"),
    ("bad_missing.toml", r"spacing_um: missing key"),
    ("bad_layer.toml", r"layer: unknown layer 'TopMetal3'"),
    ("bad_number.toml", r"outer_um: expected a number, got '300um'"),
    ("bad_syntax.toml", r"geometry \S*bad_syntax\.toml: Invalid statement \(at line 5"),
    ("bad_lead_missing.toml", r"lead_width_um: missing key"),
    ("bad_lead_spacing.toml", r"lead_spacing_um: 3 um is below the 5 um space beside a TopMetal2 line"),
    ("bad_lead_fit.toml", r"lead_width_um: the leads are 125 um across .* wider than the 107\.3 um"),
    ("bad_lead_length.toml", r"lead_length_um: must be positive, got -150"),
    ("bad_crossing.toml", r"underpass_length_um: 120 um is longer than the 90\.3 um that the inner turn"),
])
def test_garbled_geometry_fails(case, message, tmp_path):
    output = tmp_path / "coil.spice"
    run = generate(CASES / case, output)
    assert run.returncode != 0
    assert re.search(r"^vt_coil: error: " + message, run.stderr, re.MULTILINE), run.stderr
    assert not list(tmp_path.iterdir())


def test_garbled_stack_fails(tmp_path):
    output = tmp_path / "coil.spice"
    run = generate(GEOMETRY, output, CASES / "garbled.itf")
    assert run.returncode != 0
    assert "garbled.itf:9: unparsed line" in run.stderr
    assert not output.exists()


def test_missing_geometry_fails(tmp_path):
    run = generate(tmp_path / "none.toml", tmp_path / "coil.spice")
    assert run.returncode != 0 and "none.toml" in run.stderr
    assert not (tmp_path / "coil.spice").exists()


@pytest.mark.parametrize("damage", ["coupling", "matrix"])
def test_bad_inductance_matrix_writes_nothing(damage, tmp_path, stack):
    model = vt_coil.build_model(vt_coil.load_geometry(GEOMETRY, stack), stack)
    if damage == "coupling":
        first, second, _ = model.couplings[0]
        model.couplings[0] = (first, second, 1.0)
        message = "outside (-1, 1)"
    else:
        model.couplings = [(a, b, 0.999 if {a, b} == {"L1a", "L2b"} else k) for a, b, k in model.couplings]
        message = "not positive definite"
    output = tmp_path / "coil.spice"
    with pytest.raises(vt_coil.CoilError, match=re.escape(message)):
        vt_coil.write_netlist(model, output)
    assert not list(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = written(GEOMETRY, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(vt_coil.CoilError, match="ngspice is not on PATH"):
        vt_coil.differential_impedance(netlist, [1e9])
