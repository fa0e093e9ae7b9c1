import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError
from meas.fit import fit_fundamental, in_phase
from model.run import Model
from model.trim import main as trim_command
from trim.tester import CHECK_FREQUENCY, FIT_FROM, RUN_TIME, trim_and_check

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
RESONANCE = 9.986e6
STEP = 0.5e-9
NOMINAL_SENSOR = {"c0": 5e-12, "rm": 300.0, "lm": 12.7e-3, "cm": 20e-15}


@pytest.fixture(scope="session")
def binary():
    result = subprocess.run(["make", "model"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    if result.returncode != 0:
        pytest.fail(f"make model failed:\n{result.stdout}")
    return ROOT / "build" / "model" / "soarelle_model"


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def phasors(values, code, frequency, sensor, amp_p=0.05, amp_n=0.05):
    """Output and motional-branch phasors of the model's network, solved in the frequency domain."""
    s = 2j * np.pi * frequency

    def pole(name):
        return 1 / (1 + s / (2 * np.pi * values[name]))

    def driver(side, amplitude):
        highpass = s / (s + 2 * np.pi * values[f"driver_{side}_highpass_hz"])
        open_circuit = values[f"driver_{side}_gain"] * highpass * pole(f"driver_{side}_pole_hz") * amplitude
        return open_circuit, 1 / (values[f"driver_{side}_rout_ohm"] + s * values[f"driver_{side}_lout_h"])

    open_p, admittance_p = driver("p", amp_p)
    open_n, admittance_n = driver("n", -amp_n)
    motional = 0
    if "rm" in sensor:
        motional = 1 / (sensor["rm"] + s * sensor.get("lm", 0) + (1 / (s * sensor["cm"]) if "cm" in sensor else 0))
    admittance_sensor = s * sensor["c0"] + motional
    admittance_array = 1 / (values[f"array_r_{code}"] + 1 / (s * values[f"array_c_{code}"]))
    admittance_bottom = 1 / (values[f"bottom_r_{code}"] + 1 / (s * values[f"bottom_c_{code}"]))
    zin = values["conveyor_zin_r_ohm"] + s * values["conveyor_zin_l_h"]
    admittance_ground = s * values["conveyor_cin_f"] + 1 / zin

    # The model differentiates drive_n and the excitations for the coupled currents by a backward
    # difference.
    difference = (1 - np.exp(-s * STEP)) / STEP
    admittance_dummy = values[f"dummy_g_{code}"] + difference * values[f"dummy_c_{code}"]
    paths = sum((values[f"excitation_{side}_g_s"] + difference * values[f"excitation_{side}_c_f"]) * amplitude
                for side, amplitude in (("p", amp_p), ("n", -amp_n)))

    nodal = np.array([[admittance_p + admittance_sensor, 0, -admittance_sensor],
                      [0, admittance_n + admittance_array + admittance_bottom, -admittance_array],
                      [-admittance_sensor, -admittance_array,
                       admittance_sensor + admittance_array + admittance_ground]])
    drive, drive_n, a = np.linalg.solve(nodal, np.array([admittance_p * open_p, admittance_n * open_n, 0]))
    conveyor = values["conveyor_gain"] * pole("conveyor_pole_hz") * (a / zin - admittance_dummy * drive_n + paths)
    out = values["tia_rt_ohm"] * pole("tia_pole1_hz") * pole("tia_pole2_hz") * conveyor
    return out, (drive - a) * motional


def transimpedance(model, name):
    run = model.run(name, 30, RESONANCE, "sensor_dc c0=5p rdc=300")
    out = fit_fundamental(run["time"], run["out"], RESONANCE, FIT_FROM, RUN_TIME)
    current = fit_fundamental(run["time"], run["irm"], RESONANCE, FIT_FROM, RUN_TIME)
    return in_phase(out, current) / current.amplitude


def cancellation(model, code, c0):
    sensor = f"sensor_open c0={c0!r}"
    single = model.output("single", code, CHECK_FREQUENCY, sensor, False)
    both = model.output("both", code, CHECK_FREQUENCY, sensor, True)
    return 20 * np.log10(single.amplitude / both.amplitude)


def analytic_cancellation(values, code, c0):
    single, _ = phasors(values, code, CHECK_FREQUENCY, {"c0": c0}, amp_n=0)
    both, _ = phasors(values, code, CHECK_FREQUENCY, {"c0": c0})
    return 20 * np.log10(abs(single) / abs(both))


# TRANSIMPEDANCE

def analytic_transimpedance():
    out, current = phasors(read_params(PARAMS), 30, RESONANCE, {"c0": 5e-12, "rm": 300.0})
    return (out / current).real


def test_transimpedance_matches_the_analytic_figure(binary, tmp_path):
    expected = analytic_transimpedance()
    assert 1500 < expected < 2100
    assert transimpedance(Model(PARAMS, tmp_path), "tz") == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name, factor", [("tia_rt_ohm", 2.0), ("conveyor_gain", -1.0)])
def test_wrong_gain_is_caught(binary, tmp_path, name, factor):
    values = read_params(PARAMS)
    values[name] *= factor
    model = Model(write_params(tmp_path / "wrong.txt", values), tmp_path)
    assert transimpedance(model, "tz") != pytest.approx(analytic_transimpedance(), rel=0.01)


def test_motional_current_at_resonance(binary, tmp_path):
    # Rm is raised to 3 kohm, so the ring-up settles within the run.
    sensor = {"c0": 5e-12, "rm": 3000.0, "lm": 12.7e-3, "cm": 20e-15}
    resonance = 1 / (2 * np.pi * np.sqrt(sensor["lm"] * sensor["cm"]))
    run = Model(PARAMS, tmp_path).run("resonance", 30, resonance, "sensor c0=5p rm=3k lm=12.7m cm=20f", stop=80e-6)
    current = fit_fundamental(run["time"], run["irm"], resonance, 78e-6, 80e-6)
    _, expected = phasors(read_params(PARAMS), 30, resonance, sensor)

    # The source is a sine, and the fit's phase is that of a cosine.
    assert current.amplitude == pytest.approx(abs(expected), rel=0.01)
    assert np.degrees(current.phase - np.angle(expected) + np.pi / 2) == pytest.approx(0, abs=0.3)


# CANCELLATION AND TRIM

def matching_c0(values, code):
    """C0 that the array cancels at a code, less what the dummy input takes of it."""
    return values[f"array_c_{code}"] - values[f"dummy_c_{code}"]


def test_cancellation_peaks_at_the_matching_code(binary, tmp_path):
    values = read_params(PARAMS)
    model = Model(PARAMS, tmp_path)
    c0 = matching_c0(values, 30)
    matched = cancellation(model, 30, c0)
    assert matched == pytest.approx(analytic_cancellation(values, 30, c0), abs=0.05)

    # The quadrature of the array's 50 ohm (w*R*C) and of the bottom load through the follower's
    # resistance holds the peak to about 35 dB at 10 MHz.
    for code in (27, 33):
        assert matched > cancellation(model, code, c0) + 3


def test_cancellation_is_deep_with_a_small_array_resistance(binary, tmp_path):
    values = read_params(PARAMS)
    # The bottom load and the dummy's conductance add quadrature of their own, so they are left out.
    values.update({f"array_r_{code}": 5.0 for code in range(64)})
    values.update({f"bottom_c_{code}": 1e-18 for code in range(64)})
    values.update({f"dummy_g_{code}": 0.0 for code in range(64)})
    model = Model(write_params(tmp_path / "small_r.txt", values), tmp_path)
    c0 = matching_c0(values, 30)
    matched = cancellation(model, 30, c0)
    assert matched > 50
    for code in (28, 32):
        assert matched > cancellation(model, code, c0) + 15


def best_code(values):
    """The code with the deepest cancellation of C0 alone at 10 MHz, which the corrected search aims at."""
    depths = [analytic_cancellation(values, code, NOMINAL_SENSOR["c0"]) for code in range(64)]
    return int(np.argmax(depths))


def test_trim_search_picks_the_best_code(binary, tmp_path):
    values = read_params(PARAMS)
    best = best_code(values)
    # The dummy input takes 71 fF, about 1.5 units, of the compensation at code 30.
    assert best == 32
    figures = trim_and_check(Model(PARAMS, tmp_path), {"c0": "5p", "rm": "300", "lm": "12.7m", "cm": "20f"})
    assert figures["code"] == best
    assert figures["cancel_db"] == pytest.approx(analytic_cancellation(values, best, 5e-12), abs=0.1)


@pytest.mark.parametrize("scale, shift", [(0.0, -2), (-1.0, -3), (2.0, 2)])
def test_dummy_input_moves_the_pick(binary, tmp_path, scale, shift):
    values = read_params(PARAMS)
    values.update({f"dummy_c_{code}": scale * values[f"dummy_c_{code}"] for code in range(64)})
    best = best_code(values)
    assert best == best_code(read_params(PARAMS)) + shift
    figures = trim_and_check(Model(write_params(tmp_path / "dummy.txt", values), tmp_path),
                             {"c0": "5p", "rm": "300", "lm": "12.7m", "cm": "20f"})
    assert figures["code"] == best


@pytest.mark.parametrize("names, factor", [(["bottom_c_{code}"], 4.0), (["dummy_g_{code}"], -20.0),
                                           (["excitation_p_g_s"], -10.0), (["excitation_n_g_s"], 10.0),
                                           (["excitation_p_c_f"], 40.0)])
def test_driven_side_terms_reach_the_residual(binary, tmp_path, names, factor):
    values = read_params(PARAMS)
    for name in names:
        values.update({name.format(code=code): factor * values[name.format(code=code)] for code in range(64)})
    model = Model(write_params(tmp_path / "changed.txt", values), tmp_path)
    c0 = values["array_c_31"]
    expected = analytic_cancellation(values, 31, c0)
    assert expected != pytest.approx(analytic_cancellation(read_params(PARAMS), 31, c0), abs=0.5)
    assert cancellation(model, 31, c0) == pytest.approx(expected, abs=0.05)


# WAKE-UP

def test_output_follows_the_wake_envelope(binary, tmp_path):
    values = read_params(PARAMS)
    model = Model(PARAMS, tmp_path)
    awake = model.run("awake", 30, CHECK_FREQUENCY, "sensor_dc c0=5p rdc=300")
    t_en = 0.2e-6
    waking = model.run("waking", 30, CHECK_FREQUENCY, "sensor_dc c0=5p rdc=300", t_en=t_en)
    since = waking["time"] - t_en - values["wake_delay_s"]
    envelope = np.where(since > 0, 1 - np.exp(-np.clip(since, 0, None) / values["wake_tau_s"]), 0.0)
    assert np.max(np.abs(waking["out"] - envelope * awake["out"])) < 1e-6
    assert np.all(waking["out"][since <= 0] == 0)
    assert np.allclose(waking["outp"] + waking["outn"], 2 * values["vocm_v"])


# FAULTS

@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("tia_pole2_hz")], "tia_pole2_hz is missing"),
    (lambda lines: lines + ["tia_pole3_hz 1e9"], "unknown parameter tia_pole3_hz"),
    (lambda lines: lines + ["array_c_5 3.8e-12"], "array_c_5 is given twice"),
    (lambda lines: [line for line in lines if not line.startswith("dummy_g_7 ")], "dummy_g_7 is missing"),
    (lambda lines: [line for line in lines if not line.startswith("excitation_n_c_f")], "excitation_n_c_f is missing"),
    (lambda lines: [line.replace("bottom_r_9 300", "bottom_r_9 -300") for line in lines], "must be zero or more"),
    (lambda lines: [line.replace("vocm_v 0.9", "vocm_v 0.9V") for line in lines], "not a number"),
    (lambda lines: [line.replace("conveyor_zin_r_ohm 25", "conveyor_zin_r_ohm 25 30") for line in lines],
     "one name and one value"),
    (lambda lines: [line.replace("wake_tau_s 0.25e-6", "wake_tau_s 0") for line in lines], "must be positive"),
])
def test_bad_parameter_file_fails(binary, tmp_path, change, message):
    path = tmp_path / "broken_params.txt"
    path.write_text("\n".join(change(PARAMS.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match="exit 2"):
        Model(path, tmp_path).run("bad", 30, CHECK_FREQUENCY, "sensor_open c0=5p")
    assert message in (tmp_path / "bad.log").read_text()
    assert not (tmp_path / "bad.txt").exists()


def test_missing_binary_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model binary"):
        Model(PARAMS, tmp_path, binary=tmp_path / "soarelle_model")


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(MeasureError, match="no such parameter file"):
        Model(tmp_path / "none.txt", tmp_path)


@pytest.mark.parametrize("sensor", ["sensor_open c0=5p rm=300", "sensor c0=5p rm=300 lm=12.7m", "sensor_dc c0=5p",
                                    "sensor_dc c0=five rdc=300", "sensor_short c0=5p", "sensor_open c0=5p c0=6p"])
def test_garbled_sensor_fails(binary, tmp_path, sensor):
    with pytest.raises(MeasureError):
        Model(PARAMS, tmp_path).run("garbled", 30, CHECK_FREQUENCY, sensor)


@pytest.mark.parametrize("change", [{"code": "64"}, {"code": "3.0"}, {"frequency": "ten"}, {"stop": "-1e-6"},
                                    {"sensor": "shorted"}, {"rm": "300"}, {"bogus": "1"}, {"out": None}])
def test_bad_argument_exits_non_zero(binary, tmp_path, change):
    arguments = {"params": str(PARAMS), "out": "table.txt", "code": "30", "frequency": "10e6", "amp_p": "0.05",
                 "amp_n": "0.05", "stop": "1.5e-6", "t_en": "-1", "sensor": "open", "c0": "5e-12"}
    arguments.update(change)
    command = [str(binary)] + [f"+{name}={value}" for name, value in arguments.items() if value is not None]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "soarelle_model:" in result.stderr
    assert not (tmp_path / "table.txt").exists()


def test_trim_command_reads_the_sensor_from_signoff(binary, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_C0", "4.25p")
    assert trim_command([str(PARAMS), "--folder", str(tmp_path)]) == 0
    low = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    monkeypatch.setenv("SIGNOFF_C0", "5.75p")
    assert trim_command([str(PARAMS), "--folder", str(tmp_path)]) == 0
    high = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(high["code"]) - int(low["code"]) == pytest.approx(1.5e-12 / 46e-15, abs=2)


def test_trim_command_without_parameters_fails(tmp_path):
    assert trim_command([str(tmp_path / "missing.txt"), "--folder", str(tmp_path)]) == 1
