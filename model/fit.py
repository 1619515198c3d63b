#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  fit.py   vt_vco parameters from block simulations
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

CODES = 32
DF_CODES = (0, 16, 31)
AC_FREQS = np.linspace(1.6e9, 3.6e9, 11)
CV_GATE = np.linspace(-1.0, 2.2, 33)       # gate bias with the well at CV_WELL
CV_WELL = 0.6
C_CORE_START = 0.9e-12

# Describing-function search
DF_STEP = np.array([0.05, 0.04, 0.01])     # V: amplitude, VCTRL, detector
DF_MOVE = np.array([0.15, 0.15, 0.05])     # V, largest step
DF_TOL = np.array([0.003, 0.002, 0.0005])  # V, Newton step at the rest point
DF_G_TOL = 0.02
DF_CYCLES = 24                             # cycles a run, the last DF_WINDOW analysed
DF_WINDOW = 8
DF_POINTS = 60                             # time steps a cycle
DF_STEPS = 24
DF_SETTLE_CYCLES = 40
DET_START = 0.3                            # V
STATE_CHUNK = 8                            # nodes a state file

# Loop step
LOOP_CODE = 0
LOOP_STEP = 0.08                           # amplitude step, relative
LOOP_CYCLES = 80
LOOP_VCTRL_STEP = 0.004                    # V
LOOP_HORIZON = 800                         # cycles of the loop's closing
SETTLE_BAND = 0.01                         # as the aac bench's

# Model settings that no simulation sets
MODEL_FIXED = {"v_sat": 0.2, "vth_w": 0.01, "r_cm": 10e3}
START_RESERVE = 2.0                        # model's full gain over its gain at rest

# A fast loop for the runs that read a settled frequency. It moves no rest
# point, and lets a run settle in tens of nanoseconds.
FAST_LOOP = {"tau_env": 1e-9, "tau_loop": 2e-9}


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Simulation
# ---------------------------------------------------------------------------

def corner():
    """Corner settings that signoff gives a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "name": os.environ.get("SIGNOFF_CORNER", ""),
            "rsq_tm2": float(os.environ["SIGNOFF_RSQ_TM2"]),
            "rsq_tm1": float(os.environ["SIGNOFF_RSQ_TM1"]),
        }
    except (KeyError, ValueError) as error:
        raise FitError(f"corner setting missing or unreadable: {error}")


def run_deck(folder, name, lines):
    """Run one ngspice deck; fail on any error or a missing result file."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    # With KLU the first factor of the operating point names the noise node
    # of a MOSFET, which carries nothing in DC or transient, and gmin
    # stepping follows, so that warning alone is let through.
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|too small|singular|not found|nan\b", line, re.I)
           and "no error" not in line.lower()
           and not re.match(r"warning: singular matrix:\s+check node \S+#noi$", line.strip(), re.I)]
    if status != 0 or bad:
        raise FitError(f"{deck} failed (exit {status}): {' | '.join(bad[:3])}")
    return text


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} was not written")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise FitError(f"{path}: unreadable number ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: garbled table")
    return {name: data[:, index] for index, name in enumerate(names)}


def deck_head(settings, title):
    return [f"* {title}",
            f".include {settings['header']}",
            f".include {settings['netlist']}"]


def varactor_hot_fix(instance):
    # The kit's varactor diode needs its linear temperature model above
    # 100 C, so it is set on every run.
    return [f"altermod {instance}.xcv1:dsubw tlevc=1",
            f"altermod {instance}.xcv2:dsubw tlevc=1"]


# ---------------------------------------------------------------------------
#  Coil
# ---------------------------------------------------------------------------

def coil_ac(settings, folder):
    lines = deck_head(settings, "coil admittance") + [
        f".include {ROOT / 'build/coil/vt_coil.spice'}",
        f"xcoil p n 0 vt_coil rsq_tm2={settings['rsq_tm2']!r} rsq_tm1={settings['rsq_tm1']!r}",
        "vp p 0 dc 0 ac 0.5",
        "vn n 0 dc 0 ac -0.5",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac lin {len(AC_FREQS)} {AC_FREQS[0]} {AC_FREQS[-1]}",
        "let yr = -real(i(vp))",
        "let yi = -imag(i(vp))",
        "wrdata coil.txt yr yi",
        ".endc"]
    run_deck(folder, "coil", lines)
    table = read_table(Path(folder) / "coil.txt")
    return table["frequency"], table["yr"] + 1j * table["yi"]


