"""Model bench: parameters from the transistor blocks, model against transistors, trim range on the model."""

import argparse
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError
from model import characterize
from model.run import Model
from trim.search import MOTIONAL_C, TrimError
from trim.tester import SENSOR_DEFAULTS, Bench, trim_and_check

TRIM_C0 = np.linspace(3.75e-12, 6.25e-12, 11)
TRIM_F0 = (9.7e6, 10.0e6, 10.3e6)
MOTIONAL_R = 300
RANGE_CORNER = "tt"
FITTED_BY_CODE = ("array_", "bottom_", "dummy_")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def model_transimpedance(model):
    """The model's in-phase output over the current in the 300 ohm, run as the transistor reference."""
    run = model.run("model_reference", characterize.NOMINAL_CODE, characterize.REFERENCE_FREQUENCY,
                    characterize.REFERENCE_SENSOR, stop=characterize.REFERENCE_STOP,
                    t_en=characterize.ENABLE_TIME)
    for name in ("time", "out", "irm"):
        if name not in run or len(run[name]) != len(run["time"]):
            raise MeasureError(f"the model run gave no {name} of the time's length")
    return characterize.transimpedance(np.asarray(run["time"]), np.asarray(run["out"]), np.asarray(run["irm"]),
                                       characterize.REFERENCE_FREQUENCY, characterize.REFERENCE_STOP)


def sensor_at(c0, f0):
    inductance = 1 / ((2 * np.pi * f0) ** 2 * MOTIONAL_C)
    return {"c0": f"{c0 * 1e12:.6g}p", "rm": f"{MOTIONAL_R:g}", "lm": f"{inductance:.9g}",
            "cm": f"{MOTIONAL_C * 1e15:g}f"}


def trim_range(model, note):
    """Least cancellation of the full trim search over the C0 and resonance grid.

    Every point is searched before a failed one fails the range, so the log shows the whole span.
    """
    results, failures = [], []
    for f0 in TRIM_F0:
        for c0 in TRIM_C0:
            where = f"C0 {c0 * 1e12:.3f} pF, f0 {f0 / 1e6:.1f} MHz"
            try:
                result = trim_and_check(model, sensor_at(c0, f0))
            except (TrimError, MeasureError) as error:
                note(f"trim at {where}: failed, {error}")
                failures.append(f"{where}: {error}")
                continue
            note(f"trim at {where}: code {result['code']}, {result['cancel_db']:.2f} dB")
            results.append(result["cancel_db"])
    if failures:
        raise TrimError(f"the trim search failed at {len(failures)} of {len(failures) + len(results)} points, "
                        f"first at {failures[0]}")
    return min(results)


def trim_transistors(folder, header, netlist):
    """The production search on the whole transistor macro at the nominal sensor."""
    folder.mkdir(exist_ok=True)
    started = clock.monotonic()
    transistors = Bench(folder, header, netlist)
    try:
        figures = trim_and_check(transistors, SENSOR_DEFAULTS)
    finally:
        transistors.close()
    figures["seconds"] = clock.monotonic() - started
    return figures


def run(folder, header, netlist, corner, note):
    folder = Path(folder)
    started = clock.monotonic()
    values, fits, reference, timing = characterize.characterize(folder, header, netlist)
    characterize.write_parameters(folder / characterize.PARAMETER_FILE, values, corner)
    characterize.write_report(folder / "fits.txt", fits)
    for result in fits:
        if not result.name.startswith(FITTED_BY_CODE):
            note(result.summary())
    for prefix in FITTED_BY_CODE:
        worst = max((result for result in fits if result.name.startswith(prefix)), key=lambda result: result.rms_magnitude)
        note(f"worst {prefix[:-1]} code: {worst.summary()}")
    note(f"transistor runs side by side: {timing['blocks']:.0f} s blocks, {timing['reference']:.0f} s reference, "
         f"{clock.monotonic() - started:.0f} s with the fits")
    figure("tz_transistor_ohm", reference["tz_ohm"])
    figure("tia_rt_ohm", values["tia_rt_ohm"])
    figure("conveyor_gain", values["conveyor_gain"])

    # The transistors' search runs beside the model's runs, which take one process between them.
    with ThreadPoolExecutor(1) as pool:
        started = clock.monotonic()
        searching = pool.submit(trim_transistors, folder / "trim_transistors", header, netlist)

        tz_model = model_transimpedance(Model(folder / characterize.PARAMETER_FILE, folder))
        if not tz_model > 0:
            raise MeasureError(f"the model's transimpedance is {tz_model:.4g} ohm, not positive")
        note(f"model reference run: {clock.monotonic() - started:.1f} s")
        figure("tz_model_ohm", tz_model)
        figure("tz_err_db", 20 * np.log10(tz_model / reference["tz_ohm"]))

        model = trim_and_check(Model(folder / characterize.PARAMETER_FILE, folder / "trim_model"), SENSOR_DEFAULTS)

        if corner == RANGE_CORNER:
            range_started = clock.monotonic()
            trim_folder = folder / "trim"
            trim_folder.mkdir(exist_ok=True)
            least = trim_range(Model(folder / characterize.PARAMETER_FILE, trim_folder), note)
            note(f"trim range: {clock.monotonic() - range_started:.0f} s")
            figure("cancel_range_db", least)

        transistors = searching.result()
        note(f"trim at C0 5 pF: model code {model['code']}, {model['cancel_db']:.2f} dB; transistors code "
             f"{transistors['code']}, {transistors['cancel_db']:.2f} dB in {transistors['transients']} transients "
             f"and {transistors['seconds']:.0f} s")
    figure("code_model", model["code"])
    figure("code_transistors", transistors["code"])
    figure("cancel_model_db", model["cancel_db"])
    figure("cancel_transistors_db", transistors["cancel_db"])
    figure("code_gap", abs(model["code"] - transistors["code"]))
    figure("cancel_gap_db", abs(model["cancel_db"] - transistors["cancel_db"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, corner = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # Fit summaries and step times go to a log of their own, so that the first line on stderr,
    # which signoff quotes, is the reason for a failure.
    with (folder / "bench.log").open("w") as log:
        def note(text):
            print(text, file=log, flush=True)

        try:
            run(folder, header, netlist, corner, note)
        except (MeasureError, TrimError) as error:
            note(f"failed: {error}")
            print(f"model: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
