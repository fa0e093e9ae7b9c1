"""Wake-up figures from the wake bench's waveforms."""

import argparse
import sys

import numpy as np

from meas import MeasureError, report, run_folder
from meas.fit import fit_tone, in_phase
from meas.settle import final_value, rising_edge, running, settle_time
from meas.wave import read_table

COLUMNS = ["en", "outp", "outn", "irm", "inp", "inn", "vdd"]
FINAL_FROM, FINAL_TO = 4e-6, 6e-6    # after enable
CM_TOLERANCE = 10e-3
AMPLITUDE_TOLERANCE = 0.01


def wake_figures(table, frequency):
    time = table["time"]
    enable = rising_edge(time, table["en"], 0.5 * float(np.max(table["en"])))
    if time[-1] < enable + FINAL_TO:
        raise MeasureError(f"the run ends {time[-1] - enable:g} s after enable, before the final window")
    differential = table["outp"] - table["outn"]
    common = 0.5 * (table["outp"] + table["outn"])
    start, stop = enable - 0.5e-6, enable + FINAL_TO
    ends, cm_mean, _ = running(time, common, frequency, start, stop)
    ends_amp, _, amplitude = running(time, differential, frequency, start, stop)
    window = (enable + FINAL_FROM, enable + FINAL_TO)
    cm_final = final_value(ends, cm_mean, *window)
    amplitude_final = final_value(ends_amp, amplitude, *window)
    if not amplitude_final > 0:
        raise MeasureError("no output tone after wake-up")
    output = fit_tone(time, differential, frequency, *window)
    current = fit_tone(time, table["irm"], frequency, *window)
    if not current.amplitude > 0:
        raise MeasureError("no current in the motional stand-in")
    tia_cm = 0.5 * (table["inp"] + table["inn"])
    inside = (time >= window[0]) & (time <= window[1])
    half_supply = 0.5 * float(np.mean(table["vdd"][inside]))
    return {
        "t_cm_us": settle_time(ends, cm_mean, cm_final, CM_TOLERANCE, enable) * 1e6,
        "t_amp_us": settle_time(ends_amp, amplitude, amplitude_final,
                                AMPLITUDE_TOLERANCE * amplitude_final, enable) * 1e6,
        "tz_res_ohm": in_phase(output, current) / current.amplitude,
        "idc_ua": abs(current.offset) * 1e6,
        "cm_offset_mv": abs(cm_final - half_supply) * 1e3,
        "out_offset_mv": output.offset * 1e3,
        "tia_cm_excursion_mv": float(np.max(np.abs(tia_cm[inside] - np.mean(tia_cm[inside])))) * 1e3,
        "amp_final_mv": amplitude_final * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=10e6)
    parser.add_argument("--file", default="wake.txt")
    options = parser.parse_args(argv)
    path = run_folder() / options.file
    return report("wake", lambda: wake_figures(read_table(path, COLUMNS), options.frequency))


if __name__ == "__main__":
    sys.exit(main())
