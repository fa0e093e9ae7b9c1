import numpy as np
import pytest

from meas import MeasureError
from meas.settle import running, settle_time
from meas.wake import wake_figures

FREQUENCY = 10e6
ENABLE = 1e-6


def wake_run(tau_cm=0.3e-6, tau_amp=0.4e-6, amplitude=0.3, current=150e-6, stop=9.2e-6, step=0.5e-9,
             sign=1.0, dead=False, final_cm=0.9, offset=0.0):
    """A macro whose common mode and tone settle exponentially after EN, with known answers."""
    time = np.arange(0, stop, step)
    after = np.clip(time - ENABLE, 0, None)
    on = time >= ENABLE
    common = np.where(on, final_cm - 0.2 * np.exp(-after / tau_cm), 0.0)
    envelope = np.where(on, amplitude * (1 - np.exp(-after / tau_amp)), 0.0)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    differential = (0.0 * time if dead else sign * envelope * carrier) + offset
    return {
        "time": time,
        "en": np.where(on, 1.8, 0.0),
        "outp": common + differential / 2,
        "outn": common - differential / 2,
        "irm": current * carrier + 20e-6,
        "inp": 0.9 + 0.01 * carrier,
        "inn": 0.9 - 0.01 * carrier,
        "vdd": 1.8 + 0.0 * time,
    }


def expected_time(tau, start, tolerance):
    return tau * np.log(start / tolerance)


def test_known_settling():
    figures = wake_figures(wake_run(), FREQUENCY)
    assert figures["t_cm_us"] == pytest.approx(expected_time(0.3, 0.2, 0.010), abs=0.12)
    assert figures["t_amp_us"] == pytest.approx(expected_time(0.4, 1.0, 0.01), abs=0.12)
    assert figures["tz_res_ohm"] == pytest.approx(0.3 / 150e-6, rel=1e-3)
    assert figures["idc_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["cm_offset_mv"] < 0.1


@pytest.mark.parametrize("final_cm", [0.925, 0.875])
def test_output_common_mode_offset_either_side(final_cm):
    figures = wake_figures(wake_run(final_cm=final_cm), FREQUENCY)
    assert figures["cm_offset_mv"] == pytest.approx(25, abs=0.1)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_differential_offset_keeps_its_sign(offset):
    figures = wake_figures(wake_run(offset=offset), FREQUENCY)
    assert figures["out_offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)


def test_slower_settling_is_seen_in_both_orders():
    slow_cm = wake_run(tau_cm=0.6e-6, tau_amp=0.2e-6)
    slow_amp = wake_run(tau_cm=0.2e-6, tau_amp=0.6e-6)
    first, second = wake_figures(slow_cm, FREQUENCY), wake_figures(slow_amp, FREQUENCY)
    assert first["t_cm_us"] > 1.5 * first["t_amp_us"]
    assert second["t_amp_us"] > 1.5 * second["t_cm_us"]


def test_inverted_output_gives_negative_transimpedance():
    assert wake_figures(wake_run(sign=-1.0), FREQUENCY)["tz_res_ohm"] < 0


def test_dead_output_fails():
    with pytest.raises(MeasureError):
        wake_figures(wake_run(dead=True), FREQUENCY)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        wake_figures(wake_run(stop=6e-6), FREQUENCY)


def test_enable_that_never_rises_fails():
    run = wake_run()
    run["en"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        wake_figures(run, FREQUENCY)


def test_running_amplitude_of_a_known_tone():
    time = np.arange(0, 2e-6 + 0.25e-9, 0.25e-9)
    ends, mean, amplitude = running(time, 0.5 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0, 2e-6)
    assert np.allclose(mean, 0.5, atol=1e-4)
    assert np.allclose(amplitude, 0.2, rtol=1e-3)


def test_last_excursion_counts_not_the_first_entry():
    ends = np.linspace(0, 5e-6, 501)
    series = np.where((ends > 2e-6) & (ends < 2.5e-6), 1.0, 0.0)
    assert settle_time(ends, series, 0.0, 0.1, 0.0) == pytest.approx(2.49e-6, abs=1e-8)

