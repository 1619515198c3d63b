#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  vt_coil.py   turn-by-turn lumped coil model generator
# ---------------------------------------------------------------------------

import argparse
import math
import os

# One BLAS thread, since the machine is shared and the matrices are small.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SILICON = 11.9
UM = 1e-6
TNOM = 27.0
STACK_IN_KIT = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# Space beside a wide line: (width above, parallel run above, space)
WIDE_LINE_SPACE = {"TopMetal2": (5.0 * UM, 50.0 * UM, 5.0 * UM)}

SHAPES = {"octagon": 8, "square": 4}

# The skin loops match the strip's own current distribution at this
# frequency and the stack's sheet resistance. Their resistance follows the
# sheet parameter, which keeps them close at the other corners.
SKIN_FREQUENCY = 2.44e9

# Metals whose sheet resistance the netlist takes as a parameter, so that a
# corner can set it (ohm per square, SG13G2 Process Specification section
# 2.13). The stack's RPSQ is the parameter's default.
SHEET_PARAMETERS = {"TopMetal2": "rsq_tm2", "TopMetal1": "rsq_tm1"}


class CoilError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Metal stack
# ---------------------------------------------------------------------------

@dataclass
class Dielectric:
    name: str
    thickness: float
    er: float
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Conductor:
    name: str
    thickness: float
    sheet: float
    wmin: float
    smin: float
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    area: float
    resistance: float


@dataclass
class Stack:
    path: str
    dielectrics: list
    conductors: dict
    vias: list

    def via_between(self, lower, upper):
        for via in self.vias:
            if via.lower == lower and via.upper == upper:
                return via
        raise CoilError(f"{self.path}: no via from {lower} to {upper}")


def _stack_number(path, number, attributes, key):
    if key not in attributes:
        raise CoilError(f"{path}:{number}: {key} missing")
    try:
        return float(attributes[key])
    except ValueError:
        raise CoilError(f"{path}:{number}: {key}={attributes[key]} is not a number") from None


def read_stack(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CoilError(f"metal stack {path}: {error.strerror}") from None

    entries = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", line):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", line)
        if not match:
            raise CoilError(f"{path}:{number}: unparsed line: {line}")
        attributes = {}
        for item in match.group(3).split():
            key, equals, value = item.partition("=")
            if not equals or not value:
                raise CoilError(f"{path}:{number}: unparsed attribute {item}")
            attributes[key.upper()] = value
        entries.append((number, match.group(1), match.group(2), attributes))

    # ITF lists the stack top down, and a conductor sits on the bottom of the
    # dielectric listed just above it, so build it bottom up from z = 0.
    height = 0.0
    dielectrics, conductors, vias = [], {}, []
    for number, kind, name, attributes in reversed(entries):
        if kind == "DIELECTRIC":
            thickness = _stack_number(path, number, attributes, "THICKNESS") * UM
            er = _stack_number(path, number, attributes, "ER")
            if thickness <= 0 or er < 1:
                raise CoilError(f"{path}:{number}: dielectric {name} has bad THICKNESS or ER")
            dielectrics.append(Dielectric(name, thickness, er, height))
            height += thickness
        elif kind == "CONDUCTOR":
            conductors[name] = Conductor(
                name,
                _stack_number(path, number, attributes, "THICKNESS") * UM,
                _stack_number(path, number, attributes, "RPSQ"),
                _stack_number(path, number, attributes, "WMIN") * UM,
                _stack_number(path, number, attributes, "SMIN") * UM,
                height,
            )
        else:
            for key in ("FROM", "TO"):
                if key not in attributes:
                    raise CoilError(f"{path}:{number}: {key} missing")
            vias.append(Via(name, attributes["FROM"], attributes["TO"],
                            _stack_number(path, number, attributes, "AREA") * UM * UM,
                            _stack_number(path, number, attributes, "RPV")))

    if not dielectrics or not conductors:
        raise CoilError(f"{path}: no dielectric or conductor found")
    return Stack(str(path), dielectrics, conductors, vias)


def column_capacitance(stack, low, high):
    """Capacitance per area (F/m^2) of the dielectric column between two heights."""
    if high <= low:
        raise CoilError(f"{stack.path}: empty dielectric column from {low / UM:g} um to {high / UM:g} um")
    series = 0.0
    covered = 0.0
    for layer in stack.dielectrics:
        overlap = min(layer.top, high) - max(layer.bottom, low)
        if overlap > 0:
            series += overlap / layer.er
            covered += overlap
    if covered < (high - low) * (1 - 1e-9):
        raise CoilError(f"{stack.path}: dielectrics do not fill {low / UM:g} um to {high / UM:g} um")
    return EPS0 / series


def embedding_permittivity(stack, conductor):
    """Average relative permittivity beside a conductor, for its sidewalls."""
    total = 0.0
    for layer in stack.dielectrics:
        overlap = min(layer.top, conductor.top) - max(layer.bottom, conductor.bottom)
        if overlap > 0:
            total += overlap * layer.er
    if total <= 0:
        raise CoilError(f"{stack.path}: no dielectric beside {conductor.name}")
    return total / conductor.thickness


def line_capacitance(stack, conductor, plane, width, edge_weights):
    """Capacitance per length (F/m) from a line to the plane at height plane.

    The area term is the parallel plate through the layered column. Each edge
    adds half the Meijs-Fokkema fringe of an isolated line, scaled by its
    weight (1 for a free edge, less where the next turn screens it).
    """
    height = conductor.bottom - plane
    per_area = column_capacitance(stack, plane, conductor.bottom)
    permittivity = per_area * height
    edge = 0.5 * (0.77 + 1.06 * (width / height) ** 0.25
                  + 1.06 * (conductor.thickness / height) ** 0.5)
    return per_area * width + permittivity * edge * sum(edge_weights)


# ---------------------------------------------------------------------------
#  Geometry file
# ---------------------------------------------------------------------------

KEYS = {
    "shape":                "choice",
    "turns":                "count",
    "width_um":             "length",
    "spacing_um":           "length",
    "outer_um":             "length",
    "layer":                "layer",
    "tc1_ppm_per_k":        "number",
    "underpass_layer":      "layer",
    "underpass_length_um":  "length",
    "underpass_vias":       "count",
    "lead_length_um":       "length",
    "lead_width_um":        "length",
    "lead_spacing_um":      "length",
    "shield":               "flag",
    "shield_layer":         "layer",
    "shield_finger_um":     "length",
    "shield_slot_um":       "length",
    "shield_margin_um":     "length",
    "substrate_ohm_cm":     "number",
    "substrate_tie_gap_um": "length",
}


