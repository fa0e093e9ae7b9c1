"""Block characterization of the transistor circuit for the real-number model."""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.fit import fit_fundamental
from meas.settle import rising_edge
from meas.wave import read_table
from model import fit
from trim.tester import UPPER_LEVELS, supply_voltage

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_CODE = 30
CODES = range(64)
MEASURED_CODES = [0] + [1 << bit for bit in range(6)]
REFERENCE_FREQUENCY = 9.986269e6
REFERENCE_C0 = 5e-12
REFERENCE_RDC = 300.0
REFERENCE_SENSOR = f"sensor_dc c0={REFERENCE_C0 * 1e12:g}p rdc={REFERENCE_RDC:g}"
REFERENCE_STOP = 5e-6
ENABLE_TIME = 1e-6
FINAL_WINDOW = 1e-6           # last whole periods of the reference run
WAKE_WINDOW = 3e-6            # after enable
KICK_LIMIT = 0.5              # offset excursion, in final amplitudes, that voids a period's amplitude
QUIET_LIMIT = 0.1             # amplitude, in final amplitudes, of a period before the output wakes
DRIVER_BAND = (1e6, 30e6)
WIDE_BAND = (1e6, 30e6)
# R + jwL holds for the followers and the conveyor only near the tone, because the conveyor's
# resistance rises by half from 1 to 30 MHz. The band spans the resonances and the 13 MHz trim.
TONE_BAND = (8e6, 14e6)
PARAMETER_FILE = "model_parameters.txt"

PARAMETERS = (
    [f"driver_{side}_{name}" for side in "pn"
     for name in ("gain", "pole_hz", "highpass_hz", "rout_ohm", "lout_h")]
    + [f"array_{kind}_{code}" for code in CODES for kind in ("c", "r")]
    + [f"bottom_{kind}_{code}" for code in CODES for kind in ("c", "r")]
    + [f"dummy_{kind}_{code}" for code in CODES for kind in ("c", "g")]
    + [f"excitation_{side}_{name}" for side in "pn" for name in ("c_f", "g_s")]
    + ["conveyor_zin_r_ohm", "conveyor_zin_l_h", "conveyor_cin_f", "conveyor_gain", "conveyor_pole_hz",
       "tia_rt_ohm", "tia_pole1_hz", "tia_pole2_hz", "vocm_v", "wake_delay_s", "wake_tau_s"]
)

