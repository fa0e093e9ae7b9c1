"""Driver figures: class-AB peak current, large-signal gain and output impedance."""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, report, run_folder
from meas.fit import fit_tone
from meas.wave import read_table

WINDOW = (2e-6, 3e-6)
SIDES = ("p", "n")
ZOUT_BAND = (10e6, 13e6)


QUIESCENT = {"source": ("isp", "isn"), "supply": ("iqp", "iqn")}


def read_quiescent(path):
    """Idle currents of each follower from the operating-point row, in A.

    source is the current source alone, which is the input device's current and sets the
    follower's noise; supply adds the class-AB source, and is what the follower draws at rest.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row")
    header = [name.lower() for name in lines[0]]
    missing = [name for names in QUIESCENT.values() for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number: {' '.join(lines[1])}") from None
    if len(values) != len(header):
        raise MeasureError(f"{path}: {len(values)} values where the header has {len(header)}")
    row = dict(zip(header, values))
    currents = {kind: {side: abs(row[name]) for side, name in zip(SIDES, names)}
                for kind, names in QUIESCENT.items()}
    if not all(np.isfinite(value) and value > 0 for kind in currents.values() for value in kind.values()):
        raise MeasureError(f"{path}: a quiescent current is not positive")
    return currents


def follower_tones(table, frequency):
    """Gain phasor of each follower and the peak current it sources into its load."""
    result = {}
    for side in SIDES:
        source = fit_tone(table["time"], table[f"exc{side}"], frequency, *WINDOW)
        output = fit_tone(table["time"], table[f"drv{side}"], frequency, *WINDOW)
        if not source.amplitude > 0:
            raise MeasureError(f"no tone on EXC_{side.upper()}")
        if not output.amplitude > 10 * output.residual:
            raise MeasureError(f"the {side} output tone is lost in its own fit residual")
        inside = (table["time"] >= WINDOW[0]) & (table["time"] <= WINDOW[1])
        gain = output.amplitude / source.amplitude * np.exp(1j * (output.phase - source.phase))
        result[side] = (gain, float(np.max(table[f"iout{side}"][inside])))
    return result


def classab(folder, frequency):
    names = ["excp", "excn", "drvp", "drvn", "ioutp", "ioutn"]
    quiescent = read_quiescent(folder / "classab_quiescent.txt")
    small = follower_tones(read_table(folder / "classab_small.txt", names), frequency)
    large = follower_tones(read_table(folder / "classab_large.txt", names), frequency)
    figures = {}
    ratios, changes = [], []
    for side in SIDES:
        gain_small, gain_large, peak = abs(small[side][0]), abs(large[side][0]), large[side][1]
        if not peak > 0:
            raise MeasureError(f"the {side} follower sources no current")
        ratios.append(peak / quiescent["supply"][side])
        changes.append(100 * abs(gain_large / gain_small - 1))
        figures[f"quiescent_{side}_ua"] = quiescent["supply"][side] * 1e6
        figures[f"source_{side}_ua"] = quiescent["source"][side] * 1e6
        figures[f"peak_{side}_ua"] = peak * 1e6
        figures[f"gain_{side}"] = gain_small
    match = small["p"][0] / small["n"][0]
    figures.update({
        "peak_over_quiescent": min(ratios),
        "gain_change_pct": max(changes),
        "gain_match_pct": 100 * abs(abs(match) - 1),
        "phase_match_deg": abs(float(np.degrees(np.angle(match)))),
    })
    return figures


def impedance(path, band=ZOUT_BAND):
    """Largest |v/i| of one probe run inside the band."""
    table = read_table(path, ["v_re", "v_im", "i_re", "i_im"])
    frequency = table["time"]
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{path}: fewer than two points between {band[0]:g} and {band[1]:g} Hz")
    current = table["i_re"][inside] + 1j * table["i_im"][inside]
    if np.any(current == 0):
        raise MeasureError(f"{path}: no test current into the follower")
    voltage = table["v_re"][inside] + 1j * table["v_im"][inside]
    return float(np.max(np.abs(voltage / current)))


def zout(folder, conditions=2):
    figures = {}
    for side in SIDES:
        figures[f"zout_{side}_ohm"] = max(impedance(folder / f"zout_{side}_{condition}.txt")
                                          for condition in range(1, conditions + 1))
    figures["zout_ohm"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["classab", "zout"])
    parser.add_argument("--frequency", type=float, default=10e6)
    options = parser.parse_args(argv)
    folder = run_folder()
    measures = {
        "classab": lambda: classab(folder, options.frequency),
        "zout": lambda: zout(folder),
    }
    return report(options.bench, measures[options.bench])


if __name__ == "__main__":
    sys.exit(main())
