# ---------------------------------------------------------------------------
#  envelope.py   tank envelope, start-up time and loop overshoot
# ---------------------------------------------------------------------------
"""Reads the differential tank voltage that a bench wrote with wrdata and
prints figures of its envelope as "name = number" lines.

    python3 envelope.py startup FILE [--enable FILE] [--stop SECONDS]
    python3 envelope.py aac FILE --steps START:STOP ... [--stop SECONDS]
    python3 envelope.py settled FILE --window T0 T1 [--stop SECONDS]
"""

import argparse
import math
import os
import sys

import numpy as np

BAND = 0.10             # start-up band around the settled amplitude
SETTLED = 0.01          # envelope drift allowed over the last window
SETTLE_BAND = 0.01      # band around the final envelope after a step
LAST_WINDOW = 10e-9     # window that defines the settled amplitude
ROUNDING = 1e-6         # stop time's rounding in a wave file


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Input
# ---------------------------------------------------------------------------

def read_wave(path, stop=None):
    """Time and the first signal of an ngspice wrdata file that reaches stop."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, too few to measure")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if stop is not None and time[-1] < stop * (1 - ROUNDING):
        raise MeasureError(f"{path}: ends at {time[-1] * 1e9:g} ns, before the run's stop time {stop * 1e9:g} ns")
    return time, value


# ---------------------------------------------------------------------------
#  Envelope
# ---------------------------------------------------------------------------

def envelope(time, value):
    """Peak of each half cycle, placed at its time: (times, peaks)."""
    sign = np.signbit(value)
    edges = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    if len(edges) < 4:
        raise MeasureError("fewer than two cycles: the tank does not oscillate")
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        segment = np.abs(value[start:stop])
        index = start + int(np.argmax(segment))
        peak_time, peak = time[index], float(segment.max())
        if start < index < stop - 1:
            peak_time, peak = vertex(time[index - 1:index + 2], np.abs(value[index - 1:index + 2]))
        times.append(peak_time)
        peaks.append(peak)
    return np.array(times), np.array(peaks)


def vertex(time, value):
    """Top of the parabola through three samples around a peak, so that the
    peak does not depend on where the time steps fall: (time, value)."""
    before, after = time[0] - time[1], time[2] - time[1]
    rise_before, rise_after = value[0] - value[1], value[2] - value[1]
    curvature = (rise_after / after - rise_before / before) / (after - before)
    slope = rise_before / before - curvature * before
    if curvature >= 0:
        return float(time[1]), float(value[1])
    offset = min(max(-slope / (2 * curvature), before), after)
    return float(time[1] + offset), float(value[1] + slope * offset + curvature * offset ** 2)


def settled_level(times, peaks, end, window=LAST_WINDOW):
    """Mean envelope over the window before end, after checking that it is still."""
    inside = (times > end - window) & (times <= end)
    if inside.sum() < 4:
        raise MeasureError(f"fewer than four half cycles in the {window * 1e9:g} ns before {end * 1e9:g} ns")
    level = float(peaks[inside].mean())
    halves = np.array_split(peaks[inside], 2)
    drift = abs(halves[1].mean() - halves[0].mean())
    if level <= 0 or drift > SETTLED * level:
        raise MeasureError(f"envelope not settled before {end * 1e9:g} ns: {drift * 1e3:.1f} mV drift on {level:.3f} V")
    return level


def closing(times, peaks, start, stop):
    """Settled envelope from three equal windows between start and stop:
    (level, mean of the last window, ratio of successive changes).

    A loop that is still closing in on its level as one exponential leaves
    differences between the windows that shrink by a constant ratio, and the
    level is extrapolated from them (Aitken). An envelope that moves by more
    than SETTLED in the last window and does not close in that way fails."""
    edges = np.linspace(start, stop, 4)
    means = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (times > low) & (times <= high)
        if inside.sum() < 4:
            raise MeasureError(f"fewer than four half cycles between {low * 1e9:g} and {high * 1e9:g} ns")
        means.append(float(peaks[inside].mean()))
    first, second, last = means
    step, change = second - first, last - second
    if abs(change) <= SETTLED * abs(last) / 2:
        return last, last, 0.0
    ratio = change / step if step else math.inf
    if not 0 < ratio < 0.8:
        raise MeasureError(f"envelope not settled before {stop * 1e9:g} ns: "
                           f"{first:.4f}, {second:.4f}, {last:.4f} V in its last windows")
    return last + change * ratio / (1 - ratio), last, ratio


def final_level(times, peaks, start, stop):
    """Settled envelope between start and stop, and the last window's mean."""
    level, last, _ = closing(times, peaks, start, stop)
    return level, last


def start_up_time(times, peaks, end):
    """Last time the envelope enters the band around its settled value.

    The settled value is the one that closing extrapolates over the last
    three windows. An envelope still outside the band at the end enters it
    later on the same exponential, so t90 may lie after the run."""
    final, last, ratio = closing(times, peaks, end - 3 * LAST_WINDOW, end)
    outside = np.abs(peaks - final) > BAND * final
    if not outside.any():
        raise MeasureError("the envelope never lies outside the band, so it has no start")
    index = int(np.flatnonzero(outside)[-1])
    if index + 1 < len(times):
        return float(times[index + 1]), final
    distance = abs(final - last)
    if not 0 < ratio < 1 or distance <= BAND * final:
        raise MeasureError("the envelope leaves the band at the end of the run")
    # last window's mean at its middle
    middle = end - LAST_WINDOW / 2
    return float(middle + LAST_WINDOW * math.log(BAND * final / distance) / math.log(ratio)), final


