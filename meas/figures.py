"""Entry points for the benches' post scripts, one a bench."""

import argparse
import sys

import numpy as np

from meas import MeasureError, report, run_folder
from meas.fit import fit_fundamental, fit_harmonics, fit_tone, in_phase
from meas.settle import settle_time
from meas.wave import read_table, uniform

READOUT_WINDOW = (7e-6, 12e-6)
STARTUP_LATER = 20e-6
STARTUP_CM_TOLERANCE = 10e-3
STARTUP_CURRENT_TOLERANCE = 0.01


def readout(folder):
    """Transimpedance at the tone the deck drove, which it writes beside the waveforms."""
    table = read_table(folder / "readout.txt", ["outp", "outn", "imotional", "tone_frequency"])
    frequency = float(table["tone_frequency"][0])
    if not frequency > 0:
        raise MeasureError("the readout run gives no tone frequency")
    output = fit_tone(table["time"], table["outp"] - table["outn"], frequency, *READOUT_WINDOW)
    current = fit_tone(table["time"], table["imotional"], frequency, *READOUT_WINDOW)
    if not current.amplitude > 0:
        raise MeasureError("no motional current")
    return {"tz_res_ohm": in_phase(output, current) / current.amplitude,
            "i_motional_ua": current.amplitude * 1e6}


def cancellation(folder, frequency, start, stop):
    """Output with only EXC_P driven over output with both phases, in dB."""
    single = read_table(folder / "single.txt", ["outp", "outn"])
    both = read_table(folder / "both.txt", ["outp", "outn"])
    reference = fit_fundamental(single["time"], single["outp"] - single["outn"], frequency, start, stop)
    residual = fit_fundamental(both["time"], both["outp"] - both["outn"], frequency, start, stop)
    if not reference.amplitude > 100 * reference.residual:
        raise MeasureError("the single-phase output is lost in its own fit residual")
    if not residual.amplitude > 0:
        raise MeasureError("the residual fit gave no amplitude")
    return 20 * np.log10(reference.amplitude / residual.amplitude)


SWING_WINDOW = (2e-6, 3e-6)


def swing(folder, frequency):
    """Transimpedance for a large sine current into SENSE against a small one, and its second harmonic."""
    tones = {}
    for name in ("small", "large"):
        table = read_table(folder / f"swing_{name}.txt", ["outp", "outn", "itest"])
        differential = table["outp"] - table["outn"]
        first, second = fit_harmonics(table["time"], differential, frequency, *SWING_WINDOW, 2)
        current = fit_tone(table["time"], table["itest"], frequency, *SWING_WINDOW)
        # A clipped large tone is a figure, not a failed run; only the small one must be clean.
        if not first.amplitude > (100 if name == "small" else 1) * first.residual:
            raise MeasureError(f"the {name} output tone is lost in its own fit residual")
        if not current.amplitude > 0:
            raise MeasureError(f"no {name} test current")
        tones[name] = (first.amplitude / current.amplitude, second.amplitude / first.amplitude)
    small, large = tones["small"][0], tones["large"][0]
    return {"tz_small_ohm": small, "tz_large_ohm": large,
            "tz_change_pct": 100 * abs(large / small - 1), "h2_pct": 100 * tones["large"][1]}


def startup(folder):
    table = read_table(folder / "startup.txt", ["vdd", "outp", "outn", "idd"])
    time, supply = table["time"], table["vdd"]
    ramp_end = time[np.nonzero(supply >= 0.999 * np.max(supply))[0][0]]
    reference_time = ramp_end + STARTUP_LATER
    if time[-1] < reference_time:
        raise MeasureError(f"the run ends {time[-1] - ramp_end:g} s after the ramp, short of {STARTUP_LATER:g} s")
    count = int(round((reference_time - ramp_end) / 1e-9))
    points, common = uniform(time, 0.5 * (table["outp"] + table["outn"]), ramp_end, reference_time, count)
    _, current = uniform(time, table["idd"], ramp_end, reference_time, count)
    cm_final = float(np.interp(reference_time, time, 0.5 * (table["outp"] + table["outn"])))
    current_final = float(np.interp(reference_time, time, table["idd"]))
    if not abs(current_final) > 0:
        raise MeasureError("no supply current after start-up")
    cm_time = settle_time(points, common, cm_final, STARTUP_CM_TOLERANCE, ramp_end)
    current_time = settle_time(points, current, current_final,
                               STARTUP_CURRENT_TOLERANCE * abs(current_final), ramp_end)
    return {"t_us": max(cm_time, current_time) * 1e6,
            "t_cm_us": cm_time * 1e6, "t_idd_us": current_time * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["readout", "pretrim", "swing", "startup"])
    parser.add_argument("--frequency", type=float, default=10e6)
    options = parser.parse_args(argv)
    folder = run_folder()
    measures = {
        "readout": lambda: readout(folder),
        "pretrim": lambda: {"pretrim_db": cancellation(folder, options.frequency, 1.0e-6, 2.0e-6)},
        "swing": lambda: swing(folder, options.frequency),
        "startup": lambda: startup(folder),
    }
    return report(options.bench, measures[options.bench])


if __name__ == "__main__":
    sys.exit(main())
