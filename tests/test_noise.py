import numpy as np
import pytest

from meas import MeasureError
from meas.noise import block_of, device_totals, read_ascii_raw, shares

VARIABLES = [
    "frequency", "inoise_spectrum",
    "onoise.m.xdut.xloops.xtia.xin1.msky130_fd_pr__nfet_01v8_lvt",
    "onoise.m.xdut.xloops.xtia.xin1.msky130_fd_pr__nfet_01v8_lvt.id",
    "onoise_r.xdut.xloops.xtia.xrf1", "onoise_r.xdut.xloops.xtia.xrf1_thermal",
    "onoise.m.xdut.xloops.xcore.xconveyor.xsink.msky130_fd_pr__nfet_01v8",
    "onoise_r.rexc_p", "onoise_spectrum",
]


def write_raw(path, rows):
    lines = ["Title: noise case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(VARIABLES)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(VARIABLES)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def row(frequency, tia, resistor, conveyor, bench, gain):
    total = np.sqrt(tia**2 + resistor**2 + conveyor**2 + bench**2)
    return [frequency, total / gain, tia, tia, resistor, resistor, conveyor, bench, total]


def test_shares_by_block(tmp_path):
    path = tmp_path / "noise.raw"
    gain = 2000.0
    write_raw(path, [row(9e6, 1, 1, 1, 1, gain), row(10e6, 6e-9, 8e-9, 12e-9, 1e-9, gain),
                     row(11e6, 1, 1, 1, 1, gain)])
    result = shares(read_ascii_raw(path), 10e6)
    assert result["tia"] == pytest.approx(10e-9 / gain, rel=1e-9)
    assert result["conveyor"] == pytest.approx(12e-9 / gain, rel=1e-9)
    assert result["bench"] == pytest.approx(1e-9 / gain, rel=1e-9)


def test_part_generators_are_not_counted_twice():
    variables = {name: np.ones(1) for name in VARIABLES}
    totals = device_totals(variables)
    assert len(totals) == 4


def test_contributions_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.raw"
    bad = row(10e6, 6e-9, 8e-9, 12e-9, 1e-9, 2000.0)
    bad[-1] *= 1.5
    write_raw(path, [bad])
    with pytest.raises(MeasureError):
        shares(read_ascii_raw(path), 10e6)


def test_missing_frequency_point_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, [row(9e6, 1e-9, 1e-9, 1e-9, 1e-9, 2000.0)])
    with pytest.raises(MeasureError):
        shares(read_ascii_raw(path), 10e6)


GARBLED = """Title: noise case
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+07
\tnan-ish
"""

TRUNCATED = """Title: noise case
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+07
\t1e-12
\t2e-9
 1\t1.1e+07
"""


@pytest.mark.parametrize("text", [GARBLED, TRUNCATED, None])
def test_bad_raw_files_fail(tmp_path, text):
    path = tmp_path / "noise.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        read_ascii_raw(path)


def test_extracted_core_devices_count_as_the_core():
    assert block_of("onoise_r.xdut.xloops.xcore.x4.x0.rbody") == "core"
    assert block_of("onoise.m.xdut.xloops.xcore.xconveyor.xsink.msky130_fd_pr__nfet_01v8") == "conveyor"
    assert block_of("onoise_r.rexc_p") == "bench"
