# ------------------------------------------------------------------------------
# plots.py -- datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
# Run by make plots as: python plots.py RUN_FOLDER LABEL SWEEP_FOLDER
# SWEEP_LABEL. RUN_FOLDER is the spec folder of a sign-off run of
# signoff/myscad.toml, SWEEP_FOLDER that of make dsr-sweep, and each label
# names its run in the titles; without the sweep's pair its plot is left as
# it is.

import math
import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS       = ("tt", "slow", "fast")
LOAD_OHM      = 250.0
CLOCK_S       = 50e-9
# clock periods of the sweep's record, as in benches/dsr_sweep.sp
RECORD_CLOCKS = 39


def fail(message):
    sys.exit(f"plots: {message}")


def pairs(path):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    values = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            words = line.split()
            if len(words) != 2 or int(words[0]) != number - 1:
                fail(f"{path}: line {number} does not parse")
            values.append(float(words[1]))
    return values


def columns(path, names):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    with open(path) as lines:
        header = lines.readline().split()
        rows = [line.split() for line in lines if line.strip()]
    table = {}
    for name in names:
        if name not in header:
            fail(f"{path}: no column {name}")
        index = header.index(name)
        table[name] = [float(row[index]) for row in rows]
    return table


def figure(height=2.6):
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(figsize=(6.0, height), dpi=110)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Model: DNL and INL at each corner
# ------------------------------------------------------------------------------

def linearity(run, label, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), dpi=110, sharex=True)
    plt.rcParams.update({"font.size": 8})
    for corner in CORNERS:
        output = pairs(os.path.join(run, "model", f"{corner}_sample_1", "transfer.txt"))
        lsb = (output[-1] - output[0]) / 255.0
        dnl = [(b - a) / lsb - 1.0 for a, b in zip(output, output[1:])]
        inl = [(v - output[0]) / lsb - code for code, v in enumerate(output)]
        top.plot(range(1, 256), dnl, linewidth=0.8, label=corner)
        bottom.plot(range(256), inl, linewidth=0.8, label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", ncol=3)
    top.set_title(f"Model, endpoint DNL and INL, first seed at each corner\n{label}")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    save(fig, os.path.join(out, "model_linearity.png"))


# ------------------------------------------------------------------------------
# Model: spectrum of the sine record
# ------------------------------------------------------------------------------

def spectrum(run, label, out):
    samples = pairs(os.path.join(run, "model", "tt_sample_1", "sine.txt"))
    count = len(samples)
    bins = numpy.abs(numpy.fft.rfft(numpy.array(samples) - numpy.mean(samples)))
    tone = bins.max()
    fig, axis = figure()
    frequencies = [20.0 * k / count for k in range(len(bins))]
    axis.plot(frequencies, 20 * numpy.log10(numpy.maximum(bins, 1e-30) / tone), linewidth=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Model, 1.001 MHz full-scale sine at 20 MS/s, {count} samples, tt\n{label}")
    axis.grid(linewidth=0.3)
    save(fig, os.path.join(out, "model_spectrum.png"))


# ------------------------------------------------------------------------------
# Extracted tile: full-scale step and the 127 to 128 carry
# ------------------------------------------------------------------------------

def waveform(run, bench, corner, start_ns, stop_ns, title, name, label, out):
    table = columns(os.path.join(run, bench, corner, f"{bench}.txt"), ["time", "iout"])
    points = [(t * 1e9, i * LOAD_OHM * 1e3) for t, i in zip(table["time"], table["iout"])
              if start_ns <= t * 1e9 <= stop_ns]
    if not points:
        fail(f"{bench} at {corner} has no samples from {start_ns} to {stop_ns} ns")
    fig, axis = figure()
    axis.plot([p[0] for p in points], [p[1] for p in points], linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("IOUT x 250 ohm (mV)")
    axis.set_title(f"{title}, extracted tile, {corner.split('_')[0]}\n{label}")
    axis.grid(linewidth=0.3)
    save(fig, os.path.join(out, name))


# ------------------------------------------------------------------------------
# Extracted tile: supply rejection against ripple frequency
# ------------------------------------------------------------------------------

def printed(path, name):
    if not os.path.isfile(path):
        fail(f"no file {path}")
    found = []
    with open(path) as lines:
        for line in lines:
            words = line.split()
            if len(words) == 3 and words[0] == name and words[1] == "=":
                found.append(float(words[2]))
    if len(found) != 1:
        fail(f"{path}: {len(found)} lines print {name}")
    return found[0]


def supply_sweep(sweep, label, out):
    folder = os.path.join(sweep, "dsr_sweep")
    if not os.path.isdir(folder):
        fail(f"no folder {folder}")
    prefix = "tt_ripple_periods_"
    points = []
    for run in sorted(os.listdir(folder)):
        if not run.startswith(prefix):
            continue
        periods = float(run[len(prefix):])
        megahertz = periods / (RECORD_CLOCKS * CLOCK_S) / 1e6
        points.append((megahertz, printed(os.path.join(folder, run, "post.log"), "ripple_lsb")))
    if len(points) < 2:
        fail(f"{folder} holds fewer than two ripple frequencies")
    points.sort()
    fig, axis = figure()
    axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", linewidth=0.8)
    axis.axhline(0.25, color="black", linestyle="--", linewidth=0.6, label="limit at 1 MHz")
    axis.legend(loc="upper left")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("DVDD ripple frequency (MHz), 50 mV amplitude")
    axis.set_ylabel("output ripple, peak to peak (LSB)")
    axis.set_title(f"Supply rejection at code 128, extracted tile, tt\n{label}")
    axis.grid(linewidth=0.3)
    save(fig, os.path.join(out, "dsr_sweep.png"))


def main():
    if len(sys.argv) not in (3, 5):
        fail("usage: python plots.py RUN_FOLDER LABEL [SWEEP_FOLDER SWEEP_LABEL]")
    run, label = sys.argv[1:3]
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc")
    linearity(run, label, out)
    spectrum(run, label, out)
    waveform(run, "settle", "slow", 100, 425, "Code 0 to 255 at 125 ns and back at 275 ns",
             "settle.png", label, out)
    waveform(run, "glitch", "slow_skew_ns_5", 200, 300, "Code 127 to 128 at 225 ns, D[7:4] 5 ns late",
             "glitch.png", label, out)

    # the sweep's plot is redrawn only when its run is given
    if len(sys.argv) == 5:
        supply_sweep(sys.argv[3], sys.argv[4], out)


if __name__ == "__main__":
    main()
