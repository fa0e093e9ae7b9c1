import argparse
import csv
import datetime
import shlex
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from model.run import Model, spice_value
from trim.search import TrimError
from trim.tester import CHECK_FREQUENCY, SENSOR_DEFAULTS, TRIM_FREQUENCY, trim_and_check

CURVE_C0 = (3.75e-12, 5e-12, 6.25e-12)
TRIM_C0 = tuple(float(c0) for c0 in np.linspace(3.75e-12, 6.25e-12, 11))
RESONANCES = (9.7e6, 10.0e6, 10.3e6)
REFERENCE_RESONANCE = 10.0e6
CM = 20e-15
CODES = range(64)
CSV_FIELDS = ["corner", "sweep", "c0_f", "lm_h", "cm_f", "f0_hz", "code", "cancel_db", "transients", "error"]


def picofarads(c0):
    return f"{c0 * 1e12:.2f}"


def resonance(lm, cm):
    return 1 / (2 * np.pi * np.sqrt(lm * cm))


def cancellation(model, code, c0):
    sensor = f"sensor_open c0={c0:.6g}"
    try:
        cancel_db = model.cancellation(f"{picofarads(c0)}p_code{code}", code, CHECK_FREQUENCY, sensor)
        return {"code": code, "cancel_db": float(cancel_db), "error": ""}
    except MeasureError as error:
        return {"code": code, "cancel_db": None, "error": str(error)}


def trim(params, folder, c0, lm, cm):
    sensor = dict(SENSOR_DEFAULTS, c0=f"{c0:.6g}", lm=f"{lm:.6g}", cm=f"{cm:.6g}")
    point = {"c0_f": c0, "lm_h": lm, "cm_f": cm, "f0_hz": resonance(lm, cm)}
    try:
        figures = trim_and_check(Model(params, folder), sensor)
    except (MeasureError, TrimError) as error:
        return dict(point, code=None, cancel_db=None, transients=None, error=str(error))
    return dict(point, code=figures["code"], cancel_db=float(figures["cancel_db"]),
                transients=figures["transients"], error="")


def sweep(corner, params, folder):
    model = Model(params, folder / "curve")
    curves = {c0: [cancellation(model, code, c0) for code in CODES] for c0 in CURVE_C0}
    print(f"{corner}: cancellation against code done", flush=True)

    nominal_lm, nominal_cm = spice_value(SENSOR_DEFAULTS["lm"]), spice_value(SENSOR_DEFAULTS["cm"])
    nominal = [trim(params, folder / f"trim_c0_{index}", c0, nominal_lm, nominal_cm)
               for index, c0 in enumerate(TRIM_C0)]
    print(f"{corner}: trim against C0 done", flush=True)

    tuned = {}
    for f0 in RESONANCES:
        lm = 1 / ((2 * np.pi * f0) ** 2 * CM)
        tuned[f0] = [trim(params, folder / f"trim_f0_{f0 / 1e6:.1f}_c0_{index}", c0, lm, CM)
                     for index, c0 in enumerate(TRIM_C0)]
    print(f"{corner}: trim against f0 done", flush=True)
    return {"corner": corner, "params": params, "curves": curves, "nominal": nominal, "tuned": tuned}


# PAGE

def plain(text):
    return " ".join(text.replace("|", "/").split())


def decibels(value):
    return "failed" if value is None else f"{value:.1f}"


def trim_cells(point):
    if point["error"]:
        return ["failed", plain(point["error"])]
    return [str(point["code"]), f"{point['cancel_db']:.1f}"]


def misses(result):
    curve = sum(1 for rows in result["curves"].values() for row in rows if row["error"])
    searches = [point for point in result["nominal"] if point["error"]]
    searches += [point for points in result["tuned"].values() for point in points if point["error"]]
    return curve, searches


def least_after_trim(result):
    points = [point for points in result["tuned"].values() for point in points]
    passed = [point for point in points if not point["error"]]
    if not passed:
        return None
    return min(passed, key=lambda point: point["cancel_db"])


