# ============================================================================
# scripts/plot_datasheet.py : datasheet plots from recorded runs
# ============================================================================

"""Draw the datasheet's plots from the runs that make datasheet records.

    python3 scripts/plot_datasheet.py RUNS DOC [CODE_SWEEP COMMIT]

RUNS is the folder that make datasheet fills (build/datasheet) and DOC the
folder that receives the PNG files. CODE_SWEEP is the run folder of a
dac_sweep bench at typical and COMMIT the commit it ran on, since the DAC's
netlist is not part of these sources; without them the frequency against
code is not drawn, and the script says so. Every plot names its run in a
footnote and says whether it comes from the model or from transistors.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from droq.waveform import MeasurementError, read_wrdata  # noqa: E402
from droq import measure  # noqa: E402

MICRO = 1e6
WIDTH = 6.4
HEIGHT = 3.4
DPI = 80
CORNERS = ("typical", "slow_cold", "fast_hot")
WAKEUP_COLUMNS = ["en", "iout_i", "iout_q", "idd"]
ENABLE_MODEL = 0.2e-6


class PlotError(Exception):
    """A run that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing run output {path}")
    return path


def read_figures(path):
    """Figures printed as name = number, one a line."""
    figures = {}
    for line in open(need(path)):
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise PlotError(f"no figures in {path}")
    return figures


def read_commit(runs):
    path = need(os.path.join(runs, "commit.txt"))
    commit = open(path).read().strip()
    if not commit:
        raise PlotError(f"{path} is empty")
    return commit


def read_record(path):
    """A model record: a header of comment lines, then columns with a title line."""
    header = []
    rows = []
    names = None
    for line in open(need(path)):
        if line.startswith("#"):
            header.append(line[1:].strip())
        elif names is None:
            names = [name.strip() for name in line.split(",")]
        elif line.strip():
            rows.append([float(value) for value in line.split(",")])
    if names is None or not rows:
        raise PlotError(f"{path} holds no table")
    table = np.array(rows)
    return header, {name: table[:, index] for index, name in enumerate(names)}


def transistor_wakeup(folder):
    time, signals = read_wrdata(need(os.path.join(folder, "wakeup.txt")), WAKEUP_COLUMNS)
    return time, signals


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, doc, name):
    path = os.path.join(doc, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def finish_wakeup(figure, axes, ylabel, span):
    """Style the boost and boost_dis panels alike, with the 6 us row marked."""
    for axis, title in zip(axes, ("boost on", "boost_dis high")):
        axis.axvline(6, color="0.5", lw=0.8, ls="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the enable edge (us)")
        axis.set_xlim(*span)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(ylabel)
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))


def plot_wakeup(runs, doc, commit):
    """I and Q after the enable edge, with and without boost, at typical."""
    boosted = os.path.join(runs, "wakeup", "spec", "wakeup", "typical")
    unboosted = os.path.join(runs, "unboosted", "spec", "unboosted", "typical")
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    for axis, folder in zip(axes, (boosted, unboosted)):
        time, signals = transistor_wakeup(folder)
        edge = measure.edge_time(time, signals["en"], 0.5 * np.max(signals["en"]))
        keep = time >= edge - 0.5e-6
        axis.plot((time[keep] - edge) * MICRO, signals["iout_i"][keep] * MICRO, lw=0.6, label="iout_i")
        axis.plot((time[keep] - edge) * MICRO, signals["iout_q"][keep] * MICRO, lw=0.6, label="iout_q")
    finish_wakeup(figure, axes, "output current (uA)", (-0.5, 20))
    footnote(figure, f"wakeup and unboosted benches at typical, drawn core extracted, other blocks schematic, commit {commit}")
    save(figure, doc, "wakeup_boost.png")


def model_record(runs, name):
    header, table = read_record(os.path.join(runs, "records", name))
    if not any("model" in line for line in header):
        raise PlotError(f"the record {name} does not say it comes from the model")
    return table


