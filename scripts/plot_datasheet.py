# datasheet plots
import argparse
import math
import os
import re
import sys

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
PLOTS = ["law", "law_error", "ramp", "supply_ripple", "settling"]

# ideal law
VREF = 0.4
I_U = 2e-6
KNEE_UNITS = [-20, -10, -2, 6, 14, 22]

# figures of the law whose mismatch spread the datasheet gives
SAMPLED = ["v1_v", "iout_mid_ua"]

# bench timing
RIPPLE_WINDOW = (1e-6, 2e-6)
STEP_TIME = 0.5e-6
FINAL_WINDOW = 200e-9
TOLERANCE = 1e-9


class DataError(Exception):
    pass


def knees():
    # A breakpoint leg of n units of I_U/32 puts its knee at VREF + n/60 V.
    return [VREF + units / 60.0 for units in KNEE_UNITS]


def weights():
    r = 10 ** 0.25
    small = [r - 1] + [(r - 1) ** 2 * r ** (k - 2) for k in range(2, 7)]
    return [4 * w for w in small]


def ideal_law(vctrl):
    """IOUT of the design law in amperes; the floor keeps IOUT at 2 uA at 0.1 V."""
    vctrl = np.asarray(vctrl, dtype=float)
    r_unit = VREF / (3 * I_U)
    floor = I_U - weights()[0] * (0.1 - knees()[0]) / (4 * r_unit)
    total = np.full(vctrl.shape, floor)
    for weight, knee in zip(weights(), knees()):
        total += weight * np.maximum(vctrl - knee, 0.0) / (4 * r_unit)
    return total


def read_table(path, names):
    """Columns of a wrdata table with a header line, by name."""
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    with open(path) as stream:
        lines = stream.read().strip().splitlines()
    if len(lines) < 2:
        raise DataError(f"{path} holds no data")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise DataError(f"{path} has no column {name} (it has: {' '.join(header)})")
        columns[name] = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise DataError(f"{path} line {number}: {len(words)} fields, expected {len(header)}")
        for name in names:
            word = words[header.index(name)]
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DataError(f"{path} line {number}: '{word}' in column {name} is not a number")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def line_error(vctrl, iout, low=0.1, high=0.9):
    """Deviation of 20 log10(IOUT) from its least-squares line between low and high, in dB."""
    vctrl = np.asarray(vctrl, dtype=float)
    iout = np.asarray(iout, dtype=float)
    order = np.argsort(vctrl)
    vctrl, iout = vctrl[order], iout[order]
    if vctrl[0] > low + TOLERANCE or vctrl[-1] < high - TOLERANCE:
        raise DataError(f"the sweep does not cover {low} to {high} V")
    inside = (vctrl >= low - TOLERANCE) & (vctrl <= high + TOLERANCE)
    if inside.sum() < 10:
        raise DataError(f"only {inside.sum()} points between {low} and {high} V")
    if np.any(iout[inside] <= 0):
        raise DataError("IOUT is not positive inside the range")

    # take IOUT at both ends as the law measurement does, interpolated where no point lies
    between = (vctrl > low + TOLERANCE) & (vctrl < high - TOLERANCE)
    ends = np.interp([low, high], vctrl, iout)
    if np.any(ends <= 0):
        raise DataError("IOUT is not positive at the ends of the range")
    x = np.concatenate([[low], vctrl[between], [high]])
    current = np.concatenate([[ends[0]], iout[between], [ends[1]]])
    decibels = 20 * np.log10(current)
    slope, intercept = np.polyfit(x, decibels, 1)
    return x, decibels - (slope * x + intercept)


def turning(vctrl):
    """Index of the top of an up and down ramp."""
    peak = int(np.argmax(vctrl))
    if peak == 0 or peak == len(vctrl) - 1:
        raise DataError("the ramp has no turning point")
    return peak


def ramp_halves(vctrl, iout):
    """dB error of the rising and the falling half, each against its own line."""
    peak = turning(vctrl)
    rising = line_error(vctrl[:peak + 1], iout[:peak + 1])
    falling = line_error(vctrl[peak:], iout[peak:])
    return rising, falling


def worst(*errors):
    """Largest magnitude over several error arrays."""
    return max(float(np.max(np.abs(error))) for error in errors)


