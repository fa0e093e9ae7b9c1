import re

import numpy as np
import pytest

from meas import MeasureError
from meas.fit import fit_fundamental, fit_tone
from trim.search import Search, TrimError
from trim.tester import (FIT_FROM, RUN_TIME, TRIM_FREQUENCY, Bench, Session, check_ratio, excitation_values,
                         sensor_values, trim_and_check)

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


# EXCITATION FROM THE BENCH

def test_excitation_follows_signoff_parameters():
    assert excitation_values({}) == {"amp_p": "50m", "amp_n": "50m"}
    assert excitation_values({"SIGNOFF_AMP_N": "0.0495"}) == {"amp_p": "50m", "amp_n": "0.0495"}
    with pytest.raises(MeasureError, match="SIGNOFF_AMP_P"):
        excitation_values({"SIGNOFF_AMP_P": "half"})


def spice(text):
    scale = {"m": 1e-3, "p": 1e-12, "f": 1e-15, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class IdealSession:
    """Stands for the tester's pipe-mode ngspice: an ideal array whose output is the net current at A.

    The sensor is the whole Butterworth-Van Dyke model of the session's deck.
    """

    def __init__(self, folder, name, deck):
        self.folder, self.deck, self.blocks = folder, deck, []
        values = {name: spice(text) for name, text in re.findall(r"\b(c0|rm|lm|cm|amp_p)=(\S+)", deck)}
        self.c0, self.amp_p = values["c0"], values["amp_p"]
        self.rm, self.lm, self.cm = values["rm"], values["lm"], values["cm"]

    def command(self, lines):
        self.blocks.append(lines)
        text = "\n".join(lines)
        trims = dict(re.findall(r"alter vtrim(\d) dc = (\S+)", text))
        if not trims:
            return ""
        code = sum(1 << int(bit) for bit, value in trims.items() if float(value) > 0)
        start, amplitude, frequency = re.search(r"alter @vexc_n\[sin\] = \[ (\S+) (\S+) (\S+) \]", text).groups()
        omega = 2 * np.pi * float(frequency)
        motional = 1 / (self.rm + 1j * omega * self.lm + 1 / (1j * omega * self.cm)) / (1j * omega)
        residual = (self.c0 + motional) * self.amp_p + (FIXED + code * UNIT) * float(amplitude)
        time = np.arange(0, RUN_TIME + 0.25e-9, 0.25e-9)
        out = 1e9 * abs(residual) * np.cos(omega * time + 0.3 + np.angle(residual))
        rows = "\n".join(f"{t:.9e} {v:.9e} 0" for t, v in zip(time, out))
        name = re.search(r"wrdata (\S+) ", text).group(1)
        (self.folder / name).write_text("time out_p out_n\n" + rows + "\n")
        return ""

    def close(self):
        pass


class IdealMacro(Bench):
    """The tester's runs on an ideal array: the search through IdealSession, the AC check here."""

    sessions = IdealSession

    def __init__(self, folder, excitation=None):
        (folder / "header.spice").write_text(".param vdd=1.8\n")
        (folder / "netlist.spice").write_text("* empty\n")
        super().__init__(folder, folder / "header.spice", folder / "netlist.spice", excitation)
        self.checks = []

    def session_for(self, frequency, sensor):
        session = super().session_for(frequency, sensor)
        self.last_session = session
        return session

    def simulate(self, name, deck):
        values = dict(re.findall(r"\b(code|amp_p|amp_n|c0)=(\S+)", deck))
        self.checks.append(values)
        c0, code = spice(values["c0"]), int(values["code"])
        amp_p, amp_n = spice(values["amp_p"]), spice(values["amp_n"])
        single = 1e9 * c0 * amp_p
        both = 1e9 * abs(c0 * amp_p - (FIXED + code * UNIT) * amp_n)
        return f"single = {single:.6e}\nboth = {both:.6e}\n"


def test_trim_sees_the_benchs_excitation(tmp_path):
    # With EXC_N 1 % low the array must give 1 % more capacitance: 5 pF at 50 mV needs code 30.4,
    # at 49.5 mV code 31.5, so a tester that forced 50 mV would pick 30 and leave about 31 dB.
    sensor = sensor_values({})
    nominal = trim_and_check(IdealMacro(tmp_path), sensor)
    low = IdealMacro(tmp_path, excitation_values({"SIGNOFF_AMP_N": "49.5m"}))
    figures = trim_and_check(low, sensor)
    assert nominal["code"] == 30
    assert figures["code"] == 32
    assert figures["cancel_db"] == pytest.approx(20 * np.log10(5.0 / abs(5.0 - (3.6 + 32 * 0.046) * 0.99)), abs=0.01)
    assert low.checks == [{"code": "32", "amp_p": "50m", "amp_n": "49.5m", "c0": "5p"}]

    # every transient of the search runs in one session, EXC_N off for the reference only
    amplitudes = [re.search(r"\[ \S+ (\S+) ", line).group(1) for lines in low.last_session.blocks
                  for line in lines if line.startswith("alter @vexc_n")]
    assert amplitudes[0] == "0" and set(amplitudes[1:]) == {"-0.0495"}
    assert len(amplitudes) == figures["transients"]


def test_trim_takes_the_motional_branch_out(tmp_path):
    # C0 at 17.7 LSB needs code 18 at 10 MHz, where the check opens the motional branch. At 13 MHz
    # the branch reads about 29 fF below C0, which without the correction lands on code 17.
    c0 = FIXED + 17.7 * UNIT
    for f0 in (9.7e6, 10.3e6):
        inductance = 1 / ((2 * np.pi * f0) ** 2 * 20e-15)
        sensor = sensor_values({"SIGNOFF_C0": f"{c0 * 1e12:.6g}p", "SIGNOFF_LM": f"{inductance * 1e3:.6g}m"})
        macro = IdealMacro(tmp_path)
        figures = trim_and_check(macro, sensor, neighbours=True)
        assert figures["code"] == figures["best_code"] == 18
        assert figures["cancel_db"] == pytest.approx(20 * np.log10(c0 / (0.3 * UNIT)), abs=0.01)
        assert figures["cancel_below_db"] < figures["cancel_db"] and figures["cancel_above_db"] < figures["cancel_db"]
        assert [check["code"] for check in macro.checks] == ["18", "17", "19"]


def test_session_block_fails_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "broken.sp"
    session = Session(tmp_path, "broken", "Broken deck\nr1 a 0 1k\n.end\n")
    try:
        assert "No. of Data Rows" not in session.command(["set wr_vecnames"])
        with pytest.raises(MeasureError, match="block 2"):
            session.command(["tran 1n 10n", "wrdata missing.txt v(nowhere)"])
    finally:
        session.close()


def test_check_ratio_reads_the_printed_amplitudes():
    assert check_ratio("noise\nsingle = 3.1e-02\nboth = 3.1e-04\n") == pytest.approx(40)
    assert check_ratio("single = 3.1e-04\nboth = 3.1e-02\n") == pytest.approx(-40)


@pytest.mark.parametrize("log", ["", "single = 3.1e-02\n", "single = 0\nboth = 1e-3\n",
                                 "single = 1e-2\nboth = 0.000e+00\n", "single = nan\nboth = 1e-3\n"])
def test_check_without_both_amplitudes_fails(log):
    with pytest.raises(MeasureError, match="check"):
        check_ratio(log)


def test_neighbours_name_a_better_code_than_the_pick(tmp_path, monkeypatch):
    # Without the correction the search lands on 17 from 17.7 LSB, and the check beside it must
    # then name 18 as the deeper code.
    monkeypatch.setattr("trim.tester.motional_correction", lambda frequency: 0.0)
    c0 = FIXED + 17.7 * UNIT
    sensor = sensor_values({"SIGNOFF_C0": f"{c0 * 1e12:.6g}p"})
    figures = trim_and_check(IdealMacro(tmp_path), sensor, neighbours=True)
    assert figures["code"] == 17
    assert figures["best_code"] == 18
    assert figures["cancel_above_db"] > figures["cancel_db"] > figures["cancel_below_db"]
