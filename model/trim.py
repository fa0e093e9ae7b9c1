"""The production trim search run on the model, at the sensor that SIGNOFF_<PARAMETER> sets."""

import argparse
import os
import sys
from pathlib import Path

from meas import MeasureError
from model.run import Model
from trim.search import TrimError
from trim.tester import excitation_values, print_figures, sensor_values, trim_and_check


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file that the model bench wrote at the corner")
    parser.add_argument("--folder", default="build/trim_model", help="folder for the model's runs")
    options = parser.parse_args(argv)
    Path(options.folder).mkdir(parents=True, exist_ok=True)
    try:
        figures = trim_and_check(Model(options.params, options.folder, excitation=excitation_values(os.environ)),
                                 sensor_values(os.environ))
    except (MeasureError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
