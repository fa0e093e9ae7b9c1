import pytest

from layout.fold import fold, number

CASE = "tests/cases/fold_fingers.spice"


def folded():
    with open(CASE) as source:
        return fold(source.readlines())


def device(lines, model, width):
    found = [line for line in lines if model + " " in line and f" w={width} " in line]
    assert len(found) == 1, found
    return dict(word.split("=") for word in found[0].split()[6:]), found[0].split()[1:5]


def test_numbers_with_scale():
    assert number("1.3937k") == pytest.approx(1393.7)
    assert number("2") == 2.0
    assert number("4.5u") == pytest.approx(4.5e-6)
    assert number("1meg") == 1e6
    with pytest.raises(ValueError):
        number("abc")


def test_three_fingers_become_one_device_with_their_areas():
    lines, (fingers, devices) = folded()
    assert (fingers, devices) == (5, 3)
    params, nets = device(lines, "sky130_fd_pr__nfet_01v8", 24)
    assert nets == ["a", "g", "b", "VSS"]
    assert params["nf"] == "3" and params["l"] == "0.15"
    # X1 is drawn the other way round: its source area joins the group's drain (net a)
    assert float(params["ad"]) == pytest.approx(1 + 6 + 1500)
    assert float(params["as"]) == pytest.approx(2 + 5 + 0.5)
    assert float(params["pd"]) == pytest.approx(3 + 8 + 20)
    assert float(params["ps"]) == pytest.approx(4 + 7 + 9)


def test_other_width_and_other_bulk_stay_apart():
    lines, _ = folded()
    narrow, _ = device(lines, "sky130_fd_pr__nfet_01v8", 4)
    assert narrow["nf"] == "1" and float(narrow["ad"]) == 1
    pfet, nets = device(lines, "sky130_fd_pr__pfet_01v8", 8)
    assert nets[3] == "VDD" and pfet["nf"] == "1"


def test_other_lines_are_kept_as_written():
    lines, _ = folded()
    for kept in ("X5 a VSS sky130_fd_pr__cap_mim_m3_1", "X6 a b VSS", "Cw0 a VSS 1.5e-15", "Cw1 b g 2e-16"):
        assert sum(line.startswith(kept) for line in lines) == 1
    assert lines[-1].startswith(".ends")
    assert not any(line.startswith("X0 ") for line in lines)


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        fold([".subckt t a g b\n", "X0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1\n",
              ".ends t\n"])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        fold([".subckt t a g b\n", "X0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=x as=1 pd=1 ps=1\n",
              ".ends t\n"])