# DECKS
# Every fixture of the block deck carries AC alone or sits behind a capacitor, so all runs share
# the macro's operating point, and only the trim code moves it. The follower outputs are not
# named out_p and out_n, because ngspice reads node names without case and OUT_P is the TIA's.
BLOCK_DECK = """Soarelle block characterization for the real-number model
.include "{header}"
.include "{netlist}"
.include "{root}/benches/frame.sp"
.include "{root}/benches/sensor.sp"
.option klu

* LEAF BLOCKS WIRED AS IN THE MACRO
xbias VDD 0 EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia soarelle_bias
xdriver VDD 0 enable enable_b ib_drv EXC_P EXC_N follower_p follower_n vq fp fp fn fn fq fq sv sv
+ sp sp sn sn follower_p follower_n soarelle_driver
xcore VDD 0 enable enable_b ib_cnv vq vocm drive_n SENSE core_in_p core_in_n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ ra ra rb rb cm cm soarelle_core
xtia VDD 0 enable enable_b ib_tia vocm in_p in_n OUT_P OUT_N dp dp dn dn cmfb cmfb soarelle_tia
xsensor sensor_drive SENSE {sensor}

* AMMETERS AND TEST SOURCES
* The N follower's ammeter also drives the array, so the sweep of the codes leaves EXC_N, the
* gate line and vq quiet. The hold capacitor grounds A for AC through 1 mohm in those runs only.
vfollower_p follower_p DRIVE 0
vfollower_n follower_n drive_n dc 0 ac 0
vsensor DRIVE sensor_drive 0
vin_p core_in_p in_p 0
vin_n core_in_n in_n 0
itest_p 0 DRIVE dc 0 ac 0
itest_n 0 drive_n dc 0 ac 0
itest_a 0 SENSE dc 0 ac 0
chold SENSE hold 1
vhold hold hold_switch 0
rhold hold_switch 0 1e12
.param code={code} amp_p=0 amp_n=0

.control
set wr_singlescale
set wr_vecnames

* DRIVER
foreach side p n
  alter @vexc_{{$side}}[acmag] = 1
  ac dec 40 1e4 30e6
  {driver_gain}
  alter @vexc_{{$side}}[acmag] = 0

  alter @itest_{{$side}}[acmag] = 1
  ac dec 40 1e4 30e6
  {driver_zout}
  alter @itest_{{$side}}[acmag] = 0
end

* CONVEYOR AND TIA
alter @itest_a[acmag] = 1
ac dec 40 1e6 30e6
{conveyor}
alter @itest_a[acmag] = 0

* ARRAY AT EVERY CODE
* With A held, the current into drive_n that does not reach A is the bottom plates' load. With A
* free, the output holds what the conveyor sees from drive_n, dummy input B included. Both take the
* conveyor run's sweep, which puts enough points near the tone.
alter @vfollower_n[acmag] = 1
foreach code {codes}
  let bits = $code
{bits}
  alter rhold = 1m
  ac dec 40 1e6 30e6
  {array_held}

  alter rhold = 1e12
  ac dec 40 1e6 30e6
  {array_free}
end

* EXCITATION PATHS
* The motional branch is opened, as in the trim, because the 300 ohm would carry a hundred times
* the current of the paths sought. Each excitation alone, then DRIVE and drive_n each driven
* through its ammeter, so that what the excitations push past both nodes is left over.
alter @vfollower_n[acmag] = 0
alter rhold = 1e12
let bits = {code}
{bits}
alter r.xsensor.rm = 1e12
foreach source vexc_p vexc_n vfollower_p vfollower_n
  alter @{{$source}}[acmag] = 1
  ac dec 40 1e6 30e6
  {paths}
  alter @{{$source}}[acmag] = 0
end
.endc
.end
"""

# AC TABLES OF THE BLOCK DECK
# Each run writes its complex probes as real and imaginary columns; the entry gives the file, the
# indent of the loop it sits in and the probes.
AC_TABLES = {
    "driver_gain": ("driver_{$side}_gain.txt", "  ",
        [("e", "v(exc_{$side}_source)"),
         ("v", "v(follower_{$side})"),
         ("i", "i(vfollower_{$side})")]),
    "driver_zout": ("driver_{$side}_zout.txt", "  ",
        [("v", "v(follower_{$side})"),
         ("i", "i(vfollower_{$side})")]),
    "conveyor": ("conveyor.txt", "",
        [("va", "v(SENSE)"),
         ("vn", "v(drive_n)"),
         ("is", "i(vsensor)"),
         ("ip", "i(vin_p)"),
         ("in", "i(vin_n)"),
         ("vo", "v(OUT_P) - v(OUT_N)")]),
    "array_held": ("array_{$code}.txt", "  ",
        [("vn", "v(drive_n)"),
         ("va", "v(SENSE)"),
         ("ia", "i(vhold) - i(vsensor)"),
         ("in", "i(vfollower_n)")]),
    "array_free": ("array_free_{$code}.txt", "  ",
        [("vn", "v(drive_n)"),
         ("vo", "v(OUT_P) - v(OUT_N)")]),
    "paths": ("path_{$source}.txt", "  ",
        [("ep", "v(exc_p_source)"),
         ("en", "v(exc_n_source)"),
         ("vd", "v(DRIVE)"),
         ("vn", "v(drive_n)"),
         ("vo", "v(OUT_P) - v(OUT_N)")]),
}