def overshoot(times, peaks, step, end):
    """Overshoot of one step, in percent of the step: (peak - final) / (final - initial)."""
    initial = settled_level(times, peaks, step)
    final = settled_level(times, peaks, end)
    change = final - initial
    if abs(change) < SETTLED * final:
        raise MeasureError(f"the step at {step * 1e9:g} ns moved the envelope by {change * 1e3:.2f} mV only")
    after = (times > step) & (times <= end)
    extreme = peaks[after].max() if change > 0 else peaks[after].min()
    return max(0.0, (extreme - final) / change * 100), initial, final


def tail_level(times, peaks, end, last):
    """Level and ratio of a tail that closing took as still, extrapolated
    when its three windows close in as one exponential by more than 0.1%,
    however slowly."""
    edges = np.linspace(end - 3 * LAST_WINDOW, end, 4)
    means = [float(peaks[(times > low) & (times <= high)].mean()) for low, high in zip(edges[:-1], edges[1:])]
    step, change = means[1] - means[0], means[2] - means[1]
    if abs(step) < 1e-3 * abs(last) or not 0 < change / step < 0.95:
        return last, 0.0
    ratio = change / step
    return last + change * ratio / (1 - ratio), ratio


def settling_time(times, peaks, step, end):
    """Time from the step until the envelope, averaged over each pair of half
    cycles, last leaves the band around its final level.

    The final level is the one that closing extrapolates over the step's last
    three windows, so a slow tail that is still moving counts. An envelope
    still outside the band at the end enters it later on the same
    exponential, so the time may lie after the window."""
    final, last, ratio = closing(times, peaks, end - 3 * LAST_WINDOW, end)
    if ratio == 0.0:
        final, ratio = tail_level(times, peaks, end, last)
    after = (times > step) & (times <= end)
    if after.sum() < 4:
        raise MeasureError(f"fewer than four half cycles after the step at {step * 1e9:g} ns")
    pair_times = times[after][1:]
    pair_peaks = (peaks[after][1:] + peaks[after][:-1]) / 2
    outside = np.abs(pair_peaks - final) > SETTLE_BAND * final
    if not outside.any():
        return float(pair_times[0] - step)
    index = int(np.flatnonzero(outside)[-1])
    if index + 1 < len(pair_times):
        return float(pair_times[index + 1] - step)
    distance = abs(final - last)
    if not 0 < ratio < 1 or distance <= SETTLE_BAND * final:
        raise MeasureError(f"the envelope leaves its band at {end * 1e9:g} ns")
    middle = end - LAST_WINDOW / 2
    return float(middle + LAST_WINDOW * math.log(SETTLE_BAND * final / distance) / math.log(ratio) - step)


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("figure", choices=["startup", "aac", "settled"])
    parser.add_argument("wave")
    parser.add_argument("--steps", nargs="+", default=[])
    parser.add_argument("--enable", help="wave of the start from EN, with the supply up")
    parser.add_argument("--window", type=float, nargs=2)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    path = args.wave
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    try:
        time, value = read_wave(path, args.stop)
        times, peaks = envelope(time, value)
        end = float(time[-1])

        if args.figure == "startup":
            t90, final = start_up_time(times, peaks, end)
            print(f"supply ramp: t90 {t90 * 1e9:.3f} ns, final {final:.4f} V")
            if args.enable:
                enable = args.enable
                if not os.path.isabs(enable) and "SIGNOFF_DIR" in os.environ:
                    enable = os.path.join(os.environ["SIGNOFF_DIR"], enable)
                en_time, en_value = read_wave(enable, args.stop)
                en_times, en_peaks = envelope(en_time, en_value)
                en_t90, en_final = start_up_time(en_times, en_peaks, float(en_time[-1]))
                print(f"start from EN: t90 {en_t90 * 1e9:.3f} ns, final {en_final:.4f} V")
                print(f"{args.prefix}en_peak_v = {en_peaks.max():.4f}")
                t90 = max(t90, en_t90)
            print(f"{args.prefix}t90_ns = {t90 * 1e9:.3f}")
            print(f"{args.prefix}final_v = {final:.4f}")

        elif args.figure == "aac":
            if not args.steps:
                raise MeasureError("aac needs the step times")
            worst = slowest = -math.inf
            for window in args.steps:
                try:
                    step, stop = (float(text) for text in window.split(":"))
                except ValueError:
                    raise MeasureError(f"step window '{window}' is not START:STOP") from None
                if stop > end and stop - end < 1e-3 * end:
                    stop = end
                if not 0 < step < stop <= end:
                    raise MeasureError(f"step window '{window}' lies outside the run")
                percent, initial, final = overshoot(times, peaks, step, stop)
                settle = settling_time(times, peaks, step, stop)
                print(f"step {step * 1e9:g} ns: {initial:.4f} V to {final:.4f} V, overshoot {percent:.2f} %, "
                      f"within {100 * SETTLE_BAND:g}% after {settle * 1e9:.1f} ns")
                worst = max(worst, percent)
                slowest = max(slowest, settle)
            print(f"{args.prefix}overshoot_pct = {worst:.3f}")
            print(f"{args.prefix}settle_ns = {slowest * 1e9:.2f}")

        else:
            if not args.window:
                raise MeasureError("settled needs a window")
            start, stop = args.window
            level, last = final_level(times, peaks, start, stop)
            print(f"{args.prefix}amp_last_v = {last:.4f}")
            print(f"{args.prefix}amp_v = {level:.4f}")

    except MeasureError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