def corner_section(result):
    corner = result["corner"]
    lines = [f"## Corner {corner}", "", f"Parameter file `{result['params']}`.", ""]

    lines += ["### Cancellation against code", "",
              f"The motional branch is open, and the tone is {CHECK_FREQUENCY / 1e6:g} MHz.", "",
              "| Code | " + " | ".join(f"C0 {picofarads(c0)} pF (dB)" for c0 in CURVE_C0) + " |",
              "|---|" + "---|" * len(CURVE_C0)]
    for code in CODES:
        lines.append(f"| {code} | " + " | ".join(decibels(result["curves"][c0][code]["cancel_db"])
                                               for c0 in CURVE_C0) + " |")
    lines.append("")
    for c0 in CURVE_C0:
        rows = [row for row in result["curves"][c0] if not row["error"]]
        failed = len(CODES) - len(rows)
        if rows:
            best = max(rows, key=lambda row: row["cancel_db"])
            text = f"At C0 {picofarads(c0)} pF the deepest cancellation is {best['cancel_db']:.1f} dB at code {best['code']}."
        else:
            text = f"At C0 {picofarads(c0)} pF no code gave a figure."
        if failed:
            first = next(row for row in result["curves"][c0] if row["error"])
            text += f" {failed} codes failed, the first (code {first['code']}) with: {plain(first['error'])}"
        lines += [f"- {text}"]
    lines.append("")

    nominal_f0 = result["nominal"][0]["f0_hz"]
    lines += ["### Trim search against C0", "",
              f"The search runs at {TRIM_FREQUENCY / 1e6:g} MHz into the full sensor with Rm "
              f"{SENSOR_DEFAULTS['rm']} ohm, Lm {SENSOR_DEFAULTS['lm']}H and Cm {SENSOR_DEFAULTS['cm']}F "
              f"(f0 {nominal_f0 / 1e6:.3f} MHz). The cancellation is then measured at the picked code, "
              f"{CHECK_FREQUENCY / 1e6:g} MHz and the motional branch open, as above.", "",
              "| C0 (pF) | Code | Cancellation (dB) | Transients |", "|---|---|---|---|"]
    for point in result["nominal"]:
        if point["error"]:
            lines.append(f"| {picofarads(point['c0_f'])} | failed | {plain(point['error'])} | |")
        else:
            lines.append(f"| {picofarads(point['c0_f'])} | {point['code']} | {point['cancel_db']:.1f} | "
                         f"{point['transients']} |")
    lines.append("")

    lines += ["### Resonance frequency", "",
              f"Lm is set for each f0 with Cm {CM * 1e15:g} fF, and the same search and check run at every C0. "
              f"The last columns give the shift from f0 = {REFERENCE_RESONANCE / 1e6:.1f} MHz.", "",
              "| C0 (pF) | " + " | ".join(f"Code, f0 {f0 / 1e6:.1f} MHz | dB" for f0 in RESONANCES)
              + " | " + " | ".join(f"Code shift, {f0 / 1e6:.1f} MHz | dB shift" for f0 in RESONANCES
                                   if f0 != REFERENCE_RESONANCE) + " |",
              "|---|" + "---|---|" * len(RESONANCES) + "---|---|" * (len(RESONANCES) - 1)]
    for index, c0 in enumerate(TRIM_C0):
        cells = [picofarads(c0)]
        for f0 in RESONANCES:
            cells += trim_cells(result["tuned"][f0][index])
        reference = result["tuned"][REFERENCE_RESONANCE][index]
        for f0 in RESONANCES:
            if f0 == REFERENCE_RESONANCE:
                continue
            point = result["tuned"][f0][index]
            if point["error"] or reference["error"]:
                cells += ["", ""]
            else:
                cells += [f"{point['code'] - reference['code']:+d}",
                          f"{point['cancel_db'] - reference['cancel_db']:+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    least = least_after_trim(result)
    curve_failed, searches_failed = misses(result)
    if least is None:
        lines.append("No search over C0 and f0 gave a code, so there is no least cancellation.")
    else:
        lines.append(f"The least cancellation after trim over C0 and f0 is {least['cancel_db']:.1f} dB, at C0 "
                     f"{picofarads(least['c0_f'])} pF and f0 {least['f0_hz'] / 1e6:.1f} MHz.")
    if searches_failed:
        lines.append(f"{len(searches_failed)} searches failed, and that figure leaves them out:")
        lines.append("")
        for point in searches_failed:
            lines.append(f"- C0 {picofarads(point['c0_f'])} pF, f0 {point['f0_hz'] / 1e6:.3f} MHz: {plain(point['error'])}")
    lines.append("")
    return lines


def page(results, command, csv_path):
    when = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    lines = ["# Model sweeps", "",
             "These figures come from the real-number model (`model/soarelle_model.sv`), run with the parameter "
             "file of each corner. A cancellation is 20·log of the output with only EXC_P driven over the output "
             "with both phases driven, at the same code. The trim search is the production sequence of `trim/`, "
             "unchanged, with the model in place of the transistor deck.", "",
             f"We ran this on {when} with the command below, and the curves are in `{csv_path}`.", "",
             "```", command, "```", "",
             "| Corner | Least cancellation after trim (dB) | Failed searches | Failed points in the code sweep |",
             "|---|---|---|---|"]
    for result in results:
        least = least_after_trim(result)
        curve_failed, searches_failed = misses(result)
        lines.append(f"| {result['corner']} | {decibels(least['cancel_db'] if least else None)} | "
                     f"{len(searches_failed)} | {curve_failed} |")
    lines.append("")
    for result in results:
        lines += corner_section(result)
    return "\n".join(lines).rstrip() + "\n"


def write_csv(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_FIELDS)
        writer.writeheader()
        for result in results:
            corner = result["corner"]
            for c0, rows in result["curves"].items():
                for row in rows:
                    writer.writerow({"corner": corner, "sweep": "cancel_code", "c0_f": c0, "code": row["code"],
                                     "cancel_db": row["cancel_db"], "error": row["error"]})
            for point in result["nominal"]:
                writer.writerow(dict(point, corner=corner, sweep="trim_c0"))
            for points in result["tuned"].values():
                for point in points:
                    writer.writerow(dict(point, corner=corner, sweep="trim_f0"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m model.sweeps",
        description="Cancellation and trim sweeps on the model, one parameter file a corner. "
                    "Exits 1 when any run or search failed; the page reports each one.")
    parser.add_argument("params", nargs="+", type=Path, help="parameter file of a corner")
    parser.add_argument("--corner", action="append", help="corner name, once for each file (default: file name)")
    parser.add_argument("--out", type=Path, required=True, help="Markdown page")
    parser.add_argument("--csv", type=Path, default=Path("build/model/sweeps.csv"), help="curves as CSV")
    parser.add_argument("--folder", type=Path, default=Path("build/model/sweeps"), help="folder for the runs")
    options = parser.parse_args(argv)

    corners = options.corner or [path.stem for path in options.params]
    if len(corners) != len(options.params):
        parser.error(f"{len(corners)} corner names for {len(options.params)} parameter files")
    if len(set(corners)) != len(corners):
        parser.error(f"corner names repeat: {' '.join(corners)}")

    try:
        results = [sweep(corner, params, options.folder / corner) for corner, params in zip(corners, options.params)]
    except MeasureError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2

    write_csv(options.csv, results)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(page(results, "python3 -m model.sweeps " + shlex.join(argv), options.csv))
    failed = 0
    for result in results:
        curve_failed, searches_failed = misses(result)
        least = least_after_trim(result)
        print(f"{result['corner']}: least cancellation after trim "
              f"{decibels(least['cancel_db'] if least else None)} dB, {len(searches_failed)} failed searches, "
              f"{curve_failed} failed points in the code sweep")
        failed += curve_failed + len(searches_failed)
    print(f"wrote {options.out} and {options.csv}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