def ac_table(file, indent, probes):
    """Control lines that write each complex probe of an AC run into file, the first unindented."""
    lines = [f"let {name}_{part} = {part_of}({expression})" for name, expression in probes
             for part, part_of in (("re", "real"), ("im", "imag"))]
    columns = " ".join(f"{name}_{part}" for name, _ in probes for part in ("re", "im"))
    if "$" in file:
        lines += [f"set file = {file}", f"wrdata $file {columns}"]
    else:
        lines.append(f"wrdata {file} {columns}")
    return f"\n{indent}".join(lines)


REFERENCE_DECK = """Soarelle transistor reference at resonance for the real-number model
.include "{header}"
.include "{netlist}"
{upper}
.include "{root}/benches/frame.sp"
.include "{root}/benches/sensor.sp"
.option klu

xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EXC_P EXC_N IBIAS DRIVE SENSE OUT_P OUT_N soarelle
xsensor DRIVE SENSE {sensor}
.param code={code} frequency={frequency} en_start=0 en_end=1 t_en={enable}

.control
save v(EN) v(OUT_P) v(OUT_N) v.xsensor.vmeter#branch
tran 0.5n {stop} 0 2n
let en = v(EN)
let outp = v(OUT_P)
let outn = v(OUT_N)
let irm = v.xsensor.vmeter#branch
set wr_singlescale
set wr_vecnames
wrdata reference.txt en outp outn irm
.endc
.end
"""


def trim_lines(vdd):
    """Control lines that set TRIM0 to TRIM5 from the code held in the vector bits."""
    lines = []
    for bit in range(6):
        lines.append(f"  let bit{bit} = bits - 2*floor(bits/2)")
        lines.append("  let bits = floor(bits/2)")
    lines += [f"  alter vtrim{bit} dc = bit{bit}*{vdd:g}" for bit in range(6)]
    return "\n".join(lines)


def upper_levels(netlist):
    """Includes of the hierarchy above the leaves, for the levels the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    return "\n".join(f'.include "{ROOT / level}"' for level in UPPER_LEVELS if Path(level).stem.lower() not in defined)


# SIMULATION

class Run:
    """One ngspice process on one deck in the run folder."""

    def __init__(self, folder, name, deck):
        self.folder, self.name = Path(folder), name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = self.folder / f"{name}.log"
        self.started = clock.monotonic()
        self.stream = self.log.open("w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=self.stream,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        self.seconds = None

    def wait(self):
        code = self.process.wait()
        self.seconds = clock.monotonic() - self.started
        self.stream.close()
        text = self.log.read_text(errors="replace")
        if code != 0 or re.search(r"(?m)^\s*Error", text):
            raise MeasureError(f"{self.name}: ngspice failed (exit {code}); see {self.log}")
        return self.seconds

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()


def start_blocks(folder, header, netlist):
    tables = {key: ac_table(*table) for key, table in AC_TABLES.items()}
    deck = BLOCK_DECK.format(header=header, netlist=netlist, root=ROOT, sensor=REFERENCE_SENSOR,
                             code=NOMINAL_CODE, codes=" ".join(str(code) for code in MEASURED_CODES),
                             bits=trim_lines(supply_voltage(header)), **tables)
    return Run(folder, "blocks", deck)


def start_reference(folder, header, netlist):
    deck = REFERENCE_DECK.format(header=header, netlist=netlist, upper=upper_levels(netlist), root=ROOT,
                                 sensor=REFERENCE_SENSOR, code=NOMINAL_CODE, frequency=f"{REFERENCE_FREQUENCY:.9g}",
                                 enable=f"{ENABLE_TIME:g}", stop=f"{REFERENCE_STOP:g}")
    return Run(folder, "reference", deck)


# RESULTS

def complex_columns(path, names):
    table = read_table(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    values = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    return table["time"], values


def same_sweep(first, second, what):
    if first.shape != second.shape or np.any(np.abs(first / second - 1) > 1e-9):
        raise MeasureError(f"{what}: the two runs have different sweeps")


def core_body(netlist):
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ims)^\s*\.subckt\s+soarelle_core\b(.*?)^\s*\.ends", text)
    if not body:
        raise MeasureError(f"{netlist}: no soarelle_core subcircuit")
    return body.group(1)


def wiring_capacitance(netlist):
    """Extracted capacitance from A to every net but drive_n and the bits' bottom plates.

    Both of those belong to the array's switched path, which the code sweep measures. A schematic
    core has no such capacitors and gives zero.
    """
    total, found = 0.0, 0
    for line in core_body(netlist).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        found += 1
        nodes = [word.lower() for word in words[1:3]]
        if "a" not in nodes:
            continue
        other = nodes[1] if nodes[0] == "a" else nodes[0]
        if other in ("a", "drive_n") or re.search(r"bot\d+$", other):
            continue
        try:
            total += float(words[3])
        except ValueError:
            raise MeasureError(f"{netlist}: capacitor value is not a plain number: {line.strip()}") from None
    if found and total == 0:
        raise MeasureError(f"{netlist}: the core has extracted capacitors but none on A")
    return total


def bottom_coupling(netlist):
    """Extracted capacitance between the bits' bottom plates, by pair of bits (none in a schematic)."""
    total = {}
    for line in core_body(netlist).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        bits = [re.search(r"bot(\d)$", word.lower()) for word in words[1:3]]
        if not all(bits) or bits[0].group(1) == bits[1].group(1):
            continue
        pair = tuple(sorted(int(bit.group(1)) for bit in bits))
        try:
            total[pair] = total.get(pair, 0.0) + float(words[3])
        except ValueError:
            raise MeasureError(f"{netlist}: capacitor value is not a plain number: {line.strip()}") from None
    return total