def plot_model_wakeup(runs, doc, commit):
    """Model records of 40 us wake-up with and without boost at each corner."""
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    for axis, mode in zip(axes, ("boost", "unboosted")):
        for corner in CORNERS:
            table = model_record(runs, f"wakeup_{mode}_{corner}.csv")
            time = table["time_s"]
            rate = measure.frequency(time, table["iout_i_a"], time[-1] - 4e-6, time[-1])[0]
            centres, amplitudes = measure.envelope(time, table["iout_i_a"], rate, time[0], time[-1])
            axis.plot((centres - ENABLE_MODEL) * MICRO, amplitudes * MICRO, lw=0.9, label=corner)
    finish_wakeup(figure, axes, "envelope of iout_i (uA)", (0, 40))
    footnote(figure, f"Verilog-A model, parameters from block benches at each corner (make records), commit {commit}")
    save(figure, doc, "wakeup_model.png")


def plot_spectrum(runs, doc, commit):
    """Spectrum of iout_i over the settled window of the typical wake-up run."""
    folder = os.path.join(runs, "wakeup", "spec", "wakeup", "typical")
    time, signals = transistor_wakeup(folder)
    rate, first, last = measure.whole_cycles(time, signals["iout_i"], 12.2e-6, 20.2e-6)
    step = 1.0 / (rate * 256)
    grid = np.arange(first, last, step)
    values = np.interp(grid, time, signals["iout_i"])
    values = values - np.mean(values)
    spectrum = np.abs(np.fft.rfft(values * np.hanning(len(values))))
    spectrum_db = 20 * np.log10(np.maximum(spectrum / np.max(spectrum), 1e-9))
    bins = np.fft.rfftfreq(len(values), step)
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(bins / 1e6, spectrum_db, lw=0.8, label="transistors, 8 us")
    model = model_record(runs, "spectrum_typical.csv")
    axis.plot(model["frequency_hz"] / 1e6, model["level_dbc"], lw=0.8, label="model, long record")
    axis.legend(fontsize=7)
    axis.set_xlim(0, 12)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("iout_i (dBc, Hann window)")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, f"typical: wakeup bench 12.2 us to 20.2 us (drawn core extracted, other blocks schematic) and make records (model), commit {commit}")
    save(figure, doc, "spectrum.png")


def plot_temperature(runs, doc, commit):
    """Settled frequency against temperature at each corner."""
    root = os.path.join(runs, "temperature", "spec", "wakeup")
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in CORNERS:
        points = []
        pattern = re.compile(rf"^{corner}_temp_(-?[0-9.]+)$")
        for name in os.listdir(need_folder(root)):
            match = pattern.match(name)
            if match:
                figures = read_figures(os.path.join(root, name, "post.log"))
                points.append((float(match.group(1)), figures["freq_mhz"]))
        if len(points) < 3:
            raise PlotError(f"fewer than three temperatures at {corner} in {root}")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", ms=3, label=corner)
    axis.axhspan(1.70, 2.30, color="0.92", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, f"wakeup bench at each corner's supply, drawn core extracted, other blocks schematic, commit {commit}")
    save(figure, doc, "frequency_temperature.png")


def plot_code(sweep, doc, commit):
    """Frequency at each DAC code, from the code sweep at typical."""
    figures = read_figures(os.path.join(sweep, "post.log"))
    codes = list(range(8))
    names = [f"freq_code{code}_mhz" for code in codes]
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"the code sweep lacks {missing}")
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(codes, [figures[name] for name in names], marker="o", ms=4)
    axis.set_xlabel("code (code2 code1 code0)")
    axis.set_ylabel("frequency (MHz)")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, f"dac_sweep at typical on commit {commit} (DAC held out of the netlist), core extracted")
    save(figure, doc, "frequency_code.png")


def need_folder(path):
    if not os.path.isdir(path):
        raise PlotError(f"missing run folder {path}")
    return path


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (2, 4):
        print(__doc__)
        return 2
    runs, doc = arguments[:2]
    try:
        commit = read_commit(runs)
        plot_wakeup(runs, doc, commit)
        plot_model_wakeup(runs, doc, commit)
        plot_spectrum(runs, doc, commit)
        plot_temperature(runs, doc, commit)
        if len(arguments) == 4:
            plot_code(arguments[2], doc, arguments[3])
        else:
            print("plot_datasheet: no code sweep given, frequency_code.png not drawn")
    except (PlotError, MeasurementError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
