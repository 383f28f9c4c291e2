#!/usr/bin/env python3
# =============================================================================
#  plots.py   datasheet plots from the benches' outputs
# =============================================================================

import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB  = 1.6 / 1024
SIZE = (7.0, 4.2)
DPI  = 100


class PlotError(Exception):
    pass


def numbers(path, columns):
    """Rows of a whitespace table; a missing file or a short row is an error."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not re.match(r"^[-+0-9.]", fields[0]):
                continue
            if len(fields) < columns:
                raise PlotError(f"{path}: short line '{line.strip()}'")
            rows.append([float(field) for field in fields[:columns]])
    if not rows:
        raise PlotError(f"{path}: no data")
    return numpy.array(rows)


# =============================================================================
#  Spectrum of the model
# =============================================================================

def blackman_harris(count):
    n = numpy.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * numpy.cos(2 * numpy.pi * n / count) + a[2] * numpy.cos(4 * numpy.pi * n / count)
            - a[3] * numpy.cos(6 * numpy.pi * n / count))


def spectrum(codes_path, png, caption):
    codes = numbers(codes_path, 1)[:, 0]
    if len(codes) != 1024:
        raise PlotError(f"{codes_path}: {len(codes)} codes, not 1024")
    figures = subprocess.run(["tclsh", os.path.join(ROOT, "scripts/measure.tcl"), "sndr", codes_path,
                              "-n", "1024", "-fs", "100e3", "-fin", "21.00e3", "-mode", "window"],
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if figures.returncode != 0:
        raise PlotError(f"measure.tcl failed: {figures.stderr.strip()}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", figures.stdout, re.MULTILINE))

    # dB relative to a full-scale sine through the same window
    window = blackman_harris(len(codes))
    power = numpy.abs(numpy.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (512 * window.sum() / 2) ** 2
    frequency = numpy.arange(len(power)) * 100e3 / len(codes)
    figure, axes = plot.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency / 1e3, 10 * numpy.log10(power / full_scale + 1e-30), linewidth=0.8)
    axes.set_xlim(0, 50)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{caption}\nSNDR {float(values['sndr_db']):.1f} dB, SFDR {float(values['sfdr_db']):.1f} dB",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plot.close(figure)


# =============================================================================
#  Transfer and residue of the DC levels
# =============================================================================

def levels(folder, png, caption):
    runs = sorted(glob.glob(os.path.join(folder, "*", "levels.txt")))
    if not runs:
        raise PlotError(f"no levels.txt under {folder}")
    figure, (transfer, residue) = plot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    for path in runs:
        data = numbers(path, 2)
        if len(data) != 8:
            raise PlotError(f"{path}: {len(data)} levels, not 8")
        volts = data[:, 0] * LSB
        codes = data[:, 1]
        slope, offset = numpy.polyfit(volts, codes, 1)
        label = os.path.basename(os.path.dirname(path)).replace("_sample_", ", seed ")
        transfer.plot(volts, codes, "o-", markersize=3, linewidth=0.8, label=label)
        residue.plot(volts, codes - (slope * volts + offset), "o-", markersize=3, linewidth=0.8, label=label)
    ideal = numpy.linspace(-0.8, 0.8, 3)
    transfer.plot(ideal, 512 + ideal / LSB, "k:", linewidth=0.8, label="ideal")
    transfer.set_ylabel("code")
    transfer.set_title(caption, fontsize=9)
    transfer.legend(fontsize=7)
    transfer.grid(True, linewidth=0.3)
    residue.axhline(3, color="r", linewidth=0.8)
    residue.axhline(-3, color="r", linewidth=0.8)
    residue.set_ylim(-3.5, 3.5)
    residue.set_xlabel("differential input (V)")
    residue.set_ylabel("distance from best-fit line (LSB)")
    residue.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plot.close(figure)


# =============================================================================
#  One conversion
# =============================================================================

def conversion(wave_path, png, caption):
    data = numbers(wave_path, 6)
    time = data[:, 0] * 1e6
    keep = (time > 3.5) & (time < 7.0)
    figure, (plates, loop) = plot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    plates.plot(time[keep], data[keep, 2], linewidth=0.8, label="TOPP")
    plates.plot(time[keep], data[keep, 3], linewidth=0.8, label="TOPN")
    plates.set_ylabel("top plate (V)")
    plates.set_title(caption, fontsize=9)
    plates.legend(fontsize=7)
    plates.grid(True, linewidth=0.3)
    loop.plot(time[keep], data[keep, 1], linewidth=0.8, label="CLK")
    loop.plot(time[keep], data[keep, 5], linewidth=0.8, label="READY")
    loop.set_xlabel("time (us)")
    loop.set_ylabel("V")
    loop.legend(fontsize=7)
    loop.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots.")
    parser.add_argument("--model-codes", required=True)
    parser.add_argument("--levels", required=True, help="folder of the convert runs")
    parser.add_argument("--wave", required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    try:
        spectrum(arguments.model_codes, os.path.join(arguments.out, "model_spectrum.png"),
                 "Model at tt, seed 1: -1 dBFS 21.00 kHz, 1024 samples, 4-term Blackman-Harris")
        levels(arguments.levels, os.path.join(arguments.out, "dc_levels.png"),
               "Whole converter on transistors, trimmed: 8 DC levels (convert bench)")
        conversion(arguments.wave, os.path.join(arguments.out, "conversion.png"),
                   "One conversion of +0.3 V at tt (wave bench, schematic with extracted comparator)")
    except PlotError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
