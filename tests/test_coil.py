# ---------------------------------------------------------------------------
#  test_coil.py   known-answer tests of the coil model generator
# ---------------------------------------------------------------------------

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


def parse_netlist(path):
    values, couplings = {}, {}
    suffix = {"f": 1e-15, "n": 1e-9}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "RCLK":
            continue
        if fields[0][0] == "K":
            couplings[(fields[1], fields[2])] = float(fields[3])
            continue
        text = fields[-1].removeprefix("r=")
        value = float(text[:-1]) * suffix[text[-1]] if text[-1] in suffix else float(text)
        values[fields[0]] = (fields[1], fields[2], value)
    return values, couplings


def mutual(values, couplings, first, second):
    for key in ((first, second), (second, first)):
        if key in couplings:
            return couplings[key] * math.sqrt(values[first][2] * values[second][2])
    return 0.0


# ---------------------------------------------------------------------------
#  Independent estimates
# ---------------------------------------------------------------------------

def polygon(sides, apothem, height):
    angles = math.pi / 2 + math.pi / sides + 2 * math.pi * np.arange(sides) / sides
    radius = apothem / math.cos(math.pi / sides)
    return np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides, height)])


def loop_neumann(first, second, order=64):
    """Double line integral of dl1.dl2/r over two closed polygonal filaments."""
    nodes, weights = np.polynomial.legendre.leggauss(order)
    nodes, weights = (nodes + 1) / 2, weights / 2
    starts = second
    steps = np.roll(second, -1, axis=0) - second
    lengths = np.linalg.norm(steps, axis=1)
    units = steps / lengths[:, None]
    total = 0.0
    for a, b in zip(first, np.roll(first, -1, axis=0)):
        points = a + nodes[:, None] * (b - a)
        offset = points[:, None, :] - starts[None]
        along = np.einsum("nsk,sk->ns", offset, units)
        across = np.sqrt(np.maximum(np.einsum("nsk,nsk->ns", offset, offset) - along ** 2, 1e-30))
        inner = np.arcsinh((lengths[None] - along) / across) + np.arcsinh(along / across)
        total += np.einsum("n,ns,s->", weights, inner, units @ (b - a))
    return MU0 / (4 * math.pi) * total


def neumann_inductance(sides, apothems, width, thickness, across=6, through=2):
    """DC inductance of closed concentric turns split into uniform filaments."""
    filaments = [(r - width / 2 + (i + 0.5) * width / across, (j + 0.5) * thickness / through)
                 for r in apothems for i in range(across) for j in range(through)]
    spread = 0.2235 * (width / across + thickness / through)
    total = 0.0
    for k, (r1, z1) in enumerate(filaments):
        for m, (r2, z2) in enumerate(filaments[k:], k):
            if m == k:
                total += loop_neumann(polygon(sides, r1, z1), polygon(sides, r1 - spread, z1))
            else:
                total += 2 * loop_neumann(polygon(sides, r1, z1), polygon(sides, r2, z2))
    return total / (across * through) ** 2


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

@pytest.mark.parametrize("geometry", [GEOMETRY, CASES / "square3.toml"], ids=["committed", "square3"])
def test_low_frequency_inductance_matches_neumann(geometry, tmp_path, stack):
    source = tomllib.loads(geometry.read_text())
    width, spacing, outer = (source[key] * UM for key in ("width_um", "spacing_um", "outer_um"))
    sides = {"octagon": 8, "square": 4}[source["shape"]]
    apothems = [outer / 2 - width / 2 - k * (width + spacing) for k in range(source["turns"])]
    reference = neumann_inductance(sides, apothems, width, stack.conductors[source["layer"]].thickness)

    netlist = written(geometry, tmp_path)
    (z,) = impedance(netlist, [1e8])
    simulated = z.imag / (2 * math.pi * 1e8)
    assert simulated == pytest.approx(reference, rel=0.05)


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

    # The extra conductance must be the plate loss, with the turn voltages
    # falling linearly in inductance from +1/2 at P to -1/2 at N.
    on, _ = parse_netlist(with_shield)
    off, _ = parse_netlist(without)
    halves = [name for name in on if name[0] == "L" and name[1].isdigit()]
    assert len(halves) == 4
    share = np.concatenate([[0.0], np.cumsum([on[name][2] for name in halves])])
    voltage = 0.5 - share / share[-1]
    expected = sum((plate_admittance(off, k, omega, False) - plate_admittance(on, k, omega, True)).real
                   * v * v for k, v in enumerate(voltage))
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
    # loop loss w^2 M^2 Rc / (Rc^2 + w^2 Lc^2) of each crowding loop.
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("C")))
    values, couplings = parse_netlist(bare)
    halves = [name for name in values if name[0] == "L" and name[1].isdigit()]
    loops = [name for name in values if name.startswith("Lc")]
    assert len(loops) == 2

    def loop_loss(omega):
        total = 0.0
        for loop in loops:
            coupled = sum(mutual(values, couplings, half, loop) for half in halves)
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
    for loop, (strip, other) in zip(loops, [(0, 1), (1, 0)]):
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
    assert elements < 100 and nodes < 30
    assert netlist.read_text().count("\nK") == 19

    frequency = 2.44e9
    (typical,), curve = vt_coil.differential_impedance(netlist, [frequency], 25.0, (1e9, 1e11, 40))
    (hot,) = impedance(netlist, [frequency], 125.0)
    assert typical.imag / (2 * math.pi * frequency) == pytest.approx(2.0e-9, rel=0.05)
    assert hot.imag / hot.real > 10
    assert hot.real == pytest.approx(typical.real * (1 + 3.8e-3 * 100), rel=0.05)
    assert vt_coil.self_resonance(curve) > 10e9


def test_report_prints_figures(tmp_path):
    run = subprocess.run([sys.executable, str(GENERATOR), str(GEOMETRY), "-o", str(tmp_path / "c.spice"),
                          "--report", "2.44e9", "--temp", "-40"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert all(re.fullmatch(r"coil_[a-z_]+ = -?[0-9.]+", line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    assert set(figures) >= {"coil_l_nh", "coil_q", "coil_srf_ghz"}
    assert 1.9 < float(figures["coil_l_nh"]) < 2.1
    assert float(figures["coil_q"]) > 15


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