def fit_coil(freqs, admittance):
    """Series L and R with a parallel C: the C that leaves the flattest L."""
    omega = 2 * np.pi * freqs
    best = None
    for c_coil in np.linspace(0, 200e-15, 401):
        impedance = 1 / (admittance - 1j * omega * c_coil)
        inductance = impedance.imag / omega
        spread = np.std(inductance) / np.mean(inductance)
        if best is None or spread < best[0]:
            best = (spread, c_coil, np.mean(inductance), np.mean(impedance.real))
    spread, c_coil, l_coil, r_coil = best
    if not (0.5e-9 < l_coil < 10e-9) or r_coil <= 0:
        raise FitError(f"coil fit out of range: L {l_coil:.3e} H, R {r_coil:.3e} ohm")
    return {"l_coil": l_coil, "r_coil": r_coil, "c_coil": c_coil}


# ---------------------------------------------------------------------------
#  Bank
# ---------------------------------------------------------------------------

def bank_ac(settings, folder):
    vdd = settings["vdd"]
    lines = deck_head(settings, "bank admittance at each code") + [
        "xbank p n c0 c1 c2 c3 c4 vdd 0 vt_bank",
        f"vdd vdd 0 {vdd}",
        f"vp p 0 dc {vdd / 2} ac 0.5",
        f"vp2 n 0 dc {vdd / 2} ac -0.5"]
    lines += [f"vc{bit} c{bit} 0 0" for bit in range(5)]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += [f"ac lin {len(AC_FREQS)} {AC_FREQS[0]} {AC_FREQS[-1]}",
                  "let yr = -real(i(vp))",
                  "let yi = -imag(i(vp))",
                  f"wrdata bank{code}.txt yr yi",
                  "destroy all"]
    lines.append(".endc")
    run_deck(folder, "bank", lines)
    banks = []
    for code in range(CODES):
        table = read_table(Path(folder) / f"bank{code}.txt")
        banks.append(table["yr"] + 1j * table["yi"])
    return table["frequency"], np.array(banks)


# ---------------------------------------------------------------------------
#  Varactor
# ---------------------------------------------------------------------------

def varactor_cv(settings, folder):
    """C-V of one gate against the well, from the pair driven differentially.

    The well is a virtual ground only in the differential mode. Driven from
    one gate, the well's own resistance would show as loss and hide about a
    quarter of the capacitance."""
    lines = deck_head(settings, "varactor C-V") + [
        "xvar p n vt 0 vt_varactor",
        "vp p 0 dc 0 ac 0.5",
        "vn n 0 dc 0 ac -0.5",
        f"vt vt 0 dc {CV_WELL}",
        ".control", "set num_threads=1"] + varactor_hot_fix("xvar")
    for index, gate in enumerate(CV_GATE):
        lines += [f"alter vp dc = {gate:.4f}", f"alter vn dc = {gate:.4f}",
                  "ac lin 1 2.4e9 2.4e9",
                  "let yi = -imag(i(vp))",
                  "let yr = -real(i(vp))",
                  f"echo cv {index} $&yi $&yr",
                  "destroy all"]
    lines.append(".endc")
    text = run_deck(folder, "varactor", lines)
    found = dict()
    for match in re.finditer(r"^cv (\d+) (\S+) (\S+)", text, re.M):
        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(len(CV_GATE))):
        raise FitError("varactor C-V: missing points")
    omega = 2 * np.pi * 2.4e9
    # two gates in series across the tank
    cap = 2 * np.array([found[index][0] for index in range(len(CV_GATE))]) / omega
    loss = np.array([found[index][1] for index in range(len(CV_GATE))])
    return CV_GATE - CV_WELL, cap, loss


def cv_curve(v, p):
    return p["cv_min"] + 0.5 * (p["cv_max"] - p["cv_min"]) * (1 + np.tanh((v - p["cv_v0"]) / p["cv_w"])) + p["cv_k"] * v


