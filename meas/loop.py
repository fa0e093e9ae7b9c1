"""Loop gain by Tian's method and its phase margin."""

import argparse
import sys

import numpy as np

from meas import MeasureError, run_folder
from meas.wave import read_table


def loop_gain(vx, vy, ip, injected=1.0):
    """Loop gain from the two probe runs.

    The probe is a voltage source from x (the loop's driving side) to y (the side it feeds),
    v(y) - v(x) = injected in the first run, and a current source of the same size into x in
    the second. vx, vy come from the first run, ip (the current through the probe from y to x)
    from the second. A negative-feedback loop gives a positive real gain at low frequency.
    """
    vx, vy, ip = (np.asarray(series, dtype=complex) for series in (vx, vy, ip))
    if np.any(vy == 0):
        raise MeasureError("the voltage run left the loop's input side still")
    voltage_ratio = -vx / vy
    # Tian's (Tv*Ti - 1)/(2 + Tv + Ti) with Ti = -(injected + ip)/ip, multiplied through by ip
    # so that a loop input of pure gate (ip = 0) gives Tv.
    return (-voltage_ratio * (injected + ip) - ip) / (ip * (1 + voltage_ratio) - injected)


def phase_margin(frequency, gain):
    """Degrees of phase left at the first fall of |gain| through 1."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs two or more rising frequencies")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the loop gain is not finite")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    # A loop that never reaches unity gain has lost its operating point, not gained margin.
    if np.all(magnitude < 1):
        raise MeasureError(f"the loop gain never reaches 1 (at most {np.max(magnitude):.3g})")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, past the sweep")
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    fraction = low / (low - high)
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + float(crossing_phase)


def probe_files(stem, injected):
    """Loop gain from the voltage run's stem.v.txt and the current run's stem.i.txt."""
    voltage = read_table(f"{stem}.v.txt", ["vx_re", "vx_im", "vy_re", "vy_im"])
    current = read_table(f"{stem}.i.txt", ["ip_re", "ip_im"])
    if voltage["time"].shape != current["time"].shape or np.any(voltage["time"] != current["time"]):
        raise MeasureError(f"{stem}: the two probe runs have different sweeps")
    gain = loop_gain(voltage["vx_re"] + 1j * voltage["vx_im"], voltage["vy_re"] + 1j * voltage["vy_im"],
                     current["ip_re"] + 1j * current["ip_im"], injected)
    return voltage["time"], gain


GROUPS = {
    "pm_tia_deg": ["tia"],
    "pm_cmfb_deg": ["cmfb", "cm"],
    "pm_rgc_deg": ["ra", "rb"],
    "pm_drv_deg": ["fp", "fn", "fq", "sv"],
}
DIFFERENTIAL = {"tia"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conditions", type=int, default=2)
    options = parser.parse_args(argv)
    folder = run_folder()
    status = 0
    for figure, loops in GROUPS.items():
        margins = {}
        failed = False
        for loop in loops:
            for condition in range(1, options.conditions + 1):
                name = f"{loop}{condition}"
                try:
                    frequency, gain = probe_files(folder / f"stab_{loop}_{condition}",
                                                  2.0 if loop in DIFFERENTIAL else 1.0)
                    print(f"lf_gain_{name} = {np.real(gain[0]):.4g}")
                    margins[name] = phase_margin(frequency, gain)
                except MeasureError as error:
                    print(f"stab: {name}: {error}", file=sys.stderr)
                    failed = True

        # A group with a failed loop prints no margin, so its row fails.
        if failed:
            status = 1
            continue
        worst = min(margins, key=margins.get)
        print(f"{figure} = {margins[worst]:.4g}")
        print("  " + " ".join(f"{name}:{value:.1f}" for name, value in margins.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
