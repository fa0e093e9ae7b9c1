import numpy as np
import pytest

from meas import MeasureError
from meas.driver import classab, read_quiescent, zout

FREQUENCY = 10e6
NAMES = ["excp", "excn", "drvp", "drvn", "ioutp", "ioutn"]


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tone_run(path, amplitude, gain, peak, phase=0.0):
    """Followers of known gain and phase driving loads that draw a known peak current."""
    time = np.arange(0, 3e-6 + 0.25e-9, 0.25e-9)
    carrier = 2 * np.pi * FREQUENCY * time
    columns = [time]
    for side in ("p", "n"):
        sign = 1.0 if side == "p" else -1.0
        columns.append(0.9 + sign * amplitude * np.sin(carrier))
    for side in ("p", "n"):
        sign = 1.0 if side == "p" else -1.0
        columns.append(0.4 + sign * gain[side] * amplitude * np.sin(carrier + phase * (side == "p")))
    for side in ("p", "n"):
        columns.append(peak[side] * np.cos(carrier))
    write(path, ["time"] + NAMES, columns)


def classab_run(folder, small=None, large=None, peak=None, quiescent=(300e-6, 300e-6), phase=0.0,
                source=(260e-6, 270e-6)):
    small = small or {"p": 0.85, "n": 0.85}
    large = large or {"p": 0.85 * 0.994, "n": 0.85 * 0.994}
    peak = peak or {"p": 400e-6, "n": 400e-6}
    write(folder / "classab_quiescent.txt", ["exc_p", "isp", "isn", "iqp", "iqn"],
          [[0.9], [source[0]], [source[1]], [quiescent[0]], [quiescent[1]]])
    tone_run(folder / "classab_small.txt", 5e-3, small, {"p": 40e-6, "n": 40e-6}, phase)
    tone_run(folder / "classab_large.txt", 50e-3, large, peak, phase)


def test_classab_known_answers(tmp_path):
    classab_run(tmp_path)
    figures = classab(tmp_path, FREQUENCY)
    assert figures["peak_over_quiescent"] == pytest.approx(400 / 300, rel=1e-3)
    assert figures["gain_change_pct"] == pytest.approx(0.6, abs=0.01)
    assert figures["gain_p"] == pytest.approx(0.85, rel=1e-4)
    assert figures["quiescent_n_ua"] == pytest.approx(300, rel=1e-6)
    assert figures["source_p_ua"] == pytest.approx(260, rel=1e-6)
    assert figures["source_n_ua"] == pytest.approx(270, rel=1e-6)
    assert figures["gain_match_pct"] < 1e-3


def test_classab_gain_rise_reads_as_a_magnitude(tmp_path):
    classab_run(tmp_path, large={"p": 0.85 * 1.02, "n": 0.85})
    assert classab(tmp_path, FREQUENCY)["gain_change_pct"] == pytest.approx(2.0, abs=0.01)


