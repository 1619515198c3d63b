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
AC_FREQS = np.linspace(1.6e9, 3.6e9, 11)
CV_GATE = np.linspace(-1.0, 2.2, 33)       # gate bias with the well at CV_WELL
CV_WELL = 0.6
DF_VCTRL_STEP = 0.04
DF_CYCLES = 20                             # cycles run, the last 10 analysed
DF_WINDOW = 10
DF_POINTS = 60                             # time steps a cycle
DF_STEPS = 12
DF_AMP_TOL = 0.003                         # V
DF_G_TOL = 0.02
DF_SETTLE_CYCLES = 80
DET_START = 0.3                            # V
DET_SLOPE = -0.5                           # detector level against amplitude
DF_LONG_RUNS = 5
C_CORE_START = 0.9e-12
# Model settings that no simulation sets. The loop settles in about 20 ns
# with these, and rings at half the time constant.
MODEL_FIXED = {"v_sat": 0.2, "vth_w": 0.01, "r_cm": 10e3, "tau_env": 1e-9, "tau_loop": 2e-9}
START_RESERVE = 3.0                        # model's small-signal gain over the tank loss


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
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|too small|singular|not found|nan\b", line, re.I)
           and "no error" not in line.lower()]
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

def core_deck(settings, folder, freq, runs, cycles):
    """The core without its tank, driven by a differential sine with VCTRL held.

    The cells and wire loads follow vt_core and valtank: pair, tail, bias,
    detector, loop, buffer and first divider."""
    vdd = settings["vdd"]
    period = 1 / freq
    stop = cycles * period
    lines = deck_head(settings, "core describing function") + [
        ".param amp=0.7 vctrl=0.45 det0=0.3",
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
        "iref    iref 0 100u",
        f"vdd     vdd 0 {vdd}",
        f"ven     en 0 {vdd}",
        "vaten   aten 0 0",
        "vdrv    outp outn sin(0 {amp} " + f"{freq:.6e})",
        "vctl    vctrl 0 {vctrl}",
        ".ic v(det)={det0}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save time outp outn det vdrv#branch vctl#branch"]
    for index, (amp, vctrl, det) in enumerate(runs):
        lines += [f"alterparam amp = {amp:.5f}",
                  f"alterparam vctrl = {vctrl:.5f}",
                  f"alterparam det0 = {det:.5f}",
                  "reset",
                  f"tran {period / DF_POINTS:.4e} {stop:.4e} 0 {period / DF_POINTS:.4e}",
                  "let idrv = -vdrv#branch",
                  "let iaac = -vctl#branch",
                  "let vcm = (v(outp) + v(outn)) / 2",
                  f"wrdata df{index}.txt idrv iaac vcm det",
                  "destroy all"]
    lines.append(".endc")
    return lines


def describe(table, freq, amp, cycles=None):
    """Conductance, capacitance, common mode and loop current over the last cycles."""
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
            "iaac": np.trapezoid(table["iaac"][keep], t) / span,
            "det": det_level(table, freq) if "det" in table else math.nan}


def det_level(table, freq):
    """Mean level of the detector's hold node over the last five cycles."""
    time = table["time"]
    keep = time >= time[-1] - 5 / freq
    t = time[keep]
    return np.trapezoid(table["det"][keep], t) / (t[-1] - t[0])


def core_point(settings, folder, name, freq, runs, cycles=DF_CYCLES):
    run_deck(folder, name, core_deck(settings, folder, freq, runs, cycles))
    return [describe(read_table(Path(folder) / f"df{index}.txt"), freq, amp, cycles)
            for index, (amp, _, _) in enumerate(runs)]


