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
        value["shape"], value["turns"], value["width_um"], value["spacing_um"], value["outer_um"],
        value["layer"], value["tc1_ppm_per_k"] * 1e-6, value["underpass_layer"],
        value["underpass_length_um"], value["underpass_vias"], value["shield"],
        value["shield_layer"], value["shield_finger_um"], value["shield_slot_um"],
        value["shield_margin_um"], value["substrate_ohm_cm"] * 1e-2, value["substrate_tie_gap_um"],
        source,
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
#  Turn outlines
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


def strand_offsets(width, count=3):
    return width * ((np.arange(count) + 0.5) / count - 0.5)


def partial_matrix(halves, geometry, stack):
    """Partial inductance matrix of the half-turns, in chain order."""
    metal = stack.conductors[geometry.layer]
    offsets = strand_offsets(geometry.width)
    strands = [[half_turn(geometry.shape, half["apothem"] + offset, half["side"]) for offset in offsets]
               for half in halves]
    centre = [half_turn(geometry.shape, half["apothem"], half["side"]) for half in halves]

    count = len(halves)
    matrix = np.zeros((count, count))
    for p in range(count):
        for q in range(p, count):
            total = 0.0
            for k in range(len(centre[p]) - 1):
                for m in range(len(centre[q]) - 1):
                    a1, b1 = centre[p][k], centre[p][k + 1]
                    a2, b2 = centre[q][m], centre[q][m + 1]
                    if p == q and k == m:
                        total += segment_self(np.linalg.norm(b1 - a1), geometry.width, metal.thickness)
                    elif p == q and m < k:
                        continue
                    elif _collinear_touching(a1, b1, a2, b2):
                        first, second = np.linalg.norm(b1 - a1), np.linalg.norm(b2 - a2)
                        total += (segment_self(first + second, geometry.width, metal.thickness)
                                  - segment_self(first, geometry.width, metal.thickness)
                                  - segment_self(second, geometry.width, metal.thickness)) / 2
                    else:
                        pair = 0.0
                        for strand1 in strands[p]:
                            for strand2 in strands[q]:
                                pair += filament_mutual(strand1[k], strand1[k + 1],
                                                        strand2[m], strand2[m + 1])
                        pair /= len(offsets) ** 2
                        total += 2 * pair if p == q else pair
            matrix[p, q] = matrix[q, p] = total
    return matrix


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


def half_turn_source(half, geometry):
    starts, ends = [], []
    for offset in strand_offsets(geometry.width, 5):
        points = half_turn(geometry.shape, half["apothem"] + offset, half["side"])
        starts.append(points[:-1])
        ends.append(points[1:])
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


# ---------------------------------------------------------------------------
#  Model
# ---------------------------------------------------------------------------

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
                       "name": f"{turn + 1}{part}"})
    return halves


