# ------------------------------------------------------------------
# plots.py
# Datasheet curves from one sign-off run
# ------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot

from thrum import spectrum

SAMPLES = 64
BIN = 7
SAMPLE_RATE = 10e6
HOLD_EDGE = 1050e-9
VOS = re.compile(r"^vos_mv = ([-+0-9.eE]+)\s*$", re.MULTILINE)
BUDGET_ROW = "offset_budget_typical"


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

def columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2 * count:
        raise PlotError(f"{path}: {table.shape[1]} columns, {count} vectors expected")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def offsets(folder, corner="tt"):
    runs = sorted(Path(folder).glob(f"offset/{corner}_sample_*/run.log"))
    if not runs:
        raise PlotError(f"{folder}: no offset samples at {corner}")
    values = []
    for log in runs:
        found = VOS.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} vos_mv lines")
        values.append(float(found[0]))
    return numpy.array(values)


def budget_sigma(folder):
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = [row for row in csv.reader(path.read_text().splitlines()) if row and row[0] == BUDGET_ROW]
    if len(rows) != 1 or len(rows[0]) < 3:
        raise PlotError(f"{path}: {len(rows)} rows {BUDGET_ROW}")
    try:
        return float(rows[0][2])
    except ValueError:
        raise PlotError(f"{path}: {BUDGET_ROW} reads {rows[0][2]!r}") from None


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def figure(title, source):
    fig, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, f"doc/plots.py from {source}", fontsize=6, ha="right", va="bottom",
             color="0.4")
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    pyplot.close(fig)


def thd_spectrum(folder, source, path):
    _, (held, _, _) = columns(Path(folder) / "thd/tt/samples.txt", 3)
    held = spectrum.record(held, BIN, SAMPLES)
    power = spectrum.power_spectrum(held - numpy.mean(held))
    power_db = 10 * numpy.log10(power / numpy.max(power) + 1e-30)
    frequency = numpy.arange(len(power)) * SAMPLE_RATE / SAMPLES / 1e6
    thd = spectrum.thd_db(held, BIN)

    fig, axes = figure(f"Held output spectrum, 64 samples, tt (THD {thd:.1f} dB)", source)
    axes.stem(frequency[1:], power_db[1:], bottom=-140, basefmt=" ", markerfmt=".")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    save(fig, path)
    return thd


def settling(folder, source, path):
    time, (output, error) = columns(Path(folder) / "settle/tt/step.txt", 2)
    window = (time > HOLD_EDGE - 5e-9) & (time < HOLD_EDGE + 195e-9)
    time_ns = (time[window] - HOLD_EDGE) * 1e9

    fig, axes = figure("Full-scale step in hold, tt", source)
    axes.plot(time_ns, output[window], color="tab:blue", linewidth=1)
    axes.set_xlabel("time after the hold edge (ns)")
    axes.set_ylabel("differential output (V)", color="tab:blue")
    error_axes = axes.twinx()
    error_mv = numpy.clip(numpy.abs(error[window]) * 1e3, 1e-3, None)
    error_axes.semilogy(time_ns, error_mv, color="tab:red", linewidth=0.8)
    error_axes.axhline(0.5, color="tab:red", linestyle="--", linewidth=0.6)
    error_axes.set_ylabel("error (mV), 0.1% band dashed", color="tab:red")
    save(fig, path)


def offset_histogram(folder, source, path):
    values = offsets(folder)
    sigma = numpy.std(values, ddof=1)
    budget_mv = budget_sigma(folder)

    fig, axes = figure(f"Offset of {len(values)} mismatch samples, tt (sigma {sigma:.2f} mV)", source)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    for sign in (-1, 1):
        axes.axvline(sign * budget_mv, color="tab:red", linestyle="--", linewidth=0.8)
    axes.text(budget_mv, axes.get_ylim()[1] * 0.9, " budget sigma", color="tab:red", fontsize=7)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    save(fig, path)
    return sigma


def loop_gain(folder, source, path):
    frequency, (gain_db, phase_deg) = columns(Path(folder) / "loop/tt/loop_gain.txt", 2)

    fig, axes = figure("Differential loop gain in hold, tt", source)
    axes.semilogx(frequency, gain_db, color="tab:blue", linewidth=1)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)", color="tab:blue")
    phase_axes = axes.twinx()
    phase_axes.semilogx(frequency, phase_deg, color="tab:red", linewidth=1)
    phase_axes.set_ylabel("phase (deg)", color="tab:red")
    save(fig, path)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Datasheet curves from a sign-off run folder")
    parser.add_argument("folder", help="the run's spec folder, such as build/signoff/thrum/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--source", required=True, help="the run, as named in the plots")
    args = parser.parse_args(argv)

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        thd = thd_spectrum(args.folder, args.source, output / "thd_spectrum.png")
        settling(args.folder, args.source, output / "settling.png")
        sigma = offset_histogram(args.folder, args.source, output / "offset_histogram.png")
        loop_gain(args.folder, args.source, output / "loop_gain.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"thd_db {thd:.2f}, offset sigma {sigma:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