def driver_fits(folder, side):
    frequency, zout = complex_columns(folder / f"driver_{side}_zout.txt", ["v", "i"])
    gain_frequency, gain = complex_columns(folder / f"driver_{side}_gain.txt", ["e", "v", "i"])
    same_sweep(frequency, gain_frequency, f"driver {side}")
    if np.any(zout["i"] == 0) or np.any(gain["e"] == 0):
        raise MeasureError(f"driver {side}: no test current or no excitation")
    impedance = zout["v"] / -zout["i"]
    open_circuit = (gain["v"] + impedance * gain["i"]) / gain["e"]
    return (fit.fit_band_pass(f"driver_{side}_gain", frequency, open_circuit, DRIVER_BAND),
            fit.fit_series_rl(f"driver_{side}_zout", frequency, impedance, TONE_BAND))


def array_admittance(folder, code):
    frequency, run = complex_columns(folder / f"array_{code}.txt", ["vn", "va", "ia"])
    across = run["vn"] - run["va"]
    if np.any(across == 0):
        raise MeasureError(f"array code {code}: no voltage across the array")
    return frequency, run["ia"] / across


def bottom_admittance(folder, code):
    """Load on drive_n at a code that does not reach A: bottom plates, wiring and the dummy input."""
    frequency, run = complex_columns(folder / f"array_{code}.txt", ["vn", "ia", "in"])
    if np.any(run["vn"] == 0):
        raise MeasureError(f"array code {code}: no voltage on drive_n")
    return frequency, (run["in"] - run["ia"]) / run["vn"]


def seen_admittance(folder, code, chain):
    """Current into the conveyor per volt on drive_n, at a code with A free.

    chain is the conveyor run's sweep, the share of a current into A that enters the conveyor and
    the output per current into the conveyor. Dividing by the last counts B's current with A's.
    """
    chain_frequency, _, output_per_current = chain
    frequency, run = complex_columns(folder / f"array_free_{code}.txt", ["vn", "vo"])
    same_sweep(frequency, chain_frequency, f"array code {code} with A free and the conveyor run")
    if np.any(run["vn"] == 0):
        raise MeasureError(f"array code {code}: no voltage on drive_n with A free")
    return frequency, run["vo"] / (run["vn"] * output_per_current)


def by_bits(measure, code, what):
    """A response at a code from code 0 and the single bits.

    With drive_n and A both held, each bit's branch adds its own admittance, so only code 0 and the
    six single bits are simulated and the other codes are their sums (design notes, run time). A
    free does not change this, because A's load is the same at every code.
    """
    frequency, base = measure(0)
    total = base.copy()
    for bit in range(6):
        if code >> bit & 1:
            bit_frequency, single = measure(1 << bit)
            same_sweep(frequency, bit_frequency, f"{what} bit {bit}")
            total += single - base
    return frequency, total


