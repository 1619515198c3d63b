#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  model.py   vt_vco model against the transistors
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import envelope  # noqa: E402
import fit  # noqa: E402

CODES = (0, 16, 31)
SETTLE_MHZ = 2.0
FIRST_STOP = 25e-9
STOP_STEP = 5e-9
LAST_STOP = 130e-9
WINDOW = 20                   # cycles in each of the two windows compared
MODEL_STOP = 45e-9
MODEL_CYCLES = 20

# Step of the amplitude setpoint, as the aac bench steps IREF
STEP_CODE = 0
STEP_VTUNE = 0.1
STEP_RATIO = 1 + fit.LOOP_STEP
STEP_AT = 400e-9
STEP_STOP = 600e-9


# ---------------------------------------------------------------------------
#  Model
# ---------------------------------------------------------------------------

def code_sources(vdd):
    return [f"vc{bit} c{bit} 0 0" for bit in range(5)]


def code_alters(vdd, code):
    return [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]


def model_freqs(folder, model_file, vdd, points):
    """Model frequency at each (code, VTUNE), one transient a point in one session."""
    lines = ["* vt_vco model frequencies",
             f".include {model_file}",
             "vtu vtune 0 0"] + code_sources(vdd) + [
             "Nvco outp outn vtune c0 c1 c2 c3 c4 0 vt_vco_fit",
             # Start at about the final swing with the loop at rest, since a
             # noiseless model never leaves its operating point.
             ".ic v(outp)=0.85 v(outn)=0.15",
             ".control",
             "set num_threads=1",
             "save outp outn"] + fit.fast_loop()
    start = MODEL_STOP - MODEL_CYCLES / 1.8e9
    for index, (code, vtune) in enumerate(points):
        lines += code_alters(vdd, code) + [
            f"alter vtu dc = {vtune:.4f}",
            f"tran 3p {MODEL_STOP:.3e} 0 3p uic",
            "let vd = v(outp) - v(outn)",
            f"meas tran ta when vd=0 rise=1 td={start:.4e}",
            f"meas tran tb when vd=0 rise={MODEL_CYCLES + 1} td={start:.4e}",
            f"let f = {MODEL_CYCLES} / (tb - ta)",
            f"echo model point {index} $&f",
            "destroy all"]
    lines.append(".endc")
    text = fit.run_deck(folder, "model_freqs", lines)
    found = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^model point (\d+) (\S+)$", text, re.M)}
    if sorted(found) != list(range(len(points))):
        raise fit.FitError("model run: a frequency was not measured")
    if not all(math.isfinite(freq) and freq > 0 for freq in found.values()):
        raise fit.FitError("model run: a frequency is not a positive number")
    return [found[index] for index in range(len(points))]


def model_step(folder, model_file, vdd, params):
    """Envelope of the model after a step of its amplitude setpoint.

    The model has no IREF input. IREF sets the amplitude that the loop holds,
    so a_set at the code is stepped by STEP_RATIO. The fitted loop runs
    throughout, because a change of tau_env or tau_loop during a run steps
    the charge under ddt and kicks the loop."""
    name = f"a_set{STEP_CODE}"
    lines = ["* vt_vco model envelope after a setpoint step",
             f".include {model_file}",
             f"vtu vtune 0 {STEP_VTUNE}"] + [
             f"vc{bit} c{bit} 0 {vdd if STEP_CODE >> bit & 1 else 0}" for bit in range(5)] + [
             "Nvco outp outn vtune c0 c1 c2 c3 c4 0 vt_vco_fit",
             f".ic v(outp)={params['vcm0'] + params[name] / 2:.4f} v(outn)={params['vcm0'] - params[name] / 2:.4f}",
             ".control",
             "set num_threads=1",
             "save outp outn",
             f"stop when time > {STEP_AT:.3e}",
             f"tran 5p {STEP_STOP:.3e} 0 5p uic",
             f"altermod vt_vco_fit {name} = {params[name] * STEP_RATIO:.5f}",
             "delete all",
             "resume",
             "let vd = v(outp) - v(outn)",
             "wrdata model_step.txt vd",
             ".endc"]
    fit.run_deck(folder, "model_step", lines)
    time, value = envelope.read_wave(str(Path(folder) / "model_step.txt"), STEP_STOP)
    times, peaks = envelope.envelope(time, value)
    return envelope.settling_time(times, peaks, STEP_AT, STEP_STOP)


# ---------------------------------------------------------------------------
#  Transistors
# ---------------------------------------------------------------------------