def core_at(settings, folder, code, freq, g_tank, start, det=None, prior=None):
    """Amplitude and VCTRL where the loop rests and the core cancels the tank's loss.

    Two conditions are solved together: the loop's output current is zero,
    and the core's conductance equals minus the tank's. The held VCTRL moves
    the loop's own rest amplitude by tens of millivolts, so neither is solved
    alone. The Jacobian comes from three runs and is then updated by
    Broyden's rule, one run a step.

    The detector's hold node takes tens of cycles to reach its level, far
    longer than a run, so each run starts it from the level of the run
    before, moved by the detector's slope with amplitude. Without a level,
    one long run finds it first. The tail and bias nodes drift too, by up
    to 10% of the conductance over 80 cycles at slow_cold, so once the short
    runs come near, every later step is a long run. A search that follows
    another (prior) starts with long runs from that one's Jacobian."""
    point = np.array(start, dtype=float)

    def residual(result):
        return np.array([result["iaac"] * 1e6, (result["g"] + g_tank) / g_tank])

    if prior is None:
        if det is None:
            settle = core_point(settings, folder, f"core{code}_settle", freq,
                                [(point[0], point[1], DET_START)], DF_SETTLE_CYCLES)[0]
            det = settle["det"]
        steps = np.array([0.05, DF_VCTRL_STEP])
        runs = [(point[0], point[1], det),
                (point[0] + steps[0], point[1], det + DET_SLOPE * steps[0]),
                (point[0], point[1] + steps[1], det)]
        found = core_point(settings, folder, f"core{code}_0", freq, runs)
        here = residual(found[0])
        jacobian = np.stack([(residual(found[1]) - here) / steps[0],
                             (residual(found[2]) - here) / steps[1]], axis=1)
        slope_amp = ((found[1]["c"] - found[0]["c"]) / steps[0],
                     (found[1]["vcm"] - found[0]["vcm"]) / steps[0])
        det_slope = (found[1]["det"] - found[0]["det"]) / steps[0]
        if not (3 * DET_SLOPE < det_slope < 0):
            det_slope = DET_SLOPE
        best = found[0]
        settled = False
    else:
        jacobian = prior["jacobian"].copy()
        slope_amp, det_slope = (prior["c_core_a"], prior["vcm_a"]), prior["det_slope"]
        best = core_point(settings, folder, f"core{code}_0", freq,
                          [(point[0], point[1], det)], DF_SETTLE_CYCLES)[0]
        here = residual(best)
        settled = True
    amp_error = np.inf
    long_runs = 0
    for step in range(1, DF_STEPS + 1):
        try:
            move = -np.linalg.solve(jacobian, here)
        except np.linalg.LinAlgError:
            raise FitError(f"code {code}: describing-function Jacobian is singular")
        move = np.clip(move, [-0.15, -0.15], [0.15, 0.15])
        point = point + move
        if not (0.2 < point[0] < 1.4 and 0 < point[1] < settings["vdd"]):
            raise FitError(f"code {code}: operating point left its range ({point[0]:.3f} V, {point[1]:.3f} V)")
        det_start = best["det"] + det_slope * move[0]
        settled = settled or (step > 1 and amp_error < 2 * DF_AMP_TOL and abs(here[1]) < 2 * DF_G_TOL)
        cycles = DF_SETTLE_CYCLES if settled else DF_CYCLES
        long_runs += int(settled)
        best = core_point(settings, folder, f"core{code}_{step}", freq,
                          [(point[0], point[1], det_start)], cycles)[0]
        new = residual(best)
        with open(Path(folder) / "search.log", "a") as log:
            log.write(f"code {code} step {step} ({cycles} cycles): amplitude {point[0]:.4f} V, "
                      f"VCTRL {point[1]:.4f} V, detector {det_start:.4f} V to {best['det']:.4f} V, "
                      f"loop current {new[0]:.4f} uA, conductance miss {100 * new[1]:.2f}%\n")
        # The first long run jumps by the drift of the short ones, which is no
        # slope, so it does not update the Jacobian.
        if long_runs != 1 or prior is not None:
            jacobian += np.outer(new - here - jacobian @ move, move) / (move @ move)
        here = new
        amp_error = abs(here[0] / jacobian[0, 0]) if jacobian[0, 0] else np.inf
        if settled and amp_error < DF_AMP_TOL and abs(here[1]) < DF_G_TOL:
            break
        if long_runs >= DF_LONG_RUNS:
            raise FitError(f"code {code}: no rest point in {DF_LONG_RUNS} long runs "
                           f"(loop current {here[0]:.3f} uA, conductance miss {100 * here[1]:.1f}%)")
    else:
        raise FitError(f"code {code}: no rest point in {DF_STEPS} steps "
                       f"(loop current {here[0]:.3f} uA, conductance miss {100 * here[1]:.1f}%)")
    return {"a_set": point[0], "vctrl": point[1], "c_core": best["c"], "vcm": best["vcm"],
            "g_core": best["g"], "det": best["det"], "jacobian": jacobian, "det_slope": det_slope,
            "c_core_a": slope_amp[0], "vcm_a": slope_amp[1]}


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


def fit(out, df_codes=(0, 16, 31), vtune=None):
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

    # Each code's run starts from the last code's core, and is run again at
    # the frequency that its own core gives when that is more than 1% away.
    c_core, vcm, amp = C_CORE_START, 0.4, 0.7
    start, det, prior = None, None, None
    points = {}
    for code in df_codes:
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
            start = start or (0.7, vctrl_guess(vdd, code))
            point = core_at(settings, folder, code, freq, g_tank, start, det, prior)
            prior = point
            c_core, vcm, amp, det = point["c_core"], point["vcm"], point["a_set"], point["det"]
            start = (amp, point["vctrl"])
            point.update(freq=freq, g_tank=g_tank)
        else:
            raise FitError(f"code {code}: the frequency of the describing-function run does not settle")
        points[code] = point

    # A code not run takes the straight line between its neighbours.
    if 0 not in points or 31 not in points:
        raise FitError("the describing-function runs must include codes 0 and 31")
    if 16 not in points:
        points[16] = {name: (points[0][name] + points[31][name]) / 2 for name in points[0]}

    c_core = np.interp(np.arange(CODES), [0, 16, 31], [points[c]["c_core"] for c in (0, 16, 31)])
    vcm = np.interp(np.arange(CODES), [0, 16, 31], [points[c]["vcm"] for c in (0, 16, 31)])
    amp = np.interp(np.arange(CODES), [0, 16, 31], [points[c]["a_set"] for c in (0, 16, 31)])
    c_var = np.array([varactor_effective(params, vcm[code], vtune, amp[code]) for code in range(CODES)])
    caps = np.array([bank_cap(freqs_bank, banks[code], params, c_core[code] + c_var[code])
                     for code in range(CODES)])

    for code in range(CODES):
        params[f"c{code}"] = caps[code]
    for code in (0, 16, 31):
        params[f"a_set{code}"] = points[code]["a_set"]
        params[f"c_core{code}"] = points[code]["c_core"]
        params[f"vcm{code}"] = points[code]["vcm"]
    params["c_core_a"] = float(np.mean([points[c]["c_core_a"] for c in df_codes]))
    params["vcm_a"] = float(np.mean([points[c]["vcm_a"] for c in df_codes]))
    params["gm_max"] = START_RESERVE * max(points[c]["g_tank"] for c in df_codes)
    params.update(MODEL_FIXED)
    params["vth"] = vdd / 2

    write_model(folder / "vt_vco.model", params)
    return params, points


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
    parser.add_argument("--df-codes", default="0,16,31")
    args = parser.parse_args(argv)
    try:
        codes = tuple(int(code) for code in args.df_codes.split(","))
        params, points = fit(args.out, codes)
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