def array_fit(folder, code):
    """Series RC of the array at a code."""
    frequency, admittance = by_bits(lambda each: array_admittance(folder, each), code, "array")
    return fit.fit_series_rc(f"array_{code}", frequency, admittance, WIDE_BAND)


def bottom_fit(folder, code, coupling):
    """Series RC of drive_n's load beside the array at a code, near the tone.

    The bits' bottom plates couple to each other, and such a capacitance loads drive_n only while
    one of its two bits is set. The single bits count it once for each, so it is taken out twice
    for every pair that the code sets (34 fF between bits 0 and 1 in the drawn core). The load's
    capacitance falls by 8 % from 1 to 30 MHz, so a wider band would not fit.
    """
    frequency, admittance = by_bits(lambda each: bottom_admittance(folder, each), code, "bottom")
    for (first, second), capacitance in coupling.items():
        if code >> first & 1 and code >> second & 1:
            admittance -= 2 * 2j * np.pi * frequency * capacitance
    return fit.fit_series_rc(f"bottom_{code}", frequency, admittance, TONE_BAND)


def dummy_fit(folder, code, array, chain):
    """Dummy input's share of the array current at a code, against the array's own fit.

    The conveyor hands on A's current less B's, and B picks up drive_n and the set bits' bottom
    plates through the core's wiring, so the array compensates less than its admittance at A. The
    difference from the array fit is taken at the tone, so it also carries that fit's error there.
    """
    frequency, seen = by_bits(lambda each: seen_admittance(folder, each, chain), code, "dummy")
    _, share, _ = chain
    through = share * fit.series_rc_admittance(frequency, array.values["r"], array.values["c"])
    return fit.fit_dummy(f"dummy_{code}", frequency, seen, through, TONE_BAND)


def excitation_fit(folder, side, chain):
    """What one excitation alone pushes into the conveyor past DRIVE and drive_n, per source volt.

    The runs with DRIVE and with drive_n driven give each node's transfer to the output, which
    takes out the sensor, the array, the dummy input and the followers' coupling to each other.
    The rest (vq moves A and B alike, and their loads differ) is referred to the conveyor input.
    """
    chain_frequency, _, output_per_current = chain
    runs = {}
    for source in ("vexc_p", "vexc_n", "vfollower_p", "vfollower_n"):
        frequency, runs[source] = complex_columns(folder / f"path_{source}.txt", ["ep", "en", "vd", "vn", "vo"])
        same_sweep(frequency, chain_frequency, f"excitation path run {source} and the conveyor run")
    drive, drive_n = runs["vfollower_p"], runs["vfollower_n"]
    determinant = drive["vd"] * drive_n["vn"] - drive["vn"] * drive_n["vd"]
    if np.any(determinant == 0):
        raise MeasureError("excitation paths: DRIVE and drive_n did not move apart")
    drive_transfer = (drive["vo"] * drive_n["vn"] - drive_n["vo"] * drive["vn"]) / determinant
    drive_n_transfer = (drive_n["vo"] * drive["vd"] - drive["vo"] * drive_n["vd"]) / determinant

    run = runs[f"vexc_{side}"]
    excitation = run[f"e{side}"]
    if np.any(excitation == 0):
        raise MeasureError(f"excitation paths: no excitation on EXC_{side.upper()}")
    through = (drive_transfer * run["vd"] + drive_n_transfer * run["vn"]) / output_per_current
    other = run["vo"] / output_per_current - through
    return fit.fit_excitation(f"excitation_{side}", frequency, other / excitation, through / excitation, TONE_BAND)