@dataclass
class Geometry:
    shape: str
    turns: int
    width: float
    spacing: float
    outer: float
    layer: str
    tc1: float
    underpass_layer: str
    underpass_length: float
    underpass_vias: int
    lead_length: float
    lead_width: float
    lead_spacing: float
    shield: bool
    shield_layer: str
    shield_finger: float
    shield_slot: float
    shield_margin: float
    resistivity: float
    tie_gap: float
    source: dict = field(default_factory=dict)

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def lead_pitch(self):
        return self.lead_width + self.lead_spacing

    def side(self, turn):
        """Length of one side of a turn's centreline."""
        return 2 * self.apothem(turn) * math.tan(math.pi / SHAPES[self.shape])

    def apothem(self, turn):
        return self.outer / 2 - self.width / 2 - turn * self.pitch


def _check_value(key, kind, value, stack):
    if kind == "choice":
        if not isinstance(value, str) or value not in SHAPES:
            raise CoilError(f"{key}: expected one of {', '.join(SHAPES)}, got {value!r}")
        return value
    if kind == "flag":
        if not isinstance(value, bool):
            raise CoilError(f"{key}: expected true or false, got {value!r}")
        return value
    if kind == "layer":
        if not isinstance(value, str):
            raise CoilError(f"{key}: expected a layer name, got {value!r}")
        if value not in stack.conductors:
            raise CoilError(f"{key}: unknown layer {value!r}, the stack has {', '.join(stack.conductors)}")
        return value
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int):
            raise CoilError(f"{key}: expected a whole number, got {value!r}")
        if value < 1:
            raise CoilError(f"{key}: must be at least 1, got {value}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CoilError(f"{key}: expected a number, got {value!r}")
    if kind == "length":
        if value <= 0:
            raise CoilError(f"{key}: must be positive, got {value}")
        return float(value) * UM
    return float(value)


def load_geometry(path, stack):
    try:
        source = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CoilError(f"geometry {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CoilError(f"geometry {path}: {error}") from None

    for key in source:
        if key not in KEYS:
            raise CoilError(f"{key}: unknown key in {path}")
    for key in KEYS:
        if key not in source:
            raise CoilError(f"{key}: missing key in {path}")
    value = {key: _check_value(key, kind, source[key], stack) for key, kind in KEYS.items()}

    geometry = Geometry(
        shape=value["shape"], turns=value["turns"], width=value["width_um"], spacing=value["spacing_um"],
        outer=value["outer_um"], layer=value["layer"], tc1=value["tc1_ppm_per_k"] * 1e-6,
        underpass_layer=value["underpass_layer"], underpass_length=value["underpass_length_um"],
        underpass_vias=value["underpass_vias"], lead_length=value["lead_length_um"],
        lead_width=value["lead_width_um"], lead_spacing=value["lead_spacing_um"], shield=value["shield"],
        shield_layer=value["shield_layer"], shield_finger=value["shield_finger_um"],
        shield_slot=value["shield_slot_um"], shield_margin=value["shield_margin_um"],
        resistivity=value["substrate_ohm_cm"] * 1e-2, tie_gap=value["substrate_tie_gap_um"],
        source=source,
    )
    check_geometry(geometry, stack)
    return geometry


def check_geometry(geometry, stack):
    metal = stack.conductors[geometry.layer]
    if geometry.width < metal.wmin:
        raise CoilError(f"width_um: {geometry.width / UM:g} um is below the "
                        f"{metal.wmin / UM:g} um minimum of {metal.name}")
    if geometry.spacing < metal.smin:
        raise CoilError(f"spacing_um: {geometry.spacing / UM:g} um is below the "
                        f"{metal.smin / UM:g} um minimum of {metal.name}")

    opening = 2 * geometry.apothem(geometry.turns - 1) - geometry.width
    if opening < geometry.width:
        need = (2 * geometry.turns + 1) * geometry.width + 2 * (geometry.turns - 1) * geometry.spacing
        raise CoilError(f"turns: {geometry.turns} turns of {geometry.width / UM:g} um at "
                        f"{geometry.spacing / UM:g} um spacing need outer_um of at least "
                        f"{need / UM:g}, got {geometry.outer / UM:g}")

    if geometry.layer in WIDE_LINE_SPACE and geometry.turns > 1:
        wide, run, space = WIDE_LINE_SPACE[geometry.layer]
        side = 2 * geometry.apothem(geometry.turns - 1) * math.tan(math.pi / SHAPES[geometry.shape])
        if geometry.width > wide and side > run and geometry.spacing < space:
            raise CoilError(f"spacing_um: {geometry.spacing / UM:g} um is below the {space / UM:g} um space "
                            f"beside a {metal.name} line wider than {wide / UM:g} um")

    if geometry.lead_width < metal.wmin:
        raise CoilError(f"lead_width_um: {geometry.lead_width / UM:g} um is below the "
                        f"{metal.wmin / UM:g} um minimum of {metal.name}")
    if geometry.lead_spacing < metal.smin:
        raise CoilError(f"lead_spacing_um: {geometry.lead_spacing / UM:g} um is below the "
                        f"{metal.smin / UM:g} um minimum of {metal.name}")
    if geometry.layer in WIDE_LINE_SPACE:
        wide, run, space = WIDE_LINE_SPACE[geometry.layer]
        if geometry.lead_width > wide and geometry.lead_length > run and geometry.lead_spacing < space:
            raise CoilError(f"lead_spacing_um: {geometry.lead_spacing / UM:g} um is below the "
                            f"{space / UM:g} um space beside a {metal.name} line wider than {wide / UM:g} um")
    across = geometry.lead_pitch + geometry.lead_width
    room = geometry.side(0) - geometry.width
    if across > room:
        raise CoilError(f"lead_width_um: the leads are {across / UM:g} um across at "
                        f"{geometry.lead_spacing / UM:g} um spacing, wider than the {room / UM:.1f} um "
                        f"that the outer turn's side leaves")

    if geometry.turns > 1:
        room = geometry.side(geometry.turns - 1) - geometry.width
        if geometry.underpass_length > room:
            raise CoilError(f"underpass_length_um: {geometry.underpass_length / UM:g} um is longer than the "
                            f"{room / UM:.1f} um that the inner turn's side leaves")

    underpass = stack.conductors[geometry.underpass_layer]
    if underpass.top > metal.bottom:
        raise CoilError(f"underpass_layer: {underpass.name} is not below {metal.name}")
    if geometry.turns > 1:
        stack.via_between(underpass.name, metal.name)

    shield = stack.conductors[geometry.shield_layer]
    if shield.top >= underpass.bottom:
        raise CoilError(f"shield_layer: {shield.name} must lie below the underpass layer {underpass.name}")

    if geometry.resistivity <= 0:
        raise CoilError(f"substrate_ohm_cm: must be positive, got {geometry.resistivity * 100:g}")


# ---------------------------------------------------------------------------
#  Conductor paths
# ---------------------------------------------------------------------------

def unit_outline(shape):
    """Vertices of the flat-topped polygon of unit apothem, counter-clockwise."""
    sides = SHAPES[shape]
    angles = math.pi / 2 + math.pi / sides + 2 * math.pi * np.arange(sides) / sides
    radius = 1 / math.cos(math.pi / sides)
    return radius * np.column_stack([np.cos(angles), np.sin(angles)])


def half_turn(shape, apothem, side):
    """Points of one half-turn, counter-clockwise, from the axis to the axis."""
    vertices = unit_outline(shape) * apothem
    half = len(vertices) // 2
    if side == "left":
        corners = vertices[:half]
        ends = [(0.0, apothem), (0.0, -apothem)]
    else:
        corners = vertices[half:]
        ends = [(0.0, -apothem), (0.0, apothem)]
    points = np.vstack([ends[0], corners, ends[1]])
    return np.column_stack([points, np.zeros(len(points))])


def path_length(points):
    return float(np.sum(np.linalg.norm(np.diff(points, axis=0), axis=1)))


def offset_path(points, distance):
    """The path moved sideways in its plane, to the left of its direction,
    with mitred corners."""
    steps = np.diff(points[:, :2], axis=0)
    steps /= np.linalg.norm(steps, axis=1)[:, None]
    normals = np.column_stack([-steps[:, 1], steps[:, 0]])
    shifts = np.empty((len(points), 2))
    shifts[0], shifts[-1] = normals[0], normals[-1]
    for k in range(1, len(points) - 1):
        mitre = normals[k - 1] + normals[k]
        mitre /= np.linalg.norm(mitre)
        shifts[k] = mitre / (mitre @ normals[k])
    moved = np.array(points, dtype=float)
    moved[:, :2] += distance * shifts
    return moved


def strand_offsets(width, count=3):
    return width * ((np.arange(count) + 0.5) / count - 0.5)


@dataclass
class Run:
    """A stretch of one conductor on one layer, as a centreline path."""
    points: np.ndarray
    layer: Conductor
    width: float

    @property
    def length(self):
        return path_length(self.points)

    def strands(self, count):
        return [offset_path(self.points, offset) for offset in strand_offsets(self.width, count)]


def _crossing(geometry, outer):
    """Side of the axis (-1 below, 1 above), winding direction along x and
    centre height of the crossing of a turn with the next turn inward."""
    side = -1 if outer % 2 == 0 else 1
    return side, -side, side * (geometry.apothem(outer) + geometry.apothem(outer + 1)) / 2


def half_turn_runs(half, geometry, stack, omit):
    """Runs of one half-turn, with the port gap and its half of each crossing.

    At a crossing the winding leaves its track underpass_length / 2 before
    the axis and runs diagonally to the next track. The inward path stays on
    the coil's layer, the outward one dips to the underpass, and each
    diagonal is split at the axis between the half-turns it joins.
    """
    metal = stack.conductors[geometry.layer]
    underpass = stack.conductors[geometry.underpass_layer]
    drop = (metal.bottom + metal.thickness / 2) - (underpass.bottom + underpass.thickness / 2)
    turn, part = half["turn"], half["part"]
    points = [tuple(point) for point in half_turn(geometry.shape, half["apothem"], half["side"])]
    head, tail = [], []

    # Port gap
    gap = 0.0 if "gap" in omit else geometry.lead_pitch / 2
    if turn == 0 and part == "a":
        points[0] = (-gap, points[0][1], 0.0)
    if turn == 0 and part == "b":
        points[-1] = (gap, points[-1][1], 0.0)

    # Crossings
    if "jog" not in omit:
        reach = geometry.underpass_length / 2
        if part == "a" and turn > 0:
            side, direction, middle = _crossing(geometry, turn - 1)
            points[:1] = [(0.0, middle, 0.0), (direction * reach, side * half["apothem"], 0.0)]
        if part == "a" and turn < geometry.turns - 1:
            side, direction, middle = _crossing(geometry, turn)
            points[-1:] = [(-direction * reach, side * half["apothem"], 0.0), (0.0, middle, 0.0)]
        if part == "b" and turn < geometry.turns - 1:
            side, direction, middle = _crossing(geometry, turn)
            points[0] = (direction * reach, side * half["apothem"], 0.0)
            head = [Run(np.array([(0.0, middle, -drop), (direction * reach, side * half["apothem"], -drop)]),
                        underpass, geometry.width)]
        if part == "b" and turn > 0:
            side, direction, middle = _crossing(geometry, turn - 1)
            points[-1] = (-direction * reach, side * half["apothem"], 0.0)
            tail = [Run(np.array([(-direction * reach, side * half["apothem"], -drop), (0.0, middle, -drop)]),
                        underpass, geometry.width)]
    return head + [Run(np.array(points), metal, geometry.width)] + tail


def lead_run(geometry, stack, port):
    """The feed line from the outer turn's centreline to the core, in the
    direction of the winding: into the coil at P, out of it at N."""
    x = (-1 if port == "P" else 1) * geometry.lead_pitch / 2
    near = geometry.apothem(0)
    far = near + geometry.width / 2 + geometry.lead_length
    ends = [(x, far, 0.0), (x, near, 0.0)] if port == "P" else [(x, near, 0.0), (x, far, 0.0)]
    return Run(np.array(ends), stack.conductors[geometry.layer], geometry.lead_width)


# ---------------------------------------------------------------------------
#  Partial inductance
# ---------------------------------------------------------------------------

_PANELS = np.array([0, 0.002, 0.01, 0.04, 0.15, 0.35, 0.65, 0.85, 0.96, 0.99, 0.998, 1.0])
_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(8)


def _graded_nodes(length):
    low, high = _PANELS[:-1, None], _PANELS[1:, None]
    nodes = (low + (high - low) * (_GAUSS_X + 1) / 2).ravel() * length
    weights = ((high - low) * _GAUSS_W / 2).ravel() * length
    return nodes, weights


def segment_self(length, width, thickness):
    """Partial self-inductance of a straight bar with uniform current."""
    g = width + thickness
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / g) + 0.5 + 0.2235 * g / length)