def fit_varactor(volts, cap):
    """One tanh step and a slope: a grid over centre and width, the rest linear."""
    if len(volts) < 8 or not np.all(np.isfinite(cap)) or np.any(cap <= 0):
        raise FitError("varactor C-V unusable")
    best = None
    for v0 in np.arange(-1.2, 1.2, 0.01):
        for width in np.arange(0.05, 1.0, 0.01):
            step = 0.5 * (1 + np.tanh((volts - v0) / width))
            basis = np.stack([np.ones_like(volts), step, volts], axis=1)
            coef, *_ = np.linalg.lstsq(basis, cap, rcond=None)
            error = np.sum((basis @ coef - cap) ** 2)
            if best is None or error < best[0]:
                best = (error, v0, width, coef)
    error, v0, width, (c_lo, c_step, slope) = best
    params = {"cv_min": c_lo, "cv_max": c_lo + c_step, "cv_v0": v0, "cv_w": width, "cv_k": slope}
    worst = np.max(np.abs(cv_curve(volts, params) - cap)) / np.max(cap)
    if worst > 0.05:
        raise FitError(f"varactor C-V fit misses by {100 * worst:.1f}% of its top")
    return params


def varactor_effective(params, vcm, vtune, amp):
    """Fundamental capacitance of the gate pair across the tank for a sine of peak amp."""
    theta = np.linspace(0, 2 * np.pi, 721)[:-1]
    swing = amp * np.sin(theta)
    c_diff = 0.25 * (cv_curve(vcm + 0.5 * swing - vtune, params) + cv_curve(vcm - 0.5 * swing - vtune, params))
    return 2 * np.mean(c_diff * np.cos(theta) ** 2)


# ---------------------------------------------------------------------------
#  Core describing function
# ---------------------------------------------------------------------------

CORE_CELLS = [
    "xpair   outp outn tail 0 vt_pair",
    "xtail   vdd iref en vctrl tail 0 vt_tail",
    "xbias   vdd iref nbias vb 0 vt_bias",
    "xdet    outp outn vb iref det rep aten atestp atestn vdd 0 vt_detector",
    "xaac    det rep nbias iref en vctrl vdd 0 vt_aac",
    "xbuf    outp outn nbias lop lon cko vdd 0 vt_buffer",
    "xdiv1   cko div2 vdd 0 vt_div2",
    "xwi     iref 0 cparasitic c=30f",
    "xwb     nbias 0 cparasitic c=30f",
    "xwc     vctrl 0 cparasitic c=10f",
    "xwd     det 0 cparasitic c=10f",
    "xwck    cko 0 cparasitic c=5f",
    "xwd2    div2 0 cparasitic c=5f",
    "xlop    lop 0 cap_cmim w=8.1u l=8.1u",
    "xlon    lon 0 cap_cmim w=8.1u l=8.1u",
    "rref    iref 0 1meg",
    "cref    iref 0 1p",
    "iref    iref 0 100u"]

# Nodes that a source holds, or that the drive sets against OUTP
HELD = {"outn", "vdd", "en", "aten", "vctrl", "det"}

# Nodes left to the operating point, which puts them at the held VCTRL and
# detector level. The compensation capacitor sits behind 6 kohm on VCTRL, a
# 12 ns time constant, and a charge carried over from an earlier run would
# read as loop current.
FOLLOW = ("xaac.cz", "xaac.xczc.", "xaac.xrz.", "xdet.xch.")


def core_nodes(settings, folder):
    """Node names of the core deck, from the operating point that ngspice lists."""
    lines = deck_head(settings, "core node list") + CORE_CELLS + [
        f"vdd     vdd 0 {settings['vdd']}",
        f"ven     en 0 {settings['vdd']}",
        "vaten   aten 0 0",
        "vdrv    outp outn 0",
        "vctl    vctrl 0 0.3",
        ".control",
        "set num_threads=1",
        "tran 1p 1p",
        ".endc"]
    text = run_deck(folder, "core_nodes", lines)
    table = text.split("Initial Transient Solution", 1)
    if len(table) != 2:
        raise FitError("core node list: no operating point was printed")
    rows = table[1].splitlines()
    heads = [index for index, line in enumerate(rows) if line.split()[:2] == ["Node", "Voltage"]]
    if not heads:
        raise FitError("core node list: no node table in the operating point")
    names = []
    for line in rows[heads[0] + 2:]:
        fields = line.split()
        if len(fields) != 2:
            break
        if "#" not in fields[0]:
            names.append(fields[0])
    if "det" not in names or not any(name.startswith(FOLLOW[0]) for name in names):
        raise FitError("core node list: no detector hold node or compensation node")
    return [name for name in names if name not in HELD and not name.startswith(FOLLOW)]


