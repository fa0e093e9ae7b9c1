import re
from pathlib import Path

import pytest

from model import characterize
from trim import tester

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/zout_followers_on_tia.sp"

# NODE POSITIONS BY ELEMENT LETTER
# ngspice folds names to lower case, so a node spelled like a port in another case is that port.
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
              "j": 3, "z": 3, "m": 4, "s": 4, "t": 4, "o": 4, "q": 4}
EXPRESSION_WORDS = {"value", "vol", "cur", "poly", "table", "laplace", "freq"}
BLOCK_ENDS = {".subckt": ".ends", ".control": ".endc"}


def macro_ports():
    for line in (ROOT / "cells/soarelle.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "soarelle"]:
            return words[2:]
    raise AssertionError("cells/soarelle.spice has no .subckt soarelle line")


def statements(text, titled):
    lines = text.splitlines()[1:] if titled else text.splitlines()
    joined = []
    for line in lines:
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {line}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def is_name(word):
    return not any(mark in word for mark in "={}()'\"") and word.lower() not in EXPRESSION_WORDS


def nodes(statement):
    words = statement.split()
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    if letter == "k":
        return []
    if letter in "eg":
        count = 4 if len(words) > 5 and all(is_name(word) for word in words[3:5]) else 2
        return words[1:1 + count]
    if letter in NODE_COUNT:
        return [word for word in words[1:1 + NODE_COUNT[letter]] if is_name(word)]
    raise ValueError(f"element letter not known to this check: {statement}")


def top_level_nodes(text, titled=True):
    found = []
    block = None
    for statement in statements(text, titled):
        keyword = statement.split()[0].lower()
        if block:
            if keyword == block:
                block = None
            continue
        if keyword in BLOCK_ENDS:
            block = BLOCK_ENDS[keyword]
        elif not keyword.startswith("."):
            found += nodes(statement)
    return found


def case_clashes(text, ports, titled=True):
    by_lower = {port.lower(): port for port in ports}
    return sorted({node for node in top_level_nodes(text, titled)
                   if node.lower() in by_lower and node != by_lower[node.lower()]})


def bench_decks():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    included = {word.strip("\"'") for deck in decks for line in deck.read_text().splitlines()
                if line.lower().startswith(".include") for word in line.split()[1:2]}
    return [(deck, Path(deck.name).name not in {Path(name).name for name in included})
            for deck in decks]


# CHECK ITSELF
def test_ports_come_from_the_top_subcircuit():
    ports = macro_ports()
    assert "OUT_P" in ports and "DRIVE" in ports and len(ports) == 16


def test_followers_named_like_the_tia_outputs_are_caught():
    assert case_clashes(CASE.read_text(), macro_ports()) == ["out_n", "out_p"]


def test_exact_port_names_and_other_nodes_pass():
    deck = "title\nxtia VDD 0 in_p in_n OUT_P OUT_N tia\nvmeter follower_p DRIVE 0\n"
    assert case_clashes(deck, macro_ports()) == []


def test_control_and_subcircuit_bodies_are_not_nodes():
    deck = ("title\n.subckt stage a out_p\nr1 a out_p 1k\n.ends stage\n"
            ".control\nlet out_p = v(OUT_P)\n.endc\n")
    assert case_clashes(deck, macro_ports()) == []


def test_continuation_and_controlled_sources():
    deck = "title\nxdriver a b\n+ drive sense driver\nesum out 0 vdd 0 1\nebehave x 0 value={v(a)}\n"
    assert case_clashes(deck, macro_ports()) == ["drive", "sense", "vdd"]


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        top_level_nodes("title\nyunknown a b\n")


# EVERY DECK OF THE PROJECT
@pytest.mark.parametrize("deck, titled", bench_decks(), ids=lambda value: getattr(value, "name", None))
def test_bench_decks_name_ports_exactly(deck, titled):
    assert case_clashes(deck.read_text(), macro_ports(), titled) == []


@pytest.mark.parametrize("name, template", [
    ("block", characterize.BLOCK_DECK), ("reference", characterize.REFERENCE_DECK),
    ("trim session", tester.SESSION_DECK), ("trim check", tester.CHECK_DECK)])
def test_generated_decks_name_ports_exactly(name, template):
    # the placeholder stands for includes of the hierarchy above the leaves
    deck = template.replace("{upper}", ".include upper_levels.spice")
    assert case_clashes(deck, macro_ports()) == []