def filament_mutual(start1, end1, start2, end2):
    """Neumann partial mutual inductance of two straight filaments."""
    length1 = np.linalg.norm(end1 - start1)
    length2 = np.linalg.norm(end2 - start2)
    unit1 = (end1 - start1) / length1
    unit2 = (end2 - start2) / length2
    dot = float(unit1 @ unit2)
    if abs(dot) < 1e-12:
        return 0.0
    nodes, weights = _graded_nodes(length1)
    offset = start1 + nodes[:, None] * unit1 - start2
    along = offset @ unit2
    across = np.sqrt(np.maximum(np.sum(offset * offset, axis=1) - along ** 2, (1e-9 * length2) ** 2))
    inner = np.arcsinh((length2 - along) / across) + np.arcsinh(along / across)
    return MU0 / (4 * math.pi) * dot * float(weights @ inner)


def _collinear_touching(start1, end1, start2, end2):
    unit1 = (end1 - start1) / np.linalg.norm(end1 - start1)
    unit2 = (end2 - start2) / np.linalg.norm(end2 - start2)
    tolerance = 1e-9 * max(np.linalg.norm(end1 - start1), np.linalg.norm(end2 - start2))
    touching = min(np.linalg.norm(end1 - start2), np.linalg.norm(end2 - start1)) < tolerance
    return touching and abs(unit1 @ unit2) > 1 - 1e-12


