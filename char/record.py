"""Long record of the Schmitt trigger model: centre against REF, pad noise and false toggles.

Every deck is a copy of one that model/fit.py leaves in a signoff model run, with its REF
source, pad source or control block replaced. The REF sweep and the toggle count run the
Verilog-A model, and the core's REF points and the noise run use the extracted transistor core.
ngspice devices make no noise in a transient, so the toggle run adds a seeded random source at
the pad, sized from the core's .noise run.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# name, supply and temperature of each corner
CORNERS = {"tt": (0.40, 27), "ss_cold": (0.38, 0), "ff_hot": (0.45, 70)}

REF_STEPS = [round(0.150 + 0.005 * k, 3) for k in range(21)]
CORE_REFS = (0.15, 0.20, 0.25)

# Noise bias, inside the window from each switching point of the loop. At ss_cold the operating
# point 5 to 15 mV inside falls back on gmin stepping, which loses the nodeset and flips XN, so
# the bias moves inwards until the operating point converges directly.
NOISE_OFFSETS = (5e-3, 10e-3, 15e-3, 20e-3, 25e-3, 30e-3)
NOISE_START = 1.0
NOISE_STOP = 1e6
NOISE_WIDE_STOP = 10e6

# The random source holds each value for NOISE_HOLD, so its band reaches 1/(2 NOISE_HOLD),
# which is NOISE_STOP.
NOISE_HOLD = 0.5e-6

# Triangle ramp, 5000 periods give 10,000 crossings of the switching points. The ramp must
# overshoot each switching point by 50 mV, because at ss_cold with 20 mV the pad stays above
# UTP for too short a time for XP to follow, and XN falls at the top only to rise again at
# 164 mV on the way down.
RAMP_PERIOD = 200e-6
RAMP_PERIODS = 5000
RAMP_MARGIN = 50e-3
SEED = 1
REPEAT_PERIODS = 250

# XN counting band around VDD/2
COUNT_BAND = 10e-3

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class RecordError(Exception):
    pass


# readers

def read_figures(text, names):
    """The last value printed as "name = number" for each name, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise RecordError(f"no {name} in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise RecordError(f"{name} = {found[name]} is no number")
        if not math.isfinite(value):
            raise RecordError(f"{name} = {found[name]}")
        figures[name] = value
    return figures


def switching_points(text):
    """Upper and lower switching points of one loop, in volts."""
    figures = read_figures(text, ["utp", "ltp"])
    utp, ltp = figures["utp"], figures["ltp"]

    # the decks preset both to -1, which stays when a crossing is missed
    if utp <= 0 or ltp <= 0:
        raise RecordError(f"the loop did not switch both ways (utp {utp}, ltp {ltp})")
    if utp <= ltp:
        raise RecordError(f"upper switching point {utp} V is not above the lower {ltp} V")
    return utp, ltp


def read_wave(path, stop):
    """Time and one vector from a two-column wrdata file that must reach the stop time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise RecordError(f"{path}: ends at {time[-1]:.6g} s, before {stop:.6g} s")
    return time, value


# measurements

def centre_and_width(utp, ltp, ref):
    """Centre minus REF and width of the window, in mV."""
    return 1e3 * ((utp + ltp) / 2 - ref), 1e3 * (utp - ltp)


def toggle_times(time, value, low, high):
    """Times at which the value leaves the band (low, high) on the other side from before."""
    if not low < high:
        raise RecordError(f"counting band {low} to {high} is empty")
    outside = (value > high) | (value < low)
    if not np.any(outside):
        raise RecordError("the value never leaves the counting band")
    level = (value[outside] > high).astype(int)
    changes = np.flatnonzero(np.diff(level)) + 1
    return time[outside][changes]


def ramp_crossings(low, high, utp, ltp, period, periods):
    """Times at which the triangle ramp passes the upper switching point rising and the lower falling."""
    if not low < ltp < utp < high:
        raise RecordError(f"the ramp {low} to {high} V does not span {ltp} to {utp} V")
    half = period / 2
    starts = period * np.arange(periods)
    rising = starts + half * (utp - low) / (high - low)
    falling = starts + half + half * (high - ltp) / (high - low)
    return np.column_stack([rising, falling]).ravel()


def tally(times, crossings):
    """Toggles after each crossing, as crossings, toggles, false, missed and median delays.

    Each crossing owns the time up to the next one, so every toggle beyond the first in it is
    false, a crossing without one is missed, and a toggle before the first crossing is false.
    """
    crossings = np.asarray(crossings)
    times = np.asarray(times)
    if len(crossings) < 2 or np.any(np.diff(crossings) <= 0):
        raise RecordError("no ramp crossings in order")
    owner = np.searchsorted(crossings, times, side="right") - 1
    early = int(np.sum(owner < 0))
    counts = np.bincount(owner[owner >= 0], minlength=len(crossings))
    first = {}
    for index, time in zip(owner, times):
        if index >= 0 and index not in first:
            first[index] = time - crossings[index]
    delays = [[delay for index, delay in first.items() if index % 2 == edge] for edge in (0, 1)]
    return {"crossings": len(crossings), "toggles": len(times),
            "false": int(np.maximum(counts - 1, 0).sum()) + early,
            "missed": int(np.sum(counts == 0)),
            "delay_up": float(np.median(delays[0])) if delays[0] else math.nan,
            "delay_down": float(np.median(delays[1])) if delays[1] else math.nan}


# decks

def replace_line(deck, name, line):
    """The deck with the one element line whose first field is name replaced."""
    lines = deck.splitlines()
    hits = [k for k, text in enumerate(lines) if text.split()[:1] == [name]]
    if len(hits) != 1:
        raise RecordError(f"{len(hits)} lines for {name} in the deck")
    lines[hits[0]] = line
    return "\n".join(lines) + "\n"


def replace_control(deck, control):
    lines = deck.splitlines()
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise RecordError("the deck has no control block")
    return "\n".join(lines[:start] + [".control", *control, ".endc"] + lines[end + 1:]) + "\n"


def set_ref(deck, ref):
    return replace_line(deck, "vrefsrc", f"vrefsrc refsrc 0 {ref}")


def noise_deck(core, bias, vdd, xn_high):
    xn, xp = (vdd, 0) if xn_high else (0, vdd)
    deck = replace_line(core, "vpad", f"vpad padsrc 0 dc {bias:.6g} ac 1")

    # testbench resistors stay silent, so the figure is the core's own noise
    for name, nodes in (("rpad", "padsrc PADI 10k"), ("rref", "refsrc REF 100k"),
                        ("ren", "ensrc EN 10k")):
        deck = replace_line(deck, name, f"{name} {nodes} noisy=0")
    deck = deck.replace(".control", f".nodeset v(xcore.xn)={xn} v(xcore.xp)={xp}\n.control", 1)
    return replace_control(deck, [
        "op", "let xn_op = v(xcore.xn)", "echo \"xn_op = $&xn_op\"",
        f"noise v(xcore.xn) vpad dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "echo \"inoise_band = $&inoise_total\"",
        "setplot noise1", "let gain = abs(onoise_spectrum[0] / inoise_spectrum[0])",
        "echo \"gain = $&gain\"",
        f"noise v(xcore.xn) vpad dec 20 {NOISE_START:g} {NOISE_WIDE_STOP:g}",
        "echo \"inoise_wide = $&inoise_total\""])


def toggle_deck(model, low, high, sigma, periods, seed, save_pad=False):
    stop = periods * RAMP_PERIOD
    deck = replace_line(model, "vpad",
                        f"vramp padramp 0 pwl(0 {low:.6g} {RAMP_PERIOD / 2:g} {high:.6g} "
                        f"{RAMP_PERIOD:g} {low:.6g}) r=0\n"
                        f"vnoise padsrc padramp dc 0 trrandom(2 {NOISE_HOLD:g} 0 {sigma:.6g} 0)")
    vectors = "v(xn) v(padsrc) v(padramp)" if save_pad else "v(xn)"

    # The kit header's .option seed=1 overrides rndseed, so the seed is set here.
    return replace_control(deck, [
        f"pre_osdi {ROOT / 'build/model/houpad_schmitt.osdi'}", f"setseed {seed}",
        f"save {vectors}",
        f"tran 100n {stop:g} 0 {NOISE_HOLD:g}", "wrdata xn.txt v(xn)",
        *(["wrdata pad.txt v(padsrc)-v(padramp)"] if save_pad else []),
        "echo \"done = 1\""])


# runs

def run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600).returncode
    text = (folder / "run.log").read_text()
    if status != 0 or re.search(r"^\s*Error|error:", text, re.MULTILINE | re.IGNORECASE):
        raise RecordError(f"ngspice failed in {folder}")
    return text


def noise_point(core, point, sign, vdd, xn_high, folder):
    """Noise figures at the first bias inside the switching point that holds the XN state."""
    for offset in NOISE_OFFSETS:
        bias = point + sign * offset
        text = run(noise_deck(core, bias, vdd, xn_high), folder / f"offset_{1e3 * offset:.0f}mv")
        figures = read_figures(text, ["xn_op", "inoise_band", "gain", "inoise_wide"])
        if (figures["xn_op"] > vdd / 2) == xn_high and "gmin stepping" not in text:
            return figures, bias
    raise RecordError(f"no operating point with XN {'high' if xn_high else 'low'} within "
                      f"{1e3 * NOISE_OFFSETS[-1]:.0f} mV of {1e3 * point:.1f} mV in {folder}")


def source_decks(signoff, corner):
    folder = ROOT / f"{signoff}_{corner}" / "spec" / "model" / corner
    decks = {}
    for name in ("model.sp", "core.sp", "header.spice", "cells.spice", "model_card.spice"):
        path = folder / name
        if not path.is_file():
            raise RecordError(f"no {path}, run signoff sim for the model at {corner}")
        decks[name] = path.read_text()
    return decks


def toggle_run(model, low, high, sigma, periods, folder, seed, save_pad=False):
    run(toggle_deck(model, low, high, sigma, periods, seed, save_pad), folder)
    time, xn = read_wave(folder / "xn.txt", periods * RAMP_PERIOD)
    return time, xn


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", default="build/signoff/record")
    parser.add_argument("--out", default="build/char/record")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--periods", type=int, default=RAMP_PERIODS)
    args = parser.parse_args()
    out = ROOT / args.out
    report = []

    def emit(line=""):
        print(line, flush=True)
        report.append(line)

    try:
        decks = {corner: source_decks(args.signoff, corner) for corner in args.corners}

        # centre against REF, model
        model_points = {}
        for corner in args.corners:
            vdd, temp = CORNERS[corner]
            emit(f"## Centre against REF, model, {corner} ({vdd} V, {temp} C)\n")
            emit("| REF (V) | UTP (mV) | LTP (mV) | Centre - REF (mV) | Width (mV) |")
            emit("|---|---|---|---|---|")
            for ref in REF_STEPS:
                text = run(set_ref(decks[corner]["model.sp"], ref),
                           out / corner / f"model_ref_{ref:.3f}")
                utp, ltp = switching_points(text)
                model_points[corner, ref] = (utp, ltp)
                offset, width = centre_and_width(utp, ltp, ref)
                emit(f"| {ref:.3f} | {1e3 * utp:.1f} | {1e3 * ltp:.1f} | {offset:+.1f} | {width:.1f} |")
            emit()

        # core loops, at tt off mid-supply and at every corner for the noise bias
        core_points = {}
        for corner in args.corners:
            vdd = CORNERS[corner][0]
            refs = CORE_REFS if corner == "tt" else (round(vdd / 2, 3),)
            for ref in refs:
                text = run(set_ref(decks[corner]["core.sp"], ref),
                           out / corner / f"core_ref_{ref:.3f}")
                core_points[corner, ref] = switching_points(text)
        emit("## Model against the transistor core\n")
        emit("| Corner, REF (V) | Core centre - REF (mV) | Model centre - REF (mV) | Core width (mV) "
             "| Model width (mV) | UTP error (mV) | LTP error (mV) |")
        emit("|---|---|---|---|---|---|---|")
        for (corner, ref), (utp, ltp) in core_points.items():
            if (corner, ref) not in model_points:
                raise RecordError(f"no model point at {corner}, REF {ref} V")
            model_utp, model_ltp = model_points[corner, ref]
            core_offset, core_width = centre_and_width(utp, ltp, ref)
            model_offset, model_width = centre_and_width(model_utp, model_ltp, ref)
            emit(f"| {corner} {ref:.3f} | {core_offset:+.1f} | {model_offset:+.1f} | "
                 f"{core_width:.1f} | {model_width:.1f} | {1e3 * (model_utp - utp):+.1f} | "
                 f"{1e3 * (model_ltp - ltp):+.1f} |")
        emit()

        # pad noise of the core
        sigma = {}
        emit("## Input-referred noise at the pad, transistor core\n")
        emit(f"| Corner | Bias | Pad (mV) | Inside by (mV) | XN (mV) | Gain | {NOISE_START:g} Hz to "
             f"{NOISE_STOP / 1e6:g} MHz (uV rms) | {NOISE_START:g} Hz to "
             f"{NOISE_WIDE_STOP / 1e6:g} MHz (uV rms) |")
        emit("|---|---|---|---|---|---|---|---|")
        for corner in args.corners:
            vdd = CORNERS[corner][0]
            ref = round(vdd / 2, 3)
            utp, ltp = core_points[corner, ref]
            worst = 0.0
            for label, point, sign, high in (("below UTP", utp, -1, True),
                                             ("above LTP", ltp, 1, False)):
                figures, bias = noise_point(decks[corner]["core.sp"], point, sign, vdd, high,
                                            out / corner / f"noise_{'high' if high else 'low'}")
                worst = max(worst, figures["inoise_band"])
                emit(f"| {corner} | {label} | {1e3 * bias:.1f} | {1e3 * abs(bias - point):.0f} | "
                     f"{1e3 * figures['xn_op']:.1f} | "
                     f"{figures['gain']:.2f} | {1e6 * figures['inoise_band']:.0f} | "
                     f"{1e6 * figures['inoise_wide']:.0f} |")
            sigma[corner] = worst
        emit()

        # one seed, one answer
        ramps = {}
        for corner in args.corners:
            vdd = CORNERS[corner][0]
            utp, ltp = model_points[corner, round(vdd / 2, 3)]
            ramps[corner] = (ltp - RAMP_MARGIN, utp + RAMP_MARGIN, utp, ltp)
        corner = args.corners[0]
        low, high = ramps[corner][:2]
        vdd = CORNERS[corner][0]
        stop = REPEAT_PERIODS * RAMP_PERIOD
        repeats = {}
        for label, seed in (("first", SEED), ("second", SEED), ("other", SEED + 1)):
            folder = out / corner / f"repeat_{label}"
            time, xn = toggle_run(decks[corner]["model.sp"], low, high, sigma[corner],
                                  REPEAT_PERIODS, folder, seed, save_pad=True)
            _, pad = read_wave(folder / "pad.txt", stop)
            repeats[label] = (time, xn, pad)
        if not (np.array_equal(repeats["first"][0], repeats["second"][0])
                and np.array_equal(repeats["first"][1], repeats["second"][1])):
            raise RecordError("two runs with one seed differ")
        if np.array_equal(repeats["first"][2], repeats["other"][2]):
            raise RecordError("the pad noise does not change with the seed")
        time, _, pad = repeats["first"]
        pad_rms = float(np.sqrt(np.mean(pad ** 2)))
        emit(f"Seed check at {corner}: two runs with seed {SEED} agree sample for sample over "
             f"{2 * REPEAT_PERIODS} crossings, seed {SEED + 1} differs. Pad noise "
             f"{1e6 * pad_rms:.0f} uV rms over the time points, asked {1e6 * sigma[corner]:.0f} uV.\n")

        # false toggles, two runs at a time
        def count(corner):
            low, high, utp, ltp = ramps[corner]
            vdd = CORNERS[corner][0]
            folder = out / corner / "toggles"
            time, xn = toggle_run(decks[corner]["model.sp"], low, high, sigma[corner],
                                  args.periods, folder, SEED)
            times = toggle_times(time, xn, vdd / 2 - COUNT_BAND, vdd / 2 + COUNT_BAND)
            (folder / "xn.txt").unlink()
            return tally(times, ramp_crossings(low, high, utp, ltp, RAMP_PERIOD, args.periods))

        with ThreadPoolExecutor(max_workers=2) as pool:
            counts = dict(zip(args.corners, pool.map(count, args.corners)))
        emit("## False toggles, model\n")
        emit("| Corner | Pad ramp (mV) | Rate (mV/us) | Noise (uV rms) | Crossings | Toggles "
             "| False | Missed | Delay up / down (us) |")
        emit("|---|---|---|---|---|---|---|---|---|")
        for corner, result in counts.items():
            low, high = ramps[corner][:2]
            rate = (high - low) / (RAMP_PERIOD / 2) * 1e-3
            emit(f"| {corner} | {1e3 * low:.1f} to {1e3 * high:.1f} | {rate:.2f} | "
                 f"{1e6 * sigma[corner]:.0f} | {result['crossings']} | {result['toggles']} | "
                 f"{result['false']} | {result['missed']} | {1e6 * result['delay_up']:.1f} / "
                 f"{1e6 * result['delay_down']:.1f} |")
        emit()
    except (RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"char-record: {error}", file=sys.stderr)
        return 1

    (out / "results.md").write_text(
        "<!-- generated by char/record.py (make char-record) -->\n\n" + "\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
