#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  calibration.py   band search of vt_ctrl against the fitted model
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build/rtl/vt_ctrl_cosim.vvp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from figures import parse_values  # noqa: E402

TARGET_COUNT = 244
TARGET_HZ    = 2.44e9
CODES        = 32
CODE_BITS    = 5

# Search run
# cal_done rose 279 reference cycles after cal_start at slow_hot. Each of the
# six windows can drain one cycle later with another DIV8 phase, so the run
# stops 7 cycles after that and fails if cal_done has not risen.
REFERENCE_S  = 25e-9
RESET_S      = 20e-9
START_S      = 60e-9
SEARCH_LAST  = 286
READ_S       = 2e-9
STEP_S       = 8e-12

# Code run
SETTLE_S     = 150e-9
PERIODS      = 100
SETTLED_HZ   = 0.5e6
LOWEST_HZ    = 1.8e9

UNMEASURED   = -1.0
RAIL_V       = 0.05

LINE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|interrupted|"
                   r"cannot open|failed to load|unable to find", re.I)
CARD  = re.compile(r"^\.model\s+vt_vco_fit\s+vt_vco\s*\(", re.I)


class CalibrationError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def read_values(text):
    """Every "name = number" line that ends with its number."""
    return parse_values("\n".join(line for line in text.splitlines() if LINE.match(line)))


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise CalibrationError(f"no value of {name} was printed")
    return values[name]


def check_card(text):
    """The fit's output must hold exactly one vt_vco_fit card."""
    cards = [line for line in text.splitlines() if line.lstrip().lower().startswith(".model")]
    if len(cards) != 1 or not CARD.match(cards[0].strip()):
        raise CalibrationError(f"the fit wrote {len(cards)} model cards, not one vt_vco_fit card")


def check_log(text):
    """Any error of ngspice but a failed measure, which leaves its value unprinted."""
    for line in text.splitlines():
        if ERROR.search(line) and "measure" not in line.lower():
            raise CalibrationError(f"ngspice: {line.strip()}")


def chosen_code(values, vdd):
    """The code on the bank once cal_done rose, read from full logic levels."""
    if need(values, "done_s") <= 0:
        raise CalibrationError("cal_done never rose")
    code = 0
    for bit in range(CODE_BITS):
        level = need(values, f"level_code{bit}")
        # The deck prints UNMEASURED when its measure fails, and a level
        # outside the rails cannot come from the logic either.
        if level == UNMEASURED:
            raise CalibrationError(f"code{bit} was not measured at cal_done")
        if not -RAIL_V <= level <= vdd + RAIL_V:
            raise CalibrationError(f"code{bit} reads {level:.3f} V, outside the rails")
        if level > 0.8 * vdd:
            code |= 1 << bit
        elif level >= 0.2 * vdd:
            raise CalibrationError(f"code{bit} reads {level:.3f} V, not a logic level")
    return code


def code_frequencies(values):
    """Each code's frequency over two runs of PERIODS cycles that must agree."""
    frequencies = []
    for code in range(CODES):
        first, middle, last = (need(values, f"t{edge}_c{code}") for edge in "abc")
        if not SETTLE_S < first < middle < last:
            raise CalibrationError(f"code {code}: crossings out of order")
        early = PERIODS / (middle - first)
        late  = PERIODS / (last - middle)
        if abs(early - late) > SETTLED_HZ:
            raise CalibrationError(f"code {code}: not settled, {early / 1e9:.5f} then "
                                   f"{late / 1e9:.5f} GHz")
        frequencies.append(2 * PERIODS / (last - first))
    return frequencies


def best_code(frequencies, target=TARGET_HZ):
    """Nearest code to the target frequency, ties going to the upper code as in vt_search."""
    if len(frequencies) != CODES:
        raise CalibrationError(f"{len(frequencies)} code frequencies, not {CODES}")
    errors = [abs(frequency - target) for frequency in frequencies]
    least = min(errors)
    return max(code for code, error in enumerate(errors) if error == least)


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

