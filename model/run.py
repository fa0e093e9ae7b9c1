import subprocess
from pathlib import Path

from meas import MeasureError
from meas.fit import fit_fundamental
from meas.wave import read_table
from trim.tester import FIT_FROM, RUN_TIME, fitted_cancellation, spice_value

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "soarelle_model"
AMPLITUDE = 0.05

# subcircuit of benches/sensor.sp, the binary's +sensor and the values each takes
SENSORS = {
    "sensor": ("full", {"c0": "c0", "rm": "rm", "lm": "lm", "cm": "cm"}),
    "sensor_open": ("open", {"c0": "c0"}),
    "sensor_dc": ("dc", {"c0": "c0", "rdc": "rm"}),
}


def sensor_arguments(sensor):
    """The binary's sensor plusargs for a sensor line as the trim tester writes it."""
    words = sensor.split()
    if not words or words[0].lower() not in SENSORS:
        raise MeasureError(f"{sensor!r}: not one of {', '.join(SENSORS)}")
    kind, names = SENSORS[words[0].lower()]
    values = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        name = name.lower()
        if not equals or name not in names or name in values:
            raise MeasureError(f"{sensor!r}: {word!r} is not one of {', '.join(names)} given once")
        values[name] = spice_value(text)

    # Every value is required, because a default here could differ from the subcircuit's own.
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{sensor!r}: no value for {', '.join(missing)}")
    return [f"+sensor={kind}"] + [f"+{names[name]}={values[name]:.17g}" for name in names]


class Model:
    """Runs of the real-number model in one folder, one process a run."""

    def __init__(self, params_path, folder, binary=None, excitation=None):
        self.params = Path(params_path).resolve()
        excitation = excitation or {}
        self.amp_p = spice_value(excitation["amp_p"]) if "amp_p" in excitation else AMPLITUDE
        self.amp_n = spice_value(excitation["amp_n"]) if "amp_n" in excitation else AMPLITUDE
        self.folder = Path(folder)
        self.binary = Path(binary) if binary is not None else BINARY
        if not self.binary.is_file():
            raise MeasureError(f"{self.binary}: no model binary; build it with make model")
        if not self.params.is_file():
            raise MeasureError(f"{self.params}: no such parameter file")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, code, frequency, sensor, amp_p=AMPLITUDE, amp_n=AMPLITUDE, stop=RUN_TIME,
            t_en=None):
        table = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"

        # A table left by an earlier run must never stand in for a failed one.
        table.unlink(missing_ok=True)

        command = [str(self.binary), f"+params={self.params}", f"+out={table.name}", f"+code={code}",
                   f"+frequency={frequency:.17g}", f"+amp_p={amp_p:.17g}", f"+amp_n={amp_n:.17g}",
                   f"+stop={stop:.17g}", f"+t_en={-1.0 if t_en is None else t_en:.17g}"]
        command += sensor_arguments(sensor)
        result = subprocess.run(command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, check=False)
        log.write_text(" ".join(command) + "\n" + result.stdout)
        if result.returncode != 0:
            reason = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no message"
            raise MeasureError(f"{name}: the model failed (exit {result.returncode}): {reason}; see {log}")

        columns = read_table(table, ["outp", "outn", "irm"])
        return {"time": columns["time"], "out": columns["outp"] - columns["outn"],
                "outp": columns["outp"], "outn": columns["outn"], "irm": columns["irm"]}

    def output(self, name, code, frequency, sensor, both_phases):
        run = self.run(name, code, frequency, sensor, amp_p=self.amp_p, amp_n=self.amp_n if both_phases else 0.0,
                       stop=RUN_TIME)
        return fit_fundamental(run["time"], run["out"], frequency, FIT_FROM, RUN_TIME)

    def cancellation(self, name, code, frequency, sensor):
        return fitted_cancellation(self, name, code, frequency, sensor)