def core_deck(settings, freq, point, state, nodes, cycles, free=False, window=DF_WINDOW):
    """The core without its tank, driven by a differential sine.

    point is the drive's amplitude, VCTRL and the detector's level. VCTRL
    and the detector's hold node are held by sources, or left to the loop
    when free. The run starts from state, the node voltages at the end of
    an earlier run, and writes its own into state files for the next."""
    vdd = settings["vdd"]
    amp, vctrl, det = point
    period = 1 / freq
    stop = cycles * period
    start = (cycles - window) * period
    step = period / DF_POINTS
    lines = deck_head(settings, "core describing function") + CORE_CELLS + [
        f"vdd     vdd 0 {vdd}",
        f"ven     en 0 {vdd}",
        "vaten   aten 0 0",
        f"vdrv    outp outn sin(0 {amp:.5f} {freq:.6e})"]
    initial = dict(state)
    if free:
        initial.update(vctrl=vctrl, det=det)
        measured, currents = ["idrv", "vcm", "det", "vctrl"], ""
    else:
        lines += [f"vctl    vctrl 0 {vctrl:.5f}", f"vdet    det 0 {det:.5f}"]
        measured, currents = ["idrv", "vcm", "iaac", "idet"], " vctl#branch vdet#branch"
    lines += [f".ic v({name})={value:.6f}" for name, value in initial.items()]
    lines += [".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "save time outp outn det vctrl vdrv#branch" + currents + "".join(f" {name}" for name in nodes),
              f"tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}",
              "let idrv = -vdrv#branch",
              "let vcm = (v(outp) + v(outn)) / 2"]
    if not free:
        lines += ["let iaac = -vctl#branch", "let idet = -vdet#branch"]
    lines.append("wrdata df.txt " + " ".join(measured))
    for index in range(0, len(nodes), STATE_CHUNK):
        chunk = nodes[index:index + STATE_CHUNK]
        lines.append(f"wrdata state{index // STATE_CHUNK}.txt " + " ".join(f"v({name})" for name in chunk))
    lines.append(".endc")
    return lines


def describe(table, freq, amp, cycles=None):
    """Conductance, capacitance, common mode, loop and detector currents over the last cycles."""
    time = table["time"]
    start = ((cycles or DF_CYCLES) - DF_WINDOW) / freq
    keep = time >= start - 1e-15
    if np.count_nonzero(keep) < DF_POINTS * DF_WINDOW // 2:
        raise FitError("describing-function run too short")
    t = time[keep]
    span = t[-1] - t[0]
    phase = 2 * np.pi * freq * t
    current = table["idrv"][keep]
    in_phase = 2 / span * np.trapezoid(current * np.sin(phase), t)
    quadrature = 2 / span * np.trapezoid(current * np.cos(phase), t)
    return {"g": in_phase / amp,
            "c": quadrature / (amp * 2 * np.pi * freq),
            "vcm": np.trapezoid(table["vcm"][keep], t) / span,
            "iaac": np.trapezoid(table["iaac"][keep], t) / span if "iaac" in table else math.nan,
            "idet": np.trapezoid(table["idet"][keep], t) / span if "idet" in table else math.nan}


def read_state(folder, nodes):
    """Node voltages at the end of a run."""
    end = {}
    for index in range(0, len(nodes), STATE_CHUNK):
        chunk = nodes[index:index + STATE_CHUNK]
        table = read_table(Path(folder) / f"state{index // STATE_CHUNK}.txt")
        columns = list(table.values())
        if len(columns) != len(chunk) + 1:
            raise FitError(f"state{index // STATE_CHUNK}.txt: {len(columns) - 1} columns, not {len(chunk)}")
        for name, values in zip(chunk, columns[1:]):
            end[name] = float(values[-1])
    return end


def core_run(settings, folder, name, freq, point, state, nodes, cycles=DF_CYCLES):
    """One run of the core: its describing function and the state it ends in."""
    work = Path(folder) / name
    work.mkdir(exist_ok=True)
    run_deck(work, "core", core_deck(settings, freq, point, state, nodes, cycles))
    result = describe(read_table(work / "df.txt"), freq, point[0], cycles)
    result["state"] = read_state(work, nodes)
    return result


