"""Production trim on the transistor netlist: the tester sequence, then the cancellation it leaves."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.fit import fit_fundamental
from meas.wave import read_table
from trim.search import Search, TrimError

ROOT = Path(__file__).resolve().parent.parent
TRIM_FREQUENCY = 13e6
CHECK_FREQUENCY = 10e6
RUN_TIME = 1.5e-6
FIT_FROM = 0.7e-6
UPPER_LEVELS = ["cells/soarelle_core.spice", "cells/soarelle.spice"]
SENSOR_DEFAULTS = {"c0": "5p", "rm": "300", "lm": "12.7m", "cm": "20f"}
EXCITATION_DEFAULTS = {"amp_p": "50m", "amp_n": "50m"}
SPICE_NUMBER = re.compile(r"[+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)

DECK = """Soarelle trim step {name}
.include "{header}"
.include "{netlist}"
{upper}
.include "{root}/benches/frame.sp"
.include "{root}/benches/sensor.sp"

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE {sensor}
.param code={code} amp_p={amp_p} amp_n={amp_n} drive_n={drive_n} frequency={frequency}
.options klu

.control
save v(OUT_P) v(OUT_N)
tran 0.5n {stop} 0 1n
let outp = v(OUT_P)
let outn = v(OUT_N)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt outp outn
.endc
.end
"""

# The check at the picked code is the ratio of a linear response at one frequency, so it runs as
# AC at the operating point (design notes, run time).
CHECK_DECK = """Soarelle trim check {name}
.include "{header}"
.include "{netlist}"
{upper}
.include "{root}/benches/frame.sp"
.include "{root}/benches/sensor.sp"

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE {sensor}
.param code={code} amp_p={amp_p} amp_n={amp_n} ac_on=1

.control
save v(OUT_P) v(OUT_N)
alterparam drive_n=0
reset
ac lin 1 {frequency} {frequency}
let single = mag(v(OUT_P) - v(OUT_N))
alterparam drive_n=1
reset
ac lin 1 {frequency} {frequency}
let both = mag(v(OUT_P) - v(OUT_N))
let single = ac1.single
print single both
.endc
.end
"""
CHECK_VALUE = re.compile(r"(?m)^(single|both)\s*=\s*(\S+)\s*$")


class Bench:
    """Transient runs of the whole macro in one folder, one ngspice process a run."""

    def __init__(self, folder, header, netlist, excitation=None):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.excitation = dict(excitation or EXCITATION_DEFAULTS)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", self.netlist.read_text()))
        self.upper = "\n".join(f'.include "{ROOT / level}"' for level in UPPER_LEVELS
                               if Path(level).stem.lower() not in {name.lower() for name in defined})

    def deck(self, name, code, frequency, sensor, both_phases):
        return DECK.format(name=name, header=self.header, netlist=self.netlist, upper=self.upper, root=ROOT,
                           sensor=sensor, code=code, drive_n=1 if both_phases else 0,
                           frequency=f"{frequency:g}", stop=f"{RUN_TIME:g}", **self.excitation)

    def check_deck(self, name, code, frequency, sensor):
        return CHECK_DECK.format(name=name, header=self.header, netlist=self.netlist, upper=self.upper,
                                 root=ROOT, sensor=sensor, code=code, frequency=f"{frequency:g}",
                                 **self.excitation)

    def simulate(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?m)^\s*Error", text):
            raise MeasureError(f"{name}: ngspice failed (exit {result.returncode}); see {log}")
        return text

    def output(self, name, code, frequency, sensor, both_phases):
        self.simulate(name, self.deck(name, code, frequency, sensor, both_phases))
        table = read_table(self.folder / f"{name}.txt", ["outp", "outn"])
        return fit_fundamental(table["time"], table["outp"] - table["outn"], frequency, FIT_FROM, RUN_TIME)

    def cancellation(self, name, code, frequency, sensor):
        log = self.simulate(name, self.check_deck(name, code, frequency, sensor))
        return check_ratio(log)


def check_ratio(log):
    """Cancellation in dB from the single and both amplitudes that the check deck prints."""
    values = {}
    for label, text in CHECK_VALUE.findall(log):
        try:
            values[label] = float(text)
        except ValueError:
            raise MeasureError(f"check: {label} = {text!r} is not a number") from None
    if set(values) != {"single", "both"}:
        raise MeasureError("check: the run printed no single and both amplitudes")
    if not values["single"] > 0:
        raise MeasureError("check: no output with only EXC_P driven")
    if not values["both"] > 0:
        raise MeasureError("check: no residual with both phases driven")
    return 20 * np.log10(values["single"] / values["both"])


def fitted_cancellation(bench, name, code, frequency, sensor):
    """Cancellation in dB from two transients, for a bench that has no AC analysis."""
    single = bench.output(f"{name}_single", code, frequency, sensor, False)
    both = bench.output(f"{name}_both", code, frequency, sensor, True)
    if not single.amplitude > 100 * single.residual:
        raise MeasureError("the single-phase check output is lost in its own fit residual")
    if not both.amplitude > 0:
        raise MeasureError("the residual fit gave no amplitude")
    return 20 * np.log10(single.amplitude / both.amplitude)


def spice_values(environment, defaults):
    values = {}
    for name, default in defaults.items():
        text = environment.get(f"SIGNOFF_{name.upper()}", default).strip()
        if not SPICE_NUMBER.fullmatch(text):
            raise MeasureError(f"SIGNOFF_{name.upper()}={text!r} is not a SPICE number")
        values[name] = text
    return values


def sensor_values(environment):
    """The sensor's C0, Rm, Lm and Cm from signoff's SIGNOFF_<PARAMETER> variables, or the nominal model."""
    return spice_values(environment, SENSOR_DEFAULTS)


def excitation_values(environment):
    """The peak amplitudes of EXC_P and EXC_N from SIGNOFF_AMP_P and SIGNOFF_AMP_N, or 50 mV each."""
    return spice_values(environment, EXCITATION_DEFAULTS)


def trim_and_check(bench, sensor):
    c0 = sensor["c0"]
    trim_sensor = f"sensor c0={c0} rm={sensor['rm']} lm={sensor['lm']} cm={sensor['cm']}"
    search = Search(lambda: bench.output("trim_reference", 0, TRIM_FREQUENCY, trim_sensor, False),
                    lambda code: bench.output(f"trim_code{code}", code, TRIM_FREQUENCY, trim_sensor, True))
    code = search.run()
    cancel_db = bench.cancellation("check", code, CHECK_FREQUENCY, f"sensor_open c0={c0}")
    return {"cancel_db": cancel_db, "code": code, "transients": search.transients}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        bench = Bench(os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], excitation_values(os.environ))
        figures = trim_and_check(bench, sensor_values(os.environ))
    except KeyError as missing:
        print(f"cancel: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    except (MeasureError, TrimError) as error:
        print(f"cancel: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
