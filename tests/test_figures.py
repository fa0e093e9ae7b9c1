import numpy as np
import pytest

from meas import MeasureError
from meas.figures import cancellation, readout, startup, swing

FREQUENCY = 10e6


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def startup_run(folder, tau_cm=0.4e-6, tau_current=0.2e-6, ramp=1e-6, stop=30e-6):
    time = np.arange(0, stop, 5e-9)
    supply = 1.8 * np.clip(time / ramp, 0, 1)
    after = np.clip(time - ramp, 0, None)
    common = 0.9 - 0.5 * np.exp(-after / tau_cm)
    current = 4.5e-3 * (1 - np.exp(-after / tau_current))
    write(folder / "startup.txt", ["time", "vdd", "outp", "outn", "idd"], [time, supply, common, common, current])


def test_startup_known_times(tmp_path):
    startup_run(tmp_path)
    figures = startup(tmp_path)
    assert figures["t_cm_us"] == pytest.approx(0.4 * np.log(0.5 / 0.01), abs=0.02)
    assert figures["t_idd_us"] == pytest.approx(0.2 * np.log(100), abs=0.02)
    assert figures["t_us"] == pytest.approx(max(figures["t_cm_us"], figures["t_idd_us"]))


def test_startup_worst_of_both_in_either_order(tmp_path):
    startup_run(tmp_path, tau_cm=0.2e-6, tau_current=0.6e-6)
    first = startup(tmp_path)
    startup_run(tmp_path, tau_cm=0.6e-6, tau_current=0.2e-6)
    second = startup(tmp_path)
    assert first["t_us"] == pytest.approx(first["t_idd_us"])
    assert second["t_us"] == pytest.approx(second["t_cm_us"])


def test_startup_run_too_short_fails(tmp_path):
    startup_run(tmp_path, stop=15e-6)
    with pytest.raises(MeasureError):
        startup(tmp_path)


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup(tmp_path)


def readout_run(folder, tz=1940.0, current=50e-6, sign=1.0, quadrature=0.02):
    time = np.arange(0, 25e-6 + 0.5e-9, 0.5e-9)
    envelope = 1 - np.exp(-time / 25e-6)
    phase = 2 * np.pi * FREQUENCY * time
    motional = current * envelope * np.cos(phase)
    output = sign * tz * motional + quadrature * envelope * np.sin(phase)
    write(folder / "readout.txt", ["time", "outp", "outn", "imotional", "tone_frequency"],
          [time, 0.9 + output / 2, 0.9 - output / 2, motional, np.full_like(time, FREQUENCY)])


def test_readout_in_phase_ratio(tmp_path):
    readout_run(tmp_path)
    assert readout(tmp_path)["tz_res_ohm"] == pytest.approx(1940, rel=2e-3)


def test_readout_factor_and_sign(tmp_path):
    readout_run(tmp_path, tz=3880.0)
    assert readout(tmp_path)["tz_res_ohm"] == pytest.approx(3880, rel=2e-3)
    readout_run(tmp_path, sign=-1.0)
    assert readout(tmp_path)["tz_res_ohm"] == pytest.approx(-1940, rel=2e-3)


def test_readout_without_its_frequency_fails(tmp_path):
    time = np.arange(0, 25e-6, 0.5e-9)
    write(tmp_path / "readout.txt", ["time", "outp", "outn", "imotional"], [time, time, time, time])
    with pytest.raises(MeasureError):
        readout(tmp_path)


def cancellation_run(folder, single, both):
    time = np.arange(0, 2e-6 + 0.5e-9, 0.5e-9)
    phase = 2 * np.pi * FREQUENCY * time
    for name, amplitude in (("single", single), ("both", both)):
        output = amplitude * np.cos(phase + 0.4)
        write(folder / f"{name}.txt", ["time", "outp", "outn"], [time, 0.9 + output / 2, 0.9 - output / 2])


def test_cancellation_known_ratio(tmp_path):
    cancellation_run(tmp_path, 0.031, 0.00031)
    assert cancellation(tmp_path, FREQUENCY, 1e-6, 2e-6) == pytest.approx(40, abs=0.01)
    cancellation_run(tmp_path, 0.00031, 0.031)
    assert cancellation(tmp_path, FREQUENCY, 1e-6, 2e-6) == pytest.approx(-40, abs=0.01)


def test_cancellation_dead_output_fails(tmp_path):
    cancellation_run(tmp_path, 0.0, 0.0)
    with pytest.raises(MeasureError):
        cancellation(tmp_path, FREQUENCY, 1e-6, 2e-6)


def swing_run(folder, small_tz=1910.0, large_tz=1890.0, second=0.0, dead=False):
    time = np.arange(0, 3e-6 + 0.5e-9, 0.5e-9)
    phase = 2 * np.pi * FREQUENCY * time
    for name, peak, dc, tz in (("small", 10e-6, 0.0, small_tz), ("large", 167e-6, 70e-6, large_tz)):
        current = dc + peak * np.sin(phase)
        harmonic = second * tz * peak * np.sin(2 * phase) if name == "large" else 0.0
        output = 0.0 * time if dead else tz * current + harmonic
        write(folder / f"swing_{name}.txt", ["time", "outp", "outn", "itest"],
              [time, 0.9 + output / 2, 0.9 - output / 2, current])


def test_swing_known_compression(tmp_path):
    swing_run(tmp_path)
    figures = swing(tmp_path, FREQUENCY)
    assert figures["tz_small_ohm"] == pytest.approx(1910, rel=1e-3)
    assert figures["tz_large_ohm"] == pytest.approx(1890, rel=1e-3)
    assert figures["tz_change_pct"] == pytest.approx(100 * 20 / 1910, rel=1e-2)
    assert figures["h2_pct"] < 0.01


def test_swing_change_is_a_magnitude_in_both_orders(tmp_path):
    swing_run(tmp_path, small_tz=1900.0, large_tz=950.0)
    compressed = swing(tmp_path, FREQUENCY)["tz_change_pct"]
    swing_run(tmp_path, small_tz=950.0, large_tz=1900.0)
    expanded = swing(tmp_path, FREQUENCY)["tz_change_pct"]
    assert compressed == pytest.approx(50, rel=1e-3)
    assert expanded == pytest.approx(100, rel=1e-3)


def test_swing_second_harmonic(tmp_path):
    swing_run(tmp_path, second=0.03)
    assert swing(tmp_path, FREQUENCY)["h2_pct"] == pytest.approx(3.0, rel=5e-3)


def test_swing_dead_output_fails(tmp_path):
    swing_run(tmp_path, dead=True)
    with pytest.raises(MeasureError):
        swing(tmp_path, FREQUENCY)