def search_deck(header, card, vdd):
    stop = START_S + SEARCH_LAST * REFERENCE_S
    target = " ".join("hi" if TARGET_COUNT >> bit & 1 else "lo" for bit in range(9, -1, -1))
    return f"""\
calibration: vt_ctrl band search against the vt_vco model
.include {header}
.include {card}
.include {ROOT / "spice/vt_ctrl_cosim.spice"}

* Trapezoidal integration, since gear's damping lowers the tank frequency by
* 0.2% at 5 ps steps. Trap at 8 ps lowers it by 0.12%, and both runs of the
* bench use the same step.
.option method=trap

* supplies and reference
vdd    vdd    0  {{vdd}}
vtu    vtune  0  {{vdd/2}}
vlo    lo     0  0
vhi    hi     0  {{vdd}}
vref   refs   0  pulse(0 {{vdd}} 5n 100p 100p 12.4n {REFERENCE_S})
rclk   refs   clk 50
cclk   clk    0  0.2p
vrst   rst    0  pwl(0 0 {RESET_S} 0 {RESET_S + 0.1e-9} {{vdd}})
vcal   cal    0  pwl(0 0 {START_S} 0 {START_S + 0.1e-9} {{vdd}})

* model, kicked so that it starts
nvco   outp outn vtune code0 code1 code2 code3 code4 0 vt_vco_fit
ikick  outp   outn  pulse(0 1m 1n 20p 20p 100p 1)

* divide by 8
* The model has no divider, so XSPICE toggles on the tank's sign stand in for
* the TSPC stages.
etank  tank   0  outp outn 1
asense [tank hi] [dtank dhigh] sense
.model sense adc_bridge (in_low=0 in_high=0 rise_delay=5p fall_delay=5p)
adiv2  dhigh dtank null null d2 d2b toggle
adiv4  dhigh d2b   null null d4 d4b toggle
adiv8  dhigh d4b   null null d8 d8b toggle
.model toggle d_tff (clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p)
aout   [d8] [div8] out
.model out dac_bridge (out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p)

* logic: target {TARGET_COUNT}, long window, test mode low
xctrl  clk rst div8 cal {target} lo lo lo lo lo lo lo
+      code4 code3 code2 code1 code0 caldone
+      cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 valid aten cten
+      vt_ctrl_cosim

.control
set num_threads=1
shell ln -sf {COSIM} vt_ctrl_cosim.vvp
save caldone code0 code1 code2 code3 code4
tran {STEP_S} {stop} 0 {STEP_S}

let half = {vdd / 2}
let t_done = -1
meas tran t_done when v(caldone)=$&half rise=1
echo "done_s = $&t_done"
if t_done > 0
  let t_read = t_done + {READ_S}
  foreach bit code0 code1 code2 code3 code4
    let level = {UNMEASURED}
    meas tran level find v($bit) at=$&t_read
    echo "level_$bit = $&level"
  end
end
.endc
.end
"""


def codes_deck(header, card):
    lines = ["calibration: every code of the vt_vco model at VTUNE = VDD/2",
             f".include {header}", f".include {card}", ".option method=trap", "",
             "vtu    vtune  0  {vdd/2}", "vlo    lo     0  0", "vhi    hi     0  {vdd}", ""]
    for code in range(CODES):
        bits = " ".join("hi" if code >> bit & 1 else "lo" for bit in range(CODE_BITS))
        lines += [f"nvco{code} p{code} n{code} vtune {bits} 0 vt_vco_fit",
                  f"ikick{code} p{code} n{code} pulse(0 1m 1n 20p 20p 100p 1)"]

    stop = SETTLE_S + 2.2 * PERIODS / LOWEST_HZ
    lines += ["", ".control", "set num_threads=1"] + fit.fast_loop() + [
              "save " + " ".join(f"p{code} n{code}" for code in range(CODES)),
              f"tran {STEP_S} {stop} 0 {STEP_S}"]
    for code in range(CODES):
        lines.append(f"let vd = v(p{code}) - v(n{code})")
        for edge, rise in zip("abc", (1, PERIODS + 1, 2 * PERIODS + 1)):
            lines.append(f"meas tran t{edge}_c{code} when vd=0 rise={rise} td={SETTLE_S}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
#  Runs
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CalibrationError(f"{name} is not set; run this bench through signoff")
    return value


def ngspice(work, name, deck):
    (work / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise CalibrationError(f"ngspice exited with {done.returncode} on {name}.sp")
    check_log(log)
    return read_values(done.stdout)


def fitted_card(work):
    folder = work / "fit"
    try:
        fit.fit(folder)
    except fit.FitError as error:
        raise CalibrationError(f"fit: {error}") from None
    card = folder / "vt_vco.model"
    if not card.is_file():
        raise CalibrationError(f"the fit wrote no {card}")
    check_card(card.read_text())
    return card


def main():
    work = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    if not COSIM.is_file():
        raise CalibrationError(f"{COSIM} is missing, run make rtl")

    card = fitted_card(work)
    chosen = chosen_code(ngspice(work, "search", search_deck(header, card, vdd)), vdd)
    frequencies = code_frequencies(ngspice(work, "codes", codes_deck(header, card)))
    best = best_code(frequencies)

    print(f"chosen_code = {chosen}")
    print(f"best_code = {best}")
    print(f"f_chosen_ghz = {frequencies[chosen] / 1e9:.5f}")
    print(f"f_best_ghz = {frequencies[best] / 1e9:.5f}")
    print(f"code_error = {abs(chosen - best)}")


if __name__ == "__main__":
    try:
        main()
    except (CalibrationError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