def _segments(runs):
    pieces = []
    for run in runs:
        strands = run.strands(3)
        for k in range(len(run.points) - 1):
            pieces.append((run.points[k], run.points[k + 1], run,
                           [(strand[k], strand[k + 1]) for strand in strands]))
    return pieces


def partial_matrix(conductors):
    """Partial inductance matrix of conductors, each given as its runs in series."""
    segments = [_segments(runs) for runs in conductors]
    count = len(conductors)
    matrix = np.zeros((count, count))
    for p in range(count):
        for q in range(p, count):
            total = 0.0
            for k, (a1, b1, run1, strands1) in enumerate(segments[p]):
                for m, (a2, b2, run2, strands2) in enumerate(segments[q]):
                    size1 = (run1.width, run1.layer.thickness)
                    if p == q and k == m:
                        total += segment_self(np.linalg.norm(b1 - a1), *size1)
                    elif p == q and m < k:
                        continue
                    elif (size1 == (run2.width, run2.layer.thickness)
                          and _collinear_touching(a1, b1, a2, b2)):
                        first, second = np.linalg.norm(b1 - a1), np.linalg.norm(b2 - a2)
                        total += (segment_self(first + second, *size1) - segment_self(first, *size1)
                                  - segment_self(second, *size1)) / 2
                    else:
                        pair = np.mean([filament_mutual(s1, e1, s2, e2)
                                        for s1, e1 in strands1 for s2, e2 in strands2])
                        total += 2 * pair if p == q else pair
            matrix[p, q] = matrix[q, p] = total
    return matrix


# ---------------------------------------------------------------------------
#  Skin effect
# ---------------------------------------------------------------------------

def rectangle_gmd(side1, side2):
    """Geometric mean distance of a rectangle from itself (Maxwell)."""
    ratio = side1 / side2
    return math.exp(0.5 * math.log(side1 ** 2 + side2 ** 2)
                    - ratio ** 2 / 12 * math.log(1 + 1 / ratio ** 2)
                    - 1 / (12 * ratio ** 2) * math.log(1 + ratio ** 2)
                    + 2 * ratio / 3 * math.atan(1 / ratio) + 2 / (3 * ratio) * math.atan(ratio) - 25 / 12)


def strip_internal(width, thickness, sheet, frequency, across=48, through=12):
    """Change of an isolated strip's series impedance per length from its DC
    resistance and uniform-current inductance, as (ohm/m, H/m).

    The cross-section is a grid of filaments, finer toward the surfaces,
    that share the current as their resistance and mutual inductance set.
    """
    def edges(count, size):
        return (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2 * size

    x_edges, z_edges = edges(across, width), edges(through, thickness)
    x, z = np.meshgrid((x_edges[1:] + x_edges[:-1]) / 2, (z_edges[1:] + z_edges[:-1]) / 2, indexing="ij")
    dx, dz = np.meshgrid(np.diff(x_edges), np.diff(z_edges), indexing="ij")
    x, z, dx, dz = x.ravel(), z.ravel(), dx.ravel(), dz.ravel()
    distance = np.hypot(x[:, None] - x[None], z[:, None] - z[None])
    np.fill_diagonal(distance, [rectangle_gmd(a, b) for a, b in zip(dx, dz)])
    inductance = -MU0 / (2 * math.pi) * np.log(distance)
    resistance = sheet * thickness / (dx * dz)
    omega = 2 * math.pi * frequency
    admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * inductance, np.ones(len(x))).sum()
    share = dx * dz / (width * thickness)
    change = 1 / admittance - sheet / width - 1j * omega * (share @ inductance @ share)
    return change.real, change.imag / omega


def skin_fit(width, thickness, sheet):
    """High-frequency drop of L per length and time constant of a loop that
    matches the strip's own solution at SKIN_FREQUENCY.

    A loop of time constant tau coupled by M adds w^2 M^2 / (Rs + j w Ls):
    with drop = M^2 / Ls and x = w tau, dR = drop w x / (1 + x^2) and
    dL = -drop x^2 / (1 + x^2).
    """
    omega = 2 * math.pi * SKIN_FREQUENCY
    resistance, inductance = strip_internal(width, thickness, sheet, SKIN_FREQUENCY)
    x = -omega * inductance / resistance
    return -inductance * (1 + x * x) / (x * x), x / omega


# ---------------------------------------------------------------------------
#  B field and flux
# ---------------------------------------------------------------------------

def field_z(points, starts, ends, currents):
    """Normal component of the Biot-Savart field of straight filaments."""
    r1 = points[:, None, :] - starts[None, :, :]
    r2 = points[:, None, :] - ends[None, :, :]
    n1 = np.linalg.norm(r1, axis=2)
    n2 = np.linalg.norm(r2, axis=2)
    cross = r1[..., 0] * r2[..., 1] - r1[..., 1] * r2[..., 0]
    denominator = n1 * n2 * (n1 * n2 + np.sum(r1 * r2, axis=2))
    return MU0 / (4 * math.pi) * (cross * (n1 + n2) / denominator) @ currents


def conductor_source(runs):
    """Five strands across each run, sharing the unit current."""
    starts, ends = [], []
    for run in runs:
        for strand in run.strands(5):
            starts.append(strand[:-1])
            ends.append(strand[1:])
    starts, ends = np.vstack(starts), np.vstack(ends)
    return starts, ends, np.full(len(starts), 1 / 5)


def region_flux(shape, inner, outer, height, source):
    """Flux through the band of the polygon between two apothems, at a height."""
    vertices = unit_outline(shape)
    following = np.roll(vertices, -1, axis=0)
    radial_x, radial_w = np.polynomial.legendre.leggauss(16)
    along_x, along_w = np.polynomial.legendre.leggauss(32)
    radius = inner + (outer - inner) * (radial_x + 1) / 2
    radius_w = (outer - inner) * radial_w / 2
    along = (along_x + 1) / 2
    along_w = along_w / 2

    total = 0.0
    for start, end in zip(vertices, following):
        edge = start + along[:, None] * (end - start)
        side = np.linalg.norm(end - start)
        xy = (radius[:, None, None] * edge[None, :, :]).reshape(-1, 2)
        points = np.column_stack([xy, np.full(len(xy), height)])
        weights = (radius * radius_w)[:, None] * along_w[None, :] * side
        total += float(field_z(points, *source) @ weights.ravel())
    return total


def strip_flux(low, high, height, source):
    """Flux through the rectangle between two corners (x, y), at a height."""
    across, across_w = _graded_nodes(high[0] - low[0])
    along, along_w = _graded_nodes(high[1] - low[1])
    x, y = np.meshgrid(low[0] + across, low[1] + along, indexing="ij")
    points = np.column_stack([x.ravel(), y.ravel(), np.full(x.size, height)])
    return float(field_z(points, *source) @ np.outer(across_w, along_w).ravel())


# ---------------------------------------------------------------------------
#  Model
# ---------------------------------------------------------------------------