def conveyor_fits(folder, nominal, off_units, wiring):
    """Conveyor input impedance and current gain, and the TIA, from the test current into A.

    The current into the conveyor is the 1 A test current less what leaves A through the sensor,
    the array at the nominal code (its fit) and A's other capacitance: the wiring and the units
    that are switched to VSS at that code.
    """
    frequency, run = complex_columns(folder / "conveyor.txt", ["va", "vn", "is", "ip", "in", "vo"])
    cin = wiring + off_units
    array = fit.series_rc_admittance(frequency, nominal.values["r"], nominal.values["c"])
    into_conveyor = 1 + run["is"] + array * (run["vn"] - run["va"]) - 2j * np.pi * frequency * cin * run["va"]
    if np.any(into_conveyor == 0) or np.any(run["ip"] == run["in"]) or np.any(run["vo"] == 0):
        raise MeasureError("conveyor: no current into the conveyor or out of it")
    differential = run["ip"] - run["in"]
    zin = fit.fit_series_rl("conveyor_zin", frequency, run["va"] / into_conveyor, TONE_BAND)
    gain = fit.fit_single_pole("conveyor_gain", frequency, differential / into_conveyor, WIDE_BAND)
    tia = fit.fit_two_poles("tia", frequency, run["vo"] / differential, WIDE_BAND)
    chain = (frequency, into_conveyor, run["vo"] / into_conveyor)
    return zin, gain, tia, cin, chain


def block_parameters(folder, netlist):
    """Every parameter but the common mode and the wake-up, with the fits behind them."""
    folder = Path(folder)
    values, fits = {}, []
    for side in "pn":
        gain, zout = driver_fits(folder, side)
        values.update({f"driver_{side}_gain": gain.values["gain"], f"driver_{side}_pole_hz": gain.values["pole_hz"],
                       f"driver_{side}_highpass_hz": gain.values["highpass_hz"],
                       f"driver_{side}_rout_ohm": zout.values["r"], f"driver_{side}_lout_h": zout.values["l"]})
        fits += [gain, zout]
    arrays = {code: array_fit(folder, code) for code in CODES}
    for code, result in arrays.items():
        values[f"array_c_{code}"] = result.values["c"]
        values[f"array_r_{code}"] = result.values["r"]
    fits += arrays.values()
    off_units = arrays[max(CODES)].values["c"] - arrays[NOMINAL_CODE].values["c"]
    zin, gain, tia, cin, chain = conveyor_fits(folder, arrays[NOMINAL_CODE], off_units, wiring_capacitance(netlist))
    coupling = bottom_coupling(netlist)
    for code in CODES:
        bottom, dummy = bottom_fit(folder, code, coupling), dummy_fit(folder, code, arrays[code], chain)
        values.update({f"bottom_c_{code}": bottom.values["c"], f"bottom_r_{code}": bottom.values["r"],
                       f"dummy_c_{code}": dummy.values["c"], f"dummy_g_{code}": dummy.values["g"]})
        fits += [bottom, dummy]
    for side in "pn":
        path = excitation_fit(folder, side, chain)
        values.update({f"excitation_{side}_c_f": path.values["c"], f"excitation_{side}_g_s": path.values["g"]})
        fits.append(path)
    values.update({"conveyor_zin_r_ohm": zin.values["r"], "conveyor_zin_l_h": zin.values["l"],
                   "conveyor_cin_f": cin, "conveyor_gain": gain.values["gain"],
                   "conveyor_pole_hz": gain.values["pole_hz"], "tia_rt_ohm": tia.values["gain"],
                   "tia_pole1_hz": tia.values["pole1_hz"], "tia_pole2_hz": tia.values["pole2_hz"]})
    fits += [zin, gain, tia]
    return values, fits


def transimpedance(time, output, current, frequency, stop):
    """In-phase output over the motional current's amplitude, over the last whole periods to stop."""
    tone = fit_fundamental(time, output, frequency, stop - FINAL_WINDOW, stop)
    motional = fit_fundamental(time, current, frequency, stop - FINAL_WINDOW, stop)
    if not motional.amplitude > 100 * motional.residual:
        raise MeasureError("the motional current is lost in its own fit residual")
    return tone.amplitude * np.cos(tone.phase - motional.phase) / motional.amplitude