def core_at(settings, folder, code, freq, g_tank, start, nodes, state=None, prior=None):
    """Amplitude, VCTRL and detector level where the core rests at the tank's loss.

    Three conditions are solved together: the loop's output current is
    zero, the detector's hold node draws no current, and the core's
    conductance equals minus the tank's. VCTRL and the hold node are held
    by sources, because both settle over tens of cycles, far longer than a
    run. The Jacobian comes from four runs and is then updated by Broyden's
    rule, one run a step. A search that follows another (prior) starts
    from that one's Jacobian, one Newton step on for the change of the
    tank's loss.

    Every run starts from the node voltages at the end of the run before,
    so that the bias and tail nodes settle over the whole search. Only the
    first run of a fit starts from the operating point, and runs
    DF_SETTLE_CYCLES."""
    point = np.array(start, dtype=float)
    log = Path(folder) / "search.log"

    def residual(result):
        return np.array([result["iaac"] * 1e6, result["idet"] * 1e6, (result["g"] + g_tank) / g_tank])

    def record(step, here):
        with open(log, "a") as handle:
            handle.write(f"code {code} step {step}: amplitude {point[0]:.4f} V, VCTRL {point[1]:.4f} V, "
                         f"detector {point[2]:.4f} V, loop current {here[0]:+.4f} uA, "
                         f"detector current {here[1]:+.4f} uA, conductance miss {100 * here[2]:+.2f}%\n")

    if state is None:
        state = core_run(settings, folder, f"core{code}_settle", freq, point, {}, nodes,
                         DF_SETTLE_CYCLES)["state"]
    if prior is None:
        found = [core_run(settings, folder, f"core{code}_0{tag}", freq, point + shift, state, nodes)
                 for tag, shift in zip(("", "a", "v", "d"), [np.zeros(3)] + list(np.diag(DF_STEP)))]
        here = residual(found[0])
        jacobian = np.stack([(residual(found[axis + 1]) - here) / DF_STEP[axis] for axis in range(3)],
                            axis=1)
        slope_amp = ((found[1]["c"] - found[0]["c"]) / DF_STEP[0],
                     (found[1]["vcm"] - found[0]["vcm"]) / DF_STEP[0])
        best = found[0]
    else:
        # The last rest point balanced the last tank, so at first only the
        # conductance misses this one, and the search starts a step on.
        jacobian = prior["jacobian"].copy()
        slope_amp = (prior["c_core_a"], prior["vcm_a"])
        guess = np.array([0.0, 0.0, (prior["g_core"] + g_tank) / g_tank])
        point = point + np.clip(-np.linalg.solve(jacobian, guess), -DF_MOVE, DF_MOVE)
        best = core_run(settings, folder, f"core{code}_0", freq, point, state, nodes)
        here = residual(best)
    record(0, here)

    for step in range(1, DF_STEPS + 1):
        try:
            move = -np.linalg.solve(jacobian, here)
        except np.linalg.LinAlgError:
            raise FitError(f"code {code}: describing-function Jacobian is singular")
        if np.all(np.abs(move) < DF_TOL) and abs(here[2]) < DF_G_TOL:
            break
        move = np.clip(move, -DF_MOVE, DF_MOVE)
        point = point + move
        if not (0.2 < point[0] < 1.4 and 0 < point[1] < settings["vdd"] and 0 < point[2] < settings["vdd"]):
            raise FitError(f"code {code}: operating point left its range "
                           f"({point[0]:.3f} V, {point[1]:.3f} V, {point[2]:.3f} V)")
        best = core_run(settings, folder, f"core{code}_{step}", freq, point, best["state"], nodes)
        new = residual(best)
        record(step, new)
        jacobian += np.outer(new - here - jacobian @ move, move) / (move @ move)
        here = new
    else:
        raise FitError(f"code {code}: no rest point in {DF_STEPS} steps (loop current {here[0]:.3f} uA, "
                       f"detector current {here[1]:.3f} uA, conductance miss {100 * here[2]:.1f}%)")
    return {"a_set": point[0], "vctrl": point[1], "det": point[2], "c_core": best["c"], "vcm": best["vcm"],
            "g_core": best["g"], "jacobian": jacobian, "c_core_a": slope_amp[0], "vcm_a": slope_amp[1],
            "state": best["state"]}


# ---------------------------------------------------------------------------
#  Loop time constants
# ---------------------------------------------------------------------------

def per_cycle(table, freq, amp):
    """Conductance, detector level and VCTRL over each whole cycle of a run."""
    time = table["time"]
    cycles = int(round(time[-1] * freq))
    rows = []
    for cycle in range(cycles):
        keep = (time >= cycle / freq - 1e-15) & (time <= (cycle + 1) / freq + 1e-15)
        t = time[keep]
        if len(t) < DF_POINTS // 2:
            raise FitError(f"loop step: cycle {cycle} has {len(t)} points")
        span = t[-1] - t[0]
        phase = 2 * np.pi * freq * t
        rows.append((t[0] + span / 2,
                     2 / span * np.trapezoid(table["idrv"][keep] * np.sin(phase), t) / amp,
                     np.trapezoid(table["det"][keep], t) / span,
                     np.trapezoid(table["vctrl"][keep], t) / span))
    return np.array(rows)