# Items that build_model can leave out, to size each against the whole model
OPTIONAL_ITEMS = ("leads", "lead_capacitance", "lead_crowding", "gap", "jog", "skin")


@dataclass
class Model:
    geometry: Geometry
    stack: Stack
    elements: list
    inductors: list
    inductance: np.ndarray
    couplings: list
    summary: dict


def _chain(geometry):
    """Half-turns from P to N: each turn's first half inward, second outward."""
    turns = geometry.turns
    halves = []
    for k in range(2 * turns):
        turn = k if k < turns else 2 * turns - 1 - k
        part = "a" if k < turns else "b"
        first_side = "left" if turn % 2 == 0 else "right"
        side = first_side if part == "a" else ("right" if first_side == "left" else "left")
        halves.append({"index": k, "turn": turn, "part": part, "side": side,
                       "apothem": geometry.apothem(turn),
                       "name": f"{turn + 1}{part}", "kind": "half"})
    return halves


def build_model(geometry, stack, omit=()):
    omit = set(omit)
    unknown = omit - set(OPTIONAL_ITEMS)
    if unknown:
        raise CoilError(f"build_model: unknown item {', '.join(sorted(unknown))}")
    turns = geometry.turns
    metal = stack.conductors[geometry.layer]
    underpass = stack.conductors[geometry.underpass_layer]
    shield = stack.conductors[geometry.shield_layer]
    leads = "leads" not in omit
    halves = _chain(geometry)
    if leads:
        nodes = [f"n{k}" for k in range(2 * turns + 1)]
        labels = {"P": "p", **{node: str(k) for k, node in enumerate(nodes)}, "N": "n"}
    else:
        nodes = ["P"] + [f"n{k}" for k in range(1, 2 * turns)] + ["N"]
        labels = {node: str(k) for k, node in enumerate(nodes)}
    for half in halves:
        half["runs"] = half_turn_runs(half, geometry, stack, omit)
        half["start"], half["end"] = nodes[half["index"]], nodes[half["index"] + 1]
        half["top"], half["bottom"] = ((half["start"], half["end"]) if half["side"] == "left"
                                       else (half["end"], half["start"]))
        half["middle"] = f"m{half['index']}"
    chain = list(halves)
    if leads:
        chain.insert(0, {"name": "leadp", "kind": "lead", "runs": [lead_run(geometry, stack, "P")],
                         "start": "P", "end": nodes[0], "middle": "lp", "port": "p"})
        chain.append({"name": "leadn", "kind": "lead", "runs": [lead_run(geometry, stack, "N")],
                      "start": nodes[-1], "end": "N", "middle": "ln", "port": "n"})
    for conductor in chain:
        conductor["length"] = sum(run.length for run in conductor["runs"])
    closed_halves = [[Run(half_turn(geometry.shape, half["apothem"], half["side"]), metal, geometry.width)]
                     for half in halves]
    closed_length = [path_length(runs[0].points) for runs in closed_halves]
    turn_length = [sum(length for half, length in zip(halves, closed_length) if half["turn"] == i)
                   for i in range(turns)]

    elements = []

    section = "turns"

    def add(kind, name, node1, node2, value, note, model=None, terms=None):
        """terms: a metal resistance as (layer, squares) pairs, with None as
        the layer of a fixed resistance."""
        elements.append({"kind": kind, "name": name, "nodes": (node1, node2), "value": value,
                         "note": note, "model": model, "section": section, "terms": terms})

    # Series path
    partial = partial_matrix([conductor["runs"] for conductor in chain])
    via = stack.via_between(underpass.name, metal.name) if turns > 1 else None
    inductor_names = []
    for k, conductor in enumerate(chain):
        squares = {metal.name: 0.0}
        for run in conductor["runs"]:
            squares[run.layer.name] = squares.get(run.layer.name, 0.0) + run.length / run.width
        terms = [(layer, count) for layer, count in squares.items()]
        vias = sum(1 for run in conductor["runs"] if run.layer is underpass)
        crossing = conductor["kind"] == "half" and conductor["part"] == "b" and conductor["turn"] < turns - 1
        if "jog" in omit and crossing:
            terms.append((underpass.name, geometry.underpass_length / geometry.width))
            vias = 2
        if vias:
            terms.append((None, vias * via.resistance / geometry.underpass_vias))
        resistance = sum(count * (stack.conductors[layer].sheet if layer else 1.0) for layer, count in terms)
        width = conductor["runs"][0].width
        if conductor["kind"] == "lead":
            note = f"{conductor['length'] / UM:.1f} um x {width / UM:g} um lead to the core"
        else:
            note = f"{squares[metal.name] * width / UM:.1f} um x {width / UM:g} um"
        if vias:
            note += f", {underpass.name} underpass with {vias * geometry.underpass_vias} {via.name}"
        note += f", {resistance:.4g} ohm at the stack's sheet"
        add("R", f"R{conductor['name']}", conductor["start"], conductor["middle"], resistance, note,
            "vt_coil_metal", terms)
        if conductor["kind"] == "lead":
            note = "partial self of the feed line"
        else:
            note = f"partial self, turn {conductor['turn'] + 1} {conductor['side']} half"
        add("L", f"L{conductor['name']}", conductor["middle"], conductor["end"], partial[k, k], note)
        inductor_names.append(f"L{conductor['name']}")

    # Oxide and plate network
    section = "plates"
    below = shield.top if geometry.shield else 0.0
    height = metal.bottom - below
    screen = geometry.spacing / (geometry.spacing + height)
    lead_screen = geometry.lead_spacing / (geometry.lead_spacing + height)

    plate_c = {node: 0.0 for node in labels}
    plate_g = {node: 0.0 for node in labels}
    for conductor in chain:
        if conductor["kind"] == "lead":
            # The shield, or the tie ring, runs on beside the leads to the core.
            if "lead_capacitance" in omit:
                continue
            edges = (1.0, lead_screen)
            reach = geometry.lead_width / 2
        else:
            turn = conductor["turn"]
            edges = (1.0 if turn == 0 else screen, 1.0 if turn == turns - 1 else screen)
            reach = geometry.outer / 2 - conductor["apothem"]
        capacitance = sum(run.length * line_capacitance(stack, run.layer, below, run.width,
                                                        edges if run.layer is metal else (1.0, 1.0))
                          for run in conductor["runs"])
        length = conductor["length"]
        width = conductor["runs"][0].width
        if geometry.shield:
            reach += geometry.shield_margin
            conductance = (length * geometry.shield_finger
                           / (shield.sheet * reach * (geometry.shield_finger + geometry.shield_slot)))
        else:
            reach += geometry.tie_gap
            footprint = width + 2 * height
            conductance = math.pi * length / (geometry.resistivity * math.log(1 + 4 * reach / footprint))
        for node in (conductor["start"], conductor["end"]):
            plate_c[node] += capacitance / 2
            plate_g[node] += conductance / 2

    for node, label in labels.items():
        if plate_c[node] == 0.0:
            continue
        if geometry.shield:
            add("C", f"Cg{label}", node, f"g{label}", plate_c[node],
                f"oxide to {shield.name} shield, with fringe")
            add("R", f"Rg{label}", f"g{label}", "SUB", 1 / plate_g[node],
                f"{shield.name} shield fingers to the frame")
        else:
            add("C", f"Cb{label}", node, f"b{label}", plate_c[node], "oxide to substrate, with fringe")
            add("R", f"Rb{label}", f"b{label}", "SUB", 1 / plate_g[node],
                "substrate spreading to the tie ring")
            silicon = EPS_SILICON * EPS0 * geometry.resistivity * plate_g[node]
            add("C", f"Cs{label}", f"b{label}", "SUB", silicon, "silicon beside its spreading resistance")
    if not geometry.shield:
        for half in halves:
            add("R", f"Rl{half['index']}", f"b{labels[half['start']]}", f"b{labels[half['end']]}",
                6 * geometry.resistivity * half["length"] / (geometry.width * geometry.outer),
                "substrate path along the half-turn, 6 rho l / w D")

    # Turn to turn
    section = "walls"
    side_er = embedding_permittivity(stack, metal)
    coupling_c = {}

    def couple(node1, node2, value):
        key = tuple(sorted((node1, node2)))
        coupling_c[key] = coupling_c.get(key, 0.0) + value

    for turn in range(turns - 1):
        for side in ("left", "right"):
            first = next(h for h in halves if h["turn"] == turn and h["side"] == side)
            second = next(h for h in halves if h["turn"] == turn + 1 and h["side"] == side)
            run = (closed_length[first["index"]] + closed_length[second["index"]]) / 2
            wall = EPS0 * side_er * metal.thickness * run / geometry.spacing
            couple(first["top"], second["top"], wall / 2)
            couple(first["bottom"], second["bottom"], wall / 2)
        crossing_a = nodes[turn + 1]
        crossing_b = nodes[2 * turns - 1 - turn]
        overlap = column_capacitance(stack, underpass.top, metal.bottom) * geometry.width ** 2
        if "jog" not in omit:
            overlap /= math.sin(2 * math.atan2(geometry.pitch, geometry.underpass_length))
        couple(crossing_a, crossing_b, overlap)
    for (node1, node2), value in sorted(coupling_c.items()):
        add("C", f"Cw_{node1}_{node2}", node1, node2, value, "sidewall between turns and crossover overlap")
    if leads and "lead_capacitance" not in omit:
        wall = EPS0 * side_er * metal.thickness * geometry.lead_length / geometry.lead_spacing
        add("C", "Cw_P_N", "P", "N", wall / 2, "sidewall between the leads, core end")
        add("C", f"Cw_{nodes[0]}_{nodes[-1]}", nodes[0], nodes[-1], wall / 2,
            "sidewall between the leads, coil end")

    # Substrate eddy loops
    section = "eddy"
    depth = metal.bottom + metal.thickness / 2 + geometry.outer / 12
    sources = [conductor_source(conductor["runs"]) for conductor in chain]
    closed_partial = partial_matrix(closed_halves)
    closed = np.zeros((turns, turns))
    for i in range(turns):
        for j in range(turns):
            closed[i, j] = sum(closed_partial[p["index"], q["index"]] for p in halves for q in halves
                               if p["turn"] == i and q["turn"] == j)
    eddy_names = []
    eddy_mutual = np.zeros((turns, len(chain)))
    for i in range(turns):
        for k, source in enumerate(sources):
            eddy_mutual[i, k] = region_flux(geometry.shape, 0.0, geometry.apothem(i), -depth, source)
        add("L", f"Le{i + 1}", "SUB", f"e{i + 1}", closed[i, i],
            f"substrate loop under turn {i + 1}, self of the turn")
        add("R", f"Re{i + 1}", f"e{i + 1}", "SUB",
            6 * geometry.resistivity * turn_length[i] / (geometry.width * geometry.outer), "6 rho l / w D")
        eddy_names.append(f"Le{i + 1}")

    # Current-crowding loops
    section = "crowding"
    crowd_names = []
    crowd_self = []
    crowd_mutual = []
    if turns > 1:
        # A strip takes no flux from a conductor that joins it, whose field
        # is singular inside it. The leads join the outer turn.
        for i in range(turns):
            apothem = geometry.apothem(i)
            row = np.zeros(len(chain))
            for k, (conductor, source) in enumerate(zip(chain, sources)):
                joined = conductor.get("turn", 0) == i
                if not joined:
                    row[k] = region_flux(geometry.shape, apothem - geometry.width / 2,
                                         apothem + geometry.width / 2, 0.0, source)
            inductance = MU0 * turn_length[i] * math.log(4) / math.pi
            add("L", f"Lc{i + 1}", "SUB", f"c{i + 1}", inductance, "crowding loop, mu0 l ln(4) / pi")
            add("R", f"Rc{i + 1}", f"c{i + 1}", "SUB", 8 * metal.sheet * turn_length[i] / geometry.width,
                "crowding loop, current in a quarter of the width", "vt_coil_metal",
                [(metal.name, 8 * turn_length[i] / geometry.width)])
            crowd_names.append(f"Lc{i + 1}")
            crowd_self.append(inductance)
            crowd_mutual.append(row)
    if leads and "lead_crowding" not in omit:
        # The strip starts at the outer edge of the turn, where the feed line leaves it.
        start = geometry.apothem(0) + geometry.width / 2
        for lead in (chain[0], chain[-1]):
            x = lead["runs"][0].points[0, 0]
            low = (x - geometry.lead_width / 2, start)
            high = (x + geometry.lead_width / 2, start + geometry.lead_length)
            joined = (lead, chain[1] if lead is chain[0] else chain[-2])
            row = np.array([0.0 if any(conductor is other for other in joined)
                            else strip_flux(low, high, 0.0, source)
                            for conductor, source in zip(chain, sources)])
            inductance = MU0 * geometry.lead_length * math.log(4) / math.pi
            name = f"c{lead['port']}"
            add("L", f"L{name}", "SUB", name, inductance, "lead crowding loop, mu0 l ln(4) / pi")
            add("R", f"R{name}", name, "SUB", 8 * metal.sheet * geometry.lead_length / geometry.lead_width,
                "lead crowding loop, current in a quarter of the width", "vt_coil_metal",
                [(metal.name, 8 * geometry.lead_length / geometry.lead_width)])
            crowd_names.append(f"L{name}")
            crowd_self.append(inductance)
            crowd_mutual.append(row)

    # Skin loops
    section = "skin"
    loop_names, loop_self, loop_mutual = list(crowd_names), list(crowd_self), list(crowd_mutual)
    if "skin" not in omit:
        fits = {}
        for k, conductor in enumerate(chain):
            runs = [run for run in conductor["runs"] if run.layer is metal]
            length = sum(run.length for run in runs)
            width = runs[0].width
            if width not in fits:
                fits[width] = skin_fit(width, metal.thickness, metal.sheet)
            drop, tau = fits[width]
            inductance = MU0 * length * math.log(4) / math.pi
            name = f"s{conductor.get('port', conductor['name'])}"
            add("L", f"L{name}", "SUB", name, inductance, "skin loop, mu0 l ln(4) / pi")
            add("R", f"R{name}", name, "SUB", inductance / tau, "skin loop, fitted to the strip's own solution",
                "vt_coil_metal", [(metal.name, inductance / tau / metal.sheet)])
            row = np.zeros(len(chain))
            row[k] = math.sqrt(drop * length * inductance)
            loop_names.append(f"L{name}")
            loop_self.append(inductance)
            loop_mutual.append(row)

    # Inductance matrix
    names = inductor_names + eddy_names + loop_names
    size = len(names)
    matrix = np.zeros((size, size))
    count = len(chain)
    matrix[:count, :count] = partial
    eddy = slice(count, count + turns)
    matrix[eddy, eddy] = closed
    matrix[eddy, :count] = eddy_mutual
    matrix[:count, eddy] = eddy_mutual.T
    if loop_names:
        loops = slice(count + turns, size)
        matrix[loops, loops] = np.diag(loop_self)
        matrix[loops, :count] = np.array(loop_mutual)
        matrix[:count, loops] = np.array(loop_mutual).T

    couplings = []
    for p in range(size):
        for q in range(p + 1, size):
            if matrix[p, q] != 0.0:
                couplings.append((names[p], names[q], matrix[p, q] / math.sqrt(matrix[p, p] * matrix[q, q])))

    summary = {"inductance_dc": float(partial.sum())}
    return Model(geometry, stack, elements, names, matrix, couplings, summary)


