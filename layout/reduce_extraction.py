# ---------------------------------------------------------------------------
#  reduce_extraction.py   merged fingers and decoupled small capacitors
# ---------------------------------------------------------------------------
"""Writes an extracted netlist with the parallel MOS fingers of each device
as one device with m, and every small capacitor between two inner nets split
into one from each net to ground. Other lines stay as they were.

    python3 layout/reduce_extraction.py build/extracted/vt_pair.spice -o build/merged/vt_pair.spice

Magic gives each finger its own device, so the drawn pair, tail and bank
would cost the kit's model one evaluation a finger in every bench. Fingers
with the same nets, width, length and other parameters become one device
with m, which the kit's model multiplies exactly. Its threshold and
mobility mismatch the kit scales as 1/sqrt(m W L), but it draws one width
and one length deviation for all m copies, so a merged device carries the
width and length mismatch of a single finger, more than the fingers apart
would. They may differ in their junctions, since an end finger has
a wider diffusion than an inner one: the device takes the mean junction
areas and perimeters, so that m copies hold the fingers' sum, and a junction
scales linearly with its area and perimeter. A multi-finger device with ng
is not used: the model then spreads the junctions over the fingers in its
own way, which gave a fifth less drain capacitance than the fingers it
replaced.

Several hundred capacitors of under 0.1 fF join inner nets of the bank and
the tail, and their off-diagonal terms cost the solver more than the
devices. Each such capacitor becomes two of the same value to ground (VSS),
so every net keeps its capacitance. Capacitors on a port are kept as they are.

With --units, the switched units of one bank bit are joined. A unit is a
switch between two nets that each reach a port through a MIM capacitor, and
the units whose switches share a gate net are in parallel, apart from their
own switch nodes. Those nodes are joined into one pair a bit, so the
switches merge into a few devices with m, whose threshold mismatch the kit
scales as 1/sqrt(m W L) (their width and length deviations are drawn once
for all m). The MIM capacitors stay one a unit, with their own
mismatch draws, because the kit's cap_cmim scales its mismatch by area and
not by m. Capacitors between the joined nets are summed, and those inside
one bit dropped. signoff takes in place of an extraction only a netlist that
matches the schematic device for device, so the benches still simulate the
bank with its units apart.
"""

import argparse
import os
import re
import sys

SMALL_F = 1e-16
GROUND = "VSS"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line."""
    words = line.split()
    if len(words) < 6:
        raise ReduceError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ReduceError(f"parameter without a value in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return name, drain, gate, source, bulk, model, parameters


# ---------------------------------------------------------------------------
#  Units
# ---------------------------------------------------------------------------

def unit_nets(lines):
    """Map of each bank unit's switch node to the joined node of its bit."""
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports = set(line.split()[2:])
    sides = {}
    for line in lines:
        words = line.split()
        if len(words) >= 4 and line[0] in "Xx" and words[3] == "cap_cmim":
            plus, minus = words[1], words[2]
            if plus in ports and minus not in ports:
                sides.setdefault(minus, set()).add(plus)

    joined = {}
    for line in lines:
        words = line.split()
        if not (len(words) >= 6 and line[0] in "Xx" and words[5] in MOS_MODELS):
            continue
        drain, gate, source = words[1:4]
        if drain in sides and source in sides:
            for net in (drain, source):
                if len(sides[net]) != 1:
                    raise ReduceError(f"switch node {net} reaches {len(sides[net])} ports")
                name = f"{gate}_{next(iter(sides[net]))}"
                if joined.setdefault(net, name) != name:
                    raise ReduceError(f"switch node {net} is in two bits")
        elif drain in sides or source in sides:
            raise ReduceError(f"a device joins a switch node to another net: {line}")
    if not joined:
        raise ReduceError("no switched units found")
    if set(sides) - set(joined):
        raise ReduceError(f"MIM capacitor nets without a switch: {sorted(set(sides) - set(joined))}")
    return joined