def reference_figures(folder):
    """Transimpedance at resonance, output common mode and wake-up fit of the transistor reference."""
    table = read_table(Path(folder) / "reference.txt", ["en", "outp", "outn", "irm"])
    time = table["time"]
    if time[-1] < REFERENCE_STOP * (1 - 1e-6):
        raise MeasureError(f"the reference run ends at {time[-1]:g} s, before {REFERENCE_STOP:g} s")
    output = table["outp"] - table["outn"]
    enable = rising_edge(time, table["en"], 0.5 * float(np.max(table["en"])))
    final = fit_fundamental(time, output, REFERENCE_FREQUENCY, REFERENCE_STOP - FINAL_WINDOW, REFERENCE_STOP)
    if not final.amplitude > 100 * final.residual:
        raise MeasureError("the reference output is lost in its own fit residual")
    middles, amplitudes, offsets = fit.envelope(time, output, REFERENCE_FREQUENCY, enable, enable + WAKE_WINDOW)
    # Periods where the output still kicks from its wake-up offset hold no tone amplitude.
    calm = np.abs(offsets - final.offset) < KICK_LIMIT * final.amplitude
    # A burst before the output wakes is no part of the rise that a delay and one time constant
    # describe, so the envelope starts at the last quiet period (ff_cold showed 12 % at 0.35 us).
    quiet = np.nonzero(calm & (amplitudes < QUIET_LIMIT * final.amplitude))[0]
    if quiet.size:
        calm[:quiet[-1]] = False
    # A rise with one time constant never passes its final amplitude. A calm period beside an offset
    # jump reads above it, because the jump leaks into its tone fit (1.17 at ff_cold, once the bias
    # tree woke within 0.35 us), so it is taken at the final amplitude.
    shares = np.minimum(amplitudes[calm] / final.amplitude, 1.0)
    wake = fit.fit_wake("wake", middles[calm] - enable, shares, 1 / REFERENCE_FREQUENCY)
    inside = time >= REFERENCE_STOP - FINAL_WINDOW
    return {
        "tz_ohm": transimpedance(time, output, table["irm"], REFERENCE_FREQUENCY, REFERENCE_STOP),
        "vocm_v": float(np.mean(0.5 * (table["outp"] + table["outn"])[inside])),
        "wake": wake,
    }


def write_parameters(path, values, corner):
    names = set(values)
    if names != set(PARAMETERS):
        missing = sorted(set(PARAMETERS) - names)
        unknown = sorted(names - set(PARAMETERS))
        raise MeasureError(f"parameter set is wrong: missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        if not np.isfinite(values[name]):
            raise MeasureError(f"parameter {name} is not finite")
    lines = [f"# Soarelle model parameters at corner {corner}"]
    lines += [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def characterize(folder, header, netlist):
    """Both transistor runs at once, then the parameters, the fits and the reference figures."""
    folder = Path(folder)
    runs = [start_blocks(folder, header, netlist), start_reference(folder, header, netlist)]
    try:
        with ThreadPoolExecutor(len(runs)) as pool:
            for waiting in [pool.submit(run.wait) for run in runs]:
                waiting.result()
    finally:
        for run in runs:
            run.stop()
    values, fits = block_parameters(folder, netlist)
    reference = reference_figures(folder)
    values["vocm_v"] = reference["vocm_v"]
    values["wake_delay_s"] = reference["wake"].values["delay_s"]
    values["wake_tau_s"] = reference["wake"].values["tau_s"]
    fits.append(reference["wake"])
    timing = {run.name: run.seconds for run in runs}
    return values, fits, reference, timing


def write_report(path, fits):
    Path(path).write_text("".join(result.summary() + "\n" for result in fits))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="parameter file, by default in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        values, fits, reference, _ = characterize(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        write_parameters(options.out or folder / PARAMETER_FILE, values, os.environ.get("SIGNOFF_CORNER", "unknown"))
        write_report(folder / "fits.txt", fits)
    except KeyError as missing:
        print(f"characterize: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    print(f"tz_ohm = {reference['tz_ohm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