# ---------------------------------------------------------------------------
#  Checks and netlist
# ---------------------------------------------------------------------------

def _format_inductance(value):
    return f"{value * 1e9:.6f}n"


def _format_coupling(value):
    return f"{value:.6f}"


def check_inductance(model):
    """Every K strictly inside (-1, 1) and the written matrix positive definite."""
    written = {name: float(_format_inductance(value).rstrip("n")) * 1e-9
               for name, value in zip(model.inductors, np.diag(model.inductance))}
    for name, value in written.items():
        if not value > 0:
            raise CoilError(f"inductance {name} is {value:g} H, not positive")

    index = {name: k for k, name in enumerate(model.inductors)}
    coupling_matrix = np.eye(len(model.inductors))
    for first, second, coupling in model.couplings:
        rounded = float(_format_coupling(coupling))
        if not -1 < rounded < 1:
            raise CoilError(f"coupling {first} {second} is {coupling:.6f}, outside (-1, 1)")
        coupling_matrix[index[first], index[second]] = coupling_matrix[index[second], index[first]] = rounded

    # The matrix of K has the same definiteness as the inductance matrix.
    smallest = float(np.linalg.eigvalsh(coupling_matrix).min())
    if smallest <= 1e-6:
        raise CoilError(f"inductance matrix of turns and loops is not positive definite "
                        f"(smallest eigenvalue of the K matrix {smallest:.3g})")
    return smallest


