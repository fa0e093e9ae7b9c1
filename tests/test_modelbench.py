import re

import numpy as np
import pytest

from meas.fit import Tone
from model import bench, characterize
from trim.search import TrimError, apparent_capacitance
from trim.tester import fitted_cancellation

UNIT = 46e-15
FIXED = 3.6e-12


class StandIn:
    """A model with a fixed transimpedance and an ideal array.

    The full sensor adds its motional branch at the nominal resonance, which the search's
    correction takes out exactly, so each pick is the code nearest to C0.
    """

    def __init__(self, transimpedance=2000.0, fixed=FIXED):
        self.transimpedance, self.fixed, self.sensors = transimpedance, fixed, []

    def run(self, name, code, frequency, sensor, amp_p=0.05, amp_n=0.05, stop=1.5e-6, t_en=None):
        time = np.arange(0, stop + 0.25e-9, 0.5e-9)
        current = 117e-6 * np.cos(2 * np.pi * frequency * time)
        return {"time": time, "out": self.transimpedance * current, "irm": current}

    def output(self, name, code, frequency, sensor, both_phases):
        self.sensors.append(sensor)
        c0 = float(re.search(r"c0=([0-9.]+)p", sensor).group(1)) * 1e-12
        if sensor.startswith("sensor "):
            c0 += apparent_capacitance(frequency)
        residual = c0 - self.fixed - code * UNIT if both_phases else c0
        return Tone(abs(residual) * 1e9, 0.3 if residual >= 0 else 0.3 + np.pi, 0.9, 0.0)

    def cancellation(self, name, code, frequency, sensor):
        return fitted_cancellation(self, name, code, frequency, sensor)


def expected_range():
    least = np.inf
    for c0 in bench.TRIM_C0:
        position = (c0 - FIXED) / UNIT
        code = int(np.floor(position)) if position - np.floor(position) < 0.5 else int(np.ceil(position))
        least = min(least, 20 * np.log10(c0 / abs(c0 - FIXED - code * UNIT)))
    return least


def test_model_transimpedance_keeps_factor_and_sign():
    assert bench.model_transimpedance(StandIn(2000.0)) == pytest.approx(2000.0, rel=1e-6)
    assert bench.model_transimpedance(StandIn(4000.0)) == pytest.approx(4000.0, rel=1e-6)
    assert bench.model_transimpedance(StandIn(-2000.0)) == pytest.approx(-2000.0, rel=1e-6)


def test_model_run_without_current_fails():
    class Broken(StandIn):
        def run(self, *arguments, **options):
            result = super().run(*arguments, **options)
            del result["irm"]
            return result

    with pytest.raises(characterize.MeasureError, match="no irm"):
        bench.model_transimpedance(Broken())


def test_trim_range_is_the_least_cancellation_over_the_grid():
    model = StandIn()
    notes = []
    assert bench.trim_range(model, notes.append) == pytest.approx(expected_range(), abs=1e-6)
    assert len(notes) == len(bench.TRIM_C0) * len(bench.TRIM_F0)
    for f0 in bench.TRIM_F0:
        assert any(f"lm={bench.sensor_at(5e-12, f0)['lm']} " in sensor for sensor in model.sensors)


def test_failed_search_fails_the_range_after_the_whole_grid():
    notes = []
    with pytest.raises(TrimError, match="failed at 6 of 33 points, first at C0 3.750 pF, f0 9.7 MHz"):
        bench.trim_range(StandIn(fixed=4.0e-12), notes.append)
    assert len(notes) == 33
    assert sum("out of range" in text for text in notes) == 6


def test_sensor_for_a_resonance():
    sensor = bench.sensor_at(5e-12, 10e6)
    assert sensor["c0"] == "5p" and sensor["rm"] == "300" and sensor["cm"] == "20f"
    assert 1 / (2 * np.pi * np.sqrt(float(sensor["lm"]) * 20e-15)) == pytest.approx(10e6, rel=1e-8)


def test_transistor_search_without_a_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(characterize.MeasureError, match="no such file"):
        bench.trim_transistors(tmp_path / "trim", tmp_path / "header.spice", tmp_path / "cells.spice")
