"""Datasheet curves from the typical-corner runs that `make plots` leaves in build/plots."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.figures import READOUT_WINDOW  # noqa: E402
from meas.wave import read_table  # noqa: E402

RUNS = Path("build/plots/spec")
OUT = Path("doc")
DPI = 110


def megahertz_axis(axis, ticks):
    axis.set_xscale("log")
    axis.set_xticks(ticks)
    axis.set_xticklabels([f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(ticks[0], ticks[-1])
    axis.grid(True, which="both", color="0.9")


# The 250 periods of a ring-up drawn as a line made a PNG of about 150 kB, so the ring-up is
# drawn as its envelope, the highest and lowest value in each period of the tone.
def envelope(time, value, period):
    bins = np.floor((time - time[0]) / period).astype(int)
    starts = np.concatenate(([0], np.flatnonzero(np.diff(bins)) + 1))
    counts = np.diff(np.append(starts, len(time)))
    middle = np.add.reduceat(time, starts) / counts
    return middle, np.maximum.reduceat(value, starts), np.minimum.reduceat(value, starts)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)


def wake():
    table = read_table(RUNS / "wake/tt/wake.txt", ["en", "outp", "outn", "irm", "inp", "inn"])
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(time, table["en"], color="0.5", label="EN")
    top.plot(time, 0.5 * (table["outp"] + table["outn"]), label="output common mode")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(time, 1e3 * (table["outp"] - table["outn"]), linewidth=0.4)
    bottom.set_ylabel("OUT_P - OUT_N (mV)")
    bottom.set_xlabel("time (µs)")
    top.set_title("Wake-up, motional branch as 300 ohm, tt (extracted layout)", fontsize=10)
    save(figure, "wake_tt.png")


def readout():
    curves = []
    for rm in (300, 1000):
        table = read_table(RUNS / f"readout/tt_rm_{rm}/readout.txt", ["outp", "outn", "imotional", "tone_frequency"])
        curves.append((rm, table))
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for axis, (rm, table) in zip(axes, curves):
        time = table["time"] * 1e6
        period = 1e6 / table["tone_frequency"][0]
        middle, high, low = envelope(time, 1e3 * (table["outp"] - table["outn"]), period)
        axis.fill_between(middle, low, high, linewidth=0, alpha=0.6, label="OUT_P - OUT_N (mV)")
        middle, high, low = envelope(time, 1e6 * table["imotional"], period)
        axis.fill_between(middle, low, high, linewidth=0, alpha=0.6, label="motional current (µA)")
        axis.set_ylabel(f"Rm {rm} ohm")
        axis.axvspan(*(1e6 * edge for edge in READOUT_WINDOW), color="0.9", zorder=0)
    axes[0].legend(loc="upper left", fontsize=8)
    start, stop = (1e6 * edge for edge in READOUT_WINDOW)
    axes[0].set_title("Ring-up of the full sensor at resonance, tt (extracted layout); "
                      f"fit over {start:g} to {stop:g} µs", fontsize=10)
    axes[1].set_xlabel("time (µs)")
    save(figure, "readout_tt.png")


def transimpedance():
    table = read_table(RUNS / "tz/tt/tz.txt", ["tz_re", "tz_im"])
    frequency = table["time"] / 1e6
    tz = table["tz_re"] + 1j * table["tz_im"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(frequency, np.abs(tz))
    top.set_ylabel("|Tz| (ohm)")
    bottom.plot(frequency, np.degrees(np.unwrap(np.angle(tz))))
    bottom.set_ylabel("phase (°)")
    bottom.set_xlabel("frequency (MHz)")
    for axis in (top, bottom):
        megahertz_axis(axis, [1, 2, 5, 10, 20, 30])
    top.set_title("Transimpedance, SENSE to OUT_P - OUT_N, tt (extracted layout)", fontsize=10)
    save(figure, "tz_tt.png")


def input_impedance():
    table = read_table(RUNS / "zin/tt/zin.txt", ["zin"])
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(table["time"] / 1e6, table["zin"])
    axis.set_ylabel("|Z| (ohm)")
    axis.set_xlabel("frequency (MHz)")
    megahertz_axis(axis, [1, 2, 5, 10, 12])
    axis.set_ylim(bottom=0)
    axis.set_title("Input impedance at SENSE, C0 5 pF, motional branch open, tt (extracted layout)",
                   fontsize=10)
    save(figure, "zin_tt.png")


def noise():
    table = read_table(RUNS / "noise/tt/noise.txt", ["inoise_spectrum"])
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(table["time"] / 1e6, 1e12 * table["inoise_spectrum"])
    axis.set_ylabel("pA/√Hz")
    axis.set_xlabel("frequency (MHz)")
    megahertz_axis(axis, [1, 2, 5, 10, 20, 30])
    axis.set_ylim(bottom=0)
    axis.set_title("Input-referred current noise, sensor removed, tt (extracted layout)", fontsize=10)
    save(figure, "noise_tt.png")


def cancellation():
    path = Path("build/sweeps/sweeps.csv")
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run make sweeps first")
    curves = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            if row["corner"] == "tt" and row["sweep"] == "cancel_code" and not row["error"]:
                curves.setdefault(float(row["c0_f"]), []).append((int(row["code"]), float(row["cancel_db"])))
    if len(curves) != 3:
        raise SystemExit(f"{path}: expected three C0 curves at tt, found {len(curves)}")
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for c0, points in sorted(curves.items()):
        codes, decibels = zip(*sorted(points))
        axis.plot(codes, decibels, label=f"C0 {c0 * 1e12:.2f} pF")
    axis.axhline(30, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("cancellation (dB)")
    axis.set_xlim(0, 63)
    axis.legend(fontsize=8)
    axis.set_title("Cancellation at 10 MHz against code, tt (model, make sweeps)", fontsize=10)
    save(figure, "cancel_tt.png")


if __name__ == "__main__":
    wake()
    readout()
    transimpedance()
    input_impedance()
    noise()
    cancellation()