def build_model(geometry, stack):
    turns = geometry.turns
    metal = stack.conductors[geometry.layer]
    underpass = stack.conductors[geometry.underpass_layer]
    shield = stack.conductors[geometry.shield_layer]
    halves = _chain(geometry)
    nodes = ["P"] + [f"n{k}" for k in range(1, 2 * turns)] + ["N"]
    for half in halves:
        half["length"] = path_length(half_turn(geometry.shape, half["apothem"], half["side"]))
        half["start"], half["end"] = nodes[half["index"]], nodes[half["index"] + 1]
        half["top"], half["bottom"] = ((half["start"], half["end"]) if half["side"] == "left"
                                       else (half["end"], half["start"]))
    turn_length = [2 * path_length(half_turn(geometry.shape, geometry.apothem(i), "left"))
                   for i in range(turns)]

    elements = []

    section = "turns"

    def add(kind, name, node1, node2, value, note, model=None):
        elements.append({"kind": kind, "name": name, "nodes": (node1, node2), "value": value,
                         "note": note, "model": model, "section": section})

    # Half-turns
    partial = partial_matrix(halves, geometry, stack)
    via = stack.via_between(underpass.name, metal.name) if turns > 1 else None
    underpass_r = 0.0
    if via:
        underpass_r = (underpass.sheet * geometry.underpass_length / geometry.width
                       + 2 * via.resistance / geometry.underpass_vias)
    inductor_names = []
    for half in halves:
        resistance = metal.sheet * half["length"] / geometry.width
        note = f"{metal.sheet:g} ohm/sq, {half['length'] / UM:.1f} um x {geometry.width / UM:g} um"
        crossing = half["part"] == "b" and half["turn"] < turns - 1
        if crossing:
            resistance += underpass_r
            note += f", {underpass.name} underpass {underpass_r:.3g} ohm"
        middle = f"m{half['index']}"
        add("R", f"R{half['name']}", half["start"], middle, resistance, note, "vt_coil_metal")
        add("L", f"L{half['name']}", middle, half["end"], partial[half["index"], half["index"]],
            f"partial self, turn {half['turn'] + 1} {half['side']} half")
        inductor_names.append(f"L{half['name']}")

    # Oxide and plate network
    section = "plates"
    below = shield.top if geometry.shield else 0.0
    height = metal.bottom - below
    screen = geometry.spacing / (geometry.spacing + height)
    per_length = []
    for turn in range(turns):
        outer_edge = 1.0 if turn == 0 else screen
        inner_edge = 1.0 if turn == turns - 1 else screen
        per_length.append(line_capacitance(stack, metal, below, geometry.width, (outer_edge, inner_edge)))

    footprint = geometry.width + 2 * height
    plate_c = {node: 0.0 for node in nodes}
    plate_g = {node: 0.0 for node in nodes}
    for half in halves:
        share = half["length"] / 2
        capacitance = per_length[half["turn"]] * share
        if geometry.shield:
            reach = geometry.outer / 2 - half["apothem"] + geometry.shield_margin
            conductance = (share * geometry.shield_finger
                           / (shield.sheet * reach * (geometry.shield_finger + geometry.shield_slot)))
        else:
            reach = geometry.outer / 2 - half["apothem"] + geometry.tie_gap
            conductance = math.pi * share / (geometry.resistivity * math.log(1 + 4 * reach / footprint))
        for node in (half["start"], half["end"]):
            plate_c[node] += capacitance
            plate_g[node] += conductance

    for k, node in enumerate(nodes):
        plate = f"g{k}" if geometry.shield else f"b{k}"
        if geometry.shield:
            add("C", f"Cg{k}", node, plate, plate_c[node], f"oxide to {shield.name} shield, with fringe")
            add("R", f"Rg{k}", plate, "SUB", 1 / plate_g[node], f"{shield.name} shield fingers to the frame")
        else:
            add("C", f"Cb{k}", node, plate, plate_c[node], "oxide to substrate, with fringe")
            add("R", f"Rb{k}", plate, "SUB", 1 / plate_g[node], "substrate spreading to the tie ring")
            add("C", f"Cs{k}", plate, "SUB", EPS_SILICON * EPS0 * geometry.resistivity * plate_g[node],
                "silicon beside its spreading resistance")
    if not geometry.shield:
        for half in halves:
            k = half["index"]
            add("R", f"Rl{k}", f"b{k}", f"b{k + 1}",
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
            run = (first["length"] + second["length"]) / 2
            wall = EPS0 * side_er * metal.thickness * run / geometry.spacing
            couple(first["top"], second["top"], wall / 2)
            couple(first["bottom"], second["bottom"], wall / 2)
        crossing_a = nodes[turn + 1]
        crossing_b = nodes[2 * turns - 1 - turn]
        overlap = column_capacitance(stack, underpass.top, metal.bottom) * geometry.width ** 2
        couple(crossing_a, crossing_b, overlap)
    for (node1, node2), value in sorted(coupling_c.items()):
        add("C", f"Cw_{node1}_{node2}", node1, node2, value, "sidewall between turns and crossover overlap")

    # Substrate eddy loops
    section = "eddy"
    depth = metal.bottom + metal.thickness / 2 + geometry.outer / 12
    sources = [half_turn_source(half, geometry) for half in halves]
    closed = np.zeros((turns, turns))
    for i in range(turns):
        for j in range(turns):
            closed[i, j] = sum(partial[p["index"], q["index"]] for p in halves for q in halves
                               if p["turn"] == i and q["turn"] == j)
    eddy_names = []
    eddy_mutual = np.zeros((turns, 2 * turns))
    for i in range(turns):
        apothem = geometry.apothem(i)
        for half in halves:
            eddy_mutual[i, half["index"]] = region_flux(geometry.shape, 0.0, apothem, -depth,
                                                        sources[half["index"]])
        add("L", f"Le{i + 1}", "SUB", f"e{i + 1}", closed[i, i],
            f"substrate loop under turn {i + 1}, self of the turn")
        add("R", f"Re{i + 1}", f"e{i + 1}", "SUB",
            6 * geometry.resistivity * turn_length[i] / (geometry.width * geometry.outer), "6 rho l / w D")
        eddy_names.append(f"Le{i + 1}")

    # Current-crowding loops
    section = "crowding"
    crowd_names = []
    crowd_self = []
    crowd_mutual = np.zeros((turns, 2 * turns))
    if turns > 1:
        for i in range(turns):
            apothem = geometry.apothem(i)
            for half in halves:
                if half["turn"] != i:
                    crowd_mutual[i, half["index"]] = region_flux(
                        geometry.shape, apothem - geometry.width / 2, apothem + geometry.width / 2, 0.0,
                        sources[half["index"]])
            inductance = MU0 * turn_length[i] * math.log(4) / math.pi
            crowd_self.append(inductance)
            add("L", f"Lc{i + 1}", "SUB", f"c{i + 1}", inductance, "crowding loop, mu0 l ln(4) / pi")
            add("R", f"Rc{i + 1}", f"c{i + 1}", "SUB", 8 * metal.sheet * turn_length[i] / geometry.width,
                "crowding loop, current in a quarter of the width", "vt_coil_metal")
            crowd_names.append(f"Lc{i + 1}")

    # Inductance matrix
    names = inductor_names + eddy_names + crowd_names
    size = len(names)
    matrix = np.zeros((size, size))
    halves_count = 2 * turns
    matrix[:halves_count, :halves_count] = partial
    eddy = slice(halves_count, halves_count + turns)
    matrix[eddy, eddy] = closed
    matrix[eddy, :halves_count] = eddy_mutual
    matrix[:halves_count, eddy] = eddy_mutual.T
    if crowd_names:
        crowd = slice(halves_count + turns, size)
        matrix[crowd, crowd] = np.diag(crowd_self)
        matrix[crowd, :halves_count] = crowd_mutual
        matrix[:halves_count, crowd] = crowd_mutual.T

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
        return "B flux of the half-turn through the eddy loop"
    if second.startswith("Lc"):
        return "B flux of the half-turn through the strip"
    return "Neumann partial mutual of the half-turns"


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
        "* Ports P and N are the coil ends. SUB is the substrate and shield ground",
        "* and must be tied to the circuit ground.",
        "*",
    ]
    for key in KEYS:
        value = geometry.source[key]
        lines.append(f"*   {key:<22} {str(value).lower() if isinstance(value, bool) else value}")
    lines += [
        f"*   {'metal stack':<22} {Path(stack.path).name}",
        f"*   {'elements, nodes':<22} {elements}, {nodes} internal",
        f"*   {'low-frequency L':<22} {model.summary['inductance_dc'] * 1e9:.4f} nH",
        "",
        ".subckt vt_coil P N SUB",
        f".model vt_coil_metal r (tnom={TNOM:g} tc1={geometry.tc1:.6g})",
    ]

    sections = [
        ("turns", "Half-turns, P to N"),
        ("plates", "Oxide and shield" if geometry.shield else "Oxide and substrate"),
        ("walls", "Turn to turn"),
        ("eddy", "Substrate eddy loops"),
        ("crowding", "Current-crowding loops"),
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

def differential_impedance(netlist, frequencies, temperature=25.0, sweep=None):
    """Z between P and N with SUB grounded, at each frequency and over a sweep."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CoilError("ngspice is not on PATH")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CoilError(f"netlist {netlist} not found")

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
            "Xcoil p n 0 vt_coil",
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
    frequency, impedance = curve
    reactance = impedance.imag
    for k in range(len(frequency) - 1):
        if reactance[k] > 0 >= reactance[k + 1]:
            share = reactance[k] / (reactance[k] - reactance[k + 1])
            return float(math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])))
    return None


def report(netlist, frequency, temperature):
    (impedance,), curve = differential_impedance(netlist, [frequency], temperature, (1e8, 2e11, 40))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lumped coil model from its geometry.")
    parser.add_argument("geometry", help="geometry file (TOML)")
    parser.add_argument("-o", "--output", required=True, help="netlist to write")
    parser.add_argument("--stack", help="ITF metal stack, by default the kit's typical stack")
    parser.add_argument("--report", type=float, metavar="HZ",
                        help="print L, Q, R and SRF from an ngspice AC run at this frequency")
    parser.add_argument("--temp", type=float, default=25.0, help="temperature of the AC run (C)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.report is not None and not arguments.report > 0:
            raise CoilError(f"--report: frequency must be positive, got {arguments.report:g}")
        stack = read_stack(arguments.stack or default_stack())
        geometry = load_geometry(arguments.geometry, stack)
        model = build_model(geometry, stack)
        write_netlist(model, arguments.output)
        elements, nodes = netlist_counts(model)
        print(f"vt_coil: wrote {arguments.output}, {elements} elements, {nodes} internal nodes",
              file=sys.stderr)
        if arguments.report is not None:
            for line in report(arguments.output, arguments.report, arguments.temp):
                print(line)
    except CoilError as error:
        print(f"vt_coil: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