def limiter_conductance(amp, v_sat):
    """Fundamental conductance of v_sat tanh(v / v_sat) for a sine of peak amp, per unit gain."""
    theta = np.linspace(0, 2 * np.pi, 721)[:-1]
    return 2 * float(np.mean(v_sat * np.tanh(amp * np.sin(theta) / v_sat) * np.sin(theta))) / amp


def limiter_slope(amp, v_sat):
    """Relative change of the model's tanh conductance with relative amplitude."""
    return -(math.log(limiter_conductance(amp * 1.01, v_sat))
             - math.log(limiter_conductance(amp / 1.01, v_sat))) / (2 * math.log(1.01))


def model_loss(params, freq):
    """Parallel conductance of the model's own tank: the coil's resistance and r_cm."""
    return params["r_coil"] / (2 * math.pi * freq * params["l_coil"]) ** 2 + 1 / (2 * params["r_cm"])


def loop_times(settings, folder, points, params, nodes):
    """tau_env and tau_loop from the core's response to a step of amplitude.

    The core at LOOP_CODE's rest point is driven LOOP_STEP above its
    amplitude with VCTRL and the detector free. The detector's hold node
    settles as one time constant, which gives tau_env, and VCTRL answers as
    the loop's proportional and integral control. Two held runs, one at the
    stepped amplitude and one with VCTRL moved, give the core's conductance
    against each, and so the loop's share of the conductance over the step."""
    point = points[LOOP_CODE]
    freq, rest = point["freq"], abs(point["g_core"])
    amp = point["a_set"] * (1 + LOOP_STEP)
    work = Path(folder) / "loop_step"
    work.mkdir(exist_ok=True)
    run_deck(work, "core", core_deck(settings, freq, (amp, point["vctrl"], point["det"]), point["state"],
                                     nodes, LOOP_CYCLES, free=True, window=LOOP_CYCLES))
    rows = per_cycle(read_table(work / "df.txt"), freq, amp)
    np.savetxt(work / "cycles.txt", rows, header="time g det vctrl")
    held = [core_run(settings, folder, f"loop_{tag}", freq, np.array([a_set, vctrl, point["det"]]),
                     point["state"], nodes)
            for tag, a_set, vctrl in (("amplitude", amp, point["vctrl"]),
                                      ("vctrl", point["a_set"], point["vctrl"] + LOOP_VCTRL_STEP))]
    limiting = -math.log(abs(held[0]["g"]) / rest) / math.log(1 + LOOP_STEP)
    slope = math.log(abs(held[1]["g"]) / rest) / LOOP_VCTRL_STEP
    times = loop_fit(rows, point, params, limiting, slope)
    with open(Path(folder) / "search.log", "a") as handle:
        handle.write(f"loop step at code {LOOP_CODE}: detector {times['tau_env'] * 1e9:.2f} ns, "
                     f"limiting {limiting:.3f}, conductance against VCTRL {slope:.2f}/V, transistors "
                     f"settle in {times['settle'] * 1e9:.1f} ns, tau_loop {times['tau_loop'] * 1e9:.2f} ns\n")
    return {"tau_env": times["tau_env"], "tau_loop": times["tau_loop"]}


