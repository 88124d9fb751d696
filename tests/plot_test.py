# Datasheet plot tests

import math
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "plots")
SCRIPT = os.path.join(HERE, "..", "scripts", "plot_datasheet.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import plot_datasheet as plots  # noqa: E402

passed = 0
failed = 0


def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {name}")
    else:
        failed += 1
        print(f"FAIL {name} {detail}")


def fails(name, function, words):
    try:
        function()
    except plots.DataError as error:
        check(name, words in str(error), f"(said: {error})")
        return
    check(name, False, "(no error)")


def write_table(path, names, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_run(root, bench, corner, name, names, columns, extracted=True):
    folder = os.path.join(root, bench, corner)
    write_table(os.path.join(folder, name), names, columns)
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write(f"* The cells of bench {bench}\n")
        stream.write("* core, extracted by Magic\n" if extracted else "* rectifier\n")
        stream.write("* bias\n")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(f"* run at {corner}, 1.2 V, 27 C\n")


def step(times, start, low, high, tau):
    rise = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return low + (high - low) * rise


# Write a whole run folder: the ideal law, a ramp, a square ripple and a step at three corners
def write_tree(root):
    sweep = np.arange(0.05, 0.9151, 0.005)
    times = np.linspace(2e-6, 42e-6, 1001)
    vctrl = np.interp(times, [2e-6, 22e-6, 42e-6], [0.09, 0.915, 0.09])
    ripple_times = np.arange(0.9e-6, 2e-6 + 1e-12, 1e-9)
    square = 10e-6 * (1 + 0.01 * np.sign(np.sin(2 * np.pi * 10e6 * ripple_times) + 1e-9))
    settle_times = np.arange(0, 3.5e-6 + 1e-12, 1e-9)
    for corner, scale in (("tt", 1.0), ("ss_cold", 0.95), ("ff_hot", 1.05)):
        write_run(root, "law", corner, "law.dat", ["v-sweep", "vctrl", "iout"],
                  [sweep, sweep, scale * plots.ideal_law(sweep)])
        write_run(root, "ramp", corner, "ramp.dat", ["time", "vctrl", "iout"],
                  [times, vctrl, scale * plots.ideal_law(vctrl)])
        write_run(root, "ripple", corner, "ripple.dat", ["time", "iout", "vsg"],
                  [ripple_times, scale * square, 0 * ripple_times])
        write_run(root, "settle", corner, "settle.dat", ["time", "iout"],
                  [settle_times, step(settle_times, 0.5e-6, 2e-6, 63e-6 * scale, 50e-9)])


def run_script(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


shutil.rmtree(CASES, ignore_errors=True)
os.makedirs(CASES)

# Ideal law against the table of the architecture
print("ideal law")
table = [1.61, 3.56, 6.32, 11.25, 20.0, 35.6]
values = plots.ideal_law(plots.knees()) * 1e6
check("ideal law at each knee", all(abs(v / t - 1) < 0.005 for v, t in zip(values, table)), values)
check("ideal law at 0.9 V", abs(plots.ideal_law([0.9])[0] * 1e6 - 63.2) < 0.1)
check("ideal law at 0.1 V", abs(plots.ideal_law([0.1])[0] * 1e6 - 2.0) < 0.01)
sweep = np.arange(0.1, 0.9 + 1e-9, 0.005)
x, error = plots.line_error(sweep, plots.ideal_law(sweep))
check("ideal law 0.24 dB from its line", abs(plots.worst(error) - 0.24) < 0.005, plots.worst(error))

# dB error of a parabola in dB: +2/3 c h^2 at the ends, -1/3 c h^2 in the middle
print("line error")
decibels = 10.0 * (sweep - 0.5) ** 2
x, error = plots.line_error(sweep, 10 ** (decibels / 20) * 1e-6)
check("parabola ends", abs(error[0] - 1.0667) < 0.01 and abs(error[-1] - 1.0667) < 0.01, error[[0, -1]])
check("parabola middle", abs(error[len(error) // 2] + 0.5333) < 0.01, error[len(error) // 2])
check("exponential law is a line", plots.worst(plots.line_error(sweep, 1e-6 * 10 ** (1.8 * sweep))[1]) < 1e-9)
check("fit range 0.1 to 0.9 V", abs(x[0] - 0.1) < 1e-9 and abs(x[-1] - 0.9) < 1e-9 and len(x) == 161)
offset = np.arange(0.0975, 0.9026, 0.005)
flat = np.where((offset < 0.1) | (offset > 0.9), 0.8e-6, 1e-6)
x, error = plots.line_error(offset, flat)
dip = -20 * math.log10(0.9)
check("ends interpolated", abs(x[0] - 0.1) < 1e-12 and abs(x[-1] - 0.9) < 1e-12 and len(x) == 162, x[[0, -1]])
check("dip at both ends", abs(plots.worst(error) - dip * 160 / 162) < 1e-6, plots.worst(error))
fails("short sweep", lambda: plots.line_error(sweep[sweep < 0.8], plots.ideal_law(sweep[sweep < 0.8])),
      "does not cover")
fails("IOUT not positive", lambda: plots.line_error(sweep, plots.ideal_law(sweep) - 3e-6), "not positive")

# Worst of two halves, in both orders
print("worst")
check("worst first", plots.worst(np.array([0.1, -0.3]), np.array([0.2])) == 0.3)
check("worst second", plots.worst(np.array([0.2]), np.array([0.1, -0.3])) == 0.3)
up = np.linspace(0.09, 0.915, 166)
down = up[::-1][1:]
kinked = plots.ideal_law(np.concatenate([up, down]))
kinked[:166] *= np.where(up > 0.6, 1.2, 1.0)
(x_up, rising), (x_down, falling) = plots.ramp_halves(np.concatenate([up, down]), kinked)
check("rising half worse", plots.worst(rising) > 0.5 and plots.worst(falling) < 0.3)
kinked = plots.ideal_law(np.concatenate([up, down]))
kinked[166:] *= np.where(down > 0.6, 1.2, 1.0)
(x_up, rising), (x_down, falling) = plots.ramp_halves(np.concatenate([up, down]), kinked)
check("falling half worse", plots.worst(falling) > 0.5 and plots.worst(rising) < 0.3)
fails("ramp without a top", lambda: plots.turning(up), "no turning point")

# Settling of a first-order step: tau ln(61/63 / 1%) after the start
print("settling")
times = np.arange(0, 3.5e-6, 1e-9)
delay, final = plots.settling(times, step(times, 0.5e-6, 2e-6, 63e-6, 50e-9))
expected = 50e-9 * math.log(61 / 63 / 0.01)
check("rising step", abs(delay - expected) < 1e-9 and abs(final - 63e-6) < 1e-9, delay)
delay, final = plots.settling(times, step(times, 0.5e-6, 63e-6, 2e-6, 100e-9))
expected = 100e-9 * math.log(61 / 2 / 0.01)
check("falling step, tau twice", abs(delay - expected) < 1e-9, delay)
fails("no step", lambda: plots.settling(times, 0 * times + 5e-6), "never left")
fails("not settled", lambda: plots.settling(times, step(times, 0.5e-6, 2e-6, 63e-6, 50e-9) * (1 + 0.1 * (times > 3.4e-6))),
      "had not settled")

# Ripple of a square of 10 uA plus and minus 1%
print("ripple")
times = np.arange(0, 2.1e-6, 1e-9)
square = 10e-6 * (1 + 0.01 * np.sign(np.sin(2 * np.pi * 10e6 * times) + 1e-9))
pp, mean = plots.ripple(times, square, 1e-6, 2e-6)
check("square 2% peak to peak", abs(pp - 2.0) < 0.01 and abs(mean - 10e-6) < 1e-8, pp)
fails("window past the record", lambda: plots.ripple(times, square, 1e-6, 3e-6), "does not cover")

# Tables
print("tables")
path = os.path.join(CASES, "table.dat")
fails("missing file", lambda: plots.read_table(os.path.join(CASES, "none.dat"), ["iout"]), "no data file")
write_table(path, ["time", "iout"], [[0, 1], [1, 2]])
check("good table", list(plots.read_table(path, ["iout"])["iout"]) == [1, 2])
fails("missing column", lambda: plots.read_table(path, ["vctrl"]), "no column vctrl")
with open(path, "a") as stream:
    stream.write("2.0 nan\n")
fails("not a number", lambda: plots.read_table(path, ["iout"]), "not a number")
with open(path, "w") as stream:
    stream.write("time iout\n0 1\n1\n")
fails("short line", lambda: plots.read_table(path, ["iout"]), "1 fields, expected 2")
with open(path, "w") as stream:
    stream.write("time iout\n")
fails("header only", lambda: plots.read_table(path, ["iout"]), "no data")

# Mismatch spread of the law's samples
print("sample sigmas")


def write_samples(root, knees, midscales, corner="tt"):
    for number, (knee, midscale) in enumerate(zip(knees, midscales), start=1):
        folder = os.path.join(root, "law", f"{corner}_sample_{number}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "post.log"), "w") as stream:
            stream.write(f"lin_err_db = 0.3\niout_mid_ua = {midscale}\nv1_v = {knee}\nmin_step_na = 50\n")


samples = os.path.join(CASES, "samples", "spec")
write_samples(samples, [0.081, 0.083, 0.085, 0.087], [10.0, 11.0, 12.0, 13.0])
write_samples(samples, [0.1, 0.2], [1.0, 2.0], corner="ff_hot")
sigmas = plots.sample_sigmas(samples, 4)
knee, knee_sigma = sigmas["v1_v"]
midscale, midscale_sigma = sigmas["iout_mid_ua"]
check("knee mean and sigma", abs(knee - 0.084) < 1e-12 and abs(knee_sigma - math.sqrt(20e-6 / 3)) < 1e-12, sigmas)
check("midscale mean and sigma", abs(midscale - 11.5) < 1e-12 and abs(midscale_sigma - math.sqrt(5 / 3)) < 1e-12, sigmas)
check("samples of other corners left out", len(os.listdir(os.path.join(samples, "law"))) == 6)
fails("sample count", lambda: plots.sample_sigmas(samples, 100), "holds 4 mismatch samples at tt, expected 100")
fails("no samples", lambda: plots.sample_sigmas(os.path.join(CASES, "none"), 100), "holds 0 mismatch samples")
log = os.path.join(samples, "law", "tt_sample_3", "post.log")
with open(log, "a") as stream:
    stream.write("v1_v = 0.09\n")
fails("figure printed twice", lambda: plots.sample_sigmas(samples, 4), "prints v1_v 2 times")
with open(log, "w") as stream:
    stream.write("v1_v = 0.085\n")
fails("figure missing", lambda: plots.sample_sigmas(samples, 4), "prints iout_mid_ua 0 times")
with open(log, "w") as stream:
    stream.write("v1_v = 0.085\niout_mid_ua = nan\n")
fails("figure garbled", lambda: plots.sample_sigmas(samples, 4), "is not a number")
os.remove(log)
fails("log missing", lambda: plots.sample_sigmas(samples, 4), "no log")

# Whole run: five plots, and their sources
print("whole run")
root = os.path.join(CASES, "run")
write_tree(os.path.join(root, "spec"))
output = os.path.join(CASES, "doc")
status, text = run_script(root, output, "--note", "test run")
names = [f"{plot}.png" for plot in plots.PLOTS]
check("whole run exit", status == 0, text)
for name in names:
    path = os.path.join(output, name)
    good = os.path.isfile(path) and png_size(path) == (800, 500) and os.path.getsize(path) < 80000
    check(f"{name} 800 x 500, small", good, text)
check("source of an extracted run", plots.Run(os.path.join(root, "spec"), "law", "tt").source == "extracted core")
write_samples(os.path.join(root, "spec"), [0.081, 0.083, 0.085, 0.087], [10.0, 11.0, 12.0, 13.0])
spread = os.path.join(CASES, "spread")
status, text = run_script(root, spread, "--plots", "law", "--samples", "4")
check("sigmas printed", status == 0 and "over 4 mismatch samples" in text and "sigma 2.582 mV" in text
      and "sigma 1.2910 uA (11.23%)" in text, text)
shutil.rmtree(spread)
status, text = run_script(root, spread, "--plots", "law", "--samples", "100")
check("too few samples", status == 1 and "expected 100" in text and not os.path.exists(spread), text)
write_run(os.path.join(root, "spec"), "law", "tt", "law.dat", ["vctrl", "iout"],
          [sweep, plots.ideal_law(sweep)], extracted=False)
check("source of a schematic run", plots.Run(os.path.join(root, "spec"), "law", "tt").source == "schematic")

# Broken runs must fail and write nothing
print("broken runs")
shutil.rmtree(output)
os.remove(os.path.join(root, "spec", "ripple", "ff_hot", "ripple.dat"))
status, text = run_script(root, output)
check("missing data file", status == 1 and "no data file" in text and "ripple/ff_hot" in text, text)
check("nothing written", not os.path.exists(output))
status, text = run_script(root, output, "--plots", "law,settling", "--corners", "tt")
check("one corner of two plots", status == 0 and os.path.isfile(os.path.join(output, "settling.png")), text)
os.remove(os.path.join(root, "spec", "law", "tt", "cells.spice"))
status, text = run_script(root, output, "--plots", "law")
check("missing cells.spice", status == 1 and "source of its figures is unknown" in text, text)
with open(os.path.join(root, "spec", "settle", "tt", "settle.dat"), "a") as stream:
    stream.write("3.6e-06 garbled\n")
status, text = run_script(root, output, "--plots", "settling")
check("garbled data file", status == 1 and "not a number" in text, text)
status, text = run_script(os.path.join(CASES, "none"), output)
check("missing run folder", status == 1 and "holds no bench folders" in text, text)
status, text = run_script(root, output, "--plots", "noise")
check("unknown plot", status == 2, text)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