def _coupling_note(first, second):
    if first.startswith("Le"):
        return "eddy loops, as between their turns"
    if second.startswith("Le"):
        return "B flux of the conductor through the eddy loop"
    if second.startswith("Lc"):
        return "B flux of the conductor through the strip"
    if second.startswith("Ls"):
        return "skin loop of the conductor"
    return "Neumann partial mutual"


def sheet_defaults(stack):
    """(parameter, ohm per square) of each parameterised metal in the stack."""
    return [(name, stack.conductors[layer].sheet) for layer, name in SHEET_PARAMETERS.items()
            if layer in stack.conductors]


def resistance_expression(terms, stack):
    """A metal resistance as a sum of sheet parameter times squares; a layer
    with no parameter takes the stack's sheet resistance as a number."""
    parts = []
    for layer, squares in terms:
        if layer is None:
            parts.append(f"{squares:.6g}")
        elif layer in SHEET_PARAMETERS:
            parts.append(f"{SHEET_PARAMETERS[layer]}*{squares:.6g}")
        else:
            parts.append(f"{stack.conductors[layer].sheet * squares:.6g}")
    return "+".join(parts)


def netlist_counts(model):
    internal = set()
    for element in model.elements:
        internal.update(element["nodes"])
    internal -= {"P", "N", "SUB"}
    return len(model.elements) + len(model.couplings), len(internal)


def netlist_text(model):
    geometry, stack = model.geometry, model.stack
    elements, nodes = netlist_counts(model)
    rule = "* " + "-" * 75
    lines = [
        rule,
        "*  vt_coil.spice   lumped coil model written by vt_coil.py",
        rule,
        "* Ports P and N are the ends of the leads at the core, so the subcircuit",
        "* is the tank inductor as the core sees it. SUB is the substrate and",
        "* shield ground and must be tied to the circuit ground.",
        "*",
    ]
    for key in KEYS:
        value = geometry.source[key]
        lines.append(f"*   {key:<22} {str(value).lower() if isinstance(value, bool) else value}")
    lines += [
        f"*   {'metal stack':<22} {Path(stack.path).name}",
        f"*   {'elements, nodes':<22} {elements}, {nodes} internal",
        f"*   {'low-frequency L':<22} {model.summary['inductance_dc'] * 1e9:.4f} nH",
        "*",
        "* The metal resistances follow the sheet resistance parameters below,",
        "* whose defaults are the stack's. A deck sets them for its corner on the",
        "* instance, as rsq_tm2={rsq_tm2}.",
        "",
        ".subckt vt_coil P N SUB " + " ".join(f"{name}={value:g}" for name, value in sheet_defaults(stack)),
        f".model vt_coil_metal r (tnom={TNOM:g} tc1={geometry.tc1:.6g})",
    ]

    sections = [
        ("turns", "Leads and half-turns, P to N"),
        ("plates", "Oxide and shield" if geometry.shield else "Oxide and substrate"),
        ("walls", "Turn to turn and lead to lead"),
        ("eddy", "Substrate eddy loops"),
        ("crowding", "Current-crowding loops"),
        ("skin", "Skin loops"),
    ]
    for section, title in sections:
        chosen = [e for e in model.elements if e["section"] == section]
        if not chosen:
            continue
        lines += ["", f"* {title}"]
        for element in chosen:
            node1, node2 = element["nodes"]
            if element["kind"] == "L":
                value = _format_inductance(element["value"])
            elif element["kind"] == "C":
                value = f"{element['value'] * 1e15:.6g}f"
            elif element["terms"]:
                value = f"{element['model']} r={{{resistance_expression(element['terms'], stack)}}}"
            elif element["model"]:
                value = f"{element['model']} r={element['value']:.6g}"
            else:
                value = f"{element['value']:.6g}"
            lines.append(f"{element['name']:<10} {node1:<4} {node2:<4} {value:<28} $ {element['note']}")

    lines += ["", "* Coupling"]
    for k, (first, second, coupling) in enumerate(model.couplings, 1):
        value = _format_coupling(coupling)
        lines.append(f"K{k:<9} {first:<5} {second:<5} {value:<18} $ {_coupling_note(first, second)}")
    lines += ["", ".ends vt_coil", ""]
    return "\n".join(lines)