def loop_fit(rows, point, params, limiting, slope):
    """Time constants from the per-cycle detector level and VCTRL of a step
    run, the fall of the core's conductance with amplitude (limiting) and its
    relative slope against VCTRL."""
    time, _, det, vctrl = rows.T
    step = math.log(1 + LOOP_STEP)

    # detector: one time constant over the first half
    half = time < time[-1] / 2
    best = None
    for tau in np.linspace(0.2e-9, 20e-9, 199):
        shape = np.exp(-time[half] / tau)
        basis = np.stack([np.ones_like(shape), shape], axis=1)
        coef, *_ = np.linalg.lstsq(basis, det[half], rcond=None)
        error = np.sum((basis @ coef - det[half]) ** 2)
        if best is None or error < best[0]:
            best = (error, tau)
    tau_env = best[1]

    loop = slope * (vctrl - point["vctrl"]) / step
    ramp = -np.polyfit(time[~half], loop[~half], 1)[0]
    if not (ramp > 0 and limiting > 0 and slope > 0 and tau_env < 19e-9):
        raise FitError(f"loop step: no loop time constants (ramp {ramp:.3e}/s, limiting {limiting:.2f}, "
                       f"slope {slope:.2f}/V, detector {tau_env * 1e9:.1f} ns)")

    # The transistors' loop closes through its measured response, carried on
    # as its last ramp past the run. The model's loop is a plain integrator
    # behind tau_env, acting on the slope of the tanh at the model's own gain
    # at rest, and tau_loop is chosen for the same settling of a step.
    period = time[1] - time[0]
    lags = np.arange(LOOP_HORIZON) * period + time[0]
    measured = np.where(lags <= time[-1], np.interp(lags, time, loop),
                        loop[-1] - ramp * (lags - time[-1]))
    settle = closed_settle(measured, limiting, period)
    if settle is None:
        raise FitError("loop step: the transistors' loop does not settle within the horizon")
    gain = model_loss(params, point["freq"]) / limiter_conductance(point["a_set"], params["v_sat"])
    drive = (2 - 2 * gain / params["gm_max"]) * point["a_set"] / (point["a_set"] + 0.05)
    shape = -drive * (lags - tau_env * (1 - np.exp(-lags / tau_env)))
    model_limiting = limiter_slope(point["a_set"], params["v_sat"])

    def model_settle(tau_loop):
        return closed_settle(shape / tau_loop, model_limiting, period)

    # Slower loops settle later. Going down from the slowest, the first that
    # settles in time brackets tau_loop, before a faster one rings.
    grid = np.geomspace(1e-6, 1e-9, 61)
    for upper, lower in zip(grid[:-1], grid[1:]):
        found = model_settle(lower)
        if found is not None and found <= settle:
            break
    else:
        raise FitError(f"loop step: no tau_loop settles the model in {settle * 1e9:.1f} ns")
    for _ in range(30):
        middle = math.sqrt(upper * lower)
        found = model_settle(middle)
        if found is not None and found <= settle:
            lower = middle
        else:
            upper = middle
    return {"tau_env": tau_env, "tau_loop": lower, "settle": settle, "ramp_per_us": ramp * 1e-6}


def closed_settle(response, limiting, period):
    """Time for a loop to settle within SETTLE_BAND after a step of its setpoint.

    response is the loop's relative conductance at each lag after a unit step
    of relative amplitude, and limiting the fall of the core's conductance
    with amplitude that closes the loop. The tank is taken as fast, so the
    conductance balances at every step. None when it is still out at the
    end of LOOP_HORIZON."""
    count = len(response)
    amplitude = np.zeros(count)
    error_steps = np.zeros(count)
    for index in range(count):
        past = np.dot(error_steps[:index], response[index:0:-1]) if index else 0.0
        previous = amplitude[index - 1] if index else 0.0
        # limiting * A = past + (A - previous - setpoint step) * response[0]
        setpoint = LOOP_STEP if index == 0 else 0.0
        amplitude[index] = (past - (previous + setpoint) * response[0]) / (limiting - response[0])
        error_steps[index] = amplitude[index] - previous - setpoint
    outside = np.flatnonzero(np.abs(amplitude - LOOP_STEP) > SETTLE_BAND)
    if len(outside) and outside[-1] >= count - 1:
        return None
    return float((outside[-1] + 1) * period) if len(outside) else 0.0


# ---------------------------------------------------------------------------
#  Tank and fit
# ---------------------------------------------------------------------------

def at_freq(freqs, values, freq):
    return np.interp(freq, freqs, values.real) + 1j * np.interp(freq, freqs, values.imag)


def tank_freq(params, c_rest):
    """Resonance of the series L and R against all capacitance across the tank."""
    c_total = params["c_coil"] + c_rest
    square = 1 / (params["l_coil"] * c_total) - (params["r_coil"] / params["l_coil"]) ** 2
    if square <= 0:
        raise FitError("tank has no resonance")
    return math.sqrt(square) / (2 * math.pi)


def bank_cap(freqs, bank, params, c_other):
    """One code's capacitance, at the resonance that it makes with the rest."""
    freq = 2.4e9
    for _ in range(4):
        cap = at_freq(freqs, bank, freq).imag / (2 * math.pi * freq)
        freq = tank_freq(params, cap + c_other)
    return cap


def vctrl_guess(vdd, code):
    # The tail control device runs in weak inversion, so its regulated gate
    # sits near 0.3 V and moves with process more than with the supply.
    return 0.30 - 0.1 * (vdd - 1.2) + 0.03 * (0.5 - code / 31)


