import numpy as np
import pytest

from meas import MeasureError
from meas.loop import GROUPS, loop_gain, main, phase_margin

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain):
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[index]))


@pytest.mark.parametrize("second", [20e6, 100e6, 1e9])
def test_two_pole_margin(second):
    gain = two_pole(1000, 1e5, second)
    assert phase_margin(FREQUENCY, gain) == pytest.approx(analytic_margin(gain), abs=1.5)


def test_lower_margin_is_lower_in_both_orders():
    good, poor = two_pole(1000, 1e5, 1e9), two_pole(1000, 1e5, 20e6)
    assert phase_margin(FREQUENCY, good) > phase_margin(FREQUENCY, poor) + 30
    assert phase_margin(FREQUENCY, poor) < phase_margin(FREQUENCY, good) - 30


def test_tian_probe_recovers_a_known_loop():
    """A loop of gain T driven from 50 ohm into a load of 1 kohm and 1 pF at the break."""
    gain = two_pole(300, 1e6, 300e6)
    source, load = 50.0 + 0j, 1e3 / (1 + 2j * np.pi * FREQUENCY * 1e3 * 1e-12)

    # voltage run: v(y) - v(x) = 1
    vy = 1 / (1 + gain + source / load)
    vx = vy - 1

    # current run: 1 A into x, probe shorted; ip flows through the probe from y to x
    node = 1 / (1 / load + (1 + gain) / source)
    ip = -node / load

    expected = gain * load / (load + source)
    assert np.allclose(loop_gain(vx, vy, ip), expected, rtol=1e-6)


def test_gate_input_gives_the_voltage_ratio():
    gain = two_pole(100, 1e6, 1e9)
    vy = 1 / (1 + gain)
    assert np.allclose(loop_gain(-gain * vy, vy, np.zeros_like(gain)), gain)


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="never reaches 1"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e6, 1e8))


def test_gain_above_unity_at_the_sweep_end_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, two_pole(1e6, 1e9, 1e12))


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[::-1], two_pole(1000, 1e5, 1e8))


def write_probe_runs(folder, stem, gain):
    """Probe files of a loop whose input is a pure gate, so the current run carries no current."""
    vy = 1 / (1 + gain)
    vx = -gain * vy
    rows = [" time vx_re vx_im vy_re vy_im"]
    rows += [f" {f:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}" for f, a, b in zip(FREQUENCY, vx, vy)]
    (folder / f"{stem}.v.txt").write_text("\n".join(rows) + "\n")
    rows = [" time ip_re ip_im"] + [f" {f:.9e} 0 0" for f in FREQUENCY]
    (folder / f"{stem}.i.txt").write_text("\n".join(rows) + "\n")


def stab_run(folder, monkeypatch, dead=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for loops in GROUPS.values():
        for loop in loops:
            for condition in (1, 2):
                dc = 0.5 if (loop, condition) == dead else 40.0 * condition
                write_probe_runs(folder, f"stab_{loop}_{condition}", two_pole(dc, 1e6, 1e9))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_stab_prints_margins_and_low_frequency_gains(tmp_path, monkeypatch, capsys):
    stab_run(tmp_path, monkeypatch)
    assert main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["lf_gain_ra1"] == pytest.approx(40, rel=1e-3)
    assert printed["lf_gain_ra2"] == pytest.approx(80, rel=1e-3)
    assert set(GROUPS) <= set(printed)
    worst = phase_margin(FREQUENCY, two_pole(80, 1e6, 1e9))
    assert printed["pm_rgc_deg"] == pytest.approx(worst, abs=0.01)


def test_loop_below_unity_fails_its_group_alone(tmp_path, monkeypatch, capsys):
    stab_run(tmp_path, monkeypatch, dead=("rb", 2))
    assert main([]) == 1
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert "pm_rgc_deg" not in printed
    assert {"pm_tia_deg", "pm_cmfb_deg", "pm_drv_deg"} <= set(printed)
    assert printed["lf_gain_rb2"] == pytest.approx(0.5, rel=1e-3)
    assert "rb2" in captured.err and "never reaches 1" in captured.err


def test_missing_probe_file_fails(tmp_path, monkeypatch, capsys):
    stab_run(tmp_path, monkeypatch)
    (tmp_path / "stab_cmfb_1.i.txt").unlink()
    assert main([]) == 1
    assert "pm_cmfb_deg" not in figures(capsys.readouterr().out)