def transistor_freqs(settings, folder, operating, l_coil):
    """Whole oscillator at each code, VTUNE at VDD/2, run on until still.

    Each code starts from the fit's loop voltage, and runs on in steps until
    two successive windows agree within SETTLE_MHZ.

    The tank starts at a zero crossing with the coil carrying the peak
    current of the fit's amplitude, from a source across the tank that the
    operating point sees and that is gone 1 ps later. Node voltages set
    across the tank instead would leave the coil shorted at the operating
    point, with the whole swing over its resistance, and the start would
    overshoot to twice the amplitude."""
    vdd = settings["vdd"]
    lines = fit.deck_head(settings, "vt_vco transistor frequencies") + [
        f".include {ROOT / 'spice/valtank.spice'}",
        f".include {ROOT / 'benches/loads.inc'}",
        ".param vctrl_start=0.5 kick=20m",
        f"vdd    vdd    0  {vdd}",
        f"vtu    vtsrc  0  {vdd / 2}",
        f"ven    en     0  {vdd}",
        "vaten  aten   0  0",
        "vcten  cten   0  0",
        "iref   iref   0  100u"] + code_sources(vdd) + [
        "xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank",
        "ikick  xdut.outn xdut.outp pwl(0 {kick} 1p 0)",
        f".ic v(xdut.xcore.vctrl)={{vctrl_start}} v(vtune)={vdd / 2}",
        "* The default solver, because KLU warned of a singular matrix at the",
        "* buffer's bias node in the operating point at fast_cold",
        ".control",
        "set num_threads=1",
        "save xdut.outp xdut.outn"]
    for code in CODES:
        point = operating[code]
        lines += [f"alterparam vctrl_start = {point['vctrl']:.4f}",
                  f"alterparam kick = {point['a_set'] / (2 * math.pi * point['freq'] * l_coil):.5f}",
                  "reset"] + code_alters(vdd, code) + \
                 fit.varactor_hot_fix("xdut.xcore.xvar") + [
                  "destroy all",
                  f"stop when time > {FIRST_STOP:.3e}",
                  f"tran 5p {LAST_STOP + 5e-9:.3e} 0 5p",
                  f"let t_now = {FIRST_STOP:.3e}",
                  "let f_step = 1e9",
                  "while f_step >= " + str(SETTLE_MHZ),
                  "  let vd = v(xdut.outp) - v(xdut.outn)",
                  f"  let t_from = t_now - {(2 * WINDOW + 3) / (0.95 * point['freq']):.4e}",
                  "  meas tran ta when vd=0 rise=1 td=$&t_from",
                  f"  meas tran tb when vd=0 rise={WINDOW + 1} td=$&t_from",
                  f"  meas tran tc when vd=0 rise={2 * WINDOW + 1} td=$&t_from",
                  f"  let f_first = {WINDOW} / (tb - ta)",
                  f"  let f_second = {WINDOW} / (tc - tb)",
                  "  let f_step = abs(f_second - f_first) / 1e6",
                  f"  echo transistor code {code} at $&t_now $&f_first $&f_second",
                  f"  if f_step >= {SETTLE_MHZ}",
                  f"    if t_now > {LAST_STOP - STOP_STEP / 2:.3e}",
                  "      let f_step = 0",
                  "    else",
                  f"      let t_now = t_now + {STOP_STEP:.3e}",
                  "      delete all",
                  "      stop when time > $&t_now",
                  "      resume",
                  "    end",
                  "  end",
                  "end"]
    lines.append(".endc")
    text = fit.run_deck(folder, "transistors", lines)
    freqs = {}
    for code in CODES:
        rows = re.findall(rf"^transistor code {code} at (\S+) (\S+) (\S+)$", text, re.M)
        if not rows:
            raise fit.FitError(f"transistors: no frequency at code {code}")
        _, first, second = (float(value) for value in rows[-1])
        if abs(second - first) / 1e6 >= SETTLE_MHZ:
            raise fit.FitError(f"transistors: code {code} still moving by {abs(second - first) / 1e6:.2f} MHz")
        freqs[code] = second
    return freqs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        settings = fit.corner()
        params, points = fit.fit(folder / "fit")
        vdd = settings["vdd"]
        model = model_freqs(folder, folder / "fit/vt_vco.model", vdd, [(code, vdd / 2) for code in CODES])
        settle = model_step(folder, folder / "fit/vt_vco.model", vdd, params)
        transistors = transistor_freqs(settings, folder, points, params["l_coil"])
    except (fit.FitError, envelope.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for code, f_model in zip(CODES, model):
        error = 100 * (f_model - transistors[code]) / transistors[code]
        worst = max(worst, abs(error))
        print(f"code {code}: model {f_model / 1e9:.4f} GHz, transistors {transistors[code] / 1e9:.4f} GHz, "
              f"error {error:+.3f}%")
    print(f"tau_env {params['tau_env'] * 1e9:.2f} ns, tau_loop {params['tau_loop'] * 1e9:.2f} ns")
    print(f"step_settle_ns = {settle * 1e9:.2f}")
    print(f"freq_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