def window_mean(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise DataError(f"no data between {start} and {stop} s")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def settling(times, iout, start=STEP_TIME, relative=0.01):
    """Time after start until IOUT stays within relative of its final value, and that value."""
    if len(times) < 10 or times[-1] - FINAL_WINDOW <= start:
        raise DataError("the record ends before the final window")
    final = window_mean(times, iout, times[-1] - FINAL_WINDOW, times[-1])
    band = relative * abs(final)
    outside = np.nonzero((times >= start) & (np.abs(iout - final) > band))[0]
    if len(outside) == 0:
        raise DataError(f"IOUT never left its band after {start} s, so no step was seen")
    last = outside[-1]
    if last == len(times) - 1:
        raise DataError("IOUT had not settled by the end of the record")
    e0 = abs(iout[last] - final) - band
    e1 = abs(iout[last + 1] - final) - band
    t0, t1 = times[last], times[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 - e1 > 0 else t1
    return max(0.0, crossing - start), final


def ripple(times, iout, start, stop):
    """Peak-to-peak of IOUT in the window, in percent of its mean there."""
    if times[0] > start or times[-1] < stop:
        raise DataError(f"the record does not cover {start} to {stop} s")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 10:
        raise DataError(f"only {inside.sum()} samples between {start} and {stop} s")
    mean = window_mean(times, iout, start, stop)
    return 100 * (iout[inside].max() - iout[inside].min()) / abs(mean), mean


def printed(path, names):
    """Each name's value from a log of 'name = value' lines, printed exactly once."""
    if not os.path.isfile(path):
        raise DataError(f"no log {path}")
    with open(path) as stream:
        text = stream.read()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise DataError(f"{path} prints {name} {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(f"{path}: {name} = '{found[0]}' is not a number")
        values[name] = value
    return values


def sample_sigmas(root, count, bench="law", corner="tt", names=SAMPLED):
    """Mean and sample sigma of each figure over the mismatch samples of one bench at one corner."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    folder = os.path.join(root, bench)
    samples = sorted(name for name in (os.listdir(folder) if os.path.isdir(folder) else []) if pattern.match(name))
    if len(samples) != count:
        raise DataError(f"{folder} holds {len(samples)} mismatch samples at {corner}, expected {count}")
    if count < 2:
        raise DataError("a sigma needs 2 samples or more")
    columns = {name: [] for name in names}
    for sample in samples:
        values = printed(os.path.join(folder, sample, "post.log"), names)
        for name in names:
            columns[name].append(values[name])
    return {name: (float(np.mean(values)), float(np.std(values, ddof=1))) for name, values in columns.items()}


class Run:
    """One bench at one corner: its data and the netlist it simulated."""

    def __init__(self, root, bench, corner):
        self.folder = os.path.join(root, bench, corner)
        self.corner = corner
        self.source = self.read_source()

    def read_source(self):
        path = os.path.join(self.folder, "cells.spice")
        if not os.path.isfile(path):
            raise DataError(f"no cells.spice in {self.folder}, so the source of its figures is unknown")
        with open(path) as stream:
            extracted = re.findall(r"^\* (\S+), extracted", stream.read(), re.M)
        return "extracted " + ", ".join(extracted) if extracted else "schematic"

    def table(self, name, columns):
        return read_table(os.path.join(self.folder, name), columns)

    def label(self, figure=""):
        return self.corner + (f": {figure}" if figure else "")


def spec_folder(path):
    """The spec folder of a whole run (build/signoff/NAME) or of signoff sim --out DIR."""
    for candidate in (os.path.join(path, "spec"), path):
        if os.path.isdir(candidate) and any(
                os.path.isdir(os.path.join(candidate, bench)) for bench in ("law", "ramp", "ripple", "settle")):
            return candidate
    raise DataError(f"{path} holds no bench folders (law, ramp, ripple, settle)")


def title(base, runs):
    sources = sorted({run.source for run in runs})
    return f"{base}\n{' and '.join(sources)}, {', '.join(run.corner for run in runs)}"


# Figures

def new_figure(pyplot, columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=(8, 5), dpi=100)
    return figure, axes


def current_axis(axes):
    """Log axis of IOUT in uA with plain labels."""
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    axes.set_yscale("log")
    axes.yaxis.set_major_locator(FixedLocator([1, 2, 5, 10, 20, 50, 100]))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_ylabel("IOUT (uA)")
    axes.grid(True, which="both", alpha=0.3)


def finish(figure, note, path):
    if note:
        figure.text(0.01, 0.01, note, fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03 if note else 0, 1, 1))

    # Reduce to a small palette, which keeps a line plot to a few tens of kB
    from io import BytesIO
    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"plot_datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_law(pyplot, root, corners, note, path):
    runs = [Run(root, "law", corner) for corner in corners]
    figure, axes = new_figure(pyplot)
    for run in runs:
        data = run.table("law.dat", ["vctrl", "iout"])
        axes.plot(data["vctrl"], data["iout"] * 1e6, color=COLOURS.get(run.corner), label=run.label())
    sweep = np.linspace(0.05, 0.915, 174)
    axes.plot(sweep, ideal_law(sweep) * 1e6, "k--", linewidth=1, label="ideal law")
    axes.axvspan(0.05, 0.1, color="#eeeeee")
    axes.axvspan(0.9, 0.915, color="#eeeeee")
    axes.set_xlim(0.05, 0.915)
    axes.set_xlabel("VCTRL (V)")
    current_axis(axes)
    axes.legend()
    axes.set_title(title("IOUT against VCTRL, RNG = BP = 00", runs), fontsize=11)
    finish(figure, note, path)


def error_axes(axes, xlabel, ylabel, legend_size):
    """dB error axes over the control range, with the 0.8 dB limit."""
    for limit in (-0.8, 0.8):
        axes.axhline(limit, color="#888888", linestyle=":", linewidth=1)
    axes.set_xlim(0.1, 0.9)
    axes.set_ylim(-1.0, 1.0)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center", fontsize=legend_size)


def plot_law_error(pyplot, root, corners, note, path):
    runs = [Run(root, "law", corner) for corner in corners]
    figure, axes = new_figure(pyplot)
    for run in runs:
        data = run.table("law.dat", ["vctrl", "iout"])
        x, error = line_error(data["vctrl"], data["iout"])
        axes.plot(x, error, color=COLOURS.get(run.corner), label=run.label(f"{worst(error):.2f} dB"))
    sweep = np.arange(0.1, 0.9 + TOLERANCE, 0.005)
    x, error = line_error(sweep, ideal_law(sweep))
    axes.plot(x, error, "k--", linewidth=1, label=f"ideal law: {worst(error):.2f} dB")
    error_axes(axes, "VCTRL (V)", "20 log10(IOUT) less its least-squares line (dB)", 9)
    axes.set_title(title("dB error against VCTRL (limit 0.8 dB)", runs), fontsize=11)
    finish(figure, note, path)


def plot_ramp(pyplot, root, corners, note, path):
    runs = [Run(root, "ramp", corner) for corner in corners]
    figure, (left, right) = new_figure(pyplot, 2)
    for run in runs:
        data = run.table("ramp.dat", ["time", "vctrl", "iout"])
        colour = COLOURS.get(run.corner)
        left.plot(data["time"] * 1e6, data["iout"] * 1e6, color=colour, label=run.corner)
        (x_up, up), (x_down, down) = ramp_halves(data["vctrl"], data["iout"])
        right.plot(x_up, up, color=colour, label=run.label(f"{worst(up, down):.2f} dB"))
        right.plot(x_down, down, color=colour, linestyle="--", linewidth=1)
    left.set_xlabel("time (us)")
    current_axis(left)
    left.legend(fontsize=9)
    error_axes(right, "VCTRL (V), rising solid, falling dashed", "dB error of each half (dB)", 8)
    figure.suptitle(title("VCTRL ramp 0.1 to 0.9 to 0.1 V over 40 us", runs), fontsize=11)
    finish(figure, note, path)


def plot_supply_ripple(pyplot, root, corners, note, path):
    runs = [Run(root, "ripple", corner) for corner in corners]
    figure, axes = new_figure(pyplot)
    start, stop = RIPPLE_WINDOW
    for run in runs:
        data = run.table("ripple.dat", ["time", "iout"])
        times, iout = data["time"], data["iout"]
        pp, mean = ripple(times, iout, start, stop)
        inside = (times >= start) & (times <= stop)
        axes.plot(times[inside] * 1e6, 100 * (iout[inside] / mean - 1), color=COLOURS.get(run.corner),
                  linewidth=0.8, label=run.label(f"{pp:.2f}% peak to peak"))
    axes.set_xlim(start * 1e6, stop * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("IOUT less its mean (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9)
    axes.set_title(title("Midscale IOUT under a 50 mVpp, 10 MHz square on VDD (limit 5%)", runs), fontsize=11)
    finish(figure, note, path)


def plot_settling(pyplot, root, corners, note, path):
    runs = [Run(root, "settle", corner) for corner in corners]
    figure, (left, right) = new_figure(pyplot, 2)
    for run in runs:
        data = run.table("settle.dat", ["time", "iout"])
        times, iout = data["time"], data["iout"]
        delay, final = settling(times, iout)
        colour = COLOURS.get(run.corner)
        shown = times >= STEP_TIME - 0.1e-6
        left.plot((times[shown] - STEP_TIME) * 1e9, iout[shown] * 1e6, color=colour, label=run.corner)
        right.plot((times[shown] - STEP_TIME) * 1e9, 100 * (iout[shown] / final - 1), color=colour,
                   label=run.label(f"{delay * 1e9:.0f} ns"))
        entry = np.interp(STEP_TIME + delay, times, iout)
        right.plot([delay * 1e9], [100 * (entry / final - 1)], "o", color=colour, markersize=4)
    left.set_xlim(-100, 1500)
    left.set_xlabel("time after the VCTRL step (ns)")
    left.set_ylabel("IOUT (uA)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=9)
    for band in (-1, 1):
        right.axhline(band, color="#888888", linestyle=":", linewidth=1)
    right.axvline(500, color="#888888", linestyle=":", linewidth=1)
    right.set_xlim(0, 1500)
    right.set_ylim(-5, 5)
    right.set_xlabel("time after the VCTRL step (ns)")
    right.set_ylabel("IOUT against its final value (%)")
    right.grid(True, alpha=0.3)
    right.legend(loc="lower right", fontsize=8)
    figure.suptitle(title("IOUT after a VCTRL step from 0.1 to 0.9 V (1% within 500 ns)", runs), fontsize=11)
    finish(figure, note, path)


def main(arguments):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from signoff run data.")
    parser.add_argument("run", help="build/signoff/cuneslope of a whole run, or the folder of signoff sim --out")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma-separated")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"plots, comma-separated, of {' '.join(PLOTS)}")
    parser.add_argument("--note", default="", help="line printed at the foot of every plot, naming the run")
    parser.add_argument("--samples", type=int, default=0,
                        help="print the sigma of the first knee and of midscale IOUT over this many law samples at tt")
    options = parser.parse_args(arguments)

    corners = [corner for corner in options.corners.split(",") if corner]
    plots = [plot for plot in options.plots.split(",") if plot]
    unknown = [plot for plot in plots if plot not in PLOTS]
    if unknown or not plots or not corners:
        parser.error(f"plots must be some of {' '.join(PLOTS)}, and corners must not be empty")

    # Check every input before the first plot, so that a broken run writes no plot at all
    try:
        root = spec_folder(options.run)
        needs = {"law": ("law", "law.dat"), "law_error": ("law", "law.dat"), "ramp": ("ramp", "ramp.dat"),
                 "supply_ripple": ("ripple", "ripple.dat"), "settling": ("settle", "settle.dat")}
        for plot in plots:
            bench, name = needs[plot]
            for corner in corners:
                path = os.path.join(root, bench, corner, name)
                if not os.path.isfile(path):
                    raise DataError(f"no data file {path} for the {plot} plot; "
                                    f"run the {bench} bench at {corner} first")
                Run(root, bench, corner)
        sigmas = sample_sigmas(root, options.samples) if options.samples else {}
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # print the mismatch spread
    if sigmas:
        (knee, knee_sigma), (midscale, midscale_sigma) = sigmas["v1_v"], sigmas["iout_mid_ua"]
        print(f"plot_datasheet: law at tt over {options.samples} mismatch samples")
        print(f"first knee v1_v: mean {knee * 1e3:.2f} mV, sigma {knee_sigma * 1e3:.3f} mV")
        print(f"midscale iout_mid_ua: mean {midscale:.3f} uA, sigma {midscale_sigma:.4f} uA "
              f"({100 * midscale_sigma / midscale:.2f}%)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    os.makedirs(options.output, exist_ok=True)
    print(f"plot_datasheet: reading {root} at {', '.join(corners)}")
    for plot in plots:
        try:
            globals()[f"plot_{plot}"](pyplot, root, corners, options.note,
                                      os.path.join(options.output, f"{plot}.png"))
        except DataError as error:
            print(f"plot_datasheet: {plot}: {error}", file=sys.stderr)
            return 1
        finally:
            pyplot.close("all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
