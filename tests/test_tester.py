import numpy as np
import pytest

from meas import MeasureError
from meas.fit import fit_fundamental, fit_tone
from trim.search import Search, TrimError
from trim.tester import FIT_FROM, RUN_TIME, TRIM_FREQUENCY, sensor_values

from tests.test_search import FIXED, UNIT, Array


def test_sensor_follows_signoff_parameters():
    values = sensor_values({"SIGNOFF_C0": "3.8p", "SIGNOFF_RM": "1k"})
    assert values == {"c0": "3.8p", "rm": "1k", "lm": "12.7m", "cm": "20f"}


def test_sensor_defaults_to_the_nominal_model():
    assert sensor_values({}) == {"c0": "5p", "rm": "300", "lm": "12.7m", "cm": "20f"}


@pytest.mark.parametrize("text", ["", "five", "3.8p; .include x", "1e-12 2"])
def test_garbled_parameter_fails(text):
    with pytest.raises(MeasureError, match="SIGNOFF_C0"):
        sensor_values({"SIGNOFF_C0": text})


def output_wave(amplitude, phase, distortion=0.0, noise=0.0, seed=5):
    time = np.arange(0, RUN_TIME + 0.25e-9, 0.25e-9)
    angle = 2 * np.pi * TRIM_FREQUENCY * time + phase
    value = amplitude * (np.cos(angle) + distortion * np.cos(2 * angle) + distortion * np.cos(3 * angle))
    value += noise * np.random.default_rng(seed).standard_normal(time.size)
    return time, value


def test_distorted_tone_passes_the_guard():
    array = Array(FIXED + 30.4 * UNIT)
    time, value = output_wave(array.reference().amplitude, 0.3, distortion=0.03)
    reference = fit_fundamental(time, value, TRIM_FREQUENCY, FIT_FROM, RUN_TIME)
    assert reference.amplitude == pytest.approx(array.reference().amplitude, rel=1e-3)
    assert Search(lambda: reference, array.measure).run() == 30

    # The fundamental alone leaves the harmonics in the residual, under the guard's factor of 100.
    alone = fit_tone(time, value, TRIM_FREQUENCY, FIT_FROM, RUN_TIME)
    with pytest.raises(TrimError, match="missing waveform"):
        Search(lambda: alone, array.measure).run()


def test_missing_waveform_still_fails():
    array = Array(FIXED + 30.4 * UNIT)
    time, value = output_wave(0.0, 0.3, noise=1e-4)
    reference = fit_fundamental(time, value, TRIM_FREQUENCY, FIT_FROM, RUN_TIME)
    with pytest.raises(TrimError, match="missing waveform"):
        Search(lambda: reference, array.measure).run()
