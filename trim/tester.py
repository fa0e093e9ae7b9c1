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
from trim.search import Search, TrimError, motional_correction

ROOT = Path(__file__).resolve().parent.parent
TRIM_FREQUENCY = 13e6
CHECK_FREQUENCY = 10e6
RUN_TIME = 1.5e-6
FIT_FROM = 0.7e-6
UPPER_LEVELS = ["cells/soarelle_core.spice", "cells/soarelle.spice"]
SENSOR_DEFAULTS = {"c0": "5p", "rm": "300", "lm": "12.7m", "cm": "20f"}
EXCITATION_DEFAULTS = {"amp_p": "50m", "amp_n": "50m"}
SPICE_NUMBER = re.compile(r"[+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)

MACRO = """.include "{header}"
.include "{netlist}"
{upper}
.include "{root}/benches/frame.sp"
.include "{root}/benches/sensor.sp"

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE {sensor}
"""

# The search's transients run in one ngspice process in pipe mode, so the macro is loaded once and
# each step only alters the trim and EXC_N sources. Loading the extracted macro costs more than
# the transient itself.
SESSION_DECK = """Soarelle trim search {name}
""" + MACRO + """.param code=0 amp_p={amp_p} amp_n={amp_n} drive_n=1 frequency={frequency}
.options klu
.end
"""

# The check at the picked code is the ratio of a linear response at one frequency, so it runs as
# AC at the operating point (design notes, run time). EXC_N is switched by its AC magnitude,
# because a reset would load the netlist again.
CHECK_DECK = """Soarelle trim check {name}
""" + MACRO + """.param code={code} amp_p={amp_p} amp_n={amp_n} ac_on=1
.options klu

.control
save v(OUT_P) v(OUT_N)
let exc_n = @vexc_n[acmag]
alter @vexc_n[acmag] = 0
ac lin 1 {frequency} {frequency}
let single = mag(v(OUT_P) - v(OUT_N))
alter @vexc_n[acmag] = $&exc_n
ac lin 1 {frequency} {frequency}
let both = mag(v(OUT_P) - v(OUT_N))
let single = ac1.single
print single both
.endc
.end
"""
CHECK_VALUE = re.compile(r"(?m)^(single|both)\s*=\s*(\S+)\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    mantissa, exponent, suffix = match.groups()
    return float(mantissa + (exponent or "")) * SCALE.get((suffix or "").lower(), 1.0)


def supply_voltage(header):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise MeasureError(f"{header}: expected one '.param vdd=' line, found {len(found)}")
    return float(found[0])


class Session:
    """One ngspice process in pipe mode on one deck; each command block ends at an echoed marker."""

    def __init__(self, folder, name, deck):
        self.folder, self.name = Path(folder), name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.blocks = 0

    def command(self, lines):
        self.blocks += 1
        marker = f"end of block {self.blocks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines + [f"echo {marker}"]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError(f"{self.name}: ngspice has exited; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.log.flush()
            raise MeasureError(f"{self.name}: ngspice ended before block {self.blocks} was done; see {self.log.name}")
        self.log.flush()
        text = "".join(output)
        if re.search(r"(?m)^\s*Error", text):
            raise MeasureError(f"{self.name}: ngspice failed in block {self.blocks}; see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


class Bench:
    """Runs of the whole macro in one folder: a pipe-mode session for the search, a deck for the check."""

    sessions = Session

    def __init__(self, folder, header, netlist, excitation=None):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.excitation = dict(excitation or EXCITATION_DEFAULTS)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", self.netlist.read_text()))
        self.upper = "\n".join(f'.include "{ROOT / level}"' for level in UPPER_LEVELS
                               if Path(level).stem.lower() not in {name.lower() for name in defined})
        self.vdd = supply_voltage(self.header)
        self.session, self.session_key = None, None

    def session_for(self, frequency, sensor):
        if self.session_key != (frequency, sensor):
            self.close()
            deck = SESSION_DECK.format(name=f"{frequency / 1e6:g} MHz", header=self.header, netlist=self.netlist,
                                       upper=self.upper, root=ROOT, sensor=sensor, frequency=f"{frequency:g}",
                                       **self.excitation)
            self.session = self.sessions(self.folder, f"session_{len(list(self.folder.glob('session_*.sp')))}", deck)
            self.session_key = (frequency, sensor)
            self.session.command(["set wr_singlescale", "set wr_vecnames", "save out_p out_n"])
        return self.session

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session, self.session_key = None, None

    def output(self, name, code, frequency, sensor, both_phases):
        session = self.session_for(frequency, sensor)
        amplitude = -spice_value(self.excitation["amp_n"]) if both_phases else 0.0
        lines = [f"alter vtrim{bit} dc = {self.vdd * ((code >> bit) & 1):g}" for bit in range(6)]
        lines += [f"alter @vexc_n[sin] = [ {self.vdd / 2:g} {amplitude:g} {frequency:g} ]",
                  f"tran 0.5n {RUN_TIME:g} 0 2n", f"wrdata {name}.txt out_p out_n", "destroy all"]
        table_path = self.folder / f"{name}.txt"
        table_path.unlink(missing_ok=True)
        session.command(lines)
        table = read_table(table_path, ["out_p", "out_n"])
        return fit_fundamental(table["time"], table["out_p"] - table["out_n"], frequency, FIT_FROM, RUN_TIME)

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

    def cancellation(self, name, code, frequency, sensor):
        self.close()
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


def trim_and_check(bench, sensor, neighbours=False):
    c0 = sensor["c0"]
    trim_sensor = f"sensor c0={c0} rm={sensor['rm']} lm={sensor['lm']} cm={sensor['cm']}"
    check_sensor = f"sensor_open c0={c0}"
    search = Search(lambda: bench.output("trim_reference", 0, TRIM_FREQUENCY, trim_sensor, False),
                    lambda code: bench.output(f"trim_code{code}", code, TRIM_FREQUENCY, trim_sensor, True),
                    motional_correction(TRIM_FREQUENCY))
    code = search.run()
    cancel_db = bench.cancellation("check", code, CHECK_FREQUENCY, check_sensor)
    figures = {"cancel_db": cancel_db, "code": code, "transients": search.transients}

    if neighbours:
        depths = {code: cancel_db}
        for name, other in (("below", code - 1), ("above", code + 1)):
            depths[other] = bench.cancellation(f"check_{name}", other, CHECK_FREQUENCY, check_sensor)
            figures[f"cancel_{name}_db"] = depths[other]
        figures["best_code"] = max(depths, key=depths.get)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--neighbours", action="store_true",
                        help="also check the codes on either side of the pick, and print the deepest")
    options = parser.parse_args(argv)
    try:
        bench = Bench(os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], excitation_values(os.environ))
        try:
            figures = trim_and_check(bench, sensor_values(os.environ), options.neighbours)
        finally:
            bench.close()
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