def join_units(lines):
    """The lines with every unit's switch nodes renamed to its bit's, inner
    capacitors of a bit dropped and parallel capacitors summed."""
    joined = unit_nets(lines)
    output, sums, names = [], {}, {}
    for line in lines:
        words = line.split()
        if not words or line[0] in "*.":
            output.append(line)
            continue
        if line[0] in "Cc":
            if len(words) != 4:
                raise ReduceError(f"capacitor line not read: {line}")
            pair = tuple(sorted(joined.get(net, net) for net in words[1:3]))
            if pair[0] == pair[1]:
                continue
            if pair not in sums:
                sums[pair] = 0.0
                names[pair] = words[0]
                output.append(pair)
            sums[pair] += value(words[3])
            continue
        output.append(" ".join(joined.get(word, word) for word in words))
    return [item if isinstance(item, str) else f"{names[item]} {item[0]} {item[1]} {sums[item]:.6g}"
            for item in output]


# ---------------------------------------------------------------------------
#  Fingers
# ---------------------------------------------------------------------------

def reduce(lines, units=False):
    """The netlist's lines with identical parallel fingers as one device with
    m, in first-seen order, and with --units the bank's units joined first."""
    if any(line.startswith("+") for line in lines):
        raise ReduceError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError("no .subckt line")
    if units:
        lines = join_units(lines)

    counts, names, junctions, output = {}, {}, {}, []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and line[0] in "Xx" and words[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_mos(line)
            if "l" not in parameters or "w" not in parameters:
                raise ReduceError(f"device without w or l: {line}")
            for key in ("m", "ng", "nf"):
                if key in parameters and value(parameters[key]) != 1:
                    raise ReduceError(f"device already has {key}: {line}")
                parameters.pop(key, None)
            # Diffusions in a fixed order, so that a flipped finger joins its twins.
            if source < drain:
                drain, source = source, drain
                for first, second in (("ad", "as"), ("pd", "ps")):
                    if first in parameters or second in parameters:
                        parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
            # Fingers of one device differ only in their junctions (the outer
            # ones have wider diffusions), so they merge on the rest, and the
            # junction areas and perimeters are summed.
            sizes = tuple(sorted((key, f"{value(text):.6g}" if key in SIZES else text)
                                 for key, text in parameters.items() if key not in JUNCTIONS))
            key = (model, drain, gate, source, bulk, sizes)
            if key not in counts:
                counts[key] = 0
                names[key] = name
                junctions[key] = dict.fromkeys(JUNCTIONS, 0.0)
                output.append(key)
            counts[key] += 1
            for part in JUNCTIONS:
                junctions[key][part] += value(parameters.get(part, "0"))
        else:
            output.append(line)

    merged = []
    ports = set()
    for item in output:
        if isinstance(item, str) and item.lower().startswith(".subckt"):
            ports = set(item.split()[2:])
            if GROUND not in ports:
                raise ReduceError(f"no {GROUND} port: {item}")
        if isinstance(item, str) and item[:1] in "Cc":
            words = item.split()
            if len(words) != 4:
                raise ReduceError(f"capacitor line not read: {item}")
            if value(words[3]) < SMALL_F and not ports & {words[1], words[2]}:
                merged.append(f"{words[0]}a {words[1]} {GROUND} {words[3]}")
                merged.append(f"{words[0]}b {words[2]} {GROUND} {words[3]}")
                continue
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, sizes = item
        words = [names[item], drain, gate, source, bulk, model]
        words += [f"{key}={text}" for key, text in sizes]
        # The kit's model multiplies the given junctions by m, so each copy
        # takes the mean and the device keeps the fingers' sum.
        words += [f"{part}={junctions[item][part] / counts[item]:.6g}" for part in JUNCTIONS
                  if junctions[item][part] > 0]
        words.append(f"m={counts[item]}")
        merged.append(" ".join(words))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--units", action="store_true", help="join the switched units of each bank bit")
    args = parser.parse_args(argv)

    try:
        if not os.path.isfile(args.netlist):
            raise ReduceError(f"{args.netlist}: no such file")
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        merged = reduce(lines, args.units)
    except ReduceError as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1

    devices = sum(1 for line in lines if line[:1] in "Xx" and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    kept = sum(1 for line in merged if line[:1] in "Xx" and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(f"* {os.path.basename(args.netlist)} with parallel fingers merged by reduce_extraction.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"reduce_extraction: {devices} MOS fingers into {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
