"""Generates the datasheet plots (doc/plot_*.png) from the runs that make plots leaves in build/plots."""

import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/houpad.limits.toml"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)((\s+\w+=\s*\S+)*)\s*$")
WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")
EXTRACTED = "houpad_core, extracted by Magic"
COMMAND = re.compile(r"^signoff sim (\S+) (\w+) --corner (\w+) --samples 0$")
NETLIST = "extracted core, ESD schematic"

# name, supply and temperature of each corner
CORNERS = {"tt": (0.40, 27), "ss_cold": (0.38, 0), "ff_hot": (0.45, 70)}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class RunError(Exception):
    pass


# readers

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path}: no waveform")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise RunError(f"{path}: heading {' '.join(names)} is not a wrdata heading")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RunError(f"{path}: rows do not match the heading")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: time does not increase or values are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_figures(text, source="log"):
    """The "name = number" lines that a testbench prints, with meas's own (name = number targ= ...)."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise RunError(f"{source}: unreadable figure {line!r}")
        figures[match[1]] = value
    return figures


def read_widths(path, corner):
    """Hysteresis width (mV) at each (vdd, temp) of one corner from signoff's values.csv."""
    widths = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "hysteresis_width":
                continue
            match = WHERE.match(row.get("where") or "")
            if not match or row.get("unit") != "mV":
                raise RunError(f"{path}: unreadable width row {row}")
            if match[1] != corner:
                continue
            try:
                widths[(float(match[3]), float(match[2]))] = float(row["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: unreadable width {row.get('value')!r}") from None
    if not widths:
        raise RunError(f"{path}: no hysteresis width at {corner}")
    return widths


# measurements

def crossing(time, values, level, edge, start=0.0):
    """First time after start at which values cross level upwards (edge "rise") or downwards ("fall")."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}")
    sign = 1 if edge == "rise" else -1
    above = sign * (np.asarray(values) - level) > 0
    hits = np.nonzero(~above[:-1] & above[1:] & (np.asarray(time)[1:] > start))[0]
    if len(hits) == 0:
        raise RunError(f"no {edge} through {level:g} after {start:g} s")
    index = hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def switching_points(waves, vhalf):
    """Pad voltages at which OUTP rises and falls through half the supply."""
    time = waves["time"]
    rise = crossing(time, waves["v(outp)"], vhalf, "rise")
    fall = crossing(time, waves["v(outp)"], vhalf, "fall", start=rise)
    return float(np.interp(rise, time, waves["v(pad)"])), float(np.interp(fall, time, waves["v(pad)"]))


def delay(waves, vhalf, output, pad_edge, output_edge, start):
    """Time from the pad crossing half the supply to an output doing so, both after start."""
    time = waves["time"]
    return crossing(time, waves[output], vhalf, output_edge, start) - crossing(time, waves["v(pad)"], vhalf, pad_edge, start)


# runs

class Step:
    def __init__(self, folder):
        self.folder = Path(folder)
        for name in ("command.txt", "signoff.log", "run.log", "cells.spice"):
            if not (self.folder / name).is_file():
                raise RunError(f"{self.folder}: no {name}")
        self.command = (self.folder / "command.txt").read_text().strip()
        match = COMMAND.match(self.command)
        if not match:
            raise RunError(f"{self.folder}: unreadable command {self.command!r}")
        self.config, self.bench, self.corner = match.groups()
        if EXTRACTED not in (self.folder / "cells.spice").read_text():
            raise RunError(f"{self.folder}: the core in cells.spice is not the extracted one")
        self.figures = read_figures((self.folder / "run.log").read_text(), self.folder / "run.log")
        signoff = read_figures((self.folder / "signoff.log").read_text(), self.folder / "signoff.log")
        if not self.figures or self.figures != signoff:
            raise RunError(f"{self.folder}: the copied deck does not print what the signoff run printed")

    def waves(self, name="waves.txt"):
        return read_waves(self.folder / name)



def caption(steps, source=""):
    """Generated-by line naming the signoff runs, one line for each testbench."""
    lines = []
    for bench in dict.fromkeys(step.bench for step in steps):
        same = [step for step in steps if step.bench == bench]
        corners = ", ".join(step.corner for step in same)
        if len(same) == 1:
            lines.append(f"signoff sim {same[0].config} {bench} --corner {corners} --samples 0")
        else:
            lines.append(f"signoff sim {same[0].config} {bench} --corner C --samples 0 for C in {corners}")
    text = "Generated by char/plots.py from " + "\n    and ".join(lines)
    note = f"({source}{NETLIST})"
    return text + ("\n    " if len(text.splitlines()[-1]) + len(note) > 130 else " ") + note


def check(name, measured, printed, tolerance):
    if abs(measured - printed) > tolerance:
        raise RunError(f"{name}: {measured:g} from the waveform, {printed:g} printed by the testbench")


# plots

def save(figure, path, text):
    height = 8 * (text.count("\n") + 1) / (figure.get_figheight() * figure.dpi)
    figure.tight_layout(rect=(0, height + 0.01, 1, 1))
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": "char/plots.py"})
    if path.stat().st_size > 100_000:
        raise RunError(f"{path}: {path.stat().st_size} bytes, more than 100 kB")


def plot_hysteresis(plt, steps, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, step in steps.items():
        vdd, temp = CORNERS[corner]
        waves = step.waves()
        utp, ltp = switching_points(waves, vdd / 2)
        check(f"{corner} utp", 1e3 * utp, step.figures["utp_mv"], 0.5)
        check(f"{corner} ltp", 1e3 * ltp, step.figures["ltp_mv"], 0.5)
        label = f"{corner}, {vdd:.2f} V, {temp} C: {1e3 * ltp:.0f} to {1e3 * utp:.0f} mV"
        axes.plot(waves["v(pad)"], waves["v(outp)"], color=COLOURS[corner], lw=1.2, label=label)
    axes.set_xlabel("PAD (V)")
    axes.set_ylabel("OUTP (V)")
    axes.set_title("Hysteresis loop, REF at VDD/2, pad ramp 0.4 mV/us up then down", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(figure, path, caption(list(steps.values())))
    plt.close(figure)


def plot_width(plt, steps, path):
    limits = next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "hysteresis_width")
    figure, axes = plt.subplots(1, len(steps), figsize=(8.4, 3.4), sharey=True)
    for axis, (corner, step) in zip(axes, steps.items()):
        widths = read_widths(step.folder / "values.csv", corner)
        vdd, temp = CORNERS[corner]
        check(f"{corner} width", widths[(vdd, temp)], step.figures["width_mv"], 0.01)
        supplies = sorted({point[0] for point in widths})
        for temperature, style in zip(sorted({point[1] for point in widths}), ("o-", "s--", "^:")):
            try:
                values = [widths[(supply, temperature)] for supply in supplies]
            except KeyError as error:
                raise RunError(f"{corner}: no width at {error}") from None
            axis.plot(supplies, values, style, color=COLOURS[corner], ms=4, label=f"{temperature:g} C")
        for limit in (limits["min"], limits["max"]):
            axis.axhline(limit, color="0.5", lw=0.8, ls="-.")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("VDD (V)")
        axis.set_xticks(supplies)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("hysteresis width (mV)")
    figure.suptitle(f"Hysteresis width, REF at VDD/2, limits {limits['min']} and {limits['max']} mV", fontsize=10)
    save(figure, path, caption(list(steps.values()), "spec/values.csv, "))
    plt.close(figure)


def plot_delay_enable(plt, delay_step, enable_step, path):
    vdd = CORNERS["ss_cold"][0]
    figure, axes = plt.subplots(2, 2, figsize=(8.4, 5.6))

    # delay, both pad edges
    waves = delay_step.waves()
    for axis, edge, start in ((axes[0, 0], "rise", 15e-6), (axes[0, 1], "fall", 35e-6)):
        other = "fall" if edge == "rise" else "rise"
        delays = {"p": delay(waves, vdd / 2, "v(outp)", edge, edge, start),
                  "n": delay(waves, vdd / 2, "v(outn)", edge, other, start)}
        for output, measured in delays.items():
            check(f"delay {edge}_{output}", measured, delay_step.figures[f"{edge}_{output}"], 5e-9)
        window = (waves["time"] > start + 4.5e-6) & (waves["time"] < start + 9e-6)
        micro = 1e6 * waves["time"][window]
        for name, colour in (("v(pad)", "0.3"), ("v(outp)", "tab:blue"), ("v(outn)", "tab:orange")):
            axis.plot(micro, waves[name][window], color=colour, lw=1.2, label=name[2:-1].upper())
        axis.set_title(f"pad {edge}, delay {1e6 * delays['p']:.2f} us to OUTP, "
                       f"{1e6 * delays['n']:.2f} us to OUTN", fontsize=9)
        axis.set_xlabel("time (us)")
    axes[0, 0].set_ylabel("V")
    axes[0, 0].legend(fontsize=7, loc="center right")

    # enable, pad high then pad low
    for axis, level in ((axes[1, 0], 1), (axes[1, 1], 0)):
        waves = enable_step.waves(f"waves_{level}")
        first = crossing(waves["time"], waves["v(en)"], vdd / 2, "rise")
        check("en_first", first, enable_step.figures["en_first"], 5e-9)
        micro = 1e6 * waves["time"]
        for name, colour in (("v(en)", "0.3"), ("v(outp)", "tab:blue"), ("v(outn)", "tab:orange")):
            axis.plot(micro, waves[name], color=colour, lw=1.2, label=name[2:-1].upper())
        axis.set_title(f"enable, disable, enable with pad {'high' if level else 'low'}", fontsize=9)
        axis.set_xlabel("time (us)")
    axes[1, 0].set_ylabel("V")
    axes[1, 0].legend(fontsize=7, loc="center right")

    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Delay and enable at ss_cold, {vdd:.2f} V, 0 C, 10 kohm source, 10 fF loads "
                    f"(delay {delay_step.figures['tpd_us']:.2f} us, enable {enable_step.figures['settle_us']:.2f} us)",
                    fontsize=10)
    save(figure, path, caption([delay_step, enable_step]))
    plt.close(figure)


def main(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, out = Path(runs), Path(out)
    hysteresis = {corner: Step(runs / f"hysteresis_{corner}") for corner in CORNERS}
    plot_hysteresis(plt, hysteresis, out / "plot_hysteresis.png")
    plot_width(plt, hysteresis, out / "plot_width.png")
    plot_delay_enable(plt, Step(runs / "delay_ss_cold"), Step(runs / "enable_ss_cold"), out / "plot_delay_enable.png")
    for name in ("plot_hysteresis", "plot_width", "plot_delay_enable"):
        path = out / f"{name}.png"
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUT")
    try:
        main(*sys.argv[1:])
    except (RunError, KeyError, OSError) as error:
        sys.exit(f"plots: {error}")