def test_classab_phase_mismatch(tmp_path):
    classab_run(tmp_path, phase=np.radians(0.5))
    assert classab(tmp_path, FREQUENCY)["phase_match_deg"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("weak", ["p", "n"])
def test_classab_takes_the_worse_follower_in_both_orders(tmp_path, weak):
    strong = "n" if weak == "p" else "p"
    classab_run(tmp_path, peak={weak: 330e-6, strong: 450e-6},
                large={weak: 0.85 * 0.99, strong: 0.85 * 0.998})
    figures = classab(tmp_path, FREQUENCY)
    assert figures["peak_over_quiescent"] == pytest.approx(1.1, rel=1e-3)
    assert figures["gain_change_pct"] == pytest.approx(1.0, abs=0.01)


def test_classab_quiescent_from_the_file_not_a_constant(tmp_path):
    classab_run(tmp_path, quiescent=(200e-6, 400e-6))
    assert classab(tmp_path, FREQUENCY)["peak_over_quiescent"] == pytest.approx(1.0, rel=1e-3)


def test_classab_sources_read_by_name_not_by_place(tmp_path):
    write(tmp_path / "q.txt", ["exc_p", "iqn", "isn", "iqp", "isp"], [[0.9], [3e-4], [2.7e-4], [3.1e-4], [2.6e-4]])
    currents = read_quiescent(tmp_path / "q.txt")
    assert currents["source"] == pytest.approx({"p": 2.6e-4, "n": 2.7e-4})
    assert currents["supply"] == pytest.approx({"p": 3.1e-4, "n": 3e-4})


def test_classab_without_source_currents_fails(tmp_path):
    write(tmp_path / "q.txt", ["exc_p", "iqp", "iqn"], [[0.9], [3e-4], [3e-4]])
    with pytest.raises(MeasureError):
        read_quiescent(tmp_path / "q.txt")


def test_classab_missing_quiescent_fails(tmp_path):
    classab_run(tmp_path)
    (tmp_path / "classab_quiescent.txt").unlink()
    with pytest.raises(MeasureError):
        classab(tmp_path, FREQUENCY)


def test_classab_garbled_files_fail(tmp_path):
    classab_run(tmp_path)
    (tmp_path / "classab_quiescent.txt").write_text(" exc_p isp isn iqp iqn\n 0.9 2.6e-4 2.6e-4 nan? 3e-4\n")
    with pytest.raises(MeasureError):
        read_quiescent(tmp_path / "classab_quiescent.txt")
    classab_run(tmp_path)
    (tmp_path / "classab_large.txt").write_text(" time excp\n 0 0.9\n")
    with pytest.raises(MeasureError):
        classab(tmp_path, FREQUENCY)


def test_classab_dead_output_fails(tmp_path):
    classab_run(tmp_path, large={"p": 0.0, "n": 0.85})
    with pytest.raises(MeasureError):
        classab(tmp_path, FREQUENCY)


def zout_run(folder, side, condition, resistance, rise=0.0):
    """A follower of known output impedance, r + j*w*l, seen through the probe over 9 to 14 MHz."""
    frequency = np.linspace(9e6, 14e6, 51)
    impedance = resistance * (1 + rise * (frequency - 10e6) / 3e6) + 1j * 0.1 * resistance
    current = 1e-3 * np.exp(1j * 0.3) * np.ones_like(frequency)
    voltage = impedance * current
    write(folder / f"zout_{side}_{condition}.txt", ["time", "v_re", "v_im", "i_re", "i_im"],
          [frequency, voltage.real, voltage.imag, current.real, current.imag])


def test_zout_known_answer_inside_the_band(tmp_path):
    for side in ("p", "n"):
        for condition in (1, 2):
            zout_run(tmp_path, side, condition, 10.0, rise=1.0)
    figures = zout(tmp_path)
    assert figures["zout_ohm"] == pytest.approx(abs(20.0 + 1j), rel=1e-6)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_zout_worst_side_and_condition_in_both_orders(tmp_path, worse):
    for side in ("p", "n"):
        zout_run(tmp_path, side, 1, 12.0)
        zout_run(tmp_path, side, 2, 25.0 if side == worse else 8.0)
    figures = zout(tmp_path)
    assert figures["zout_ohm"] == pytest.approx(abs(25.0 + 2.5j), rel=1e-6)
    assert figures[f"zout_{worse}_ohm"] > figures[f"zout_{'n' if worse == 'p' else 'p'}_ohm"]


def test_zout_missing_file_fails(tmp_path):
    zout_run(tmp_path, "p", 1, 10.0)
    zout_run(tmp_path, "p", 2, 10.0)
    zout_run(tmp_path, "n", 1, 10.0)
    with pytest.raises(MeasureError):
        zout(tmp_path)


def test_zout_garbled_file_fails(tmp_path):
    for side in ("p", "n"):
        for condition in (1, 2):
            zout_run(tmp_path, side, condition, 10.0)
    (tmp_path / "zout_n_2.txt").write_text(" time v_re v_im i_re i_im\n 1e7 1 0 x 0\n 1.1e7 1 0 0 0\n")
    with pytest.raises(MeasureError):
        zout(tmp_path)