def fit(out, vtune=None):
    """Every parameter of the model at the corner that signoff gives, into
    vt_vco.model in out. Returns the parameters and the core's rest point
    at each of DF_CODES."""
    settings = corner()
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settings["vdd"]
    vtune = vdd / 2 if vtune is None else vtune

    freqs, coil_y = coil_ac(settings, folder)
    params = fit_coil(freqs, coil_y)
    freqs_bank, banks = bank_ac(settings, folder)
    volts, cv_cap, cv_loss = varactor_cv(settings, folder)
    params.update(fit_varactor(volts, cv_cap))
    nodes = core_nodes(settings, folder)

    # Each code's search starts from the last code's core and state, and is
    # run again at the frequency that its own core gives when that is more
    # than 1% away.
    c_core, vcm, amp = C_CORE_START, 0.4, 0.7
    start, state, prior = None, None, None
    points = {}
    for code in DF_CODES:
        freq = None
        for attempt in range(3):
            c_rest = c_core + varactor_effective(params, vcm, vtune, amp)
            new_freq = tank_freq(params, bank_cap(freqs_bank, banks[code], params, c_rest) + c_rest)
            if freq is not None and abs(new_freq - freq) < 0.01 * freq:
                break
            freq = new_freq
            bank_y = at_freq(freqs_bank, banks[code], freq)
            g_tank = (at_freq(freqs, coil_y, freq).real + bank_y.real
                      + np.interp(vcm - vtune, volts, cv_loss))
            start = start or (0.7, vctrl_guess(vdd, code), DET_START)
            point = core_at(settings, folder, code, freq, g_tank, start, nodes, state, prior)
            prior, state = point, point["state"]
            c_core, vcm, amp = point["c_core"], point["vcm"], point["a_set"]
            start = (amp, point["vctrl"], point["det"])
            point.update(freq=freq, g_tank=g_tank)
        else:
            raise FitError(f"code {code}: the frequency of the describing-function run does not settle")
        points[code] = point

    c_core = np.interp(np.arange(CODES), DF_CODES, [points[c]["c_core"] for c in DF_CODES])
    vcm = np.interp(np.arange(CODES), DF_CODES, [points[c]["vcm"] for c in DF_CODES])
    amp = np.interp(np.arange(CODES), DF_CODES, [points[c]["a_set"] for c in DF_CODES])
    c_var = np.array([varactor_effective(params, vcm[code], vtune, amp[code]) for code in range(CODES)])
    caps = np.array([bank_cap(freqs_bank, banks[code], params, c_core[code] + c_var[code])
                     for code in range(CODES)])

    for code in range(CODES):
        params[f"c{code}"] = caps[code]
    for code in DF_CODES:
        params[f"a_set{code}"] = points[code]["a_set"]
        params[f"c_core{code}"] = points[code]["c_core"]
        params[f"vcm{code}"] = points[code]["vcm"]
    params["c_core_a"] = float(np.mean([points[c]["c_core_a"] for c in DF_CODES]))
    params["vcm_a"] = float(np.mean([points[c]["vcm_a"] for c in DF_CODES]))
    params["gm_max"] = START_RESERVE * max(points[c]["g_tank"] / limiter_conductance(points[c]["a_set"],
                                                                                   MODEL_FIXED["v_sat"])
                                           for c in DF_CODES)
    params.update(MODEL_FIXED)
    params["vth"] = vdd / 2
    params.update(loop_times(settings, folder, points, params, nodes))

    write_model(folder / "vt_vco.model", params)
    return params, points


def fast_loop(model="vt_vco_fit"):
    """Control lines that give a fitted card the fast loop."""
    return [f"altermod {model} {name} = {value:.3e}" for name, value in FAST_LOOP.items()]


def write_model(path, params):
    names = sorted(params)
    for name in names:
        if not math.isfinite(float(params[name])):
            raise FitError(f"parameter {name} is not a number")
    lines = [".model vt_vco_fit vt_vco ("]
    lines += [f"+ {name} = {float(params[name]):.6e}" for name in names]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        params, points = fit(args.out)
    except (FitError, ValueError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for code, point in sorted(points.items()):
        print(f"fit code {code}: {point['freq'] / 1e9:.4f} GHz estimate, A {point['a_set']:.3f} V, "
              f"VCTRL {point['vctrl']:.3f} V, C core {point['c_core'] * 1e15:.1f} fF, "
              f"common mode {point['vcm']:.3f} V, G tank {point['g_tank'] * 1e3:.3f} mS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