def write_netlist(model, output):
    check_inductance(model)
    text = netlist_text(model)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, output)


# ---------------------------------------------------------------------------
#  ngspice AC run
# ---------------------------------------------------------------------------

def subcircuit_parameters(netlist):
    """Parameter defaults on the .subckt vt_coil line of a netlist."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "vt_coil"]:
            return dict(field.split("=", 1) for field in fields[2:] if "=" in field)
    raise CoilError(f"{netlist}: no .subckt vt_coil line")


def differential_impedance(netlist, frequencies, temperature=25.0, sweep=None, parameters=None):
    """Z between P and N with SUB grounded, at each frequency and over a sweep.

    parameters sets subcircuit parameters on the instance, as a corner does.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CoilError("ngspice is not on PATH")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CoilError(f"netlist {netlist} not found")
    parameters = dict(parameters or {})
    known = subcircuit_parameters(netlist)
    for name, value in parameters.items():
        if name not in known:
            raise CoilError(f"--param: vt_coil has no parameter {name}, "
                            f"it has {', '.join(known) or 'none'}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CoilError(f"--param: {name} must be a positive number, got {value!r}")
    instance = " ".join(["Xcoil p n 0 vt_coil"] + [f"{name}={value!r}" for name, value in parameters.items()])

    with tempfile.TemporaryDirectory(prefix="vt_coil_") as work:
        control = ["set num_threads=1"]
        for k, frequency in enumerate(frequencies):
            control += [f"ac lin 1 {frequency!r} {frequency!r}",
                        "let zd = 2 / (i(vn) - i(vp))",
                        f"wrdata point{k}.txt zd"]
        if sweep:
            start, stop, per_decade = sweep
            control += [f"ac dec {per_decade} {start!r} {stop!r}",
                        "let zd = 2 / (i(vn) - i(vp))",
                        "wrdata sweep.txt zd"]
        deck = [
            "* vt_coil differential AC",
            f".include \"{netlist}\"",
            instance,
            "Vp p 0 dc 0 ac 0.5",
            "Vn n 0 dc 0 ac 0.5 180",
            f".temp {temperature!r}",
            ".control",
            *control,
            ".endc",
            ".end",
        ]
        Path(work, "deck.cir").write_text("\n".join(deck) + "\n")
        run = subprocess.run([ngspice, "-b", "deck.cir"], cwd=work, capture_output=True, text=True)
        log = run.stdout + run.stderr
        trouble = [line for line in log.splitlines()
                   if re.search(r"error|singular|failed|warning", line, re.IGNORECASE)]
        if run.returncode != 0 or trouble:
            raise CoilError("ngspice run failed:\n" + "\n".join((trouble or log.splitlines())[-12:]))

        def load(name):
            path = Path(work, name)
            if not path.is_file():
                raise CoilError(f"ngspice wrote no {name}")
            data = np.loadtxt(path, ndmin=2)
            if data.shape[1] != 3:
                raise CoilError(f"ngspice {name}: expected frequency, real and imaginary columns")
            return data

        points = []
        for k, frequency in enumerate(frequencies):
            data = load(f"point{k}.txt")
            if len(data) != 1 or not math.isclose(data[0, 0], frequency, rel_tol=1e-6):
                raise CoilError(f"ngspice point{k}.txt does not hold {frequency:g} Hz")
            points.append(complex(data[0, 1], data[0, 2]))
        curve = None
        if sweep:
            data = load("sweep.txt")
            curve = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    return points, curve


def self_resonance(curve):
    """First frequency where the coil turns capacitive.

    The susceptance is interpolated, since it passes zero smoothly where the
    reactance jumps through infinity.
    """
    frequency, impedance = curve
    susceptance = (1 / impedance).imag
    for k in range(len(frequency) - 1):
        if susceptance[k] < 0 <= susceptance[k + 1]:
            share = susceptance[k] / (susceptance[k] - susceptance[k + 1])
            return float(math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])))
    return None


def report(netlist, frequency, temperature, parameters=None):
    (impedance,), curve = differential_impedance(netlist, [frequency], temperature, (1e8, 2e11, 40),
                                                 parameters)
    omega = 2 * math.pi * frequency
    lines = [f"coil_l_nh = {impedance.imag / omega * 1e9:.4f}",
             f"coil_q = {impedance.imag / impedance.real:.3f}",
             f"coil_r_ohm = {impedance.real:.4f}"]
    resonance = self_resonance(curve)
    if resonance:
        lines.append(f"coil_srf_ghz = {resonance / 1e9:.3f}")
    return lines


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def default_stack():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CoilError("PDK_ROOT is not set, give the metal stack with --stack")
    return str(Path(root) / STACK_IN_KIT)


def parse_parameters(settings):
    parameters = {}
    for setting in settings:
        name, equals, text = setting.partition("=")
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise CoilError(f"--param: expected NAME=VALUE, got {setting!r}")
        try:
            value = float(text)
        except ValueError:
            raise CoilError(f"--param: {name} must be a positive number, got {text!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise CoilError(f"--param: {name} must be a positive number, got {text!r}")
        if name in parameters:
            raise CoilError(f"--param: {name} given twice")
        parameters[name] = value
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lumped coil model from its geometry.")
    parser.add_argument("geometry", help="geometry file (TOML)")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    parser.add_argument("--stack", help="ITF metal stack, by default the kit's typical stack")
    parser.add_argument("--report", type=float, metavar="HZ",
                        help="print L, Q, R and SRF from an ngspice AC run at this frequency")
    parser.add_argument("--temp", type=float, default=25.0, help="temperature of the AC run (C)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set a parameter on the instance of the AC run, as rsq_tm2=0.0145 (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.report is not None and not arguments.report > 0:
            raise CoilError(f"--report: frequency must be positive, got {arguments.report:g}")
        parameters = parse_parameters(arguments.param)
        if parameters and arguments.report is None:
            raise CoilError("--param: only the AC run of --report takes parameters")
        stack = read_stack(arguments.stack or default_stack())
        geometry = load_geometry(arguments.geometry, stack)
        model = build_model(geometry, stack)
        known = [name for name, _ in sheet_defaults(stack)]
        for name in parameters:
            if name not in known:
                raise CoilError(f"--param: vt_coil has no parameter {name}, it has {', '.join(known)}")
        write_netlist(model, arguments.output)
        elements, nodes = netlist_counts(model)
        print(f"vt_coil: wrote {arguments.output}, {elements} elements, {nodes} internal nodes",
              file=sys.stderr)
        if arguments.report is not None:
            for line in report(arguments.output, arguments.report, arguments.temp, parameters):
                print(line)
    except CoilError as error:
        print(f"vt_coil: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
