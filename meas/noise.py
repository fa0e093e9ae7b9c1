"""Each block's share of the input-referred noise, from the noise bench's contribution file."""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, report, run_folder

# The extracted core is flat, so its array and conveyor devices share the core's name.
BLOCKS = ["xbias", "xdriver", "xarray", "xconveyor", "xcore", "xtia"]


def read_ascii_raw(path):
    """Variables of the first plot of an ngspice ASCII raw file, as arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: garbled variable line: {line!r}")
        names.append(words[1])
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            if len(words) != 2:
                raise MeasureError(f"{path}: garbled point line: {line!r}")
            words = words[1:]
        try:
            numbers.extend(float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line!r}") from None
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values where {count} x {points} were announced")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(variables):
    """Each noisy element's own output noise, leaving out its part generators."""
    names = [name for name in variables
             if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        parts = [name[:index] for index, char in enumerate(name) if char in "._" and index > 7]
        if any(part in known for part in parts):
            continue
        totals[name] = variables[name]
    return totals


def block_of(name):
    words = name.replace("_", ".").split(".")
    for block in BLOCKS:
        if block in words:
            return block[1:]
    return "bench"


def shares(variables, frequency):
    frequency_axis = variables.get("frequency")
    if frequency_axis is None or "onoise_spectrum" not in variables or "inoise_spectrum" not in variables:
        raise MeasureError("the raw file lacks the frequency or the noise spectra")
    index = int(np.argmin(np.abs(frequency_axis - frequency)))
    if abs(frequency_axis[index] - frequency) > 1e-3 * frequency:
        raise MeasureError(f"no point at {frequency:g} Hz")
    output, inputs = variables["onoise_spectrum"][index], variables["inoise_spectrum"][index]
    if not (output > 0 and inputs > 0):
        raise MeasureError("the total noise is not positive")
    gain = output / inputs
    power = {}
    for name, series in device_totals(variables).items():
        block = block_of(name)
        power[block] = power.get(block, 0.0) + series[index] ** 2
    accounted = np.sqrt(sum(power.values()))
    if abs(accounted / output - 1) > 0.02:
        raise MeasureError(f"the contributions add up to {accounted:.4g} V/rtHz, not {output:.4g}")
    return {block: np.sqrt(value) / gain for block, value in sorted(power.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=10e6)
    parser.add_argument("--file", default="noise_contributions.raw")
    options = parser.parse_args(argv)
    path = run_folder() / options.file

    def figures():
        return {f"share_{block}_pa": value * 1e12
                for block, value in shares(read_ascii_raw(path), options.frequency).items()}

    return report("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
